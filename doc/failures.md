# Design failures

Each entry is a failure met while bringing the first cut of chorus_node up at tt, with its cause and fix. Figures are from the scratch runs of the draft core (ideal bias, Rx = 10 kOhm) unless a signoff run is named.

## The X loop latched at XD = 56 mV

Cause: pair B's drains sat on the same folding nodes as pair A's, so the loop through the folded cascode and the class-AB stage was positive. Fix: the cross-coupling is F1 from Y2 and XS, F2 from Y1 and Y3S. The loop then balances at V(XD) - V(Y3S) = vin.

## Replica nodes left floating

Cause: the first draft named each replica diode's node after its bias pin instead of after the gate net it biases (VCP, VCN, VFN, VFP, VCPO, VCNO), so the cascode and floating-pair gates floated and the output stage sat off. Fix: the diode node is the gate net, and the bias current enters on that net.

## X-loop gain of 43 dB

Cause: the PMOS cascodes at L = 0.5 um (gm*ro of 16) and the folding sources at L = 1 um (ro of 61 kOhm at 30 uA) held the folded cascode's output resistance near 1 MOhm. Fix: cascodes at L = 1 um and folding sources at L = 2 um, which gave 57 dB.

## Loop unity gain of 5.4 MHz

Cause: Mp and Mzp at 240 um2 each (and Mn, Mzn at 70 um2) put about 2.6 pF on GP and GN, the high-impedance nodes. Fix: Mp and Mzp at W = 40, L = 1.5 (60 um2), Mn and Mzn at W = 20, L = 1.5. The offset stretch row pays for it (see the offset row).

## Copy error of 2.4% at +20 uA, INL of 0.79%

Cause: Mp and Mn had only 0.2 V of Vds at 30 uA, close to triode, so the 8 to 12 mV offsets of the regulating amplifiers between DP and DZP (DN and DZN) turned into current. Fix: the output cascode replicas hold DP and DN 0.25 V from their rails, and the amplifiers use L = 2 um. INL fell to 0.17%.

## X-loop phase margin of 39 degrees with Miller capacitors to GP and GN

Cause: the second stage (Mp and Mn into Rx) has a gain of only about 3, so Miller capacitors from XD to GP and GN mostly loaded XD. Fix: cascode compensation from XD into the folding node F2 and the mirror source NS2, 0.45 pF each. The signoff stability bench at tt gives 64.3 degrees at worst (vin = 0, code 0).

## Z side oscillated at 62 MHz

Cause: the P-side regulated-cascode loop had -7.6 degrees of margin (signoff stability bench, tt). The symmetrical OTA's two mirror poles sat close to its unity gain with only the Mzpc gate on its output. Iz rang by +-2 uA at vin = 0 and -0.2 V. Fix: 0.3 pF MIM on each amplifier output (to VDD on the P side, which CGP follows, and to VSS on the N side). The same bench then gave 64.9 and 85.2 degrees.

## Power-down current decaying as 1/t, 650 nA after 8 us

Cause: bias_gen switched its handed-out currents off, but the diodes in the user blocks then bled down through their own subthreshold current, and every copy conducted its ratio of that. Fix: bias_gen parks every ISRC line at VSS and every ISNK line at VDD in power-down. `signoff sim signoff/chorus_node.toml supply --corner tt` then read 1.6 nA.

## Supply bench stopped on "timestep too small"

Cause: in power-down Z is high-impedance, and a 10 ns step of the termination from 0.6 V to 1.2 V stalled the solver. Fix: 100 ns edges on the termination. This was a bench fault, not a design fault.

## An operating point stopped at ss on a start-up device

Cause: the start-up pull-up in bias_gen was one pfet_01v8 at W = 0.42, L = 20 um, which falls in a model bin whose Pclm is negative at ss. With its model checks on, ngspice refuses that device with a fatal parameter check, and an operating point of the zout deck at ss_cold stopped in a scratch run. The signoff runs turn model checks off, so none of them showed it. Fix: two L = 10 um devices in series. The bias_startup row still holds at every corner with them.

## ΔIz of 54.5 nA at ss_cold, one attempt taken back

Cause: with the bias 30% low at ss_cold, the output cascode replicas leave Mp and Mzp only about 0.17 V of Vsd, and at W = 40, L = 1.5 um Mzp sits close to triode, so the Z-side copy's output resistance falls to about 11 MOhm. Doubling Mp and Mzp (W = 80) and Mn and Mzn (W = 40), with the class-AB replicas scaled alike, brought ΔIz at ss_cold to 35.6 nA (`signoff sim signoff/chorus_node.toml zout --corner ss_cold`), but a whole `signoff run` then gave INL of 0.58% at ss_cold and 0.62% at ff_hot and 24 nA of Z leakage in power-down at ff_hot. That change was taken back, and the row is open.

## INL at ss_cold above 0.5%, three attempts

The error sits at the ends of the range, mostly as an even-order term, and grows when DP moves away from VDD, which points at the X-side PMOS cascode (Mpc) near triode at XD = 1.2 V on 1.62 V. The first figure is from a whole `signoff run`, the other two from `signoff sim signoff/chorus_node.toml dc --corner ss_cold`:

| Attempt | INL at ss_cold | Even part |
|---|---|---|
| first cut, Mp 60 um2, replica drop 0.25 V at 5 uA | 0.506% | 0.23% |
| Mp 120 um2 and Mn 60 um2 | 0.583% | 0.40% |
| the same with the replica drop raised by 20% | 0.729% | 0.66% |

The second and third were taken back. The fix still open is a replica for VCPO and VCNO that tracks Vdsat of Mp and Mn instead of the bias current, so DP stays about 0.15 V from VDD at ss_cold.

## DC sweeps spent minutes in gmin stepping

Cause: under the kit's HSPICE compatibility mode every point of the zout sweep fell back to gmin stepping, so 121 points took up to 10 minutes at ss_cold. Raising the iteration limits did not help in that mode. Fix: the zout bench sweeps the termination only around the two points where V(Z) is 0.6 V and 1.2 V, 7 points each. This was a bench fault, not a design fault.

## Wake-up at ff_hot read as never settling

Cause: the trapezoidal rule rang on the current through the Z sense source into the 2 pF load, so single samples of Iz scattered by about ±0.1 uA at ff_hot while every node of the macro stood still, and the 0.5% band was never met by the raw samples. Fix: Gear integration for every bench ([spice] options in the configuration). This was a simulator setting, not a design fault.

# Corners and mismatch

The entries below were met while closing the corners (including the fourth corner ss_lowres: ss transistors, res and cap low, 1.62 V, -20 °C) and the mismatch runs. Unless a signoff run is named, a figure comes from a scratch run of the whole macro on the kit's models, outside the repository: operating points at vin = -0.2, 0 and +0.2 V with V(Z) near 0.6 and 1.2 V, and a 21-point dc transfer at the nominal code, at the corner named.

## rgc_amp_p's input pair in triode at ss_lowres

Cause: the symmetrical OTA loaded its NMOS pair with lvt PMOS diodes from VDD, so with the inputs 0.25 V below VDD the pair drains sat about 0.8 V below VDD and the pair had 0.03 V of Vds against 0.1 V of Vdsat. The Z-side P cascode was then barely regulated, and ΔIz reached 119.7 nA (`signoff sim signoff/chorus_node.toml zout --corner ss_lowres` on the first cut). Fix: a folded cascode, the NMOS pair into PMOS sources held about 0.23 V below VDD, which leaves the pair about 0.6 V of Vds.

## Mp and Mzp in triode at ss_lowres

Cause: Mp and Mzp (W = 40, L = 1.5 um) had 0.179 V of Vdsat at 30 uA and only 0.166 V of Vsd, margin -13 mV. Fix: W = 120, L = 2 (240 um2), and DP lowered to about 0.27 V below VDD (RCP of 65 um). The least margin of Mp at ss_lowres is 53 mV in the scratch run.

## Fold sources in triode at ff_hot, 1.7 uA of offset

Cause: with the wider Mp, GP sat closer to VDD at ff_hot, and the fold cascode's fixed bias left MF2 at -11 mV of margin. The two fold sources then carried different currents (44.2 and 45.5 uA), which the output read as 1.7 uA of offset at vin = 0. Fix: VCP is now taken from a replica of Mp at its current density (XMPREP) and a cascode replica in its own n-well (XMCR), so the fold tracks Vsg(Mp). The mirror side of the fold was also balanced with a replica of the floating class-AB pair, so both fold branches see the same voltages.

## Cascode current of 27 uA from a slip in the fold ratio

Cause: the fold sources were widened from W = 120 to 200 um without widening their reference, so the fold carried 62 uA and the mirror 27 uA, and the NMOS mirror fell into triode at every corner. Fix: the reference XMFD scaled with them (W = 26 um). This was a sizing slip caught by the margin print.

## rgc_amp_n's PMOS pair in triode at ff_hot

Cause: the margin of the pair's output device is about Vt(PMOS) - Vgs(Mznc), which is negative at ff_hot, so widening the cascode Mznc (W = 24 to 72) only moved it from -65 to -8 mV. Fix: the same folded cascode as the P side, mirrored: the PMOS pair folds into NMOS sinks about 0.23 V above VSS.

## Balanced fold collapsed when the N copies changed density

Cause: the fold mirror XMN1, XMN2 stayed at L = 1 while Mn moved to L = 5 at 20 uA, so GNR fell far below GN and the replica pair XMFNR took the whole branch current in triode. The fold was unbalanced again, with 0.67 uA of offset at ff_hot. Fix: XMN1 and XMN2 at L = 4, near Mn's current density. The scratch offsets at vin = 0 are then 0.000, -0.003, 0.034 and -0.008 uA at tt, ss_cold, ff_hot and ss_lowres.

## DN set too high at ff_hot by a resistor bias

Cause: the N cascode bias was a diode on a fixed resistor, and at ff_hot its drop put DN at 0.61 V, above V(Z) = 0.6 V, so Mznc had no Vds and Iz collapsed at vin = -0.2 V. Fix: a wide-swing bias, one long diode (XMNB, W = 1.8, L = 8 um) at a fortieth of the copies' W/L, so DN tracks Vdsat of Mn.

## An operating point stopped on a model bin at ff_hot

Cause: the class-AB replica XMNR1 drawn as two fingers of W = 2, L = 5 um fell in a bin whose Vsat goes negative at 85 °C, and ngspice's model check stopped the run. Fix: one finger of W = 4 um.

## X-loop phase margin of 54 to 59 degrees after the copies grew

Cause: the larger copies put more capacitance on GP and GN. With 0.45 pF of cascode compensation the X loop kept 53.6 degrees at ss_lowres and 55.5 at ff_hot. Fix: 0.8 pF (XCC1, XCC2 at 20 by 20 um), which gives about 63 degrees in the scratch runs, with the bandwidth still above 12 MHz at ff_hot.

## INL under mismatch at ss_cold above 0.5%, three attempts

Over the 30 fixed-seed samples of the dc bench at ss_cold the transfer still bends by more than 0.5% in some parts. Perturbing one device at a time at ss_cold (scratch runs) shows where it comes from: 1% more width in one fold source moves the even part of INL by 0.15% (and the offset by 0.37 uA), 1% in either Z-side copy by 0.115%, and 0.1 uA injected into a fold node by 0.057%. The fold is twice as sensitive at ss_cold as at tt, because the lower tail current leaves the pairs more steered at full scale.

| Attempt | Worst of 30 at ss_cold | Run |
|---|---|---|
| first cut, undegenerated pairs, copies of 60 and 30 um2 | 14.0%, all 30 outside | the review of the first cut |
| degenerated pairs, balanced fold, VCP tracking Mp, copies of 240 and 100 um2 at 20 uA idle | 0.84%, 9 outside | `signoff run signoff/chorus_node.toml`, row inl_mismatch |
| the same with 28 uA idle current in the copies | 0.72% on the sample that gave 0.66% above | scratch, taken back |
| the same with twice the degeneration (32 kOhm) and 0.55 pF compensation | 0.80%, 2 of 30 outside, but 7.5 MHz of bandwidth at ff_hot | scratch, taken back |

The row stays open at ss_cold with 0.84%. At tt every sample is inside (0.46% worst). The next step is the fold itself: longer fold sources at lower current density, or a fold current that no longer carries the whole tail current.

## A current spike on the line when the line switch connects, three attempts

The line switch holds ZI at VREF through the hold after PD release and then joins ZI to Z, break before make. In the gap the copies' current slews ZI, and when the series gate closes, ZI's charge and the difference between VREF and V(Z) flow into the line in about 1 ns. `signoff run signoff/chorus_node.toml` gives 129.9 uA outside the band at ss_lowres (88.8 at tt) on the wake bench. The charge is small (at most 0.027 pC in the first 20 ns, limit 0.1 pC), but the band row holds every instant.

| Attempt | Worst excursion outside the band | Run |
|---|---|---|
| first cut, every park released at once | -58 uA for about 0.3 us at ss_cold | the review of the first cut |
| line switch with a timed hold, ZI clamped to VREF | 89.6 uA at ss_cold, about 1 ns | `signoff sim signoff/chorus_node.toml wake --corner ss_cold` |
| series gate driven slowly (L = 8 um drivers on its gates) | 36.6 uA, ZI slewing to 1.46 V in the longer gap | scratch wake deck at ss_cold, vin = +0.2 V, taken back |
| clamp released slowly as well | 53.5 uA | scratch, taken back |

The rows wake_line_band, top_line_band, supply_line_band and startup_line_band stay open. Slowing the handover cannot help: with a gap the copies' current slews ZI, and with an overlap VREF drives the line through both switches. The fix still open is to hold ZI at the line's own voltage during the hold, with a buffer from Z, so that nothing moves when the series gate closes.

## The wake figure caught the start of PD entry

Cause: at ff_hot the series gate opens while the PD pin is still rising, so the last sample before the pin's half-way crossing already lay outside the 0.5% band and the wake figure failed as never settling. Fix: the wake record ends 50 ns before PD entry. This was a bench fault, not a design fault.

## P-side cascodes in triode at 1.62 V and 85 °C

Cause: `make crossings` showed the least saturation margin at -62 mV (ff) and -25 mV (ss) at 1.62 V and 85 °C, in the X-side and Z-side P cascodes at +0.2 V. DP is set by 5 uA in 65 um of res_high_po, and the drop grows with temperature while VDD - XD is only 0.41 V. INL (0.04%) and ΔIz (8.6 nA) still meet their limits there, because the regulated loop holds the Z-side drain. One attempt was taken back: a wide-swing PMOS diode in place of the resistor (W = 26, L = 8 um) gave positive margins everywhere but only 4 to 13 mV at every corner, against 53 mV at ss_lowres with the resistor, which the mismatch run at ss_cold needs more.

Where the room goes (scratch operating points at +0.2 V and 1.62 V, built from the signoff run folders, ff transistors): the loop holds XD at 1.2 V, so VDD − XD is about 0.41 V at any temperature. From −20 to 85 °C the copy MP's Vdsat rises from 0.167 to 0.222 V and the cascode MPC's from 0.105 to 0.172 V, while VDD − DP grows from 0.222 to 0.299 V, almost all of it in the resistor (its bias current rises 29% and res_high_po adds about 5%). At 85 °C only 15 mV is left for both devices together. MPR's Vth cancels MPC's, so the diode adds no slope of its own. The Z-side cascode MZPC had 236 mV or more, because its amplifier drives its gate.

Second attempt (taken back): MPC W 80 to 240 um, MPR from W 16, L 0.5 to W 48, L 2, and RCP 65 to 28 um, so that most of VDD − DP comes from the longer diode's Vth and rises with temperature about as fast as the copies' Vdsat. Every margin at the eight crossings was positive (36.8 mV at ff, 1.62 V, 85 °C), but the cold MP margin fell (ss_cold 62.5 to 47.4 mV) and the mismatch run at ss_cold rose to 0.91% worst, 10 samples outside. These figures are from `signoff sim signoff/chorus_node.toml dc` at each crossing and corner, and with `--samples 30` at ss_cold, in a scratch clone while that configuration still simulated the schematic core.

Third attempt (kept): the second, plus MP and MZP W 120 to 160 um (Vdsat about 20 mV lower), class_ab's replica MPR1 W 30 to 40 um so that it stays a quarter of MP and the idle current holds, and RCP 29 um. The copies are drawn as 16 fingers of 10 um, MPC as 24 and MZPC as 8, and the schematic now gives the same finger counts, so the drawn copies model as the schematic ones do. `make crossings` then gives a positive margin at all eight crossings, least 31.5 mV in MPC with ff transistors at 1.62 V and 85 °C (62.3 mV with ss there), with INL at most 0.24% and ΔIz at most 8.3 nA. `signoff run signoff/chorus_node_schematic.toml` gives the headroom row 84.4, 64.2, 48.4 and 55.9 mV at tt, ss_cold, ff_hot and ss_lowres, and the mismatch run at ss_cold 0.78% worst with 8 samples outside, against 0.84% and 9 before.

## The extracted core loses the X loop's phase margin and its bandwidth

Cause: the first drawing routes every net on its own metal2 track in one channel between the P row and the N row, so the high-impedance nodes run side by side for hundreds of um. With the core extracted, `signoff sim signoff/ddcc_core.toml stability --corner ss_cold` gives 48.1 degrees for the X loop (68.6 on the schematic core), and the ac bench 6.7 MHz at ss_cold. Scratch reruns of that deck with parts of the extracted capacitance removed split the loss: with no extracted capacitance at all the margin is 60.8 degrees (the drawn fingers and junctions alone cost about 8 degrees), with every net-to-net coupling removed 58.6, and removing only the couplings to the fold nodes (F1, F2, NS1, NS2) or only those to GP and GN gives 54.0 and 52.7. Fix, still open: a drawing that keeps GP, GN and the fold nodes short and away from each other and from the amplifier outputs, with shields where they must cross. The row core_bandwidth is listed.

Second attempt (recorded): every net used in both halves of the channel used to join them at the left edge of the core, so a net such as an amplifier's FB node ran 400 um of metal2 from its devices to the edge and back. layout/ddcc_core.tcl now joins each such net on one metal3 column near the middle of its own stubs. The core shrinks to 426.7 x 112.4 um (47,926 um2, signoff run signoff/ddcc_core.toml), the amplifiers' inner nodes fall from about 120 fF of extracted capacitance to about 40 fF (the coupling capacitors of `signoff extract signoff/ddcc_core.toml ddcc_core`, summed per net), and the same signoff run gives 8.44 MHz at ss_cold, 14.2 at tt and 10.2 at ff_hot; `signoff sim signoff/ddcc_core.toml stability --corner ss_cold` gives 57.1 degrees for the X loop (from 48.1). Still short at ss_cold. Scratch reruns of the ss_cold ac deck split the rest: with every extracted wiring capacitance removed the extracted core gives 10.6 MHz, while the schematic core in the same deck gives 16.8 MHz, and the schematic core with the layout's finger counts also gives 16.8 MHz, so most of what is left lies in the drawn devices themselves and its cause is not found yet.

Where the rest goes (scratch operating points of the ss_cold ac deck, extracted core with its wiring capacitance removed against the schematic core, both at code 17): the main nodes agree within a few mV (the fold bias gate IBF 2.2 mV apart, F1 and F2 about 20 mV lower extracted), but the replica fold node GPR sits at 0.70 V extracted against 0.94 V on the schematic, so the replica floating pair (MFPR, MFNR) runs with 64 mV across it instead of 263 mV, both its devices in triode. GPR is a high-impedance node set only by the balance between the fold current and the replica's current, so a fold current about 1% off moves it by a quarter of a volt. Splitting the schematic's multi-finger devices into the layout's finger widths, zeroing the extracted junction areas, setting the extracted devices' stress parameters to the schematic's and swapping the bias resistors' model each left the figure where it was, Swapping groups of extracted devices for their schematic ones found it: with the fold sources and their reference (XMF1, XMF2, XMFD) from the schematic, the extracted core is back at 16.8 MHz and GPR at 0.93 V. The reference was drawn as four fingers of 6.5 um and the sources as fingers of 10 um. The extracted netlist gives each finger as a device of its own width, and the models' width-dependent parameters differ between a 6.5 um and a 10 um finger, so the drawn mirror did not hold the ratio that the schematic's devices did (changing nf in the schematic alone left the figure unchanged, so the schematic never saw this). Fix (third attempt): the reference and the sources share one finger, 10 um: XMFD W = 30 um in three fingers, XMF1 and XMF2 W = 230 um in 23 fingers (ratio 7.67 against 7.69 before), in the schematic and in the drawing alike. `signoff run signoff/ddcc_core.toml` then gives core_bandwidth 16.9 MHz at tt, 15.8 at ss_cold and 12.5 at ff_hot with the core extracted, met at every corner, and `signoff sim signoff/ddcc_core.toml stability` gives the extracted X loop 66.2 degrees at ss_cold and 62.2 at ff_hot. A mirror whose sides are drawn with different finger widths is the lesson: every mirror of the core should be checked for it when the copies are redrawn common-centroid.

## The macro's configuration could not take the extracted core

Tried: signoff/chorus_node.toml with ddcc_core as a leaf with its layout key (the six leaves dropped, the trim bench's cell list to match, spice/chorus_node.spice no longer including spice/ddcc_core.spice), then `signoff run signoff/chorus_node.toml`. With the core extracted, gm_trimmed (0.58% at worst, ss_cold), zout (6.98 nA, ss_lowres) and bandwidth (12.5 MHz, ff_hot) were met at all four corners, and the X loop kept 60.3 degrees at ss_lowres. Cause of the failure: the dc bench reads each device's Vds and Vdsat, and the supply bench the class-AB quiescent current, by the schematic's hierarchical names (xcore.xinput.xma1 and so on); the extracted netlist is flat with its own device names, so inl, headroom, idd_active, idd_pd, pd_line_free and pd_x_held gave no value. The planted fault on rgc_amp_p patches its schematic, which the extracted core no longer reads, so it was not caught. Fix, still open: the dc and supply benches take those figures from terminal currents and node voltages that the extracted core keeps (its pins, and nets the layout labels), and the planted fault moves to the layout script. The trial configuration was taken back; extracted_in_macro stays listed.

Fix: the benches that the extracted core must pass now read only pins and labelled nets. The dc bench takes the transfer alone, and the saturation margins and the copies' quiescent current moved to a margins bench that runs on the schematic core only. The macro now has two configurations that share signoff/chorus_node.benches.toml: signoff/chorus_node.toml with ddcc_core extracted (its six leaves dropped, spice/chorus_node.spice no longer including the core, the trim bench's cell list to match) and signoff/chorus_node_schematic.toml with the six leaves, the margins bench, the headroom row and the planted rgc_amp_p fault. With the drawing as it now stands (common-centroid copies, and the P cascode bias of the hot crossing), `signoff run signoff/chorus_node.toml` meets gm_trimmed (0.56% at worst), zout (6.9 nA) and bandwidth (12.2 MHz) at all four corners, and the X loop keeps 60.2 degrees at ss_lowres.

## The tail mirror was drawn in two finger widths

Cause: the tail reference MTD was 16 um in one finger in the schematic and two fingers of 8 um in the drawing, while the four tails were fingers of 12 um, so the drawn tail ratio was not the schematic's, as with the fold mirror above. Fix: MTD is two fingers of 8 um and every tail six fingers of 8 um (W = 48 um), in the schematic and in the drawing. The other bias replicas still differ in finger width from the devices they set (mp_MPR against MPC, in_MCR against MC1 and MC2, in_MNR against MN3 and MN4, mn_MNB against MN). They set voltages and not current ratios, and every row that they touch is met with the core extracted.

# Model, trim and logic

## The planted segment fault left the string open

The first patch for model_agreement set the trim segments 7.53 um wide, a transposed digit. The kit has res_high_po only in fixed widths, so xschem found no cell for 7.53 um and left every segment out of the netlist. The string was then open, Gm read 0.01 uS at codes 0 and 17, the model bench's ac run found no -3 dB point, and the run gave no figure, which signoff does not count as a catch. Fix: the patch takes the kit's 2.85 um cell, a slip that builds, and model_agreement reads 29.2% at tt on a patched copy (`signoff sim signoff/chorus_node.toml model --corner tt` in a scratch copy with the patch applied, the generator rerun and `make netlists`).

## Transconductance drift, one attempt

gm_drift is 3.12% at ss_cold and 3.00% at tt against the stretch limit of 3%, from res_high_po's body coefficient (+514 ppm/K). Attempt: a series res_xhigh_po of about 1.7 kohm in Rx, whose kit coefficient is -1.47e-3/K, would cancel the linear drift of the 10 kohm string and leave about 0.4% from the two second-order terms. It can't be shown here, because ngspice drops that resistor's coefficient: a scratch deck at tt gave the same 67.55 uA through a 1.41 x 10 um res_xhigh_po at -20, 27 and 85 C, while a res_high_po of the same size moved from 395.1 to 375.9 uA. Every other resistor of the kit drifts upwards, so the row stays unmet at its best figure, 3.12%.

# Line handover through a hold that tracks the line

## The hold and the soft handover

ZI is now held at the line's own voltage before it is joined to the line. A new leaf, line_hold, is a unity-gain buffer from Z to a hold node H: two matched lvt followers shift Z and H down by about 0.45 V into an lvt P pair, so the input works from 0.6 to 1.2 V at 1.62 V, and a push-pull output with a floating class-AB control sources and sinks 30 µA at H with about 5 µA idle. Its 5 µA reference is bias_gen's spare source (ISRC_SPARE). Z reaches the follower's gate through about 80 kohm with 0.2 pF to ground, so the follower's own transients stay off the line. The hold draws about 25 µA while on and nothing once its reference is cut.

line_switch sequences the handover from its timer ramp:

| Step | Event | What changes |
|---|---|---|
| 1 | PD release | the hold starts; ZI stays parked at VREF through MPARK |
| 2 | ramp at about 0.6 V (P) | MPARK opens and the clamp (a transmission gate matched to the series gate) joins ZI to H |
| 3 | Schmitt trip (A) | a soft path, about 3.5 kohm of res_high_po and a small gate, joins ZI to Z; about 1 ns later the clamp starts to open over about 30 ns |
| 4 | A plus about 40 ns (B) | the hold is switched off and the series gate closes over about 50 ns |
| 5 | PD entry | both series paths open straight from EN, then the ramp is emptied and MPARK closes |

Between steps 3 and 4 the clamp and the soft path are in series between H and Z, so the two never fall below the soft path's 4 to 6 kohm. The line current rises from 0 to Iz as the clamp opens, and ZI moves from H to V(Z) plus Iz times the soft path, at most about 0.15 V. The series gate then closes slowly enough that ZI's charge reaches the line at under 2 µA above the final value.

Event times from PD release (scratch wake decks, vin = +0.2 V):

| Corner | P | A | B |
|---|---|---|---|
| tt | 0.58 µs | 0.96 µs | 1.01 µs |
| ss_cold | 0.90 µs | 1.39 µs | 1.47 µs |
| ff_hot | 0.39 µs | 0.67 µs | 0.70 µs |
| ss_lowres | 0.63 µs | 0.92 µs | 0.96 µs |

## A symmetrical OTA could not carry the copies' current

The first hold was a one-stage current-mirror OTA with an output ratio of 6. With 24 µA pulled out of H (the copies' current at ss_lowres and vin = -0.2 V) it sat 645 mV below the line at ss_cold, because the output can only reach the ratio times the steered pair current and the pair was fully steered. Fix: two stages, with the floating class-AB output above, which holds H within 5 mV of V(Z) at ±24 µA from 0.6 to 1.2 V at ss_cold, tt and ff_hot (a scratch dc sweep of line_hold alone with an lvt PMOS copy for ISRC_SPARE).

## The P pair lost its drain headroom at 0.6 V and ff_hot

In the same sweep H sat 40 to 140 mV above a 0.6 V line at ff_hot. The pair's tail sits at V(Z) less the follower's Vgs plus the pair's Vsg, only 0.58 V at ff_hot, while the stage-one output GN sat at 0.52 V, the Vgs of a standard-Vt output NMOS, so MPZ was in triode. Fix: MON and its replica are lvt and four times wider, and the followers are wider, which leaves 1.3 mV at 0.6 V, ff_hot.

## Switching the hold off at the trip pulled ZI down

With the hold switched off at the trip, H fell by 0.2 V while the clamp was still partly on and drew 36 µA out of the line (tt, vin = +0.2 V, scratch wake deck at a 2 ns step). Fix: the hold stays on until B, after the clamp has opened.

## The follower coupled the hold's own transients into the line

The Z-side follower's gate-to-source capacitance carried every fast move of its source into Z: -5.9 µA when the clamp first loaded H, and 10 µA when the hold was switched off, at tt. Fix: the 80 kohm and 0.2 pF in front of the follower, which leaves 0.45 µA at switch-off and 0.03 µA at the clamp.

## The clamp's charge reached the line when it opened first

With break-before-make at the trip, the clamp's channel charge lifted ZI by 30 mV before the soft path closed, and 4.8 µA reached the line at vin = 0 (tt). Fix: the soft path closes first and the clamp opens over about 30 ns (its gate drivers are starved), so the charge goes to H, which the hold still drives. The soft path's own gate drivers have L = 4, so it closes over a few ns and injects little.

## The series gate closed too fast at ss_lowres

With the series gate closing over about 20 ns, ZI fell by 80 mV in 4 ns at ss_lowres with the line at 0.6 V and 3.7 µA over the band reached the line. Fix: the series gate's starved drivers carry about 0.2 µA, and the soft path is wider, so ZI sits closer to V(Z) before the series gate closes.

## Where the handover stands

The band was judged on scratch copies of the wake deck (from `signoff sim signoff/chorus_node_schematic.toml wake --corner C`), one vin and one line voltage a run, with the line terminated at 0.6, 0.9 and 1.2 V and the step bounded by breakpoint grids: 0.1 ns apart for 35 ns around each PD edge, 0.5 ns apart from 10 ns before P to 60 ns after it and from 10 ns before A to 200 ns after B. Inside the release window (from 20 ns after release until 1 ns before PD entry) every one of the 36 cases stays in the band except ff_hot, vin = 0, line at 0.6 V, at 0.83 µA. That one comes from the hold's offset at the low end at ff_hot (H sits 6.5 mV below the line there), which drives 1.7 µA through the clamp and the soft path in series, and the clamp's opening adds the rest. With the grids halved it reads 0.84 µA, and ss_lowres at +0.2 V and 0.6 V stays at 0. The charge in the first 20 ns after PD entry is 0.011 to 0.058 pC, and the line stays in its band from 20 ns after PD entry in every case.

| Corner | Worst inside the release window | Charge after entry | Wake, ±0.2 V |
|---|---|---|---|
| tt | 0 µA | 0.048 pC | 1.33 µs |
| ss_cold | 0 µA | 0.039 pC | 1.78 µs |
| ff_hot | 0.83 µA (vin = 0, 0.6 V) | 0.058 pC | 0.96 µs |
| ss_lowres | 0 µA | 0.047 pC | 1.22 µs |

The band figure as the post computes it still fails, because the window ends at the PD pin's half-way crossing and the series gate starts to open about 0.05 ns before it: chorus_ctrl's EN follows the pin before the pin is half-way, and the line swings by ±40 µA for about 1 ns while the gate opens. `signoff sim signoff/chorus_node_schematic.toml wake --corner tt` gives band_excursion_ua = 1.84, all of it the sample at that crossing (0 inside the window). The same swing was in the previous line switch, hidden behind the connection spike.

`signoff sim signoff/chorus_node_schematic.toml stability --corner ss_lowres` gives the hold 65.2 degrees with H free and 62.4 degrees on the clamp at vin = -0.2 V. On the clamp at vin = 0 and +0.2 V the bench's operating point leaves the hold without loop gain at 10 kHz, so hold_margin is not measured yet. The core's loops keep 61.7 (X), 77.6 and 77.5 degrees there.

## The band read the series gate's opening at PD entry

With the line hold in place, `signoff sim signoff/chorus_node_schematic.toml wake --corner tt` gave band_excursion_ua = 1.84, all of it the sample at PD entry. The benches took each PD edge at the pin's half-way crossing, while chorus_ctrl's EN follows the pin before it is half-way, so the first 0.05 ns of the series gate's opening fell inside the release window. Fix: a PD edge now starts where the pin leaves its rail by a tenth of the supply (pd_edges in benches/post.tcl), for release and entry alike, so the release window also starts a little earlier. `signoff sim signoff/chorus_node_schematic.toml wake --corner ff_hot` then gives 0 µA from 20 ns after PD entry at every vin and line voltage.

## Operating points with noopiter

ngspice's plain Newton never converges at the macro's operating points, so skipping it with `.option noopiter` looked free. In the .ci/run of commit 3d1a932 two dc samples at ss_cold (8 and 10) then failed gmin and source stepping and fell back to the transient operating point, which signoff reports as a node that may be unsettled. Their INL moved by less than 0.001%, but the option was taken back.

## The band figures depended on the time step

The connection spike of the old line switch was 0.05 to 0.25 ns wide, and at the benches' 2 ns step its sampled peak moved from run to run (84 µA against 107 µA with a breakpoint every 10 ps, tt, extracted, vin = +0.2 V). ngspice has one step limit for a whole run, so the benches now place breakpoint grids, a bench-only pulse train into a resistor (benches/lib/step_grid.spice): 100 ps apart for 5 ns from each PD edge, and 2 ns apart from 150 ns before to 250 ns after the point where a first run at full scale finds the copies reaching the line. Elsewhere the step is at most 10 ns. With both bounds halved (`signoff sim signoff/chorus_node_schematic.toml wake --corner ff_hot -j 2 --at handover_bound=1n --at edge_bound=50p`, against the same command without the two --at), the line at 0.6 V reads 0.827 µA against 0.788 µA (5%), the lines at 0.9 V and 1.2 V stay at 0, and the charges after PD entry move from 0.0340, 0.0415 and 0.0601 pC to 0.0338, 0.0412 and 0.0597 pC. With both bounds doubled at tt on an earlier version of the same line switch, every charge moved by less than 0.5% and the band stayed at 0.

# Linearity under mismatch, three attempts kept on a branch

The three attempts below change ddcc_input, class_ab and the two output mirrors. They are kept on the branch linearity-wip2 of this repository and are not in the main line, because the drawing of ddcc_core does not follow them yet and the third misses the wake row. Their figures come from the schematic configuration of that branch.

## First attempt: symmetric class-AB split

The fourth corner gave the worst mismatch figure, 1.01% with 12 of 30 samples outside (`signoff sim signoff/chorus_node_schematic.toml dc --corner ss_lowres --samples 30 -j 2`). Most of it was the copy term, the P and N copy gains differing by Δα and adding (Δα/2)(IP + IN) to Iz. The floating pair ran in weak inversion and its two sides had very different ratios of pair to copy transconductance, so the split was lopsided: at ss_cold IP + IN was 34.8, 35.3 and 49.8 µA at vin = −0.2, 0 and +0.2 V, a bow of 7.0 µA (8.9 µA at ss_lowres).

Change: the floating pair moved to gm/Id of about 10 to 13 (MFP W = 10, L = 2 with its bulk on its source, MFN W = 2, L = 5), with both replicas scaled alike, and both sides of class_ab now set Mp and Mn at one eighth of their W/L. The fold sources went from L = 2 to L = 3 (gm/Id 16.1 to 13.2 at ss_cold). The margins bench now prints IP + IN at both ends and at zero (ip_in_*_ua, ip_in_bow_ua).

| Corner | IP + IN at −0.2, 0, +0.2 V | Bow | Headroom |
|---|---|---|---|
| tt | 66.9, 66.7, 73.1 µA | 3.35 µA | 50.8 mV |
| ss_cold | 42.2, 39.3, 45.4 µA | 4.54 µA | 48.8 mV |
| ff_hot | 115.0, 116.7, 123.1 µA | 2.39 µA | 28.1 mV |
| ss_lowres | 46.1, 39.8, 47.3 µA | 6.94 µA | 78.1 mV |

These come from `signoff sim signoff/chorus_node_schematic.toml margins --corner C`. The mismatch run at ss_lowres then gave 0.70% worst, 9 of 30 outside. Two faults remain. The bow is still above the 2.6 µA that the copy term needs at the slow corners, because the NMOS side of the pair (body on VSS) reaches triode when it is sized any stronger. The X loop also lost margin: `signoff sim signoff/chorus_node_schematic.toml stability --corner ss_lowres` gives 59.4 degrees at vin = 0, code 0 (61.7 before). Raising the idle current by 15% left it at 59.5 degrees, so the loss comes from the weaker coupling of GP and GN through the pair, not from the copies' gm.

The nominal even part (0.22% at ss_cold) is not in the copies or the class-AB stage. It is already in V(XD) − V(Y3S) against vin (0.26% at ss_cold in a scratch run). Longer tails, longer pair devices and a higher-gain fold cascode each moved it by less than 0.02%, so its source is still open.

## Second attempt: tail conductance, N pair in its own well, more idle current

We first looked for the nominal even part, which was already in V(XD) − V(Y3S). In a scratch copy of the ss_cold dc deck each tail's drain was held at its zero-input voltage by a source, and its current was fed into the real node by a current-controlled source. With all four tails held, the even part of INL fell from 0.219% to 0.008%. Holding MTB1 alone gave 0.040%, MTB2 alone 0.187%, and holding pair B's X-side device MB1 instead changed nothing (0.219%). So the cause is MTB1, whose drain follows XS over the whole of vin. Its output conductance adds a current linear in vin at SB1, and the share of that current that pair B passes on changes with vin, which bends the transfer evenly.

The tails sat at a Vdsat of 74 mV, close to weak inversion, where DIBL is large against the current. Wider tails made it worse and longer, narrower ones better (even INL at ss_cold, same scratch deck):

| Tails W/L (um) | INL |
|---|---|
| 48/4 (as built) | 0.226% |
| 96/4 | 0.282% |
| 48/8 | 0.171% |
| 48/16 | 0.122% |
| 24/16 | 0.080% |
| 24/20 | 0.065% |

We took 24/16 in three 8 um fingers, with MTD one 8 um finger at L = 16. It leaves MTB1 113 mV at ss_cold and 62 mV at ss_lowres, while 24/20 left it about 40 mV at ss_lowres.

In the class-AB stage MFN moved into its own p-well with its bulk on GN (W = 3, L = 5), as MFP already had its own n-well, and both replicas followed. Mp and Mn are now set at a tenth of the replicas' W/L, so the idle current is 30 uA at ss_lowres and 42 uA at tt. The bow of IP + IN fell from 6.94 to 3.92 uA at ss_lowres and from 4.54 to 3.05 uA at ss_cold (`signoff sim signoff/chorus_node_schematic.toml margins --corner C`). The higher current left Mn 1.1 mV at ff_hot, so the N cascode bias MNB went from W = 1.8 to 1.4 um, which gives it 74 mV.

The X loop got back its margin from two things. The shorter tail devices put less capacitance on the pair sources, which alone gave 60.2 degrees at ss_lowres, code 0, vin = 0 (a scratch deck with the X loop only). With the class-AB change it fell to 59.7 degrees, and CC1 at 1.0 pF (22.4 um square) gives 61.8. A 200 fF capacitor between GP and GN changed nothing (59.4 degrees).

The nominal INL dropped to 0.055% at ss_lowres and 0.066% at ss_cold, but the mismatch run still missed: 0.65% worst with 3 of 30 outside at ss_lowres and 0.59% with 2 outside at ss_cold (`signoff sim signoff/chorus_node_schematic.toml dc --corner C --samples 30 -j 2`). The spread was the cause. Its even part had a sigma of 0.14 to 0.16%, and sample 24 was the worst at both corners.

## Third attempt: fold sources at L = 5, DP away from the knee

We first lengthened the fold sources (MF1, MF2, MFD from L = 3 to 5) and made room for them by lowering the fold nodes about 60 mV with a narrower cascode replica (MCR W = 160 to 32 um). At ff_hot MF2 then keeps 58 mV and MC2 44 mV. This gave only 0.61% at ss_lowres, 2 outside.

To see what sets sample 24, we read every core device's threshold shift in that sample and in the nominal run from ngspice, then reran the sample with one group of devices reset to its nominal threshold (`alter` of delvto before the ramp, scratch decks):

| Group reset | INL of sample 24 at ss_lowres |
|---|---|
| none | 0.611% |
| both regulated-cascode amplifiers | 0.233% |
| rgc_amp_p only | 0.259% |
| rgc_amp_n only | 0.585% |
| output copies and cascodes | 0.553% |
| fold sources, cascodes, mirror and replicas | 0.494% |
| input pairs and tails | 0.591% |
| class_ab | 0.611% |

rgc_amp_p's offset was the largest term. The amplifier holds DZP at DP plus its offset, and at full scale Mp and Mzp were only 52 mV from the knee, where their drain conductance rises quickly with current, so the offset became an even-order bend. RCP went from 29 to 37 um, which puts DP about 30 mV further from VDD. The same sample then gave 0.456%, and the least margin of Mp at ss_lowres rose from 53 to 83 mV with MPC still at 125 mV.

The first dc run at every corner then showed a fault at ff_hot that the tails of the second attempt had brought in: nominal INL 0.486% and 0.64% under mismatch with 11 of 30 outside (`signoff sim signoff/chorus_node_schematic.toml dc --corner ff_hot --samples 30 -j 2`). At 85 C the long tails' Vdsat is highest, and MTB1 kept only 26 mV, so it reached its knee at vin = −0.2 V. The tails are now W = 48, L = 20 (six 8 um fingers, MTD two at L = 20). In scratch runs this took the nominal INL at ff_hot from 0.486% to 0.168% and at ss_cold from 0.082% to 0.109%, and sample 24 at ss_lowres from 0.456% to 0.501%. RCP at 41 um brought that sample back to 0.453%.

With the design as it now stands, `signoff sim signoff/chorus_node_schematic.toml dc --corner C --samples 30 -j 2` gives:

| Corner | Nominal INL | Worst of 30 | Samples over 0.5% |
|---|---|---|---|
| tt | 0.045% | 0.242% | 0 |
| ss_cold | 0.113% | 0.425% | 0 |
| ff_hot | 0.159% | 0.262% | 0 |
| ss_lowres | 0.104% | 0.453% | 0 |

The largest term left is rgc_amp_p's offset, because its fold sources are W = 8, L = 1 um and its mirror W = 2, L = 2 um. Larger devices there are the direct fix if the margin at ss_lowres must grow. DP now sits about 45 mV further from VDD than before, and `make crossings` was not rerun. MPC had 31.5 mV with ff transistors at 1.62 V and 85 C, so that crossing must be checked before the corners count as closed again.

## The third attempt slowed the wake-up

The design of the third attempt misses the wake row at every corner: 2.65 us at tt, 2.99 at ss_cold, 2.62 at ff_hot and 2.68 at ss_lowres, against 2 us (`signoff sim signoff/chorus_node_schematic.toml wake --corner C`). Cause: the four tails and MTD now put about 4200 um2 of gate on IBT, some 35 pF against 7 pF before, and bias_gen charges that line from 5 uA after PD release. In a scratch copy with only the tails and MTD back at L = 4 the wake time at ss_cold is 2.09 us, and with only the fold sources back at L = 2 it stays at 3.01 us. The IBT line is therefore most of the loss, and the other changes of the two attempts cost about 0.4 us more at ss_cold, which was not split further. Still open: short tails whose drain conductance is kept off pair B by other means (a cascode on MTB1 and MTB2, or a bias line that charges faster), or a faster start of IBT in bias_gen.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases by hand and with short device runs, and reported faults with their failing cases. Two later rounds followed: a second reading of the plan, and a review of the revision made while the first cut was brought up (the floating class-AB pair between GP and GN, bias handed out as currents, and the parking of those currents). That last review ran while the first cut was being drafted, not before it, and its findings were taken in afterwards.

Figures in the last column come from ``signoff run signoff/chorus_node_schematic.toml`` (see the README's results), unless another run is named. Runs named ``signoff run signoff/chorus_node.toml`` in the older rows were made while that configuration still simulated the schematic core.

Review of the plan
------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure it gave
   * - pfet_01v8 diode loads on the input pairs put the pair drains near 0.35 V at ss_cold, so both pairs go into triode and the stage gives about 30 dB
     - blocks INL, Gm, offset
     - lvt PMOS folded cascode with both folding nodes about 0.25 V below VDD, low-voltage cascoded NMOS mirror
     - dc bench, least saturation margin of the pair devices: 810 mV (tt), 728 mV (ss_cold), 874 mV (ff_hot)
   * - rgc_amp_p cannot bring a pfet_01v8 cascode gate low enough, so the Z-side PMOS copy turns off
     - blocks function, zout
     - lvt Mpc and Mzpc, NMOS-input symmetrical OTA whose output reaches both rails
     - zout row: 7.2 nA (tt), 54.5 nA (ss_cold, open, listed), 17.4 nA (ff_hot). zp_loop_stability: 61.4 degrees at worst
   * - pfet_01v8 Rx switches with their wells on VDD stay in subthreshold at ss_cold
     - blocks function, INL, wake, bandwidth
     - lvt PMOS switches, return switches with their n-well on VREF and sense switches with their n-well on Y3S
     - trim bench, return switch drop at full scale: 8.7 mV (tt), 10.3 mV (ss_cold), 7.7 mV (ff_hot)
   * - class-AB stacks above 1.62 V at ss_cold, so Iq is undefined
     - blocks at ss_cold
     - floating lvt pair sized for weak inversion (see the revision below)
     - supply bench, Iq of Mp and Mn: 10.1 and 9.9 uA (tt), 6.5 and 6.5 uA (ss_cold), 14.6 and 14.1 uA (ff_hot). GP - GN: 0.72 V, 0.37 V, 1.07 V
   * - pair B's common mode moves by vin/2 and body effect with a tail near its knee gives an even-order INL term of at least 0.6%
     - blocks INL
     - each pair with its bulk on its own common source (isolated p-well), tails at L = 4 um
     - dc bench, even and odd INL: 0.11% and 0.08% (tt), 0.23% and 0.28% (ss_cold), 0.32% and 0.11% (ff_hot)
   * - loops closed inside the drawn core cannot be opened after extraction
     - blocks the stability rows on the extracted core
     - ddcc_core brings out XS, CGP_AMP and CGN_AMP apart from XD, CGP and CGN, and chorus_node joins them
     - stability bench, opened at those pins, at vin = 0 and +-0.2 V and codes 0 and 31
   * - offset budget: 3 sigma near 1.35 to 1.5 uA before any mean
     - stretch row
     - none in the first cut; the output devices were made smaller for bandwidth (see doc/failures.md), which costs more offset
     - offset row: mean minus and plus 3 sigma from -1.85 to +2.04 uA at tt (missed, stretch, listed)
   * - trim window one code from the end at res high
     - costs margin
     - R_main about 8.45 kOhm and u about 115 Ohm, nominal code 17
     - trim bench, chosen code: 17 (tt), 27 (ss_cold), 4 (ff_hot)
   * - sweeping the termination to 1.2 V overshoots V(Z)
     - costs margin
     - ΔIz is taken where V(Z) itself is 0.6 V and 1.2 V
     - zout bench definition, benches/post.tcl
   * - Gm drift of 3.2% at res high against the 3% stretch limit
     - stretch row
     - none in the first cut
     - gm_drift row: 3.29% (tt), 3.36% (ss_cold), 3.99% (ff_hot) (missed, stretch, listed)

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure it gave
   * - copy mismatch between the P and N output pairs changes the slope either side of zero, so the transfer bends and many parts miss 0.5% INL while the nominal run passes
     - blocks INL in production
     - a project row holds INL in every sample of a 30-sample mismatch run; no circuit fix yet
     - inl_mismatch row: 0.27% to 2.65%, 26 of 30 samples outside (open, listed)
   * - nothing checks that Z is high-impedance and XD sits at VREF in power-down
     - blocks the free line
     - the supply bench drives the line to 0.6 V and 1.2 V in power-down and measures Iz and V(XD) - VREF, each held by a project row
     - pd_line_free: 0.07 nA (tt), 0.003 nA (ss_cold), 12.5 nA (ff_hot, open, listed). pd_x_held: at most 0.07 mV
   * - with one current per code, offset moves the chosen code by about two steps
     - blocks the trim row in production
     - Gm is the slope between vin = +0.2 V and -0.2 V in the trim bench and in trim/chorus_trim.tcl
     - tests/test_trim.tcl, cases offset_high, offset_low and offset_split with 1.5 uA of offset

Review of the revision
----------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure it gave
   * - with GP on the folded cascode's output, Vsg(Mp) of 0.27 V at ff_hot leaves the output PMOS cascode about 66 mV, and the X-loop gain drops to about 33 dB
     - costs margin, INL at ff_hot at risk
     - kept for the first cut, because the plan's current-mode P side was not worked out and the floating pair meets INL at tt and ff_hot; the folding node's bias is to track Vsg(Mp) when the corners are closed
     - inl row at ff_hot: 0.43% against 0.5% (met, small margin)
   * - Miller capacitors from XD to GP and GN only load XD, since the second stage's gain is about 2.4, and the X loop keeps 40 degrees or less
     - blocks x_loop_stability or bandwidth
     - the Miller capacitors were dropped for cascode compensation from XD into F2 and NS2, 0.45 pF each
     - x_loop_stability: 64.3 (tt), 64.0 (ss_cold), 64.1 (ff_hot) degrees; bandwidth 57.0 MHz at worst
   * - in power-down the floating pair sits across the rails through one lvt device
     - costs margin
     - none yet: VFN and VFP follow their parked bias lines, which turns both devices off
     - idd_pd: 92.7 nA at ff_hot
   * - with the handed-out sources off, the diodes in the user blocks stall near 0.16 V and their copies conduct
     - costs margin
     - bias_gen parks every ISRC line at VSS and every ISNK line at VDD in power-down
     - supply bench, power-down current: 1.8 nA (tt), 1.1 nA (ss_cold), 92.7 nA (ff_hot)
   * - twelve 5 uA lines raise the active current to about 230 uA
     - costs margin
     - none needed: measured well inside 300 uA
     - idd_active: 155.5 uA at tt

Review of the first cut and of its repairs
------------------------------------------

The first cut was run at the three corners, at seven crossings, over 30 fixed-seed mismatch samples and through mode changes, and the proposed repairs were reviewed by hand against the circuit as built. Figures in the last column come from ``signoff run signoff/chorus_node_schematic.toml`` at the four corners tt, ss_cold, ff_hot and ss_lowres (ss transistors, res and cap low, 1.62 V, -20 C), after the P cascode bias was redrawn for the hot crossing, unless another run is named. ``signoff run signoff/chorus_node.toml`` is the same macro with ddcc_core extracted.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure it gave
   * - 11: after PD release the copies conduct before the loops settle, so the line sees -58 uA (ss_cold) and +52 uA (ff_hot) for about 0.3 us
     - blocks the duty-cycled use
     - line switch: ZI held at VREF through a timed hold, then joined to Z by one series gate; on entry the gate opens straight from EN. The long excursion is gone, but a spike of about 1 ns remains at the connection (see finding 17)
     - wake_line_band: 96.3 (tt), 108.1 (ss_cold), 72.9 (ff_hot), 31.2 uA (ss_lowres), open, listed (87.8 uA at worst extracted); wake_edge_charge: 0.027 pC at worst, met
   * - 12: at ss, res and cap low, 1.62 V, -20 C the P copies and rgc_amp_p's pair run in triode, zout 119.7 nA
     - blocks zout and INL
     - ss_lowres is a fourth corner; Mp and Mzp at W/L 80 and 320 um2, DP set mostly by an L = 2 diode; rgc_amp_p a folded cascode; the margins bench prints every device's saturation margin
     - headroom row: 84.4 (tt), 64.2 (ss_cold), 48.4 (ff_hot), 55.9 mV (ss_lowres); zout 6.8 nA and inl 0.24% at ss_lowres; least 31.5 mV over the eight crossings (``make crossings``)
   * - 13: mismatch bends the transfer, INL up to 2.65% at tt, 26 of 30 samples outside
     - blocks INL in production
     - pairs degenerated to a half steer, balanced fold, copies at 240 and 100 um2 with 20 uA idle; the budget below
     - inl_mismatch: 0.45% worst of 30 at tt (met, 0.41% extracted); 0.78% at ss_cold (open, see finding 22)
   * - 14: 12.5 nA of line leakage in PD at ff_hot through the off P copy
     - blocks pd_line_free
     - the line switch's series gate is off in PD with ZI clamped to VREF, so Z meets only its off junctions
     - pd_line_free: 0.0020 nA at ff_hot, at most 0.0020 nA at every corner
   * - 15: 0.59 uA of systematic offset at ff_hot
     - costs margin
     - caused by the squeezed fold cascode (finding 18) and the unequal voltages on the two fold branches; removed by the VCP replica and the balanced fold
     - dc bench offset_ua at vin = 0: 0.005 (tt), -0.001 (ss_cold), 0.050 (ff_hot), -0.006 uA (ss_lowres)
   * - 16: schematics were grids of labelled devices
     - blocks review
     - every leaf redrawn with wires; the nine netlists compared as device sets before and after, all identical
     - commit "Leaves drawn as wired schematics, netlists unchanged"
   * - 17: a delayed Z connection alone leaves the amplifiers saturated, and the line sees -Iq for 5 to 25 ns
     - blocks the band row
     - the copies settle with current into VREF through the clamp, and one series gate joins ZI to Z. The remaining 1 ns spike comes from ZI being held at VREF, not at V(Z); three attempts to slow the handover made it worse (doc/failures.md)
     - wake_line_band open, listed with its best figure
   * - 18: the wider Mp squeezes the fold cascode at ff_hot
     - blocks INL at ff_hot
     - VCP from a replica of Mp (XMPREP) and a cascode replica in its own n-well (XMCR)
     - headroom row at ff_hot: 48.4 mV, set by the fold sources; inl 0.01% at ff_hot
   * - 19: degeneration and larger copies cut the loop's crossover and the bandwidth
     - blocks bandwidth at ss_cold
     - half steer only (pair Gm about 70 uS), tails at 30 uA a pair, compensation raised to 0.8 pF for phase margin
     - bandwidth: 17.3 (tt), 16.4 (ss_cold), 12.9 (ff_hot), 20.3 MHz (ss_lowres); x_loop_stability at least 61.7 degrees. With the core extracted, after its mirrors were drawn with one finger width each (doc/failures.md): bandwidth 16.8, 15.9, 12.2 and 19.6 MHz and the X loop at least 60.2 degrees (ss_lowres) in signoff run signoff/chorus_node.toml; core_bandwidth 16.8 (tt), 15.9 (ss_cold), 12.2 MHz (ff_hot) in signoff run signoff/ddcc_core.toml
   * - 20: split tails under degeneration lose their Vds at ss_cold
     - blocks INL at ss_cold
     - pairs at W/L 12, tails W = 48, L = 4 (Vdsat about 0.1 V), each pair's p-well on its resistor's centre tap
     - margins bench sat_mta1_mv and the other tails, inside the headroom row
   * - 21: rgc_amp_p has no input stage that works at 1.62 V
     - blocks zout at ss_cold
     - NMOS pair folded into lvt PMOS sources 0.23 V below VDD; rgc_amp_n folded the same way, because its PMOS pair fell into triode at ff_hot
     - zout: 3.3 (tt), 4.9 (ss_cold), 3.1 (ff_hot), 6.8 nA (ss_lowres); zp and zn margins at least 75.9 degrees (71.9 extracted)
   * - 22: at ss_cold every one of 30 samples misses 0.5% INL, worst 14%
     - blocks INL in production
     - the same repairs as finding 13; the slow cold corner is still the hardest, three attempts recorded
     - inl_mismatch at ss_cold: 0.78% worst, 8 of 30 outside (open, listed); 0.72%, 4 outside, extracted

INL and offset budget
---------------------

Each term was found by perturbing one device of the nominal circuit by the amount shown and running the dc transfer at tt (scratch runs of the whole macro, 21 points, outside the repository). The nominal circuit gives 0.129% INL (even part 0.120%) and 0.000 uA of offset at tt. A term moves the even part of INL by the amount in the third column, up or down with the sign of the mismatch, so terms of opposite sign cancel.

.. list-table::
   :header-rows: 1

   * - Term
     - Perturbation
     - Change of the even INL part
     - Offset
   * - fold source MF1
     - +1% width (0.36 uA)
     - -0.113%
     - +0.50 uA
   * - fold node
     - 0.1 uA injected
     - +0.031%
     - -0.14 uA
   * - fold mirror MN1
     - +1% width
     - +0.025%
     - -0.12 uA
   * - Z-side P copy Mzp
     - +1% width
     - -0.111%
     - +0.25 uA
   * - Z-side N copy Mzn
     - +1% width
     - +0.111%
     - -0.25 uA
   * - tail MTA1
     - +1% width
     - 0.000%
     - +0.14 uA
   * - pair device MA1
     - +1% width
     - +0.001%
     - +0.06 uA
   * - pair A
     - 1 mV offset
     - -0.001%
     - +0.10 uA
   * - degeneration resistor RA1
     - +1% length
     - -0.003%
     - 0.00 uA
   * - rgc_amp_p input
     - 1 mV offset
     - -0.012%
     - +0.005 uA
   * - rgc_amp_n input
     - 1 mV offset
     - -0.005%
     - +0.003 uA

The fold sources and the Z-side copies set the INL under mismatch, and the fold sources most of the offset. Pair offsets and pair gain mismatch enter only as offset, because both pairs see the same signal.

Review of the corners revision
------------------------------

The revised core and the line switch were written up as a plan and read by a reviewer who had no part in them and got only the specification and that plan. The reviewer worked cases by hand and with short device runs of its own, not with the project's benches. The figures in the last column come from ``signoff run signoff/chorus_node.toml`` at the four corners, or from ``make crossings`` where a crossing is named.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure it gave
   * - the degenerated pairs (Gm about 70 uS) pass a fold imbalance to Iz at 1.4 times; offset sigma about 0.66 uA at tt, so 3 sigma is about 2 uA
     - misses the stretch offset row
     - none yet: less degeneration would bring back the INL under mismatch; the fold sources are the term to improve
     - offset row: -1.52 to +1.50 uA at tt (stretch, listed)
   * - the hold timer at ss_cold (cap high, timer current low) plus bias start-up may pass 2 us
     - may block the wake row
     - none: the hold is set to outlast the loops' settling at ss_cold (about 1 us); measured it leaves 0.3 us
     - wake row: 1.69 us at ss_cold, 1.17 at tt, 0.80 at ff_hot, 1.09 at ss_lowres
   * - the series gate joins ZI at VREF to Z at the line's voltage, a spike of about 1 ns
     - blocks the line-band rows
     - the remedy proposed (a wider time allowance for the charge) would ease a row, so it is not taken; ZI must be held at the line's voltage instead
     - wake_line_band open, 94.0 uA at ff_hot (listed)
   * - at 1.62 V and 85 C the drop below VDD to DP grows and the P cascodes fall into triode
     - costs margin
     - a wide-swing bias was tried and taken back (doc/failures.md); listed as a crossing
     - crossings: least margin -62 mV (ff, 1.62 V, 85 C), INL 0.04%, ΔIz 8.6 nA there
   * - MPREP runs at less than Mp's current density, and the fold cascodes' wells were not stated
     - wording
     - the fold cascodes' wells are on VDD; the replica is sized by simulation, not by density
     - headroom row: fold devices at least 49.3 mV at ff_hot
   * - the N-side class-AB replica is a fifth of Mn's W/L, not a quarter, so the idle currents differ
     - cosmetic
     - the schematic's note says a fifth; the idle current is about 25 uA at tt
     - supply bench iq_n_ua
   * - the compensation value did not say whether 0.8 pF is each capacitor or the sum
     - cosmetic
     - it is each (XCC1 and XCC2, 20 by 20 um)
     - x_loop_stability: at least 62.5 degrees

The reviewer found sound: the clamp's capacity during the hold, the series gate's drop (at most 21 mV) and its off state, the power-down current (130 to 210 nA estimated against 116 nA measured), the supply current (232 to 247 uA estimated against 231 uA measured), the N side's compliance at 0.6 V, and the amplifiers' ranges. It did not check the regulated-cascode loops' stability, transients of start-up and power-down, the trim window or a mismatch run.

Review of the handover and mismatch plan
----------------------------------------

The plan for the line handover, the mismatch at the slow corners and the core's own drawing was read by one reviewer who had no part in it and got only the specification and that plan. Its findings 23 to 29 are below with what was built for each. Figures in the last column come from ``signoff run signoff/chorus_node_schematic.toml`` in the .ci/run of commit 5aea167, unless another run is named.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure it gave
   * - 23: the hold node at V(Z) needs a clamp that conducts at every line voltage; the lvt PMOS clamp passes 0.51 uA with ZI 0.2 V below H at ss, -20 C, 1.62 V and a 0.6 V line
     - blocks the line band
     - the clamp from ZI to H is a transmission gate matched to the series gate (line_switch), and line_hold holds H at the line's voltage
     - wake bench at 0.6, 0.9 and 1.2 V: the line stays in its band at tt, ss_cold and ss_lowres at every line voltage and vin; open at ff_hot, 0.79 uA at vin = 0 and 0.6 V (wake_line_band, listed)
   * - 24: the offset and switch budgets contradict each other, make-before-break drives 6 to 18 uA into the line, and the overlap state was left off the stability bench
     - blocks the line band
     - no overlap of the two full switches: a soft path of 4 to 6 kohm joins ZI to Z while the clamp opens, then the series gate closes over about 50 ns, so the clamp and the soft path in series never fall below 4 kohm; that covers an offset of about 2 to 3 mV at 0.5 uA, not the 6.5 mV estimated at 3 sigma, and about 8 mV against the 2 uA band; the hold's loop is on the stability bench free and on the clamp, since no overlap state exists
     - wake_line_band as above, the miss at ff_hot and 0.6 V being the hold's systematic offset there (about -6.5 mV); hold_margin 64.4 degrees at tt, 59.9 at ff_hot, not measured at ss_cold and ss_lowres (listed); wake 1.77 us at ss_cold, not run at the crossing of 1.98 V and -20 C
   * - 25: power-down leaves ZI and H floating once the clamp goes to H, and the parked P copy leaks into the line at ff_hot
     - blocks pd_line_free
     - ZI parked at VREF in power-down and handed to H only once the hold is up; the park is an lvt PMOS, because a standard-Vt switch cannot carry the copies' start-up current at ss_cold on 1.62 V; H rests at VREF while the hold is off
     - pd_line_free 0.59 nA at ff_hot with the line at 0.6 and 1.2 V; the supply bench prints V(ZI) in power-down (zi_pd_v)
   * - 26: the copy and fold directions of the INL cannot reach their budget with the planned means
     - blocks inl_mismatch
     - a symmetric class-AB split, the NMOS side of the floating pair in its own p-well, longer tails and fold sources at lower gm/Id, in three attempts on the branch linearity-wip2; the third holds inl_mismatch at every corner on the schematic (0.453% worst, at ss_lowres) but misses the wake row (2.62 to 2.99 us), because its long tails load the IBT line; not taken in, since the drawing of ddcc_core does not follow it yet (doc/failures.md)
     - inl_mismatch unchanged on the main line, 0.78% at ss_cold (listed)
   * - 27: a bench of the core alone with resistor-fed bias tests another operating point
     - costs margin
     - bias_gen and rx_trim to be drawn; not done yet
     - core_bandwidth still judged on its schematic item (listed)
   * - 28: mismatch at the fourth corner, 1.01% worst at ss_lowres
     - blocks inl_mismatch
     - as for finding 26
     - the row is held at tt and ss_cold on the main line until the change of finding 26 is taken in
   * - 29: the band figures depend on the time step
     - hides part of a failure
     - every bench that judges the band places breakpoint grids near each PD edge and through the handover (benches/lib/step_grid.spice), and an edge starts where the PD pin leaves its rail by a tenth of the supply
     - halving both bounds moves the wake bench's band figure at ff_hot from 0.79 to 0.83 uA (5%) and its charges by under 1% (doc/failures.md)
   * - 30: the documents gave the VREF current after PD release as 27 uA, and the bandwidth row named neither code nor vin
     - misleads users
     - documents corrected
     - ac bench for the bandwidth; nothing for VREF, whose pin current no bench prints

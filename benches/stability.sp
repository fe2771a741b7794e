* stability: the X loop and both regulated-cascode loops opened at the core's pins,
* and the line hold's loop opened at its feedback input

.include $ROOT/benches/lib/drive.spice
.include $ROOT/spice/chorus_node.spice

* supplies, reference, active
Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}
Vref VREF_SRC 0 {vref}
Vpd PD_LEVEL 0 0
Vvin VIN 0 0
Ey1 Y1_SRC VREF_SRC VIN 0 0.5
Ey2 Y2_SRC VREF_SRC VIN 0 -0.5

Xpins VDRV 0 VREF_SRC Y1_SRC Y2_SRC PD_LEVEL VREF Y1 Y2 PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 bench_pins
Xdut VDD 0 VREF Y1 Y2 ZPIN PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 XS XD CGP CGP_AMP CGN CGN_AMP
+ H FB RAMP RAMP_IN chorus_open

* The line switch's ramp is held from outside. At the supply the handover is over
* and the hold is off. At 0 V ZI is parked and the hold runs with H unloaded. At
* 0.8 V, between the early detector (about 0.6 V) and the trip (1.0 V and up), the
* clamp holds ZI on H, so the hold carries the copies' current.
Vramp RAMP_IN 0 {vdd}

* Z load
Vsense ZPIN ZLOAD 0
Rload ZLOAD ZTERM 1k
Cload ZLOAD 0 2p
Vterm ZTERM 0 0.9

* Each break has a series voltage source from the driver to the load and a
* current source into the driver, for the double-injection method.
Vbreak_x XS XD dc 0 ac 0
Ibreak_x 0 XD dc 0 ac 0
Vbreak_zp CGP CGP_AMP dc 0 ac 0
Ibreak_zp 0 CGP_AMP dc 0 ac 0
Vbreak_zn CGN CGN_AMP dc 0 ac 0
Ibreak_zn 0 CGN_AMP dc 0 ac 0
Vbreak_h FB H dc 0 ac 0
Ibreak_h 0 H dc 0 ac 0

.control
* codes 0 and 31, vin -0.2, 0 and +0.2 V, each loop in turn
foreach code 0 31
  alterparam code = $code
  reset
  foreach vin -0.2 0 0.2
    alter Vvin dc = $vin
    alter Vbreak_x acmag = 1
    ac dec 20 10k 2G
    let tv_re = real(-v(XD)/v(XS))
    let tv_im = imag(-v(XD)/v(XS))
    wrdata x-{$code}-{$vin}-v.txt tv_re tv_im
    alter Vbreak_x acmag = 0
    alter Ibreak_x acmag = 1
    ac dec 20 10k 2G
    let ix_re = real(-i(Vbreak_x))
    let ix_im = imag(-i(Vbreak_x))
    wrdata x-{$code}-{$vin}-i.txt ix_re ix_im
    alter Ibreak_x acmag = 0
    alter Vbreak_zp acmag = 1
    ac dec 20 10k 2G
    let tv_re = real(-v(CGP_AMP)/v(CGP))
    let tv_im = imag(-v(CGP_AMP)/v(CGP))
    wrdata zp-{$code}-{$vin}-v.txt tv_re tv_im
    alter Vbreak_zp acmag = 0
    alter Ibreak_zp acmag = 1
    ac dec 20 10k 2G
    let ix_re = real(-i(Vbreak_zp))
    let ix_im = imag(-i(Vbreak_zp))
    wrdata zp-{$code}-{$vin}-i.txt ix_re ix_im
    alter Ibreak_zp acmag = 0
    alter Vbreak_zn acmag = 1
    ac dec 20 10k 2G
    let tv_re = real(-v(CGN_AMP)/v(CGN))
    let tv_im = imag(-v(CGN_AMP)/v(CGN))
    wrdata zn-{$code}-{$vin}-v.txt tv_re tv_im
    alter Vbreak_zn acmag = 0
    alter Ibreak_zn acmag = 1
    ac dec 20 10k 2G
    let ix_re = real(-i(Vbreak_zn))
    let ix_im = imag(-i(Vbreak_zn))
    wrdata zn-{$code}-{$vin}-i.txt ix_re ix_im
    alter Ibreak_zn acmag = 0
  end
end

* the hold's loop at code 17 with the line at 0.6, 0.9 and 1.2 V, free and on the
* clamp. Free, ZI is parked and the hold carries nothing, so vin = 0 stands for all.
alterparam code = 17
reset
foreach ramp 0 0.8
  alter Vramp dc = $ramp
  set inputs = ( 0 )
  if $ramp > 0
    set inputs = ( -0.2 0 0.2 )
  end
  foreach line 0.6 0.9 1.2
    alter Vterm dc = $line
    foreach vin $inputs
      alter Vvin dc = $vin
      alter Vbreak_h acmag = 1
      ac dec 20 10k 2G
      let tv_re = real(-v(H)/v(FB))
      let tv_im = imag(-v(H)/v(FB))
      wrdata hold-{$ramp}-{$line}-{$vin}-v.txt tv_re tv_im
      alter Vbreak_h acmag = 0
      alter Ibreak_h acmag = 1
      ac dec 20 10k 2G
      let ix_re = real(-i(Vbreak_h))
      let ix_im = imag(-i(Vbreak_h))
      wrdata hold-{$ramp}-{$line}-{$vin}-i.txt ix_re ix_im
      alter Ibreak_h acmag = 0
    end
  end
end
.endc
.end

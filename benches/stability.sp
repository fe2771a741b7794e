* stability: the X loop and both regulated-cascode loops opened at the core's pins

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

Xbench VDD 0 VDRV VREF_SRC Y1_SRC Y2_SRC ZPIN PD_LEVEL XS XD CGP CGP_AMP CGN CGN_AMP bench_open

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
.endc
.end

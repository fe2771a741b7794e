* ddcc_core: input pairs, class-AB control, output mirrors and their regulating amplifiers

* XS, CGP_AMP and CGN_AMP are brought out apart from XD, CGP and CGN so that the
* stability bench can open each loop, here and on the extracted core alike.
.subckt ddcc_core VDD VSS Y1 Y2 Y3S XS XD Z GP GN CGP CGP_AMP CGN CGN_AMP
+ IBT IBCN IBFN IBCNO IBAP IBF IBCP IBFP IBCPO IBAN

* input stage, compensated from XD
Xinput VDD VSS Y1 Y2 XS Y3S XD GP GN IBT IBCN IBF IBCP IBFN IBFP ddcc_input

* floating class-AB control
Xclass VDD VSS GP GN IBFN IBFP class_ab

* X side and Z side copies
Xmirp VDD VSS GP XD DP DZP CGP Z IBCPO out_mirror_p
Xmirn VDD VSS GN XD DN DZN CGN Z IBCNO out_mirror_n

* regulated-cascode amplifiers
Xrgcp VDD VSS DP DZP CGP_AMP IBAP rgc_amp_p
Xrgcn VDD VSS DN DZN CGN_AMP IBAN rgc_amp_n
.ends ddcc_core

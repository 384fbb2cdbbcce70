* link: the output stage's current and pads into the channel, for the link model's fit

* corner: typical; the kit's .spiceinit puts its model folder on the source path
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vcc=2.5

* cells
.include ../../cells/bias.sp
.include ../../cells/code_shift.sp
.include ../../cells/predriver.sp
.include ../../cells/driver.sp
.include ../../cells/termination.sp
.include ../../cells/pad_inductor.sp
.include ../../cells/pad.sp

* codes and the inductor's spread point
.param emph_code=7 term_code=26 mod_code=32
.param lscale=1 cscale=1 q=0 dout=153u width=15u

.include ../blocks/output_stage.inc
.include ../blocks/far_end.inc

* data from the final mux behind its 50 ohm loads, 15 ps from 10 to 90 %
* 4 UI of zeros, a step up held 16 UI, a step down held 16 UI, an isolated one, an isolated
* zero, 16 UI of 1010 and 4 UI of zeros; the far end then runs out for 2.25 ns
Vdp dpsource 0 PWL(
+ 0p {vcc-0.3} 250p {vcc-0.3} 268.75p {vcc} 1250p {vcc} 1268.75p {vcc-0.3} 2250p {vcc-0.3}
+ 2268.75p {vcc} 2312.5p {vcc} 2331.25p {vcc-0.3} 2750p {vcc-0.3} 2768.75p {vcc} 3000p {vcc}
+ 3018.75p {vcc-0.3} 3062.5p {vcc-0.3} 3081.25p {vcc} 3250p {vcc} 3268.75p {vcc-0.3}
+ 3312.5p {vcc-0.3} 3331.25p {vcc} 3375p {vcc} 3393.75p {vcc-0.3} 3437.5p {vcc-0.3} 3456.25p {vcc}
+ 3500p {vcc} 3518.75p {vcc-0.3} 3562.5p {vcc-0.3} 3581.25p {vcc} 3625p {vcc} 3643.75p {vcc-0.3}
+ 3687.5p {vcc-0.3} 3706.25p {vcc} 3750p {vcc} 3768.75p {vcc-0.3} 3812.5p {vcc-0.3} 3831.25p {vcc}
+ 3875p {vcc} 3893.75p {vcc-0.3} 3937.5p {vcc-0.3} 3956.25p {vcc} 4000p {vcc} 4018.75p {vcc-0.3}
+ 4062.5p {vcc-0.3} 4081.25p {vcc} 4125p {vcc} 4143.75p {vcc-0.3} 4187.5p {vcc-0.3} 4206.25p {vcc}
+ 4250p {vcc} 4268.75p {vcc-0.3})
Vdn dnsource 0 PWL(
+ 0p {vcc} 250p {vcc} 268.75p {vcc-0.3} 1250p {vcc-0.3} 1268.75p {vcc} 2250p {vcc}
+ 2268.75p {vcc-0.3} 2312.5p {vcc-0.3} 2331.25p {vcc} 2750p {vcc} 2768.75p {vcc-0.3}
+ 3000p {vcc-0.3} 3018.75p {vcc} 3062.5p {vcc} 3081.25p {vcc-0.3} 3250p {vcc-0.3} 3268.75p {vcc}
+ 3312.5p {vcc} 3331.25p {vcc-0.3} 3375p {vcc-0.3} 3393.75p {vcc} 3437.5p {vcc} 3456.25p {vcc-0.3}
+ 3500p {vcc-0.3} 3518.75p {vcc} 3562.5p {vcc} 3581.25p {vcc-0.3} 3625p {vcc-0.3} 3643.75p {vcc}
+ 3687.5p {vcc} 3706.25p {vcc-0.3} 3750p {vcc-0.3} 3768.75p {vcc} 3812.5p {vcc} 3831.25p {vcc-0.3}
+ 3875p {vcc-0.3} 3893.75p {vcc} 3937.5p {vcc} 3956.25p {vcc-0.3} 4000p {vcc-0.3} 4018.75p {vcc}
+ 4062.5p {vcc} 4081.25p {vcc-0.3} 4125p {vcc-0.3} 4143.75p {vcc} 4187.5p {vcc} 4206.25p {vcc-0.3}
+ 4250p {vcc-0.3} 4268.75p {vcc})
Rdp dpsource dp 50
Rdn dnsource dn 50

.save v(padp) v(padn) v(stp) v(stn) v(rxp) v(rxn) i(vdrvp) i(vdrvn)
.tran 0.5p 6500p 0 4p
.control
run
write step.raw
.endc

.end

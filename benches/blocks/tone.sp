* blocks: the 8 GHz tone at the pads through the channel, one emphasis code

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
.param emph_code=3 term_code=26 mod_code=32
.param lscale=1 cscale=1 q=0 dout=153u width=15u

.include output_stage.inc
.include far_end.inc

* data from the final mux behind its 50 ohm loads, 15 ps from 10 to 90 %
* 2 UI of zeros, then 1010 for 10 UI, as at the end of the launch deck
Vdp dpsource 0 PWL(
+ 0 {vcc-0.3} 125p {vcc-0.3} 143.75p {vcc} 187.5p {vcc} 206.25p {vcc-0.3} 250p {vcc-0.3}
+ 268.75p {vcc} 312.5p {vcc} 331.25p {vcc-0.3} 375p {vcc-0.3} 393.75p {vcc} 437.5p {vcc}
+ 456.25p {vcc-0.3} 500p {vcc-0.3} 518.75p {vcc} 562.5p {vcc} 581.25p {vcc-0.3} 625p {vcc-0.3}
+ 643.75p {vcc} 687.5p {vcc} 706.25p {vcc-0.3})
Vdn dnsource 0 PWL(
+ 0 {vcc} 125p {vcc} 143.75p {vcc-0.3} 187.5p {vcc-0.3} 206.25p {vcc} 250p {vcc}
+ 268.75p {vcc-0.3} 312.5p {vcc-0.3} 331.25p {vcc} 375p {vcc} 393.75p {vcc-0.3} 437.5p {vcc-0.3}
+ 456.25p {vcc} 500p {vcc} 518.75p {vcc-0.3} 562.5p {vcc-0.3} 581.25p {vcc} 625p {vcc}
+ 643.75p {vcc-0.3} 687.5p {vcc-0.3} 706.25p {vcc})
Rdp dpsource dp 50
Rdn dnsource dn 50

.option warn=1 maxwarns=100000
.save v(padp) v(padn) v(stp) v(stn) v(mainp) v(mainn) v(empp) v(empn) v(xdrv.tail)
.save v(xdrv.xslice1.ep) v(xdrv.xslice1.en) v(xdrv.xslice2.ep) v(xdrv.xslice2.en)
.save v(xdrv.xslice3.ep) v(xdrv.xslice3.en) v(xdrv.xslice4.ep) v(xdrv.xslice4.en)
.save v(xdrv.xslice5.ep) v(xdrv.xslice5.en) v(xdrv.xslice6.ep) v(xdrv.xslice6.en)
.save v(xdrv.xslice7.ep) v(xdrv.xslice7.en)
.tran 0.5p 760p 0 4p
* operating point
* Newton from the zero start meets a NaN in the HBT temperature limiter and spends its whole
* iteration limit before gmin stepping takes over, so gmin stepping starts at once. It lands on
* the same point, in about two thirds of the time at -40 C.
.option noopiter

.control
run
write tone.raw

* peak-to-peak over the last three periods
let pad_v = v(padp) - v(padn)
meas tran tone_pp_v pp pad_v from=375p to=750p
print tone_pp_v
.endc

.end

* blocks: launch at the pads through the channel, one emphasis code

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
.param emph_code=0 term_code=26 mod_code=32
.param lscale=1 cscale=1 q=0 dout=153u width=15u

.include output_stage.inc
.include far_end.inc

* data from the final mux behind its 50 ohm loads, 15 ps from 10 to 90 %
* 4 UI of zeros, 16 of ones, 16 of zeros, then 1010 for 10 UI
Vdp dpsource 0 PWL(
+ 0 {vcc-0.3} 250p {vcc-0.3} 268.75p {vcc} 1250p {vcc} 1268.75p {vcc-0.3} 2250p {vcc-0.3}
+ 2268.75p {vcc} 2312.5p {vcc} 2331.25p {vcc-0.3} 2375p {vcc-0.3} 2393.75p {vcc} 2437.5p {vcc}
+ 2456.25p {vcc-0.3} 2500p {vcc-0.3} 2518.75p {vcc} 2562.5p {vcc} 2581.25p {vcc-0.3} 2625p {vcc-0.3}
+ 2643.75p {vcc} 2687.5p {vcc} 2706.25p {vcc-0.3} 2750p {vcc-0.3} 2768.75p {vcc} 2812.5p {vcc}
+ 2831.25p {vcc-0.3})
Vdn dnsource 0 PWL(
+ 0 {vcc} 250p {vcc} 268.75p {vcc-0.3} 1250p {vcc-0.3} 1268.75p {vcc} 2250p {vcc}
+ 2268.75p {vcc-0.3} 2312.5p {vcc-0.3} 2331.25p {vcc} 2375p {vcc} 2393.75p {vcc-0.3} 2437.5p {vcc-0.3}
+ 2456.25p {vcc} 2500p {vcc} 2518.75p {vcc-0.3} 2562.5p {vcc-0.3} 2581.25p {vcc} 2625p {vcc}
+ 2643.75p {vcc-0.3} 2687.5p {vcc-0.3} 2706.25p {vcc} 2750p {vcc} 2768.75p {vcc-0.3} 2812.5p {vcc-0.3}
+ 2831.25p {vcc})
Rdp dpsource dp 50
Rdn dnsource dn 50

* The step is held to 4 ps; with 2 ps the levels, the 8 GHz amplitude and V_CE moved by
* under 1 mV.
.option warn=1 maxwarns=100000
.save v(padp) v(padn) v(stp) v(stn) v(mainp) v(mainn) v(empp) v(empn) v(xdrv.tail)
.save v(xdrv.xslice1.ep) v(xdrv.xslice1.en) v(xdrv.xslice2.ep) v(xdrv.xslice2.en)
.save v(xdrv.xslice3.ep) v(xdrv.xslice3.en) v(xdrv.xslice4.ep) v(xdrv.xslice4.en)
.save v(xdrv.xslice5.ep) v(xdrv.xslice5.en) v(xdrv.xslice6.ep) v(xdrv.xslice6.en)
.save v(xdrv.xslice7.ep) v(xdrv.xslice7.en)
.tran 0.5p 2885p 0 4p
* operating point
* Newton from the zero start meets a NaN in the HBT temperature limiter and spends its whole
* iteration limit before gmin stepping takes over, so gmin stepping starts at once. It lands on
* the same point, in about two thirds of the time at -40 C.
.option noopiter

.control
run
write launch.raw

* settled levels inside each run, over the last 3.5 UI
let pad_v = v(padp) - v(padn)
meas tran high_v avg pad_v from=1000p to=1218.75p
meas tran low_v avg pad_v from=2000p to=2218.75p

* main cells, after the first UI
let vce_p = v(stp) - v(xdrv.tail)
let vce_n = v(stn) - v(xdrv.tail)
meas tran main_vce_p_v max vce_p from=62.5p to=2875p
meas tran main_vce_n_v max vce_n from=62.5p to=2875p
meas tran main_tail_min_v min v(xdrv.tail) from=62.5p to=2875p
print high_v
print low_v
print main_vce_p_v
print main_vce_n_v
print main_tail_min_v
.endc

.end

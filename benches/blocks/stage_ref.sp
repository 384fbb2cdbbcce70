* blocks: output stage into the 100 ohm reference load, data held high and then low, DC operating points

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

* codes and the nominal inductor
.param emph_code=0 term_code=26 mod_code=32
.param lscale=1 cscale=1 q=0 dout=153u width=15u

.include output_stage.inc

* reference load
* The swing target is defined into 100 ohm across the pads. The channel's 3 ohm a line of DC
* resistance would read 2.9 % high against it.
Rload padp padn 100

* data from the final mux behind its 50 ohm loads
* The data turns from high to low in six 50 mV steps of vflip, so the low point is found by
* continuation from the high one. Two operating points from scratch cost twice the gmin stepping.
Vflip flip 0 0
Bdp dpsource 0 V={vcc}-0.05*v(flip)
Bdn dnsource 0 V={vcc-0.3}+0.05*v(flip)
Rdp dpsource dp 50
Rdn dnsource dn 50

.control
dc vflip 0 6 1
let last = length(v(padp)) - 1
let high_data_v = v(dpsource)[0] - v(dnsource)[0]
let high_padp = v(padp)[0]
let high_padn = v(padn)[0]
let high_stp = v(stp)[0]
let high_stn = v(stn)[0]
let high_drvp = i(vdrvp)[0]
let high_drvn = i(vdrvn)[0]
print high_data_v high_padp high_padn high_stp high_stn high_drvp high_drvn
let low_data_v = v(dpsource)[last] - v(dnsource)[last]
let low_padp = v(padp)[last]
let low_padn = v(padn)[last]
let low_stp = v(stp)[last]
let low_stn = v(stn)[last]
let low_drvp = i(vdrvp)[last]
let low_drvn = i(vdrvn)[last]
print low_data_v low_padp low_padn low_stp low_stn low_drvp low_drvn
.endc

.end

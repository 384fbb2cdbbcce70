* blocks: differential return loss at the pads, driver in a static data state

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
.param lscale=0.85 cscale=1 q=0 dout=153u width=15u

.include output_stage.inc

* data held with dp high, behind the final mux's 50 ohm loads
Vdp dpsource 0 {vcc}
Vdn dnsource 0 {vcc-0.3}
Rdp dpsource dp 50
Rdn dnsource dn 50

* port, 50 ohm a side
* The port's centre is grounded only for AC, so at DC the pads see 100 ohm across them and no
* common-mode load, as from the far end through the channel.
Rportp padp portp 50
Rportn padn portn 50
Vportp portp centre dc 0 ac 1
Vportn portn centre dc 0 ac 1 180
Ccentre centre 0 1u

* operating point
* Newton from the zero start meets a NaN in the HBT temperature limiter and spends its whole
* iteration limit before gmin stepping takes over, so gmin stepping starts at once. It lands on
* the same point, in about two thirds of the time at -40 C.
.option noopiter

.control
ac lin 159 100meg 8g
write return_loss.raw v(padp) v(padn) v(portp) v(portn) v(stp) v(stn) i(vdrvp) i(vdrvn) i(l.xindp.lmain) i(l.xindn.lmain)
let vd = v(padp) - v(padn)
let id = (v(portp) - v(padp) - v(portn) + v(padn)) / 100
let rl = -db((vd - 100 * id) / (vd + 100 * id))
let rl_min_db = vecmin(rl)
print rl_min_db
.endc

.end

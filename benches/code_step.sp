* code_step: modulation 31 to 32 and back, emphasis 3 to 4, termination 31 to 32, on one bias cell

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
.include ../cells/bias.sp
.include ../cells/code_shift.sp
.include ../cells/cml_latch.sp
.include ../cells/cml_mux2.sp
.include ../cells/clock_buffer.sp
.include ../cells/final_mux.sp
.include ../cells/predriver.sp
.include ../cells/driver.sp
.include ../cells/termination.sp
.include ../cells/pad_inductor.sp
.include ../cells/pad.sp

* step times and the code edges
.param t_mod_up=5n t_mod_down=45n t_emph=85n t_term=205n t_stop=245n edge=100p
.param lscale=1 cscale=1 q=0 dout=153u width=15u

* supplies, one 0 V source a block to read its current
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vsbias vcc vcc_bias 0
Vscode vcc vcc_code 0
Vsckb vcc vcc_ckb 0
Vsmux vcc vcc_mux 0
Vsfm vcc vcc_fm 0
Vspd vcc vcc_pd 0
Vsdrv vcc vcc_drv 0
Vsterm vcc vcc_term 0
Vspad vcc vcc_pad 0

* bias cell
Iref vcc_bias iref 100u
Xbias iref icki ickq id4 id2 id1 ib2 ibr ibr2 irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7 im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp irep iswm iswe ithr icmt icms ic2t ic2s vcc_bias 0 bias

* neighbours held static
* The final mux carries the largest tail outside the output stage (39 units) and its output
* sits beside ipd, imod and iemp on the bias cell's row. The I clock buffer (14 units) is the
* next largest and feeds it, and the 4 GHz cml_mux2 (3 units on 25 uA) is the smallest current
* that feeds it. With I high and Q low the final mux passes A, the mux's B, to the predriver.
* The buffer's 100 ohm input halves the 0.3 V of the sources, and 0.15 V still switches the
* pair fully when static.
Vckip ckip_src 0 {vcc}
Vckin ckin_src 0 {vcc-0.3}
Rckip ckip_src ckbp 50
Rckin ckin_src ckbn 50
Xckb ckbp ckbn ckip ckin vcc_ckb 0 icki clock_buffer
Vmap map_src 0 {vcc}
Vman man_src 0 {vcc-0.3}
Vmbp mbp_src 0 {vcc}
Vmbn mbn_src 0 {vcc-0.3}
Vmckp mckp_src 0 {vcc-0.3}
Vmckn mckn_src 0 {vcc}
Rmap map_src map 50
Rman man_src man 50
Rmbp mbp_src mbp 50
Rmbn mbn_src mbn 50
Rmckp mckp_src mckp 50
Rmckn mckn_src mckn 50
Xmux map man mbp mbn mckp mckn fap fan vcc_mux 0 im8g0 cml_mux2
Vfbp fbp_src 0 {vcc}
Vfbn fbn_src 0 {vcc-0.3}
Vckqp ckqp_src 0 {vcc-0.3}
Vckqn ckqn_src 0 {vcc}
Rfbp fbp_src fbp 50
Rfbn fbn_src fbn 50
Rckqp ckqp_src ckqp 50
Rckqn ckqn_src ckqn 50
Xfm fap fan fbp fbn ckip ckin ckqp ckqn dp dn vcc_fm 0 ifm final_mux
* The B path's second latch holds while Q is low; start it on the side of its input.
.nodeset v(xfm.sbp)={vcc} v(xfm.sbn)={vcc-0.32}

* code bits at vdd level, each through its own code_shift
* Modulation 31, emphasis 3 and termination 31 at the start. Each step is one edge of 100 ps
* on every bit that changes. The emphasis step is held 120 ns, because nemp takes longer than
* 40 ns to recover from the gates that it switches in.
Vm0 m0_in 0 PWL(0 {vdd} {t_mod_up} {vdd} {t_mod_up+edge} 0 {t_mod_down} 0 {t_mod_down+edge} {vdd})
Xsm0 m0_in m0 m0b vcc_code vdd 0 code_shift
Vm1 m1_in 0 PWL(0 {vdd} {t_mod_up} {vdd} {t_mod_up+edge} 0 {t_mod_down} 0 {t_mod_down+edge} {vdd})
Xsm1 m1_in m1 m1b vcc_code vdd 0 code_shift
Vm2 m2_in 0 PWL(0 {vdd} {t_mod_up} {vdd} {t_mod_up+edge} 0 {t_mod_down} 0 {t_mod_down+edge} {vdd})
Xsm2 m2_in m2 m2b vcc_code vdd 0 code_shift
Vm3 m3_in 0 PWL(0 {vdd} {t_mod_up} {vdd} {t_mod_up+edge} 0 {t_mod_down} 0 {t_mod_down+edge} {vdd})
Xsm3 m3_in m3 m3b vcc_code vdd 0 code_shift
Vm4 m4_in 0 PWL(0 {vdd} {t_mod_up} {vdd} {t_mod_up+edge} 0 {t_mod_down} 0 {t_mod_down+edge} {vdd})
Xsm4 m4_in m4 m4b vcc_code vdd 0 code_shift
Vm5 m5_in 0 PWL(0 0 {t_mod_up} 0 {t_mod_up+edge} {vdd} {t_mod_down} {vdd} {t_mod_down+edge} 0)
Xsm5 m5_in m5 m5b vcc_code vdd 0 code_shift
Ve1 e1_in 0 {vdd}
Xse1 e1_in e1 e1b vcc_code vdd 0 code_shift
Ve2 e2_in 0 {vdd}
Xse2 e2_in e2 e2b vcc_code vdd 0 code_shift
Ve3 e3_in 0 {vdd}
Xse3 e3_in e3 e3b vcc_code vdd 0 code_shift
Ve4 e4_in 0 PWL(0 0 {t_emph} 0 {t_emph+edge} {vdd})
Xse4 e4_in e4 e4b vcc_code vdd 0 code_shift
Ve5 e5_in 0 0
Xse5 e5_in e5 e5b vcc_code vdd 0 code_shift
Ve6 e6_in 0 0
Xse6 e6_in e6 e6b vcc_code vdd 0 code_shift
Ve7 e7_in 0 0
Xse7 e7_in e7 e7b vcc_code vdd 0 code_shift
Vc0 c0_in 0 PWL(0 {vdd} {t_term} {vdd} {t_term+edge} 0)
Xsc0 c0_in c0 c0b vcc_code vdd 0 code_shift
Vc1 c1_in 0 PWL(0 {vdd} {t_term} {vdd} {t_term+edge} 0)
Xsc1 c1_in c1 c1b vcc_code vdd 0 code_shift
Vc2 c2_in 0 PWL(0 {vdd} {t_term} {vdd} {t_term+edge} 0)
Xsc2 c2_in c2 c2b vcc_code vdd 0 code_shift
Vc3 c3_in 0 PWL(0 {vdd} {t_term} {vdd} {t_term+edge} 0)
Xsc3 c3_in c3 c3b vcc_code vdd 0 code_shift
Vc4 c4_in 0 PWL(0 {vdd} {t_term} {vdd} {t_term+edge} 0)
Xsc4 c4_in c4 c4b vcc_code vdd 0 code_shift
Vc5 c5_in 0 PWL(0 0 {t_term} 0 {t_term+edge} {vdd})
Xsc5 c5_in c5 c5b vcc_code vdd 0 code_shift

* predriver, driver and termination, as in the blocks decks
Xpd dp dn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc_pd 0 ipd predriver
Xdrv mainp mainn empp empn drvp drvn m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc_drv 0 imod iemp driver
Vdrvp stp drvp 0
Vdrvn stn drvn 0
Vtermp stp termp 0
Vtermn stn termn 0
Xterm termp termn c0b c1b c2b c3b c4b c5b vcc_term 0 termination

* pad inductors and pads
Xindp padp stp 0 pad_inductor lscale={lscale} cscale={cscale} q={q} dout={dout} width={width}
Xindn padn stn 0 pad_inductor lscale={lscale} cscale={cscale} q={q} dout={dout} width={width}
Xpadp padp vcc_pad 0 pad
Xpadn padn vcc_pad 0 pad

.include blocks/far_end.inc

* The operating point is found under KLU from node sets: each code_shift latch on the side of
* its starting bit, and the bias nodes near their tt values. Without them Newton found no
* operating point for the final mux.
.nodeset v(xbias.nref)=0.54 v(xfm.nbias)=0.54 v(ifm)=0.83 v(xmux.nbias)=0.54 v(im8g0)=0.83
.nodeset v(xckb.nbias)=0.54 v(icki)=0.83 v(xpd.nbias)=0.54 v(ipd)=0.83
.nodeset v(xdrv.nmod)=0.54 v(imod)=0.83 v(xdrv.nemp)=0.54 v(iemp)=0.83
* The clock buffer's tail cascode needs its own, or tt finds no operating point. Sets on the
* predriver's cascode and the driver's lift left slow without a transient start.
.nodeset v(xckb.cg)={0.7*vcc} v(xckb.foot)=0.65
.nodeset v(xsm0.inb)=0 v(xsm0.lb)=0 v(xsm0.lt)={vcc} v(m0)={vcc} v(m0b)=0
.nodeset v(xsm1.inb)=0 v(xsm1.lb)=0 v(xsm1.lt)={vcc} v(m1)={vcc} v(m1b)=0
.nodeset v(xsm2.inb)=0 v(xsm2.lb)=0 v(xsm2.lt)={vcc} v(m2)={vcc} v(m2b)=0
.nodeset v(xsm3.inb)=0 v(xsm3.lb)=0 v(xsm3.lt)={vcc} v(m3)={vcc} v(m3b)=0
.nodeset v(xsm4.inb)=0 v(xsm4.lb)=0 v(xsm4.lt)={vcc} v(m4)={vcc} v(m4b)=0
.nodeset v(xsm5.inb)={vdd} v(xsm5.lb)={vcc} v(xsm5.lt)=0 v(m5)=0 v(m5b)={vcc}
.nodeset v(xse1.inb)=0 v(xse1.lb)=0 v(xse1.lt)={vcc} v(e1)={vcc} v(e1b)=0
.nodeset v(xse2.inb)=0 v(xse2.lb)=0 v(xse2.lt)={vcc} v(e2)={vcc} v(e2b)=0
.nodeset v(xse3.inb)=0 v(xse3.lb)=0 v(xse3.lt)={vcc} v(e3)={vcc} v(e3b)=0
.nodeset v(xse4.inb)={vdd} v(xse4.lb)={vcc} v(xse4.lt)=0 v(e4)=0 v(e4b)={vcc}
.nodeset v(xse5.inb)={vdd} v(xse5.lb)={vcc} v(xse5.lt)=0 v(e5)=0 v(e5b)={vcc}
.nodeset v(xse6.inb)={vdd} v(xse6.lb)={vcc} v(xse6.lt)=0 v(e6)=0 v(e6b)={vcc}
.nodeset v(xse7.inb)={vdd} v(xse7.lb)={vcc} v(xse7.lt)=0 v(e7)=0 v(e7b)={vcc}
.nodeset v(xsc0.inb)=0 v(xsc0.lb)=0 v(xsc0.lt)={vcc} v(c0)={vcc} v(c0b)=0
.nodeset v(xsc1.inb)=0 v(xsc1.lb)=0 v(xsc1.lt)={vcc} v(c1)={vcc} v(c1b)=0
.nodeset v(xsc2.inb)=0 v(xsc2.lb)=0 v(xsc2.lt)={vcc} v(c2)={vcc} v(c2b)=0
.nodeset v(xsc3.inb)=0 v(xsc3.lb)=0 v(xsc3.lt)={vcc} v(c3)={vcc} v(c3b)=0
.nodeset v(xsc4.inb)=0 v(xsc4.lb)=0 v(xsc4.lt)={vcc} v(c4)={vcc} v(c4b)=0
.nodeset v(xsc5.inb)={vdd} v(xsc5.lb)={vcc} v(xsc5.lt)=0 v(c5)=0 v(c5b)={vcc}

* The time step is left to ngspice under 50 ps; the code edges set their own breakpoints.
.option klu warn=1 maxwarns=100000
* Under the trapezoidal rule the slow deck stopped 0.58 ns in, on a time step too small in the
* clock buffer's input pair, as the lane once did; gear gives the same figures at tt and slow.
.option method=gear
.save v(padp) v(padn) v(xdrv.nmod) v(xdrv.nemp)
.save v(xpd.nbias) v(xfm.nbias) v(xmux.nbias) v(xckb.nbias)
.save v(xbias.pgate) v(xdrv.tail) i(vsbias) i(vscode)
.save i(vsckb) i(vsmux) i(vsfm) i(vspd)
.save i(vsdrv) i(vsterm) i(vspad) i(vdrvp)
.save i(vdrvn) i(vtermp) i(vtermn) @n.xdrv.xfloor.nsg13_lv_nmos[ids]
.save @n.xdrv.xon0.nsg13_hv_nmos[ids] @n.xdrv.xon1.nsg13_hv_nmos[ids] @n.xdrv.xon2.nsg13_hv_nmos[ids] @n.xdrv.xon3.nsg13_hv_nmos[ids]
.save @n.xdrv.xont1a.nsg13_hv_nmos[ids] @n.xdrv.xont1b.nsg13_hv_nmos[ids] @n.xdrv.xont2.nsg13_hv_nmos[ids] @n.xdrv.xont3b.nsg13_hv_nmos[ids]
.save @n.xdrv.xunit0.nsg13_lv_nmos[ids] @n.xdrv.xunit1.nsg13_lv_nmos[ids] @n.xdrv.xunit2.nsg13_lv_nmos[ids] @n.xdrv.xunit3.nsg13_lv_nmos[ids]
.save @n.xdrv.xunitt1.nsg13_lv_nmos[ids] @n.xdrv.xunitt2.nsg13_lv_nmos[ids] @n.xdrv.xunitt3.nsg13_lv_nmos[ids] @n.xdrv.xbleedkp.nsg13_lv_nmos[ids]
.save @n.xdrv.xbleedkn.nsg13_lv_nmos[ids] @n.xdrv.xslice1.xkeepp.nsg13_lv_nmos[ids] @n.xdrv.xslice1.xkeepn.nsg13_lv_nmos[ids] @n.xdrv.xslice1.xtailp.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice1.xtailn.nsg13_lv_nmos[ids] @n.xdrv.xslice1.xcomp.nsg13_lv_nmos[ids] @n.xdrv.xslice1.xbleedp.nsg13_lv_nmos[ids] @n.xdrv.xslice1.xbleedn.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice2.xkeepp.nsg13_lv_nmos[ids] @n.xdrv.xslice2.xkeepn.nsg13_lv_nmos[ids] @n.xdrv.xslice2.xtailp.nsg13_lv_nmos[ids] @n.xdrv.xslice2.xtailn.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice2.xcomp.nsg13_lv_nmos[ids] @n.xdrv.xslice2.xbleedp.nsg13_lv_nmos[ids] @n.xdrv.xslice2.xbleedn.nsg13_lv_nmos[ids] @n.xdrv.xslice3.xkeepp.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice3.xkeepn.nsg13_lv_nmos[ids] @n.xdrv.xslice3.xtailp.nsg13_lv_nmos[ids] @n.xdrv.xslice3.xtailn.nsg13_lv_nmos[ids] @n.xdrv.xslice3.xcomp.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice3.xbleedp.nsg13_lv_nmos[ids] @n.xdrv.xslice3.xbleedn.nsg13_lv_nmos[ids] @n.xdrv.xslice4.xkeepp.nsg13_lv_nmos[ids] @n.xdrv.xslice4.xkeepn.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice4.xtailp.nsg13_lv_nmos[ids] @n.xdrv.xslice4.xtailn.nsg13_lv_nmos[ids] @n.xdrv.xslice4.xcomp.nsg13_lv_nmos[ids] @n.xdrv.xslice4.xbleedp.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice4.xbleedn.nsg13_lv_nmos[ids] @n.xdrv.xslice5.xkeepp.nsg13_lv_nmos[ids] @n.xdrv.xslice5.xkeepn.nsg13_lv_nmos[ids] @n.xdrv.xslice5.xtailp.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice5.xtailn.nsg13_lv_nmos[ids] @n.xdrv.xslice5.xcomp.nsg13_lv_nmos[ids] @n.xdrv.xslice5.xbleedp.nsg13_lv_nmos[ids] @n.xdrv.xslice5.xbleedn.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice6.xkeepp.nsg13_lv_nmos[ids] @n.xdrv.xslice6.xkeepn.nsg13_lv_nmos[ids] @n.xdrv.xslice6.xtailp.nsg13_lv_nmos[ids] @n.xdrv.xslice6.xtailn.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice6.xcomp.nsg13_lv_nmos[ids] @n.xdrv.xslice6.xbleedp.nsg13_lv_nmos[ids] @n.xdrv.xslice6.xbleedn.nsg13_lv_nmos[ids] @n.xdrv.xslice7.xkeepp.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice7.xkeepn.nsg13_lv_nmos[ids] @n.xdrv.xslice7.xtailp.nsg13_lv_nmos[ids] @n.xdrv.xslice7.xtailn.nsg13_lv_nmos[ids] @n.xdrv.xslice7.xcomp.nsg13_lv_nmos[ids]
.save @n.xdrv.xslice7.xbleedp.nsg13_lv_nmos[ids] @n.xdrv.xslice7.xbleedn.nsg13_lv_nmos[ids]
.tran 1p {t_stop} 0 50p
.control
run

* tail currents inside the driver, from the devices' drain currents
* DAC current into the main tail: floor and on switches
let mod_tail = @n.xdrv.xfloor.nsg13_lv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xon0.nsg13_hv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xon1.nsg13_hv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xon2.nsg13_hv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xon3.nsg13_hv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xont1a.nsg13_hv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xont1b.nsg13_hv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xont2.nsg13_hv_nmos[ids]
let mod_tail = mod_tail + @n.xdrv.xont3b.nsg13_hv_nmos[ids]
* modulation block: every device on nmod
let mod_units = @n.xdrv.xfloor.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xunit0.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xunit1.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xunit2.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xunit3.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xunitt1.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xunitt2.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xunitt3.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xbleedkp.nsg13_lv_nmos[ids]
let mod_units = mod_units + @n.xdrv.xbleedkn.nsg13_lv_nmos[ids]
let mod_keepers = @n.xdrv.xbleedkp.nsg13_lv_nmos[ids] + @n.xdrv.xbleedkn.nsg13_lv_nmos[ids]
* emphasis block: every unit of the seven slices
let emp_tails = 0 * mod_units
let emp_tails = emp_tails + @n.xdrv.xslice1.xkeepp.nsg13_lv_nmos[ids] + @n.xdrv.xslice1.xkeepn.nsg13_lv_nmos[ids] + @n.xdrv.xslice1.xtailp.nsg13_lv_nmos[ids] + @n.xdrv.xslice1.xtailn.nsg13_lv_nmos[ids] + @n.xdrv.xslice1.xcomp.nsg13_lv_nmos[ids] + @n.xdrv.xslice1.xbleedp.nsg13_lv_nmos[ids] + @n.xdrv.xslice1.xbleedn.nsg13_lv_nmos[ids]
let emp_tails = emp_tails + @n.xdrv.xslice2.xkeepp.nsg13_lv_nmos[ids] + @n.xdrv.xslice2.xkeepn.nsg13_lv_nmos[ids] + @n.xdrv.xslice2.xtailp.nsg13_lv_nmos[ids] + @n.xdrv.xslice2.xtailn.nsg13_lv_nmos[ids] + @n.xdrv.xslice2.xcomp.nsg13_lv_nmos[ids] + @n.xdrv.xslice2.xbleedp.nsg13_lv_nmos[ids] + @n.xdrv.xslice2.xbleedn.nsg13_lv_nmos[ids]
let emp_tails = emp_tails + @n.xdrv.xslice3.xkeepp.nsg13_lv_nmos[ids] + @n.xdrv.xslice3.xkeepn.nsg13_lv_nmos[ids] + @n.xdrv.xslice3.xtailp.nsg13_lv_nmos[ids] + @n.xdrv.xslice3.xtailn.nsg13_lv_nmos[ids] + @n.xdrv.xslice3.xcomp.nsg13_lv_nmos[ids] + @n.xdrv.xslice3.xbleedp.nsg13_lv_nmos[ids] + @n.xdrv.xslice3.xbleedn.nsg13_lv_nmos[ids]
let emp_tails = emp_tails + @n.xdrv.xslice4.xkeepp.nsg13_lv_nmos[ids] + @n.xdrv.xslice4.xkeepn.nsg13_lv_nmos[ids] + @n.xdrv.xslice4.xtailp.nsg13_lv_nmos[ids] + @n.xdrv.xslice4.xtailn.nsg13_lv_nmos[ids] + @n.xdrv.xslice4.xcomp.nsg13_lv_nmos[ids] + @n.xdrv.xslice4.xbleedp.nsg13_lv_nmos[ids] + @n.xdrv.xslice4.xbleedn.nsg13_lv_nmos[ids]
let emp_tails = emp_tails + @n.xdrv.xslice5.xkeepp.nsg13_lv_nmos[ids] + @n.xdrv.xslice5.xkeepn.nsg13_lv_nmos[ids] + @n.xdrv.xslice5.xtailp.nsg13_lv_nmos[ids] + @n.xdrv.xslice5.xtailn.nsg13_lv_nmos[ids] + @n.xdrv.xslice5.xcomp.nsg13_lv_nmos[ids] + @n.xdrv.xslice5.xbleedp.nsg13_lv_nmos[ids] + @n.xdrv.xslice5.xbleedn.nsg13_lv_nmos[ids]
let emp_tails = emp_tails + @n.xdrv.xslice6.xkeepp.nsg13_lv_nmos[ids] + @n.xdrv.xslice6.xkeepn.nsg13_lv_nmos[ids] + @n.xdrv.xslice6.xtailp.nsg13_lv_nmos[ids] + @n.xdrv.xslice6.xtailn.nsg13_lv_nmos[ids] + @n.xdrv.xslice6.xcomp.nsg13_lv_nmos[ids] + @n.xdrv.xslice6.xbleedp.nsg13_lv_nmos[ids] + @n.xdrv.xslice6.xbleedn.nsg13_lv_nmos[ids]
let emp_tails = emp_tails + @n.xdrv.xslice7.xkeepp.nsg13_lv_nmos[ids] + @n.xdrv.xslice7.xkeepn.nsg13_lv_nmos[ids] + @n.xdrv.xslice7.xtailp.nsg13_lv_nmos[ids] + @n.xdrv.xslice7.xtailn.nsg13_lv_nmos[ids] + @n.xdrv.xslice7.xcomp.nsg13_lv_nmos[ids] + @n.xdrv.xslice7.xbleedp.nsg13_lv_nmos[ids] + @n.xdrv.xslice7.xbleedn.nsg13_lv_nmos[ids]
let pad_v = v(padp) - v(padn)
write code_step.raw time pad_v mod_tail mod_units mod_keepers emp_tails i(vsbias) i(vscode) i(vsckb) i(vsmux) i(vsfm) i(vspd) i(vsdrv) i(vsterm) i(vspad) i(vtermp) i(vtermn) i(vdrvp) i(vdrvn) v(xdrv.nmod) v(xdrv.nemp) v(xbias.pgate)

* stepped currents before and after each step, over 2 ns before it and the last 5 ns of its hold
meas tran mod_low_a avg mod_tail from=3n to=5n
meas tran mod_high_a avg mod_tail from=40n to=45n
meas tran mod_back_a avg mod_tail from=80n to=85n
meas tran emp_before_a avg emp_tails from=83n to=85n
meas tran emp_after_a avg emp_tails from=200n to=205n
meas tran term_before_a avg i(vtermp) from=203n to=205n
meas tran term_after_a avg i(vtermp) from=240n to=245n
print mod_low_a
print mod_high_a
print mod_back_a
print emp_before_a
print emp_after_a
print term_before_a
print term_after_a
.endc

.end

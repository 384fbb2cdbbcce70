* blocks: comparator offset and decision time, on a slow input ramp with cmp_swap alternating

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
.include ../../cells/comparator.sp

* ramp and clock
* The plus input ramps from -span to +span against the minus input over the run. cmp_clk rises
* in the middle of each 64 ns period, and cmp_swap changes 2 ns after each falling edge. The
* run is 80 periods.
.param drop=0.7 span=10m period=64n

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref vcc iref 100u
Xbias iref icki ickq id4 id2 id1 ib2 ibr ibr2 irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7 im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp irep iswm iswe ithr icmt icms ic2t ic2s vcc 0 bias

* inputs through the 200 ohm of rref and the replica
Vcm cm 0 {vcc-drop}
Vramp pramp cm pwl(0 {-span} 5.12u {span})
Rp pramp inp 200
Rm cm inm 200

* logic outputs, 100 ps edges behind 1 kohm
Vclk clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Rclk clk_src clk 1k
Vswap swap_src 0 pulse(0 {vdd} {period+2n} 100p 100p {period-100p} {2*period})
Rswap swap_src swap 1k
Cdec dec 0 10f

Xcmp inp inm swap clk dec icmt ic2t vcc vdd 0 comparator

* starting guesses
* Newton starts every node at 0 V, which puts up to 2.5 V on a follower's V_BE and a NaN into
* the HBT self-heating. ngspice forgives that once a run, and the transient then stopped on
* the next NaN at a clock edge.
.nodeset v(xbias.pgate)={vcc-1.22} v(icmt)=0.93 v(ic2t)=0.9 v(xcmp.a)={vcc-0.71} v(xcmp.b)={vcc-0.7}
+ v(xcmp.ck)=0 v(xcmp.ckb)={vcc-0.07} v(xcmp.sw)=0 v(xcmp.swb)={vcc} v(xcmp.cref)={0.5*vcc}
+ v(xcmp.cn)=0 v(xcmp.track)={vcc-1.5} v(xcmp.hold)={vcc-1.1}
+ v(xcmp.tail)=0.45 v(xcmp.top)={vcc-0.1} v(xcmp.op)={vcc-0.28} v(xcmp.om)={vcc-0.22}
+ v(xcmp.opd)={0.38*vcc-0.1} v(xcmp.omd)={0.38*vcc-0.08} v(xcmp.st)=0.41 v(xcmp.dm)=0.57 v(xcmp.dp)=0.51
+ v(xcmp.dpb)={vdd} v(dec)=0

.control
* Gear with a 0.1 ns cap. The trapezoidal rule stopped on a time step too small at a clock edge
* at 105 C and at fast -40 C, and Gear with 2 ns steps damped the latch's regeneration near the
* trip, so a decision could stay balanced through the hold phase.
option method=gear
tran 0.2n 5.12u 0 0.1n
write comparator.raw v(inp) v(inm) v(clk) v(swap) v(dec)
let vdd_level = v(vdd)[0]
echo "vdd_v = $&vdd_level"
.endc

.end

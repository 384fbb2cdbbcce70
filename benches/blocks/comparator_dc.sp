* blocks: comparator offset at DC, held in its track phase, input swept straight and swapped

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

* sweep
.param drop=0.7

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref vcc iref 100u
Xbias iref icki ickq id4 id2 id1 ib2 ibr ibr2 irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7 im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp irep iswm iswe ithr icmt icms ic2t ic2s vcc 0 bias

* inputs through the 200 ohm of rref and the replica
Vcm cm 0 {vcc-drop}
Vin pin cm 0
Rp pin inp 200
Rm cm inm 200

* logic outputs behind 1 kohm, cmp_clk low so the latch tracks
Vclk clk_src 0 0
Rclk clk_src clk 1k
Vswap swap_src 0 0
Rswap swap_src swap 1k
Cdec dec 0 10f

Xcmp inp inm swap clk dec icmt ic2t vcc vdd 0 comparator

* starting guesses
* The transient deck's guesses, with swap low. Newton from 0 V puts up to 2.5 V on a follower's
* V_BE and a NaN into the HBT models.
.nodeset v(xbias.pgate)={vcc-1.22} v(icmt)=0.93 v(ic2t)=0.9 v(xcmp.a)={vcc-0.71} v(xcmp.b)={vcc-0.7}
+ v(xcmp.ck)=0 v(xcmp.ckb)={vcc-0.07} v(xcmp.sw)=0 v(xcmp.swb)={vcc} v(xcmp.cref)={0.5*vcc}
+ v(xcmp.cn)=0 v(xcmp.track)={vcc-1.5} v(xcmp.hold)={vcc-1.1}
+ v(xcmp.tail)=0.45 v(xcmp.top)={vcc-0.1} v(xcmp.op)={vcc-0.28} v(xcmp.om)={vcc-0.22}
+ v(xcmp.opd)={0.38*vcc-0.1} v(xcmp.omd)={0.38*vcc-0.08} v(xcmp.st)=0.41 v(xcmp.dm)=0.57 v(xcmp.dp)=0.51
+ v(xcmp.dpb)={vdd} v(dec)=0

.control
* The plus input steps from -50 to +50 mV against the minus input, with cmp_swap low and then
* high. The 3-sigma offset is about 13 mV, so every mismatch sample trips well inside.
dc vin -50m 50m 0.5m
let v_in = v(inp) - v(inm)
let latch = v(xcmp.op) - v(xcmp.om)
wrdata comparator_straight.txt v_in latch v(swap)
let vdd_level = v(vdd)[0]
echo "vdd_v = $&vdd_level"
alter vswap dc = $&vdd_level
dc vin -50m 50m 0.5m
let v_in = v(inp) - v(inm)
let latch = v(xcmp.op) - v(xcmp.om)
wrdata comparator_swapped.txt v_in latch v(swap)
.endc

.end

* swing_replica: mainp mainn load vtop t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b c0b c1b c2b c3b c4b c5b iswm iswe vcc vss

* One-eighth copy of the main pair's tail on its own trial DAC code, with the slices' share at
* the live emphasis code, into a one-eighth termination side at the live termination code.
* Bias diodes as the driver's and an eighth of its width in every segment, so the units run
* at the driver's current density and follow it over temperature.

.subckt swing_replica mainp mainn load vtop t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b c0b c1b c2b c3b c4b c5b iswm iswe vcc vss

* pair and load
* The load hangs from vtop, which is routed with the threshold load's own top to one point on
* vcc, so a drop along the chip's vcc enters both loads alike.
* Both collectors go to the load, so the tail takes whichever base is high, as the main pair's
* does, and sits at the main tail's voltage with data running. Nx=1 a side is an eighth of the
* main pair's emitters at its current density.
xqp load mainp tail vss npn13G2l Nx=1 le=2.5u
xqn load mainn tail vss npn13G2l Nx=1 le=2.5u
xload vtop load c0b c1b c2b c3b c4b c5b vss swing_load

* DAC and floor at the driver's current density
* An eighth of the driver's width in every segment, on a bias diode like the driver's, so each
* unit runs at the driver's gate voltage and current density. Fingers are the driver's 7.5 um
* (10 um in the floor) wherever the eighth allows. Narrower fingers carry less per micron in
* this model (0.78 of a 7.5 um finger's at 0.94 um, tt), so those are widened to carry their
* eighth at tt, and they drift by up to 5 % over temperature, in 7 of the 63 steps.
xfloor tail nmod vss vss sg13_lv_nmos w=10u l=0.5u           $ eighth of 100 um: 10 um and a quarter finger
xfloorr tail nmod vss vss sg13_lv_nmos w=3.03u l=0.5u        $ 2.5 um at the 10 um finger's density, tt
xunit0 d0 nmod vss vss sg13_lv_nmos w=1.18u l=0.5u           $ 0.94 um at the unit's density, tt
xunit1 d1 nmod vss vss sg13_lv_nmos w=2.24u l=0.5u           $ 1.88 um at the unit's density, tt
xunit2 d2 nmod vss vss sg13_lv_nmos w=4.14u l=0.5u           $ 3.75 um at the unit's density, tt
xunit3 d3 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u            $ eighth of 8 units
xunitt1 dt1 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=2      $ eighth of 16 units
xunitt2 dt2 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=2
xunitt3 dt3 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=2

* steering switches, an eighth of the driver's
* They carry an eighth of the current, so an eighth of the width keeps the units' drains where
* the driver's are.
xon0 d0 t0 tail vss sg13_hv_nmos w=1u l=0.45u
xoff0 d0 t0b dump vss sg13_hv_nmos w=0.5u l=0.45u
xon1 d1 t1 tail vss sg13_hv_nmos w=2u l=0.45u
xoff1 d1 t1b dump vss sg13_hv_nmos w=0.5u l=0.45u
xon2 d2 t2 tail vss sg13_hv_nmos w=4u l=0.45u
xoff2 d2 t2b dump vss sg13_hv_nmos w=1u l=0.45u
xon3 d3 t3 tail vss sg13_hv_nmos w=8u l=0.45u
xoff3 d3 t3b dump vss sg13_hv_nmos w=2u l=0.45u
xont1a dt1 t4 tail vss sg13_hv_nmos w=16u l=0.45u ng=2
xont1b dt1 t5 tail vss sg13_hv_nmos w=16u l=0.45u ng=2
xofft1a dt1 t4b st1 vss sg13_hv_nmos w=8u l=0.45u
xofft1b st1 t5b dump vss sg13_hv_nmos w=8u l=0.45u
xont2 dt2 t5 tail vss sg13_hv_nmos w=16u l=0.45u ng=2
xofft2 dt2 t5b dump vss sg13_hv_nmos w=4u l=0.45u
xont3a dt3 t4 st3 vss sg13_hv_nmos w=32u l=0.45u ng=4
xont3b st3 t5 tail vss sg13_hv_nmos w=32u l=0.45u ng=4
xofft3a dt3 t4b dump vss sg13_hv_nmos w=4u l=0.45u
xofft3b dt3 t5b dump vss sg13_hv_nmos w=4u l=0.45u

* dump, two V_BE under vcc as in the driver
xdump1 vcc vcc dumpmid vss npn13G2l Nx=1 le=2.5u        $ a quarter of the driver's cells for an eighth of the current
xdump2 dumpmid dumpmid dump vss npn13G2l Nx=1 le=2.5u

* slices' share
* An off slice passes 94 % of its keep units' current to the pads through its tied emitters,
* and an on slice adds its compensation units and the imbalance of its emphasis tails, whose
* output conductance lets the tail under the low emitter carry less. That imbalance grows when
* cold and at the slow corner (78 uA a slice at tt 27 C, 124 uA at slow -40 C), so the driver
* carries 1 to 5 % more at emphasis code 7 than at code 0. We copy the off share of all seven
* slices in one always-on block of wide fingers, and each emphasis line adds a long unit
* whose current falls by a quarter from -40 to 105 C, as the imbalance does. It carries more
* than the driver's share at tt 27 C, because it is sized to centre the pads' swing at code 7
* over the corners and temperatures, where the low pad's termination also reads high when cold.
xslices tail nemp vss vss sg13_lv_nmos w=8.47u l=0.5u m=2   $ 468 uA, an eighth of 7 off slices at tt
xextra1 tail on1 vss vss sg13_lv_nmos w=1.2u l=3u           $ 6.9 uA at tt 27 C, 8.4 at slow -40 C, 5.9 at fast 105 C
xextra2 tail on2 vss vss sg13_lv_nmos w=1.2u l=3u
xextra3 tail on3 vss vss sg13_lv_nmos w=1.2u l=3u
xextra4 tail on4 vss vss sg13_lv_nmos w=1.2u l=3u
xextra5 tail on5 vss vss sg13_lv_nmos w=1.2u l=3u
xextra6 tail on6 vss vss sg13_lv_nmos w=1.2u l=3u
xextra7 tail on7 vss vss sg13_lv_nmos w=1.2u l=3u
xpon1 nemp e1 on1 vss sg13_hv_nmos w=1u l=0.45u
xgon1 on1 e1b vss vss sg13_hv_nmos w=1u l=0.45u
xpon2 nemp e2 on2 vss sg13_hv_nmos w=1u l=0.45u
xgon2 on2 e2b vss vss sg13_hv_nmos w=1u l=0.45u
xpon3 nemp e3 on3 vss sg13_hv_nmos w=1u l=0.45u
xgon3 on3 e3b vss vss sg13_hv_nmos w=1u l=0.45u
xpon4 nemp e4 on4 vss sg13_hv_nmos w=1u l=0.45u
xgon4 on4 e4b vss vss sg13_hv_nmos w=1u l=0.45u
xpon5 nemp e5 on5 vss sg13_hv_nmos w=1u l=0.45u
xgon5 on5 e5b vss vss sg13_hv_nmos w=1u l=0.45u
xpon6 nemp e6 on6 vss sg13_hv_nmos w=1u l=0.45u
xgon6 on6 e6b vss vss sg13_hv_nmos w=1u l=0.45u
xpon7 nemp e7 on7 vss sg13_hv_nmos w=1u l=0.45u
xgon7 on7 e7b vss vss sg13_hv_nmos w=1u l=0.45u

* bias, as the driver's
xmbd mbd nmod vss vss sg13_lv_nmos w=1.34u l=0.5u m=4    $ 25 uA a finger, the driver's density
xmbc nmod iswm mbd vss sg13_lv_nmos w=1.7u l=0.5u m=4    $ as the driver's cascode
xmbs iswm nmod vss rppd w=1u l=11u                       $ 2.9 kohm, 0.29 V at 100 uA, as the driver's
xmbdec nmod vss cap_cmim w=20u l=20u                     $ 600 fF beside 0.3 pF of unit gates
cwim iswm vss 30f                                        $ current line from the bias cell
xebd ebd nemp vss vss sg13_lv_nmos w=1.34u l=0.5u m=4
xebc nemp iswe ebd vss sg13_lv_nmos w=1.7u l=0.5u m=4
xebs iswe nemp vss rppd w=1u l=11u
xebdec nemp vss cap_cmim w=20u l=20u
cwie iswe vss 30f

* wire loads
cwtail tail vss 20f
cwmainp mainp vss 10f
cwmainn mainn vss 10f
cwt0 t0 vss 5f
cwt1 t1 vss 5f
cwt2 t2 vss 5f
cwt3 t3 vss 5f
cwt4 t4 vss 5f
cwt5 t5 vss 5f
cwt0b t0b vss 5f
cwt1b t1b vss 5f
cwt2b t2b vss 5f
cwt3b t3b vss 5f
cwt4b t4b vss 5f
cwt5b t5b vss 5f

.ends swing_replica

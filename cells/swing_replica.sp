* swing_replica: mainp mainn load vtop t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b c0b c1b c2b c3b c4b c5b iswm iswe vcc vss

* One-eighth copy of the main pair's tail on its own trial DAC code, with the slices' share at
* the live emphasis code, into a one-eighth termination side at the live termination code.
* Every current unit is the driver's own device. The eighth comes from bias diodes larger than
* the driver's, so each unit runs at about an eighth of its current density in the driver.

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

* DAC and floor, the driver's units
xfloor tail nmod vss vss sg13_lv_nmos w=10u l=0.5u m=10
xunit0 d0 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=1
xunit1 d1 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=2
xunit2 d2 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=4
xunit3 d3 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=8
xunitt1 dt1 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=16
xunitt2 dt2 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=16
xunitt3 dt3 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=16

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
* An off slice switches its two keep units with the data, and an on slice adds its two
* compensation units to the main tail, so each slice adds one pair or the other. The off copy
* is 9 um like the compensation units, because an off slice's tied emitters pass only part of
* its keep current to the pads. Emphasis codes
* change only at bring-up, so the gates are switched.
xkeep1 tail off1 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xcomp1 tail on1 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xkeep2 tail off2 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xcomp2 tail on2 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xkeep3 tail off3 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xcomp3 tail on3 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xkeep4 tail off4 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xcomp4 tail on4 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xkeep5 tail off5 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xcomp5 tail on5 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xkeep6 tail off6 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xcomp6 tail on6 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xkeep7 tail off7 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xcomp7 tail on7 vss vss sg13_lv_nmos w=9u l=0.5u m=2
xpon1 nemp e1 on1 vss sg13_hv_nmos w=1u l=0.45u
xgon1 on1 e1b vss vss sg13_hv_nmos w=1u l=0.45u
xpoff1 nemp e1b off1 vss sg13_hv_nmos w=1u l=0.45u
xgoff1 off1 e1 vss vss sg13_hv_nmos w=1u l=0.45u
xpon2 nemp e2 on2 vss sg13_hv_nmos w=1u l=0.45u
xgon2 on2 e2b vss vss sg13_hv_nmos w=1u l=0.45u
xpoff2 nemp e2b off2 vss sg13_hv_nmos w=1u l=0.45u
xgoff2 off2 e2 vss vss sg13_hv_nmos w=1u l=0.45u
xpon3 nemp e3 on3 vss sg13_hv_nmos w=1u l=0.45u
xgon3 on3 e3b vss vss sg13_hv_nmos w=1u l=0.45u
xpoff3 nemp e3b off3 vss sg13_hv_nmos w=1u l=0.45u
xgoff3 off3 e3 vss vss sg13_hv_nmos w=1u l=0.45u
xpon4 nemp e4 on4 vss sg13_hv_nmos w=1u l=0.45u
xgon4 on4 e4b vss vss sg13_hv_nmos w=1u l=0.45u
xpoff4 nemp e4b off4 vss sg13_hv_nmos w=1u l=0.45u
xgoff4 off4 e4 vss vss sg13_hv_nmos w=1u l=0.45u
xpon5 nemp e5 on5 vss sg13_hv_nmos w=1u l=0.45u
xgon5 on5 e5b vss vss sg13_hv_nmos w=1u l=0.45u
xpoff5 nemp e5b off5 vss sg13_hv_nmos w=1u l=0.45u
xgoff5 off5 e5 vss vss sg13_hv_nmos w=1u l=0.45u
xpon6 nemp e6 on6 vss sg13_hv_nmos w=1u l=0.45u
xgon6 on6 e6b vss vss sg13_hv_nmos w=1u l=0.45u
xpoff6 nemp e6b off6 vss sg13_hv_nmos w=1u l=0.45u
xgoff6 off6 e6 vss vss sg13_hv_nmos w=1u l=0.45u
xpon7 nemp e7 on7 vss sg13_hv_nmos w=1u l=0.45u
xgon7 on7 e7b vss vss sg13_hv_nmos w=1u l=0.45u
xpoff7 nemp e7b off7 vss sg13_hv_nmos w=1u l=0.45u
xgoff7 off7 e7 vss vss sg13_hv_nmos w=1u l=0.45u

* bias diodes larger than the driver's
* Eight times the driver's diodes gave 1.41 times an eighth of the driver's current at tt, because
* the units then sit nearer weak inversion than the 1.34 um diode fingers, and the slices' units
* differ from the DAC's. Both counts were trimmed in simulation at tt to within 1.5 % of an
* eighth at emphasis codes 0 and 7 (DAC code 32).
xmbd mbd nmod vss vss sg13_lv_nmos w=1.34u l=0.5u m=41   $ 2.4 uA a finger
xmbc nmod iswm mbd vss sg13_lv_nmos w=1.7u l=0.5u m=41   $ as the driver's cascode
xmbs iswm nmod vss rppd w=1u l=11u                       $ 2.9 kohm, 0.29 V at 100 uA, as the driver's
xmbdec nmod vss cap_cmim w=20u l=20u                     $ 600 fF
cwim iswm vss 30f                                        $ current line from the bias cell
xebd ebd nemp vss vss sg13_lv_nmos w=1.34u l=0.5u m=70   $ 1.4 uA a finger
xebc nemp iswe ebd vss sg13_lv_nmos w=1.7u l=0.5u m=70   $ as the driver's cascode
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

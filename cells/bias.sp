* bias: 100 uA in at iref; one current a block sourced from vcc into its ibias, in uA: icki ickq 100, id4 id2 id1 ib2 ibr ibr2 50,
* irst ils0-7 irr irt0-7 im4g0-3 im8g0-1 ic2c ir2c 25, ifm 200, ipd 100, imod 100 (DAC, floor, keepers), iemp 100 (emphasis slices),
* irep iswm iswe ithr icmt icms 100 (replicas, threshold DAC, comparators), ic2t ic2s 25 (comparator outputs)

* Each block turns its current into its own tail bias with a copy of xref and xcas at 25 uA a
* finger. An output with nothing on it rests at vcc and carries no current.

.subckt bias iref
+ icki ickq id4 id2 id1 ib2 ibr ibr2
+ irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7
+ im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp
+ irep iswm iswe ithr icmt icms ic2t ic2s vcc vss

* reference and cascode
* xref is a 0.4 unit copy held at 0.3 V of drain by xcas. The reference is 4.6 um and not 4 um
* because this model's current per micron grows with finger width (10 um against 4 um gives 2.9
* times the current, not 2.5).
xref ref nref vss vss sg13_lv_nmos w=4.6u l=0.5u     $ 250 uA in a unit at 0.3 V, tt
xcas nref iref ref vss sg13_lv_nmos w=6u l=0.5u      $ holds ref at 0.29 V, tt
xshift iref nref vss rppd w=1u l=11u                 $ 2.9 kohm, 0.29 V at 100 uA
xdec nref vss cap_cmim w=10u l=10u                   $ 150 fF, no tail hangs here

* copy into the PMOS mirror
xmref mref nref vss vss sg13_lv_nmos w=4.6u l=0.5u   $ 100 uA, as xref
xmcas mtop iref mref vss sg13_lv_nmos w=6u l=0.5u    $ as xcas
xmguard pgate guard mtop vss sg13_hv_nmos w=20u l=0.45u   $ holds mtop under 1.32 V, also while iref is absent
xgtop vcc guard vss rhigh w=0.5u l=32u               $ 87 kohm
xgbot guard vss vss rhigh w=0.5u l=62u               $ 169 kohm, guard at 0.66 vcc for 10 uA
xpd pgate pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4   $ 25 uA a finger, HV for 1.7 V across each output

* outputs, 25 uA a finger
xoicki icki pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoickq ickq pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoid4 id4 pgate vcc vcc sg13_hv_pmos w=5u l=1u m=2
xoid2 id2 pgate vcc vcc sg13_hv_pmos w=5u l=1u m=2
xoid1 id1 pgate vcc vcc sg13_hv_pmos w=5u l=1u m=2
xoib2 ib2 pgate vcc vcc sg13_hv_pmos w=5u l=1u m=2
xoibr ibr pgate vcc vcc sg13_hv_pmos w=5u l=1u m=2
xoibr2 ibr2 pgate vcc vcc sg13_hv_pmos w=5u l=1u m=2
xoirst irst pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils0 ils0 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils1 ils1 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils2 ils2 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils3 ils3 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils4 ils4 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils5 ils5 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils6 ils6 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoils7 ils7 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirr irr pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt0 irt0 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt1 irt1 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt2 irt2 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt3 irt3 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt4 irt4 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt5 irt5 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt6 irt6 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoirt7 irt7 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoim4g0 im4g0 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoim4g1 im4g1 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoim4g2 im4g2 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoim4g3 im4g3 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoim8g0 im8g0 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoim8g1 im8g1 pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoic2c ic2c pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoir2c ir2c pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoifm ifm pgate vcc vcc sg13_hv_pmos w=5u l=1u m=8
xoipd ipd pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoimod imod pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoiemp iemp pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4

* calibration outputs
xoirep irep pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoiswm iswm pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoiswe iswe pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoithr ithr pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoicmt icmt pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoicms icms pgate vcc vcc sg13_hv_pmos w=5u l=1u m=4
xoic2t ic2t pgate vcc vcc sg13_hv_pmos w=5u l=1u
xoic2s ic2s pgate vcc vcc sg13_hv_pmos w=5u l=1u

* wire loads
cwr iref vss 20f
cwp pgate vss 50f                                    $ gate line along the output row

.ends bias

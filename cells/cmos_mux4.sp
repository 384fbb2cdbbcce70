* cmos_mux4: y sends d0, d1, d2, d3 of a word that changes while ck250 is high; d0 starts at the falling edge of ck500 that follows the fall of ck250, d1 at the next rising edge
.subckt cmos_mux4 d0 d1 d2 d3 ck250 ck500 y vdd vss

* clock phases
xc2bp c2b ck250 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ about 8 fF of clocked gates
xc2bn c2b ck250 vss vss sg13_lv_nmos w=1u l=0.13u
xc5ip c5i ck500 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ one small gate on the divider, which drives sixteen stages
xc5in c5i ck500 vss vss sg13_lv_nmos w=1u l=0.13u
xc5p c5 c5i vdd vdd sg13_lv_pmos w=2u l=0.13u      $ about 10 fF of clocked gates on each phase
xc5n c5 c5i vss vss sg13_lv_nmos w=1u l=0.13u
xc5bn c5b vdd c5i vss sg13_lv_nmos w=1u l=0.13u  $ pass gate delays c5b as much as the inverter delays c5
xc5bp c5b vss c5i vdd sg13_lv_pmos w=2u l=0.13u

* first level on ck250: ma carries d0 then d2, mb carries d1 then d3, both inverted
* latch on d2, transparent while ck250 is low
xe1p e1 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u       $ 250 Mb/s into one gate, smallest useful stack
xe2p le ck250 e1 vdd sg13_lv_pmos w=1u l=0.13u
xe2n le c2b e2 vss sg13_lv_nmos w=0.5u l=0.13u
xe1n e2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xetp te le vdd vdd sg13_lv_pmos w=1u l=0.13u
xetn te le vss vss sg13_lv_nmos w=0.5u l=0.13u
xekp le te vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ static weak keepers
xekn le te vss vss sg13_lv_nmos w=0.3u l=0.5u
* d0 while ck250 is low, the latched d2 while it is high
xa1p a1 d0 vdd vdd sg13_lv_pmos w=2u l=0.13u       $ drives the 6 um select gate of the second level
xa2p ma ck250 a1 vdd sg13_lv_pmos w=2u l=0.13u
xa2n ma c2b a2 vss sg13_lv_nmos w=1u l=0.13u
xa1n a2 d0 vss vss sg13_lv_nmos w=1u l=0.13u
xa3p a3 te vdd vdd sg13_lv_pmos w=2u l=0.13u
xa4p ma c2b a3 vdd sg13_lv_pmos w=2u l=0.13u
xa4n ma ck250 a4 vss sg13_lv_nmos w=1u l=0.13u
xa3n a4 te vss vss sg13_lv_nmos w=1u l=0.13u
* latch on d3
xf1p f1 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xf2p lf ck250 f1 vdd sg13_lv_pmos w=1u l=0.13u
xf2n lf c2b f2 vss sg13_lv_nmos w=0.5u l=0.13u
xf1n f2 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xftp tf lf vdd vdd sg13_lv_pmos w=1u l=0.13u
xftn tf lf vss vss sg13_lv_nmos w=0.5u l=0.13u
xfkp lf tf vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xfkn lf tf vss vss sg13_lv_nmos w=0.3u l=0.5u
* d1, then the latched d3
xb1p b1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2p mb ck250 b1 vdd sg13_lv_pmos w=1u l=0.13u
xb2n mb c2b b2 vss sg13_lv_nmos w=0.5u l=0.13u
xb1n b2 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb3p b3 tf vdd vdd sg13_lv_pmos w=1u l=0.13u
xb4p mb c2b b3 vdd sg13_lv_pmos w=1u l=0.13u
xb4n mb ck250 b4 vss sg13_lv_nmos w=0.5u l=0.13u
xb3n b4 tf vss vss sg13_lv_nmos w=0.5u l=0.13u

* second level on ck500, drives y directly: ma while ck500 is low, the latched mb while it is high
xg1p g1 mb vdd vdd sg13_lv_pmos w=1u l=0.13u
xg2p lg c5 g1 vdd sg13_lv_pmos w=1u l=0.13u
xg2n lg c5b g2 vss sg13_lv_nmos w=0.5u l=0.13u
xg1n g2 mb vss vss sg13_lv_nmos w=0.5u l=0.13u
xgtp tg lg vdd vdd sg13_lv_pmos w=2u l=0.13u
xgtn tg lg vss vss sg13_lv_nmos w=1u l=0.13u
xgkp lg tg vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xgkn lg tg vss vss sg13_lv_nmos w=0.3u l=0.5u
xc1p c1 ma vdd vdd sg13_lv_pmos w=4u l=0.13u $ one stage from ck500 to y, which carries cmos_mux2 and 20 fF of wire
xc2p y c5 c1 vdd sg13_lv_pmos w=4u l=0.13u
xc2n y c5b c2 vss sg13_lv_nmos w=2u l=0.13u
xc1n c2 ma vss vss sg13_lv_nmos w=2u l=0.13u
xc3p c3 tg vdd vdd sg13_lv_pmos w=4u l=0.13u
xc4p y c5b c3 vdd sg13_lv_pmos w=4u l=0.13u
xc4n y c5 c4 vss sg13_lv_nmos w=2u l=0.13u
xc3n c4 tg vss vss sg13_lv_nmos w=2u l=0.13u
cwy y vss 20f
.ends cmos_mux4

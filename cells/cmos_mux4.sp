* cmos_mux4: y sends d0, d1, d2, d3 of a word that changes while ck250 is high; d0 starts at the falling edge of ck500 that follows the fall of ck250, d1 at the next rising edge
.subckt cmos_mux4 d0 d1 d2 d3 ck250 ck500 y vdd vss

* Every latch and select is a pass gate fed by a static inverter, and keepers are weak static
* inverters. A clocked inverter's inner node floats while its input changes, and the coupling
* then pumps it up to 1.43 V.

* clock phases
xc2bp c2b ck250 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ about 8 fF of pass gates
xc2bn c2b ck250 vss vss sg13_lv_nmos w=1u l=0.13u
xc5ip c5i ck500 vdd vdd sg13_lv_pmos w=2u l=0.13u  $ one small gate on the divider, which drives sixteen stages
xc5in c5i ck500 vss vss sg13_lv_nmos w=1u l=0.13u
xc5p c5 c5i vdd vdd sg13_lv_pmos w=2u l=0.13u      $ about 8 fF of pass gates on each phase
xc5n c5 c5i vss vss sg13_lv_nmos w=1u l=0.13u
xc5bn c5b vdd c5i vss sg13_lv_nmos w=1u l=0.13u    $ pass gate delays c5b as much as the inverter delays c5
xc5bp c5b vss c5i vdd sg13_lv_pmos w=2u l=0.13u

* first level on ck250: ma carries d0 then d2, mb carries d1 then d3, both inverted
* d0 while ck250 is low
xi0p n0 d0 vdd vdd sg13_lv_pmos w=2u l=0.13u       $ 500 Mb/s into the 6 um second-level gates
xi0n n0 d0 vss vss sg13_lv_nmos w=1u l=0.13u
xs0n ma c2b n0 vss sg13_lv_nmos w=1u l=0.13u
xs0p ma ck250 n0 vdd sg13_lv_pmos w=2u l=0.13u
* latch on d2, transparent while ck250 is low, then d2 while ck250 is high
xi2p n2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u       $ 250 Mb/s into one latch node, smallest useful size
xi2n n2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl2n le c2b n2 vss sg13_lv_nmos w=0.5u l=0.13u
xl2p le ck250 n2 vdd sg13_lv_pmos w=1u l=0.13u
xt2p te le vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2n te le vss vss sg13_lv_nmos w=0.5u l=0.13u
xk2p le te vdd vdd sg13_lv_pmos w=0.3u l=0.5u      $ weak keeper
xk2n le te vss vss sg13_lv_nmos w=0.3u l=0.5u
xe2p ne te vdd vdd sg13_lv_pmos w=2u l=0.13u
xe2n ne te vss vss sg13_lv_nmos w=1u l=0.13u
xs2n ma ck250 ne vss sg13_lv_nmos w=1u l=0.13u
xs2p ma c2b ne vdd sg13_lv_pmos w=2u l=0.13u
* d1 while ck250 is low
xi1p n1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u       $ mb only feeds a latch
xi1n n1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1n mb c2b n1 vss sg13_lv_nmos w=0.5u l=0.13u
xs1p mb ck250 n1 vdd sg13_lv_pmos w=1u l=0.13u
* latch on d3, then d3 while ck250 is high
xi3p n3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi3n n3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl3n lf c2b n3 vss sg13_lv_nmos w=0.5u l=0.13u
xl3p lf ck250 n3 vdd sg13_lv_pmos w=1u l=0.13u
xt3p tf lf vdd vdd sg13_lv_pmos w=1u l=0.13u
xt3n tf lf vss vss sg13_lv_nmos w=0.5u l=0.13u
xk3p lf tf vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xk3n lf tf vss vss sg13_lv_nmos w=0.3u l=0.5u
xe3p nf tf vdd vdd sg13_lv_pmos w=1u l=0.13u
xe3n nf tf vss vss sg13_lv_nmos w=0.5u l=0.13u
xs3n mb ck250 nf vss sg13_lv_nmos w=0.5u l=0.13u
xs3p mb c2b nf vdd sg13_lv_pmos w=1u l=0.13u

* second level on ck500: ma while ck500 is low, the latched mb while it is high
* latch on mb, transparent while ck500 is low; lg is mb inverted
xigp ng mb vdd vdd sg13_lv_pmos w=1u l=0.13u
xign ng mb vss vss sg13_lv_nmos w=0.5u l=0.13u
xlgn lg c5b ng vss sg13_lv_nmos w=0.5u l=0.13u
xlgp lg c5 ng vdd sg13_lv_pmos w=1u l=0.13u
xtgp tg lg vdd vdd sg13_lv_pmos w=1u l=0.13u
xtgn tg lg vss vss sg13_lv_nmos w=0.5u l=0.13u
xkgp lg tg vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xkgn lg tg vss vss sg13_lv_nmos w=0.3u l=0.5u
* output select
xnap na ma vdd vdd sg13_lv_pmos w=4u l=0.13u      $ cmos_mux2 input and 20 fF of wire at 1 Gb/s
xnan na ma vss vss sg13_lv_nmos w=2u l=0.13u
xnbp nb tg vdd vdd sg13_lv_pmos w=4u l=0.13u
xnbn nb tg vss vss sg13_lv_nmos w=2u l=0.13u
xtan y c5b na vss sg13_lv_nmos w=2u l=0.13u
xtap y c5 na vdd sg13_lv_pmos w=4u l=0.13u
xtbn y c5 nb vss sg13_lv_nmos w=2u l=0.13u
xtbp y c5b nb vdd sg13_lv_pmos w=4u l=0.13u
cwy y vss 20f
.ends cmos_mux4

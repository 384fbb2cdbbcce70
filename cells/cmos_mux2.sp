* cmos_mux2: a and b change while ck is high; y sends a from the next falling edge of ck and b from the rising edge after it
.subckt cmos_mux2 a b ck y vdd vss

* clock phases
* three inverters put the select edges about 140 ps after ck, which centres the data window
xck1p ck1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xck1n ck1 ck vss vss sg13_lv_nmos w=1u l=0.13u
xck2p ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xck2n ck2 ck1 vss vss sg13_lv_nmos w=1u l=0.13u
xckip cki ck2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xckin cki ck2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcktp ckt cki vdd vdd sg13_lv_pmos w=4u l=0.13u    $ about 15 fF of clocked gates on each phase
xcktn ckt cki vss vss sg13_lv_nmos w=2u l=0.13u
xckbn ckb vdd cki vss sg13_lv_nmos w=2u l=0.13u  $ pass gate delays ckb as much as the inverter delays ckt
xckbp ckb vss cki vdd sg13_lv_pmos w=4u l=0.13u

* a inverted, so that the select stage can drive y
xaip an a vdd vdd sg13_lv_pmos w=3u l=0.13u
xain an a vss vss sg13_lv_nmos w=1.5u l=0.13u

* latch on b, transparent while ck is low; lb is b inverted
xb1p b1 b vdd vdd sg13_lv_pmos w=2u l=0.13u
xb2p lb ckt b1 vdd sg13_lv_pmos w=2u l=0.13u
xb2n lb ckb b2 vss sg13_lv_nmos w=1u l=0.13u
xb1n b2 b vss vss sg13_lv_nmos w=1u l=0.13u
xlp lt lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xln lt lb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp lb lt vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ static weak keeper, holds lb for half a period
xkn lb lt vss vss sg13_lv_nmos w=0.3u l=0.5u

* select a while ck is low, the latched b while ck is high, one stage from ck to y
xs1p s1 an vdd vdd sg13_lv_pmos w=6u l=0.13u $ level shifter input and 20 fF of wire at 2 Gb/s
xs2p y ckt s1 vdd sg13_lv_pmos w=6u l=0.13u
xs2n y ckb s2 vss sg13_lv_nmos w=3u l=0.13u
xs1n s2 an vss vss sg13_lv_nmos w=3u l=0.13u
xs3p s3 lb vdd vdd sg13_lv_pmos w=6u l=0.13u
xs4p y ckb s3 vdd sg13_lv_pmos w=6u l=0.13u
xs4n y ckt s4 vss sg13_lv_nmos w=3u l=0.13u
xs3n s4 lb vss vss sg13_lv_nmos w=3u l=0.13u
cwy y vss 20f
.ends cmos_mux2

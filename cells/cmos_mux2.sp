* cmos_mux2: a and b change while ck is high; y sends a from the next falling edge of ck and b from the rising edge after it
.subckt cmos_mux2 a b ck y vdd vss

* The latch and the select are pass gates fed by static inverters, and the keeper is a weak static
* inverter. A clocked inverter's inner node floats while its input changes, and the coupling then
* pumps it up to 1.43 V.

* clock phases; three inverters ahead of them put the select edges about 170 ps after ck,
* which centres the window on data that arrives about 400 ps after ck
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

* a buffered to drive the select gate
xa1p an a vdd vdd sg13_lv_pmos w=2u l=0.13u
xa1n an a vss vss sg13_lv_nmos w=1u l=0.13u
xa2p na an vdd vdd sg13_lv_pmos w=6u l=0.13u      $ level shifter input and 20 fF of wire at 2 Gb/s
xa2n na an vss vss sg13_lv_nmos w=3u l=0.13u

* latch on b, transparent while ck is low; lb is b inverted
xibp bn b vdd vdd sg13_lv_pmos w=1u l=0.13u
xibn bn b vss vss sg13_lv_nmos w=0.5u l=0.13u
xlbn lb ckb bn vss sg13_lv_nmos w=1u l=0.13u
xlbp lb ckt bn vdd sg13_lv_pmos w=2u l=0.13u
xlp lt lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xln lt lb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp lb lt vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ static weak keeper, holds lb for half a period
xkn lb lt vss vss sg13_lv_nmos w=0.3u l=0.5u
xnbp nb lb vdd vdd sg13_lv_pmos w=6u l=0.13u
xnbn nb lb vss vss sg13_lv_nmos w=3u l=0.13u

* select by pass gates from static drivers: a while ck is low, the latched b while ck is high
xtan y ckb na vss sg13_lv_nmos w=3u l=0.13u
xtap y ckt na vdd sg13_lv_pmos w=6u l=0.13u
xtbn y ckt nb vss sg13_lv_nmos w=3u l=0.13u
xtbp y ckb nb vdd sg13_lv_pmos w=6u l=0.13u
cwy y vss 20f
.ends cmos_mux2

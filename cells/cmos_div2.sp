* cmos_div2: divide by 2; q is low in reset and rises on the first rising edge of ck after rst_n is released and retimed on a falling edge
.subckt cmos_div2 ck rst_n q qb rsto_n vdd vss

* clock phases; the pass gate delays ckd as much as the inverter delays ckb, so both edges of q see the same delay
xckbp ckb ck vdd vdd sg13_lv_pmos w=3u l=0.13u    $ about 15 fF of clocked gates
xckbn ckb ck vss vss sg13_lv_nmos w=1.5u l=0.13u
xckdn ckd vdd ck vss sg13_lv_nmos w=0.7u l=0.13u   $ sized so that the two edges of q differ by less than 10 ps
xckdp ckd vss ck vdd sg13_lv_pmos w=1.4u l=0.13u

* release flop, master: pulled high while ck is high
xrmp rm1 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn1p rm2 rm1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn2p rm2 rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn1n rm2 rm1 rn vss sg13_lv_nmos w=1u l=0.13u
xrn2n rn rst_n vss vss sg13_lv_nmos w=1u l=0.13u
xrfp rm1 rm2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u  $ static weak keepers: no stacked node floats for the clock to pump above vdd
xrfn rm1 rm2 vss vss sg13_lv_nmos w=0.3u l=0.5u

* release flop, slave: a pass-gate latch, transparent while ck is low, rel is low in reset
* A clocked inverter with two 1 um PMOS in series lifted rel to only 0.70 V against the keeper
* at ss, 1.14 V and -40 C, so the divider never left reset there. The pass gate sets rel within
* a 270 ps low half of ck at that corner.
xrbp rmb rm2 vdd vdd sg13_lv_pmos w=2u l=0.13u     $ about 7 fF of gates on rel through the pass gate
xrbn rmb rm2 vss vss sg13_lv_nmos w=1u l=0.13u
xrtn rel ckb rmb vss sg13_lv_nmos w=1u l=0.13u
xrtp rel ckd rmb vdd sg13_lv_pmos w=2u l=0.13u     $ carries the rising edge against the 0.3 um keeper when slow and cold
xrq1p rq rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xrq2p rq rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xrq1n rq rel rqn vss sg13_lv_nmos w=1u l=0.13u
xrq2n rqn rst_n vss vss sg13_lv_nmos w=1u l=0.13u
xrkp rel rq vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xrkn rel rq vss vss sg13_lv_nmos w=0.3u l=0.5u
xrip rst rel vdd vdd sg13_lv_pmos w=2u l=0.13u
xrin rst rel vss vss sg13_lv_nmos w=1u l=0.13u

* toggle flop, master: transparent while ck is low, its input is y1
xm1p m1 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm2p x1 ckd m1 vdd sg13_lv_pmos w=2u l=0.13u
xm2n x1 ckb m2 vss sg13_lv_nmos w=1u l=0.13u
xm1n m2 y1 vss vss sg13_lv_nmos w=1u l=0.13u
* The reset PMOS sits at the rail and the x1 PMOS at x2. With the x1 PMOS at the rail, x1 rose
* in reset while both PMOS were off and its edge pumped xp to 0.14 V above vdd: 1.40 V across
* the reset PMOS at the fast corner. Here xp is held at vdd whenever the divider runs.
xn2p xp rst vdd vdd sg13_lv_pmos w=4u l=0.13u      $ NOR into the 9 um slave input; it has half a period to settle
xn1p x2 x1 xp vdd sg13_lv_pmos w=4u l=0.13u
xn1n x2 x1 vss vss sg13_lv_nmos w=2u l=0.13u     $ x2 must fall within a short low half of ck when slow and cold, or x1 falls back
xn2n x2 rst vss vss sg13_lv_nmos w=1u l=0.13u
xkp x1 x2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xkn x1 x2 vss vss sg13_lv_nmos w=0.3u l=0.5u

* toggle flop, slave: transparent while ck is high, y1 is high in reset
xs1p s1 x2 vdd vdd sg13_lv_pmos w=6u l=0.13u      $ about fan-out 3 into the q driver
xs2p y1 ckb s1 vdd sg13_lv_pmos w=6u l=0.13u
xs2n y1 ckd s2 vss sg13_lv_nmos w=3u l=0.13u
xs1n s2 x2 vss vss sg13_lv_nmos w=3u l=0.13u
xt1p yp y1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xt2p y2 rst yp vdd sg13_lv_pmos w=1u l=0.13u
xt1n y2 y1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xt2n y2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xlp y1 y2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xln y1 y2 vss vss sg13_lv_nmos w=0.3u l=0.5u

* outputs; a static driver on q, because a clocked one lets the clock push q above vdd
xqp q y1 vdd vdd sg13_lv_pmos w=12u l=0.13u        $ sixteen 4:1 clock pins and 60 fF of wire
xqn q y1 vss vss sg13_lv_nmos w=8u l=0.13u         $ strong pull-down evens the two edges of q to 10 ps
xqbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xoap roa rel vdd vdd sg13_lv_pmos w=1u l=0.13u
xoan roa rel vss vss sg13_lv_nmos w=0.5u l=0.13u
xop rsto_n roa vdd vdd sg13_lv_pmos w=1u l=0.13u
xon rsto_n roa vss vss sg13_lv_nmos w=0.5u l=0.13u
cwq q vss 60f
cwqb qb vss 5f
cwr rsto_n vss 10f
.ends cmos_div2

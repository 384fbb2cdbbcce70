* cml_div2: CML divide-by-2; q = 0 while rstp is high, and q first rises on the second ckp rise after rstp falls
.subckt cml_div2 ckp ckn rstp rstn qp qn rop ron vcc vss ibias

* clock level shift
XF1 vcc ckp cfp vss npn13G2 Nx=1           $ 500 uA drives four clock pairs at 8 GHz
XF2 vcc ckn cfn vss npn13G2 Nx=1
XRS1 cfp cp vss rppd w=2u l=1.45u          $ 220 ohm, 0.11 V under the set level
XRS2 cfn cn vss rppd w=2u l=1.45u
XRF1 cp vss vss rppd w=0.5u l=5.3u         $ 2.8 kohm, 500 uA at 1.4 V
XRF2 cn vss vss rppd w=0.5u l=5.3u

* set reference
* Every latch here has a set device beside its clock pair, and the set wins by having the higher
* base. Both set levels hang from top, one V_BE under the higher clock input, so a set is 0.11 V
* above the clock pair when asserted and 0.17 V under it when released, even while the clocks
* cross. A set level taken straight from a CML reset would stand only 0.15 V clear of the clock
* crossing and let clock-edge glitches through.
XF3 vcc ckp top vss npn13G2 Nx=1
XF4 vcc ckn top vss npn13G2 Nx=1
* With no reference nothing else draws on top, which then rose to within a small V_BE of vcc and
* lifted the latch tails over the LV rating. The bleed keeps it one V_BE down.
XRB top vss vss rhigh w=0.5u l=60.7u       $ 165 kohm, 10 uA beside the 0.5 mA of the set pairs

* retimer set, high while rstp is
XF5 vcc rstp rfp vss npn13G2 Nx=1          $ 125 uA
XF6 vcc rstn rfn vss npn13G2 Nx=1
XRF5 rfp vss vss rppd w=0.5u l=24u         $ 12.3 kohm
XRF6 rfn vss vss rppd w=0.5u l=24u
XQ1 top rfp rtail vss npn13G2 Nx=1
XQ2 rset rfn rtail vss npn13G2 Nx=1
XRD1 top rset vss rppd w=1u l=3.45u        $ 960 ohm, 0.28 V drop when released
XM1 rtail nbias vss vss sg13_lv_nmos w=10u l=0.5u  $ one unit

* core set, high while rop is
XF7 vcc rop ofp vss npn13G2 Nx=1
XF8 vcc ron ofn vss npn13G2 Nx=1
XRF7 ofp vss vss rppd w=0.5u l=24u
XRF8 ofn vss vss rppd w=0.5u l=24u
XQ3 top ofp otail vss npn13G2 Nx=1
XQ4 cset ofn otail vss npn13G2 Nx=1
XRD2 top cset vss rppd w=1u l=3.45u
XM2 otail nbias vss vss sg13_lv_nmos w=10u l=0.5u

* reset retimer
* Both latches are set at once by rstp, so ro asserts without a clock. Their clocks stop while the
* divider before them is held.
Xrm rstp rstn cn cp rmp rmn rset vcc vss nbias cml_div2_latch
Xrs rmp rmn cp cn rop ron rset vcc vss nbias cml_div2_latch

* divider core, m = 0 and q = 0 while ro is high
Xmaster qp qn cn cp mn mp cset vcc vss nbias cml_div2_latch units=2
Xslave mn mp cp cn qn qp cset vcc vss nbias cml_div2_latch units=2

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u m=2    $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u m=2   $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=1u l=22.6u                   $ 5.8 kohm, 0.29 V at 50 uA
xbdec nbias vss cap_cmim w=7u l=7u                      $ 75 fF beside 0.37 pF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell

* wire loads
Cqp qp vss 8f                              $ 50 um to the next divider and its fan-out
Cqn qn vss 8f
Crop rop vss 5f                            $ 30 um to the next divider
Cron ron vss 5f
.ends cml_div2

* cml_div2_latch: latch on shifted clocks, qp high and qn low while set is above the clock pair
.subckt cml_div2_latch dp dn ckp ckn qp qn set vcc vss nbias units=1

* clock pair and set device
XQ5 track ckp tail vss npn13G2 Nx=1        $ up to 580 uA, near the fT peak of the smallest cell
XQ6 hold ckn tail vss npn13G2 Nx=1
XQ7 force set tail vss npn13G2 Nx=1

* set cascode
* Its base sits at vcc, which keeps the set device under 1.6 V of V_CE while it is off.
XQ8 qn vcc force vss npn13G2 Nx=1

* data and hold pairs
XQ1 qn dp track vss npn13G2 Nx=1
XQ2 qp dn track vss npn13G2 Nx=1
XQ3 qn qp hold vss npn13G2 Nx=1
XQ4 qp qn hold vss npn13G2 Nx=1

* loads
XR1 vcc qp vss rppd w={units*1u} l=3.8u    $ 0.31 V at 290 uA a unit
XR2 vcc qn vss rppd w={units*1u} l=3.8u

* tail
XM1 tail nbias vss vss sg13_lv_nmos w=10u l=0.5u m={units}   $ two units in the core for 8 GHz
* The bleed gives the highest base a V_BE when the tail carries nothing, which keeps the tail
* under the LV rating with no reference.
XRB tail vss vss rhigh w=0.5u l=51.5u      $ 140 kohm, 5 uA at 0.7 V, under 2 % of a unit

* wire loads
C1 qp vss 2f
C2 qn vss 2f
.ends cml_div2_latch

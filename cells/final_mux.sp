* final_mux: of each A, B pair launched together, A leaves first while ckip is high, then B while ckip is low (ckq lags cki by 90 degrees)
.subckt final_mux ap an bp bn ckip ckin ckqp ckqn yp yn vcc vss ibias

* clock followers
xfi ckip ckin cip cin vcc vss nbias final_mux_follower
xfq ckqp ckqn cqp cqn vcc vss nbias final_mux_follower

* A is held while Q is high and follows A while Q is low. B is held in the same way and then
* passed on while Q is high, so it reaches the selector 62.5 ps after A.
xla ap an cqn cqp sap san vcc vss nbias final_mux_latch
xlb1 bp bn cqn cqp hbp hbn vcc vss nbias final_mux_latch
xlb2 hbp hbn cqp cqn sbp sbn vcc vss nbias final_mux_latch

* selector
xqa1 yn sap ea vss npn13G2 Nx=1              $ 3 mA at the Nx=1 fT peak
xqa2 yp san ea vss npn13G2 Nx=1
xqb1 yn sbp eb vss npn13G2 Nx=1
xqb2 yp sbn eb vss npn13G2 Nx=1
xqca ea cip es vss npn13G2 Nx=2              $ Nx=2 saves 40 mV of V_BE, for the tail at 2.375 V when cold
xqcb eb cin es vss npn13G2 Nx=2
xms es nbias vss vss sg13_lv_nmos w=10u l=0.5u m=12   $ 12 units, 3 mA
xryp yp vcc vss rppd w=3u l=0.89u            $ 100 ohm, 0.3 V at 3 mA
xryn yn vcc vss rppd w=3u l=0.89u

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u m=8    $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u m=8   $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=2u l=11u                     $ 1.45 kohm, 0.29 V at 200 uA
xbdec nbias vss cap_cmim w=14u l=14u                    $ 300 fF beside 1.8 pF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell

* wire loads
cwap ap vss 10f
cwan an vss 10f
cwbp bp vss 10f
cwbn bn vss 10f
cwip ckip vss 10f
cwin ckin vss 10f
cwqp ckqp vss 15f                            $ Q runs to three latches
cwqn ckqn vss 15f
cwyp yp vss 15f                              $ to the predriver
cwyn yn vss 15f
cwsa sap vss 5f
cwsan san vss 5f
cwsb sbp vss 5f
cwsbn sbn vss 5f
cwhb hbp vss 5f
cwhbn hbn vss 5f
.ends final_mux

* Series-gated latch, transparent while ckt is above ckh. The clocks come one V_BE down from
* the followers, and the data comes at CML level.
.subckt final_mux_latch dp dn ckt ckh qp qn vcc vss nbias
xqd1 qn dp ed vss npn13G2 Nx=1               $ 1.3 mA, Nx=1 at 380 GHz
xqd2 qp dn ed vss npn13G2 Nx=1
xqh1 qn qp eh vss npn13G2 Nx=1
xqh2 qp qn eh vss npn13G2 Nx=1
xqct ed ckt et vss npn13G2 Nx=1
xqch eh ckh et vss npn13G2 Nx=1
xmt et nbias vss vss sg13_lv_nmos w=10u l=0.5u m=5   $ 5 units, 1.3 mA at 0.7 V of drain
xrp qp vcc vss rppd w=1.5u l=1.12u           $ 240 ohm, 0.32 V at 1.3 mA
xrn qn vcc vss rppd w=1.5u l=1.12u
.ends final_mux_latch

* Clock emitter followers. Each emitter sits one V_BE under vcc (1.68 V when fast), so the tail
* hangs below a 0.5 V drop to keep its drain under the 1.32 V rating.
.subckt final_mux_follower inp inn outp outn vcc vss nbias
xqp vcc inp outp vss npn13G2 Nx=1
xqn vcc inn outn vss npn13G2 Nx=1
xrp outp tp vss rppd w=1u l=2.3u             $ 670 ohm, 0.54 V at 0.8 mA
xrn outn tn vss rppd w=1u l=2.3u
xmp tp nbias vss vss sg13_lv_nmos w=10u l=0.5u m=3   $ 3 units, 0.8 mA a side
xmn tn nbias vss vss sg13_lv_nmos w=10u l=0.5u m=3
.ends final_mux_follower

* cml_latch: series-gated HBT CML latch, transparent while ckp is high
.subckt cml_latch dp dn ckp ckn qp qn vcc vss ibias
xcore dp dn ckp ckn qp qn vcc vss nbias cml_latch_core

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u        $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u       $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=0.5u l=22.6u                 $ 11.6 kohm, 0.29 V at 25 uA
xbdec nbias vss cap_cmim w=5u l=5u                      $ 40 fF beside 50 fF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell
.ends cml_latch

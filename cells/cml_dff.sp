* cml_dff: master-slave CML flip-flop, captures on the rising edge of ckp
.subckt cml_dff dp dn ckp ckn qp qn vcc vss ibias

* master transparent while ckp is low
Xmaster dp dn ckn ckp mp mn vcc vss nbias cml_latch_core
Xslave mp mn ckp ckn qp qn vcc vss nbias cml_latch_core

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u        $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u       $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=0.5u l=22.6u                 $ 11.6 kohm, 0.29 V at 25 uA
xbdec nbias vss cap_cmim w=5u l=5u                      $ 40 fF beside 90 fF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell

* wire loads
Cqp qp vss 5f                              $ 30 um to the cml_mux2 input
Cqn qn vss 5f
.ends cml_dff

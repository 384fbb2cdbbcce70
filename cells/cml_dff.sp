* cml_dff: master-slave CML flip-flop, captures on the rising edge of ckp
.subckt cml_dff dp dn ckp ckn qp qn vcc vss vbn

* master transparent while ckp is low
Xmaster dp dn ckn ckp mp mn vcc vss vbn cml_latch
Xslave mp mn ckp ckn qp qn vcc vss vbn cml_latch

* wire loads
Cqp qp vss 5f                              $ 30 um to the cml_mux2 input
Cqn qn vss 5f
.ends cml_dff

* cml_latch_core: the latch of cml_latch alone, on the bias node of the block around it (cml_latch, cml_dff, cml_mux2)
.subckt cml_latch_core dp dn ckp ckn qp qn vcc vss nbias

* clock level shift
* The followers sink into resistors, because their emitters sit near 1.5 V, above what an LV
* tail may see.
XF1 vcc ckp cp vss npn13G2 Nx=1            $ 125 uA, one V_BE puts the clock pair under the data pair
XF2 vcc ckn cn vss npn13G2 Nx=1
XRF1 cp vss vss rppd w=0.5u l=24u          $ 12.3 kohm, 125 uA at 1.55 V
XRF2 cn vss vss rppd w=0.5u l=24u

* clock pair
XQ5 track cp tail vss npn13G2 Nx=1         $ smallest cell, about 180 GHz fT at the tail current
XQ6 hold cn tail vss npn13G2 Nx=1

* data and hold pairs
XQ1 qn dp track vss npn13G2 Nx=1
XQ2 qp dn track vss npn13G2 Nx=1
XQ3 qn qp hold vss npn13G2 Nx=1
XQ4 qp qn hold vss npn13G2 Nx=1

* loads
XR1 vcc qp vss rppd w=1u l=3.8u            $ 1.05 kohm, 0.31 V at 290 uA
XR2 vcc qn vss rppd w=1u l=3.8u

* tail
XM1 tail nbias vss vss sg13_lv_nmos w=10u l=0.5u   $ one unit, 290 uA at its 0.9 V of drain

* wire loads
C1 qp vss 2f                               $ to the next latch of the cell
C2 qn vss 2f
.ends cml_latch_core

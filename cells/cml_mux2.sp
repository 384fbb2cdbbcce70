* cml_mux2: y = A while ckp is high and B while ckp is low; of inputs launched together on a ckp rise, B leaves first (next low half), then A (the high half after it)
.subckt cml_mux2 ap an bp bn ckp ckn yp yn vcc vss ibias

* A delayed half a period
* The latch is transparent while ckp is low, so it takes A after the inputs have settled and holds
* it through the high half in which the selector passes it on.
Xdelay ap an ckn ckp lp ln vcc vss nbias cml_latch_core

* select clock level shift
XF1 vcc ckp sp vss npn13G2 Nx=1            $ 250 uA for sharp select edges at 4 GHz
XF2 vcc ckn sn vss npn13G2 Nx=1
XRF1 sp vss vss rppd w=0.5u l=10.7u        $ 5.6 kohm, 250 uA at 1.4 V
XRF2 sn vss vss rppd w=0.5u l=10.7u

* select pair
XQ5 na sp tail vss npn13G2 Nx=1            $ 580 uA, near 240 GHz fT in the smallest cell
XQ6 nb sn tail vss npn13G2 Nx=1

* A and B pairs
XQ1 yn lp na vss npn13G2 Nx=1
XQ2 yp ln na vss npn13G2 Nx=1
XQ3 yn bp nb vss npn13G2 Nx=1
XQ4 yp bn nb vss npn13G2 Nx=1

* loads
XR1 vcc yp vss rppd w=2u l=3.8u            $ 520 ohm, 0.3 V at 580 uA; 8 Gb/s into the final mux
XR2 vcc yn vss rppd w=2u l=3.8u

* tail
XM1 tail nbias vss vss sg13_lv_nmos w=10u l=0.5u m=2   $ two units

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u        $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u       $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=0.5u l=22.6u                 $ 11.6 kohm, 0.29 V at 25 uA
xbdec nbias vss cap_cmim w=5u l=5u                      $ 40 fF beside 140 fF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell

* wire loads
Cyp yp vss 5f                              $ 30 um to the next stage
Cyn yn vss 5f
.ends cml_mux2

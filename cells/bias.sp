* Tail bias: 100 uA reference in, gate voltage vbn for the unit tails out

* xref is a 0.4 unit copy held at 0.3 V of drain by the cascode xcas, so a unit tail at 0.3 V
* carries 250 uA. The cascode gate sits one I*R (0.29 V) above vbn. The reference is 4.6 um and
* not 4 um because this model's current per micron grows with finger width (10 um against
* 4 um gives 2.9 times the current, not 2.5). vcc is not used inside the cell.

.subckt bias iref vbn vcc vss

* reference and cascode
xref ref vbn vss vss sg13_lv_nmos w=4.6u l=0.5u      $ 250 uA in a unit at 0.3 V, tt
xcas vbn iref ref vss sg13_lv_nmos w=6u l=0.5u       $ holds ref at 0.29 V, tt
xshift iref vbn vss rppd w=1u l=11u                  $ 2.9 kohm, 0.29 V at 100 uA

* decoupling
xdec vbn vss cap_cmim w=50u l=50u                    $ 3.8 pF, beside 6.9 pF of tail gates

* wire loads
cwr iref vss 20f
cwb vbn vss 200f                                     $ vbn runs across the slice

.ends bias

* term_replica: rref_top rref rep c0b c1b c2b c3b c4b c5b ibias vcc vss

* Quarter-scale copy of one termination side against the 200 ohm reference. Both hang from
* rref_top and both are pulled down by 3.5 mA sinks, at the pads' mean drop of about 0.7 V.

.subckt term_replica rref_top rref rep c0b c1b c2b c3b c4b c5b ibias vcc vss

* legs, each 4 x the termination's
* rsil at a quarter width down to the 0.5 um minimum, lengths solved for 4 x the leg's
* resistance with the model's end resistance. Switches a quarter as wide at the same length.
* Their sources and wells sit on rref_top, so the board's vcc is what both sides see.
xrf rep sf vss rsil w=1.55u l=46.98u                          $ 214 ohm, 2.2 mA at 1.4 mA/um
xsf sf vss rref_top rref_top sg13_hv_pmos w=55.49u l=0.4u ng=10 $ always on, as the fixed leg's switch
xr0 rep s0 vss rsil w=0.5u l=626.65u                          $ 8.6 kohm
xs0 s0 c0b rref_top rref_top sg13_hv_pmos w=1.37u l=0.4u       $ one finger, the leg's two 2.7 um fingers quartered
xr1 rep s1 vss rsil w=0.5u l=311.61u                          $ 4.3 kohm
xs1 s1 c1b rref_top rref_top sg13_hv_pmos w=2.83u l=0.4u       $ one finger, half of the leg's 5.7 um
xr2 rep s2 vss rsil w=0.5u l=154.08u                          $ 2.1 kohm
xs2 s2 c2b rref_top rref_top sg13_hv_pmos w=5.66u l=0.4u       $ one 5.7 um finger, as the leg's
xr3 rep s3 vss rsil w=0.5u l=76.1u                            $ 1.05 kohm
xs3 s3 c3b rref_top rref_top sg13_hv_pmos w=11.33u l=0.4u ng=2
xr4 rep s4 vss rsil w=0.5u l=37.49u                           $ 524 ohm, 0.7 mA at 1.4 mA/um
xs4 s4 c4b rref_top rref_top sg13_hv_pmos w=22.65u l=0.4u ng=4
xr5 rep s5 vss rsil w=0.8u l=29.45u                           $ 260 ohm, 1.4 mA at 1.7 mA/um
xs5 s5 c5b rref_top rref_top sg13_hv_pmos w=45.31u l=0.4u ng=8

* sinks, 35 and 37 x ibias
* HV devices because the drains sit 1.5 to 1.9 V above vss. Both sinks see the same drain
* voltage at the trip, so their output resistance cancels there, and 700 um2 each keeps their
* mismatch near 0.2 % (to be interdigitated in layout).
* The replica's sink carries 5.7 % more, so the loop trims the replica's chord to 189.2 ohm,
* 47.3 ohm a side. A switch's small-signal resistance lies above its chord, and the low pad sits
* deeper than 0.7 V, so a side trimmed to a 50 ohm chord read 49.9 to 57.3 ohm at the pads
* over the corners and both temperature ends.
xsd ibias ibias vss vss sg13_hv_nmos w=5u l=1u m=4            $ 25 uA a finger
xsref rref ibias vss vss sg13_hv_nmos w=5u l=1u m=140         $ 3.5 mA
xsrep rep ibias vss vss sg13_hv_nmos w=5u l=1u m=148          $ 3.7 mA
xsdec ibias vss cap_cmim w=20u l=20u                          $ 600 fF against the comparator's kickback
cwib ibias vss 30f                                            $ current line from the bias cell

* rref clamp
* With rref open the sink would pull the pin towards vss and put up to 2.2 V across the
* comparator. Two small diodes hold it about 2 V under rref_top (1.3 V across the comparator at
* tt), and at the normal 0.7 V they leak nothing.
xclamp1 vcc vcc cmid vss npn13G2 Nx=1                         $ smallest HBT, least leakage at 0.35 V
xclamp2 cmid cmid rref vss npn13G2 Nx=1

* wire loads
cwrep rep vss 20f
cwref rref vss 30f
cwtop rref_top vss 30f
cw0 c0b vss 5f
cw1 c1b vss 5f
cw2 c2b vss 5f
cw3 c3b vss 5f
cw4 c4b vss 5f
cw5 c5b vss 5f

.ends term_replica

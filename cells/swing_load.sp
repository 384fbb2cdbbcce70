* swing_load: top bottom c0b c1b c2b c3b c4b c5b vss

* One-eighth copy of a termination side, the load of the swing replica and of the threshold
* DAC. At the 50 ohm code it is 400 ohm, so the replicas' 1.5 mA at the reset target puts about
* 0.6 V across it, near the pads' mean drop.

.subckt swing_load top bottom c0b c1b c2b c3b c4b c5b vss

* legs, each 8 x the termination's
* rsil at the 0.5 um minimum, wider where a leg carries more than 1 mA/um at the 2.2 mA of
* the replica's top code. Lengths are solved for 8 x the leg's resistance with the model's end
* resistance. Switches an eighth as wide at the same length.
xrf bottom sf vss rsil w=1.05u l=64.07u                  $ 427 ohm, 2.1 mA at 2 mA/um
xsf sf vss top top sg13_hv_pmos w=27.74u l=0.4u ng=5      $ always on, as the fixed leg's switch
xr0 bottom s0 vss rsil w=0.5u l=1253.95u                 $ 17.2 kohm
xs0 s0 c0b top top sg13_hv_pmos w=0.69u l=0.4u            $ one finger
xr1 bottom s1 vss rsil w=0.5u l=623.87u                  $ 8.6 kohm
xs1 s1 c1b top top sg13_hv_pmos w=1.42u l=0.4u            $ one finger
xr2 bottom s2 vss rsil w=0.5u l=308.82u                  $ 4.2 kohm
xs2 s2 c2b top top sg13_hv_pmos w=2.83u l=0.4u            $ one finger
xr3 bottom s3 vss rsil w=0.5u l=152.86u                  $ 2.1 kohm
xs3 s3 c3b top top sg13_hv_pmos w=5.66u l=0.4u            $ one 5.7 um finger, as the leg's
xr4 bottom s4 vss rsil w=0.5u l=75.64u                   $ 1.05 kohm, 0.9 mA at 1.7 mA/um
xs4 s4 c4b top top sg13_hv_pmos w=11.33u l=0.4u ng=2
xr5 bottom s5 vss rsil w=0.87u l=64.76u                  $ 520 ohm, 1.7 mA at 2 mA/um
xs5 s5 c5b top top sg13_hv_pmos w=22.65u l=0.4u ng=4

* wire loads
cwb bottom vss 20f
cw0 c0b vss 5f
cw1 c1b vss 5f
cw2 c2b vss 5f
cw3 c3b vss 5f
cw4 c4b vss 5f
cw5 c5b vss 5f

.ends swing_load

* Back-termination, a 6-bit segmented rsil network from vcc to each pad

* The fixed leg is 81.1 ohm and leg k is 3180/2^k ohm, rsil for two thirds and the switch for
* one third (tt, 0.5 V across the leg). rsil widths carry the leg's largest share of 14 mA at
* 2 mA/um. Switch widths were trimmed in simulation. Legs 1 to 5 keep 5.7 um fingers, because
* this model's current per micron depends on finger width and the binary ratios would drift.

.subckt termination tp tn c0b c1b c2b c3b c4b c5b vcc vss

* tp side
xrpf tp spf vss rsil w=6.2u l=46.75u                       $ fixed leg 54.1 ohm, 12.4 mA at fast
xspf spf vss vcc vcc sg13_hv_pmos w=221.94u l=0.4u ng=40   $ 27.0 ohm, always on
xrp0 tp sp0 vss rsil w=0.5u l=156.17u                      $ 2120 ohm, minimum width
xsp0 sp0 c0b vcc vcc sg13_hv_pmos w=5.49u l=0.4u ng=2      $ 1060 ohm
xrp1 tp sp1 vss rsil w=0.5u l=77.41u                       $ 1060 ohm, minimum width
xsp1 sp1 c1b vcc vcc sg13_hv_pmos w=11.33u l=0.4u ng=2     $ 530 ohm
xrp2 tp sp2 vss rsil w=0.65u l=49.41u                      $ 530 ohm, 1.3 mA
xsp2 sp2 c2b vcc vcc sg13_hv_pmos w=22.65u l=0.4u ng=4     $ 265 ohm
xrp3 tp sp3 vss rsil w=1.2u l=44.88u                       $ 265 ohm, 2.4 mA
xsp3 sp3 c3b vcc vcc sg13_hv_pmos w=45.31u l=0.4u ng=8     $ 132.5 ohm
xrp4 tp sp4 vss rsil w=2.0u l=36.94u                       $ 132.5 ohm, 4.1 mA
xsp4 sp4 c4b vcc vcc sg13_hv_pmos w=90.61u l=0.4u ng=16    $ 66.3 ohm
xrp5 tp sp5 vss rsil w=3.2u l=29.18u                       $ 66.3 ohm, 6.3 mA
xsp5 sp5 c5b vcc vcc sg13_hv_pmos w=181.23u l=0.4u ng=32   $ 33.1 ohm

* tn side, same legs
xrnf tn snf vss rsil w=6.2u l=46.75u
xsnf snf vss vcc vcc sg13_hv_pmos w=221.94u l=0.4u ng=40
xrn0 tn sn0 vss rsil w=0.5u l=156.17u
xsn0 sn0 c0b vcc vcc sg13_hv_pmos w=5.49u l=0.4u ng=2
xrn1 tn sn1 vss rsil w=0.5u l=77.41u
xsn1 sn1 c1b vcc vcc sg13_hv_pmos w=11.33u l=0.4u ng=2
xrn2 tn sn2 vss rsil w=0.65u l=49.41u
xsn2 sn2 c2b vcc vcc sg13_hv_pmos w=22.65u l=0.4u ng=4
xrn3 tn sn3 vss rsil w=1.2u l=44.88u
xsn3 sn3 c3b vcc vcc sg13_hv_pmos w=45.31u l=0.4u ng=8
xrn4 tn sn4 vss rsil w=2.0u l=36.94u
xsn4 sn4 c4b vcc vcc sg13_hv_pmos w=90.61u l=0.4u ng=16
xrn5 tn sn5 vss rsil w=3.2u l=29.18u
xsn5 sn5 c5b vcc vcc sg13_hv_pmos w=181.23u l=0.4u ng=32

* wire loads
cwp tp vss 5f
cwn tn vss 5f
cw0 c0b vss 10f
cw1 c1b vss 10f
cw2 c2b vss 10f
cw3 c3b vss 10f
cw4 c4b vss 10f
cw5 c5b vss 10f

.ends termination

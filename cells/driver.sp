* driver: mainp mainn empp empn txp txn m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vss vbn

.subckt driver mainp mainn empp empn txp txn
+ m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b
+ e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vss vbn

* main pair
* Two Nx=4 cells a side keep 18 mA at 9 mA a cell, under a third of ikf, for 37 fF on the pad.
xmainp txn mainp tail vss npn13G2l Nx=4 le=2.5u m=2
xmainn txp mainn tail vss npn13G2l Nx=4 le=2.5u m=2

* modulation DAC
* The modulation current is the 2.5 mA floor, the bits and 3.5 mA that the slices always add
* (as tied pairs when off, as compensation units when on): 6 mA at DAC code 0, 12 mA at code 32,
* 17.8 mA at code 63. Bit k is 2^k devices of 3/4 unit width, so the step is 187.5 uA.
xfloor tail vbn vss vss sg13_lv_nmos w=10u l=0.5u m=10
xbit0 g0 m0 m0b vss vbn driver_bit
xbit1 g1 m1 m1b vss vbn driver_bit
xbit2 g2 m2 m2b vss vbn driver_bit
xbit3 g3 m3 m3b vss vbn driver_bit
xbit4 g4 m4 m4b vss vbn driver_bit
xbit5 g5 m5 m5b vss vbn driver_bit
xtail0 tail g0 vss vss sg13_lv_nmos w=7.5u l=0.5u m=1
xtail1 tail g1 vss vss sg13_lv_nmos w=7.5u l=0.5u m=2
xtail2 tail g2 vss vss sg13_lv_nmos w=7.5u l=0.5u m=4
xtail3 tail g3 vss vss sg13_lv_nmos w=7.5u l=0.5u m=8
xtail4 tail g4 vss vss sg13_lv_nmos w=7.5u l=0.5u m=16
xtail5 tail g5 vss vss sg13_lv_nmos w=7.5u l=0.5u m=32

* emphasis slices, thermometer coded
xslice1 txp txn empp empn tail bleedp bleedn e1 e1b vss vbn driver_slice
xslice2 txp txn empp empn tail bleedp bleedn e2 e2b vss vbn driver_slice
xslice3 txp txn empp empn tail bleedp bleedn e3 e3b vss vbn driver_slice
xslice4 txp txn empp empn tail bleedp bleedn e4 e4b vss vbn driver_slice
xslice5 txp txn empp empn tail bleedp bleedn e5 e5b vss vbn driver_slice
xslice6 txp txn empp empn tail bleedp bleedn e6 e6b vss vbn driver_slice
xslice7 txp txn empp empn tail bleedp bleedn e7 e7b vss vbn driver_slice

* common-mode bleed
* Each off slice sinks 0.5 mA from each pad here. Its bases sit at the main bases' midpoint, so
* it carries no differential current, and the 3.5 mA at code 0 pulls the pad common mode down by
* 90 mV, which holds the off main cell's V_CE under 1.55 V at tt. npn13G2v, because its emitter sits a
* V_BE under the midpoint while the pad is high.
xmidp mainp mid vss rppd w=1u l=3.6u
xmidn mainn mid vss rppd w=1u l=3.6u
xbleedp txp mid bleedp vss npn13G2v Nx=2 le=2.5u
xbleedn txn mid bleedn vss npn13G2v Nx=2 le=2.5u
* 25 uA keeps the bleed emitters from floating at code 7
xbleedkp bleedp vbn vss vss sg13_lv_nmos w=1u l=0.5u
xbleedkn bleedn vbn vss vss sg13_lv_nmos w=1u l=0.5u

* wire loads
cwtxp txp vss 20f
cwtxn txn vss 20f
cwmainp mainp vss 10f
cwmainn mainn vss 10f
cwempp empp vss 15f
cwempn empn vss 15f
cwvbn vbn vss 20f
cwm0 m0 vss 5f
cwm1 m1 vss 5f
cwm2 m2 vss 5f
cwm3 m3 vss 5f
cwm4 m4 vss 5f
cwm5 m5 vss 5f
cwm0b m0b vss 5f
cwm1b m1b vss 5f
cwm2b m2b vss 5f
cwm3b m3b vss 5f
cwm4b m4b vss 5f
cwm5b m5b vss 5f
cwe1 e1 vss 5f
cwe2 e2 vss 5f
cwe3 e3 vss 5f
cwe4 e4 vss 5f
cwe5 e5 vss 5f
cwe6 e6 vss 5f
cwe7 e7 vss 5f
cwe1b e1b vss 5f
cwe2b e2b vss 5f
cwe3b e3b vss 5f
cwe4b e4b vss 5f
cwe5b e5b vss 5f
cwe6b e6b vss 5f
cwe7b e7b vss 5f
.ends driver

* one DAC bit's gate switches
.subckt driver_bit gate on off vss vbn
* gate switches pass vbn or ground the gate; codes are static, so 1 um is enough
xpass vbn on gate vss sg13_hv_nmos w=1u l=0.45u
xground gate off vss vss sg13_hv_nmos w=1u l=0.45u
.ends driver_bit

* one emphasis slice
* C_pre is wired straight across the emitters, with no switch there. An off slice ties its
* emitters through xtie and keeps one unit a tail, so it switches 0.5 mA with the data like a
* small main pair, and its emitters ride on the higher base instead of swinging with both.
* An on slice adds the same 0.5 mA to the main tail through xcomp, so the DC level does not
* move with the code, and an off slice sinks 0.5 mA a pad in the bleed pair.
.subckt driver_slice txp txn empp empn tail bleedp bleedn on off vss vbn
* Nx=3 carries the 2.5 mA pulse at 40 % of ikf and adds 7 fF to each pad. npn13G2v would take
* more V_CE but its 300 ohm of collector resistance saturates it on emphasised edges.
xqp txn empp ep vss npn13G2 Nx=3
xqn txp empn en vss npn13G2 Nx=3
* 252 fF: the step's emphasis pulse is 1.35 UI wide (area over peak) with 0.2 V a side, and
* still 1 UI at the fast corner, where cap_cmim and the swing shrink
xcpre ep en cap_cmim w=12.9u l=12.9u
* about 200 ohm, 50 mV at 0.25 mA
xtie ep off en vss sg13_hv_nmos w=20u l=0.45u ng=2

* one unit always on, four more when on: 1.25 mA a tail
xkeepp ep vbn vss vss sg13_lv_nmos w=10u l=0.5u
xkeepn en vbn vss vss sg13_lv_nmos w=10u l=0.5u
xtailp ep gate vss vss sg13_lv_nmos w=10u l=0.5u m=4
xtailn en gate vss vss sg13_lv_nmos w=10u l=0.5u m=4
xcomp tail gate vss vss sg13_lv_nmos w=10u l=0.5u m=2
xpass vbn on gate vss sg13_hv_nmos w=1u l=0.45u
xground gate off vss vss sg13_hv_nmos w=1u l=0.45u

* bleed when off
xbleedp bleedp rest vss vss sg13_lv_nmos w=10u l=0.5u m=2
xbleedn bleedn rest vss vss sg13_lv_nmos w=10u l=0.5u m=2
xpassr vbn off rest vss sg13_hv_nmos w=1u l=0.45u
xgroundr rest on vss vss sg13_hv_nmos w=1u l=0.45u
.ends driver_slice

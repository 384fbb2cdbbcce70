* driver: mainp mainn empp empn txp txn m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss imod iemp

.subckt driver mainp mainn empp empn txp txn
+ m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b
+ e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss imod iemp

* main pair
* Two Nx=4 cells a side keep 18 mA at 9 mA a cell, under a third of ikf, for 37 fF on the pad.
xmainp txn mainp tail vss npn13G2l Nx=4 le=2.5u m=2
xmainn txp mainn tail vss npn13G2l Nx=4 le=2.5u m=2

* modulation DAC
* The modulation current is the 2.5 mA floor, the DAC and 3.5 mA that the slices always add
* (as tied pairs when off, as compensation units when on): 6 mA at DAC code 0, 12 mA at code 32,
* 17.8 mA at code 63. Every unit is 7.5 um on nmod and never switches its gate. Each segment's
* drain goes to the tail or to the dump through HV switches, so a code step moves no gate charge.
* Bits 4 and 5 are three thermometer segments of 16 units, because the loop dithers across the
* carry at code 31.5.
xfloor tail nmod vss vss sg13_lv_nmos w=10u l=0.5u m=10
xunit0 d0 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=1
xunit1 d1 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=2
xunit2 d2 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=4
xunit3 d3 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=8
xunitt1 dt1 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=16
xunitt2 dt2 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=16
xunitt3 dt3 nmod vss vss sg13_lv_nmos w=7.5u l=0.5u m=16

* steering switches
* 8 um of on switch a unit is 13 ohm for the 32 units of 6 mA at the slow corner, 78 mV of the
* tail's headroom. Switches in series are twice as wide. Dump switches only need to keep the
* units' drains above 0.3 V, so they are a quarter of the width.
xon0 d0 m0 tail vss sg13_hv_nmos w=8u l=0.45u
xoff0 d0 m0b dump vss sg13_hv_nmos w=2u l=0.45u
xon1 d1 m1 tail vss sg13_hv_nmos w=16u l=0.45u ng=2
xoff1 d1 m1b dump vss sg13_hv_nmos w=4u l=0.45u
xon2 d2 m2 tail vss sg13_hv_nmos w=32u l=0.45u ng=4
xoff2 d2 m2b dump vss sg13_hv_nmos w=8u l=0.45u ng=2
xon3 d3 m3 tail vss sg13_hv_nmos w=64u l=0.45u ng=8
xoff3 d3 m3b dump vss sg13_hv_nmos w=16u l=0.45u ng=2

* first segment when m4 or m5
xont1a dt1 m4 tail vss sg13_hv_nmos w=128u l=0.45u ng=16
xont1b dt1 m5 tail vss sg13_hv_nmos w=128u l=0.45u ng=16
xofft1a dt1 m4b st1 vss sg13_hv_nmos w=64u l=0.45u ng=8
xofft1b st1 m5b dump vss sg13_hv_nmos w=64u l=0.45u ng=8

* second segment when m5
xont2 dt2 m5 tail vss sg13_hv_nmos w=128u l=0.45u ng=16
xofft2 dt2 m5b dump vss sg13_hv_nmos w=32u l=0.45u ng=4

* third segment when m4 and m5
xont3a dt3 m4 st3 vss sg13_hv_nmos w=256u l=0.45u ng=32
xont3b st3 m5 tail vss sg13_hv_nmos w=256u l=0.45u ng=32
xofft3a dt3 m4b dump vss sg13_hv_nmos w=32u l=0.45u ng=4
xofft3b dt3 m5b dump vss sg13_hv_nmos w=32u l=0.45u ng=4

* dump
* Two V_BE under vcc the dump sits at 0.6 to 0.85 V, close to the tail, so an LV unit never sees
* more than 1.32 V and its current hardly moves when it is steered. Sized for the 12 mA of
* code 0.
xdump1 vcc vcc dumpmid vss npn13G2l Nx=4 le=2.5u
xdump2 dumpmid dumpmid dump vss npn13G2l Nx=4 le=2.5u

* emphasis slices, thermometer coded
xslice1 txp txn empp empn tail bleedp bleedn e1 e1b vcc vss nemp safe driver_slice
xslice2 txp txn empp empn tail bleedp bleedn e2 e2b vcc vss nemp safe driver_slice
xslice3 txp txn empp empn tail bleedp bleedn e3 e3b vcc vss nemp safe driver_slice
xslice4 txp txn empp empn tail bleedp bleedn e4 e4b vcc vss nemp safe driver_slice
xslice5 txp txn empp empn tail bleedp bleedn e5 e5b vcc vss nemp safe driver_slice
xslice6 txp txn empp empn tail bleedp bleedn e6 e6b vcc vss nemp safe driver_slice
xslice7 txp txn empp empn tail bleedp bleedn e7 e7b vcc vss nemp safe driver_slice

* common-mode bleed
* Each off slice sinks 1 mA from each pad here, close to the 1.25 mA a side that an on slice
* draws, so the pad common mode hardly moves with the code. Its bases sit at the main bases'
* midpoint, so it carries no differential current. With 0.5 mA the pads stood 0.2 V higher at
* code 1, and the on slice's low-base transistor reached 1.63 V of V_CE. npn13G2v, because its
* emitter sits a V_BE under the midpoint while the pad is high; Nx=3 for 8 mA at code 0.
xmidp mainp mid vss rppd w=1u l=3.6u
xmidn mainn mid vss rppd w=1u l=3.6u
xbleedp txp mid bleedp vss npn13G2v Nx=3 le=2.5u
xbleedn txn mid bleedn vss npn13G2v Nx=3 le=2.5u
* 1 mA a pad at every code lowers the pads by 50 mV. With 25 uA the off cells reached 1.61 V of
* V_CE on code-7 edges at 2.375 V (slow -40 C, fast 105 C) and 1.57 V at the fast corner.
xbleedkp bleedp nmod vss vss sg13_lv_nmos w=10u l=0.5u m=4
xbleedkn bleedn nmod vss vss sg13_lv_nmos w=10u l=0.5u m=4

* safe state without the reference
* With no tail current the emitters here would float a V_BE under bases that the unbiased
* predriver leaves near 1.2 V, which puts 1.9 V of V_CE on the output cells under pads at vcc.
* So while imod carries nothing, safe rises to 0.74 vcc and HV followers lift the main tail and
* every slice emitter about 0.75 V under it, still under the 1.32 V of the LV units on them.
* Once imod is up, xsafeoff holds safe near ground and the followers are off.
xsafetop vcc safe vss rhigh w=0.5u l=95.6u            $ 260 kohm
xsafebot safe vss vss rhigh w=0.5u l=272u              $ 740 kohm, 0.74 vcc for 2.5 uA; the followers draw no current from it
xsafeoff safe imod vss vss sg13_hv_nmos w=200u l=0.45u ng=20   $ imod can be as low as 0.6 V, so a wide HV device sinks the 10 uA of xsafetop
xliftt vcc safe tail vss sg13_hv_nmos w=4u l=0.45u     $ source follower, off in normal operation; it only meets leakage
* The dump floats two small V_BE under vcc when no unit sinks, over the LV units' rating, so
* safe also draws it down through the dump diodes.
xdumpoff dump safe vss vss sg13_hv_nmos w=1u l=0.45u   $ about 0.1 mA at safe's level, off in normal operation

* bias from imod and iemp
* The DAC, its floor and the bleed keepers stand on nmod, whose gates never switch. The slices
* switch their tail gates from nemp, which only moves at bring-up.
xmbd mbd nmod vss vss sg13_lv_nmos w=1.34u l=0.5u m=4    $ 25 uA a finger at the reference's current density
xmbc nmod imod mbd vss sg13_lv_nmos w=1.7u l=0.5u m=4    $ holds mbd at the 0.29 V of ref in bias
xmbs imod nmod vss rppd w=1u l=11u                       $ 2.9 kohm, 0.29 V at 100 uA
xmbdec nmod vss cap_cmim w=30u l=30u                     $ 1.4 pF beside 2.6 pF of DAC gates
cwim imod vss 30f                                        $ current line from the bias cell
xebd ebd nemp vss vss sg13_lv_nmos w=1.34u l=0.5u m=4
xebc nemp iemp ebd vss sg13_lv_nmos w=1.7u l=0.5u m=4
xebs iemp nemp vss rppd w=1u l=11u
xebdec nemp vss cap_cmim w=30u l=30u                     $ 1.4 pF beside up to 3.5 pF of slice gates
cwie iemp vss 30f

* wire loads
cwtxp txp vss 20f
cwtxn txn vss 20f
cwmainp mainp vss 10f
cwmainn mainn vss 10f
cwempp empp vss 15f
cwempn empn vss 15f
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

* one emphasis slice
* C_pre is wired straight across the emitters, with no switch there. An off slice ties its
* emitters through xtie and keeps one unit a tail, so it switches 0.5 mA with the data like a
* small main pair, and its emitters ride on the higher base instead of swinging with both.
* An on slice adds about the same current to the main tail through xcomp, so the DC level does
* not move with the code, and an off slice sinks 1 mA a pad in the bleed pair.
.subckt driver_slice txp txn empp empn tail bleedp bleedn on off vcc vss nemp safe
* Nx=2 carries the 2.5 mA pulse at 60 % of ikf. Against Nx=3 it saves 19 fF a pad at code 0 and
* 45 fF at code 7 behind the pad inductor. npn13G2v would take more V_CE but its 300 ohm of
* collector resistance saturates it on emphasised edges.
xqp txn empp ep vss npn13G2 Nx=2
xqn txp empn en vss npn13G2 Nx=2
* 300 fF: the emphasis pulse (area over peak, through the pads) is 78 ps at the fast corner.
* 252 fF left 6.86 dB at code 7 with slow devices and bcs capacitors.
xcpre ep en cap_cmim w=14.1u l=14.1u
* about 200 ohm, 50 mV at 0.25 mA
xtie ep off en vss sg13_hv_nmos w=20u l=0.45u ng=2

* one unit always on, four more when on: 1.25 mA a tail
xkeepp ep nemp vss vss sg13_lv_nmos w=10u l=0.5u
xkeepn en nemp vss vss sg13_lv_nmos w=10u l=0.5u
xtailp ep gate vss vss sg13_lv_nmos w=10u l=0.5u m=4
xtailn en gate vss vss sg13_lv_nmos w=10u l=0.5u m=4
* 9 um and not 10 um: with 10 um the settled swing at code 7 stood 4 to 6 % above code 0
xcomp tail gate vss vss sg13_lv_nmos w=9u l=0.5u m=2
xpass nemp on gate vss sg13_hv_nmos w=1u l=0.45u
xground gate off vss vss sg13_hv_nmos w=1u l=0.45u

* lift without the reference
xliftp vcc safe ep vss sg13_hv_nmos w=4u l=0.45u
xliftn vcc safe en vss sg13_hv_nmos w=4u l=0.45u

* bleed when off
xbleedp bleedp rest vss vss sg13_lv_nmos w=10u l=0.5u m=4
xbleedn bleedn rest vss vss sg13_lv_nmos w=10u l=0.5u m=4
xpassr nemp off rest vss sg13_hv_nmos w=1u l=0.45u
xgroundr rest on vss vss sg13_hv_nmos w=1u l=0.45u
.ends driver_slice

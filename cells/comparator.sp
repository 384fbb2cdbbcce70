* comparator: inp inm swap clk dec ibias iout vcc vdd vss

* Clocked HBT comparator for the calibration loops. It is a CML latch whose data pair takes the
* inputs: transparent while clk is low, it regenerates on the rising edge and holds until clk
* falls. dec is 1 when inp is above inm, and swap exchanges the two ahead of the data pair.

.subckt comparator inp inm swap clk dec ibias iout vcc vdd vss

* clock and swap up to vcc
xsclk clk ck ckb vcc vdd vss code_shift             $ ckb is left open
xsswap swap sw swb vcc vdd vss code_shift

* input swap
* HV PMOS with the gate at 0 V and the inputs near vcc - 0.7 V. The base current is under
* 1 uA, and both sides carry the same near the trip, so the switches add no offset there.
xpa a sw inp vcc sg13_hv_pmos w=4u l=0.4u          $ straight while swap is low, about 1 kohm
xpb b sw inm vcc sg13_hv_pmos w=4u l=0.4u
xxa a swb inm vcc sg13_hv_pmos w=4u l=0.4u         $ crossed while swap is high
xxb b swb inp vcc sg13_hv_pmos w=4u l=0.4u
* The shifted swap lines change about 1 ns apart, so both switches are off for that time.
* These hold the bases there; bare, the gates kicked them by 170 mV.
xha a vss cap_cmim w=8u l=8u                       $ 100 fF
xhb b vss cap_cmim w=8u l=8u

* clock levels
* The clock pair is HV NMOS, because the inputs sit only 0.7 V under vcc and an HBT clock pair
* under the data pair left the tail 0.1 to 0.15 V at -40 C, where the latch hardly tracked and
* its decisions followed the last one. The hold side is switched against a fixed reference on the
* track side, so the tail changes sides without a gap (two clocked sides crossed 1 ns apart and
* the latch lost its decision).
xdrt vcc cref vss rppd w=0.5u l=97.2u              $ 50 kohm over 50 kohm, 0.5 vcc
xdrb cref vss vss rppd w=0.5u l=97.2u
xdct ck cn vss rppd w=0.5u l=37u                   $ 19 kohm over 31 kohm, 0.62 vcc
xdcb cn vss vss rppd w=0.5u l=60.2u
xcn cn vss cap_cmim w=8u l=8u                      $ 100 fF, 1 ns edges
xck1 track cref tail vss sg13_hv_nmos w=10u l=0.45u $ 0.15 V of overdrive at 250 uA, switched by 0.3 V
xck2 hold cn tail vss sg13_hv_nmos w=10u l=0.45u

* HBTs
* Self-heating is off in every HBT of this cell. Each dissipates under 0.3 mW, a rise of a few
* K, and with it on the transient stopped at clock edges on a NaN from the junction temperature.
xqa om a track vss npn13G2 Nx=2 selft=0            $ data pair, Nx=2 for matching
xqb op b track vss npn13G2 Nx=2 selft=0
xla op om hold vss npn13G2 Nx=1 selft=0            $ hold pair
xlb om op hold vss npn13G2 Nx=1 selft=0
* Small keep currents so that the pair which the clock turns off never floats. With floating
* emitters the transient stopped on a time step too small at clock edges. The hold side's is
* the smaller, so the latch does not regenerate while it tracks.
xktr track vss vss rhigh w=0.5u l=33.8u            $ 100 kohm, 10 uA
xkho hold vss vss rhigh w=0.5u l=67.6u             $ 200 kohm, 7 uA

* loads
* They hang 0.1 V under vcc, because at the fast corner the data pair's emitters sit 1.6 V
* under vcc and the off side would reach npn13G2's 1.6 V of V_CE.
xrtop vcc top vss rppd w=1u l=1.8u                 $ 500 ohm, 0.12 V at 250 uA
xrlp top op vss rppd w=1u l=4.5u                   $ 1.2 kohm, 0.3 V of swing at 250 uA
xrlm top om vss rppd w=1u l=4.5u

* tail from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u m=4    $ 25 uA a finger, as the bias cell's reference
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u m=4   $ holds bd at 0.29 V
xbs ibias nbias vss rppd w=1u l=11u                     $ 2.9 kohm, 0.29 V at 100 uA
xbdec nbias vss cap_cmim w=10u l=10u                    $ 150 fF
xtail tail nbias vss vss sg13_lv_nmos w=10u l=0.5u      $ one unit, 250 uA at 0.3 V of drain
cwib ibias vss 30f                                      $ current line from the bias cell

* decision to vdd
* Dividers bring the latch outputs under 1.1 V, where an LV pair at vdd can take them, and two
* inverters square the pair's output. An HBT converter here put a NaN into the operating point.
xdpt op opd vss rppd w=0.5u l=120u                 $ 62 kohm over 38 kohm, 0.38 vcc
xdpb opd vss vss rppd w=0.5u l=74u
xdmt om omd vss rppd w=0.5u l=120u
xdmb omd vss vss rppd w=0.5u l=74u
xna dm opd st vss sg13_lv_nmos w=2u l=0.5u           $ the divided 0.11 V switches 25 uA fully
xnb dp omd st vss sg13_lv_nmos w=2u l=0.5u
xpm dm dm vdd vdd sg13_lv_pmos w=2u l=0.5u           $ mirror load, 0.6 V under vdd at 12 uA
xpp dp dm vdd vdd sg13_lv_pmos w=2u l=0.5u
xst st iout vss vss sg13_hv_nmos w=5u l=1u         $ 25 uA
xod iout iout vss vss sg13_hv_nmos w=5u l=1u       $ on the bias cell's PMOS line, so HV
xi1p dpb dp vdd vdd sg13_lv_pmos w=1u l=0.13u        $ small, the mirror node drives it
xi1n dpb dp vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p dec dpb vdd vdd sg13_lv_pmos w=2u l=0.13u     $ the logic's flip-flop and 20 fF of wire
xi2n dec dpb vss vss sg13_lv_nmos w=1u l=0.13u

* wire loads
cwinp inp vss 10f
cwinm inm vss 10f
cwa a vss 5f
cwb b vss 5f
cwop op vss 10f
cwom om vss 10f
cwck ck vss 5f
cwckb ckb vss 5f
cwout iout vss 30f
cwdec dec vss 20f

.ends comparator

* clock_buffer: one 8 GHz phase, 100 ohm differential input, CML output (pins want vcc to vcc-0.3 V, common mode vcc-0.15 V)
.subckt clock_buffer inp inn outp outn vcc vss ibias

* input termination
* The centre tap floats on a capacitor, so the source sets the common mode and no 6 mA per pin
* flows from vcc into the source, as it would with 50 ohm to vcc.
xrtp inp ct vss rppd w=6u l=0.89u             $ 50 ohm a side
xrtn inn ct vss rppd w=6u l=0.89u
xct ct vcc cap_cmim w=20u l=20u               $ 0.6 pF, common-mode return

* switching pair
xq1 outn inp com vss npn13G2 Nx=2             $ 3.8 mA peak sits at the Nx=2 fT peak (430 GHz)
xq2 outp inn com vss npn13G2 Nx=2

* The emitters sit one V_BE under vcc (1.64 V when fast), so the tail hangs 0.45 V lower
* to keep its drain under the 1.32 V rating.
xrs com tail vss rppd w=3u l=1.15u            $ 122 ohm, 0.46 V at 3.8 mA
xmt foot nbias vss vss sg13_lv_nmos w=10u l=0.5u m=14   $ 14 units, 3.8 mA

* tail cascode
* With no reference the emitters rest a small V_BE under inputs at vcc, which put 1.86 V on an
* LV tail. The HV cascode takes that voltage. The bleed gives it a known V_GS when the tail
* carries nothing, so its source then stays near 0.7 vcc - 0.75 V, under the LV rating.
xcas tail cg foot vss sg13_hv_nmos w=250u l=0.45u ng=25   $ 15 uA/um, the tail's drain near 0.7 V at tt
xbleed foot vss vss rhigh w=0.5u l=18.4u      $ 50 kohm, 20 uA at 1 V, 0.4 % of the tail
xcgtop vcc cg vss rhigh w=0.5u l=27.6u        $ 75 kohm
xcgbot cg vss vss rhigh w=0.5u l=64.4u        $ 175 kohm, 0.7 vcc for 10 uA
xcgdec cg vss cap_cmim w=26u l=26u            $ 1 pF against the cascode's C_gd

* loads
xrlp outp vcc vss rppd w=4u l=1.0u            $ 82 ohm, 0.31 V at 3.8 mA
xrln outn vcc vss rppd w=4u l=1.0u

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u m=4    $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u m=4   $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=1u l=11u                     $ 2.9 kohm, 0.29 V at 100 uA
xbdec nbias vss cap_cmim w=10u l=10u                    $ 150 fF beside 0.64 pF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell

* wire loads
cwip inp vss 20f                              $ pad to buffer
cwin inn vss 20f
cwop outp vss 30f                             $ clock fan-out to the final mux, divider and reset latches
cwon outn vss 30f
.ends clock_buffer

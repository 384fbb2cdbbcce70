* cml_buffer: CML clock fan-out buffer, out follows in
.subckt cml_buffer inp inn outp outn vcc vss ibias

* switching pair
xq1 outn inp com vss npn13G2 Nx=1            $ 2 mA, near the Nx=1 fT peak
xq2 outp inn com vss npn13G2 Nx=1

* The emitters sit one V_BE under vcc (1.7 V when fast and cold), so the tail hangs below a
* 0.7 V drop to keep its drain under the 1.32 V rating.
xrs com tail vss rppd w=2u l=2.6u            $ 350 ohm, 0.7 V at 2 mA
xmt foot nbias vss vss sg13_lv_nmos w=10u l=0.5u m=8   $ 8 units, 2 mA

* tail cascode
* With no reference the emitters rest a small V_BE under inputs at vcc, which put 1.87 V on an
* LV tail. The HV cascode takes that voltage. The bleed gives it a known V_GS when the tail
* carries nothing, so its source then stays near 0.7 vcc - 0.75 V, under the LV rating.
xcas tail cg foot vss sg13_hv_nmos w=130u l=0.45u ng=13   $ 15 uA/um, the tail's drain near 0.7 V at tt
xbleed foot vss vss rhigh w=0.5u l=18.4u      $ 50 kohm, 20 uA at 1 V, 0.7 % of the tail
xcgtop vcc cg vss rhigh w=0.5u l=27.6u        $ 75 kohm
xcgbot cg vss vss rhigh w=0.5u l=64.4u        $ 175 kohm, 0.7 vcc for 10 uA
xcgdec cg vss cap_cmim w=26u l=26u            $ 1 pF against the cascode's C_gd

* loads
xrlp outp vcc vss rppd w=3u l=1.35u          $ 150 ohm, 0.3 V at 2 mA
xrln outn vcc vss rppd w=3u l=1.35u

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u m=2    $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u m=2   $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=1u l=22.6u                   $ 5.8 kohm, 0.29 V at 50 uA
xbdec nbias vss cap_cmim w=7u l=7u                      $ 75 fF beside 0.37 pF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell

* wire loads
cwip inp vss 5f
cwin inn vss 5f
cwop outp vss 60f                            $ clock net to eight cml_dff and four cml_mux2
cwon outn vss 60f
.ends cml_buffer

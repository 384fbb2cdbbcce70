* level_shift: 2 Gb/s CMOS data to CML at vcc, outp high when in is high
.subckt level_shift in outp outn vcc vdd vss ibias

* complementary base drive, one stage from in; the pass gate matches the inverter's delay
xgpn gp vdd in vss sg13_lv_nmos w=1u l=0.13u
xgpp gp vss in vdd sg13_lv_pmos w=2u l=0.13u
xgnp gn in vdd vdd sg13_lv_pmos w=2u l=0.13u       $ one HBT base, about 15 fF
xgnn gn in vss vss sg13_lv_nmos w=1u l=0.13u

* switching pair and cascodes
xqp cn gp e vss npn13G2 Nx=1                        $ 500 uA in one finger, fT well above what 2 Gb/s needs
xqn cp gn e vss npn13G2 Nx=1
xt e nbias vss vss sg13_lv_nmos w=10u l=0.5u m=2     $ two units, 0.3 V across 600 ohm
xcn outn vcas cn vss npn13G2 Nx=1                   $ cascode holds V_CE of the pair under 1.6 V
xcp outp vcas cp vss npn13G2 Nx=1
xbn cn vss vss rppd w=0.5u l=76u                    $ 40 kohm bleed keeps the off cascode on, else its emitter drifts up
xbp cp vss vss rppd w=0.5u l=76u
xln vcc outn vss rppd w=1u l=2u                     $ 600 ohm
xlp vcc outp vss rppd w=1u l=2u

* cascode bias at 0.8 vcc
xb1 vcc vcas vss rppd w=0.5u l=38u                  $ 20 kohm, 25 uA
xb2 vcas vss vss rppd w=0.5u l=153u                 $ 80 kohm
xcd vcas vss cap_cmim w=10u l=10u                   $ 150 fF holds the bias while the pair switches

cwp outp vss 10f
cwn outn vss 10f

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u        $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u       $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=0.5u l=22.6u                 $ 11.6 kohm, 0.29 V at 25 uA
xbdec nbias vss cap_cmim w=5u l=5u                      $ 40 fF beside 90 fF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell
.ends level_shift

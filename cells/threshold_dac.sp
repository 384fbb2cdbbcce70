* threshold_dac: thr vtop h0 h1 h2 h3 h4 h5 h0b h1b h2b h3b h4b h5b c0b c1b c2b c3b c4b c5b ithr vcc vss

* The swing target: 50 uA a step of the threshold code, mirrored from the 100 uA reference,
* into a one-eighth termination side at the live termination code.

.subckt threshold_dac thr vtop h0 h1 h2 h3 h4 h5 h0b h1b h2b h3b h4b h5b c0b c1b c2b c3b c4b c5b ithr vcc vss

* load
xload vtop thr c0b c1b c2b c3b c4b c5b vss swing_load

* reference
* HV devices, because the units' drains sit 0.3 to 0.9 V under vcc.
xref ithr ithr vss vss sg13_hv_nmos w=5u l=1u m=4        $ 25 uA a finger
xdec ithr vss cap_cmim w=20u l=20u                        $ 600 fF, keeps a bit's gate charge off the others
cwir ithr vss 30f                                         $ current line from the bias cell

* units, two fingers a step
* 4.7 um and not 5 um: the units' drains sit 1 V above the reference's, and 5 um gave 53.2 uA
* a step at tt.
* The code changes only when the target is written, so each bit switches its gates.
xu0 thr g0 vss vss sg13_hv_nmos w=4.7u l=1u m=2             $ 50 uA
xu1 thr g1 vss vss sg13_hv_nmos w=4.7u l=1u m=4             $ 100 uA
xu2 thr g2 vss vss sg13_hv_nmos w=4.7u l=1u m=8             $ 200 uA
xu3 thr g3 vss vss sg13_hv_nmos w=4.7u l=1u m=16            $ 400 uA
xu4 thr g4 vss vss sg13_hv_nmos w=4.7u l=1u m=32            $ 800 uA
xu5 thr g5 vss vss sg13_hv_nmos w=4.7u l=1u m=64            $ 1600 uA

* gate switches
xp0 ithr h0 g0 vss sg13_hv_nmos w=1u l=0.45u              $ gates only, so minimum size
xg0 g0 h0b vss vss sg13_hv_nmos w=1u l=0.45u
xp1 ithr h1 g1 vss sg13_hv_nmos w=1u l=0.45u
xg1 g1 h1b vss vss sg13_hv_nmos w=1u l=0.45u
xp2 ithr h2 g2 vss sg13_hv_nmos w=1u l=0.45u
xg2 g2 h2b vss vss sg13_hv_nmos w=1u l=0.45u
xp3 ithr h3 g3 vss sg13_hv_nmos w=1u l=0.45u
xg3 g3 h3b vss vss sg13_hv_nmos w=1u l=0.45u
xp4 ithr h4 g4 vss sg13_hv_nmos w=1u l=0.45u
xg4 g4 h4b vss vss sg13_hv_nmos w=1u l=0.45u
xp5 ithr h5 g5 vss sg13_hv_nmos w=1u l=0.45u
xg5 g5 h5b vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
cwthr thr vss 20f
cwh0 h0 vss 5f
cwh1 h1 vss 5f
cwh2 h2 vss 5f
cwh3 h3 vss 5f
cwh4 h4 vss 5f
cwh5 h5 vss 5f
cwh0b h0b vss 5f
cwh1b h1b vss 5f
cwh2b h2b vss 5f
cwh3b h3b vss 5f
cwh4b h4b vss 5f
cwh5b h5b vss 5f

.ends threshold_dac

* cml_to_cmos: 1 GHz CML clock to a vdd CMOS clock
.subckt cml_to_cmos inp inn out vcc vdd vss vbn

* input followers
xfp vcc inp fp vss npn13G2 Nx=1                $ 250 uA, fT far above 1 GHz
xfn vcc inn fn vss npn13G2 Nx=1
xrfp fp tfp vss rppd w=0.5u l=3.4u             $ 1.8 kohm drops 0.45 V, keeps the tail drain under 1.32 V
xrfn fn tfn vss rppd w=0.5u l=3.4u
xtfp tfp vbn vss vss sg13_lv_nmos w=10u l=0.5u $ unit tail
xtfn tfn vbn vss vss sg13_lv_nmos w=10u l=0.5u

* gain stage, about 0.8 V of swing at vcc
xgp cn fp ge vss npn13G2v Nx=1                 $ high-voltage HBT, the off side sees 1.9 V of V_CE
xgn cp fn ge vss npn13G2v Nx=1
xtg ge vbn vss vss sg13_lv_nmos w=10u l=0.5u   $ unit tail, drain near 0.7 V
xlp vcc cp vss rppd w=0.5u l=5u                $ 2.7 kohm, 0.78 V at the 290 uA of a unit at 0.7 V of drain
xln vcc cn vss rppd w=0.5u l=5u

* two V_BE down into the CMOS range
xsp vcc cp sp1 vss npn13G2v Nx=1               $ high-voltage HBT, its V_CE reaches swing plus V_BE, 1.6 V when cold
xdp sp1 sp1 sp vss npn13G2 Nx=1
xtsp sp vbn vss vss sg13_lv_nmos w=10u l=0.5u
xsn vcc cn sn1 vss npn13G2v Nx=1
xdn sn1 sn1 sn vss npn13G2 Nx=1
xtsn sn vbn vss vss sg13_lv_nmos w=10u l=0.5u

* squaring inverters, cross-coupled for equal delays
xap ab sp vdd vdd sg13_lv_pmos w=2u l=0.13u
xan ab sp vss vss sg13_lv_nmos w=2u l=0.13u
xbp bb sn vdd vdd sg13_lv_pmos w=2u l=0.13u
xbn bb sn vss vss sg13_lv_nmos w=2u l=0.13u
xkap ab bb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkan ab bb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkbp bb ab vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkbn bb ab vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffer, out in phase with inp
xo1p o1 bb vdd vdd sg13_lv_pmos w=6u l=0.13u
xo1n o1 bb vss vss sg13_lv_nmos w=3u l=0.13u
xo2p out o1 vdd vdd sg13_lv_pmos w=18u l=0.13u
xo2n out o1 vss vss sg13_lv_nmos w=9u l=0.13u
xdbp dum ab vdd vdd sg13_lv_pmos w=6u l=0.13u     $ same load on the other side
xdbn dum ab vss vss sg13_lv_nmos w=3u l=0.13u
cdum dum vss 30f                                  $ stands for the output stage's gate, else dum overshoots vdd
cwo out vss 40f
.ends cml_to_cmos

* cml_to_cmos: 1 GHz CML clock to a vdd CMOS clock, out in phase with inp; DC coupled, so it passes a static level too
.subckt cml_to_cmos inp inn out vcc vdd vss ibias

* input followers
* The followers sink into resistors, not into tails. With no reference an LV tail here stood at
* 1.92 V of drain, one small V_BE under inputs that rest at vcc.
xfp vcc inp fp vss npn13G2 Nx=1                $ 250 uA, fT far above 1 GHz
xfn vcc inn fn vss npn13G2 Nx=1
xrfp fp vss vss rppd w=0.5u l=12.3u            $ 6.4 kohm, 250 uA at the 1.6 V of fp
xrfn fn vss vss rppd w=0.5u l=12.3u

* gain stage, about 0.8 V of swing at vcc
xgp cn fp ge vss npn13G2v Nx=1                 $ high-voltage HBT, the off side sees up to 1.9 V of V_CE when fast
xgn cp fn ge vss npn13G2v Nx=1
xtg ge nbias vss vss sg13_lv_nmos w=10u l=0.5u   $ unit tail, drain at 0.6 to 0.9 V
xlp vcc cp vss rppd w=0.5u l=5u                $ 2.6 kohm; a larger swing switches the squaring inverters sooner when slow
xln vcc cn vss rppd w=0.5u l=5u

* shift to the squaring inverters' trip point
* One V_BE and an I*R drop whose current the common-mode loop sets, so the inverters see the
* clock centred on their own trip point at every corner. A fixed two-V_BE shift moved with
* temperature by 0.5 V and put the clock 0.2 V under the trip point when slow and cold.
xsp vcc cp sp1 vss npn13G2v Nx=1               $ high-voltage HBT, V_CE up to 1.7 V when cold
xsn vcc cn sn1 vss npn13G2v Nx=1
xrsp sp1 sp vss rppd w=0.5u l=7u               $ 3.6 kohm, 0.6 to 0.8 V of shift at 160 to 230 uA
xrsn sn1 sn vss rppd w=0.5u l=7u
xbsp sp1 sp cap_cmim w=10u l=10u               $ 150 fF carries the edges past the shift resistor
xbsn sn1 sn cap_cmim w=10u l=10u
xtsp sp vm vss vss sg13_lv_nmos w=10u l=0.5u   $ shift current, ten times xmd
xtsn sn vm vss vss sg13_lv_nmos w=10u l=0.5u

* common-mode loop
* xap1/xan1 is a small copy of the squaring inverters and works as the loop's error amplifier
* around their trip point. Its output sets a PMOS current that xmd mirrors into the shift sinks,
* so a common mode above the trip point raises the shift current and pulls it back. The
* followers' falling edges are the slower ones, which leaves sp high a little longer than low;
* the copy is therefore a little weaker in P than the squaring inverters, which sets the common
* mode a few tens of mV lower and brings the duty cycle back towards 50 %.
xrmp sp cm vss rppd w=0.5u l=96u               $ 50 kohm each, sense the common mode without loading the clock
xrmn sn cm vss rppd w=0.5u l=96u
xap1 vctl cm vdd vdd sg13_lv_pmos w=0.55u l=0.13u
xan1 vctl cm vss vss sg13_lv_nmos w=0.5u l=0.13u
xcc vctl vss cap_cmim w=20u l=20u              $ 600 fF, dominant pole of the loop, far below 1 GHz
xmp vm vctl vdd vdd sg13_lv_pmos w=3u l=0.5u   $ about 20 uA near vctl = trip point
xmd vm vm vss vss sg13_lv_nmos w=1u l=0.5u

* squaring inverters, cross-coupled for equal delays
* P twice N puts the trip point near vdd/2 and makes both output edges equally fast; with equal
* widths the slow rising edge alone took 3 % off the duty cycle.
xap ab sp vdd vdd sg13_lv_pmos w=6u l=0.13u
xan ab sp vss vss sg13_lv_nmos w=3u l=0.13u
xbp bb sn vdd vdd sg13_lv_pmos w=6u l=0.13u
xbn bb sn vss vss sg13_lv_nmos w=3u l=0.13u
xkap ab bb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkan ab bb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkbp bb ab vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkbn bb ab vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffer, out in phase with inp
xo1p o1 bb vdd vdd sg13_lv_pmos w=6u l=0.13u
xo1n o1 bb vss vss sg13_lv_nmos w=3u l=0.13u
xo2p out o1 vdd vdd sg13_lv_pmos w=18u l=0.13u $ eight cmos_mux2 clock pins, one cmos_div2 and 40 fF of wire
xo2n out o1 vss vss sg13_lv_nmos w=9u l=0.13u
xdbp dum ab vdd vdd sg13_lv_pmos w=6u l=0.13u  $ same load on the other side
xdbn dum ab vss vss sg13_lv_nmos w=3u l=0.13u
cdum dum vss 30f                               $ stands for the output stage's gate, else dum overshoots vdd
cwo out vss 40f

* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u        $ 25 uA a finger, width trimmed to xref's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u       $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=0.5u l=22.6u                 $ 11.6 kohm, 0.29 V at 25 uA
xbdec nbias vss cap_cmim w=5u l=5u                      $ 40 fF beside 50 fF of tail gates
cwib ibias vss 30f                                      $ current line from the bias cell
.ends cml_to_cmos

* predriver: inp inn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss vbn

.subckt predriver inp inn mainp mainn empp empn
+ e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss vbn

* input pair
* The bases take the final mux output directly. A follower in front would put the emitters two
* V_BE under vcc and the off side's V_CE over 1.6 V.
xinp coln inp ptail vss npn13G2 Nx=4
xinn colp inn ptail vss npn13G2 Nx=4
* 6 mA; the 170 ohm rsil drops 1 V so the unit drains stay near 0.65 V
xrtail ptail plow vss rsil w=2u l=48u
xtail plow vbn vss vss sg13_lv_nmos w=10u l=0.5u m=24

* loads, tapped at two thirds for the emphasis bases
* 50 ohm at 6 mA gives 0.3 V a side for the main bases and 0.2 V at the tap.
xtopp vcc tapp vss rsil w=4u l=17.8u
xtopn vcc tapn vss rsil w=4u l=17.8u
xbotp tapp colp vss rsil w=4u l=8.2u
xbotn tapn coln vss rsil w=4u l=8.2u

* level shift
* The shift current is drawn through 200 ohm in front of each follower's base, where the node
* carries only 40 fF, and 200 fF across the resistor passes the edges. Do not move the shift to
* the follower outputs: its bypass then drives the slices' bases and leaves a 360 ps doublet.
xshiftp colp bmp vss rppd w=4u l=2.8u
xshiftn coln bmn vss rppd w=4u l=2.8u
xshiftep tapp bep vss rppd w=4u l=2.8u
xshiften tapn ben vss rppd w=4u l=2.8u
xbypassp colp bmp cap_cmim w=11.5u l=11.5u
xbypassn coln bmn cap_cmim w=11.5u l=11.5u
xbypassep tapp bep cap_cmim w=11.5u l=11.5u
xbypassen tapn ben cap_cmim w=11.5u l=11.5u
xsinkmp bmp cascode g1 g2 g3 g4 g5 g6 g7 ptat vss predriver_sink
xsinkmn bmn cascode g1 g2 g3 g4 g5 g6 g7 ptat vss predriver_sink
* The emphasis bases get the PTAT part alone. Their low-base emitters sit 0.2 V under the main
* pair's, so they keep the code part's 0.1 V as V_CE margin, at the cost of 0.1 V more V_BC.
xsinkep bep cascode ptat vss predriver_ptat_sink
xsinken ben cascode ptat vss predriver_ptat_sink

* main followers
* Nx=8 keeps V_BE low, which holds the off output cell's V_CE at code 0. 5 mA slews the 0.25 pF
* of the main pair's bases by 0.3 V in 15 ps.
xfolp vcc bmp mainp vss npn13G2 Nx=8
xfoln vcc bmn mainn vss npn13G2 Nx=8
xpullp mainp vss vss rppd w=2u l=2u
xpulln mainn vss vss rppd w=2u l=2u

* emphasis followers
xfolep vcc bep empp vss npn13G2 Nx=4
xfolen vcc ben empn vss npn13G2 Nx=4
* 3.4 mA slews the seven slices' bases by 0.2 V in 15 ps
xpullep empp vss vss rppd w=2u l=3u
xpullen empn vss vss rppd w=2u l=3u

* code part of the level shift
xcode1 g1 e1 e1b vss vbn predriver_switch
xcode2 g2 e2 e2b vss vbn predriver_switch
xcode3 g3 e3 e3b vss vbn predriver_switch
xcode4 g4 e4 e4b vss vbn predriver_switch
xcode5 g5 e5 e5b vss vbn predriver_switch
xcode6 g6 e6 e6b vss vbn predriver_switch
xcode7 g7 e7 e7b vss vbn predriver_switch

* PTAT core
* npn13G2v for V_CE margin, since the core needs no speed.
xq1 pa pa vss vss npn13G2v Nx=1
xq2 pg pa pe vss npn13G2v Nx=1 m=8
* Vt ln 8 over 1.15 kohm, 47 uA at 27 C
xrptat pe vss vss rppd w=1u l=4.15u
xm1 pa pg vcc vcc sg13_hv_pmos w=10u l=1u
xm2 pg pg vcc vcc sg13_hv_pmos w=10u l=1u
* start-up, about 4 uA
xstart vcc pa vss rhigh w=0.5u l=150u

* PTAT less a constant
* One unit from vbn cancels six times the PTAT current near -40 C, so the shift starts from zero
* when cold and adds 0.18 V by 105 C, which is what the followers' V_BE loses.
xm3 ptat pg vcc vcc sg13_hv_pmos w=10u l=1u m=6
xoffset ptat vbn vss vss sg13_lv_nmos w=10u l=0.5u
xdiode ptat ptat vss vss sg13_lv_nmos w=10u l=0.5u

* cascode bias, 0.7 vcc
xcastop vcc cascode vss rppd w=0.5u l=28.3u
xcasbot cascode vss vss rppd w=0.5u l=67u
xcasdec cascode vss cap_cmim w=20u l=20u

* wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwmainp mainp vss 10f
cwmainn mainn vss 10f
cwempp empp vss 10f
cwempn empn vss 10f
cwvbn vbn vss 10f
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
.ends predriver

* level-shift sink under one follower output
* The HV cascode keeps the LV devices' drains between 0.4 and 1.3 V while the follower base sits
* near 2.2 V. It is sized for 1.5 mA at the slow corner and no wider, because its drain loads
* the follower base.
.subckt predriver_sink out cascode g1 g2 g3 g4 g5 g6 g7 ptat vss
xcas out cascode sink vss sg13_hv_nmos w=40u l=0.45u ng=4
* six times the PTAT difference: 0.4 mA at 27 C, 0.9 mA at 105 C
xptat sink ptat vss vss sg13_lv_nmos w=10u l=0.5u m=6
* 75 uA a slice, 0.5 mA or 0.1 V at code 7
xcode1 sink g1 vss vss sg13_lv_nmos w=3u l=0.5u
xcode2 sink g2 vss vss sg13_lv_nmos w=3u l=0.5u
xcode3 sink g3 vss vss sg13_lv_nmos w=3u l=0.5u
xcode4 sink g4 vss vss sg13_lv_nmos w=3u l=0.5u
xcode5 sink g5 vss vss sg13_lv_nmos w=3u l=0.5u
xcode6 sink g6 vss vss sg13_lv_nmos w=3u l=0.5u
xcode7 sink g7 vss vss sg13_lv_nmos w=3u l=0.5u
.ends predriver_sink

* PTAT-only sink under one emphasis follower
* A third of the main sinks' PTAT current lifts these bases 55 mV at 27 C, for V_CE at code 1.
.subckt predriver_ptat_sink out cascode ptat vss
xcas out cascode sink vss sg13_hv_nmos w=40u l=0.45u ng=4
xptat sink ptat vss vss sg13_lv_nmos w=10u l=0.5u m=2
.ends predriver_ptat_sink

* gate switch for one slice's code current
.subckt predriver_switch gate on off vss vbn
xpass vbn on gate vss sg13_hv_nmos w=1u l=0.45u
xground gate off vss vss sg13_hv_nmos w=1u l=0.45u
.ends predriver_switch

* predriver: inp inn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss ibias
* The emphasis code bits only carry their wire loads here, since the level shift no longer tracks the code.

.subckt predriver inp inn mainp mainn empp empn
+ e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss ibias

* input pair
* The bases take the final mux output directly. A follower in front would put the emitters two
* V_BE under vcc and the off side's V_CE over 1.6 V.
xinp coln inp ptail vss npn13G2 Nx=4
xinn colp inn ptail vss npn13G2 Nx=4
* 6 mA. The cascode sets the unit drains near 0.6 V, and the 60 ohm drop keeps it out of
* triode when the inputs sit low at the slow corner.
xrtail ptail pcas vss rppd w=4u l=0.85u
xtail plow nbias vss vss sg13_lv_nmos w=10u l=0.5u m=24

* tail cascode
* With no reference the input pair's emitters rest a small V_BE under inputs at vcc, which put
* 1.89 V on the LV tail. The HV cascode takes that voltage. Its gate is the sinks' cascode bias,
* and the bleed gives it a known V_GS when the tail carries nothing, so its source then stays
* near 0.7 vcc - 0.75 V, under the LV rating.
* 400 um puts the units' drains near 0.65 V at tt and 0.5 V at slow and -40 C. At 600 um they
* sat 0.05 to 0.17 V higher, and the units' extra 1 to 6 % of current lifted the slices' V_CE on
* emphasised edges to 1.549 V at fast and 1.601 V at slow and -40 C.
xcas pcas cascode plow vss sg13_hv_nmos w=400u l=0.45u ng=40   $ 15 uA/um
xbleed plow vss vss rhigh w=0.5u l=18.4u      $ 50 kohm, 20 uA at 1 V, 0.3 % of the tail

* loads, tapped at two thirds for the emphasis bases
* 50 ohm at 6 mA gives 0.3 V a side for the main bases and 0.2 V at the tap. rppd keeps the
* swing, and with it the input pair's V_BC, flat over temperature. 20 um wide because rppd's
* head resistance dominates short narrow resistors.
xtopp vcc tapp vss rppd w=20u l=2.29u
xtopn vcc tapn vss rppd w=20u l=2.29u
xbotp tapp colp vss rppd w=20u l=1.02u
xbotn tapn coln vss rppd w=20u l=1.02u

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
* The emphasis bases take the same shift as the main bases. The shift does not track the
* emphasis code: the driver's bleed holds the pad common mode at every code instead, and a
* code part lowered the emitters into V_CE on the emphasised edges (1.66 V at fast, code 7).
xsinkmp bmp cascode ptat vss predriver_sink
xsinkmn bmn cascode ptat vss predriver_sink
xsinkep bep cascode ptat vss predriver_sink
xsinken ben cascode ptat vss predriver_sink

* main followers
* Nx=8 keeps V_BE low, which holds the off output cell's V_CE at code 0. 5 mA slews the 0.25 pF
* of the main pair's bases by 0.3 V in 15 ps.
xfolp vcc bmp mainp vss npn13G2 Nx=8
xfoln vcc bmn mainn vss npn13G2 Nx=8
xpullp mainp vss vss rppd w=2u l=2u
xpulln mainn vss vss rppd w=2u l=2u

* emphasis followers
* Nx=8 at 6 mA keeps the slices' bases stiff at 8 GHz. An on slice's collector sees its base
* through C_bc, and at Nx=4 and 3.4 mA the follower's rising output impedance gave the driver
* -4.1 mS and 215 fF at code 7 behind the pad inductor.
xfolep vcc bep empp vss npn13G2 Nx=8
xfolen vcc ben empn vss npn13G2 Nx=8
xpullep empp vss vss rppd w=4u l=3u
xpullen empn vss vss rppd w=4u l=3u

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
* One unit from nbias cancels six times the PTAT current near -40 C, so the shift starts from zero
* when cold and adds 0.18 V by 105 C, which is what the followers' V_BE loses.
xm3 ptat pg vcc vcc sg13_hv_pmos w=10u l=1u m=6
xoffset ptat nbias vss vss sg13_lv_nmos w=10u l=0.5u
xdiode ptat ptat vss vss sg13_lv_nmos w=10u l=0.5u

* cascode bias, 0.7 vcc
xcastop vcc cascode vss rppd w=0.5u l=28.3u
xcasbot cascode vss vss rppd w=0.5u l=67u
xcasdec cascode vss cap_cmim w=20u l=20u


* tail bias from ibias
xbd bd nbias vss vss sg13_lv_nmos w=1.34u l=0.5u m=4     $ 25 uA a finger at the reference's current density
xbc nbias ibias bd vss sg13_lv_nmos w=1.7u l=0.5u m=4    $ holds bd at the 0.29 V of ref in bias
xbs ibias nbias vss rppd w=1u l=11u                      $ 2.9 kohm, 0.29 V at 100 uA
xbdec nbias vss cap_cmim w=20u l=20u                     $ 600 fF beside 1 pF of tail gates
cwib ibias vss 30f                                       $ current line from the bias cell

* wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwmainp mainp vss 10f
cwmainn mainn vss 10f
cwempp empp vss 10f
cwempn empn vss 10f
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
.subckt predriver_sink out cascode ptat vss
xcas out cascode sink vss sg13_hv_nmos w=40u l=0.45u ng=4
* six times the PTAT difference: 0.4 mA at 27 C, 0.9 mA at 105 C
xptat sink ptat vss vss sg13_lv_nmos w=10u l=0.5u m=6
.ends predriver_sink

* slice: s0-s15 ck8i_p ck8i_n ck8q_p ck8q_n rst_n ck1 ck500 ck250 word_clk term_code0-5 mod_code0-5 emph_on0-6 term_trial0-5 mod_trial0-5 thr_code0-5 cmp_clk cmp_swap term_dec swing_dec iref rref_top rref txp txn vcc vdd vdd_div vcc_c2c vss

* The slice's top level: it places the leaves and adds no device of its own. Every net that
* leaves a leaf carries its estimated wire load inside that leaf.

.subckt slice s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ ck8i_p ck8i_n ck8q_p ck8q_n rst_n ck1 ck500 ck250 word_clk
+ term_code0 term_code1 term_code2 term_code3 term_code4 term_code5
+ mod_code0 mod_code1 mod_code2 mod_code3 mod_code4 mod_code5
+ emph_on0 emph_on1 emph_on2 emph_on3 emph_on4 emph_on5 emph_on6
+ term_trial0 term_trial1 term_trial2 term_trial3 term_trial4 term_trial5
+ mod_trial0 mod_trial1 mod_trial2 mod_trial3 mod_trial4 mod_trial5
+ thr_code0 thr_code1 thr_code2 thr_code3 thr_code4 thr_code5
+ cmp_clk cmp_swap term_dec swing_dec
+ iref rref_top rref txp txn vcc vdd vdd_div vcc_c2c vss

* bias
Xbias iref icki ickq id4 id2 id1 ib2 ibr ibr2 irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7 im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp irep iswm iswe ithr icmt icms ic2t ic2s vcc vss bias

* 8 GHz clock buffers
Xcbi ck8i_p ck8i_n c8ip c8in vcc vss icki clock_buffer
Xcbq ck8q_p ck8q_n c8qp c8qn vcc vss ickq clock_buffer

* reset retiming and dividers
* The divider chain and every reset run on I. Q drives only the final mux.
Xlsr rst_n rstlp rstln vcc vdd vss irst level_shift
Xrr rstln rstlp c8ip c8in rs8p rs8n vcc vss irr cml_dff
Xd4 c8ip c8in rs8p rs8n c4p c4n rs4p rs4n vcc vss id4 cml_div2
Xd2 c4p c4n rs4p rs4n c2p c2n rs2p rs2n vcc vss id2 cml_div2
Xb2 c2p c2n c2bp c2bn vcc vss ib2 cml_buffer
Xd1 c2p c2n rs2p rs2n c1p c1n rs1p rs1n vcc vss id1 cml_div2

* CMOS clocks
* The clock converter and the CMOS dividers sit on vcc_c2c and vdd_div, so that a bench can
* read the clock chain's own power.
Xc2c c1p c1n ck1 vcc_c2c vdd_div vss ic2c cml_to_cmos
Xr2c rs1n rs1p rst1_n vcc vdd vss ir2c cml_to_cmos
Xcd500 ck1 rst1_n ck500 ck500b rs500 vdd_div vss cmos_div2
Xcd250 ck500 rs500 ck250 ck250b rs250 vdd_div vss cmos_div2
Xcd125 ck250 rs250 word_clk word_clkb rs125 vdd_div vss cmos_div2

* retimer clock
* The retimers capture on the falling c2b edge two buffers later, in the middle of the window
* that the level-shifted data leaves at every corner and crossing.
Xbr c2bn c2bp c2r1p c2r1n vcc vss ibr cml_buffer
Xbr2 c2r1p c2r1n c2rp c2rn vcc vss ibr2 cml_buffer

* 2:1 latch muxes, level shifters and retimers
Xm2_0 s0 s1 ck1 d2g0 vdd vss cmos_mux2
Xls0 d2g0 l0p l0n vcc vdd vss ils0 level_shift
Xrt0 l0p l0n c2rp c2rn q2g0p q2g0n vcc vss irt0 cml_dff
Xm2_1 s2 s3 ck1 d2g1 vdd vss cmos_mux2
Xls1 d2g1 l1p l1n vcc vdd vss ils1 level_shift
Xrt1 l1p l1n c2rp c2rn q2g1p q2g1n vcc vss irt1 cml_dff
Xm2_2 s4 s5 ck1 d2g2 vdd vss cmos_mux2
Xls2 d2g2 l2p l2n vcc vdd vss ils2 level_shift
Xrt2 l2p l2n c2rp c2rn q2g2p q2g2n vcc vss irt2 cml_dff
Xm2_3 s6 s7 ck1 d2g3 vdd vss cmos_mux2
Xls3 d2g3 l3p l3n vcc vdd vss ils3 level_shift
Xrt3 l3p l3n c2rp c2rn q2g3p q2g3n vcc vss irt3 cml_dff
Xm2_4 s8 s9 ck1 d2g4 vdd vss cmos_mux2
Xls4 d2g4 l4p l4n vcc vdd vss ils4 level_shift
Xrt4 l4p l4n c2rp c2rn q2g4p q2g4n vcc vss irt4 cml_dff
Xm2_5 s10 s11 ck1 d2g5 vdd vss cmos_mux2
Xls5 d2g5 l5p l5n vcc vdd vss ils5 level_shift
Xrt5 l5p l5n c2rp c2rn q2g5p q2g5n vcc vss irt5 cml_dff
Xm2_6 s12 s13 ck1 d2g6 vdd vss cmos_mux2
Xls6 d2g6 l6p l6n vcc vdd vss ils6 level_shift
Xrt6 l6p l6n c2rp c2rn q2g6p q2g6n vcc vss irt6 cml_dff
Xm2_7 s14 s15 ck1 d2g7 vdd vss cmos_mux2
Xls7 d2g7 l7p l7n vcc vdd vss ils7 level_shift
Xrt7 l7p l7n c2rp c2rn q2g7p q2g7n vcc vss irt7 cml_dff

* CML 2:1 stages
* The 2 GHz stage runs on c2b inverted, because the retimers' outputs change after its falling
* edge.
Xm4g0 q2g0p q2g0n q2g1p q2g1n c2bn c2bp q4g0p q4g0n vcc vss im4g0 cml_mux2
Xm4g1 q2g2p q2g2n q2g3p q2g3n c2bn c2bp q4g1p q4g1n vcc vss im4g1 cml_mux2
Xm4g2 q2g4p q2g4n q2g5p q2g5n c2bn c2bp q4g2p q4g2n vcc vss im4g2 cml_mux2
Xm4g3 q2g6p q2g6n q2g7p q2g7n c2bn c2bp q4g3p q4g3n vcc vss im4g3 cml_mux2
Xm8g0 q4g0p q4g0n q4g1p q4g1n c4p c4n q8g0p q8g0n vcc vss im8g0 cml_mux2
Xm8g1 q4g2p q4g2n q4g3p q4g3n c4p c4n q8g1p q8g1n vcc vss im8g1 cml_mux2

* final mux
* It selects on Q inverted and retimes on I. Q inverted rises a quarter period ahead of I,
* which puts the 4 GHz stage's launches 60 to 100 ps after the select edge.
Xfm q8g0p q8g0n q8g1p q8g1n c8qn c8qp c8ip c8in dp dn vcc vss ifm final_mux

* live codes up to vcc
Xsc0 term_code0 c0 c0b vcc vdd vss code_shift
Xsc1 term_code1 c1 c1b vcc vdd vss code_shift
Xsc2 term_code2 c2 c2b vcc vdd vss code_shift
Xsc3 term_code3 c3 c3b vcc vdd vss code_shift
Xsc4 term_code4 c4 c4b vcc vdd vss code_shift
Xsc5 term_code5 c5 c5b vcc vdd vss code_shift
Xsm0 mod_code0 m0 m0b vcc vdd vss code_shift
Xsm1 mod_code1 m1 m1b vcc vdd vss code_shift
Xsm2 mod_code2 m2 m2b vcc vdd vss code_shift
Xsm3 mod_code3 m3 m3b vcc vdd vss code_shift
Xsm4 mod_code4 m4 m4b vcc vdd vss code_shift
Xsm5 mod_code5 m5 m5b vcc vdd vss code_shift
Xse1 emph_on0 e1 e1b vcc vdd vss code_shift
Xse2 emph_on1 e2 e2b vcc vdd vss code_shift
Xse3 emph_on2 e3 e3b vcc vdd vss code_shift
Xse4 emph_on3 e4 e4b vcc vdd vss code_shift
Xse5 emph_on4 e5 e5b vcc vdd vss code_shift
Xse6 emph_on5 e6 e6b vcc vdd vss code_shift
Xse7 emph_on6 e7 e7b vcc vdd vss code_shift

* output stage
Xpd dp dn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss ipd predriver
Xdrv mainp mainn empp empn stp stn m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b
+ e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc vss imod iemp driver
Xterm stp stn c0b c1b c2b c3b c4b c5b vcc vss termination

* pad inductors and pads
Xindp txp stp vss pad_inductor
Xindn txn stn vss pad_inductor
Xpnp txp vcc vss pad
Xpnn txn vcc vss pad

* trial and threshold codes up to vcc
Xsr0 term_trial0 r0 r0b vcc vdd vss code_shift
Xsr1 term_trial1 r1 r1b vcc vdd vss code_shift
Xsr2 term_trial2 r2 r2b vcc vdd vss code_shift
Xsr3 term_trial3 r3 r3b vcc vdd vss code_shift
Xsr4 term_trial4 r4 r4b vcc vdd vss code_shift
Xsr5 term_trial5 r5 r5b vcc vdd vss code_shift
Xst0 mod_trial0 t0 t0b vcc vdd vss code_shift
Xst1 mod_trial1 t1 t1b vcc vdd vss code_shift
Xst2 mod_trial2 t2 t2b vcc vdd vss code_shift
Xst3 mod_trial3 t3 t3b vcc vdd vss code_shift
Xst4 mod_trial4 t4 t4b vcc vdd vss code_shift
Xst5 mod_trial5 t5 t5b vcc vdd vss code_shift
Xsh0 thr_code0 h0 h0b vcc vdd vss code_shift
Xsh1 thr_code1 h1 h1b vcc vdd vss code_shift
Xsh2 thr_code2 h2 h2b vcc vdd vss code_shift
Xsh3 thr_code3 h3 h3b vcc vdd vss code_shift
Xsh4 thr_code4 h4 h4b vcc vdd vss code_shift
Xsh5 thr_code5 h5 h5b vcc vdd vss code_shift

* termination replica
* It hangs from rref_top beside the board's rref, so a drop along the chip's vcc does not enter
* the comparison.
Xrep rref_top rref rep r0b r1b r2b r3b r4b r5b irep vcc vss term_replica

* swing replica and threshold
* Both loads hang from vcc at one point, and the replica's pair sits on the predriver's main
* outputs beside the driver's.
Xswr mainp mainn swload vcc t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b
+ e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b c0b c1b c2b c3b c4b c5b iswm iswe vcc vss swing_replica
Xthr thr vcc h0 h1 h2 h3 h4 h5 h0b h1b h2b h3b h4b h5b c0b c1b c2b c3b c4b c5b ithr vcc vss threshold_dac

* comparators
Xcmpt rref rep cmp_swap cmp_clk term_dec icmt ic2t vcc vdd vss comparator
Xcmps swload thr cmp_swap cmp_clk swing_dec icms ic2s vcc vdd vss comparator

.ends slice

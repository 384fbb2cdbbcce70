* lane: PRBS7 at 16 GBd through the slice, its pads, the channel and a 100 ohm receiver

* corner: typical; the kit's .spiceinit puts its model folder on the source path
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vcc=2.5

* cells
.include ../../cells/bias.sp
.include ../../cells/clock_buffer.sp
.include ../../cells/cml_latch.sp
.include ../../cells/cml_latch_core.sp
.include ../../cells/cml_div2.sp
.include ../../cells/cml_to_cmos.sp
.include ../../cells/cmos_div2.sp
.include ../../cells/cmos_mux2.sp
.include ../../cells/level_shift.sp
.include ../../cells/cml_dff.sp
.include ../../cells/cml_mux2.sp
.include ../../cells/cml_buffer.sp
.include ../../cells/final_mux.sp
.include ../../cells/predriver.sp
.include ../../cells/driver.sp
.include ../../cells/termination.sp
.include ../../cells/code_shift.sp
.include ../../cells/pad.sp
.include ../../cells/pad_inductor.sp
.include ../../cells/term_replica.sp
.include ../../cells/swing_load.sp
.include ../../cells/swing_replica.sp
.include ../../cells/threshold_dac.sp
.include ../../cells/comparator.sp

* slice and channel
.include ../../cells/slice.sp
.include ../channel/channel.sp

* options
.option warn=1 maxwarns=100000 klu
.option method=gear

* bench timing
.param release=1.5n source_edge=50p source_ohm=300
.param clock_period=125p clock_edge=20p clock_ohm=50 delay_i=62.5p delay_q=93.75p
.param data_start=3.2n frame=1n

* supplies and references
* The clock chain's own rails are separate sources, so that its power can be read alone.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vvdd_div vdd_div 0 {vdd}
Vvcc_c2c vcc_c2c 0 {vcc}
Iref vcc iref 100u
Rref rref_top rref 200
Rtop vcc rref_top 0.05

* quadrature 8 GHz clocks from 50 ohm sources
* The n sides start high, so that every latch has a definite state at the operating point.
Vckip ck8ip_src 0 PULSE({vcc-0.45} {vcc+0.15} {delay_i} {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
Rckip ck8ip_src ck8i_p {clock_ohm}
Vckin ck8in_src 0 PULSE({vcc+0.15} {vcc-0.45} {delay_i} {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
Rckin ck8in_src ck8i_n {clock_ohm}
Vckqp ck8qp_src 0 PULSE({vcc-0.45} {vcc+0.15} {delay_q} {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
Rckqp ck8qp_src ck8q_p {clock_ohm}
Vckqn ck8qn_src 0 PULSE({vcc+0.15} {vcc-0.45} {delay_q} {clock_edge} {clock_edge} {clock_period/2-clock_edge} {clock_period})
Rckqn ck8qn_src ck8q_n {clock_ohm}

* reset
Vrst rst_src 0 PWL(0 0 {release} 0 {release+source_edge} {vdd})
Rrst rst_src rst_n {source_ohm}

* data sources
Vs0 s0_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs0 s0_src s0 {source_ohm}
Vs1 s1_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs1 s1_src s1 {source_ohm}
Vs2 s2_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs2 s2_src s2 {source_ohm}
Vs3 s3_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs3 s3_src s3 {source_ohm}
Vs4 s4_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs4 s4_src s4 {source_ohm}
Vs5 s5_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs5 s5_src s5 {source_ohm}
Vs6 s6_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs6 s6_src s6 {source_ohm}
Vs7 s7_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs7 s7_src s7 {source_ohm}
Vs8 s8_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs8 s8_src s8 {source_ohm}
Vs9 s9_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs9 s9_src s9 {source_ohm}
Vs10 s10_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs10 s10_src s10 {source_ohm}
Vs11 s11_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs11 s11_src s11 {source_ohm}
Vs12 s12_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs12 s12_src s12 {source_ohm}
Vs13 s13_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs13 s13_src s13 {source_ohm}
Vs14 s14_src 0 PULSE(0 {vdd} {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs14 s14_src s14 {source_ohm}
Vs15 s15_src 0 PULSE({vdd} 0 {data_start-source_edge/2} {source_edge} {source_edge} {frame-source_edge} {2*frame})
Rs15 s15_src s15 {source_ohm}

* codes
CODES_PLACEHOLDER

* comparator clock and swap from the logic, held low
Vcmp_clk cmp_clk_src 0 0
Rcmp_clk cmp_clk_src cmp_clk 1k
Vcmp_swap cmp_swap_src 0 0
Rcmp_swap cmp_swap_src cmp_swap 1k

* slice
Xtx s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ ck8i_p ck8i_n ck8q_p ck8q_n rst_n ck1 ck500 ck250 word_clk
+ term_code0 term_code1 term_code2 term_code3 term_code4 term_code5
+ mod_code0 mod_code1 mod_code2 mod_code3 mod_code4 mod_code5
+ emph_on0 emph_on1 emph_on2 emph_on3 emph_on4 emph_on5 emph_on6
+ term_trial0 term_trial1 term_trial2 term_trial3 term_trial4 term_trial5
+ mod_trial0 mod_trial1 mod_trial2 mod_trial3 mod_trial4 mod_trial5
+ thr_code0 thr_code1 thr_code2 thr_code3 thr_code4 thr_code5
+ cmp_clk cmp_swap term_dec swing_dec
+ iref rref_top rref txp txn vcc vdd vdd_div vcc_c2c 0 slice

* decisions into the logic's flip-flops
Cterm_dec term_dec 0 10f
Cswing_dec swing_dec 0 10f

* channel and far end
Vfar vcc_far 0 {vcc}
Xch txp txn rxp rxn channel
Xpfp rxp vcc_far 0 pad
Xpfn rxn vcc_far 0 pad
Rrxp rxp rxc 50
Rrxn rxn rxc 50
Crx rxc 0 10p

* node sets
NODESETS_PLACEHOLDER

* analysis
.tran 0.1p 12n 0 50p
.save v(rxp) v(rxn) v(txp) v(txn) v(xtx.stp) v(xtx.stn) v(ck1) v(word_clk)
.control
set filetype=binary
run
write lane.raw
.endc

.end

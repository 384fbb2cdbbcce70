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
.param data_start=4.338n frame=1n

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

* As committed, the data, codes and node sets are for a run by hand at tt: every stream toggles
* each frame, the codes are the logic's at tt (termination 29, modulation 26, emphasis 7, trial
* codes at the live ones, threshold 30) and the converters' node sets come from their seed deck.
* benches/lane.py writes its own in each section's place.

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
Vterm_code0 term_code0 0 {vdd}
Vterm_code1 term_code1 0 0
Vterm_code2 term_code2 0 {vdd}
Vterm_code3 term_code3 0 {vdd}
Vterm_code4 term_code4 0 {vdd}
Vterm_code5 term_code5 0 0
Vmod_code0 mod_code0 0 0
Vmod_code1 mod_code1 0 {vdd}
Vmod_code2 mod_code2 0 0
Vmod_code3 mod_code3 0 {vdd}
Vmod_code4 mod_code4 0 {vdd}
Vmod_code5 mod_code5 0 0
Vemph_on0 emph_on0 0 {vdd}
Vemph_on1 emph_on1 0 {vdd}
Vemph_on2 emph_on2 0 {vdd}
Vemph_on3 emph_on3 0 {vdd}
Vemph_on4 emph_on4 0 {vdd}
Vemph_on5 emph_on5 0 {vdd}
Vemph_on6 emph_on6 0 {vdd}
Vterm_trial0 term_trial0 0 {vdd}
Vterm_trial1 term_trial1 0 0
Vterm_trial2 term_trial2 0 {vdd}
Vterm_trial3 term_trial3 0 {vdd}
Vterm_trial4 term_trial4 0 {vdd}
Vterm_trial5 term_trial5 0 0
Vmod_trial0 mod_trial0 0 0
Vmod_trial1 mod_trial1 0 {vdd}
Vmod_trial2 mod_trial2 0 0
Vmod_trial3 mod_trial3 0 {vdd}
Vmod_trial4 mod_trial4 0 {vdd}
Vmod_trial5 mod_trial5 0 0
Vthr_code0 thr_code0 0 0
Vthr_code1 thr_code1 0 {vdd}
Vthr_code2 thr_code2 0 {vdd}
Vthr_code3 thr_code3 0 {vdd}
Vthr_code4 thr_code4 0 {vdd}
Vthr_code5 thr_code5 0 0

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
.nodeset v(xtx.xbias.nref)=0.5439 v(rst_n)=0 v(xtx.rst1_n)=0 v(ck1)=0 v(ck500)=0 v(ck250)=0
+ v(word_clk)=0 v(xtx.rs500)=0 v(xtx.rs250)=0 v(xtx.rs125)=0
.nodeset v(xtx.xbias.pgate)=1.280 v(xtx.icki)=0.834 v(xtx.ickq)=0.834 v(xtx.id4)=0.834
+ v(xtx.id2)=0.834 v(xtx.id1)=0.834 v(xtx.ib2)=0.834 v(xtx.ibr)=0.834 v(xtx.ibr2)=0.834
+ v(xtx.irst)=0.834 v(xtx.ils0)=0.834 v(xtx.ils1)=0.834 v(xtx.ils2)=0.834 v(xtx.ils3)=0.834
+ v(xtx.ils4)=0.834 v(xtx.ils5)=0.834 v(xtx.ils6)=0.834 v(xtx.ils7)=0.834 v(xtx.irr)=0.834
+ v(xtx.irt0)=0.834 v(xtx.irt1)=0.834 v(xtx.irt2)=0.834 v(xtx.irt3)=0.834 v(xtx.irt4)=0.834
+ v(xtx.irt5)=0.834 v(xtx.irt6)=0.834 v(xtx.irt7)=0.834 v(xtx.im4g0)=0.834 v(xtx.im4g1)=0.834
+ v(xtx.im4g2)=0.834 v(xtx.im4g3)=0.834 v(xtx.im8g0)=0.834 v(xtx.im8g1)=0.834 v(xtx.ic2c)=0.834
+ v(xtx.ir2c)=0.834 v(xtx.ifm)=0.834 v(xtx.ipd)=0.834 v(xtx.imod)=0.834 v(xtx.iemp)=0.834
.nodeset v(xtx.xcd500.rel)=0 v(xtx.xcd500.rst)=1.2 v(xtx.xcd500.y1)=1.2 v(xtx.xcd500.rq)=1.2
+ v(xtx.xcd500.rm2)=1.2
.nodeset v(xtx.xcd250.rel)=0 v(xtx.xcd250.rst)=1.2 v(xtx.xcd250.y1)=1.2 v(xtx.xcd250.rq)=1.2
+ v(xtx.xcd250.rm2)=1.2
.nodeset v(xtx.xcd125.rel)=0 v(xtx.xcd125.rst)=1.2 v(xtx.xcd125.y1)=1.2 v(xtx.xcd125.rq)=1.2
+ v(xtx.xcd125.rm2)=1.2
.nodeset v(xtx.xc2c.cp)=1.70653 v(xtx.xc2c.cn)=2.49916 v(xtx.xc2c.sp1)=0.92964
+ v(xtx.xc2c.sn1)=1.71428 v(xtx.xc2c.sp)=0.28833 v(xtx.xc2c.sn)=0.88985 v(xtx.xc2c.cm)=0.58909
+ v(xtx.xc2c.vctl)=0.60492 v(xtx.xc2c.vm)=0.49747 v(xtx.xc2c.ab)=1.19986 v(xtx.xc2c.bb)=0.00027
+ v(xtx.xc2c.o1)=1.20000 v(xtx.xr2c.cp)=1.70653 v(xtx.xr2c.cn)=2.49916 v(xtx.xr2c.sp1)=0.92964
+ v(xtx.xr2c.sn1)=1.71428 v(xtx.xr2c.sp)=0.28833 v(xtx.xr2c.sn)=0.88985 v(xtx.xr2c.cm)=0.58909
+ v(xtx.xr2c.vctl)=0.60492 v(xtx.xr2c.vm)=0.49747 v(xtx.xr2c.ab)=1.19986 v(xtx.xr2c.bb)=0.00027
+ v(xtx.xr2c.o1)=1.20000
.nodeset v(xtx.icmt)=0.93 v(xtx.ic2t)=0.9 v(term_dec)=0 v(xtx.xcmpt.a)=1.79 v(xtx.xcmpt.b)=1.8
+ v(xtx.xcmpt.ck)=0 v(xtx.xcmpt.ckb)=2.43 v(xtx.xcmpt.sw)=0 v(xtx.xcmpt.swb)=2.5
+ v(xtx.xcmpt.cref)=1.25 v(xtx.xcmpt.cn)=0 v(xtx.xcmpt.track)=1 v(xtx.xcmpt.hold)=1.4
+ v(xtx.xcmpt.tail)=0.45 v(xtx.xcmpt.op)=2.22 v(xtx.xcmpt.om)=2.28 v(xtx.xcmpt.opd)=0.85
+ v(xtx.xcmpt.omd)=0.87 v(xtx.xcmpt.st)=0.41 v(xtx.xcmpt.dm)=0.57 v(xtx.xcmpt.dp)=0.51
+ v(xtx.xcmpt.dpb)=1.2
.nodeset v(xtx.icms)=0.93 v(xtx.ic2s)=0.9 v(swing_dec)=0 v(xtx.xcmps.a)=1.79 v(xtx.xcmps.b)=1.8
+ v(xtx.xcmps.ck)=0 v(xtx.xcmps.ckb)=2.43 v(xtx.xcmps.sw)=0 v(xtx.xcmps.swb)=2.5
+ v(xtx.xcmps.cref)=1.25 v(xtx.xcmps.cn)=0 v(xtx.xcmps.track)=1 v(xtx.xcmps.hold)=1.4
+ v(xtx.xcmps.tail)=0.45 v(xtx.xcmps.op)=2.22 v(xtx.xcmps.om)=2.28 v(xtx.xcmps.opd)=0.85
+ v(xtx.xcmps.omd)=0.87 v(xtx.xcmps.st)=0.41 v(xtx.xcmps.dm)=0.57 v(xtx.xcmps.dp)=0.51
+ v(xtx.xcmps.dpb)=1.2
.nodeset v(xtx.iswm)=0.8339 v(xtx.iswe)=0.8339 v(xtx.irep)=0.9300 v(xtx.ithr)=0.9300
+ v(xtx.xswr.nmod)=0.5439 v(xtx.xswr.nemp)=0.5439 v(xtx.swload)=1.9400 v(xtx.thr)=1.9400
.nodeset v(xtx.xsc0.inb)=0 v(xtx.xsc0.lb)=0 v(xtx.xsc0.lt)=2.5 v(xtx.c0)=2.5 v(xtx.c0b)=0
+ v(xtx.xsc1.inb)=1.2 v(xtx.xsc1.lb)=2.5 v(xtx.xsc1.lt)=0 v(xtx.c1)=0 v(xtx.c1b)=2.5
+ v(xtx.xsc2.inb)=0 v(xtx.xsc2.lb)=0 v(xtx.xsc2.lt)=2.5 v(xtx.c2)=2.5 v(xtx.c2b)=0 v(xtx.xsc3.inb)=0
+ v(xtx.xsc3.lb)=0 v(xtx.xsc3.lt)=2.5 v(xtx.c3)=2.5 v(xtx.c3b)=0 v(xtx.xsc4.inb)=0 v(xtx.xsc4.lb)=0
+ v(xtx.xsc4.lt)=2.5 v(xtx.c4)=2.5 v(xtx.c4b)=0 v(xtx.xsc5.inb)=1.2 v(xtx.xsc5.lb)=2.5
+ v(xtx.xsc5.lt)=0 v(xtx.c5)=0 v(xtx.c5b)=2.5
.nodeset v(xtx.xsm0.inb)=1.2 v(xtx.xsm0.lb)=2.5 v(xtx.xsm0.lt)=0 v(xtx.m0)=0 v(xtx.m0b)=2.5
+ v(xtx.xsm1.inb)=0 v(xtx.xsm1.lb)=0 v(xtx.xsm1.lt)=2.5 v(xtx.m1)=2.5 v(xtx.m1b)=0
+ v(xtx.xsm2.inb)=1.2 v(xtx.xsm2.lb)=2.5 v(xtx.xsm2.lt)=0 v(xtx.m2)=0 v(xtx.m2b)=2.5
+ v(xtx.xsm3.inb)=0 v(xtx.xsm3.lb)=0 v(xtx.xsm3.lt)=2.5 v(xtx.m3)=2.5 v(xtx.m3b)=0 v(xtx.xsm4.inb)=0
+ v(xtx.xsm4.lb)=0 v(xtx.xsm4.lt)=2.5 v(xtx.m4)=2.5 v(xtx.m4b)=0 v(xtx.xsm5.inb)=1.2
+ v(xtx.xsm5.lb)=2.5 v(xtx.xsm5.lt)=0 v(xtx.m5)=0 v(xtx.m5b)=2.5
.nodeset v(xtx.xse1.inb)=0 v(xtx.xse1.lb)=0 v(xtx.xse1.lt)=2.5 v(xtx.e1)=2.5 v(xtx.e1b)=0
+ v(xtx.xse2.inb)=0 v(xtx.xse2.lb)=0 v(xtx.xse2.lt)=2.5 v(xtx.e2)=2.5 v(xtx.e2b)=0 v(xtx.xse3.inb)=0
+ v(xtx.xse3.lb)=0 v(xtx.xse3.lt)=2.5 v(xtx.e3)=2.5 v(xtx.e3b)=0 v(xtx.xse4.inb)=0 v(xtx.xse4.lb)=0
+ v(xtx.xse4.lt)=2.5 v(xtx.e4)=2.5 v(xtx.e4b)=0 v(xtx.xse5.inb)=0 v(xtx.xse5.lb)=0
+ v(xtx.xse5.lt)=2.5 v(xtx.e5)=2.5 v(xtx.e5b)=0 v(xtx.xse6.inb)=0 v(xtx.xse6.lb)=0
+ v(xtx.xse6.lt)=2.5 v(xtx.e6)=2.5 v(xtx.e6b)=0 v(xtx.xse7.inb)=0 v(xtx.xse7.lb)=0
+ v(xtx.xse7.lt)=2.5 v(xtx.e7)=2.5 v(xtx.e7b)=0
.nodeset v(xtx.xsr0.inb)=0 v(xtx.xsr0.lb)=0 v(xtx.xsr0.lt)=2.5 v(xtx.r0)=2.5 v(xtx.r0b)=0
+ v(xtx.xsr1.inb)=1.2 v(xtx.xsr1.lb)=2.5 v(xtx.xsr1.lt)=0 v(xtx.r1)=0 v(xtx.r1b)=2.5
+ v(xtx.xsr2.inb)=0 v(xtx.xsr2.lb)=0 v(xtx.xsr2.lt)=2.5 v(xtx.r2)=2.5 v(xtx.r2b)=0 v(xtx.xsr3.inb)=0
+ v(xtx.xsr3.lb)=0 v(xtx.xsr3.lt)=2.5 v(xtx.r3)=2.5 v(xtx.r3b)=0 v(xtx.xsr4.inb)=0 v(xtx.xsr4.lb)=0
+ v(xtx.xsr4.lt)=2.5 v(xtx.r4)=2.5 v(xtx.r4b)=0 v(xtx.xsr5.inb)=1.2 v(xtx.xsr5.lb)=2.5
+ v(xtx.xsr5.lt)=0 v(xtx.r5)=0 v(xtx.r5b)=2.5
.nodeset v(xtx.xst0.inb)=1.2 v(xtx.xst0.lb)=2.5 v(xtx.xst0.lt)=0 v(xtx.t0)=0 v(xtx.t0b)=2.5
+ v(xtx.xst1.inb)=0 v(xtx.xst1.lb)=0 v(xtx.xst1.lt)=2.5 v(xtx.t1)=2.5 v(xtx.t1b)=0
+ v(xtx.xst2.inb)=1.2 v(xtx.xst2.lb)=2.5 v(xtx.xst2.lt)=0 v(xtx.t2)=0 v(xtx.t2b)=2.5
+ v(xtx.xst3.inb)=0 v(xtx.xst3.lb)=0 v(xtx.xst3.lt)=2.5 v(xtx.t3)=2.5 v(xtx.t3b)=0 v(xtx.xst4.inb)=0
+ v(xtx.xst4.lb)=0 v(xtx.xst4.lt)=2.5 v(xtx.t4)=2.5 v(xtx.t4b)=0 v(xtx.xst5.inb)=1.2
+ v(xtx.xst5.lb)=2.5 v(xtx.xst5.lt)=0 v(xtx.t5)=0 v(xtx.t5b)=2.5
.nodeset v(xtx.xsh0.inb)=1.2 v(xtx.xsh0.lb)=2.5 v(xtx.xsh0.lt)=0 v(xtx.h0)=0 v(xtx.h0b)=2.5
+ v(xtx.xsh1.inb)=0 v(xtx.xsh1.lb)=0 v(xtx.xsh1.lt)=2.5 v(xtx.h1)=2.5 v(xtx.h1b)=0 v(xtx.xsh2.inb)=0
+ v(xtx.xsh2.lb)=0 v(xtx.xsh2.lt)=2.5 v(xtx.h2)=2.5 v(xtx.h2b)=0 v(xtx.xsh3.inb)=0 v(xtx.xsh3.lb)=0
+ v(xtx.xsh3.lt)=2.5 v(xtx.h3)=2.5 v(xtx.h3b)=0 v(xtx.xsh4.inb)=0 v(xtx.xsh4.lb)=0
+ v(xtx.xsh4.lt)=2.5 v(xtx.h4)=2.5 v(xtx.h4b)=0 v(xtx.xsh5.inb)=1.2 v(xtx.xsh5.lb)=2.5
+ v(xtx.xsh5.lt)=0 v(xtx.h5)=0 v(xtx.h5b)=2.5

* analysis
.tran 0.1p 12n 0 50p
.save v(rxp) v(rxn) v(txp) v(txn) v(xtx.stp) v(xtx.stn) v(ck1) v(word_clk)
.control
set filetype=binary
run
write lane.raw
.endc

.end

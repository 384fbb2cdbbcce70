* Output stage as in the lane, from the final mux output (dp, dn) to the pads (padp, padn)

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
* Only the output stage's three outputs are loaded; the others rest at vcc.
Iref vcc iref 100u
Xbias iref icki ickq id4 id2 id1 ib2 ibr ibr2 irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7 im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp irep iswm iswe ithr icmt icms ic2t ic2s vcc 0 bias

* code bits at vdd level, each through its own code_shift
* Bit k of a binary code is floor(code/2^k) mod 2. The emphasis code is a thermometer over
* the seven slices.
.param bit_c0={(floor(term_code/1)-2*floor(term_code/2))}
.param bit_c1={(floor(term_code/2)-2*floor(term_code/4))}
.param bit_c2={(floor(term_code/4)-2*floor(term_code/8))}
.param bit_c3={(floor(term_code/8)-2*floor(term_code/16))}
.param bit_c4={(floor(term_code/16)-2*floor(term_code/32))}
.param bit_c5={(floor(term_code/32)-2*floor(term_code/64))}
.param bit_m0={(floor(mod_code/1)-2*floor(mod_code/2))}
.param bit_m1={(floor(mod_code/2)-2*floor(mod_code/4))}
.param bit_m2={(floor(mod_code/4)-2*floor(mod_code/8))}
.param bit_m3={(floor(mod_code/8)-2*floor(mod_code/16))}
.param bit_m4={(floor(mod_code/16)-2*floor(mod_code/32))}
.param bit_m5={(floor(mod_code/32)-2*floor(mod_code/64))}
.param bit_e1={emph_code >= 1 ? 1 : 0}
.param bit_e2={emph_code >= 2 ? 1 : 0}
.param bit_e3={emph_code >= 3 ? 1 : 0}
.param bit_e4={emph_code >= 4 ? 1 : 0}
.param bit_e5={emph_code >= 5 ? 1 : 0}
.param bit_e6={emph_code >= 6 ? 1 : 0}
.param bit_e7={emph_code >= 7 ? 1 : 0}
Vc0 c0_in 0 {vdd*bit_c0}
Xsc0 c0_in c0 c0b vcc vdd 0 code_shift
Vc1 c1_in 0 {vdd*bit_c1}
Xsc1 c1_in c1 c1b vcc vdd 0 code_shift
Vc2 c2_in 0 {vdd*bit_c2}
Xsc2 c2_in c2 c2b vcc vdd 0 code_shift
Vc3 c3_in 0 {vdd*bit_c3}
Xsc3 c3_in c3 c3b vcc vdd 0 code_shift
Vc4 c4_in 0 {vdd*bit_c4}
Xsc4 c4_in c4 c4b vcc vdd 0 code_shift
Vc5 c5_in 0 {vdd*bit_c5}
Xsc5 c5_in c5 c5b vcc vdd 0 code_shift
Vm0 m0_in 0 {vdd*bit_m0}
Xsm0 m0_in m0 m0b vcc vdd 0 code_shift
Vm1 m1_in 0 {vdd*bit_m1}
Xsm1 m1_in m1 m1b vcc vdd 0 code_shift
Vm2 m2_in 0 {vdd*bit_m2}
Xsm2 m2_in m2 m2b vcc vdd 0 code_shift
Vm3 m3_in 0 {vdd*bit_m3}
Xsm3 m3_in m3 m3b vcc vdd 0 code_shift
Vm4 m4_in 0 {vdd*bit_m4}
Xsm4 m4_in m4 m4b vcc vdd 0 code_shift
Vm5 m5_in 0 {vdd*bit_m5}
Xsm5 m5_in m5 m5b vcc vdd 0 code_shift
Ve1 e1_in 0 {vdd*bit_e1}
Xse1 e1_in e1 e1b vcc vdd 0 code_shift
Ve2 e2_in 0 {vdd*bit_e2}
Xse2 e2_in e2 e2b vcc vdd 0 code_shift
Ve3 e3_in 0 {vdd*bit_e3}
Xse3 e3_in e3 e3b vcc vdd 0 code_shift
Ve4 e4_in 0 {vdd*bit_e4}
Xse4 e4_in e4 e4b vcc vdd 0 code_shift
Ve5 e5_in 0 {vdd*bit_e5}
Xse5 e5_in e5 e5b vcc vdd 0 code_shift
Ve6 e6_in 0 {vdd*bit_e6}
Xse6 e6_in e6 e6b vcc vdd 0 code_shift
Ve7 e7_in 0 {vdd*bit_e7}
Xse7 e7_in e7 e7b vcc vdd 0 code_shift

* predriver, driver and termination
Xpd dp dn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc 0 ipd predriver
Xdrv mainp mainn empp empn drvp drvn m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc 0 imod iemp driver
* the 0 V sources read the driver's own current
Vdrvp stp drvp 0
Vdrvn stn drvn 0
Xterm stp stn c0b c1b c2b c3b c4b c5b vcc 0 termination

* pad inductors and pads
Xindp padp stp 0 pad_inductor lscale={lscale} cscale={cscale} q={q} dout={dout} width={width}
Xindn padn stn 0 pad_inductor lscale={lscale} cscale={cscale} q={q} dout={dout} width={width}
Xpadp padp vcc 0 pad
Xpadn padn vcc 0 pad

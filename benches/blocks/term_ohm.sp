* blocks: termination at one code, small-signal at the pads' DC levels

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
.include ../../cells/code_shift.sp
.include ../../cells/termination.sp

* code, and each side's drop below vcc: data high and low at emphasis code 0, then at code 7
.param term_code=26
.param drop1=0.55 drop2=0.85 drop3=0.85 drop4=0.55 drop5=0.63 drop6=0.92 drop7=0.92 drop8=0.63

* code bits at vdd level, each through its own code_shift as in the output stage
.param bit_c0={(floor(term_code/1)-2*floor(term_code/2))}
.param bit_c1={(floor(term_code/2)-2*floor(term_code/4))}
.param bit_c2={(floor(term_code/4)-2*floor(term_code/8))}
.param bit_c3={(floor(term_code/8)-2*floor(term_code/16))}
.param bit_c4={(floor(term_code/16)-2*floor(term_code/32))}
.param bit_c5={(floor(term_code/32)-2*floor(term_code/64))}
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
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

* four terminations on the same code lines, each side at its own level
V1 t1 0 dc {vcc-drop1} ac 1
V2 t2 0 dc {vcc-drop2} ac 1
V3 t3 0 dc {vcc-drop3} ac 1
V4 t4 0 dc {vcc-drop4} ac 1
V5 t5 0 dc {vcc-drop5} ac 1
V6 t6 0 dc {vcc-drop6} ac 1
V7 t7 0 dc {vcc-drop7} ac 1
V8 t8 0 dc {vcc-drop8} ac 1
Xt12 t1 t2 c0b c1b c2b c3b c4b c5b vcc 0 termination
Xt34 t3 t4 c0b c1b c2b c3b c4b c5b vcc 0 termination
Xt56 t5 t6 c0b c1b c2b c3b c4b c5b vcc 0 termination
Xt78 t7 t8 c0b c1b c2b c3b c4b c5b vcc 0 termination

* A source's current flows in at its positive node, so the current into each side is -i.
.control
ac lin 1 1meg 1meg
write term_ohm.raw i(v1) i(v2) i(v3) i(v4) i(v5) i(v6) i(v7) i(v8)
let term_ohm_1 = real(1 / (-i(v1)))
let term_ohm_2 = real(1 / (-i(v2)))
let term_ohm_3 = real(1 / (-i(v3)))
let term_ohm_4 = real(1 / (-i(v4)))
let term_ohm_5 = real(1 / (-i(v5)))
let term_ohm_6 = real(1 / (-i(v6)))
let term_ohm_7 = real(1 / (-i(v7)))
let term_ohm_8 = real(1 / (-i(v8)))
print term_ohm_1 term_ohm_2 term_ohm_3 term_ohm_4 term_ohm_5 term_ohm_6 term_ohm_7 term_ohm_8
.endc

.end

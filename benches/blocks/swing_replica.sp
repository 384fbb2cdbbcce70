* blocks: swing replica over its trial DAC codes, its loads and the threshold DAC, behind the live output stage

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
.include ../../cells/code_shift.sp
.include ../../cells/predriver.sp
.include ../../cells/driver.sp
.include ../../cells/termination.sp
.include ../../cells/pad_inductor.sp
.include ../../cells/pad.sp
.include ../../cells/swing_load.sp
.include ../../cells/swing_replica.sp
.include ../../cells/threshold_dac.sp

* live codes, the trial code for the load table, the threshold code, the inductor
.param emph_code=0 term_code=26 mod_code=32 trial_code=32 threshold_code=30
.param lscale=1 cscale=1 q=0 dout=153u width=15u

.include output_stage.inc

* static data from the final mux behind its 50 ohm loads
Vdp dpsource 0 {vcc}
Vdn dnsource 0 {vcc-0.3}
Rdp dpsource dp 50
Rdn dnsource dn 50

* trial and threshold codes at vdd level, each through its own code_shift
.param bit_t0={(floor(trial_code/1)-2*floor(trial_code/2))}
.param bit_t1={(floor(trial_code/2)-2*floor(trial_code/4))}
.param bit_t2={(floor(trial_code/4)-2*floor(trial_code/8))}
.param bit_t3={(floor(trial_code/8)-2*floor(trial_code/16))}
.param bit_t4={(floor(trial_code/16)-2*floor(trial_code/32))}
.param bit_t5={(floor(trial_code/32)-2*floor(trial_code/64))}
.param bit_h0={(floor(threshold_code/1)-2*floor(threshold_code/2))}
.param bit_h1={(floor(threshold_code/2)-2*floor(threshold_code/4))}
.param bit_h2={(floor(threshold_code/4)-2*floor(threshold_code/8))}
.param bit_h3={(floor(threshold_code/8)-2*floor(threshold_code/16))}
.param bit_h4={(floor(threshold_code/16)-2*floor(threshold_code/32))}
.param bit_h5={(floor(threshold_code/32)-2*floor(threshold_code/64))}
Vt0 t0_in 0 {vdd*bit_t0}
Xst0 t0_in t0 t0b vcc vdd 0 code_shift
Vt1 t1_in 0 {vdd*bit_t1}
Xst1 t1_in t1 t1b vcc vdd 0 code_shift
Vt2 t2_in 0 {vdd*bit_t2}
Xst2 t2_in t2 t2b vcc vdd 0 code_shift
Vt3 t3_in 0 {vdd*bit_t3}
Xst3 t3_in t3 t3b vcc vdd 0 code_shift
Vt4 t4_in 0 {vdd*bit_t4}
Xst4 t4_in t4 t4b vcc vdd 0 code_shift
Vt5 t5_in 0 {vdd*bit_t5}
Xst5 t5_in t5 t5b vcc vdd 0 code_shift
Vh0 h0_in 0 {vdd*bit_h0}
Xsh0 h0_in h0 h0b vcc vdd 0 code_shift
Vh1 h1_in 0 {vdd*bit_h1}
Xsh1 h1_in h1 h1b vcc vdd 0 code_shift
Vh2 h2_in 0 {vdd*bit_h2}
Xsh2 h2_in h2 h2b vcc vdd 0 code_shift
Vh3 h3_in 0 {vdd*bit_h3}
Xsh3 h3_in h3 h3b vcc vdd 0 code_shift
Vh4 h4_in 0 {vdd*bit_h4}
Xsh4 h4_in h4 h4b vcc vdd 0 code_shift
Vh5 h5_in 0 {vdd*bit_h5}
Xsh5 h5_in h5 h5b vcc vdd 0 code_shift

* replica and threshold, each load's top through a 0 V source that reads its current
Vswtop vcc swtop 0
Vthtop vcc thtop 0
Xswr mainp mainn swload swtop t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b e1 e2 e3 e4 e5 e6 e7
+ e1b e2b e3b e4b e5b e6b e7b c0b c1b c2b c3b c4b c5b iswm iswe vcc 0 swing_replica
Xthr thr thtop h0 h1 h2 h3 h4 h5 h0b h1b h2b h3b h4b h5b c0b c1b c2b c3b c4b c5b ithr vcc 0 threshold_dac

.control
op
let vdd_level = v(vdd)
set level = "$&vdd_level"
let live = (v(c0_in) + 2 * v(c1_in) + 4 * v(c2_in) + 8 * v(c3_in) + 16 * v(c4_in) + 32 * v(c5_in)) / v(vdd)
set term_live = "$&live"
let main_tail = v(xdrv.tail)
let replica_tail = v(xswr.tail)
echo "main_tail_v = $&main_tail"
echo "replica_tail_v = $&replica_tail"

* both loads over the termination codes, at the trial and threshold codes above
setplot const
let code = 0
while code < 64
  let bit = 0
  let weight = 1
  while bit < 6
    let level_bit = $level * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vc$&bit dc = $&level_bit
    let bit = bit + 1
    let weight = 2 * weight
  end
  op
  let swing_drop = v(vcc) - v(swload)
  let threshold_drop = v(vcc) - v(thr)
  let swing_current = i(vswtop)
  let threshold_current = i(vthtop)
  echo "swing_load_drop_v_$&code = $&swing_drop"
  echo "swing_load_current_a_$&code = $&swing_current"
  echo "threshold_load_drop_v_$&code = $&threshold_drop"
  echo "threshold_load_current_a_$&code = $&threshold_current"
  setplot const
  let code = code + 1
end

* back to the live termination code
let bit = 0
let weight = 1
while bit < 6
  let level_bit = $level * (floor($term_live / weight) - 2 * floor($term_live / (2 * weight)))
  alter vc$&bit dc = $&level_bit
  let bit = bit + 1
  let weight = 2 * weight
end

* threshold current over its codes
let code = 0
while code < 64
  let bit = 0
  let weight = 1
  while bit < 6
    let level_bit = $level * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vh$&bit dc = $&level_bit
    let bit = bit + 1
    let weight = 2 * weight
  end
  op
  let threshold_current = i(vthtop)
  echo "threshold_current_a_$&code = $&threshold_current"
  setplot const
  let code = code + 1
end

* replica current over the trial codes at each emphasis code, printed under 100 e + m
foreach emphasis 0 7
  let slice = 1
  while slice < 8
    let level_bit = $level * floor(($emphasis - slice + 8) / 8)
    alter ve$&slice dc = $&level_bit
    let slice = slice + 1
  end
  let code = 0
  while code < 64
    let bit = 0
    let weight = 1
    while bit < 6
      let level_bit = $level * (floor(code / weight) - 2 * floor(code / (2 * weight)))
      alter vt$&bit dc = $&level_bit
      let bit = bit + 1
      let weight = 2 * weight
    end
    op
    let swing_current = i(vswtop)
    let index = 100 * $emphasis + code
    echo "swing_current_a_$&index = $&swing_current"
    setplot const
    let code = code + 1
  end
end
write swing_replica.raw v(swload) v(thr)
.endc

.end

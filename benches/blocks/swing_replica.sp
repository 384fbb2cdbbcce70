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
.include ../../cells/swing_load.sp
.include ../../cells/swing_replica.sp
.include ../../cells/threshold_dac.sp

* live codes, and the trial and threshold codes of the load table
.param emph_code=0 term_code=26 mod_code=32 trial_code=32 threshold_code=30

* supplies and bias
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Iref vcc iref 100u
Xbias iref icki ickq id4 id2 id1 ib2 ibr ibr2 irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7 im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp irep iswm iswe ithr icmt icms ic2t ic2s vcc 0 bias

* codes
* Each code is a source that the DC sweeps step. Bit k of code c is floor(c/2^k) mod 2, and the
* emphasis code is a thermometer over the seven slices. The driver's own codes go through
* code_shift cells at vdd level. The swept gates (termination, trial and threshold) come straight
* from the rails, because a flip of a code_shift latch at each step slowed the sweeps to minutes
* at -40 C, and the code_shift bench holds the shifted drive to within 1 % of the rails.
Vterm term 0 {term_code}
Vmod mod 0 {mod_code}
Vemph emph 0 {emph_code}
Vtrial trial 0 {trial_code}
Vthreshold threshold 0 {threshold_code}
Bm0 m0_in 0 V={vdd*(floor((v(mod)+0.5)/1)-2*floor((v(mod)+0.5)/2))}
Bm1 m1_in 0 V={vdd*(floor((v(mod)+0.5)/2)-2*floor((v(mod)+0.5)/4))}
Bm2 m2_in 0 V={vdd*(floor((v(mod)+0.5)/4)-2*floor((v(mod)+0.5)/8))}
Bm3 m3_in 0 V={vdd*(floor((v(mod)+0.5)/8)-2*floor((v(mod)+0.5)/16))}
Bm4 m4_in 0 V={vdd*(floor((v(mod)+0.5)/16)-2*floor((v(mod)+0.5)/32))}
Bm5 m5_in 0 V={vdd*(floor((v(mod)+0.5)/32)-2*floor((v(mod)+0.5)/64))}
Be1 e1_in 0 V={vdd*u(v(emph)-0.5)}
Be2 e2_in 0 V={vdd*u(v(emph)-1.5)}
Be3 e3_in 0 V={vdd*u(v(emph)-2.5)}
Be4 e4_in 0 V={vdd*u(v(emph)-3.5)}
Be5 e5_in 0 V={vdd*u(v(emph)-4.5)}
Be6 e6_in 0 V={vdd*u(v(emph)-5.5)}
Be7 e7_in 0 V={vdd*u(v(emph)-6.5)}
Xsm0 m0_in m0 m0b vcc vdd 0 code_shift
Xsm1 m1_in m1 m1b vcc vdd 0 code_shift
Xsm2 m2_in m2 m2b vcc vdd 0 code_shift
Xsm3 m3_in m3 m3b vcc vdd 0 code_shift
Xsm4 m4_in m4 m4b vcc vdd 0 code_shift
Xsm5 m5_in m5 m5b vcc vdd 0 code_shift
Xse1 e1_in e1 e1b vcc vdd 0 code_shift
Xse2 e2_in e2 e2b vcc vdd 0 code_shift
Xse3 e3_in e3 e3b vcc vdd 0 code_shift
Xse4 e4_in e4 e4b vcc vdd 0 code_shift
Xse5 e5_in e5 e5b vcc vdd 0 code_shift
Xse6 e6_in e6 e6b vcc vdd 0 code_shift
Xse7 e7_in e7 e7b vcc vdd 0 code_shift
Bc0b c0b 0 V={vcc*(1-(floor((v(term)+0.5)/1)-2*floor((v(term)+0.5)/2)))}
Bc1b c1b 0 V={vcc*(1-(floor((v(term)+0.5)/2)-2*floor((v(term)+0.5)/4)))}
Bc2b c2b 0 V={vcc*(1-(floor((v(term)+0.5)/4)-2*floor((v(term)+0.5)/8)))}
Bc3b c3b 0 V={vcc*(1-(floor((v(term)+0.5)/8)-2*floor((v(term)+0.5)/16)))}
Bc4b c4b 0 V={vcc*(1-(floor((v(term)+0.5)/16)-2*floor((v(term)+0.5)/32)))}
Bc5b c5b 0 V={vcc*(1-(floor((v(term)+0.5)/32)-2*floor((v(term)+0.5)/64)))}
Bt0 t0 0 V={vcc*(floor((v(trial)+0.5)/1)-2*floor((v(trial)+0.5)/2))}
Bt0b t0b 0 V={vcc*(1-(floor((v(trial)+0.5)/1)-2*floor((v(trial)+0.5)/2)))}
Bt1 t1 0 V={vcc*(floor((v(trial)+0.5)/2)-2*floor((v(trial)+0.5)/4))}
Bt1b t1b 0 V={vcc*(1-(floor((v(trial)+0.5)/2)-2*floor((v(trial)+0.5)/4)))}
Bt2 t2 0 V={vcc*(floor((v(trial)+0.5)/4)-2*floor((v(trial)+0.5)/8))}
Bt2b t2b 0 V={vcc*(1-(floor((v(trial)+0.5)/4)-2*floor((v(trial)+0.5)/8)))}
Bt3 t3 0 V={vcc*(floor((v(trial)+0.5)/8)-2*floor((v(trial)+0.5)/16))}
Bt3b t3b 0 V={vcc*(1-(floor((v(trial)+0.5)/8)-2*floor((v(trial)+0.5)/16)))}
Bt4 t4 0 V={vcc*(floor((v(trial)+0.5)/16)-2*floor((v(trial)+0.5)/32))}
Bt4b t4b 0 V={vcc*(1-(floor((v(trial)+0.5)/16)-2*floor((v(trial)+0.5)/32)))}
Bt5 t5 0 V={vcc*(floor((v(trial)+0.5)/32)-2*floor((v(trial)+0.5)/64))}
Bt5b t5b 0 V={vcc*(1-(floor((v(trial)+0.5)/32)-2*floor((v(trial)+0.5)/64)))}
Bh0 h0 0 V={vcc*(floor((v(threshold)+0.5)/1)-2*floor((v(threshold)+0.5)/2))}
Bh0b h0b 0 V={vcc*(1-(floor((v(threshold)+0.5)/1)-2*floor((v(threshold)+0.5)/2)))}
Bh1 h1 0 V={vcc*(floor((v(threshold)+0.5)/2)-2*floor((v(threshold)+0.5)/4))}
Bh1b h1b 0 V={vcc*(1-(floor((v(threshold)+0.5)/2)-2*floor((v(threshold)+0.5)/4)))}
Bh2 h2 0 V={vcc*(floor((v(threshold)+0.5)/4)-2*floor((v(threshold)+0.5)/8))}
Bh2b h2b 0 V={vcc*(1-(floor((v(threshold)+0.5)/4)-2*floor((v(threshold)+0.5)/8)))}
Bh3 h3 0 V={vcc*(floor((v(threshold)+0.5)/8)-2*floor((v(threshold)+0.5)/16))}
Bh3b h3b 0 V={vcc*(1-(floor((v(threshold)+0.5)/8)-2*floor((v(threshold)+0.5)/16)))}
Bh4 h4 0 V={vcc*(floor((v(threshold)+0.5)/16)-2*floor((v(threshold)+0.5)/32))}
Bh4b h4b 0 V={vcc*(1-(floor((v(threshold)+0.5)/16)-2*floor((v(threshold)+0.5)/32)))}
Bh5 h5 0 V={vcc*(floor((v(threshold)+0.5)/32)-2*floor((v(threshold)+0.5)/64))}
Bh5b h5b 0 V={vcc*(1-(floor((v(threshold)+0.5)/32)-2*floor((v(threshold)+0.5)/64)))}

* static data from the final mux behind its 50 ohm loads
Vdp dpsource 0 {vcc}
Vdn dnsource 0 {vcc-0.3}
Rdp dpsource dp 50
Rdn dnsource dn 50

* output stage
* The pads and inductors are left out, because they carry no DC that reaches the bases. The
* 0 V sources read the driver's differential current.
Xpd dp dn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7 e1b e2b e3b e4b e5b e6b e7b vcc 0 ipd predriver
Xdrv mainp mainn empp empn drvp drvn m0 m1 m2 m3 m4 m5 m0b m1b m2b m3b m4b m5b e1 e2 e3 e4 e5 e6 e7
+ e1b e2b e3b e4b e5b e6b e7b vcc 0 imod iemp driver
Vdrvp stp drvp 0
Vdrvn stn drvn 0
Xterm stp stn c0b c1b c2b c3b c4b c5b vcc 0 termination

* replica and threshold, each load's top through a 0 V source that reads its current
Vswtop vcc swtop 0
Vthtop vcc thtop 0
Xswr mainp mainn swload swtop t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b e1 e2 e3 e4 e5 e6 e7
+ e1b e2b e3b e4b e5b e6b e7b c0b c1b c2b c3b c4b c5b iswm iswe vcc 0 swing_replica
Xthr thr thtop h0 h1 h2 h3 h4 h5 h0b h1b h2b h3b h4b h5b c0b c1b c2b c3b c4b c5b ithr vcc 0 threshold_dac

* operating point
* Newton from the zero start meets a NaN in the HBT temperature limiter and spends its whole
* iteration limit before gmin stepping takes over, so gmin stepping starts at once. It lands on
* the same point, in about half the time when cold.
.option noopiter

.control
op
let driver_current = i(vdrvn) - i(vdrvp)
let main_tail = v(xdrv.tail)
let replica_tail = v(xswr.tail)
let replica_current = i(vswtop)
echo "driver_current_a = $&driver_current"
echo "replica_at_trial_current_a = $&replica_current"
echo "main_tail_v = $&main_tail"
echo "replica_tail_v = $&replica_tail"

* both loads over the termination codes, at the trial and threshold codes above
dc vterm 0 63 1
let drop = v(vcc) - v(swload)
let flow = i(vswtop)
let drop_threshold = v(vcc) - v(thr)
let flow_threshold = i(vthtop)
let code = 0
while code < 64
  let value = drop[code]
  echo "swing_load_drop_v_$&code = $&value"
  let value = flow[code]
  echo "swing_load_current_a_$&code = $&value"
  let value = drop_threshold[code]
  echo "threshold_load_drop_v_$&code = $&value"
  let value = flow_threshold[code]
  echo "threshold_load_current_a_$&code = $&value"
  let code = code + 1
end

* threshold current over its codes at the live termination code
dc vthreshold 0 63 1
let flow = i(vthtop)
let code = 0
while code < 64
  let value = flow[code]
  echo "threshold_current_a_$&code = $&value"
  let code = code + 1
end

* replica current over the trial codes at each emphasis code, printed under 100 e + m
foreach emphasis 0 7
  alter vemph dc = $emphasis
  dc vtrial 0 63 1
  let flow = i(vswtop)
  let code = 0
  while code < 64
    let index = 100 * $emphasis + code
    let value = flow[code]
    echo "swing_current_a_$&index = $&value"
    let code = code + 1
  end
end

* tracking: replica against driver at the same DAC code, printed under 100 e + m
foreach tracked 32
  alter vmod dc = $tracked
  alter vtrial dc = $tracked
  foreach emphasis 0 7
    alter vemph dc = $emphasis
    op
    let index = 100 * $emphasis + $tracked
    let ratio = 8 * i(vswtop) / (i(vdrvn) - i(vdrvp))
    echo "tracking_ratio_$&index = $&ratio"
  end
end
.endc

.end

* blocks: term_replica and rref at every trial code, from the bias cell's irep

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
.include ../../cells/term_replica.sp

* the board's reference resistor
.param rref_ohm=200

* board supply
* The chip's vcc comes through 2 ohm of package and grid, rref_top straight from the board,
* as on the module.
Vboard board 0 {vcc}
Rgrid board vcc 2
Rtop board rref_top 0.05

* bias
Iref vcc iref 100u
Xbias iref icki ickq id4 id2 id1 ib2 ibr ibr2 irst ils0 ils1 ils2 ils3 ils4 ils5 ils6 ils7
+ irr irt0 irt1 irt2 irt3 irt4 irt5 irt6 irt7 im4g0 im4g1 im4g2 im4g3 im8g0 im8g1 ic2c ir2c
+ ifm ipd imod iemp irep iswm iswe ithr icmt icms ic2t ic2s vcc 0 bias

* trial code at rail level
* Bit k on pulls gate k low; the control loop sets every code in turn. The code_shift bench
* holds the shifted drive to within 1 % of this.
Vg0 c0b 0 {vcc}
Vg1 c1b 0 {vcc}
Vg2 c2b 0 {vcc}
Vg3 c3b 0 {vcc}
Vg4 c4b 0 {vcc}
Vg5 c5b 0 {vcc}

* replica and reference
Vsrep rref_top rep_top 0
Rref rref_top ref_low {rref_ohm}
Vsref ref_low rref 0
Xrep rep_top rref rep c0b c1b c2b c3b c4b c5b irep vcc 0 term_replica

* operating point
* Newton from the zero start meets a NaN in the HBT temperature limiter and spends its whole
* iteration limit before gmin stepping takes over, so gmin stepping starts at once. It lands on
* the same point, in about half the time when cold.
.option noopiter

.control
op
let vcc_level = v(board)
set level = "$&vcc_level"
setplot const
let k = 0
while k < 64
  let bit = 0
  let weight = 1
  while bit < 6
    let gate = $level * (1 - (floor(k / weight) - 2 * floor(k / (2 * weight))))
    alter vg$&bit dc = $&gate
    let bit = bit + 1
    let weight = 2 * weight
  end
  op
  let drop_rep = v(rref_top) - v(rep)
  let drop_ref = v(rref_top) - v(rref)
  let current_rep = i(vsrep)
  let current_ref = i(vsref)
  echo "replica_drop_v_$&k = $&drop_rep"
  echo "rref_drop_v_$&k = $&drop_ref"
  echo "replica_current_a_$&k = $&current_rep"
  echo "rref_current_a_$&k = $&current_ref"
  setplot const
  let k = k + 1
end

* rref open at mid-scale
alter vg5 dc = 0
alter vg4 dc = $level
alter vg3 dc = $level
alter vg2 dc = $level
alter vg1 dc = $level
alter vg0 dc = $level
alter rref = 1e9
op
let open_v_in = v(rref) - v(rep)
echo "open_rref_v_in = $&open_v_in"
write term_replica.raw v(rref) v(rep)
.endc

.end

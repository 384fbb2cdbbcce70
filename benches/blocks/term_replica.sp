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
* Bit k of the code pulls gate k low, and the DC sweep steps the code. The code_shift bench
* holds the shifted drive to within 1 % of this.
Vcode code 0 0
Bg0 c0b 0 V={vcc*(1-(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2)))}
Bg1 c1b 0 V={vcc*(1-(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4)))}
Bg2 c2b 0 V={vcc*(1-(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8)))}
Bg3 c3b 0 V={vcc*(1-(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16)))}
Bg4 c4b 0 V={vcc*(1-(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32)))}
Bg5 c5b 0 V={vcc*(1-(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64)))}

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

* Each point of the sweep starts from the one before. At ngspice's default tolerances that left
* the drops up to 0.4 mV off where many bits flip (code 16 at 105 C); with these the sweep reads
* the same to six digits as an operating point found from scratch at every code, in about a
* tenth of the time.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
dc vcode 0 63 1
let drop_rep = v(rref_top) - v(rep)
let drop_ref = v(rref_top) - v(rref)
let current_rep = i(vsrep)
let current_ref = i(vsref)
* a sweep cut short prints fewer codes, which the bench refuses
let k = 0
while k < length(drop_rep)
  let value = drop_rep[k]
  echo "replica_drop_v_$&k = $&value"
  let value = drop_ref[k]
  echo "rref_drop_v_$&k = $&value"
  let value = current_rep[k]
  echo "replica_current_a_$&k = $&value"
  let value = current_ref[k]
  echo "rref_current_a_$&k = $&value"
  let k = k + 1
end

* rref open at mid-scale
alter vcode dc = 32
alter rref = 1e9
op
let open_v_in = v(rref) - v(rep)
echo "open_rref_v_in = $&open_v_in"
write term_replica.raw v(rref) v(rep)
.endc

.end

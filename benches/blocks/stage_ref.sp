* blocks: output stage into the 100 ohm reference load, data held high and then low, DC operating points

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

* codes and the nominal inductor
.param emph_code=0 term_code=26 mod_code=32
.param lscale=1 cscale=1 q=0 dout=153u width=15u

.include output_stage.inc

* reference load
* The swing target is defined into 100 ohm across the pads. The channel's 3 ohm a line of DC
* resistance would read 2.9 % high against it.
Rload padp padn 100

* data from the final mux behind its 50 ohm loads, held high
Vdp dpsource 0 {vcc}
Vdn dnsource 0 {vcc-0.3}
Rdp dpsource dp 50
Rdn dnsource dn 50

* The second point swaps the data sources in place. Each point's levels are printed before the
* next analysis replaces them. The data is set high at the start, so that the section can run
* again at other codes.
* operating point
* Newton from the zero start found a hot operating point in one mismatch sample: the HBTs'
* self-heating nodes far up, the off slices conducting and the stage drawing twice its current.
* Gmin stepping from the start lands on the normal point there and on the same point elsewhere.
.option noopiter

.control
alter vdp dc = $&vcc_level
alter vdn dc = $&vcc_level - 0.3
op
let high_padp = v(padp)
let high_padn = v(padn)
let high_stp = v(stp)
let high_stn = v(stn)
let high_drvp = i(vdrvp)
let high_drvn = i(vdrvn)
print high_padp high_padn high_stp high_stn high_drvp high_drvn
alter vdp dc = $&vcc_level - 0.3
alter vdn dc = $&vcc_level
op
let low_padp = v(padp)
let low_padn = v(padn)
let low_stp = v(stp)
let low_stn = v(stn)
let low_drvp = i(vdrvp)
let low_drvn = i(vdrvn)
print low_padp low_padn low_stp low_stn low_drvp low_drvn
.endc

.csparam vcc_level={vcc}

.end

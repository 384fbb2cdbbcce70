* blocks: pad inductor alone, series resistance at DC and at 8 GHz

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
.include ../../cells/pad_inductor.sp

* geometry and spread point
.param lscale=1 cscale=1 q=0 dout=153u width=15u

Vdrive ia 0 dc 1m ac 1
Xind ia ib 0 pad_inductor lscale={lscale} cscale={cscale} q={q} dout={dout} width={width}
Vshort ib 0 0

.control
op
let inductor_ohm_dc = v(ia) / i(vshort)
print inductor_ohm_dc
write inductor_dc.raw v(ia) i(vshort)
ac lin 1 8g 8g
write inductor_ac.raw v(ia) i(vdrive) i(vshort)
let inductor_ohm_8g = real(v(ia) / i(vshort))
print inductor_ohm_8g
.endc

.end

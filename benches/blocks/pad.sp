* blocks: pad capacitance at 8 GHz, at the operating level and at both ends of the swing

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
.include ../../cells/pad.sp

* pad levels below vcc
.param drop_mid=0.5 drop_low=1.1 drop_high=0.1

Vvcc vcc 0 {vcc}
Vmid mid 0 dc {vcc-drop_mid} ac 1
Vlow low 0 dc {vcc-drop_low} ac 1
Vhigh high 0 dc {vcc-drop_high} ac 1
Xmid mid vcc 0 pad
Xlow low vcc 0 pad
Xhigh high vcc 0 pad

.control
ac lin 1 8g 8g
write pad.raw v(mid) v(low) v(high) i(vmid) i(vlow) i(vhigh)
let pad_ff = imag(-i(vmid)) / (2 * pi * 8g) * 1e15
print pad_ff
.endc

.end

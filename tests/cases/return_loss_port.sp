* Return-loss port: 50 ohm a side from opposite sources into 50 ohm and 345 fF on each pad

vdrivep drivep 0 dc 0 ac 1
vdriven driven 0 dc 0 ac 1 180
rseriesp drivep padp 50
rseriesn driven padn 50

rloadp padp 0 50
cloadp padp 0 345f
rloadn padn 0 50
cloadn padn 0 345f

.ac lin 8 1g 8g
.control
run
write return_loss_port.raw v(padp) v(padn) v(drivep) v(driven)
.endc
.end

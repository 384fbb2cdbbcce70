* MOS stress test cells

* LV leg behind a series resistor, so its drain is an internal node
.subckt lv_leg top g vss
R1 top d 10
XM1 d g vss vss sg13_lv_nmos w=1u l=0.13u
.ends lv_leg

.subckt hv_leg d g vss
XM1 d g vss vss sg13_hv_nmos w=1u l=0.45u
.ends hv_leg

* two levels of nesting
.subckt pair a b g vss
X1 a g vss lv_leg
X2 b g vss lv_leg
.ends pair

* Static level shifter for control bits, vdd to vcc, both senses full rail

* Only the HV NMOS gates see the vdd-level input. Every HV PMOS gate is driven by a vcc-rail
* node, so a 1.2 V high never reaches a PMOS gate. The pull-downs must win against a fully
* on latch PMOS at vdd = 1.14 V: 110 uA against 16 uA at the slow corner (ss, 105 C).

.subckt code_shift in out outb vcc vdd vss

* input inverter
xpi inb in vdd vdd sg13_lv_pmos w=1u l=0.13u         $ vdd side only
xni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch
xnl lb in vss vss sg13_hv_nmos w=4u l=0.45u           $ 27.6 uA/um at vgs 1.14 V, slow
xnr lt inb vss vss sg13_hv_nmos w=4u l=0.45u
xpl lb lt vcc vcc sg13_hv_pmos w=0.5u l=1u            $ long and narrow, 31 uA/um at slow
xpr lt lb vcc vcc sg13_hv_pmos w=0.5u l=1u

* output inverters
xpo out lb vcc vcc sg13_hv_pmos w=4u l=0.4u           $ MSB gate line (both sides) in 3 ns
xno out lb vss vss sg13_hv_nmos w=2u l=0.45u
xpob outb lt vcc vcc sg13_hv_pmos w=4u l=0.4u
xnob outb lt vss vss sg13_hv_nmos w=2u l=0.45u

* wire loads
cwi in vss 5f
cwo out vss 10f
cwob outb vss 10f

.ends code_shift

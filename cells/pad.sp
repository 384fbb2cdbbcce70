* Signal pad: ESD diodes to both rails and the pad's own capacitance

* The kit's bondpad model is empty, so the cap_cmim stands for the pad metal and brings the
* cell to 150 fF at 8 GHz (tt, pad at 2.0 V). The diodes give 47 fF of that at 2.0 V.

.subckt pad pad vcc vss

xesdh vcc pad vss diodevdd_2kv
xesdl vcc pad vss diodevss_2kv
xcpad pad vss cap_cmim w=8.1u l=8.1u       $ 100 fF, tops the diodes up to 151.8 fF

* wire load
cwp pad vss 5f

.ends pad

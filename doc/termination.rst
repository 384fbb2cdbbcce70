Termination, code shifter, pad and bias
=======================================

Each output pad is terminated to vcc by a network of rsil legs. Every leg has an HV PMOS switch
at its vcc end, so the switch's source sits on the rail and its gate swings the full 2.5 V. The
logic sets a 6-bit code at vdd level, and ``code_shift`` cells carry each bit up to vcc. The
pad cell holds the ESD diodes and the pad capacitance, and ``bias`` copies the bench's 100 uA
into one current for each block, which the block turns into the gate voltage of its own unit
tails. Every figure on this page is from the schematic, with
the PDK's default junction areas and the wire loads written into the cells.

Termination
-----------

A side is a fixed leg that is always on, plus six binary legs switched by ``c0b`` to ``c5b``
(active low, so code 63 has every leg on). Both sides share the gate lines. Each leg is rsil for
two thirds of its resistance and a switch for one third, measured at tt with 0.5 V across the
leg. The unit leg's conductance is 2.55 % of the fixed leg's, so code 63 is 2.6 times the
conductance of code 0, and no step is larger than 2.5 %.

=====  =========  ==============  =========  ============  =======  ==========
Leg    R (ohm)    rsil w x l, um  rsil, ohm  switch w, um  fingers  switch, ohm
=====  =========  ==============  =========  ============  =======  ==========
fixed  81.1       6.2 x 46.75     54.1       221.94        40       27.0
0      3180       0.5 x 156.17    2120       5.49          2        1060
1      1590       0.5 x 77.41     1060       11.33         2        530
2      795        0.65 x 49.41    530        22.65         4        265
3      397.5      1.2 x 44.88     265        45.31         8        132.5
4      198.8      2.0 x 36.94     132.5      90.61         16       66.3
5      99.4       3.2 x 29.18     66.3       181.23        32       33.1
=====  =========  ==============  =========  ============  =======  ==========

Every switch has l = 0.4 um, and the resistances are those at tt. The rsil width
carries the leg's largest share of 14 mA, the side's average DC current at a calibrated code,
at the 2 mA/um that the PDK's resistor cells allow. Switch widths were trimmed in simulation.
Legs 1 to 5 keep 5.7 um fingers, because in this model the current per micron of a MOS depends
on its finger width, and the binary ratios would drift otherwise.

We centred the range on the spread that it must absorb. rsil moves from 0.68 (fast, -40 C) to
1.42 times typical (slow, 105 C), and the switch's on-resistance from 0.73 to 1.41 times, so the
50 ohm code moves from about 6 to about 53.

The testbench ``benches/term_termination.py`` places one termination per code with rail-level
gates and reads each side at 1 MHz (resistance) and 8 GHz (capacitance) with the pad at vcc -
0.5 V. It repeats the 1 MHz reading at -40 and 105 C within the same run. The step is
(R(c) - R(c+1)) / R(c).

===============================  =========  ==========  =========
Figure                           tt         slow        fast
===============================  =========  ==========  =========
code nearest 50 ohm              26         53          6
resistance there                 49.85      50.24       49.60
step there, %                    1.53       1.08        2.21
largest step, %                  2.49       2.48        2.50
smallest step, %                 0.98       0.97        0.98
code 0 / code 63, ohm            82.9/31.8  118.2/45.3  57.2/22.0
code for 50 ohm at -40 C         15         25          6
code for 50 ohm at 105 C         39         53          27
pad load at code 0, fF           195        187         201
pad load at the 50 ohm code, fF  156        118         190
pad load at code 63, fF          106        102         112
CPU time, s                      15         15          15
===============================  =========  ==========  =========

The lane is hand-set to code 26 at tt. Every corner reaches 50 ohm at both temperature ends. The
fewest codes to spare are 6 towards code 0 (fast at -40 C) and 10 towards code 63 (slow at 105
C).

Pad load of the termination
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The termination loads each pad with 102 to 201 fF, against the 40 fF that the return-loss
budget in the design review (case 3) gives it. This is not met. At tt and code 0, the fixed leg
brings 36 fF, the six off legs 154 fF (51 fF of it the rsil bodies) and the wire load 5 fF. An
off switch adds its drain capacitance, 0.33 fF per um of width, almost in full, because the rsil
in front of it is too short to hide it at 8 GHz. The HV PMOS has 5.7 kohm um of on-resistance
at 2.5 V of drive, so the off capacitance follows from the conductance that the binary legs
must add.

A larger switch share does not rescue the budget. We rebuilt the legs with other shares and read
them at tt with the pad at 2.0 V (no wire loads):

============  ===================  ================================
Switch share  load at 0/26/63, fF  code 26 from 1.6 V to 2.3 V, ohm
============  ===================  ================================
1/3           189 / 144 / 84       49.7 to 48.1
1/2           160 / 135 / 101      52.1 to 47.8
2/3           139 / 130 / 116      56.2 to 47.4
============  ===================  ================================

The load at the calibrated codes hardly moves, while the resistance starts to follow the pad
voltage. The cell keeps a third. At the fast corner the pad (140 fF at cap_bcs), the
termination at code 6 (190 fF), 50 fF of output cells and 20 fF of wiring add up to about
400 fF, over the 345 fF that 8 dB of return loss allows at 50 ohm. That is why a pad inductor
now sits between the pad and the output stage, and the return-loss row is taken on the blocks
bench with this cell behind it (see the pad inductor page).

Code shifter
------------

``code_shift`` is a cross-coupled HV PMOS pair with HV NMOS pull-downs. The pull-downs take the
input and its complement from an LV inverter at vdd, and two HV inverters buffer the latch
nodes onto ``out`` (vcc when ``in`` is high) and ``outb``. No PMOS gate ever sees a vdd-level
signal. The pull-downs (4/0.45 um) give 110 uA at vdd = 1.14 V at the slow corner, against the
16 uA of a latch PMOS (0.5/1 um) that is fully on, so the latch flips at every corner. The output
inverters (4/0.4 um PMOS, 2/0.45 um NMOS) swing the MSB gate line of both sides in under 3 ns
(10 to 90 %). That is plenty for a code that changes at most once in about 2 us, and for the
other control bits that cross to vcc at 15.625 MHz or slower.

Without the shifter a 1.2 V gate leaves every leg partly on. With all six gates at vdd, code 0
reads 42.3 ohm at tt instead of 81.1 ohm, and 60.4 ohm at the slow corner instead of 115.7 ohm
(DC at vcc - 0.5 V).

The testbench ``benches/code_shift.py`` drives six code_shift cells from vdd-level sources with
100 ps edges behind 1 kohm, and they set the gates of one termination. A second termination
takes its gates straight from rail-level sources. The code steps through 0, each single bit,
63 and 0 again, 40 ns a step, and each step is read over its last 10 ns. The off-leg figure is
the excess current of the shifted termination with every binary leg off, so it bounds the leak
of any one leg. The on-leg figure compares each leg's added current with the rail-driven one.

===========================  ======  ======  ======
Figure                       tt      slow    fast
===========================  ======  ======  ======
leg_off_leak_ua_max          0.0000  0.0036  0.0000
leg_on_err_pct_max           0.0000  0.0001  0.0001
output distance to rail, mV  0.001   0.000   0.001
worst LV pair, V (1.32)      1.226   1.172   1.281
worst HV pair, V (3.6)       2.754   2.612   2.886
worst against rating, %      92.9    88.8    97.1
CPU time, s                  10      10      11
===========================  ======  ======  ======

The LV peak is the input inverter's output overshooting vdd when the 100 ps input edge couples
through the gate-drain capacitance. The HV peak comes from the latch node that is just being
released. It is kicked 0.25 V below ground by the falling input on its pull-down's gate, which
puts up to 2.89 V on the gate of the opposite latch PMOS. Both stay within their ratings, the
LV one with only 40 mV to spare at the fast corner. The bench exits non-zero on any pair over
its rating.

Pad
---

The pad cell holds diodevdd_2kv to vcc, diodevss_2kv to vss, a cap_cmim of 8.1 x 8.1 um to vss
in place of the empty bondpad model, and a 5 fF wire load. The diodes give 47 fF at 2.0 V and
the capacitor the rest. ``benches/term_pad.py`` reads the capacitance at 8 GHz from the
imaginary part of the pad's admittance, at vcc - 0.5 V and at vcc - 1.1 V and vcc - 0.1 V.

==================  =============  ==============  ==============
Figure              tt (cap_typ)   slow (cap_wcs)  fast (cap_bcs)
==================  =============  ==============  ==============
at vcc - 0.5 V, fF  151.8 (2.0 V)  163.5           139.7
at vcc - 1.1 V, fF  150.3          161.7           138.3
at vcc - 0.1 V, fF  154.7          167.3           142.0
CPU time, s         1.3            1.3             1.2
==================  =============  ==============  ==============

The specification states 150 fF at typical, which holds over the whole swing of the pad.

Bias
----

The reference in ``bias`` is an NMOS of 4.6/0.5 um whose drain a cascode (6/0.5 um) holds at
0.29 V. The cascode's gate is the ``iref`` pin, one rppd drop (2.9 kohm, 0.29 V) above the
reference's gate, so a unit tail (10/0.5 um) on that gate carries 250 uA with 0.3 V on its drain.
The reference is 4.6 um and not 4 um because a 10 um device in this model carries 2.9 times the
current of a 4 um one at the same bias, not 2.5 times. A plain diode-connected reference would
sit at its own V_GS (0.55 V) and leave a unit at 0.3 V with about 225 uA.

The cell mirrors the reference current through HV PMOS into one output for each block. Every
block holds a copy of the same reference, cascode and drop resistor, with 1.34/0.5 um and
1.7/0.5 um fingers of 25 uA at the reference's current density, and makes its own tail bias
``nbias`` from its current (``nmod`` and ``nemp`` in the driver). The outputs, each block's
decoupling and the per-block bench ``benches/term_bias.py`` with its figures are on the cells
page.

The unit's output resistance sets how its current grows with drain voltage, and the bias
cannot change that. Cells whose tails sit higher than 0.3 V get more than 250 uA. The earlier
version of ``benches/term_bias.py`` (at commit 8f18116), with 150 unit tails on one shared node
(vbn) and 3.8 pF of decoupling, read units at three drain voltages:

=======================  =====  =====  =====
Figure                   tt     slow   fast
=======================  =====  =====  =====
vbn, V                   0.543  0.596  0.497
unit at 0.3 V, uA        250.5  239.9  259.2
unit at 0.6 V, uA        277.9  268.3  288.4
unit at 1.2 V, uA        312.2  297.8  327.9
=======================  =====  =====  =====

A block's own node is a copy of the same reference at the same current density, so a unit at
0.3 V on it carries what the second row shows within 3 uA (the figures are on the cells page).

Not covered yet
---------------

Mismatch has not been run on any of these cells. The pad and the bias were read only at the
temperature of each corner. The termination's pad load exceeds its budget as described above,
and the largest step at the fast corner (2.496 % at code 0) sits right at the 2.5 % target.

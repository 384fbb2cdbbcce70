Calibration replicas and comparators
====================================

Calibration compares two scaled copies of the output stage with references that do not drift
with process or temperature. ``term_replica`` is a quarter-scale termination side that is
compared with the board's 200 ohm reference resistor. ``swing_replica`` is a one-eighth copy of
the main pair's tail current, and ``threshold_dac`` makes the current that it is compared with.
Each pair of voltages goes to its own ``comparator``. The loops around them, the port senses and
the timing are on the calibration page. This page covers the cells themselves, their sizes and
what the decks measured. Every figure here is from the schematic (no layout exists), and the
runs are named with each table.

Termination replica
-------------------

A quarter-scale side has every leg at four times the termination's resistance: rsil at a
quarter of the width down to the 0.5 um minimum, each length solved for the target with the
model's end resistance, and switches a quarter as wide at the same 0.4 um length. The fixed
leg keeps its always-on switch, as the termination has it. The gates come from the trial code
through ``code_shift`` cells, exactly like the live termination's.

The replica and the reference resistor both hang from ``rref_top``. Each is pulled down by a
sink of 35 times the bias cell's ``irep`` output (3.5 mA typical, 3.7 mA measured at tt), so
the drop across both is about 0.74 V, close to the pads' mean drop. The two sinks share one
diode, use HV devices because their drains sit up to 1.9 V above vss, and have 700 um2 each to
keep their mismatch near 0.2 %. They should be interdigitated in layout. Note that a mismatch
between the sinks is a termination error that the input swap does not cancel.

Two small diode-connected HBTs from vcc clamp the ``rref`` pin. With rref open the sink would
pull the pin towards vss, and the clamp holds it about 2 V under ``rref_top`` instead. At tt and
code 32 the comparator then sees 1.29 V between its inputs (``open_rref_v_in`` of the deck),
which leaves the off input transistor at about 0.4 V of reverse V_BE.

=====  ==============  ===============  =============
Leg    rsil w x l, um  switch w, um     fingers
=====  ==============  ===============  =============
fixed  1.55 x 46.98    55.49            10
0      0.5 x 626.65    1.37             1
1      0.5 x 311.61    2.83             1
2      0.5 x 154.08    5.66             1
3      0.5 x 76.1      11.33            2
4      0.5 x 37.49     22.65            4
5      0.8 x 29.45     45.31            8
=====  ==============  ===============  =============

Legs 0 and 1 cannot keep the termination's finger width at a quarter of the width, so their
switches have one narrower finger. The table of results below shows how far the replica's
50 ohm code lies from the termination's.

Swing replica and threshold DAC
-------------------------------

``swing_replica`` copies the main pair's tail: the DAC with its floor, drain steering and
thermometer top bits, and the slices' share (the two keep units of an off slice, the two
compensation units of an on slice), switched by the live emphasis lines. Its trial code has its
own ``code_shift`` cells. A pair of npn13G2l (Nx=1 a side, an eighth of the main pair's emitters)
takes its bases from ``mainp`` and ``mainn`` and sends both collectors to the load, so the
replica tail sits at the main tail's voltage whichever base is high. At tt the replica tail was
0.691 V against the main tail's 0.702 V.

Every current unit is the driver's own device, so the eighth comes from the bias. Both bias
diodes are larger than the driver's, which runs each unit at about an eighth of its current
density in the driver. With exactly eight times the driver's diodes the replica carried 1.41
times an eighth, because the units then sit nearer weak inversion than the 1.34 um diode
fingers, and the keep and compensation units do not scale like the DAC units. The diode counts
(41 and 70 fingers) were trimmed in simulation at tt, where eight times the replica current
is within 1.5 % of the driver's differential current at DAC code 32, emphasis codes 0 and 7.
The results table gives the ratio at the other corners.

The load is ``swing_load``, a one-eighth termination side at the live termination code. We
chose an eighth because the replica carries an eighth of the modulation current, so at the
trip the load drops 1.5 mA x 400 ohm = 0.6 V, the same as the pads' signal drop and close to
their mean drop of 0.55 to 0.92 V. Legs that carry more than 1 mA/um at the replica's top code
(2.2 mA) are wider than an eighth. A quarter-scale load would have put only 0.3 V across the
switches.

``threshold_dac`` sends 50 uA a step of its code into a second ``swing_load`` at the same live
code. It mirrors the ``ithr`` output (100 uA) in HV devices, because the units' drains sit 0.3
to 0.9 V under vcc. The units are 4.7 um and not 5 um, trimmed at tt, because the reference
diode's drain sits 1 V lower than the units' and 5 um gave 53.2 uA a step. The code changes
only when the target is written, so its bits switch their gates. Both loads hang from their own
``vtop`` pins, which are to be routed together to one point on vcc.

Comparator
----------

The comparator is a CML latch whose HBT data pair takes the inputs (Nx=2 for matching). While
``cmp_clk`` is low the latch tracks with a gain of about 6. On the rising edge the 250 uA tail
moves to the cross-coupled pair, which regenerates and holds until the clock falls. The clock
pair is HV NMOS, because the inputs sit only 0.7 V under vcc and an HBT clock pair under the
data pair would leave the tail 0.1 to 0.15 V at -40 C. Its track side takes a fixed reference
at 0.5 vcc and its hold side the shifted clock divided to 0.62 vcc, so the tail changes sides
without a gap. ``cmp_swap`` is shifted to vcc by ``code_shift`` and drives four HV PMOS
switches ahead of the data pair. The latch outputs are divided to 0.38 vcc, read by an LV pair
with a mirror load at vdd, and squared by two inverters, so ``dec`` is a vdd-level signal that
the logic can sample directly.

Every HBT in the cell has its self-heating turned off (``selft=0``). Each dissipates under
0.3 mW, a few K of rise, and with self-heating on, the transient stopped at clock edges on a
NaN from the junction temperature. The two emitter nodes carry keep currents of 10 and 7 uA so
that the pair which is switched off never floats (see the failures page).

Ports
-----

=============  ==========================================================================
Cell           Ports
=============  ==========================================================================
term_replica   rref_top rref rep c0b c1b c2b c3b c4b c5b ibias vcc vss
swing_load     top bottom c0b c1b c2b c3b c4b c5b vss
swing_replica  mainp mainn load vtop t0 .. t5 t0b .. t5b e1 .. e7 e1b .. e7b c0b .. c5b
               iswm iswe vcc vss
threshold_dac  thr vtop h0 .. h5 h0b .. h5b c0b .. c5b ithr vcc vss
comparator     inp inm swap clk dec ibias iout vcc vdd vss
=============  ==========================================================================

``c0b`` to ``c5b`` are the trial code's gates for ``term_replica`` and the live termination's
gates for the two loads. ``t`` and ``h`` are the trial and threshold codes after their
``code_shift`` cells, and ``e`` are the driver's own emphasis lines. The comparator takes
``swap`` and ``clk`` at vdd level.

The bias cell has eight new outputs after ``iemp``, in this order:

======  ======  ===================================
Output  uA      Block
======  ======  ===================================
irep    100     term_replica sinks
iswm    100     swing_replica DAC and floor
iswe    100     swing_replica slices' share
ithr    100     threshold_dac
icmt    100     term comparator tail
icms    100     swing comparator tail
ic2t    25      term comparator output stage
ic2s    25      swing comparator output stage
======  ======  ===================================

Benches
-------

Three plain decks under ``benches/blocks/`` run the cells from the bias cell at one corner.
``term_replica.sp`` steps the trial code through all 64 codes in a control loop and prints each
code's replica and rref drops and currents, then opens rref at code 32. ``swing_replica.sp``
places the replica behind the live predriver, driver and termination with static data, and
DC-sweeps the termination code (both loads), the threshold code and the trial code at emphasis
codes 0 and 7. ``comparator.sp`` ramps the plus input from -10 to +10 mV against the minus
input over 80 clock periods, with both inputs behind 200 ohm and ``cmp_swap`` changing after
every falling edge.

``benches/replicas.py`` turns these into the calibration model's tables. ``replica_tables``
refers the replica's resistances to the rref sink's current, so that the model's
``I * (R_replica - R_ref)`` is exactly the drop difference at every trial code. The loads'
resistances are taken at their own drops near the trip (the swing replica at trial code 32 and
the threshold at code 30). ``comparator_figures`` reads each decision 2 ns before the clock
falls and finds the straight and swapped trip points on the ramp, whose half difference is the
offset referred to the plus input. The decision time runs from the clock's rising crossing of
vdd/2 to the last crossing of ``dec`` before the sample. Standalone, ``python3
benches/replicas.py`` runs the corner and its temperature ends, and ``--mismatch`` runs the
comparator over eight seeds at tt with the kit's mismatch sections.

Results
-------

The trip code is the first trial code whose decision says down. The room is the number of codes
left at the nearer end of the range once the two trackers are pushed apart by an offset of two
steps, as a comparator at the limit of its 3-sigma budget would push them.

The figures come from ``CORNER=tt``, ``CORNER=slow`` and ``CORNER=fast python3
benches/replicas.py`` (schematic, live termination code 26 for the swing replica's loads,
threshold code 30). The 50 ohm code of the termination page is the termination's own at 0.5 V
across it.

==========  ==========  =========  ===========  ========  ==========  ==========  ========  ==========
Corner      Term trip   50 ohm     Replica a    Term      Term room   Swing trip  Swing     8 x I_rep
            code        code       side, ohm    step, mV  (low/high)  code (e0)   step, mV  / I_mod
==========  ==========  =========  ===========  ========  ==========  ==========  ========  ==========
tt 27 C     25          26         49.82        11.80     23/36       27          10.56     1.015
tt -40 C    14          15         49.75        14.38     12/47       22          9.66      1.065
tt 105 C    39          39         49.39        9.54      37/22       33          11.57     0.978
slow 105 C  52          53         49.99        8.02      51/8        33          13.27     0.994
slow -40 C  25          25         49.26        11.71     23/36       22          11.25     1.083
fast -40 C  6           6          48.87        16.87     4/55        23          8.11      1.050
fast 105 C  26          27         49.94        11.85     24/34       33          9.99      0.970
==========  ==========  =========  ===========  ========  ==========  ==========  ========  ==========

Every trip code lies inside the range with room for an offset of two steps at both ends, the
fewest being 4 codes towards code 0 at fast -40 C and 8 towards code 63 at slow 105 C. The
replica's 50 ohm code lands on the termination's or one code below it, because the replica
carries 0.74 V where the termination page reads 0.5 V, and its two small legs have other
finger widths. The swing trip codes at emphasis 7 equal those at emphasis 0 at every point.

The swing replica follows an eighth of the driver within 1.5 % at tt 27 C and the locked slow
corner, but reads 5 to 8 % high at -40 C and 2 to 3 % low at 105 C. Its units run at an eighth of the driver's current
density, nearer weak inversion, so their ratio to the driver moves with temperature. At -40 C
this would calibrate the swing 5 to 8 % low, outside the specification's 5 %, so the replica
must change: the likeliest fix is units at the driver's own density, which needs a DAC built
for an eighth of the units. This is open.

The comparator's nominal offset was under the ramp's resolution (0.125 mV reported at every
point), and its decision came 2.8 to 4.5 ns after the clock's rising edge at the pin, against
the 28 ns that the logic leaves before it samples. At three of the seven points the first
integration setting gave the figures. Fast -40 C needed the 0.5 ns step cap, after one run held a
single decision far from the trip, and tt 105 C, slow 105 C and fast 105 C needed Gear with a
0.1 ns cap after trapezoidal runs stopped on a time step too small.

Eight mismatch samples at tt (``python3 benches/replicas.py --mismatch``, the kit's mismatch
sections, ``.option seed`` 1 to 8) gave offsets of 2.63, -0.38, 1.13, 3.12, -2.12, 0.63, -9.50
and 4.50 mV. Seed 7 lay outside the deck's 10 mV ramp, so seeds 7 and 8 were rerun with
``--span 0.04``, where the resolution is 0.5 mV. The mean is 0.0 mV and the standard deviation
4.37 mV, so the 3-sigma offset is 13.1 mV. That is under the 14 mV that two termination steps
allow at the smallest step of the budget, and under the two steps that the table shows at
every point (16 mV at slow 105 C is the smallest), but with little margin. The kit's HBT
mismatch sections vary each instance's saturation current by 10 % (one sigma) whatever its
size, about 2.5 mV of V_BE a device, and seeds 4 and 7 gave the same offsets with the data
pair at Nx=8 or the hold pair at Nx=4. Larger devices therefore do not help in this model.
The swap and the two trackers are what cancel the offset, and they need it under two steps.

A point costs 40 to 85 CPU s for the replica tables (about 8 s of it the termination replica,
the rest the swing replica behind the output stage) and 25 to 140 CPU s for the comparator,
depending on how many integration settings it needs. The three corners with their temperature
ends took 380, 329 and 321 CPU s, and a mismatch sample 18 to 37 CPU s.

Not run yet: the crossings other than slow -40 C, the comparator with rref open or shorted in
a transient, the replicas at vcc 5 % low, the swing comparator's offset on the swing replica's
own source impedance, and the blocks bench with these tables in its calibration model.

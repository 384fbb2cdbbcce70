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

The comparator is an HBT CML latch whose data pair takes the inputs (Nx=2 for matching). While
``cmp_clk`` is low the latch tracks, with a gain of about 6. On the rising edge the clock pair
hands the 250 uA tail to the cross-coupled pair, which regenerates and holds until the clock
falls. The clock is shifted to vcc by ``code_shift`` and divided to 0.54 vcc for the hold side,
against a fixed 0.42 vcc reference on the track side, so the tail changes sides without a gap.
``cmp_swap`` is shifted the same way and drives four HV PMOS switches ahead of the data pair.
The latch outputs are divided to 0.38 vcc, read by an LV pair with a mirror load at vdd, and
squared by two inverters, so ``dec`` is a vdd-level signal that the logic can sample directly.

Every HBT in the cell has its self-heating turned off (``selft=0``). Each dissipates under
0.3 mW, a few K of rise, and with self-heating on, the transient stopped at clock edges on a
NaN from the junction temperature (see the failures page).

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

RESULTS_TABLE

The mismatch run gave MISMATCH_LINE

CPU_LINE

Not run yet: the crossings, the comparator with rref open or shorted in a transient, the
replicas at vcc 5 % low, and the blocks bench with these tables in its calibration model.

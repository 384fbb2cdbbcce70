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

The replica and the reference resistor both hang from ``rref_top``. The reference's sink is 35
times the bias cell's ``irep`` output (3.5 mA typical, 3.7 mA measured at tt), so the drop
across it is about 0.74 V, close to the pads' mean drop. The replica's sink is 37 times
``irep``, 5.7 % more, so the loop trims the replica's chord to 47.3 ohm a side. The pads see the
termination small-signal, which lies 2 to 11 % above the chord at their drops, and the larger
sink centres them on 50 ohm (blocks bench, calibration page). The termination trip codes in the
tables below come from runs with equal sinks. The larger sink raises them by 3 to 5 codes (58 at
slow 105 C and 8 at fast -40 C). The two sinks share one
diode, use HV devices because their drains sit up to 1.9 V above vss, and have 700 to 740 um2
each to keep their mismatch near 0.2 %. They should be interdigitated in layout. Note that a mismatch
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
thermometer top bits, and the slices' share, switched by the live emphasis lines. Its trial code
has its own ``code_shift`` cells. A pair of npn13G2l (Nx=1 a side, an eighth of the main pair's
emitters) takes its bases from ``mainp`` and ``mainn`` and sends both collectors to the load, so
the replica tail sits at the main tail's voltage whichever base is high. At tt the replica tail
was 0.692 V against the main tail's 0.702 V.

The current units run at the driver's own current density. ``iswm`` and ``iswe`` (100 uA each,
like ``imod`` and ``iemp``) feed bias diodes and cascodes like the driver's, so ``nmod``
and ``nemp`` sit at the driver's gate voltages, and every segment has an eighth of the driver's
width. Where the eighth allows we kept the driver's fingers (7.5 um in the DAC, 10 um in the
floor). This model's current per micron falls with the finger width (a 0.94 um finger carries
0.78 of a 7.5 um finger's per micron at tt, 0.74 at -40 C and 0.82 at 105 C), so the narrower
fingers were widened until they carry their eighth at tt. They still drift by up to 5 % over
temperature, but only in bits 0 to 2, which are 7 of the 63 steps.

The slices do not scale as single units. An off slice passes 94 % of its keep units' current to
the pads through its tied emitters (tt 27 C). An on slice adds its compensation units, and its
emphasis tails differ with the data, because the tail under the low emitter has less drain
voltage and carries less through its output conductance (78 uA a slice at tt 27 C, 124 uA at
slow -40 C). So the driver carries 1 to 5 % more at emphasis code 7 than at code 0, most when
cold and at the slow corner. An eighth of one slice's compensation units would be a 2.25 um
finger, whose current per micron drifts by 8 % over temperature against the driver's 9 um, so
the seven slices' off share is one always-on block of two wide fingers, and each emphasis line
switches in a long unit (1.2 um by 3 um) for the rest of an on slice's current. Its current falls
by a quarter from -40 to 105 C, as the emphasis tails' imbalance does. It is sized to centre the
pads' swing at emphasis code 7 over the corners and the training ramp, which puts it above the
driver's share at tt 27 C, because the low pad's termination also reads high when cold. The
0.2 um unit that it replaced carried less at the slow corner and when cold, where the driver
needs more (failures page, *Swing above the target at emphasis code 7 near -40 C*).

=================  ========================  ===================  ==============================
Segment            Driver                    Replica              Replica width from
=================  ========================  ===================  ==============================
floor              10 x 10 um                10 um + 3.03 um      2.5 um at the 10 um density
bit 0              7.5 um                    1.18 um              0.94 um at the 7.5 um density
bit 1              2 x 7.5 um                2.24 um              1.88 um at the 7.5 um density
bit 2              4 x 7.5 um                4.14 um              3.75 um at the 7.5 um density
bit 3              8 x 7.5 um                7.5 um               an eighth
each top segment   16 x 7.5 um               2 x 7.5 um           an eighth
slices, off share  7 x 2 x 10 um (keep)      2 x 8.47 um          468 uA, an eighth of 3.75 mA
each on slice      2 x 9 um (compensation)   1.2 by 3 um, e1..e7  6.9 uA at tt, sized on the swing
=================  ========================  ===================  ==============================

The widened fingers and the slices' block were trimmed in simulation at tt 27 C, the fingers
alone on the driver's bias diode and the slices' share from the driver's own device currents at
DAC code 32. The steering switches are an eighth of the driver's, which keeps the units' drains
where the driver's are.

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

Four plain decks under ``benches/blocks/`` run the cells from the bias cell at one corner.
``term_replica.sp`` DC-sweeps the trial code through all 64 codes and prints each code's
replica and rref drops and currents, then opens rref at code 32. The sweep runs at reltol
1e-6, because at the default tolerances the codes where many bits flip read up to 0.4 mV off
the operating points found from scratch (failures page). ``swing_replica.sp``
places the replica behind the live predriver, driver and termination with static data, and
DC-sweeps the termination code (both loads), the threshold code and the trial code at emphasis
codes 0 and 7. It then sets the driver's DAC code and the trial code alike at each tracking
code and prints 8 x I_rep / I_mod at both emphasis codes from an operating point.

The comparator has two decks. ``comparator_dc.sp`` is the one that calibration runs. It holds
``cmp_clk`` low, so the latch tracks, and DC-sweeps the plus input from -50 to +50 mV against
the minus input in 0.5 mV steps, once with ``cmp_swap`` low and once high, both inputs behind
200 ohm. The latch outputs (``op`` minus ``om``) cross zero at ``v_in = -v_os`` on the straight
sweep and at ``+v_os`` on the swapped one, so half the difference of the two crossings is the
offset referred to the plus input, with the same sign as the logic's. A point costs about 2 CPU s.
``comparator.sp`` is the transient deck. It ramps the plus input from -10 to +10 mV over 80 clock
periods with ``cmp_swap`` changing after every falling edge, and gives the decision offset and the
decision time. It costs 70 to 150 CPU s a point under Gear, so it runs outside CI only
(``make comparator``, and ``make comparator_mismatch`` for the samples). The DC deck leaves out
what happens at the clock edge (the hold pair's mismatch, charge kicked in by the clock pair),
which is why the two are compared below.

``benches/replicas.py`` turns these into the calibration model's tables. ``replica_tables``
refers the replica's resistances to the rref sink's current, so that the model's
``I * (R_replica - R_ref)`` is exactly the drop difference at every trial code. The loads'
resistances are taken at their own drops near the trip (the swing replica at trial code 32 and
the threshold at code 30). ``comparator_offset`` reads the DC deck's two sweeps and interpolates
each crossing. ``comparator_figures`` reads each decision of the transient deck 2 ns before the
clock falls and finds the straight and swapped trip points on the ramp, whose half difference is
the offset. The decision time runs from the clock's rising crossing of vdd/2 to the last crossing
of ``dec`` before the sample. Standalone, ``python3 benches/replicas.py`` runs the corner and its
temperature ends, ``--tracking-codes`` names the tracking codes (32 by default),
``--no-comparator`` leaves the comparator out, ``--comparator-only`` leaves the replicas out,
``--transient`` adds the transient deck beside the DC one, and ``--mismatch`` runs the comparator
over eight seeds at tt with the kit's mismatch sections.

``tests/test_replicas.py`` checks the DC offset on a latch of known offset in both signs and on a
cut of seed 7's sweeps (``tests/cases``), and makes it fail on sweeps given in the wrong order,
on a latch that crosses the wrong way, never or twice, and on a missing or garbled sweep file.

Results
-------

The trip code is the first trial code whose decision says down. The room is the number of codes
left at the nearer end of the range once the two trackers are pushed apart by an offset of two
steps, as a comparator at the limit of its 3-sigma budget would push them.

The termination and comparator figures come from ``CORNER=tt``, ``CORNER=slow`` and
``CORNER=fast python3 benches/replicas.py`` as written at commit bc585ce (schematic). Neither
cell has changed since. The 50 ohm code of the termination page is the termination's own at 0.5 V across
it.

==========  ==========  =========  ===========  ========  ==========
Corner      Term trip   50 ohm     Replica a    Term      Term room
            code        code       side, ohm    step, mV  (low/high)
==========  ==========  =========  ===========  ========  ==========
tt 27 C     25          26         49.82        11.80     23/36
tt -40 C    14          15         49.75        14.38     12/47
tt 105 C    39          39         49.39        9.54      37/22
slow 105 C  52          53         49.99        8.02      51/8
slow -40 C  25          25         49.26        11.71     23/36
fast -40 C  6           6          48.87        16.87     4/55
fast 105 C  26          27         49.94        11.85     24/34
==========  ==========  =========  ===========  ========  ==========

Every trip code lies inside the range with room for an offset of two steps at both ends, the
fewest being 4 codes towards code 0 at fast -40 C and 8 towards code 63 at slow 105 C. The
replica's 50 ohm code lands on the termination's or one code below it, because the replica
carries 0.74 V where the termination page reads 0.5 V, and its two small legs have other
finger widths.

The swing figures come from ``CORNER=<corner> python3 benches/replicas.py --no-comparator
--tracking-codes 23 24 25 26 27 28 29 30 31 32 33`` at commit eb0f496 (schematic, live
termination code 26, threshold code 30). The ratio columns give 8 x I_rep / I_mod, the replica's
current against the driver's differential current at the same DAC code, at emphasis codes 0 and
7. The "before" columns are the same bench on the cells of commit 64ea39f, whose units ran at
an eighth of the driver's density.

==========  =========  ========  =====  ===========  ===========  =========  ===========  ===========
Corner      Trip code  Step e0,  Room   Code 32      Trip codes   Trip code  Code 32      Trip code
            e0/e7      mV        codes  e0/e7        e0/e7        before     before       before
==========  =========  ========  =====  ===========  ===========  =========  ===========  ===========
tt 27 C     28/27      9.62      25     0.997/0.997  0.996/0.996  27/27      1.015/0.995  1.006/0.987
tt -40 C    25/24      7.92      22     0.997/0.987  0.993/0.985  22/22      1.065/1.036  1.046/1.016
tt 105 C    30/29      11.27     27     1.007/1.005  1.008/1.007  33/33      0.978/0.956  0.979/0.958
slow 105 C  30/29      13.04     27     1.024/1.001  1.024/0.995  33/33      0.994/0.956  0.996/0.961
slow -40 C  25/24      8.85      22     1.013/0.971  1.008/0.966  22/22      1.083/1.024  1.065/1.004
fast -40 C  26/24      6.95      22     0.993/1.000  0.990/1.000  23/23      1.049/1.035  1.032/1.017
fast 105 C  31/29      10.28     27     1.001/1.016  1.005/1.020  33/33      0.970/0.960  0.971/0.961
==========  =========  ========  =====  ===========  ===========  =========  ===========  ===========

With the 0.2 um emphasis units of that commit the replica followed an eighth of the driver
within 1.5 % at tt at every temperature, both emphasis codes and every DAC code from 23 to 33,
and the -40 C error of 5 to 8 % was gone. Three points remained outside 1.5 %: slow 105 C at
emphasis 0 (1.024), slow -40 C at emphasis 7 (0.966 to 0.971) and fast 105 C at emphasis 7 (1.016
to 1.020). There the driver's own current moves with the emphasis code by 0 to 6 % (2 % at tt),
because the slices' bleed and emphasis sinks sit near triode and their currents follow the base
levels.

With the long emphasis units (``CORNER=<corner> python3 benches/replicas.py --no-comparator``,
schematic, live termination code 26, DAC code 32) the ratios read:

==========  ============  ============  ==========
Corner      Code 32 e0    Code 32 e7    Trip codes
                                        e0/e7
==========  ============  ============  ==========
tt 27 C     0.997         1.007         28/26
tt -40 C    0.997         1.001         25/23
tt 105 C    1.007         1.012         30/29
slow 105 C  1.024         1.013         30/29
slow -40 C  1.014         0.988         25/23
fast -40 C  0.993         1.009         26/24
fast 105 C  1.002         1.018         31/29
==========  ============  ============  ==========

Emphasis code 0 has not changed. At emphasis code 7 the replica now carries 0.2 to 1.7 % more
than with the 0.2 um units, the most at slow -40 C, which is now inside 1.5 %. Two points remain
outside it: slow 105 C at emphasis 0 (1.024) and fast 105 C at emphasis 7 (1.018). The emphasis
units are sized on the pads' swing rather than on this ratio (failures page), and the fix of the
driver's own step still belongs in the driver. The runs cost 124 to 202 CPU s a corner.

At tt with vcc and vdd both 5 % off (``CORNER=tt python3 benches/replicas.py --no-comparator
--supply-scale 0.95``, and 1.05, at commit 157ec6d, DAC code 32) the ratio was:

==========  =================  =================
Supplies    e0 (-40/27/105 C)  e7 (-40/27/105 C)
==========  =================  =================
0.95        1.001/1.001/1.014  0.980/0.990/0.996
1.05        0.996/0.996/1.004  0.992/1.001/1.009
==========  =================  =================

With the 0.2 um units, low supplies at -40 C put emphasis 7 at 0.980, outside 1.5 % for the same
reason as slow -40 C. This point has not been run with the long units.

The swing trip codes differ by 1 or 2 codes between emphasis 0 and 7, as the replica copies the
driver's step. Every swing trip code has at least 21 codes of room. The smallest swing
step is 6.95 mV (fast -40 C, emphasis 0, a step of bit 0 alone), so two steps are 13.9 mV, just
above the comparator's 3-sigma offset of 13.1 mV.

The comparator's nominal offset was under the ramp's resolution (0.125 mV reported at every
point), and its decision came 2.8 to 4.5 ns after the clock's rising edge at the pin, against
the 28 ns that the logic leaves before it samples. Those runs tried the trapezoidal rule first.
At fast -40 C one such run held a single decision far from the trip, and at tt 105 C, slow 105 C
and fast 105 C trapezoidal runs stopped on a time step too small. The deck now runs once under
Gear with a 0.1 ns cap, which gave the same offsets at every corner and temperature end and for
seed 7, with decisions in 2.2 to 4.5 ns (``replicas.comparator_figures`` called at each point
outside sign-off, schematic), at 118 to 127 CPU s a point.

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

Calibration takes the offset from the DC deck. Both decks were run on the same eight samples at
tt (``python3 benches/replicas.py --mismatch --transient --span 0.02 --workers 2`` at commit
2168a64, schematic, the cells unchanged since the figures above). A 20 mV ramp covers seed 7 and
resolves the decision offset to about 0.5 mV.

====  =============  ===================  ========  ============
Seed  DC offset, mV  Decision offset, mV  Gap, mV   Decision, ns
====  =============  ===================  ========  ============
1     +2.71          +2.25                +0.45     3.05
2     +0.43          -0.75                +1.18     3.29
3     +1.89          +1.25                +0.64     3.22
4     +2.62          +3.25                -0.63     3.33
5     -1.66          -1.75                +0.09     3.05
6     +0.87          +0.25                +0.62     3.12
7     -9.20          -9.75                +0.54     3.25
8     +4.02          +4.25                -0.23     2.87
====  =============  ===================  ========  ============

The two agree within 1.2 mV in every sample, which is within about two steps of the ramp's
resolution, and the DC offsets sit 0.33 mV above the decision offsets on average. The 3-sigma
offset is 12.7 mV at DC and 13.2 mV from the decisions. What the DC deck leaves out at the clock
edge moved no sample by more than 1.2 mV, against the 14 mV of two steps that the offset budget
allows. The DC deck is therefore what the calibration model takes, at about 2 CPU s a point against 70 to 150
CPU s for the transient (667 CPU s for the sixteen runs above, all but about 15 s of it the
transients).

In the run of bc585ce a point cost 40 to 85 CPU s for the replica tables (about 8 s of it the
termination replica, the rest the swing replica behind the output stage) and 25 to 140 CPU s
for the comparator, depending on how many integration settings it needed then. The three corners with
their temperature ends took 380, 329 and 321 CPU s, and a mismatch sample 18 to 37 CPU s. Every
tracking code adds two operating points of the whole output stage, so the swing run above, with
eleven codes, took 52 to 206 CPU s a point and 365, 344 and 197 CPU s for tt, slow and fast.
The default is code 32 alone. Inside the blocks bench at tt (commits 8a6f0fb and ac2e2e7,
schematic) the replica tables cost 29 to 56 CPU s a point, most of it the swing replica, and the
comparator's DC deck 1 to 3 s, depending on the temperature and on how busy the machine was.

Not run yet: the swing replica's new cells together with the comparator in one run, the
crossings other than slow -40 C, the comparator with rref open or shorted in
a transient, the termination replica at vcc 5 % low, the swing comparator's offset on the swing replica's
own source impedance, and the blocks bench with these tables in its calibration model.

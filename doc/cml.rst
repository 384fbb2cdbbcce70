CML logic cells
===============

The CML section of the serializer is built around one series-gated HBT latch. The flip-flop is
two of them, the 2:1 stage is one latch and a clocked selector, and the divider is four latches
of a variant that can be forced into a known state. Every cell runs from vcc, takes and gives CML
levels (high at vcc, about 0.3 V single ended), and sits its current sources on unit tails from
its own bias node, as *Cells and their ports* states. Each cell takes its current from the bias
cell at ``ibias`` and turns it into ``nbias`` with its own copy of the reference, so a latch's
tails see nothing of another cell's switching.

Latch
-----

``cml_latch`` (ports ``dp dn ckp ckn qp qn vcc vss ibias``) is transparent while ckp is high. The
data pair sits on top, its bases at CML level. The clock pair sits one V_BE lower and gets its
clock from two emitter followers inside the cell. While ckp is low the tail current moves to the
cross-coupled hold pair, which keeps the last value. Inside ``cml_dff`` and ``cml_mux2`` the
latch is ``cml_latch_core``, the same latch without its bias unit, on the bias node of the cell
around it.

=======================  =====================================  ===========================================
Device                   Size                                   Reason
=======================  =====================================  ===========================================
clock followers          npn13G2 Nx=1, 125 uA                   one V_BE of level shift
follower sinks           rppd 12.3 kohm                         the emitters sit near 1.5 V, above the
                                                                1.32 V that an LV tail may see
clock, data, hold pairs  npn13G2 Nx=1                           the smallest cell, about 180 GHz fT at
                                                                the tail current
loads                    rppd 1.05 kohm                         0.31 V at 290 uA
tail                     one unit                               290 uA at its 0.9 V of drain
=======================  =====================================  ===========================================

A unit carries 250 uA at 0.3 V of drain and about 290 uA at the 0.9 V that it sees under a
latch, because of the short device's output conductance. The loads are sized for the larger
figure.

Flip-flop
---------

``cml_dff`` is a master latch, transparent while ckp is low, followed by a slave latch,
transparent while ckp is high. It captures on the rising edge of ckp. Each of the eight retiming
flip-flops draws 1.09 mA.

We find the data window by bisection. The data crosses at an offset from the clock crossing at
the cell's pins, and a capture passes when the output reaches half its swing on the new side no
more than 10 % later than it does with the data far from the edge. The setup edge is the latest
offset at which a new value is still taken, and the hold edge is the earliest offset at which a
value that leaves after the edge is still kept. Both edges lie before the clock crossing, because
the clock reaches the internal clock pairs through the followers.

2:1 stage
---------

``cml_mux2`` passes input B straight to a selector and delays input A by half a period in a
latch that is transparent while ckp is low. The selector passes A while ckp is high and B while
ckp is low. Both inputs must change together in the high half of ckp, as they do when they are
launched on the ckp rise by a flip-flop or by a 2:1 stage clocked at half the rate. The delay latch
then opens on settled data, and each input is selected only in a half period in which it is
stable.

==================  ================================  ==================================
Half of ckp         Output                            Word launched on the ckp rise k
==================  ================================  ==================================
low, after rise k   B(k), straight                    leaves first
high, after rise    A(k), held in the delay latch     leaves second
k + 1
==================  ================================  ==================================

The output order in time is therefore B(k), A(k), B(k+1), A(k+1), and so on. The bit-order table
must use this order for both tree stages. The benches check it, since they compare the output with
the pair (B(k), A(k)) at one common latency and find no error.

The selector runs on two units into 520 ohm, so that the 8 Gb/s output drives the final mux's
input latch with clean edges. Its clock followers carry 250 uA each. A stage draws 1.68 mA.

Divider
-------

``cml_div2`` is a master and a slave latch in a loop with one inversion, so q toggles on every
rising edge of ckp. The core latches run on two units each, which the 8 GHz input of the first
divider needs. The reset input is CML, and the divider is held while rstp is above rstn.

The latches of the divider are a local variant, ``cml_div2_latch``, with a set device beside the
clock pair. When its base is the highest of the three, it takes the tail current and pulls qn low
through a cascode whose base sits at vcc, which keeps the set device under 1.6 V of V_CE while it
is off. The set levels hang from a node one V_BE under the higher of the two clock inputs, so a
set stands about 0.11 V above the clock pair when asserted and 0.17 V under it when released,
also while the clocks cross. A set taken straight from the 0.3 V reset would leave only 0.15 V to
the clock crossing, and the clock-edge glitches of the reset line would reach the latches. The
clock pairs get their clock through a 220 ohm drop, 0.11 V under the set level.

Without the reference nothing draws on the set level, which then rose to within a small V_BE of
vcc, and the latch tails stood at 1.35 to 1.36 V, over the LV rating. A 10 uA rhigh bleed on the
set level and a 5 uA one under each latch tail (under 2 % of a unit) give the highest base a real
V_BE, and the tails stay near 1.08 V at tt.

The reset reaches the core through a retimer of two more latches on the divider's own clock. Both
retimer latches are set directly by rstp, so ro asserts without a clock edge. That matters because
the clock of every divider after the first stops while the divider before it is held. The release
reaches ro on the first ckp rise after rstp falls, and then releases the core, which holds m = 0
and q = 0. The master opens on the following low half, and q rises on the second ckp rise after
rstp falls. ro leaves on rop and ron for the next divider.

In the chain of three from the 8 GHz clock, with k the first 8 GHz rise after the release, the
4 GHz output first rises 21 ps after rise k + 1, the 2 GHz output 47 ps after rise k + 3 and the
1 GHz output 70 ps after rise k + 7. Every 2 GHz edge therefore follows a 4 GHz rise, and every
4 GHz edge an 8 GHz rise, which is the relation that the 2:1 stages need between their inputs and
their clocks.

A divider draws 3.77 mA: 1.16 mA in its core, 0.58 mA in the retimer, 1.0 mA in the clock
followers and about 1.1 mA in the two set generators.

Levels and power
----------------

The lowest tail drain at vcc = 2.375 V is 0.41 V, under a divider core latch while its clocks
cross, and a unit needs 0.3 V. The highest voltage across any MOS terminal pair is 0.91 V (fast
corner), well inside the 1.32 V rating, because the followers sink into resistors and only the
tails are MOS. No HBT reaches the 1.6 V V_CE limit in any run, and ngspice prints no
safe-operating-area warning for any of the cells.

=================  ===========  =====  ========  ============================
Cell               Current      Count  Total     Power plan
=================  ===========  =====  ========  ============================
cml_dff            1.09 mA      8      8.7 mA    8 mA
cml_mux2           1.68 mA      6      10.1 mA   19 mA
cml_div2           3.77 mA      3      11.3 mA   13 mA with the clock fan-out
=================  ===========  =====  ========  ============================

The clock fan-out buffers are not designed here, and the 1.7 mA left of the divider budget is
all that remains for them.

Testbenches
-----------

Each bench is a Python script in ``benches/cml/`` that builds its deck with ``wachtel.spice``,
drives the cell from CML sources behind a real source impedance (1150 ohm for data, 300 ohm for
clocks, 25 ps edges) and loads it with its next stage. Run them as ``python3 benches/cml/dff.py``.
``CORNER=slow`` or ``CORNER=fast`` selects another corner, and ``CML_VCC=2.375`` runs the typical
corner at the low supply. Each prints its figures as ``name = value`` lines.

=====================  =====================================================  ==============================
Bench                  What it runs                                            Load
=====================  =====================================================  ==============================
``latch.py``           PRBS7 at 2 Gb/s that changes while the latch holds      a second latch
``dff.py``             PRBS7 at 2 Gb/s centred on the rising edges, then the   a cml_mux2
                       window search (23 short runs)
``mux2.py``            two PRBS7 streams, 2 x 2 Gb/s on 2 GHz and 2 x 4 Gb/s   a cml_mux2 at 4 GHz, and the
                       on 4 GHz, launched 30 ps after the ckp crossing         final mux
``div2.py``            three dividers from 8 GHz, the reset released 36 ps     the next divider, a fan-out
                       and 86 ps after a clock rise                            buffer input, cml_to_cmos
=====================  =====================================================  ==============================

Results
-------

All figures are from the schematic at the typical corner (tt, vcc = 2.5 V, 27 C), with the
estimated wire loads in the cells.

=========================================  ===================  ========  ====
Figure                                     Value                Bench     CPU
=========================================  ===================  ========  ====
latch bit errors                           0 of 47              latch.py  13 s
latch swing, single ended                  308 mV               latch.py
latch clock to output                      17.4 ps              latch.py
flip-flop bit errors                       0 of 47              dff.py    55 s
flip-flop clock to output                  20.6 ps              dff.py
flip-flop setup edge                       -18.1 ps             dff.py
flip-flop hold edge                        -6.8 ps              dff.py
flip-flop window                           11.3 ps              dff.py
4 Gb/s bit errors                          0 of 90              mux2.py   61 s
4 Gb/s eye opening                         610 mV               mux2.py
4 Gb/s UI, ckp high and low halves         249.8 and 250.5 ps   mux2.py
4 Gb/s UI, narrowest and widest            249.1 and 250.9 ps   mux2.py
8 Gb/s bit errors                          0 of 122             mux2.py
8 Gb/s eye opening                         617 mV               mux2.py
8 Gb/s UI, ckp high and low halves         124.6 and 125.6 ps   mux2.py
8 Gb/s UI, narrowest and widest            124.2 and 125.8 ps   mux2.py
divider periods                            250, 500, 1000 ps    div2.py   81 s
4 GHz first rise after the capturing edge  146.5 ps, both runs  div2.py
2 GHz first rise                           421.9 ps, both runs  div2.py
1 GHz first rise                           944.7 ps, both runs  div2.py
largest start difference of the releases   0.02 ps              div2.py
output edges while held                    0                    div2.py
=========================================  ===================  ========  ====

The eye opening is the inner eye of the differential output at the best phase, over all bits
compared. The setup and hold edges are offsets of the data crossing from the clock crossing at
the flip-flop's pins, so the data must be settled from 18.1 ps before the clock crossing until
6.8 ps before it.

The same benches ran at the slow corner (ss, 105 C, 2.375 V), at the fast corner (ff, -40 C,
2.625 V) and at vcc = 2.375 V at the typical corner, with no bit error and the same start phase
for both releases in every run. At the slow corner the flip-flop window grows to -22.3 to -6.7 ps
and its clock to output to 27.8 ps.

Simulation notes
----------------

At 90 C and above, ngspice 45 failed to converge at a clock breakpoint in the latch bench when
the step was allowed to reach 2 ps. The failing device was always a conducting hold transistor,
whose base-collector junction is forward biased by the swing, and the failure went away when the
model's quasi-saturation terms were switched off in a copy of the model. The benches therefore
hold the step to 1 ps. A deck that carries many of these latches at the slow corner should do the
same.

Code-step bench
===============

The modulation DAC, the emphasis slices and the termination each change their code while the
slice runs, and a code step must move no tail current outside its own block by more than 0.5 %,
while the block's own current settles within 20 ns. The code-step bench puts the output stage and
three of its neighbours on one bias cell, steps each code once with the data held, and reads the
current of every block.

The deck
--------

``benches/code_step.sp`` is a plain ngspice deck. ``benches/code_step.py`` swaps in the corner's
model section and the cell netlist (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` under signoff),
runs it once and reads the raw file. The deck holds:

* the bias cell with its 100 uA reference, every block biased from its own output;
* the output stage as in the blocks decks: a code_shift for every code bit, the predriver, the
  driver, the termination, the pad inductors, the pads and the channel with its far-end pads
  and 100 ohm load;
* the final mux, which carries the largest tail outside the output stage (39 units on 200 uA)
  and whose ``ifm`` output sits beside ``ipd``, ``imod`` and ``iemp`` on the bias cell's row;
* the I clock buffer (14 units on 100 uA), the next largest tail, driving the final mux's I
  clock;
* one 4 GHz cml_mux2 (3 units on 25 uA), the smallest current that feeds the final mux, driving
  its A input.

The data are static. With I high and Q low the final mux passes its A input, the cml_mux2's B
input, so the predriver sees the final mux's 100 ohm loads as its source with ``dp`` high. The
remaining clock and data inputs come from DC sources behind 50 ohm. Every block takes vcc through
a 0 V source of its own, and the code shifters share one.

Every code bit is a vdd-level edge of 100 ps into its code_shift:

==========  ===========  ===================  ========================================
Time        Step         Bits that change     Held for
==========  ===========  ===================  ========================================
5 ns        modulation   m0 to m4 off, m5 on  40 ns (31 to 32)
45 ns       modulation   m0 to m4 on, m5 off  40 ns (32 to 31)
85 ns       emphasis     e4 on                120 ns (3 to 4)
205 ns      termination  c0 to c4 off, c5 on  40 ns (31 to 32)
==========  ===========  ===================  ========================================

The emphasis step is held longer because ``nemp`` needs more than 40 ns to recover. The
operating point is found under KLU with node sets on the bias nodes and on every code_shift
latch, because Newton found none for the final mux without them.

What it reads
-------------

The tail current of each block is its supply current, except inside the driver, whose vcc feeds
only the dump. There the deck sums the drain currents of the devices on each bias node:

===============  ==============================================================
Block            Current read
===============  ==============================================================
modulation       floor, DAC units and bleed keepers (every device on ``nmod``)
emphasis         keep, tail, compensation and bleed units of the seven slices
predriver        its vcc, which also carries the driver's base currents
final_mux        its vcc
clock_buffer     its vcc
cml_mux2         its vcc
===============  ==============================================================

The stepped block's own current is the current that the DAC delivers to the main tail (floor and
on switches) for a modulation step, the emphasis block's sum for the emphasis step, and the
termination's current into the p pad for the termination step. The termination takes no bias, so
every biased block counts as another block for its step.

For each step the bench takes the mean over the 2 ns ahead of it as the level before, and the
mean over the last 5 ns of the hold as the final level (``wachtel/settling.py``):

* The disturbance of a block is its largest departure from the level before, anywhere in the
  hold, in percent of that level. The figure is the worst over the blocks other than the
  stepped one.
* The settling time runs from the code edge until the stepped current stays within 1 % of its
  change. The band is never narrower than 0.01 % of the current, a fiftieth of the 0.5 % limit.
  Only the termination step, which changes its current by about 0.2 %, uses that floor.
* The glitch is the largest excursion of the differential pad voltage past the span between its
  levels before and after a modulation step.

Figures
-------

``CORNER=NAME python3 benches/code_step.py`` (or ``make code_step CORNER=NAME``), schematic with
estimated wire loads, on the cells with their own safe state without the reference (cascoded
clock buffer and predriver tails with the 400 um predriver cascode, resistor-fed final mux
followers, the driver's lift):

==============================================  ========  ========  ========
Figure                                          tt        slow      fast
==============================================  ========  ========  ========
mod_disturbance_pct (emphasis block)            0.334     0.365     0.407
modulation settling, 31 to 32, ns               20.6      22.7      17.6
modulation settling, 32 to 31, ns               25.5      30.3      21.7
mod_settle_ns                                   25.5      30.3      21.7
modulation step, uA                             198.4     183.7     213.1
differential step at the pads, mV               5.04      5.70      4.29
glitch_mv                                       71.9      74.0      75.7
emp_disturbance_pct (modulation block)          0.408     0.575     0.893
  same, DAC units and floor without keepers     0.266     0.306     0.634
  predriver                                     0.160     0.205     0.420
emp_settle_ns                                   57.9      73.4      47.1
emphasis step, uA                               569       594       617
term_disturbance_pct (emphasis block)           0.456     0.708     0.520
  modulation block                              0.154     0.243     0.178
term_settle_ns (band 1.28, 1.24, 1.31 uA)       28.3      34.7      21.6
disturbance_pct                                 0.456     0.708     0.893
settle_ns                                       57.9      73.4      47.1
CPU, s                                          89        112       91
==============================================  ========  ========  ========

Before the cells changed, the same bench gave disturbances of 0.456, 0.707 and 0.899 % and
settling times of 57.9, 73.4 and 47.1 ns. No figure moved by more than 0.7 ns or 0.013 points.

The final mux, the clock buffer and the cml_mux2 moved by 0.024 % at most at any step and
corner, and the predriver by 0.42 % at most. Every disturbance over the 0.5 % limit is one block
of the driver moving the other.

Against the rule, the modulation step keeps every other block within 0.5 % at every corner, and
its current settles in 18 to 30 ns. The step back to 31 takes 21.7 to 30.3 ns, over 20 ns at
every corner. The emphasis step moves the modulation block by up to 0.89 % and settles in 47 to
73 ns. The termination step moves the emphasis block by up to 0.71 % and settles in 22 to
35 ns. The causes are given under *Output stage* in the failures page.

The larger glitch of the two modulation steps is 72 to 76 mV against a step of 4.3 to 5.7 mV.
Every code_shift has the same output inverters, while the switch gates behind m4 and m5 are up to
64 times wider than those behind m0, so the segments and the low bits change at different times.
The bench does not read the bit edges themselves.

The supplies are ideal sources, so no coupling through the supply or ground network is in
these figures. The lane has not been run with a code step inside its window.

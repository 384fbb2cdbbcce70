Final mux and 8 GHz clock buffers
=================================

The last serializer stage is a half-rate 2:1 mux on the 8 GHz in-phase clock. It takes two
8 Gb/s streams, A and B, that change together, and sends A and then B in each clock period to
make 16 Gb/s. Two clock buffers bring the bench's quadrature clocks on chip, one for I and one
for Q. Every figure on this page is from the schematic, with the PDK's default junction areas
and the wire loads written into the cells.

Clock buffers
-------------

``clock_buffer`` is a single HBT pair with resistive loads. Its inputs are terminated by 50 ohm
of rppd a side to a centre tap, and the centre tap returns to vcc through a 0.6 pF cap_cmim. The
source therefore sets the common mode. Had we terminated each pin to vcc, a pin held at vcc -
0.3 V would draw 6 mA from vcc, which is 12 mA for the two buffers, more than the buffers
themselves.

The bench must drive each pin pair as follows.

===========================  ==========================================================
Quantity                     Value
===========================  ==========================================================
source                       50 ohm a side, DC coupled
open-circuit levels          vcc + 0.15 V and vcc - 0.45 V a side (1.2 Vppd)
levels at the pins           vcc and vcc - 0.3 V, common mode vcc - 0.15 V
edges                        20 ps, 0 to 100 %
phase                        ck8q lags ck8i by a quarter period (31.25 ps)
===========================  ==========================================================

In the lane the final mux's select pins (ckip, ckin) take Q inverted and its retiming pins take
I, because the 4 GHz stage runs on the divider chain from I and its outputs change too early
for a select on I at the fast corner (*The transistor lane*, section Final mux clocks).

The pair's bases sit at CML level, so its emitters are one V_BE under vcc, 1.64 V when fast.
A 122 ohm rppd between the emitters and the tail drops 0.46 V, which keeps the tail drain under
the 1.32 V rating. An emitter follower in front of the pair would have avoided this, but the off
transistor would then see two V_BE (1.75 V) from collector to emitter, above the 1.6 V limit.

Final mux
---------

The mux holds three series-gated latches and a selector, all of HBT CML with unit NMOS tails.
Two follower pairs, one for I and one for Q, shift the clocks down by one V_BE for the lower
pairs. A is passed by latch LA, which is transparent while Q is low. B goes through LB1, also
transparent while Q is low, and then LB2, transparent while Q is high. The selector sends A
while ckip is high and B while ckip is low.

Here is one clock period at tt, with times at the mux pins and I rising at 0 ps. Q rises at
29 ps and falls at 91 ps. The bench's nominal launch changes A and B at about 74 ps.

1. At 74 ps, A and B change while Q is high, so LA and LB1 still hold the previous pair, and
   LB2 passes the previous B.
2. At 91 ps, Q falls. LA and LB1 open and pass the new A and B, and LB2 holds the previous B,
   which the selector is sending.
3. At 125 ps, I rises, and the selector sends A, which has been steady since about 100 ps.
4. At 154 ps, Q rises. LA and LB1 capture the pair, and LB2 opens and passes B.
5. At 187.5 ps, I falls, and the selector sends B, which has been steady since about 165 ps.

A is thus released on the Q falling edge and B on the next Q rising edge, 62.5 ps later, and
each changes about a quarter period before the I edge that selects it. The output carries A and
then B of each launched pair, one UI apart, 8 ps after the I edges. The inputs may change at any
time from just after a Q rising edge, when the latches have captured the previous pair, until A
can still settle before the next I rising edge. This gives a launch window of nearly a whole
clock period.

Sizes
-----

=====================  =============================  ==========  ===============================================
Part                   Devices                        Current     Reason
=====================  =============================  ==========  ===============================================
clock buffer pair      npn13G2 Nx=2                   3.9 mA      peak fT of Nx=2 lies at 3 to 6 mA
clock buffer load      rppd 82 ohm                               0.31 V swing
clock buffer drop      rppd 122 ohm                              tail drain under 1.32 V
clock buffer cascode   HV NMOS 250 um, gate 0.7 vcc              holds the tail drain under 1.32 V with no
                                                                 reference; 50 kohm bleed at its source
clock followers        npn13G2 Nx=1, rppd 670 ohm,    0.8 mA a    Q drives three clock pairs; the resistor keeps
                       LV NMOS tail                   side        the tail's drain under 1.32 V
latch                  npn13G2 Nx=1, rppd 240 ohm     1.3 mA      0.3 V swing, 10 ps into the selector's bases
selector data pairs    npn13G2 Nx=1                   3.2 mA      Nx=1 is at its fT peak at 3 mA
selector clock pair    npn13G2 Nx=2                              40 mV less V_BE, so the tail keeps 0.36 V at
                                                                 2.375 V and -40 C
selector load          rppd 100 ohm                              0.3 V swing, 6 ps with the predriver's 30 fF
=====================  =============================  ==========  ===============================================

Every tail is the unit NMOS on the block's own ``nbias``. The final mux makes its node from
200 uA of the bias cell (``ifm``) with 300 fF of decoupling, and each clock buffer from 100 uA
(``icki``, ``ickq``) with 150 fF. The power plan gives the mux with its latches about 10 mA and
the two clock buffers about 8 mA at 2.5 V.

Results
-------

``benches/clock_buffer.py`` drives both buffers from 50 ohm sources, loads I with the final
mux, two follower pairs standing in for the cml_div2 clock input and one for each reset
retiming latch, and loads Q with the mux. ``benches/final_mux_window.py`` adds 8 Gb/s data from
ideal sources behind 200 ohm, with 20 ps edges. A is 64 bits of PRBS7 and B the same sequence
64 bits further on, so that a swap of A and B shows as errors. The bench loads the output with
30 fF a side and a follower pair at 4 mA a side, and moves the launch by -20 to +20 ps around
its nominal. Both benches place the bias cell on 100 uA and a supply of its own, and feed the
buffers and the mux from their outputs. The clock loads' tails take their gate from a copy of
the reference on the bias cell's ``imod`` output, which no other block of these decks uses. The
window bench prints the mux's ``nbias`` beside its figures.

The table below comes from ``CORNER=NAME python3 benches/clock_buffer.py`` (swings, duty and
quadrature errors) and ``CORNER=NAME python3 benches/final_mux_window.py`` (the rest), schematic,
with each block on its own bias, the clock buffers' tails cascoded for the safe state without
the reference, and the mux's clock followers on their LV tails.

UI widths are read at the zero crossings of the differential output, as the time between
crossings less any whole UIs beyond the first. Bits are sampled in the middle of each half
period of the buffered I clock, delayed by the selector's own delay, and compared with A and B
at one common latency.

=============================  ==========  ==========  ==========
Figure                         tt          slow        fast
=============================  ==========  ==========  ==========
swing_i_mv                     334         329         337
swing_q_mv                     338         332         341
duty_error_i_ps                0.00        0.00        0.00
quadrature_error_ps            -2.5        -2.8        -2.2
ui_min_ps                      62.45       62.38       62.47
ui_max_ps                      62.55       62.60       62.54
errors (610 bits)              0           0           0
slot_min_mv                    324         316         325
i_mux_ma                       11.3        10.6        12.0
i_clock_buffers_ma             7.9         7.3         8.6
tail_drain_min_v               0.60        0.51        0.64
tail_drain_max_v               1.01        0.92        1.12
vbc_max_v                      0.44        0.42        0.44
soa_warnings                   0           0           0
=============================  ==========  ==========  ==========

These runs were made with the followers back on their tails. Against the last sign-off run
before the cells changed (ui_min_ps 62.38 and ui_max_ps 62.59 at slow, no error), the UI widths
have not moved. The highest tail drain is the followers' (1.12 V at fast), the highest forward
V_BC is at the mux's data inputs (``ap`` against ``xmux.san``), which the bench
drives from its own sources. The clock followers' junctions stay at 0.22 V or less.

With the slow corner's process at 2.375 V and -40 C, a case outside the locked corners, the
window bench also ran without error, with 0.36 V left on the selector's tail. That run was made
while every tail sat on the shared vbn and has not been repeated.

We also bisected the launch window at tt with runs of 32 bits a stream, which the bench does not
repeat. The launch can move from 34 to 132 ps after the I source's rising crossing without a bit
error, and from 34 to 124 ps every output UI stays within 1 ps of 62.5 ps. The nominal of 80 ps
lies near the middle of the latter.

Notes
-----

The sources start at their common mode. A clock that starts unbalanced heats one transistor of
each pair, and the HBT's thermal time constant of about 5 ns then shows as a duty-cycle error
of 0.6 ps over the whole run.

Q arrives 2.5 ps early because the I buffer carries more load. This moves the launch window
but not the output UIs, which only I sets.

The inputs of every pair with its base at CML level see up to 0.40 V of forward V_BC at the
slow corner, as in every single-level CML input on this chip.

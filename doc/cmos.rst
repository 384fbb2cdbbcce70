CMOS serializer cells
=====================

The CMOS part of the serializer takes the 64 lines of 250 Mb/s from the logic and hands eight
2 Gb/s streams to CML. Sixteen ``cmos_mux4`` stages make 1 Gb/s, eight ``cmos_mux2`` latch muxes
make 2 Gb/s, and eight ``level_shift`` cells carry the result up to CML levels at vcc. The clocks
come from the 1 GHz CML clock of the last ``cml_div2``. ``cml_to_cmos`` turns it into a vdd
clock for the 2:1 muxes and the first ``cmos_div2``, and three ``cmos_div2`` make 500, 250 and
125 MHz (word_clk). The logic is sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um on vdd. The two
cells that touch vcc use HBTs and unit tails, each on a bias node of its own that it makes from
its 25 uA of the bias cell (``ibias``).

We sized the logic from delay. A fan-out-of-4 inverter takes 66 ps at tt, 92 ps at the slow
corner and 48 ps at the fast corner in this kit, so a 1 GHz half period holds about seven gate
delays at tt and five at the slow corner. The HBT stages are sized from their current: at 250 uA
an npn13G2 has a gm of 9.6 mS and about 100 ohm of follower output resistance.

Two rules run through all the cells. Clock phases come in pairs from an inverter and a pass gate
sized to the same delay, so that rising and falling outputs see the same clock delay. And no
stacked node may float while the data beside it changes, because the gate coupling then pumps
it above vdd. Keepers are therefore weak static inverters, and in the muxes, whose inputs change
while they are deselected, every latch and select is a pass gate fed by a static inverter.

Clock conversion
----------------

``cml_to_cmos`` (``inp inn out vcc vdd vss ibias``) first takes each input one V_BE down with an
emitter follower. A gain pair of npn13G2v turns the 0.3 V swing into about 0.8 V across 2.7 kohm
loads at vcc. Each load then goes two V_BE down (a follower and a diode-connected npn13G2), which
puts it between 0.15 and 0.88 V, and a pair of cross-coupled inverters squares both sides. A
two-stage buffer drives ``out``, in phase with ``inp``.

===============================  ======================  ==============================================
Part                             Size                    Reason
===============================  ======================  ==============================================
input followers                  npn13G2, one unit each  250 uA, fT far above 1 GHz
follower pull-downs              rppd 6.4 kohm           250 uA at 1.6 V; an LV tail here rose to
                                                         1.92 V of drain without the reference
gain pair                        npn13G2v, one unit      the off side sees 1.8 to 1.9 V of V_CE, above
                                                         the 1.6 V of npn13G2
gain loads                       rppd 2.7 kohm           0.78 V of swing at the 290 uA that a unit
                                                         carries at 0.7 V of drain
shift followers                  npn13G2v, one unit      their V_CE is swing plus V_BE, 1.61 V when cold
shift diodes                     npn13G2, one unit       second V_BE; both track vcc and temperature
squaring inverters               2 um P, 2 um N          trip point near the middle of the 0.15 to
                                                         0.88 V swing, sets the duty cycle
output buffer                    6/3 um, then 18/9 um    eight cmos_mux2 clock pins, one cmos_div2 and
                                                         40 fF of wire
===============================  ======================  ==============================================

The cell draws 3.4 mW at tt from both rails (cmos_blocks bench), most of it at vcc. It is DC
coupled, so it also passes a static level, for example a reset.

Dividers
--------

``cmos_div2`` (``ck rst_n q qb rsto_n vdd vss``) is a static master-slave toggle flip-flop of
clocked inverters, with a release flop in front of it. rst_n clears the release flop at once,
and its low output clears the toggle flop, so a low rst_n holds the divider without a clock. The
release flop captures a rising rst_n on the next falling edge of ck. The toggle flop starts on
the rising edge after that, which leaves half a period of recovery time.

The release flop's slave is a pass-gate latch, as in the muxes. With a clocked inverter of two
1 um PMOS in series there, the release node rose to only 0.70 V in each low half of ck at the
slow process, 1.14 V and -40 C, and the keeper pulled it back, so no divider ever left reset.

q is low in reset and rises on the first rising edge of ck after the release. rsto_n carries the
release flop's output to the next divider, whose clock is this divider's q. That divider is
released on the first falling edge of q and starts on the next rising edge. With R(k) the k-th
rising edge of the 1 GHz clock after rst_n rises, the chain starts as follows:

=======  ==========================================================
Edge     Event
=======  ==========================================================
F(0)     first divider released (falling edge between R(0) and R(1))
R(1)     ck500 rises for the first time
R(2)     ck500 falls, second divider released
R(3)     ck500 and ck250 rise
R(5)     ck250 falls, third divider released
R(7)     word_clk rises for the first time
=======  ==========================================================

Every edge of ck250 therefore comes with a rising edge of ck500, which is what the 4:1 stage
relies on. rst_n must not rise within a few tens of picoseconds of a falling edge of the 1 GHz
clock, or the first divider may start a period late. The chain's CML reset retiming keeps it away
from there.

q comes from a static inverter (12 um P, 8 um N) fed by the slave, and it carries sixteen 4:1
clock pins and 60 fF of wire. Its edges come 193 and 200 ps after ck at tt. Driving q straight
from the clocked slave would save a gate, but the clock would then push q 90 mV above vdd each
time the slave closes.

4:1 stage
---------

``cmos_mux4`` (``d0 d1 d2 d3 ck250 ck500 y vdd vss``) is two levels of latch muxes. The first
level runs on ck250 and turns (d0, d2) and (d1, d3) into two 500 Mb/s streams. The second runs
on ck500 and interleaves them. At each level one input passes straight to the select stage, the
other waits half a period in a latch, and both must change in the half period in which the
straight input is not selected. The words change while ck250 is high. In the bench they change
about 1 ns after the rising edge of ck250, which is where the logic launches them.

The second level selects through pass gates (4 um P, 2 um N) from two static inverters, and y
carries the ``cmos_mux2`` input and 20 fF of wire. ck500 enters through one small inverter,
which keeps each stage's load on the divider at 6 fF, and the two phases come from an inverter
and a matched pass gate. The first level uses ck250 and its inverse directly, because its
outputs have a whole half period of slack.

2:1 latch mux
-------------

``cmos_mux2`` (``a b ck y vdd vss``) passes a straight and holds b in a latch that is
transparent while ck is low. Pass gates drive y with a while ck is low and with the held b while
ck is high. a and b come from two 4:1 stages and change together while ck is high.

The 4:1 outputs arrive about 380 ps after the rising edge of the 1 GHz clock at tt, most of it
in the first divider. Three inverters in the clock path of ``cmos_mux2`` therefore put its
select edges about 170 ps after ck, which centres the arriving data in the window. This delay
and the arrival are both CMOS delays, so they grow together at the slow corner.

Bit order
---------

Within a word on a 4:1 stage, y sends d0, d1, d2 and d3 in that order:

=============================  ======  ======  =====
Slot on y (1 ns)               ck250   ck500   Bit
=============================  ======  ======  =====
from a fall of ck500           low     low     d0
from the next rise             high    high    d1
from the next fall             high    low     d2
from the next rise             low     high    d3
=============================  ======  ======  =====

d0 starts at the falling edge of ck500 that follows the fall of ck250. A word that changes while
ck250 is high, between R(3) and R(5), leaves as d0 from R(6), d1 from R(7), d2 from R(8) and d3
from R(9), each slot starting about 380 ps after its 1 GHz edge at tt.

``cmos_mux2`` sends a first, from the falling edge of ck that follows the change of its inputs,
and b from the next rising edge. The slot of a 4:1 stage from R(k) to R(k+1) therefore leaves
the 2:1 mux as a in the second half of that period and b in the first half of the next. For two
4:1 stages A (on a) and B (on b) the 2 Gb/s order is A.d0, B.d0, A.d1, B.d1, A.d2, B.d2, A.d3,
B.d3. The mux4 bench reads the first input of ``cmos_mux2`` from the bit-order table, builds its
eight streams from one PRBS7 sequence in this order, and checks that both rates carry it at the
designed latency.

Level shifter
-------------

``level_shift`` (``in outp outn vcc vdd vss ibias``) steers two units (500 uA) between two 600 ohm
rppd loads at vcc, so outp is high at vcc less 19 mV and low about 0.3 V under it. outp is high
when in is high. The switching pair is npn13G2 with its bases driven from vdd, one inverter for
one side and a matched pass gate for the other. The emitters then sit one V_BE under 1.2 V
(0.38 V), which is enough for a unit tail at every corner. npn13G2 cascodes with their bases at
0.8 vcc hold the pair's V_CE near 0.8 V, because without them the pair would see 1.85 V. A
40 kohm bleed from each cascode emitter keeps the off cascode conducting. Without it the emitter
drifted up during a long run of equal bits, and the pair reached 1.8 V of V_CE when it turned on
again.

Each shifter draws 0.57 mA at vcc, 4.6 mA for eight.

Testbenches
-----------

Both benches build their decks with ``wachtel.spice``, run at the corner that ``CORNER`` names
(or signoff's), place the ``bias`` cell on 100 uA and feed each cell at vcc from its own output
(``ic2c``, ``ils0``, ``ils1``), and print ``name = value`` lines. Edge timing comes from
``wachtel/edge_timing.py`` (crossings, the latch-mux window and the duty cycle) and the eye from
``wachtel.eye``.

``benches/mux4.py`` is the sign-off bench. The 1 GHz CML clock comes from 50 ohm sources with
40 ps edges into ``cml_to_cmos``, three ``cmos_div2`` make the slower clocks, and rst_n rises at
10.45 ns. Eight PRBS7 streams at 250 Mb/s, from 300 ohm sources with 40 ps edges and timed from
the release, feed two ``cmos_mux4``, and their outputs drive one ``cmos_mux2``. The product's
other clock pins (seven ``cmos_mux2`` on the 1 GHz clock and fourteen ``cmos_mux4`` on each
divider) are capacitors of their measured pin charge, and the level shifter behind the 2:1 mux
is its 3 fF input. The bench compares 256 bits on each 1 Gb/s output and 512 bits at 2 Gb/s
after settling, and fails when an output does not align at the designed latency. The margins run
from the data crossings at the ``cmos_mux2`` pins to its internal select clock (node ``ckt``),
setup to the falling edge and hold from the rising edge, worst case. The arrival is the median
delay from the 1 GHz clock's rising edge at the ``cmos_mux2`` pin. ``measure()`` returns the
figures as a dict for the lane script.

``benches/cmos_blocks.py`` runs ``cml_to_cmos`` with a ``cmos_div2`` and two ``cmos_mux2`` on its
output. One mux gets a 2 Gb/s PRBS7 line as two 1 Gb/s halves and drives a ``level_shift``, whose
eye is measured. The other sends a fixed 1010 pattern through a second ``level_shift``, which
gives the delay from the CML clock to CML data. Each shifter drives one HBT base with its unit
tail and 20 fF per side, the input of a ``cml_dff``. Those units and one more unit held at 0.3 V
take their gate from a copy of the reference on the bias cell's ``imod`` output, which no other
block of this deck uses. The real ``cml_dff`` left the slow corner
without an operating point in this deck. The bench also checks every MOS terminal pair against
its rating and counts the HBT safe-operating-area warnings.

Results
-------

All figures are from the schematic with the estimated wire loads. CPU is the ngspice time of one
run. The mux4 table comes from ``CORNER=NAME python3 benches/mux4.py`` with each block on its own
bias and the resistor-fed cml_to_cmos followers, and so does the cmos_blocks table from
``CORNER=NAME python3 benches/cmos_blocks.py``.

========================================  ========  ========  ========
mux4 bench (``benches/mux4.py``)          tt        slow      fast
========================================  ========  ========  ========
bit errors at 1 Gb/s, of 512              0         0         0
bit errors at 2 Gb/s, of 512              0         0         0
setup margin (ps)                         262       158       324
hold margin (ps)                          204       284       147
arrival after the 1 GHz edge (ps)         381       533       275
one 4:1 stage at vdd (mW)                 0.065     0.057     0.075
dividers and cml_to_cmos (mW)             3.93      3.33      4.69
CPU (s)                                   264       222       292
========================================  ========  ========  ========

The rows mux4_errors and mux4_bits hold the 1 Gb/s errors at 0 and the bits at 254 or more. At tt
the sixteen 4:1 stages draw 1.04 mW in all. The 2:1 window is tightest on the setup side at the
slow corner and on the hold side at the fast corner, with about 150 ps either way. Against the
runs on the shared vbn, the setup margin fell by 8 to 13 ps and the divider power by 0.3 to 0.55
mW. Those runs predate both the per-block bias and the resistor-fed followers, so these figures do
not tell the two changes apart. At slow_cold (``CORNER=slow_cold python3 benches/mux4.py``, the
slow process at -40 C that the cold mux4 rows hold) the bench compared 512 bits at each rate with
no error, with 153 ps of setup and 286 ps of hold margin, and its clock duty cycle at the
``cmos_mux2`` pins was 46.9 % (280 CPU s). No row holds this bench's duty cycle. The ck1_duty row
reads ck1 in the boundary bench at tt, slow and fast.

===========================================  ===========  ===========  ===========
blocks bench (``benches/cmos_blocks.py``)    tt           slow         fast
===========================================  ===========  ===========  ===========
CMOS clock duty cycle                        48.6 %       48.2 %       49.1 %
cml_to_cmos delay (ps)                       192          255          144
CML clock to CML data, rise and fall (ps)    480, 449     662, 625     352, 328
cml_to_cmos power, both rails (mW)           3.43         2.88         4.12
level shifter bit errors, of 131             0            0            0
level shifter eye height (mV differential)   598          618          571
level shifter eye width (UI)                 0.94         0.92         0.95
level shifter delay (ps)                     62           90           43
level shifter swing, single ended (mV)       310          320          294
level shifter high level under vcc (mV)      18.8         18.3         19.7
level shifter current at vcc (mA)            0.58         0.54         0.63
bias node (V), unit at 0.3 V of drain (uA)   0.543, 252   0.594, 240   0.497, 262
worst MOS pair, 2.5 V rail cells / rating    0.95         0.91         0.99
worst MOS pair, vdd logic (V)                1.31         1.25         1.38
HBT safe-operating-area warnings             0            0            0
CPU (s), whole bench                         51           49           56
===========================================  ===========  ===========  ===========

The eye is that of the 2 Gb/s line after a ``cmos_mux2`` and the level shifter, so its width
includes the mux's half-period mismatch from the clock duty cycle. The bias node row is the
``nbias`` node inside the shifter whose eye the bench reads (``shifter_nbias_v``), with the unit's
current beside it (``unit_tail_ua``). Against the runs on the shared vbn, the converter draws
0.29 to 0.56 mW less and is 14 to 29 ps faster, and the duty cycle moved by at most 1 point.

Open points
-----------

At the fast corner (vdd = 1.26 V) the vdd logic overshoots vdd and undershoots ground by about
60 mV at its edges, so a pair in ``cmos_mux2`` reaches 1.38 V for a few picoseconds, over the
1.32 V rating. At tt the worst pair is 1.31 V. The two cells on the 2.5 V rail stay inside the
rating at every corner, with the base drivers of the level shifter at 0.99 of it when fast.

From the CML clock to CML data the path through ``cml_to_cmos``, ``cmos_mux2`` and
``level_shift`` takes 347 to 690 ps over the corners. That 343 ps spread is more than the 250 ps
that the plan gave the CMOS path, and it leaves the ``cml_dff`` about 157 ps of the 500 ps UI in
which no corner has an edge.

The dividers' figure includes ``cml_to_cmos`` at both rails, and the lane deck contains one as
well, so the energy sum must count it once.

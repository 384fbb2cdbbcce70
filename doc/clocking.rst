Clocking and start-up
=====================

Every clock of the slice comes from the two 8 GHz phases, I and Q, which arrive on 50 ohm pins
and pass a ``clock_buffer`` each. Three ``cml_div2`` divide I down to 4, 2 and 1 GHz. A
``cml_to_cmos`` turns the 1 GHz pair into the vdd-level clock ck1, and three ``cmos_div2`` divide
that to 500 MHz, 250 MHz and word_clk at 125 MHz. Nothing else makes a clock, and no clock is
ever gated, because the logic itself runs on the 250 MHz clock of this chain.

.. code-block:: text

   ck8i_p/n --> clock_buffer --> c8i --+--> final_mux (retiming latches), reset retimer
                                       |
                                       +--> cml_div2 --> c4 --+--> 8 Gb/s cml_mux2
                                                              |
                                                              +--> cml_div2 --> c2 --+--> cml_buffer --> c2b --> 2 x cml_buffer --> c2r
                                                                                     |
                                                                                     +--> cml_div2 --> c1
   c1 --> cml_to_cmos --> ck1 --> cmos_div2 --> ck500 --> cmos_div2 --> ck250 --> cmos_div2 --> word_clk

   ck8q_p/n --> clock_buffer --> c8q --> final_mux (select, inverted)

=============  ==========  =====  ===============================================
Clock          Frequency   Kind   Used by
=============  ==========  =====  ===============================================
c8ip/c8in      8 GHz       CML    final mux retiming latches, reset retimer, first divider
c8qp/c8qn      8 GHz       CML    final mux select, inverted (31.25 ps ahead of I)
c4p/c4n        4 GHz       CML    8 Gb/s cml_mux2, second divider
c2p/c2n        2 GHz       CML    third divider, cml_buffer
c2bp/c2bn      2 GHz       CML    4 Gb/s cml_mux2 (inverted), the retimers' buffers
c2rp/c2rn      2 GHz       CML    retiming cml_dff (c2b inverted, two buffers later)
c1p/c1n        1 GHz       CML    cml_to_cmos
ck1            1 GHz       CMOS   cmos_mux2, first cmos_div2
ck500, ck250   500, 250    CMOS   cmos_mux4 stages, the logic (ck250)
               MHz
word_clk       125 MHz     CMOS   core word interface
=============  ==========  =====  ===============================================

Reset retiming
--------------

rst_n resets every divider directly. The logic cannot do it, because it runs on the divided
clocks and would never see an edge while it held them. Only one place in the chain sees the
release at an arbitrary time, and that is a ``cml_dff`` on the free-running I clock. From there on
every stage takes the release on a known edge of its own input clock, so the whole chain starts
in a phase fixed to the edge on which that flip-flop captured the release.

======  ===================================  ===============================  ======================
Stage   Input reset                          Retimed on                       Output reset
======  ===================================  ===============================  ======================
Xlsr    rst_n (vdd level)                    none, a level_shift to CML       rstlp/rstln
Xrr     rstln/rstlp                          rising c8i (cml_dff)             rs8p/rs8n
Xd4     rs8p/rs8n                            rising c8i                       rs4p/rs4n
Xd2     rs4p/rs4n                            rising c4                        rs2p/rs2n
Xd1     rs2p/rs2n                            rising c2                        rs1p/rs1n
Xr2c    rs1n/rs1p                            none, a cml_to_cmos              rst1_n
Xcd500  rst1_n                               falling ck1                      rs500
Xcd250  rs500                                falling ck500                    rs250
Xcd125  rs250                                falling ck250                    rs125
======  ===================================  ===============================  ======================

A ``cml_div2`` asserts its reset output as soon as its reset input is high, without a clock,
because every divider after the first has no clock while the one before it is held. The release,
however, goes through the two retimer latches and reaches the core on the first rise of the
divider's clock after its reset input falls, and the output rises on the second. A
``cmos_div2`` retimes its rst_n on a falling edge of its clock and rises on the next rising edge.
*CML logic cells* gives the divider's timing in detail.

Start-up check
--------------

``benches/startup.py`` runs the clock path of the lane (``lane.clock_section``) three times. Each
run starts from the DC operating point with rst_n asserted, as the lane does, and rst_n is
released at a different phase of the I clock. A release is taken at the middle of the rst_n
source's 50 ps edge, against a rising crossing of the I sources at the pins. The Q clock drives
only the final mux, which is not in this deck, so its sources and buffer are left out.

=====  ======================================  =========
Run    rst_n release                           Time
=====  ======================================  =========
1      a quarter period before a rising edge   0.92 ns
2      a quarter period after a rising edge    1.23 ns
3      on a rising edge                        1.07 ns
=====  ======================================  =========

The three releases lie at least 1.25 periods apart, so no two of them can be captured on the same
I edge. Each run finds the capture edge, which is the last rising crossing of c8ip - c8in before
rs8p - rs8n changes, and the first crossing after the release of every divided clock (c4, c2 and
c1 differentially at zero, ck1, ck500, ck250 and word_clk at vdd/2). If the chain starts in the
capture edge's phase, each first edge moves from one run to another by exactly as much as the
capture edge. A run halts on the first rise of word_clk, about 9 ns after the release.

=============================  ==========================================================  =========
Figure                         Meaning                                                     Limit
=============================  ==========================================================  =========
phase_error_ps                 largest deviation from that over all clocks and run pairs   3.125 ps
capture_edges_distinct         different ck8i edges on which the releases were captured    3
capture_grid_error_ps          largest distance of a capture move from whole periods       2.5 ps
held_edges                     divided-clock edges in the 0.5 ns before each release       0
=============================  ==========================================================  =========

A start on a wrong edge moves a clock by at least one 8 GHz period (125 ps). The phase limit of
0.05 UI sits 40 times below that and well above the run-to-run spread, which comes from the
interpolation of the crossings. The captures are crossings of one free-running clock, so a
capture move more than 0.02 period from a whole number of periods means a capture was
misidentified.

The bench fails, printing no figure, when a run fails, a block's bias node at t = 0 is more than
5 mV from a copy of the reference at the bias cell's own operating point, the reset is not
asserted at the retimer at a release, a clock does not start, or the cells change between the
runs. The predriver and driver are not in this deck, so their three bias outputs feed copies of
the reference (see the cells page). It uses a 5 ps maximum step. At tt that moved no first edge by more than 0.6 ps
against 1 ps steps, and the phase error by 0.002 ps, for less than half the CPU time. A 10 ps step
stopped on a time step too small in the clock buffer.

Operating point
---------------

Newton alone finds no operating point for the clock path at tt or the hot corners. The two
cml_to_cmos are the trouble: each has an inverter as the error amplifier of its common-mode
loop and a cross-coupled pair of squaring inverters, and from a flat first guess gmin and source
stepping end in NaN from an HBT's temperature limiter. Node sets on every block's bias node and
on the CML reset pairs did not help. Node sets on the converters' shift and loop nodes do.

We take those from a small deck, the bias cell and the two converters alone, with each input
held behind a 1 kohm source at the level of a resting divider output (c1p and rs1n at vcc -
0.31 V, c1n and rs1p at vcc), which is the state of the chain while rst_n is asserted
(``lane.converter_seed``). That deck costs about a CPU second, and at tt its converter nodes
agreed with the settled clock path within 1 mV. The lane's clock run, the start-up runs and
the boundary bench all start from it.

=============================  ======================  ======================  ===================
Clock run at tt (6 ns)         Sparse 1.3, optran      KLU, optran             KLU, seeded
=============================  ======================  ======================  ===================
start                          Newton fails, 300 ns    Newton fails, 300 ns    Newton from the
                               optran, 200 ps steps    optran, 200 ps steps    seed
CPU s, whole run               159                     127                     87
first ck1 rise after release   2.95722 ns              2.95722 ns              2.95719 ns
=============================  ======================  ======================  ===================

The seeded start found the operating point without an optran at tt, slow and fast. Where it
does not, the run is repeated with an optran of 300 ns and 200 ps steps from DC sources, then
with 50 ps steps, and the bias check confirms that the run starts settled.

Note that a DC point with the clocks stopped leaves every holding CML latch free to sit on either
side. From the seed, the slave latch of the reset retimer (Xrr) started with rs8 released, where
the optran had left it asserted. Both are true DC points, and the retimer takes the asserted
rst_n on the first rising c8i edge, 72.5 ps into the run, long before any release, so the
first ck1 edge after the release moved by only 0.03 ps.

Results
-------

The figures are from the schematic, with the estimated wire loads in the cells, from
``CORNER=NAME python3 benches/startup.py`` on the cells with their own safe state without the
reference (cascoded buffer and predriver tails with the 400 um predriver cascode, resistor-fed
cml_to_cmos and final mux followers, divider bleeds, the driver's lift), from the seeded start.
The crossings are in *Corner crossings*.

===========================  =========  =========  =========
Figure                       tt         slow       fast
===========================  =========  =========  =========
phase_error_ps               0.010      0.008      0.010
capture_edges_distinct       3          3          3
capture_grid_error_ps        0.012      0.011      0.013
held_edges                   0          0          0
word_clk first rise, ns      8.928      9.214      8.730
CPU s, whole bench           374        407        513
===========================  =========  =========  =========

The CPU figure covers the three runs and the iref case together, and by the run files' times
the iref case takes about three quarters of it. In the clean-clone CI run of commit d98e9ed the
bench took 462, 444 and 576 CPU s. The iref case used to solve its operating point at 0 A twice,
once in an op ahead of the run and again in the transient, 943 iterations each at tt. It
now takes the transient's alone, and ``CORNER=tt python3 benches/startup.py`` (schematic, on a
shared machine) printed every figure as before for 409 CPU s against 460 s. Of that, each
start-up run takes 48 to 61 s and the iref case 248 s: about 45 s for the operating point with
the reference, 43 s for the one at 0 A and the rest for 15 ns of transient over 5725 time points,
nearly all of it device evaluation. Before the cells changed, the three runs gave
0.009, 0.008 and 0.010 ps of phase error and the same first word_clk rises to the picosecond.

At every corner each clock starts the same number of 8 GHz periods after the capture edge in all
three runs. With the optran start the three runs had cost 268, 257 and 279 CPU s, and gave
phase errors of 0.021, 0.012 and 0.015 ps and first word_clk rises of 8.940, 9.236 and
8.734 ns. The first rises differ from those runs by 4 to 22 ps. The cause was not looked into,
and the lane's own clock run moved its first ck1 edge by only 0.03 ps between the two starts.

Missing reference
-----------------

Every tail of the slice copies iref, the clock buffers and the CML dividers included, so without
iref there is no clock, the logic never leaves reset and no register can be read. iref is
therefore a required input. What we must show on transistors is that the slice then sits in a
safe state: no clock starts, the pads rest at vcc, and no device is over its rating.

Without tail current every emitter rests a small V_BE under its base, and a CML input with no
current behind it rests at vcc. Left alone, that put 1.90 V of V_CE on the output cells and up to
1.92 V on the LV tails under followers (see *Design failures*, Missing iref). The cells now hold
their devices by themselves:

* The cml_to_cmos input followers sink into 6.4 kohm resistors, not tails. They keep their
  current without the reference, and no MOS hangs under them. The final mux's clock followers
  did the same into 1.85 kohm for a while, but the lane at tt then stopped on a time step too
  small in the I clock buffer (lane page), so they are back on their LV tails, which the
  reference case still finds at 1.89 V (below).
* The clock buffers, the c2b buffer and the predriver stand their LV tails on an HV NMOS cascode
  whose gate is a 0.7 vcc divider. A 50 kohm bleed at the cascode's source gives it a known
  V_GS when the tail carries nothing, so the LV drain then sits near 0.93 V (tt).
* In cml_div2 a 5 uA bleed under every latch tail and 10 uA on the set reference give the
  highest base a V_BE to drop, which keeps the tails near 1.08 V.
* In the driver, the node ``safe`` rises to 0.74 vcc through a 1 Mohm divider while ``imod``
  carries nothing. 4 um HV NMOS followers from vcc then lift the main tail and every slice
  emitter to 1.0 to 1.1 V (tt), which leaves about 1.4 V of V_CE on the output cells under
  pads at vcc and keeps the LV units on those nodes under 1.32 V. ``safe`` also pulls the DAC's
  dump down through its diodes. With the reference, a 200 um HV NMOS on ``imod`` holds ``safe``
  at a few mV and the followers stay off.

With the reference present these parts cost little. Counted from their values at the tt levels,
the cascode gate dividers draw 10 uA each (five buffers), the cascode source bleeds about 13 uA
each (five buffers and the predriver), the divider bleeds about 30 uA a divider (three) and the
driver's ``safe`` divider 10 uA, about 0.23 mA in all. At 2.5 V and 16 Gb/s that is 0.04 pJ/bit
against the 30 pJ/bit of the energy row. The resistor-fed followers carry the 250 uA and 0.8 mA
that their tails carried at tt, but their current now follows vcc and temperature. The energy
row itself is judged on the lane.

The start-up bench checks this in a fourth run with iref at 0 A. The deck holds the clock path
with both phases, the final mux with its inputs resting at vcc behind a latch load (where an
unbiased CML output rests), the code shifters at the lane's codes and termination code 32, the
predriver, the driver, the termination, the pad inductors and pads, the channel and the far end.
The bench clocks keep running at the pins, and rst_n is released as in run 1. Newton, gmin and
source stepping found no operating point with iref at 0 A from the deck's node sets, and the
300 ns optran that followed left the pads 1 V and the far end 2.5 V off their DC level at t = 0.
The deck therefore finds its operating point with the usual 100 uA, sets the source to 0 A
(``alter``), solves again from there and starts the transient from that point, which runs to
14 ns after the release. The bench checks that the source really is 0 A in the run. The first
operating point needs node sets on the cascode gates and sources, the predriver's tail and
``safe``. Its inputs rest at vcc, which is no state of the slice in use (at fast it gives the
output cells 1.72 V of V_CE), so only the SOA lines printed after the reference is taken away
count.

An edge counts when a clock crosses from one band to the other: -0.1 V to +0.1 V differentially
for the CML clocks (c8i, c8q, c4, c2, c2b, c1), and the outer thirds of vdd for ck1, ck500,
ck250 and word_clk. Ripple that stays inside the band counts as nothing.

The figures below are from the schematic, from ``CORNER=NAME python3 benches/startup.py``, the
same runs as the table under Results. The tail and emitter levels and the per-device stress come
from the waveforms that the iref case saves, read after the run with ``wachtel.stress``.

========================================  ==============  ==============  ==============
Figure                                    tt              slow            fast
========================================  ==============  ==============  ==============
iref_zero_clock_edges                     0               0               0
iref_zero_c8i_mvpp, mV                    17.6            21.5            14.3
iref_zero_bias_max_mv, mV                 43              49              77
iref_zero_txp_v, iref_zero_txn_v, V       2.49999         2.37494         2.62500
iref_zero_rxp_v, iref_zero_rxn_v, V       2.49999         2.37494         2.62500
iref_zero_pad_offset_mv, mV               0.000           0.000           0.000
iref_zero_vcc_ma, mA                      37.0            32.2            42.8
main tail, V                              1.085           0.922           1.206
slice emitters, V                         1.142           1.008           1.245
output cells' V_CE (main, slices), V      1.415, 1.358    1.453, 1.367    1.419, 1.380
iref_zero_soa_warnings                    0               0               0
SOA lines of the first point              0               0               16
iref_zero_mos_stress_pct                  96.9            93.6            100.1
worst MOS                                 xlsr.xgnn d-s   xlsr.xgnn d-s   xlsr.xgnn d-s
                                          1.279 V         1.236 V         1.322 V
worst MOS that the reference feeds        xrr.xslave.xm1  xc2c.xtg d-s    a slice keeper
                                          d-s 1.155 V     1.181 V         (xkeepp) d-s
                                                                          1.245 V
========================================  ==============  ==============  ==============

The runs with the first, 600 um predriver cascode gave the same figures, except that the
predriver's LV tail sat at 1.030, 0.953 and 1.122 V instead of 1.019, 0.939 and 1.113 V with the
reference taken away.

With the final mux's clock followers back on their LV tails (lane page), the start-up bench
was run again at tt and fast (``CORNER=NAME python3 benches/startup.py``, schematic; slow not
run). No clock edge, no SOA line and the pads at vcc as above, with 33.5 and 38.8 mA from vcc,
but the worst MOS is now the I clock follower's tail in the final mux (``xfm.xfi.xmp``), 1.889 V
drain to source at tt and 1.919 V at fast, 143.1 % and 145.4 % of its rating. That row stays on
the pending list.

No clock makes an edge, the pads rest at vcc with no differential level, and every HBT stays
within its V_CE rating once the reference is gone, at every corner. The MOS side holds only
with the resistor-fed final mux followers of the table, which the cells no longer carry. ``iref_zero_soa_warnings``
counts only the lines printed after the reference is taken away. The 16 lines at fast come from
the deck's first operating point, which still has the 100 uA reference and the final mux inputs
resting at vcc, so the main cells (1.72 V of V_CE) and the slices (1.71 V) print them. The slice
never rests in that state: in use the final mux drives its inputs, and without the reference the
tails carry nothing. The bench therefore splits the log at the line that marks the change of the
source.

The MOS figures are worst over the whole run, rst_n release included. Every device that the
reference feeds stays within its rating. The slice keepers come closest at fast, at 94.3 %, and
the cml_to_cmos gain and divider tails at slow, at 89.5 %. The worst device at every corner is the
NMOS of the input inverter in the rst_n level shifter (``xlsr``). Its drain ``gn`` is kicked above
vdd through the gate-drain capacitance when rst_n rises, to 1.322 V at fast against 1.32 V. That
does not come from the missing reference: a cut of the start-up run 1 deck with the reference at
100 uA, run to 1.5 ns at fast, gave the same 1.321 V at the same instant. It is a case of the CMOS
overshoot at the fast corner (*Design failures*, vdd overshoot at the fast corner), and it keeps
the iref_zero_mos_stress row open at fast.

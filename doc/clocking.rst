Clocking and start-up
=====================

Every clock of the slice comes from the two 8 GHz phases, I and Q, which arrive on 50 ohm pins
and pass a ``clock_buffer`` each. Three ``cml_div2`` divide I down to 4, 2 and 1 GHz. A
``cml_to_cmos`` turns the 1 GHz pair into the vdd-level clock ck1, and three ``cmos_div2`` divide
that to 500 MHz, 250 MHz and word_clk at 125 MHz. Nothing else makes a clock, and no clock is
ever gated, because the logic itself runs on the 250 MHz clock of this chain.

.. code-block:: text

   ck8i_p/n --> clock_buffer --> c8i --+--> final_mux, reset retimer
                                       |
                                       +--> cml_div2 --> c4 --+--> 8 Gb/s cml_mux2
                                                              |
                                                              +--> cml_div2 --> c2 --+--> cml_buffer --> c2b
                                                                                     |
                                                                                     +--> cml_div2 --> c1
   c1 --> cml_to_cmos --> ck1 --> cmos_div2 --> ck500 --> cmos_div2 --> ck250 --> cmos_div2 --> word_clk

   ck8q_p/n --> clock_buffer --> c8q --> final_mux

=============  ==========  =====  ===============================================
Clock          Frequency   Kind   Used by
=============  ==========  =====  ===============================================
c8ip/c8in      8 GHz       CML    final mux, reset retimer, first divider
c8qp/c8qn      8 GHz       CML    final mux
c4p/c4n        4 GHz       CML    8 Gb/s cml_mux2, second divider
c2p/c2n        2 GHz       CML    third divider, cml_buffer
c2bp/c2bn      2 GHz       CML    retiming cml_dff, 4 Gb/s cml_mux2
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

``benches/startup.py`` runs the clock path of the lane (``lane.clock_section``) three times. The
slice powers up from zero with rst_n low, as in the lane, and rst_n is released at three phases of
the I clock. A release is taken at the middle of the rst_n source's 50 ps edge, against a rising
crossing of the I sources at the pins.

=====  ======================================  =========  ==================
Run    rst_n release                           Time       Captured at (tt)
=====  ======================================  =========  ==================
1      a quarter period before a rising edge   4.5413 ns  4.7029 ns
2      a quarter period after a rising edge    4.8538 ns  4.9529 ns
3      on a rising edge                        4.6975 ns  4.8279 ns
=====  ======================================  =========  ==================

The releases come late because the level shifter in front of the retimer settles slowly after
power-up. At the slow corner the reset at the retimer's input is 6 mV at 1.5 ns and reaches 0.27 V
only 4 ns after power-up. A release before that is taken up on a later edge the earlier it
comes, so the bench checks that the reset stands at the retimer's input and output with at least
0.2 V at every release.

The three releases lie at least 1.25 periods apart, so no two of them can be captured on the same
I edge. At tt a release 99 ps before a rising edge of c8i is still taken up on that edge, and one
37 ps before it is not, so run 2 comes closest to the retimer's decision. Each run then finds the
capture edge, which is the last rising crossing of c8ip - c8in before rs8p - rs8n changes, and
the first crossing after the release of every divided clock (c4, c2 and c1 differentially at
zero, ck1, ck500, ck250 and word_clk at vdd/2). If the chain starts in the capture edge's phase,
each first edge moves from one run to another by exactly as much as the capture edge.

=========================  ===================================================================
Figure                     Meaning
=========================  ===================================================================
phase_error_ps             largest deviation from that over all clocks and all pairs of runs
capture_shift_periods      move of the capture edge from run 1 to run 2, in 8 GHz periods
word_clk_first_rise_ns     release to the first word_clk rise in run 1
cpu_s                      CPU time of the bench, ngspice included
=========================  ===================================================================

The bench fails, printing no figure, when a run fails, a clock does not start or moves in the
0.5 ns before the release, the reset is not settled at a release, two runs are captured on one
edge, or the cells change between the runs. A run costs about 20 s of CPU for each simulated ns,
so it is halted by an ngspice breakpoint on the first falling edge of word_clk, about 13 ns after
the release.

Results
-------

The figures are from the schematic, with the estimated wire loads in the cells, at the three
corners of the specification.

===========================  =========  =========  =========
Figure                       tt         slow       fast
===========================  =========  =========  =========
phase_error_ps               0.028      0.567      0.197
capture_shift_periods        2          2          2
word_clk_first_rise_ns       8.928      9.237      8.725
cpu_s                        887        711        962
===========================  =========  =========  =========

At every corner each clock starts the same number of 8 GHz periods after the capture edge in all
three runs, and all three runs are captured on different edges. One edge more or less would move
a clock by 125 ps. The phase error that remains grows steadily with the time of the capture (run
1, then 3, then 2), because the bias is still settling after power-up and every delay of the
chain moves with it, by 2.3 ps/ns at the slow corner. It is a slow change of delay, not of the
start phase. The first edges of run 1 follow its capture edge by these delays:

==========  =========  =========  =========
Clock       tt (ps)    slow (ps)  fast (ps)
==========  =========  =========  =========
c4          269.7      277.2      264.5
c2          545.8      563.7      533.6
c1          1069.3     1095.7     1051.0
ck1         1267.9     1387.6     1194.5
ck500       2429.3     2616.0     2313.8
ck250       4600.8     4847.9     4440.6
word_clk    8766.5     9074.5     8563.9
==========  =========  =========  =========

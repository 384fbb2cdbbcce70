Timing boundaries
=================

Each stage of the serializer hands its data to the next at a boundary with its own capture
clock. The table gives each boundary's window and what must fit in it.

======================  ======  ==========================  =====================================================
Boundary                UI      Capture                     Budget
======================  ======  ==========================  =====================================================
cmos_mux4 to cmos_mux2  1 ns    1 GHz, latch and select     divider, clock buffer and 4:1 delay spread over the
                                                            corners, in the half period where each input is
                                                            selected
level_shift to cml_dff  500 ps  2 GHz flip-flop             CMOS spread, setup, hold and 1 GHz duty-cycle error,
                                                            400 ps at most
cml_dff to cml_mux2     500 ps  2 GHz, half-UI window       clock-to-output spread, 100 ps at most
cml_mux2 to cml_mux2    250 ps  4 GHz, half-UI window       clock-to-output spread, 60 ps at most
cml_mux2 to final_mux   125 ps  8 GHz Q-bar latches         arrival spread 35 ps at most, in a 50 ps window
final_mux output        62.5ps  8 GHz I                     duty-cycle error of I, 2 ps at most
======================  ======  ==========================  =====================================================

The first boundary is where the 4:1 stages launch from their own 250 and 500 MHz clocks into a
mux clocked by the 1 GHz clock. Its delay moves by up to 350 ps from the fast to the slow
corner, so the mux4 bench drives a real cmos_mux2 from the same 1 GHz clock and prints the
margin to both select edges. The lane's sixteen sources stand in for the 4:1 stages, and they
are timed from the arrival that the mux4 deck measures at the same corner.

The mux4 deck of the sign-off run (schematic) gives these margins of the 1 Gb/s data at the
cmos_mux2 inputs to the 1 GHz select edges, with no bit error at 1 or 2 Gb/s in 512 bits each:

======  ==========  =========  =======
Corner  Setup side  Hold side  Arrival
======  ==========  =========  =======
tt      275 ps      202 ps     381 ps
slow    166 ps      281 ps     532 ps
fast    334 ps      145 ps     274 ps
======  ==========  =========  =======

CMOS to CML
-----------

Each ``cmos_mux2`` launches its 2 Gb/s stream on both edges of ck1, and ``level_shift`` carries
it to a retiming ``cml_dff``. The stream's phase against the 2 GHz clock therefore follows the
CMOS delay of ``cml_to_cmos``, ``cmos_mux2`` and ``level_shift``, which grows by about 330 ps
from the fast corner to the slow ones. The retimers capture on c2r, the falling edge of c2b
delayed by two ``cml_buffer`` (about 9 ps each at slow_cold and 7 ps at fast). That edge lies
within 2 ps of the middle of the window that the data leaves free at every corner and crossing. On c2b's rising edge, as first drawn, the retimers captured
within 5 ps of the data edge at tt.

The retimer outputs change about 22 ps after c2r, in the half period where c2b is low. The
first ``cml_mux2`` therefore runs on the inverted clock (ckp on c2bn), so that each of its
inputs changes while the other is selected. Moving the capture and the select by the same half
period moves every stream by the same four line UIs, so the line order stays as the bit-order
table gives it. The boundary bench checks this at the first ``cml_mux2`` outputs.

``benches/boundary.py`` runs the lane's clock path (``lane.clock_section``, with the I clock
alone, since Q clocks only the final mux) from its operating point with the reset released at
0.5 ns. A first run, with the eight ``cmos_mux2`` on ck1 and
one ``cmos_mux4`` on the dividers, gives the ck1 edges and the 4:1 stage's arrival after them.
The sixteen 1 Gb/s sources are then placed as the lane places them: one 1 GHz period after the
first ck1 edge plus the arrival, from 300 ohm with 50 ps edges, each carrying its slots of a
PRBS7 line by the bit-order table. Every retimer so sees a stretch of PRBS7 at 2 Gb/s, and every
``cml_mux2`` of the first stage is loaded by the 4 GHz stage. The data run lasts 14 frames, and
edges count from the third frame on, so each retimer is checked on 19 bits with both
transitions, 152 bits in all. That is about 1.2 periods of PRBS7 over the eight retimers.

The window is kept at 14 frames, because the worst margins depend on the pattern. We cut the
runs below at tt, slow and fast after the fact, to see where each worst margin is first met.
At fast the worst retimer hold side (68.23 ps) first comes in frame 12, and a 10-frame window
would have read 68.93 ps. The worst cml_mux2 setup side still moved by about 0.2 ps between 12
and 14 frames at every corner. Below 12 frames the retimers also see less than one PRBS7 period,
and at slow_cold the setup side is set by the latest of the pattern-dependent cmos_mux2 edges,
0.1 ps from its limit (see below). A shorter window would judge fewer patterns, not the same
ones faster.

The bench was made cheaper without touching its window. The Q clock, whose sources, buffer
and 8 GHz edges added time points to every run, is left out, and both runs start from the
converters' seed (*Clocking and start-up*). Each figure moved by less than 1 ps, and the
deliberate retimer fault (the retimers on c2b) still fails the setup row at tt with 17.1 ps.
At fast the same fault leaves 146.1 ps, as it did with the bench before these changes
(146.0 ps), because the data arrives about 160 ps earlier there. Slow was not run with the fault.

======  ========================  =======================  =================
Corner  Before (I and Q clocks)   After (I clock, seeded)  Retimer setup and
                                                           hold after
======  ========================  =======================  =================
tt      320 CPU s                 291 CPU s                285.3, 189.1 ps
slow    367 CPU s                 249 CPU s                103.2, 360.7 ps
fast    515 CPU s                 353 CPU s                411.1, 68.2 ps
======  ========================  =======================  =================

Both columns are from ``CORNER=<corner> python3 benches/boundary.py`` (schematic), run side by
side with other simulations, with no repeated operating point in either.

The margins are taken at the pins. For a retimer, the setup side runs from a zero crossing of
l<g>p - l<g>n to the next rising crossing of c2rp - c2rn, and the hold side from that capture
edge to the next data crossing. For the first ``cml_mux2``, both inputs must change while its
ckp is high, the hold side from its rising crossing and the setup side to its falling one. The
bench also compares each retimer's output with its input and each ``cml_mux2`` output with the
line bits that the bit-order table puts there, and gives the duty cycle of ck1 at the
``cmos_mux2`` clock pins.

==================  =======  ==================================================================
Row                 Limit    Reason
==================  =======  ==================================================================
retimer setup side  60 ps    at least 60 ps to each edge of the window, for the flip-flop's own
retimer hold side   60 ps    setup and hold and what the schematic leaves out
cml_mux2 setup and  20 ps    half of the select clock's 10 to 90 % time (41 ps at tt), so an
hold sides                   input changes only once its select has crossed
bit errors          0        retimers and first cml_mux2 outputs
ck1 duty cycle      47 to    3 % moves the edges launched by ck1's falling edge by 30 ps, which
                    53 %     the 400 ps budget holds beside the 330 ps spread of the locked corners
==================  =======  ==================================================================

The figures below are from the schematic with the estimated wire loads, each from
``CORNER=<corner> python3 benches/boundary.py`` run outside sign-off with two buffers in c2r. The
crossings are those of ``wachtel/spice.py``. The passives-crossing runs were made before the
cmos_div2 NOR stack was reordered (*Design failures*), which changes no device on the path from
ck1 to the retimers, and fast_hot_low after it. tt, slow and fast were run again on the cells with
their own safe state without the reference (cascoded cml_buffer tails, divider bleeds,
resistor-fed cml_to_cmos followers). Against the runs before (the cost table above) no retimer
margin moved by more than 0.3 ps. Every run had no bit error, 152 bits through the retimers and
144 to 148 at the first ``cml_mux2`` outputs. The slow_cold row is from an earlier run, because
the bench no longer starts settled there (*Design failures*, Boundary bench at slow_cold without a
settled start).

==================  ========  ========  =========  =========  ========  =======
Corner              Retimer   Retimer   cml_mux2   cml_mux2   ck1 duty  CPU
                    setup     hold      setup      hold       cycle
==================  ========  ========  =========  =========  ========  =======
tt                  286 ps    189 ps    205 ps     43 ps      48.7 %    302 s
slow                103 ps    360 ps    193 ps     54 ps      48.4 %    298 s
fast                411 ps    68 ps     214 ps     35 ps      49.1 %    300 s
slow_cold           59.9 ps   357 ps    202 ps     46 ps      47.7 %    542 s
fast_hot_low        336 ps    141 ps    211 ps     39 ps      49.3 %    368 s
slow_fast_passives  107 ps    365 ps    203 ps     47 ps      49.2 %    298 s
fast_slow_passives  398 ps    66 ps     209 ps     39 ps      48.0 %    447 s
==================  ========  ========  =========  =========  ========  =======

With one buffer the runs gave 50 ps on the setup side at slow_cold and 75 to 76 ps on the hold
side at fast and fast_slow_passives: a window common to every corner and crossing of about
125 ps, whose middle lay 12 ps after the capture. At slow_cold the falling edges that
``cmos_mux2`` launches on a rising ck1 edge spread over 68 ps by themselves (144 to 212 ps
after the rising c2b edge), against 7 to 13 ps for the other three kinds of edge, and the
latest of them sets the start of that window. The second buffer moved the capture 10 ps later
at slow_cold and 7 to 8 ps at the fast corners, which leaves 59.9 ps at slow_cold, 0.1 ps
short of the 60 ps asked for there (listed in ``signoff/pending``), and 66 ps or more
everywhere else. A third buffer (fast and slow_cold run) gave 69.8 ps at slow_cold but 60.7 ps
on the hold side at fast and, by the same 8 ps, about 58 ps at fast_slow_passives. Over the
locked corners every margin is 69 ps or more. The CPU column includes the runs repeated for an
operating point.

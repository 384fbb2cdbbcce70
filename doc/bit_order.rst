Bit order
=========

Where a word bit lands on the line follows from the order in which each 2:1 stage sends its two
inputs. Both inputs of a stage are launched together, and the stage sends one of them first.
The gearbox, the mux4 bench and the lane's sources all read the tables on this page, and the
lane checks the result at the far end against the PRBS7 recurrence.

Stage order
-----------

================  ========  ==============  ============================================
Stage             Weight    First input     Reason
================  ========  ==============  ============================================
cmos_mux2         8 UI      a               a leaves on the falling edge of the 1 GHz clock, b on the next rising edge
cml_mux2 at 2G    4 UI      b               a waits half a period in a latch transparent while ckp is low
cml_mux2 at 4G    2 UI      b               the same cell
final_mux         1 UI      A               A is selected while ckip is high, B follows through the Q latch
================  ========  ==============  ============================================

The sixteen 1 Gb/s streams are numbered s = 8 x8 + 4 x4 + 2 x2 + x1. Here x1 is the cmos_mux2
input (0 for a), x2 and x4 are the inputs of the cml_mux2 at 2 and 4 GHz (0 for a), and x8 is
the final mux input (0 for A). Stream s feeds input a of cmos_mux2 number s/2 when s is even,
and b when it is odd. Its slot in each 16-bit frame on the line is the sum of each stage's
weight where the stream's input is the one sent second.

Line slots
----------

Slot p of each 16-bit frame (1 ns, one 1 GHz period) carries stream:

====  ======
Slot  Stream
====  ======
0     6
1     14
2     2
3     10
4     4
5     12
6     0
7     8
8     7
9     15
10    3
11    11
12    5
13    13
14    1
15    9
====  ======

4:1 stage
---------

Each cmos_mux4 sends d0, d1, d2 and d3 in that order, so input dj of stream s carries line bit
16 j + slot(s) of each 64-bit group (4 ns, one 250 MHz period).

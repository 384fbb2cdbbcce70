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

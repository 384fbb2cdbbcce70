Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it and
recomputing its budgets. A second reading of the plan and the specification added three cases
(R1 to R3). Each row gives the failing case, its severity, the fix, the test or run that covers
it and whether that test exists yet. The pending list names every test that does not.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - The logic releases the divider resets but runs on the dividers' clocks, so the slice never leaves reset.
     - high
     - rst_n resets every divider directly. Its release is retimed by two CML latches on the I clock and again at each divider.
     - start-up bench, rst_n released at two phases of ck8i, word_clk phase compared; a logic case whose divider model stops its clocks in reset
     - bench yes (run standalone at every corner, not yet under sign-off); logic case no
   * - 2
     - At slow, 105 C, 2.375 V and the top code, a base one V_BE under vcc puts V_BC at +0.3 V, and npn13G2v's collector resistance adds 0.5 V more.
     - high
     - npn13G2l output cells, and a follower level shift that mirrors the emphasis code and has a PTAT part.
     - driver bench at slow 105 C (V_BC) and fast -40 C (V_CE); lane device_stress
     - driver bench, run once at each corner; the lane does not measure yet
   * - 3
     - At the fast corner near code 0, wide switches and npn13G2v cells give 7.0 to 7.5 dB of return loss.
     - high
     - Switches a third of their leg, a 6-bit code over 2.6:1, npn13G2l cells, 275 fF a side against the 331 fF that 54 ohm allows.
     - return_loss row at every corner; AC run of the pad network at codes 0 and 63
     - no
   * - 4
     - Both 8 Gb/s inputs change together, so one Q latch each leaves a 9 to 17 ps arrival window against 30 ps of spread.
     - high
     - A through a latch on Q-bar, B through latches on Q-bar and Q, so both are captured on one edge and leave 62.5 ps apart.
     - final mux window bench, 4 GHz launch swept by 20 ps either way, every corner; prbs_every_corner
     - window bench yes, lane no
   * - 5
     - One tail per emitter leaves the low emitter 0.15 V above ground when cold and lets the lifted one pass 1.32 V when hot; at code 0 it floats; the level moves 5 to 12 %.
     - high
     - Emphasis bases on about 0.1 V a side, tails that hold from 0.3 to 1.2 V, no slice without current.
     - driver bench at 2.375 V -40 C and 2.625 V 105 C over all codes; dc_level row; training bench
     - no
   * - 6
     - Swapped decisions added in pairs leave a dead band as wide as the offset, 5 % of termination error at 10 mV.
     - medium
     - Two trackers, one for each sense, and the mean of their trip codes. The 3-sigma offset stays under two steps.
     - logic cases at +15 and -15 mV of offset; termination_mismatch and swing_mismatch rows
     - no
   * - 7
     - With rref open, the background loop walks a failed code from mid-scale to 0 in 33 us.
     - medium
     - A failed loop holds mid-scale outside the background loop until a register write clears it; a diode clamps rref.
     - logic cases with rref open, rref shorted and iref missing; replica bench with rref open
     - no
   * - 8
     - The first cml_mux2 sees CMOS data that spreads 160 to 250 ps over the corners in a half-UI window.
     - medium
     - A cml_dff on the 2 GHz clock retimes every level-shifted stream.
     - boundary bench from cml_div2 through cml_to_cmos, cmos_mux2 and level_shift into cml_dff, margin to both window edges; lane at every corner
     - no
   * - 9
     - tau set near 1 UI at typical falls to 0.81 UI at the fast corner, and the boost to 6.9 dB.
     - medium
     - tau at least 1 UI at the fast corner, about 1.25 UI at typical.
     - boost_range row at every corner; driver bench printing the pulse width
     - driver bench at tt
   * - 10
     - One C_pre with a tail DAC makes tau seven times longer at code 1 than at code 7.
     - medium
     - Seven equal slices with their own tails and C_pre, enabled as a thermometer code.
     - model agreement rows; driver bench comparing each code's PRBS7 response with the sum of its steps
     - no
   * - 11
     - An HV PMOS switch with its gate at 1.2 V and its source at 2.5 V stays on, so no leg ever turns off.
     - medium
     - code_shift static level shifters of HV devices for every control crossing.
     - code_shift bench at every corner, every code bit from vdd-level sources
     - yes
   * - 12
     - ngspice flags HBT overstress but not an LV NMOS with 2.5 V across it.
     - medium
     - The benches measure every MOS terminal pair against 1.32 V (LV) and 3.6 V (HV).
     - lane prints the worst MOS terminal voltage against its rating
     - written, the lane does not measure yet
   * - 13
     - The lane has no 4:1 stages, so its power is not the energy figure.
     - medium
     - The lane adds sixteen 4:1 stages and the CMOS dividers from the mux4 deck at the same corner, at emphasis code 7.
     - energy row at tt
     - written, the lane does not measure yet
   * - 14
     - An identity gearbox sends word bit 32 second, and a lane checked against its own sources cannot see it.
     - medium
     - One bit-order table from the stages' select polarities, used by the gearbox, the mux4 bench and the lane.
     - lane's PRBS7 recurrence check; logic bench
     - written, the lane does not measure yet
   * - 15
     - The logic's clocks and the gearbox crossing have no stated phase.
     - low
     - The logic runs on 250 MHz, word_clk is a generated clock, the 64 lines are timed against the divider's 250 MHz.
     - flow setup and hold slack
     - no
   * - 16
     - A swing replica loaded at another code lets I_mod follow rsil's 45 % over temperature.
     - low
     - Both references are replica terminations at the termination's code; the replica's tail sits at the main tail's voltage.
     - swing_accuracy and training_swing rows
     - no
   * - 17
     - 10 mV between board and on-chip vcc is 5 % of termination error.
     - low
     - The replica and rref both hang from rref_top.
     - blocks bench with a supply impedance in vcc
     - no
   * - 18
     - A switch at 5 % of its leg leaves no code to spare at the slow corner.
     - low
     - The code covers 2.6:1 with a switch a third of its leg.
     - termination rows at both temperature ends
     - no
   * - 19
     - 10^6 bits squeezed into a ramp measure the loop's slew limit.
     - low
     - The ramp is ten times slower than the loop's fastest tracking, and each loop step sends its own window of bits.
     - training rows with the ramp rate printed
     - no
   * - 20
     - 150 fF held as a minimum at every corner costs return loss at typical.
     - low
     - The row holds the typical corner.
     - pad_capacitance row
     - no
   * - R1
     - With a comparator offset of almost two steps, finding the two trip codes on replicas that share the live code moves the live swing by 5.7 %.
     - medium
     - Each replica gets its own trial code from the trackers, and only the mean reaches the live driver and termination. Training runs with 3-sigma offsets in both signs.
     - training bench with offsets; swing_mismatch row
     - no
   * - R2
     - The 4:1 stage's launch into the 2:1 latch mux moves by 350 ps over the corners and is neither budgeted nor simulated.
     - medium
     - The boundary is in the timing table, the mux4 bench drives a real cmos_mux2 on the same 1 GHz clock, and the lane's sources use the measured arrival.
     - mux4 bench at every corner (mux2 errors and margins)
     - yes
   * - R3
     - A sum of step responses lets an emphasis pulse longer than a UI cancel the next one, 23 % low at 8 GHz at the slow corner.
     - medium
     - The model carries the emphasis capacitor's voltage as a state limited by the tail current.
     - model check against the driver on 1010 and isolated bits; model agreement rows
     - no

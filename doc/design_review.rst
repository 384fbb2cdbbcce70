Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it and
recomputing its budgets. A second reading of the plan and the specification added three cases
(R1 to R3). The plan was reviewed again on the first netlists, then independently once their
fixes were in, and a last time when the pad inductor was added. Each row gives the failing case,
its severity, the fix, the test or run that covers it and whether that test exists yet. The
pending list names every test that does not.

Review of the plan
------------------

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
     - bench yes, under sign-off at every corner with four rows, and run at the crossings; logic case no
   * - 2
     - At slow, 105 C, 2.375 V and the top code, a base one V_BE under vcc puts V_BC at +0.3 V, and npn13G2v's collector resistance adds 0.5 V more.
     - high
     - npn13G2l output cells, and a follower level shift that mirrors the emphasis code and has a PTAT part.
     - driver bench at slow 105 C (V_BC) and fast -40 C (V_CE); lane device_stress
     - driver bench, run once at each corner; lane device_stress, 0 warnings at tt and slow, about 25 000 at fast from the driver's V_CE (pending until the output stage is redesigned)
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
     - window bench yes; the lane at tt, slow and fast with no error, and the 4 GHz launch against the final mux's select edge as two rows of the lane (the launch sat at the window's early edge at fast until the final mux selected on Q inverted)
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
     - logic cases at +15 and -15 mV and at the comparator 3-sigma offset in both signs (logic bench); termination_mismatch and swing_mismatch rows on the blocks bench
   * - 7
     - With rref open, the background loop walks a failed code from mid-scale to 0 in 33 us.
     - medium
     - A failed loop holds mid-scale outside the background loop until a register write clears it; a diode clamps rref.
     - logic cases with rref open, rref shorted and iref missing; replica bench with rref open
     - logic cases with rref open, rref shorted and a stuck comparator; the rref clamp holds the comparator input at 1.29 V with rref open (replica deck); iref missing is a start-up case (finding 43)
   * - 8
     - The first cml_mux2 sees CMOS data that spreads 160 to 250 ps over the corners in a half-UI window.
     - medium
     - A cml_dff on the 2 GHz clock retimes every level-shifted stream.
     - boundary bench from cml_div2 through cml_to_cmos, cmos_mux2 and level_shift into cml_dff, margin to both window edges; lane at every corner
     - yes, boundary bench under sign-off at every corner, run at the crossings (slow_cold short of 60 ps, pending)
   * - 9
     - tau set near 1 UI at typical falls to 0.81 UI at the fast corner, and the boost to 6.9 dB.
     - medium
     - tau at least 1 UI at the fast corner, about 1.25 UI at typical.
     - boost_range row at every corner; driver bench printing the pulse width
     - driver bench, run once at each corner; boost_range row no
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
     - yes; the mos_stress row is pending (cmos_div2 at 1.328 V at tt)
   * - 13
     - The lane has no 4:1 stages, so its power is not the energy figure.
     - medium
     - The lane adds sixteen 4:1 stages and the CMOS dividers from the mux4 deck at the same corner, at emphasis code 7.
     - energy row at tt
     - yes, counting the CMOS clock chain once
   * - 14
     - An identity gearbox sends word bit 32 second, and a lane checked against its own sources cannot see it.
     - medium
     - One bit-order table from the stages' select polarities, used by the gearbox, the mux4 bench and the lane.
     - lane's PRBS7 recurrence check; logic bench
     - lane check yes, 0 errors at tt; logic bench no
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
     - both loads at the live termination code (swing_replica, threshold_dac); swing_accuracy row on the blocks bench
   * - 17
     - 10 mV between board and on-chip vcc is 5 % of termination error.
     - low
     - The replica and rref both hang from rref_top.
     - blocks bench with a supply impedance in vcc
     - both replicas hang from rref_top and the replica deck carries 2 ohm in the chip vcc; the blocks bench has no supply impedance
   * - 18
     - A switch at 5 % of its leg leaves no code to spare at the slow corner.
     - low
     - The code covers 2.6:1 with a switch a third of its leg.
     - termination rows at both temperature ends
     - termination rows at both temperature ends, trip codes printed by the blocks bench
   * - 19
     - 10^6 bits squeezed into a ramp measure the loop's slew limit.
     - low
     - The ramp is ten times slower than the loop's fastest tracking, and each loop step sends its own window of bits.
     - training rows with the ramp rate printed
     - yes: the training bench in sign-off at every corner prints the ramp and the loop's fastest tracking (0.244 and 2.44 C/us at tt) and sends a window of bits at every loop step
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
     - replicas with their own trial codes, and logic cases checking that the live codes hold while the trial codes move; swing_mismatch row on the blocks bench; the training bench runs its loop with the deck's offset and with 13.1 mV either way on both comparators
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
     - the state in the link model, its check on 1010 and isolated bits in the link bench (outside sign-off), and the agreement rows on the lane, met at slow and fast and with no figure at tt yet

Review of the first netlists
----------------------------

The first netlists were read again, their benches rerun at tt and at the crossings, and the
plan revised where a fault lay between blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 21
     - Driver, termination at its 50 ohm code and pad in a static data state show 448 fF a side at tt and code 0 (6.5 dB of return loss) and 492 to 569 fF at code 7 (5.3 to 4.3 dB). The driver bench's 50 ohm stand-in for the termination hid it.
     - high
     - A capacitance budget for each part of a side, at every code. The fixed leg loses its always-on 222 um switch, the switched legs shrink to what the corners need, the output cells are sized for current density, and the follower is stiff enough at 8 GHz that an on slice adds no Miller capacitance. The budget itself was later replaced (32 and 35).
     - return_loss row on the blocks bench at every corner and emphasis code, each part's capacitance printed
     - return_loss row on the blocks bench at every corner; with the redesigned output stage 11.79 to 12.19 dB at the calibrated code with the inductor at its low end, and 357 to 367 fF behind the inductor, over budget (driver page); the shares are not yet split by part
   * - 22
     - Modulation code 31 to 32 in traffic charges bit 5's gates from the shared vbn node (3.8 pF against about 7 pF of tail gates). vbn dips 24 mV, and every tail of the slice loses 13 to 15 % of its current for 65 to 85 ns.
     - high
     - A current for each block, turned into its own bias with its own decoupling. DAC bits steer at the drain or switch gates from a bias of their own. A code step moves no tail outside its block by more than 0.5 %.
     - code-step bench (modulation 31 to 32 and back, emphasis 3 to 4, termination across its top bit) printing the worst disturbance outside the stepped block and the settling time; a code step inside the lane's window
     - per-block bias built: 38 outputs of the bias cell, each block with its own node and decoupling, the DAC steered at the drain on its own node (nmod), the slices switched from theirs (nemp); the lane steps the modulation code from 32 to 31 half way through its compared bits; the code-step bench with the disturbance and settling figures is not built
   * - 23
     - Newton finds no operating point for the whole lane, so it powers up with uic, and the bias (100 uA into about 10 pF) needs about 60 ns to settle. The lane stopped at its own bias check at every corner.
     - high
     - Start from the DC operating point with rst_n asserted, KLU and ten node sets (40 CPU s at tt), and the per-block bias of 22.
     - lane prints vbn at t = 0 against the bias cell's own operating point; start-up bench under sign-off
     - lane starts from its operating point (Newton with the code shifters' node sets, else node sets on every node from the same circuit at tt, on Sparse 1.3 with gear integration), and checks every block's bias node at t = 0 within 5 mV of the bias cell's own operating point, the predriver's first; start-up bench under sign-off with the same check
   * - 24
     - At tt, from the operating point, the level-shifted stream into the first cml_dff changes 0 to 18 ps before the rising c2b edge. One retimer never follows its input, the far end is mostly wrong, and reltol changes which bits come out.
     - high
     - Each retimer captures on the 2 GHz phase whose edge lies in the middle of the window common to every corner and crossing, with at least 60 ps to each edge.
     - boundary bench (8) at every corner and crossing, margin to both edges; lane at every corner
     - yes: retimers on c2r, the falling c2b edge delayed by two cml_buffers; 69 ps or more at every locked corner, 66 ps or more at the crossings but 59.9 ps at slow_cold (pending)
   * - 25
     - At ss, 1.14 V and -40 C the cmos_div2 release node creeps to 0.70 V in each low half and falls back against the keeper, so the 500, 250 and 125 MHz clocks never start. The cell toggles at 1.17 V and at every locked corner.
     - high
     - Set and reset PMOS sized against the keeper at slow and cold (3 um released at 1.10 V in a trial), or a pass-gate latch as in cmos_mux2.
     - mux4 bench and start-up bench at the crossings
     - yes: pass-gate release latch; mux4 rows at the slow corner at -40 C under sign-off, start-up bench run at the crossings
   * - 26
     - The two-V_BE shift in cml_to_cmos puts the squaring inverters' input at 0 to 0.65 V on a 1.14 V rail at -40 C. The duty cycle is 72.6 %, so the 2 Gb/s stream carries 288 and 712 ps bits.
     - medium
     - A shift referenced to the inverters' trip point at vdd, or AC coupling into self-biased inverters, and a duty-cycle row.
     - clock bench printing the duty cycle at every corner and crossing; duty-cycle row
     - yes: common-mode loop to the inverters' trip point, ck1_duty row (47 to 53 %) on the boundary bench, 47.5 to 50.5 % at every corner and crossing
   * - 27
     - At ss, 2.375 V and -40 C an on emphasis slice has 1.64 V of V_CE in DC at codes 1 to 3 (15 SOA warnings), and the main tail 0.34 V.
     - medium
     - Emphasis base lift that follows temperature down to -40 C, with V_BC at slow 105 C checked again (0.26 V now).
     - driver bench at the crossings, SOA warnings counted
     - mended by the redesigned output stage (PTAT level shift, common-mode bleed): the driver bench at slow_cold gives 1.513 V of settled V_CE on the slices and 0.433 V on the main tail, with no SOA warnings at any corner or crossing
   * - 28
     - At slow and 105 C the predriver's rsil tail drop leaves 0.22 V on its tail and +0.46 V of V_BC on its input pair, and its loads grow 41 %.
     - medium
     - rppd for the tail drop and the loads, so swing and tail hold over temperature.
     - driver bench printing the predriver's tail voltage and V_BC at every corner
     - yes: rppd tail drop and loads; the driver bench prints the input pair's V_BC (0.404 V at slow) and the tail and unit drains (0.52 V on the units at slow, 0.34 V at slow_cold) at every corner and crossing
   * - 29
     - Of 27 slips planted in copies of the measurement code, five passed every test: an ignored eye threshold, delay_after by mean and from the wrong side of an edge, duty_cycle from the first period only, and ui_width.lag by mean.
     - low
     - Known answers at a nonzero eye threshold, unequal lags where mean and median differ, an event exactly on an edge, and unequal periods. The five slips are kept as patches, and a test applies each to a copy of the code and expects the measurement tests to fail.
     - the measurement tests and the slip test
     - yes

Review of the revised plan
--------------------------

The plan with rows 21 to 29 folded in was reviewed independently, from the requirements and the
plan alone. Each fault was checked by arithmetic before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 30
     - A fixed leg that gives 50.4 ohm alone at fast -40 C needs code 0.46 there. One tracker pins at code 0, and bring-up holds mid-scale, 32 ohm against the 46 ohm limit. Sizing code 63 to just reach slow 105 C does the same at the top.
     - high
     - Fixed leg of about 80 ohm typical (about 54 ohm alone at fast -40 C, near code 4), slow 105 C at code 59 or less, steps of 2 to 2.2 % at the fast corner.
     - termination rows at both temperature ends at every corner, trip codes printed; logic case with a 3-sigma comparator offset in both signs
     - termination rows at both temperature ends at every corner with the trip codes printed; logic cases with the 3-sigma offset in both signs
   * - 31
     - At the fast corner, 2.625 V, 12 mA of modulation and 17 mA of emphasis, the code-tracking shift lowers the main emitter by 0.425 V while the off pad rises to about 2.26 V on an emphasised edge. V_CE reaches about 1.76 V against 1.6 V. The slices' bases, tapped ahead of the shift, sit 0.4 V further below the pad at low codes.
     - high
     - The V_CE target of 1.55 V holds on a code-7 emphasised edge at the fast corner (about 1.34 V at code 0 in DC), and the emphasis bases carry the same tracking shift as the main bases.
     - driver bench and the lane's device_stress row at every corner at codes 0 and 7, with 1010 and isolated bits
     - driver bench at every code, corner and crossing: 1.527 V (main) and 1.545 V (slices) on code-7 edges at the fast corner, no SOA warnings; the level shift no longer tracks the code, and the bleed holds the pad common mode instead (driver page); the lane's device_stress row: see the results table in README
   * - 32
     - The 335 fF budget gives 8.2 dB at 50 ohm and 7.9 dB at 54 ohm, and a driver conductance of -1.1 mS at 8 GHz takes the rest. The fixed leg's wide rsil adds 40 to 80 fF of plate capacitance that a switch-only share leaves out.
     - medium
     - Each share taken at its own worst corner, the legs' rsil counted in the termination's share, and a floor on the driver's real part at 8 GHz. The figures were later replaced by the budget of 35.
     - return_loss row at every corner and code, each share and the driver's real part printed
     - driver's real part printed by the blocks bench and the return-loss sweep: -1.44 to -1.69 mS at the calibrated code with the redesigned output stage, above the -2 mS floor (driver page); the shares not yet split
   * - 33
     - A top DAC bit switched from a node twenty times its gate capacitance still dips by 1/21 of V_GS (about 38 mV), moving the tail by over 20 % for 40 to 55 ns. 12 mA sits at code 31.5, so the background loop dithers across that bit.
     - medium
     - The modulation DAC steers at the drain with its gates fixed, the steering switch fits in the tail's headroom, and the top two bits are split into thermometer units.
     - code-step bench of 22 across codes 31 and 32
     - DAC built as the fix describes (HV steering switches, bits 4 and 5 as three 16-unit segments); the lane steps the code from 32 to 31 in traffic; the code-step bench is not built
   * - 34
     - Moving the retimers to the falling c2b edge, chosen from the CMOS window alone, moves every retimer output 250 ps later into the half in which the first cml_mux2 selects it, so every transition of that stream glitches.
     - medium
     - The capture phase is chosen from the overlap of both windows, and the mux's select polarity and the bit-order table move with it.
     - boundary bench checking both windows at every corner and crossing; lane's recurrence check
     - yes: the first cml_mux2 selects on the inverted clock; its window margins are rows; the bit-order table did not move

The pad inductor
----------------

Return loss measured on copies of the cells ruled out every sizing without an inductor, so the
plan added a series inductor between pad and output stage. That change was again reviewed
independently, from the requirements and the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 35
     - Slices at Nx=2, slice-base followers at twice the current or Nx=8, the fixed leg without its switch and switches at two thirds of their legs, alone and combined, at tt and slow, codes 0 and 7, reach 7.1 to 7.3 dB at best. With the slice and main bases at AC ground a side still carries 381 to 404 fF (driver 115 to 130 fF, termination 95 to 135 fF, pad 150 to 165 fF).
     - high
     - A series pad inductor of 0.7 to 1 nH a side, forming a pi-section with the pad and the output stage (about 13 dB or better at 8 GHz by hand). Budget: pad 150 fF (165 fF at cap_wcs), at most 330 fF behind the inductor at every code and corner, and the driver's real part at 8 GHz above -2 mS.
     - return_loss row on the blocks bench at every corner and code, over the inductor's spread
     - yes: return_loss row on the blocks bench at every corner, at the calibrated termination code, both emphasis codes and the inductor's low end (its worst point)
   * - 36
     - At code 7 with 20 ps edges and 1 nH the off collector overshoots its settled level by 80 to 160 mV, 30 to 50 ps after the edge, and more with the driver's negative conductance. A V_CE planned at 1.55 V reaches 1.63 to 1.71 V at the fast corner, and V_BC on the on side at slow 105 C rises by as much.
     - high
     - The smallest inductor that holds return loss with margin (about 0.7 nH, 50 to 110 mV of overshoot), 0.15 V of edge excursion in the headroom budget, and the level shift centred against it.
     - driver bench and lane with the inductor in place, V_CE and V_BC at the collectors at every corner and code, SOA warnings counted
     - driver bench with the inductor at every corner and crossing: V_CE 1.581 V at most (slices, slow_cold), no SOA warnings, but V_BC at slow 105 C 0.31 to 0.32 V against 0.1 V (driver page); the lane carries the inductor, its figures in the results table in README
   * - 37
     - Per-code steps taken into a resistive load and passed through the pads alone read the far-end eye 9 to 14 % low against the same network with the spiral. That is more than half of the 20 % agreement, and it skews the emphasis code that the logic picks.
     - medium
     - Steps taken as the driver's output current or at the pad with the inductor, and a model network that carries the inductor's L, R(f) and end capacitances, checked against an AC sweep.
     - model agreement rows; the model's pulse against the deck's AC sweep
     - the agreement rows on the lane, met at slow and fast and with no figure at tt yet, and the channel's pulse against the channel deck's AC sweep (link bench); the pad network with the inductor is checked against the step deck's pad voltage, not against an AC sweep
   * - 38
     - The overshoot grows from 50 to 110 mV at 0.7 nH to 97 to 162 mV at 1.1 nH, the resistance moves from about 1.0 ohm at -40 C to 1.7 ohm at 105 C, and a spiral drawn without the kit's marker extracts as a wire (4.3 to 5.3 dB again).
     - medium
     - A temperature coefficient and spread parameters (L 15 % and C 30 % either way, Q from 5 to 20) with the rows held at the worst, figures labelled as an extracted driver with an estimated inductor, a field-solver check kept in the pending list until a solver can be installed, and the kit's marker once the spiral is drawn.
     - return-loss and stress figures of the blocks bench over the spread
     - the model, its temperature coefficient and spread parameters, the return-loss figures over the spread (make return_loss), the stress figures at the spread's two worst points at emphasis code 7 (blocks bench, every run); the field-solver check is not done
   * - 39
     - Sized for the full output current or for ESD, a 5 um spiral has 3.5 ohm at 105 C (term_ohm at the pad 54.1 ohm), and a 20 to 30 um one carries 130 to 240 fF and resonates at 12 to 17 GHz.
     - medium
     - Sized for about 6 mA of signal current and at most 1 ohm at 105 C, its end capacitances counted in the pad's and the output stage's shares, and term_ohm measured at the termination cell with the inductor's resistance printed beside it.
     - the inductor's figures printed by the blocks bench; termination rows
     - the inductor's DC and 8 GHz figures printed by the return-loss bench (0.69, 0.89 and 0.51 ohm DC at tt, slow and fast); the termination rows are not built yet

The calibration plan against the built output stage
---------------------------------------------------

Before the replicas, comparators and logic were built, the calibration plan was read again against
the built output stage, and the termination cell was run alone at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 40
     - A quarter-scale replica fed 1 mA has 0.2 V across it, but a third of every leg is an HV PMOS whose resistance rises with the drop. Trimmed to 50 ohm at 0.2 V, the side reads 54.2 ohm at the low pad at code 0 and 54.9 ohm at code 7.
     - high
     - term_replica and rref each carry about 3.5 mA (0.7 V), the replica copies the legs as built with the fixed leg's switch, and the replica's sink runs 7 % above rref's, because the pads' small-signal resistance still lies 2 to 17 % above a chord trimmed at 0.7 V.
     - blocks bench: term_ohm as each side's small-signal resistance at both pads' DC levels, emphasis codes 0 and 7, at the logic's code, every corner and both temperature ends; termination and termination_mismatch rows
     - yes (blocks bench under sign-off)
   * - 41
     - The slices' keep and compensation units add 3.5 mA to the main tail, 29 % of the current at DAC code 32, so a replica of the DAC and floor alone misses a share that moves 6.6 % with temperature and code.
     - high
     - swing_replica carries an eighth of the keep and compensation units, switched by the live emphasis code, at the driver's own current density, and the swing is calibrated at the operating emphasis code.
     - swing_err_pct at emphasis codes 0 and 7, every corner and both temperature ends, and with mismatch; replica bench tracking of 8 x I_replica against I_mod
     - yes (blocks bench and make replicas)
   * - 42
     - A failed calibration held mid-scale, which is 31.6 ohm at fast -40 C and 65 ohm at slow 105 C, and puts the output cells at 1.62 to 1.70 V of V_CE on code-7 edges.
     - high
     - The logic holds the last code that a tracker found inside its range. Where there is none, data is disabled and the emphasis forced to 0.
     - logic cases with rref open, rref shorted, a stuck comparator, a time-out and one railed tracker, each held 100 us past bring-up
     - logic cases yes; the blocks bench's stress figures at the held code are not run
   * - 43
     - Every tail and clock copies iref, so without it no clock runs and no fault can be reported.
     - medium
     - iref is a required input. The safe state without it is shown on transistors, and the logic's failure cases are rref open, rref shorted and a stuck comparator.
     - start-up bench with iref at 0 A: clock edges, pads, SOA lines and MOS stress
     - yes: no clock starts, the pads rest at vcc and no SOA line is printed at tt, slow and fast; the final mux's clock follower tails reach 1.889 V at tt and 1.919 V at fast, because resistor-fed followers there stopped the lane at tt (iref_zero_mos_stress, pending)
   * - 44
     - At 2.375 V the termination moves 1.5 to 2.1 % and the current units 3 to 4 %, so a model fitted at the corner's supply alone, or one that reads the pads' swing from the replicas, hides the loop's work.
     - medium
     - The model fits the replica path and the pad path separately at both temperature ends and at vcc and 5 % below, and prints the gap between them at every fitted point.
     - the blocks bench at tt prints the gap at each point of the box; a training run with the loop frozen against the blocks bench
     - fit and gap yes (blocks bench at tt); the training bench runs the loop frozen against the reference-load decks at the ramp's ends (training_frozen_gap row, 0.77 to 0.81 points at tt, slow and fast)

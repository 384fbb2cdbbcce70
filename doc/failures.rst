Design failures
===============

Each entry is a design or bench failure met while building the slice, with its cause and the
fix. Entries that are still open say so.

Termination and pad
-------------------

Termination load on the pad (open)
   With each switch a third of its leg, the termination puts 195 fF on the pad at code 0 and
   106 fF at code 63, against its 40 fF share of the return-loss budget. The HV PMOS has about
   5.7 kohm um of on-resistance and 0.33 fF/um of drain capacitance, and each off leg adds its
   switch's drain capacitance almost in full. Switches at a half or two thirds of their leg gave
   160 to 101 fF and 139 to 116 fF, which barely helps and makes the resistance depend on the
   pad voltage. The cell keeps a third, and the return-loss budget is to be divided again once
   the driver bench measures return loss with this cell.

Bias reference ratio
   A reference device at 0.4 of the unit width gave 297 uA in a unit instead of 250 uA,
   because this model's current per micron depends on the finger width (a 10 um device carries
   2.9 times a 4 um one). The reference width was trimmed to 4.6 um in simulation.

Bias reference drain
   A plain diode-connected reference sits near 0.55 V of drain and left a unit at 0.3 V with
   about 225 uA. A cascode and a 2.9 kohm rppd now hold the reference drain at 0.29 V.

Binary switch widths
   Switches built from two-finger devices did not scale by exactly two. Legs 1 to 5 keep
   5.7 um fingers and each width was trimmed in simulation.

Clock buffers and final mux
---------------------------

Follower ahead of the clock buffer pair
   A follower in front of the pair put two V_BE (1.75 V) across the off transistor's V_CE,
   over the 1.6 V limit. The pair is now driven straight from the pins, with a 122 ohm drop in
   series with its tail to keep the tail drain under 1.32 V.

Duty-cycle error from self-heating
   With clock sources that start unbalanced, one HBT of each pair heats at the operating point,
   and its thermal time constant of about 5 ns gave 0.55 to 0.67 ps of duty-cycle error. With
   the sources starting at their common mode the error is under 0.01 ps.

Over the power plan
   The first sizing (16-unit buffers, 4-unit followers) drew 8.8 and 11.2 mA, because a unit at
   1.05 V of drain carries about 275 uA. 14 and 3 units give 7.7 and 10.2 mA.

Selector tail headroom
   At 2.375 V and -40 C the final mux selector tail had only 0.33 V. An Nx=2 selector clock
   pair saves 40 mV of V_BE and leaves 0.36 V.

CML logic
---------

Divider set driven from the CML reset
   The divider's set device was first driven by a follower of the 0.3 V CML reset. Released,
   it sat about 0.03 V below the clock crossing, glitches on the reset line at clock edges
   reached it, and the later dividers never toggled. The set levels now hang from a follower of
   the higher clock input and are switched by a pair through 960 ohm, so a set stands 0.11 V
   above the clock when asserted and 0.17 V below it when released.

Set device over its V_CE limit
   With its collector tied straight to qn, the off set device saw 1.9 V of V_CE. A cascode with
   its base at vcc keeps it under 1.6 V.

Rounded 8 GHz clock in the divider
   250 uA followers with a 600 ohm level shift left 0.26 V of clock at the four clock pairs.
   500 uA followers and 220 ohm restore it.

Rounded 4 GHz output
   One-unit core latches gave 60 ps edges on the first divider's output. Two units with half
   the load resistance fix it.

Stale retimer state
   A retimer without an asynchronous set holds a stale state, because the later dividers'
   clocks stop during reset. rstp now sets both retimer latches directly.

Time step at hot corners
   With 2 ps steps the latch and flip-flop benches stopped with "Timestep too small" at 90 C
   and above, on a conducting hold transistor with V_BC near +0.3 V. The benches hold the step
   to 1 ps.

2 GHz clock fan-out
   One cml_div2 output driving eight cml_dff, four cml_mux2, a divider and 50 fF a side gave
   132 ps edges. A cml_buffer (2 mA, 150 ohm loads) now drives the 2 GHz clock net.

Output stage
------------

Emphasis base doublet
   A level shift after the followers with a 1 pF bypass left a 360 ps doublet on the emphasis
   bases under the load of seven slices. The 200 ohm shift now sits ahead of each follower's
   base, a 40 fF node, with a 200 fF bypass.

Emphasis swing of 0.1 V a side
   Only about 65 % of the slice current switched at 8 GHz, and code 7 boosted 3.8 to 4.0 dB.
   The tap moved to two thirds of the load, 0.2 V a side.

Switched C_pre
   C_pre switched out by a 120 um HV NMOS, with the off slices' bases still on the emphasis
   bases, let about 60 fF per emitter follow the bases and lifted the code-0 amplitude at 8 GHz
   by 30 %. C_pre is now wired straight across, off slices tie their emitters, and each on slice
   adds 0.5 mA of compensation units to the main tail so the DC level does not move.

npn13G2v slices
   Chosen for their 2.2 V V_CE limit, their 300 ohm of collector resistance saturated them on
   emphasised edges and compressed the boost to 6.7 dB. The slices use npn13G2 Nx=3 with higher
   emphasis bases.

PTAT offset device
   A 1.55 um device doubled the PTAT shift through the narrow-width effect. The shift now comes
   from six times the PTAT current less one unit-width device.

V_CE at code 0
   The first cut had 1.70 V of V_CE at code 0 at the typical corner. Nx=8 main followers and a
   code-0 common-mode bleed bring it to 1.54 V.

Slices over V_CE when cold (open)
   At the slow process corner, 2.375 V and -40 C (outside the locked corners) the slices reach
   1.64 V of V_CE and give 15 SOA warnings, and the main tail has 0.34 V against the 0.4 V
   target. The emphasis bases need more lift when cold.

CMOS serializer
---------------

cml_to_cmos receiver
   A self-biased CMOS receiver after two V_BE of level shift took 320 ps and gave 45 to 55 %
   duty cycle. It was replaced by an HBT gain pair, a two-V_BE shift and cross-coupled squaring
   inverters.

cml_to_cmos overstress
   A follower tail drain sat at 1.53 V and the gain pair saw 1.8 V of V_CE. An rppd drop in the
   follower leg and npn13G2v devices for the gain pair and shift followers fix both.

level_shift topology
   HV NMOS switches needed more than 1.2 V of gate drive for 500 uA, so the cell is an HBT pair
   with CMOS base drive. Its V_CE of 1.85 V needed cascodes, the off cascode drifted up during
   long runs until 40 kohm bleeds held it, and the base drivers' overshoot went away when the
   cmos_mux2 drove them in one stage.

4:1 into 2:1 window
   The first cut left 26 ps of setup margin at the cmos_mux2 (arrival 430 ps against a 500 ps
   edge). Pass-gate select stages, matched clock phases, a buffered ck500 pin and a
   three-inverter clock delay in cmos_mux2 give 166 to 334 ps over the corners.

Divider output edges
   ck to q differed by 84 ps between edges until the clock phases were matched, and q driven
   from the clocked slave sat 90 mV over vdd until a static driver took over.

Pumped stacked nodes
   Clocked keepers and clocked select stages pumped inner nodes to 1.43 to 1.5 V. Static weak
   keepers and pass-gate latches and selects fix it.

mux4 deck at the slow corner
   The trapezoidal rule stopped converging at the slow corner after 190 ns. The deck uses Gear
   integration.

vdd overshoot at the fast corner (open)
   At vdd = 1.26 V the CMOS edges ring about 60 mV past the rails, and one pair in cmos_mux2
   reaches 1.38 V for a few ps against the 1.32 V rating.

cmos_div2 stacked node held above vdd
   In the lane the word-clock divider's NOR stack reached 1.328 V across its reset PMOS at tt
   and 1.398 V at fast, against 1.32 V. The x1 PMOS sat at the rail and the reset PMOS at x2,
   so x1 rising in reset, with both PMOS off, pumped the node between them 0.14 V above vdd, and
   nothing drew it back while the divider stayed in reset. The reset PMOS now sits at the rail,
   so that node is tied to vdd whenever the divider runs and is never lifted above it.

CML boundary spread (open)
   The CML clock to level_shift output path takes 347 to 690 ps over the corners, 343 ps of
   spread against the 250 ps the plan assumed, which leaves the cml_dff about 157 ps of common
   window.

Lane
----

No operating point for the whole lane at slow and fast
   ngspice did not find the operating point of the whole lane (908 MOS and about 400 HBTs)
   with gmin or source stepping. With KLU and node sets on vbn, on the CMOS clock and reset
   nets, on the internal state of the three cmos_div2 and on the loop nodes of both cml_to_cmos
   (taken from the clock path's own operating point), Newton found it at tt but not at slow or
   fast. Node sets on all 211 nodes of the clock path, a 1 Tohm rshunt, a gmin of 1e-10 and more
   gmin and source steps did not help at slow. A 5 ns optran with 5 ps steps ended without error
   there but left vbn at 0.137 V against 0.596 V, since the bias cell needs about 60 ns to charge
   its decoupling; after a 300 ns optran the transient stopped on a time step too small in the
   driver's bleeder HBT (at 0.12 ns at slow, 18.7 ns at fast).
   Operating points of the parts, each with Newton at slow, found the cause there: the clock
   path, and the clock path with the serializer, settled in 6 and 16 s, and the output stage
   alone failed with KLU in 7 s but settled without KLU or with ideal code levels in place of
   the nineteen code shifters. Node sets on each code_shift latch and its outputs, in the state
   of its code bit, let Newton find the whole lane's point at slow in 45 s. At fast that was not
   enough (the parts settle alone, the whole does not); node sets on every node, taken from the
   same circuit's operating point at tt, found it there in 14 s, and the bench now falls back on
   them where Newton fails. The same node sets from tt failed at slow (655 s), so they stay the
   second start and not the first. After the final mux, the retimers' clock and cmos_div2 were
   changed (below), the slow lane's transient stopped 86 ps in, at the end of the first I source
   edge, on a time step too small in the I clock buffer's input pair, from an operating point
   that gmin stepping had found. Gear integration stopped 2 ps later, and a 20 ps step cap or
   sine clock sources did not help. Node sets on every node from the lane's two parts alone
   (the clock path with the serializer, the output stage with the channel) made Newton fail
   with NaN at tt and slow. A 0.1 ps ``.tran`` step, which sets the first step and the step
   after each source corner, carried the slow lane through, and the lane still runs with it.
   The cause of that stop lay in KLU (*Time step too small at slow under KLU*, below). vbn
   agrees with the bias cell alone within 0.1 mV at all three corners, and the bias check runs
   at the first time point, before the transient.

Time step too small at slow under KLU
   With the pad inductors in, the slow lane stopped 24.3 ns in on a time step too small in the I
   clock buffer's input HBT (xcbi.xq1), at the same instant in three runs. It was the stop met
   86 ps in with a 1 ps ``.tran`` step, which the 0.1 ps step had only moved. The log carries
   ngspice's note that the temperature limiting function received NaN, printed during the gmin
   stepping of the operating point. ngspice replaces a NaN junction temperature by zero once in
   a run only, so in the transient any NaN stops the run. The clock path with the final mux as
   its load and a 1 ps step stopped in the same way at slow, 85.9 ps in, which made a 36 s
   repro. A debugger breakpoint on ngspice's temperature limiter found 71 Newton steps from 82.5
   ps on that asked for a change of an HBT junction temperature of more than 100 K, then NaN in
   every HBT in the same iteration, which points at the linear solve and not at one device. Both
   solvers reuse the pivot order of their last full factorization, and in exact arithmetic they
   take the same Newton steps, so steps that appear under KLU alone come from the accuracy of
   its solves. Under Sparse the repro showed no such step in 3 ns and ran through. The whole
   slow lane under KLU, counted the same way, ran 24.29 ns without a limited step, then took 150
   (asking for up to 58 000 K) and stopped at 24.30 ns. The lane now runs on Sparse 1.3
   (``LANE_SOLVER`` in ``benches/lane.py``) and carries 256 bits without error at tt, slow and
   fast with the inductors. Its runs cost 1328 to 1994 CPU s against 872 to 1073 s under KLU
   without them. Self-heating turned off in any one cell, even level_shift, also carried the
   repro through, so the stop moves with any change to the deck and such trials cannot locate
   it.

Final mux launched outside its window at the fast corner
   With the lane starting at fast, it made 46 errors in 256 bits while both 8 Gb/s inputs of the
   final mux were correct: only the B slots were wrong. The 4 GHz stage runs on the divider chain
   from I, and its outputs crossed 34 ps after the rising I edge at fast (43 ps at tt, 54 ps at
   slow), measured on the clock path with the two cml_mux2 at 4 GHz and the final mux as their
   load. The final mux alone at fast, with its launch moved past the window rows' 60 to 100 ps,
   lost bits at 20 and 30 ps after the I edge, none at 40, 50, 120 and 130 ps, and lost bits
   again at 140 ps (110 ps not run), so the fast lane sat at the window's early edge. The final mux now selects on Q inverted, which rises 31.25 ps before I,
   and retimes on I: the same shift at every corner, with no cell added. The launches then lie
   64 to 66, 73 to 75 and 85 to 87 ps after the select edge at fast, tt and slow, inside the 60 to
   100 ps that the final mux window rows sweep, and the lane prints them as two rows of its own.

Collectors overshoot behind the pad inductor (open)
   With the 0.7 nH pad inductor between the collectors and the pads, the driver bench at tt
   reaches 1.65 V of V_CE on the main cells (1.54 V without it) and 0.48 V of forward V_BC on
   the slices, with 20 SOA lines. The inductor's current cannot step at an edge, so the
   collector first sees the termination and the capacitance behind the inductor alone. The
   return loss holds (9.5 dB at tt over the inductor's spread); the headroom does not yet.
   The lane carries the inductor now (see *Time step too small at slow under KLU*). It prints
   no SOA line at tt and slow, and 21 653 at fast, up to 1.74 V of V_CE on the slices and main
   cells behind the inductor.

Output stage overstressed at the fast corner (open)
   From its operating point the fast lane carries its bits, but the driver's main and slice HBTs
   pass the 1.6 V V_CE limit on every edge (about 25 000 SOA lines, up to 1.68 V, and 21 653
   lines, up to 1.74 V, with the pad inductors) at 2.625 V and -40 C. The output stage is
   redesigned with the pad inductor next, and the device_stress row stays pending until then.

Tail bias too slow to power up in a run
   The first lane powered up from zero, and the bias cell needs about 60 ns to charge vbn with
   its own 100 uA into 3.8 pF of decoupling and about 7 pF of tail gates. A 27 ns run (45 CPU
   minutes) carried no data. Starting from the operating point removes the power-up from the
   run. vbn stands at 0.5429 V at t = 0 at tt, equal to the bias cell's own operating point.

level_shift bias after power-up
   During a power ramp the level shifter's cascodes saw up to 2.47 V of V_CE while their bias
   charged. No bench powers up any more, and the lane at tt prints no SOA warning.

Far end aligned at no phase
   From the operating point at tt the far end of the first lane run aligned to the bits sent at
   no sampling phase, because the retimers captured at the data edge (see *CMOS-to-CML
   boundary*). With the retimers on c2r and the first cml_mux2 on the inverted clock the lane
   carried 256 bits without error at tt.

Lane cost
   A lane run with 2 ps steps took 34 CPU minutes at tt on a machine shared with other runs.
   The step left to ngspice (50 ps at most) carried the same decisions as a 1 ps run, 5.4 mV
   apart at the sampling instants and 12 mV at most over the compared span, for 57 % of the
   CPU time, and the lane now runs so. Short runs of parts of the deck put about a tenth of the
   time in the clock path, a tenth in the code shifters, a tenth in the channel ladder and the
   rest in the data path from cmos_mux2 to the pads.

Lane cost under Sparse 1.3 (open)
   Under Sparse 1.3 a lane run costs 1328 to 1994 CPU s, against 872 to 1073 s under KLU without
   the inductors. ngspice's accounting of the first 3 ns at slow gives 110 against 45 CPU s for
   the operating point and 111 against 64 s for the transient. Both solvers took the same time
   points and iterations. Sparse 1.3 orders the 14 625 equations with twice KLU's fill-in, and
   its factor and solve took 44 against 7.5 CPU s. Sparse 1.3 started from node sets on all 4872
   free nodes of a KLU operating point of the same deck had not converged after 196 CPU s and
   was stopped, as node sets on many nodes slow every Newton iteration. Open: the lane costs 5.2
   to 7.8 CPU s a bit.

8 GHz clock at 4 GHz
   The first lane deck gave its clock sources a 250 ps period. The period is now two UIs.

Clock sources starting balanced
   With both sides of each clock source at the same level at the operating point, every latch
   on the clock sits at its metastable point and Newton fails. The n side now starts high.

Channel
-------

Slow first ladder
   A full-length ladder with 2 ps sections took 80 s of CPU for one pulse. The delay now sits
   in a lossless T line, the ladder carries an eighth of it in 3 ps sections with 7 skin and 6
   dielectric branches, and the pulse takes 9 s.

Skin-effect fit ripple
   Poles only inside the fitted band left 3 to 5 % of ripple. Spreading them half a decade past
   the band and fitting the relative error by least squares leaves under 1.3 %.

Duplicated dielectric branches
   Half a shunt at each end of a section put two sets of dielectric branches on every inner
   node. Separate series, shunt and half-shunt subcircuits cut the nodes from 29 to 17 a
   section.

Impedance drift of the compressed ladder
   With the delay compressed, the ladder's impedance drifts from 60 ohm at 100 MHz to 53 ohm
   at 20 GHz, and above 10 GHz it loses up to 1.9 dB more than the physical lines. The model
   uses the ladder's own parameters, so model and ladder still agree within 0.04 dB up to
   8 GHz.

Measurements
------------

Eye width walk
   The width search could wrap to the wrong end of the phase grid when the fold's start was
   more than half a UI from the eye centre. It now fails with a clear message.

Divider start-up
----------------

Start-up bench cost
   The start-up bench powered the slice up from zero, waited 4.5 ns for the level shifter
   before its first release and cost 700 to 960 CPU s a corner. It now starts from the operating
   point with rst_n asserted, releases from 0.92 ns on, halts on the first rising edge of
   word_clk rather than its first fall, leaves out the Q clock, which only the final mux uses,
   and takes steps of at most 5 ps. At tt the 5 ps steps moved every first edge by at most
   0.55 ps against 1 ps steps, and the phase error by 0.002 ps. A corner costs 145 to 220 CPU s
   with the earlier cml_to_cmos and 235 to 320 CPU s with the one that has a common-mode loop,
   or 400 CPU s where the operating point needs the fine optran below.

Time step of 10 ps
   With steps of up to 10 ps the first run stopped at 1.93 ns on "Timestep too small" in the I
   clock buffer at tt. The bench keeps 5 ps.

No operating point for the clock path (worked around)
   With the earlier cml_to_cmos at slow and slow_fast_passives, and with its common-mode loop at
   tt, slow and fast_hot_low, ngspice finds no operating point for the clock path. The first
   Newton iterations put NaN into the HBT self-heating, and gmin stepping, source stepping and
   ngspice's own optran with 100 ns steps all fail after that. Sparse in place of KLU, finer gmin
   steps, node sets on the CML reset nets, an .ic on rs8 and an optran supply ramp did not help
   at slow, and rshunt=1e12 fixed the ss corners but broke tt. The bench now falls back on a
   300 ns optran with DC sources, first with 200 ps steps and then with 50 ps steps
   (fast_hot_low needs these), and checks that vbn at t = 0 lies within 2 mV of the bias
   cell's own operating point. The lane has not been run at these corners, and its clock
   section is the same circuit.

cmos_div2 held in reset at slow_cold
   With the cmos_div2 whose release slave was a clocked inverter, the start-up bench at
   slow_cold saw ck1 run after the release while ck500 never left reset. The pass-gate release
   slave now in the cell starts at every corner of the bench.

cml_to_cmos common-mode loop unsettled
   A first version of the common-mode loop in cml_to_cmos did not settle with c1 standing
   still. Its control node still swung by 0.3 V after a 300 ns or 1 us optran, ck1 toggled
   while c1 stood still, and at tt word_clk never started after the release. The version that the
   bench's last runs used settles, and all three releases start in phase at every corner.

Corner crossings
----------------

cmos_div2 held in reset at slow and cold
   With the slow process at 1.14 V and -40 C the release flop's slave, a clocked inverter with
   two 1 um PMOS in series, lifted rel only to 0.70 V in each low half of the 1 GHz clock before
   the keeper pulled it back, so no divider ever started. Two 3 um PMOS released it but kicked
   rel 85 mV above vdd at every rising clock. The slave is now a pass-gate latch fed by a static
   inverter, as in the muxes, and the NOR ahead of the toggle slave has a 2 um pull-down so that
   x2 falls within a short low half. The dividers start on the designed edges at every corner
   and crossing, and at slow_cold with the clock low for only 270 ps of each period.

Misread 2:1 failure at slow and cold
   With the first netlists' cml_to_cmos the 1 GHz clock is high for 72.1 % of its period at
   slow_cold. cmos_mux2 then sends 275 and 725 ps bits, and the mux4 bench reported a divider
   phase or select polarity fault although the 4:1 stages had no error. The bench now prints the
   clock's duty cycle and names it, with the 1 Gb/s result, when the 2:1 output misaligns.

Output stage and cml_div2 at the crossings (open)
   The main tail of the driver falls to 0.37 V at fast_hot_low and 0.35 V at
   slow_fast_passives, under the 0.4 V target, besides the slices' 1.64 V at slow_cold. At
   fast_slow_passives the reset retiming latches of the second cml_div2 reach 1.61 V of V_CE
   for about 3 ps after the release (6 warnings). The output stage is to be redesigned, and
   neither has been mended.

Late cmos_mux2 falling edges at slow and cold (open)
   In the cmos_blocks bench at slow_cold some falling edges at the cmos_mux2 output come 90 ps
   after the rest while the rising edges stay within 5 ps, and the level shifter's eye is
   0.68 UI wide against 0.94 UI at slow_fast_passives with the same clock delay. No bit is
   wrong, and the cause has not been found.

CMOS-to-CML boundary
--------------------

cml_to_cmos duty cycle at slow and cold
   The converter took each side of its gain stage two V_BE down from vcc into the squaring
   inverters. That level moves by about 0.5 V from -40 to 105 C and with vcc, but the inverters
   trip near the middle of vdd, so at slow_cold the clock sat 0.2 V under the trip point and ck1
   was high for 72.5 % of its period. The shift is now one V_BE and an I*R drop whose current a
   common-mode loop sets, with a quarter-size copy of the squaring inverter as its error
   amplifier, so the clock is centred on the trip point at every corner. Two more things had
   to go on the way. Squaring inverters with equal P and N widths have a slow rising edge, which
   alone took 3 % off the duty cycle once the level was right, and they are now P twice N. A
   shift resistor driven straight from the gain stage, with caps across it, kept both edges
   equal but left the lane's clock path without an operating point (below), and the followers
   came back. Their slower falling edges leave about 1 % that the copy's weaker PMOS takes back.
   ck1 is now high for 47.5 to 49.4 % of its period over the corners and crossings
   (cml_to_cmos alone on a 1 GHz clock from 50 ohm sources, schematic).

Retimers at the data edge
   The retimers captured on the rising edge of c2b, and at tt the level-shifted data changed 4 to
   22 ps before it. At the slow corners the data comes up to 210 ps later and at the fast corner
   160 ps earlier, so the window common to every corner lies around the falling edge of c2b.
   The retimers now capture on c2r, the falling edge of c2b delayed by one cml_buffer, and the
   first cml_mux2 selects on the inverted clock, so that its inputs still change in the half
   period where the other input is selected.

Operating point of the clock path
   With the new cml_to_cmos, ngspice finds the DC operating point of the lane's clock path or
   not depending on details that do not change the circuit: the order of the node-set lines,
   the width of one transistor in the converter that drives the reset, or which corner runs.
   A failing run ends in NaN from an HBT's self-heating after the gmin and source stepping
   fail. The boundary bench repeats such a run with other first guesses for the converters'
   shift and loop nodes. The lane takes node sets for both converters from the operating point
   of its own clock path, which settles by optran where Newton fails, and falls back on a short
   optran for the whole deck (5 ns, 5 ps steps) where Newton still fails, as at the slow
   corner. Node sets on every node of the clock path, a 1 Tohm rshunt, a larger gmin and more
   gmin and source steps all left the slow corner without an operating point.

Boundary margin at slow and cold (open, 0.1 ps short)
   At slow_cold the falling edges that cmos_mux2 launches on a rising ck1 edge spread over 68 ps
   with the pattern, against 7 to 13 ps for the other edges, and with one cml_buffer in c2r the
   latest left the retimers 50 ps on the setup side (CORNER=slow_cold python3
   benches/boundary.py, schematic). A second cml_buffer moved the capture 10 ps later there and
   7 to 8 ps at the fast corners: 59.9 ps at slow_cold, 66 ps or more at every other corner and
   crossing. A third gave 69.8 ps at slow_cold but 60.7 ps of hold at fast and about 58 ps at
   fast_slow_passives, so two it is. The spread in cmos_mux2 is what is left to mend.

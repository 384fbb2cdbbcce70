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

Slices over V_CE when cold
   At the slow process corner, 2.375 V and -40 C (outside the locked corners) the slices reached
   1.64 V of V_CE and gave 15 SOA warnings, and the main tail had 0.34 V against the 0.4 V
   target. The redesign behind the pad inductor (entries below) removed the code part of the
   level shift and raised the bleed, and the crossing's figures are in the driver page.

Code-tracking level shift behind the pad inductor
   The main bases fell by 75 uA a slice through 200 ohm, 0.1 V at code 7. With the inductor the
   off collector rises to about vcc - 0.27 V on every emphasised edge whatever the code, so the
   lowered emitter only added V_CE: 1.655 V on the main cells at fast and code 7 (15 SOA lines)
   and 1.648 V at slow (20 lines). Without the code part, fast reached 1.551 V and slow 1.557 V
   with no SOA line. The pad common mode is held at every code by the bleed instead.

Stronger PTAT shift
   Eight PTAT units instead of six under each shift (0.24 V instead of 0.18 V from -40 to
   105 C) lowered the slow emitters by 47 mV, and V_CE at slow rose to 1.607 V with 5 SOA lines
   at codes 0 and 7. Six units stay.

Slower predriver edges
   200 fF on each predriver collector and 100 fF on each tap cut the collector excursion at
   slow and code 7 from 1.02 to 2.07 V down to 1.19 to 2.00 V and V_BC from 0.36 to 0.13 V, but
   the boost at code 7 fell to 6.64 dB at slow and 6.87 dB at fast, because the slices no longer
   switch fully before C_pre slews. 120 and 60 fF with a 350 fF C_pre gave 7.03 dB and 0.24 V,
   and with the rppd loads 200 and 100 fF gave 6.82 dB (C_pre 350 fF) and 6.87 dB (450 fF).
   Every point traded about 0.25 V of V_BC for 1 dB of boost, and none held 7 dB with V_BC
   under 0.2 V. The capacitors were left out.

Slower main bases alone
   A 30 fF bypass across the main shift resistors (instead of 200 fF) slowed only the main
   bases: 7.15 dB and 0.28 V of V_BC at slow, but at fast the main tail was still dipping at the
   crossover when the off collector peaked, and V_CE rose to 1.592 V. The bypass stays at
   200 fF.

Larger C_pre with rppd loads
   With rppd loads the predriver swing no longer shrinks at the fast corner, and a 350 fF
   C_pre gave 8.10 dB at fast, a collector excursion of 1.07 to 2.36 V, V_CE of 1.595 V (main)
   and 1.614 V (slices) and 5 SOA lines. C_pre is back at 252 fF: 7.80 dB at fast and 7.23 dB
   at slow in the same trial.

Stronger main followers
   1.5 times the main followers' pull-down current raised their V_BE, lowered the main bases by
   15 mV and gave 1.612 V of V_CE at fast. The pull-down stays.

Bleed of 0.5 mA a slice
   With each off slice sinking 0.5 mA a pad the pads stood about 0.2 V higher at code 1 than at
   code 7, and the on slice's transistor with the low base (its emitter 0.2 V under the main
   tail) reached 1.633 V of V_CE at fast and 1.632 V at slow, 5 SOA lines each. At 1 mA a slice
   code 1 reaches 1.47 V at fast and 1.49 V at slow. An npn13G2v Nx=1 bleed pair was starved at
   code 0 (the pads rose by 60 mV and the main cells reached 1.609 V); Nx=3 carries the 7 mA.

Compensation units
   After the code part went, the settled swing at code 7 stood 4.1 % (fast) and 5.8 % (slow)
   above code 0 with 10 um compensation units, against 5 %. 8 um units gave -3.5 % and cut the
   boost at slow to 7.00 dB. They are now 9 um.

Bleed keepers at 25 uA
   With only 25 uA a pad in the bleed at code 7, the off cells reached 1.600 V (main) and
   1.607 V (slices) of V_CE on code-7 edges at fast 105 C and 2.375 V, and the slices 1.608 V
   at slow -40 C, 5 SOA lines each, and the fast corner stayed at 1.573 V. Keepers of 1 mA a pad
   at every code lower the pads by 50 mV: 1.558 and 1.575 V, 1.581 V and 1.545 V in trials of
   codes 0, 1 and 7.

C_pre of 252 fF
   With slow devices and bcs capacitors (ss, rsil and cap_cmim at bcs, 105 C) the boost at code 7
   was 6.86 dB. C_pre is now 300 fF: 7.17 dB there in a trial, 7.78 dB at the fast corner.

Predriver tail drop of 170 ohm
   At slow and -40 C the predriver's tail units were left with 0.21 V of drain on the edges. The
   rppd drop is now 140 ohm.

Capacitance behind the pad inductor (open)
   Against 330 fF a side the output stage presents 357 to 367 fF at code 7 at the calibrated
   codes (tt, slow and fast), down from 420 to 453 fF, and the driver's real part is -1.44 to
   -1.69 mS. The 1 mA bleed and the 300 fF C_pre cost about 6 fF of that at code 7, and the bleed
   about 20 fF at code 0 (322 to 344 fF). Slices at Nx=2 and Nx=8 emphasis followers at 6 mA gave most of the gain. A larger
   emphasis bypass (400 fF) saved 1.4 fF, an AC ground on the bleed bases saved nothing, and an
   npn13G2v Nx=6 bleed cost 10 fF at code 7. An npn13G2l bleed or a single main cell a side
   would save 13 to 20 fF, but the first passes 1.6 V of V_CE at code 6 on emphasised edges and
   the second adds 18 mV of V_BE, which the fast corner's V_CE cannot spare. Main cells at Nx=3
   (two a side) saved 10 fF (352 fF at tt and code 7, 329 fF at code 0) in a trial, but the
   cells then reached 1.551 and 1.555 V of V_CE at fast and 1.582 and 1.585 V at fast 105 C, so
   they stay at Nx=4.

DAC code step (open)
   A transient of the driver bench's deck with the data held and the modulation bits stepped
   from 31 to 32 and back through code_shift (a one-off run, not kept as a bench) gave the
   expected 5.0 mV step at tt (3.9 mV at slow), settled within a tenth of it 7.7 ns (8.9 ns)
   after the bit edge. nmod moved by 3.8 mV (5.3 mV), the emphasis slices' nemp by 0.12 mV and
   the predriver's bias not at all. The differential level glitched by 59 mV (61 mV) while the
   bits changed, because code_shift turns the thermometer segment on and bits 0 to 3 off at
   different times through the wide switch gates. The skew of the bit edges is still to be
   matched. The code-step bench (next entry) measures the glitch at 72 to 76 mV.

Code steps against the 0.5 % and 20 ns rule (open)
   The code-step bench (``CORNER=NAME python3 benches/code_step.py``, schematic) misses the rule
   in three places. The bias cell's shared gate moves by 0.12 mV at most, so every miss is
   coupling inside the driver.

   The modulation step settles in 17.3 to 23.1 ns from 31 to 32 and in 21.0 to 30.1 ns from 32
   back to 31 (fast to slow), against 20 ns, and moves no other block by more than 0.41 %. The
   steered segments' drains jump, and the units' drain-gate capacitance kicks ``nmod`` by 2.3 to
   5.2 mV. The node recovers with a time constant near 6 ns at tt, and 1 % of a 187.5 uA step is
   0.02 % of the DAC's current, which takes about five time constants.

   The emphasis step dips ``nemp`` by 63 mV at every corner, because the new slice's pass
   switch shares the node's charge with ten unit gates that sat at 0 V. The emphasis tails drop
   by a third at tt and settle in 47 to 73 ns. The modulation block moves by 0.42, 0.59 and 0.90 %
   (tt, slow, fast), because the two blocks share the main tail (the slices' compensation units)
   and the bleed emitters (the slices' bleed units and the ``nmod`` keepers). Without the
   keepers the DAC units and floor still move 0.28 to 0.64 %, and ``nmod`` moves 0.4 to 0.8 mV.

   The termination step moves the emphasis block by 0.46, 0.71 and 0.52 % and the modulation
   block by 0.16 to 0.25 %, both about 2 ns after the edge. The two move in about the ratio of
   their bleed currents (39 % of the emphasis block's current, 11 % of the modulation block's),
   which points to the pad common mode reaching the bleed emitters. The termination's own
   current, which is the driver's collector current, settles in 22 to 35 ns within 0.01 % of
   its level as the driver's tails recover.

   A first attempt tripled the currents of both driver blocks (``imod`` and ``iemp`` at 300 uA,
   their units at 12 fingers, the shift resistors a third), which cuts each node's time
   constant by three. At tt and slow the modulation step then settled in 12.1 and 16.1 ns, the
   emphasis step in 24.1 and 32.2 ns and the termination step in 23.3 and 34.0 ns, with
   disturbances of 0.44 and 0.68 %. The fast run stopped at 3.9 ns on a time step too small in the
   clock buffer's input HBT under KLU, the solver fault met in the lane. The emphasis and
   termination steps stay over the rule, so the change was not kept. Steering the slices at the
   drain, as the DAC does, would remove the 63 mV charge-sharing dip, and cascoded or longer
   slice tails would keep the pad common mode off the emphasis current.

V_BC at slow on emphasised edges (open)
   With V_CE held under 1.6 V at slow, the main and slice cells reach 0.31 and 0.32 V of
   forward V_BC on code-7 edges at slow, against 0.1 V. The sum V_CE + V_BC is the collector excursion
   plus V_BE, about 1.8 V at code 7, and only slower edges (above) shrink the excursion, at a
   cost in boost.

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
   reaches 1.38 V for a few ps against the 1.32 V rating. The rst_n level shifter's input
   inverter reaches 1.322 V on the release edge (*rst_n level shifter over its rating at fast*).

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

Bias
----

Block units on narrow fingers
   The first block units scaled the reference's 4.6 um diode and 6 um cascode to 1.32 um and
   1.5 um for 25 uA. A block's bias node then stood 4.0 mV above the reference and a unit tail
   at 0.3 V carried 257.9 uA at tt (cml_latch bench). The narrow cascode needs more V_GS, which
   left the diode at 0.277 V of drain instead of 0.293 V. A sweep of both widths on the bias
   cell's outputs chose 1.34 um and 1.7 um: the node sits within 1.5 mV of the reference at tt,
   slow and fast, and the units carry 251 uA at tt (``CORNER=tt python3 benches/term_bias.py``,
   schematic).

Master cascode over its rating without the reference
   The PMOS mirror's master copy had an LV cascode whose drain hung from the PMOS diode through
   2.9 kohm. With vcc up and no reference current the diode pulls that drain to vcc, and the
   power-up run put 2.27 V between its drain and bulk at tt. An HV NMOS guard, its gate at
   0.66 vcc from an rhigh divider (10 uA), now holds the drain at 0.70 V in operation and under
   1.23 V without the reference at every corner and at fast_slow_passives.

Every block at one operating point (bench)
   A deck with all 35 blocks of the slice held at static inputs found no DC operating point in
   7 CPU minutes (gmin and source stepping failed), and a power-up ramp of the same deck stopped
   on a time step too small in a static follower. Each block's bias node carries no DC current
   into its tails, so the per-block bench now takes every cell's own unit lines from its
   netlist for the operating point, and ramps only the final mux and one retimer.

Clock path without an operating point
   With the per-block bias the boundary bench's clock deck found no DC operating point at tt
   from its first four guesses or from node sets taken at tt, each ending in "Transient op
   failed". Newton starts the bias cell's PMOS gate at 0 V, where every output sources
   milliamps into its block's unit. Node sets on the PMOS gate (vcc - 1.22 V) and on every
   output (0.29 V above the reference gate) let Newton find the clock path's operating point at
   tt in 18 CPU s, and the boundary bench then ran from its first guess.

Open bias outputs in the lane
   With imod and iemp open (the driver does not take them yet), the lane at tt found its
   operating point by true gmin stepping as before, passed the vbn check at t = 0 (0.5439 V) and
   then stopped on a time step too small at 1 fs in the I clock buffer. The same deck with imod
   and iemp each feeding a copy of the reference ran through. The lane now gives them those
   copies, as the driver will. The block benches leave unused outputs open and start normally.

Lane time step in the I clock buffer
   With every output fed, the lane at tt then stopped on a time step too small at 1.588 ns, 5 ps
   after the end of an I source edge, in the I clock buffer's switching pair. Four times the
   clock buffer's decoupling (600 fF) stopped at the same instant, and the same deck with gear
   integration ran through, so the lane now integrates with gear, as the mux4 deck already
   does. The clock-path decks (boundary, startup) ran through with the trapezoidal rule and
   keep it.

Follower tails at power-up (open)
   While vcc is up and the reference current is not, the final mux's clock followers have no
   tail current, so their 670 ohm drop is gone and the tail drains stand one V_BE under vcc:
   1.73 V of V_DS at tt and 1.79 V at fast against 1.32 V, for as long as the reference is
   absent. Cells that hang an LV tail under a follower for headroom all share this. It is not
   new with the per-block bias, and a power-up order (reference with vcc) or HV tails is to be
   decided.

Shared PMOS gate slow to settle (open)
   From a 100 uA reference step with vcc already up, the PMOS gate of the output mirrors settles
   to 1 mV in 37 ns at tt (43 ns slow, 33 ns fast), and every block's node follows it: 34 ns for
   the final mux, against about 60 ns for the shared vbn before. A block alone settles in
   7.1 ns (retimer) and 10.5 ns (final mux) from zero current, and a 5 % step of its own current
   settles to 1 % of the step in 4.8 and 7.6 ns, a time constant of 1.0 and 1.6 ns. The gate
   carries 70 HV PMOS fingers of 5 um by 1 um from a 100 uA master. A larger master current or
   shorter fingers would speed it up, and neither is tried yet. The lane starts from its
   operating point, so none of this enters a run.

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
   The lane carries the inductor now (see *Time step too small at slow under KLU*). With the
   first output stage it printed no SOA line at tt and slow, and 21 653 at fast, up to 1.74 V
   of V_CE on the slices and main cells behind the inductor. The output stage has since been
   redesigned behind the inductor (see the output-stage entries).

Output stage overstressed at the fast corner
   From its operating point the fast lane carried its bits, but the driver's main and slice
   HBTs passed the 1.6 V V_CE limit on every edge (about 25 000 SOA lines, up to 1.68 V) at
   2.625 V and -40 C. The redesigned stage behind the pad inductor still gave 28 661 lines on
   the slices in the lane, because the lane held termination code 26 at every corner, far from
   50 ohm at the fast corner. The lane now takes the code nearest 50 ohm a side from the blocks
   bench's termination deck (5 at fast), and the fast lane prints no SOA line, with 0 errors in
   256 bits (``CORNER=fast python3 benches/lane.py``, schematic).

Output stage over V_CE at the lane's termination code when cold
   With the lane's hand-set termination code (26) the blocks bench at tt and -40 C counted 4932
   SOA lines over its nine transient runs: 1.679 V of V_CE on the main cells at emphasis code 7
   with the inductor at lscale 1.15, and 1.682 V on the slices at code 1, against 1.6 V. At
   -40 C code 26 leaves 83 ohm across the pads at 100 MHz (about 41 ohm a side), which lifts
   the collectors towards vcc. At the code that calibration finds there (13) the same runs give
   no SOA line and at most 1.584 V, and at the fast corner (code 5) none either (the lane, at
   code 26 and without the inductor, prints about 25 000 there). The blocks bench now runs its
   transients at the calibrated code (schematic, ``signoff sim -j 2 --samples 0 signoff/tx.toml
   blocks --corner tt``). The lane keeps code 26 until the logic finds its codes.

Boost at the slow corner at the lane's termination code
   At the slow corner with termination code 26 (147 ohm across the pads at 100 MHz) the boost at
   code 7 came to 6.96 dB against the 7 dB of the boost_range row. At the calibrated code (51)
   it is 7.10 dB. The margin is small at either code (open for the lane, which runs code 26).

Slice V_BC when hot (open)
   At the slow corner and 105 C the slices reach 0.403 V of forward V_BC and the main cells
   0.215 V on an emphasised edge (blocks bench, calibrated code 51, worst over the inductor's
   nominal, high-inductance and low-Q points), against the 0.1 V target. At tt and 105 C the
   figures are 0.440 and 0.231 V. No SOA line is printed, because the models carry no V_BC
   limit.

Main cell at its V_CE limit at the fast process and 105 C (open)
   The blocks bench at the fast process and 105 C prints one SOA line: 1.600 V of V_CE on a
   main cell at emphasis code 7 with the inductor's Q at 5 (1.590 V at its high inductance).
   This is a point outside the locked corners (the fast corner runs at -40 C, where the worst is
   1.555 V).

Return loss at the slow process and -40 C (open)
   The blocks bench at the slow corner and -40 C gives 7.62 dB of return loss at the calibrated
   code (23), emphasis code 7 and the inductor at lscale 0.85, with 472 fF behind the inductor
   and -4.68 mS of driver conductance. The return_loss row holds each corner at its own
   temperature (8.56 dB at slow and 105 C), so this point is not judged, but it is below 8 dB.
   It follows from the capacitance behind the inductor, which is over its 330 fF budget at
   every corner.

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

Blocks bench cost (open at tt and 105 C)
   The first launch deck (1 ps step limit, Sparse, node sets on every code_shift latch) took
   140 CPU s for 4 ns at tt, against a budget of about 3 CPU minutes for the whole bench. Its
   operating point needed about 2500 Newton iterations under KLU (10 to 15 s), and the node sets
   on the 19 shifters doubled the Sparse one. Sparse without node sets (about 690 iterations,
   4 s) and a 4 ps step limit brought the bench to 160 to 246 CPU s a point under ``signoff
   sim``, the most at 105 C and most of it in the six tone runs. The 4 ps limit moved the
   levels, the 8 GHz amplitude and V_CE by under 1 mV against 2 ps, and 8 ps moved the tone's
   peak-to-peak by 29 mV (1.6 %), so 4 ps stays. The tone runs now measure three periods after
   4 UI of 1010 instead of four after 8 UI (under 1 mV apart at tt), which brought every point
   to 126 to 172 CPU s. A second stress run (the inductor's Q at 5) adds about 20 s, and the
   last runs took 115 to 217 CPU s a point, so the hot typical point is still over 3 minutes
   (open).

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
   for about 3 ps after the release (6 warnings). The redesigned output stage keeps the main
   tail at 0.43 to 0.71 V at the crossings (next entry). The cml_div2 case has not been mended.

Output stage at the crossings after its redesign (open)
   The blocks bench at the calibrated codes puts 1.558 to 1.601 V of V_CE on the emphasis
   slices at the four crossings, against the 1.55 V of output_vce_slice, worst at emphasis
   code 7 with the inductor at Q 5. At slow_cold that run passes 1.6 V and prints 14 SOA lines,
   the slices already read 1.567 V at emphasis code 1, the DC level moves 6.76 % and the
   driver's real part is -2.03 mS at termination code 6. The boost falls to 6.999 dB at
   fast_hot_low and 6.856 dB at slow_fast_passives, both at 105 C and 2.375 V, where the slow
   corner also has its least boost (7.18 dB). The driver and predriver from before the safe
   state without the reference gave the same figures at slow_fast_passives. At slow_cold the
   predriver's cascoded tail of that change lowers the slice emitters from 0.292 to 0.278 V on
   emphasised edges: with the older predriver the slices read 1.585 V with no SOA line and the
   DC level moves 6.19 %, so the change adds the SOA lines but the other misses predate it. The
   cells are not changed here, because their safe-state changes are still being checked at the
   locked corners.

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

Logic
-----

Register writes lost after reset
   The testbench wrote TIMEOUT on the first cycle after ``rst_n`` rose, and the time-out case
   calibrated normally. The reset synchronizer holds the register block for two more clock
   edges, so the write fell inside reset. The testbench now waits four cycles before its first
   write, and the register page states the two lost cycles.

PRBS7 checker counting a held word
   The checker counted 4 errors on a clean PRBS7 stream, because the testbench drove words only
   in bursts and left the last word on ``data`` between register accesses. A repeated word breaks
   the recurrence. The testbench now streams PRBS7 words on every word_clk period for the whole
   check.

Held-tracker case on the fitted point
   The case in which one tracker rails at code 0 while the other finds its trip took a fixed
   offset of -0.12 V, chosen on the synthetic fast point. On the tt point fitted from the decks
   and moved to the fast corner's trip code 8, the straight tracker still found code 2, so the
   case failed before it reached the logic. The offset now lies half way between the comparator
   input at codes 0 and 63 of the point in use.

Part-select of a function call
   Icarus rejects ``next_group(state)[63:57]`` as a syntax error, although Verilator and Yosys
   accept it. The generator now assigns the function's result to a signal and takes the slice
   from that.

Lane cost and start
-------------------

Lane killed by its own time limit
   On a clean clone, run while the machine carried other simulations, the lane at tt and fast
   passed the 3600 s wall-clock limit that ``wachtel/spice.py`` put on every ngspice run, and
   every lane row gave no value. A wall-clock limit turns a busy or smaller machine into a failed
   run, so ngspice runs now carry none. The lane's cost was brought down as well (next two
   entries).

Lane cost under Sparse 1.3 (closed)
   The lane went back to KLU, with Sparse 1.3 kept as a fallback for a run that ends with no
   operating point or a NaN under KLU (*Matrix solver* on the lane page). On the present deck
   KLU took the same time points and decisions at tt and ran the whole slow lane through. The
   three corners now cost 1089, 944 and 1393 CPU s at tt, slow and fast, against 1971, 1502 and
   2841 s, with the same figures.

Clock path without an operating point at tt
   Newton, gmin stepping and source stepping found no operating point for the lane's clock path
   at tt under either solver, and each ended in NaN from the HBT temperature limiter. The 300 ns
   optran that then settled it made up most of the clock run (127 CPU s under KLU, 159 s under
   Sparse 1.3). Node sets on every block's bias node, or on the CML reset pairs, still gave no
   operating point. Node sets on the shift and loop nodes of both cml_to_cmos did. They now come
   from a deck of the bias cell and the two converters alone, with the inputs at the reset
   levels (about a CPU second). The clock run at tt costs 87 CPU s with them, and the clock path
   starts without an optran at tt, slow and fast.

Missing iref overstresses the output stage and the tails
   With iref at 0 A (``CORNER=tt python3 benches/startup.py``, schematic) no clock starts and
   the pads rest at vcc, but no tail pulls its node down any more. The driver's main cells and
   slices sat at 1.90 V of V_CE against 1.6 V (91 616 SOA lines from those sixteen devices), and
   31 MOS passed their rating, the worst the LV tails under the cml_to_cmos input followers at
   1.92 V of V_DS against 1.32 V (145 %). The final mux, predriver and clock buffer tails reached
   1.86 to 1.89 V. Slow and fast were alike (142 and 147 %, the same sixteen HBTs). The cells now
   hold their devices without the reference (*Safe state without the reference* below). The
   same bench then prints no SOA line after the reference is taken away at tt, slow and fast, the
   output cells sit at 1.36 to 1.45 V of V_CE, and every MOS that the reference feeds stays at
   94.3 % of its rating or less.

Lane with no transient start after the calibration cells
   Once the bias cell had its eight outputs for the replicas and comparators, the lane at tt
   stopped on a time step too small at 1 fs in the I clock buffer under KLU and again under Sparse
   1.3. The lane's node sets put every bias output at a block's unit level, but the lane loads none
   of the new outputs, which rest at vcc, and the operating point that true gmin stepping found
   from those sets gave no transient. The calibration cells' outputs now carry no node set in the
   lane, and the three corners ran through under KLU.

Lane without an operating point after the buffer cascodes
   With the cells' safe state without the reference, the lane at tt found no operating point
   under KLU or Sparse 1.3 (``CORNER=tt python3 benches/lane.py``, schematic), while slow and
   fast still did. The new clock_buffer and cml_buffer each let true gmin stepping finish on
   their own, but not together. Newton starts the cascode gates and feet of all five buffers at
   0 V. The lane now sets each gate at its divider's 0.7 vcc and each foot at 0.7 V, and the
   operating point at tt is found again. Slow repeated its figures with these node sets.

Lane at tt stops 1.587 ns in
   From that operating point the tt lane stopped on a time step too small in the I clock
   buffer's input HBT (``xtx.xcbi.xq1``) 1.587 ns in, under KLU and under Sparse 1.3, and gave no
   figure. A 1.8 ns cut of the filled deck stopped in the same way in 3.3 CPU minutes. With the
   cells before the safe state the cut ran through, and with the final mux alone swapped back it
   ran through too, while with the clock buffer, or the CML buffers and cml_div2, swapped back it
   still stopped. The stop came with the final mux's clock followers, which sank into 1.85 kohm
   resistors instead of LV tails, and which the I clock buffer drives. The followers are back on
   their LV tails, and the whole tt lane then ran through under KLU (0 errors, 283.2 mV,
   0.856 UI, 1588 CPU s; ``CORNER=tt python3 benches/lane.py``, schematic). The price is the
   reference case: the follower tails stand at 1.889 V again with iref at 0 A (143.1 % at tt,
   145.4 % at fast), so iref_zero_mos_stress is open.

Final mux followers on cascoded tails (not taken)
   The next try put each clock follower's LV tail on a 50 um HV NMOS cascode whose gate is a
   0.7 vcc divider (75 and 175 kohm, 0.5 pF), with a 50 kohm bleed at the cascode's source and
   200 ohm between emitter and cascode, as the clock buffers stand. With iref at 0 A the
   start-up bench then gave no clock edge, no SOA line and the pads at vcc, and the worst MOS was
   the rst_n level shifter's input inverter again, 96.9 % at tt and 100.1 % at fast (1.322 V, the
   fast corner's CMOS overshoot); the follower tails no longer stood out (``CORNER=tt`` and
   ``CORNER=fast python3 benches/startup.py``, schematic, 446 and 479 CPU s). The lane at tt with
   it, and with node sets on the new gate and tail nodes, stopped at the same 1.587 ns on the same
   time step too small in ``xtx.xcbi.xq1`` under KLU. So the stop comes with any change of the
   load that the final mux's followers put on the I clock buffer, not with the resistors alone,
   and the cells keep the plain tails until the lane's start at tt is understood.

Calibration model and blocks bench
----------------------------------

Code-step deck at slow stops 0.58 ns in
   With the final mux's clock followers back on their tails, the code-step deck at slow stopped
   0.58 ns in on a time step too small in the clock buffer's input pair (``xckb.xq1``) in the
   clean-clone CI run of commit b706a91. Node sets on the buffer's cascode, with and without its
   foot, moved the trouble to other HBTs at the same instant. Under gear the deck runs through
   and reads the same figures as before under the trapezoidal rule (0.708 % and 73.4 ns at slow,
   0.457 % and 57.9 ns at tt; ``CORNER=<c> python3 benches/code_step.py``, schematic), so it now
   integrates with gear, as the lane does.

Hot operating point in a mismatch sample
   In the clean-clone CI run of commit b706a91, mismatch sample 4 at tt read 52.7 to 84.2 ohm
   for the termination, against 46 to 54 ohm. Both of its output-stage DC decks with the channel
   attached had landed on a hot operating point: the HBTs' self-heating nodes sat far above
   sample 1's (the predriver's main follower 46 K over ambient against 10 K, the off slices'
   cells 4 to 5 K against none), the stage drew 57 mA instead of about 28 mA and the n pad sat at
   0.34 V. The codes were right, and the same sample's reference-load decks found the normal
   point. Newton from the zero start lands on the hot point, while gmin stepping from the start,
   or Newton from node sets taken from sample 1's solution, lands on the normal one, so the DC
   equations have both. The output stage's DC decks (``stage_dc.sp``, ``stage_ref.sp``) now
   start with gmin stepping, as the other output-stage decks do, and sample 4 reads 46.9 to
   49.9 ohm (``CORNER=tt python3 benches/blocks.py --seed 4``, schematic, 43 CPU s). Whether the
   hot state can be reached in the circuit itself, for example after a supply glitch, has not
   been simulated.

DC swing against the launch deck (open)
   The pads' swing from two DC operating points (data held high, then low) came out 5.4 to 5.9 %
   below the launch deck's settled swing at tt (678 against 717 mVppd at termination code 28 and
   DAC code 33, 691 against 732 at codes 24 and 32, schematic), against the 1 % we wanted
   between them. The launch deck's runs of ones and zeros last 1 ns, and after a step the pads
   keep falling towards the DC level for much longer than the channel's 4 ns round trip: a
   held step at tt read 378.7, 366.8, 360.8 and 354.6 mV at 1, 3, 6 and 13 ns, against 345.6 mV
   at DC. The line's low-frequency loss sets the early level, not the far end. The swing target
   is a DC definition (50 ohm a side and the 100 ohm far end), so swing_err_pct takes the DC
   swing, and the bench prints the difference as swing_dc_launch_gap_pct. The launch row keeps
   the transient swing.

Termination trimmed high at the pads (mended)
   At tt the logic put the termination at code 25, where term_replica reads 200 ohm at its own
   0.7 V, but each side reads 50.9 ohm small-signal at the high pad (0.55 V below vcc) and 53.3
   ohm at the low pad (0.88 V) at emphasis code 0, and 51.7 and 54.5 ohm at code 7 (1.00 V), over
   the 54 ohm of the termination row (``CORNER=tt python3 benches/blocks.py --own-point``,
   schematic). A switch's small-signal resistance lies above its chord at the same drop, and the
   low pad sits deeper than the replica's 0.7 V, all the more at emphasis code 7, so trimming the
   chord to 50 ohm leaves the pads 2 to 9 % high. Seven of the eight mismatch samples at tt gave
   49.9 to 55.0 ohm (the eighth gave no point). The replica's sink now carries more current than
   rref's, so the loop trims the replica's chord below 50 ohm a side. With 7 % (m=150 against 140)
   the corners read 46.6 to 52.8 ohm, but two mismatch samples came within 0.3 ohm of 46 ohm. With
   5.7 % (m=148) every corner and temperature end reads 47.6 to 53.8 ohm and the eight samples 46.8
   to 51.8 ohm (``doc/blocks.rst``), with the least room at the low pad at emphasis code 7 at slow
   -40 C. The spread between the pads remains, because the switches' small-signal resistance still
   rises with the drop.

Calibrated swing above its target (mended, one sample open)
   With the first swing replica, at tt the logic found DAC code 27 at both emphasis codes, and the
   pads swung 633 and 647 mVppd at DC against the 600 mVppd of threshold code 30. The replica now
   runs at the driver's current density and carries the slices' share line by line, and the logic
   finds code 28 at emphasis code 0 and 26 at code 7. The pads' switched current then stands
   within 1 % of eight times the replica's at tt, but the pads still swing 643 and 637 mVppd (7.2
   and 6.1 %, against 5 %), 2.4 and 4.3 % at the slow corner and 8.4 and 9.3 % at the fast corner
   (``doc/blocks.rst``). What is left is the load. The swing replica's current is trimmed into
   replica loads at their own drop, and the pads see their termination 2 to 11 % above a quarter
   of term_replica (the case above), so the same current makes more swing there. The mismatch
   samples at tt gave 1.2 to 11.4 %. Two changes took it within 5 %. The termination case above
   brought the pads' termination onto 50 ohm, and the swing is now read into the 100 ohm reference
   load at the pads, to which its target refers, rather than through the channel, whose 3 ohm a
   line of DC resistance read 2.9 % high. Every corner and temperature end then reads 0.5 to 4.1 %,
   and seven of the eight samples 0.3 to 4.5 %. Sample 6 reads 5.02 % at emphasis code 7 (pending,
   swing_mismatch).

Output cells at the logic's modulation code
   The logic trims the DAC to the swing target, at codes 24 to 31 where the lane had run at 32, so
   the collectors sit higher. At the fast corner with the replica sink at 7 % the slices reached
   1.557 V of V_CE on code-7 edges, over the 1.55 V of output_vce_slice. With the sink at 5.7 %
   (termination code 8, DAC code 25) they reach 1.544 V (``CORNER=fast python3
   benches/blocks.py``, schematic), 6 mV inside the row.

Box fit stopped by the comparator at -40 C
   The first blocks run at tt with the whole box (``CORNER=tt python3 benches/blocks.py
   --workers 3``, schematic) stopped at the box point -40 C, 2.375 V, where the comparator deck's
   decisions turned three times over its input ramp, so no offset could be read there. The fast
   corner's own point (-40 C, 2.625 V) failed the same way, and one mismatch sample at tt gave
   decisions that never turned. The bench fails there, as it must. Once the comparator deck
   retried its integration settings (trapezoidal with 2 ns and 0.5 ns steps, then gear with
   0.1 ns), the whole box at tt ran through, the point at -40 C and 2.375 V taking the second
   setting.

Point file grew past the logic's cases
   Extra tables in the CalibrationPoint (each pad's own resistance and the pads' switched
   current) broke the logic bench's check that its synthetic points are what their generator
   writes, and a shorted rref (0 ohm), which the logic must meet, failed the point's own check.
   The point keeps the fields that the logic reads, the pads' own tables sit beside it in a
   ``Pads`` object, and a resistance of 0 ohm now loads while a negative one fails.

Calibration replicas and comparators
------------------------------------

Comparator tail switched by MOS at the clock edges
   The first comparator steered its tail between the input pair and the latch pair with two
   HV NMOS switches driven from ``code_shift``. Both switches were briefly off at each edge and
   the pair that turned off left its emitters floating, and the transient stopped on a time
   step too small in the input HBT at clock and swap edges. A tail capacitor, hold capacitors
   on the bases, Gear integration, a 0.1 ns step cap, rshunt and a separate preamplifier in
   front of the latch each moved the stop but did not remove it. The comparator became a CML
   latch with an HBT clock pair, as in ``cml_latch_core``, and then one with an HV NMOS clock
   pair against a fixed reference (below).

HBT output converter in the comparator
   With ``cml_to_cmos`` as the comparator's output stage, every operating point printed the
   note that the temperature limiting function received NaN, even with node sets on all of its
   nodes. ngspice forgives that once a run, and the transient then stopped at the next clock
   edge. The output stage is now a divider, an LV pair at vdd and two inverters, with no HBT.

Latch lost its decision between two clock lines
   With both clock transistors driven from the two outputs of one ``code_shift``, the lines
   crossed about 1 ns apart, the tail fell to 0 V for that time and the latch came back with
   equal outputs (op = om = 2.198 V at tt). The track side now takes a fixed reference at
   0.42 vcc and only the hold side is clocked.

Floating emitters and self-heating at clock edges (worked around)
   At the slow corner the transient still stopped at clock edges on a time step too small in
   the track-side clock transistor. Keep currents of 10 and 7 uA on the two emitter nodes, an
   LV tail in place of an HV one (which sat in triode at 0.24 V) and self-heating turned off in
   the comparator's HBTs, each under 0.3 mW, carried tt through. The comparator bench still
   tries a second and a third integration setting when a run stops this way, and says so.

Comparator decisions at -40 C
   With an HBT clock pair under the data pair, the tail sat at 0.1 to 0.15 V at -40 C, because
   the inputs are only 0.7 V under vcc. The latch hardly tracked, and near the trip its
   decisions followed the previous one: 13 turns over the ramp at fast -40 C and 3 at tt -40 C,
   where a working comparator turns once. The clock pair is now HV NMOS against a 0.5 vcc
   reference, which leaves the tail at 0.19 V while it tracks and 0.38 V while it holds at tt
   -40 C.

Gear integration held the latch balanced
   With Gear and the 2 ns step cap, two decisions next to the trip at tt -40 C stayed at
   op - om = 0.0 mV through the whole hold phase, and the output stage read them as 0. Gear's
   long steps damp a growing mode such as the latch's regeneration, so a latch that starts from
   1 mV of imbalance never resolves. The deck now runs trapezoidal first, and Gear comes last,
   with a 0.1 ns step cap.

Swing replica at an eighth of the current density
   With bias diodes eight times the driver's, the replica carried 1.41 times an eighth of the
   driver's current at tt, because its units sit nearer weak inversion than the 1.34 um diode
   fingers. A bench of one unit showed the same ratio from 1.31 (fast_hot_low) to 1.49
   (slow_cold). Units with an eighth of the finger width at the driver's density read 0.70 to
   0.86, and eight times the length 1.35 to 1.99. The diode counts were trimmed at tt to 41
   (DAC) and 70 (slices), and the spread over the corners stays (results on the replicas page).

Swing replica over temperature
   With its units at an eighth of the driver's current density, 8 x I_rep / I_mod at DAC code
   32 and emphasis code 0 was 1.065 at tt -40 C, 1.083 at slow -40 C and 1.050 at fast -40 C,
   against 1.015 at tt 27 C and 0.97 to 0.98 at 105 C, so calibration would have set the swing
   5 to 8 % low when cold. The replica now has bias diodes and cascodes like the driver's on its
   own 100 uA copies, so its units run at the driver's density.

   A first attempt with exactly an eighth of the driver's width in every segment stayed within
   1.1 % over temperature at tt (0.964, 0.965 and 0.975 at -40, 27 and 105 C), but sat 3.5 % low
   at emphasis code 0, 5 % low at code 7 and 6 % low at code 22. The floor's 2.5 um finger, bits
   0 to 2 (0.94 to 3.75 um) and the slices' block carried less per micron than the driver's
   fingers, the off slices pass 94 % of their keep current to the pads, and the driver carries
   2 % more at emphasis code 7 than at code 0.

   The second attempt widened the narrow fingers until they carry their eighth at tt, sized the
   slices' off share from the driver's own device currents, and added a 0.2 um unit on each
   emphasis line for the rest of an on slice. At tt the ratio is now 0.987 to 1.007 at every
   temperature, both emphasis codes and every code from 23 to 33 (figures on the replicas page).
   Three points remain outside 1.5 %, which the next entry explains.

Driver current with the emphasis code (open)
   The driver's differential current at DAC code 32 rises from emphasis code 0 to code 7 by about
   2 % at tt 27 C, but by 6 % at slow -40 C, 4 % at slow 105 C and under 1 % at fast 105 C. The
   replica copies the tt step, so at slow -40 C it reads 0.966 to 0.971 at code 7, at slow 105 C
   1.024 at code 0 and at fast 105 C 1.016 to 1.023 at code 7. At tt -40 C with the supplies 5 %
   low it reads 0.980 at code 7. An operating point at slow -40 C (the swing deck's netlist with
   the device currents printed, outside the bench) shows why: the sinks under the slices' emitters
   sit at 0.2 to 0.3 V, in triode (the bleed emitters a V_BE under the 1.12 V midpoint, an on
   slice's low emphasis emitter at 0.30 V), so their currents follow the base levels. At code 0
   each off slice's bleed sinks differ by 52 uA between the two pads (0.42 mA over eight bleed
   pairs, 3 % of I_mod), and at code 7 each on slice's emphasis tails differ by 92 uA (1.18 and
   1.09 mA). These are static currents that flow with the data, so they are part of the pads'
   swing, but the replica has no copy of the bleeds or the emphasis pairs. The fix belongs in the
   driver: headroom for those sinks, so that the slices' current does not depend on the base
   levels. Until then, calibration at the slow corner's ends or fast 105 C can miss the swing by 2
   to 3 % at the emphasis codes named.

   The crossings add two such points: at slow_fast_passives the replica reads 1.026 at code 0,
   and 0.977 at code 7 with its process and supplies at -40 C. The calibrated swing holds there
   (2.08 % at worst, blocks bench).

Swing replica deck in minutes
   Stepping the codes with alter and op took over 10 CPU minutes for 256 operating points of
   the output stage and did not finish. DC sweeps of each code through code_shift cells took 76
   CPU s at tt and over 6 minutes at fast -40 C, because a code_shift latch flips at most steps.
   The swept gates now come from the rails as the swept code sets them, and the deck costs 31
   CPU s at tt and 49 s at fast -40 C.

Threshold DAC step
   With the units at the reference's 5 um the step was 53.2 uA at tt, because the units' drains
   sit 1 V above the reference's. The units are now 4.7 um (50.3 uA at code 30).

Slice top level
---------------

Node set refused by KLU
   With the comparators in the lane, ngspice printed "KLU mode cannot create a new element" for
   a node set on the comparator's load top (``xcmpt.top``), then stopped the transient with
   "doAnalyses: out of memory". The comparator deck sets the same node under Sparse 1.3 without
   complaint. A bisection of the lane's node sets found that node alone. The lane now leaves it
   out. It sits 0.1 V under vcc behind 500 ohm, and Newton finds it without help.

No operating point with the calibration cells
   Once the slice carried the calibration cells, the lane at tt found no operating point:
   Newton, dynamic and true gmin stepping and source stepping all failed, singular first at the
   swing replica's bias line ``iswe``. Until then the bias cell's calibration outputs had been
   left open at vcc, and their loads now started from 0 V. The lane now sets ``iswm`` and
   ``iswe`` at a block's unit level, ``irep`` and ``ithr`` at their HV diodes (0.93 V), the
   replica's bias diodes at the reference's level and both replica loads 0.56 V under vcc (the
   levels of the swing and termination replica decks at tt). With those, true gmin stepping
   finishes as it did for the lane without the calibration cells, in 126 CPU s.


Calibration and blocks bench cost
---------------------------------

Comparator offset from a transient
   The comparator's offset came from its transient deck, 80 clock periods of 64 ns under Gear
   with a 0.1 ns cap, at 70 to 150 CPU s a point. The blocks bench ran it at five points at tt
   27 C, so the comparator alone took over half of a 1103 CPU s blocks point. The offset is now
   read at DC with the latch held in its track phase (``comparator_dc.sp``, about 2 CPU s), which
   agreed with the decision offset within 1.2 mV over eight mismatch samples (replicas page). The
   transient deck stays for the decision time, outside CI.

A vector that outlived its plot
   The first DC deck printed vdd after its second sweep and ngspice answered "no such variable",
   because every dc analysis starts a new plot and the vector belonged to the first one. The deck
   now prints it before the second sweep.

Calibration points that carried no weight
   At tt 27 C the blocks bench and the lane fitted all four points of the box and ran a fifth for
   the fit check. At the corner's own vcc the blend gives the two points 5 % below a weight of
   exactly zero, and no row reads the check, so those three points cost about 200 CPU s even
   with the comparator at DC, and changed nothing. The bench now fits the two temperature ends at the corner's vcc, and the
   check runs on request (``--fit-check``).

Newton's first attempt at the output stage
   Every operating point of the output stage, the swing replica and the termination replica went
   through a failed Newton attempt from the zero start (a NaN in the HBT temperature limiter)
   before dynamic gmin stepping found it. At tt -40 C that attempt was about 3 of the 5 CPU s of
   an operating point, and the blocks bench makes about 30 of them a point. With ``.option
   noopiter`` the replica decks and the output stage's transient and return-loss decks start
   with gmin stepping and land on the same point (the tone deck's pad waveform within 1e-10 V,
   the swing replica's tables within 0.004 %). The output stage's DC decks (``stage_dc.sp``,
   ``stage_ref.sp``) took 10 to 12 CPU s with the Newton attempt at 105 C and 17 to 19 s
   without it, because gmin stepping started better from Newton's last iterate there, so they
   kept it until a mismatch sample showed that Newton can land on a hot point there (*Hot
   operating point in a mismatch sample*).

Data flip by continuation (not kept)
   ``stage_dc.sp`` finds each of its two operating points (data high, data low) from scratch. A
   version that turned the data in six 50 mV steps of a DC sweep, so that the low point followed
   from the high one, took 5 CPU s against 10 to 12 s at tt 105 C and gave the same levels within
   50 nV. At tt -40 C, though, two or three of the sweep's points fell back to gmin stepping
   whatever the step (6, 12 or 30 steps), and the deck took 15 to 20 CPU s against 8 to 12 s, so
   over a tt 27 C point the two ends came to 69 against 58 CPU s. The decks keep their two
   operating points.

KLU on the output stage's decks (not kept)
   The swing replica deck spends about a third of its CPU in Sparse 1.3's factorization (22.8
   of 63.4 s at tt -40 C), so it was tried under ``.option klu``. KLU factored eight times
   faster, but it printed singular-matrix warnings at the first points of every sweep, and the
   emphasis-code-0 trial sweep stopped at code 57 after gmin stepping, source stepping and the
   transient op had all failed there ("dc simulation(s) aborted", which the benches' error
   check catches). A tone deck under KLU took 18.1 against 9.3 s by ngspice's clock (1515
   against 437 iterations for its operating point), with the same 8 GHz amplitude. The output
   stage's decks stay on Sparse 1.3.

One sweep for the swing replica deck (not kept)
   The first two points of each of the deck's four DC sweeps fall back on gmin stepping, so
   the four sweeps were put into one 256-point sweep of an index source, with behavioural
   sources picking the termination, threshold, trial and emphasis codes from it. The tables
   came out within 0.005 % (the threshold DAC's leakage at code 0 apart), and the run went
   through gmin stepping 9 times against 16. The points between took more Newton iterations,
   though, and the analyses took 61.9 against 63.4 s by ngspice's clock at tt -40 C, so the
   deck keeps its four sweeps.

Termination replica sweep at the default tolerances
   ``term_replica.sp`` found each of its 64 codes' operating points by gmin stepping from zero,
   4 to 10 CPU s a deck. A DC sweep of the code instead took under a CPU second, but at the
   default tolerances its replica drops at the codes where many bits flip came out up to
   0.39 mV (0.036 %) off at tt 105 C (code 16: 1.09747 against 1.09786 V), because Newton
   stops once its steps fall under reltol and each code starts from the one before. The same
   sweep at reltol 1e-6, vntol 1e-9 and abstol 1e-14 reads 1.09786 V, as does the old deck at
   those tolerances, so the old deck's points were the accurate ones. The deck now sweeps at
   the tight tolerances and matches the old deck to six digits at tt, slow and fast at -40
   and 105 C and in a tt mismatch sample (seed 6), in 0.7 to 1.2 CPU s. The swing replica deck's
   sweeps still run at the default tolerances.

Link model
----------

Inductor's oxide capacitance a thousand times too large
   The first network fit put the termination at 18 ohm with no capacitance beside it and missed
   the step deck's pad voltage by 245 mV RMS. The model's copy of the inductor took the oxide's
   3.233 aF/um^2 as 3.233e-3 F/m^2, so each end carried 19 pF instead of 44 fF. With 3.233e-6
   F/m^2 the fit gives 47.8 ohm and 151 fF at tt and a 7 mV RMS error, and a test now holds the
   model's inductor to the cell's 0.704 nH, 88.8 fF and 0.687 ohm.

Fit window running into the next edge
   The slices' fit ran to the bit at which the check section's isolated one starts, so on a link
   with known values the main step's first picosecond of that edge entered the fitted residual.
   The fit now stops half a UI earlier.

Training
--------

Swing read with the channel attached
   The first training run compared the model's pad swing with the target and read 8.2 to 8.6 %
   at tt. The pad path is fitted from ``stage_dc.sp``, which has the channel on the pads, and
   the channel's 3.05 ohm a line of DC resistance lifts the pads by 3.0 to 3.7 % over the
   termination codes, while the target is defined into 100 ohm. The bench now takes the
   channel's resistance back out at DC (``wachtel.training.reference_scale``), which matched the
   two decks' ratio within 0.12 % at tt 105 C.

Swing above the target at emphasis code 7 near -40 C (mended)
   The first training runs put the pads 5.03 % above the target at -40 C at tt, at the codes that
   bring-up finds (termination 17, DAC 24), and 5.41 % at -28 C in the passes with a 3-sigma
   comparator offset, where the offset's half step leaves the DAC code one above the
   offset-free one. Two things added up there. The low pad's termination reads 7.75 % above the
   replica's chord at emphasis code 7 and -40 C (calibration page), so the pads swing about 4 %
   above the target even at the ideal code (4.33 % in the reference-load deck at termination 17
   and DAC 24). The model read a further 0.55 to 0.83 % above that deck. The pads' switched
   current was not the cause (within 0.14 % of ``stage_dc.sp`` at DAC codes 24 and 40). The pads'
   common level was held at that of the emphasis code 7 run at DAC code 32, while the tail and
   the level fall with the DAC code. With the common current following the DAC code the model
   sits within 0.1 % of the deck at -40 C, and the worst swing at tt is 4.99 %. At slow it is
   still 6.45 % (-25.9 C, termination 31, DAC 26), so that model fix met the row at tt and
   missed it at slow.

   We then split the slow model's swing at its fitted points into its factors. At -40 C, 2.375 V,
   emphasis code 7 and the ideal codes (termination 28, DAC 24) the pads' switched current stood
   4.35 % above eight times the swing replica's, against 0.98 % at emphasis code 0, while the
   termination put only about 0.8 % on the swing into the reference load: the low pad reads 10.9 %
   above the replica's chord there, but the high pad reads 0.4 % below it, and the differential
   load sees their mean. At tt 27 C the two current gaps were equal (0.90 and 0.93 %). So the
   larger part was the replica's copy of the slices, not the termination. Operating points of the
   output stage (``stage_dc.sp`` with the slice's device currents printed, outside the bench) show
   why. In an on slice the emphasis tail under the low emitter carries less than the one under the
   high emitter, through its output conductance: 78 uA less at tt 27 C (emitters at 0.47 and 0.68
   V) and 124 uA less at slow -40 C (0.28 and 0.52 V). The driver's current at DAC code 24
   therefore rose 4.7 % from emphasis code 0 to 7 at slow -40 C, against 1.3 % at tt 27 C (DAC code
   28). The replica's 0.2 um unit on each emphasis line moved the other way. On the replica's bias
   diode with its drain at 0.55 V (a small deck outside the benches) it carried 4.4 uA at tt 27 C,
   3.2 uA at slow -40 C and 5.4 uA at fast 105 C, because such a narrow finger's current per micron
   falls at the slow process and when cold.

   Attempt 2 replaced each of those units with a 1.2 um by 3 um device. In the same deck its
   current falls by a quarter from -40 to 105 C at every corner (8.4 to 6.3 uA at slow, 8.0 to 6.1
   uA at tt, 7.7 to 5.9 uA at fast). It was sized on the models of the training runs before the
   change, with the ideal codes found again along each ramp after the replica's emphasis code 7
   table was raised by the new units' extra current: worst 3.56, 2.64 and 2.52 % at slow, tt and
   fast, against 5.78, 4.43 and 3.87 % for the old cell on the same models. A 1 um by 2 um unit
   gave 3.08, 1.99 and 2.08 %, but took the hot end at tt to -2.55 %, so the smaller unit was
   taken. The training bench on the new cell then read 4.00 % at slow (624.0 mVppd at -33.8 C,
   termination 29, DAC 24), 3.14 % at tt and 3.21 % at fast (``CORNER=<corner> python3
   benches/training.py``, model fitted from schematic decks, 980 to 1155 CPU s), which meets the
   row at all three corners. The blocks bench found the same codes as before at tt 27 C, where
   every figure stayed, and at the slow corner's 105 C the DAC code at emphasis code 7 fell from 30
   to 29, which moved the swing there from -1.77 to -3.33 % (``CORNER=<corner> python3
   benches/blocks.py``, schematic). The change has a cost in mismatch: sample 6 at tt, whose
   replica already reads high at emphasis code 0, fell at code 7 from 6.74 to 8.29 % under the
   target (``--seed 6``), so swing_mismatch stays open. At the crossing slow_fast_passives the
   training swing fell from 8.05 to 5.25 %, still over 5 %. Note that the replica now
   carries more than the driver's share at tt 27 C. It follows the driver's emphasis step over
   temperature, but not over process, so the cause itself stays open in the driver
   (driver-emphasis-step), whose emphasis tails need headroom or a higher output resistance.

Model's pad path far from its fitted termination code
   With the loop frozen at its -40 C codes, the model's pads drifted +0.81 % from -40 C at
   2.5 V to 105 C at 2.375 V (tt), while the reference-load deck at the same codes drifted
   +4.74 %, a gap of 3.9 points against the 1 % that the frozen check allows. At 105 C code 17
   leaves about 74 ohm a side, and the pads sit 0.91 and 1.25 V under vcc, but the pad path read
   the legs at the levels of its own fitted runs (0.60 and 0.92 V, at the code nearest 50 ohm),
   where the switches' resistance is lower. The model now finds the pads' levels again at each
   termination and DAC code (model page), and the leg deck reaches 1.4 V instead of 1.15 V. A
   first version scaled the mean level with the sides' small-signal resistance and put the low
   pad at 1.40 V there, past the legs, because the switches' small-signal resistance at a large
   drop is well above their chord. The levels now come from the legs' DC current, and the
   pads' common current follows the DAC code, because the tail grows with it. The frozen gap at
   tt went from -3.92 to -0.77 points, and it is -0.79 at slow.

Link windows costing a second and a half each
   The first training runs spent about 1.6 CPU s on each window of 1112 bits through the link
   model, about 1500 CPU s at tt for the 903 windows. The network's transfer was evaluated again
   for every window, although every window has the same grid, and each edge's main step and
   slice drive were added over the whole window instead of over the few hundred picoseconds in
   which they move. The bench now keeps the transfer for its grid, and ``model.link.edge_sum``
   adds each edge only where it moves and its settled part through a running sum (the same
   currents within 1e-15 A on a 700-bit test pattern). A window now costs about 0.25 CPU s.

Whole CI run over its aim (open)
   The clean-clone CI run of commit d98e9ed took 2526 s on 8 cores and about 265 CPU minutes,
   against about 30 minutes and 200 CPU minutes. Three attempts have been made. First the
   calibration decks: the comparator's offset from a DC track-phase deck (about 2 CPU s instead
   of 120) and two box points at tt 27 C instead of four. Then the training bench along its ramp
   alone, with its RTL passes in Verilator and each distinct link window worked out once (861 to
   1029 CPU s a corner down to 412 to 424 s). Then the blocks bench with one ngspice session a
   deck and one DC sweep for the termination replica, the start-up bench's iref run with one
   operating point, and the lane compared from four frames after the sources start. The
   clean-clone run of commit 49d42c2, which also carries the training bench's new fault, took
   2508 s and 253 CPU minutes. The lane's three transients (about 50 CPU s a simulated ns for 25
   ns), the blocks bench's 15 points that the locked rows ask for, and the faults, each of which
   reruns its bench at three corners (31 minutes), are most of what is left, and their time goes
   into device evaluation at the steps the figures need.

Training bench over its CPU aim (open)
   The training bench cost 844 to 1025 CPU s a corner against about 300. At tt the box fit took
   about 400 s (four points, the replica tables 45 to 100 s each, longest at -40 C), the three
   RTL passes in Icarus 150 to 240 s, the 903 link windows about 225 s (0.25 s each, most of it
   the emphasis slices' time steps in Python) and the link's fit about 75 s. The model is now
   fitted at the ramp's two ends and its middle (*Model along the ramp*, training page), the passes run in
   Verilator, each distinct window's far end is worked out once with the slices of all windows
   slewed together, and the pads' swing is read at the live codes alone. See the training page
   for what is left.

Reset release at 0.5 ns in the lane
   With rst_n released at 0.5 ns instead of 1.5 ns, to shorten the run, the lane at tt stopped
   under KLU at 0.587 ns on a time step too small in the I clock buffer's input HBT
   (``xtx.xcbi.xq1``), and the bench went on under Sparse 1.3, where it was stopped by hand. It is
   the device and the delay after the release (87 ps) of the stops at 1.587 ns in the attempts
   for a missing iref, which suggests that the release edge provokes both. The release went back
   to 1.5 ns. Why the edge upsets that device has not been found.

Lane's clock run cut too short for slow
   To save CPU the lane's clock-only run was cut from 4.5 to 3.5 ns after the reset release. At
   tt that still held the three ck1 rises that the sources are aligned on, but at slow ck1 first
   rises 1.54 ns after the release, so the third rise came just past the end of the run and the
   bench stopped with "the 1 GHz CMOS clock does not start after the reset release"
   (``CORNER=slow python3 benches/lane.py``, schematic). The run is back at 4.5 ns.

Verilator build from another interpreter
   Built with only the system's folders on the path, Verilator's make called the system's
   python3, which failed on the venv's standard library ("SRE module mismatch"). The next build
   in the same folder stopped at the link on objects the failed one had left. The logic bench now
   puts its own interpreter's folder first on the path and removes the build folder before a
   Verilator build.

Safe state without the reference
--------------------------------

These entries belong to the mend of *Missing iref overstresses the output stage and the tails*.
Figures come from the start-up bench's iref deck (schematic), either whole or stopped after its
two operating points where that is said.

Driver emitters lifted by diodes
   The first lift hung a diode-connected npn13G2v from a node ``safe`` onto the main tail and
   every slice emitter. ``safe`` came from a 175 kohm and 325 kohm rhigh divider (0.65 vcc),
   held down in normal operation by a 2 um HV NMOS on ``imod``. In the deck's operating point
   with the reference, ``imod`` sat at 0.62 V, where a 2 um device passes a few uA against the
   14 uA of the divider's top, so ``safe`` stood at 1.08 V and the diodes would have conducted
   in normal operation. Without the reference the divider sagged from 1.62 to 1.45 V under the
   diodes' leakage, and the output cells kept 1.67 V (main) and 1.62 V (slices) of V_CE (tt,
   operating points only). The lift is now a 4 um HV NMOS follower from vcc for each node, which
   draws nothing from the divider, the divider is 1 Mohm, and a 200 um HV device holds ``safe``
   down at any ``imod`` above 0.6 V.

Lift level
   The followers' V_GS at leakage current includes the body effect of sources near 1 V. With
   1 um followers and ``safe`` at 0.71 vcc the main tail stood at 0.87 V (tt, 1.63 V of V_CE).
   With 4 um followers at 0.82 vcc the fast corner put the slice emitters at 1.415 V, and their
   LV keepers and tails at 107 % of their rating. At 0.74 vcc the tail and the slice emitters
   sit at 1.21 and 1.25 V at fast, 1.00 and 1.07 V at tt and 0.92 and 1.01 V at slow, which is
   1.36 to 1.50 V of V_CE with every LV device on them under 1.32 V.

Buffer tails with a switched cascode gate
   The first cascodes under the clock buffers, the c2b buffer and the predriver took their gate
   from a divider that an HV NMOS grounded while a second HV NMOS on ``ibias`` saw no current.
   In a deck of the bias cell and one clock buffer this worked (tail drain 0.46 V with the
   reference, 0 V without), but the iref deck found no operating point with the reference
   (singular matrix at the divider latches, true gmin stepping and source stepping failed), and
   the clock path of the start-up runs needed optran at tt. The gate is now a plain 0.7 vcc
   divider, and a 50 kohm bleed at the cascode's source gives it a known V_GS without the
   reference, which keeps the LV drain near 0.93 V there (tt). The clock path then starts
   without optran again.

SOA lines of the operating point with the reference
   The iref deck first solves with the reference and then takes it away. In that first point the
   final mux inputs rest at vcc, so both main cells carry half the tail under pads at 2.30 V, and
   at the fast corner the two main cells (1.72 V of V_CE) and the fourteen slice transistors
   (1.71 V) print 16 SOA lines. The 91 632 lines at fast before
   the mend were the same 91 616 as at tt plus these. The bench now counts only the lines after
   the reference is taken away.

Predriver tail current with the cascode
   The first HV cascode under the predriver's tail was 600 um wide. It held the LV units' drains
   at 0.70 V at tt, 0.83 V at fast and 0.55 V at slow and -40 C, against 0.64, 0.76 and 0.37 V
   with the 140 ohm drop before it, so the units carried 1.3, 1.8 and 5.9 % more current (7.14
   against 6.74 mA at slow and -40 C, read from the blocks bench's DC deck at that point's codes).
   The wider swing at the emphasis bases lifted the slices' V_CE on emphasised edges from 1.544 to
   1.549 V at fast, 0.7 mV under output_vce_slice, and from 1.585 to 1.601 V at slow and -40 C,
   where the low-Q inductor point printed 14 SOA lines (``CORNER=<c> python3 benches/blocks.py``,
   schematic). The cascode is now 400 um and the units sit at 0.65 V at tt. At tt and slow
   105 C the slices' V_CE is within 0.7 mV and the boost within 0.005 dB of the cells before the
   change, fast gives 1.547 V, and slow -40 C gives 1.598 V with no SOA line. A 300 um device gave 1.545 V at fast and 1.594 V at slow
   -40 C, but it took 2.3 % from the tail current at slow and 105 C, where the boost row has the
   least room (7.16 dB against 7 dB), and was not taken.

CML divider bench without a transient start at tt and slow (open)
   ``CORNER=tt python3 benches/cml/div2.py`` and the same at slow stop with "Transient op
   failed, timestep too small" (schematic). The cells from before the safe-state change stop the
   same way at tt with the present benches, so the cells' change is not the cause, and the cause
   has not been looked into. At fast the bench runs through: every divider starts in the same
   phase for both releases (0.32 ps apart), no output moves while held, and no SOA line is
   printed. The bench is outside sign-off, and the start-up bench runs the divider chain at every
   corner.

Boundary bench at slow_cold without a settled start (open)
   ``CORNER=slow_cold python3 benches/boundary.py`` (outside sign-off) found no operating point
   for its data deck with the present cells under any of its first guesses (625 CPU s). The cells
   from before the safe-state change, with the present benches, and a copy with node sets on the
   clock and cml_buffer cascodes both found one, but the bench then stopped because the I clock
   buffer's ``nbias`` sat at 0.6029 V at t = 0 against 0.5953 V from the bias cell alone. Since
   the cells from before fail the same way, their change is not the cause, which has not been
   looked into. The 59.9 ps of setup margin at slow_cold in *Timing* stands from an earlier run.
   tt, slow and fast run through.

Code-step deck without an operating point at tt
   With the cascoded clock buffer the code-step deck (``CORNER=tt python3 benches/code_step.py``,
   schematic) found no operating point at tt. Dynamic and true gmin stepping and source stepping
   failed on singular matrices at the driver's input and the final mux. Node sets on the clock
   buffer's cascode gate (0.7 vcc) and source (0.65 V) give it one at tt, slow and fast. The
   start-up bench's further sets on the predriver's cascode (0.75 V) and ``safe`` (0 V) left slow
   with an operating point from true gmin stepping, from which the transient stopped on a time
   step too small in the clock buffer at 0.58 ns, so the deck carries the clock buffer's sets
   alone.

rst_n level shifter over its rating at fast (open)
   With iref at 0 A the worst MOS at fast is the NMOS of the input inverter in the rst_n level
   shifter (``xlsr.xgnn``), 1.322 V from drain to source against 1.32 V
   (``CORNER=fast python3 benches/startup.py``, schematic). Its drain ``gn`` drives one HBT base
   and is lifted above vdd through the inverter's gate-drain capacitance while rst_n rises, 62 mV
   over the 1.26 V rail. The reference plays no part: start-up run 1 with the reference at
   100 uA, cut at 1.5 ns and run again with the shifter's nodes saved, gave 1.321 V at the same
   instant. An ideal 4 fF on ``gn`` and ``gp`` brought it to 1.314 V in that cut, which leaves 6 mV
   and would slow the eight data-path level shifters as well, so it was not taken. It belongs with
   *vdd overshoot at the fast corner*.

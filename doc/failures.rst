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

CML boundary spread (open)
   The CML clock to level_shift output path takes 347 to 690 ps over the corners, 343 ps of
   spread against the 250 ps the plan assumed, which leaves the cml_dff about 157 ps of common
   window.

Lane
----

No operating point for the whole lane (open)
   ngspice finds the operating point of the clock path alone once vbn and the CMOS dividers
   have node sets, but not that of the whole lane (908 MOS and about 400 HBTs). gmin
   stepping, source stepping and KLU fail, with singular-matrix warnings on off devices in the
   termination and the CML muxes, and optran had not finished after 13 CPU minutes.

Tail bias too slow to power up in a run (open)
   The lane therefore powers up from zero. The bias cell charges vbn with its own 100 uA into
   3.8 pF of decoupling and about 7 pF of tail gates, which takes about 60 ns, and an initial
   condition on vbn does not hold because the tail gates share its charge at the first step.
   With vbn started at 0.76 V it stood at 0.415 V at the reset release against 0.543 V, and a
   27 ns lane run (45 CPU minutes) carried no data. The lane now checks vbn against the bias
   cell's own operating point at the reset release and stops with that message. The fix is a
   bias cell with a fast start-up, for example a follower that drives vbn from a
   low-impedance node, which has not been designed yet.

level_shift bias after power-up (open)
   The level shifter's cascode bias charges slowly after the 0.5 ns power ramp. Until it has,
   the cascodes see up to 2.47 V of V_CE, and at the slow corner the reset at the retimer input
   reaches 0.27 V only about 4 ns after power-up, later than the lane's release at 1.5 ns. The
   start-up bench therefore releases rst_n from 4.5 ns on and checks that the reset is asserted
   at each release.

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

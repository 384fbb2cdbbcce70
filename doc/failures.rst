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

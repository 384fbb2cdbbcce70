Predriver and output driver
===========================

The output stage is a CML current modulator on the two pads, with seven emphasis slices beside
it. Each slice is a pair with its own two tails and a cap_cmim (C_pre) between its emitters, so
it passes a current pulse at every data edge and nothing at DC. An emitter-follower predriver
drives both: the main pair from its collectors, the slices from a tap on its loads. The
collectors reach the pads through the 0.7 nH pad inductor (see the pad inductor page). Both cells
are schematics, and every figure below comes from the schematic with estimated wire loads.

Operation
---------

The final mux output (high at vcc, 0.3 V swing) goes straight to the predriver pair. Its 50 ohm
rppd loads give 0.3 V a side, and a tap at two thirds of each load gives 0.2 V a side. Followers
buffer both: the main followers drive the main pair's bases (``mainp``, ``mainn``) and the
emphasis followers drive the bases of all seven slices (``empp``, ``empn``).

At an edge, the slice transistor whose base rises takes both tails, because C_pre holds the
emitters apart and the other transistor is cut off. The pulse lasts until C_pre has slewed by
about the 0.4 V step of the base difference, so its width is set by C_pre over the tail current
and is the same at every code. For a 1010 pattern the pair stays switched through the whole UI,
and the 8 GHz component grows by close to 2·I_e/I_mod, where 2·I_e is the slice current.

A slice that is off keeps one unit (0.25 mA) in each tail and ties its emitters with a switch
across C_pre. It then works as a small main pair and switches 0.5 mA with the data. An on slice
puts about the same current into the main tail through its compensation units, so the settled
swing does not change with the code.

Every off slice also sinks 1 mA from each pad through a bleed pair whose bases sit at the
midpoint of the main bases, and keepers add 1 mA a pad at every code. An on slice draws 1.25 mA
a side at DC, so the pad common mode stays within about 0.1 V over the codes. The bleed carries
no differential current. Without it the pads stand high at low codes, and an on slice's
transistor with the low base, whose emitter sits 0.2 V under the main tail, runs out of V_CE
(1.63 V at code 1 with half the bleed). The keepers lower the pads by 50 mV, which the off cells
need on code-7 edges at 2.375 V and at the fast corner.

Level shift
~~~~~~~~~~~

Each follower takes its base through 200 ohm from the collector or the tap, and a sink under
that resistor sets the shift. The sink is six times (PTAT core current less one unit), which is
zero near -40 C and about 80 mV at 27 C and 180 mV at 105 C, the V_BE that the followers lose.
The main and the emphasis followers take the same shift. A 200 fF cap_cmim across each shift
resistor passes the edges. The sinks are LV devices under an HV cascode biased at 0.7 vcc.

The shift does not track the emphasis code. With the pad inductor in place the off collector
rises to about vcc - 0.27 V on every emphasised edge at any code, so a base lowered with the
code only adds V_CE (1.66 V at the fast corner and code 7 with 0.1 V of tracking). The bleed
holds the pad common mode instead. The predriver keeps its ``e1`` to ``e7b`` ports, which now
carry only their wire loads.

Modulation DAC
~~~~~~~~~~~~~~

The main tail is a 2.5 mA floor, the DAC and the slices' 3.5 mA (tied pairs or compensation
units): 6 mA at DAC code 0, 12 mA at code 32 and 17.8 mA at code 63, in steps of 187.5 uA. Every
DAC unit sits on ``nmod`` and never switches its gate. Each segment's drains are steered by two
HV NMOS switches, to the tail when the bit is set and to the dump when it is not, so a code step
moves no gate charge. The dump is two diode-connected npn13G2l under vcc, 0.6 to 0.85 V, close to
the tail, so the LV units never see more than 1.32 V and hardly change current when steered.

Bits 0 to 3 are binary segments of 1 to 8 units. Bits 4 and 5 are three thermometer segments of
16 units, because 12 mA sits at code 31.5 and the background loop dithers across that carry:

=========  =====================  ==========================================
Segment    On when                Switches
=========  =====================  ==========================================
first      m4 or m5               two on switches in parallel, dumps in series
second     m5                     one on switch, one dump
third      m4 and m5              two on switches in series, dumps in parallel
=========  =====================  ==========================================

The on switches are 8 um a unit (twice that where two sit in series), which is 13 ohm for
32 units at the slow corner, 78 mV of the tail's headroom at 6 mA. At tt and DAC code 26 the
set segments' drains sit 45 to 66 mV under the tail. The dump switches are a quarter as wide.

Bias
~~~~

The predriver takes 100 uA (``ibias``) and the driver two currents of 100 uA, ``imod`` for the
DAC, its floor and the bleed keepers, and ``iemp`` for the emphasis slices. Each becomes a gate
voltage in the block's own diode-connected unit (a copy of the bias cell's reference and
cascode, four fingers of 25 uA), with its own cap_cmim: ``nbias`` in the predriver, ``nmod`` and
``nemp`` in the driver. The DAC gates on ``nmod`` never move. The slices switch their tail gates
from ``nemp``, which happens only at bring-up.

Ports
-----

================  =====================================================================================
Cell              Ports, in order
================  =====================================================================================
predriver         inp inn mainp mainn empp empn e1 .. e7 e1b .. e7b vcc vss ibias
driver            mainp mainn empp empn txp txn m0 .. m5 m0b .. m5b e1 .. e7 e1b .. e7b vcc vss imod iemp
================  =====================================================================================

``m0`` to ``m5`` set the modulation DAC, ``e1`` to ``e7`` enable the slices (code n asserts
``e1`` to ``en``). Each comes from code_shift at vcc level with its complement, and drives only HV
gates. The driver's vcc feeds the DAC's dump alone, because its collectors are the pads.

Sizes
-----

====================  ======================================  ===============================================
Device                Size                                    Reason
====================  ======================================  ===============================================
main pair             2 x npn13G2l Nx=4 le=2.5u a side        9 mA a cell at 18 mA, 37 fF on each pad
DAC units             7.5u x 0.5u LV NMOS on nmod             187.5 uA step
on switches           HV NMOS, 8 um a unit                    13 ohm at 6 mA, slow corner
dump                  2 x npn13G2l Nx=4, diode-connected      0.6 to 0.85 V for 12 mA at code 0
slice pair            npn13G2 Nx=2                            2.5 mA pulse at 60 % of ikf, 19 to 45 fF less than Nx=3
slice tails           1 + 4 units                             1.25 mA on, 0.25 mA off
C_pre                 cap_cmim 14.1u x 14.1u (300 fF)         7 dB at slow devices with bcs capacitors
emitter tie           HV NMOS 20u                             200 ohm, 50 mV at 0.25 mA
compensation          2 x 9u units a slice                    DC shift 3.5 % or less from code 0 to 7
bleed pair            npn13G2v Nx=3, 4 units a slice          1 mA a pad per off slice, V_CE up to 1.7 V
bleed keepers         4 units on nmod a side                  1 mA a pad at every code
predriver pair        npn13G2 Nx=4, 6 mA, 60 ohm rppd drop    0.3 V on 50 ohm, holds over temperature
predriver cascode     HV NMOS 400 um, gate at 0.7 vcc         tail under 1.32 V with no reference; units
                                                              near 0.65 V of drain at tt
lift followers        HV NMOS 4 um from vcc, gate ``safe``    main tail and slice emitters at 0.74 vcc less
                                                              a V_GS when imod is absent, off otherwise
dump pull-down        HV NMOS 1 um, gate ``safe``             dump under 1.32 V with no reference
predriver loads       rppd 20u wide, 33 + 17 ohm              tap at two thirds, 170 ppm/K
main followers        npn13G2 Nx=8, 5 mA (rppd pull-down)     low V_BE for V_CE; slews 0.25 pF
emphasis followers    npn13G2 Nx=8, 6 mA                      stiff slice bases at 8 GHz
PTAT core             npn13G2v 1 : 8, rppd 1.15 kohm          47 uA at 27 C
====================  ======================================  ===============================================

Results
-------

``CORNER=NAME python3 benches/driver.py`` (schematic). The bench takes the bias cell's outputs,
sends every code bit through code_shift, drives the predriver from CML-level sources behind
50 ohm with 15 ps edges, and loads each collector with 50 ohm of rsil to vcc (trimmed to 50 ohm
at the corner, as calibration would leave it), the 0.7 nH pad inductor, the pad cell and a
100 ohm differential far-end load. The DAC stays at code 26. Each code is one transient of
40 UI of runs and 24 UI of 1010 (codes 0 and 7) or of the 1010 part alone (codes 1 to 6).
V_CE and V_BC are read at the output cells' terminals over every code after the first UI. The
settled V_CE is read in the eight UI of zeros that open every pattern and in the runs of codes 0
and 7. The predriver's V_BC is that of its input pair, and its tail and unit drains are the
lowest over every code.

============================  =============  =============  =============
Figure                        tt             slow (105 C)   fast (-40 C)
============================  =============  =============  =============
swing code 0 / 7, mVppd       592 / 599      544 / 558      632 / 642
DC shift 0 to 7, %            1.20           2.48           1.46
boost at code 7, dB           7.92           7.49           7.79
smallest step, dB             0.76           0.74           0.77
pulse width, ps               88             108            78
main V_CE / V_BC, V           1.516 / 0.49   1.498 / 0.32   1.528 / 0.63
slice V_CE / V_BC, V          1.560 / 0.49   1.524 / 0.32   1.548 / 0.63
settled V_CE main / slice, V  1.241 / 1.451  1.257 / 1.464  1.247 / 1.439
main tail, lowest, V          0.594          0.499          0.702
slice emitters, lowest, V     0.465          0.372          0.574
predriver V_BC, V             0.384          0.406          0.359
predriver tail / units, V     1.48 / 0.63    1.41 / 0.50    1.57 / 0.77
MOS stress ratio              0.91           0.87           0.96
predriver, mA (code 7)        31.6           27.9           36.0
driver, mA (code 0 / 7)       35.8 / 40.8    32.9 / 37.8    37.5 / 44.0
SOA warnings                  0              0              0
CPU, s                        204            234            288
============================  =============  =============  =============

These runs have the predriver's tail on its 400 um HV cascode and the driver's lift followers.
Against the runs before those changes, no figure moved by more than 0.01 dB of boost, 0.05
points of DC shift, 3 mV of V_CE, 0.01 V of V_BC, 1 ps of pulse width or 0.1 mA, except the
predriver units' drains, which sat at 0.61, 0.52 and 0.71 V behind the 140 ohm drop. The
crossings below were not run again.

The crossings, from the same command:

============================  =============  =============  ==================  ==================
Figure                        slow_cold      fast_hot_low   slow_fast_passives  fast_slow_passives
============================  =============  =============  ==================  ==================
swing code 0 / 7, mVppd       612 / 633      537 / 549      545 / 563           623 / 635
DC shift 0 to 7, %            3.46           2.24           3.40                1.98
boost at code 7, dB           7.84           7.51           7.17                8.03
smallest step, dB             0.76           0.74           0.73                0.78
pulse width, ps               104            83             89                  102
main V_CE / V_BC, V           1.528 / 0.59   1.558 / 0.23   1.549 / 0.21        1.504 / 0.69
slice V_CE / V_BC, V          1.581 / 0.58   1.575 / 0.24   1.562 / 0.21        1.558 / 0.69
settled V_CE main / slice, V  1.306 / 1.513  1.302 / 1.476  1.322 / 1.499       1.229 / 1.451
main tail, lowest, V          0.433          0.465          0.443               0.717
slice emitters, lowest, V     0.292          0.359          0.333               0.573
predriver V_BC, V             0.379          0.390          0.381               0.388
predriver tail / units, V     1.29 / 0.34    1.44 / 0.68    1.41 / 0.62         1.57 / 0.60
MOS stress ratio              0.87           0.86           0.86                0.96
predriver, mA (code 7)        26.7           32.9           32.6                30.7
driver, mA (code 0 / 7)       34.5 / 42.0    33.1 / 37.5    33.1 / 38.1         36.8 / 43.4
SOA warnings                  0              0              0                   0
CPU, s                        312            212            205                 226
============================  =============  =============  ==================  ==================

The slow corner at -40 C keeps the slow process, 2.375 V and wcs models, and the other
crossings are those of ``wachtel/spice.py``. The supply currents are averages over the 1010
section. The driver's current includes the whole DAC, since a steered-off bit still draws its
current from vcc through the dump.

Return loss
~~~~~~~~~~~

``CORNER=NAME python3 benches/return_loss.py --spread l_low --no-short`` (schematic, the pad
inductor at its low end, lscale 0.85). The capacitance behind the inductor and the driver's real
part are read at 8 GHz, a side, at the code that calibration picks at the corner.

=========================================  =======  =======  =======
Figure                                     tt       slow     fast
=========================================  =======  =======  =======
calibrated termination code                26       53       6
return loss there, nominal inductor, dB    13.99    14.35    13.45
same with the inductor at its low end, dB  12.05    12.19    11.79
return_loss_db (the row's figure), dB      12.05    12.19    11.79
behind the inductor at the code, fF        362.6    357.4    367.4
driver's real part at the code, mS         -1.69    -1.65    -1.44
return loss over codes 6, 26 and 53, dB    8.64     7.44     9.21
same, low end of the inductor, dB          7.51     6.74     9.21
behind the inductor over those codes, fF   408.7    664.5    367.4
driver's real part over those codes, mS    -1.89    -1.86    -1.44
cpu_s                                      49       122      54
=========================================  =======  =======  =======

Before this redesign the same command gave 9.52, 8.82 and 10.22 dB with 420, 453 and 398 fF
behind the inductor and -4.1, -4.1 and -3.3 mS. The figures over every code are lower because
codes 6 and 26 at the slow corner and code 53 at the fast corner leave the pads far from
50 ohm. At the slow corner with code 6 and emphasis code 7 the pads sit low enough to saturate
the output cells, which shows as a positive real part and 665 fF. Termination codes 0 and 63
were not run.

Targets
~~~~~~~

The output stage's targets, all with the pad inductor in place, stand as follows:

* Capacitance behind the inductor: 357 to 367 fF a side at code 7 and the calibrated code,
  against 330 fF, not met. Code 0 stays at 322 to 344 fF there.
* The driver's real part at 8 GHz: -1.44 to -1.69 mS at the calibrated codes and no lower than
  -1.89 mS over codes 6, 26 and 53 (outside the saturated slow code 6), above -2 mS, met.
* Return loss with the inductor at its low end: 11.79 to 12.19 dB at the calibrated codes,
  over both the 8 dB row and the 10 dB goal.
* V_CE at the fast corner on code-7 edges: 1.527 V (main) and 1.545 V (slices), met.
* Settled V_CE at every code at slow and -40 C: 1.306 V (main) and 1.513 V (slices), met.
* Main tail at 2.375 V and -40 C: 0.433 V, met.
* V_BC on emphasised edges at slow (105 C): 0.31 V (main) and 0.32 V (slices), against 0.1 V,
  not met. The cells keep V_CE under 1.6 V instead (see the design notes).
* SOA warnings: none at the three corners and the four crossings.
* Boost at code 7: 7.49 dB or more at the three corners and 7.17 dB at slow devices with bcs
  passives; every step 0.73 dB or more; DC shift 3.46 % at most; settled swing with emphasis
  off 537 mVppd or more at DAC code 26.

The code-step bench (``doc/code_step.rst``) steps this DAC from 31 to 32 and back, the emphasis
from 3 to 4 and the termination across its top bit. The modulation step moves no other block by
more than 0.41 % but settles in 21 to 30 ns against 20 ns, and the emphasis and termination
steps miss the rule too; the failures page gives the causes. The lane steps the DAC from 32 to
31 half way through its compared bits.

Against the power plan the predriver draws 26.7 to 36.0 mA (26 mA planned), because the emphasis
followers now run at 6 mA a side, and the driver 37.5 to 43.9 mA at code 7 (28 mA planned),
because a steered-off DAC bit still draws its current and the keepers take 2 mA. At tt that is
18.3 mA, about 46 mW, over the two rows.

Design notes
------------

The emphasis bases swing 0.2 V a side. With 0.1 V a side the slices switched only about two
thirds of their current at 8 GHz, and the boost at code 7 stayed near 4 dB.

An off slice must not let its emitters swing. With its C_pre switched out and its bases still on
``empp`` and ``empn``, each off slice's emitters followed the bases, and the current that charged
their 60 fF came out of the collectors: at code 0 it raised the 8 GHz amplitude by 30 %, which
ate 2 dB of the boost. Tying the emitters keeps them on the higher base.

npn13G2v slices take the V_CE but saturate on emphasised edges through their 300 ohm of
collector resistance, which held the boost at code 7 to 6.7 dB.

On a code-7 edge the sum of V_CE on the off side and V_BC on the on side is the collector
excursion plus V_BE, about 1.8 V at the slow corner, because the inductor's current cannot step
and the collector first sees only the termination and the capacitance behind the inductor. The
level shift can only divide that sum between V_CE and V_BC. We keep V_CE under the 1.6 V model
limit at every corner, and V_BC at 105 C takes the rest. Slower predriver edges shrink the sum,
but every trial lost about 1 dB of boost for each 0.25 V of V_BC.

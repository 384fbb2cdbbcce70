Predriver and output driver
===========================

The output stage is a CML current modulator on the two pads, with seven emphasis slices beside
it. Each slice is a pair with its own two tails and a cap_cmim (C_pre) between its emitters, so
it passes a current pulse at every data edge and nothing at DC. An emitter-follower predriver
drives both: the main pair from its collectors, the slices from a tap on its loads. Both cells
are schematics. The figures below come from ``benches/driver.py`` and carry estimated wire loads.

Operation
---------

The final mux output (high at vcc, 0.3 V swing) goes straight to the predriver pair. Its 50 ohm
loads give 0.3 V a side, and a tap at two thirds of each load gives 0.2 V a side. Followers buffer
both: the main followers drive the main pair's bases (``mainp``, ``mainn``) and the emphasis
followers drive the bases of all seven slices (``empp``, ``empn``).

At an edge, the slice transistor whose base rises takes both tails, because C_pre holds the
emitters apart and the other transistor is cut off. The pulse lasts until C_pre has slewed by
about the 0.4 V step of the base difference, so its width is set by C_pre over the tail current
and is the same at every code. For a 1010 pattern the pair stays switched through the whole UI,
and the 8 GHz component grows by close to 2·I_e/I_mod, where 2·I_e is the slice current.

A slice that is off keeps one unit (0.25 mA) in each tail and ties its emitters with a switch
across C_pre. It then works as a small main pair and switches 0.5 mA with the data. An on slice
puts the same 0.5 mA into the main tail through its compensation units, so the settled swing
does not change with the code. Every off slice also sinks 0.5 mA from each pad through a bleed
pair whose bases sit at the midpoint of the main bases. The bleed carries no differential
current, and at code 0 it pulls the pad common mode down by about 90 mV, which keeps the V_CE of
the off main cell under 1.55 V.

Level shift
~~~~~~~~~~~

The pad common mode falls by about 50 ohm times I_e as the code rises, and the followers' V_BE
falls by about 0.1 V from -40 to 105 C. Each follower therefore takes its base through 200 ohm
from the collector or the tap, and a sink under that resistor sets the shift:

* a code part, 75 uA for each enabled slice (0.1 V at code 7), on the main followers only,
* a PTAT part, six times (PTAT core current less one unit from vbn), which is zero near -40 C
  and about 80 mV at 27 C.

The emphasis followers get a third of the PTAT part and no code part. Their low-base emitters
sit 0.2 V under the main pair's, so their bases are kept higher for V_CE, and they take the
larger V_BC instead. npn13G2 has 26 ohm of collector resistance in an Nx=3 cell, so 0.3 V of
V_BC at 2.5 mA does not saturate it. A 200 fF cap_cmim across each shift resistor passes the
edges. The sinks are LV devices under an HV cascode biased at 0.7 vcc.

Ports
-----

================  ==========================================================================
Cell              Ports, in order
================  ==========================================================================
predriver         inp inn mainp mainn empp empn e1 .. e7 e1b .. e7b vcc vss vbn
driver            mainp mainn empp empn txp txn m0 .. m5 m0b .. m5b e1 .. e7 e1b .. e7b vss vbn
================  ==========================================================================

``m0`` to ``m5`` set the modulation DAC, ``e1`` to ``e7`` enable the slices (code n asserts
``e1`` to ``en``). Each comes from code_shift at vcc level with its complement, and drives only HV
gates. The driver needs no vcc, because its collectors are the pads.

Sizes
-----

====================  ======================================  ===============================================
Device                Size                                    Reason
====================  ======================================  ===============================================
main pair             2 x npn13G2l Nx=4 le=2.5u a side        9 mA a cell at 18 mA, 37 fF on each pad
DAC                   10 units plus bits of 2^k x 7.5u        6 to 17.8 mA with the slices' 3.5 mA, 187.5 uA step
slice pair            npn13G2 Nx=3                            2.5 mA pulse at 40 % of ikf, 7 fF on each pad
slice tails           1 + 4 units                             1.25 mA on, 0.25 mA off
C_pre                 cap_cmim 12.9u x 12.9u (252 fF)         1.35 UI pulse at tt, 1 UI at the fast corner
emitter tie           HV NMOS 20u                             200 ohm, 50 mV at 0.25 mA
bleed pair            npn13G2v Nx=2, 2 units a slice          V_CE up to 1.7 V with the pad high
predriver pair        npn13G2 Nx=4, 6 mA                      0.3 V on 50 ohm, 3 ps collector time constant
main followers        npn13G2 Nx=8, 5 mA (rppd pull-down)     low V_BE for V_CE at code 0; slews 0.25 pF
emphasis followers    npn13G2 Nx=4, 3.4 mA                    slews seven slice bases by 0.2 V in 15 ps
PTAT core             npn13G2v 1 : 8, rppd 1.15 kohm          47 uA at 27 C
====================  ======================================  ===============================================

Results
-------

Schematic, tt (27 C, vcc 2.5 V), DAC code 26, from ``benches/driver.py``. The bench drives the
predriver from CML-level sources behind 50 ohm with 15 ps edges, biases vbn with the bias cell,
sends every code bit through code_shift, and loads each pad with 50 ohm of rsil to vcc, the pad
cell and a 100 ohm differential far-end load. Each code is one transient of 40 UI of runs and
24 UI of 1010 (codes 0 and 7) or of the 1010 part alone (codes 1 to 6).

================================================  ==========================================
Figure                                            tt
================================================  ==========================================
settled swing, code 0 / code 7                    605 / 610 mVppd
DC level shift, code 0 to 7                       0.89 %
boost at 8 GHz, codes 1 to 7                      1.59, 2.93, 4.09, 5.12, 6.04, 6.88, 7.64 dB
smallest boost step                               0.76 dB
emphasis pulse width (area over peak)             83 ps (1.33 UI)
main cells, max V_CE / max V_BC                   1.54 / 0.15 V
slice cells, max V_CE / max V_BC                  1.57 / 0.29 V
main tail, lowest                                 0.49 V
slice emitters, lowest                            0.53 V
SOA warnings (``.option warn=1``)                 0
worst MOS terminal voltage over rating            0.91
predriver current, code 0 / code 7                24.4 / 24.5 mA
driver current, code 0 / code 7                   19.7 / 31.6 mA
CPU time of the bench                             197 s
================================================  ==========================================

The pulse width is the area of the code 7 step response less the code 0 one, over its peak, so
it includes the pads' filtering.

With the pad inductor
~~~~~~~~~~~~~~~~~~~~~

The bench now places the 0.7 nH pad inductor between each collector node (stp, stn, where the
termination stand-in sits) and its pad, and reads the boost at the pads. At tt the boost at
code 7 is 7.54 dB, the smallest step 0.74 dB, the DC shift 0.88 % and the settled swing 601 and
606 mVppd at codes 0 and 7. The collectors overshoot behind the inductor on every edge: the
main cells reach 1.65 V of V_CE and 0.34 V of V_BC, the slices 1.58 V and 0.48 V, and ngspice
prints 20 SOA lines (``CORNER=tt python3 benches/driver.py``, schematic). The output stage's
headroom has to be redesigned for the inductor.

Corners
-------

The same bench was run at the slow and fast corners with the termination stand-in trimmed to
50 ohm, as calibration would leave it, and the DAC left at code 26.

========================================  ===============  ===============  ===============
Figure                                    slow (105 C)     slow (-40 C)     fast (-40 C)
========================================  ===============  ===============  ===============
boost at code 7                           7.44 dB          7.68 dB          7.49 dB
smallest boost step                       0.72 dB          0.75 dB          0.77 dB
emphasis pulse width                      109 ps           85 ps            61 ps
main cells, max V_CE / max V_BC           1.59 / 0.07 V    1.58 / 0.13 V    1.52 / 0.20 V
slice cells, max V_CE / max V_BC          1.56 / 0.26 V    1.64 / 0.23 V    1.57 / 0.31 V
main tail, lowest                         0.38 V           0.34 V           0.62 V
SOA warnings                              0                15               0
========================================  ===============  ===============  ===============

The slow corner at -40 C keeps the slow process, 2.375 V and wcs models. The settled swing is
572 to 645 mVppd over these corners, because the DAC code is not recalibrated.

The output-stage targets stand as follows:

* V_BC of the main cells on an emphasised edge at slow, 105 C, 2.375 V: 0.07 V, met. The slices
  reach 0.26 V there, and their boost steps show no compression.
* V_CE at code 0 at the fast corner: 1.52 V (the largest over all codes), met.
* Main tail at 2.375 V and -40 C: 0.34 V, not met (0.4 V wanted). Its units still hold their
  current down to 0.3 V.
* V_CE of the slices at slow and -40 C: 1.64 V, over the 1.6 V limit, with 15 SOA warnings.
  The emphasis bases need more lift when cold. This is not fixed.
* Pulse width at the fast corner: 61 ps, 0.98 UI, just short of one UI.

The return loss, the MOS stress of the whole lane and the model's step responses are measured by
other benches and were not run here.

Design notes
------------

The emphasis bases swing 0.2 V a side. With 0.1 V a side the slices switched only about two
thirds of their current at 8 GHz, and the boost at code 7 stayed near 4 dB.

An off slice must not let its emitters swing. With its C_pre switched out and its bases still on
``empp`` and ``empn``, each off slice's emitters followed the bases, and the current that charged
their 60 fF came out of the collectors: at code 0 it raised the 8 GHz amplitude by 30 %, which
ate 2 dB of the boost. Tying the emitters keeps them on the higher base. Holding the bases equal
instead would need HV switches in the base path, which at 1.4 V of gate drive are a few kohm per
10 um.

npn13G2v slices take the V_CE but saturate on emphasised edges through their 300 ohm of
collector resistance, which held the boost at code 7 to 6.7 dB. npn13G2 with the higher
emphasis bases keeps both.

Corner crossings
================

The locked corners pair the slow process with 105 C and the fast process with -40 C. The
specification's ranges also allow the other pairings, and every block has to work there too.
``wachtel.spice`` knows four such crossings by name, and a bench that takes its corner from
``spice.corner()`` runs at one of them when ``CORNER`` names it:

====================  =====  ============  =====  =======  =======  ======
Crossing              MOS    rsil, cmim    HBT    vdd      vcc      Temp.
====================  =====  ============  =====  =======  =======  ======
slow_cold             ss     wcs           wcs    1.14 V   2.375 V  -40 C
fast_hot_low          ff     bcs           bcs    1.14 V   2.375 V  105 C
slow_fast_passives    ss     bcs           wcs    1.14 V   2.375 V  105 C
fast_slow_passives    ff     wcs           bcs    1.26 V   2.625 V  -40 C
====================  =====  ============  =====  =======  =======  ======

The crossings run outside sign-off, one bench run per crossing, for example
``CORNER=slow_cold python3 benches/mux4.py``. A case that fails at a crossing is mended and kept
as a row of the sign-off configuration, or it stands in the pending list with its reason.

We count a bench as met at a crossing when it has no bit error, no HBT safe-operating-area
warning and no MOS terminal pair over its rating, and when its own rows in the sign-off
configuration hold there. The driver is also held to the output stage's headroom targets (main
tail at least 0.4 V, V_CE at most 1.6 V).

cmos_div2 at slow and cold
--------------------------

On the first netlists no divider left reset with the slow process at 1.14 V and -40 C. The
release flop's slave was a clocked inverter with two 1 um PMOS in series, and it lifted ``rel``
to only 0.70 V in each low half of the 1 GHz clock before the keeper pulled it back. Two 3 um
PMOS would have released it, but they kicked ``rel`` 85 mV above vdd at every rising clock. The
slave is now a pass-gate latch like those of the muxes: a static inverter of the master's output
drives ``rel`` through a pass gate (1 um N, 2 um P) while ck is low. The NOR ahead of the toggle
flop's slave got a 2 um pull-down, so that x2 falls within a short low half and x1 does not fall
back against its keeper.

We checked the cell first in a small deck of the three dividers, clocked from a 150 ohm source
with 40 ps edges. At slow_cold the chain starts on the designed edges with the clock low for
270 ps or 500 ps of each period, and at 1.08 V and 1.05 V with 500 ps low halves. With 270 ps
low halves at 1.08 V, below the supply range, the first divider misses edges. At the locked
corners and the other crossings the chain starts on the designed edges with 500 ps low halves.

The mux4 bench runs the dividers from ``cml_to_cmos`` as in the product. These are its results
with the new ``cmos_div2``, with the first netlists' ``cml_to_cmos`` and with its redesign, from
``CORNER=NAME python3 benches/mux4.py`` (schematic):

====================  ===============  ============  ============  ==============  ========  ====
Corner                cml_to_cmos      1 Gb/s wrong  2 Gb/s wrong  Setup / hold    Clock     Met
====================  ===============  ============  ============  ==============  ========  ====
tt                    first netlists   0 of 512      0 of 512      269 / 203 ps    n/a       yes
slow                  first netlists   0 of 512      0 of 512      159 / 284 ps    n/a       yes
fast                  first netlists   0 of 512      0 of 512      329 / 147 ps    n/a       yes
slow_cold             first netlists   0 of 512      misaligned    n/a             72.1 %    no
fast_hot_low          first netlists   0 of 512      0 of 512      258 / 175 ps    46.6 %    yes
slow_fast_passives    first netlists   0 of 512      0 of 512      137 / 284 ps    45.9 %    yes
fast_slow_passives    first netlists   0 of 512      0 of 512      341 / 147 ps    50.7 %    yes
fast                  redesign         0 of 512      0 of 512      336 / 147 ps    50.3 %    yes
slow_cold             redesign         0 of 512      0 of 512      192 / 287 ps    50.3 %    yes
fast_hot_low          redesign         0 of 512      0 of 512      293 / 176 ps    50.2 %    yes
fast_slow_passives    redesign         0 of 512      0 of 512      330 / 147 ps    49.8 %    yes
====================  ===============  ============  ============  ==============  ========  ====

The clock column is the share of each 1 GHz period that the CMOS clock is high, which the bench
prints as ``clock_duty_pct`` (n/a where the run came before it did). With the first netlists'
``cml_to_cmos`` the clock was high for 72.1 % of the period at slow_cold, so the 2:1 output
carried 275 and 725 ps bits, and the bench stopped at its 2 Gb/s alignment. That run came before
the bench printed the duty cycle, so its two figures were read from its waveforms with the
bench's own edge and sampling code. The bench now names the duty cycle and the 1 Gb/s result
when the 2:1 output misaligns. The redesign of ``cml_to_cmos`` is not finished, so these rows are to be run
again once it is. Each mux4 run took 220 to 510 CPU seconds on a machine shared with other runs.

The case is kept by three rows of the project's own on the mux4 bench at the slow corner with
the temperature set to -40 C, which is exactly slow_cold: the 1 Gb/s errors and bits and the
2 Gb/s errors. They add one mux4 run to a sign-off run.

Other blocks
------------

All figures are from the schematic with the estimated wire loads, each from one run of the
command beside it. The ``cmos_blocks`` runs use the redesigned ``cml_to_cmos``, and the eye width is
that of the level shifter's output. Spare codes are the termination's codes left at -40 C and
105 C. The CML benches took 15 to 150 CPU seconds a run, the final mux window bench 120 to 160,
the driver bench 230 to 500, and the termination, pad and bias benches under 20.

The driver rows are from the redesigned output stage behind the pad inductor, with no SOA line at
any crossing. The other rows were run before every block took its own bias current and have not
been run again since. The blocks bench at the slow process and -40 C, which is slow_cold with the
output stage alone, adds two points outside the rows: the DC level moves 6.63 % from emphasis
code 0 to 7, and the driver's real part is -2.07 mS at termination code 6 (``CORNER=slow python3
benches/blocks.py --temp -40``).

The training rows come from the model, fitted at the crossing from the schematic's DC, step and
final mux decks, with the RTL in Icarus along the ramp from -40 C at the crossing's vcc to 105 C
at 5 % below. The swing is the worst over the three passes, and the wrong bits are counted
through the link model, which carries no noise or random jitter. The frozen gap held at both
crossings (0.77 and 0.83 points). At slow_fast_passives the worst swing lies at -39.1 C
(648.3 mVppd at termination 19 and DAC 24, 7.27 % with the deck's offset alone), cold, as at
slow (training page). The runs cost 970 and 834 CPU s.

======================  ==================  =======================================  ===========  =================================================================
Block                   Crossing            Figure                                   Met          Command
======================  ==================  =======================================  ===========  =================================================================
cml_latch               slow_cold           0 of 47 wrong, 317 mV                    yes          ``CORNER=slow_cold python3 benches/cml/latch.py``
cml_latch               fast_hot_low        0 of 47 wrong, 284 mV                    yes          ``CORNER=fast_hot_low python3 benches/cml/latch.py``
cml_latch               slow_fast_passives  0 of 47 wrong, 280 mV                    yes          ``CORNER=slow_fast_passives python3 benches/cml/latch.py``
cml_latch               fast_slow_passives  0 of 47 wrong, 341 mV                    yes          ``CORNER=fast_slow_passives python3 benches/cml/latch.py``
cml_dff                 slow_cold           0 of 47 wrong, window 9.7 ps             yes          ``CORNER=slow_cold python3 benches/cml/dff.py``
cml_dff                 fast_hot_low        0 of 47 wrong, window 13.7 ps            yes          ``CORNER=fast_hot_low python3 benches/cml/dff.py``
cml_dff                 slow_fast_passives  0 of 47 wrong, window 17.2 ps            yes          ``CORNER=slow_fast_passives python3 benches/cml/dff.py``
cml_dff                 fast_slow_passives  0 of 47 wrong, window 7.0 ps             yes          ``CORNER=fast_slow_passives python3 benches/cml/dff.py``
cml_mux2                slow_cold           0 of 122 wrong, UI 124.2 to 125.8 ps     yes          ``CORNER=slow_cold python3 benches/cml/mux2.py``
cml_mux2                fast_hot_low        0 of 122 wrong, UI 124.2 to 125.8 ps     yes          ``CORNER=fast_hot_low python3 benches/cml/mux2.py``
cml_mux2                slow_fast_passives  0 of 122 wrong, UI 124.3 to 125.8 ps     yes          ``CORNER=slow_fast_passives python3 benches/cml/mux2.py``
cml_mux2                fast_slow_passives  0 of 122 wrong, UI 124.1 to 125.9 ps     yes          ``CORNER=fast_slow_passives python3 benches/cml/mux2.py``
cml_div2                slow_cold           start difference 0.20 ps                 yes          ``CORNER=slow_cold python3 benches/cml/div2.py``
cml_div2                fast_hot_low        start difference 0.11 ps                 yes          ``CORNER=fast_hot_low python3 benches/cml/div2.py``
cml_div2                slow_fast_passives  start difference 0.18 ps                 yes          ``CORNER=slow_fast_passives python3 benches/cml/div2.py``
cml_div2                fast_slow_passives  6 SOA warnings, V_CE 1.61 V              no           ``CORNER=fast_slow_passives python3 benches/cml/div2.py``
clock_buffer            slow_cold           342 mV, quadrature -2.7 ps               yes          ``CORNER=slow_cold python3 benches/clock_buffer.py``
clock_buffer            fast_hot_low        296 mV, quadrature -2.3 ps               yes          ``CORNER=fast_hot_low python3 benches/clock_buffer.py``
clock_buffer            slow_fast_passives  292 mV, quadrature -2.5 ps               yes          ``CORNER=slow_fast_passives python3 benches/clock_buffer.py``
clock_buffer            fast_slow_passives  361 mV, quadrature -2.5 ps               yes          ``CORNER=fast_slow_passives python3 benches/clock_buffer.py``
final_mux               slow_cold           0 of 610 wrong, UI 62.42 to 62.57 ps     yes          ``CORNER=slow_cold python3 benches/final_mux_window.py``
final_mux               fast_hot_low        0 of 610 wrong, UI 62.45 to 62.55 ps     yes          ``CORNER=fast_hot_low python3 benches/final_mux_window.py``
final_mux               slow_fast_passives  0 of 610 wrong, UI 62.38 to 62.60 ps     yes          ``CORNER=slow_fast_passives python3 benches/final_mux_window.py``
final_mux               fast_slow_passives  0 of 610 wrong, UI 62.46 to 62.54 ps     yes          ``CORNER=fast_slow_passives python3 benches/final_mux_window.py``
code_shift              slow_cold           off leg 0.0025 uA, stress 90 %           yes          ``CORNER=slow_cold python3 benches/code_shift.py``
code_shift              fast_hot_low        off leg 0.0000 uA, stress 88 %           yes          ``CORNER=fast_hot_low python3 benches/code_shift.py``
code_shift              slow_fast_passives  off leg 0.0024 uA, stress 89 %           yes          ``CORNER=slow_fast_passives python3 benches/code_shift.py``
code_shift              fast_slow_passives  off leg 0.0034 uA, stress 98 %           yes          ``CORNER=fast_slow_passives python3 benches/code_shift.py``
cmos_blocks             slow_cold           duty 50.3 %, 0 of 131 wrong, 0.68 UI     yes          ``CORNER=slow_cold python3 benches/cmos_blocks.py``
cmos_blocks             fast_hot_low        duty 50.3 %, 0 of 131 wrong, 0.97 UI     yes          ``CORNER=fast_hot_low python3 benches/cmos_blocks.py``
cmos_blocks             slow_fast_passives  duty 49.1 %, 0 of 131 wrong, 0.94 UI     yes          ``CORNER=slow_fast_passives python3 benches/cmos_blocks.py``
cmos_blocks             fast_slow_passives  vdd logic pair at 1.38 V                 no           ``CORNER=fast_slow_passives python3 benches/cmos_blocks.py``
predriver and driver    slow_cold           V_CE 1.58 V, tail 0.43 V, boost 7.84 dB  yes          ``CORNER=slow_cold python3 benches/driver.py``
predriver and driver    fast_hot_low        V_CE 1.58 V, tail 0.47 V, boost 7.51 dB  yes          ``CORNER=fast_hot_low python3 benches/driver.py``
predriver and driver    slow_fast_passives  V_CE 1.56 V, tail 0.44 V, boost 7.17 dB  yes          ``CORNER=slow_fast_passives python3 benches/driver.py``
predriver and driver    fast_slow_passives  V_CE 1.56 V, tail 0.72 V, boost 8.03 dB  yes          ``CORNER=fast_slow_passives python3 benches/driver.py``
termination             slow_cold           code 25, spare 25 and 10                 yes          ``CORNER=slow_cold python3 benches/term_termination.py``
termination             fast_hot_low        code 29, spare 8 and 29                  yes          ``CORNER=fast_hot_low python3 benches/term_termination.py``
termination             slow_fast_passives  code 40, spare 17 and 23                 yes          ``CORNER=slow_fast_passives python3 benches/term_termination.py``
termination             fast_slow_passives  code 14, spare 14 and 22                 yes          ``CORNER=fast_slow_passives python3 benches/term_termination.py``
pad                     slow_cold           160 fF                                   yes          ``CORNER=slow_cold python3 benches/term_pad.py``
pad                     fast_hot_low        144 fF                                   yes          ``CORNER=fast_hot_low python3 benches/term_pad.py``
pad                     slow_fast_passives  144 fF                                   yes          ``CORNER=slow_fast_passives python3 benches/term_pad.py``
pad                     fast_slow_passives  159 fF                                   yes          ``CORNER=fast_slow_passives python3 benches/term_pad.py``
bias                    slow_cold           unit 257 uA at 0.3 V                     yes          ``CORNER=slow_cold python3 benches/term_bias.py``
bias                    fast_hot_low        unit 246 uA at 0.3 V                     yes          ``CORNER=fast_hot_low python3 benches/term_bias.py``
bias                    slow_fast_passives  unit 246 uA at 0.3 V                     yes          ``CORNER=slow_fast_passives python3 benches/term_bias.py``
bias                    fast_slow_passives  unit 254 uA at 0.3 V                     yes          ``CORNER=fast_slow_passives python3 benches/term_bias.py``
boundary bench          slow_cold           retimer setup 59.9 ps, hold 357 ps       no (60 ps)   ``CORNER=slow_cold python3 benches/boundary.py``
boundary bench          fast_hot_low        retimer setup 336 ps, hold 141 ps        yes          ``CORNER=fast_hot_low python3 benches/boundary.py``
boundary bench          slow_fast_passives  retimer setup 107 ps, hold 365 ps        yes          ``CORNER=slow_fast_passives python3 benches/boundary.py``
boundary bench          fast_slow_passives  retimer setup 398 ps, hold 66 ps         yes          ``CORNER=fast_slow_passives python3 benches/boundary.py``
start-up                slow_cold           phase error 0.009 ps, 3 edges            yes          ``CORNER=slow_cold python3 benches/startup.py``
start-up                fast_hot_low        phase error 0.017 ps, 3 edges            yes          ``CORNER=fast_hot_low python3 benches/startup.py``
start-up                slow_fast_passives  phase error 0.011 ps, 3 edges            yes          ``CORNER=slow_fast_passives python3 benches/startup.py``
start-up                fast_slow_passives  phase error 0.009 ps, 3 edges            yes          ``CORNER=fast_slow_passives python3 benches/startup.py``
cml_to_cmos duty cycle  slow_cold           ck1 47.7 % (boundary bench)              yes          ``CORNER=slow_cold python3 benches/boundary.py``
cml_to_cmos duty cycle  fast_hot_low        ck1 49.3 % (boundary bench)              yes          ``CORNER=fast_hot_low python3 benches/boundary.py``
cml_to_cmos duty cycle  slow_fast_passives  ck1 49.2 % (boundary bench)              yes          ``CORNER=slow_fast_passives python3 benches/boundary.py``
cml_to_cmos duty cycle  fast_slow_passives  ck1 48.0 % (boundary bench)              yes          ``CORNER=fast_slow_passives python3 benches/boundary.py``
training bench          slow_fast_passives  swing 8.05 %, 0 of 1 000 524 wrong       no (5 %)     ``CORNER=slow_fast_passives python3 benches/training.py``
training bench          fast_slow_passives  swing 4.12 %, 0 of 1 000 524 wrong       yes          ``CORNER=fast_slow_passives python3 benches/training.py``
======================  ==================  =======================================  ===========  =================================================================

Open points
-----------

The output stage is to be redesigned, so its crossing failures are recorded here and not mended.
At slow_cold the emphasis slices reach 1.64 V of V_CE with 15 warnings, and the main tail falls
under 0.4 V at three of the crossings (0.34, 0.37 and 0.35 V).

At fast_slow_passives the second ``cml_div2`` reaches 1.61 V of V_CE for about 3 ps in its reset
retiming latches, right after the release, and a latch pass gate of ``cmos_mux2`` sees 1.38 V
between drain and gate when the vdd logic rings at its edges, as it does at the fast corner.

At slow_cold the ``cmos_blocks`` eye at the level shifter is only 0.68 UI wide, against 0.94 UI
at slow_fast_passives with the same clock delay. Some falling edges at the output of
``cmos_mux2`` come 90 ps later than the rest, while the rising edges stay within 5 ps. The bench
counts no error, and the cause has not been found yet.

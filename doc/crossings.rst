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
been run again since. The driver rows hold V_CE to the 1.6 V of the SOA check. The blocks bench
holds the output cells to the 1.55 V of its own rows at the calibrated codes, and its results
and those of the calibration decks are in the next section.

The training rows come from the model, fitted at the crossing from the schematic's DC, step and
final mux decks, with the RTL in Icarus along the ramp from -40 C at the crossing's vcc to 105 C
at 5 % below. The swing is the worst over the three passes, and the wrong bits are counted
through the link model, which carries no noise or random jitter. The frozen gap held at both
crossings (0.77 and 0.83 points). The table gives the runs on the swing replica with its long
emphasis units (calibration page). At slow_fast_passives the worst swing lies at -33.6 C
(631.5 mVppd at termination 20 and DAC 23, 4.53 % with the deck's offset alone), cold, as at
slow (training page). Before those units the same crossings read 8.05 and 4.12 %. The runs cost
951 and 948 CPU s. The replicas row at slow_fast_passives is also from the long emphasis units
(106 CPU s); before them it read trip 30/29 and ratio 1.026/0.991. The other replicas rows have
not been run again.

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
replicas                slow_cold           trip 28 and 25/24, ratio 1.014/0.966     no           ``CORNER=slow_cold python3 benches/replicas.py``
replicas                fast_hot_low        trip 33 and 33/32, ratio 1.008/1.003     yes          ``CORNER=fast_hot_low python3 benches/replicas.py``
replicas                slow_fast_passives  trip 43 and 30/28, ratio 1.027/1.004     no           ``CORNER=slow_fast_passives python3 benches/replicas.py``
replicas                fast_slow_passives  trip 17 and 27/25, ratio 0.994/0.993     yes          ``CORNER=fast_slow_passives python3 benches/replicas.py``
comparator              slow_cold           offset under 0.13 mV, decision 3.90 ns   yes          ``CORNER=slow_cold python3 benches/replicas.py --comparator-only --transient``
comparator              fast_hot_low        offset under 0.13 mV, decision 2.75 ns   yes          ``CORNER=fast_hot_low python3 benches/replicas.py --comparator-only --transient``
comparator              slow_fast_passives  offset under 0.13 mV, decision 3.85 ns   yes          ``CORNER=slow_fast_passives python3 benches/replicas.py --comparator-only --transient``
comparator              fast_slow_passives  offset under 0.13 mV, decision 2.72 ns   yes          ``CORNER=fast_slow_passives python3 benches/replicas.py --comparator-only --transient``
blocks bench            slow_cold           14 SOA, slice 1.601 V, DC 6.76 %         no           ``CORNER=slow_cold python3 benches/blocks.py``
blocks bench            fast_hot_low        boost 6.999 dB, slice 1.558 V            no           ``CORNER=fast_hot_low python3 benches/blocks.py``
blocks bench            slow_fast_passives  boost 6.856 dB, slice 1.561 V            no           ``CORNER=slow_fast_passives python3 benches/blocks.py``
blocks bench            fast_slow_passives  slice 1.565 V                            no           ``CORNER=fast_slow_passives python3 benches/blocks.py``
training bench          slow_fast_passives  swing 5.25 %, 0 of 1 000 524 wrong       no (5 %)     ``CORNER=slow_fast_passives python3 benches/training.py``
training bench          fast_slow_passives  swing 3.42 %, 0 of 1 000 524 wrong       yes          ``CORNER=fast_slow_passives python3 benches/training.py``
======================  ==================  =======================================  ===========  =================================================================

Calibration and the output stage
--------------------------------

The replica deck, the comparator deck and the blocks bench ran once at each crossing at commit
856823e, whose driver and predriver carry the safe state without the reference (schematic with
the estimated wire loads, outside sign-off). Both decks also run the other end of the
temperature range at the crossing's process and supplies, so each of their runs gives two
points. The blocks bench calibrates at the crossing's own point, which is a corner of the
calibration box, so it takes the point from the replica decks there alone.

The replicas have no row of their own. We count them as met when every trip code leaves room
for an offset of two steps at both ends of the code range, and when eight times the swing
replica's current stays within 1.5 % of the driver's differential current at DAC code 32, as
the replicas page holds them at the locked corners. The comparator is met when its offset stays
under the transient ramp's resolution and it decides well inside the 28 ns that the logic
leaves before it samples.

These are the replica points, from ``CORNER=NAME python3 benches/replicas.py`` (live
termination code 26 for the loads, threshold code 30). The steps are the comparator input's
step at the trip, the smaller of emphasis codes 0 and 7 for the swing. The crossing's own
temperature comes first.

==================  =====  =========  =========  =========  ==========  ==========  ==========  ===========
Crossing            Temp.  Term trip  Term room  Term       Swing trip  Swing room  Swing       8 x I_rep /
                                      low/high   step, mV   e0/e7       (fewest)    step, mV    I_mod e0/e7
==================  =====  =========  =========  =========  ==========  ==========  ==========  ===========
slow_cold           -40 C  28         26/33      10.88      25/24       22          8.85        1.014/0.966
slow_cold           105 C  58         56/3       7.59       30/29       27          12.87       1.024/1.001
fast_hot_low        105 C  33         31/28      10.52      33/32       27          6.77        1.008/1.003
fast_hot_low        -40 C  10         8/51       15.64      29/27       25          6.74        0.994/0.988
slow_fast_passives  105 C  43         41/17      9.28       30/29       27          10.96       1.026/0.991
slow_fast_passives  -40 C  19         17/41      13.65      24/24       21          10.86       1.008/0.977
fast_slow_passives  -40 C  17         15/44      13.54      27/25       23          8.34        0.994/0.993
fast_slow_passives  105 C  45         43/16      8.90       31/29       27          12.40       1.000/1.012
==================  =====  =========  =========  =========  ==========  ==========  ==========  ===========

Every trip code lies inside the range with room at both ends. The fewest codes are the 3 towards
code 63 at slow_cold's 105 C point, which is exactly the slow corner, where the replica sink's
5.7 % raised the trip code to 58. The ratio leaves 1.5 % at slow_cold (0.966 at emphasis code 7,
the same point as slow -40 C on the replicas page) and at slow_fast_passives (1.026 at emphasis
code 0 at 105 C and 0.977 at emphasis code 7 at -40 C). The cause is the one of the locked
corners: the driver's own current moves with the emphasis code, because its bleed and emphasis
sinks sit at 0.2 to 0.3 V of drain, and the replica copies only the step at tt. The blocks bench
below still holds the swing within 5 % at both crossings. The smallest swing step is 6.74 mV at
fast_hot_low's -40 C point and 6.77 mV at its own point, so two steps are 13.5 mV against the
comparator's 3-sigma offset of 13.1 mV (12.7 mV at DC), a little less room than the 6.95 mV of
the fast corner.

``CORNER=NAME python3 benches/replicas.py --comparator-only --transient`` runs the comparator's
DC deck and its transient deck (under Gear with a 0.1 ns cap) at the same points. The DC offset
came out under 0.001 mV and the decision offset at 0.125 mV, the ramp's resolution, at every
point. The decision came 3.90 and 4.52 ns after the clock at slow_cold (-40 and 105 C), 2.75 and
2.49 ns at fast_hot_low (105 and -40 C), 3.85 and 3.23 ns at slow_fast_passives and 2.72 and
3.39 ns at fast_slow_passives, against the 28 ns before the logic samples. No transient stopped
on its time step. The replica runs took 67 to 158 CPU s and the comparator runs 165 to 207 CPU s,
each for both points, nearly all of the latter in the transient deck (75 to 114 CPU s a point).

The blocks bench, ``CORNER=NAME python3 benches/blocks.py``, gave these figures. The limit is
that of the row that reads the figure, and the rows without a limit are read by none.

=================================  ===========  ============  ============  ==================  ==================
Figure                             Limit        slow_cold     fast_hot_low  slow_fast_passives  fast_slow_passives
=================================  ===========  ============  ============  ==================  ==================
``termination_code_calibrated``                 28            33            43                  17
DAC code e0/e7                                  25/24         34/32         31/29               26/25
``term_ohm``                       46 to 54     47.9 to 53.8  47.5 to 50.2  48.2 to 53.2        47.8 to 49.7
``swing_err_pct`` e0, e7           max 5        0.68, 4.42    0.16, 0.44    2.08, 0.69          2.77, 3.76
``swing_mvppd``                    min 500      651.5         650.4         638.8               667.3
``boost_max_db``                   min 7        8.103         6.999         6.856               8.079
``boost_step_min_db``              min 0.1      0.783         0.712         0.710               0.787
``dc_shift_pct``                   max 5        6.760         2.907         4.896               3.297
``return_loss_db``                 min 8        11.12         13.69         11.91               12.94
``return_loss_db_all_codes``                    6.43          7.76          7.26                10.25
``driver_real_ms``                 min -2       -2.026        -1.655        -1.767              -1.578
``behind_ff_calibrated``                        392.6         339.9         383.5               342.2
``pad_ff``                                      159.9         143.8         143.8               159.4
``soa_warnings``                   max 0        14            0             0                   0
``main_vce_max_v``                 max 1.55     1.476         1.522         1.519               1.441
``slice_vce_max_v``                max 1.55     1.601         1.558         1.561               1.565
``main_vbc_max_v``                              0.420         0.142         0.139               0.493
``main_tail_min_v``                min 0.4      0.427         0.461         0.444               0.714
``cpu_s``                                       216           342           320                 320
=================================  ===========  ============  ============  ==================  ==================

At every crossing both trackers of each loop ended on the same code, data was enabled, and no
fault was raised. The termination holds 46 to 54 ohm and the swing its 5 %, with the least room
at slow_cold (53.8 ohm at the low pad and 4.42 % at emphasis code 7). The launch swing, the
boost step, the return loss at the calibrated code and the main cells' V_CE and tail hold
everywhere. These rows miss:

- ``output_vce_slice``: the emphasis slices reach 1.558 to 1.601 V against 1.55 V at every
  crossing, worst at emphasis code 7 with the inductor at Q 5. At slow_cold the slices read
  1.595 V at the nominal inductor, 1.567 V already at emphasis code 1, and the slice emitters
  sit at 0.278 V.
- ``output_stage_soa``: at slow_cold the Q 5 run passes 1.6 V, and ngspice prints 14 SOA lines.
- ``boost_range``: 6.999 dB at fast_hot_low (DAC code 34) and 6.856 dB at slow_fast_passives
  (DAC code 31) against 7 dB, both at 105 C and 2.375 V.
- ``dc_level``: 6.76 % at slow_cold, against 6.63 % at the same point before the calibration
  was built.
- ``driver_real_part``: -2.026 mS at slow_cold at termination code 6 and emphasis code 7. At the
  calibrated code it is -1.84 mS.

Every miss lies in the driver and the predriver, which carry the safe-state changes, so neither
cell was edited here. To see what those changes did, we ran the same bench on copies of the tree
with cells from commit 304afcb, which comes before them. At slow_fast_passives, with both cells
from 304afcb, every figure stayed within 0.02 dB of boost and 3 mV of V_CE (boost 6.870 dB,
slices 1.563 V), so the misses there predate the change. At slow_cold, with both cells from
304afcb, the slices read 1.585 V with no SOA line and the DC level moved 6.19 %. With only the
predriver from 304afcb and the present driver, the figures were the same within 0.1 mV of V_CE
and 0.01 dB of boost. So the predriver's cascoded tail lowers the slice emitters on emphasised
edges from 0.292 to 0.278 V at slow_cold, adds about 17 mV to their V_CE and brings the 14 SOA
lines, and it moves the DC level from 6.19 to 6.76 %. The slices' V_CE over 1.55 V, the DC level
over 5 % and the driver's real part (-2.03 mS in all three runs) miss at slow_cold without the
change too. The copies are not committed. Each ran ``CORNER=NAME python3 benches/blocks.py``
(schematic), at 238 and 283 CPU s at slow_cold and 367 CPU s at slow_fast_passives.

With emphasis code 7 at termination code 6, slow_fast_passives also gave 672 fF and +16.4 mS
behind the inductor, far from every other case. No row reads that code, and the point has not
been looked into.

Lane
----

The lane ran once at each crossing at commit bd872e3, before the swing replica got its long
emphasis units (``CORNER=NAME python3 benches/lane.py``, schematic, outside sign-off). Each run
calibrates on its own decks at the crossing, fits the link model there and runs the whole slice
at the codes that the logic finds, with 256 bits compared at the far end.

=======================  ================  ================  ===============  ===============
Figure                   slow_cold         fast_hot_low      slow_fast_pass.  fast_slow_pass.
=======================  ================  ================  ===============  ===============
codes (term, DAC, emph)  28, 24, 7         33, 32, 7         43, 29, 7        17, 25, 7
model eye, width in UI   308.8 mV, 0.843   278.4 mV, 0.897   270.2 mV, 0.902  326.5 mV, 0.838
errors in 256 bits       no start          no start          0                0
lane eye, width in UI                                        248.2 mV, 0.880  288.3 mV, 0.834
model agreement (%)                                          8.9, 2.4         13.2, 0.4
energy (pJ/bit)                                              22.2             25.7
MOS stress (%)                                               94.2             104.5
SOA lines                                                    0                0
CPU s                                                        1325             2092
=======================  ================  ================  ===============  ===============

The two passives crossings carry every bit with the model within 20 % of the lane. At
fast_slow_passives the worst MOS pair is the ``cmos_mux2`` latch pass gate that the fast corner
shows too (1.380 V drain to gate, ``cmos-overshoot`` in the pending list).

At slow_cold and fast_hot_low the lane never started. At slow_cold neither solver found the
whole lane's operating point, and with node sets from the tt point the predriver's bias node
stood at 0.6029 V at t = 0 against 0.5953 V in the bias cell alone, which the bench refuses
(more than 5 mV apart). This is the same start as the boundary bench's at slow_cold. At
fast_hot_low the predriver's bias node was off its point at t = 0 as well, and the run from the
tt node sets stopped on a time step too small under KLU and under Sparse 1.3. The calibration and
the link model ran at both, so the codes above are what the logic finds there. Neither case is
mended.

Open points
-----------

Before its redesign the output stage put 1.64 V on the emphasis slices at slow_cold and left the
main tail under 0.4 V at three crossings. The redesigned stage keeps the tail at 0.43 to 0.71 V
in the blocks bench, but the slices pass their 1.55 V at every crossing, and the boost and DC
level miss where the table above shows. These are not mended.

At fast_slow_passives the second ``cml_div2`` reaches 1.61 V of V_CE for about 3 ps in its reset
retiming latches, right after the release, and a latch pass gate of ``cmos_mux2`` sees 1.38 V
between drain and gate when the vdd logic rings at its edges, as it does at the fast corner.

At slow_cold the ``cmos_blocks`` eye at the level shifter is only 0.68 UI wide, against 0.94 UI
at slow_fast_passives with the same clock delay. Some falling edges at the output of
``cmos_mux2`` come 90 ps later than the rest, while the rising edges stay within 5 ps. The bench
counts no error, and the cause has not been found yet.

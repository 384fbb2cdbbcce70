Calibration
===========

The slice trims two things on itself: the back-termination (6-bit termination code) and the
modulation current (6-bit DAC code). Each has a replica, a clocked comparator and two trackers in
the logic. The replicas never carry the live code. Each has its own trial code, which the trackers
drive, and only the mean of the two trackers' trip codes is loaded into the live termination or
driver, so calibration never moves the output.

Replicas
--------

``term_replica`` is a quarter-scale copy of one termination side, legs and switches as built (the
fixed leg's always-on switch included). It and the 200 ohm reference resistor both hang from the
``rref_top`` pin, which the board ties to rref's upper end, so a drop in the on-chip vcc does not
enter the comparison. Each carries the same current, about 3.5 mA, which puts the pads' mean drop
below vcc (about 0.7 V) across it, because the HV PMOS third of every leg reads higher at a larger
drop. At the right code the replica reads 200 ohm, four times 50 ohm.

``swing_replica`` is a one-eighth copy of the main pair's tail: the DAC and its floor, and the
slices' keep and compensation units at the live emphasis code. Its current flows through a
replica termination at the live termination code. The threshold DAC sends a current taken from
the 100 uA reference into a second replica termination at the same code. Both loads sit at the
same code, so the comparison is one of currents, and the load only brings the two voltages to the
pads' drop.

The swing target is the threshold code times 20 mVppd at the pads into a 100 ohm differential
reference load with 50 ohm a side (0.05 mA of threshold current a step, 1.5 mA and 600 mVppd at
the reset value 30). With the channel attached the pads read about 2.9 % more, from the channel's
3 ohm a line of DC resistance.

The termination replica's sink carries 7 % more current than rref's, so the loop trims the
replica's chord at 0.7 V to 46.7 ohm a side. The pads see the termination small-signal, and a
switch's small-signal resistance lies above its chord, more so at the low pad's larger drop. A
side trimmed to a 50 ohm chord read 49.9 to 57.3 ohm at the pads over the corners and both
temperature ends (blocks bench, schematic), which the 7 % centres in the 46 to 54 ohm window.

Comparators and decisions
-------------------------

Each comparator is clocked by the logic at 15.625 MHz (``cmp_clk``, the 250 MHz clock divided by
16) and evaluates on its rising edge. ``cmp_swap`` exchanges its inputs ahead of the input pair.
The logic samples the decision (``term_dec``, ``swing_dec``) in the last 4 ns cycle before
``cmp_clk`` falls, and changes ``cmp_swap`` and the trial codes only after it falls, so the
replica has 32 ns to settle before the next evaluation.

The comparator's output is 1 when its plus input is above its minus input.

==========  =============================  ========================  ===========================
Comparator  plus input (cmp_swap = 0)      minus input (cmp_swap = 0)  1 (after unswapping) means
==========  =============================  ========================  ===========================
term        rref's lower end               term_replica's lower end  replica resistance too high,
                                                                       so the code must go up
swing       swing replica's load node      threshold load node       swing too small, so the code
                                                                       must go up
==========  =============================  ========================  ===========================

The logic undoes the swap: ``up = dec ^ cmp_swap``. A comparator offset ``v_os`` (referred to
its plus input) gives ``up = (v_in + v_os > 0)`` on straight decisions and
``up = (v_in - v_os > 0)`` on swapped ones, where ``v_in`` is the plus input minus the minus
input.

Trackers
--------

Decisions alternate between straight (even) and swapped (odd), and each kind feeds its own tracker.
The replica's trial code during a decision is the code of the tracker that the decision belongs
to. A tracker starts at code 32 and moves one step up or down on each of its decisions,
saturating at 0 and 63. Its trip code is the code at which its decisions last turned from up to
down or from down to up, taken as the higher code of the pair (the first code that says down).
The live code is the mean of the two trip codes, rounded up at a half: ``(a + b + 1) >> 1``.

With no offset both trackers find the same trip code. An offset moves them apart by the same
amount in opposite directions, so their mean stays within half a step of the offset-free code,
as long as both trip codes stay inside the range. A decision pair is one straight and one swapped
decision, 128 ns.

Bring-up and the background loop
--------------------------------

After reset the logic calibrates the termination, then the swing (at the termination code just
found and the emphasis code of the register), then enables data. A step ends when both trackers
have found a trip code. It fails when its time-out (a register, in decision pairs) runs out or
when a tracker sits at 0 and is told down or at 63 and is told up. A failed step sets its fault
bit, holds the last code that a tracker found inside its range, and stays out of the background
loop until a register write clears the fault. Where no tracker found a code, data is disabled
and the emphasis code is forced to 0, because mid-scale termination at fast -40 C would put the
output cells at 1.62 to 1.70 V of V_CE on code-7 edges.

In the background the trackers keep running. Every 16 decision pairs the live code moves one
step toward the mean of the current trip codes, so a code changes at most once in 2.048 us.

Interfaces
----------

Logic to analog, every signal at vdd level, through ``code_shift`` cells where it enters vcc:

==================  ===  ===========================================================
Signal              Dir  Meaning
==================  ===  ===========================================================
term_code[5:0]      out  live termination code (bit k on turns leg k on)
mod_code[5:0]       out  live modulation DAC code
emph_code[2:0]      out  live emphasis code, thermometer-decoded in the logic as emph_on[6:0]
data_en             out  0 holds the 64 lines to the 4:1 stages at 0
term_trial[5:0]     out  term_replica's trial code
mod_trial[5:0]      out  swing_replica's trial DAC code
thr_code[5:0]       out  threshold DAC code (swing target)
cmp_clk             out  comparator clock, 15.625 MHz
cmp_swap            out  comparator input swap, both comparators
term_dec            in   term comparator decision
swing_dec           in   swing comparator decision
==================  ===  ===========================================================

The calibration model (``model/calibration.py``) stands for the analog side in the logic bench
and in the blocks bench. At one corner, temperature and vcc it gives, for any trial code, the
comparator's input voltage ``v_in`` (plus minus minus, before the swap), and for any live code the
pads' termination and swing. It is written to and read from a JSON file, so the RTL run takes the
same point that the bench fitted.

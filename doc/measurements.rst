Measurements
============

The benches turn their waveforms into figures with a few small Python modules in ``wachtel``.
This page says what each one computes, so that a figure can be traced back to the samples it
came from.

Eye (``wachtel.eye``)
---------------------

We fold the far-end differential waveform by the UI (62.5 ps). Bit k is read at
start + (k + phase) x UI by linear interpolation, on a grid of 1/64 UI from -1 to +1 UI around
its nominal centre. At each phase the eye height is the lowest sample over all ones minus the
highest sample over all zeros.

The best phase is the one with the largest height within half a UI of the nominal centre, and
the reported eye height is the height there. It is negative when the eye is closed. The eye width
is the span of phases around the best phase in which every one is above 0 V and every zero is
below it. Its two edges are placed between grid points by linear interpolation of the worst
margin to 0 V. If 0 V is outside the eye at the best phase, the width is zero.

The samples are labelled with the sent bits at the lag that the bit compare found. Decided bits
would label every sample correctly at the deciding phase and hide errors. With the sent bits, a
single error shuts the eye (a height of zero or less).

The fold spans two UIs so that an eye whose centre sits up to half a UI away from the given start
is still measured whole. The waveform must therefore cover one UI before the first compared bit
centre and one UI after the last. The measurement fails when it does not, and when the open eye
runs off the fold, which means that start is more than half a UI from the eye centre.

Some known cases from the tests:

============================================================  ==========  =========
Waveform (plus or minus 200 mV, 0.2 UI linear edges)          Height      Width
============================================================  ==========  =========
clean                                                         400 mV      1.0 UI
post-cursor of 50 mV                                          300 mV
rising edges 0.1 UI late and falling edges 0.1 UI early       400 mV      0.8 UI
one isolated bit wrong                                        0 mV        0 UI
============================================================  ==========  =========

``eye.plot`` draws the folded traces over two UIs into a small PNG for ``doc/img``, with the best
phase and the measured eye in the title.

Power and energy per bit (``wachtel.power``)
--------------------------------------------

The average power of a supply over a window is minus the time average of V x I, integrated by
the trapezoidal rule with the window ends interpolated. ngspice reports a voltage source's current
as flowing into its positive terminal, so a source that feeds a load shows a negative current and
the sign is turned. The window must lie inside the data.

The energy per bit is the slice's power divided by 16 Gb/s. The lane deck carries no 4:1 stage and
no CMOS divider, so their power comes from the mux4 deck at the same corner:

================  ======================================================  =======
Part              Source                                                  Counted
================  ======================================================  =======
lane              lane deck at emphasis code 7, every supply, one window  once
4:1 stage         mux4 deck                                               16 times
CMOS dividers     mux4 deck                                               once
================  ======================================================  =======

Every part must be a positive load power. A negative or missing part fails the sum, because it
would mean a swapped sign or a supply that was not measured.

MOS stress (``wachtel.stress``)
-------------------------------

The kit's PSP cards carry no voltage limits, so ``.option warn=1`` reports HBT overstress but
never MOS overstress. We measure MOS terminal voltages ourselves.

The cells' netlist and the deck's own lines are flattened the way ngspice does it. An instance
``XM1`` inside ``x1`` inside ``xdut`` becomes ``xdut.x1.xm1``, and an internal node ``net3`` of
``x1`` becomes ``xdut.x1.net3`` (saved as ``v(xdut.x1.net3)``). Ground (``0``, ``gnd``) and nodes
named on a ``.global`` line keep their names, and ports take the parent's node. Every kit MOS
instance gets its four terminal nodes, and ``stress.save_lines`` gives the ``.save`` lines for
them. Note that once a deck has a ``.save`` line, ngspice keeps only the vectors named, so the
bench must save its own signals as well.

After the run we take, for every device, the largest absolute voltage over time across each
terminal pair (d-g, d-s, g-s, g-b, d-b, s-b) and divide it by the device's rating:

===========================================  ========
Devices                                      Rating
===========================================  ========
``sg13_lv_nmos``, ``sg13_lv_pmos``           1.32 V
``sg13_hv_nmos``, ``sg13_hv_pmos``           3.6 V
===========================================  ========

The result is the device and pair with the highest ratio, with its voltage. A ratio above 1 is
an overstress. A start time can leave out the settling at the beginning of a run.

The flattening fails rather than skip a device. It fails on an instance of a subcircuit that is
neither in the netlist nor in the kit's model libraries, on an instance with the wrong number of
nodes, on a primitive ``M`` or ``N`` line (which has no rating), on a ``.subckt`` without its
``.ends``, and on unbalanced braces. The rating fails when a terminal node was not saved or holds
no number.

PRBS7 and bit compare (``wachtel.prbs``, ``wachtel.bits``)
----------------------------------------------------------

The generator follows x^7 + x^6 + 1, that is b[n] = b[n-6] xor b[n-7]. From the all-ones state it
starts 0000001 0000011 0000101 and repeats every 127 bits, 64 of which are ones. The recurrence
check counts the bits from the eighth on that break the rule, so one flipped bit in the middle of
a stream counts three times (at n, n + 6 and n + 7).

Decisions are taken at start + k x UI by linear interpolation, one when the waveform is above
the threshold. The compare finds the lag up to ``max_lag`` at which the received bits differ
least from the sent ones and reports the errors there. When even that lag has more than a quarter
of its bits wrong, it raises ``AlignmentError`` and says whether the inverted stream would have
aligned, which points at a polarity swap.

Launch swing and DC level (``wachtel.launch``)
----------------------------------------------

The launch swing is the mean of the differential pad waveform over a window inside a run of ones,
less its mean over a window inside a run of zeros, in mVppd. Both means come from
``boost.level``, which resamples the window onto 512 even points, so the simulator's uneven steps
carry no weight. The windows must lie inside the waveform. A swing that comes out zero or negative
is refused, because it means that the pattern or the pads are swapped.

The DC shift is the change of that swing from one code to another, in % of the first, either way.
A swing that is not a positive number fails it. For example, 600 and 630 mVppd give 5 %, and so do
600 and 570 mVppd.

Safe operating area (``wachtel.soa``)
-------------------------------------

With ``.option warn=1`` ngspice prints a line for every HBT limit exceeded at every time point,
such as ``Instance: q.xq.qnpn13g2 ... Time: 0 |Vce|=2 has exceeded Vce_max=1.6``. The count is the
number of such readings in the log. A log without a finished analysis (no ``No. of Data Rows``
line) fails, and so does a line that speaks of an exceeded limit in another form, so that a
change of ngspice's wording cannot turn warnings into a silent zero.

``cell_stress`` takes the output cells as collector, base and emitter nodes, grouped by kind (main
pair or emphasis slice), and returns for each kind the largest V_CE, the largest V_BC and the
lowest emitter over the saved waveforms, from a start time on. A node that was not saved, or a
waveform that is cut short, fails it.

Series and shunt parts (``wachtel.passives``)
---------------------------------------------

``series_ohm`` is the real part of a part's voltage over the current that flows into it, at DC or
from an AC run, and ``series_nh`` the imaginary part over 2 pi f. ``shunt_ff`` is the imaginary
part of the current over the voltage, over 2 pi f. ngspice counts a source's current as flowing in
at its positive node, so the benches turn its sign before they pass it on. A resistance or a
capacitance that comes out zero or negative is refused, since it means that the sign was not
turned.

Timing, termination and capture (``wachtel.edge_timing``, ``wachtel.termination_codes``, ``wachtel.cml_capture``)
-----------------------------------------------------------------------------------------------------------------

==============================  ===========================================================================
Module                          Figures
==============================  ===========================================================================
``wachtel.edge_timing``         threshold crossings, the latch-mux select window, delays, duty cycle
``wachtel.termination_codes``   resistance and step per termination code, spare codes, code_shift leg error,
                                settling time, small-signal R and C
``wachtel.cml_capture``         capture time and window of a CML latch or flip-flop, clock-half UI widths,
                                start phase
==============================  ===========================================================================

Tests
-----

Each module has its pytest file under ``tests``. The eye, power, PRBS, compare, launch, SOA and
passive-part tests use synthetic waveforms, logs and readings with known answers. The stress tests
also run two small ngspice decks at the typical corner (``tests/cases/stress_cells.sp``: an LV NMOS taken to 1.5 V, one at 1.0 V and an
HV NMOS at 2.5 V, two levels deep), once with each order of the two LV legs, and check the
flattened names against the vectors that ngspice writes. The whole set runs in a few seconds.

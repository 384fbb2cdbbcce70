The transistor lane
===================

``benches/lane.py`` runs the whole data path of the slice as transistors at one corner: both
clock buffers, the divider chain with its reset retiming, eight cmos_mux2, eight level_shift and
their retimers, the six cml_mux2, the final mux, the predriver, the driver with its code shifters,
the termination and the pads, then the channel ladder, the far-end pads and a 100 ohm receiver.
Sixteen bench sources stand in for the 4:1 stages. Each is a PWL source behind 300 ohm with
50 ps edges, launched where the mux4 deck at the same corner sees the 4:1 data arrive after a
rising edge of ck1. The sources carry PRBS7 in the order of the bit-order table, so the far end
must see the PRBS7 line sequence itself.

Start
-----

The lane starts from its DC operating point with rst_n asserted and the clock sources at their
starting levels (p low, n high). There is no power ramp, no ``uic`` and no ``.ic``. Newton finds
this point only with KLU and a few node sets: the tail bias, the CMOS clock and reset nets, the
internal state of the three cmos_div2 (set to their reset state) and the shift and loop nodes of
both cml_to_cmos. The converters' values come from the operating point of the clock path alone,
which the lane runs first anyway to time its sources. Where Newton still fails, a 5 ns optran
with DC sources and 5 ps steps settles the deck first, and longer ones follow if that fails too.
At tt Newton succeeds. At slow and fast the lane gives no figure yet: at slow the short optran
leaves vbn far from its operating point and the bias check stops the run, and at fast the
transient stops on a time step too small in the driver's bleeder (*Design failures*, Lane).

The far-end eye at tt is in ``doc/img/eye_far_tt.png``, from ``CORNER=tt python3 benches/lane.py
--eye`` on the present cells (schematic): 0 errors in 256 bits, 302.7 mV and 0.929 UI at
emphasis code 7, 19.1 pJ/bit, 1204 CPU s on a machine shared with other runs.

The lane prints vbn at t = 0 next to the operating point of the bias cell alone and stops if
they differ by more than 2 mV, because a figure taken while a tail bias is still charging is not
the circuit's own. At tt both are 0.5429 V.

rst_n is released at 1.5 ns. The CMOS clock ck1 starts about 1.5 ns later, and the sources start
one ck1 period after its first rising edge. The far end is compared from five 1 GHz frames after
the sources start, which leaves about 1.8 ns of settled line ahead of the first compared bit at
tt.

Figures
-------

==================  ========================================================================
Figure              Meaning
==================  ========================================================================
errors              far-end decisions against the bits sent, at the best sampling phase
recurrence_errors   far-end decisions against b[n] = b[n-6] xor b[n-7]
bits                bits compared (256, two PRBS7 periods and two bits)
eye_height_mv       inner eye height at the sampling phase
eye_width_ui        eye width at 0 V
soa_warnings        ngspice safe-operating-area lines (``.option warn=1``)
mos_stress_pct      worst MOS terminal pair against its rating (1.32 V LV, 3.6 V HV)
energy_pj_bit       at tt, see below
vbn_start_v         the tail bias at t = 0
cpu_s               CPU time of the whole bench, ngspice runs included
cpu_s_per_bit       cpu_s over the bits compared
==================  ========================================================================

Energy per bit
--------------

The energy row is taken at emphasis code 7 over a 2 ns window of traffic. The lane deck carries
the CMOS clock chain (one cml_to_cmos and three cmos_div2) on supplies of their own, but its
sources stand in for the 4:1 stages, so that chain drives none of their clock pins. The mux4 deck
at the same corner has the chain with the clock loads of all sixteen 4:1 stages. The figure is
therefore the lane's whole power less its own clock chain, plus the mux4 deck's clock chain, plus
sixteen times one 4:1 stage, divided by 16 Gb/s. The clock chain is counted once.

Time step
---------

The transient's step is left to ngspice, with 50 ps at most. Once, at tt, the same lane was run
with a 1 ps maximum step as a reference (``python3 benches/lane.py --max-step 1e-12``, with the
retimers on the falling c2b edge and the first netlists' cml_to_cmos and cmos_div2). Both runs
made the same 272 far-end decisions without error. The far-end waveforms were 5.4 mV apart at
the sampling instants and 12 mV at most over the compared span, and the eye read 302 against
307 mV and 0.915 against 0.912 UI. The free step took 1560 CPU s and the 1 ps step 2739 CPU s,
both on a machine shared with other runs.

Cost
----

A lane run costs 20 to 40 CPU minutes, so the three corners run in parallel. The lane's own
mux4 run compares 64 bits at each 4:1 output, enough for the arrival and the power, and takes
about 110 CPU s at tt. Short runs of parts of the deck (8 ns, the step left to ngspice) put about
a tenth of the transient's time in the clock path, a tenth in the nineteen code shifters, a tenth
in the channel ladder, and the rest in the data path from cmos_mux2 to the pads.

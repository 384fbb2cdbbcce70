The transistor lane
===================

The lane runs the whole slice as transistors at one corner: the slice's top level
(``cells/slice.sp``, see *The slice*) with both clock buffers, the divider chain with its reset
retiming, eight cmos_mux2, eight level_shift and their retimers, the six cml_mux2, the final
mux, the predriver, the driver with its code shifters, the termination, the pad inductors, the
pads and the calibration cells, then the channel ladder, the far-end pads and a 100 ohm
receiver. Sixteen bench sources stand in for the 4:1 stages. Each is a PWL source behind 300 ohm
with 50 ps edges, launched where the mux4 deck at the same corner sees the 4:1 data arrive after
a rising edge of ck1. The sources carry PRBS7 in the order of the bit-order table, so the far end
must see the PRBS7 line sequence itself.

Deck
----

The lane is a plain ngspice deck, ``benches/lane/lane.sp``. It includes the cells, the slice and
the channel, and holds the supplies, the 100 uA reference, the board's 200 ohm rref, the 8 GHz
clock sources behind 50 ohm, the reset source, the comparator clock and swap held low behind
1 kohm, the slice as ``Xtx``, 10 fF on each decision and the far end. As committed it runs by
hand at tt from its own folder (``ngspice lane.sp``): every stream toggles each frame and the
codes are those the logic found at tt.

``benches/lane.py`` fills the deck as the blocks bench fills its decks. A section runs from its
label to the next blank line, and the bench writes its own lines in place of these:

=============  ===================================================================================
Section        Filled with
=============  ===================================================================================
corner         the corner's model lines (``$SIGNOFF_HEADER`` under sign-off)
cells          the leaf cells (``$SIGNOFF_NETLIST`` under sign-off)
options        ``warn=1``, the matrix solver and Gear integration
data sources   the sixteen PRBS7 sources, timed from the lane's own clock run
codes          the logic's termination and modulation codes with the modulation step, the link
               model's best emphasis code (see *Codes*), the trial codes at the live ones and the
               threshold at its reset value 30
node sets      the start's node sets (see *Start*)
analysis       the transient with its saved nodes and the bias check at t = 0
=============  ===================================================================================

The bench timing (reset release, source and clock edges and impedances, clock delays, data
start) is a ``.param`` line that the bench sets from its own constants. A fill without its
section, a section without its fill, a section given twice and an unknown parameter all stop
the bench. The filled deck is left as ``build/runs/CORNER/lane/lane.sp``, and it runs by hand
there too. Inside the slice every node carries the prefix ``xtx.``, so the lane saves
``xtx.stp`` and reads ``xtx.q8g0p``, while the ports (``txp``, ``ck1``, ``s0``) keep their
names.

Output stage and pads
---------------------

The driver's collectors and the termination share the stage nodes stp and stn. A 0.7 nH
pad_inductor (nominal, with its end capacitances) joins each of them to its pad, txp or txn,
where the pad cell and the channel sit. The lane saves both pairs, txp and txn for the launch
into the channel and stp and stn for the collectors' excursion, and reads its eye at the far end
(rxp, rxn). The SOA lines are ngspice's own, taken at each device's terminals, and the MOS
stress reads each device's own nodes from the flattened netlist. Both therefore see the
collectors and the termination switches at stp and stn, behind the inductor, where the edges
overshoot.

Start
-----

The lane starts from its DC operating point with rst_n asserted and the clock sources at their
starting levels (p low, n high). There is no power ramp, no ``uic`` and no ``.ic``. The deck
always carries a few node sets: the bias cell's reference gate, its PMOS gate and every output
at the level a block's unit holds it, the CMOS clock and reset nets, the internal state of the
three cmos_div2 (set to their reset state), the shift and loop nodes of both cml_to_cmos, and
the latch and outputs of each code_shift in the state of its code bit. Without the code
shifters' node sets Newton failed at the slow corner: the output stage with its nineteen code
shifters found no operating point under KLU, while each other part did.

The calibration cells bring node sets of their own: both comparators in their transparent state
(as in the comparator deck, except the load top, where KLU refuses one), the bias lines
``iswm`` and ``iswe`` at a unit's level, ``irep`` and ``ithr`` at their HV diodes, and both
replica loads 0.56 V under vcc. Without them no start found an operating point at tt (*Design
failures*). Their code shifters are set like the live ones.

The converters' node sets come from the clock path's own operating point. The lane runs its
clock path alone first anyway, to time its sources, and that run starts from node sets on the
same converter nodes, taken from a deck of the bias cell and the two converters alone with
their inputs at the reset levels (*Clocking and start-up*). No optran is needed at any locked
corner, where the clock path used to take a 300 ns one at tt and the hot corners.

Where ngspice finds no operating point from those, the lane starts again from node sets on every
node, taken from the same deck's operating point at tt, where ngspice has always found one. In
the runs below all three corners started from the deck's own node sets. Note that ngspice falls
back on gmin stepping at every corner for this deck, and that the point it finds there is a true
DC point. No optran is tried on the whole lane: a 5 ns one left the tail bias (then one shared
node, vbn) at 0.137 V against 0.596 V at slow, and a 300 ns one left the output stage in a state
from which the transient stopped.

rst_n is released at 1.5 ns. The CMOS clock ck1 starts about 1.5 ns later (1.27 to 1.54 ns, fast
to slow), and the sources start one ck1 period after its first rising edge. The first bit sent
reaches the far end 3.06 to 3.45 ns after the sources start (slow to fast), so the far end is
compared from four 1 GHz frames after the sources start. The first compared bit is then sent
bit 10 or later, and in the runs with five frames every bit from bit 0 on came through right.
The clock-path run that times the sources stops 3.5 ns after the release, a ck1 period after the
second rising edge at slow. With five frames the lane ran 25.8 ns at tt, and it now runs
24.8 ns. A release at 0.5 ns would save another nanosecond, because the clock buffers swing
fully from the first period, but the lane at tt then stopped 87 ps after it under KLU (*Design
failures*).

Codes
-----

The lane calibrates first, as the blocks bench does (``benches/calibrate.py``): the replica,
comparator and pad decks at its corner, the calibration model, and the logic's bring-up in
Icarus with the emphasis register at 0 and at 7. It fails if bring-up at code 7 ends with a
fault or with data disabled. At slow and fast its point is a corner of the fitted box and the
decks run there alone. At tt both temperature ends at the corner's vcc are fitted and blended at
27 C, which cost 158 CPU s in the clean-clone CI run of commit d98e9ed. The decks at 27 C alone
would cost about 75 CPU s, but their trackers take DAC code 27 at emphasis code 7 against the
blend's 26 (``calibrate.direct`` at tt), which would move the lane's eye by a DAC step, so the
lane keeps the blend. The calibration and the link model share no deck: the first runs DC and
small-signal decks, the second the output stage's step decks, the pad deck and the final mux
deck.

The emphasis code comes from the link model (*Link model*), which the lane fits itself at its
own corner, because benches share no results. ``lane_point`` in ``benches/link.py`` runs the
model's step deck at emphasis codes 0 and 7, the pad deck and the final mux deck at the codes
that the logic found at emphasis code 7, sweeps the eight emphasis codes on the lane's own
PRBS7 and takes the highest eye without errors. Where that code is neither 0 nor 7, the logic
brings the slice up again at it on the same calibration point, and where that moves the
termination or modulation code the model is fitted again at the new codes. The lane then runs
at the chosen emphasis code with the codes that the logic found for it. A failure of any model
deck, of the fit or of that bring-up stops the bench, so the agreement figures are never left
out or given a stand-in value.

The model's far-end eye is read as the lane reads its own: ``farend.analyse`` on the same 496
bits, 256 compared from bit 80, at the best of 32 phases. The bench prints both eyes and
``model_height_err_pct`` and ``model_width_err_pct``, each the model's distance from the lane
as a percentage of the lane's figure. Note
that the model runs at the logic's modulation code throughout, while the lane steps it one code
down after compared bit 128 (*Modulation code step*), so the lane's eye includes a swing about
one DAC code lower in its second half.

Runs on the slice deck
----------------------

These are the first lane runs with the cells' safe state without the reference: HV followers on
the driver's emitters, cascoded LV tails in the clock buffers, the CML buffers and the
predriver, resistor-fed followers in cml_to_cmos and the final mux, and bleeds in cml_div2. Each
is ``CORNER=<corner> python3 benches/lane.py --eye doc/img/eye_far_<corner>.png`` (schematic, the
pad inductors at 0.7 nH, the logic's codes with one DAC step down at bit 128, the link model's
best emphasis code), with 256 bits compared from the seeded clock-path start. The three corners
ran side by side, one core each, on a machine shared with other runs. The CPU column is the
bench's own ``cpu_s``, calibration and model fit included. The model chose emphasis code 7 at
every corner, so the energy is read at the code the bits ran at. The first tt run stopped
1.587 ns in and gave no figure (below). The tt row is from the run after the final mux's clock
followers went back on their LV tails, the cells that CI now runs.

========  =========  =======  ==========  =========  ========  =====  ==========  ============  =======
Corner    term, DAC  Errors   Eye height  Eye width  Energy    SOA    MOS stress  Final launch  CPU
========  =========  =======  ==========  =========  ========  =====  ==========  ============  =======
tt        29, 26     0        283.2 mV    0.856 UI   23.9 pJ   0      99.4 %      75 to 76 ps   1588 s
slow      58, 30     0        245 mV      0.818 UI   20.7 pJ   0      95.1 %      86 to 88 ps   1224 s
fast      8, 24      0        323 mV      0.917 UI   27.4 pJ   0      104.5 %     66 to 67 ps   3123 s
========  =========  =======  ==========  =========  ========  =====  ==========  ============  =======

In the clean-clone CI run of commit b706a91 (``signoff run signoff/tx.toml``, the same cells as
the tt row) every corner ran under KLU without a fallback: 283.6, 244.0 and 323.2 mV, 0.859,
0.822 and 0.912 UI, no error, 23.9 pJ at tt, the model 6.8, 9.0 and 3.5 % high and 2.2, 1.6 and
1.1 % wide, in 1527, 1206 and 1783 CPU s at tt, slow and fast.

At tt the lane ran under KLU without a fallback, and the model read 303.2 mV and 0.875 UI
(7.0 % high and 2.2 % wide). Against the tt run before the safe-state cells (290 mV, 0.890 UI,
24.1 pJ) the eye lost 6.8 mV and 0.034 UI. Besides the safe-state cells, the termination legs'
deck now runs to 1.4 V, which moves the calibration model's pad levels (the codes stayed at 29
and 26). Which change cost the eye has not been separated.
The slow and fast rows come from the bench with the buffer cascodes' node sets (*Start at tt with the
safe-state cells* below). Slow ran under KLU without a fallback and repeated to the last printed
digit the run made before those node sets (1252 CPU s). At fast the lane stopped under KLU
2.16 ns in, on a follower of the second divider (``xtx.xd2.xf2``), after the NaN that gmin
stepping leaves (*Matrix solver*), and ran again under Sparse 1.3 (``sparse_fallbacks`` 1), which
is why it cost 3123 CPU s. The worst MOS pair at slow is a cmos_mux2 clock device
(``xtx.xm2_2.xcktn``, 1.255 V drain to source), and at fast it is still a cmos_mux2 latch pass
gate (``xtx.xm2_7.xlbn``, 1.380 V drain to gate against 1.32 V).

The fast run made before the node sets ran through under KLU (1822 CPU s) and read the same
errors, energy, SOA lines, MOS stress and launch, but 316.0 mV and 0.881 UI against 323.0 mV
and 0.917 UI under Sparse 1.3. Both runs started from the same operating point (the predriver's
bias node at 0.4977 V and every block node within 0.54 mV of the bias cell alone), so the
transient under the two solvers differs here by 7 mV and 0.036 UI, where the earlier deck at tt
gave the same figures to six digits. We have not found why. The model read 6.0 % and 4.5 %
against the KLU run and 3.7 % and 0.4 % against the Sparse 1.3 run.

Against the runs without the calibration cells below (246 mV, 0.822 UI, 19.1 pJ at slow and
323 mV, 0.924 UI, 25.3 pJ at fast), the slow eye lost 1.5 mV and 0.004 UI, and the fast eye
kept its height and lost 0.007 UI (7 mV and 0.043 UI in the KLU run). The energy rose by 1.6
and 2.1 pJ, about the 2.0 pJ that the calibration cells added at tt. MOS stress, SOA lines and the final launch did not move. These
runs differ from the earlier ones in both the calibration cells and the safe-state cells, so no
change is assigned to either here. Under KLU the lane costs 20 and 30 CPU minutes at slow and
fast, against 17 and 25 before, and the model fit that is new in these runs takes about 75 CPU s
of that (*Link model*). The fallback under Sparse 1.3 at fast took 52 CPU minutes.

A shorter lead-in
~~~~~~~~~~~~~~~~~

With the far end compared from four frames after the sources start instead of five, and the
clock run 3.5 ns past the release instead of 4.5 ns, the lane at tt (``CORNER=tt python3
benches/lane.py``, schematic, the same cells) ran 24.8 ns instead of 25.8 ns under KLU without a
fallback. It read 283.8 mV and 0.852 UI, no error in 256 bits, 23.9 pJ, 99.4 % MOS stress, 75 to
76 ps of final launch and no SOA line, and the model 303.0 mV and 0.878 UI (6.8 % high and 3.1 %
wide), against 283.6 mV, 0.859 UI, 23.9 pJ and 6.8 and 2.2 % in the clean-clone CI run of commit
d98e9ed. The compared bits are now sent bits 13 to 268 instead of 29 to 284, and the modulation
step falls 16 bits earlier in the sequence, so the eye is read on other bits. The run cost
1729 CPU s, against 1550 s in that CI run, because it shared the machine with six to eight
other simulations (its calibration alone took 184 against 158 CPU s there). The nanosecond saved
is worth about 50 CPU s at the transient's cost in CI.

Outside the transient the bench spent about 180 s calibrating (both temperature ends at 2.5 V
and two bring-ups), 95 s on the link model's step, pad and final mux decks, 95 s on the mux4
deck of 64 bits and 80 s on the clock path's own run, read as wall clock from the files' times on
a full machine. That is about 450 s of the 1729, and the transient with its operating point the
rest. The clock run took about as long as its 6 ns version in CI (84 s), so the nanosecond cut
from it saves little, and at slow it cost the run: ck1 first rises 1.54 ns after the release
there, and the 3.5 ns clock run ended before its third rise, so the bench stopped (failures
page). The clock run is back at 4.5 ns.

The clean-clone CI run of commit 49d42c2 (``signoff run signoff/tx.toml``, with the four-frame
compare and the swing replica's long emphasis units) ran every corner under KLU without a
fallback:

========  =========  =======  ==========  =========  ========  =====  ==========  ============  =======
Corner    Codes      Errors   Height      Width      Energy    SOA    MOS stress  Final launch  CPU
========  =========  =======  ==========  =========  ========  =====  ==========  ============  =======
tt        29, 26     0        283.7 mV    0.852 UI   23.9 pJ   0      99.4 %      75 to 76 ps   1530 s
slow      58, 29     0        236.0 mV    0.806 UI   20.8 pJ   0      95.1 %      86 to 88 ps   1295 s
fast      8, 23      0        318.2 mV    0.910 UI   27.4 pJ   0      104.5 %     66 to 67 ps   1792 s
========  =========  =======  ==========  =========  ========  =====  ==========  ============  =======

The model read 303.0, 263.1 and 331.8 mV and 0.878, 0.834 and 0.923 UI, 6.8, 11.5 and 4.3 %
high and 3.1, 3.4 and 1.4 % wide. The DAC code fell by one at slow and fast with the long
emphasis units, and the eye with it (8 mV and 0.016 UI at slow, 5 mV at fast, against the run of
commit d98e9ed).

Start at tt with the safe-state cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the lane gives no figure now. The first run found no operating point. Newton, both gmin
steppings, source stepping and the transient op failed under KLU, the start from node sets at
tt (the same deck there) failed in the same way, and the run under Sparse 1.3 failed from the
deck's own node sets too. It was stopped after about 3000 CPU s with no figure. Operating points
of the filled tt deck with cells swapped back to their versions before the safe state showed
that the new clock_buffer alone, or the new cml_buffer alone, still let true gmin stepping
finish (about 130 s), but both together did not, while the new driver and predriver with the
earlier clock and CML cells did. The lane now sets every buffer cascode's gate at its divider's
0.7 vcc and its foot at 0.7 V (``cascode_nodesets``), and true gmin stepping finds the operating
point at tt again.

From that point the transient stops 1.587 ns in, just after an I clock source edge and 37 ps
after the reset release, on a time step too small in the I clock buffer's input HBT
(``xtx.xcbi.xq1``), under KLU and again under Sparse 1.3 at the same instant (1204 CPU s for the
whole bench). A 1.8 ns cut of the same filled deck stops there in 3.3 CPU minutes, and with cells
swapped back to their versions before the safe state it gave the following:

====================================================  =====================================
Cells before the safe state in the 1.8 ns cut at tt    Cut
====================================================  =====================================
none                                                  stops at 1.587 ns (``xtx.xcbi.xq1``)
clock_buffer                                          stops at 1.587 ns (``xtx.xcbi.xq2``)
cml_buffer and cml_div2                               stops at 1.587 ns (``xtx.xcbi.xq1``)
every one but the driver and predriver                runs through
cml_to_cmos and final_mux                             runs through
final_mux                                             runs through
every one of the seven                                runs through
====================================================  =====================================

The stop comes with the final mux's clock followers, which sank into 1.85 kohm resistors
instead of LV tails and which the I clock buffer drives. The cut with the earlier cml_to_cmos
alone stopped 68.5 ps in on the Q clock buffer instead, with the converters' node sets taken
from the new cell, which tells nothing about this case. The same instant stopped the lane under
the trapezoidal rule once every block had its own bias node (*Time step and integration*).

The whole tt lane with the earlier final mux (followers on their LV tails, every other cell with
its safe state) then ran through under KLU, which gave the tt row above. The final mux keeps its
tails, so with iref at 0 A its follower tails stand at 1.889 V again (start-up bench, clocking
page), and that row stays open.

Earlier run at tt
~~~~~~~~~~~~~~~~~

Before the safe-state cells the lane at tt ran on the same deck (``CORNER=tt python3
benches/lane.py``, schematic, emphasis 7, KLU). It found its operating point by true gmin
stepping and read the following.

========  =========  ======  ==========  =========  ========  =====  ==========  ============  =======
Corner    term, DAC  Errors  Eye height  Eye width  Energy    SOA    MOS stress  Final launch  CPU
========  =========  ======  ==========  =========  ========  =====  ==========  ============  =======
tt        29, 26     0       290 mV      0.890 UI   24.1 pJ   0      99.4 %      75 to 76 ps   1930 s
========  =========  ======  ==========  =========  ========  =====  ==========  ============  =======

Against the last run of the lane without the calibration cells (the tt row below, 292.4 mV and
0.899 UI), the eye lost 2.0 mV and 0.009 UI, and the far-end waveform moved by at most 4.0 mV
over the compared span (0.8 mV lower on average). The energy rose by 2.0 pJ, because the lane
now counts the replicas, the threshold DAC, the comparators and rref (12.8 mA more vcc current
at tt, against the 11 mA budgeted for them).

Runs without the calibration cells
----------------------------------

Each from ``CORNER=<corner> python3 benches/lane.py`` (schematic, the pad inductors at 0.7 nH,
the logic's codes with one DAC step down at bit 128, emphasis 7), with 256 bits compared, under
KLU from the seeded clock-path start. The three corners ran side by side, one core each, on a
machine shared with other runs. None fell back on Sparse 1.3. The CPU column is the whole bench
with its calibration. The results table in README holds the same lane under sign-off.

========  =========  ======  ==========  =========  ========  =====  ==========  ============  =======
Corner    term, DAC  Errors  Eye height  Eye width  Energy    SOA    MOS stress  Final launch  CPU
========  =========  ======  ==========  =========  ========  =====  ==========  ============  =======
tt        29, 26     0       292 mV      0.899 UI   22.1 pJ   0      99.4 %      75 to 76 ps   1761 s
slow      58, 30     0       246 mV      0.822 UI   19.1 pJ   0      95.0 %      86 to 88 ps   1010 s
fast      8, 24      0       323 mV      0.924 UI   25.3 pJ   0      104.5 %     66 to 67 ps   1481 s
========  =========  ======  ==========  =========  ========  =====  ==========  ============  =======

Before the logic set the codes, the same lane ran at termination codes 24, 51 and 5 (nearest 50
ohm at 0.5 V below vcc) and DAC code 32, with eyes of 309, 253 and 346 mV, 0.883, 0.823 and 0.899
UI, and 1089, 944 and 1393 CPU s at tt, slow and fast. Under Sparse 1.3, with the clock path
settled by its 300 ns optran, it had given the same figures for 1971, 1502 and 2841 CPU s. The
far-end eye at tt in ``doc/img/eye_far_tt.png`` is still the one from the Sparse 1.3 run at tt
(309 mV, schematic lane), because no later tt run gave an eye. ``doc/img/eye_far_slow.png`` and
``doc/img/eye_far_fast.png`` hold the slow and fast runs on the slice deck above. The worst MOS pair at fast is still a cmos_mux2
latch pass gate at 1.38 V against 1.32 V.

Runs before the per-block bias
------------------------------

The table below
comes from the lane before every block made its own bias and before the output stage's
redesign, each from ``CORNER=<corner> python3 benches/lane.py --eye build/eye_far_<corner>.png``
(schematic, hand-set codes 26, 32 and 7, no code step, the pad inductors at their nominal
0.7 nH), with 256 bits compared:

========  ======  ==========  =========  ========  =====  ==========  ============  =======
Corner    Errors  Eye height  Eye width  Energy    SOA    MOS stress  Final launch  CPU
========  ======  ==========  =========  ========  =====  ==========  ============  =======
tt        0       322 mV      0.917 UI   19.3 pJ   0      99.4 %      73 to 75 ps   1610 s
slow      0       322 mV      0.865 UI   16.8 pJ   0      95.2 %      85 to 87 ps   1328 s
fast      0       242 mV      0.875 UI   22.3 pJ   21653  104.5 %     64 to 66 ps   1994 s
========  ======  ==========  =========  ========  =====  ==========  ============  =======

Without the inductors the far-end eye read 296 mV and 0.900 UI at tt, 279 mV and 0.825 UI at
slow, and 227 mV and 0.865 UI at fast. An earlier run under KLU with the inductors gave the same
322 mV and 0.917 UI at tt, and 241 mV and 0.878 UI at fast. The CPU column comes from runs on a
machine shared with other runs. ``signoff sim signoff/tx.toml lane --corner tt``, which feeds
the lane its cell list through ``$SIGNOFF_NETLIST``, printed the same tt figures (1709 CPU s).
The energy row is specified at tt alone. At fast the driver's HBTs passed their V_CE limit on every edge (the SOA column: the
slices' and main cells' collectors at stp and stn, up to 1.74 V against 1.6 V, where the lane
without the inductors reached 1.68 V), which the output stage's redesign set out to remove, and
a cmos_mux2 latch pass gate saw 1.38 V against 1.32 V.

Bias check
----------

A figure taken while a tail bias is still charging is not the circuit's own, so the lane checks
the bias before it goes on. It first finds the operating point of the bias cell alone with one
copy of the reference on ``ipd``, the value every block's node should take, because each block
holds a copy of the same reference at the same current density. In the lane's transient,
ngspice then reads the predriver's ``xtx.xpd.nbias`` at the first time point (``stop when time >
0``), stops the run if it lies more than 5 mV from that value (``BLOCK_TOLERANCE``), and
otherwise resumes. A wrong start therefore costs seconds, not the whole run, and a start stopped
there counts as no operating point, so the next start is tried. After the run ``check_bias``
reads every block's node at t = 0 (``nbias``, and ``nmod`` and ``nemp`` in the driver) against
the same value and the same 5 mV, and the lane fails on any of them.

When every tail still sat on the shared vbn, the check was 2 mV on vbn alone, and vbn and the
bias cell alone agreed within 0.1 mV at tt, slow and fast (0.5429, 0.5964 and 0.4967 V).

Modulation code step
--------------------

The background loop moves the modulation code by one step at a time in traffic. The lane makes
one such step: the code falls by one from the logic's code half way through the compared bits,
after bit 128 of 256 (``MODULATION_STEP`` and ``MODULATION_STEP_AT``, printed as
``modulation_step_bit``). Each changed bit is a vdd-level source with a 100 ps edge into its own
code_shift, as for the other codes. The far-end bit compare and eye therefore include whatever
the step does to the swing and the bias nodes, and the bench fails if the step would fall inside
the energy window or the settling time ahead of it. The lane prints no separate figure of the
disturbance. The code-step bench measures that, outside the stepped block, with its settling
time (code-step page).

Final mux clocks
----------------

The final mux selects on Q inverted and retimes on I, not on I and Q. The 4 GHz stage runs on
the divider chain from I, and with the final mux on I its outputs crossed 34, 43 and 54 ps after
the select edge at the fast, typical and slow corners (clock path with the two cml_mux2 at
4 GHz and the final mux as their load). The final mux alone loses bits with the launch 30 ps
after its select edge, and the fast lane lost 46 of 256 bits, all in the B slots. Q inverted
rises a quarter period (31.25 ps) before I, so the same launches now fall 64 to 87 ps after
the select edge, inside the 60 to 100 ps that the final mux window rows sweep at every corner.
The lane measures the launch itself: every zero crossing of q8g0 and q8g1 over the compared
span, as a phase after the select clock's rising crossing at the sources, printed as
``final_launch_early_ps`` and ``final_launch_late_ps`` with rows of their own (60 and 100 ps).

Figures
-------

====================  ========================================================================
Figure                Meaning
====================  ========================================================================
errors                far-end decisions against the bits sent, at the best sampling phase
recurrence_errors     far-end decisions against b[n] = b[n-6] xor b[n-7]
bits                  bits compared (256, two PRBS7 periods and two bits)
eye_height_mv         inner eye height at the sampling phase
eye_width_ui          eye width at 0 V
soa_warnings          ngspice safe-operating-area lines (``.option warn=1``)
mos_stress_pct        worst MOS terminal pair against its rating (1.32 V LV, 3.6 V HV)
energy_pj_bit         at tt, see below
final_launch_*_ps     earliest and latest 4 GHz stage crossing after the final mux's select edge
vbn_start_v           the predriver's bias node (``xtx.xpd.nbias``) at t = 0
bias_start_offset_mv  largest distance of a block's bias node at t = 0 from the bias cell alone
modulation_step_bit   compared bit at which the modulation code steps one code down
cpu_s                 CPU time of the whole bench, ngspice runs included
cpu_s_per_bit         cpu_s over the bits compared
sparse_fallbacks      runs (clock run, lane) that were made again under Sparse 1.3
emphasis_code         the link model's best emphasis code, at which the compared bits run
model_eye_height_mv   the link model's far-end eye height at the lane's codes
model_eye_width_ui    the link model's far-end eye width at the lane's codes
model_errors          the link model's far-end decisions against the bits sent
model_height_err_pct  the model's eye height against the lane's, % of the lane's
model_width_err_pct   the model's eye width against the lane's, % of the lane's
====================  ========================================================================

Energy per bit
--------------

The energy row is taken at emphasis code 7 over a 2 ns window of traffic. Where the link
model's best code is 7 the window opens 1 ns after the first compared bit, ahead of the
modulation step. Where it is lower, the emphasis moves to code 7 after the compared bits, and
the window opens 1 ns later, after the modulation step, so the DAC code there is one lower. The lane deck carries
the CMOS clock chain (one cml_to_cmos and three cmos_div2) on supplies of their own, but its
sources stand in for the 4:1 stages, so that chain drives none of their clock pins. The mux4 deck
at the same corner has the chain with the clock loads of all sixteen 4:1 stages. The figure is
therefore the lane's whole power less its own clock chain, plus the mux4 deck's clock chain, plus
sixteen times one 4:1 stage, divided by 16 Gb/s. The clock chain is counted once.

Since the lane places the whole slice, the calibration cells count too: both replicas at the
pads' drop, the threshold DAC, both comparators and the current through rref, which the deck
feeds from vcc.

Time step and integration
-------------------------

The lane integrates with gear (``.option method=gear``, placed with the data path, so it holds
for the whole lane deck). With the trapezoidal rule, once every block had its own bias node, the
lane at tt stopped on a time step too small in the I clock buffer 5 ps after a source edge, at
1.588 ns. The same deck with gear ran through. The clock-path decks (the lane's own clock run,
the boundary and start-up benches) keep the trapezoidal rule.

The transient's step is left to ngspice, with 50 ps at most. Once, at tt, the same lane was run
with a 1 ps maximum step as a reference (``python3 benches/lane.py --max-step 1e-12``, with the
retimers on the falling c2b edge and the first netlists' cml_to_cmos and cmos_div2). Both runs
made the same 272 far-end decisions without error. The far-end waveforms were 5.4 mV apart at
the sampling instants and 12 mV at most over the compared span, and the eye read 302 against
307 mV and 0.915 against 0.912 UI. The free step took 1560 CPU s and the 1 ps step 2739 CPU s,
both on a machine shared with other runs.

The ``.tran`` step, which sets the first step and the step after each source corner, is 0.1 ps
for the lane. It was brought down from 1 ps when the slow lane stopped 86 ps in under KLU (see
below), and the 1 ps step has not been tried again since.

Matrix solver
-------------

The lane and its own clock run go on KLU, and fall back on Sparse 1.3 where KLU gives no
operating point or a NaN. On the present deck at tt the two solvers took the same time points
(within 5 fs), made the same 78 far-end decisions and stayed within 0.25 mV of each other on
every saved node over a 10 ns cut, while KLU took 131 against 501 CPU s for the operating point
and 44 against 93 CPU s a simulated ns. The whole slow lane ran through under KLU with the same
256 decisions as under Sparse 1.3. The whole lane at tt, run both ways from the seeded
clock-path start (the second with ``--solver sparse``), gave the following:

=================================  ================  ================
Lane at tt, 256 bits               KLU               Sparse 1.3
=================================  ================  ================
time points                        11 872            11 872
far-end decisions                  256               256, none changed
far-end waveform, compared span    reference         within 7.3 uV
figures                            reference         same to 6 digits
CPU s                              1089              1599
=================================  ================  ================

The time points of the two runs lie at most 0.09 ps apart.

A run counts as failed under KLU when ngspice stops and its log holds no operating point or
one of ngspice's notes of a NaN (the HBT temperature limiter's, a device's or a node's), or when
the run ends but writes a value that is not finite. The bench then prints the reason, makes the
same run again under Sparse 1.3 in a folder of its own (``build/runs/CORNER/lane/sparse``) and
counts it in ``sparse_fallbacks``. Any other failure stops the bench. Note that the temperature
limiter's note alone is no reason to fall back: ngspice prints it during the gmin stepping of
the lane's operating point at slow and fast and recovers, and those runs end with the figures
above. ``--solver sparse`` runs a lane under Sparse 1.3 alone, to compare the two.

The fallback is kept because KLU once stopped the slow lane. Under KLU the slow lane stopped on
a time step too small in the I clock buffer's input HBT (xcbi.xq1), 86 ps in with a 1 ps
``.tran`` step and 24.3 ns in with 0.1 ps once the pad inductors were in. The device that
ngspice names is not the cause (the repro below stops in the same way on a final mux HBT). The
cause is in the linear solve:

* ngspice factors the matrix in full, choosing a pivot order, only at the start of a run and at
  a zero pivot. Every other Newton step reuses that order, under either solver, and the accuracy
  of its solve depends on it. In exact arithmetic both solvers take the same Newton steps, so
  steps that appear under KLU alone come from its solves.
* At a few instants KLU's solves gave Newton steps that moved the junction temperature of
  HBTs by hundreds to thousands of kelvin, until the solution turned NaN, in the VBIC
  self-heating node of every HBT at once.
* ngspice replaces a NaN temperature by zero only once in a run. Gmin stepping at the operating
  point had used that already, so each retry failed again and the step shrank to 6e-23 s.

The evidence comes from a 36 s repro, the clock path at slow with the final mux as its load and
a 1 ps step, which stopped in the same way 85.9 ps in, from the whole slow lane, and from a
debugger breakpoint on ngspice's temperature limiter, which counts the Newton steps that it has
to limit (a change of more than 100 K in one step):

==========================================  ========================  ======================
Run at slow (earlier deck)                  KLU                       Sparse 1.3
==========================================  ========================  ======================
repro, limited steps in the transient       71, from 82.5 ps on       none in 3 ns
repro, end                                  NaN, stop at 85.9 ps      3 ns run through
whole lane, limited steps in the transient  150, from 24.29 ns on     none in the first 3 ns
whole lane, end                             NaN, stop at 24.30 ns     26.0 ns run through
==========================================  ========================  ======================

Under KLU that lane ran 24.29 ns without a single limited step, so the reused pivot order is
harmless almost everywhere and fails at a few instants. The stop came at the same instant in
three runs of the unchanged deck. It moves with any change to the deck, though: self-heating
turned off in one cell alone, even one far from the final mux such as level_shift, carried the
repro through. This is why the stop can come back with any change of the cells, and why a
fallback that catches it stays in the bench.

Cost
----

On the slice deck with the safe-state cells a lane run costs 20 and 30 CPU minutes at slow and
fast under KLU, calibration and model fit included, and 52 at fast with the fallback under
Sparse 1.3 (*Runs on the slice deck*). On the earlier
deck it cost 16 to 23 CPU minutes under KLU with the seeded clock-path start, against 25 to 47
under Sparse 1.3 with the 300 ns optran. The figures are the bench's own ``cpu_s`` (this process
and every ngspice run), on a machine shared with other runs:

========  ========================  ========================  ===========
Corner    Sparse 1.3, optran start  KLU, seeded start         CPU s a bit
========  ========================  ========================  ===========
tt        1971 s                    1089 s                    4.3
slow      1502 s                    944 s                     3.7
fast      2841 s                    1393 s                    5.4
========  ========================  ========================  ===========

The clock run alone (clock path, 6 ns) costs 87 CPU s at tt from the seeded start, against 127 s
under KLU and 159 s under Sparse 1.3 with the failed Newton and the 300 ns optran ahead of it.
The lane's own mux4 run compares 64 bits at each 4:1 output, enough for the arrival and the
power, and takes about 110 CPU s at tt. At fast the SOA lines add their own cost.

ngspice's own accounting (``.option acct`` and ``rusage all``) of the first 3 ns of the slow lane
on the earlier deck shows where Sparse 1.3 costs more. Both solvers took the same 1037 time
points, 64 rejected ones and 4634 iterations, so they followed the same path:

===========================  ==========  ==========
Slow lane, first 3 ns        KLU         Sparse 1.3
===========================  ==========  ==========
operating point              45 s        110 s
transient                    64 s        111 s
of which device load         51 s        62 s
of which factor and solve    7.5 s       44 s
fill-in entries              24 215      45 655
===========================  ==========  ==========

The device load is most of the time under both, and Sparse 1.3 adds the cost of an ordering
with twice KLU's fill-in on 14 625 equations. Short runs of parts of the deck (8 ns, the step
left to ngspice, under KLU) put about a tenth of the transient's time in the clock path, a tenth
in the nineteen code shifters, a tenth in the channel ladder, and the rest in the data path from
cmos_mux2 to the pads. The four PULSE clock sources set the step count, about 64 source corners
a simulated ns. SIN clock sources were tried and stopped before the reset release on a time
step too small in the I clock buffer's input pair.

A lane run holds no wall-clock limit, and ngspice runs as long as it needs. On a busy machine
a limit of an hour had turned the lane at tt and fast into failed runs with no figure.

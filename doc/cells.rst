Cells and their ports
=====================

Every block is one SPICE subcircuit in ``cells/NAME.sp`` with the ports in the order below.
Sizes carry their reason in a comment beside the device, and every net that leaves a cell
carries an estimated wire load inside the cell.

Signal levels
-------------

CML nets come in pairs (``xp``, ``xn``). Each side is high at vcc and low about 0.3 V below it
(0.25 to 0.35 V single ended). Every CML input, data or clock, takes this level. A cell that
needs a lower level, for example the clock of a series-gated latch, shifts it with its own
emitter followers.

CMOS nets swing from vss to vdd. Control bits leave the logic at vdd level and cross to vcc
through ``code_shift``. A vcc-level control net drives only HV MOS gates, because an LV gate is
rated for 1.32 V.

Bias
----

``bias`` takes the bench's 100 uA at ``iref`` and sources one current for each block from vcc,
mirrored by HV PMOS fingers of 25 uA each. Currents, not voltages, travel across the slice. Each
block turns its own current into its own tail bias ``nbias`` with a diode-connected unit inside
the cell: a copy of the reference (``xref``, its cascode and the 0.29 V shift resistor) at the
reference's current density, with its own cap_cmim decoupling. The driver makes two such nodes,
``nmod`` from ``imod`` and ``nemp`` from ``iemp``. No block's tails share a node with another
block's, and no shared tail bias is left in the slice.

A unit tail is one ``sg13_lv_nmos w=10u l=0.5u`` with its gate on ``nbias``, and it carries
250 uA at 0.3 V or more of drain voltage. A tail of N units has ``m=N``. Its drain must stay
under 1.32 V, also while the reference is absent and the tail carries nothing. A follower
therefore sinks into a resistor rather than a tail, and a pair whose inputs rest at vcc without
the reference (clock buffers, c2b buffer, predriver) stands on an HV cascode with its gate at
0.7 vcc (see *Clocking and start-up*, section Missing reference). The ``ibias`` port of a
block rests near 0.83 V (0.29 V above ``nbias``), and an output with nothing on it rests at vcc.

A block is one instance of a cell. The eight retimers, for example, are eight blocks, so a kick
from one retimer's tails cannot reach another's. A composite cell is one block: ``cml_dff``,
``cml_mux2`` and ``cml_div2`` hang all their latches on the one node of their own unit, using
``cml_latch_core`` (the latch without its unit) where ``cml_latch`` would bring a second one.
A block gets one 25 uA finger for every four or five units of tail, and at least one, which
keeps its node's time constant near 1 ns:

==============  ===========================================  =============  ============  ==============
Output          Block                                        Current        Tail units    Decoupling
==============  ===========================================  =============  ============  ==============
icki, ickq      clock_buffer, I and Q                        100 uA each    14            150 fF
id4, id2, id1   cml_div2, 4, 2 and 1 GHz                     50 uA each     8             75 fF
ib2, ibr, ibr2  cml_buffer, c2b and the two retimer buffers  50 uA each     8             75 fF
irst, ils0-7    level_shift, reset and data                  25 uA each     2             40 fF
irr, irt0-7     cml_dff, reset retimer and retimers          25 uA each     2             40 fF
im4g0-3         cml_mux2 at 2 GHz                            25 uA each     3             40 fF
im8g0-1         cml_mux2 at 4 GHz                            25 uA each     3             40 fF
ic2c, ir2c      cml_to_cmos, clock and reset                 25 uA each     1             40 fF
ifm             final_mux                                    200 uA         27            300 fF
ipd             predriver, node nbias                        100 uA         25            600 fF
imod            driver: modulation DAC, floor and keepers    100 uA                       1.4 pF
iemp            driver: emphasis slices                      100 uA                       1.4 pF
==============  ===========================================  =============  ============  ==============

The bias cell draws 1.86 mA of vcc with the reference: 1.65 mA of outputs, 100 uA in the PMOS
mirror's master, 10 uA in the divider of its HV guard and the reference itself.

The output stage's three currents carry more gate than the rule above provides for. The
predriver's 24 tail units and the unit of its level-shift sink sit on its ``nbias`` beside
600 fF. The driver's ``nmod`` holds the 63 DAC units of 7.5 um (about 2.6 pF of gate), the
2.5 mA floor and the bleed keepers, and ``nemp`` holds the slices' keepers, tails, compensation
and bleed units (up to 3.5 pF of gate). Each has 1.4 pF of cap_cmim of its own. The DAC gates
never move, and the slices switch their gates from ``nemp`` only at bring-up (see the driver
page).

A deck that leaves the output stage out still loads ``ipd``, ``imod`` and ``iemp``, each with a
copy of the reference and its decoupling (``bias_cell.stand_in``). Left open, those outputs made
Newton find the bias cell singular, and the clock path lost its operating point. The lane's
clock-path decks, the boundary and start-up benches do this (``lane.clock_section`` with
``output_stage=False``). The lane itself, the driver bench and the blocks bench place the
predriver and driver on their own outputs.

``benches/term_bias.py`` checks the scheme on the schematic. At the operating point each output
of the CML blocks feeds its block's own unit, taken from the cell's netlist, the output stage's
three outputs feed copies of the reference, and the bench reads what a unit tail at 0.3 V
carries on every block's node. It then ramps vcc, switches the reference current on
and times the final mux's and a retimer's nodes to 1 mV, fed once from the bias cell and once
straight from a current step of their own, with a 5 % step of that current later on. At tt,
slow and fast (``CORNER=tt python3 benches/term_bias.py``, schematic):

========================================  =============  =============  =============
Figure                                    tt             slow           fast
========================================  =============  =============  =============
unit tail at 0.3 V, every block           251 uA         237 uA         261 uA
same unit on the single vbn before        250 uA         240 uA         259 uA
bias cell's vcc current                   1.87 mA        1.86 mA        1.88 mA
final mux node from the reference step    34 ns          40 ns          30 ns
retimer node from the reference step      34 ns          39 ns          30 ns
final mux from its own current, 0 to on   10.5 ns        13.2 ns        8.7 ns
retimer from its own current, 0 to on     7.1 ns         8.8 ns         5.9 ns
final mux, 5 % step, to 1 % of the step   7.6 ns         9.2 ns         6.4 ns
retimer, 5 % step, to 1 % of the step     4.8 ns         5.9 ns         4.1 ns
========================================  =============  =============  =============

The units of all blocks agree within 0.5 uA at each corner. The row for the single vbn comes
from the earlier version of the same bench (150 unit tails on vbn, at commit 8f18116), which
also gave vbn 58.5, 89.5 and 38.5 ns to settle to 1 mV after a 100 ns ramp of vcc and the
reference together. The time from the reference step is that of the bias cell's shared PMOS gate
(37 ns at tt), which the blocks follow, and is open in *Design failures*.

The lane, boundary and start-up benches check every block's bias node at t = 0 (``nbias``,
and ``nmod`` and ``nemp`` in the driver) against a copy of the reference at the bias cell's own
operating point, within 5 mV (``lane.check_bias``, ``BLOCK_TOLERANCE``). The lane also checks the
predriver's ``xpd.nbias`` inside ngspice at the first time point, so a wrong start stops before
the transient runs (see the lane page). At tt the farthest block node was 0.9 mV off in the
boundary and start-up runs, made while the predriver and driver still took a shared ``vbn``. The
lane's figures with every block on its own current are in the results table in README.

Ports
-----

=============  ===================================================================  ==========================================
Cell           Ports, in order                                                      Notes
=============  ===================================================================  ==========================================
bias           iref, the outputs in the order of the table above, vcc vss          iref sinks the bench current
clock_buffer   inp inn outp outn vcc vss ibias                                      one for each 8 GHz phase, 50 ohm inputs
cml_div2       ckp ckn rstp rstn qp qn rop ron vcc vss ibias                        reset when rstp is high; ro is the reset
                                                                                    retimed on ck, for the next divider
cml_latch      dp dn ckp ckn qp qn vcc vss ibias                                    transparent while ckp is high; as a sub-cell,
                                                                                    cml_latch_core takes nbias in place of ibias
cml_dff        dp dn ckp ckn qp qn vcc vss ibias                                    captures on the rising edge of ckp
cml_buffer     inp inn outp outn vcc vss ibias                                      2 GHz clock fan-out, 2 mA
cml_mux2       ap an bp bn ckp ckn yp yn vcc vss ibias                              y is A while ckp is high, B while low
final_mux      ap an bp bn ckip ckin ckqp ckqn yp yn vcc vss ibias
cml_to_cmos    inp inn out vcc vdd vss ibias                                        1 GHz CML clock to CMOS
level_shift    in outp outn vcc vdd vss ibias                                       2 Gb/s CMOS data to CML
cmos_div2      ck rst_n q qb rsto_n vdd vss                                         rsto_n is rst_n retimed on ck
cmos_mux2      a b ck y vdd vss                                                     2:1 latch mux on the 1 GHz clock
cmos_mux4      d0 d1 d2 d3 ck250 ck500 y vdd vss                                    4:1 stage
code_shift     in out outb vcc vdd vss                                              vdd-level bit to vcc level, both senses
predriver      inp inn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7                   emphasis tap and PTAT level shift; e1 to e7b
               e1b e2b e3b e4b e5b e6b e7b vcc vss ibias                            carry only their wire loads
driver         mainp mainn empp empn txp txn m0 m1 m2 m3 m4 m5                      main pair, 6-bit DAC, seven emphasis slices;
               m0b m1b m2b m3b m4b m5b e1 e2 e3 e4 e5 e6 e7                         vcc feeds the DAC's dump alone
               e1b e2b e3b e4b e5b e6b e7b vcc vss imod iemp
termination    tp tn c0b c1b c2b c3b c4b c5b vcc vss                                6-bit code, active-low HV PMOS gates at vcc
pad            pad vcc vss                                                          ESD diodes and cap_cmim, one signal pad
=============  ===================================================================  ==========================================

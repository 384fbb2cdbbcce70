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

``bias`` takes the bench's 100 uA at ``iref`` and sets ``vbn``. A unit tail is one
``sg13_lv_nmos w=10u l=0.5u`` with its gate on ``vbn``, and it carries 250 uA at 0.3 V or more of
drain voltage. A tail of N units has ``m=N``. Its drain must stay under 1.32 V.

Ports
-----

=============  ===================================================================  ==========================================
Cell           Ports, in order                                                      Notes
=============  ===================================================================  ==========================================
bias           iref vbn vcc vss                                                     iref sinks the bench current
clock_buffer   inp inn outp outn vcc vss vbn                                        one for each 8 GHz phase, 50 ohm inputs
cml_div2       ckp ckn rstp rstn qp qn rop ron vcc vss vbn                          reset when rstp is high; ro is the reset
                                                                                    retimed on ck, for the next divider
cml_latch      dp dn ckp ckn qp qn vcc vss vbn                                      transparent while ckp is high; a sub-cell
cml_dff        dp dn ckp ckn qp qn vcc vss vbn                                      captures on the rising edge of ckp
cml_buffer     inp inn outp outn vcc vss vbn                                        2 GHz clock fan-out, 2 mA
cml_mux2       ap an bp bn ckp ckn yp yn vcc vss vbn                                y is A while ckp is high, B while low
final_mux      ap an bp bn ckip ckin ckqp ckqn yp yn vcc vss vbn
cml_to_cmos    inp inn out vcc vdd vss vbn                                          1 GHz CML clock to CMOS
level_shift    in outp outn vcc vdd vss vbn                                         2 Gb/s CMOS data to CML
cmos_div2      ck rst_n q qb rsto_n vdd vss                                         rsto_n is rst_n retimed on ck
cmos_mux2      a b ck y vdd vss                                                     2:1 latch mux on the 1 GHz clock
cmos_mux4      d0 d1 d2 d3 ck250 ck500 y vdd vss                                    4:1 stage
code_shift     in out outb vcc vdd vss                                              vdd-level bit to vcc level, both senses
predriver      inp inn mainp mainn empp empn e1 e2 e3 e4 e5 e6 e7                   emphasis tap and tracking level shift
               e1b e2b e3b e4b e5b e6b e7b vcc vss vbn
driver         mainp mainn empp empn txp txn m0 m1 m2 m3 m4 m5                      main pair, 6-bit DAC, seven emphasis slices;
               m0b m1b m2b m3b m4b m5b e1 e2 e3 e4 e5 e6 e7                         no vcc port
               e1b e2b e3b e4b e5b e6b e7b vss vbn
termination    tp tn c0b c1b c2b c3b c4b c5b vcc vss                                6-bit code, active-low HV PMOS gates at vcc
pad            pad vcc vss                                                          ESD diodes and cap_cmim, one signal pad
=============  ===================================================================  ==========================================

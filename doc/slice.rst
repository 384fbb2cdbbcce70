The slice
=========

``cells/slice.sp`` is the slice's top level. It places the leaf cells and adds no device of its
own: the bias cell, both 8 GHz clock buffers, the reset retiming and the divider chain down to
``word_clk``, the eight cmos_mux2 with their level shifters and retimers, the six cml_mux2 and
the final mux, the code shifters, the predriver, the driver, the termination, the pad inductors
and pads, and the calibration cells (term_replica, swing_replica and threshold_dac with their
swing_load, and the two comparators). Every net that leaves a leaf already carries its estimated
wire load inside that leaf, so the top level adds none.

The 4:1 stages and the logic sit outside. The slice takes the sixteen 1 Gb/s streams and every
code at vdd level, and each code bit crosses to vcc in a code_shift of its own. The trial codes
drive only the replicas, so calibration never moves the live output (see *Calibration*).

The slice is a level above the leaves. The lane includes it in its deck, and its cell list in
signoff/tx.toml names the leaves alone, since a listed parent would hide its children's layout.

Ports
-----

==================  ======  =====  ============================================================
Port                Dir     Rail   Function
==================  ======  =====  ============================================================
s0 to s15           in      vdd    1 Gb/s streams from the 4:1 stages, in the bit-order table's
                                   numbering
ck8i_p, ck8i_n      in      vcc    I phase of the 8 GHz clock, 50 ohm sources
ck8q_p, ck8q_n      in      vcc    Q phase of the 8 GHz clock
rst_n               in      vdd    asynchronous reset, retimed inside on the I clock
ck1                 out     vdd    1 GHz CMOS clock (also clocks the cmos_mux2)
ck500, ck250        out     vdd    500 and 250 MHz clocks for the 4:1 stages and the logic
word_clk            out     vdd    125 MHz word clock
term_code0 to 5     in      vdd    live termination code, bit 0 first
mod_code0 to 5      in      vdd    live modulation DAC code
emph_on0 to 6       in      vdd    emphasis slices 1 to 7 on (the thermometer of emph_code)
term_trial0 to 5    in      vdd    term_replica's trial code
mod_trial0 to 5     in      vdd    swing_replica's trial DAC code
thr_code0 to 5      in      vdd    threshold DAC code (swing target)
cmp_clk, cmp_swap   in      vdd    comparator clock and input swap, both comparators
term_dec            out     vdd    term comparator decision
swing_dec           out     vdd    swing comparator decision
iref                in      vcc    100 uA reference current into the bias cell
rref_top, rref      in      vcc    upper and lower ends of the board's 200 ohm reference resistor
txp, txn            out     vcc    output pads
vcc, vdd, vss       supply         2.5 V, 1.2 V, ground
vcc_c2c, vdd_div    supply         the clock converter's vcc and the CMOS dividers' vdd
==================  ======  =====  ============================================================

vcc_c2c and vdd_div carry the 1 GHz cml_to_cmos and the three cmos_div2, and nothing else. On
the chip they join vcc and vdd. A testbench gives them sources of their own so that the clock
chain's power can be read apart from the rest, as the lane's energy figure needs.

Inside the slice the nets keep the names of the lane page and the clocking page (``c8ip``,
``q8g0p``, ``dp``, ``stp`` and so on), and the instances keep theirs (``xpd``, ``xdrv``,
``xc2c``). In a deck that places the slice as ``Xtx``, the predriver's bias node is therefore
``xtx.xpd.nbias`` and the collector node is ``xtx.stp``, while a port such as ``txp`` keeps the
name of the deck's net.

"""Netlist of the CMOS-to-CML boundary, shared by the lane and the boundary bench."""

# The retimers capture on c2r, the falling edge of c2b delayed by two cml_buffers, which puts the
# capture within 2 ps of the middle of the window that the level-shifted data leaves at every
# corner and crossing (about 123 ps wide; slow_cold bounds its start, fast_slow_passives its end).
# One buffer left 50 ps on the setup side at slow_cold, three left 58 ps on the hold side at
# fast_slow_passives. Their outputs then change after a falling edge of c2b, so the first
# cml_mux2 runs on the inverted clock and each of its inputs still changes only while the other
# one is selected.
RETIMER_CLOCK = ("c2rp", "c2rn")
MUX2_CLOCK = ("c2bn", "c2bp")


def cmos_to_cml(groups=range(8)):
    """cmos_mux2, level_shift and the retiming cml_dff of each 2 Gb/s group, with the retimers' clock buffers.

    Group g takes streams s(2g) and s(2g+1) and gives the retimed pair q2g<g>p/n.
    """
    lines = ["Xbr c2bn c2bp c2r1p c2r1n vcc 0 ibr cml_buffer",
             f"Xbr2 c2r1p c2r1n {RETIMER_CLOCK[0]} {RETIMER_CLOCK[1]} vcc 0 ibr2 cml_buffer"]
    for mux in groups:
        lines += [f"Xm2_{mux} s{2 * mux} s{2 * mux + 1} ck1 d2g{mux} vdd 0 cmos_mux2",
                  f"Xls{mux} d2g{mux} l{mux}p l{mux}n vcc vdd 0 ils{mux} level_shift",
                  f"Xrt{mux} l{mux}p l{mux}n {RETIMER_CLOCK[0]} {RETIMER_CLOCK[1]} q2g{mux}p q2g{mux}n vcc 0 irt{mux} cml_dff"]
    return lines


def first_cml_stage(muxes=range(4)):
    """The cml_mux2 stage at 2 GHz, from the retimed pairs to q4g<m>p/n."""
    lines = []
    for mux in muxes:
        a, b = 2 * mux, 2 * mux + 1
        lines.append(f"Xm4g{mux} q2g{a}p q2g{a}n q2g{b}p q2g{b}n {MUX2_CLOCK[0]} {MUX2_CLOCK[1]} "
                     f"q4g{mux}p q4g{mux}n vcc 0 im4g{mux} cml_mux2")
    return lines

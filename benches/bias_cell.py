"""The bias cell in a bench: its outputs, the blocks' bias nodes, and a gate-voltage stand-in."""

REFERENCE = "100u"
FINGER = 25e-6

# Outputs of cells/bias.sp in port order, with the 25 uA fingers of each
OUTPUTS = {"icki": 4, "ickq": 4, "id4": 2, "id2": 2, "id1": 2, "ib2": 2, "ibr": 2, "ibr2": 2,
           "irst": 1, **{f"ils{group}": 1 for group in range(8)},
           "irr": 1, **{f"irt{group}": 1 for group in range(8)},
           **{f"im4g{mux}": 1 for mux in range(4)}, "im8g0": 1, "im8g1": 1, "ic2c": 1, "ir2c": 1,
           "ifm": 8, "ipd": 4, "imod": 4, "iemp": 4,
           "irep": 4, "iswm": 4, "iswe": 4, "ithr": 4, "icmt": 4, "icms": 4, "ic2t": 1, "ic2s": 1}

# Outputs of the calibration cells, which the lane and the clock decks leave unloaded at vcc
CALIBRATION = ("irep", "iswm", "iswe", "ithr", "icmt", "icms", "ic2t", "ic2s")

# Cells that turn their own current into a bias node, and its name inside the cell
BIAS_NODES = {**{cell: ("nbias",) for cell in ("clock_buffer", "cml_buffer", "cml_dff", "cml_div2", "cml_latch",
                                              "cml_mux2", "cml_to_cmos", "final_mux", "level_shift", "predriver")},
              "driver": ("nmod", "nemp")}


def lines(supply="vcc"):
    """The reference current and the bias cell, every output on the net of its own name."""
    return [f"Iref {supply} iref {REFERENCE}", f"Xbias iref {' '.join(OUTPUTS)} {supply} 0 bias"]


def current(output):
    return OUTPUTS[output] * FINGER


def block_nodes(deck_lines):
    """The bias node of every biased cell placed at the top of the deck, as ngspice names it."""
    found = []
    for line in deck_lines:
        parts = line.split()
        if parts and parts[0][:1] in "Xx" and parts[-1] in BIAS_NODES:
            found += [f"{parts[0].lower()}.{node}" for node in BIAS_NODES[parts[-1]]]
    return found


def stand_in(output, node):
    """A copy of the reference fed from one output, for a load that still takes a gate voltage."""
    if OUTPUTS[output] != 4:
        raise ValueError(f"the stand-in copies the 100 uA reference, and {output} carries {current(output) * 1e6:g} uA")
    return [f"x{node}_ref {node}_ref {node} 0 0 sg13_lv_nmos w=4.6u l=0.5u",
            f"x{node}_cas {node} {output} {node}_ref 0 sg13_lv_nmos w=6u l=0.5u",
            f"x{node}_shift {output} {node} 0 rppd w=1u l=11u",
            f"x{node}_dec {node} 0 cap_cmim w=50u l=50u",
            f"c{node}_wire {node} 0 200f"]

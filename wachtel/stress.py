"""Worst MOS terminal voltage against the device rating, from the flattened netlist and its waveforms."""

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from wachtel import spice

RATINGS = {"sg13_lv_nmos": 1.32, "sg13_lv_pmos": 1.32, "sg13_hv_nmos": 3.6, "sg13_hv_pmos": 3.6}  # V
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("d", "g"), ("d", "s"), ("g", "s"), ("g", "b"), ("d", "b"), ("s", "b"))
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    """The netlist cannot be flattened, so its devices cannot be rated."""


@dataclass(frozen=True)
class Device:
    name: str  # flattened instance, e.g. xdut.x1.xm3
    model: str
    nodes: tuple  # d, g, s, b as ngspice names them
    rating: float


@dataclass(frozen=True)
class Stress:
    ratio: float
    volts: float
    device: str
    pair: str  # e.g. d-s
    rating: float


@lru_cache(maxsize=None)
def kit_cells(models=None):
    """Subcircuit names that the kit's model libraries define."""
    folder = Path(models) if models else spice.MODELS
    names = set()
    for path in sorted(folder.glob("*.lib")):
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return frozenset(names)


def _tokens(line):
    """Words of a line, with name=value kept whole and braces or quotes unsplit."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, word, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif char == "{" and not quote:
            depth += 1
        elif char == "}" and not quote:
            depth -= 1
        if char.isspace() and depth == 0 and not quote:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth != 0 or quote:
        raise NetlistError(f"unbalanced braces or quotes in: {line}")
    if word:
        words.append(word)
    return words


def _lines(text):
    """Logical lines, lower case, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$|//", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def _positional(words):
    """Words before the first name=value or params: word."""
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def _parse(text):
    """(subcircuits {name: (ports, instance lines)}, top-level instance lines, global nodes)."""
    subcircuits, top, globals_ = {}, [], set()
    stack, control = [], False
    for line in _lines(text):
        words = _tokens(line)
        keyword = words[0]
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".subckt":
            positional = _positional(words)
            if len(positional) < 2:
                raise NetlistError(f"a .subckt line without a name: {line}")
            stack.append((positional[1], positional[2:], []))
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(f".ends without .subckt: {line}")
            name, ports, body = stack.pop()
            if len(words) > 1 and words[1] != name:
                raise NetlistError(f".ends {words[1]} closes .subckt {name}")
            # signoff's netlist repeats a subcell ahead of every cell that uses it; only a
            # second definition that differs is an error.
            if name in subcircuits and subcircuits[name] != (ports, body):
                raise NetlistError(f"subcircuit {name} is defined twice, differently")
            subcircuits[name] = (ports, body)
        elif keyword == ".global":
            globals_.update(words[1:])
        elif keyword[0] in "xmn":
            (stack[-1][2] if stack else top).append(words)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1][0]} has no .ends")
    if control:
        raise NetlistError(".control has no .endc")
    return subcircuits, top, globals_


def devices(netlist, top="", models=None):
    """Every kit MOS instance of the deck, flattened, in netlist order.

    netlist holds the cells' subcircuits and top the deck's own lines. Kit subcircuits other than
    MOS are leaves. An instance of a subcircuit that is neither defined nor the kit's, or with
    the wrong number of nodes, raises NetlistError, since its MOS would go unrated.
    """
    subcircuits, instances, globals_ = _parse(netlist + "\n" + top)
    kit = kit_cells(models)
    found = []

    def expand(lines, prefix, ports, path):
        def node(name):
            if name in GROUND or name in globals_:
                return name
            return ports.get(name, prefix + name)

        for words in lines:
            kind = words[0][0]
            if kind != "x":
                raise NetlistError(f"{words[0]} is a primitive MOS line; a MOS must be the kit's subcircuit")
            positional = _positional(words)
            if len(positional) < 3:
                raise NetlistError(f"instance {prefix}{words[0]} names no nodes or no subcircuit")
            name, cell, nodes = prefix + words[0], positional[-1], [node(item) for item in positional[1:-1]]
            if cell in RATINGS:
                if len(nodes) != len(TERMINALS):
                    raise NetlistError(f"MOS {name} has {len(nodes)} nodes, not d g s b")
                found.append(Device(name, cell, tuple(nodes), RATINGS[cell]))
            elif cell in subcircuits:
                inner_ports, body = subcircuits[cell]
                if len(nodes) != len(inner_ports):
                    raise NetlistError(f"{name} gives {len(nodes)} nodes to {cell}, which has {len(inner_ports)} ports")
                if cell in path:
                    raise NetlistError(f"subcircuit {cell} contains itself")
                expand(body, name + ".", dict(zip(inner_ports, nodes)), path + (cell,))
            elif cell not in kit:
                raise NetlistError(f"{name} is an instance of {cell}, which is neither defined here nor the kit's")

    expand(instances, "", {}, ())
    return found


def netlist_text(cells):
    """The cells' netlist as spice.deck includes it: $SIGNOFF_NETLIST under signoff, else cells/NAME.sp."""
    if "SIGNOFF_NETLIST" in os.environ:
        paths = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        paths = [spice.ROOT / "cells" / f"{name}.sp" for name in cells]
    return "\n".join(path.read_text() for path in paths)


def nodes(found):
    """Node names to save, ground left out, in first-use order."""
    names = {}
    for device in found:
        for name in device.nodes:
            if name not in GROUND:
                names[name] = None
    return list(names)


def save_lines(found, per_line=8):
    """.save lines for every MOS terminal node. The deck must save everything else it needs as well,
    because once a .save line is present ngspice keeps only the vectors named."""
    names = [f"v({name})" for name in nodes(found)]
    return [".save " + " ".join(names[k:k + per_line]) for k in range(0, len(names), per_line)]


def _wave(waves, name, length):
    if name in GROUND:
        return np.zeros(length)
    for key in (f"v({name})", name):
        if key in waves:
            values = np.real(np.asarray(waves[key]))
            if values.shape != (length,):
                raise ValueError(f"waveform {key} has {values.size} points, not {length}")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"waveform {key} holds a value that is not a number")
            return values
    raise ValueError(f"node {name} was not saved, so its MOS cannot be rated")


def levels(found, waves, begin=None):
    """The worst terminal pair of each device, as Stress, in device order.

    waves maps vector names (v(node) or node, as read_raw gives them) to arrays. With begin, the
    samples before that time (from the time vector) are left out.
    """
    if not found:
        raise ValueError("no MOS to rate")
    waves = {key.lower(): value for key, value in waves.items()}
    if "time" in waves:
        length = len(waves["time"])
    else:
        length = len(next(iter(waves.values()))) if waves else 0
    if length == 0:
        raise ValueError("the waveforms are empty")
    keep = slice(None)
    if begin is not None:
        if "time" not in waves:
            raise ValueError("a start time needs the time vector")
        keep = np.asarray(waves["time"]) >= begin
        if not keep.any():
            raise ValueError(f"no sample after {begin} s")

    result = []
    for device in found:
        terminal = {key: _wave(waves, name, length)[keep] for key, name in zip(TERMINALS, device.nodes)}
        peaks = [float(np.max(np.abs(terminal[a] - terminal[b]))) for a, b in PAIRS]
        index = int(np.argmax(peaks))
        pair = "-".join(PAIRS[index])
        result.append(Stress(peaks[index] / device.rating, peaks[index], device.name, pair, device.rating))
    return result


def worst(found, waves, begin=None):
    """The device and terminal pair with the highest voltage against its rating."""
    return max(levels(found, waves, begin), key=lambda stress: stress.ratio)

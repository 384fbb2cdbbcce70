"""The serializer's bit order, read from its table in doc/bit_order.rst."""

import re
from pathlib import Path

DOC = Path(__file__).resolve().parent.parent / "doc" / "bit_order.rst"
WEIGHTS = {"cmos_mux2": 8, "cml_mux2 at 2G": 4, "cml_mux2 at 4G": 2, "final_mux": 1}


def _section(text, title):
    match = re.search(rf"^{re.escape(title)}\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.S | re.M)
    if not match:
        raise ValueError(f"{DOC.name} has no section {title!r}")
    return match.group(1)


def line_slots(path=DOC):
    """[stream carried by slot p for p in 0..15]."""
    rows = re.findall(r"^(\d+)\s+(\d+)\s*$", _section(Path(path).read_text(), "Line slots"), re.M)
    streams = {int(slot): int(stream) for slot, stream in rows}
    if sorted(streams) != list(range(16)) or sorted(streams.values()) != list(range(16)):
        raise ValueError("the line slot table must map slots 0 to 15 onto streams 0 to 15")
    return [streams[slot] for slot in range(16)]


def stage_first(path=DOC):
    """{stage: 0 if its a/A input leaves first, 1 if b/B}."""
    found = {}
    for line in _section(Path(path).read_text(), "Stage order").splitlines():
        for stage in WEIGHTS:
            if line.startswith(stage + " "):
                word = line[len(stage):].split()[2]
                if word.lower() not in ("a", "b"):
                    raise ValueError(f"stage {stage} has first input {word!r}")
                found[stage] = 0 if word.lower() == "a" else 1
    if sorted(found) != sorted(WEIGHTS):
        raise ValueError("the stage order table must name every 2:1 stage")
    return found


def slot_of(stream, first):
    """Line slot of a stream from the stages' first inputs."""
    inputs = {"cmos_mux2": stream & 1, "cml_mux2 at 2G": (stream >> 1) & 1,
              "cml_mux2 at 4G": (stream >> 2) & 1, "final_mux": (stream >> 3) & 1}
    return sum(WEIGHTS[stage] * (inputs[stage] ^ first[stage]) for stage in WEIGHTS)

# ============================================================================
# wireloads.py: wiring between leaves from the core's and channel's extraction
# ============================================================================
"""Print the capacitance that the core's and the channel's own wiring add to
each net that joins their blocks: the net's whole capacitance in the level's
extraction less the capacitance of the same net in each block's extraction.

    python3 layout/wireloads.py build/extracted

The folder must hold balpfm.spice, balpfm_core.spice and the six leaves'
netlists, as `signoff extract` writes them.
"""

import re
import sys
from pathlib import Path

# net of a level: the blocks that it joins, with the block's port name
CORE_JOINS = {
    "integ": [("balpfm_di", "integ"), ("balpfm_capbank", "integ"), ("balpfm_comparator", "inn")],
    "hold":  [("balpfm_di", "hold"), ("balpfm_oneshot", "hold")],
    "rst_b": [("balpfm_capbank", "rst_b"), ("balpfm_oneshot", "rst_b")],
    "trip":  [("balpfm_comparator", "trip"), ("balpfm_oneshot", "trip")],
    "pd":    [("balpfm_di", "pd")],
    "pc":    [("balpfm_di", "pc")],
    "vbp":   [("balpfm_oneshot", "vbp")],
    "cnt":   [("balpfm_oneshot", "cnt")],
}

CHANNEL_JOINS = {
    "pc":    [("balpfm_core", "pc"), ("balpfm_calsrc", "pc")],
    "vbp":   [("balpfm_core", "vbp"), ("balpfm_calsrc", "vbp")],
    "cnt":   [("balpfm_core", "cnt"), ("balpfm_counter", "cnt")],
}

LEVELS = {"balpfm_core": CORE_JOINS, "balpfm": CHANNEL_JOINS}

SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def value(text):
    """A SPICE number in farads, with or without a scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)F?", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def net_loads(path):
    """Whole capacitance on each net, in fF, from the C lines of a netlist."""
    loads = {}
    lines = Path(path).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise ValueError(f"{path}: no subcircuit")
    for line in lines:
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"{path}: short capacitor line: {line}")
        farads = value(fields[3])
        for net in fields[1:3]:
            loads[net] = loads.get(net, 0.0) + farads * 1e15
    return loads


def wiring(folder, level="balpfm_core"):
    """Net of the level -> (level fF, blocks fF, wiring fF)."""
    folder = Path(folder)
    whole = net_loads(folder / f"{level}.spice")
    blocks = {}
    result = {}
    for net, joins in LEVELS[level].items():
        inside = 0.0
        for block, port in joins:
            if block not in blocks:
                blocks[block] = net_loads(folder / f"{block}.spice")
            # a port with no capacitance is a renamed or lost port, and
            # counting it as zero would hand its load to the wiring
            if port not in blocks[block]:
                raise ValueError(f"port {port} of {block} has no capacitance in its extraction")
            inside += blocks[block][port]
        if net not in whole:
            raise ValueError(f"net {net} has no capacitance in the extraction of {level}")
        result[net] = (whole[net], inside, whole[net] - inside)
    return result


def main(folder):
    for level in LEVELS:
        print(f"{level}")
        print(f"{'net':8s} {'level fF':>9s} {'blocks fF':>10s} {'wiring fF':>10s}")
        for net, (whole, inside, wire) in wiring(folder, level).items():
            print(f"{net:8s} {whole:9.2f} {inside:10.2f} {wire:10.2f}")
        print()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])

#!/usr/bin/env python3
# ============================================================================
# linearity.py: dense error of reading on the model
# ============================================================================

import math
import re
import sys
from pathlib import Path

from model import (BATCH, COUNT_CHARGE_C, FRAME_S, fail, point, run_icarus,
                   worst)

CORNERS         = ["tt", "ss_cold", "ff_hot"]
POINTS          = 300
LOW_NA          = 2.0113
HIGH_NA         = 199.37
MIN_FRAMES      = 14
COUNTS_NEEDED   = 1000
NOISE_ALL       = 7
PARAMETER       = re.compile(r"^# ([A-Z][A-Z0-9_]*) (\S+)$")
REQUIRED        = ["C_BASE", "C_BIT0", "C_BIT1", "C_BIT2", "C_BIT3", "C_BIT4", "Q_SWITCH",
                   "Q_SWITCH_CAL", "T_DELAY", "T_HOLD", "VT_DI", "VT_DI1", "VT_DI2", "VT_DI3",
                   "VT_RDI", "VT_RDI1", "VT_RDI2", "VT_RDI3", "C_PC", "MIRROR_RATIO",
                   "TEMP_K", "V_COMP_NOISE", "SEED"]


def corner_parameters(source, corner):
    """Parameters of the corner's nominal model run, from its command log."""
    log = source / corner / "command.log"
    if not log.is_file():
        fail(f"no model run for {corner}: {log} is missing (run the model bench first)")
    params = {}
    for line in log.read_text().splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            params[match.group(1)] = float(match.group(2))
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        fail(f"{log} lacks {', '.join(missing)}")
    params["SEED"] = int(params["SEED"])
    return params


def currents():
    ratio = (HIGH_NA / LOW_NA) ** (1 / (POINTS - 1))
    return [round(LOW_NA * ratio ** n, 4) for n in range(POINTS)]


def frames(current_na):
    counts_per_frame = current_na * 1e-9 * FRAME_S / COUNT_CHARGE_C
    return max(MIN_FRAMES, math.ceil(COUNTS_NEEDED / counts_per_frame))


def main():
    if len(sys.argv) != 3:
        fail("usage: linearity.py MODEL_RUNS WORK")
    source, work = Path(sys.argv[1]), Path(sys.argv[2])
    params = {corner: corner_parameters(source, corner) for corner in CORNERS}

    sweep = currents()
    segments = [(current, frames(current), NOISE_ALL) for current in sweep]
    results = run_icarus([(work / corner, params[corner], False, segments)
                          for corner in CORNERS])

    worst_lines = []
    for corner in CORNERS:
        result = results[corner]
        print(f"# corner {corner}: trim code {result['trim_code']}, cal_fail "
              f"{result['cal_fail']}, {len(sweep)} currents, every noise source on, "
              f"seed {params[corner]['SEED']}, standard error from batches of {BATCH}")
        print(f"# {'corner':<8} {'current_na':>10} {'reading_na':>11} {'error_pct':>9} "
              f"{'stderr_pct':>10}")
        errors = []
        for current, path in zip(sweep, result["segments"]):
            error, stderr, mean = point(path, current)
            errors.append(error)
            print(f"{corner:<10} {current:10.4f} {mean:11.4f} {error:9.4f} {stderr:10.4f}")
        print()
        largest = worst(errors)
        worst_lines.append(f"worst {corner:<8} {largest:8.4f} % at "
                           f"{sweep[errors.index(largest)]:.4f} nA")

    print("# worst error of reading per corner")
    for line in worst_lines:
        print(line)


if __name__ == "__main__":
    main()

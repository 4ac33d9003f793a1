# ============================================================================
# plot_datasheet.py: transfer curve and error of reading plots
# ============================================================================
"""Plot the model's transfer curve and error of reading at each corner.

    python3 doc/plot_datasheet.py runs doc

Reads runs/model_CORNER.txt, as make record copies them from the nominal
model run of each corner, and writes doc/transfer.png.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
ERROR   = re.compile(r"^error_at_(\d+)na_pct = (\S+)$")


def read_errors(path):
    if not path.is_file():
        sys.exit(f"missing model record: {path}")
    points = []
    for line in path.read_text().splitlines():
        match = ERROR.match(line.strip())
        if match:
            points.append((float(match.group(1)), float(match.group(2))))
    if len(points) < 2:
        sys.exit(f"{path}: no error_at_*na_pct lines")
    return sorted(points)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    data = {corner: read_errors(runs / f"model_{corner}.txt") for corner in CORNERS}

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, points in data.items():
        currents = [current for current, _ in points]
        errors = [value for _, value in points]
        readings = [current * (1 + value / 100) for current, value in points]
        transfer.loglog(currents, readings, "o-", color=CORNERS[corner], label=corner, markersize=4)
        error.semilogx(currents, errors, "o-", color=CORNERS[corner], label=corner, markersize=4)

    transfer.loglog([1, 300], [1, 300], ":", color="grey", linewidth=1)
    transfer.set_xlabel("photocurrent (nA)")
    transfer.set_ylabel("reading (nA)")
    transfer.set_title("Transfer after trim")
    transfer.grid(True, which="both", alpha=0.3)
    transfer.legend()

    for limit, style in ((5, "--"), (3, ":")):
        for sign in (1, -1):
            error.axhline(sign * limit, color="red", linestyle=style, linewidth=1)
    error.set_xlabel("photocurrent (nA)")
    error.set_ylabel("error of reading (%)")
    error.set_title("Error of reading after trim")
    error.set_ylim(-6, 6)
    error.grid(True, which="both", alpha=0.3)

    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=100)


if __name__ == "__main__":
    main()

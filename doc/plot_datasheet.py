# ============================================================================
# plot_datasheet.py: transfer curve and error of reading plots
# ============================================================================
"""Plot the model's transfer curve and error of reading at each corner.

    python3 doc/plot_datasheet.py runs doc

Reads runs/linearity.txt, as make linearity writes it, and writes
doc/transfer.png and doc/reading_error.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}


def read_record(path):
    if not path.is_file():
        sys.exit(f"missing linearity record: {path} (make linearity writes it)")
    data = {corner: [] for corner in CORNERS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in CORNERS:
            continue
        if len(fields) != 5:
            sys.exit(f"{path}:{number}: expected 'corner current reading error stderr'")
        try:
            current, reading, error, _ = (float(field) for field in fields[1:])
        except ValueError:
            sys.exit(f"{path}:{number}: not a number in {line.strip()!r}")
        data[fields[0]].append((current, reading, error))
    for corner, points in data.items():
        if len(points) < 2:
            sys.exit(f"{path}: no points for {corner}")
    return data


def finish(axes, out, name):
    axes.set_xlabel("photocurrent (nA)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.figure.tight_layout()
    axes.figure.savefig(out / name, dpi=90)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    data = read_record(runs / "linearity.txt")

    # transfer
    figure, transfer = plt.subplots(figsize=(4.5, 3.4))
    for corner, points in data.items():
        transfer.loglog([p[0] for p in points], [p[1] for p in points], "-",
                        color=CORNERS[corner], label=corner, linewidth=1)
    transfer.loglog([1, 300], [1, 300], ":", color="grey", linewidth=1)
    transfer.set_ylabel("mean reading (nA)")
    transfer.set_title("Transfer after trim (model)")
    finish(transfer, out, "transfer.png")
    plt.close(figure)

    # error of reading
    figure, error = plt.subplots(figsize=(4.5, 3.4))
    for corner, points in data.items():
        error.semilogx([p[0] for p in points], [p[2] for p in points], "-",
                       color=CORNERS[corner], label=corner, linewidth=1)
    for limit, style in ((5, "--"), (3, ":")):
        for sign in (1, -1):
            error.axhline(sign * limit, color="red", linestyle=style, linewidth=1)
    error.set_ylabel("error of mean reading (%)")
    error.set_title("Error of reading after trim (model)")
    error.set_ylim(-6, 6)
    finish(error, out, "reading_error.png")
    plt.close(figure)


if __name__ == "__main__":
    main()

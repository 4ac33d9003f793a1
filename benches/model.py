#!/usr/bin/env python3
# ============================================================================
# model.py: model bench, block simulations then the model
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from balpfm.measure import (read_stream, reading_error_pct, noise_pa,  # noqa: E402
                            take_readings, worst)

STEP_V        = 1.05 - 0.75
SWEEP_NA      = [2, 5, 10, 20, 50, 100, 150, 200]
GAIN_NA       = 100
SWEEP_FRAMES  = 5
NOISE_NA      = 10
NOISE_FRAMES  = 100
FIGURE        = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

RTL = ["rtl/balpfm_sequencer.sv", "rtl/balpfm_trim.sv", "rtl/balpfm_logic.sv",
       "model/balpfm_model.sv", "benches/model_tb.sv"]


def fail(message):
    print(f"model.py: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Block simulations through the corner's header and cells
# ----------------------------------------------------------------------------
def spice(deck, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = [line.replace("../spice/", f"{ROOT}/spice/") for line in lines[1:]]
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    (folder / deck).write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                         capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice {deck} exit {run.returncode}, see {folder}/ngspice.log")
    values = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def need(values, names, deck):
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            fail(f"{deck} printed no {name}")


# ----------------------------------------------------------------------------
# Model parameters from the block figures
# ----------------------------------------------------------------------------
def parameters(blocks, count, temp_c, seed):
    cap = {code: blocks[f"cap_code{code}_ff"] * 1e-15 for code in (0, 1, 2, 4, 8, 16)}
    q50 = count["charge_50n_fc"] * 1e-15
    q200 = count["charge_200n_fc"] * 1e-15

    # count charge = C(code) x step + Q_SWITCH + I x T_DELAY
    delay = (q200 - q50) / 150e-9
    switch = q50 - 50e-9 * delay - cap[16] * STEP_V
    return {
        "C_BASE":       cap[0],
        "C_BIT0":       cap[1] - cap[0],
        "C_BIT1":       cap[2] - cap[0],
        "C_BIT2":       cap[4] - cap[0],
        "C_BIT3":       cap[8] - cap[0],
        "C_BIT4":       cap[16] - cap[0],
        "Q_SWITCH":     switch,
        "T_DELAY":      delay,
        "T_HOLD":       count["hold_ns"] * 1e-9,
        "VT_DI":        blocks["vt_di_mv"] * 1e-3,
        "VT_DI1":       blocks["vt_di1_mv"] * 1e-3,
        "VT_DI2":       blocks["vt_di2_mv"] * 1e-3,
        "VT_DI3":       blocks["vt_di3_mv"] * 1e-3,
        "MIRROR_RATIO": blocks["mirror_ratio"],
        "TEMP_K":       temp_c + 273.15,
        "V_COMP_NOISE": blocks["comp_noise_uv"] * 1e-6,
        "SEED":         seed,
    }


# ----------------------------------------------------------------------------
# Model and logic in Icarus
# ----------------------------------------------------------------------------
def icarus(folder, params, untrimmed, noise, segments):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"`define {name:<13} {value!r}" for name, value in params.items()]
    lines += [f"`define UNTRIMMED     {int(untrimmed)}", f"`define NOISE         {int(noise)}"]
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")
    (folder / "segments.txt").write_text(
        "".join(f"{current} {frames}\n" for current, frames in segments))

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", "model.vvp"]
        + [str(ROOT / path) for path in RTL], cwd=folder, capture_output=True, text=True)
    if compile_run.returncode != 0:
        fail(f"iverilog in {folder}: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        fail(f"vvp in {folder} did not finish, see vvp.log")

    summary = {"segments": []}
    for line in (folder / "summary.txt").read_text().splitlines():
        fields = line.split()
        if fields[0] == "segment":
            summary["segments"].append((float(fields[2]), folder / fields[3]))
        else:
            summary[fields[0]] = int(fields[1])
    if len(summary["segments"]) != len(segments):
        fail(f"{folder}: {len(summary['segments'])} segments of {len(segments)}")
    return summary


def segment_readings(path, skip):
    stream = read_stream(path)
    readings = take_readings(stream.counts, stream.cal)
    return readings[skip:]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not netlist:
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # A mismatch sample serves gain_error alone, so it stops after the gain
    # point; the nominal run carries the sweep, the untrimmed point and noise.
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # blocks
    blocks = spice("model_blocks.sp", folder / "blocks", header, netlist)
    need(blocks, ["cap_code0_ff", "cap_code1_ff", "cap_code2_ff", "cap_code4_ff",
                  "cap_code8_ff", "cap_code16_ff", "vt_di_mv", "vt_di1_mv", "vt_di2_mv",
                  "vt_di3_mv", "mirror_ratio",
                  "comp_noise_uv"], "model_blocks.sp")
    count = spice("model_count.sp", folder / "count", header, netlist)
    need(count, ["charge_50n_fc", "charge_200n_fc", "crossing_ns", "hold_ns"], "model_count.sp")
    params = parameters(blocks, count, temp_c, seed)

    # trimmed: the gain point first, then the sweep
    plan = [(GAIN_NA, SWEEP_FRAMES)]
    if not sample:
        plan += [(current, SWEEP_FRAMES) for current in SWEEP_NA]
    trimmed = icarus(folder / "trimmed", params, False, False, plan)
    errors = []
    for current, path in trimmed["segments"]:
        errors.append(reading_error_pct(segment_readings(path, 1), current))
    gain_error = errors[0]

    for name, value in params.items():
        print(f"# {name} {value:.6g}")
    print(f"trim_code = {trimmed['trim_code']}")
    print(f"cal_fail = {trimmed['cal_fail']}")
    print(f"gain_error_pct = {gain_error:.4f}")
    if sample:
        return
    reading_error = worst(errors[1:])

    # untrimmed, code 16
    untrimmed = icarus(folder / "untrimmed", params, True, False, [(GAIN_NA, SWEEP_FRAMES)])
    untrimmed_error = reading_error_pct(segment_readings(untrimmed["segments"][0][1], 1), GAIN_NA)

    # noise at 10 nA with every noise source on
    noisy = icarus(folder / "noise", params, False, True, [(NOISE_NA, NOISE_FRAMES)])
    noise = noise_pa(segment_readings(noisy["segments"][0][1], 2), minimum=NOISE_FRAMES // 2)

    for current, error in zip(SWEEP_NA, errors[1:]):
        print(f"error_at_{current}na_pct = {error:.4f}")
    print(f"crossing_ns = {count['crossing_ns']:.4f}")
    print(f"return_tau_20n_us = {2e-12 * params['VT_DI'] / 20e-9 * 1e6:.4f}")
    print(f"untrimmed_error_pct = {untrimmed_error:.4f}")
    print(f"reading_error_pct = {reading_error:.4f}")
    print(f"noise_pa = {noise:.3f}")


if __name__ == "__main__":
    main()

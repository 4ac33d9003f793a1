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

from balpfm.measure import (batch_mean, noise_pa, read_stream,  # noqa: E402
                            reading_error_pct, take_readings, valid_values, worst)

STEP_V          = 1.05 - 0.75
COUNT_CHARGE_C  = 120e-15
FRAME_S         = 640e-6
FIGURE          = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

# Gain at 100 nA, every noise source on. The counts lock onto rational
# ratios to the gaps (100 nA is 25 counts in 3 sub-integrations), so a reading
# at exactly 100 nA hides the gain; the gain is the mean error over five
# currents within 4 % of it.
GAIN_NA         = 100
GAIN_BAND_NA    = [96.37, 98.23, 100.11, 101.97, 103.79]
GAIN_FRAMES     = 40

# Error of reading: log-spaced currents that are not round numbers, every
# noise source on. A frame's mean misses its charge by up to one count, so
# low currents run until the sweep has seen about COUNTS_NEEDED counts.
SWEEP_POINTS    = 32
SWEEP_LOW_NA    = 2.0137
SWEEP_HIGH_NA   = 198.61

# The widest plateaus lie at the top of the range, where the burst after a
# gap is largest, so a denser set of currents covers 160 nA to 200 nA too.
TOP_POINTS      = 12
TOP_LOW_NA      = 161.29
TOP_HIGH_NA     = 199.73
SWEEP_FRAMES    = 34
SWEEP_RUNS      = 4
COUNTS_NEEDED   = 2000
BATCH           = 4
STDERR_MAX_PCT  = 0.2

# Noise: the total at 10 nA for the row, then each source alone and the
# quantization pattern alone (no source) at 10 nA and two other currents.
# The comparator's part is its .noise figure integrated from 1 kHz to 1 GHz,
# an estimate, because ngspice has no periodic noise analysis. Each part
# still holds the quantization pattern, so the parts do not add up.
NOISE_NA        = 10
NOISE_FRAMES    = 100
NOISE_PART_NA   = [3.17, 10, 47.3]
NOISE_PARTS     = {"total": 7, "shot": 1, "ktc": 2, "comparator": 4, "quantization": 0}

BLOCK_FIGURES = ["cap_code0_ff", "cap_code1_ff", "cap_code2_ff", "cap_code4_ff",
                 "cap_code8_ff", "cap_code16_ff", "cap_pc_ff", "vt_di_mv", "vt_di1_mv",
                 "vt_di2_mv", "vt_di3_mv", "vt_rdi_mv", "vt_rdi1_mv", "vt_rdi2_mv",
                 "vt_rdi3_mv", "mirror_ratio", "comp_noise_uv"]
COUNT_FIGURES = ["charge_50n_fc", "charge_200n_fc", "crossing_ns", "hold_ns",
                 "charge_cal_fc", "cal_current_na"]

RTL = ["rtl/balpfm_sequencer.sv", "rtl/balpfm_trim.sv", "rtl/balpfm_logic.sv",
       "model/balpfm_model.sv", "benches/model_tb.sv"]


def fail(message):
    print(f"model.py: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Block simulations through the corner's header and cells
# ----------------------------------------------------------------------------
def start_spice(deck, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    body = [line.replace("../spice/", f"{ROOT}/spice/") for line in lines[1:]]
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    (folder / deck).write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT)


def finish_spice(deck, folder, process):
    if process.wait() != 0:
        fail(f"ngspice {deck} exit {process.returncode}, see {folder}/ngspice.log")
    values = {}
    for line in (folder / "ngspice.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def spice(deck, folder, header, netlist):
    return finish_spice(deck, folder, start_spice(deck, folder, header, netlist))


def block_runs(folder, header, netlist):
    """Both block decks side by side, one thread each."""
    runs = {deck: start_spice(deck, folder / name, header, netlist)
            for deck, name in (("model_blocks.sp", "blocks"), ("model_count.sp", "count"))}
    try:
        blocks = finish_spice("model_blocks.sp", folder / "blocks", runs["model_blocks.sp"])
        count = finish_spice("model_count.sp", folder / "count", runs["model_count.sp"])
    finally:
        for process in runs.values():
            if process.poll() is None:
                process.kill()
    need(blocks, BLOCK_FIGURES, "model_blocks.sp")
    need(count, COUNT_FIGURES, "model_count.sp")
    return blocks, count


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

    # the same through the replica path, at the sink's own current
    cal_current = count["cal_current_na"] * 1e-9
    switch_cal = count["charge_cal_fc"] * 1e-15 - cal_current * delay - cap[16] * STEP_V
    return {
        "C_BASE":       cap[0],
        "C_BIT0":       cap[1] - cap[0],
        "C_BIT1":       cap[2] - cap[0],
        "C_BIT2":       cap[4] - cap[0],
        "C_BIT3":       cap[8] - cap[0],
        "C_BIT4":       cap[16] - cap[0],
        "Q_SWITCH":     switch,
        "Q_SWITCH_CAL": switch_cal,
        "T_DELAY":      delay,
        "T_HOLD":       count["hold_ns"] * 1e-9,
        "VT_DI":        blocks["vt_di_mv"] * 1e-3,
        "VT_DI1":       blocks["vt_di1_mv"] * 1e-3,
        "VT_DI2":       blocks["vt_di2_mv"] * 1e-3,
        "VT_DI3":       blocks["vt_di3_mv"] * 1e-3,
        "VT_RDI":       blocks["vt_rdi_mv"] * 1e-3,
        "VT_RDI1":      blocks["vt_rdi1_mv"] * 1e-3,
        "VT_RDI2":      blocks["vt_rdi2_mv"] * 1e-3,
        "VT_RDI3":      blocks["vt_rdi3_mv"] * 1e-3,
        "C_PC":         blocks["cap_pc_ff"] * 1e-15,
        "MIRROR_RATIO": blocks["mirror_ratio"],
        "TEMP_K":       temp_c + 273.15,
        "V_COMP_NOISE": blocks["comp_noise_uv"] * 1e-6,
        "SEED":         seed,
    }


# ----------------------------------------------------------------------------
# Model and logic in Icarus
# ----------------------------------------------------------------------------
def start_icarus(folder, params, untrimmed, segments):
    """Compile and start the model under the logic; segments are
    (current in nA, frames, noise sources) and every run calibrates with
    every noise source on."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"`define {name:<13} {value!r}" for name, value in params.items()]
    lines += [f"`define UNTRIMMED     {int(untrimmed)}", "`define NOISE         1"]
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")
    (folder / "segments.txt").write_text(
        "".join(f"{current!r} {frames} {mask}\n" for current, frames, mask in segments))

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", "model.vvp"]
        + [str(ROOT / path) for path in RTL], cwd=folder, capture_output=True, text=True)
    if compile_run.returncode != 0:
        fail(f"iverilog in {folder}: {compile_run.stderr.strip()}")
    log = open(folder / "vvp.log", "w")
    return subprocess.Popen(["vvp", "-n", "model.vvp"], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT)


def finish_icarus(folder, process, segments):
    text = ""
    if process.wait() == 0:
        text = (folder / "vvp.log").read_text()
    if "$finish called" not in text:
        fail(f"vvp in {folder} did not finish, see vvp.log")

    summary = {"segments": []}
    for line in (folder / "summary.txt").read_text().splitlines():
        fields = line.split()
        if fields[0] == "segment":
            summary["segments"].append(folder / fields[3])
        else:
            summary[fields[0]] = int(fields[1])
    if len(summary["segments"]) != len(segments):
        fail(f"{folder}: {len(summary['segments'])} segments of {len(segments)}")
    return summary


def run_icarus(jobs, at_once=2):
    """Run (folder, params, untrimmed, segments) jobs, at_once at a time."""
    results = {}
    waiting = list(jobs)
    running = []
    try:
        while waiting or running:
            while waiting and len(running) < at_once:
                folder, params, untrimmed, segments = waiting.pop(0)
                running.append((folder, segments, start_icarus(folder, params, untrimmed, segments)))
            folder, segments, process = running.pop(0)
            process.wait()
            results[folder.name] = finish_icarus(folder, process, segments)
    finally:
        for _, _, process in running:
            if process.poll() is None:
                process.kill()
    return results


def segment_readings(path, skip):
    stream = read_stream(path)
    readings = take_readings(stream.counts, stream.cal, stream.over_range)
    return readings[skip:]


def point(path, true_na):
    """Error of the mean reading and the standard error of that mean, in %."""
    readings = segment_readings(path, 1)
    mean, error = batch_mean(valid_values(readings), BATCH)
    return (reading_error_pct(readings, true_na), error / true_na * 100, mean)


def log_spaced(low, high, points):
    ratio = (high / low) ** (1 / (points - 1))
    return [round(low * ratio ** n, 4) for n in range(points)]


def sweep_currents():
    return sorted(log_spaced(SWEEP_LOW_NA, SWEEP_HIGH_NA, SWEEP_POINTS)
                  + log_spaced(TOP_LOW_NA, TOP_HIGH_NA, TOP_POINTS))


def sweep_frames(current_na):
    counts_per_frame = current_na * 1e-9 * FRAME_S / COUNT_CHARGE_C
    return max(SWEEP_FRAMES, math.ceil(COUNTS_NEEDED / counts_per_frame))


def label(current_na):
    return f"{current_na:g}".replace(".", "p")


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

    blocks, count = block_runs(folder, header, netlist)
    params = parameters(blocks, count, temp_c, seed)
    for name, value in params.items():
        print(f"# {name} {value:.6g}")

    # The sweep is dealt over SWEEP_RUNS runs and the noise has a run of its
    # own, each calibrating with the same seed, so that the nominal run's
    # parts go side by side; the gain band leads the first run.
    gain = [(current, GAIN_FRAMES, 7) for current in GAIN_BAND_NA]
    untrimmed_point = [(GAIN_NA, GAIN_FRAMES, 7)]
    currents = sweep_currents()
    dealt = [currents[n::SWEEP_RUNS] for n in range(SWEEP_RUNS)]
    sweeps = [[(current, sweep_frames(current), 7) for current in part] for part in dealt]
    noise = [(NOISE_NA, NOISE_FRAMES, 7)]
    noise += [(current, NOISE_FRAMES, mask) for current in NOISE_PART_NA
              for mask in NOISE_PARTS.values()]
    if sample:
        jobs = [(folder / "trimmed", params, False, gain)]
    else:
        jobs = [(folder / "trimmed", params, False, gain + sweeps[0])]
        jobs += [(folder / f"trimmed_{n + 1}", params, False, sweeps[n])
                 for n in range(1, SWEEP_RUNS)]
        jobs += [(folder / "noise", params, False, noise),
                 (folder / "untrimmed", params, True, untrimmed_point)]
    results = run_icarus(jobs, at_once=len(jobs))

    trimmed = results["trimmed"]
    print(f"trim_code = {trimmed['trim_code']}")
    print(f"cal_fail = {trimmed['cal_fail']}")
    print("# gain band: current_na reading_na error_pct stderr_pct (noise on)")
    band = []
    for current, path in zip(GAIN_BAND_NA, trimmed["segments"]):
        error, stderr, mean = point(path, current)
        band.append((error, stderr))
        print(f"# gain {current:9.4f} {mean:10.4f} {error:8.4f} {stderr:7.4f}")
    gain_error = sum(error for error, _ in band) / len(band)
    gain_stderr = math.sqrt(sum(stderr ** 2 for _, stderr in band)) / len(band)
    print(f"gain_spread_pct = {max(e for e, _ in band) - min(e for e, _ in band):.4f}")
    print(f"gain_stderr_pct = {gain_stderr:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    if max(stderr for _, stderr in band) > STDERR_MAX_PCT:
        fail(f"mean reading of the gain band not held within {STDERR_MAX_PCT} %")
    if sample:
        return

    runs = [trimmed] + [results[f"trimmed_{n + 1}"] for n in range(1, SWEEP_RUNS)]
    runs.append(results["noise"])
    codes = sorted({run["trim_code"] for run in runs})
    if len(codes) != 1:
        fail(f"the calibrations of one seed ended on codes {codes}")
    paths = dict(zip(dealt[0], trimmed["segments"][len(gain):]))
    for n in range(1, SWEEP_RUNS):
        paths.update(zip(dealt[n], runs[n]["segments"]))
    noise_paths = results["noise"]["segments"]

    # error of reading
    print("# sweep: current_na reading_na error_pct stderr_pct frames (noise on)")
    errors, stderrs = [], []
    for current in currents:
        error, stderr, mean = point(paths[current], current)
        errors.append(error)
        stderrs.append(stderr)
        print(f"# sweep {current:9.4f} {mean:10.4f} {error:8.4f} {stderr:7.4f} "
              f"{sweep_frames(current):4d}")
    reading_error = worst(errors)
    worst_at = currents[errors.index(reading_error)]

    # untrimmed, code 16
    untrimmed_error, _, _ = point(results["untrimmed"]["segments"][0], GAIN_NA)

    # noise, the row's total first, then each part
    noise_total = noise_pa(segment_readings(noise_paths[0], 2), minimum=NOISE_FRAMES // 2)
    print("# noise parts: one source on at a time, quantization with none; the "
          "comparator's is its .noise figure from 1 kHz to 1 GHz, an estimate, "
          "since ngspice has no periodic noise analysis")
    parts = iter(noise_paths[1:])
    for current in NOISE_PART_NA:
        for name in NOISE_PARTS:
            value = noise_pa(segment_readings(next(parts), 2), minimum=NOISE_FRAMES // 2)
            print(f"noise_{name}_{label(current)}na_pa = {value:.3f}")

    print(f"crossing_ns = {count['crossing_ns']:.4f}")
    print(f"return_tau_20n_us = {2e-12 * params['VT_DI'] / 20e-9 * 1e6:.4f}")
    print(f"cal_current_na = {count['cal_current_na']:.4f}")
    print(f"untrimmed_error_pct = {untrimmed_error:.4f}")
    print(f"sweep_points = {len(currents)}")
    print(f"sweep_stderr_max_pct = {max(stderrs):.4f}")
    print(f"reading_error_at_na = {worst_at:.4f}")
    print(f"reading_error_pct = {reading_error:.4f}")
    print(f"noise_pa = {noise_total:.3f}")

    held = [current for current, stderr in zip(currents, stderrs) if stderr > STDERR_MAX_PCT]
    if held:
        fail(f"mean reading not held within {STDERR_MAX_PCT} % at "
             + ", ".join(f"{current} nA" for current in held))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# agreement.py: model against the extracted core, mean trip period
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

from model import ROOT, block_runs, fail, parameters

from balpfm.measure import falling_edges, mean_period, read_waveform

CURRENTS_NA   = [20, 150]
WINDOW_S      = (19.5e-6, 99.5e-6)   # eight sub-integrations after two settle
RESET_LEVEL_V = 0.9


# The two core runs are the long part of this bench, so they run side by
# side, one thread each, after the block runs, which take two threads too.
def start_core(folder, header, netlist, current_na):
    lines = (ROOT / "benches" / "agreement_core.sp").read_text().splitlines()
    if ".param iph  = 20n" not in lines:
        fail("agreement_core.sp has no '.param iph = 20n' line to set")
    lines = [f".param iph  = {current_na}n" if line == ".param iph  = 20n" else line
             for line in lines]
    body = [line.replace("../spice/", f"{ROOT}/spice/") for line in lines[1:]]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([lines[0], f".include {header}",
                                              f".include {netlist}"] + body) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT)


def core_period(folder, process):
    if process.wait() != 0:
        fail(f"ngspice exit {process.returncode}, see {folder}/ngspice.log")
    times, values = read_waveform(folder / "resets.txt")
    return mean_period(falling_edges(times, values, RESET_LEVEL_V), *WINDOW_S)


def model_period(folder, params, current_na):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"`define {name:<13} {value!r}" for name, value in params.items()]
    lines.append(f"`define IPH           {current_na * 1e-9!r}")
    (folder / "model_params.svh").write_text("\n".join(lines) + "\n")
    sources = [str(ROOT / "model/balpfm_model.sv"), str(ROOT / "benches/agreement_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", "agreement.vvp"]
                           + sources, cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        fail(f"iverilog in {folder}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "agreement.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        fail(f"vvp in {folder} did not finish, see vvp.log")
    edges = [float(line) * 1e-9
             for line in (folder / "model_resets.txt").read_text().split()]
    return mean_period(edges, *WINDOW_S)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not netlist:
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # the model's parameters come from the same block runs as the model bench
    blocks, count = block_runs(folder, header, netlist)
    params = parameters(blocks, count, temp_c, seed)

    cores = {current: start_core(folder / f"core_{current}n", header, netlist, current)
             for current in CURRENTS_NA}
    try:
        errors = []
        for current in CURRENTS_NA:
            measured = core_period(folder / f"core_{current}n", cores[current])
            modelled = model_period(folder / f"model_{current}n", params, current)
            error = (modelled / measured - 1) * 100
            errors.append(error)
            print(f"period_{current}n_us = {measured * 1e6:.5f}")
            print(f"model_period_{current}n_us = {modelled * 1e6:.5f}")
    finally:
        for process in cores.values():
            if process.poll() is None:
                process.kill()
    print(f"period_error_pct = {max(errors, key=abs):.4f}")


if __name__ == "__main__":
    sys.exit(main())

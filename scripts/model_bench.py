#!/usr/bin/env python3
# ============================================================================
# model_bench.py   Block runs, the real-number model, and their INL
# ============================================================================

"""Command of the model bench.  Runs the block decks and the column's INL
sweep on the netlist of this corner, gives the block figures to the model in
Icarus, and prints the model's figures.  Exits non-zero when any step fails."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import model  # noqa: E402
from table import read_table  # noqa: E402
from transitions import MeasureError, worst  # noqa: E402

# deck, mismatch on, table it writes
BLOCKS = [
    ("core", False, "core.dat"),
    ("core_mismatch", True, "core_mismatch.dat"),
    ("mirror", False, "mirror.dat"),
    ("mirror_mismatch", True, "mirror_mismatch.dat"),
    ("dac", False, "dac.dat"),
    ("dac_mismatch", True, "dac_mismatch.dat"),
]
MODEL_SOURCES = ["model/rocmac_model.sv", "model/model_bench.sv", "rtl/sar_ctrl.sv"]
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|no such (file|vector)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def spiceinit(run):
    (run / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        "set numdgt=10\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


# Mismatch is switched explicitly in every deck, so that a block run is
# nominal or drawn whatever the corner's header says. Later .param lines
# override earlier ones in ngspice; the header's seed stays.
def write_deck(run, name, body, mismatch):
    text = (f"Rocmac model bench: {name}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".param MC_MM_SWITCH={1 if mismatch else 0}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}\n.end\n")
    (run / f"{name}.sp").write_text(text)


def ngspice(run, name, table):
    log = run / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run,
                                stdout=output, stderr=subprocess.STDOUT)
    bad = [line for line in log.read_text().splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {result.returncode}; {bad[:1]}")
    if not (run / table).is_file():
        raise BenchError(f"{name}: no {table}")


# The column's sweep is the inl deck itself, with the cells of this corner in
# place of its schematic core.
def column_body():
    lines = (ROOT / "benches/inl.sp").read_text().splitlines()[1:]
    lines = [line for line in lines if not line.lower().startswith(".include cells/")]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


# The comparator's offset comes from the copy of the comparator and latch that
# the column's deck bisects on its own, so the model and the transistors share
# that one block run.
def block_parameters(run):
    tables = {name: read_table(run / table) for name, _, table in BLOCKS}
    tables["comparator"] = read_table(run / "offset.dat")
    parameters = {}
    parameters.update(model.core_parameters(tables["core"]))
    parameters["unit_sigma"] = model.unit_sigma(tables["core_mismatch"])
    parameters.update(model.mirror_parameters(tables["mirror"]))
    parameters["mirror_sigma"] = model.mirror_sigma(tables["mirror_mismatch"])
    parameters.update(model.dac_parameters(tables["dac"]))
    parameters["dac_sigma"] = model.dac_sigma(tables["dac_mismatch"], parameters)
    parameters["offset_ua"] = model.offset_ua(tables["comparator"])
    return parameters


def run_model(run, parameters):
    binary = run / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-o", str(binary)]
                              + [str(ROOT / source) for source in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()[:200]}")
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    log = run / "model.log"
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=run,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"vvp exit {result.returncode}")
    return log


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(run)

    for name, mismatch, table in BLOCKS:
        write_deck(run, name, f".include benches/model/{name}.spice", mismatch)
        ngspice(run, name, table)
    write_deck(run, "column", column_body(), False)
    ngspice(run, "column", "inl.dat")

    parameters = block_parameters(run)
    printed = model.read_model_log(run_model(run, parameters))

    columns = read_table(run / "inl.dat", needed=("icol", "idac"))
    transistor = (columns["icol"], columns["idac"], 1e-6 * parameters["offset_ua"])
    modelled = (printed["node"], printed["dac"], printed["offset"])
    difference, code = model.inl_difference(modelled, transistor)

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"model_inl_lsb = {abs(worst(model.inl_curve(*modelled))[0]):.6g}")
    print(f"transistor_inl_lsb = {abs(worst(model.inl_curve(*transistor))[0]):.6g}")
    print(f"code_errors = {printed['code_errors']}")
    print(f"inl_diff_code = {code}")
    print(f"inl_diff_lsb = {difference:.6g}")
    print(f"gain_sigma_pct = {model.gain_sigma_pct(printed['columns']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")

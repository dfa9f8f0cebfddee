"""Voltage across the comparator's input pair for inputs far from its threshold"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = ["continuous/parameters_fet_ff.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
          "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"]
RATING = 1.8


def deck():
    """The offset bench's sources and clocks around the schematic at ff, 1.5 V and -40 C, inputs at -+0.7 V."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    include = (ROOT / "benches" / "trip.inc").read_text()
    sources = include.split(".control", 1)[0].replace(".csparam mismatch={MC_MM_SWITCH}\n", "")
    lines = ["comparator stress", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             ".param mismatch_factor=1 vdd=1.5 thr=0.375 full=1", ".temp -40"]
    lines += [f".include {library / name}" for name in MODELS]
    lines += [f".include {ROOT / 'netlist' / 'bootstrap.spice'}", f".include {ROOT / 'netlist' / 'comparator.spice'}",
              sources,
              "xdut inp inn gp gn vrefp vrefn phi1 phi1e phi2 strobe outp outn done vdd vss comparator",
              ".control", "set num_threads=1", "let worst = 0", "foreach input -0.7 0.7",
              "alterparam first = $input", "alterparam step = 0", "reset", "tran 50p 100n 0 1n",
              "let gate = max(v(xdut.topp), v(xdut.topn))", "meas tran peak max gate from=50n",
              "if peak > worst", "let worst = peak", "end", "end", "print worst", ".endc", ".end"]
    return "\n".join(lines)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="miss: the top plates, and with them the input pair's gates, reach about "
                   "2.2 V against the body at 1.5 V for inputs far from the threshold, over the 1.8 V rating")
def test_input_pair_gate_stays_within_rating(tmp_path):
    (tmp_path / "run.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    found = re.search(r"^worst\s+=\s+([-+0-9.eE]+)", result.stdout, re.M)
    assert found, result.stdout[-2000:]
    assert float(found.group(1)) <= RATING

"""Decks of one trial at one corner, and their ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

from .corners import header

ROOT = Path(__file__).resolve().parents[2]
IBIAS = ("8u", "12u")
SETTLE_IBIAS = "8u"
PORTS = "INP INN OUTP OUTN VCMI VCM IBIAS VDD VSS"
MARKER = "* study measures"
DEVICES_START = "* op-amp devices"
DEVICES_END = "* end of op-amp devices"

# ngspice settings of signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# the input pair and the tail of each candidate, and their device types
DEVICES = {
    "fc": ("pfet", "pfet"),
    "cl": ("pfet", "pfet"),
    "xc": ("pfet", "pfet"),
    "nf": ("nfet", "nfet"),
}


class RunError(Exception):
    """ngspice crashed, exited non-zero, or wrote nothing"""


def candidates(root=ROOT):
    """The candidates of netlist/opamp.spice, without its include of the chosen sizing"""
    text = (root / "netlist" / "opamp.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def wrapper(topology, params):
    """The opamp cell of one sizing: the candidate with its parameters"""
    values = " ".join(f"{name}={value:g}" for name, value in params.items())
    return f".subckt opamp {PORTS}\nxcore {PORTS} opamp_{topology} {values}\n.ends opamp\n"


def measures(topology):
    """The study's own operating-point figure: the pair's inversion coefficient"""
    pair, _ = DEVICES[topology]
    x1 = f"@m.xop.xcore.x1a.msky130_fd_pr__{pair}_01v8_lvt"

    # EKV: gm / Id = 2 / (n Ut (1 + sqrt(1 + 4 IC))), with n = 1 + gmbs / gm
    return f"""{MARKER}
let slope = 1 + {x1}[gmbs] / {x1}[gm]
let ut = 8.617333e-5 * tkelvin
let ratio = 2 * abs({x1}[id]) / ({x1}[gm] * slope * ut)
let pair_ic = ((ratio - 1)^2 - 1) / 4
echo "pair_ic = $&pair_ic"
"""


def devices_of(body, topology):
    """The bench's device figures on this candidate's pair and tail, which the bench names as PMOS"""
    pair, tail = DEVICES[topology]
    body = body.replace("xcore.x1a.msky130_fd_pr__pfet_01v8_lvt", f"xcore.x1a.msky130_fd_pr__{pair}_01v8_lvt")
    return body.replace("xcore.xt.msky130_fd_pr__pfet_01v8_lvt", f"xcore.xt.msky130_fd_pr__{tail}_01v8_lvt")


def without_devices(body):
    """The bench without its figures of the op-amp's inner devices, for a stand-in that has none"""
    return re.sub(rf"^{re.escape(DEVICES_START)}$.*?^{re.escape(DEVICES_END)}$\n", "", body, flags=re.M | re.S)


def bench(name, root=ROOT):
    text = (root / "benches" / name).read_text()
    return text.split("\n", 1)[1]


def write_deck(path, corner, ibias, netlist, body, pdk_root):
    title = f"* {path.stem} at {corner.name}, IBIAS {ibias}\n"
    path.write_text(title + header(corner, pdk_root) + f".param ibias={ibias}\n" + netlist + body)


def run(path):
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=path.parent,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        # apart from stdout: ngspice's notes on stderr, merged into one pipe, land inside
        # the block-buffered figure lines
        stderr=subprocess.PIPE,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()[-1:] or ["nothing on stderr"]
        raise RunError(f"ngspice exited with {result.returncode} on {path}: {last[0]}")
    if not result.stdout.strip():
        raise RunError(f"ngspice wrote nothing on {path}")
    return result.stdout


def hold_bench(topology, root=ROOT):
    """The hold bench as the study runs it on a candidate: its device figures and the study's own"""
    return devices_of(bench("opamp.sp", root), topology).replace(MARKER, measures(topology))


def run_folder(folder):
    """A run folder with signoff's ngspice settings; the kit's root"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    return pdk_root


def run_corner(folder, topology, params, corner, ibias=IBIAS, root=ROOT):
    """Writes and runs the hold deck at each IBIAS and the settling deck at 8 uA; {ibias: stdout}"""
    folder = Path(folder)
    pdk_root = run_folder(folder)
    netlist = candidates(root) + wrapper(topology, params)
    hold = hold_bench(topology, root)
    settle = bench("opsettle.sp", root)

    outputs = {}
    for current in ibias:
        path = folder / f"hold_{current}.sp"
        write_deck(path, corner, current, netlist, hold, pdk_root)
        outputs[current] = run(path)
        if current == SETTLE_IBIAS:
            path = folder / f"settle_{current}.sp"
            write_deck(path, corner, current, netlist, settle, pdk_root)
            outputs[current] += run(path)
    return outputs

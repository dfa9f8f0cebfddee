"""The boot bench's figures against an independent reading of its waveforms"""

import re
import subprocess
from itertools import combinations
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "boot.sp"
SCHEMATIC = ROOT / "netlist" / "bootstrap.spice"
PORTS = ("in", "out", "on", "gate", "vdd", "vss")
# deck nodes of xdyn's ports
NODES = {"in": "in", "out": "out", "on": "on", "gate": "gdyn", "vdd": "vdd", "vss": "vss"}
VDD = 1.2
PERIOD = 50e-9
TURN_ON = 26.05e-9


def device_pairs(text):
    """Every pair of distinct nets on the terminals of one device of a SPICE subcircuit."""
    pairs = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = [net.lower() for net in (words[1:3] if "cap_mim" in line else words[1:5])]
        pairs |= {frozenset(pair) for pair in combinations(nets, 2) if pair[0] != pair[1]}
    return pairs


def deck_pairs(text):
    lists = {}
    for name in ("na", "nb"):
        match = re.search(rf"^set {name} = \( (.*) \)$", text, re.M)
        lists[name] = [{"gdyn": "gate"}.get(net, net.removeprefix("xdyn.")) for net in match.group(1).split()]
    count = int(re.search(r"^let n = (\d+)$", text, re.M).group(1))
    assert count == len(lists["na"]) == len(lists["nb"])
    return {frozenset(pair) for pair in zip(lists["na"], lists["nb"])}


def inner_nets(text):
    nets = set()
    for pair in device_pairs(text):
        nets |= pair
    return sorted(nets - set(PORTS))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def per_period(values, hold=1e-9):
    """A PWL that takes values[k] from the start of period k, with 0.1 ns steps."""
    points = [(0, values[0])]
    for index, value in enumerate(values[1:], start=1):
        points += [(index * PERIOD - 0.1e-9, values[index - 1]), (index * PERIOD, value)]
    return pwl(points)


def fake_cell(drive, resistance, delay, spike, nets):
    """A bootstrap made of sources: gate drive, switch resistance and turn-on delay set per period.

    The gate rises linearly over 0.4 ns from TURN_ON + delay[k], or stays low where
    delay[k] is None. Node top carries a spike of spike[0] volts at time spike[1];
    every other inner node sits at VSS.
    """
    enable = []
    for index in range(10):
        if delay[index] is None:
            continue
        start = index * PERIOD + TURN_ON + delay[index]
        stop = index * PERIOD + 49.95e-9
        enable += [(start, 0), (start + 0.4e-9, 1), (stop, 1), (stop + 0.05e-9, 0)]
    lines = [".subckt bootstrap IN OUT ON GATE VDD VSS",
             f"ven en 0 {pwl([(0, 0)] + enable)}",
             f"vdr dr 0 {per_period(drive)}",
             f"vrr rr 0 {per_period(resistance)}",
             "bgate GATE VSS v = (v(IN) + v(dr)) * v(en)",
             "bsw OUT IN i = (v(OUT) - v(IN)) / v(rr) * v(en)",
             "roff OUT IN 1e12",
             f"vtop top VSS {pwl([(0, 0), (spike[1] - 0.1e-9, 0), (spike[1], spike[0]), (spike[1] + 0.1e-9, 0)])}"]
    lines += [f"r{net} {net} VSS 1k" for net in nets if net not in ("gate", "top")]
    lines.append(".ends bootstrap")
    return "\n".join(lines)


def run(tmp_path, cell):
    """The deck with the fake cell, as signoff would run it; returns printed figures and waveforms."""
    deck = DECK.read_text()
    title, body = deck.split("\n", 1)
    nodes = list(NODES.values()) + [f"xdyn.{net}" for net in inner_nets(SCHEMATIC.read_text())]
    dump = "wrdata waves.txt " + " ".join(f"v({node})" for node in nodes) + " i(vron)\n"
    body = body.replace(".endc", dump + ".endc")
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd={VDD}\n.temp 27\n{cell}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) += ([-+0-9.eE]+)$", result.stdout, re.M))
    waves = np.loadtxt(tmp_path / "waves.txt") if (tmp_path / "waves.txt").exists() else None
    columns = {name: waves[:, 2 * index + 1] for index, name in enumerate(nodes + ["i(vron)"])} if waves is not None else {}
    if waves is not None:
        columns["time"] = waves[:, 0]
    return result, {name: float(value) for name, value in figures.items()}, columns


def expected(columns):
    """The five figures, read from the waveforms here rather than by the deck."""
    time = columns["time"]
    at = lambda name, moment: np.interp(moment, time, columns[name])
    vgs = columns["gdyn"] - columns["in"]
    ron, low, ton, off = [], [], [], []
    for index in range(10):
        start, late = index * PERIOD + TURN_ON, index * PERIOD + 49.9e-9
        final = np.interp(late, time, vgs)
        window = (time >= start) & (time <= late)
        crossing = np.argmax(vgs[window] >= 0.9 * final)
        before, after = np.flatnonzero(window)[crossing - 1], np.flatnonzero(window)[crossing]
        ton.append(np.interp(0.9 * final, [vgs[before], vgs[after]], [time[before], time[after]]) - start)
        settled = (time >= start + 1e-9) & (time <= late)
        low.append(vgs[settled].min())
        ron.append(10e-3 / abs(at("i(vron)", late)))
        moment = index * PERIOD + 25e-9
        off.append(min(at("in", moment), at("out", moment)) - at("gdyn", moment))
    name = lambda net: NODES.get(net, f"xdyn.{net}")
    stress = max(np.abs(columns[name(a)] - columns[name(b)]).max()
                 for a, b in map(tuple, device_pairs(SCHEMATIC.read_text())))
    return {"ron_ohm": max(ron), "vgs_ratio": min(low) / VDD, "stress_v": stress,
            "ton_ns": max(ton) * 1e9, "off_margin_v": min(off)}


def test_stress_pairs_are_the_schematics():
    assert deck_pairs(DECK.read_text()) == device_pairs(SCHEMATIC.read_text())


def test_pairs_of_a_device():
    text = "XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nXC1 T B sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n"
    assert device_pairs(text) == {frozenset(pair) for pair in
                                  [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"), ("t", "b")]}


@pytest.mark.parametrize("worst", [0, 9], ids=["worst first", "worst last"])
def test_figures_pick_the_worst_period(tmp_path, worst):
    drive = [0.95 * VDD] * 10
    resistance = [250.0] * 10
    delay = [0.1e-9] * 10
    drive[worst], resistance[worst], delay[worst] = 0.87 * VDD, 430.0, 0.3e-9
    spike = (1.71, (2 + worst / 3) * PERIOD + 10e-9)
    cell = fake_cell(drive, resistance, delay, spike, inner_nets(SCHEMATIC.read_text()))
    result, figures, columns = run(tmp_path, cell)
    assert result.returncode == 0, result.stdout[-2000:]
    want = expected(columns)
    assert figures["ron_ohm"] == pytest.approx(430.0, rel=2e-3)
    assert figures["vgs_ratio"] == pytest.approx(0.87, abs=2e-3)
    assert figures["ton_ns"] == pytest.approx(want["ton_ns"], abs=0.02)
    assert 0.3 < figures["ton_ns"] < 0.75
    assert figures["stress_v"] == pytest.approx(want["stress_v"], abs=2e-3)
    assert figures["off_margin_v"] == pytest.approx(want["off_margin_v"], abs=2e-3)
    for name in ("ron_ohm", "vgs_ratio", "off_margin_v"):
        assert figures[name] == pytest.approx(want[name], rel=2e-3)


def test_a_missing_inner_net_fails(tmp_path):
    nets = [net for net in inner_nets(SCHEMATIC.read_text()) if net != "casc"]
    cell = fake_cell([0.95 * VDD] * 10, [250.0] * 10, [0.1e-9] * 10, (1.0, 120e-9), nets)
    result, figures, _ = run(tmp_path, cell)
    assert re.search(r"^Error: no such vector xdyn\.casc", result.stdout + result.stderr, re.M)
    assert figures["stress_v"] == 1000


def test_a_gate_that_never_rises_fails(tmp_path):
    delay = [0.1e-9] * 10
    delay[4] = None
    cell = fake_cell([0.95 * VDD] * 10, [250.0] * 10, delay, (1.0, 120e-9), inner_nets(SCHEMATIC.read_text()))
    _, figures, _ = run(tmp_path, cell)
    assert figures["ton_ns"] > 1e8
    assert figures["vgs_ratio"] < 0.01
    assert figures["ron_ohm"] > 1e6

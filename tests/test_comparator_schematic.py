"""The comparator schematics: one circuit, three capacitor ratios"""

import re
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parents[1] / "netlist"
VARIANTS = {"comparator": (13, 3, 375), "comparator_225": (11, 5, 225), "comparator_75": (9, 7, 75)}
VREFP, VREFN = 0.85, 0.25


def devices(name):
    text = (NETLIST / f"{name}.spice").read_text()
    assert re.search(rf"^\.subckt {name} ", text, re.M) and re.search(rf"^\.ends {name}$", text, re.M)
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def counts(name):
    lines = devices(name)
    units = {device: int(re.search(r"m=(\d+)", " ".join(words)).group(1))
             for device, words in lines.items() if device.startswith("XC")}
    return units


@pytest.mark.parametrize("name", VARIANTS)
def test_threshold_is_the_capacitor_ratio(name):
    # P side: A units to VREFP, B to VREFN; N side the other way round, so the trip point is
    # (2 A / (A + B) - 1) (VREFP - VREFN): 13:3 gives 0.375 V, 11:5 0.225 V and 9:7 0.075 V
    a, b, millivolts = VARIANTS[name]
    units = counts(name)
    assert units == {"XCPA": a, "XCPB": b, "XCNA": a, "XCNB": b}
    threshold = (2 * a / (a + b) - 1) * (VREFP - VREFN)
    assert threshold * 1000 == pytest.approx(millivolts, abs=1e-9)


@pytest.mark.parametrize("name", ["comparator_225", "comparator_75"])
def test_variants_differ_only_in_their_capacitors(name):
    base, variant = devices("comparator"), devices(name)
    assert base.keys() == variant.keys()
    for device in base:
        if device.startswith("XC"):
            assert re.sub(r"m=\d+", "", " ".join(base[device])) == re.sub(r"m=\d+", "", " ".join(variant[device]))
        else:
            assert base[device] == variant[device], device


def test_reference_switches_follow_the_groups():
    lines = devices("comparator")
    assert lines["XRPA"][:3] == ["BPA", "PHI2B", "VREFP"] and "pfet" in lines["XRPA"][4]
    assert lines["XRPB"][:3] == ["BPB", "PHI2", "VREFN"] and "nfet" in lines["XRPB"][4]
    assert lines["XRNA"][:3] == ["BNA", "PHI2", "VREFN"] and "nfet" in lines["XRNA"][4]
    assert lines["XRNB"][:3] == ["BNB", "PHI2B", "VREFP"] and "pfet" in lines["XRNB"][4]


def test_pfets_are_at_least_035_long():
    for name in VARIANTS:
        for device, words in devices(name).items():
            if "pfet" in " ".join(words):
                assert float(re.search(r"l=([\d.]+)", " ".join(words)).group(1)) >= 0.35, device

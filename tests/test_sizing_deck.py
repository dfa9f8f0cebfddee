"""The study's decks: the candidates without the chosen wrapper, and one trial's opamp cell"""

import re

import pytest

from north_shuffle.sizing import corners, deck, space


def test_candidates_share_ports_and_leave_out_the_chosen_cell():
    text = deck.candidates()
    found = re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)
    names = [name for name, _ in found]
    assert names == [f"opamp_{topology}" for topology in ("fc", "cl", "xc", "nf")]
    assert {ports for _, ports in found} == {deck.PORTS}
    assert ".include" not in text.lower()
    assert not re.search(r"^\.subckt opamp ", text, re.M)


def test_wrapper_names_the_candidate_and_its_sizes():
    text = deck.wrapper("fc", {"w1": 5.5, "m1": 16})
    assert text.splitlines() == [f".subckt opamp {deck.PORTS}", f"xcore {deck.PORTS} opamp_fc w1=5.5 m1=16", ".ends opamp"]


def test_every_study_parameter_is_a_candidate_parameter():
    text = deck.candidates()
    for topology in space.TOPOLOGIES:
        block = text.split(f".subckt opamp_{topology} ")[1].split(".ends")[0]
        defaults = set(re.findall(r"(\w+)=", "\n".join(line for line in block.splitlines() if line.startswith("+"))))
        names = set(space.netlist_params(topology, {name: 1 for name in space.COMMON + space.OWN[topology]}))
        assert names <= defaults, f"{topology}: {sorted(names - defaults)}"


def test_header_includes_the_corner_models(tmp_path):
    text = corners.header(corners.by_name("ss_hot_low"), "/kit")
    assert "/kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert "/kit/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice" in text
    assert ".temp 125" in text and ".param vdd=1.1" in text


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError):
        corners.by_name("nokit_corner")


def test_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(deck.RunError, match="PDK_ROOT"):
        deck.run_corner(tmp_path, "fc", {}, corners.by_name("tt"))


def test_device_figures_follow_the_candidates_pair():
    body = deck.bench("opamp.sp")
    assert "xcore.x1a.msky130_fd_pr__pfet_01v8_lvt" in body
    nmos = deck.devices_of(body, "nf")
    assert "xcore.x1a.msky130_fd_pr__pfet_01v8_lvt" not in nmos
    assert "xcore.x1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in nmos
    assert "xcore.xt.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in nmos
    assert deck.devices_of(body, "fc") == body


def test_a_stand_in_loses_every_device_figure():
    body = deck.bench("opamp.sp")
    assert body.count(deck.DEVICES_START) == body.count(deck.DEVICES_END) == 2
    bare = deck.without_devices(body)
    assert "@m.xop" not in bare and "@c.xop" not in bare
    assert deck.DEVICES_START not in bare.splitlines() and "alpha" not in bare
    assert "noise_uvrms" in bare and "pair_margin_v" not in bare


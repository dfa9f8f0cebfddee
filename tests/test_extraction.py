"""Extraction reader: capdac unit weights from the kit's MIM model, and the netlists it refuses"""

from pathlib import Path

import pytest

from north_shuffle.model import ExtractionError, ModelError, kit_parameters, unit_weights

HAND = Path(__file__).parent / "cases" / "capdac_hand.spice"

# as the kit's continuous model files give them at corner_factor 1, F/um2 and m
PARAMETERS = {
    "nom": {"sw_cap_mim_ca": 2e-15, "sw_cap_mim_dw": 1.5e-7},
    "low": {"sw_cap_mim_ca": 1.78e-15, "sw_cap_mim_dw": 0.55e-7},
    "high": {"sw_cap_mim_ca": 2.23e-15, "sw_cap_mim_dw": 2.45e-7},
}

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNITS = "".join(f"X{index} SUM B{index} {MIM} w=4 l=4\n" for index in (1, 2, 3, 4))


@pytest.mark.parametrize("corner", PARAMETERS)
def test_parameters_are_the_kits(corner):
    assert kit_parameters(corner) == pytest.approx(PARAMETERS[corner], rel=1e-12)


def test_hand_netlist_weights():
    # 4 x 4 um at nom: 2.00 fF/um2 x (4 + 0.15) x (4 + 0.15) = 34.445 fF
    square = 2.0 * 4.15 * 4.15

    # 4 x 4.1 um: 2.00 x 4.15 x 4.25 = 35.275 fF
    long = 2.0 * 4.15 * 4.25

    # C1 two squares, C2 a square and a long one, C3 one line with m=2, C4 two squares
    mim = [68.89, 69.72, 68.89, 68.89]
    assert mim == pytest.approx([2 * square, square + long, 2 * square, 2 * square], rel=1e-12)

    # couplings to SUM in either order, and SUM's capacitors to DUM and the substrate
    coupling = [0.12, 0.15, 0.13 + 0.02, 0.11]
    weights = [69.01, 69.87, 69.04, 69.0]

    found = unit_weights(HAND)
    assert found.cell == "capdac"
    assert found.mim_ff == pytest.approx(mim, rel=1e-6)
    assert found.coupling_ff == pytest.approx(coupling, rel=1e-6)
    assert found.weights_ff == pytest.approx(weights, rel=1e-6)
    assert found.summing_other_ff == pytest.approx(0.25 + 0.40, rel=1e-6)


def test_high_corner_weight():
    # 4 x 4 um at high: 2.23 fF/um2 x (4 + 0.245) squared = 40.184656 fF
    # C1 = 2 x 40.1846558 + 0.12 = 80.4893115 fF
    assert unit_weights(HAND, corner="high").weights_ff[0] == pytest.approx(80.4893115, rel=1e-9)


def netlist(tmp_path, body, units=UNITS):
    path = tmp_path / "capdac.spice"
    path.write_text(f"* capdac\n.subckt capdac SUM B1 B2 B3 B4 DUM\n{units}{body}\n.ends capdac\n")
    return path


@pytest.mark.parametrize("body, units, says", [
    ("", UNITS.replace("B4", "DUM"), "MIM X4 has its top plate on SUM and its bottom on DUM"),
    ("", UNITS.replace("X4 SUM B4", "X4 DUM DUM"), "no MIM on unit B4"),
    (f"X9 B2 SUM {MIM} w=4 l=4", UNITS, "line 7: MIM X9 has its plates swapped, top on unit B2 and bottom on SUM"),
    ("X9 B1 SUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", UNITS, "line 7 holds an unknown device"),
    ("Rtie0 B2 B1 1m", UNITS, "line 7 holds an unknown device"),
    ("Rfloat1 B3 0 1e15", UNITS, "line 7: resistor Rfloat1 is on B3, and the reader takes no resistance"),
    ("Rfloat1 0 SUM 1e15", UNITS, "line 7: resistor Rfloat1 is on SUM"),
    ("C9 SUM B1", UNITS, "line 7 cannot be read: C9 SUM B1"),
    (f"X9 SUM B1 {MIM} w=4 l=4 m", UNITS, "line 7 cannot be read"),
    ("X9 SUM B1 capunit", UNITS, "instantiates the subcircuit capunit, so the netlist is not flat"),
    (".ends capdac\n.subckt capunit A B", UNITS, "more than one .subckt, the second at line 8"),
    (f"X9 SUM B1 {MIM} w=four l=4", UNITS, "w of MIM X9 is 'four', not a positive number"),
    (f"X9 SUM B1 {MIM} w=4 l=0", UNITS, "l of MIM X9 is '0', not a positive number"),
    ("C9 SUM B1 -1e-16", UNITS, "capacitor C9 is '-1e-16', not a positive number"),
    (f"X9 SUM B1 {MIM} w=4 l=4 m=2 mf=3", UNITS, "gives m=2 and mf=3, two different counts"),
])
def test_refused(tmp_path, body, units, says):
    with pytest.raises(ExtractionError, match=says):
        unit_weights(netlist(tmp_path, body, units))


def test_refusal_is_a_model_error(tmp_path):
    assert issubclass(ExtractionError, ModelError)
    with pytest.raises(ModelError, match="cannot read the netlist .*absent.spice"):
        unit_weights(tmp_path / "absent.spice")


def test_no_subckt(tmp_path):
    path = tmp_path / "capdac.spice"
    path.write_text(UNITS)
    with pytest.raises(ExtractionError, match="line 1 lies outside the .subckt"):
        unit_weights(path)
    path.write_text("* nothing\n")
    with pytest.raises(ExtractionError, match="no .subckt in"):
        unit_weights(path)


def test_no_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ExtractionError, match="PDK_ROOT is not set"):
        unit_weights(netlist(tmp_path, ""))


def test_kit_without_the_parameter(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ExtractionError, match="no parameter sw_cap_mim_dw in"):
        kit_parameters()
    (folder / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n"
                                                     ".param sw_cap_mim_dw = 1.5e-07\n")
    with pytest.raises(ExtractionError, match="sw_cap_mim_dw in .* is '.param sw_cap_mim_dw = 1.5e-07', not a number"):
        kit_parameters()

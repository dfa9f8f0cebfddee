"""Corners of the sizing study, as signoff writes them into its decks"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


# the five locked corners, and ff at 1.1 V and 125 C where the output stage has least headroom
STUDY = (
    Corner("tt", "tt", 1.2, 27),
    Corner("ss_cold_low", "ss", 1.1, -40, "high", "high"),
    Corner("ss_hot_low", "ss", 1.1, 125, "high", "high"),
    Corner("ff_hot_high", "ff", 1.5, 125, "low", "low"),
    Corner("ff_cold_high", "ff", 1.5, -40, "low", "low"),
    Corner("ff_hot_low", "ff", 1.1, 125, "low", "low"),
)

# the crossings of the plan, run on the ten best trials outside the study
CROSSINGS = (
    Corner("fs_hot_low", "fs", 1.1, 125),
    Corner("fs_cold_low", "fs", 1.1, -40),
    Corner("sf_cold_low", "sf", 1.1, -40),
    Corner("ss_cold_high", "ss", 1.5, -40, "high", "high"),
    Corner("tt_low", "tt", 1.1, 27),
    Corner("ss_low_rc", "ss", 1.1, 125, "low", "low"),
    Corner("ff_high_rc", "ff", 1.5, -40, "high", "high"),
)


def by_name(name):
    for corner in STUDY + CROSSINGS:
        if corner.name == name:
            return corner
    raise KeyError(f"no corner {name}")


def header(corner, pdk_root):
    """Model lines of a deck at this corner: the kit's continuous model files, included directly"""
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    rc = {"typical": "nom", "high": "high", "low": "low"}
    if corner.res == "typical" and corner.cap == "typical":
        rescap = "res_typical__cap_typical"
    else:
        rescap = f"res_{corner.res}__cap_{corner.cap}"
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{rc[corner.res]}.spice",
        f"continuous/parameters_cap_{rc[corner.cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [
        f"* run at {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, cap {corner.cap}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {combined}/{name}" for name in files]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"

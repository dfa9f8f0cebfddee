"""Parameter space of the op-amp candidates"""

TOPOLOGIES = ("fc", "cl", "xc", "nf")

# name: (low, high, kind); the same name has the same range in every candidate
RANGES = {
    "wpu": (1.0, 4.0, "float"),
    "lpu": (0.5, 2.0, "float"),
    "wnu": (1.0, 4.0, "float"),
    "lnu": (0.5, 2.0, "float"),
    "mt": (12, 48, "even"),
    "w1": (2.0, 7.0, "float"),
    "l1": (0.35, 0.8, "float"),
    "m1": (2, 16, "int"),
    "w3": (1.0, 4.0, "float"),
    "l3": (0.5, 2.0, "float"),
    "w4": (1.0, 7.0, "float"),
    "l4": (0.35, 1.0, "float"),
    "m4": (1, 16, "int"),
    "m5": (2, 12, "int"),
    "w6": (1.0, 7.0, "float"),
    "l6": (0.35, 1.0, "float"),
    "m6": (1, 16, "int"),
    "w7": (1.0, 7.0, "float"),
    "l7": (0.35, 1.5, "float"),
    "m7": (2, 40, "int"),
    "m8": (10, 80, "int"),
    "m3d": (2, 20, "int"),
    "alpha": (0.0, 0.7, "float"),
    "rm": (10.0, 80.0, "float"),
    "ksn": (1.0, 6.0, "float"),
    "ksp": (1.0, 6.0, "float"),
    "mcf": (2, 16, "int"),
    "cc": (200.0, 800.0, "float"),
    "rz": (400.0, 4000.0, "float"),
    "ru": (20.0, 100.0, "float"),
    "nra": (2, 4, "even"),
    "ca": (10.0, 60.0, "float"),
    "wc": (1.0, 6.0, "float"),
    "lc": (0.35, 1.0, "float"),
    "mcp": (1, 8, "int"),
    "mc": (4, 16, "even"),
}

COMMON = ("wpu", "lpu", "wnu", "lnu", "mt", "w1", "l1", "m1", "rm", "cc", "rz", "ru", "nra", "ca", "wc", "lc", "mcp", "mc")
OWN = {
    "fc": ("m5", "m8", "w3", "l3", "w4", "l4", "m4", "w6", "l6", "m6", "w7", "l7", "m7", "ksn", "ksp", "mcf"),
    "cl": ("m8", "w3", "l3", "w4", "l4", "m4", "w7", "l7", "m7", "ksn"),
    "xc": ("w3", "l3", "m3d", "alpha", "m7"),
    "nf": ("m8", "w6", "l6", "m6", "w7", "l7", "m7", "ksp"),
}


def suggest_one(trial, name):
    low, high, kind = RANGES[name]
    if kind == "float":
        return trial.suggest_float(name, low, high)
    if kind == "even":
        return trial.suggest_int(name, low, high, step=2)
    return trial.suggest_int(name, low, high)


def netlist_params(topology, values):
    """Subcircuit parameters from the study's: the cross-coupled share becomes a finger count"""
    params = dict(values)
    if topology == "xc":
        params["m3x"] = int(params.pop("alpha") * params["m3d"])
    return params


def suggest(trial):
    topology = trial.suggest_categorical("topology", TOPOLOGIES)
    values = {name: suggest_one(trial, name) for name in COMMON + OWN[topology]}
    return topology, netlist_params(topology, values)

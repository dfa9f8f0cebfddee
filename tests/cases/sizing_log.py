"""A passing ngspice log of one study run, for the sizing tests"""

GOOD = {
    "idd_ma": [0.8],
    "vocm_v": [0.55],
    "gain_db": [80.0, 81.0, 82.0, 83.0, 84.0, 85.0, 86.0, 87.0, 88.0],
    "beta": [0.25],
    "cin_ff": [50.0],
    "crossover_mhz": [100.0],
    "pm_deg": [70.0],
    "settle_ns": [15.0, 16.0],
    "noise_uvrms": [100.0],
    "vocm_error_mv": [1.0, 2.0, 3.0, 4.0, 5.0, 4.0, 3.0, 2.0, 1.0],
    "alpha": [3.0],
    "delta": [0.7],
    "pair_margin_v": [0.2],
    "tail_margin_v": [0.2],
    "pair_ic": [5.0],
    "tran_points": [1000.0],
}


def log(**changes):
    """An ngspice log with every figure, its noise lines and the changed figures"""
    values = dict(GOOD, **changes)
    lines = ["Circuit: opamp", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Note: no compatibility mode selected"]
    for name, numbers in values.items():
        lines += [f"{name:<20}=  {number!r}" for number in numbers]
    lines += ["Total DRAM available = 31992.953125 MB.", "Stack = 0 bytes.", "ngspice-42 done"]
    return "\n".join(lines) + "\n"

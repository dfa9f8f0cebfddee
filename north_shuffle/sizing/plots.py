"""Bode plot of the loop gain at the five locked corners and the closed-loop step, as PNG

    python -m north_shuffle.sizing.plots --out doc/opamp [--ibias 8u]

The decks are the hold and settling benches with the chosen sizing of netlist/opamp.spice,
each with one line added that writes the waveform.
"""

import argparse
import os
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import corners, deck
from .choose import chosen_netlist

LOCKED = ("tt", "ss_cold_low", "ss_hot_low", "ff_hot_high", "ff_cold_high")


def run(folder, bench, after, write, corner, ibias):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(deck.SPICEINIT)
    body = deck.bench(bench)
    if after not in body:
        raise ValueError(f"{bench} has no line {after!r}")
    body = body.replace(after, after + "\n" + write, 1)
    path = folder / f"{Path(bench).stem}.sp"
    deck.write_deck(path, corners.by_name(corner), ibias, chosen_netlist(), body, os.environ["PDK_ROOT"])
    deck.run(path)
    return np.loadtxt(folder / "wave.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="doc/opamp")
    parser.add_argument("--ibias", default="8u")
    parser.add_argument("--work", default="build/sizing/plots")
    args = parser.parse_args(argv)
    out, work = Path(args.out), Path(args.work)
    out.mkdir(parents=True, exist_ok=True)

    # loop gain at each corner
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    for corner in LOCKED:
        data = run(work / corner, "opamp.sp", 'echo "pm_deg = $&pm_deg"', "wrdata wave.txt tmag tph", corner, args.ibias)
        frequency, gain, angle = data[:, 0], data[:, 1], data[:, 3]
        magnitude.semilogx(frequency, 20 * np.log10(gain), label=corner)
        phase.semilogx(frequency, angle, label=corner)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8)
    magnitude.set_title(f"Hold-phase loop gain, IBIAS {args.ibias}")
    figure.tight_layout()
    figure.savefig(out / "bode.png", dpi=120)

    # closed-loop step of the stage's sequences at tt
    data = run(work / "step", "opsettle.sp", "let res = v(lp) - v(ln)", "wrdata wave.txt res", "tt", args.ibias)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(data[:, 0] * 1e9, data[:, 1])
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("residue on the load (V)")
    axis.set_title(f"Closed-loop steps at tt, IBIAS {args.ibias}: -0.38, +0.38, +0.60, -0.60 V in")
    figure.tight_layout()
    figure.savefig(out / "step.png", dpi=120)


if __name__ == "__main__":
    main()

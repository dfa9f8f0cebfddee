"""Layout of one side's capacitor array: python cells/capdac.py OUT.gds"""

import sys

import gdstk

from north_shuffle.layout.centroid import DUMMY, TOP, CentroidArray
from north_shuffle.layout.shapes import label, place, write_gds

UNITS = ("C1", "C2", "C3", "C4")
# 700 fF a unit
PER_UNIT = 4
# 175 fF at typical, from the kit's cap_mim_m3_1 model
SIZE = 9.19
PORTS = {TOP: "SUM", DUMMY: "DUM", "C1": "B1", "C2": "B2", "C3": "B3", "C4": "B4"}


def build(per_unit=PER_UNIT):
    cell = gdstk.Cell("capdac")
    array = CentroidArray(UNITS, per_unit, SIZE, name="capdac_array")
    placed = place(cell, array, 0, 0)
    for pin, port in PORTS.items():
        label(cell, port, placed.pins[pin])
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python cells/capdac.py OUT.gds")
    write_gds(build(), sys.argv[1])


if __name__ == "__main__":
    main()

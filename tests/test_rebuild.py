"""Generators write the same GDS bytes on every run"""

import os
import struct
import subprocess
import sys
import time
from pathlib import Path

import gdstk
import pytest

from north_shuffle.layout.shapes import STAMP, write_gds

ROOT = Path(__file__).resolve().parents[1]
# cell: its generator, which names the comparator cells by the output file's stem
CELLS = {"bootstrap": "bootstrap", "comparator": "comparator", "comparator_225": "comparator",
         "comparator_75": "comparator", "capdac": "capdac"}
BGNLIB, BGNSTR = 0x0102, 0x0502


def generate(script, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "cells" / f"{script}.py"), str(out)], cwd=ROOT,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return out.read_bytes()


def records(data):
    """(record type, payload) of every record of a GDS stream."""
    at = 0
    while at < len(data):
        length, kind = struct.unpack(">HH", data[at:at + 4])
        assert length >= 4, f"a record of {length} bytes at {at}"
        yield kind, data[at + 4:at + length]
        at += length


def small_cell():
    inner = gdstk.Cell("inner")
    inner.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    top = gdstk.Cell("outer")
    top.add(gdstk.Reference(inner, (2, 0)))
    return top


@pytest.mark.parametrize("cell, script", CELLS.items())
def test_generator_writes_the_same_bytes_twice(cell, script, tmp_path):
    first = generate(script, tmp_path / "first" / f"{cell}.gds")
    second = generate(script, tmp_path / "second" / f"{cell}.gds")

    assert first == second
    assert [top.name for top in gdstk.read_gds(tmp_path / "first" / f"{cell}.gds").top_level()] == [cell]


def test_write_gds_a_second_apart(tmp_path):
    write_gds(small_cell(), tmp_path / "first.gds")
    time.sleep(1.1)
    write_gds(small_cell(), tmp_path / "second.gds")

    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()
    assert {cell.name for cell in gdstk.read_gds(tmp_path / "first.gds").cells} == {"inner", "outer"}


def test_library_and_cells_carry_the_stamp(tmp_path):
    write_gds(small_cell(), tmp_path / "small.gds")
    found = list(records((tmp_path / "small.gds").read_bytes()))

    # gdstk counts years from 1900; each record holds the modification time, then the access time
    stamp = (STAMP.year - 1900, STAMP.month, STAMP.day, STAMP.hour, STAMP.minute, STAMP.second) * 2
    assert found[1][0] == BGNLIB
    assert struct.unpack(">12h", found[1][1]) == stamp
    cells = [payload for kind, payload in found if kind == BGNSTR]
    assert len(cells) == 2
    assert all(struct.unpack(">12h", payload) == stamp for payload in cells)

import re
from pathlib import Path

from cells import make_trim

ROOT = Path(__file__).resolve().parent.parent


def units():
    return [line.split() for line in make_trim.netlist().splitlines() if line.startswith("xu")]


def test_committed_netlist_is_the_generator_output():
    assert (ROOT / "cells" / "sadmpd_trim.spice").read_text() == make_trim.netlist()


def test_segment_count():
    segments = units()
    assert len(segments) == 248
    assert sum(1 for fields in segments if fields[0].startswith("xu4_")) == 16 * 8
    assert all(fields[5:] == ["sg13_hv_pmos", "w=1.5u", "l=1u"] for fields in segments)


def test_each_column_is_its_own_series_stack():
    # the layout draws every column as one stack, so no inner node may join two columns
    columns = {}
    for name, drain, gate, source, bulk, *_ in units():
        bit, column, _ = map(int, re.fullmatch(r"xu(\d)_(\d+)_(\d)", name).groups())
        assert (gate, bulk) == ("vbp", "avdd")
        columns.setdefault((bit, column), []).append((source, drain))
    assert len(columns) == 31
    owners = {}
    for (bit, column), chain in columns.items():
        assert chain[0][0] == "avdd" and chain[-1][1] == f"a{bit}"
        for (_, drain), (source, _) in zip(chain, chain[1:]):
            assert drain == source
            assert owners.setdefault(drain, (bit, column)) == (bit, column), f"{drain} joins two columns"

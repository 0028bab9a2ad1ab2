from pathlib import Path

from cells import make_trim

ROOT = Path(__file__).resolve().parent.parent


def test_committed_netlist_is_the_generator_output():
    assert (ROOT / "cells" / "sadmpd_trim.spice").read_text() == make_trim.netlist()


def test_segment_count():
    units = [line for line in make_trim.netlist().splitlines() if line.startswith("xu")]
    assert len(units) == 248
    assert sum(1 for line in units if line.startswith("xu4_")) == 16 * 8

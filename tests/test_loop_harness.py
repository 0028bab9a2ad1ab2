"""The stb harness must wire the channel exactly as the top level does."""

from pathlib import Path

from sizing.netlist import subckt_lines

ROOT = Path(__file__).resolve().parent.parent


def test_loop_harness_matches_top_level_but_for_the_feedback_terminal():
    top = sorted(" ".join(line.split()) for line in subckt_lines(ROOT / "cells" / "sadmpd.spice", "sadmpd"))
    loop = sorted(" ".join(line.split()) for line in subckt_lines(ROOT / "benches" / "loop.inc", "sadmpd_loop"))
    assert [line.replace("xfb fbo pd", "xfb out pd") for line in loop] == top

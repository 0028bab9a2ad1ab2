"""The stb harness must wire the channel exactly as the top level does."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def body(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside and words and not line.startswith("*"):
            lines.append(words)
    if not lines:
        raise ValueError(f"no subcircuit {name} in {path}")
    # join continuation lines
    joined = []
    for words in lines:
        if words[0] == "+":
            joined[-1] += words[1:]
        else:
            joined.append(words)
    return sorted(" ".join(words) for words in joined)


def test_loop_harness_matches_top_level_but_for_the_feedback_terminal():
    top = body(ROOT / "cells" / "sadmpd.spice", "sadmpd")
    loop = body(ROOT / "benches" / "loop.inc", "sadmpd_loop")
    assert [line.replace("xfb fbo pd", "xfb out pd") for line in loop] == top

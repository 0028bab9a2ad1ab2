from pathlib import Path

import pytest

from layout.without_dummies import strip

CASE = Path(__file__).resolve().parent / "cases" / "extracted_with_dummies.spice"


def test_drops_only_devices_with_one_net_on_every_terminal():
    text, dropped = strip(CASE.read_text())
    assert dropped == 2
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    assert names == ["X1", "X3", "C0", "C1"]


def test_netlist_without_dummies_fails():
    text = CASE.read_text()
    clean = "\n".join(line for line in text.splitlines() if not line.startswith(("X0", "X2")))
    with pytest.raises(ValueError):
        strip(clean)


def test_continuation_lines_fail():
    with pytest.raises(ValueError):
        strip(CASE.read_text().replace(" w=1.5u l=1u", "\n+ w=1.5u l=1u", 1))

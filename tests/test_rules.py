import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from layout.rules import RuleError, measure

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_layouts.py"


@pytest.fixture(scope="module")
def cases():
    spec = importlib.util.spec_from_file_location("make_rule_layouts", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.write_cases(ROOT / "build" / "rule_cases")


def figures(path, check):
    _, results = measure(path, (check,))
    return {result.rule: result for result in results}


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# LU.b
# (case, farthest N+ point from a tie in um or None, passes)

LATCHUP = [
    ("lu_b_19", 19.0, True),
    ("lu_b_21", 21.0, False),
    ("lu_b_partly_out", 24.0, False),
    ("lu_b_worst_first", 18.0, True),
    ("lu_b_worst_last", 18.0, True),
    ("lu_b_well_tie", 21.0, False),
    ("lu_b_nplus_in_well", 19.0, True),
    ("lu_b_no_contact", None, False),
]


@pytest.mark.parametrize("name, distance, passes", LATCHUP)
def test_latchup(cases, name, distance, passes):
    result = figures(cases[name], "latchup")["LU.b"]
    assert result.passed == passes
    if distance is None:
        assert result.value_um is None
    else:
        assert result.value_um == pytest.approx(distance, abs=0.01)


def test_latchup_names_the_far_part(cases):
    # The kit's deck passes an N+ area that reaches into the 20 um halo at all; ours
    # flags the part beyond it.
    result = figures(cases["lu_b_partly_out"], "latchup")["LU.b"]
    assert len(result.violations) == 1
    assert "(21.000, -1.000) to (25.000, 1.000)" in result.violations[0]


# wide-metal spacing
# (case, rule, smallest space beside a wide line in um or None, passes)

SPACING = [
    ("m1_e_023", "M1.e", 0.23, True),
    ("m1_e_021", "M1.e", 0.21, False),
    ("m1_e_width_030", "M1.e", None, True),
    ("m1_e_short_run", "M1.e", None, True),
    ("m1_narrow", "M1.e", None, True),
    ("m1_e_worst_first", "M1.e", 0.21, False),
    ("m1_e_worst_last", "M1.e", 0.21, False),
    ("m1_e_hairpin", "M1.e", 0.21, False),
    *[(f"m{n}_e_025", f"M{n}.e", 0.25, True) for n in range(2, 6)],
    *[(f"m{n}_e_023", f"M{n}.e", 0.23, False) for n in range(2, 6)],
    ("m2_e_width_039", "M2.e", None, True),
    ("m1_f_061", "M1.f", 0.61, True),
    ("m1_f_059", "M1.f", 0.59, False),
    ("m3_f_061", "M3.f", 0.61, True),
    ("m3_f_059", "M3.f", 0.59, False),
    ("m1_f_short_run", "M1.f", None, True),
    ("m1_f_short_run", "M1.e", 0.30, True),
    ("tm2_br_51", "TM2.bR", 5.1, True),
    ("tm2_br_49", "TM2.bR", 4.9, False),
    ("tm2_narrow", "TM2.bR", None, True),
    ("tm2_br_short_run", "TM2.bR", None, True),
]


@pytest.mark.parametrize("name, rule, space, passes", SPACING)
def test_spacing(cases, name, rule, space, passes):
    results = figures(cases[name], "spacing")
    result = results[rule]
    assert result.passed == passes
    if space is None:
        assert result.value_um is None
    else:
        assert result.value_um == pytest.approx(space, abs=0.002)
    others = [other.rule for other in results.values() if other.rule != rule and not other.passed]
    assert not others


def test_both_sides_flag_only_the_close_one(cases):
    for name in ("m1_e_worst_first", "m1_e_worst_last"):
        result = figures(cases[name], "spacing")["M1.e"]
        assert len(result.violations) == 1
        assert "0.210 um" in result.violations[0]


# script verdicts

def test_script_passes_and_prints_figure(cases):
    run = run_script("--check", "spacing", cases["m1_e_023"])
    assert run.returncode == 0, run.stdout
    assert "m1_e_space_um = 0.230" in run.stdout


def test_script_fails_on_violation(cases):
    run = run_script("--check", "latchup", cases["lu_b_21"])
    assert run.returncode != 0
    assert "lu_b_um = 21.0" in run.stdout
    assert "LU.b violation" in run.stdout


def test_script_fails_when_one_file_fails(cases):
    run = run_script("--check", "spacing", cases["m1_e_023"], cases["m1_e_021"])
    assert run.returncode != 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError):
        measure(tmp_path / "absent.gds")
    run = run_script(tmp_path / "absent.gds")
    assert run.returncode != 0
    assert "cannot run" in run.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(RuleError):
        measure(path)
    assert run_script(path).returncode != 0


@pytest.mark.parametrize("check", ["latchup", "spacing"])
def test_file_without_layers_fails(cases, check):
    with pytest.raises(RuleError):
        measure(cases["no_layers"], (check,))
    run = run_script("--check", check, cases["no_layers"])
    assert run.returncode != 0
    assert "cannot run" in run.stdout


def test_two_top_cells_need_a_name(cases):
    with pytest.raises(RuleError):
        measure(cases["two_tops"], ("spacing",))
    name, results = measure(cases["two_tops"], ("spacing",), cell_name="case")
    assert name == "case"
    assert {result.rule: result for result in results}["M1.e"].value_um == pytest.approx(0.23, abs=0.002)
    assert run_script("--check", "spacing", cases["two_tops"]).returncode != 0


def test_metal_only_file_fails_latchup(cases):
    # every check runs by default, and LU.b has no Activ here
    run = run_script(cases["m1_e_023"])
    assert run.returncode != 0
    assert "no Activ" in run.stdout

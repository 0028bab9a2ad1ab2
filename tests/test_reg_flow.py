from pathlib import Path

import pytest

from benches import reg_flow
from benches.reg_flow import ReportError, route_violations, worst_slack
from flow import write_spice
from tests.cases.make_spef_case import spef_text

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_worst_slack_of_a_flow_report():
    slack = worst_slack(case("reg_flow_timing.rpt"))
    assert slack == {"setup_slack_ns": 8.8048, "hold_slack_ns": 0.1958}


def test_worse_corner_wins_in_either_order():
    assert worst_slack(case("reg_flow_timing_reversed.rpt")) == worst_slack(case("reg_flow_timing.rpt"))


def test_negative_slack_is_kept():
    text = "slow setup_slack_ns -0.25\nslow hold_slack_ns 0.1\nfast setup_slack_ns 1.5\nfast hold_slack_ns -0.03\n"
    assert worst_slack(text) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.03}


@pytest.mark.parametrize("name", ["reg_flow_timing_garbled.rpt", "reg_flow_timing_no_fast.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ReportError):
        worst_slack(case(name))


@pytest.mark.parametrize("text", [
    "",
    "slow setup_slack_ns 1\nslow setup_slack_ns 2\nslow hold_slack_ns 1\nfast setup_slack_ns 1\nfast hold_slack_ns 1\n",
    "slow setup_slack_ns nan\nslow hold_slack_ns 1\nfast setup_slack_ns 1\nfast hold_slack_ns 1\n",
    "slow setup_slack_ns 1e30\nslow hold_slack_ns 1\nfast setup_slack_ns 1\nfast hold_slack_ns 1\n",
    "typ setup_slack_ns 1\nslow setup_slack_ns 1\nslow hold_slack_ns 1\nfast setup_slack_ns 1\nfast hold_slack_ns 1\n",
])
def test_empty_repeated_or_untimed_report_fails(text):
    with pytest.raises(ReportError):
        worst_slack(text)


def test_route_violations_left():
    assert route_violations(case("reg_flow_route_left.json")) == 3
    assert route_violations(case("reg_flow_route.json")) == 0


@pytest.mark.parametrize("name", ["reg_flow_route_garbled.json", "reg_flow_route_no_count.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(ReportError):
        route_violations(case(name))


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        reg_flow.read(tmp_path / "6_reg_timing.rpt")


def fake_flow(reports):
    def run(work):
        for relative, name in reports.items():
            target = work / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(case(name))
    return run


TIMING = f"reports/{reg_flow.STAGES}/6_reg_timing.rpt"
ROUTE = f"logs/{reg_flow.STAGES}/5_2_route.json"


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reg_flow, "run_flow", fake_flow({TIMING: "reg_flow_timing.rpt", ROUTE: "reg_flow_route_left.json"}))
    assert reg_flow.main() == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 8.8048", "hold_slack_ns = 0.1958", "route_violations = 3"]


def test_bench_fails_without_route_metrics(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reg_flow, "run_flow", fake_flow({TIMING: "reg_flow_timing.rpt"}))
    assert reg_flow.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    def broken(work):
        raise ReportError("flow failed with exit code 2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reg_flow, "run_flow", broken)
    assert reg_flow.main() == 1


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert reg_flow.main() == 1


def test_failed_flow_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(ReportError):
        reg_flow.run_flow(tmp_path / "work")


# transistor netlist from the gate netlist

def spice_of(text, tmp_path, spef=None):
    gates = tmp_path / "gates.v"
    gates.write_text(text)
    out = tmp_path / "reg.spice"
    extra = []
    if spef is not None:
        wires = tmp_path / "wires.spef"
        wires.write_text(spef)
        extra = ["--spef", str(wires)]
    status = write_spice.main([str(gates), str(out), *extra])
    return status, out.read_text() if out.exists() else ""


def test_cells_take_the_kit_pin_order(tmp_path):
    status, text = spice_of(case("reg_flow_gates.v"), tmp_path)
    assert status == 0
    lines = text.splitlines()
    assert lines[1] == (".subckt sadmpd_reg rstb csb sclk sdi sdo gain trim5 trim4 trim3 trim2 trim1 trim0 "
                        "gain_out trim5_out trim4_out trim3_out trim2_out trim1_out trim0_out VDD VSS")
    assert "x_101_ word_0_ gain VDD VSS sg13g2_inv_1" in lines
    assert "xsel__MUX_ gain_out word_0_ w_0_ csb VDD VSS sg13g2_mux2_1" in lines
    assert "xshift_0___DFF_ w_0_ open_shift_0___DFF__Q_N sclk sdi rstb VDD VSS sg13g2_dfrbp_1" in lines
    assert "xtie sdo VDD VSS sg13g2_tielo" in lines


def test_used_subcircuits_are_copied_once(tmp_path):
    status, text = spice_of(case("reg_flow_gates.v"), tmp_path)
    definitions = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert definitions == ["sadmpd_reg", "sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_mux2_1", "sg13g2_tielo"]
    assert ".include" not in text


@pytest.mark.parametrize("old, new", [
    (".A(gain)", ".A()"),
    ("sg13g2_tielo tie", "sg13g2_nocell tie"),
    (".S(csb)", ".S(1'b0)"),
    (".S(csb)", ".S(csb), .Z(csb)"),
    (" input trim0;\n", ""),
    ("endmodule", "assign sdo = sdi;\nendmodule"),
])
def test_unusable_gate_netlist_fails(tmp_path, old, new):
    text = case("reg_flow_gates.v")
    assert old in text
    status, spice = spice_of(text.replace(old, new, 1), tmp_path)
    assert status == 1
    assert spice == ""


# routed wiring from the flow's SPEF

def wired_spice_of(spef, tmp_path):
    return spice_of(case("reg_flow_gates.v"), tmp_path, spef)


def test_each_net_gets_its_wiring(tmp_path):
    status, text = wired_spice_of(spef_text(), tmp_path)
    assert status == 0
    lines = text.splitlines()
    assert "cw_word_0_ word_0_ VSS 1.25f" in lines
    assert "cw_sclk sclk VSS 14.4f" in lines
    assert sum(1 for line in lines if line.startswith("cw_")) == 9
    assert lines.index("cw_sdo sdo VSS 0.2f") < lines.index(".ends sadmpd_reg")


def test_wiring_in_femtofarads_reads_the_same(tmp_path):
    spef = spef_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    spef = spef.replace("*D_NET *6 0.0144", "*D_NET *6 14.4")
    status, text = wired_spice_of(spef, tmp_path)
    assert status == 0
    assert "cw_sclk sclk VSS 14.4f" in text.splitlines()


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 HENRY"),
    ("*D_NET *6 0.0144", "*D_NET *6 lots"),
    ("*D_NET *6 0.0144", "*D_NET *6 -0.0144"),
    ("*D_NET *6 0.0144\n*END\n", ""),
    ("*9 sdo", "*9 sdo_far"),
])
def test_unusable_spef_fails(tmp_path, old, new):
    spef = spef_text()
    assert old in spef
    status, spice = wired_spice_of(spef.replace(old, new, 1), tmp_path)
    assert status == 1
    assert spice == ""


def test_spef_with_no_net_fails(tmp_path):
    spef = "\n".join(line for line in spef_text().splitlines() if not line.startswith("*D_NET"))
    status, spice = wired_spice_of(spef, tmp_path)
    assert status == 1

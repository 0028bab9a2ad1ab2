import hashlib
import json

import pytest

from sizing import offset_norm
from sizing.offset_norm import NormError, check_netlist, normalised, read_offset, read_sigma

PREDICTION = json.dumps({"sigma_mv": {"tt": 1.25, "ss_cold": 2.5}})
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
offset_mv = -2.0000000000e+00
Note: Simulation executed from .control section
"""


def test_known_answer_keeps_sign():
    assert normalised(LOG, PREDICTION, "tt") == pytest.approx(-1.6)


def test_corner_picks_its_own_sigma():
    assert normalised(LOG, PREDICTION, "ss_cold") == pytest.approx(-0.8)


def test_missing_offset_line():
    with pytest.raises(NormError):
        read_offset(LOG.replace("offset_mv = -2.0000000000e+00\n", ""))


def test_repeated_offset_line():
    with pytest.raises(NormError):
        read_offset(LOG + "offset_mv = 1.0\n")


@pytest.mark.parametrize("value", ["-2.0.0", "nan", "inf", "-"])
def test_garbled_offset(value):
    with pytest.raises(NormError):
        read_offset(LOG.replace("-2.0000000000e+00", value))


def test_missing_corner():
    with pytest.raises(NormError):
        read_sigma(PREDICTION, "ff_hot")


@pytest.mark.parametrize("text", ["", "{", json.dumps({"sigma_mv": {"tt": "x"}}),
                                  json.dumps({"sigma_mv": {"tt": 0}}), json.dumps({"sigma_mv": {"tt": -1.2}})])
def test_garbled_prediction(text):
    with pytest.raises(NormError):
        read_sigma(text, "tt")


def test_prediction_of_current_netlist(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* ota\n")
    record = {"netlist": "ota.spice", "netlist_sha256": hashlib.sha256(b"* ota\n").hexdigest()}
    check_netlist(json.dumps(record), tmp_path)
    netlist.write_text("* ota, resized\n")
    with pytest.raises(NormError):
        check_netlist(json.dumps(record), tmp_path)


def test_prediction_without_digest(tmp_path):
    with pytest.raises(NormError):
        check_netlist(PREDICTION, tmp_path)


def test_main_needs_its_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(NormError):
        offset_norm.main()


def test_main_without_log(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(NormError):
        offset_norm.main()


DRAWN_PREDICTION = json.dumps({"sigma_mv": {"tt": 1.25}, "sigma_mv_drawn": {"tt": 1.0}})
EXTRACTED_CELLS = "* The cells of bench offset\n* sadmpd_ota, extracted by Magic\n.subckt sadmpd_ota avdd avss\n.ends\n"
SCHEMATIC_CELLS = ("* The cells of bench offset\n.subckt sadmpd_ota avdd avss inp inn o1\n"
                   "xm1 iup inp cs cs sg13_hv_pmos w=260u l=0.8u ng=16\n.ends\n")


def test_extracted_ota_takes_the_drawn_prediction():
    assert offset_norm.drawn_ota(EXTRACTED_CELLS) is True
    assert normalised(LOG, DRAWN_PREDICTION, "tt", drawn=True) == pytest.approx(-2.0)


def test_schematic_ota_takes_the_schematic_prediction():
    assert offset_norm.drawn_ota(SCHEMATIC_CELLS) is False
    assert normalised(LOG, DRAWN_PREDICTION, "tt", drawn=False) == pytest.approx(-1.6)


def test_cells_without_the_ota():
    with pytest.raises(NormError):
        offset_norm.drawn_ota("* The cells of bench offset\n.subckt sadmpd_out a b\n.ends\n")


def test_drawn_prediction_missing():
    with pytest.raises(NormError):
        read_sigma(PREDICTION, "tt", drawn=True)


def test_main_without_cells(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(NormError, match="cells.spice"):
        offset_norm.main()


def test_ota_of_unknown_origin():
    # neither the extraction's note nor the schematic's pair instance: no guess is made
    with pytest.raises(NormError):
        offset_norm.drawn_ota("* The cells of bench offset\n.subckt sadmpd_ota a b\nX0 a b c d m\n.ends\n")

import math

import pytest

from benches import noise_share
from benches.noise_share import ShareError, shares

# Rf 30 uV in two units (18 and 24 uV), the reference's resistor 40 uV and the rest
# 60 sqrt(2) uV (60, 48 and 36 uV, one a switch of the feedback block), written as ngspice
# prints its noise summary: generators after each device, names with spaces for the OSDI
# resistor, a generator listed twice for PSP
TOTAL = math.sqrt(30 ** 2 + 40 ** 2 + 2 * 60 ** 2)
SUMMARY = f"""inoise_total = 1.0e-08
onoise_total = {TOTAL * 1e-6:.10e}
onoise_total_n.xdut.xfb.xr0_1.nr1 = 1.8000000000e-05
onoise_total_n.xdut.xfb.xr0_1.nr1_body 1/f noise = 1.0000000000e-07
onoise_total_n.xdut.xfb.xr0_1.nr1_body thermal noise = 1.7999000000e-05
onoise_total_n.xdut.xfb.xr0_2.nr1 = 2.4000000000e-05
onoise_total_n.xdut.xfb.xr0_2.nr1_body thermal noise = 2.4000000000e-05
onoise_total_n.xdut.xfb.xsp0.nsg13_hv_pmos = 3.6000000000e-05
onoise_total_n.xdut.xfb.xsp0.nsg13_hv_pmos_idid = 3.6000000000e-05
onoise_total_n.xdut.xota.x3.nsg13_hv_pmos = 6.0000000000e-05
onoise_total_n.xdut.xota.x3.nsg13_hv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xdut.xota.x3.nsg13_hv_pmos_flicker = 5.0000000000e-05
onoise_total_n.xdut.xota.x3.nsg13_hv_pmos_idid = 3.3000000000e-05
onoise_total_n.xdut.xout.x12.nr1 = 4.8000000000e-05
onoise_total_n.xdut.xout.x12.nr1_body thermal noise = 4.8000000000e-05
onoise_total_rref = 4.0000000000e-05
onoise_total_rref_1overf = 0.0000000000e+00
onoise_total_rref_thermal = 4.0000000000e-05
"""


def test_known_answer():
    result = shares(SUMMARY)
    assert result["rf"] == pytest.approx(30, rel=1e-6)
    assert result["ref"] == pytest.approx(40, rel=1e-6)
    assert result["amp"] == pytest.approx(60 * math.sqrt(2), rel=1e-6)


def test_doubled_source_is_caught():
    with pytest.raises(ShareError):
        shares(SUMMARY.replace("onoise_total_rref = 4.0", "onoise_total_rref = 8.0"))


def test_doubled_total_is_caught():
    with pytest.raises(ShareError):
        shares(SUMMARY.replace(f"onoise_total = {TOTAL * 1e-6:.10e}", f"onoise_total = {2 * TOTAL * 1e-6:.10e}"))


@pytest.mark.parametrize("prefix", ["onoise_total ", "onoise_total_rref", "onoise_total_n.xdut.xfb.xr0_"])
def test_missing_source(prefix):
    text = "\n".join(line for line in SUMMARY.splitlines() if not line.startswith(prefix))
    with pytest.raises(ShareError):
        shares(text)


@pytest.mark.parametrize("value", ["4.0.0e-05", "nan", "inf", "-4.0e-05", "x"])
def test_garbled_value(value):
    with pytest.raises(ShareError):
        shares(SUMMARY.replace("onoise_total_rref = 4.0000000000e-05", f"onoise_total_rref = {value}"))


def test_empty_summary():
    with pytest.raises(ShareError):
        shares("")


def test_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ShareError):
        noise_share.main()


def test_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_sources.txt").write_text(SUMMARY)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    noise_share.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rf_uv_rms"]) == pytest.approx(30, rel=1e-5)
    assert float(printed["amp_uv_rms"]) == pytest.approx(84.8528, rel=1e-5)

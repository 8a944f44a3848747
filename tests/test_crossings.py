"""Tests of the crossing runner"""

import pytest

from daylight_sense_cells.studies import crossings


@pytest.mark.parametrize("value, verdict", [(0.499, "fail"), (0.5, "pass"), (2.0, "pass"), (2.001, "fail"), (None, "fail")])
def test_bias_limits(value, verdict):
    assert crossings.judge("bias", value) == verdict


@pytest.mark.parametrize("value, verdict", [(19.99, "pass"), (20.0, "pass"), (20.01, "fail"), (None, "fail")])
def test_startup_limit(value, verdict):
    assert crossings.judge("startup", value) == verdict


def test_figures_are_read_and_garbage_is_not():
    text = "ib_na = 9.8e-01\ninj_pct = 2.1e-01\nib_na = nan\nt_ms = 1.2 ms\n"
    figures = crossings.parse_figures(text)
    assert figures["ib_na"] == pytest.approx(0.98)
    assert "t_ms" not in figures


def test_signed_corners_are_left_out():
    pairs = crossings.crossings()
    assert ("sf", "typ") in pairs and ("fs", "wcs") in pairs
    assert ("tt", "typ") not in pairs and ("ss", "wcs") not in pairs


def test_deck_names_the_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "dsc_bias.spice"
    netlist.write_text("* empty\n")
    text = crossings.deck_text("bias", "sf", "bcs", -40, 2.0, netlist)
    assert "mos_sf" in text and "res_bcs" in text and ".temp -40" in text and ".param vdd=2.0" in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        crossings.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.csv")])

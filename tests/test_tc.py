"""Tests of the resistor copies scaled by the kit's temperature coefficient, and of the tail check."""

from pathlib import Path

import pytest

from thamax import tc

CASES = Path(__file__).resolve().parent / "cases" / "tc"
KIT = CASES / "kit"


def test_coefficients_are_read_from_the_card():
    assert tc.body_coefficients(KIT) == (-1.0e-3, -1e-6, 2e-6, 25.0)


def test_a_card_without_the_sheet_term_fails():
    with pytest.raises(tc.TcError):
        tc.body_coefficients(CASES / "broken_kit")


def test_a_missing_card_fails():
    with pytest.raises(OSError):
        tc.body_coefficients(CASES / "nokit")


@pytest.mark.parametrize("corner, rs", [("high", 2500.0), ("low", 1500.0), (None, 2000.0)])
def test_sheet_resistance_at_each_resistor_corner(corner, rs):
    assert tc.sheet_resistance(corner, KIT) == rs


def test_factor_cold_with_high_resistors_and_hot_with_low():
    coefficients = tc.body_coefficients(KIT)
    cold = tc.body_factor(-20, 2500.0, coefficients)
    hot = tc.body_factor(85, 1500.0, coefficients)
    assert cold == pytest.approx(1 + 3.5e-3 * 45 + 2e-6 * 45 ** 2)
    assert hot == pytest.approx(1 - 2.5e-3 * 60 + 2e-6 * 60 ** 2)
    assert cold > 1 > hot


def test_factor_is_one_at_tnom():
    assert tc.body_factor(25, 2000.0, tc.body_coefficients(KIT)) == 1


def test_only_the_body_length_of_a_poly_resistor_is_scaled():
    line = "xrf sumin outn vss sky130_fd_pr__res_xhigh_po w=0.69 l=100.0592 $ 920 kOhm"
    scaled = tc.scaled_line(line, 1.1)
    assert "l=110.0592" in scaled and scaled.endswith("$ 920 kOhm") and "w=0.69" in scaled
    mos = "xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=12.2 l=4"
    assert tc.scaled_line(mos, 1.1) == mos


def test_a_poly_resistor_without_length_fails():
    with pytest.raises(tc.TcError):
        tc.scaled_line("xr a b vss sky130_fd_pr__res_xhigh_po w=0.69", 1.1)


def test_tail_voltages_from_a_raw_file():
    assert tc.tail_headroom(CASES / "settled.raw") == {"xa1tail": 0.428, "xcortail": 0.062}


def test_tail_check_fails_on_a_tail_out_of_saturation(tmp_path):
    folder = tmp_path / "slow_cold"
    folder.mkdir()
    (folder / "settled.raw").write_text((CASES / "settled.raw").read_text())
    assert tc.main(["tc", "tails", str(tmp_path), "slow_cold"]) == 1


def test_a_raw_file_without_the_tails_fails(tmp_path):
    raw = tmp_path / "settled.raw"
    raw.write_text((CASES / "settled.raw").read_text().replace("xota.cortail", "xota.other"))
    with pytest.raises(tc.TcError):
        tc.tail_headroom(raw)


def test_a_truncated_raw_file_fails(tmp_path):
    raw = tmp_path / "settled.raw"
    raw.write_text((CASES / "settled.raw").read_text().rsplit("0.062", 1)[0])
    with pytest.raises(tc.TcError):
        tc.tail_headroom(raw)

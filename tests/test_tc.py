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


def test_tail_deck_adds_an_operating_point_before_the_end():
    deck = tc.tail_deck((CASES / "settled.sp").read_text())
    assert deck.count(".end\n") == 1 and deck.rstrip().endswith(".end")
    assert deck.index(".nodeset") < deck.index(".control") < deck.index("op\n")
    assert "print v(xota.cortail) @m.xota.xcortail.msky130_fd_pr__nfet_01v8[vdsat]" in deck


def test_tail_headroom_from_a_log():
    found = tc.tail_headroom((CASES / "tails.log").read_text())
    assert found == {"xa1tail": (0.4268548, 0.1072236), "xcortail": (0.09793892, 0.1139645)}


def test_a_tail_under_its_vdsat_fails_the_check(tmp_path, monkeypatch):
    monkeypatch.setattr(tc, "check_tails", lambda folder: tc.tail_headroom((CASES / "tails.log").read_text()))
    assert tc.main(["tc", "tails", str(tmp_path), "slow_cold"]) == 1


def test_tails_in_saturation_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(tc, "check_tails", lambda folder: {"xa1tail": (0.43, 0.11), "xcortail": (0.15, 0.11)})
    assert tc.main(["tc", "tails", str(tmp_path), "slow_cold"]) == 0


def test_a_log_without_a_tail_fails():
    text = (CASES / "tails.log").read_text().replace("xota.cortail", "xota.other")
    with pytest.raises(tc.TcError):
        tc.tail_headroom(text)


def test_a_garbled_value_fails():
    text = (CASES / "tails.log").read_text().replace("1.139645e-01", "1.13x9645")
    with pytest.raises(tc.TcError):
        tc.tail_headroom(text)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        tc.check_tails(tmp_path)

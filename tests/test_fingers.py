# ==============================================================================
#  test_fingers.py  Merging of extracted MOS fingers
# ==============================================================================

from pathlib import Path

import pytest

from rigel import fingers

CASES = Path(__file__).parent / "cases"


def _devices(text):
    return {line.split()[0]: line for line in text.split("\n") if line[:1] in ("x", "X")}


def test_three_fingers_become_one_device_of_ng_3():
    merged = _devices(fingers.merge((CASES / "fingers.spice").read_text()))
    assert sorted(merged) == ["X0", "X3", "X4"]
    params = dict(word.split("=") for word in merged["X0"].split() if "=" in word)
    assert params["ng"] == "3"
    assert float(params["w"]) == pytest.approx(30e-6)
    assert float(params["ad"]) == pytest.approx(4e-12)
    assert float(params["as"]) == pytest.approx(5e-12)
    assert float(params["pd"]) == pytest.approx(13e-6)
    assert merged["X0"].split()[1:5] == ["a", "g", "vdd", "vdd"]


def test_other_gate_and_passives_pass_through():
    text = (CASES / "fingers.spice").read_text()
    merged = fingers.merge(text)
    assert "Cw0 a b 1.5e-15" in merged
    params = dict(word.split("=") for word in _devices(merged)["X3"].split() if "=" in word)
    assert params["ng"] == "1" and float(params["w"]) == pytest.approx(5e-6)


def test_missing_width_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge("X0 a g s b sg13_hv_nmos l=0.4u ad=1p as=1p pd=1u ps=1u")


def test_garbled_value_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge("X0 a g s b sg13_hv_nmos w=1x0u l=0.4u ad=1p as=1p pd=1u ps=1u")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])

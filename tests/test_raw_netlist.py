# ==============================================================================
#  test_raw_netlist.py  Raw-file reader and hierarchy walker
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from rigel import measure, netlist, raw

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
#  Raw files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tone.raw", "tone_ascii.raw"])
def test_raw_tone_known_answer(name):
    vectors = raw.read(CASES / name)
    time = vectors["time"]
    assert time[-1] == pytest.approx(4e-9)
    assert abs(measure.harmonic(time, vectors["v(in)"], 1e9, 1, cycles=3)) == pytest.approx(0.3, rel=1e-3)
    assert abs(measure.harmonic(time, vectors["v(mid)"], 1e9, 1, cycles=3)) == pytest.approx(0.15, rel=1e-3)
    assert measure.harmonic(time, vectors["v(mid)"], 1e9, 0, cycles=3) == pytest.approx(0.05, abs=1e-4)


def test_raw_binary_and_ascii_agree():
    binary, ascii = raw.read(CASES / "tone.raw"), raw.read(CASES / "tone_ascii.raw")
    assert np.allclose(binary["v(in)"], ascii["v(in)"], atol=1e-9)


def test_raw_cut_short_fails(tmp_path):
    for name in ("tone.raw", "tone_ascii.raw"):
        data = (CASES / name).read_bytes()
        cut = tmp_path / name
        cut.write_bytes(data[: len(data) // 2])
        with pytest.raises(raw.RawError):
            raw.read(cut)


def test_raw_garbled_header_fails(tmp_path):
    text = (CASES / "tone_ascii.raw").read_text().replace("No. Points: 801", "No. Points: many")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text)
    with pytest.raises(raw.RawError):
        raw.read(garbled)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        raw.read(tmp_path / "absent.raw")


# ------------------------------------------------------------------------------
#  Hierarchy
# ------------------------------------------------------------------------------

def test_walker_names_every_npn_as_ngspice_does():
    subcircuits, top = netlist.read([CASES / "hierarchy.sp"])
    pairs = netlist.collector_emitter_pairs(subcircuits, top)
    assert sorted(pairs) == [("xtop.xleft.xq1", "out", "xtop.tail"),
                             ("xtop.xqtail", "xtop.tail", "0"),
                             ("xtop.xright.xq1", "vdd", "xtop.tail")]


def test_walker_fails_on_a_wrong_port_count(tmp_path):
    deck = tmp_path / "wrong.sp"
    deck.write_text(f"wrong\n.include {CASES / 'hierarchy_cells.spice'}\nxtop out vdd pair_top\n.end\n")
    subcircuits, top = netlist.read([deck])
    with pytest.raises(netlist.NetlistError):
        netlist.devices(subcircuits, top)


def test_walker_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("missing\n.include absent_cells.spice\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read([deck])


def test_walker_keeps_the_case_of_include_paths(tmp_path):
    folder = tmp_path / "Mixed_Case"
    folder.mkdir()
    (folder / "Cells.spice").write_text((CASES / "hierarchy_cells.spice").read_text())
    deck = folder / "deck.sp"
    deck.write_text("deck\n.INCLUDE $ROOT/Cells.spice\nxtop out vdd 0 pair_top\n.end\n")
    subcircuits, top = netlist.read([deck], root=folder)
    assert len(netlist.collector_emitter_pairs(subcircuits, top)) == 3

# ==============================================================================
#  test_measure.py  Known answers for the measurement code
# ==============================================================================

import math

import numpy as np
import pytest

from rigel import measure

F0 = 2.45e9


def tone(amplitude, order=1, offset=0.0, phase=0.0, cycles=8, points=200):
    time = np.arange(cycles * points + 1) / (points * F0)
    return time, offset + amplitude * np.cos(2 * np.pi * order * F0 * time + phase)


# ------------------------------------------------------------------------------
#  Tones
# ------------------------------------------------------------------------------

def test_harmonic_amplitudes():
    time, first = tone(0.3, phase=0.7)
    _, third = tone(0.02, order=3)
    value = first + third + 0.1
    assert abs(measure.harmonic(time, value, F0, 1)) == pytest.approx(0.3, rel=1e-3)
    assert abs(measure.harmonic(time, value, F0, 3)) == pytest.approx(0.02, rel=1e-2)
    assert measure.harmonic(time, value, F0, 0) == pytest.approx(0.1, abs=1e-4)


def test_harmonic_rejects_short_or_garbled_records():
    time, value = tone(0.3, cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.harmonic(time, value, F0, 1, cycles=4)
    with pytest.raises(measure.MeasureError):
        measure.harmonic(time[::-1], value, F0, 1, cycles=1)
    with pytest.raises(measure.MeasureError):
        measure.harmonic(time[:-3], value, F0, 1, cycles=1)


def test_levels():
    assert measure.dbm(1.0, 50) == pytest.approx(10.0)
    assert measure.available_dbm(2.0, 100) == pytest.approx(10 * math.log10(5.0))
    assert measure.watts(10.0) == pytest.approx(0.01)
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0, 50)


# ------------------------------------------------------------------------------
#  Compression and efficiency
# ------------------------------------------------------------------------------

def compressing(levels):
    """20 dB of gain, falling 0.5 dB for each dB of drive above -10 dBm."""
    levels = np.asarray(levels, dtype=float)
    return levels + 20 - 0.5 * np.maximum(levels + 10, 0)


def test_compression_point_known_answer():
    levels = np.arange(-30.0, 1.0, 1.0)
    level_in, level_out = measure.compression_point(levels, compressing(levels))
    assert level_in == pytest.approx(-8.0)
    assert level_out == pytest.approx(11.0)


def test_compression_point_between_levels():
    levels = np.arange(-30.0, 1.0, 3.0)
    level_in, level_out = measure.compression_point(levels, compressing(levels))
    assert level_in == pytest.approx(-8.0)
    assert level_out == pytest.approx(11.0)


def test_compression_point_fails_without_compression_or_order():
    levels = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(levels, levels + 20)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(levels[::-1], levels[::-1] + 20)


def test_at_level_and_efficiency():
    assert measure.at_level([0, 10], [1.0, 3.0], 2.5) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.at_level([0, 10], [1.0, 3.0], 11)
    assert measure.efficiency_pct(10.0, 0.0, 0.036) == pytest.approx(25.0)
    assert measure.efficiency_pct(10.0, 0.0, 0.018) == pytest.approx(50.0)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(10.0, 0.0, 0.0)


# ------------------------------------------------------------------------------
#  Envelope and wake-up
# ------------------------------------------------------------------------------

def burst(start, cycles=800, points=32):
    """A 0.5 V tone that is off until `start`, then rises linearly over 100 ns."""
    time = np.arange(cycles * points + 1) / (points * F0)
    envelope = np.clip((time - start) / 100e-9, 0, 1)
    return time, 0.5 * envelope * np.sin(2 * np.pi * F0 * time)


def test_cycle_power_of_a_steady_tone():
    time, value = tone(1.0, cycles=20, points=64)
    _, power = measure.cycle_power(time, value, F0, 50, start=0.0)
    assert power == pytest.approx(np.full(power.size, 0.01), rel=1e-3)


def test_settling_time_known_answer():
    time, value = burst(start=50e-9)
    ends, power = measure.cycle_power(time, value, F0, 50, start=20e-9)
    wake, final = measure.settling_time(ends, power, start=20e-9)
    # Within 1 dB once the envelope passes 10**(-1/20) = 0.891 of final
    assert wake == pytest.approx(30e-9 + 89.1e-9, abs=0.6e-9)
    assert final == pytest.approx(0.25 / 100, rel=1e-2)


def test_settling_time_fails_on_a_record_that_never_settles_or_never_wakes():
    time, value = burst(start=250e-9, cycles=900)
    ends, power = measure.cycle_power(time, value, F0, 50, start=0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(ends, power, start=0.0, final_cycles=600)
    steady_time, steady = tone(0.5, cycles=200, points=32)
    ends, power = measure.cycle_power(steady_time, steady, F0, 50, start=0.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(ends, power, start=0.0)


def test_crossing_direction():
    time = np.linspace(0, 4e-9, 401)
    ramp = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 0, 1.2, 0])
    assert measure.crossing(time, ramp, 0.6, rising=True) == pytest.approx(1.5e-9, abs=1e-12)
    assert measure.crossing(time, ramp, 0.6, rising=False) == pytest.approx(2.5e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, ramp, 1.5)


# ------------------------------------------------------------------------------
#  Device stress
# ------------------------------------------------------------------------------

def test_peak_difference_picks_the_worst_in_either_order():
    vectors = {"v(c1)": np.array([1.0, 1.4, 1.1]), "v(c2)": np.array([0.9, 1.2, 1.55]), "v(e2)": np.array([0.0, 0.1, 0.05])}
    pairs = [("q1", "c1", "0"), ("q2", "c2", "e2")]
    assert measure.peak_difference(vectors, pairs) == (pytest.approx(1.5), "q2")
    assert measure.peak_difference(vectors, pairs[::-1]) == (pytest.approx(1.5), "q2")
    vectors["v(e2)"] = np.array([0.0, 0.3, 0.3])
    assert measure.peak_difference(vectors, pairs) == (pytest.approx(1.4), "q1")
    assert measure.peak_difference(vectors, pairs[::-1]) == (pytest.approx(1.4), "q1")


def test_least_difference_picks_the_lowest_in_either_order():
    vectors = {"v(c1)": np.array([1.0, 0.4, 1.1]), "v(c2)": np.array([0.9, 0.6, 0.5]), "v(e2)": np.array([0.0, 0.1, 0.3])}
    pairs = [("q1", "c1", "0"), ("q2", "c2", "e2")]
    assert measure.peak_difference(vectors, pairs, lowest=True) == (pytest.approx(0.2), "q2")
    assert measure.peak_difference(vectors, pairs[::-1], lowest=True) == (pytest.approx(0.2), "q2")
    vectors["v(c1)"] = np.array([1.0, 0.15, 1.1])
    assert measure.peak_difference(vectors, pairs, lowest=True) == (pytest.approx(0.15), "q1")
    assert measure.peak_difference(vectors, pairs[::-1], lowest=True) == (pytest.approx(0.15), "q1")


def test_peak_difference_fails_on_a_missing_node():
    with pytest.raises(measure.MeasureError):
        measure.peak_difference({"v(c1)": np.ones(3)}, [("q1", "c1", "e1")])
    with pytest.raises(measure.MeasureError):
        measure.peak_difference({}, [])


# ------------------------------------------------------------------------------
#  Two-ports
# ------------------------------------------------------------------------------

def test_stability_mu_known_answer():
    matrix = np.array([[[0.5, 0.1], [2.0, 0.5]]], dtype=complex)
    assert measure.stability_mu(matrix)[0] == pytest.approx(0.75 / 0.675)
    swapped = np.array([[[0.5, 2.0], [0.1, 0.5]]], dtype=complex)
    assert measure.stability_mu(swapped)[0] == pytest.approx(0.75 / 0.675)
    unstable = np.array([[[0.5, 0.4], [4.0, 0.5]]], dtype=complex)
    assert measure.stability_mu(unstable)[0] < 1


def test_scattering_recovers_a_known_matrix():
    known = np.array([[0.2 + 0.1j, 0.05], [3.0 - 1.0j, -0.3j]])

    def excitation(incident):
        reflected = known @ incident
        return [(np.array([incident[port]]), np.array([reflected[port]])) for port in range(2)]

    found = measure.scattering(excitation(np.array([1.0, 0.0])), excitation(np.array([0.0, 1.0])))
    assert found[0] == pytest.approx(known)


def test_waves_of_a_matched_port():
    incident, reflected = measure.waves(1.0, 1.0 / 50, 50)
    assert reflected == pytest.approx(0.0)
    assert incident == pytest.approx(1 / math.sqrt(50))


def test_at_frequency_interpolates_and_refuses_outside():
    frequencies = np.array([1e9, 2e9, 4e9])
    values = np.array([1.0, 2.0 + 2j, 4.0])
    assert measure.at_frequency(frequencies, values, 2e9) == pytest.approx(2.0 + 2j)
    with pytest.raises(measure.MeasureError):
        measure.at_frequency(frequencies, values, 5e9)


# ------------------------------------------------------------------------------
#  Drive steps
# ------------------------------------------------------------------------------

def step_record(levels, cycles=60):
    """Per-cycle power of steps at 1 ns a cycle: each level holds for `cycles` cycles."""
    power = np.concatenate([np.full(cycles, level) for level in levels])
    ends = 1e-9 * (np.arange(power.size) + 1)
    return ends, power


@pytest.mark.parametrize("where", [2, 7])
def test_overshoot_rising_and_dip_falling(where):
    ends, power = step_record([1.0, 4.0, 2.0])
    power[60 + where] = 4.0 * 10 ** 0.2
    power[120 + where] = 2.0 / 10 ** 0.3
    overshoot, final = measure.overshoot_db(ends, power, 60.5e-9, 120.5e-9, rising=True)
    assert overshoot == pytest.approx(2.0, abs=1e-9)
    assert final == pytest.approx(4.0)
    dip, final = measure.overshoot_db(ends, power, 120.5e-9, 180.5e-9, rising=False)
    assert dip == pytest.approx(3.0, abs=1e-9)
    assert final == pytest.approx(2.0)


def test_overshoot_is_zero_for_a_monotone_step():
    ends, power = step_record([1.0, 4.0])
    power[60:70] = np.linspace(1.5, 4.0, 10)
    assert measure.overshoot_db(ends, power, 60.5e-9, 120.5e-9, rising=True)[0] == 0.0
    assert measure.overshoot_db(ends, power, 60.5e-9, 120.5e-9, rising=False)[0] == pytest.approx(10 * math.log10(4 / 1.5))


def test_overshoot_rejects_short_or_dead_steps():
    ends, power = step_record([1.0, 4.0], cycles=15)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_db(ends, power, 15.5e-9, 30.5e-9)
    ends, power = step_record([1.0, 4.0])
    power[65] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.overshoot_db(ends, power, 60.5e-9, 120.5e-9, rising=False)

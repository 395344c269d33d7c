# ==============================================================================
#  measure.py  RF, power and timing measurements of rigel-drive
# ==============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Tones
# ------------------------------------------------------------------------------

def resample(time, value, frequency, cycles, points=64, end=None):
    """Whole periods of a waveform ending at `end` (default: the last sample), on a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("a waveform needs equal numbers of times and values, two at least")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the times do not increase")
    stop = time[-1] if end is None else end
    start = stop - cycles / frequency
    if start < time[0] - 1e-6 / frequency or stop > time[-1] + 1e-6 / frequency:
        raise MeasureError(f"{cycles} cycles ending at {stop:.4g} s do not fit in the record")
    grid = start + np.arange(cycles * points) / (points * frequency)
    return np.interp(grid, time, value)


def harmonic(time, value, frequency, order=1, cycles=4, points=64, end=None):
    """Complex peak amplitude of one harmonic over whole cycles; order 0 gives the mean."""
    samples = resample(time, value, frequency, cycles, points, end)
    if order * 2 >= points:
        raise MeasureError(f"harmonic {order} needs more than {points} points a cycle")
    spectrum = np.fft.rfft(samples) / samples.size
    return spectrum[0].real if order == 0 else 2 * spectrum[order * cycles]


def dbm(peak_volts, ohms):
    power = abs(peak_volts) ** 2 / (2 * ohms)
    if power <= 0:
        raise MeasureError("no power, so no level in dBm")
    return 10 * math.log10(power / 1e-3)


def watts(level_dbm):
    return 1e-3 * 10 ** (level_dbm / 10)


def available_dbm(open_circuit_peak, source_ohms):
    """Available power of a source with its open-circuit peak voltage and its resistance."""
    return dbm(open_circuit_peak, 4 * source_ohms)


# ------------------------------------------------------------------------------
#  Compression
# ------------------------------------------------------------------------------

def compression_point(input_dbm, output_dbm, small_signal_points=2, drop_db=1.0):
    """Input and output level at which the gain falls drop_db below its small-signal value."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.size != output_dbm.size or input_dbm.size < small_signal_points + 1:
        raise MeasureError("a sweep needs equal input and output lists, longer than its small-signal part")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("the input levels must rise")
    gain = output_dbm - input_dbm
    drop = gain[:small_signal_points].mean() - gain
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise MeasureError(f"the gain never falls {drop_db} dB within the sweep")
    upper = beyond[0]
    if upper < small_signal_points:
        raise MeasureError("the gain is already compressed in the small-signal part of the sweep")
    share = (drop_db - drop[upper - 1]) / (drop[upper] - drop[upper - 1])
    level_in = input_dbm[upper - 1] + share * (input_dbm[upper] - input_dbm[upper - 1])
    level_out = output_dbm[upper - 1] + share * (output_dbm[upper] - output_dbm[upper - 1])
    return level_in, level_out


def at_level(levels, values, level):
    """A figure interpolated to one input level of a sweep."""
    levels = np.asarray(levels, dtype=float)
    if not levels[0] <= level <= levels[-1]:
        raise MeasureError(f"level {level:.3g} lies outside the sweep")
    return float(np.interp(level, levels, np.asarray(values, dtype=float)))


def efficiency_pct(output_dbm, input_dbm, supply_watts):
    """Power-added efficiency in percent."""
    if supply_watts <= 0:
        raise MeasureError("the supplies deliver no power")
    return 100 * (watts(output_dbm) - watts(input_dbm)) / supply_watts


# ------------------------------------------------------------------------------
#  Envelope and wake-up
# ------------------------------------------------------------------------------

def cycle_power(time, value, frequency, ohms, start, points=32):
    """Mean power of each whole cycle from `start` to the end of the record: (cycle ends, watts)."""
    time = np.asarray(time, dtype=float)
    cycles = int(math.floor((time[-1] - start) * frequency + 1e-9))
    if cycles < 2:
        raise MeasureError("fewer than two whole cycles after the start")
    samples = resample(time, value, frequency, cycles, points, end=start + cycles / frequency)
    power = (samples.reshape(cycles, points) ** 2).mean(axis=1) / ohms
    ends = start + (np.arange(cycles) + 1) / frequency
    return ends, power


def settling_time(ends, power, start, tolerance_db=1.0, final_cycles=64):
    """Time from `start` to the end of the last cycle whose power lies outside the final power by more than tolerance_db."""
    ends = np.asarray(ends, dtype=float)
    power = np.asarray(power, dtype=float)
    if ends.size <= final_cycles:
        raise MeasureError(f"the record has {ends.size} cycles, not more than the {final_cycles} that set the final power")
    final = power[-final_cycles:].mean()
    if final <= 0:
        raise MeasureError("no final power")
    ratio_db = 10 * np.log10(np.maximum(power, final * 1e-12) / final)
    outside = np.nonzero(np.abs(ratio_db) > tolerance_db)[0]
    if outside.size == 0:
        raise MeasureError("the power is within tolerance from the first cycle, so the record shows no wake-up")
    if outside[-1] >= ends.size - final_cycles:
        raise MeasureError("the power is still outside tolerance in the final cycles")
    return ends[outside[-1]] - start, final


def overshoot_db(ends, power, start, stop, rising=True, final_cycles=20):
    """How far the per-cycle power of one drive step goes past its final level, in dB, never below 0.

    The step lies between `start` and `stop`; its final level is the mean of its last final_cycles cycles.
    A rising step is judged by its highest cycle, a falling one by its lowest.
    """
    ends = np.asarray(ends, dtype=float)
    power = np.asarray(power, dtype=float)
    inside = (ends > start) & (ends <= stop)
    if inside.sum() <= final_cycles:
        raise MeasureError(f"the step holds {inside.sum()} cycles, not more than the {final_cycles} that set its final level")
    segment = power[inside]
    final = segment[-final_cycles:].mean()
    if final <= 0 or segment.min() <= 0:
        raise MeasureError("a cycle of the step carries no power")
    excess = segment.max() / final if rising else final / segment.min()
    return max(10 * math.log10(excess), 0.0), final


def crossing(time, value, level, rising=True, after=None):
    """First time that a waveform crosses a level in the given direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    sign = 1 if rising else -1
    mask = (sign * value[:-1] < 0) & (sign * value[1:] >= 0)
    if after is not None:
        mask &= time[1:] > after
    hits = np.nonzero(mask)[0]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g}")
    index = hits[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
#  Device stress
# ------------------------------------------------------------------------------

def peak_difference(vectors, pairs, lowest=False):
    """Largest v(high) - v(low) over every named pair, or the least one: (volts, pair name). Ground is named '0'."""
    if not pairs:
        raise MeasureError("no device to judge")
    sign = -1 if lowest else 1
    worst, name = -math.inf, None
    for device, high, low in pairs:
        difference = sign * (_node(vectors, high) - _node(vectors, low))
        peak = float(np.max(difference))
        if peak > worst:
            worst, name = peak, device
    return sign * worst, name


def _node(vectors, node):
    if node == "0":
        return 0.0
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"the node {node} was not saved")


# ------------------------------------------------------------------------------
#  Two-ports
# ------------------------------------------------------------------------------

def waves(volts, amps, ohms):
    """Incident and reflected power waves of a port, with the current taken into the port."""
    root = math.sqrt(ohms)
    return (volts + ohms * amps) / (2 * root), (volts - ohms * amps) / (2 * root)


def scattering(forward, reverse):
    """S-matrices [f, 2, 2] from two excitations, each a pair of ports given as (a, b) arrays."""
    (a1f, b1f), (a2f, b2f) = forward
    (a1r, b1r), (a2r, b2r) = reverse
    incident = np.array([[a1f, a1r], [a2f, a2r]]).transpose(2, 0, 1)
    reflected = np.array([[b1f, b1r], [b2f, b2r]]).transpose(2, 0, 1)
    if np.any(np.abs(np.linalg.det(incident)) < 1e-30):
        raise MeasureError("the two excitations are not independent")
    return reflected @ np.linalg.inv(incident)


def stability_mu(matrices):
    """Edwards-Sinsky stability factor of each S-matrix; above 1 is unconditionally stable."""
    s11, s12, s21, s22 = matrices[:, 0, 0], matrices[:, 0, 1], matrices[:, 1, 0], matrices[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def at_frequency(frequencies, values, frequency):
    """A complex quantity interpolated on a logarithmic frequency axis."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:.4g} Hz lies outside the sweep")
    axis = np.log(frequencies)
    point = math.log(frequency)
    return np.interp(point, axis, np.real(values)) + 1j * np.interp(point, axis, np.imag(values))


def db(value):
    return 20 * math.log10(abs(value))

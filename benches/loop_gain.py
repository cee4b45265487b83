#!/usr/bin/env python3
"""Loop bench phase margins"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wrdata import MeasurementError, column, read_wrdata

AC_DATA = "loop_ac.data"
AC_COLUMNS = ["frequency", "series_ratio", "series_ratio", "shunt_ratio", "shunt_ratio"]
TONE_DATA = "loop_tones.data"
DECK_LOG = "run.log"
FOLLOWER_MARGIN = "follower_phase_margin"
FOLLOWER_LEVELS = 2
HELD_ERROR = "held_x0_error_mv"
TONE_CHECK = "SIGNOFF_TONE_CHECK"

# The held state is the point that the transient still settles toward 3 ns into the race
# (15 mV away at ss_cold, under 0.1 mV at tt).
HELD_LIMIT_MV = 30
MIN_POINTS = 10
TONE_LIMIT_DEG = 5

WINDOW = 200e-9
MAX_FREQUENCY = 1e9
TONE_SHARE = 0.1
MIN_TONES = 3


# Tian's loop gain

def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the load-side voltage over the series injection and the driver-to-load
    probe current over the shunt injection; positive at DC for negative feedback."""
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    if np.any(np.abs(1 + current_ratio) < 1e-15):
        raise MeasurementError("the shunt injection gives no loop gain")
    share = -current_ratio / (1 + current_ratio)
    denominator = voltage_ratio * (share + 1) - 1
    if np.any(np.abs(denominator) < 1e-15):
        raise MeasurementError("the two injections give no loop gain")
    return (-(voltage_ratio + 1) * share - voltage_ratio) / denominator


# AC runs

def read_ac(path):
    """Frequencies and the two complex ratios that the deck wrote with wrdata."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no simulation data in {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != AC_COLUMNS:
        raise MeasurementError(f"{path.name}: the columns are not {' '.join(AC_COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(AC_COLUMNS):
            raise MeasurementError(f"{path.name}:{number}: {len(words)} values, {len(AC_COLUMNS)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path.name}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path.name}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasurementError(f"{path.name} holds {len(rows)} frequencies, fewer than {MIN_POINTS}")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path.name}: the frequencies do not rise from above zero")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def unwrapped_phase(gain):
    """Phase in degrees, continuous from the lowest frequency, where it lies in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(gain)))


def crossings(frequency, magnitude, phase):
    """(frequency, phase margin) at each place where the loop gain passes 1, either way, with
    the phase in degrees continuous from DC."""
    found = []
    for index in range(len(frequency) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low - 1) * (high - 1) > 0 or low == high:
            continue
        share = math.log(low) / (math.log(low) - math.log(high))
        at = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        found.append((at, 180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return found


@dataclass
class ExtractorLoop:
    dc_gain: float
    peak: float
    peak_frequency: float
    crossing: float | None
    margin: float | None


def extractor_loop(frequency, gain):
    """The loop's DC gain (negative for positive feedback), its peak, and the crossing with the
    least margin. Positive feedback of more than 1 at DC gives -180 deg and no crossing; a gain
    under 1 everywhere gives neither."""
    magnitude = np.abs(gain)
    if magnitude[-1] >= 1:
        raise MeasurementError(f"the loop gain is still {magnitude[-1]:.3g} at "
                               f"{frequency[-1] / 1e9:.3g} GHz, the end of the sweep")
    positive = abs(math.degrees(np.angle(gain[0]))) > 90
    dc_gain = -magnitude[0] if positive else magnitude[0]
    peak = int(np.argmax(magnitude))
    result = ExtractorLoop(dc_gain, magnitude[peak], frequency[peak], None, None)
    if positive and magnitude[0] >= 1:
        result.margin = -180.0
        return result
    found = crossings(frequency, magnitude, unwrapped_phase(gain))
    if found:
        result.crossing, result.margin = min(found, key=lambda point: point[1])
    return result


def interpolated(frequency, gain, at):
    """Loop gain at the given frequencies, interpolated in log frequency, log gain and phase."""
    scale = np.log(frequency)
    magnitude = np.exp(np.interp(np.log(at), scale, np.log(np.abs(gain))))
    phase = np.interp(np.log(at), scale, unwrapped_phase(gain))
    return magnitude * np.exp(1j * np.radians(phase))


# tone check

def analysis_window(time):
    """First index, length and step of the last WINDOW of the record, on a uniform grid."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3:
        raise MeasurementError("the record is too short")
    step = (time[-1] - time[0]) / (len(time) - 1)
    count = int(round(WINDOW / step))
    if count < 8 or count > len(time):
        raise MeasurementError(f"the record holds less than the {WINDOW * 1e9:g} ns window")
    first = len(time) - count
    if np.any(np.abs(np.diff(time[first:]) - step) > 0.01 * step):
        raise MeasurementError("the record is not on a uniform time grid")
    return first, count, step


def phasors(values, first, count, bins):
    """Complex amplitude of the window's DFT bins."""
    window = np.asarray(values, dtype=float)[first:first + count]
    index = np.arange(count)
    basis = np.exp(-2j * np.pi * np.outer(bins, index) / count)
    return 2 * basis @ window / count


def detrended(values, first, count, bins):
    """The window less a mean and a line fitted jointly with the tones, so that a slow drift of
    the state does not leak into the lowest tones."""
    window = np.asarray(values, dtype=float)[first:first + count]
    index = np.arange(count)
    columns = [np.ones(count), index - (count - 1) / 2]
    for k in bins:
        columns += [np.cos(2 * np.pi * k * index / count), np.sin(2 * np.pi * k * index / count)]
    basis = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(basis, window, rcond=None)
    cleaned = window - basis[:, :2] @ fit[:2]
    return np.concatenate([np.zeros(first), cleaned])


def tone_bins(injected, first, count, step):
    """DFT bins of the window that carry the injected tones."""
    top = min(count // 2 - 1, int(MAX_FREQUENCY * count * step))
    candidates = np.arange(1, top + 1)
    amplitudes = np.abs(phasors(injected, first, count, candidates)) if top >= 1 else np.array([])
    if not len(amplitudes) or amplitudes.max() <= 0:
        raise MeasurementError("no tone found in the injected signal")
    found = candidates[amplitudes >= TONE_SHARE * amplitudes.max()]
    if len(found) < MIN_TONES:
        raise MeasurementError(f"only {len(found)} tones found in the injected signal")
    return found


def tone_loop(time, injected_voltage, voltage_response, injected_current, current_response):
    """Frequencies (Hz) of the tones and the loop gain at each."""
    first, count, step = analysis_window(time)
    bins = tone_bins(injected_voltage, first, count, step)
    voltage = phasors(injected_voltage, first, count, bins)
    current = phasors(injected_current, first, count, bins)
    if np.any(np.abs(voltage) == 0) or np.any(np.abs(current) == 0):
        raise MeasurementError("a tone is missing from one injection")
    voltage_ratio = phasors(detrended(voltage_response, first, count, bins), first, count, bins) / voltage
    current_ratio = phasors(detrended(current_response, first, count, bins), first, count, bins) / current
    return bins / (count * step), loop_gain(voltage_ratio, current_ratio)


# deck log

def deck_figures(path, name):
    """Every value that the deck printed under one name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no deck log in {path}")
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    values = []
    for line in path.read_text(errors="replace").splitlines():
        found = pattern.match(line)
        if not found:
            continue
        try:
            value = float(found.group(1))
        except ValueError:
            raise MeasurementError(f"{path.name}: {name} is not a number: {found.group(1)}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path.name}: {name} is {value}")
        values.append(value)
    return values


def follower_margins(path):
    """The output follower's phase margin at each winner level."""
    margins = deck_figures(path, FOLLOWER_MARGIN)
    if len(margins) != FOLLOWER_LEVELS:
        raise MeasurementError(f"{Path(path).name}: {len(margins)} follower margins, "
                               f"expected {FOLLOWER_LEVELS}")
    return margins


def held_error(path):
    """How far the held state's winning drain lies from the transient's (mV), within its bound."""
    values = deck_figures(path, HELD_ERROR)
    if len(values) != 1:
        raise MeasurementError(f"{Path(path).name}: {len(values)} values of {HELD_ERROR}, expected 1")
    if abs(values[0]) > HELD_LIMIT_MV:
        raise MeasurementError(f"the held state's winning drain is {values[0]:.1f} mV off the transient's, "
                               f"beyond {HELD_LIMIT_MV} mV, so the AC run is not about the compare state")
    return values[0]


# run

def tone_check_asked():
    value = os.environ.get(TONE_CHECK, "0")
    try:
        return float(value) > 0.5
    except ValueError:
        raise MeasurementError(f"{TONE_CHECK} is not a number: {value}") from None


def check_tones(folder, frequency, gain, loop):
    """Compare the tone method with the AC run, tone by tone and at the crossing."""
    path = Path(folder) / TONE_DATA
    print(f"loop_gain: tone check from {path}", flush=True)
    data = read_wrdata(path)
    time = data[next(iter(data))]
    tones, tone_gain = tone_loop(time, column(data, "injected_voltage"), column(data, "voltage_response"),
                                 column(data, "injected_current"), column(data, "current_response"))

    # align the tones' phase with the AC run's, which is continuous from DC
    ac_gain = interpolated(frequency, gain, tones)
    ac_phase = np.interp(np.log(tones), np.log(frequency), unwrapped_phase(gain))
    tone_phase = unwrapped_phase(tone_gain)
    tone_phase += 360 * np.round((ac_phase[0] - tone_phase[0]) / 360)
    for at, tone, phase, ac, reference in zip(tones, tone_gain, tone_phase, ac_gain, ac_phase):
        print(f"loop_gain: {at / 1e6:6.1f} MHz  tones |T| {abs(tone):8.4g} {phase:7.1f} deg  "
              f"AC |T| {abs(ac):8.4g} {reference:7.1f} deg", flush=True)

    # compare the margins
    if loop.crossing is None:
        raise MeasurementError("the AC run has no crossing, so the tone check cannot compare margins")
    found = crossings(tones, np.abs(tone_gain), tone_phase)
    if not found:
        raise MeasurementError("the tones show no crossing, so the tone check cannot compare margins")
    crossing, margin = min(found, key=lambda point: point[1])
    difference = margin - loop.margin
    print(f"tone_crossing_mhz = {crossing / 1e6:.4g}")
    print(f"tone_phase_margin = {margin:.4g}")
    print(f"tone_margin_difference = {difference:.3g}")
    if abs(difference) > TONE_LIMIT_DEG:
        raise MeasurementError(f"the tone method's margin is {difference:.1f} deg off the AC run's, "
                               f"beyond {TONE_LIMIT_DEG} deg")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; run this script through signoff")
    folder = Path(folder)

    # read the deck's figures
    followers = follower_margins(folder / DECK_LOG)
    error = held_error(folder / DECK_LOG)
    print(f"loop_gain: follower margins {followers[0]:.1f} and {followers[1]:.1f} deg, held state "
          f"{error:.1f} mV off the transient", flush=True)

    # take the extractor's loop gain
    path = folder / AC_DATA
    print(f"loop_gain: reading {path}", flush=True)
    frequency, series, shunt = read_ac(path)
    gain = loop_gain(series, shunt)
    phase = unwrapped_phase(gain)
    for decade in range(int(math.ceil(math.log10(frequency[0]))), int(math.log10(frequency[-1])) + 1):
        index = int(np.argmin(np.abs(np.log10(frequency) - decade)))
        print(f"loop_gain: {frequency[index]:9.3g} Hz  |T| {abs(gain[index]):9.4g}  "
              f"phase {phase[index]:7.1f} deg", flush=True)
    loop = extractor_loop(frequency, gain)
    print(f"extractor_dc_loop_gain = {loop.dc_gain:.4g}")
    print(f"extractor_peak_loop_gain = {loop.peak:.4g}")
    margins = list(followers)
    if loop.margin is None:
        print(f"loop_gain: no crossing, the extractor's loop gain stays under 1 (peak {loop.peak:.3g} at "
              f"{loop.peak_frequency / 1e6:.3g} MHz), so it cannot oscillate; the followers set the margin",
              flush=True)
    else:
        if loop.crossing is None:
            print(f"loop_gain: positive feedback at DC with a loop gain of {-loop.dc_gain:.3g}", flush=True)
        else:
            print(f"extractor_crossing_mhz = {loop.crossing / 1e6:.4g}")
        print(f"extractor_phase_margin = {loop.margin:.4g}")
        margins.append(loop.margin)

    # compare with the tones where asked
    if tone_check_asked():
        check_tones(folder, frequency, gain, loop)

    # judge the worst loop
    print(f"phase_margin = {min(margins):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        sys.exit(1)

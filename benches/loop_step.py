#!/usr/bin/env python3
"""saawta loop phase margin: the extractor from multi-tone injections (Tian's method), the
output follower from the deck's AC runs"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

from wrdata import MeasurementError, column, read_wrdata

DATA = "loop_step.data"
DECK_LOG = "run.log"
FOLLOWER_MARGIN = "follower_phase_margin"
FOLLOWER_LEVELS = 2
INJECTED_VOLTAGE = "injected_voltage"
VOLTAGE_RESPONSE = "voltage_response"
INJECTED_CURRENT = "injected_current"
CURRENT_RESPONSE = "current_response"

WINDOW = 200e-9
MAX_FREQUENCY = 1e9
TONE_SHARE = 0.1
MIN_TONES = 3


# phasors

def analysis_window(time):
    """Indices of the last WINDOW of the record, on its own uniform grid."""
    if len(time) < 3:
        raise MeasurementError("the record is too short")
    step = (time[-1] - time[0]) / (len(time) - 1)
    count = int(round(WINDOW / step))
    if count < 8 or count > len(time):
        raise MeasurementError(f"the record holds less than the {WINDOW * 1e9:g} ns window")
    first = len(time) - count
    for earlier, later in zip(time[first:], time[first + 1:]):
        if abs(later - earlier - step) > 0.01 * step:
            raise MeasurementError("the record is not on a uniform time grid")
    return first, count, step


def detrended(values, first, count, bins):
    """The window's samples less a mean and a line fitted jointly with the tones, so that a slow
    drift left by the reference run does not leak into the lowest tones. The tones sit on whole
    bins, so they are orthogonal to each other and to the mean, and only the line needs the joint
    fit."""
    window = values[first:first + count]
    middle = (count - 1) / 2
    mean = sum(window) / count
    centred = [value - mean for value in window]
    ramp = [index - middle for index in range(count)]
    norm = count / 2
    numerator = sum(r * y for r, y in zip(ramp, centred))
    denominator = sum(r * r for r in ramp)
    for k in bins:
        for basis in (math.cos, math.sin):
            wave = [basis(2 * math.pi * k * index / count) for index in range(count)]
            along_ramp = sum(w * r for w, r in zip(wave, ramp))
            numerator -= sum(w * y for w, y in zip(wave, centred)) * along_ramp / norm
            denominator -= along_ramp ** 2 / norm
    slope = numerator / denominator
    return [0.0] * first + [y - slope * r for y, r in zip(centred, ramp)]


def phasor(values, first, count, bin_index):
    """Complex amplitude of one DFT bin of the window."""
    total = 0j
    for offset in range(count):
        total += values[first + offset] * cmath.exp(-2j * math.pi * bin_index * offset / count)
    return 2 * total / count


def tones(injected, first, count, step):
    """Bins of the window that carry the injected tones."""
    top = min(count // 2 - 1, int(MAX_FREQUENCY * count * step))
    amplitudes = [abs(phasor(injected, first, count, k)) for k in range(1, top + 1)]
    if not amplitudes or max(amplitudes) <= 0:
        raise MeasurementError("no tone found in the injected signal")
    floor = TONE_SHARE * max(amplitudes)
    found = [k for k, amplitude in zip(range(1, top + 1), amplitudes) if amplitude >= floor]
    if len(found) < MIN_TONES:
        raise MeasurementError(f"only {len(found)} tones found in the injected signal")
    return found


# loop gain

def loop_gain(voltage_ratio, current_ratio):
    """Tian's loop gain from the load-side voltage over the series injection and the
    driver-to-load probe current over the shunt injection."""
    share = -current_ratio / (1 + current_ratio)
    denominator = voltage_ratio * (share + 1) - 1
    if abs(denominator) < 1e-15:
        raise MeasurementError("the two injections give no loop gain")
    return (-(voltage_ratio + 1) * share - voltage_ratio) / denominator


def measure(time, injected_voltage, voltage_response, injected_current, current_response):
    """Frequency (Hz) and loop gain of each tone."""
    first, count, step = analysis_window(time)
    bins = tones(injected_voltage, first, count, step)
    voltage_response = detrended(voltage_response, first, count, bins)
    current_response = detrended(current_response, first, count, bins)
    result = []
    for k in bins:
        voltage = phasor(injected_voltage, first, count, k)
        current = phasor(injected_current, first, count, k)
        if abs(voltage) == 0 or abs(current) == 0:
            raise MeasurementError(f"tone {k} is missing from one injection")
        voltage_ratio = phasor(voltage_response, first, count, k) / voltage
        current_ratio = phasor(current_response, first, count, k) / current
        result.append((k / (count * step), loop_gain(voltage_ratio, current_ratio)))
    return result


def margin(points):
    """Crossing frequency (Hz), gain (dB) at the lowest tone and phase margin (deg)."""
    frequencies = [frequency for frequency, _ in points]
    gains = [abs(value) for _, value in points]
    if min(gains) <= 0:
        raise MeasurementError("a tone has no loop gain")
    phases = []
    for _, value in points:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    if not -180 < phases[0] < 30:
        raise MeasurementError(f"the loop gain has phase {phases[0]:.0f} deg at the lowest tone, "
                               "so the feedback is positive")
    if gains[0] <= 1:
        raise MeasurementError(f"the loop gain is {gains[0]:.3g} at the lowest tone, below 1")
    crossing = None
    for index in range(len(points) - 1):
        if gains[index] >= 1 > gains[index + 1]:
            crossing = index
    if crossing is None:
        raise MeasurementError("the loop gain does not fall below 1 within the tones")
    low, high = crossing, crossing + 1
    share = math.log(gains[low]) / (math.log(gains[low]) - math.log(gains[high]))
    frequency = math.exp(math.log(frequencies[low])
                         + share * (math.log(frequencies[high]) - math.log(frequencies[low])))
    phase = phases[low] + share * (phases[high] - phases[low])
    return frequency, 20 * math.log10(gains[0]), 180 + phase


# follower margins from the deck

def follower_margins(path):
    """The output follower's phase margin at each winner level, as the deck printed them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no deck log in {path}")
    pattern = re.compile(rf"^\s*{FOLLOWER_MARGIN}\s*=\s*(\S+)\s*$")
    margins = []
    for line in path.read_text(errors="replace").splitlines():
        found = pattern.match(line)
        if not found:
            continue
        try:
            value = float(found.group(1))
        except ValueError:
            raise MeasurementError(f"{path.name}: {FOLLOWER_MARGIN} is not a number: "
                                   f"{found.group(1)}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path.name}: {FOLLOWER_MARGIN} is {value}")
        margins.append(value)
    if len(margins) != FOLLOWER_LEVELS:
        raise MeasurementError(f"{path.name}: {len(margins)} follower margins, "
                               f"expected {FOLLOWER_LEVELS}")
    return margins


# run

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; run this script through signoff")
    path = Path(folder) / DATA
    print(f"loop_step: reading {path}", flush=True)
    data = read_wrdata(path)
    time = data[next(iter(data))]
    points = measure(time, column(data, INJECTED_VOLTAGE), column(data, VOLTAGE_RESPONSE),
                     column(data, INJECTED_CURRENT), column(data, CURRENT_RESPONSE))
    for frequency, value in points:
        print(f"loop_step: {frequency / 1e6:6.1f} MHz  |T| {abs(value):9.4g}  "
              f"phase {math.degrees(cmath.phase(value)):7.1f} deg", flush=True)
    followers = follower_margins(Path(folder) / DECK_LOG)
    crossing, gain, extractor_margin = margin(points)
    print(f"extractor_crossing_mhz = {crossing / 1e6:.4g}")
    print(f"extractor_low_gain_db = {gain:.4g}")
    print(f"extractor_phase_margin = {extractor_margin:.4g}")

    # judge the worse of the two loops
    print(f"phase_margin = {min(followers + [extractor_margin]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop_step: {error}", file=sys.stderr)
        sys.exit(1)

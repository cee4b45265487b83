"""Tests of the extractor loop's phase-margin measurement"""

import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "loop_step.py"
sys.path.insert(0, str(ROOT / "benches"))

import loop_step  # noqa: E402

STEP = 20e-12
START = 65e-9
STOP = 300.1e-9
TONES = [5e6, 10e6, 15e6, 20e6, 40e6, 60e6, 80e6, 100e6, 120e6, 140e6, 160e6, 200e6, 240e6, 300e6]
VOLTAGE = 0.3e-3
CURRENT = 20e-9


class Loop:
    """A transconductance g/(1 + s/pole) from the load side x into the driver side a, each
    side an RC to ground; the loop gain is g Z_a Z_x / (Z_a + Z_x)."""

    def __init__(self, g, pole, driver=(50e3, 100e-15), load=(1e6, 50e-15)):
        self.g, self.pole, self.driver, self.load = g, pole, driver, load

    def impedances(self, frequency):
        s = 2j * math.pi * frequency
        z_a = self.driver[0] / (1 + s * self.driver[0] * self.driver[1])
        z_x = self.load[0] / (1 + s * self.load[0] * self.load[1])
        return s, z_a, z_x, self.g / (1 + s / (2 * math.pi * self.pole))

    def gain(self, frequency):
        _, z_a, z_x, g = self.impedances(frequency)
        return g * z_a * z_x / (z_a + z_x)

    def voltage_ratio(self, frequency):
        """Load-side voltage over the series voltage v(a) - v(x)."""
        _, z_a, z_x, g = self.impedances(frequency)
        return -1 / (z_a * (g + 1 / z_a + 1 / z_x))

    def current_ratio(self, frequency):
        """Probe current from a to x over the current injected into x."""
        _, z_a, z_x, g = self.impedances(frequency)
        return -(g + 1 / z_a) / (g + 1 / z_a + 1 / z_x)

    def margin(self):
        """Exact crossing and phase margin, by bisection on |T|."""
        low, high = 1e6, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return low, 180 + math.degrees(cmath.phase(self.gain(low)))


def record(loop, drift=True, current_sign=1):
    """Columns as the loop bench writes them: injections and the responses to them."""
    count = int(round((STOP - START) / STEP)) + 1
    time = [START + index * STEP for index in range(count)]
    columns = {name: [] for name in ("injected_voltage", "voltage_response",
                                     "injected_current", "current_response")}
    phases = [0.3 * k * k for k in range(len(TONES))]
    for t in time:
        tone = [math.sin(2 * math.pi * f * t - p) for f, p in zip(TONES, phases)]
        columns["injected_voltage"].append(VOLTAGE * sum(tone))
        columns["injected_current"].append(CURRENT * sum(tone))
        voltage = current = 0.0
        for f, p in zip(TONES, phases):
            for name, ratio, amplitude in (("v", loop.voltage_ratio(f), VOLTAGE),
                                           ("i", loop.current_ratio(f), CURRENT)):
                value = amplitude * abs(ratio) * math.sin(2 * math.pi * f * t - p + cmath.phase(ratio))
                if name == "v":
                    voltage += value
                else:
                    current += value
        if drift:
            # a residue of the reference run's drift, slow beside the window
            voltage += 2e-6 * (t - START) / (STOP - START)
        columns["voltage_response"].append(voltage)
        columns["current_response"].append(current_sign * current)
    return time, columns


def write(path, time, columns):
    names = list(columns)
    lines = [" time " + " ".join(names)]
    for index, t in enumerate(time):
        lines.append(f" {t:.9e} " + " ".join(f"{columns[name][index]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def run_script(folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            values[name.strip()] = float(value)
    return values


def analyse(loop, **options):
    time, columns = record(loop, **options)
    points = loop_step.measure(time, columns["injected_voltage"], columns["voltage_response"],
                               columns["injected_current"], columns["current_response"])
    return points, loop_step.margin(points)


# formulas

def test_tian_formula_returns_the_loop_gain():
    loop = Loop(2e-4, 80e6)
    for frequency in (1e6, 50e6, 300e6):
        print(f"loop gain from both ratios at {frequency / 1e6:g} MHz")
        found = loop_step.loop_gain(loop.voltage_ratio(frequency), loop.current_ratio(frequency))
        assert found == pytest.approx(loop.gain(frequency), rel=1e-9)


# recorded injections

@pytest.mark.parametrize("g, pole", [(1e-4, 60e6), (2e-4, 300e6)])
def test_known_loops_give_their_margin(g, pole):
    loop = Loop(g, pole)
    crossing, expected = loop.margin()
    print(f"loop g {g:g} S, pole {pole / 1e6:g} MHz: {expected:.1f} deg at {crossing / 1e6:.1f} MHz")
    points, (found_crossing, gain, found) = analyse(loop)
    assert [f for f, _ in points] == pytest.approx(TONES, rel=1e-6)
    for frequency, value in points:
        assert value == pytest.approx(loop.gain(frequency), rel=2e-2)
    assert found == pytest.approx(expected, abs=1.5)
    assert found_crossing == pytest.approx(crossing, rel=0.05)
    assert gain == pytest.approx(20 * math.log10(abs(loop.gain(TONES[0]))), abs=0.2)


def test_twice_the_gain_moves_the_margin():
    print("margins of g and 2 g")
    _, (_, _, single) = analyse(Loop(1e-4, 100e6))
    _, (_, _, double) = analyse(Loop(2e-4, 100e6))
    assert single - double > 8


def test_positive_feedback_fails():
    print("loop with its sign swapped")
    with pytest.raises(loop_step.MeasurementError, match="positive"):
        analyse(Loop(-1e-4, 60e6))


def test_swapped_current_sign_is_caught():
    print("current response with its sign swapped")
    loop = Loop(1e-4, 100e6)
    _, expected = loop.margin()
    try:
        _, (_, _, found) = analyse(loop, current_sign=-1)
    except loop_step.MeasurementError:
        return
    assert abs(found - expected) > 10


def test_loop_without_gain_fails():
    print("loop whose gain stays under 1")
    with pytest.raises(loop_step.MeasurementError, match="below 1"):
        analyse(Loop(2e-5, 60e6))


def test_loop_still_above_one_fails():
    print("loop whose gain stays over 1")
    with pytest.raises(loop_step.MeasurementError, match="does not fall below 1"):
        analyse(Loop(5e-2, 2e9, driver=(50e3, 1e-15), load=(1e6, 1e-15)))


def test_short_record_fails():
    print("record shorter than the window")
    time, columns = record(Loop(1e-4, 100e6))
    keep = int(30e-9 / STEP)
    with pytest.raises(loop_step.MeasurementError, match="window"):
        loop_step.measure(time[:keep], *(columns[name][:keep] for name in columns))


def test_silent_injection_fails():
    print("record without tones")
    time, columns = record(Loop(1e-4, 100e6))
    columns["injected_voltage"] = [0.0] * len(time)
    with pytest.raises(loop_step.MeasurementError, match="no tone"):
        loop_step.measure(time, *columns.values())


# the script

def deck_log(folder, *margins):
    """A deck log with the follower margins printed as ngspice prints them."""
    lines = ["output follower loop, winner at 0.8 V"]
    for margin in margins:
        lines.append(f"follower_phase_margin = {margin}")
    (folder / loop_step.DECK_LOG).write_text("\n".join(lines) + "\n")


def test_script_prints_the_margin(tmp_path):
    print("script on a recorded loop, followers well clear")
    loop = Loop(1e-4, 100e6)
    crossing, expected = loop.margin()
    write(tmp_path / loop_step.DATA, *record(loop))
    deck_log(tmp_path, "1.200000000e+02", "1.300000000e+02")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["phase_margin"] == pytest.approx(expected, abs=1.5)
    assert values["extractor_phase_margin"] == pytest.approx(expected, abs=1.5)
    assert values["extractor_crossing_mhz"] == pytest.approx(crossing / 1e6, rel=0.05)
    assert "extractor_low_gain_db" in values


@pytest.mark.parametrize("margins", [("-6.97", "45.5"), ("45.5", "-6.97")])
def test_worst_follower_sets_the_margin(tmp_path, margins):
    print(f"script with follower margins {margins}")
    write(tmp_path / loop_step.DATA, *record(Loop(1e-4, 100e6)))
    deck_log(tmp_path, *margins)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["phase_margin"] == pytest.approx(-6.97)


def test_follower_margins_in_both_orders(tmp_path):
    print("follower margins read in the order printed")
    deck_log(tmp_path, "62.7", "-180")
    assert loop_step.follower_margins(tmp_path / loop_step.DECK_LOG) == [62.7, -180.0]
    deck_log(tmp_path, "-180", "62.7")
    assert loop_step.follower_margins(tmp_path / loop_step.DECK_LOG) == [-180.0, 62.7]


def test_missing_deck_log_fails(tmp_path):
    print("script without the deck log")
    write(tmp_path / loop_step.DATA, *record(Loop(1e-4, 100e6)))
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "no deck log" in done.stderr


@pytest.mark.parametrize("margins, message", [
    (("62.7",), "1 follower margins"),
    (("62.7", "nan"), "is nan"),
    (("62.7", "6x.1"), "not a number"),
])
def test_garbled_follower_margins_fail(tmp_path, margins, message):
    print(f"follower margins {margins}")
    deck_log(tmp_path, *margins)
    with pytest.raises(loop_step.MeasurementError, match=message):
        loop_step.follower_margins(tmp_path / loop_step.DECK_LOG)


def test_missing_file_fails(tmp_path):
    print("script without data")
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "no simulation data in" in done.stderr


def test_garbled_file_fails(tmp_path):
    print("script on a garbled record")
    shutil.copy(CASES / "loop_step_garbled.data", tmp_path / loop_step.DATA)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "loop_step.data:6: not a number" in done.stderr


def test_missing_column_fails(tmp_path):
    print("script on a record without the current response")
    shutil.copy(CASES / "loop_step_no_current.data", tmp_path / loop_step.DATA)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "no trace current_response" in done.stderr


def test_script_needs_its_folder():
    print("script without SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr

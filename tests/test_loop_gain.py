"""Tests of the loop bench's phase margins"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "loop_gain.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import loop_gain  # noqa: E402
import make_benches  # noqa: E402

FREQUENCIES = np.logspace(3, 10, 141)
STEP = 20e-12
START = 65e-9
STOP = 300.1e-9
TONES = [5e6, 10e6, 15e6, 20e6, 40e6, 60e6, 80e6, 100e6, 120e6, 140e6, 160e6, 200e6, 240e6, 300e6]
VOLTAGE = 0.3e-3
CURRENT = 20e-9


class Loop:
    """A transconductance g/(1 + s/pole) from the load side x into the driver side a, each
    side an RC to ground; the loop gain is g Z_a Z_x / (Z_a + Z_x), with three poles."""

    def __init__(self, g, pole, driver=(50e3, 100e-15), load=(1e6, 50e-15)):
        self.g, self.pole, self.driver, self.load = g, pole, driver, load

    def impedances(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        z_a = self.driver[0] / (1 + s * self.driver[0] * self.driver[1])
        z_x = self.load[0] / (1 + s * self.load[0] * self.load[1])
        return z_a, z_x, self.g / (1 + s / (2 * np.pi * self.pole))

    def gain(self, frequency):
        z_a, z_x, g = self.impedances(frequency)
        return g * z_a * z_x / (z_a + z_x)

    def voltage_ratio(self, frequency):
        """Load-side voltage over the series voltage v(a) - v(x)."""
        z_a, z_x, g = self.impedances(frequency)
        return -1 / (z_a * (g + 1 / z_a + 1 / z_x))

    def current_ratio(self, frequency):
        """Probe current from a to x over the current injected into x."""
        z_a, z_x, g = self.impedances(frequency)
        return -(g + 1 / z_a) / (g + 1 / z_a + 1 / z_x)

    def margin(self):
        """Exact crossing and phase margin, by bisection on |T|."""
        low, high = 1e3, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.gain(middle)) > 1:
                low = middle
            else:
                high = middle
        return low, 180 + math.degrees(cmath.phase(self.gain(low)))


# records as the deck writes them

def write_ac(path, loop, current_sign=1):
    series = loop.voltage_ratio(FREQUENCIES)
    shunt = current_sign * loop.current_ratio(FREQUENCIES)
    lines = [" frequency series_ratio series_ratio shunt_ratio shunt_ratio"]
    for row in zip(FREQUENCIES, series.real, series.imag, shunt.real, shunt.imag):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def tone_record(loop):
    """Columns of the tone check: injections and the responses to them, with a slow drift."""
    time = START + STEP * np.arange(int(round((STOP - START) / STEP)) + 1)
    phases = [0.3 * k * k for k in range(len(TONES))]
    tone = sum(np.sin(2 * np.pi * f * time - p) for f, p in zip(TONES, phases))
    voltage = 2e-6 * (time - START) / (STOP - START)
    current = np.zeros_like(time)
    for f, p in zip(TONES, phases):
        for ratio, amplitude, target in ((loop.voltage_ratio(f), VOLTAGE, voltage),
                                         (loop.current_ratio(f), CURRENT, current)):
            target += amplitude * abs(ratio) * np.sin(2 * np.pi * f * time - p + cmath.phase(ratio))
    return time, {"injected_voltage": VOLTAGE * tone, "voltage_response": voltage,
                  "injected_current": CURRENT * tone, "current_response": current}


def write_tones(path, loop):
    time, columns = tone_record(loop)
    lines = [" time " + " ".join(columns)]
    for index, t in enumerate(time):
        lines.append(f" {t:.9e} " + " ".join(f"{columns[name][index]:.12e}" for name in columns))
    path.write_text("\n".join(lines) + "\n")


def deck_log(folder, margins=("1.200000000e+02", "1.300000000e+02"), held=("-1.03e+01",)):
    """A deck log with the figures printed as ngspice prints them."""
    lines = ["output follower loop, winner at 0.8 V"]
    lines += [f"follower_phase_margin = {margin}" for margin in margins]
    lines += [f"held_x0_error_mv = {value}" for value in held]
    (folder / loop_gain.DECK_LOG).write_text("\n".join(lines) + "\n")


def run_script(folder, tone_check=None):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if tone_check is not None:
        environment["SIGNOFF_TONE_CHECK"] = tone_check
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            values[name.strip()] = float(value)
    return values


def analyse(loop, current_sign=1):
    gain = loop_gain.loop_gain(loop.voltage_ratio(FREQUENCIES), current_sign * loop.current_ratio(FREQUENCIES))
    return loop_gain.extractor_loop(FREQUENCIES, gain)


# the deck's held instant

LOOP_DECK = ROOT / "benches" / "loop.sp"
# The conversion control opens boost on the falling clock edge in tick 7
BOOST_TICK = 7.5
RACE_START = 5.0


def deck_instants(text):
    """Boost opening, held instant and start of the drift window (ns), as the loop deck sets them."""
    boost = re.search(r"^vext_boost \S+ 0 pwl\(0 \{vdd\} ([\d.]+)n", text, re.M)
    held = re.search(r"^\.param .*\bcompare_time=([\d.]+)n", text, re.M)
    window = re.search(r"^let compare_earlier = compare_time - ([\d.]+)n", text, re.M)
    assert boost and held and window, "the loop deck no longer sets its instants as expected"
    return float(boost.group(1)), float(held.group(1)), float(held.group(1)) - float(window.group(1))


def held_in_race(text):
    """Whether the deck holds its state within RACE_START ns after the latch release, with the
    drift window after the release too."""
    boost, held, earlier = deck_instants(text)
    release = boost + (make_benches.RELEASE_TICK - BOOST_TICK) * make_benches.TICK
    print(f"boost opens at {boost:g} ns, release at {release:g} ns, drift from {earlier:g} ns, "
          f"held at {held:g} ns")
    return release < earlier < held <= release + RACE_START


def test_loop_deck_holds_the_state_in_the_race():
    assert held_in_race(LOOP_DECK.read_text())


@pytest.mark.parametrize("old, new", [
    ("compare_time=55.4n", "compare_time=72.9n"),
    ("compare_time=55.4n", "compare_time=50.4n"),
    ("compare_time - 2n", "compare_time - 10n"),
])
def test_held_instant_outside_the_race_is_caught(old, new):
    text = LOOP_DECK.read_text()
    assert old in text
    assert not held_in_race(text.replace(old, new))


def test_loop_deck_without_its_instant_fails():
    text = re.sub(r"compare_time=\S+", "", LOOP_DECK.read_text(), count=1)
    with pytest.raises(AssertionError, match="no longer sets"):
        deck_instants(text)


# Tian's formula

def test_tian_formula_returns_the_loop_gain():
    print("loop gain from both ratios at 1, 50 and 300 MHz")
    loop = Loop(2e-4, 80e6)
    frequencies = np.array([1e6, 50e6, 300e6])
    found = loop_gain.loop_gain(loop.voltage_ratio(frequencies), loop.current_ratio(frequencies))
    assert found == pytest.approx(loop.gain(frequencies), rel=1e-9)


# AC runs

@pytest.mark.parametrize("g, pole", [(1e-4, 60e6), (2e-4, 300e6), (1e-3, 20e6)])
def test_known_loops_give_their_margin(g, pole):
    loop = Loop(g, pole)
    crossing, expected = loop.margin()
    print(f"loop g {g:g} S, pole {pole / 1e6:g} MHz: {expected:.2f} deg at {crossing / 1e6:.2f} MHz")
    found = analyse(loop)
    assert found.margin == pytest.approx(expected, abs=0.3)
    assert found.crossing == pytest.approx(crossing, rel=0.01)
    assert found.dc_gain == pytest.approx(abs(loop.gain(FREQUENCIES[0])), rel=1e-6)


def test_twice_the_gain_moves_the_margin():
    print("margins of g and 2 g")
    single, double = analyse(Loop(1e-4, 100e6)), analyse(Loop(2e-4, 100e6))
    assert double.dc_gain == pytest.approx(2 * single.dc_gain, rel=1e-6)
    assert single.margin - double.margin > 8
    assert double.crossing / single.crossing > 1.3


def test_positive_feedback_fails():
    print("loop with its sign swapped")
    found = analyse(Loop(-1e-4, 60e6))
    assert found.dc_gain < -1
    assert found.margin == -180
    assert found.crossing is None


def test_swapped_current_sign_is_caught():
    print("shunt response with its sign swapped")
    loop = Loop(1e-4, 100e6)
    _, expected = loop.margin()
    try:
        found = analyse(loop, current_sign=-1)
    except loop_gain.MeasurementError:
        return
    assert found.margin is None or abs(found.margin - expected) > 10


def test_loop_under_one_has_no_crossing():
    print("loop whose gain stays under 1")
    loop = Loop(2e-5, 60e6)
    found = analyse(loop)
    assert found.margin is None and found.crossing is None
    assert found.peak == pytest.approx(abs(loop.gain(FREQUENCIES[0])), rel=1e-6)
    assert 0.9 < found.peak < 1


def test_loop_still_above_one_fails():
    print("loop whose gain stays over 1 to the end of the sweep")
    with pytest.raises(loop_gain.MeasurementError, match="end of the sweep"):
        analyse(Loop(5e-2, 2e12, driver=(50e3, 1e-18), load=(1e6, 1e-18)))


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_of_several_crossings(worst_first):
    print(f"three crossings, the worst {'first' if worst_first else 'last'}")
    # gain over 1 below 1e5 Hz, under 1 to 1e7 Hz, over 1 again to 1e8 Hz
    magnitude = np.where(FREQUENCIES < 1e5, 3.0, np.where((FREQUENCIES > 1e7) & (FREQUENCIES < 1e8), 2.0, 0.5))
    if worst_first:
        phase = np.select([FREQUENCIES < 1e4, FREQUENCIES < 1e6], [-10.0, -165.0], -60.0)
    else:
        phase = np.where(FREQUENCIES < 1e6, -30.0, -150.0)
    gain = magnitude * np.exp(1j * np.radians(phase))
    found = loop_gain.extractor_loop(FREQUENCIES, gain)
    if worst_first:
        assert found.margin == pytest.approx(15) and found.crossing < 1e6
    else:
        assert found.margin == pytest.approx(30) and found.crossing > 1e6


# tone check

def test_tones_give_the_loop_gain():
    print("tone phasors of a known loop")
    loop = Loop(1e-4, 100e6)
    time, columns = tone_record(loop)
    tones, gain = loop_gain.tone_loop(time, *columns.values())
    assert tones == pytest.approx(TONES, rel=1e-6)
    assert gain == pytest.approx(loop.gain(tones), rel=2e-2)


def test_short_tone_record_fails():
    print("tone record shorter than the window")
    time, columns = tone_record(Loop(1e-4, 100e6))
    keep = int(30e-9 / STEP)
    with pytest.raises(loop_gain.MeasurementError, match="window"):
        loop_gain.tone_loop(time[:keep], *(values[:keep] for values in columns.values()))


def test_silent_injection_fails():
    print("tone record without tones")
    time, columns = tone_record(Loop(1e-4, 100e6))
    columns["injected_voltage"] = np.zeros_like(time)
    with pytest.raises(loop_gain.MeasurementError, match="no tone"):
        loop_gain.tone_loop(time, *columns.values())


# the script

def test_script_prints_the_margins(tmp_path):
    print("script on a known loop, followers well clear")
    loop = Loop(1e-4, 100e6)
    crossing, expected = loop.margin()
    write_ac(tmp_path / loop_gain.AC_DATA, loop)
    deck_log(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["phase_margin"] == pytest.approx(expected, abs=0.3)
    assert values["extractor_phase_margin"] == pytest.approx(expected, abs=0.3)
    assert values["extractor_crossing_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert values["extractor_dc_loop_gain"] == pytest.approx(abs(loop.gain(1e3)), rel=1e-4)


@pytest.mark.parametrize("margins", [("-6.97", "45.5"), ("45.5", "-6.97")])
def test_worst_follower_sets_the_margin(tmp_path, margins):
    print(f"script with follower margins {margins}")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(1e-4, 100e6))
    deck_log(tmp_path, margins)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["phase_margin"] == pytest.approx(-6.97)


def test_worse_extractor_sets_the_margin(tmp_path):
    print("script with the extractor worse than both followers")
    loop = Loop(1e-3, 20e6)
    _, expected = loop.margin()
    write_ac(tmp_path / loop_gain.AC_DATA, loop)
    deck_log(tmp_path, ("62.7", "80.1"))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert expected < 62.7
    assert printed(done.stdout)["phase_margin"] == pytest.approx(expected, abs=0.3)


def test_followers_set_the_margin_without_a_crossing(tmp_path):
    print("script on a loop whose gain stays under 1")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(2e-5, 60e6))
    deck_log(tmp_path, ("80.1", "62.7"))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert "no crossing" in done.stdout
    assert "extractor_phase_margin" not in values
    assert values["extractor_peak_loop_gain"] == pytest.approx(0.952, abs=0.001)
    assert values["phase_margin"] == pytest.approx(62.7)


def test_positive_feedback_fails_the_row(tmp_path):
    print("script on a loop with its sign swapped")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(-1e-4, 60e6))
    deck_log(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "positive feedback" in done.stdout
    assert printed(done.stdout)["phase_margin"] == -180


def test_follower_margins_in_both_orders(tmp_path):
    print("follower margins read in the order printed")
    deck_log(tmp_path, ("62.7", "-180"))
    assert loop_gain.follower_margins(tmp_path / loop_gain.DECK_LOG) == [62.7, -180.0]
    deck_log(tmp_path, ("-180", "62.7"))
    assert loop_gain.follower_margins(tmp_path / loop_gain.DECK_LOG) == [-180.0, 62.7]


@pytest.mark.parametrize("margins, message", [
    (("62.7",), "1 follower margins"),
    (("62.7", "nan"), "is nan"),
    (("62.7", "6x.1"), "not a number"),
])
def test_garbled_follower_margins_fail(tmp_path, margins, message):
    print(f"follower margins {margins}")
    deck_log(tmp_path, margins)
    with pytest.raises(loop_gain.MeasurementError, match=message):
        loop_gain.follower_margins(tmp_path / loop_gain.DECK_LOG)


@pytest.mark.parametrize("held, message", [
    (("-31.0",), "beyond 30 mV"),
    (("31.0",), "beyond 30 mV"),
    ((), "0 values"),
    (("1.0", "2.0"), "2 values"),
    (("x",), "not a number"),
])
def test_held_state_off_the_transient_fails(tmp_path, held, message):
    print(f"held state {held}")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(1e-4, 100e6))
    deck_log(tmp_path, held=held)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert message in done.stderr


def test_missing_deck_log_fails(tmp_path):
    print("script without the deck log")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(1e-4, 100e6))
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "no deck log" in done.stderr


def test_missing_ac_data_fails(tmp_path):
    print("script without the AC data")
    deck_log(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "no simulation data in" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("loop_ac_garbled.data", "loop_ac.data:5: not a number"),
    ("loop_ac_no_shunt.data", "the columns are not"),
    ("loop_ac_falling.data", "do not rise"),
])
def test_garbled_ac_data_fails(tmp_path, case, message):
    print(f"script on {case}")
    shutil.copy(CASES / case, tmp_path / loop_gain.AC_DATA)
    deck_log(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert message in done.stderr


def test_short_ac_data_fails(tmp_path):
    print("script on an AC record of three frequencies")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(1e-4, 100e6))
    lines = (tmp_path / loop_gain.AC_DATA).read_text().splitlines()
    (tmp_path / loop_gain.AC_DATA).write_text("\n".join(lines[:4]) + "\n")
    deck_log(tmp_path)
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "fewer than" in done.stderr


def test_tone_check_agrees(tmp_path):
    print("tone check on the same loop as the AC run")
    loop = Loop(1e-4, 100e6)
    write_ac(tmp_path / loop_gain.AC_DATA, loop)
    write_tones(tmp_path / loop_gain.TONE_DATA, loop)
    deck_log(tmp_path)
    done = run_script(tmp_path, tone_check="1.0")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert abs(values["tone_margin_difference"]) < 1.5
    assert values["tone_phase_margin"] == pytest.approx(loop.margin()[1], abs=1.5)


def test_tone_check_catches_another_loop(tmp_path):
    print("tone check on a loop of twice the gain")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(1e-4, 100e6))
    write_tones(tmp_path / loop_gain.TONE_DATA, Loop(2e-4, 100e6))
    deck_log(tmp_path)
    done = run_script(tmp_path, tone_check="1.0")
    assert done.returncode == 1
    assert "off the AC run's" in done.stderr


def test_tone_check_runs_only_when_asked(tmp_path):
    print("tone data left out, with and without the check")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(1e-4, 100e6))
    deck_log(tmp_path)
    assert run_script(tmp_path, tone_check="0").returncode == 0
    done = run_script(tmp_path, tone_check="1.0")
    assert done.returncode == 1
    assert "loop_tones.data" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("loop_tones_garbled.data", "loop_tones.data:6: not a number"),
    ("loop_tones_no_current.data", "no trace current_response"),
])
def test_garbled_tone_data_fails(tmp_path, case, message):
    print(f"tone check on {case}")
    write_ac(tmp_path / loop_gain.AC_DATA, Loop(1e-4, 100e6))
    shutil.copy(CASES / case, tmp_path / loop_gain.TONE_DATA)
    deck_log(tmp_path)
    done = run_script(tmp_path, tone_check="1.0")
    assert done.returncode == 1
    assert message in done.stderr


def test_script_needs_its_folder():
    print("script without SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr

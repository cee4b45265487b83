"""Tests of the near-rival mismatch bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402
import rivals_mismatch  # noqa: E402


def log(name):
    return (CASES / name).read_text().splitlines()


# figures

def test_right_log_gives_its_figures():
    figures = rivals_mismatch.figures(log("rivals_mismatch_right.log"))
    assert figures == {"near_rival_right": 2, "near_rival_decision_time": pytest.approx(14.0014),
                       "race_gap_c1": pytest.approx(5.5), "race_gap_c2": pytest.approx(29.7),
                       "race_gap": pytest.approx(5.5)}


def test_a_miss_is_a_figure_not_an_error():
    figures = rivals_mismatch.figures(log("rivals_mismatch_miss.log"))
    assert figures["near_rival_right"] == 1
    assert figures["near_rival_decision_time"] == pytest.approx(17.25)
    assert figures["race_gap_c1"] == pytest.approx(-3.5)
    assert figures["race_gap"] == pytest.approx(-3.5)


def test_missing_time_fails():
    with pytest.raises(mismatch.MeasurementError, match="no figure near_rival_decision_time"):
        rivals_mismatch.figures(log("rivals_mismatch_no_time.log"))


def test_garbled_count_fails():
    with pytest.raises(mismatch.MeasurementError, match="not a number"):
        rivals_mismatch.figures(log("rivals_mismatch_garbled.log"))


def test_empty_log_fails():
    with pytest.raises(mismatch.MeasurementError, match="no figure near_rival_right"):
        rivals_mismatch.figures([])


@pytest.mark.parametrize("count", ["3", "1.5", "-1"])
def test_count_outside_the_conversions_fails(count):
    lines = [f"near_rival_right = {count}", "near_rival_decision_time = 14"]
    with pytest.raises(mismatch.MeasurementError, match="not a count"):
        rivals_mismatch.figures(lines)


@pytest.mark.parametrize("time", ["0", "-3", "1000"])
def test_time_outside_a_conversion_fails(time):
    lines = ["near_rival_right = 2", f"near_rival_decision_time = {time}"]
    with pytest.raises(mismatch.MeasurementError, match="outside one conversion"):
        rivals_mismatch.figures(lines)


def test_figure_printed_twice_fails():
    lines = log("rivals_mismatch_right.log") + ["near_rival_right = 1"]
    with pytest.raises(mismatch.MeasurementError, match="printed twice"):
        rivals_mismatch.figures(lines)


# race gap

def race_lines(first, second):
    """Crossings of both measured conversions, each given as (winner, runner-up, freeze) in ns."""
    lines = ["near_rival_right = 2", "near_rival_decision_time = 14"]
    for number, times in zip(rivals_mismatch.MEASURED, (first, second)):
        for kind, time in zip(("winner_cross", "runner_cross", "freeze"), times):
            lines.append(f"{kind}_c{number} = {time}")
    return lines


@pytest.mark.parametrize("first, second, gaps", [
    ((170.0, 173.0, 201.3), (270.0, 278.0, 301.3), (3.0, 8.0)),
    ((170.0, 178.0, 201.3), (270.0, 273.0, 301.3), (8.0, 3.0)),
])
def test_smallest_gap_is_taken_in_either_conversion(first, second, gaps):
    figures = rivals_mismatch.figures(race_lines(first, second))
    assert (figures["race_gap_c1"], figures["race_gap_c2"]) == pytest.approx(gaps)
    assert figures["race_gap"] == pytest.approx(3.0)


def test_runner_up_after_freeze_counts_to_freeze():
    figures = rivals_mismatch.figures(race_lines((170.0, 215.0, 201.3), (270.0, 275.0, 301.3)))
    assert figures["race_gap_c1"] == pytest.approx(31.3)
    assert figures["race_gap"] == pytest.approx(5.0)


def test_winner_that_never_crosses_gives_no_gap():
    figures = rivals_mismatch.figures(race_lines((201.3, 201.3, 201.3), (270.0, 275.0, 301.3)))
    assert figures["race_gap"] == pytest.approx(0.0)


def test_garbled_crossing_fails():
    with pytest.raises(mismatch.MeasurementError, match="runner_cross_c2 is not a number"):
        rivals_mismatch.figures(log("rivals_mismatch_garbled_gap.log"))


def test_missing_crossing_fails():
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith("freeze_c2")]
    with pytest.raises(mismatch.MeasurementError, match="no freeze_c2"):
        rivals_mismatch.figures(lines)


@pytest.mark.parametrize("time", ["-1", "0", "nan", "5000"])
def test_crossing_outside_the_run_fails(time):
    with pytest.raises(mismatch.MeasurementError, match="not a time of the run"):
        rivals_mismatch.figures(race_lines((170.0, time, 201.3), (270.0, 275.0, 301.3)))


def test_failed_simulation_lines_are_caught():
    errors = rivals_mismatch.LOG_ERRORS
    assert errors.search("Error: measure  time_c1  trig : out of interval")
    assert errors.search("Error: Transient op failed, timestep too small")
    assert errors.search("doAnalyses: TRAN:  Timestep too small")
    assert not errors.search("Note: Transient op started")
    assert not errors.search("Note: True gmin stepping completed")
    assert mismatch.LOG_ERRORS.search("Note: Transient op started")


# stimulus

def test_pair_is_nine_millivolts_apart_in_both_orders():
    pairs = [rivals_mismatch.PLAN[number] for number in rivals_mismatch.MEASURED]
    assert [winner for _, winner in pairs] == [3, 4]
    for row, winner in pairs:
        assert max(row, key=row.get) == winner
        assert sorted(row.values()) == pytest.approx([1.191, 1.200])
        assert len(row) == 2
    assert pairs[0][0][3] == pairs[1][0][4]


def test_inputs_change_after_done_and_before_the_sample_ends():
    tick = rivals_mismatch.TICK
    for line in rivals_mismatch.input_lines():
        if not line.startswith("vin"):
            continue
        times = [float(word[:-1]) for word in line[line.index("(") + 1:-1].split()[0::2]]
        for time in times[1:]:
            into = (time - rivals_mismatch.FIRST_TICK) % rivals_mismatch.CONVERSION
            assert tick < into < 7 * tick


def test_codes_are_read_inside_the_last_tick():
    for number in rivals_mismatch.MEASURED:
        start = rivals_mismatch.FIRST_TICK + number * rivals_mismatch.CONVERSION
        assert 15 * rivals_mismatch.TICK < rivals_mismatch.read_time(number) - start < rivals_mismatch.CONVERSION


def test_deck_reads_both_pairs_and_starts_from_reset():
    text = rivals_mismatch.deck(Path("header.spice"), Path("netlist.spice"), Path("ctrl.inc"))
    assert "code_c1 eq 3" in text and "code_c2 eq 4" in text
    assert ".nodeset v(xdut.any)=0" in text
    assert text.count("let q0_c") == 2
    assert "let cut = v(xdut.xlatch3.c)" in text and "let cut = v(xdut.xlatch4.c)" in text
    assert "v(xdut.xlatch3.c) v(xdut.xlatch4.c)" in text
    assert text.count("meas tran freeze_at_c") == 2
    assert not re.search(r"meas tran (winner_cross|runner_cross|freeze)_c", text)
    assert text.rstrip().endswith(".end")


def test_command_exits_non_zero_without_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rivals_mismatch.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr

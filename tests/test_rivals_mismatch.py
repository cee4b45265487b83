"""Tests of the near-rival mismatch bench"""

import os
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
    assert figures == {"near_rival_right": 2, "near_rival_decision_time": pytest.approx(14.0014)}


def test_a_miss_is_a_figure_not_an_error():
    figures = rivals_mismatch.figures(log("rivals_mismatch_miss.log"))
    assert figures["near_rival_right"] == 1
    assert figures["near_rival_decision_time"] == pytest.approx(17.25)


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
    assert text.rstrip().endswith(".end")


def test_command_exits_non_zero_without_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rivals_mismatch.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr

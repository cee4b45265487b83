"""Tests of the near-rival and crowd mismatch bench"""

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
                       "race_gap": pytest.approx(5.5),
                       "crowd_rival_right": 2, "crowd_decision_time_c3": pytest.approx(24.7755),
                       "crowd_decision_time_c4": pytest.approx(21.2609),
                       "crowd_decision_time": pytest.approx(24.7755),
                       "crowd_race_gap_c3": pytest.approx(12.257), "crowd_race_gap_c4": pytest.approx(23.95),
                       "crowd_race_gap": pytest.approx(12.257)}


def test_a_miss_is_a_figure_not_an_error():
    figures = rivals_mismatch.figures(log("rivals_mismatch_miss.log"))
    assert figures["near_rival_right"] == 1
    assert figures["near_rival_decision_time"] == pytest.approx(17.25)
    assert figures["race_gap_c1"] == pytest.approx(-3.5)
    assert figures["race_gap"] == pytest.approx(-3.5)
    assert figures["crowd_rival_right"] == 1
    assert figures["crowd_decision_time_c3"] == pytest.approx(44.013)
    assert figures["crowd_race_gap_c3"] == pytest.approx(0.0)
    assert figures["crowd_race_gap_c4"] == pytest.approx(7.25)
    assert figures["crowd_race_gap"] == pytest.approx(0.0)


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


@pytest.mark.parametrize("count", ["3", "0.5", "-1"])
def test_crowd_count_outside_the_conversions_fails(count):
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith("crowd_rival_right")]
    with pytest.raises(mismatch.MeasurementError, match="crowd_rival_right .* is not a count"):
        rivals_mismatch.figures(lines + [f"crowd_rival_right = {count}"])


def test_missing_crowd_count_fails():
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith("crowd_rival_right")]
    with pytest.raises(mismatch.MeasurementError, match="no figure crowd_rival_right"):
        rivals_mismatch.figures(lines)


def test_garbled_crowd_count_fails():
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith("crowd_rival_right")]
    with pytest.raises(mismatch.MeasurementError, match="crowd_rival_right is not a number"):
        rivals_mismatch.figures(lines + ["crowd_rival_right = two"])


@pytest.mark.parametrize("time", ["0", "-3", "1000"])
def test_time_outside_a_conversion_fails(time):
    lines = ["near_rival_right = 2", f"near_rival_decision_time = {time}"]
    with pytest.raises(mismatch.MeasurementError, match="outside one conversion"):
        rivals_mismatch.figures(lines)


@pytest.mark.parametrize("number", [3, 4])
@pytest.mark.parametrize("time", ["0", "-3", "1000"])
def test_crowd_time_outside_a_conversion_fails(number, time):
    name = f"crowd_decision_time_c{number}"
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith(name)]
    with pytest.raises(mismatch.MeasurementError, match=f"{name} = .* outside one conversion"):
        rivals_mismatch.figures(lines + [f"{name} = {time}"])


@pytest.mark.parametrize("number", [3, 4])
def test_missing_crowd_time_fails(number):
    name = f"crowd_decision_time_c{number}"
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith(name)]
    with pytest.raises(mismatch.MeasurementError, match=f"no figure {name}"):
        rivals_mismatch.figures(lines)


def test_slower_crowd_decision_is_taken():
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith("crowd_decision_time_c")]
    for first, second in ((18.5, 23.25), (23.25, 18.5)):
        times = [f"crowd_decision_time_c3 = {first}", f"crowd_decision_time_c4 = {second}"]
        assert rivals_mismatch.figures(lines + times)["crowd_decision_time"] == pytest.approx(23.25)


def test_figure_printed_twice_fails():
    lines = log("rivals_mismatch_right.log") + ["near_rival_right = 1"]
    with pytest.raises(mismatch.MeasurementError, match="printed twice"):
        rivals_mismatch.figures(lines)


# race gap

def crowd_lines(first=None, second=None):
    """Crowd figures, each conversion's crossings given as (winner, {loser: time}, freeze) in ns;
    losers not given cross at freeze."""
    defaults = {3: (392.0, {}, 413.75), 4: (490.0, {}, 513.75)}
    lines = ["crowd_rival_right = 2", "crowd_decision_time_c3 = 24", "crowd_decision_time_c4 = 21"]
    for number, given in zip(rivals_mismatch.CROWD, (first, second)):
        winner_time, losers, freeze = given or defaults[number]
        winner = rivals_mismatch.PLAN[number][1]
        lines += [f"winner_cross_c{number} = {winner_time}", f"freeze_c{number} = {freeze}"]
        lines += [f"loser_cross_c{number}_ch{k} = {losers.get(k, freeze)}" for k in range(8) if k != winner]
    return lines


def pair_lines(first, second):
    """Crossings of both near-rival conversions, each given as (winner, runner-up, freeze) in ns."""
    lines = ["near_rival_right = 2", "near_rival_decision_time = 14"]
    for number, times in zip(rivals_mismatch.NEAR, (first, second)):
        for kind, time in zip(("winner_cross", "runner_cross", "freeze"), times):
            lines.append(f"{kind}_c{number} = {time}")
    return lines


def race_lines(first, second):
    return pair_lines(first, second) + crowd_lines()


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


# crowd race gap

def near_lines():
    return pair_lines((170.0, 176.0, 201.3), (270.0, 300.0, 301.3))


@pytest.mark.parametrize("number", [3, 4])
@pytest.mark.parametrize("order", ["first", "last"])
def test_nearest_of_seven_losers_is_taken(number, order):
    winner = rivals_mismatch.PLAN[number][1]
    losers = [k for k in range(8) if k != winner]
    nearest, other = (losers[0], losers[-1]) if order == "first" else (losers[-1], losers[0])
    begin = 100.0 * number
    given = (begin + 90.0, {nearest: begin + 95.5, other: begin + 99.0}, begin + 113.75)
    lines = near_lines() + crowd_lines(**{"first" if number == 3 else "second": given})
    figures = rivals_mismatch.figures(lines)
    print(f"conversion {number}, nearest loser channel {nearest}: gap {figures[f'crowd_race_gap_c{number}']:g} ns")
    assert figures[f"crowd_race_gap_c{number}"] == pytest.approx(5.5)
    assert figures["crowd_race_gap"] == pytest.approx(5.5)


@pytest.mark.parametrize("first, second, gaps", [
    ((390.0, {0: 396.0}, 413.75), (490.0, {7: 499.0}, 513.75), (6.0, 9.0)),
    ((390.0, {0: 399.0}, 413.75), (490.0, {7: 496.0}, 513.75), (9.0, 6.0)),
])
def test_smallest_crowd_gap_is_taken_in_either_conversion(first, second, gaps):
    figures = rivals_mismatch.figures(near_lines() + crowd_lines(first, second))
    assert (figures["crowd_race_gap_c3"], figures["crowd_race_gap_c4"]) == pytest.approx(gaps)
    assert figures["crowd_race_gap"] == pytest.approx(6.0)


def test_crowd_without_a_crossing_loser_counts_to_freeze():
    figures = rivals_mismatch.figures(near_lines() + crowd_lines((390.0, {1: 420.0}, 413.75)))
    assert figures["crowd_race_gap_c3"] == pytest.approx(23.75)


def test_crowd_winner_that_never_crosses_gives_no_gap():
    figures = rivals_mismatch.figures(near_lines() + crowd_lines((413.75, {}, 413.75)))
    assert figures["crowd_race_gap_c3"] == pytest.approx(0.0)
    figures = rivals_mismatch.figures(near_lines() + crowd_lines((413.75, {4: 400.0}, 413.75)))
    assert figures["crowd_race_gap"] == pytest.approx(-13.75)


def test_garbled_loser_crossing_fails():
    with pytest.raises(mismatch.MeasurementError, match="loser_cross_c4_ch6 is not a number"):
        rivals_mismatch.figures(log("rivals_mismatch_garbled_loser.log"))


@pytest.mark.parametrize("name", ["loser_cross_c3_ch0", "loser_cross_c4_ch7", "winner_cross_c4", "freeze_c3"])
def test_missing_crowd_crossing_fails(name):
    lines = [line for line in log("rivals_mismatch_right.log") if not line.startswith(f"{name} ")]
    with pytest.raises(mismatch.MeasurementError, match=f"no {name}"):
        rivals_mismatch.figures(lines)


@pytest.mark.parametrize("time", ["-1", "0", "5000"])
def test_crowd_crossing_outside_the_run_fails(time):
    lines = near_lines() + crowd_lines(None, (490.0, {3: time}, 513.75))
    with pytest.raises(mismatch.MeasurementError, match="loser_cross_c4_ch3 .* not a time of the run"):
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
    pairs = [rivals_mismatch.PLAN[number] for number in rivals_mismatch.NEAR]
    assert [winner for _, winner in pairs] == [3, 4]
    for row, winner in pairs:
        assert max(row, key=row.get) == winner
        assert sorted(row.values()) == pytest.approx([1.191, 1.200])
        assert len(row) == 2
    assert pairs[0][0][3] == pairs[1][0][4]


def test_crowd_leads_seven_inputs_by_nine_millivolts():
    crowds = [rivals_mismatch.PLAN[number] for number in rivals_mismatch.CROWD]
    for (row, winner), (top, rest) in zip(crowds, ((0.809, 0.800), (1.200, 1.191))):
        levels = rivals_mismatch.levels(row)
        print(f"crowd with channel {winner} on top: {levels}")
        assert levels[winner] == pytest.approx(top)
        assert [level for k, level in enumerate(levels) if k != winner] == pytest.approx([rest] * 7)


def test_crowd_at_0v8_follows_a_copy_at_1v2():
    before, winner = rivals_mismatch.PLAN[rivals_mismatch.CROWD[0] - 1]
    assert rivals_mismatch.CROWD[0] - 1 in rivals_mismatch.NEAR
    assert rivals_mismatch.levels(before)[winner] == pytest.approx(1.2)
    assert rivals_mismatch.CROWD == [rivals_mismatch.NEAR[-1] + 1, rivals_mismatch.NEAR[-1] + 2]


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
    for number in rivals_mismatch.NEAR + rivals_mismatch.CROWD:
        start = rivals_mismatch.FIRST_TICK + number * rivals_mismatch.CONVERSION
        assert 15 * rivals_mismatch.TICK < rivals_mismatch.read_time(number) - start < rivals_mismatch.CONVERSION


def test_deck_reads_both_pairs_and_starts_from_reset():
    text = rivals_mismatch.deck(Path("header.spice"), Path("netlist.spice"), Path("ctrl.inc"))
    assert "let right = right + (valid_c1 gt threshold)*(code_c1 eq 3)" in text
    assert "let right = right + (valid_c2 gt threshold)*(code_c2 eq 4)" in text
    assert ".nodeset v(xdut.any)=0" in text
    assert text.count("let q0_c") == 4
    assert "let cut = v(xdut.xlatch3.c)" in text and "let cut = v(xdut.xlatch4.c)" in text
    assert text.count("meas tran freeze_at_c") == 4
    assert not re.search(r"meas tran (winner_cross|runner_cross|loser_cross|freeze)_c", text)
    assert text.rstrip().endswith(".end")


def test_deck_races_the_crowd_against_all_seven_losers():
    text = rivals_mismatch.deck(Path("header.spice"), Path("netlist.spice"), Path("ctrl.inc"))
    save = next(line for line in text.splitlines() if line.startswith("save "))
    assert all(f"v(xdut.xlatch{k}.c)" in save.split() for k in range(8))
    assert "let crowd_right = crowd_right + (valid_c3 gt threshold)*(code_c3 eq 5)" in text
    assert "let crowd_right = crowd_right + (valid_c4 gt threshold)*(code_c4 eq 2)" in text
    for number, winner in ((3, 5), (4, 2)):
        echoed = re.findall(rf'echo "loser_cross_c{number}_ch(\d) = ', text)
        assert sorted(map(int, echoed)) == [k for k in range(8) if k != winner]
        assert f'echo "winner_cross_c{number} = ' in text
        assert f"let decided = v(valid) + 10*(time gt freeze_at_c{number})" in text
    # the near pair's decision time stays on valid alone
    assert "targ v(valid) val=$&threshold rise=1" in text
    assert text.count("targ decided") == 2
    assert ".option klu" in text


# deck's own measurements on stand-in waveforms

SUPPLY = 1.8
EDGE = 0.2


def step_source(name, node, changes, initial=0.0):
    """PWL source that moves to each (time, level) with a 0.2 ns edge."""
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(changes):
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    text = " ".join(f"{time:g}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def stand_in(outcomes):
    """Sources for the deck's probes. outcomes maps each measured conversion to (code, valid delay
    after az opens, {channel: crossing after az opens}), with None for no valid code; every
    integration node is pulled low just after freeze."""
    tick = rivals_mismatch.TICK
    changes = {name: [] for name in ["code_q0", "code_q1", "code_q2", "valid_q", "valid", "az_drive", "frz"]}
    nodes = {k: [] for k in range(8)}
    for number in range(len(rivals_mismatch.PLAN)):
        begin = rivals_mismatch.FIRST_TICK + number * rivals_mismatch.CONVERSION
        opening = begin + 7 * tick
        freeze = begin + 14 * tick
        code, delay, crossings = outcomes.get(number, (rivals_mismatch.PLAN[number][1], 14.0, {}))
        changes["az_drive"] += [(begin + tick, SUPPLY), (opening, 0.0)]
        changes["frz"] += [(freeze, SUPPLY), (begin + 16 * tick - 0.5, 0.0)]
        if delay is not None:
            changes["valid"] += [(opening + delay, SUPPLY), (begin + 16 * tick - 0.5, 0.0)]
        registered = begin + 15 * tick + 0.3
        for bit in range(3):
            level = SUPPLY if code is not None and code >> bit & 1 else 0.0
            changes[f"code_q{bit}"].append((registered, level))
        changes["valid_q"].append((registered, 0.0 if code is None else SUPPLY))
        for k in range(8):
            fall = opening + crossings[k] if k in crossings else freeze + 0.5
            nodes[k] += [(begin + 2 * tick, SUPPLY), (fall, 0.0)]
    lines = ["* stand-in for the macro's outputs", f"vdd vdd 0 {SUPPLY:g}"]
    lines += [step_source(f"v{node}", node, points) for node, points in changes.items()]
    lines += [step_source(f"vc{k}", f"c{k}", points) for k, points in nodes.items()]
    lines += [".subckt latch drive", "rdrive drive c 1k", "rload c 0 1meg", ".ends",
              ".subckt stub drive " + " ".join(f"c{k}" for k in range(8)),
              "rdrive drive az_n 1k", "rload az_n 0 1meg"]
    lines += [f"xlatch{k} c{k} latch" for k in range(8)]
    lines += [".ends", "xdut az_drive " + " ".join(f"c{k}" for k in range(8)) + " stub", ""]
    return lines


def run_stand_in(folder, outcomes):
    deck = rivals_mismatch.deck(Path("header.spice"), Path("netlist.spice"), Path("ctrl.inc")).splitlines()
    path = folder / "rivals_mismatch.sp"
    path.write_text("\n".join(stand_in(outcomes) + deck[deck.index(".control"):]))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=60)
    lines = (done.stdout + done.stderr).splitlines()
    assert not [line for line in lines if rivals_mismatch.LOG_ERRORS.search(line)], "\n".join(lines)
    return rivals_mismatch.figures(lines)


def test_deck_measures_a_known_crowd(tmp_path):
    outcomes = {3: (5, 24.5, {5: 17.0, 1: 23.5, 6: 30.0}), 4: (2, 21.0, {2: 15.0, 7: 19.0})}
    print(f"rivals_mismatch deck on stand-in waveforms: {outcomes}")
    figures = run_stand_in(tmp_path, outcomes)
    assert figures["crowd_rival_right"] == 2
    assert figures["crowd_decision_time_c3"] == pytest.approx(24.5, abs=0.3)
    assert figures["crowd_decision_time_c4"] == pytest.approx(21.0, abs=0.3)
    assert figures["crowd_race_gap_c3"] == pytest.approx(6.5, abs=0.3)
    assert figures["crowd_race_gap_c4"] == pytest.approx(4.0, abs=0.3)
    assert figures["crowd_race_gap"] == pytest.approx(4.0, abs=0.3)
    assert figures["near_rival_right"] == 2
    assert figures["near_rival_decision_time"] == pytest.approx(14.0, abs=0.3)


def test_deck_reads_an_undecided_crowd_at_freeze(tmp_path):
    outcomes = {3: (None, None, {})}
    print("rivals_mismatch deck on stand-in waveforms, no latch set in the crowd at 0.8 V")
    figures = run_stand_in(tmp_path, outcomes)
    assert figures["crowd_rival_right"] == 1
    assert figures["crowd_decision_time_c3"] == pytest.approx(7 * rivals_mismatch.TICK, abs=0.5)
    assert figures["crowd_race_gap_c3"] == pytest.approx(0.0, abs=0.3)
    assert figures["crowd_race_gap"] == pytest.approx(0.0, abs=0.3)


def test_deck_counts_a_wrong_crowd_code(tmp_path):
    figures = run_stand_in(tmp_path, {4: (3, 21.0, {3: 15.0, 2: 18.0})})
    assert figures["crowd_rival_right"] == 1
    assert figures["crowd_race_gap_c4"] == pytest.approx(-3.0, abs=0.3)


def test_command_exits_non_zero_without_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rivals_mismatch.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr

"""Tests of the conversion benches' measurements"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import make_benches  # noqa: E402

SUPPLY = 1.8
EDGE = 0.2
TICK = make_benches.TICK
CONVERSION = make_benches.CONVERSION
RELEASE = 20.0
STARTUP_RELEASE = 500.0
STUB_VECTORS = {"v(vdd)", "i(vdd)", "v(code_q0)", "v(code_q1)", "v(code_q2)", "v(valid_q)",
                "v(valid)", "v(xdut.az_n)"}


def step_source(name, node, changes, initial=0.0):
    """PWL source that moves to each (time, level) with a 0.2 ns edge."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    text = " ".join(f"{time:g}n {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def code_sources(codes, start):
    """Registered outputs, one entry a conversion from conversion 0; None has valid_q low."""
    changes = {f"code_q{bit}": [] for bit in range(3)}
    changes["valid_q"] = []
    for conversion, code in enumerate(codes):
        time = start + conversion * CONVERSION + 15 * TICK + 0.3
        for bit in range(3):
            level = SUPPLY if code is not None and code >> bit & 1 else 0.0
            changes[f"code_q{bit}"].append((time, level))
        changes["valid_q"].append((time, 0.0 if code is None else SUPPLY))
    return {node: step_source(f"v{node}", node, points) for node, points in changes.items()}


def decision_sources(delays, start):
    """az_n high over the sample phase, valid rising each delay (ns) after az_n falls."""
    az_changes = []
    valid_changes = []
    for conversion, delay in enumerate(delays):
        begin = start + conversion * CONVERSION
        opening = begin + 7 * TICK - EDGE / 2
        az_changes += [(begin + TICK, SUPPLY), (opening, 0.0)]
        if delay is not None:
            valid_changes += [(opening + delay, SUPPLY), (begin + CONVERSION + 0.5, 0.0)]
    return {"az_drive": step_source("vaz", "az_drive", az_changes),
            "valid": step_source("vvalid", "valid", valid_changes)}


def supply_source(bench):
    line = next(line for line in bench if line.startswith("vdd vdd 0"))
    return line.replace("{vdd}", f"{SUPPLY:g}")


def control_code(bench, figure):
    """Generator's control code up to the figure's echo, less probes the stub does not have."""
    lines = bench[bench.index(".control"):]
    end = next(index for index, line in enumerate(lines) if line.startswith(f'echo "{figure} ='))
    kept = []
    for line in lines[:end + 1]:
        if line.startswith("save "):
            line = "save " + " ".join(vector for vector in line.split()[1:] if vector in STUB_VECTORS)
        elif "@m." in line:
            continue
        kept.append(line)
    return kept + [".endc", "", ".end", ""]


def stub_deck(bench, figure, sources, omit=()):
    lines = ["* stand-in for the macro's outputs", supply_source(bench)]
    lines += [line for node, line in sources.items() if node not in omit]
    lines += [".subckt stub drive", "rdrive drive az_n 1k", "rload az_n 0 1meg", ".ends",
              "xdut az_drive stub", ""]
    return lines + control_code(bench, figure)


def run_deck(folder, name, lines):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    return done.stdout + done.stderr


def printed(log):
    values = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return values


def errors(log):
    return [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.I) or "failed!" in line]


def run_figures(folder, name, lines):
    log = run_deck(folder, name, lines)
    assert not errors(log), log
    return printed(log)


def winners_from_inputs(bench, start, count):
    """Highest input in the compare phase of each conversion, from the deck's own sources."""
    sources = {}
    for line in bench:
        found = re.match(r"vin(\d) src\d 0 pwl\((.*)\)", line)
        if found:
            values = [float(word.rstrip("n")) for word in found.group(2).split()]
            sources[int(found.group(1))] = list(zip(values[0::2], values[1::2]))
    assert sorted(sources) == list(range(8))

    def level(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    winners = []
    for conversion in range(count):
        time = start + conversion * CONVERSION + 8 * TICK
        row = [level(sources[k], time) for k in range(8)]
        winners.append(max(range(8), key=row.__getitem__))
    return winners


# function bench

FUNCTION_START = make_benches.first_tick(RELEASE)


@pytest.fixture(scope="module")
def function_bench():
    bench = make_benches.function_bench()
    return bench, winners_from_inputs(bench, FUNCTION_START, 9)


def channels_won(folder, bench, codes):
    print(f"function bench stand-in with codes {codes}")
    return run_figures(folder, "function", stub_deck(bench, "channels_won",
                                                     code_sources(codes, FUNCTION_START)))


def test_each_channel_wins_its_own_conversion(function_bench):
    bench, winners = function_bench
    print(f"winners from the input sources: {winners}")
    assert winners[1:] == list(range(8))


def test_right_codes_win_every_channel(tmp_path, function_bench):
    bench, winners = function_bench
    values = channels_won(tmp_path, bench, winners)
    assert values["channels_won"] == 8
    assert [values[f"code_ch{k}"] for k in range(8)] == list(range(8))


def test_swapped_codes_lose_two_channels(tmp_path, function_bench):
    bench, winners = function_bench
    codes = list(winners)
    codes[4], codes[6] = codes[6], codes[4]
    values = channels_won(tmp_path, bench, codes)
    assert values["channels_won"] == 6
    assert values["code_ch3"] == 5 and values["code_ch5"] == 3


def test_right_code_without_valid_does_not_count(tmp_path, function_bench):
    bench, winners = function_bench
    codes = list(winners)
    codes[3] = None
    values = channels_won(tmp_path, bench, codes)
    assert values["channels_won"] == 7
    assert values["code_ch2"] < 0


def test_missing_output_is_reported(tmp_path, function_bench):
    bench, winners = function_bench
    print("function bench stand-in without code_q2")
    lines = stub_deck(bench, "channels_won", code_sources(winners, FUNCTION_START), omit=("code_q2",))
    log = run_deck(tmp_path, "function", lines)
    assert errors(log) or "channels_won" not in printed(log), log


# decision bench

DECISION_START = make_benches.first_tick(RELEASE)
DECISION_COUNT = 9


@pytest.fixture(scope="module")
def decision_bench():
    bench = make_benches.decision_bench()
    return bench, winners_from_inputs(bench, DECISION_START, DECISION_COUNT)


def decision_time(folder, bench, codes, delays):
    print(f"decision bench stand-in with delays {delays} ns and codes {codes}")
    sources = code_sources(codes, DECISION_START)
    sources.update(decision_sources(delays, DECISION_START))
    return run_figures(folder, "decision", stub_deck(bench, "decision_time", sources))


def test_single_delay_is_measured(tmp_path, decision_bench):
    bench, winners = decision_bench
    values = decision_time(tmp_path, bench, winners, [15.0] * DECISION_COUNT)
    assert values["decision_time"] == pytest.approx(15.0, abs=0.05)
    for conversion in range(1, DECISION_COUNT):
        assert values[f"decision_time_c{conversion}"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("slow", [1, 2, DECISION_COUNT - 1])
def test_worst_delay_is_taken(tmp_path, decision_bench, slow):
    bench, winners = decision_bench
    delays = [12.0] * DECISION_COUNT
    delays[slow] = 17.0
    values = decision_time(tmp_path, bench, winners, delays)
    assert values["decision_time"] == pytest.approx(17.0, abs=0.05)
    assert values[f"decision_time_c{slow}"] == pytest.approx(17.0, abs=0.05)


def test_wrong_code_counts_as_1000(tmp_path, decision_bench):
    bench, winners = decision_bench
    codes = list(winners)
    codes[4] = (codes[4] + 1) % 8
    values = decision_time(tmp_path, bench, codes, [15.0] * DECISION_COUNT)
    assert values["decision_time"] == 1000
    assert values["decision_time_c4"] == 1000
    assert values["decision_time_c3"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("undecided", [[DECISION_COUNT - 1], list(range(DECISION_COUNT))])
def test_conversion_without_decision_counts_as_1000(tmp_path, decision_bench, undecided):
    bench, winners = decision_bench
    codes = [None if conversion in undecided else code for conversion, code in enumerate(winners)]
    delays = [None if conversion in undecided else 15.0 for conversion in range(DECISION_COUNT)]
    print(f"decision bench stand-in without valid in conversions {undecided}")
    sources = code_sources(codes, DECISION_START)
    sources.update(decision_sources(delays, DECISION_START))
    log = run_deck(tmp_path, "decision", stub_deck(bench, "decision_time", sources))
    assert printed(log).get("decision_time") == 1000, log


# startup bench

STARTUP_START = make_benches.first_tick(STARTUP_RELEASE)


@pytest.fixture(scope="module")
def startup_bench():
    bench = make_benches.startup_bench()
    return bench, winners_from_inputs(bench, STARTUP_START, 5)


def first_correct_cycle(folder, bench, codes):
    print(f"startup bench stand-in with codes {codes}")
    sources = code_sources(codes, STARTUP_START)
    return run_figures(folder, "startup", stub_deck(bench, "first_correct_cycle", sources))["first_correct_cycle"]


def test_first_conversion_right(tmp_path, startup_bench):
    bench, winners = startup_bench
    assert first_correct_cycle(tmp_path, bench, winners) == 1


def test_second_conversion_right(tmp_path, startup_bench):
    bench, winners = startup_bench
    codes = [None, winners[1]] + [(code + 1) % 8 for code in winners[2:]]
    assert first_correct_cycle(tmp_path, bench, codes) == 2


def test_no_conversion_right(tmp_path, startup_bench):
    bench, winners = startup_bench
    assert first_correct_cycle(tmp_path, bench, [None] * len(winners)) == 99


# sequence bench

SEQUENCE_START = make_benches.first_tick(RELEASE)
SEQUENCE_COUNT = 100


@pytest.fixture(scope="module")
def sequence_bench():
    bench = make_benches.sequence_bench(SEQUENCE_COUNT)
    return bench, winners_from_inputs(bench, SEQUENCE_START, SEQUENCE_COUNT + 1)


def test_sequence_moves_the_winner(sequence_bench):
    bench, winners = sequence_bench
    print("winner of each conversion from the input sources")
    assert all(a != b for a, b in zip(winners, winners[1:]))


def test_sequence_counts_right_codes(tmp_path, sequence_bench):
    bench, winners = sequence_bench
    codes = list(winners)
    codes[10] = None
    codes[50] = (codes[50] + 3) % 8
    codes[SEQUENCE_COUNT] = (codes[SEQUENCE_COUNT] + 1) % 8
    print("sequence bench stand-in with three wrong conversions")
    sources = code_sources(codes, SEQUENCE_START)
    values = run_figures(tmp_path, "sequence", stub_deck(bench, "correct_cycles", sources))
    assert values["correct_cycles"] == SEQUENCE_COUNT - 3


# rivals bench

RIVALS_START = make_benches.first_tick(RELEASE)


@pytest.fixture(scope="module")
def rivals_bench():
    bench = make_benches.rivals_bench()
    return bench, winners_from_inputs(bench, RIVALS_START, 11)


def rival_figures(folder, bench, codes, figure):
    print(f"rivals bench stand-in with codes {codes}")
    return run_figures(folder, "rivals", stub_deck(bench, figure, code_sources(codes, RIVALS_START)))


def test_crowd_conversions_lead_by_9_mv(rivals_bench):
    bench, winners = rivals_bench
    print("crowd conversions from the input sources")
    rows = [line for line in bench if line.startswith("vin")]
    assert len(rows) == 8
    assert winners[8] == 5 and winners[9] == 2


def test_crowd_counts_both_right(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    values = rival_figures(tmp_path, bench, list(winners), "near_tie_code")
    assert values["crowd_rival_right"] == 2
    assert values["near_rival_right"] == 2
    assert values["close_rival_right"] == 2


def test_crowd_misses_a_wrong_and_an_invalid_code(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    codes = list(winners)
    codes[8] = (codes[8] + 1) % 8
    codes[9] = None
    values = rival_figures(tmp_path, bench, codes, "crowd_rival_right")
    assert values["crowd_rival_right"] == 0


def test_near_tie_takes_either_input(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    for tie_code in (1, 6):
        codes = list(winners)
        codes[10] = tie_code
        values = rival_figures(tmp_path, bench, codes, "near_tie_code")
        assert values["near_tie_valid"] == 1
        assert values["near_tie_code"] == tie_code


def test_near_tie_without_valid_code(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    codes = list(winners)
    codes[10] = None
    values = rival_figures(tmp_path, bench, codes, "near_tie_code")
    assert values["near_tie_valid"] == 0
    assert values["near_tie_code"] < 0


def test_near_tie_with_a_third_channel(tmp_path, rivals_bench):
    bench, winners = rivals_bench
    codes = list(winners)
    codes[10] = 3
    values = rival_figures(tmp_path, bench, codes, "near_tie_code")
    assert values["near_tie_valid"] == 0

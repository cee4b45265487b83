"""Tests of the beta mismatch tool"""

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "beta_mismatch.py"
CASES = Path(__file__).resolve().parent / "cases"


def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True)


def vary(case, top, seed, output, *extra):
    result = run_tool("--seed", seed, "--top", top, CASES / case, "-o", output, *extra)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def expected_width(width, length, seed, path, sigma=0.02):
    draw = random.Random(f"{seed}:{path}").gauss(0, 1)
    return width * (1 + draw * sigma / math.sqrt(width * length))


def cards(text):
    """Join continuation lines and drop comments."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line)[0]
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    return joined


def instances(text):
    """Map (subcircuit, instance) to the instance's card."""
    found = {}
    cell = None
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        else:
            found[(cell, words[0])] = card
    return found


def width(card):
    return float(re.search(r"(?<![\w.])w\s*=\s*([0-9.eE+-]+)", card).group(1))


def test_known_device_gets_the_formula_width(tmp_path):
    text = vary("single_device.spice", "single", 7, tmp_path / "out.spice")
    card = instances(text)[("single", "xm1")]
    assert width(card) == pytest.approx(expected_width(10, 0.5, 7, "xm1"), rel=1e-9)
    assert width(card) != 10
    assert "ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1" in card
    assert ".subckt single in out vss" in text


def test_seeds_differ_and_repeat(tmp_path):
    first = vary("single_device.spice", "single", 1, tmp_path / "first.spice")
    again = vary("single_device.spice", "single", 1, tmp_path / "again.spice")
    other = vary("single_device.spice", "single", 2, tmp_path / "other.spice")
    assert first == again
    first_width = width(instances(first)[("single", "xm1")])
    other_width = width(instances(other)[("single", "xm1")])
    assert first_width != other_width


def test_fingers_are_drawn_once_for_the_whole_area(tmp_path):
    text = vary("fingers.spice", "fingers", 5, tmp_path / "out.spice")
    found = instances(text)
    assert width(found[("fingers", "xm1")]) == pytest.approx(
        expected_width(8, 1, 5, "xm1"), rel=1e-9)
    assert width(found[("fingers", "xm2")]) == pytest.approx(
        expected_width(2, 1, 5, "xm2"), rel=1e-9)
    assert "w=15 l=15" in found[("fingers", "xc1")]
    assert "$ total width" in text


def test_instances_of_one_subcircuit_get_their_own_draws(tmp_path):
    text = vary("hierarchy.spice", "top", 11, tmp_path / "out.spice")
    found = instances(text)
    top_cells = {found[("top", name)].split()[-1] for name in ("xleft", "xright")}
    assert len(top_cells) == 2
    widths = {}
    for outer in ("xleft", "xright"):
        pair = found[("top", outer)].split()[-1]
        for inner in ("x1", "x2"):
            unit = found[(pair, inner)].split()[-1]
            path = f"{outer}.{inner}.xm1"
            widths[path] = width(found[(unit, "xm1")])
            assert widths[path] == pytest.approx(expected_width(4, 1, 11, path), rel=1e-9)
    assert len(set(widths.values())) == 4
    assert width(found[("unit", "xm1")]) == 4


def test_nested_definition_and_braced_width(tmp_path):
    text = vary("nested.spice", "outer", 3, tmp_path / "out.spice")
    found = instances(text)
    for name in ("x1", "x2"):
        copy = found[("outer", name)].split()[-1]
        assert width(found[(copy, "xm1")]) == pytest.approx(
            expected_width(6, 0.5, 3, f"{name}.xm1"), rel=1e-9)


def test_suffixed_sizes_are_read_in_metres(tmp_path):
    text = vary("suffix.spice", "suffix", 9, tmp_path / "out.spice")
    card = instances(text)[("suffix", "xm1")]
    written = re.search(r"w=([0-9.eE+-]+)u ", card)
    assert written
    assert float(written.group(1)) == pytest.approx(expected_width(2, 0.5, 9, "xm1"), rel=1e-9)


def test_sigma_option_scales_the_draw(tmp_path):
    text = vary("single_device.spice", "single", 7, tmp_path / "out.spice", "--sigma-um", 0.05)
    card = instances(text)[("single", "xm1")]
    assert width(card) == pytest.approx(expected_width(10, 0.5, 7, "xm1", sigma=0.05), rel=1e-9)


def one_line_error(result, *words):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("beta_mismatch: error:")
    for word in words:
        assert word in lines[0]


def test_missing_file_fails(tmp_path):
    result = run_tool("--seed", 1, "--top", "single", CASES / "absent.spice", "-o", tmp_path / "out.spice")
    one_line_error(result, "absent.spice", "no such file")
    assert not (tmp_path / "out.spice").exists()


def test_missing_top_cell_fails(tmp_path):
    result = run_tool("--seed", 1, "--top", "nocell", CASES / "single_device.spice", "-o", tmp_path / "out.spice")
    one_line_error(result, "no top cell nocell")


def test_garbled_device_line_fails(tmp_path):
    result = run_tool("--seed", 1, "--top", "broken", CASES / "garbled.spice", "-o", tmp_path / "out.spice")
    one_line_error(result, "garbled.spice:3", "garbled device line")
    assert not (tmp_path / "out.spice").exists()


def test_unevaluated_braces_fail(tmp_path):
    result = run_tool("--seed", 1, "--top", "sized", CASES / "unevaluated.spice", "-o", tmp_path / "out.spice")
    one_line_error(result, "unevaluated.spice:3", "cannot evaluate w={wn}")

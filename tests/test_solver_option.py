"""Tests of the decks' solver option"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "tools"))

import make_benches  # noqa: E402
import mismatch  # noqa: E402
import model  # noqa: E402

KLU = re.compile(r"^\s*\.options?\b.*\bklu\b", re.I | re.M)
NOISE = re.compile(r"^\s*\.?noise\b", re.I | re.M)
HAND_WRITTEN = ["hold.sp", "array.sp"]


def netlist_part(text):
    """The deck without its control sections, where a dot option is not read."""
    return re.sub(r"^\s*\.control\b.*?^\s*\.endc\b", "", text, flags=re.I | re.M | re.S)


def uses_klu(text):
    return bool(KLU.search(netlist_part(text)))


# checks of the checks

def test_option_inside_control_does_not_count():
    print("KLU option inside and outside a control section")
    assert uses_klu("title\n.option klu\n.control\ntran 1n 10n\n.endc\n.end\n")
    assert not uses_klu("title\n.control\n.option klu\ntran 1n 10n\n.endc\n.end\n")
    assert not uses_klu("title\n.option reltol=1e-4\n.control\ntran 1n 10n\n.endc\n.end\n")


# noise decks

def test_noise_decks_keep_the_default_solver():
    decks = [path for path in sorted(BENCHES.glob("*.sp")) if NOISE.search(path.read_text())]
    print(f"noise decks: {', '.join(path.name for path in decks)}")
    assert decks, "no deck with a noise analysis found"
    for path in decks:
        assert not KLU.search(path.read_text()), f"{path.name} runs .noise under KLU"


# transient decks

@pytest.mark.parametrize("name", sorted(make_benches.BENCHES))
def test_generated_bench_uses_klu(name):
    print(f"generated bench {name}")
    text = "\n".join(make_benches.BENCHES[name]())
    assert uses_klu(text)
    assert not NOISE.search(text)


@pytest.mark.parametrize("name", HAND_WRITTEN)
def test_hand_written_transient_deck_uses_klu(name):
    print(f"deck {name}")
    assert uses_klu((BENCHES / name).read_text())


def test_mismatch_deck_uses_klu():
    print("mismatch deck at 1.2 V")
    text = mismatch.deck(mismatch.plan(1.2), "header.spice", "netlist.spice", "mismatch.data")
    assert uses_klu(text)


def test_model_deck_uses_klu():
    print("model characterisation deck")
    text = model.deck("header.spice", "netlist.spice", "ctrl_cosim.inc", model.plan(), "model.data")
    assert uses_klu(text)

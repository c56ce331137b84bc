"""The ngspice runner's operating-point retry (benches/run.py): a deck whose operating point ngspice's default
stepping misses runs again once with spice3 gmin stepping; any other failure still fails."""

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run  # noqa: E402
from run import RunError  # noqa: E402

DECK = "* t\nv1 a 0 1\nr1 a 0 1k\n.options interp reltol=1e-3\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n"

# a stand-in for ngspice: fails at the operating point unless the deck asks for spice3 gmin stepping, or fails
# outright on a deck that says so
FAKE = """#!/bin/sh
deck="$2"
if grep -q "^boom" "$deck"; then echo "Error: something else"; exit 1; fi
if grep -q "^noop" "$deck"; then echo "Error: The operating point could not be simulated successfully."; exit 1; fi
if grep -q "gminsteps=200" "$deck"; then echo "Note: Source stepping completed"; echo "x = 1"; exit 0; fi
echo "Error: The operating point could not be simulated successfully."; exit 1
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_retry_deck_adds_the_option_before_the_analysis_only():
    out = run.op_retry_deck(DECK).split("\n")
    i = out.index(".options gminsteps=200")
    assert out[i + 1].startswith(".tran") and out[i - 1].startswith(".options interp")
    assert [ln for ln in out if ln != ".options gminsteps=200"] == DECK.split("\n")


def test_retry_deck_without_an_analysis_fails():
    with pytest.raises(RunError):
        run.op_retry_deck("* t\nr1 a 0 1k\n.end\n")


def test_operating_point_failure_runs_again_once(fake_ngspice, capsys):
    deck = fake_ngspice / "d.sp"
    deck.write_text(DECK)
    text = run.ngspice(deck)
    assert "x = 1" in text and (fake_ngspice / "d_op.sp").is_file()
    assert "run again as d_op.sp" in capsys.readouterr().out


def test_other_failure_is_not_run_again(fake_ngspice):
    deck = fake_ngspice / "d.sp"
    deck.write_text("boom\n" + DECK)
    with pytest.raises(RunError):
        run.ngspice(deck)
    assert not (fake_ngspice / "d_op.sp").exists()


def test_retry_that_misses_the_operating_point_too_fails(fake_ngspice):
    deck = fake_ngspice / "d.sp"
    deck.write_text("noop\n" + DECK)
    with pytest.raises(RunError):
        run.ngspice(deck)
    assert (fake_ngspice / "d_op.sp").is_file() and not (fake_ngspice / "d_op_op.sp").exists()

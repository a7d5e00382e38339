"""Capacitance difference tests."""

import os
import pathlib
import subprocess
import sys
import tomllib

import pytest

from toubal import capdiff

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE_DIR = pathlib.Path(__file__).resolve().parent / "cases"

with (CASE_DIR / "capdiff_cases.toml").open("rb") as case_stream:
    CASES = tomllib.load(case_stream)
MEASURED = [name for name, case in CASES.items() if "error" not in case]
REJECTED = [name for name, case in CASES.items() if "error" in case]


def netlist(case):
    return CASE_DIR / "capdiff" / case["netlist"]


@pytest.mark.parametrize("name", MEASURED)
def test_figures(name):
    case = CASES[name]
    result = capdiff.figures(netlist(case))
    print(f"{name}: diff_max_ff {result['diff_max_ff']:.4f}")
    for figure, expected in case.items():
        if figure != "netlist":
            assert result[figure] == pytest.approx(expected, abs=1e-9), figure


@pytest.mark.parametrize("name", REJECTED)
def test_rejects(name):
    case = CASES[name]
    with pytest.raises(capdiff.NetlistError, match=case["error"]):
        capdiff.figures(netlist(case))


def test_exchanged_pairs_flip_every_sign():
    known = capdiff.figures(netlist(CASES["known"]))
    exchanged = capdiff.figures(netlist(CASES["exchanged"]))
    for stem, _first, _second in capdiff.PAIRS:
        assert exchanged[f"diff_{stem}_ff"] == pytest.approx(-known[f"diff_{stem}_ff"])
    assert exchanged["diff_max_ff"] == pytest.approx(known["diff_max_ff"])


@pytest.mark.parametrize("token, farads", [("2.5e-15", 2.5e-15), ("2.5f", 2.5e-15), ("2.5fF", 2.5e-15),
                                           ("3p", 3e-12), ("40a", 4e-17)])
def test_spice_values(token, farads):
    assert capdiff.spice_value(token) == pytest.approx(farads)


@pytest.mark.parametrize("token", ["3x", "f", "1.2.3", ""])
def test_bad_spice_values(token):
    with pytest.raises(ValueError):
        capdiff.spice_value(token)


def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "toubal.capdiff", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_cli_prints_figures():
    result = run_cli(str(netlist(CASES["known"])))
    assert result.returncode == 0, result.stderr
    assert "diff_max_ff = 4.0000" in result.stdout
    assert "diff_ifq_ff = -4.0000" in result.stdout


@pytest.mark.parametrize("name", ["garbled_value", "missing_net", "missing_file"])
def test_cli_failure_prints_no_figure(name):
    result = run_cli(str(netlist(CASES[name])))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "FAILED" in result.stderr


def test_cli_needs_a_netlist():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = run_cli(env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout

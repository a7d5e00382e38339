"""The xschem symbol of toubal_rx, netlisted from its testbench and simulated at tt."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from toubal import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "toubal_rx_tb.sch"
OUT = ROOT / "build" / "xschem"

# Supply current windows of the testbench's operating points, in mA
HIGH_GAIN_MA = (6.0, 9.0)
OFF_MA = 0.1


def netlist():
    """Netlist the testbench with xschem in batch mode."""
    for tool in ("xschem", "ngspice"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not on PATH")
    OUT.mkdir(parents=True, exist_ok=True)
    print("symbol: netlisting xschem/toubal_rx_tb.sch", flush=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(OUT), str(SCHEMATIC)],
                            cwd=SCHEMATIC.parent, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"xschem exited {result.returncode}: {result.stdout}{result.stderr}"
    path = OUT / "toubal_rx_tb.spice"
    assert path.is_file(), "xschem wrote no netlist"
    return path


def simulate(path):
    """Run the netlist at tt and return its printed figures."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.is_file(), f"no kit library at {kit}"
    (OUT / "tb_kit.spice").write_text(f"* kit at tt\n.lib {kit} tt\n")

    # Set the kit's compatibility mode before the netlist is read
    (OUT / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    print("symbol: running the testbench at tt", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True,
                            text=True, timeout=900)
    log = result.stdout + result.stderr
    (OUT / "tb.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited {result.returncode}, see {OUT / 'tb.log'}"
    assert "tb: done" in log, f"the testbench did not finish, see {OUT / 'tb.log'}"
    figures = {name: float(value)
               for name, value in re.findall(r"^tb: (\w+) = (\S+)$", log, flags=re.M)}
    return figures


@pytest.fixture(scope="module")
def testbench():
    figures = simulate(netlist())
    return figures, OUT / "tb.txt"


def test_instance_pins_follow_the_subcircuit(testbench):
    text = (OUT / "toubal_rx_tb.spice").read_text()
    subckt = (ROOT / "cells" / "toubal_rx.spice").read_text()
    ports = re.search(r"^\.subckt toubal_rx (.+)$", subckt, flags=re.M).group(1).split()
    instance = re.search(r"^x1 (.+) toubal_rx$", text, flags=re.M).group(1).split()
    expected = ["vdd_pin" if port == "vdd" else port for port in ports]
    assert instance == expected


def test_supply_current_in_every_range(testbench):
    figures, _ = testbench
    low, high = HIGH_GAIN_MA
    assert low < figures["isup_hg_ma"] < high
    assert figures["isup_lg_ma"] > figures["isup_hg_ma"] + 1.0
    assert figures["isup_byp_ma"] < figures["isup_hg_ma"] - 2.0
    assert abs(figures["isup_off_ma"]) < OFF_MA


def test_conversion_in_quadrature(testbench):
    _, record = testbench
    figures = measure.iq_figures(record, rf_hz=2.46e9, if_hz=20e6, rf_vector="rf_pin")
    assert figures["gain_i_db"] > 20.0
    assert figures["gain_q_db"] > 20.0
    _, phase_error = measure.quadrature_error(figures, rf_above_lo=True)
    assert abs(phase_error) < 5.0

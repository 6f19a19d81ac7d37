import glob
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import netlist_count  # noqa: E402

MOSFET_BUDGET = 1800

SMALL = """* two inverters and a pair
.subckt inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt pair a b y vdd vss
Xa a n vdd vss inv
Xb n y vdd vss inv m=2
XR a b vss sky130_fd_pr__res_high_po w=1 l=10
Cwire_y y vss 5f
XM1 y b
+ vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=3
.ends
"""


def test_known_count():
    totals = netlist_count.count_devices(netlist_count.read_subcircuits([SMALL]), "pair")
    assert totals["sky130_fd_pr__pfet_01v8"] == 3
    assert totals["sky130_fd_pr__nfet_01v8"] == 3
    assert totals["sky130_fd_pr__nfet_01v8_lvt"] == 3
    assert totals["sky130_fd_pr__res_high_po"] == 1
    assert netlist_count.mosfets(totals) == 9
    assert totals["wire_load"] == 1


def test_ideal_element_is_flagged():
    totals = netlist_count.count_devices(
        netlist_count.read_subcircuits([SMALL.replace("Cwire_y", "Cload")]), "pair")
    assert totals["other:c"] == 1


def test_unknown_subcircuit_fails():
    broken = SMALL.replace("n vdd vss inv\n", "n vdd vss inverter\n")
    with pytest.raises(netlist_count.NetlistError, match="inverter"):
        netlist_count.count_devices(netlist_count.read_subcircuits([broken]), "pair")


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist_count.NetlistError):
        netlist_count.read_subcircuits([SMALL.rsplit(".ends", 1)[0]])


def core_totals():
    texts = [open(path).read() for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))]
    return netlist_count.count_devices(netlist_count.read_subcircuits(texts), "norsigma_core")


def test_core_has_only_kit_devices():
    totals = core_totals()
    assert not [name for name in totals if name.startswith("other:")]


def test_core_mosfet_budget():
    count = netlist_count.mosfets(core_totals())
    if count > MOSFET_BUDGET:
        pending = open(os.path.join(ROOT, "signoff", "pending")).read()
        assert "norsigma_size" in pending, f"{count} MOSFETs, over budget and not listed"
        pytest.xfail(f"listed miss: {count} MOSFETs in norsigma_core, budget {MOSFET_BUDGET}")


def test_every_mosfet_has_junction_areas():
    # ngspice takes zero junction area where ad, as, pd and ps are left out
    missing = []
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))):
        for words in map(str.split, netlist_count.logical_lines(open(path).read())):
            if any("fet_" in word for word in words):
                given = {word.split("=")[0].lower() for word in words if "=" in word}
                if {"ad", "as", "pd", "ps"} - given:
                    missing.append(f"{os.path.basename(path)}:{words[0]}")
    assert not missing

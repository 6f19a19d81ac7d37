import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import powerdown  # noqa: E402


def good_op(**changes):
    figures = {"idd_op_ua": 0.05, "op_converged": 1.0, "op_clk_v": 0.0, "op_en_v": 0.0, "op_clamp_v": 1.8,
               "op_core_en_v": 0.0, "op_core_enb_v": 1.8, "op_core_clamp_v": 1.8, "op_core_clk_v": 0.0}
    figures.update(changes)
    return figures


def test_worst_is_largest_in_either_order():
    assert powerdown.worst({"idd_tran_ua": 0.4, "idd_op_low_ua": 0.9}) == ("idd_op_low_ua", 0.9)
    assert powerdown.worst({"idd_op_low_ua": 0.9, "idd_tran_ua": 0.4}) == ("idd_op_low_ua", 0.9)
    assert powerdown.worst({"idd_op_high_ua": 2.0, "idd_op_low_ua": 0.9, "idd_tran_ua": 0.4})[1] == 2.0
    with pytest.raises(powerdown.PowerdownError):
        powerdown.worst({})


def test_good_operating_points_pass():
    powerdown.check_op(good_op(), 1.8, clock_high=0)
    powerdown.check_op(good_op(op_clk_v=1.8), 1.8, clock_high=1)


@pytest.mark.parametrize("changes", [
    {"op_converged": 0.0},
    {"op_en_v": 1.8},
    {"op_clamp_v": 0.0},
    {"op_clamp_v": 0.9},
    {"op_core_en_v": 0.94},
    {"op_core_enb_v": 1.0},
    {"op_core_clamp_v": 1.05},
    {"op_core_clk_v": 0.66},
    {"op_core_clk_v": 1.8},
])
def test_bad_operating_point_fails(changes):
    with pytest.raises(powerdown.PowerdownError):
        powerdown.check_op(good_op(**changes), 1.8, clock_high=0)


def test_clock_level_must_match():
    with pytest.raises(powerdown.PowerdownError):
        powerdown.check_op(good_op(op_clk_v=0.0), 1.8, clock_high=1)
    with pytest.raises(powerdown.PowerdownError):
        powerdown.check_op(good_op(op_clk_v=1.8), 1.8, clock_high=0)


def test_failed_run_fails(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text("#!/bin/sh\necho 'idd_op_ua = 0.05'\nexit 1\n")
    ngspice.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_VDD="1.8")
    run = subprocess.run([sys.executable, "tb/powerdown.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "idd_ua" not in run.stdout

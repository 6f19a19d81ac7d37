import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import powerdown  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
OP_NAMES = ["idd_op_ua", "op_converged", "op_clk_v", "op_en_v", "op_clamp_v"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def good_op(**changes):
    figures = {"idd_op_ua": 0.05, "op_converged": 1.0, "op_clk_v": 0.0, "op_en_v": 0.0, "op_clamp_v": 1.8}
    figures.update(changes)
    return figures


def test_reads_operating_point():
    figures = powerdown.read_figures(case("powerdown_op_good.log"), OP_NAMES)
    assert figures["idd_op_ua"] == pytest.approx(0.0470763)
    assert figures["op_clk_v"] == pytest.approx(1.8)
    assert figures["op_converged"] == 1


def test_garbled_or_repeated_figure_fails():
    with pytest.raises(powerdown.PowerdownError):
        powerdown.read_figures(case("powerdown_op_garbled.log"), OP_NAMES)
    with pytest.raises(powerdown.PowerdownError):
        powerdown.read_figures(case("powerdown_op_twice.log"), OP_NAMES)


def test_missing_figure_fails():
    with pytest.raises(powerdown.PowerdownError):
        powerdown.read_figures(case("powerdown_op_good.log"), OP_NAMES + ["idd_tran_ua"])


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
])
def test_bad_operating_point_fails(changes):
    with pytest.raises(powerdown.PowerdownError):
        powerdown.check_op(good_op(**changes), 1.8, clock_high=0)


def test_clock_level_must_match():
    with pytest.raises(powerdown.PowerdownError):
        powerdown.check_op(good_op(op_clk_v=0.0), 1.8, clock_high=1)
    with pytest.raises(powerdown.PowerdownError):
        powerdown.check_op(good_op(op_clk_v=1.8), 1.8, clock_high=0)


def test_expand_adds_header_and_copies_levels(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(".include leaf.spice\n.subckt top a b\nR1 a b 1k\n.ends top\n")
    deck = ("power-down check\n.include $ROOT/cells/top.spice\n.param clock_high=0\n"
            "A1 [a] [b] seq\n.model seq d_cosim sim_args=[\"$ROOT/build/seq.vvp\"]\n.control\nop\n.endc\n.end\n")
    text = powerdown.expand(deck, str(tmp_path), "/h/header.spice", "/h/cells.spice", {"clock_high": 1})
    lines = text.splitlines()
    assert lines[:3] == ["power-down check", ".include /h/header.spice", ".include /h/cells.spice"]
    assert ".subckt top a b" in lines
    assert not any("leaf.spice" in line or "$ROOT" in line for line in lines)
    assert f'sim_args=["{tmp_path}/build/seq.vvp"]' in text
    assert ".param clock_high=1" in lines and ".param clock_high=0" not in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_expand_drops_subcircuits_the_netlist_supplies(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "two.spice").write_text(
        ".subckt frontend a b\nR1 a b 1k\n.ends frontend\n.subckt core a b\nXf a b frontend\n.ends core\n")
    netlist = ".subckt FRONTEND a b\nR9 a b 2k\n.ends\n.subckt gmc x\n.ends\n"
    assert powerdown.subcircuits(netlist) == {"frontend", "gmc"}
    deck = "title\n.include $ROOT/cells/two.spice\n.end\n"
    lines = powerdown.expand(deck, str(tmp_path), "h", "n", supplied={"frontend"}).splitlines()
    assert "R1 a b 1k" not in lines and ".subckt frontend a b" not in lines
    assert ".subckt core a b" in lines and "Xf a b frontend" in lines and ".ends core" in lines


def test_expand_fails_on_missing_include(tmp_path):
    deck = "title\n.include $ROOT/cells/absent.spice\n.end\n"
    with pytest.raises(powerdown.PowerdownError):
        powerdown.expand(deck, str(tmp_path), "h", "n")

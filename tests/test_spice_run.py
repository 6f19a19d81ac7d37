import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import spice_run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
OP_NAMES = ["idd_op_ua", "op_converged", "op_clk_v", "op_en_v", "op_clamp_v"]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def fake_ngspice(folder, script, monkeypatch):
    """An ngspice on PATH that runs script in place of a simulation."""
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script)
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")


def run_files(folder):
    (folder / "tb").mkdir()
    (folder / "tb" / "deck.sp").write_text("title\n.param code=0\n.control\nrun\n.endc\n.end\n")
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text(".subckt vco a\n.ends\n")
    work = folder / "work"
    work.mkdir()
    return dict(deck_path="tb/deck.sp", name="probe", workdir=str(work), root=str(folder),
                header=str(folder / "header.spice"), netlist=str(folder / "cells.spice"))


# figures

def test_reads_figures():
    figures = spice_run.read_figures(case("powerdown_op_good.log"), OP_NAMES)
    assert figures["idd_op_ua"] == pytest.approx(0.0470763)
    assert figures["op_clk_v"] == pytest.approx(1.8)
    assert figures["op_converged"] == 1


def test_garbled_or_repeated_figure_fails():
    with pytest.raises(spice_run.SpiceError):
        spice_run.read_figures(case("powerdown_op_garbled.log"), OP_NAMES)
    with pytest.raises(spice_run.SpiceError):
        spice_run.read_figures(case("powerdown_op_twice.log"), OP_NAMES)


def test_missing_figure_fails():
    with pytest.raises(spice_run.SpiceError):
        spice_run.read_figures(case("powerdown_op_good.log"), OP_NAMES + ["idd_tran_ua"])


# expansion

def test_expand_adds_header_and_copies_levels(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(".include leaf.spice\n.subckt top a b\nR1 a b 1k\n.ends top\n")
    deck = ("power-down check\n.include $ROOT/cells/top.spice\n.param clock_high=0\n"
            "A1 [a] [b] seq\n.model seq d_cosim sim_args=[\"$ROOT/build/seq.vvp\"]\n.control\nop\n.endc\n.end\n")
    text = spice_run.expand(deck, str(tmp_path), "/h/header.spice", "/h/cells.spice", {"clock_high": 1})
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
    assert spice_run.subcircuits(netlist) == {"frontend", "gmc"}
    deck = "title\n.include $ROOT/cells/two.spice\n.end\n"
    lines = spice_run.expand(deck, str(tmp_path), "h", "n", supplied={"frontend"}).splitlines()
    assert "R1 a b 1k" not in lines and ".subckt frontend a b" not in lines
    assert ".subckt core a b" in lines and "Xf a b frontend" in lines and ".ends core" in lines


def test_expand_fails_on_missing_include(tmp_path):
    deck = "title\n.include $ROOT/cells/absent.spice\n.end\n"
    with pytest.raises(spice_run.SpiceError):
        spice_run.expand(deck, str(tmp_path), "h", "n")


def test_expand_fails_on_a_parameter_the_deck_lacks():
    deck = "title\n.param code=0\n.end\n"
    with pytest.raises(spice_run.SpiceError, match="trim"):
        spice_run.expand(deck, "/r", "h", "n", {"code": 9, "trim": 16})


def test_expand_fails_without_title():
    with pytest.raises(spice_run.SpiceError):
        spice_run.expand("\n.end\n", "/r", "h", "n")


# runs

def test_good_run_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo 'freq_hz = 2.5e7'\n", monkeypatch)
    files = run_files(tmp_path)
    log = spice_run.simulate(**files, params={"code": 9})
    assert spice_run.read_figures(log, ["freq_hz"]) == {"freq_hz": 2.5e7}
    written = (tmp_path / "work" / "probe.sp").read_text().splitlines()
    assert ".param code=9" in written
    assert (tmp_path / "work" / "probe.log").read_text() == log


@pytest.mark.parametrize("script", ["exit 1\n", "echo 'Error: no such vector'\n"])
def test_failed_run_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script, monkeypatch)
    with pytest.raises(spice_run.SpiceError):
        spice_run.simulate(**run_files(tmp_path))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "exit 0\n", monkeypatch)
    files = run_files(tmp_path)
    files["netlist"] = str(tmp_path / "absent.spice")
    with pytest.raises(spice_run.SpiceError):
        spice_run.simulate(**files)


def test_environment_must_be_set(monkeypatch):
    for name, value in (("SIGNOFF_DIR", "/w"), ("SIGNOFF_HEADER", "/h"), ("SIGNOFF_NETLIST", "/n"),
                        ("SIGNOFF_VDD", "1.62")):
        monkeypatch.setenv(name, value)
    assert spice_run.environment() == ("/w", "/h", "/n", 1.62)
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(spice_run.SpiceError):
        spice_run.environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(spice_run.SpiceError):
        spice_run.environment()


# CPU

def test_cpu_counts_children():
    before = spice_run.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert spice_run.cpu_seconds() > before

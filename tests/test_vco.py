import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import spice_run  # noqa: E402
import vco  # noqa: E402
from test_vco_post import synthetic  # noqa: E402


def deck():
    with open(os.path.join(ROOT, vco.DECK)) as handle:
        return handle.read()


# code table

@pytest.mark.parametrize("process, code", [("ss", 23), ("tt", 14), ("ff", 7)])
def test_code_of_each_process(process, code):
    assert vco.process_code(process) == code


@pytest.mark.parametrize("process", ["nokit", "sf", "TT", ""])
def test_unknown_process_fails(process):
    with pytest.raises(spice_run.SpiceError, match="no 27 C trim code"):
        vco.process_code(process)


@pytest.mark.parametrize("text, code", [(None, None), ("0", 0), ("25", 25), ("31", 31), ("7.0", 7)])
def test_corner_code(text, code):
    assert vco.corner_code(text) == code


@pytest.mark.parametrize("text", ["32", "-1", "12.5", "", "abc"])
def test_bad_corner_code_fails(text):
    with pytest.raises(spice_run.SpiceError, match="trim_code"):
        vco.corner_code(text)


# deck

def test_deck_takes_the_code():
    lines = spice_run.expand(deck(), ROOT, "/h/header.spice", "/h/cells.spice", {"code": 23}).splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert ".param code=23" in lines
    assert not any("code_of_process" in line for line in lines)
    assert any(line.startswith(".param bit4=") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_deck_as_it_stands_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8 vrefp=1.2 vrefn=0.6 vcm=0.9\n")
    ports = " ".join(f"p{k}" for k in range(27))
    (tmp_path / "cells.spice").write_text(
        ".subckt bias a b c d e f g h i\n.ends\n"
        f".subckt vco {ports}\n.ends\n"
        ".subckt sky130_fd_pr__pfet_01v8 d g s b\n.ends\n"
        ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n")
    path = tmp_path / "vco.sp"
    path.write_text(spice_run.expand(deck(), ROOT, tmp_path / "header.spice", tmp_path / "cells.spice"))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert "code_of_process" in run.stdout + run.stderr
    assert not (tmp_path / "vco.dat").exists()


# whole runs with a stand-in ngspice

def bench(tmp_path, script, process="tt", trim_code=None, options=()):
    """Run tb/vco.py as signoff does, with an ngspice that runs script."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script)
    ngspice.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_VDD="1.8", SIGNOFF_PROCESS=process)
    env.pop("SIGNOFF_TRIM_CODE", None)
    if trim_code is not None:
        env["SIGNOFF_TRIM_CODE"] = trim_code
    return subprocess.run([sys.executable, "tb/vco.py", *options], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def write_table(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    write_table(folder / "code14.dat", synthetic(code=14))
    write_table(folder / "code22.dat", synthetic(code=22))
    return folder


def test_good_run_prints_the_figures(tmp_path, tables):
    run = bench(tmp_path, f"cp {tables / 'code14.dat'} vco.dat\n")
    assert run.returncode == 0, run.stderr
    figures = spice_run.read_figures(run.stdout, ["trim_code", "f0_mhz", "kv_mhz_per_v", "h3_db", "reach"])
    assert figures["trim_code"] == 14
    assert figures["f0_mhz"] == pytest.approx(25.0, rel=2e-3)
    assert figures["kv_mhz_per_v"] == pytest.approx(140.0, rel=5e-3)
    assert ".param code=14" in (tmp_path / "vco.sp").read_text().splitlines()


def test_process_sets_the_code(tmp_path, tables):
    run = bench(tmp_path, f"cp {tables / 'code14.dat'} vco.dat\n", process="ss")
    assert ".param code=23" in (tmp_path / "vco.sp").read_text().splitlines()
    # the stand-in table holds code 14, so the pins disagree with the process
    assert run.returncode == 1
    assert "not 23" in run.stderr


def test_corner_code_overrides_the_process(tmp_path, tables):
    run = bench(tmp_path, f"cp {tables / 'code22.dat'} vco.dat\n", process="ss", trim_code="22")
    assert run.returncode == 0, run.stderr
    assert ".param code=22" in (tmp_path / "vco.sp").read_text().splitlines()
    assert spice_run.read_figures(run.stdout, ["trim_code"])["trim_code"] == 22


def test_bad_corner_code_runs_nothing(tmp_path):
    run = bench(tmp_path, "touch ran\n", trim_code="40")
    assert run.returncode != 0
    assert "trim_code" in run.stderr
    assert not (tmp_path / "ran").exists()


def test_wrong_code_on_the_pins_fails(tmp_path, tables):
    run = bench(tmp_path, f"cp {tables / 'code22.dat'} vco.dat\n")
    assert run.returncode == 1
    assert "h3_db" not in run.stdout


def test_unknown_process_runs_nothing(tmp_path):
    run = bench(tmp_path, "touch ran\n", process="nokit")
    assert run.returncode == 1
    assert "nokit" in run.stderr
    assert not (tmp_path / "ran").exists()


@pytest.mark.parametrize("script", ["exit 1\n", "echo 'Error: timestep too small'\n"])
def test_failed_run_fails(tmp_path, tables, script):
    run = bench(tmp_path, f"cp {tables / 'code14.dat'} vco.dat\n" + script)
    assert run.returncode == 1
    assert "h3_db" not in run.stdout


def test_table_of_an_earlier_run_is_not_read(tmp_path, tables):
    write_table(tmp_path / "vco.dat", synthetic(code=14))
    run = bench(tmp_path, "exit 0\n")
    assert run.returncode == 1
    assert "h3_db" not in run.stdout


def test_missing_process_fails(tmp_path):
    run = bench(tmp_path, "touch ran\n", process="")
    assert run.returncode != 0
    assert not (tmp_path / "ran").exists()


# loose settings for f0 and Kv alone

def tran_line(text):
    return [line for line in text.splitlines() if line.startswith(".tran")][0].split()


def test_with_settings_swaps_option_and_step_cap():
    text = vco.with_settings(deck(), vco.LOOSE)
    lines = text.splitlines()
    assert vco.LOOSE[0] in lines
    own = [line for line in deck().splitlines() if line.startswith(".option")][0]
    assert own not in lines
    assert len(lines) == len(deck().splitlines())
    # the stop time stays the deck's own
    assert tran_line(text) == tran_line(deck())[:4] + [vco.LOOSE[1]]


@pytest.mark.parametrize("text", ["title\n.tran 1n 2n 0 1p\n.end\n", "title\n.option a\n.option b\n.tran 1n 2n 0 1p\n",
                                  "title\n.option a\n.tran 1n 2n\n"])
def test_with_settings_needs_one_of_each(text):
    with pytest.raises(spice_run.SpiceError):
        vco.with_settings(text, vco.LOOSE)


def stand_in_run(tmp_path, tables, monkeypatch):
    """vco.run's arguments up to the process, with an ngspice on PATH that copies the code 14
    table in place of a run."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\ncp {tables / 'code14.dat'} vco.dat\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return str(tmp_path), ROOT, str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), 1.8


def test_run_with_loose_settings(tmp_path, tables, monkeypatch):
    arguments = stand_in_run(tmp_path, tables, monkeypatch)
    results = vco.run(*arguments, "tt", settings=vco.LOOSE)
    assert results["trim_code"] == 14
    text = (tmp_path / "vco.sp").read_text()
    assert tran_line(text)[4] == vco.LOOSE[1] and ".param code=14" in text.splitlines()


def test_bench_prints_its_cpu(tmp_path, tables):
    run = bench(tmp_path, f"cp {tables / 'code14.dat'} vco.dat\n")
    assert len(spice_run.read_figures(run.stdout, ["cpu_s"])) == 1


# quantizers on the phases

def test_with_quantizers_swaps_the_gate_loads():
    text = vco.with_quantizers(deck(), vco.read_quantizer(ROOT))
    assert "phase_load" in deck()
    assert "phase_load" not in text
    assert ".subckt quantizer " in text
    assert [line.split()[0] for line in text.splitlines() if line.startswith("xq")] == ["xqp", "xqn"]
    # each ring's phases in order on its own quantizer
    assert "xqp vdd 0 clk en enb pp0 pp1 " in text and "xqn vdd 0 clk en enb pn0 pn1 " in text
    # the rest of the deck is kept
    assert text.split(vco.LOADS_END)[1] == deck().split(vco.LOADS_END)[1]
    start = deck().index(vco.LOADS_START)
    assert text[:start] == deck()[:start]


def test_with_quantizers_needs_the_loads_section_and_the_cell():
    without_section = deck().replace(vco.LOADS_START, "* loads")
    with pytest.raises(spice_run.SpiceError):
        vco.with_quantizers(without_section, vco.read_quantizer(ROOT))
    with pytest.raises(spice_run.SpiceError):
        vco.with_quantizers(deck(), "* no cell here\n")
    with pytest.raises(spice_run.SpiceError):
        vco.read_quantizer(os.path.join(ROOT, "nonexistent"))


# VCO P alone for a corner without mismatch

def test_without_ring_n_drops_vco_n_and_its_loads():
    text = vco.without_ring_n(deck())
    assert "xvcon" in deck() and "xvcon" not in text
    assert not [line for line in text.splitlines() if line.startswith("xln")]
    assert len([line for line in deck().splitlines() if line.startswith("xln")]) == 15
    for line in text.splitlines():
        if line.startswith((".save", "wrdata")):
            assert "v(pn" not in line and "v(pp0)" in line
    # VCO P, its loads and the rest of the deck are kept
    kept = [line for line in deck().splitlines() if not line.startswith(("xvcon", "xln", ".save", "wrdata"))]
    assert kept == [line for line in text.splitlines() if not line.startswith((".save", "wrdata"))]


def test_without_ring_n_needs_vco_n():
    with pytest.raises(spice_run.SpiceError):
        vco.without_ring_n(deck().replace("xvcon", "xvcoq"))


def test_without_ring_n_fails_on_a_vco_n_phase_left_behind():
    # a continuation line of VCO N would be left in the deck
    text = deck().replace("pn13 pn14 vco\n", "pn13\n+ pn14 vco\n", 1)
    with pytest.raises(spice_run.SpiceError):
        vco.without_ring_n(text)


def test_run_with_ring_p_alone(tmp_path, tables, monkeypatch):
    arguments = stand_in_run(tmp_path, tables, monkeypatch)
    vco.run(*arguments, "tt", ring_n=False)
    assert "xvcon" not in (tmp_path / "vco.sp").read_text()
    with pytest.raises(spice_run.SpiceError):
        vco.run(*arguments, "tt", quantizers=True, ring_n=False)


@pytest.mark.parametrize("options, pair", [((), False), (("--pair",), True), (("--quantizers",), True)])
def test_bench_runs_vco_n_only_when_asked(tmp_path, tables, options, pair):
    run = bench(tmp_path, f"cp {tables / 'code14.dat'} vco.dat\n", options=options)
    assert run.returncode == 0, run.stderr
    assert ("xvcon " in (tmp_path / "vco.sp").read_text()) == pair


def test_ring_p_alone_refuses_a_mismatch_header(tmp_path, tables):
    run = bench(tmp_path, f"cp {tables / 'code14.dat'} vco.dat\n")
    assert run.returncode == 0
    (tmp_path / "header.spice").write_text("* sample\n.param MC_MM_SWITCH=1\n")
    with pytest.raises(spice_run.SpiceError, match="--pair"):
        vco.check_no_mismatch(str(tmp_path / "header.spice"))
    (tmp_path / "header.spice").write_text("* nominal\n.param MC_MM_SWITCH=0\n")
    vco.check_no_mismatch(str(tmp_path / "header.spice"))
    with pytest.raises(spice_run.SpiceError, match="cannot read"):
        vco.check_no_mismatch(str(tmp_path / "none.spice"))

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import ring_stray  # noqa: E402
import test_vco_post  # noqa: E402
from loop_post import MeasureError  # noqa: E402

from model.params import VcoTable  # noqa: E402
from model.vco import Curves  # noqa: E402

VDD = 1.8
STEP = 20e-12
PERIOD = 10e-9
READY = 62e-9
CLOCKS = 200
TAU = 10e-9
AMPLITUDE = 0.1
TONE = 1 / 1.2e-6


def transfer_p(u):
    return 25e6 + 140e6 * u - 1e9 * u ** 3


def transfer_n(u):
    return 24e6 + 130e6 * u + 0.5e9 * u ** 2


def bench():
    u = np.linspace(-0.25, 0.25, 11)
    return Curves([VcoTable(tuple(u), tuple(transfer_p(u))), VcoTable(tuple(u), tuple(transfer_n(u)))])


def thermometer(counts, edges, time, prefix):
    """Bits whose count is counts[j] from half a clock before edges[j] to half a clock after."""
    index = np.clip(np.searchsorted(edges - PERIOD / 2, time, side="right") - 1, 0, len(edges) - 1)
    held = np.where(time >= edges[0] - PERIOD / 2, counts[index], 0)
    return {f"v({prefix}{k})": np.where(held > k, VDD, 0.0) for k in range(15)}


def synthetic(extra_p=None, extra_n=None, latency=ring_stray.LATENCY):
    """A loop table whose rings count the edges of their curves exactly, plus extra counts.

    VP and VN carry opposite sines about VCM, and each ring's frequency follows its input through
    a pole of TAU (steady state of the sine).
    """
    stop = READY + CLOCKS * PERIOD
    time = np.arange(0, stop, STEP)
    phase = 2 * np.pi * TONE * time
    lag = np.arctan(2 * np.pi * TONE * TAU)
    gain = 1 / np.hypot(1, 2 * np.pi * TONE * TAU)
    table = {
        "time": time,
        "v(clk)": VDD / 2 * (1 + np.sin(2 * np.pi * (time - 5e-9) / PERIOD)),
        "v(ready)": np.where(time > READY, VDD, 0.0),
        "v(xcore.vcm)": np.full_like(time, 0.9),
        "v(xcore.vp)": 0.9 + AMPLITUDE * np.sin(phase),
        "v(xcore.vn)": 0.9 - AMPLITUDE * np.sin(phase),
    }
    delayed = AMPLITUDE * gain * np.sin(phase - lag)
    edges = 5e-9 + PERIOD * np.arange(int(stop / PERIOD))
    reads = edges[edges > READY][:CLOCKS]
    for prefix, transfer, sign, extra, start in (("dp", transfer_p, 1, extra_p, 0.37),
                                                 ("dn", transfer_n, -1, extra_n, 0.81)):
        rate = 30 * transfer(sign * delayed)
        ring = start + np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2) * STEP])
        at = np.interp(edges, time, ring)
        first = int(np.searchsorted(edges, reads[0]))
        counts = np.floor(at[first - latency + 1:first - latency + 1 + CLOCKS]) - \
            np.floor(at[first - latency:first - latency + CLOCKS])
        if extra is not None:
            counts = counts + extra
        table.update(thermometer(counts.astype(int), reads, time, prefix))
    return table


def balanced_drift(size):
    """+1 edge every 4th clock for size edges, then -1 every 4th clock for as many."""
    extra = np.zeros(CLOCKS)
    extra[10:10 + 4 * size:4] = 1
    extra[10 + 4 * size:10 + 8 * size:4] = -1
    return extra


@pytest.fixture(scope="module")
def curves():
    return bench()


def test_rings_on_their_curves_stay_within_quantization(curves):
    results = ring_stray.stray(synthetic(), curves, TAU, VDD)
    assert results["clocks"] == CLOCKS
    assert results["stray_p_edges"] < 2.0
    assert results["stray_n_edges"] < 2.0
    assert abs(results["offset_p_edges"]) < 0.02
    assert abs(results["offset_n_edges"]) < 0.02


def test_known_drift_reads_its_size_on_its_own_ring(curves):
    results = ring_stray.stray(synthetic(extra_p=balanced_drift(20)), curves, TAU, VDD)
    assert 18.0 <= results["stray_p_edges"] <= 22.0
    assert results["stray_n_edges"] < 2.0
    results = ring_stray.stray(synthetic(extra_n=balanced_drift(8)), curves, TAU, VDD)
    assert results["stray_p_edges"] < 2.0
    assert 6.0 <= results["stray_n_edges"] <= 10.0


def test_steady_offset_is_reported_apart(curves):
    extra = np.zeros(CLOCKS)
    extra[::2] = 1
    results = ring_stray.stray(synthetic(extra_p=extra), curves, TAU, VDD)
    assert results["offset_p_edges"] == pytest.approx(0.5, abs=0.02)
    assert results["stray_p_edges"] < 2.5


def test_swapped_inputs_stray(curves):
    table = synthetic()
    table["v(xcore.vp)"], table["v(xcore.vn)"] = table["v(xcore.vn)"], table["v(xcore.vp)"]
    results = ring_stray.stray(table, curves, TAU, VDD)
    assert results["stray_p_edges"] > 5.0
    assert results["stray_n_edges"] > 5.0


def test_wrong_latency_or_missing_delay_strays(curves):
    results = ring_stray.stray(synthetic(latency=1), curves, TAU, VDD)
    assert results["stray_p_edges"] > 4.0
    results = ring_stray.stray(synthetic(), curves, 1e-12, VDD)
    assert results["stray_p_edges"] > 4.0


def test_missing_vector_fails(curves):
    for name in ("v(xcore.vcm)", "v(xcore.vn)", "v(dp7)", "v(ready)"):
        table = synthetic()
        del table[name]
        with pytest.raises(MeasureError, match=name.replace("(", r"\(").replace(")", r"\)")):
            ring_stray.stray(table, curves, TAU, VDD)


def test_too_few_clocks_fail(curves):
    table = synthetic()
    table["v(ready)"] = np.where(table["time"] > table["time"][-1] - 15e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="clocks after READY"):
        ring_stray.stray(table, curves, TAU, VDD)


def test_bench_curves_from_a_vco_table():
    table = test_vco_post.synthetic(transfer=lambda u: 25e6 + 140e6 * u,
                                    transfer_n=lambda u: 23e6 + 120e6 * u)
    curves, delay = ring_stray.bench_curves(table, VDD)
    assert delay == pytest.approx(1e-9, rel=0.05)
    f = curves.frequency(np.array([[0.1, 0.1]]))[0]
    assert f[0] == pytest.approx(39e6, rel=3e-3)
    assert f[1] == pytest.approx(35e6, rel=3e-3)


def write(table, path, every=1):
    names = list(table)
    rows = np.column_stack([table[name][::every] for name in names])
    np.savetxt(path, rows, fmt="%.7e", header=" ".join(names), comments="")
    return str(path)


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_stray")
    vco = test_vco_post.synthetic(transfer=transfer_p, transfer_n=transfer_n, tau_pb=TAU, tau_nb=TAU / 2)
    return write(synthetic(), folder / "loop.dat", every=5), write(vco, folder / "vco.dat", every=2)


def run_script(*arguments):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "ring_stray.py"), *arguments],
                          capture_output=True, text=True)


def test_script_prints_both_rings(files):
    result = run_script(*files)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["delay_ns"]) == pytest.approx(TAU * 1e9, rel=0.05)
    assert int(figures["clocks"]) == CLOCKS
    assert float(figures["stray_p_edges"]) < 2.5
    assert float(figures["stray_n_edges"]) < 2.5


def test_script_fails_on_missing_vector_garbled_or_absent_table(files):
    loop, vco = files
    missing = run_script(os.path.join(CASES, "ring_stray_no_vp.dat"), vco)
    assert missing.returncode == 1
    assert "v(xcore.vp)" in missing.stderr
    for arguments in ((os.path.join(CASES, "ring_stray_garbled.dat"), vco),
                      (loop, os.path.join(CASES, "vco_garbled.dat")),
                      (os.path.join(CASES, "no_such_table.dat"), vco)):
        result = run_script(*arguments)
        assert result.returncode == 1
        assert result.stderr.startswith("ring_stray:")
        assert "stray_p_edges" not in result.stdout

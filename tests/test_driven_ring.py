import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import driven_ring  # noqa: E402
import test_ring_stray as loops  # noqa: E402
from loop_post import MeasureError  # noqa: E402
from test_ring_stray import AMPLITUDE, STEP, TAU, TONE, VDD, transfer_n, transfer_p  # noqa: E402

VCO_DECK = os.path.join(ROOT, "tb", "vco.sp")


def ring_phases(theta, prefix):
    """The fifteen phases of a ring whose edge count is floor(theta): edge n toggles stage n mod 15."""
    last = np.floor(theta)
    return {f"v({prefix}{k})": np.where((k + np.floor((last - k) / 15)) % 2 == 1, VDD, 0.0) for k in range(15)}


def driven(extra_p=None, swap=False):
    """A driven-run table whose rings follow the curves of test_ring_stray through the pole TAU,
    plus extra edges a second on VCO P where extra_p(time) is given."""
    loop = loops.synthetic()
    time = loop["time"]
    phase = 2 * np.pi * TONE * time
    lag = np.arctan(2 * np.pi * TONE * TAU)
    gain = 1 / np.hypot(1, 2 * np.pi * TONE * TAU)
    delayed = AMPLITUDE * gain * np.sin(phase - lag)
    table = {"time": time}
    for prefix, transfer, sign, start in (("pp", transfer_p, 1, 0.2), ("pn", transfer_n, -1, 0.6)):
        rate = 30 * transfer(sign * delayed)
        if prefix == "pp" and extra_p is not None:
            rate = rate + extra_p(time)
        theta = start + np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2) * STEP])
        table.update(ring_phases(theta, "pn" if swap and prefix == "pp" else "pp" if swap else prefix))
    return loop, table


@pytest.fixture(scope="module")
def curves():
    return loops.bench()


def test_rings_on_their_curves_stay_within_quantization(curves):
    loop, table = driven()
    results = driven_ring.compare(loop, table, curves, TAU, VDD)
    assert results["clocks"] == loops.CLOCKS
    for side in ("p", "n"):
        assert results[f"driven_stray_{side}_edges"] < 2.0
        assert results[f"loop_stray_{side}_edges"] < 2.0
        assert abs(results[f"driven_offset_{side}_edges"]) < 0.02


def test_a_known_drift_reads_its_size_on_its_own_ring(curves):
    # 10 edges gained over the first half of the clocks after READY and lost over the second
    ready, span = loops.READY, loops.CLOCKS * loops.PERIOD

    def extra(time):
        inside = (time > ready) & (time < ready + span)
        return np.where(inside, np.where(time < ready + span / 2, 1.0, -1.0) * 10 / (span / 2), 0.0)

    loop, table = driven(extra_p=extra)
    results = driven_ring.compare(loop, table, curves, TAU, VDD)
    assert 8.5 <= results["driven_stray_p_edges"] <= 11.5
    assert 8.5 <= results["loop_stray_p_edges"] <= 11.5
    assert results["driven_stray_n_edges"] < 2.0
    assert results["loop_stray_n_edges"] < 2.0


def test_swapped_rings_stray(curves):
    loop, table = driven(swap=True)
    results = driven_ring.compare(loop, table, curves, TAU, VDD)
    assert results["driven_stray_p_edges"] > 5.0
    assert results["loop_stray_n_edges"] > 5.0


def test_counts_in_windows():
    edges = np.array([0.5, 1.5, 1.7, 3.2])
    assert list(driven_ring.counts_in(edges, np.array([0.0, 1.0, 2.0]), np.array([1.0, 2.0, 4.0]))) == [1, 2, 1]


def test_walk_takes_the_mean_out():
    assert driven_ring.ring_stray.walk(np.array([1.0, 1.0, 1.0])) == (0.0, 1.0)
    size, offset = driven_ring.ring_stray.walk(np.array([1.0, 1.0, -1.0, -1.0]))
    assert size == 2.0 and offset == 0.0


def test_missing_phase_or_short_run_fails(curves):
    loop, table = driven()
    del table["v(pn7)"]
    with pytest.raises(MeasureError, match=r"v\(pn7\)"):
        driven_ring.compare(loop, table, curves, TAU, VDD)
    loop, table = driven()
    short = table["time"] < table["time"][-1] - 50e-9
    with pytest.raises(MeasureError, match="ends before"):
        driven_ring.compare(loop, {name: values[short] for name, values in table.items()}, curves, TAU, VDD)


def test_deck_takes_the_loop_drive_and_saves_every_phase():
    loop = loops.synthetic()
    with open(VCO_DECK) as handle:
        text = handle.read()
    deck = driven_ring.driven_deck(text, loop, step=1e-9)
    lines = deck.splitlines()
    for name in ("vu", "rp", "rn"):
        assert not [line for line in lines if line.lower().startswith(name + " ")]
    assert "edp vp vcm up 0 1" in lines and "edn vn vcm un 0 1" in lines
    # the drive is VP - VCM of the loop: +AMPLITUDE sin at the tone, here read back at 250 ns
    points = " ".join(line[2:] for line in lines[lines.index("vup up 0 pwl(") + 1:] if line.startswith("+ "))
    values = np.array(points.split()[:2 * 400], dtype=float).reshape(-1, 2)
    expected = AMPLITUDE * np.sin(2 * np.pi * TONE * values[:, 0])
    assert values[250, 0] == pytest.approx(250e-9)
    assert np.allclose(values[:, 1], expected, atol=2e-3)
    tran = [line for line in lines if line.startswith(".tran")][0].split()
    assert float(tran[2]) == pytest.approx(loop["time"][-1], abs=1e-9) and tran[4] == "20p"
    saved = [line for line in lines if line.startswith(".save")][0]
    assert all(f"v(pp{k})" in saved and f"v(pn{k})" in saved for k in range(15))
    assert any(line.startswith("wrdata driven.dat") for line in lines)


def test_deck_without_its_drive_fails():
    with open(VCO_DECK) as handle:
        text = handle.read()
    with pytest.raises(MeasureError, match="drive lines"):
        driven_ring.driven_deck(text.replace("\nedn ", "\n* edn "), loops.synthetic(), step=1e-9)
    with pytest.raises(MeasureError, match="step cap"):
        driven_ring.driven_deck(text.replace(".tran 50p 1540n 0 20p", ".tran 50p 1540n"), loops.synthetic(),
                                step=1e-9)


def test_script_fails_on_a_missing_table(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "driven_ring.py"), "measure",
                             str(tmp_path / "none.dat"), str(tmp_path / "none.dat"), str(tmp_path / "none.dat")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "driven_ring:" in result.stderr

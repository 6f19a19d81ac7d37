#!/usr/bin/env python3
"""Agreement bench: the transistor loop and the model at +0.5 FS, same corner and trim code."""
import os
import sys

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
import loop_post  # noqa: E402
import model_bench  # noqa: E402
import spice_run  # noqa: E402
import trim  # noqa: E402
import vco  # noqa: E402
from loop_post import MeasureError  # noqa: E402
from spice_run import SpiceError  # noqa: E402

from model import figures as model_figures  # noqa: E402

VIN = 0.5
CODE = 16                     # the loop rows' code, before trim


def loop_code(workdir, root, header, netlist, vdd):
    """Mean and standard deviation of the transistor loop's code over 64 clocks after READY."""
    # The loop deck takes vin from the header, as signoff writes it for a row with a vin.
    with open(header) as handle:
        text = handle.read()
    header_vin = os.path.join(workdir, "header_vin.spice")
    with open(header_vin, "w") as handle:
        handle.write(text.rstrip("\n") + f"\n.param vin={VIN}\n")
    table = os.path.join(workdir, "loop.dat")
    if os.path.exists(table):
        os.remove(table)
    trim.run_loop("loop", workdir, root, header_vin, netlist, {"trim": CODE})
    figures = loop_post.loop_figures(loop_post.read_table(table), VIN, vdd)
    return figures["code_mean"], figures["code_rms"]


def agreement(loop_mean, model_mean):
    """Difference of the two mean codes in % of FS (code 10 at vin = 1)."""
    return abs(model_mean - loop_mean) / loop_post.CODE_FULL_SCALE * 100


def main():
    try:
        workdir, header, netlist, vdd, temperature, process = model_bench.corner_environment()
        references = model_bench.references()
    except (SpiceError, MeasureError) as missing:
        print(f"agree: {missing}", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        loop_mean, loop_std = loop_code(workdir, root, header, netlist, vdd)
        # the model's DC code needs f0 and Kv of the rings, not their bend
        parameters = model_bench.block_parameters(workdir, root, header, netlist, vdd, temperature,
                                                  process, CODE, references, vco.LOOSE)
        model_mean, model_std = model_figures.dc_code(model_bench.model_of(parameters, workdir), VIN)
    except (SpiceError, MeasureError) as failure:
        print(f"agree: {failure}", file=sys.stderr)
        return 1
    model_bench.print_figures({
        "code_diff_pct": agreement(loop_mean, model_mean),
        "loop_code_mean": loop_mean, "model_code_mean": model_mean,
        "loop_code_std": loop_std, "model_code_std": model_std,
    })
    return 0


if __name__ == "__main__":
    status = main()
    spice_run.print_cpu()
    sys.exit(status)

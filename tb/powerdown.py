#!/usr/bin/env python3
"""Power-down supply current: the transient after PD rises, and the DC solutions with the clock stopped."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402
from spice_run import SpiceError, read_figures, simulate  # noqa: E402

TRAN_DECK = "tb/powerdown.sp"
OP_DECK = "tb/powerdown_op.sp"
LEVEL_MARGIN = 0.1


class PowerdownError(SpiceError):
    pass


def check_op(figures, vdd, clock_high):
    """Raise PowerdownError unless the operating point converged in power-down with the clock set."""
    if figures["op_converged"] != 1:
        raise PowerdownError("the operating point did not converge (transient operating point used)")
    if figures["op_en_v"] > LEVEL_MARGIN:
        raise PowerdownError(f"EN is {figures['op_en_v']:.3g} V at the operating point, not low")
    if figures["op_clamp_v"] < vdd - LEVEL_MARGIN:
        raise PowerdownError(f"CLAMP is {figures['op_clamp_v']:.3g} V at the operating point, not high")
    clock = figures["op_clk_v"]
    if clock_high and clock < vdd - LEVEL_MARGIN or not clock_high and clock > LEVEL_MARGIN:
        raise PowerdownError(f"the clock is {clock:.3g} V at the operating point, not {'high' if clock_high else 'low'}")

    # A solution with the core's own buffers at mid-rail satisfies Newton's test but not the
    # circuit, so the buffered levels inside the core are judged too.
    for name, high in (("op_core_en_v", False), ("op_core_enb_v", True), ("op_core_clamp_v", True),
                       ("op_core_clk_v", False)):
        level = figures[name]
        if high and level < vdd - LEVEL_MARGIN or not high and level > LEVEL_MARGIN:
            signal = name[len("op_core_"):-len("_v")].upper()
            raise PowerdownError(f"the core's {signal} is {level:.3g} V at the operating point, "
                                 f"not {'high' if high else 'low'}")


def worst(currents):
    """Largest current of a dict of name to current, with its name."""
    if not currents:
        raise PowerdownError("no current to judge")
    name = max(currents, key=lambda key: currents[key])
    return name, currents[name]


def main():
    try:
        workdir, header, netlist, vdd = spice_run.environment()
    except SpiceError as missing:
        print(f"powerdown: {missing}", file=sys.stderr)
        return 2
    root = os.getcwd()
    op_names = ["idd_op_ua", "op_converged", "op_clk_v", "op_en_v", "op_clamp_v", "op_core_en_v",
                "op_core_enb_v", "op_core_clamp_v", "op_core_clk_v"]
    try:
        # operating points first, they take a minute each
        currents = {}
        for level, clock_high in (("low", 0), ("high", 1)):
            log = simulate(OP_DECK, f"op_{level}", workdir, root, header, netlist, {"clock_high": clock_high})
            figures = read_figures(log, op_names)
            check_op(figures, vdd, clock_high)
            currents[f"idd_op_{level}_ua"] = figures["idd_op_ua"]
            print(f"op_{level}_en_v = {figures['op_en_v']:.4g}")
            print(f"op_{level}_clamp_v = {figures['op_clamp_v']:.4g}")

        log = simulate(TRAN_DECK, "tran", workdir, root, header, netlist)
        currents["idd_tran_ua"] = read_figures(log, ["idd_tran_ua"])["idd_tran_ua"]
        name, largest = worst(currents)
    except SpiceError as failure:
        print(f"powerdown: {failure}", file=sys.stderr)
        return 1
    for key, value in currents.items():
        print(f"{key} = {value:.6g}")
    print(f"powerdown: the largest is {name}", file=sys.stderr)
    print(f"idd_ua = {largest:.6g}")
    return 0


if __name__ == "__main__":
    status = main()
    spice_run.print_cpu()
    sys.exit(status)

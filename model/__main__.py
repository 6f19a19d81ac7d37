import os

# one core: the lanes are small matrices, and threads only add overhead
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import argparse  # noqa: E402
import sys  # noqa: E402

from . import figures, params  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="norsigma loop model figures")
    parser.add_argument("params", help="JSON parameter file (format in model/params.py)")
    parser.add_argument("--short", action="store_true",
                        help=f"{figures.SHORT_POINTS}-point spectra in place of {figures.POINTS}")
    parser.add_argument("--dc", type=float, metavar="VIN",
                        help="only the mean and standard deviation of D at this DC input")
    options = parser.parse_args(argv)
    try:
        values = params.load(options.params)
    except (OSError, params.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if options.dc is not None:
        mean, deviation = figures.dc_code(values, options.dc)
        results = {"dc_vin": options.dc, "dc_settle_clocks": figures.DC_SETTLE,
                   "dc_mean_code": round(mean, 4), "dc_std_code": round(deviation, 4)}
    else:
        points = figures.SHORT_POINTS if options.short else figures.POINTS
        results = figures.all_figures(values, points)
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

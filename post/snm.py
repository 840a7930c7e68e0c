"""Static noise margin from the half-cell curves that the SNM benches write."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import read_columns  # noqa: E402

MIN_POINTS = 20
FORCE_TOLERANCE = 0.005


class CurveError(ValueError):
    pass


def read_curve(path):
    """Return the sweep and the (qb, q) node voltages of one wrdata file.

    The file holds the columns sweep, v(qb), v(q) under one header line.
    """
    data = read_columns(path, 3, error=CurveError, header=True, least=MIN_POINTS)
    return data[:, 0], (data[:, 1], data[:, 2])


def check_forced(sweep, node, path):
    error = np.abs(node - sweep).max()
    if error > FORCE_TOLERANCE:
        raise CurveError(f"{path}: the forced node is up to {1000 * error:.1f} mV off the sweep")


def check_swing(inputs, outputs, path):
    # a half cell that does not invert across its own sweep means a broken deck
    span = inputs.max() - inputs.min()
    start = outputs[np.argmin(inputs)]
    end = outputs[np.argmax(inputs)]
    if span <= 0 or start - end < 0.5 * span:
        raise CurveError(f"{path}: output swings {start - end:.3f} V over a {span:.3f} V sweep")


def eye_squares(forced_qb, forced_q):
    """Side of the largest square in each eye, in volts.

    The first value is the eye with Q high, the second the eye with QB high.
    A closed eye gives zero or less.
    """
    x_a, y_a = forced_qb
    x_b, y_b = forced_q

    # rotated by 45 degrees, v is monotonic along both curves
    v_a = (y_a - x_a) / math.sqrt(2)
    u_a = (y_a + x_a) / math.sqrt(2)
    v_b = (y_b - x_b) / math.sqrt(2)
    u_b = (y_b + x_b) / math.sqrt(2)

    order_a = np.argsort(v_a)
    order_b = np.argsort(v_b)
    v_a, u_a = v_a[order_a], u_a[order_a]
    v_b, u_b = v_b[order_b], u_b[order_b]

    low = max(v_a[0], v_b[0])
    high = min(v_a[-1], v_b[-1])
    if high <= low:
        raise CurveError("the two curves share no diagonal")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, v_a, u_a) - np.interp(grid, v_b, u_b)

    # The eyes meet at the metastable crossing, the one nearest the diagonal.
    # Without it, as in a cell that has lost a state, they are split at the
    # diagonal and the lost eye comes out negative.
    centre = 0.0
    nonzero = np.nonzero(gap)[0]
    signs = np.sign(gap[nonzero])
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    if changes.size:
        crossings = 0.5 * (grid[nonzero[changes]] + grid[nonzero[changes + 1]])
        centre = crossings[np.argmin(np.abs(crossings))]

    upper = gap[grid >= centre]
    lower = gap[grid <= centre]
    q_eye = upper.max() if upper.size else 0.0
    qb_eye = -lower.min() if lower.size else 0.0
    return q_eye / math.sqrt(2), qb_eye / math.sqrt(2)


def snm(forced_qb, forced_q):
    return min(eye_squares(forced_qb, forced_q))


def case_margin(folder, name):
    forced_qb_path = os.path.join(folder, f"{name}.qb.dat")
    forced_q_path = os.path.join(folder, f"{name}.q.dat")

    sweep, forced_qb = read_curve(forced_qb_path)
    check_forced(sweep, forced_qb[0], forced_qb_path)
    check_swing(forced_qb[0], forced_qb[1], forced_qb_path)

    sweep, forced_q = read_curve(forced_q_path)
    check_forced(sweep, forced_q[1], forced_q_path)
    check_swing(forced_q[1], forced_q[0], forced_q_path)

    return snm(forced_qb, forced_q)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+",
                        help="case NAME reads NAME.qb.dat and NAME.q.dat and prints NAME_mv")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default $SIGNOFF_DIR, else the current one)")
    args = parser.parse_args(argv)

    try:
        for name in args.cases:
            margin = case_margin(args.dir, name)
            print(f"{name}_mv = {1000 * margin:.2f}")
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

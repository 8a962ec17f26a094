"""Bitcell measurements: butterfly static noise margin and write trip point."""

import os
import sys

import numpy as np

BUTTERFLY_Q = "butterfly_q.txt"
BUTTERFLY_QB = "butterfly_qb.txt"
WRITE_SWEEP = "write_sweep.txt"


class MeasurementError(ValueError):
    pass


def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file, with or without its name line."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: file not found")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
            if len(values) != count:
                raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {count}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: contains nan or inf")
    return table.T


def _along_diagonals(x, y):
    # each point lies on the line y = x + c; return c and x ordered by c
    c = y - x
    order = np.argsort(c)
    c, x = c[order], x[order]
    if np.any(np.diff(c) <= 0):
        raise MeasurementError("transfer curve folds back on a 45 degree line")
    return c, x


def butterfly_snm(q_forced, qb_response, qb_forced, q_response):
    """Side of the largest square in the smaller lobe of the butterfly.

    The first curve is qb against a forced q, the second q against a forced qb;
    both are plotted in the (q, qb) plane.
    """
    q_forced, qb_response, qb_forced, q_response = (
        np.asarray(a, dtype=float) for a in (q_forced, qb_response, qb_forced, q_response))
    if q_forced.shape != qb_response.shape or qb_forced.shape != q_response.shape:
        raise MeasurementError("each curve needs as many responses as forced points")

    # opposite corners of a square sit on one 45 degree line, so its side
    # is the q distance between the two curves along that line
    c_first, q_first = _along_diagonals(q_forced, qb_response)
    c_second, q_second = _along_diagonals(q_response, qb_forced)
    low = max(c_first[0], c_second[0])
    high = min(c_first[-1], c_second[-1])
    if low >= high:
        raise MeasurementError("the two transfer curves do not overlap")
    grid = np.union1d(c_first, c_second)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, c_first, q_first) - np.interp(grid, c_second, q_second)

    # the lobes lie on either side of the metastable crossing
    lobe_one = max(gap.max(), 0.0)
    lobe_two = max(-gap.min(), 0.0)
    return min(lobe_one, lobe_two)


def write_trip(bitline, q, qb):
    """Bitline voltage at which q first falls through qb, in sweep order.

    Returns 0 when the cell does not flip within the sweep.
    """
    bitline, q, qb = (np.asarray(a, dtype=float) for a in (bitline, q, qb))
    if not bitline.shape == q.shape == qb.shape:
        raise MeasurementError("bitline, q and qb differ in length")
    difference = q - qb
    if difference[0] <= 0:
        raise MeasurementError("the cell does not hold q = 1 at the start of the sweep")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        return 0.0
    after = below[0]
    before = after - 1
    fraction = difference[before] / (difference[before] - difference[after])
    return bitline[before] + fraction * (bitline[after] - bitline[before])


def measure_snm(folder):
    _, q_forced, qb_response = read_columns(os.path.join(folder, BUTTERFLY_Q), 3)
    _, q_response, qb_forced = read_columns(os.path.join(folder, BUTTERFLY_QB), 3)
    return butterfly_snm(q_forced, qb_response, qb_forced, q_response)


def measure_wtp(folder):
    _, bitline, q, qb = read_columns(os.path.join(folder, WRITE_SWEEP), 4)
    return write_trip(bitline, q, qb)


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in ("snm", "wtp"):
        print("usage: python3 -m lovage.cell snm|wtp [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lovage.cell: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if argv[0] == "snm":
            print(f"snm_mv = {1e3 * measure_snm(folder):.1f}")
        else:
            trip = measure_wtp(folder)
            if trip == 0.0:
                print("lovage.cell: the cell did not flip over the bitline sweep", file=sys.stderr)
            print(f"wtp_mv = {1e3 * trip:.1f}")
    except MeasurementError as error:
        print(f"lovage.cell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

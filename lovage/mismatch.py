import math
import os
import re
import sys
from dataclasses import dataclass, field

# figure of each bench that the record summarizes, and whether its worst sample is its least or its greatest
FIGURES = {"snm_half": ("snm_mv", min), "snm_read": ("snm_mv", min), "wtp": ("wtp_mv", min),
           "trim": ("offset_trimmed_mv", max)}
# trim figures that the record also gives: the spread before trim, and each sample's trim range
PRETRIM = "offset_pretrim_mv"
RANGE = ("range_low_mv", "range_high_mv")
RESIDUE = "residue_magnitude_steps"
# the plan's bound on the residue that the search leaves
RESIDUE_BOUND = 0.75
OUTPUTS = ("command.log", "post.log")
LINE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class RecordError(Exception):
    pass


@dataclass
class Corner:
    bench: str
    where: str
    values: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)


def figures_of(folder):
    """Figures a sample's bench printed, from its command or post-processing log."""
    for name in OUTPUTS:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as handle:
                matches = (LINE.match(line.strip()) for line in handle)
                return {match.group(1): float(match.group(2)) for match in matches if match}
    return None


def collect(root):
    """Every sample folder under root/spec/BENCH/, grouped by bench and corner."""
    corners = {}
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise RecordError(f"{root} holds no spec folder")
    for bench in sorted(os.listdir(spec)):
        if bench not in FIGURES:
            continue
        name, _ = FIGURES[bench]
        for folder in sorted(os.listdir(os.path.join(spec, bench))):
            match = SAMPLE.match(folder)
            if not match:
                continue
            where, sample = match.group(1), int(match.group(2))
            corner = corners.setdefault((bench, where), Corner(bench, where))
            try:
                values = figures_of(os.path.join(spec, bench, folder))
            except ValueError:
                values = None
            if not values or name not in values:
                corner.failed.append(sample)
            else:
                corner.values[sample] = values
    if not corners:
        raise RecordError(f"{root} holds no samples of {', '.join(FIGURES)}")
    return list(corners.values())


def statistics(numbers):
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    return mean, sigma


def beyond_range(values):
    """True where no code brings the offset to zero: the trim range lies wholly on one side of it."""
    low, high = (values[name] for name in RANGE)
    return low > 0 or high < 0


def rows(corners):
    table = []
    for corner in corners:
        name, worst_of = FIGURES[corner.bench]
        numbers = [values[name] for values in corner.values.values()]
        row = {"bench": corner.bench, "where": corner.where, "samples": len(numbers) + len(corner.failed),
               "failed": len(corner.failed), "figure": name}
        if len(numbers) >= 2:
            mean, sigma = statistics(numbers)
            row.update(worst=worst_of(numbers), mean=mean, sigma=sigma)
            if worst_of is min:
                row["mean_minus_3sigma"] = mean - 3 * sigma
        if corner.bench == "trim" and numbers:
            pretrim = [values[PRETRIM] for values in corner.values.values()]
            if len(pretrim) >= 2:
                row["pretrim_mean"], row["pretrim_sigma"] = statistics(pretrim)
            row["beyond_range"] = sum(beyond_range(values) for values in corner.values.values())
            residues = [values[RESIDUE] for values in corner.values.values()]
            row["residue_worst"] = max(residues)
            row["residue_over_bound"] = sum(residue > RESIDUE_BOUND for residue in residues)
        table.append(row)
    return table


def report(table):
    lines = []
    for row in table:
        parts = [f"{row['bench']} {row['where']}: {row['samples']} samples, {row['failed']} failed"]
        if "worst" in row:
            parts.append(f"{row['figure']} worst {row['worst']:.3f}, mean {row['mean']:.3f}, "
                         f"sigma {row['sigma']:.3f}")
        if "mean_minus_3sigma" in row:
            parts.append(f"mean - 3 sigma {row['mean_minus_3sigma']:.3f}")
        if "pretrim_sigma" in row:
            parts.append(f"{PRETRIM} mean {row['pretrim_mean']:.3f}, sigma {row['pretrim_sigma']:.3f}")
        if "beyond_range" in row:
            measured = row["samples"] - row["failed"]
            parts.append(f"beyond the trim range {row['beyond_range']} of {measured}")
            parts.append(f"worst residue {row['residue_worst']:.3f} step, over {RESIDUE_BOUND} step "
                         f"{row['residue_over_bound']} of {measured}")
        lines.append("; ".join(parts))
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m lovage.mismatch RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        corners = [corner for root in argv[1:] for corner in collect(root)]
    except (RecordError, OSError) as error:
        print(f"lovage.mismatch: {error}", file=sys.stderr)
        return 1
    table = rows(corners)
    print("\n".join(report(table)))
    # a sample whose bench failed is a failure of the record, not a sample left out
    return 1 if any(row["failed"] for row in table) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

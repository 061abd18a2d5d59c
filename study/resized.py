"""The hand-sized and the re-sized front-end side by side, from the values.csv files of their sign-off runs and
of their runs at the leakage ends, with each bounded row's least margin.

Run from the project's root:
python3 study/resized.py --hand A.csv [A_ENDS.csv] --study B.csv [B_ENDS.csv] --labels HAND STUDY [--out study/resized.rst]
The table is written whole under a temporary name and renamed; a missing or garbled file fails with its reason on
stderr and leaves the previous table as it was.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cochargesizer import files  # noqa: E402

BOUNDS = (ROOT / "signoff/pixel_fe.limits.toml", ROOT / "signoff/pixel_fe.toml")
# the figures quoted for both designs, in this order
FIGURES = (("enc", "ENC, fitted sigma (e-)"), ("dispersion", "dispersion, sigma of 40 samples (e-)"),
           ("threshold_mean", "threshold, mean of 40 samples (e-)"), ("threshold", "threshold, erf fit with noise (e-)"),
           ("nt_threshold", "threshold, noiseless (e-)"),
           ("current", "current (nA)"), ("gain", "gain (mV/e)"), ("response", "600 e- to OUTD at VDD/2 (ns)"),
           ("area", "area (um²)"))


class ResizedError(Exception):
    pass


def read(paths):
    """{(row, point): value} from values.csv files; the point is the corner with its leakage, without the supply."""
    found = {}
    for path in paths:
        try:
            with open(path, newline="") as stream:
                rows = list(csv.DictReader(stream))
        except OSError as error:
            raise ResizedError(f"{path}: {error}") from None
        if not rows or not {"row", "where", "value"} <= set(rows[0]):
            raise ResizedError(f"{path}: no row, where and value columns")
        for entry in rows:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ResizedError(f"{path}: {entry['row']} at {entry['where']} is not a number") from None
            if not math.isfinite(value):
                raise ResizedError(f"{path}: {entry['row']} at {entry['where']} is not finite")
            found[entry["row"], point(entry["where"])] = value
    return found


def point(where):
    """The corner and its settings, without the supply and without the statistic after a comma."""
    words = [word for word in where.split(",")[0].split() if not word.startswith("vdd=")]
    return " ".join(words)


def bounds(paths=BOUNDS):
    """{row: (least, most, stretch)} of every row with a bound, from the limits file and the configuration."""
    found = {}
    for path in paths:
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResizedError(f"{path}: {error}") from None
        for row in table.get("spec", []):
            if row.get("min") is not None or row.get("max") is not None:
                found[row["name"]] = (row.get("min"), row.get("max"), bool(row.get("stretch")))
    return found


def margin(value, least, most):
    """The distance inside the nearer bound, over that bound's size; negative outside."""
    sides = []
    if least is not None:
        sides.append((value - least) / abs(least) if least else math.inf)
    if most is not None:
        sides.append((most - value) / abs(most) if most else math.inf)
    return min(sides)


def worst(values, row, least, most):
    """The point and value of the row's least margin, or None when the row has no value."""
    held = [(margin(value, least, most), where, value) for (name, where), value in values.items() if name == row]
    if not held:
        return None
    return min(held)


def margins(hand, study, limits):
    """Rows bounded on a scale (counts, yes-or-no rows and zero bounds left out), with the least margin of each design, the least first."""
    table = []
    for row, (least, most, stretch) in limits.items():
        if least is not None and most is not None and least == most:
            continue
        if not any(bound for bound in (least, most) if bound is not None):
            continue
        first, second = worst(hand, row, least, most), worst(study, row, least, most)
        if first is None or second is None:
            continue
        held = [value for (name, _), value in (*hand.items(), *study.items()) if name == row]
        if all(value in (0, 1) for value in held) and all(bound in (None, 0, 1) for bound in (least, most)):
            # a fires or does not fire row has no margin to give
            continue
        table.append((min(first[0], second[0]), row, least, most, stretch, first, second))
    return sorted(table, key=lambda entry: entry[0])


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def document(hand, study, labels, limits, sources, signed=None):
    """The figures of every file, and the margins of the sign-off runs alone (signed, the first file of each design),
    since a run at the leakage ends applies rows where the configuration does not."""
    signed = signed or (hand, study)
    out = ["..", "   generated by study/resized.py; do not edit", ""]
    out += [f"The {labels[0]} and the {labels[1]} design, from {sources}.", ""]
    out += [".. list-table:: Figures at every corner and leakage end", "   :header-rows: 1", "",
            "   * - Figure", "     - Point", f"     - {labels[0]}", f"     - {labels[1]}"]
    for row, title in FIGURES:
        points = sorted({where for name, where in hand if name == row} | {where for name, where in study if name == row})
        for where in points:
            cells = [number(design[row, where]) if (row, where) in design else "no figure" for design in (hand, study)]
            out += [f"   * - {title}", f"     - {where}", f"     - {cells[0]}", f"     - {cells[1]}"]
    out += ["", ".. list-table:: Least margin of each bounded row, the least first", "   :header-rows: 1", "",
            "   * - Row", "     - Bound", f"     - {labels[0]}: value, point", "     - margin",
            f"     - {labels[1]}: value, point", "     - margin "]
    for _, row, least, most, stretch, first, second in margins(*signed, limits):
        bound = " to ".join(number(value) for value in (least, most) if value is not None)
        bound = (f"at least {number(least)}" if most is None else f"at most {number(most)}" if least is None else bound)
        out += [f"   * - {row}{' (stretch)' if stretch else ''}", f"     - {bound}",
                f"     - {number(first[2])}, {first[1]}", f"     - {100 * first[0]:.1f} %",
                f"     - {number(second[2])}, {second[1]}", f"     - {100 * second[0]:.1f} %"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 study/resized.py", description="Tabulate two designs' sign-off figures "
                                     "at every corner and leakage end, and the least margin of each bounded row.")
    parser.add_argument("--hand", nargs="+", required=True, help="values.csv files of the hand-sized design, its sign-off "
                                                                  "run's first; the margins are that run's")
    parser.add_argument("--study", nargs="+", required=True, help="values.csv files of the re-sized design, as --hand")
    parser.add_argument("--labels", nargs=2, default=("hand-sized", "re-sized"), help="the two designs' names")
    parser.add_argument("--sources", default="their sign-off runs", help="the runs, as the table's first line names them")
    parser.add_argument("--out", default=str(ROOT / "study" / "resized.rst"), help="the table (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        text = document(read(args.hand), read(args.study), args.labels, bounds(), args.sources,
                        (read(args.hand[:1]), read(args.study[:1])))
    except ResizedError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    files.replace(args.out, text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

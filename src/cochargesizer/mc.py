"""The threshold bench over many mismatch samples at one corner: every sample's threshold, their mean and sigma
with statistical errors, a histogram and the S-curve over pixels."""

import argparse
import csv
import hashlib
import io
import math
import os
import shutil
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import block, files, kit, runner, scurve
from .optimise import child_seconds

FIELDS = ("seed", "threshold_e", "status")
SCURVE_STEP_E = 1.0
SCURVE_MARGIN_E = 10.0


class McError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    seed: int
    threshold_e: float | None
    status: str

    @property
    def measured(self):
        return self.status == "ok"


@dataclass(frozen=True)
class Summary:
    samples: int
    measured: int
    failed: tuple
    mean: float
    mean_error: float
    sigma: float
    sigma_error: float
    least: Sample
    greatest: Sample
    fit: scurve.Fit


def sigma_error(sigma, count):
    """Standard error of a sample sigma of a normal population."""
    return sigma / math.sqrt(2 * (count - 1))


def within_error(sigma, reference_sigma, reference_count):
    """Whether a sigma lies within the statistical error of a reference sigma of reference_count samples."""
    if reference_count < 2 or not reference_sigma > 0:
        raise McError(f"a reference sigma needs at least 2 samples and a positive value, not {reference_sigma} of {reference_count}")
    return abs(sigma - reference_sigma) <= sigma_error(reference_sigma, reference_count)


def scurve_points(thresholds, step=SCURVE_STEP_E, margin=SCURVE_MARGIN_E):
    """The fraction of pixels that fire at each charge of a grid over the thresholds: a pixel fires at or above its
    noiseless threshold."""
    ordered = sorted(thresholds)
    low = math.floor(ordered[0] - margin)
    high = math.ceil(ordered[-1] + margin)
    charges = [low + step * k for k in range(int((high - low) / step) + 1)]
    hits = [sum(1 for value in ordered if value <= charge) for charge in charges]
    return charges, hits, [len(ordered)] * len(charges)


def summarise(samples):
    """The statistics of the measured samples; the failed ones are counted and named, never left out silently."""
    if not samples:
        raise McError("no samples")
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise McError("a seed appears twice")
    good = [sample for sample in samples if sample.measured]
    failed = tuple(sample for sample in samples if not sample.measured)
    if len(good) < 3:
        raise McError(f"{len(good)} of {len(samples)} samples measured, so there is no sigma to give (need 3)")
    values = [sample.threshold_e for sample in good]
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    try:
        fit = scurve.fit(*scurve_points(values))
    except ValueError as error:
        raise McError(f"the erf fit to the S-curve over pixels failed: {error}") from None
    return Summary(samples=len(samples), measured=len(good), failed=failed, mean=mean, mean_error=sigma / math.sqrt(len(good)),
                   sigma=sigma, sigma_error=sigma_error(sigma, len(good)),
                   least=min(good, key=lambda sample: sample.threshold_e),
                   greatest=max(good, key=lambda sample: sample.threshold_e), fit=fit)


# the thresholds file

def write_samples(path, samples):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(FIELDS)
    for sample in samples:
        writer.writerow([sample.seed, "" if sample.threshold_e is None else repr(sample.threshold_e), sample.status])
    files.replace(path, stream.getvalue())


def read_samples(path):
    """The samples of a thresholds file; a missing file, a wrong header or any unreadable row raises."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise McError(f"{path}: {error}") from None
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or tuple(rows[0]) != FIELDS:
        raise McError(f"{path}: the first line must be {','.join(FIELDS)}")
    samples = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(FIELDS):
            raise McError(f"{path}: line {number} has {len(row)} fields, not {len(FIELDS)}")
        seed, value, status = row
        try:
            seed = int(seed)
            value = float(value) if value else None
        except ValueError:
            raise McError(f"{path}: line {number}: {row[0]!r} or {row[1]!r} is not a number") from None
        if status == "ok":
            if value is None or not math.isfinite(value):
                raise McError(f"{path}: line {number}: a measured sample needs a finite threshold")
        elif not status.startswith("failed: ") or value is not None:
            raise McError(f"{path}: line {number}: the status must be ok, or 'failed: reason' with no threshold")
        samples.append(Sample(seed, value, status))
    if not samples:
        raise McError(f"{path}: no samples")
    return samples


# the runs

def prepare(block_folder, netlist_path, sizes_path, folder):
    """A copy of the block's benches beside the chosen netlist and the size parameters, where the benches'
    relative includes look for them."""
    name = Path(block_folder).name
    copy = Path(folder) / "bench"
    if copy.exists():
        shutil.rmtree(copy)
    benches = copy / "blocks" / name / "benches"
    shutil.copytree(Path(block_folder) / "benches", benches)
    nets = copy / "build" / name
    nets.mkdir(parents=True)
    for source, target in ((netlist_path, f"{name}_prelayout.spice"), (sizes_path, f"{name}_sizes.spice")):
        if not Path(source).is_file():
            raise McError(f"no {source}: run make netlist first")
        shutil.copyfile(source, nets / target)
    return benches


def run_samples(deck, corner, folder, seeds, figure, workers, minutes):
    jobs = [runner.Job(deck, corner, Path(folder) / f"sample_{seed:04d}", (figure,), seed=seed) for seed in seeds]
    samples = []
    for seed, result in zip(seeds, runner.run_each(jobs, workers, minutes)):
        if isinstance(result, runner.RunError):
            reason = " ".join(str(result).split())
            samples.append(Sample(seed, None, f"failed: {reason}"))
        else:
            samples.append(Sample(seed, float(result[figure.lower()]), "ok"))
    return samples


# the report

def report_text(summary, heading, reference=None):
    lines = [*heading,
             f"samples: {summary.samples}, measured {summary.measured}, failed {len(summary.failed)}",
             f"mean: {summary.mean:.2f} +- {summary.mean_error:.2f} e",
             f"sigma: {summary.sigma:.2f} +- {summary.sigma_error:.2f} e",
             f"least: {summary.least.threshold_e:.2f} e (seed {summary.least.seed}), "
             f"greatest: {summary.greatest.threshold_e:.2f} e (seed {summary.greatest.seed})",
             f"erf fit to the S-curve over pixels: mu {summary.fit.mu:.2f} e, sigma {summary.fit.sigma:.2f} e"]
    if summary.failed:
        lines.append("the mean, sigma and fit leave out the failed samples:")
        lines += [f"  seed {sample.seed}: {sample.status[len('failed: '):]}" for sample in summary.failed]
    if reference:
        reference_sigma, reference_count = reference
        error = sigma_error(reference_sigma, reference_count)
        verdict = "within" if within_error(summary.sigma, reference_sigma, reference_count) else "outside"
        lines.append(f"against a sigma of {reference_sigma:.2f} e over {reference_count} samples: {summary.sigma - reference_sigma:+.2f} e, "
                     f"{verdict} its statistical error of {error:.2f} e")
    return "\n".join(lines) + "\n"


def bin_edges(values, sigma):
    """Bin width and first edge of the histogram. A bisection gives thresholds on a grid of its last step, so the
    bins take a whole number of steps and their edges fall between grid points, to avoid bins of unequal counts."""
    steps = [after - before for before, after in zip(values, values[1:]) if after - before > 1e-9]
    quantum = min(steps) if steps else 1.0
    width = max(1, round(sigma / 4 / quantum)) * quantum
    return width, values[0] - quantum / 2


def draw(samples, summary, folder, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = sorted(sample.threshold_e for sample in samples if sample.measured)
    failed = f", {len(summary.failed)} failed" if summary.failed else ""

    # histogram with the normal of the sample mean and sigma
    figure, axes = plt.subplots(figsize=(6, 4.2))
    width, low = bin_edges(values, summary.sigma)
    bins = [low + width * k for k in range(int((values[-1] - low) / width) + 2)]
    axes.hist(values, bins=bins, color="0.6", edgecolor="0.3", label=f"{summary.measured} pixels{failed}")
    grid = [bins[0] + (bins[-1] - bins[0]) * k / 200 for k in range(201)]
    density = [summary.measured * width * math.exp(-0.5 * ((x - summary.mean) / summary.sigma) ** 2)
               / (summary.sigma * math.sqrt(2 * math.pi)) for x in grid]
    axes.plot(grid, density, "k-", lw=1.2, label=f"mean {summary.mean:.1f} e, sigma {summary.sigma:.2f} e")
    axes.set_xlabel("threshold (e)")
    axes.set_ylabel("pixels")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    files.replace_by(Path(folder) / "histogram.png", lambda path: figure.savefig(path, dpi=120))
    plt.close(figure)

    # hit probability over the pixels against charge, with its erf fit
    charges, hits, trials = scurve_points(values)
    figure, axes = plt.subplots(figsize=(6, 4.2))
    axes.plot(charges, [k / n for k, n in zip(hits, trials)], "o", ms=2.5, color="0.35", label=f"{summary.measured} pixels{failed}")
    axes.plot(charges, [scurve.probability(x, summary.fit.mu, summary.fit.sigma) for x in charges], "k-", lw=1.2,
              label=f"erf fit: mu {summary.fit.mu:.1f} e, sigma {summary.fit.sigma:.2f} e")
    axes.set_xlabel("injected charge (e)")
    axes.set_ylabel("hit probability")
    axes.set_ylim(-0.03, 1.03)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    files.replace_by(Path(folder) / "scurve.png", lambda path: figure.savefig(path, dpi=120))
    plt.close(figure)


def write_report(folder, samples, heading, reference, title, fresh):
    """The summary and plots of the samples, and with fresh ones their thresholds file. Samples that give no
    summary go to thresholds_unsummarised.csv, and the outputs of an earlier run stay as they were."""
    folder = Path(folder)
    try:
        summary = summarise(samples)
    except McError:
        if fresh:
            write_samples(folder / "thresholds_unsummarised.csv", samples)
        raise
    text = report_text(summary, heading, reference)
    draw(samples, summary, folder, title)
    if fresh:
        write_samples(folder / "thresholds.csv", samples)
    files.replace(folder / "summary.txt", text)
    return summary, text


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def main(argv=None, prog="python3 -m cochargesizer.mc"):
    parser = argparse.ArgumentParser(prog=prog, description="Run a block's threshold bench over mismatch samples with fixed "
                                     "seeds at one corner, and write every sample's threshold, their mean and sigma with "
                                     "statistical errors, a histogram and the S-curve over pixels.")
    parser.add_argument("--block", default="blocks/pixel_fe", help="the block's folder (default: %(default)s)")
    parser.add_argument("--samples", type=int, default=400, help="mismatch samples (default: %(default)s)")
    parser.add_argument("--first-seed", type=int, default=1,
                        help="the seed of the first sample; sample k has the seed first + k (default: %(default)s)")
    parser.add_argument("--corner", default="tt", help="a corner of the block's limits file (default: %(default)s)")
    parser.add_argument("--netlist", help="the netlist of the cell (default: build/NAME/NAME_prelayout.spice); the extracted "
                                          "netlist of the last sign-off run is build/signoff/NAME/netlists/NAME.spice")
    parser.add_argument("--deck", default="threshold.spice", help="the bench in the block's benches folder (default: %(default)s)")
    parser.add_argument("--figure", default="threshold_e", help="the figure that the bench prints (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once, one thread each "
                                                                                      "(default: the cores this process may use)")
    parser.add_argument("--minutes", type=int, default=10, help="the time-out of one sample's run (default: %(default)s)")
    parser.add_argument("--folder", help="the run folder (default: runs/mc/CORNER_NETLIST)")
    parser.add_argument("--reference", nargs=2, metavar=("SIGMA", "SAMPLES"),
                        help="a sigma in e and its sample count, such as the sign-off's, to compare the sigma with")
    parser.add_argument("--report", metavar="FOLDER", help="rewrite the summary and plots from FOLDER/thresholds.csv, running nothing")
    args = parser.parse_args(argv)
    try:
        kit.check_environment()
        reference = None
        if args.reference:
            try:
                reference = (float(args.reference[0]), int(args.reference[1]))
            except ValueError:
                raise McError(f"--reference takes a sigma and a whole sample count, not {' '.join(args.reference)}") from None
            within_error(1.0, *reference)

        if args.report:
            folder = Path(args.report)
            samples = read_samples(folder / "thresholds.csv")
            heading = [f"summary rewritten from {folder / 'thresholds.csv'}"]
            earlier = folder / "summary.txt"
            if earlier.is_file():
                # the run's own lines (bench, netlist, CPU time) stand above the first figure
                lines = earlier.read_text(encoding="utf-8", errors="replace").splitlines()
                kept = lines[:next((k for k, line in enumerate(lines) if line.startswith("samples:")), 0)]
                heading = [line for line in kept if not line.startswith("summary rewritten")] + heading
        else:
            if args.samples < 3:
                raise McError(f"--samples {args.samples}: a sigma and its fit need at least 3 samples")
            here = block.Block.at(Path(args.block))
            name = Path(args.block).name
            corners = runner.corners(str(here.limits))
            if args.corner not in corners:
                raise McError(f"no corner {args.corner!r} in {here.limits}; choose from {', '.join(corners)}")
            built = Path("build") / name
            netlist_path = Path(args.netlist) if args.netlist else built / f"{name}_prelayout.spice"
            folder = Path(args.folder) if args.folder else Path("runs") / "mc" / f"{args.corner}_{netlist_path.stem}"
            benches = prepare(args.block, netlist_path, built / f"{name}_sizes.spice", folder)
            if not (benches / args.deck).is_file():
                raise McError(f"no bench {args.deck} in {Path(args.block) / 'benches'}")
            seeds = list(range(args.first_seed, args.first_seed + args.samples))
            print(f"{args.samples} samples of {args.deck} at {args.corner} on {netlist_path}, seeds {seeds[0]} to {seeds[-1]}, "
                  f"{args.workers} at once", file=sys.stderr)
            cpu = child_seconds()
            samples = run_samples(benches / args.deck, corners[args.corner], folder / "samples", seeds, args.figure,
                                  args.workers, args.minutes)
            cpu = child_seconds() - cpu
            heading = [f"{args.deck} of {name} at {args.corner}, seeds {seeds[0]} to {seeds[-1]}",
                       f"netlist: {netlist_path} (sha256 {digest(netlist_path)})",
                       f"ngspice CPU time: {cpu:.0f} s"]
        title = f"{heading[0]}" if args.report else f"{name} at {args.corner}, {netlist_path.name}, seeds {seeds[0]} to {seeds[-1]}"
        summary, text = write_report(folder, samples, heading, reference, title, fresh=not args.report)
    except (McError, kit.KitError, runner.RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    written = "summary.txt" if args.report else "thresholds.csv, summary.txt"
    print(f"wrote {written}, histogram.png and scurve.png in {folder}", file=sys.stderr)
    if summary.failed:
        print(f"error: {len(summary.failed)} of {summary.samples} samples failed; they are listed in the summary", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Batch ngspice runs: one folder and one thread a run, corners from the locked limits, a pool of a given size."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import block, figures, kit

LIMITS = str(block.Block.at().limits)


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    """One deck at one corner. A seed makes it a mismatch sample, drawn from the kit's mismatch models."""

    deck: Path
    corner: kit.Corner
    folder: Path
    wanted: tuple = ()
    seed: int | None = None
    extra: tuple = ()


def corners(limits=LIMITS):
    return {corner.name: corner for corner in kit.corners(limits)}


def run(job, minutes=10):
    """The figures of one run. A crash, an error line, a missing figure or a time-out raises with the run folder."""
    folder = Path(job.folder)
    extra = list(job.extra)
    if job.seed is not None:
        extra.append(f".option seed={job.seed}")
    try:
        code, text = kit.run_deck(job.deck, folder, job.corner, extra, minutes, mismatch=job.seed is not None)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice ran past {minutes} minutes") from None
    except OSError as error:
        raise RunError(f"{folder}: {error}") from None
    if code != 0:
        errors = [line.strip() for line in text.splitlines() if line.lower().lstrip().startswith("error")]
        raise RunError(f"{folder}: ngspice exited with {code}" + (f": {errors[0][:120]}" if errors else ""))
    try:
        return figures.parse(text, job.wanted)
    except figures.FigureError as error:
        raise RunError(f"{folder}: {error}") from None


def run_each(jobs, workers=2, minutes=10):
    """The figures of every job, in order, or the RunError of each job that failed, from a pool of the given
    number of workers. Every job runs, whatever the others give."""
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise RunError(f"the pool needs a whole number of workers, not {workers!r}")
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise RunError("two jobs share a run folder")

    def attempt(job):
        try:
            return run(job, minutes)
        except RunError as error:
            return error

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(attempt, jobs))


def run_all(jobs, workers=2, minutes=10):
    """The figures of every job, in order; the first failure raises, once every job has run."""
    results = run_each(jobs, workers, minutes)
    for result in results:
        if isinstance(result, RunError):
            raise result
    return results


if __name__ == "__main__":
    # a library of the other steps, not a step of its own
    sys.exit("cochargesizer.runner is a library of batch ngspice runs and has no command; run `cochargesizer --help` for the steps")

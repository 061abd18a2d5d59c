"""The Optuna study that sizes a block: `cochargesizer size NAME`.

The block's search.toml names the variables (keys of its sizes.toml, with bounds, a scale and a grid), the
objectives, the constraints and the estimator, a Python file of the block's folder with three functions:

    measure(table, folder, points, workers, limits) -> ({point: {figure: value}}, {point: [verdicts]})
    apply(table, values) -> table      the sizes with a point's values and what follows from them
    seed(table, limits) -> table       the hand model's seed sizes

This module knows nothing else of the block. Every trial runs at the search's points; a trial that meets every
constraint there runs again at its re-run points and is feasible only if it holds there too. Every trial completes
with both objectives and graded constraint values, so that the sampler learns from all of them: a figure that the
estimator could not measure is a violation of UNMEASURED, and the re-run constraints of a trial that was not re-run
are violated by the same. Only a fault of the tool, which the estimator raises, fails a trial, with its reason.
"""

import argparse
import contextlib
import hashlib
import importlib
import importlib.util
import math
import os
import resource
import socket
import sys
import time
import warnings
import zlib
from dataclasses import dataclass
from pathlib import Path

from . import block, files, kit, netlist

PROG = "cochargesizer size"
GRID_UM = 0.005
SCALES = ("linear", "log")
# the graded violation of a figure that was not measured, or of a re-run constraint of a trial not re-run; a
# measured violation is relative to its bound and is capped here, so that a measured point always ranks ahead
UNMEASURED = 10.0
TOP_KEYS = {"estimator", "points", "reruns", "objective", "constraint", "variable"}
DEFAULT_TRIALS = 12
# a worker process on a shared study proves it is alive this often; another process fails its running trial once
# the proof is this old and runs its point again, once
HEARTBEAT_S = 60
GRACE_S = 180
# the PostgreSQL drivers that SQLAlchemy knows, psycopg 3 first, by module and dialect
DRIVERS = (("psycopg", "postgresql+psycopg"), ("psycopg2", "postgresql+psycopg2"))


class SearchError(Exception):
    pass


class StudyFull(Exception):
    """Raised in place of a new trial of a shared study that holds its total."""


@dataclass(frozen=True)
class Variable:
    key: str
    low: float
    high: float
    scale: str = "linear"
    grid: float | None = None

    def snap(self, value):
        """The value on the grid and within the bounds."""
        value = min(max(value, self.low), self.high)
        if self.grid:
            value = self.low + round((value - self.low) / self.grid) * self.grid
            value = round(min(value, self.high), 9)
        return value


@dataclass(frozen=True)
class Objective:
    figure: str
    at: str
    unmeasured: float


@dataclass(frozen=True)
class Constraint:
    figure: str
    at: tuple
    least: float | None = None
    most: float | None = None

    def violation(self, value):
        """max of the relative distances beyond either bound; zero or less inside them."""
        if value is None or not math.isfinite(value):
            return UNMEASURED
        worst = -math.inf
        if self.least is not None:
            worst = max(worst, (self.least - value) / max(abs(self.least), 1e-12))
        if self.most is not None:
            worst = max(worst, (value - self.most) / max(abs(self.most), 1e-12))
        return min(worst, UNMEASURED)


@dataclass(frozen=True)
class Search:
    path: Path
    estimator: Path
    points: tuple
    reruns: tuple
    objectives: tuple
    constraints: tuple
    variables: tuple
    digest: str


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def entries(table, name, path, keys):
    found = table.get(name, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise SearchError(f"{path}: {name} must be a list of [[{name}]] tables")
    for index, entry in enumerate(found, 1):
        if unknown := sorted(set(entry) - set(keys)):
            raise SearchError(f"{path}: [[{name}]] number {index} has unknown key {', '.join(unknown)}")
    return found


def lookup(table, key):
    """The value at a dotted key of the sizes table, or None."""
    entry = table
    for part in key.split("."):
        if not isinstance(entry, dict) or part not in entry:
            return None
        entry = entry[part]
    return entry


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def read_variable(entry, index, path, table):
    where = f"{path}: [[variable]] number {index}"
    key = entry.get("key")
    if not isinstance(key, str) or not key:
        raise SearchError(f"{where} has no key")
    where = f"{path}: variable {key}"
    if not number(lookup(table, key)):
        raise SearchError(f"{where}: the sizes file has no number at {key}")
    low, high, scale, grid = entry.get("low"), entry.get("high"), entry.get("scale", "linear"), entry.get("grid")
    if not number(low) or not number(high) or not low < high:
        raise SearchError(f"{where}: low and high must be numbers with low below high")
    if scale not in SCALES:
        raise SearchError(f"{where}: scale must be one of {', '.join(SCALES)}")
    if grid is not None and (not number(grid) or grid <= 0):
        raise SearchError(f"{where}: grid must be a positive number")
    if grid is not None and scale == "log":
        raise SearchError(f"{where}: a log scale takes no grid")
    if scale == "log" and low <= 0:
        raise SearchError(f"{where}: a log scale needs a positive low bound")
    parts = key.split(".")
    if parts[0] == "device" and len(parts) == 3 and parts[2] in ("w", "l"):
        device = table["device"][parts[1]]
        _, least_w, least_l = kit.TYPES[device["type"]]
        least = (least_w if parts[2] == "w" else least_l) * device.get("repeats", 1) ** (parts[2] == "l")
        if low < least - 1e-9:
            raise SearchError(f"{where}: low = {low:g} um is below the kit's least {'width' if parts[2] == 'w' else 'length'} "
                              f"of {least:g} um for a {device['type']}" + (" in its repeats" if parts[2] == "l" and least != least_l else ""))
        if grid is None or not on_grid(grid, GRID_UM):
            raise SearchError(f"{where}: a width or length needs a grid of whole steps of the kit's {GRID_UM:g} um grid")
    if grid is not None and (not on_grid(high - low, grid)):
        raise SearchError(f"{where}: high - low = {high - low:g} is not a whole number of grid steps of {grid:g}")
    return Variable(key, float(low), float(high), scale, float(grid) if grid is not None else None)


def read_search(folder, table):
    """The block's search.toml, checked whole against its sizes table."""
    path = Path(folder) / "search.toml"
    text = None
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise SearchError(f"{path}: no such file; a block that the optimiser sizes needs a search.toml") from None
    except OSError as error:
        raise SearchError(f"{path}: {error}") from None
    search = kit.read_toml(path, SearchError)
    if unknown := sorted(set(search) - TOP_KEYS):
        raise SearchError(f"{path}: unknown key {', '.join(unknown)}")
    estimator = search.get("estimator")
    if not isinstance(estimator, str) or not (Path(folder) / estimator).is_file():
        raise SearchError(f"{path}: estimator must name a Python file of the block's folder")
    points, reruns = search.get("points"), search.get("reruns", [])
    for name, value in (("points", points), ("reruns", reruns)):
        if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
            raise SearchError(f"{path}: {name} must be a list of point names")
    if not points:
        raise SearchError(f"{path}: points names no point")
    if overlap := sorted(set(points) & set(reruns)):
        raise SearchError(f"{path}: {', '.join(overlap)} is both a point and a re-run point")
    every = set(points) | set(reruns)

    objectives = []
    for index, entry in enumerate(entries(search, "objective", path, ("figure", "at", "unmeasured")), 1):
        if not isinstance(entry.get("figure"), str) or entry.get("at") not in points:
            raise SearchError(f"{path}: [[objective]] number {index} needs a figure and a point of points as at")
        if not number(entry.get("unmeasured")) or entry["unmeasured"] <= 0:
            raise SearchError(f"{path}: [[objective]] number {index} needs a positive unmeasured value")
        objectives.append(Objective(entry["figure"], entry["at"], float(entry["unmeasured"])))
    if not objectives:
        raise SearchError(f"{path}: no [[objective]]")

    constraints = []
    for index, entry in enumerate(entries(search, "constraint", path, ("figure", "at", "least", "most")), 1):
        where = f"{path}: [[constraint]] number {index}"
        at, least, most = entry.get("at"), entry.get("least"), entry.get("most")
        if not isinstance(entry.get("figure"), str) or not isinstance(at, list) or not at or not set(at) <= every:
            raise SearchError(f"{where} needs a figure and a list of points or re-run points as at")
        if least is None and most is None:
            raise SearchError(f"{where} has neither least nor most")
        if any(bound is not None and not number(bound) for bound in (least, most)):
            raise SearchError(f"{where}: least and most must be numbers")
        if least is not None and most is not None and least > most:
            raise SearchError(f"{where}: least is above most")
        constraints.append(Constraint(entry["figure"], tuple(at), least, most))

    variables = [read_variable(entry, index, path, table)
                 for index, entry in enumerate(entries(search, "variable", path, ("key", "low", "high", "scale", "grid")), 1)]
    if not variables:
        raise SearchError(f"{path}: no [[variable]]")
    keys = [variable.key for variable in variables]
    if repeated := sorted({key for key in keys if keys.count(key) > 1}):
        raise SearchError(f"{path}: variable {', '.join(repeated)} is named twice")
    return Search(path, Path(folder) / estimator, tuple(points), tuple(reruns), tuple(objectives), tuple(constraints),
                  tuple(variables), hashlib.sha256(text).hexdigest()[:16])


def load_estimator(path):
    spec = importlib.util.spec_from_file_location(f"estimator_{Path(path).parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise SearchError(f"{path}: the estimator cannot be loaded: {type(error).__name__}: {error}") from None
    for name in ("measure", "apply", "seed"):
        if not callable(getattr(module, name, None)):
            raise SearchError(f"{path}: the estimator has no function {name}")
    return module


# grading

def constraint_values(search, found, rerun):
    """One graded value a constraint and point, in the order of search.toml; zero or less is met. The points
    that the trial did not run, because it failed its first points, are violated by UNMEASURED."""
    values = []
    for constraint in search.constraints:
        for point in constraint.at:
            if point in search.reruns and not rerun:
                values.append(UNMEASURED)
            else:
                values.append(constraint.violation(found.get(point, {}).get(constraint.figure)))
    return values


def constraint_names(search):
    return [f"{constraint.figure}@{point}" for constraint in search.constraints for point in constraint.at]


def first_feasible(search, found):
    """Whether every constraint at the first points is met, which sends the trial to its re-runs."""
    return all(constraint.violation(found.get(point, {}).get(constraint.figure)) <= 0
               for constraint in search.constraints for point in constraint.at if point in search.points)


def objective_values(search, found):
    values = []
    for objective in search.objectives:
        value = found.get(objective.at, {}).get(objective.figure)
        values.append(float(value) if number(value) else objective.unmeasured)
    return values


def violation(record):
    return sum(max(value, 0.0) for value in record["constraints"])


def dominates(first, second):
    return all(a <= b for a, b in zip(first, second)) and any(a < b for a, b in zip(first, second))


def rank(records):
    """The records in the order that the constrained samplers rank them: feasible ones first, those on their Pareto
    front ahead of the rest and each group by its objectives' sum, then the infeasible ones by their total violation.
    A record is a dict with number, values and constraints."""
    feasible = [record for record in records if violation(record) == 0]
    front = pareto(feasible)
    rest = [record for record in feasible if record not in front]
    infeasible = sorted((record for record in records if violation(record) > 0), key=lambda record: (violation(record), record["number"]))
    return (sorted(front, key=lambda record: (sum(record["values"]), record["number"]))
            + sorted(rest, key=lambda record: (sum(record["values"]), record["number"])) + infeasible)


def pareto(records):
    """The records that no other record dominates."""
    return [record for record in records if not any(dominates(other["values"], record["values"]) for other in records)]


# the study

def reseed(seed, finished):
    """The sampler's seed: the study's seed for a new study, and one drawn from it and the count of finished trials
    for a resumed one, so that the sampler does not replay the points it drew first."""
    return seed if finished == 0 else zlib.crc32(f"{seed}/{finished}".encode()) % (2 ** 31)


def startup_trials(trials):
    """The random trials before TPE models the front: a sixth of the budget, 4 to 20."""
    return max(4, min(20, trials // 6))


def import_optuna():
    try:
        import optuna
    except ImportError:
        raise SearchError("the optimiser needs the optuna package: pip install -e . installs it") from None
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    return optuna


def records(study):
    """The finished trials as records for ranking and reports, in trial order."""
    import optuna

    found = []
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        found.append({"number": trial.number, "values": list(trial.values), "constraints": list(trial.user_attrs["constraints"]),
                      "figures": trial.user_attrs.get("figures", {}), "params": dict(trial.params),
                      "seed": bool(trial.user_attrs.get("seed")), "rerun": bool(trial.user_attrs.get("rerun"))})
    return found


def finished(study):
    import optuna

    return len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL)))


def counted(trials):
    """The trials that count toward the study's total: all of them, whatever their state, but the re-runs of a dead
    worker's trials, which stand in for the failed trial that they repeat."""
    import optuna

    retried = optuna.storages.RetryHeartbeatStaleTrialCallback.retried_trial_number
    return sum(1 for trial in trials if retried(trial) is None)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Runner:
    """The objective of one study: a trial's point measured at the points and, where feasible there, at the re-runs."""

    def __init__(self, search, estimator, table, limits, folder, workers):
        self.search, self.estimator, self.table, self.limits = search, estimator, table, limits
        self.folder, self.workers = Path(folder), workers

    def __call__(self, trial):
        trial.set_user_attr("worker", f"{socket.gethostname()}:{os.getpid()}")
        values = {}
        for variable in self.search.variables:
            if variable.scale == "log":
                values[variable.key] = trial.suggest_float(variable.key, variable.low, variable.high, log=True)
            else:
                values[variable.key] = trial.suggest_float(variable.key, variable.low, variable.high, step=variable.grid)
        folder = self.folder / f"trial_{trial.number:04d}"
        started, cpu = time.time(), child_seconds()
        first_s = first_cpu = None

        def cost():
            # wall seconds and the ngspice runs' CPU seconds, at the first points and in all; under --parallel-trials
            # the CPU seconds of trials that overlap are counted in each
            whole_s, whole_cpu = time.time() - started, child_seconds() - cpu
            trial.set_user_attr("seconds", {"first": round(whole_s if first_s is None else first_s, 2), "all": round(whole_s, 2)})
            trial.set_user_attr("child_cpu_seconds", {"first": round(whole_cpu if first_cpu is None else first_cpu, 2),
                                                      "all": round(whole_cpu, 2)})

        try:
            sizes = self.estimator.apply(self.table, values)
            found, notes = self.estimator.measure(sizes, folder, list(self.search.points), self.workers, self.limits)
            first_s, first_cpu = time.time() - started, child_seconds() - cpu
            rerun = first_feasible(self.search, found)
            if rerun and self.search.reruns:
                more, more_notes = self.estimator.measure(sizes, folder, list(self.search.reruns), self.workers, self.limits)
                found.update(more)
                notes.update(more_notes)
        except Exception as error:  # a fault of the tool: the trial fails with its reason and the study goes on
            reason = f"{type(error).__name__}: {error}"
            trial.set_user_attr("failure", reason[:2000])
            cost()
            raise
        cost()
        constraints = constraint_values(self.search, found, rerun)
        # Optuna's samplers rank an infeasible trial by the sum of its positive constraint values
        for name, value in zip(constraint_names(self.search), constraints):
            trial.set_constraint(name, value)
        trial.set_user_attr("figures", {point: {name: float(value) for name, value in figures.items()} for point, figures in found.items()})
        trial.set_user_attr("notes", {point: list(said) for point, said in notes.items() if said})
        trial.set_user_attr("constraints", constraints)
        trial.set_user_attr("rerun", rerun)
        trial.set_user_attr("feasible", all(value <= 0 for value in constraints))
        return objective_values(self.search, found)


def storage_url(url, runs, name):
    """The storage's URL, with the dialect of the installed driver for a PostgreSQL one."""
    if not url:
        Path(runs).mkdir(parents=True, exist_ok=True)
        return f"sqlite:///{Path(runs).resolve() / name}.db"
    if not shared(url):
        return url
    scheme, _, rest = url.partition("://")
    wanted = [(module, dialect) for module, dialect in DRIVERS if scheme in ("postgresql", "postgres", dialect)]
    for module, dialect in wanted:
        with contextlib.suppress(ImportError):
            importlib.import_module(module)
            return f"{dialect}://{rest}"
    names = " or ".join(module for module, _ in wanted) or "psycopg"
    raise SearchError(f"the storage {shown(url)} needs the PostgreSQL driver {names}: pip install -e '.[postgres]' installs psycopg")


def shared(url):
    """Whether the storage is a PostgreSQL server that several workers may share."""
    return url.partition("://")[0].split("+")[0] in ("postgresql", "postgres")


def shown(url):
    """The URL without its password."""
    if not shared(url):
        return url
    import sqlalchemy

    try:
        return sqlalchemy.engine.make_url(url).render_as_string(hide_password=True)
    except Exception:
        return url.partition("://")[0] + "://..."


def first_line(error):
    """The first line of a database error, without SQLAlchemy's wrapping."""
    text = str(getattr(error, "orig", None) or error).strip()
    return text.splitlines()[0] if text else type(error).__name__


@contextlib.contextmanager
def reported(url):
    """A database error as one line."""
    import sqlalchemy

    try:
        yield
    except sqlalchemy.exc.SQLAlchemyError as error:
        raise SearchError(f"{shown(url)}: the study's database failed: {first_line(error)}") from None


@contextlib.contextmanager
def locked(engine, what):
    """A transaction that holds PostgreSQL's advisory lock of what it names until it ends, in every worker alike."""
    import sqlalchemy

    key = int.from_bytes(hashlib.sha256(f"cochargesizer {what}".encode()).digest()[:8], "big", signed=True)
    with engine.begin() as connection:
        connection.execute(sqlalchemy.text("select pg_advisory_xact_lock(:key)"), {"key": key})
        yield


def server_storage(optuna, url, name, total):
    """The RDB storage of a shared study, with a heartbeat that re-runs a dead worker's trial once and a count that
    refuses a new trial once the study holds its total. Every worker counts and creates under one lock, so the total
    is exact however many workers ask at once."""
    import sqlalchemy

    class Storage(optuna.storages.RDBStorage):
        # Optuna creates every trial here. An enqueued one (the seed, or a dead worker's trial run again) comes
        # with its template and is never refused.
        def _create_new_trial(self, study_id, template_trial=None):
            if template_trial is not None:
                return super()._create_new_trial(study_id, template_trial)
            with locked(self.locks, f"study {name}"):
                if counted(self.get_all_trials(study_id, deepcopy=False)) >= total:
                    raise StudyFull(name)
                return super()._create_new_trial(study_id, template_trial)

    options = {"connect_args": {"connect_timeout": 20}, "pool_pre_ping": True}
    locks = sqlalchemy.create_engine(url, poolclass=sqlalchemy.pool.NullPool, connect_args=options["connect_args"])
    try:
        # two workers that meet an empty database would both create Optuna's tables
        with locked(locks, "tables"):
            storage = Storage(url, engine_kwargs=options, heartbeat_interval=HEARTBEAT_S, grace_period=GRACE_S,
                              heartbeat_stale_trial_callback=optuna.storages.RetryHeartbeatStaleTrialCallback(max_retry=1))
    except Exception as error:
        locks.dispose()
        raise SearchError(f"{shown(url)}: cannot open the study's database: {first_line(error)}") from None
    storage.locks = locks
    return storage


def local_storage(optuna, url):
    """The RDB storage of a study on one machine. SQLite ignores the row lock by which Optuna takes a trial from the
    queue, so that two parallel trials could both take the seed and run it twice; a lock of the process stands in."""
    if not url.startswith("sqlite"):
        return url
    import threading

    class Storage(optuna.storages.RDBStorage):
        taking = threading.Lock()

        def set_trial_state_values(self, trial_id, state, values=None):
            with self.taking:
                return super().set_trial_state_values(trial_id, state, values)

    try:
        return Storage(url)
    except Exception as error:
        raise SearchError(f"{url}: cannot open the study's database: {first_line(error)}") from None


def open_study(optuna, storage, args, search, sizes_digest, name):
    directions = ["minimize"] * len(search.objectives)
    try:
        study = optuna.create_study(storage=storage, study_name=name, directions=directions, load_if_exists=True)
    except Exception as error:
        raise SearchError(f"{shown(args.storage)}: cannot open the study {name}: {first_line(error)}") from None
    marks = {"search_digest": search.digest, "sizes_digest": sizes_digest, "seed": args.seed, "seeded": not args.unseeded}
    held = study.user_attrs
    if not held:
        for key, value in marks.items():
            study.set_user_attr(key, value)
    elif any(held.get(key) != value for key, value in marks.items()):
        differs = ", ".join(key for key, value in marks.items() if held.get(key) != value)
        raise SearchError(f"the study {name} in {shown(args.storage)} was started with another {differs}; resume it with the "
                          "same search.toml, sizes.toml, --seed and seeding, or start a new one with --study")
    return study


def worker_seed(study, seed, done):
    """The sampler's seed of a worker that joins a shared study. Workers that join at the same count of finished
    trials take turns under the study's lock, and every turn but the first is mixed into the seed, so that two
    workers never share a seed and a lone worker draws what it would on SQLite."""
    last = study.user_attrs.get("joined", {})
    turn = last.get("processes", 0) if last.get("finished") == done else 0
    study.set_user_attr("joined", {"finished": done, "processes": turn + 1})
    return reseed(seed, done) if turn == 0 else zlib.crc32(f"{seed}/{done}/{turn}".encode()) % (2 ** 31)


def progress(total, initial, enabled):
    """A tqdm bar of trials with the feasible count and the best ENC so far, or nothing."""
    if not enabled:
        return contextlib.nullcontext(None)
    from tqdm import tqdm

    return tqdm(total=total, initial=initial, unit="trial", desc="trials", file=sys.stderr, dynamic_ncols=True, disable=None)


def best_text(search, found):
    feasible = [record for record in found if violation(record) == 0]
    if not feasible:
        least = min(found, key=violation) if found else None
        return f"feasible 0, least violation {violation(least):.3g} (trial {least['number']})" if least else "feasible 0"
    best = min(feasible, key=lambda record: record["values"])
    shown = ", ".join(f"{objective.figure} {value:.3g}" for objective, value in zip(search.objectives, best["values"]))
    return f"feasible {len(feasible)}, best trial {best['number']}: {shown}"


def optimise(args, folder, search, estimator, table, limits):
    optuna = import_optuna()
    sizes_digest = hashlib.sha256(Path(folder, "sizes.toml").read_bytes()).hexdigest()[:16]
    name = args.study or f"{folder.name}-seed{args.seed}" + ("-unseeded" if args.unseeded else "")
    args.storage = storage_url(args.storage, args.runs, folder.name)
    several = shared(args.storage)
    storage = server_storage(optuna, args.storage, name, args.trials) if several else local_storage(optuna, args.storage)

    # opened, marked and seeded by one worker at a time
    with reported(args.storage), locked(storage.locks, f"study {name}") if several else contextlib.nullcontext():
        study = open_study(optuna, storage, args, search, sizes_digest, name)
        done = finished(study)
        running = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,))) if several else 0
        seed = worker_seed(study, args.seed, done) if several else reseed(args.seed, done)
        if not study.trials and not args.unseeded:
            try:
                seeded = estimator.seed(table, limits)
            except Exception as error:
                raise SearchError(f"the estimator's seed failed, so the study has no first trial: {type(error).__name__}: {error}; "
                                  "--unseeded starts it without") from None
            point = {}
            for variable in search.variables:
                value = lookup(seeded, variable.key)
                if not number(value):
                    raise SearchError(f"the estimator's seed has no number at {variable.key}")
                point[variable.key] = variable.snap(value)
            study.enqueue_trial(point, user_attrs={"seed": True})

    remaining = max(args.trials - done - running, 0)
    parallel = max(1, args.parallel_trials)
    # the liar changes nothing while no other trial runs, so a lone worker on a shared study still draws as on SQLite
    study.sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup_trials(args.trials), multivariate=True,
                                               constant_liar=parallel > 1 or several)
    runner = Runner(search, estimator, table, limits, Path(args.runs) / name, max(1, args.workers // parallel))
    print(f"study {name} in {shown(args.storage)}: {done} trials finished, " + (f"{running} running in other processes, " if running else "")
          + f"{remaining} to run of {args.trials}, {args.workers} workers, {parallel} trial{'s' if parallel > 1 else ''} at once",
          file=sys.stderr)
    with progress(args.trials, done, not args.quiet) as bar:
        def report(study_, trial):
            if bar is not None:
                bar.update(finished(study_) - bar.n)
                bar.set_postfix_str(best_text(search, records(study_)))
            if trial.state.name == "FAIL":
                print(f"trial {trial.number} failed: {trial.user_attrs.get('failure', 'no reason recorded')}", file=sys.stderr)

        options = dict(n_jobs=parallel, catch=(Exception,), callbacks=[report], gc_after_trial=False, show_progress_bar=False)
        with reported(args.storage):
            if several:
                # every worker runs until the storage refuses a trial beyond the total
                with contextlib.suppress(StudyFull):
                    study.optimize(runner, n_trials=None, **options)
            elif remaining:
                study.optimize(runner, n_trials=remaining, **options)

    held = counted(study.get_trials(deepcopy=False))
    if held > args.trials:
        print(f"the study {name} holds {held} trials, {held - args.trials} more than --trials {args.trials}", file=sys.stderr)
    return study, name


# reports

def columns(search):
    """(title, figure, points) of the report's columns: each constraint figure at its first point and its range over
    the others."""
    found = []
    for constraint in search.constraints:
        for points in ([p for p in constraint.at if p in search.points], [p for p in constraint.at if p in search.reruns]):
            if points and all((constraint.figure, tuple(points)) != (figure, tuple(at)) for _, figure, at in found):
                title = constraint.figure + ("" if points[0] in search.points and len(points) == 1 else " re-runs")
                found.append((title, constraint.figure, points))
    return found


def cell(record, figure, points):
    values = [record["figures"].get(point, {}).get(figure) for point in points]
    if not values or any(value is None for value in values):
        return "-" if all(value is None for value in values) else "partly"
    return f"{values[0]:.4g}" if len(values) == 1 else f"{min(values):.4g} to {max(values):.4g}"


def table_text(search, shown):
    heads = ["trial"] + [objective.figure for objective in search.objectives] + [title for title, _, _ in columns(search)]
    rows = [[str(record["number"]) + (" seed" if record["seed"] else "")]
            + [f"{value:.4g}" for value in record["values"]] + [cell(record, figure, points) for _, figure, points in columns(search)]
            for record in shown]
    widths = [max(len(row[index]) for row in [heads, *rows]) for index in range(len(heads))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in [heads, *rows])


def costs(study):
    """What the study's trials took: (lines of text, figures). Trials count in number order, failed ones included."""
    import optuna

    trials = sorted(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.FAIL)),
                    key=lambda trial: trial.number)
    cpu = [trial.user_attrs.get("child_cpu_seconds") for trial in trials]
    wall = [trial.user_attrs.get("seconds") for trial in trials]
    if not trials or any(value is None for value in cpu + wall):
        return ["the cost of the trials is not recorded for every trial"], {}
    figures = {"cpu_s": sum(value["all"] for value in cpu), "wall_s": sum(value["all"] for value in wall)}
    lines = [f"ngspice CPU time {figures['cpu_s']:.0f} s over {len(trials)} trials, {figures['wall_s']:.0f} s of trial wall time"]
    first = [(value["first"], seconds["first"]) for value, seconds in zip(cpu, wall)]
    reruns = [(value["all"] - value["first"], seconds["all"] - seconds["first"])
              for trial, value, seconds in zip(trials, cpu, wall) if trial.user_attrs.get("rerun")]
    figures["first_cpu_s"], figures["first_wall_s"] = median([a for a, _ in first]), median([b for _, b in first])
    lines.append(f"a trial at its first points: median {figures['first_cpu_s']:.1f} s of ngspice CPU, {figures['first_wall_s']:.1f} s wall")
    if reruns:
        figures["rerun_cpu_s"], figures["rerun_wall_s"] = median([a for a, _ in reruns]), median([b for _, b in reruns])
        lines.append(f"its re-runs: median {figures['rerun_cpu_s']:.1f} s of ngspice CPU, {figures['rerun_wall_s']:.1f} s wall, "
                     f"over the {len(reruns)} trials re-run")
    spent = 0.0
    for index, (trial, value) in enumerate(zip(trials, cpu), 1):
        spent += value["all"]
        if trial.state == optuna.trial.TrialState.COMPLETE and trial.user_attrs.get("feasible"):
            figures.update(first_feasible=trial.number, first_feasible_count=index, first_feasible_cpu_s=spent)
            lines.append(f"first trial feasible at every point: trial {trial.number}, after {index} trials and {spent:.0f} s "
                         "of ngspice CPU")
            break
    return lines, figures


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def report(search, study, name, folder):
    found = records(study)
    feasible = [record for record in found if violation(record) == 0]
    lines = []
    import optuna

    failed = study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.FAIL,))
    lines.append(f"{len(found) + len(failed)} trials: {len(found)} complete, {len(feasible)} feasible at every point, {len(failed)} failed")
    lines += costs(study)[0]
    for trial in failed:
        lines.append(f"  trial {trial.number} failed: {trial.user_attrs.get('failure', 'no reason recorded')}")
    if feasible:
        front = rank(pareto(feasible))
        lines.append(f"Pareto front of the feasible trials ({len(front)}):")
        lines.append(table_text(search, front))
    else:
        lines.append("no trial is feasible; the five with the least violation:")
        lines.append(table_text(search, rank(found)[:5]))
    picture = None
    if found:
        picture = draw(search, found, Path(folder) / "pareto.png", name)
        lines.append(f"wrote {picture}")
    return "\n".join(lines)


def draw(search, found, path, name):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x_name, y_name = search.objectives[0].figure, search.objectives[1].figure if len(search.objectives) > 1 else "trial"
    def coordinates(group):
        return [record["values"][0] for record in group], [record["values"][1] if len(record["values"]) > 1 else record["number"] for record in group]

    # a trial without a measured objective has no place on the axes
    measured = [record for record in found
                if all(value < objective.unmeasured for value, objective in zip(record["values"], search.objectives))]
    feasible = [record for record in measured if violation(record) == 0]
    infeasible = [record for record in measured if violation(record) > 0]
    figure, axes = plt.subplots(figsize=(6, 4.5))
    axes.scatter(*coordinates(infeasible), s=14, c="0.7", label="infeasible")
    axes.scatter(*coordinates(feasible), s=18, c="tab:blue", label="feasible")
    front = sorted(pareto(feasible), key=lambda record: record["values"][0])
    if front:
        axes.plot(*coordinates(front), "o-", c="tab:red", ms=5, label="Pareto front")
    seeds = [record for record in measured if record["seed"]]
    if seeds:
        axes.scatter(*coordinates(seeds), s=80, marker="*", c="k", label="hand-model seed")
    axes.set_xlabel(x_name)
    axes.set_ylabel(y_name)
    left = len(found) - len(measured)
    axes.set_title(f"study {name}: {len(found)} complete trials" + (f", {left} unmeasured not drawn" if left else ""), fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    files.replace_by(path, lambda temporary: figure.savefig(temporary, dpi=110))
    plt.close(figure)
    return path


def apply_trial(args, folder, search, estimator, table, number):
    optuna = import_optuna()
    name = args.study or f"{folder.name}-seed{args.seed}" + ("-unseeded" if args.unseeded else "")
    args.storage = storage_url(args.storage, args.runs, folder.name)
    try:
        study = optuna.load_study(study_name=name, storage=args.storage)
    except Exception as error:
        raise SearchError(f"{shown(args.storage)}: no study {name}: {first_line(error)}") from None
    chosen = [trial for trial in study.get_trials(deepcopy=False) if trial.number == number]
    if not chosen or chosen[0].state != optuna.trial.TrialState.COMPLETE:
        state = chosen[0].state.name.lower() if chosen else "absent"
        raise SearchError(f"trial {number} of the study {name} is {state}, so it has no point to apply")
    trial = chosen[0]
    if missing := sorted({variable.key for variable in search.variables} - set(trial.params)):
        raise SearchError(f"trial {number} has no value for {', '.join(missing)}")
    sizes = estimator.apply(table, {variable.key: trial.params[variable.key] for variable in search.variables})
    target = Path(folder) / "sizes.toml"
    feasible = bool(trial.user_attrs.get("feasible"))
    header = (f"sizes of trial {number} of the study {name} ({'feasible' if feasible else 'not feasible'} at every point), "
              f"written by `{PROG} --apply {number}`; widths and lengths in um")
    # written beside the sizes, with their comments, and read back whole before it replaces them
    trial_path = target.with_name(".sizes.applied.toml")
    files.replace(trial_path, netlist.update_sizes(target.read_text(encoding="utf-8"), sizes, header))
    try:
        netlist.read_sizes(trial_path)
    except netlist.SizeError:
        trial_path.unlink(missing_ok=True)
        raise
    os.replace(trial_path, target)
    return target, feasible


def arguments(parser):
    parser.add_argument("block", nargs="?", default="pixel_fe", help="the block, a folder under blocks/ or a path (default: %(default)s)")
    parser.add_argument("--trials", type=int, default=DEFAULT_TRIALS, help="the study's total of trials, over every worker "
                                                                            "process; a resumed study runs only those it lacks "
                                                                            "(default: %(default)s)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="cores for the ngspice runs of a trial, one thread a run (default: the core count, %(default)s)")
    parser.add_argument("--parallel-trials", type=int, default=1, help="trials at once, sharing the workers; faster, but the "
                                                                       "study no longer repeats exactly (default: 1)")
    parser.add_argument("--seed", type=int, default=1, help="the sampler's seed (default: %(default)s)")
    parser.add_argument("--storage", help="the study's storage URL (default: sqlite:///RUNS/NAME.db); on a postgresql:// "
                                          "URL several cochargesizer size processes, on one machine or several, share the "
                                          "study, which then no longer repeats exactly")
    parser.add_argument("--study", help="the study's name (default: NAME-seedSEED, with -unseeded without the seed)")
    parser.add_argument("--runs", default="runs", help="the folder of the run folders and the default storage (default: %(default)s)")
    parser.add_argument("--unseeded", action="store_true", help="do not enqueue the hand model's seed as the first trial")
    parser.add_argument("--apply", type=int, metavar="N", help="copy trial N's point into the block's sizes.toml instead of running")
    parser.add_argument("--quiet", action="store_true", help="no progress bar")
    return parser


def block_folder(name):
    path = Path(name)
    if not path.is_dir() and "/" not in name:
        path = Path(block.DEFAULT).parent / name
    if not path.is_dir():
        raise SearchError(f"no block {name}: neither a folder nor one under {Path(block.DEFAULT).parent}")
    return path


def main(argv=None, prog=f"python3 -m cochargesizer.optimise"):
    parser = arguments(argparse.ArgumentParser(prog=prog, description="Size a block by an Optuna study over the variables of "
                                               "its search.toml, seeded from its hand model; print the Pareto front and draw it."))
    args = parser.parse_args(argv)
    for option in ("trials", "workers", "parallel_trials"):
        if getattr(args, option) < 1:
            parser.error(f"--{option.replace('_', '-')} must be at least 1")
    try:
        kit.check_environment()
        folder = block_folder(args.block)
        chosen = block.Block.at(folder)
        table = netlist.read_sizes(chosen.sizes)
        search = read_search(folder, table)
        estimator = load_estimator(search.estimator)
        limits = str(chosen.limits)
        if args.apply is not None:
            target, feasible = apply_trial(args, folder, search, estimator, table, args.apply)
            print(f"wrote trial {args.apply}'s point into {target}" + ("" if feasible else "; it is not feasible at every point"))
            return 0
        study, name = optimise(args, folder, search, estimator, table, limits)
        print(report(search, study, name, Path(args.runs) / name))
    except (SearchError, netlist.SizeError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

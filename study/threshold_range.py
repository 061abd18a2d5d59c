"""Noiseless threshold of the pixel front-end over its operating range, with and without its leakage compensation."""

import argparse
import copy
import datetime
import itertools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cochargesizer import area, figures, files, handmodel, kit, netlist, runner  # noqa: E402

PROG = "python3 study/threshold_range.py"
BLOCK = "blocks/pixel_fe"
LIMITS = "signoff/pixel_fe.limits.toml"

# operating range
VDDS = (1.08, 1.32)
TEMPS = (-30, 60)
LEAKS = ("0.05p", "0.5p")

# sensor capacitance
SENSOR = "2f"
SENSORS = ("1.5f", "3f")
SENSOR_CORNERS = ("tt", "ss_cold", "ff_hot")

BENCHES = {"threshold": "threshold_e", "threshold_2w": "threshold_2w_e", "quiescent": "current_na",
           "gain": "gain_mv_per_e", "response": "delay_ns"}
CORNER_BENCHES = ("threshold_2w", "quiescent", "gain", "response")

# uncompensated threshold step
# Without Mc the steering pair carries the leakage, and its baseline sits n*UT*ln((IRESET - ileak)/ileak) below
# VCASB, so the uncompensated candidate needs a smaller step than the stub's for the same threshold at tt.
# Found by `python3 study/threshold_range.py --find-step` on the template, sizes and stub of the commit that set Mf
# to 4.8 um and the step to 0.13 V: 0.14, 0.09 and 0.114 V gave 199.6, 152.7 and 175.0 e-, against 175.0 e- for the
# compensated design at 0.13 V.
UNCOMPENSATED_STEP_V = 0.114
FIRST_STEPS_V = (0.14, 0.09)
MATCH_E = 5.0

# lines of the rendered template that the uncompensated candidate changes
DUMP = "XM7 nf OUTA n5 VDD "
COMPENSATION = ("XMf nf nf VSS VSS ", "XMc IN nf VSS VSS ")
M12 = "XM12 IN VSS nk VSS sg13_lv_nmos w=0.3u l=0.13u ng=1"
M12_SIZE = {"type": "nmos", "w": 0.3, "l": 0.13}
SENSOR_LINE = "Csensor in 0 2f"
NF_PROBE = re.compile(r"(?i)v\(xdut\.nf\)")
PARAMETRIC = re.compile(r"(?m)^Csensor in 0 \{csensor\}$")


class StudyError(Exception):
    pass


# candidates

def uncompensated(text):
    """The rendered front-end with M7 dumping to VSS, without Mf and Mc, and with the earlier off M12 on IN."""
    if text.count(DUMP) != 1:
        raise StudyError(f"the template no longer holds exactly one '{DUMP.strip()}', the dump into nf that this study moves to VSS")
    text = text.replace(DUMP, "XM7 VSS OUTA n5 VDD ")
    for start in COMPENSATION:
        line = re.compile(rf"(?m)^{re.escape(start)}.*\n")
        if len(line.findall(text)) != 1:
            raise StudyError(f"the template no longer holds exactly one '{start.strip()}', which this study removes")
        text = line.sub("", text)
    head, end, tail = text.rpartition(".ends")
    if not end:
        raise StudyError("the template has no .ends")
    return head + "* study only: the earlier off M12 in place of the compensation\n" + M12 + "\n" + end + tail


def uncompensated_sizes(table):
    changed = copy.deepcopy(table)
    for name in ("Mf", "Mc"):
        changed["device"].pop(name)
    changed["device"]["M12"] = dict(M12_SIZE)
    return changed


def nf_at_vss(text):
    """A bench for the uncompensated candidate, whose probes of nf read VSS, where its M7 dumps.
    The nodeset line is kept, because a nodeset on a missing node is only a warning."""
    return "".join(line if line.lower().startswith(".nodeset") else NF_PROBE.sub("0", line) for line in text.splitlines(keepends=True))


def same(value):
    return value


# each candidate's change of the rendered netlist, of the sizes and of every bench
CANDIDATES = {"compensated": (same, same, same), "uncompensated": (uncompensated, uncompensated_sizes, nf_at_vss)}


def sensor_parameter(text):
    """The testbench with the sensor capacitance as the parameter csensor, unless it has that already."""
    if PARAMETRIC.search(text) and re.search(rf"(?m)^\.param\s.*\bcsensor={SENSOR}\b", text):
        return text
    if text.count(SENSOR_LINE) != 1:
        raise StudyError(f"the testbench no longer holds exactly one '{SENSOR_LINE}'")
    return text.replace(SENSOR_LINE, f"Csensor in 0 {{csensor}}\n.param csensor={SENSOR}")


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True)
    if done.returncode != 0:
        raise StudyError(f"git {' '.join(arguments)}: {done.stderr.decode(errors='replace').strip() or 'failed'}")
    return done.stdout


def snapshot(revision, folder):
    """The block's sources and the limits as the revision holds them; returns its short hash.
    The runs take their inputs from here and not from the checkout, where other edits may be under way."""
    if folder.exists():
        shutil.rmtree(folder)
    for path in git("ls-tree", "-r", "--name-only", revision, "--", BLOCK, LIMITS).decode().splitlines():
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(git("show", f"{revision}:{path}"))
    if not (folder / LIMITS).is_file() or not (folder / BLOCK / "pixel_fe.spice.in").is_file():
        raise StudyError(f"{revision} holds no {BLOCK}/pixel_fe.spice.in or no {LIMITS}")
    return git("rev-parse", "--short", f"{revision}^{{commit}}").decode().strip()


def prepare(name, folder, inputs, table):
    """A copy of the benches beside the candidate's netlists, so that their relative includes find them."""
    if folder.exists():
        shutil.rmtree(folder)
    benches = folder / BLOCK / "benches"
    shutil.copytree(inputs / BLOCK / "benches", benches)
    for bench in benches.glob("*.spice"):
        bench.write_text(CANDIDATES[name][2](bench.read_text()))
    testbench = benches / "testbench.spice"
    testbench.write_text(sensor_parameter(testbench.read_text()))
    nets = folder / "build/pixel_fe"
    nets.mkdir(parents=True)
    text = netlist.prelayout(netlist.render((inputs / BLOCK / "pixel_fe.spice.in").read_text(), table), table)
    (nets / "pixel_fe_prelayout.spice").write_text(CANDIDATES[name][0](text))
    (nets / "pixel_fe_sizes.spice").write_text(netlist.parameters(table))


def stub_step(inputs):
    """The threshold step in volts: the stub's .param line set it before the [bias] table of sizes.toml did."""
    text = (inputs / BLOCK / "benches/bias_stub.spice").read_text()
    match = re.search(r"(?m)^\.param\s.*\bvth_step=([^\s{}]+)", text)
    if match:
        value = figures.spice_value(match[1])
    else:
        bias = kit.read_toml(inputs / BLOCK / "sizes.toml", StudyError).get("bias", {})
        value = bias.get("vth_step_v") if netlist.number(bias.get("vth_step_v")) else None
    if value is None:
        raise StudyError("neither the bias stub's .param lines nor the [bias] table of sizes.toml set vth_step")
    return value


# points

def leak(corner):
    return dict(corner.params)["ileak"]


def label(process, vdd, temp, ileak):
    return f"{process}_{vdd:g}v_{temp:g}c_{ileak}"


def label_of(corner):
    return label(corner.process, corner.vdd, corner.temp, leak(corner))


def grid():
    return [kit.Corner(label(*spot), spot[0], spot[1], spot[2], (("ileak", spot[3]),))
            for spot in itertools.product(kit.PROCESSES, VDDS, TEMPS, LEAKS)]


def step_line(name, step_v):
    return (f".param vth_step={step_v:g}",) if name == "uncompensated" else ()


def points(corners, step_v):
    """(candidate, place, corner, bench, extra) of every run. A threshold run's place is its spot in the range,
    so that ss_cold and ff_hot, which are spots of the grid, are not run twice."""
    found = []
    for name in CANDIDATES:
        step = step_line(name, step_v)
        found += [(name, corner.name, corner, "threshold", step) for corner in grid()]
        found.append((name, label_of(corners["tt"]), corners["tt"], "threshold", step))
        for corner, sensor in itertools.product(SENSOR_CORNERS, SENSORS):
            found.append((name, f"{label_of(corners[corner])}_{sensor}", corners[corner], "threshold",
                          step + (f".param csensor={sensor}",)))
        found += [(name, corner, corners[corner], bench, step) for corner in corners for bench in CORNER_BENCHES]
    return found


def run(point, base):
    name, place, corner, bench, extra = point
    job = runner.Job(base / name / BLOCK / "benches" / f"{bench}.spice", corner, base / name / "runs" / place / bench,
                     (BENCHES[bench],), extra=extra)
    try:
        return runner.run(job)[BENCHES[bench]], ""
    except (runner.RunError, kit.KitError) as error:
        return None, str(error) or type(error).__name__


def find_step(base, tt, compensated_step_v):
    """The uncompensated step whose threshold at tt is the compensated one's within 1 e-, by the secant rule."""
    def threshold(name, step_v):
        extra = step_line(name, step_v)
        value, note = run((name, f"find_step_{step_v:g}" if extra else "find_step", tt, "threshold", extra), base)
        if value is None:
            raise StudyError(note)
        print(f"{name} at vth_step = {step_v:g} V: {value:.1f} e-")
        return value

    target = threshold("compensated", compensated_step_v)
    tried = [(step, threshold("uncompensated", step)) for step in FIRST_STEPS_V]
    while abs(tried[-1][1] - target) > 1.0 and len(tried) < 6:
        (step_a, value_a), (step_b, value_b) = tried[-2:]
        if value_a == value_b:
            break
        step = round(step_b + (target - value_b) * (step_b - step_a) / (value_b - value_a), 3)
        tried.append((step, threshold("uncompensated", step)))
    step, value = min(tried, key=lambda pair: abs(pair[1] - target))
    if abs(value - target) > MATCH_E:
        raise StudyError(f"no step within {MATCH_E:g} e- of {target:.1f} e- after {len(tried)} runs")
    return step


# estimates

def hand(table, corners, stub):
    """ENC and dispersion in electrons at every corner, or None and the reason that the hand model gives."""
    try:
        bias = handmodel.stub_bias(stub)
        return {corner: (handmodel.enc(table, corner, bias)["enc_e"], handmodel.dispersion(table, corner, bias)["dispersion_e"])
                for corner in corners}, ""
    except handmodel.HandModelError as error:
        return None, str(error)


def area_um2(table):
    try:
        return area.estimate(table)[2], ""
    except area.AreaError as error:
        return None, str(error)


def changed_code():
    """The code of the run that differs from the checkout's commit."""
    listed = git("status", "--porcelain", "--", "src/cochargesizer", "study/threshold_range.py").decode().splitlines()
    return sorted(line[3:] for line in listed)


# table

def extremes(values):
    """(least key, least, greatest key, greatest) of a dict of values."""
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return least, values[least], greatest, values[greatest]


def picoamperes(ileak):
    return f"{figures.spice_value(ileak) * 1e12:g}"


def spot(corner):
    return f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C, {picoamperes(leak(corner))} pA"


def list_table(title, header, rows):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        out += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def document(found, corners, steps, hands, areas, commit, code, day):
    origin = f"``{PROG}`` on the template, sizes, benches and limits of {commit}"
    if code:
        origin += f", with uncommitted changes to {', '.join(code[:-1]) + ' and ' if len(code) > 1 else ''}{code[-1]}"
    out = ["..", "   generated by study/threshold_range.py; do not edit", ""]
    out += ["The committed front-end (compensated) is compared with the same design without its leakage compensation "
            "(uncompensated). In the uncompensated candidate M7 dumps to VSS, Mf and Mc are removed, and the earlier off "
            "M12 sinks from IN what the drain junction of M5 sources. Its steering pair carries the leakage, so it has "
            f"its own threshold step, chosen for a noiseless threshold at tt within {MATCH_E:g} e- of the compensated one. "
            f"Every figure is pre-layout and was written on {day} by {origin}.", ""]

    def threshold(name, place):
        return found[name, place, "threshold"]

    tt = label_of(corners["tt"])
    rows = [[name, f"{steps[name]:g}", f"{threshold(name, tt):.0f}",
             "no estimate" if areas[name][0] is None else f"{areas[name][0]:.0f}"] for name in CANDIDATES]
    out += list_table("Candidates", ["Candidate", "Threshold step (V)", "Threshold at tt (e-)", "Area estimate (um2)"], rows)

    spots = {corner.name: corner for corner in grid()}
    rows = []
    for name in CANDIDATES:
        least, low, greatest, high = extremes({place: threshold(name, place) for place in spots})
        rows.append([name, f"{low:.0f}", spot(spots[least]), f"{high:.0f}", spot(spots[greatest]), f"{high / low:.2f}"])
    out += list_table("Noiseless threshold over the operating range (e-)",
                      ["Candidate", "Least", "At", "Greatest", "At", "Greatest over least"], rows)

    columns = list(itertools.product(TEMPS, LEAKS))
    header = ["Process", "VDD (V)"] + [f"{temp:g} C, {picoamperes(ileak)} pA" for temp, ileak in columns]
    for name in CANDIDATES:
        rows = [[process, f"{vdd:g}"] + [f"{threshold(name, label(process, vdd, temp, ileak)):.0f}" for temp, ileak in columns]
                for process, vdd in itertools.product(kit.PROCESSES, VDDS)]
        out += list_table(f"Noiseless threshold of the {name} candidate (e-)", header, rows)

    rows = []
    for corner, name in itertools.product(SENSOR_CORNERS, CANDIDATES):
        place = label_of(corners[corner])
        rows.append([corner, name] + [f"{threshold(name, place + suffix):.0f}" for suffix in (f"_{SENSORS[0]}", "", f"_{SENSORS[1]}")])
    sensors = [f"{figures.spice_value(value) * 1e15:g} fF" for value in (SENSORS[0], SENSOR, SENSORS[1])]
    out += list_table("Noiseless threshold against the sensor capacitance (e-)", ["Corner", "Candidate", *sensors], rows)

    rows = []
    for title, bench, form in (("Threshold with twice the hit window (e-)", "threshold_2w", "{:.0f}"),
                               ("Supply current (nA)", "quiescent", "{:.2f}"), ("Gain (mV/e)", "gain", "{:.3f}"),
                               ("600 e- to OUTD at VDD/2 (ns)", "response", "{:.0f}")):
        rows += [[title, corner] + [form.format(found[name, corner, bench]) for name in CANDIDATES] for corner in corners]
    # the hand model follows the committed topology, so only its refusal of the compensated devices means it lags
    missing = {"compensated": "hand model not updated", "uncompensated": "no estimate"}
    for title, index in (("ENC, hand model (e-)", 0), ("Dispersion, hand model (e-)", 1)):
        rows += [[title, corner] + [missing[name] if hands[name][0] is None else f"{hands[name][0][corner][index]:.1f}"
                                    for name in CANDIDATES] for corner in corners]
    out += list_table("Figures at the locked corners", ["Figure", "Corner", *CANDIDATES], rows)
    out += list_table("Locked corners", ["Corner", "Process", "VDD (V)", "Temperature (C)", "Leakage (pA)"],
                      [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", picoamperes(leak(corner))]
                       for corner in corners.values()])

    reasons = [f"{name}, {model}: {note}" for name in CANDIDATES
               for model, note in (("hand model", hands[name][1]), ("area estimate", areas[name][1])) if note]
    if reasons:
        out += ["Where a cell gives no estimate or says that the hand model is not updated, the model raised for the "
                "candidate's devices:", ""]
        out += [f"- {reason}" for reason in reasons] + [""]
    return "\n".join(out)


def main(argv=None, prog=PROG):
    """The study; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="Noiseless threshold of the pixel front-end over its operating "
                                     "range, with and without its leakage compensation, pre-layout, from the block's sources "
                                     "at one commit; the table is rewritten only when every point has its figures.")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default: %(default)s)")
    parser.add_argument("--commit", default="HEAD", help="the commit whose template, sizes, benches and limits are run "
                                                        "(default: %(default)s)")
    parser.add_argument("--out", default=str(ROOT / "runs/study_threshold_range"),
                        help="the folder for the inputs, the candidates' netlists and benches and the runs, each emptied "
                             "first (default: %(default)s)")
    parser.add_argument("--table", default=str(ROOT / "study/threshold_range.rst"), help="the table to rewrite (default: %(default)s)")
    parser.add_argument("--find-step", action="store_true",
                        help="find the uncompensated threshold step that gives the compensated threshold at tt, instead of "
                             f"running the study (default: off, the study takes {UNCOMPENSATED_STEP_V:g} V)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error(f"--workers needs at least 1, not {args.workers}")
    kept = f"{args.table} is left as it was"
    if shutil.which("ngspice") is None:
        print(f"threshold_range: ngspice is not on PATH; no run started and {kept}", file=sys.stderr)
        return 1
    base = Path(args.out)
    inputs = base / "inputs"
    try:
        commit = snapshot(args.commit, inputs)
        corners = {corner.name: corner for corner in kit.corners(inputs / LIMITS)}
        if missing := [name for name in SENSOR_CORNERS if name not in corners]:
            raise StudyError(f"{LIMITS} at {commit} has no corner {', '.join(missing)}")
        table = netlist.read_sizes(inputs / BLOCK / "sizes.toml")
        steps = {"compensated": stub_step(inputs), "uncompensated": UNCOMPENSATED_STEP_V}
        for name in CANDIDATES:
            prepare(name, base / name, inputs, table)
        if args.find_step:
            print(f"uncompensated step: {find_step(base, corners['tt'], steps['compensated']):g} V")
            return 0
    except (StudyError, kit.KitError, netlist.SizeError, OSError) as error:
        print(f"threshold_range: {error}; {kept}", file=sys.stderr)
        return 1

    jobs = points(corners, UNCOMPENSATED_STEP_V)
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(lambda point: run(point, base), jobs))
    found = {(name, place, bench): value for (name, place, _, bench, _), (value, _) in zip(jobs, results)}
    failed = [f"{name} {place} {bench}: {note}" for (name, place, _, bench, _), (value, note) in zip(jobs, results) if value is None]
    if failed:
        for line in failed:
            print(f"failed: {line}", file=sys.stderr)
        print(f"threshold_range: {len(failed)} of {len(jobs)} runs failed; {kept}", file=sys.stderr)
        return 1

    tt = label_of(corners["tt"])
    apart = found["uncompensated", tt, "threshold"] - found["compensated", tt, "threshold"]
    if abs(apart) > MATCH_E:
        print(f"threshold_range: the uncompensated threshold at tt is {apart:+.1f} e- from the compensated one, beyond "
              f"{MATCH_E:g} e-; find its step again with --find-step; {kept}", file=sys.stderr)
        return 1

    sizes = {name: CANDIDATES[name][1](table) for name in CANDIDATES}
    stub = inputs / BLOCK / "benches/bias_stub.spice"
    hands = {name: hand(sizes[name], corners, stub) for name in CANDIDATES}
    hands = {name: (values, note.replace(f"{inputs}{os.sep}", "")) for name, (values, note) in hands.items()}
    areas = {name: area_um2(sizes[name]) for name in CANDIDATES}
    try:
        code = changed_code()
    except (StudyError, OSError) as error:
        print(f"threshold_range: {error}; {kept}", file=sys.stderr)
        return 1
    text = document(found, corners, steps, hands, areas, commit, code, datetime.date.today().isoformat())
    files.replace(args.table, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

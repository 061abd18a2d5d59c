"""Transient noise for the front-end: white sources sized at the operating point, the slow offset from .noise,
and the S-curve bench that signoff runs as a command."""

import argparse
import math
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import figures, kit, scurve

CHARGE = 1.602177e-19
BENCHES = Path("benches/pixel_fe")
TESTBENCH = BENCHES / "testbench.spice"
THRESHOLD = BENCHES / "threshold.spice"
CELL = "pixel_fe"
INSTANCE = "xdut"
INJECTION_F = 240e-18

# trrandom holds each Gaussian sample for one step. ngspice's trnoise draws differently on every run whatever
# the seed, so it cannot serve a bench with fixed seeds. A trrandom source keeps its last sample into the next
# operating point, and a reset draws the same samples again, so every source is scaled by noise_on, which
# is zero at the operating point of each trial. A sample left at IN would be a DC current that the loop
# cannot always return.
STEP_S = 5e-9
INJECT_AT_S = 0.2e-6
CHARGES, TRIALS = 8, 16
ERROR_LIMIT_PCT = 30.0
NOISE_FROM_HZ, NOISE_TO_HZ = 1.0, 1e9

# generators of the kit's PSP model that are white; the rest of a device's total is its 1/f noise
WHITE = ("idid", "ididedge", "igig", "igs", "igd", "ibd", "ibs", "rbulk", "rdrain", "rgate", "rjund", "rjuns",
         "rsource", "rwell")

TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)


# the operating-point window of the project's decks, which fails a latched loop
WINDOW = [
    "let vdd_v = v(vdd)",
    "if (v(in) lt 0.4) | (v(in) gt vdd_v - 0.15) | (v(outa) lt 0.3) | (v(outa) gt vdd_v - 0.08) | (v(outd) lt vdd_v / 2)",
    "  echo \"Error: operating point outside its window (latched loop)\"",
    "  print v(in) v(outa) v(outd)",
    "  quit 1",
    "end",
]


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    def probe(self, instance=INSTANCE):
        return f"n.{instance}.{self.name.lower()}.n{self.model.lower()}"

    def touches(self, net):
        return net.lower() in (self.drain.lower(), self.gate.lower(), self.source.lower())


def subcircuit(text, cell=CELL):
    """The lines of one .subckt block, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", joined)
    if not match:
        raise NoiseError(f"no .subckt {cell} in the netlist")
    return match[0].splitlines()


def transistors(text, cell=CELL):
    found = [Transistor(*match.groups()) for line in subcircuit(text, cell) if (match := TRANSISTOR.match(line.strip()))]
    if not found:
        raise NoiseError(f"no sg13_lv transistor in .subckt {cell}")
    return found


def random_source(node, step_s=STEP_S):
    """A unit Gaussian sample held for one step."""
    return [f"V{node} {node} 0 dc 0 trrandom(2 {step_s:g} 0 1 0)"]


def noisy_netlist(text, sigmas, cell=CELL, step_s=STEP_S):
    """The netlist with a white noise current across drain and source of every named transistor, sigmas
    being rms currents of one step in A. Each is a unit trrandom sample scaled by the global node noise_on."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?(?=^\.ends\b)", joined)
    if not match:
        raise NoiseError(f"no .subckt {cell} in the netlist")
    by_name = {device.name: device for device in transistors(text, cell)}
    lines = ["* white noise of each transistor"]
    for name, sigma in sigmas.items():
        device = by_name[name]
        lines += random_source(f"random_{name}", step_s)
        lines.append(f"Bnoise_{name} {device.drain} {device.source} I = {sigma:.6g} * v(noise_on) * v(random_{name})")
    return ".global noise_on\n" + joined[:match.end()] + "\n".join([*lines, ""]) + joined[match.end():]


# decks

def testbench(netlist):
    """The project's testbench with the given netlist in place of the pre-layout one."""
    text = TESTBENCH.read_text()
    include = re.compile(r"(?im)^\.include\s+\S*pixel_fe_prelayout\.spice\s*$")
    if not include.search(text):
        raise NoiseError(f"{TESTBENCH} has no .include of the pre-layout netlist to replace")
    text = include.sub(f".include {Path(netlist).resolve()}", text)
    return kit.absolute_includes(text, TESTBENCH.parent.resolve())


def header_lines(header=None, corner=None, seed=1):
    if header:
        return [f".include {Path(header).resolve()}"]
    if corner is None:
        raise NoiseError("no header and no corner")
    params = [f".param vdd={corner.vdd:g}"] + [f".param {name}={value}" for name, value in corner.params]
    return kit.header(corner) + [f".option seed={seed}"] + params


def write(folder, name, title, header, body):
    """A deck with the corner's lines after the testbench's own .param defaults, so that they win."""
    control = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {title}", *body[:control], *header, *body[control:], ".end"]) + "\n")
    return path


def run(folder, path, minutes=30):
    try:
        code, text = kit.run_written(path, minutes)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{path} ran past {minutes} minutes") from None
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if code != 0 or errors:
        raise NoiseError(f"{path} failed (exit {code}): {' | '.join(errors)[:300]}")
    return text


# noiseless threshold

def noiseless(folder, header, netlist):
    bench = testbench(netlist)
    text = THRESHOLD.read_text()
    body = re.sub(r"(?im)^\.include\s+testbench\.spice\s*$", lambda _: bench, text).splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    path = write(folder, "noiseless.spice", "noiseless threshold", header, body)
    return figures.parse(run(folder, path), ["threshold_e"])["threshold_e"]


# operating point and .noise

@dataclass(frozen=True)
class Operating:
    sid: dict
    sig: dict
    vdd: float
    ileak: float
    frequency: list
    gain: list
    slow: list
    total: list


def operating(folder, header, netlist, devices):
    """sid and sig of every transistor, and OUTA's noise from PULSE with its slow parts, in one run.

    slow holds the noise density at OUTA that a trial cannot build itself: the 1/f noise of every device,
    and the whole noise of the devices that touch IN. The sensor leakage's shot noise is added by the caller.
    """
    probes = {device.name: device.probe() for device in devices}
    ops = [f"print @{probe}[sid] @{probe}[sig]" for probe in probes.values()]
    body = testbench(netlist).splitlines() + [
        "Vpulse pulse 0 dc 0 ac 1",
        ".control",
        "op",
        *WINDOW,
        "print vdd_v",
        *ops,
        f"noise v(outa) Vpulse dec 20 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g} 1",
        "setplot noise1",
        "wrdata noise_total.txt onoise_spectrum",
        *device_vectors(probes.values()),
        "ac dec 20 1 1e9",
        "let gain = mag(v(outa))",
        "wrdata gain.txt gain",
        "quit 0",
        ".endc",
    ]
    path = write(folder, "operating.spice", "operating point and noise", header, body)
    text = run(folder, path)
    values = figures.parse(text)
    sid, sig = {}, {}
    for name, probe in probes.items():
        for table, key in ((sid, "sid"), (sig, "sig")):
            found = re.search(rf"(?im)^@{re.escape(probe)}\[{key}\]\s*=\s*(\S+)", text)
            if not found:
                raise NoiseError(f"{path.name}: no {key} printed for {name}")
            table[name] = figures.spice_value(found[1])
    if "vdd_v" not in values:
        raise NoiseError(f"{path.name}: no operating point printed")

    total = read_columns(Path(folder) / "noise_total.txt")
    frequency = [row[0] for row in total]
    slow = [0.0] * len(frequency)
    for device, (whole, white) in zip(devices, device_noise(folder, probes.values(), len(frequency))):
        for index in range(len(frequency)):
            slow[index] += whole[index] if device.touches("IN") else max(whole[index] - white[index], 0.0)
    gain = [row[1] for row in read_columns(Path(folder) / "gain.txt")]
    if len(gain) != len(frequency):
        raise NoiseError("the AC and noise sweeps differ in their points")
    return Operating(sid, sig, values["vdd_v"], leakage(header), frequency, gain, slow, [row[1] ** 2 for row in total])


def read_columns(path, vectors=1, least=1):
    """Rows of a wrdata file of the given number of vectors, each written as a pair of scale and value."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError as error:
        raise NoiseError(f"{path}: no such file ({error.strerror})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != 2 * vectors or not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}: line {number} is not {2 * vectors} numbers: {line.strip()[:80]!r}")
        rows.append(values)
    if len(rows) < least:
        raise NoiseError(f"{path}: {len(rows)} rows")
    return rows


def device_vectors(probes):
    """wrdata lines for each device's whole noise and its white generators at OUTA, one file a device."""
    return [f"wrdata noise_{index}.txt onoise_{probe} " + " ".join(f"onoise_{probe}_{part}" for part in WHITE)
            for index, probe in enumerate(probes)]


def device_noise(folder, probes, points):
    """(whole, white) squared densities at OUTA of each device, from the files that device_vectors wrote."""
    found = []
    for index, probe in enumerate(probes):
        rows = read_columns(Path(folder) / f"noise_{index}.txt", 1 + len(WHITE))
        if len(rows) != points:
            raise NoiseError(f"noise_{index}.txt has {len(rows)} rows, the total {points}")
        found.append(([row[1] ** 2 for row in rows], [sum(value ** 2 for value in row[3::2]) for row in rows]))
    return found


def leakage(header):
    """The sensor leakage that the header's .param lines set."""
    text = "\n".join(Path(line.split(None, 1)[1]).read_text() if line.lower().startswith(".include") else line for line in header)
    found = re.findall(r"(?im)^\.param\s+.*\bileak\s*=\s*(\S+)", text)
    if not found:
        raise NoiseError("the header sets no ileak")
    return figures.spice_value(found[-1])


def integral(frequency, density, low, high):
    """Trapezoidal integral of a density over [low, high] on a log grid."""
    total = 0.0
    for (f0, d0), (f1, d1) in zip(zip(frequency, density), zip(frequency[1:], density[1:])):
        if f1 <= low or f0 >= high:
            continue
        a, b = max(f0, low), min(f1, high)
        da = d0 + (d1 - d0) * (a - f0) / (f1 - f0)
        db = d0 + (d1 - d0) * (b - f0) / (f1 - f0)
        total += (da + db) / 2 * (b - a)
    return total


@dataclass(frozen=True)
class Budget:
    """Noise referred to the injected charge, in electrons."""

    offset_e: float
    trial_e: float
    whole_e: float
    per_electron_v: float


def budget(point, window_s):
    """The slow offset below 1/window and the noise a trial builds above it, both as charge at the injection."""
    per_electron = max(point.gain) * CHARGE / INJECTION_F
    cutoff = 1 / window_s

    # the sensor leakage's shot noise reaches OUTA through Cinj's transfer over j*2*pi*f*Cinj
    shot = [2 * CHARGE * point.ileak * (gain / (2 * math.pi * f * INJECTION_F)) ** 2
            for f, gain in zip(point.frequency, point.gain)]
    slow = [a + b for a, b in zip(point.slow, shot)]
    offset = math.sqrt(integral(point.frequency, slow, NOISE_FROM_HZ, cutoff)) / per_electron
    trial = math.sqrt(integral(point.frequency, point.total, cutoff, NOISE_TO_HZ)) / per_electron
    whole = math.sqrt(integral(point.frequency, point.total, NOISE_FROM_HZ, NOISE_TO_HZ)) / per_electron
    return Budget(offset, trial, whole, per_electron)


# trials

def sigmas(point, devices, step_s=STEP_S):
    """rms current of one step for each transistor's white noise, from sid at the operating point."""
    return {device.name: math.sqrt(max(point.sid[device.name], 0.0) / (2 * step_s)) for device in devices}


def charges_around(centre_e, enc_e, count=CHARGES):
    step = enc_e / 2
    return [centre_e + step * (index - (count - 1) / 2) for index in range(count)]


def noisy_testbench(folder, netlist, devices, point, step_s=STEP_S):
    """The testbench lines with a white source on every transistor, switched on by noise_on after the operating point."""
    noisy = Path(folder) / "noisy.spice"
    noisy.write_text(noisy_netlist(Path(netlist).read_text(), sigmas(point, devices, step_s), step_s=step_s))
    return testbench(noisy).splitlines() + [f"Vnoise_on noise_on 0 pwl(0 0 {step_s:g} 0 {2.5 * step_s:g} 1)"]


def trials(folder, header, netlist, devices, point, charges, offsets, window_s, step_s=STEP_S):
    """Hit counts at each charge, one trial per offset, every trial from the operating point."""
    shot = math.sqrt(2 * CHARGE * point.ileak / (2 * step_s))
    stop = INJECT_AT_S + window_s
    body = noisy_testbench(folder, netlist, devices, point, step_s) + [
        *random_source("random_shot", step_s),
        f"Bshot in 0 I = {shot:.6g} * v(noise_on) * v(random_shot)",
        f"Vpulse pulse 0 pwl(0 0 {INJECT_AT_S:g} 0 {INJECT_AT_S + 1e-9:g} 0)",
        ".control",
        "op",
        *WINDOW,
        "set rest = $curplot",
        "let half = v(vdd) / 2",
        "set half = \"$&half\"",
    ]
    for index, charge in enumerate(charges):
        body.append(f"let hits_{index} = 0")
        for offset in offsets[index]:
            volts = (charge + offset) * CHARGE / INJECTION_F
            body += [f"alter @vpulse[pwl] = [ 0 0 {INJECT_AT_S:g} 0 {INJECT_AT_S + 1e-9:g} {-volts:.6g} ]",
                     f"tran {step_s:g} {stop:g}",
                     "let low = vecmin(v(outd))",
                     "set low = \"$&low\"",
                     "setplot $rest",
                     "if $low lt $half",
                     f"  let hits_{index} = hits_{index} + 1",
                     "end"]
        body.append(f"print hits_{index}")
    body += ["quit 0", ".endc"]
    path = write(folder, "trials.spice", "S-curve trials", header, body)
    text = run(folder, path)
    found = figures.parse(text, [f"hits_{index}" for index in range(len(charges))])
    return [round(found[f"hits_{index}"]) for index in range(len(charges))]


def draw_offsets(offset_e, count, trials_each, seed):
    generator = random.Random(seed)
    return [[generator.gauss(0.0, offset_e) for _ in range(trials_each)] for _ in range(count)]


def bench(folder, netlist, header, window_s=5e-6, trials_each=TRIALS, seed=1):
    """The S-curve at one corner: figures for signoff, with the charges and hit counts behind them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = transistors(Path(netlist).read_text())
    centre = noiseless(folder, header, netlist)
    point = operating(folder, header, netlist, devices)
    found = budget(point, window_s)
    estimate = math.hypot(found.offset_e, found.whole_e)
    charges = charges_around(centre, estimate)
    hits = trials(folder, header, netlist, devices, point, charges, draw_offsets(found.offset_e, len(charges), trials_each, seed), window_s)
    table = "\n".join(f"{charge:.3f} {count} {trials_each}" for charge, count in zip(charges, hits))
    (folder / "scurve.txt").write_text("# charge_e hits trials\n" + table + "\n")
    result = scurve.fit(charges, hits, [trials_each] * len(charges))
    return {"threshold_e": result.mu, "enc_e": result.sigma, "enc_error_pct": result.sigma_error_pct,
            "threshold_error_e": result.mu_error, "noiseless_e": centre, "noise_enc_e": estimate,
            "offset_e": found.offset_e, "trial_noise_e": found.trial_e, "whole_noise_e": found.whole_e, "threshold_shift_e": result.mu - centre}, charges, hits


def long_form(netlist, folder, trials_each, limits, workers=2):
    """The S-curve at every corner of the limits file, and an SVG of the curves beside their folders."""
    from concurrent.futures import ThreadPoolExecutor

    corners = kit.corners(limits)

    def one(corner):
        return bench(Path(folder) / corner.name, netlist, header_lines(None, corner), trials_each=trials_each)

    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip((corner.name for corner in corners), pool.map(one, corners)))
    curves = {}
    for name, (found, charges, hits) in results.items():
        curves[name] = (charges, hits, [trials_each] * len(hits), scurve.fit(charges, hits, [trials_each] * len(hits)))
    scurve.svg(curves, Path(folder) / "scurves.svg")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cochargesizer.noise")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", help="a corner of the limits file, in place of a header")
    parser.add_argument("--limits", default="signoff/pixel_fe.limits.toml")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=1, help="the seed of a run with --corner")
    parser.add_argument("--every-corner", action="store_true", help="run each corner of the limits file in its own folder and plot the curves")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.every_corner:
        try:
            if not args.netlist or not args.folder:
                raise NoiseError("give --netlist and --folder")
            results = long_form(args.netlist, args.folder, args.trials, args.limits, args.workers)
        except (NoiseError, kit.KitError, figures.FigureError, ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, (found, _, _) in results.items():
            print(f"{name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in found.items()))
        print(f"wrote {Path(args.folder) / 'scurves.svg'}")
        return 0
    try:
        if not args.netlist or not args.folder:
            raise NoiseError("no netlist or no folder: give --netlist and --folder or run under signoff")
        corner = None
        if args.corner:
            corner = {entry.name: entry for entry in kit.corners(args.limits)}.get(args.corner)
            if corner is None:
                raise NoiseError(f"no corner {args.corner} in {args.limits}")
        header = header_lines(None if corner else args.header, corner, args.seed)
        found, charges, hits = bench(args.folder, args.netlist, header, trials_each=args.trials)
    except (NoiseError, kit.KitError, figures.FigureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for charge, count in zip(charges, hits):
        print(f"at {charge:.2f} e: {count} hits of {args.trials}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if problem := verdict(found):
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


def verdict(found):
    """Why the figures fail the bench, or None."""
    if found["enc_error_pct"] > ERROR_LIMIT_PCT:
        return f"the error of the fitted sigma is {found['enc_error_pct']:.1f} %, above {ERROR_LIMIT_PCT:g} %"
    return None


if __name__ == "__main__":
    sys.exit(main())

"""Transient noise for the front-end: white sources sized at the operating point, the offset that a trial
cannot build from .noise, and the S-curve bench that signoff runs as a command."""

import argparse
import math
import os
import random
import re
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import block, figures, kit, scurve

# the block whose benches and cell the decks use; main's --block sets it
BLOCK = block.Block.at()
INSTANCE = "xdut"

# trrandom holds each Gaussian sample for one step. ngspice's trnoise draws differently on every run whatever
# the seed, so it cannot serve a bench with fixed seeds. A trrandom source keeps its last sample into the next
# operating point, and a reset draws the same samples again, so every source is scaled by noise_on, which
# is zero at the operating point of each trial. A sample left at IN would be a DC current that the loop
# cannot always return.
STEP_S = 10e-9
# the pulse's corners lie half a sample off the samples' boundaries: a corner that falls on a trrandom breakpoint,
# a rounding apart, stopped noisy trials with a timestep too small at four corners of the sign-off in the CI run of
# a6fa943, and the same trial ran through with the pulse 5 ns later
INJECT_AT_S = 0.205e-6
CHARGES, TRIALS = 13, 16
DECISIONS = 96
SPAN_SIGMA = 2.5
EXTENSIONS = 2
LONG_FORM_SEED = 1000
ERROR_LIMIT_PCT = 30.0
FLICKER_LIMIT_E = 1.0
NOISE_FROM_HZ, NOISE_TO_HZ = 1.0, 1e9

# generators of the kit's PSP model that are white; the rest of a device's total is its 1/f noise
WHITE = ("idid", "ididedge", "igig", "igs", "igd", "ibd", "ibs", "rbulk", "rdrain", "rgate", "rjund", "rjuns",
         "rsource", "rwell")
GATE = ("igig", "igs", "igd")
SUPPLIES = ("vdd", "vss", "0", "gnd")

TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_[lh]v_[np]mos)\b", re.IGNORECASE)


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Constants:
    """What the decks share with the benches: Cinj in F, the electron charge in C, and the control lines of
    rest.spice, which run op, fail a latched loop and keep the plot's name in rest."""

    injection_f: float
    charge: float
    rest: tuple


def constants(benches=None):
    """The shared constants, read from constants.spice and rest.spice in the block's benches."""
    benches = Path(benches or BLOCK.benches)
    texts = {}
    for name in ("constants.spice", "rest.spice"):
        try:
            texts[name] = (benches / name).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NoiseError(f"{benches / name}: {error}") from None

    params = {}
    for line in texts["constants.spice"].splitlines():
        if line.lower().startswith(".param"):
            params.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
    values = {}
    for name in ("cinj", "q"):
        values[name] = figures.spice_value(params.get(name, ""))
        if values[name] is None or not values[name] > 0:
            raise NoiseError(f"{benches / 'constants.spice'}: no .param {name} of a positive number")

    control = re.search(r"(?ims)^\.control[ \t]*$(.*?)^\.endc[ \t]*$", texts["rest.spice"])
    lines = [line.rstrip() for line in control[1].splitlines()] if control else []
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    commands = [line.strip() for line in lines]
    if commands[:1] != ["op"] or "quit 1" not in commands or "set rest = $curplot" not in commands:
        raise NoiseError(f"{benches / 'rest.spice'}: no control block that runs op, checks the window with quit 1 "
                         "and sets rest")
    return Constants(values["cinj"], values["q"], tuple(lines))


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


def subcircuit(text, cell=None):
    """The lines of one .subckt block, with continuation lines joined; by default the block's own cell."""
    cell = cell or BLOCK.name
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", joined)
    if not match:
        raise NoiseError(f"no .subckt {cell} in the netlist")
    return match[0].splitlines()


def transistors(text, cell=None):
    cell = cell or BLOCK.name
    found = [Transistor(*match.groups()) for line in subcircuit(text, cell) if (match := TRANSISTOR.match(line.strip()))]
    if not found:
        raise NoiseError(f"no kit transistor in .subckt {cell}")
    return found


def reset_loop(devices, net="IN"):
    """Names of the devices whose channel reaches IN through nets other than the supplies: the steering pair,
    its tail and the devices that hold IN."""
    nets = {net.lower()}
    found = set()
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = {device.drain.lower(), device.source.lower()}
            if device.name not in found and ends & nets:
                found.add(device.name)
                nets |= ends - set(SUPPLIES)
                grown = True
    return found


def random_source(node, step_s=STEP_S):
    """A unit Gaussian sample held for one step."""
    return [f"V{node} {node} 0 dc 0 trrandom(2 {step_s:g} 0 1 0)"]


def noisy_netlist(text, sigmas, cell=None, step_s=STEP_S):
    """The netlist with a white noise current across drain and source of every named transistor, sigmas
    being rms currents of one step in A. Each is a unit trrandom sample scaled by the global node noise_on."""
    cell = cell or BLOCK.name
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


# seeds

def corner_seed(name):
    """A fixed seed of each corner's own, taken from its name, so that no two corners replay one draw."""
    if not name:
        raise NoiseError("no corner name for the seed: give --corner or --seed, or run under signoff")
    return zlib.crc32(name.encode()) % 1_000_000 + 1


def seeded(header, seed):
    lines = [line for line in header if not line.lower().startswith(".option seed")]
    return lines + [f".option seed={seed}"]


# decks

def testbench(netlist, benches=None):
    """The project's testbench with the given netlist in place of the pre-layout one. benches names another
    folder of the block's benches, whose bias stub includes another rendering of the sizes."""
    bench = Path(benches or BLOCK.benches) / "testbench.spice"
    text = bench.read_text()
    include = re.compile(rf"(?im)^\.include\s+\S*{re.escape(BLOCK.name)}_prelayout\.spice\s*$")
    if not include.search(text):
        raise NoiseError(f"{bench} has no .include of the pre-layout netlist to replace")
    text = include.sub(f".include {Path(netlist).resolve()}", text)
    return kit.absolute_includes(text, bench.parent.resolve())


def header_lines(header=None, corner=None):
    """The corner's lines without a seed: signoff's header inlined, or the kit's lines for a corner of the limits file.
    Every deck of the bench gets its seed from seeded."""
    if header:
        try:
            lines = Path(header).read_text().splitlines()
        except OSError as error:
            raise NoiseError(f"{header}: {error}") from None
        if any(line.lower().startswith(".lib") and "_mismatch" in line.lower() for line in lines):
            raise NoiseError(f"{header} loads a mismatch section, and the bench's own seeds would draw another pixel")
        return [line for line in lines if not line.lower().startswith(".option seed")]
    if corner is None:
        raise NoiseError("no header and no corner")
    params = [f".param vdd={corner.vdd:g}"] + [f".param {name}={value}" for name, value in corner.params]
    return kit.header(corner) + params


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
    threshold = BLOCK.benches / "threshold.spice"
    text = threshold.read_text()
    text = re.sub(r"(?im)^\.include\s+testbench\.spice\s*$", lambda _: bench, text)
    body = kit.absolute_includes(text, threshold.parent.resolve()).splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    path = write(folder, "noiseless.spice", "noiseless threshold", header, body)
    return figures.parse(run(folder, path), ["threshold_e"])["threshold_e"]


def transient_gain(folder, header, netlist, charge_e, window_s):
    """OUTA's rise per electron in V for a noiseless injection of charge_e, and the time after the injection at
    which OUTA peaks, which is when a trial at that charge is decided."""
    shared = constants()
    stop = INJECT_AT_S + window_s
    volts = charge_e * shared.charge / shared.injection_f
    body = testbench(netlist).splitlines() + [
        f"Vpulse pulse 0 pwl(0 0 {INJECT_AT_S:g} 0 {INJECT_AT_S + 1e-9:g} {-volts:.6g})",
        ".control",
        *shared.rest,
        f"tran {STEP_S:g} {stop:g}",
        f"meas tran outa_base find v(outa) at={INJECT_AT_S:g}",
        f"meas tran outa_peak max v(outa) from={INJECT_AT_S:g} to={stop:g}",
        f"meas tran peak_s max_at v(outa) from={INJECT_AT_S:g} to={stop:g}",
        "let rise_v = outa_peak - outa_base",
        "let decision_s = peak_s - " + f"{INJECT_AT_S:g}",
        "print rise_v decision_s",
        "quit 0",
        ".endc",
    ]
    path = write(folder, "gain.spice", "transient gain at the threshold", header, body)
    found = figures.parse(run(folder, path), ["rise_v", "decision_s"])
    if not charge_e > 0 or not found["rise_v"] > 0:
        raise NoiseError(f"{path.name}: OUTA rises by {found['rise_v']:g} V for {charge_e:g} e-, so no gain")
    return found["rise_v"] / charge_e, found["decision_s"]


# operating point and .noise

@dataclass(frozen=True)
class Operating:
    """The operating point's sid and sig of each transistor, and squared densities at OUTA on one frequency grid:
    the gain from PULSE, the white and 1/f parts of the front-end's transistors, the white part of the reset loop
    (devices on IN's channel side and the gate generators of devices gated by IN), and .noise's total."""

    sid: dict
    sig: dict
    vdd: float
    ileak: float
    frequency: list
    gain: list
    white: list
    flicker: list
    loop: list
    total: list


def operating(folder, header, netlist, devices, benches=None):
    """sid and sig of every transistor, and OUTA's noise from PULSE split into its parts, in one run."""
    probes = {device.name: device.probe() for device in devices}
    ops = [f"print @{probe}[sid] @{probe}[sig]" for probe in probes.values()]
    body = testbench(netlist, benches).splitlines() + [
        "Vpulse pulse 0 dc 0 ac 1",
        ".control",
        *constants().rest,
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
    points = len(frequency)
    white, flicker, loop = [0.0] * points, [0.0] * points, [0.0] * points
    channel = reset_loop(devices)
    for device, (whole, device_white, gate) in zip(devices, device_noise(folder, probes.values(), points)):
        at_in = device.name in channel
        gated = device.gate.lower() == "in"
        for index in range(points):
            white[index] += device_white[index]
            flicker[index] += max(whole[index] - device_white[index], 0.0)
            loop[index] += device_white[index] if at_in else gate[index] if gated else 0.0
    gain = [row[1] for row in read_columns(Path(folder) / "gain.txt")]
    if len(gain) != points:
        raise NoiseError("the AC and noise sweeps differ in their points")
    return Operating(sid, sig, values["vdd_v"], leakage(header), frequency, gain, white, flicker, loop,
                     [row[1] ** 2 for row in total])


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
    """(whole, white, gate) squared densities at OUTA of each device, from the files that device_vectors wrote;
    gate is the part of white that the gate current generates."""
    gates = [WHITE.index(part) for part in GATE]
    found = []
    for index, probe in enumerate(probes):
        rows = read_columns(Path(folder) / f"noise_{index}.txt", 1 + len(WHITE))
        if len(rows) != points:
            raise NoiseError(f"noise_{index}.txt has {len(rows)} rows, the total {points}")
        found.append(([row[1] ** 2 for row in rows], [sum(value ** 2 for value in row[3::2]) for row in rows],
                      [sum(row[3 + 2 * part] ** 2 for part in gates) for row in rows]))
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


def loop_corner(frequency, gain):
    """The frequency below the peak of PULSE to OUTA where the response has fallen to 1/sqrt(2) of the peak."""
    peak = max(range(len(gain)), key=gain.__getitem__)
    level = gain[peak] / math.sqrt(2)
    for index in range(peak, 0, -1):
        if gain[index - 1] < level <= gain[index]:
            low, high = math.log(frequency[index - 1]), math.log(frequency[index])
            part = (level - gain[index - 1]) / (gain[index] - gain[index - 1])
            return math.exp(low + part * (high - low))
    raise NoiseError("PULSE to OUTA does not fall to 1/sqrt(2) of its peak below the peak, so the loop has no corner")


@dataclass(frozen=True)
class Budget:
    """Noise referred to the injected charge by the transient gain, in electrons.

    stationary is the white noise at OUTA of the sources that the trials carry, built the part of it that the
    trials hold at the decision, and the offset what they miss with the 1/f noise below 1/window."""

    offset_e: float
    expected_e: float
    stationary_e: float
    built_e: float
    above_corner_e: float
    loop_e: float
    loop_corner_hz: float
    flicker_slow_e: float
    flicker_fast_e: float
    whole_e: float
    per_electron_v: float

    @property
    def built_ratio(self):
        return (self.built_e / self.above_corner_e) ** 2


def budget(point, window_s, per_electron_v, built_v2):
    """The offset that a trial cannot build, from .noise and the variance built_v2 that the trials build at OUTA."""
    if not per_electron_v > 0:
        raise NoiseError(f"a transient gain of {per_electron_v!r} V per electron cannot refer the noise")
    if not built_v2 >= 0 or not math.isfinite(built_v2):
        raise NoiseError(f"{built_v2!r} V^2 built by the trials is not a variance")
    cutoff = 1 / window_s
    frequency = point.frequency

    # the sensor leakage's shot noise reaches OUTA through Cinj's transfer over j*2*pi*f*Cinj
    shared = constants()
    shot = [2 * shared.charge * point.ileak * (gain / (2 * math.pi * f * shared.injection_f)) ** 2
            for f, gain in zip(frequency, point.gain)]
    sources = [white + part for white, part in zip(point.white, shot)]
    corner = loop_corner(frequency, point.gain)
    stationary = integral(frequency, sources, NOISE_FROM_HZ, NOISE_TO_HZ)
    above = integral(frequency, sources, corner, NOISE_TO_HZ)
    loop = integral(frequency, [own + part for own, part in zip(point.loop, shot)], NOISE_FROM_HZ, corner)
    flicker_slow = integral(frequency, point.flicker, NOISE_FROM_HZ, cutoff)
    flicker_fast = integral(frequency, point.flicker, cutoff, NOISE_TO_HZ)
    whole = integral(frequency, point.total, NOISE_FROM_HZ, NOISE_TO_HZ)
    missing = max(stationary - built_v2, 0.0)

    def electrons(square):
        return math.sqrt(square) / per_electron_v

    return Budget(electrons(missing + flicker_slow), electrons(max(stationary, built_v2) + flicker_slow),
                  electrons(stationary), electrons(built_v2), electrons(above), electrons(loop), corner,
                  electrons(flicker_slow), electrons(flicker_fast), electrons(whole), per_electron_v)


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
    noisy.parent.mkdir(parents=True, exist_ok=True)
    noisy.write_text(noisy_netlist(Path(netlist).read_text(), sigmas(point, devices, step_s), step_s=step_s))
    return testbench(noisy).splitlines() + [f"Vnoise_on noise_on 0 pwl(0 0 {step_s:g} 0 {2.5 * step_s:g} 1)"]


def trial_testbench(folder, netlist, devices, point, step_s=STEP_S):
    """The noisy testbench with the shot noise of the sensor leakage at IN, as every trial runs it."""
    shot = math.sqrt(2 * constants().charge * point.ileak / (2 * step_s))
    return noisy_testbench(folder, netlist, devices, point, step_s) + [
        *random_source("random_shot", step_s),
        f"Bshot in 0 I = {shot:.6g} * v(noise_on) * v(random_shot)",
    ]


def decisions(folder, header, netlist, devices, point, at_s, count, step_s=STEP_S):
    """OUTA at at_s in each of count noisy trials without a pulse, every trial from the operating point."""
    body = trial_testbench(folder, netlist, devices, point, step_s) + [
        "Vpulse pulse 0 dc 0",
        ".control",
        *constants().rest,
        "let trial = 0",
        f"while trial lt {count}",
        f"  tran {step_s:g} {at_s + 2 * step_s:g}",
        f"  meas tran sample find v(outa) at={at_s:g}",
        "  echo \"decision $&sample\"",
        "  setplot $rest",
        "  let trial = trial + 1",
        "end",
        "quit 0",
        ".endc",
    ]
    path = write(folder, "decision.spice", "OUTA at the decision time without a pulse", header, body)
    return decision_samples(run(folder, path), count, path.name)


def decision_samples(text, count, where):
    samples = []
    for line in text.splitlines():
        if line.startswith("decision"):
            fields = line.split()
            value = figures.spice_value(fields[1]) if len(fields) == 2 else None
            if value is None:
                raise NoiseError(f"{where}: {line.strip()[:80]!r} is not a sample")
            samples.append(value)
    if len(samples) != count:
        raise NoiseError(f"{where}: {len(samples)} samples of OUTA, {count} trials")
    return samples


def variance(samples):
    if len(samples) < 2:
        raise NoiseError(f"{len(samples)} samples give no variance")
    mean = sum(samples) / len(samples)
    return sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)


def trials(folder, header, netlist, devices, point, charge, offsets, window_s, step_s=STEP_S):
    """Hits at one charge, one trial per offset, every trial from the operating point."""
    shared = constants()
    stop = INJECT_AT_S + window_s
    body = trial_testbench(folder, netlist, devices, point, step_s) + [
        f"Vpulse pulse 0 pwl(0 0 {INJECT_AT_S:g} 0 {INJECT_AT_S + 1e-9:g} 0)",
        ".control",
        *shared.rest,
        "let half = v(vdd) / 2",
        "set half = \"$&half\"",
        "let hits = 0",
    ]
    for offset in offsets:
        volts = (charge + offset) * shared.charge / shared.injection_f
        body += [f"alter @vpulse[pwl] = [ 0 0 {INJECT_AT_S:g} 0 {INJECT_AT_S + 1e-9:g} {-volts:.6g} ]",
                 f"tran {step_s:g} {stop:g}",
                 "let low = vecmin(v(outd))",
                 "set low = \"$&low\"",
                 "setplot $rest",
                 "if $low lt $half",
                 "  let hits = hits + 1",
                 "end"]
    body += ["print hits", "quit 0", ".endc"]
    path = write(folder, "trials.spice", f"S-curve trials at {charge:.3f} e", header, body)
    return round(figures.parse(run(folder, path), ["hits"])["hits"])


def draw_offsets(generator, offset_e, count, trials_each):
    return [[generator.gauss(0.0, offset_e) for _ in range(trials_each)] for _ in range(count)]


def extension(charges, fit, span=SPAN_SIGMA, most=CHARGES):
    """Charges beyond the ends, a step of sigma/2 apart and taken on both sides in turn, until both ends lie span
    sigmas from mu; at most most of them."""
    step = fit.sigma / 2
    low, high = min(charges), max(charges)
    added = []
    while len(added) < most and (low > fit.mu - span * fit.sigma or high < fit.mu + span * fit.sigma):
        if low > fit.mu - span * fit.sigma:
            low -= step
            added.append(low)
        if high < fit.mu + span * fit.sigma and len(added) < most:
            high += step
            added.append(high)
    return added


def span_sigma(charges, fit):
    """How far the nearer end of the charges lies from mu, in fitted sigmas."""
    return min(fit.mu - min(charges), max(charges) - fit.mu) / fit.sigma


@dataclass
class Curve:
    charges: list
    hits: list
    trials_each: int

    def fit(self):
        return scurve.fit(self.charges, self.hits, [self.trials_each] * len(self.charges))


def measure(curve, folder, header, seed, netlist, devices, point, charges, offset_e, generator, window_s, workers=1):
    """Add the hits at charges to the curve. Charge number k of the curve runs with seed + 1 + k, so the hits do
    not depend on the workers."""
    first = len(curve.charges)
    offsets = draw_offsets(generator, offset_e, len(charges), curve.trials_each)

    def one(index):
        number = first + index
        return trials(Path(folder) / f"charge_{number}", seeded(header, seed + 1 + number), netlist, devices, point,
                      charges[index], offsets[index], window_s)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        hits = list(pool.map(one, range(len(charges))))
    curve.charges += charges
    curve.hits += hits


def sampled(folder, header, seed, netlist, devices, point, centre, expected_e, offset_e, window_s, trials_each=TRIALS,
            workers=1):
    """The S-curve around centre, a step of expected_e/2 apart, extended until it spans SPAN_SIGMA fitted sigmas on
    both sides or EXTENSIONS passes have run; the offsets come from one generator seeded with seed."""
    generator = random.Random(seed)
    curve = Curve([], [], trials_each)
    measure(curve, folder, header, seed, netlist, devices, point, charges_around(centre, expected_e), offset_e,
            generator, window_s, workers)
    result = curve.fit()
    for _ in range(EXTENSIONS):
        more = extension(curve.charges, result)
        if not more:
            break
        measure(curve, folder, header, seed, netlist, devices, point, more, offset_e, generator, window_s, workers)
        result = curve.fit()
    return curve, result


def bench(folder, netlist, header, seed, window_s=5e-6, trials_each=TRIALS, workers=1):
    """The S-curve at one corner: figures for signoff, with the curve behind them. The decision run takes the seed
    and the charges the seeds after it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = transistors(Path(netlist).read_text())
    centre = noiseless(folder, header, netlist)
    per_electron, decision_s = transient_gain(folder, header, netlist, centre, window_s)
    point = operating(folder, header, netlist, devices)
    samples = decisions(folder / "decision", seeded(header, seed), netlist, devices, point, INJECT_AT_S + decision_s,
                        DECISIONS)
    (folder / "decision.txt").write_text("# OUTA at the decision time, V\n" + "\n".join(f"{value:.9g}" for value in samples) + "\n")
    found = budget(point, window_s, per_electron, variance(samples))
    curve, result = sampled(folder, header, seed, netlist, devices, point, centre, found.expected_e, found.offset_e,
                            window_s, trials_each, workers)

    order = sorted(range(len(curve.charges)), key=curve.charges.__getitem__)
    table = "\n".join(f"{curve.charges[index]:.3f} {curve.hits[index]} {trials_each}" for index in order)
    (folder / "scurve.txt").write_text("# charge_e hits trials\n" + table + "\n")
    return {
        "threshold_e": result.mu, "enc_e": result.sigma, "enc_error_pct": result.sigma_error_pct,
        "threshold_error_e": result.mu_error, "noiseless_e": centre, "threshold_shift_e": result.mu - centre,
        "span_sigma": span_sigma(curve.charges, result), "charges": len(curve.charges),
        "enc_deviation": (result.sigma - found.expected_e) / result.sigma_error,
        "gain_mv_per_e": 1e3 * per_electron, "decision_us": 1e6 * decision_s,
        "offset_e": found.offset_e, "expected_e": found.expected_e, "stationary_e": found.stationary_e,
        "built_e": found.built_e, "built_ratio": found.built_ratio, "above_corner_e": found.above_corner_e,
        "loop_e": found.loop_e, "loop_corner_khz": found.loop_corner_hz / 1e3,
        "flicker_slow_e": found.flicker_slow_e, "flicker_fast_e": found.flicker_fast_e, "whole_noise_e": found.whole_e,
    }, curve


def long_form(netlist, folder, trials_each, limits, workers=2, names=None):
    """The S-curve at the named corners of the limits file, one after another with the charges spread over the
    workers, and an SVG of the curves beside their folders. Its seeds lie LONG_FORM_SEED above the short form's,
    so that the two share no draw."""
    corners = kit.corners(limits)
    if names:
        unknown = sorted(set(names) - {corner.name for corner in corners})
        if unknown:
            raise NoiseError(f"no corner {', '.join(unknown)} in {limits}")
        corners = [corner for corner in corners if corner.name in names]
    results, curves = {}, {}
    for corner in corners:
        found, curve = bench(Path(folder) / corner.name, netlist, header_lines(None, corner),
                             corner_seed(corner.name) + LONG_FORM_SEED,
                             trials_each=trials_each, workers=workers)
        results[corner.name] = found
        curves[corner.name] = (curve.charges, curve.hits, [trials_each] * len(curve.hits), curve.fit())
    scurve.svg(curves, Path(folder) / "scurves.svg")
    return results


def main(argv=None, prog="python3 -m cochargesizer.noise"):
    """The S-curve bench; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="The S-curve of the netlist from noisy transient trials: "
                                     "the short form at one corner, as the sign-off's scurve bench runs it, prints the "
                                     "hits at each charge and the fitted threshold and ENC; --every-corner runs the long "
                                     "form over the corners of the limits file and draws the curves into FOLDER/scurves.svg.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the netlist of the cell (default: $SIGNOFF_NETLIST, which signoff sets for its benches)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="the corner's model lines, from signoff (default: $SIGNOFF_HEADER, which signoff sets; "
                             "--corner replaces it)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="the folder for the decks and logs of the run (default: $SIGNOFF_DIR, which signoff sets)")
    parser.add_argument("--corner", help="a corner of the limits file, whose model lines take the place of --header (default: the corner of --header)")
    parser.add_argument("--block", default=block.DEFAULT, help="the block's folder, whose benches and cell the decks use (default: %(default)s)")
    parser.add_argument("--limits", help="the locked limits file whose corners --corner and --every-corner read (default: signoff/NAME.limits.toml)")
    parser.add_argument("--trials", type=int, default=TRIALS, help="trials at each charge (default: %(default)s)")
    parser.add_argument("--seed", type=int, help="the seed of the run (default: the corner's own)")
    parser.add_argument("--every-corner", action="store_true", help="the long form: run each corner of the limits file in its own subfolder of --folder and plot the curves")
    parser.add_argument("--corners", nargs="+", help="with --every-corner, only these corners (default: every corner of the limits file)")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once, one charge each (default: %(default)s)")
    args = parser.parse_args(argv)
    global BLOCK
    BLOCK = block.Block.at(args.block)
    args.limits = args.limits or str(BLOCK.limits)
    try:
        kit.check_environment()
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.every_corner:
        try:
            if not args.netlist or not args.folder:
                raise NoiseError("give --netlist and --folder")
            results = long_form(args.netlist, args.folder, args.trials, args.limits, args.workers, args.corners)
        except (NoiseError, kit.KitError, figures.FigureError, ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, found in results.items():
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
        name = args.corner or os.environ.get("SIGNOFF_CORNER")
        seed = args.seed if args.seed is not None else corner_seed(name)
        header = header_lines(None if corner else args.header, corner)
        found, curve = bench(args.folder, args.netlist, header, seed, trials_each=args.trials, workers=args.workers)
    except (NoiseError, kit.KitError, figures.FigureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for charge, count in sorted(zip(curve.charges, curve.hits)):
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
    if found["flicker_fast_e"] > FLICKER_LIMIT_E:
        return (f"the 1/f noise above 1/window is {found['flicker_fast_e']:.2f} e-, above {FLICKER_LIMIT_E:g} e-, "
                "and the trials carry no 1/f source")
    return None


if __name__ == "__main__":
    sys.exit(main())

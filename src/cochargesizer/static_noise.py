"""OUTA's noise at rest: the white sources of the noisy transient against .noise, in one band."""

import argparse
import cmath
import math
import resource
import sys
from pathlib import Path

from . import block, figures, kit, noise
from .noise import STEP_S, NoiseError

BAND_FROM_HZ, BAND_TO_HZ = 1e4, 1e7
LIMIT_PCT = 20.0
STUB_INSTANCE = "xbias"

# five half-overlapping segments of 2^16 steps (655 us each at 10 ns) after the settling start
SEGMENT = 2 ** 16
SEGMENTS = 5
SETTLE_S = 40e-6


def record_s(step_s=STEP_S, segment=SEGMENT, segments=SEGMENTS):
    return SETTLE_S + (segments + 1) * segment // 2 * step_s


# spectrum

def fft(values):
    """Radix-2 decimation in time; the length must be a power of two."""
    count = len(values)
    if count < 1 or count & (count - 1):
        raise ValueError(f"an FFT of {count} points: the length must be a power of two")
    data = [complex(value) for value in values]

    swap = 0
    for index in range(1, count):
        bit = count >> 1
        while swap & bit:
            swap ^= bit
            bit >>= 1
        swap |= bit
        if index < swap:
            data[index], data[swap] = data[swap], data[index]

    size = 2
    while size <= count:
        half = size // 2
        twiddles = [cmath.exp(-2j * math.pi * k / size) for k in range(half)]
        for start in range(0, count, size):
            for k, twiddle in enumerate(twiddles):
                top = data[start + k]
                bottom = data[start + half + k] * twiddle
                data[start + k] = top + bottom
                data[start + half + k] = top - bottom
        size *= 2
    return data


def band_power(samples, step_s, low_hz, high_hz, segment=SEGMENT):
    """Mean square of the samples between low_hz and high_hz: Welch's average over half-overlapping segments,
    each with its mean removed and a periodic Hann window."""
    if segment < 8 or segment & (segment - 1):
        raise ValueError(f"a segment of {segment} samples: it must be a power of two of 8 or more")
    if len(samples) < segment:
        raise ValueError(f"{len(samples)} samples are fewer than one segment of {segment}")
    resolution = 1 / (segment * step_s)
    if not 2 * resolution <= low_hz < high_hz <= 1 / (2 * step_s):
        raise ValueError(f"the band {low_hz:g} to {high_hz:g} Hz does not fit between 2 bins ({2 * resolution:g} Hz) "
                         f"and Nyquist ({1 / (2 * step_s):g} Hz)")
    bins = [k for k in range(1, segment // 2) if low_hz <= k * resolution <= high_hz]
    window = [0.5 - 0.5 * math.cos(2 * math.pi * n / segment) for n in range(segment)]
    energy = sum(weight * weight for weight in window)

    powers = []
    for start in range(0, len(samples) - segment + 1, segment // 2):
        chunk = samples[start:start + segment]
        mean = sum(chunk) / segment
        spectrum = fft([(value - mean) * weight for value, weight in zip(chunk, window)])
        powers.append(2 * sum(abs(spectrum[k]) ** 2 for k in bins) / (segment * energy))
    return sum(powers) / len(powers)


def band_rms(samples, step_s, low_hz=BAND_FROM_HZ, high_hz=BAND_TO_HZ, segment=SEGMENT):
    return math.sqrt(band_power(samples, step_s, low_hz, high_hz, segment))


def agrees(measured, reference, limit_pct=LIMIT_PCT):
    if not reference > 0 or not measured >= 0:
        raise ValueError(f"no ratio of {measured!r} to {reference!r}")
    return abs(measured / reference - 1) <= limit_pct / 100


# ngspice data files

def read_columns(path, vectors):
    return noise.read_columns(path, vectors, least=2)


def read_trace(path, step_s):
    """The values of a linearized transient, after a check that they are exactly step_s apart."""
    rows = read_columns(path, 1)
    for index, row in enumerate(rows):
        if abs(row[0] - index * step_s) > 1e-3 * step_s:
            raise NoiseError(f"{path}: row {index + 1} is at {row[0]:g} s, not on the {step_s:g} s grid")
    return [row[1] for row in rows]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# simulations

def rest_noise(folder, header, netlist, low_hz=BAND_FROM_HZ, high_hz=BAND_TO_HZ):
    """OUTA's .noise at rest in the band: {total, white, flicker, pixel_white}, in V^2."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probes = [device.probe() for device in noise.transistors(Path(netlist).read_text())]
    probes += [device.probe(STUB_INSTANCE) for device in noise.transistors(noise.BLOCK.stub.read_text(), "bias_stub")]
    body = noise.testbench(netlist).splitlines() + [
        "Vpulse pulse 0 dc 0 ac 1",
        ".control",
        f"noise v(outa) Vpulse dec 100 {low_hz:g} {high_hz:g} 1",
        "setplot noise1",
        "wrdata noise_total.txt onoise_spectrum",
        *noise.device_vectors(probes),
        "quit 0",
        ".endc",
    ]
    noise.run(folder, noise.write(folder, "rest_noise.spice", "OUTA noise at rest", header, body))

    total = read_columns(folder / "noise_total.txt", 1)
    frequency = [row[0] for row in total]
    square = {"total": [row[1] ** 2 for row in total]}
    whole = [0.0] * len(frequency)
    for name in ("white", "flicker", "pixel_white"):
        square[name] = [0.0] * len(frequency)
    for probe, (device_whole, device_white, _) in zip(probes, noise.device_noise(folder, probes, len(frequency))):
        for point in range(len(frequency)):
            whole[point] += device_whole[point]
            square["white"][point] += device_white[point]
            square["flicker"][point] += device_whole[point] - device_white[point]
            if probe.startswith(f"n.{noise.INSTANCE}."):
                square["pixel_white"][point] += device_white[point]

    # another noise source in the testbench would be missed by the split into devices, so the sum must hold
    for point, (sum_v2, total_v2) in enumerate(zip(whole, square["total"])):
        if abs(sum_v2 - total_v2) > 0.01 * total_v2:
            raise NoiseError(f"at {frequency[point]:g} Hz the transistors add up to {sum_v2:.3g} V^2/Hz, "
                             f"OUTA's total is {total_v2:.3g} V^2/Hz")
    return {name: noise.integral(frequency, density, low_hz, high_hz) for name, density in square.items()}


def rest_transient(folder, header, netlist, step_s=STEP_S, stop_s=None):
    """OUTA of a noisy transient at rest, sampled every step_s, with the white sources sized as the S-curve bench
    sizes them. The sensor leakage's shot source of the trials is left out, because .noise gives Ileak no noise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = noise.transistors(Path(netlist).read_text())
    point = noise.operating(folder, header, netlist, devices)
    stop_s = record_s(step_s) if stop_s is None else stop_s
    body = noise.noisy_testbench(folder, netlist, devices, point, step_s) + [
        "Vpulse pulse 0 dc 0",
        ".control",
        "save v(outa)",
        f"tran {step_s:g} {stop_s:g}",
        "linearize v(outa)",
        "wrdata outa.txt v(outa)",
        "quit 0",
        ".endc",
    ]
    noise.run(folder, noise.write(folder, "rest_transient.spice", "noisy transient at rest", header, body))
    return read_trace(folder / "outa.txt", step_s)


def compare(folder, header, netlist, seed=1):
    """Band rms of OUTA at rest in mV from the transient and from .noise, with the CPU time of each."""
    folder = Path(folder)
    header = noise.seeded(header, seed)

    start = cpu_seconds()
    band = rest_noise(folder / "noise", header, netlist)
    noise_cpu = cpu_seconds() - start

    start = cpu_seconds()
    trace = rest_transient(folder / "transient", header, netlist)
    transient_cpu = cpu_seconds() - start

    settle = round(SETTLE_S / STEP_S)
    if len(trace) < settle + SEGMENT:
        raise NoiseError(f"the transient holds {len(trace)} steps, fewer than {settle + SEGMENT}")
    transient = band_rms(trace[settle:], STEP_S)
    white = math.sqrt(band["total"] - band["flicker"])
    return {"transient_mv": 1e3 * transient, "noise_white_mv": 1e3 * white, "ratio": transient / white,
            "noise_flicker_mv": 1e3 * math.sqrt(max(band["flicker"], 0.0)),
            "noise_total_mv": 1e3 * math.sqrt(band["total"]), "pixel_white_mv": 1e3 * math.sqrt(band["pixel_white"]),
            "noise_cpu_s": noise_cpu, "transient_cpu_s": transient_cpu}


def main(argv=None, prog="python3 -m cochargesizer.static_noise"):
    """The check of the noise sources at rest; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="Compare OUTA's noise at rest in the noisy transient with "
                                     f".noise, in the band {BAND_FROM_HZ / 1e3:g} kHz to {BAND_TO_HZ / 1e6:g} MHz at one corner; they must "
                                     f"agree within {LIMIT_PCT:g} %.")
    parser.add_argument("--block", default=block.DEFAULT, help="the block's folder (default: %(default)s)")
    parser.add_argument("--corner", default="tt", help="a corner of the limits file (default: %(default)s)")
    parser.add_argument("--folder", required=True, help="the folder for the decks and logs of the run")
    parser.add_argument("--netlist", help="the netlist with Cf (default: build/NAME/NAME_prelayout.spice)")
    parser.add_argument("--limits", help="the locked limits file (default: signoff/NAME.limits.toml)")
    parser.add_argument("--seed", type=int, default=1, help="the seed of the transient's noise (default: %(default)s)")
    args = parser.parse_args(argv)
    noise.BLOCK = block.Block.at(args.block)
    args.netlist = args.netlist or str(noise.BLOCK.outputs()["prelayout"])
    args.limits = args.limits or str(noise.BLOCK.limits)
    try:
        kit.check_environment()
        corner = {entry.name: entry for entry in kit.corners(args.limits)}.get(args.corner)
        if corner is None:
            raise NoiseError(f"no corner {args.corner} in {args.limits}")
        if not Path(args.netlist).is_file():
            raise NoiseError(f"{args.netlist}: no such netlist")
        found = compare(args.folder, noise.header_lines(None, corner), args.netlist, args.seed)
    except (NoiseError, kit.KitError, figures.FigureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if not agrees(found["transient_mv"], found["noise_white_mv"]):
        print(f"error: the transient is {100 * (found['ratio'] - 1):+.1f} % off .noise, beyond {LIMIT_PCT:g} %",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

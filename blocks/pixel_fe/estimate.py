"""The front-end's figures of one trial for `cochargesizer size`, from its benches on the pre-layout netlist.

A run that ends in a verdict on the circuit (a latched operating point, a bisection at its bound, a run that does not
converge, a measurement that finds no crossing) gives the figure that says so or none. Only a fault of the tool raises
EstimateError, because the optimiser fails that trial and learns nothing from it.
"""

import copy
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cochargesizer import area, coupling, figures, handmodel, kit, netlist, noise

HERE = Path(__file__).resolve().parent
NAME = HERE.name
WINDOW_S = 5e-6
LOW_E, HIGH_E = 20.0, 620.0

# the re-run points: a corner of the limits file at one end of the leakage range
LEAKS = {"0.05p": "0.05p", "0.5p": "0.5p"}

# the perturbations behind the dispersion's slopes: the trip's offset by the threshold step, M10's current against
# its copy by its width, and IRESET; each large enough that the bisection's 0.6 e- steps stay a few percent of its shift
OFFSET_STEP_V = 0.01
SINK_SCALE = 1.2
RESET_SCALE = 1.2

# the benches and the figures that each gives
FIGURES = {"quiescent": ("current_na", "nf_charge_pa"), "equilibrium": ("crossings",), "gain": ("gain_mv_per_e",),
           "threshold": ("threshold_e",)}
RERUN_BENCHES = ("quiescent", "equilibrium", "gain", "threshold")

# verdicts on the circuit in a deck's output, and what each leaves of the figure
LATCHED = "latched loop"
UPPER = "search ended at its upper bound"
LOWER = "search ended at its lower bound"
DIVERGED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|no convergence|gmin stepping failed|"
                      r"source stepping failed|iteration limit reached")
NO_CROSSING = re.compile(r"(?i)^\s*meas\w*\s+\w+.*failed!|measure\s+\S+\s+failed|error: measure")


class EstimateError(Exception):
    pass


def corner_of(point, corners):
    """The corner and the extra lines of a point: 'tt', or 'ss_cold_0.05p', a corner at one leakage end."""
    if point in corners:
        return corners[point], ()
    name, _, leak = point.rpartition("_")
    if name in corners and leak in LEAKS:
        return corners[name], (f".param ileak={LEAKS[leak]}",)
    raise EstimateError(f"no point {point!r}: a corner of the limits file, or a corner and _0.05p or _0.5p")


def apply(table, values):
    """A copy of the sizes with the point's values, keyed as in sizes.toml; Cf takes the finger length that draws it."""
    chosen = copy.deepcopy(table)
    for key, value in values.items():
        parts = key.split(".")
        entry = chosen
        for part in parts[:-1]:
            entry = entry[part]
        entry[parts[-1]] = value
    if "feedback.cf_ff" in values:
        per_um = coupling.hand_estimate(dict(chosen["feedback"], length_um=1.0))
        chosen["feedback"]["length_um"] = round(chosen["feedback"]["cf_ff"] / per_um, 2)
    return chosen


def seed(table, limits):
    """The hand model's seed of the sizes: the matched devices grown and Cf chosen for 170 e- at tt."""
    bias = handmodel.stub_bias(HERE / "benches" / "bias_stub.spice", table)
    return handmodel.seed(table, bias)


def prepare(table, folder, changed=None):
    """A copy of the benches beside the rendered netlists of the sizes, so that their relative includes find them.
    changed alters the pixel's own netlist only, not the stub's copies, for a mismatch between a device and its copy."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    benches = folder / "blocks" / NAME / "benches"
    shutil.copytree(HERE / "benches", benches)
    nets = folder / "build" / NAME
    nets.mkdir(parents=True)
    pixel = copy.deepcopy(table)
    for name, scale in (changed or {}).items():
        pixel["device"][name]["w"] = round(pixel["device"][name]["w"] * scale, 4)
    text = netlist.render((HERE / f"{NAME}.spice.in").read_text(), pixel, "the trial's sizes")
    (nets / f"{NAME}_prelayout.spice").write_text(netlist.prelayout(text, pixel))
    (nets / f"{NAME}_sizes.spice").write_text(netlist.parameters(table))
    return benches


def verdict(code, text, path):
    """None for a clean run, or the verdict on the circuit; a fault of the tool raises."""
    if code == 0:
        return None
    if LATCHED in text:
        return "latched"
    if UPPER in text:
        return "upper"
    if LOWER in text:
        return "lower"
    if DIVERGED.search(text):
        return "diverged"
    if any(NO_CROSSING.search(line) for line in text.splitlines()):
        return "no crossing"
    errors = [line.strip() for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    raise EstimateError(f"{path}: ngspice exited with {code}" + (f": {errors[0][:160]}" if errors else " and no error line"))


def run(benches, bench, corner, extra, folder, wanted):
    """The figures of one bench, with the verdict on the circuit where it gave none."""
    try:
        code, text = kit.run_deck(benches / f"{bench}.spice", folder, corner, extra)
    except subprocess.TimeoutExpired:
        raise EstimateError(f"{folder}: ngspice ran past 10 minutes") from None
    except (OSError, kit.KitError) as error:
        raise EstimateError(f"{folder}: {error}") from None
    found = verdict(code, text, folder)
    if found == "upper":
        return {wanted[0]: HIGH_E}, found
    if found == "lower":
        return {wanted[0]: LOW_E}, found
    if found:
        return {}, found
    try:
        return figures.parse(text, wanted), None
    except figures.FigureError as error:
        raise EstimateError(f"{folder}: {error}") from None


def noise_point(benches, corner, folder):
    """.noise at rest on the trial's pre-layout netlist, or the verdict on the circuit."""
    header = noise.header_lines(None, corner)
    prelayout = benches.parent.parent.parent / "build" / NAME / f"{NAME}_prelayout.spice"
    try:
        return noise.operating(folder, header, prelayout, noise.transistors(prelayout.read_text()), benches), None
    except noise.NoiseError as error:
        text = str(error)
        if LATCHED in text or DIVERGED.search(text):
            return None, "noise: " + text[:120]
        raise EstimateError(f"{folder}: {text}") from None


def enc(point, gain_mv_per_e):
    """ENC as the scurve bench's expected sigma: the stationary white and shot noise and the 1/f noise below 1/(5 us),
    referred to charge by the gain bench's rise per electron."""
    try:
        found = noise.budget(point, WINDOW_S, gain_mv_per_e * 1e-3, 0.0)
    except noise.NoiseError as error:
        if "has no corner" in str(error):
            return {}, "noise: " + str(error)[:120]
        raise EstimateError(str(error)) from None
    return {"enc_e": found.expected_e, "enc_stationary_e": found.stationary_e, "enc_flicker_slow_e": found.flicker_slow_e}, None


def measure(table, folder, points, workers=1, limits=None):
    """{point: {figure: value}} and {point: [verdicts]} of the sizes at the points, over the given workers."""
    folder = Path(folder)
    corners = {corner.name: corner for corner in kit.corners(limits or f"signoff/{NAME}.limits.toml")}
    try:
        netlist.check_feedback(table["feedback"], "the trial's sizes")
    except netlist.SizeError as error:
        raise EstimateError(str(error)) from None
    base = prepare(table, folder / "base")

    # (point, deck, name of its figure or None for the bench's own, benches, corner, extra lines, run folder, figures)
    jobs = []
    for point in points:
        corner, extra = corner_of(point, corners)
        for bench in RERUN_BENCHES:
            jobs.append((point, bench, None, base, corner, extra, folder / point / bench, FIGURES[bench]))
        if point == "tt":
            sink = prepare(table, folder / "sink", {"M10": SINK_SCALE})
            step = table["bias"]["vth_step_v"] + OFFSET_STEP_V
            ireset = handmodel.stub_bias(HERE / "benches" / "bias_stub.spice", table).ireset * RESET_SCALE
            jobs += [(point, "threshold", "threshold_offset_e", base, corner, extra + (f".param vth_step={step:g}",),
                      folder / point / "offset", ("threshold_e",)),
                     (point, "threshold", "threshold_sink_e", sink, corner, extra, folder / point / "sink", ("threshold_e",)),
                     (point, "threshold", "threshold_reset_e", base, corner, extra + (f".param ireset={ireset:g}",),
                      folder / point / "reset", ("threshold_e",))]

    def one(job):
        point, deck, name, benches, corner, extra, where, wanted = job
        found, said = run(benches, deck, corner, extra, where, wanted)
        return point, name or deck, {name: value for value in found.values()} if name else found, said

    results = {point: {} for point in points}
    notes = {point: [] for point in points}
    with ThreadPoolExecutor(max(1, workers)) as pool:
        # .noise runs beside the benches; only its referral to charge waits for the gain
        rest = pool.submit(noise_point, base, corners["tt"], folder / "tt" / "noise") if "tt" in points else None
        for point, bench, found, said in pool.map(one, jobs):
            results[point].update(found)
            if said:
                notes[point].append(f"{bench}: {said}")
        if rest is not None:
            point, said = rest.result()
            gain = results["tt"].get("gain_mv_per_e")
            if said:
                notes["tt"].append(said)
            elif gain is not None and gain > 0:
                found, said = enc(point, gain)
                results["tt"].update(found)
                notes["tt"] += [said] if said else []
    if "tt" in points:
        results["tt"].update(dispersion(table, results["tt"], corners["tt"]))
        results["tt"]["area_um2"] = area.estimate(table)[2]
    return results, notes


def dispersion(table, found, corner):
    """The hand model's Pelgrom sigmas times the threshold's slopes that the bisections gave at the simulated
    operating point: the trip's offset by the threshold step, M10's current and IRESET each by their scale."""
    wanted = ("threshold_e", "threshold_offset_e", "threshold_sink_e", "threshold_reset_e")
    if any(name not in found for name in wanted) or found["threshold_e"] in (LOW_E, HIGH_E):
        return {}
    if "nf_charge_pa" not in found:
        return {}
    # Mc carries nf's charging current times its squares over Mf's, and M5 that and the leakage
    devices = table["device"]
    sunk = found["nf_charge_pa"] * (devices["Mc"]["w"] / devices["Mc"]["l"]) / (devices["Mf"]["w"] / devices["Mf"]["l"])
    leak = figures.spice_value(dict(corner.params).get("ileak", "")) * 1e12 if "ileak" in dict(corner.params) else 0.0
    sigmas = handmodel.mismatch(table, handmodel.thermal_voltage(corner.temp), sunk / (sunk + leak))
    base = found["threshold_e"]
    offset = (found["threshold_offset_e"] - base) / OFFSET_STEP_V
    sink = (found["threshold_sink_e"] - base) / (SINK_SCALE - 1)
    reset = (found["threshold_reset_e"] - base) / (RESET_SCALE - 1)
    parts = {"offset": offset * sigmas["offset_v"], "mirror": offset * sigmas["mirror_v"], "sink": sink * sigmas["sink"],
             "reset": reset * sigmas["reset"]}
    total = math.sqrt(sum(part ** 2 for part in parts.values()))
    return {"dispersion_e": total, **{f"dispersion_{name}_e": abs(part) for name, part in parts.items()}}

"""Study of the n2 node: the diode-loaded input branch against a current-source load with Miller compensation,
and the diode variant with the steering pair's well on n5.

Renders each variant's pre-layout netlist from the committed sizes, runs the loop, response and threshold
benches at tt, ss_cold and ff_hot, and writes the table of "Pixel front-end history", section "Variants of the n2 stage".
Run from the project's root: python3 study/n2_stage.py [--workers N]. Its figures are pre-layout.
The table is written whole only when every point has its figures: without ngspice, or with a point that failed,
the study says why on stderr, exits 1 and leaves the previous table as it was.
"""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from cochargesizer import files, kit, netlist, runner  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = {"loop": ("peaking_db", "midband_ratio"), "response": ("delay_ns",), "threshold": ("threshold_e",)}
DIODE = "XMd n2 n2 VSS VSS"
SOURCE = "XMd n2 nb0 VSS VSS"

# the ringing miller stage without Cc is nowhere real at tt, so its loop bench refuses it; that refusal is a finding
EXPECTED = {("miller_0f", "tt", "loop"): "no band centre"}


def miller(cc_ff):
    """Md as a current source from a copy of itself at the stub's current into n2, and Cc from OUTA to n2."""
    def change(text, table):
        if DIODE not in text:
            raise SystemExit("the template no longer holds the diode Md that this study replaces")
        md = table["device"]["Md"]
        lines = ["* study only: Md's gate line, a copy of Md at the current into n2, and the Miller capacitor",
                 f"XB0 nb0 nb0 VSS VSS sg13_lv_nmos w={md['w']:g}u l={md['l']:g}u ng=1",
                 "IB0 VDD nb0 {ishift}"]
        if cc_ff:
            lines.append(f"Cc OUTA n2 {cc_ff:g}f")
        head, end, tail = text.replace(DIODE, SOURCE).rpartition(".ends")
        return head + "\n".join(lines) + "\n" + end + tail
    return change


def pair_well_on_n5(text, table):
    """The diode variant with the steering pair's well on n5 instead of VDD."""
    for device in ("XM5 IN VCASB n5", "XM7 nf OUTA n5"):
        if f"{device} VDD " not in text:
            raise SystemExit(f"the template no longer holds {device} in the VDD well")
        text = text.replace(f"{device} VDD ", f"{device} n5 ")
    return text


VARIANTS = {"diode": lambda text, table: text, "diode_well_n5": pair_well_on_n5,
            "miller_0f": miller(0), "miller_2f": miller(2), "miller_5f": miller(5)}


def prepare(name, folder, table, template):
    """A copy of the benches beside the variant's netlists, so that their relative includes find them."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(ROOT / "blocks/pixel_fe/benches", folder / "blocks/pixel_fe/benches")
    nets = folder / "build/pixel_fe"
    nets.mkdir(parents=True)
    text = netlist.prelayout(netlist.render(template, table), table)
    (nets / "pixel_fe_prelayout.spice").write_text(VARIANTS[name](text, table))
    (nets / "pixel_fe_sizes.spice").write_text(netlist.parameters(table))


def run(job):
    name, corner, bench, base = job
    folder = base / name / "runs" / corner.name / bench
    try:
        return name, corner.name, bench, runner.run(runner.Job(base / name / f"blocks/pixel_fe/benches/{bench}.spice", corner, folder, BENCHES[bench])), ""
    except (runner.RunError, kit.KitError) as error:
        return name, corner.name, bench, None, str(error) or type(error).__name__


def main(argv=None, prog="python3 study/n2_stage.py"):
    """The study; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="Study of the n2 node: render each variant's pre-layout "
                                     f"netlist, run the {', '.join(BENCHES)} benches at {', '.join(CORNERS)} and rewrite "
                                     "the table, only when every point has its figures.")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once (default: %(default)s)")
    parser.add_argument("--out", default=str(ROOT / "runs/study_n2"),
                        help="the folder for the variants' netlists, benches and runs, emptied first (default: %(default)s)")
    parser.add_argument("--table", default=str(ROOT / "study/n2_stage.rst"), help="the table to rewrite (default: %(default)s)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error(f"--workers needs at least 1, not {args.workers}")
    if shutil.which("ngspice") is None:
        print(f"n2_stage: ngspice is not on PATH; no run started and {args.table} is left as it was", file=sys.stderr)
        return 1
    try:
        corners = {corner.name: corner for corner in kit.corners(ROOT / "signoff/pixel_fe.limits.toml")}
    except kit.KitError as error:
        print(f"n2_stage: {error}; no run started and {args.table} is left as it was", file=sys.stderr)
        return 1
    table = netlist.read_sizes(ROOT / "blocks/pixel_fe/sizes.toml")
    template = (ROOT / "blocks/pixel_fe/pixel_fe.spice.in").read_text()
    base = Path(args.out)
    for name in VARIANTS:
        prepare(name, base / name, table, template)
    jobs = [(name, corners[corner], bench, base) for name in VARIANTS for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(args.workers) as pool:
        found = {(name, corner, bench): (values, note) for name, corner, bench, values, note in pool.map(run, jobs)}

    def refused(point, note):
        return point in EXPECTED and EXPECTED[point] in note

    failed = [f"{' '.join(point)}: {note}" for point, (values, note) in found.items() if values is None and not refused(point, note)]
    if failed:
        for line in failed:
            print(f"failed: {line}", file=sys.stderr)
        print(f"n2_stage: {len(failed)} of {len(found)} runs failed; {args.table} is left as it was", file=sys.stderr)
        return 1

    rows = [("peaking (dB)", "loop", "peaking_db", "{:.2f}", 1), ("band centre over Cinj/Cf", "loop", "midband_ratio", "{:.2f}", 1),
            ("600 e- to OUTD at VDD/2 (ns)", "response", "delay_ns", "{:.0f}", 1), ("noiseless threshold (e-)", "threshold", "threshold_e", "{:.0f}", 1)]
    out = ["..", f"   generated by study/n2_stage.py from the committed sizes; do not edit", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Corner"]
    out += [f"     - {name}" for name in VARIANTS]
    for label, bench, key, form, scale in rows:
        for corner in CORNERS:
            out += [f"   * - {label}", f"     - {corner}"]
            for name in VARIANTS:
                values, note = found[(name, corner, bench)]
                out.append(f"     - {EXPECTED[name, corner, bench]}" if values is None else f"     - {form.format(values[key] * scale)}")
    files.replace(args.table, "\n".join(out) + "\n")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

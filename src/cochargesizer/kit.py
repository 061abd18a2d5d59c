"""Access to the process kit: paths, the ngspice start-up file and corner model lines."""

import os
import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
# the device types of a sizes file: the kit model, its least width and its least length in um, from the kit's PCell rules
TYPES = {"nmos": ("sg13_lv_nmos", 0.15, 0.13), "pmos": ("sg13_lv_pmos", 0.15, 0.13),
         "hv_nmos": ("sg13_hv_nmos", 0.30, 0.45)}
MODELS = tuple(model for model, _, _ in TYPES.values())
MIN_WIDTH_UM = TYPES["nmos"][1]
MIN_LENGTH_UM = TYPES["nmos"][2]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()


def check_environment():
    """The kit that the environment's PDK names, which must be this tool's; an unset or empty PDK means it.
    Every entry point calls this first, so that a shell set up for another kit is refused by name."""
    named = os.environ.get("PDK", "")
    if named not in ("", KIT):
        raise KitError(f"PDK={named} names a kit this tool does not know: it runs only on {KIT}; set PDK={KIT}")
    return KIT


def root(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: this tool knows only {KIT}")
    check_environment()
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    path = Path(base) / kit
    if not (path / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"{path} holds no ngspice models")
    return path


def models_folder(kit=KIT):
    return root(kit) / "libs.tech" / "ngspice" / "models"


def corner_sections(kit=KIT, library="cornerMOSlv.lib"):
    """The section names of a corner library of the kit's MOS models, such as mos_tt and mos_ss_mismatch."""
    text = (models_folder(kit) / library).read_text()
    return re.findall(r"(?im)^\.lib\s+(\w+)\s*$", text)


def corner_lines(process, mismatch=False, kit=KIT):
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r}")
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    lines = []
    for library in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        if section not in corner_sections(kit, library):
            raise KitError(f"{library} has no section {section}")
        lines.append(f".lib {models_folder(kit) / library} {section}")
    return lines


def prepare_folder(folder, kit=KIT):
    """Copy the kit's .spiceinit beside a deck; returns the environment that ngspice needs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(root(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return dict(os.environ, PDK=kit, PDK_ROOT=str(root(kit).parent))


def read_toml(path, error=KitError, hint=""):
    """A TOML file as a table; a missing or unreadable file raises error, a missing one with the hint."""
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise error(f"{path}: no such file{hint}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as failure:
        raise error(f"{path}: {failure}") from None


def corners(limits_path):
    """The corners of a locked limits file."""
    table = read_toml(limits_path)
    root(table.get("kit", ""))
    found = []
    for entry in table.get("corner", []):
        if entry.get("process") not in PROCESSES:
            raise KitError(f"corner {entry.get('name')!r} has no known process")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            tuple(entry.get("params", {}).items())))
    if not found:
        raise KitError(f"{limits_path} names no corner")
    return found


def header(corner, mismatch=False, kit=KIT):
    lines = corner_lines(corner.process, mismatch, kit) + [f".temp {corner.temp:g}"]
    return lines


def absolute_includes(text, folder):
    """The deck's own relative .include lines made absolute, so that a copy runs from any folder."""
    def whole(match):
        path = Path(match[2])
        return match[1] + str(path if path.is_absolute() else (Path(folder) / path).resolve())

    return re.sub(r"(?im)^(\.include\s+['\"]?)([^'\"\s]+)", whole, text)


def write_deck(deck, folder, corner, extra=(), kit=KIT, mismatch=False):
    """A copy of a deck for one corner in its own folder: models and temperature first, the corner's parameters after the deck's defaults."""
    deck = Path(deck)
    try:
        lines = absolute_includes(deck.read_text(), deck.parent.resolve()).splitlines()
    except OSError as error:
        raise KitError(f"{deck}: {error}") from None
    if not lines or lines[0].startswith("."):
        raise KitError(f"{deck} has no title line")
    params = [f".param vdd={corner.vdd:g}"] + [f".param {name}={value}" for name, value in corner.params]
    control = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), len(lines))
    body = lines[1:control] + params + list(extra) + lines[control:]
    path = Path(folder) / deck.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([lines[0], *header(corner, mismatch, kit), *body]) + "\n")
    return path


def run_deck(deck, folder, corner, extra=(), minutes=10, kit=KIT, mismatch=False):
    """Run one deck at one corner in its own folder with one thread; returns (exit code, log text).
    A run past its minutes raises subprocess.TimeoutExpired."""
    return run_written(write_deck(deck, folder, corner, extra, kit, mismatch), minutes, kit)


def run_written(path, minutes=10, kit=KIT):
    """Run a deck already written in its folder with one thread; returns (exit code, log text) and keeps the log beside it."""
    import subprocess

    folder = Path(path).parent
    environment = prepare_folder(folder, kit)
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", Path(path).name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=minutes * 60)
    text = done.stdout + done.stderr
    (folder / (Path(path).stem + ".log")).write_text(text)
    return done.returncode, text

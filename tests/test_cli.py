"""The cochargesizer command: a subcommand for every step, each with its own help under the name that runs it, and
every module and study script still runnable on its own under the name that its help shows."""

import argparse
import os
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

from cochargesizer import cli

OUTPUTS = ("pixel_fe.spice", "pixel_fe_prelayout.spice", "pixel_fe_sizes.spice")

# the programs that run each step without the cochargesizer command, as their help names them
OWN = {
    "netlist": ["-m", "cochargesizer.netlist"],
    "layout": ["-m", "cochargesizer.layout"],
    "handmodel": ["-m", "cochargesizer.handmodel"],
    "area": ["-m", "cochargesizer.area"],
    "scurve": ["-m", "cochargesizer.noise"],
    "scurve-fit": ["-m", "cochargesizer.scurve"],
    "mc": ["-m", "cochargesizer.mc"],
    "static-noise": ["-m", "cochargesizer.static_noise"],
    "coupling": ["-m", "cochargesizer.coupling"],
    "size": ["-m", "cochargesizer.optimise"],
    "study": ["study/n2_stage.py"],
}


def python(*argv):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, *argv], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def parsers_of(monkeypatch, argv):
    """Every parser that cli.main builds and parses with on argv, and the code that it exits with."""
    seen = []
    parse = argparse.ArgumentParser.parse_args

    def recording(self, *args, **kwargs):
        seen.append(self)
        return parse(self, *args, **kwargs)

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", recording)
    with pytest.raises(SystemExit) as done:
        cli.main(argv)
    return seen, done.value.code


def undescribed(parser):
    """The options of a parser without a help text, and those with a default that the help does not give."""
    found = []
    for action in parser._actions:
        name = "/".join(action.option_strings) or action.dest
        if not (action.help or "").strip() or action.help == argparse.SUPPRESS:
            found.append(f"{name}: no help")
        elif action.default not in (None, False, argparse.SUPPRESS) and "default" not in action.help:
            found.append(f"{name}: its default {action.default!r} is not in its help")
    return found


def test_every_step_has_a_subcommand():
    assert set(cli.COMMANDS) == set(OWN)


@pytest.mark.parametrize("name", cli.COMMANDS)
def test_help_describes_every_option(monkeypatch, capsys, name):
    seen, code = parsers_of(monkeypatch, [name, "--help"])
    assert code == 0
    parser = seen[-1]
    assert parser.prog == f"cochargesizer {name}"
    assert parser.description
    assert undescribed(parser) == []
    assert capsys.readouterr().out.startswith(f"usage: cochargesizer {name} ")


@pytest.mark.parametrize("name", cli.COMMANDS)
def test_help_of_the_command_exits_0(name):
    done = python("-m", "cochargesizer", name, "--help")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"usage: cochargesizer {name} ")
    assert done.stderr == ""


@pytest.mark.parametrize("name", cli.COMMANDS)
def test_each_step_keeps_its_own_program(name):
    """python3 -m cochargesizer.X and python3 study/n2_stage.py still run, and their help names them so."""
    done = python(*OWN[name], "--help")
    assert done.returncode == 0, done.stderr
    shown = " ".join(OWN[name])
    assert done.stdout.startswith(f"usage: python3 {shown} "), done.stdout.splitlines()[0]


def test_help_of_the_layout_figures_describes_every_option(monkeypatch, capsys):
    import importlib.util

    spec = importlib.util.spec_from_file_location("layout_figures", ROOT / "study/layout_figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    seen = []
    parse = argparse.ArgumentParser.parse_args
    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", lambda self, *args: seen.append(self) or parse(self, *args))
    with pytest.raises(SystemExit) as done:
        module.main(["--help"])
    assert done.value.code == 0
    assert seen[-1].prog == "python3 study/layout_figures.py"
    assert undescribed(seen[-1]) == []


def test_top_level_help_lists_every_subcommand(monkeypatch, capsys):
    seen, code = parsers_of(monkeypatch, ["--help"])
    assert code == 0
    assert seen[-1].prog == "cochargesizer"
    assert undescribed(seen[-1]) == []
    out = capsys.readouterr().out
    for name, (_, about) in cli.COMMANDS.items():
        assert f"  {name} " in out and about in out


def test_unknown_subcommand_fails():
    done = python("-m", "cochargesizer", "netlists")
    assert done.returncode != 0
    assert "unknown subcommand 'netlists'" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("argv", [[], ["--out", "build"]])
def test_no_subcommand_fails(argv):
    done = python("-m", "cochargesizer", *argv)
    assert done.returncode != 0
    assert done.stderr.startswith("usage: cochargesizer SUBCOMMAND")


def test_netlist_through_the_command_writes_into_out(tmp_path):
    done = python("-m", "cochargesizer", "netlist", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(OUTPUTS)
    assert done.stdout.splitlines() == [f"wrote {tmp_path / name}" for name in OUTPUTS]
    assert (tmp_path / "pixel_fe.spice").read_text().startswith("* pixel front-end")


def test_runner_is_no_command():
    done = python("-m", "cochargesizer.runner", "--help")
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1 and "library" in done.stderr


def test_console_script_is_the_command():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    assert project["scripts"] == {"cochargesizer": "cochargesizer.cli:main"}

# ==============================================================================
# test_kit.py          kit folder, sign-off corners and tool environments
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from cuttap import kit, ngspice
from cuttap.errors import CuttapError
from cuttap.layout import magic

COMMANDS = {
    "size": ["size", "specs/ref3tap.toml", "--sizing", "{tmp}/out.toml", "--out", "{tmp}/out.spice", "--build", "{tmp}/build"],
    "tile": ["tile", "ref3tap", "--build", "{tmp}/build"],
    "mux":  ["mux", "--inputs", "3", "--sizing", "{tmp}/out.toml", "--out", "{tmp}/out.spice", "--build", "{tmp}/build"],
}


def environment_with(root, tmp_path):
    environment = os.environ.copy()
    if root == "unset":
        environment.pop("PDK_ROOT", None)
    elif root == "empty":
        environment["PDK_ROOT"] = ""
    elif root == "missing":
        environment["PDK_ROOT"] = str(tmp_path / "nowhere")
    else:
        (tmp_path / "bare").mkdir()
        environment["PDK_ROOT"] = str(tmp_path / "bare")
    return environment


@pytest.mark.parametrize("command", sorted(COMMANDS))
@pytest.mark.parametrize("root", ["unset", "empty", "missing", "no kit"])
def test_command_stops_at_once_without_the_kit(tmp_path, command, root):
    arguments = [item.format(tmp=tmp_path) for item in COMMANDS[command]]
    done = subprocess.run([sys.executable, "-m", "cuttap", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=environment_with(root, tmp_path), timeout=120)
    assert done.returncode == 2
    assert "PDK_ROOT" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "build").exists() and not (tmp_path / "out.toml").exists()


def test_no_folder_of_a_machine_in_the_package():
    for path in (ROOT / "cuttap").rglob("*.py"):
        assert "/opt/" not in path.read_text(), path


@pytest.fixture
def linked_root(tmp_path, monkeypatch):
    """PDK_ROOT through a link, and the folder it resolves to."""
    link = tmp_path / "kits"
    link.symlink_to(kit.pdk_root())
    monkeypatch.setenv("PDK_ROOT", str(link))
    return str(Path(link).resolve())


def watch(module, monkeypatch):
    """The command line and environment of the next tool run, which stops."""
    seen = {}

    def fake_run(command, **options):
        seen["command"], seen["env"] = command, options["env"]
        raise CuttapError("stopped after the environment was seen")

    monkeypatch.setattr(module.subprocess, "run", fake_run)
    return seen


def test_resolved_root_goes_to_ngspice(tmp_path, monkeypatch, linked_root):
    seen = watch(ngspice, monkeypatch)
    with pytest.raises(CuttapError, match="stopped"):
        ngspice.run("* empty\n.end\n", tmp_path / "run")
    assert seen["env"]["PDK_ROOT"] == linked_root


def test_resolved_root_goes_to_magic(tmp_path, monkeypatch, linked_root):
    seen = watch(magic, monkeypatch)
    script = tmp_path / "empty.tcl"
    script.write_text("quit -noprompt\n")
    with pytest.raises(CuttapError, match="stopped"):
        magic.run(script, tmp_path, "sky130", "empty.log")
    assert seen["env"]["PDK_ROOT"] == linked_root
    command = seen["command"]
    assert command[command.index("-rcfile") + 1].startswith(linked_root)


def test_unknown_kit_is_refused():
    with pytest.raises(CuttapError, match="nokit"):
        kit.kit_folder("nokit")


# ------------------------------------------------------------------------------
# Sign-off corners
# ------------------------------------------------------------------------------

def included(lines):
    return [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include ")]


@pytest.mark.parametrize("corner, fet, passive", [
    ("tt",       "tt", None),
    ("ss_rhigh", "ss", "high"),
    ("ff_rlow",  "ff", "low"),
    ("sf",       "sf", None),
    ("fs",       "fs", None),
])
def test_corner_takes_its_fet_and_passive_files(corner, fet, passive):
    names = [path.name for path in included(kit.corner_lines("sky130", corner))]
    assert f"parameters_fet_{fet}.spice" in names
    if passive:
        assert {f"parameters_res_{passive}.spice", f"parameters_cap_{passive}.spice",
                f"res_{passive}__cap_{passive}.spice"} <= set(names)
        assert not any("_nom" in name or "typical" in name for name in names)
    else:
        assert {"parameters_res_nom.spice", "parameters_cap_nom.spice",
                "res_typical__cap_typical.spice"} <= set(names)
        assert not any("high" in name or "low" in name for name in names)


@pytest.mark.parametrize("corner", sorted(kit.CORNERS))
def test_every_corner_file_is_in_the_kit(corner):
    paths = included(kit.corner_lines("sky130", corner))
    assert len(paths) > 10
    assert [path for path in paths if not path.is_absolute() or not path.is_file()] == []


def test_unknown_corner_is_refused():
    with pytest.raises(CuttapError, match="corner: unknown corner 'ss'"):
        kit.corner_lines("sky130", "ss")


def test_corner_without_the_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CuttapError, match="PDK_ROOT: kit sky130 is not installed"):
        kit.corner_lines("sky130", "tt")


def test_corner_of_an_unknown_kit_fails():
    with pytest.raises(CuttapError, match="nokit"):
        kit.corner_lines("nokit", "tt")

# ==============================================================================
# kit.py          process kit names, models and paths
# ==============================================================================

import os
import re
from pathlib import Path

from cuttap.errors import CuttapError

KITS = {"sky130": "sky130A"}

PREFIX = "sky130_fd_pr__"

MODELS = {
    "nfet_g5v0d10v5":    "mosfet",
    "pfet_g5v0d10v5":    "mosfet",
    "res_xhigh_po_0p69": "resistor",
    "cap_mim_m3_1":      "capacitor",
}


def check_kit(name, where="kit"):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise CuttapError(f"{where}: unknown kit '{name}' (known: {known})")
    return name


def full_name(model):
    return PREFIX + model


def pdk_root():
    """The kit folder from the environment; the tool knows no default."""
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise CuttapError("PDK_ROOT: not set; set it to the folder that holds the kit, such as sky130A")
    root = Path(value).resolve()
    if not root.is_dir():
        raise CuttapError(f"PDK_ROOT: no folder at {value}")
    return root


def environment(kit_name):
    """Environment of a kit tool, with the PDK_ROOT that the tool resolved."""
    kit_folder(kit_name)
    return os.environ | {"PDK_ROOT": str(pdk_root())}


def kit_folder(kit):
    folder = pdk_root() / KITS[check_kit(kit)]
    if not folder.is_dir():
        raise CuttapError(f"PDK_ROOT: kit {kit} is not installed at {folder}")
    return folder


def model_library(kit):
    library = kit_folder(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise CuttapError(f"PDK_ROOT: no model library at {library}")
    return library


def magic_rc(kit):
    rc = kit_folder(kit) / "libs.tech" / "magic" / f"{KITS[kit]}.magicrc"
    if not rc.is_file():
        raise CuttapError(f"PDK_ROOT: no Magic start-up file at {rc}")
    return rc


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
# The kit scales each mismatch term by 1/sqrt(w l) with w and l in um, so the
# coefficients below are in V um for a threshold and in 1 um for a resistor.

MISMATCH_PARAMETERS = {
    "nfet_g5v0d10v5":    "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5":    "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
    "res_xhigh_po_0p69": "sw_mm_sky130_fd_pr__res_xhigh_po",
}

RESISTOR_WIDTH = {"res_xhigh_po_0p69": 0.69}


def pelgrom(kit_name):
    path = kit_folder(kit_name) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CuttapError(f"PDK_ROOT: {path}: can't be read ({error.strerror})")
    coefficients = {}
    for model, parameter in MISMATCH_PARAMETERS.items():
        match = re.search(rf"^\+\s*{parameter}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise CuttapError(f"PDK_ROOT: {path}: no mismatch parameter {parameter}")
        try:
            coefficients[model] = float(match[1])
        except ValueError:
            raise CuttapError(f"PDK_ROOT: {path}: {parameter}: unreadable value {match[1]!r}")
    return coefficients


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The sign-off corners: a transistor corner of the kit's library, with the
# passives moved to their high or low corner where named.

CORNERS = {
    "tt":       ("tt", None),
    "ss_rhigh": ("ss", "high"),
    "ff_rlow":  ("ff", "low"),
    "sf":       ("sf", None),
    "fs":       ("fs", None),
}


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("nom", "high", "low")


def corner_lines(kit_name, corner):
    """Model lines of one sign-off corner."""
    if corner not in CORNERS:
        raise CuttapError(f"corner: unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    section, passives = CORNERS[corner]
    return process_lines(kit_name, section, passives or "nom")


def process_lines(kit_name, section, passives="nom"):
    """Model lines of a transistor corner of the kit's library, with its
    resistor and capacitor files swapped for the passive corner, which may
    cross it (ss transistors with low passives)."""
    if section not in PROCESSES:
        raise CuttapError(f"corner: unknown process '{section}' (known: {', '.join(PROCESSES)})")
    if passives not in PASSIVES:
        raise CuttapError(f"corner: unknown passive corner '{passives}' (known: {', '.join(PASSIVES)})")
    library = model_library(kit_name)
    passives = None if passives == "nom" else passives
    found = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", library.read_text(), re.MULTILINE | re.DOTALL)
    if not found:
        raise CuttapError(f"PDK_ROOT: {library}: no section {section}")
    lines = []
    for line in found[1].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if passives:
            line = line.replace("_res_nom", f"_res_{passives}").replace("_cap_nom", f"_cap_{passives}")
            line = line.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
        if line.startswith(".include "):
            line = f".include {library.parent / line.split(None, 1)[1]}"
        lines.append(line)
    return lines

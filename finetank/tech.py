"""SKY130 layout technology numbers for the DCO generator, read from the kit's Magic tech file.

Rule values are taken from the Magic DRC section (lines ending in ``"... (rule.id)"``), keyed by
the rule id in parentheses; GDS layers from ``calma`` lines.  Drawing code takes numbers from here.
"""
from __future__ import annotations

import functools
import os
import re
from pathlib import Path

MAGIC_TECH = "libs.tech/magic/sky130A.tech"
GRID = 0.005
# the smallest W step Magic's MOS generator draws: asked for 0.715 um it draws 0.72 (measured), so a
# device's W moves in steps of two grid units
DEVICE_W_STEP = 2 * GRID
# LVS: relative slop allowed on a device's W and L (the kit's netgen setup allows 0.01); the layout is
# on GRID and its netlist gives exact sizes, so one step on the widest merged device (0.01 in ~55 um,
# 2e-4) must still be a property error
LVS_SIZE_TOL = 1e-6

# Magic paint type names used by the generator
LAYERS = {"li": "locali", "m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4",
          "m5": "metal5", "rm5": "rmetal5", "psd": "psubdiff", "psc": "psubdiffcont", "nsd": "nsubdiff",
          "mcon": "viali", "v1": "via1", "v2": "via2", "v3": "via3", "v4": "via4"}
# via type between metal k and k+1, and the metal on each side
VIAS = {("li", "m1"): "mcon", ("m1", "m2"): "v1", ("m2", "m3"): "v2", ("m3", "m4"): "v3",
        ("m4", "m5"): "v4"}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]

# rule id (as written in the tech file) -> our key
_RULE_IDS = {"li.1": "li_w", "met1.1": "m1_w", "met1.2": "m1_s", "met2.1": "m2_w", "met2.2": "m2_s",
             "met3.1": "m3_w", "met3.2": "m3_s", "met4.1": "m4_w", "met4.2": "m4_s", "met5.1": "m5_w",
             "met5.2": "m5_s", "mcon.1": "mcon_w", "via.1a + 2 * via.4a": "v1_w",
             "via2.1a + 2 * via2.4": "v2_w", "via3.1 + 2 * via3.4": "v3_w",
             "via4.1 + 2 * via4.4": "v4_w", "capm.2a": "capm_s", "capm.1": "capm_w",
             "licon.1": "psc_w"}


class KitError(RuntimeError):
    """$PDK_ROOT or $PDK does not name a process kit."""


def kit_problem(name: str, environ=os.environ) -> str | None:
    """Why the kit `name` cannot be used: $PDK_ROOT unset, no kit folder $PDK_ROOT/<name> holding
    libs.tech, or $PDK set to another kit; None when it can."""
    if not environ.get("PDK_ROOT"):
        return "$PDK_ROOT is not set (the folder that holds the process kits)"
    root = Path(environ["PDK_ROOT"])
    if not root.is_dir():
        return f"$PDK_ROOT={root} is not a folder"
    if not (root / name / "libs.tech").is_dir():
        kits = sorted(p.parent.name for p in root.glob("*/libs.tech"))
        return (f"kit {name!r} not found under $PDK_ROOT={root} (kits there: "
                f"{', '.join(kits) if kits else 'none'})")
    if environ.get("PDK") and environ["PDK"] != name:
        return f"$PDK={environ['PDK']} names another kit than {name!r}"
    return None


def pdk_dir() -> Path:
    """$PDK_ROOT/$PDK: the kit every tool of the flow reads (the only place that resolves it)."""
    if not os.environ.get("PDK"):
        raise KitError("$PDK is not set (the process kit's folder name under $PDK_ROOT)")
    problem = kit_problem(os.environ["PDK"])
    if problem:
        raise KitError(problem)
    return Path(os.environ["PDK_ROOT"]) / os.environ["PDK"]


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


@functools.lru_cache(maxsize=None)
def rules() -> dict:
    """Rule values in um parsed from the Magic tech file DRC section."""
    text = (pdk_dir() / MAGIC_TECH).read_text().splitlines()
    out = {}
    for line in text:
        m = re.match(r'^\s*(width|spacing)\s+.*?\s(\d+)\s+(?:touching_\w+\s+)?"[^"]*\((.+?)\)"', line)
        if m and m.group(3) in _RULE_IDS and _RULE_IDS[m.group(3)] not in out:
            out[_RULE_IDS[m.group(3)]] = int(m.group(2)) / 1000.0
    missing = set(_RULE_IDS.values()) - set(out)
    if missing:
        raise KeyError(f"rules not found in {MAGIC_TECH}: {sorted(missing)}")
    return out


def via_size(lo: str, hi: str) -> float:
    """Drawn size of a via (contact box) between two adjacent metals, with a little margin."""
    r = rules()
    key = {"mcon": "mcon_w", "v1": "v1_w", "v2": "v2_w", "v3": "v3_w", "v4": "v4_w"}[VIAS[(lo, hi)]]
    return snap(r[key] + (0.0 if key == "v4_w" else 0.04))


def pad_size(layer: str) -> float:
    """Metal landing pad around a via (meets width and min-area rules)."""
    return {"li": 0.4, "m1": 0.5, "m2": 0.5, "m3": 0.52, "m4": 0.52, "m5": 1.8}[layer]


@functools.lru_cache(maxsize=None)
def gds_layers() -> dict:
    out = {}
    for line in (pdk_dir() / MAGIC_TECH).read_text().splitlines():
        tok = line.split()
        if len(tok) == 4 and tok[0] == "calma" and tok[2].isdigit() and tok[1] not in out:
            out[tok[1]] = (int(tok[2]), int(tok[3]))
    return out


# GDS layers used by the layout checks (cif names in the tech file)
GDS_CIF = {"tap": "TAP", "diff": "DIFF", "met1": "MET1", "li": "LI", "met5": "MET5", "psdm": "PSDM"}


def gds(name: str) -> tuple:
    """(layer, datatype) of a layer the checks read; a layer the tech file does not give is an
    error naming the file and the layer (a check must never read an empty layer as a clean one)."""
    cif = GDS_CIF[name]
    layers = gds_layers()
    if cif not in layers:
        raise KeyError(f"{name}: no 'calma {cif} <layer> <datatype>' line in {pdk_dir() / MAGIC_TECH}")
    return layers[cif]

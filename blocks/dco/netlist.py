"""Render the DCO netlist (Jinja2, blocks/dco/templates) from a sizing dict.

`render_dut(sizing, view)`: view 'sim' instantiates the spiral's lumped model, view 'lvs' the
spiral cell's LVS view (two met5 resistors, as Magic extracts the rm5-marked track).
"""
from __future__ import annotations

import copy
from pathlib import Path

import yaml

from finetank import netlist as shared
from finetank.devices import spiral as sp

HERE = Path(__file__).resolve().parent
TEMPLATES = HERE / "templates"
PARAMS = HERE / "params.yaml"
SPIRAL_NAME = "spiral_lumped"
SD_LEN = 0.29   # um, source/drain diffusion length of a contacted finger (Magic gencell: ad = 0.29 W)


def env():
    return shared.env(TEMPLATES)


def load_params(path: Path = PARAMS) -> dict:
    with open(path) as fh:
        return yaml.safe_load(fh)


def spiral_geom(sizing: dict) -> sp.SpiralGeom:
    s = sizing["spiral"]
    return sp.SpiralGeom(turns=int(s["turns"]), width=float(s["width"]),
                         spacing=float(s["spacing"]), outer=float(s["outer"]))


def unit_tables(sizing: dict) -> tuple[list, list]:
    """Per-bit multiplicities; a sizing may override them (used by planted faults)."""
    c, f = sizing["coarse"], sizing["fine"]
    cu = c.get("units") or [{"mim_m": 2 ** i, "sw_m": 2 ** i} for i in range(c["bits"])]
    fu = f.get("units") or [{"m": 2 ** j} for j in range(f["bits"])]
    return cu, fu


def spiral_lvs(sizing: dict) -> dict:
    """w/l of the rm5 marker patch that makes each spiral half extract as res_generic_m5."""
    g = spiral_geom(sizing)
    rm5 = sp.polygons(g)["rm5"][0]
    # the patch spans the track (w = track width) and is short along it (l)
    w = round(max(rm5[2] - rm5[0], rm5[3] - rm5[1]), 3)
    l = round(min(rm5[2] - rm5[0], rm5[3] - rm5[1]), 3)
    return {"w": w, "l": l}


def f_model(sizing: dict) -> float:
    """Frequency the spiral's lumped model is evaluated at (skin effect), Hz: design data."""
    return float(sizing["spiral"]["f_model"])


def spiral_model(sizing: dict):
    return sp.model(spiral_geom(sizing), f_model(sizing))


def spiral_subckt(sizing: dict) -> str:
    return sp.render_subckt(spiral_geom(sizing), f_model(sizing), name=SPIRAL_NAME)


def render_dut(sizing: dict, view: str = "sim", with_spiral: bool = True,
               with_pair: bool = True) -> str:
    if view not in ("sim", "lvs"):
        raise ValueError(f"view must be 'sim' or 'lvs', got {view!r}")
    cu, fu = unit_tables(sizing)
    ctx = copy.deepcopy(sizing)
    ctx.update(sd=SD_LEN, view=view, with_spiral=with_spiral, with_pair=with_pair, coarse_units=cu, fine_units=fu, spiral_name=SPIRAL_NAME)
    if view == "sim":
        ctx["spiral_subckt"] = spiral_subckt(sizing)
    else:
        ctx["spiral_lvs"] = spiral_lvs(sizing)
    return env().get_template("dco.spice.j2").render(**ctx)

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
# the kit's fixed-width res_xhigh_po cells (Magic draws only these), um -> name suffix
XHIGH_FIXED = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
SD_LEN = 0.29   # um, source/drain diffusion length of a contacted finger (Magic gencell: ad = 0.29 W)


def env():
    return shared.env(TEMPLATES)


def load_params(path: Path = PARAMS) -> dict:
    with open(path) as fh:
        return yaml.safe_load(fh)


def xhigh_device(w: float) -> str:
    """The kit's fixed-width res_xhigh_po cell of width w (um)."""
    for ww, suf in XHIGH_FIXED.items():
        if abs(w - ww) < 1e-6:
            return f"sky130_fd_pr__res_xhigh_po_{suf}"
    raise ValueError(f"res_xhigh_po width {w} um has no fixed-width cell; use one of {list(XHIGH_FIXED)}")


def spiral_geom(sizing: dict) -> sp.SpiralGeom:
    s = sizing["spiral"]
    return sp.SpiralGeom(turns=int(s["turns"]), width=float(s["width"]),
                         spacing=float(s["spacing"]), outer=float(s["outer"]))


def unit_tables(sizing: dict) -> tuple[list, list]:
    """Per-bit multiplicities: binary (2^i units per bit) unless the sizing lists them (coarse.units,
    fine.units)."""
    c, f = sizing["coarse"], sizing["fine"]
    cu = c.get("units") or [{"mim_m": 2 ** i, "sw_m": 2 ** i} for i in range(c["bits"])]
    rbw = c["rbias_w"]
    if len(rbw) != c["bits"]:
        raise ValueError(f"{PARAMS}: coarse.rbias_w needs one width per bit ({c['bits']}), got {rbw}")
    cu = [dict(u, rb_dev=u.get("rb_dev", xhigh_device(rbw[i]))) for i, u in enumerate(cu)]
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
    ctx.update(sd=SD_LEN, view=view, with_spiral=with_spiral, with_pair=with_pair, coarse_units=cu, fine_units=fu, spiral_name=SPIRAL_NAME,
               rs_dev=xhigh_device(sizing["bias"]["rs_w"]), rf_dev=xhigh_device(sizing["filter"]["r_w"]))
    if view == "sim":
        ctx["spiral_subckt"] = spiral_subckt(sizing)
    else:
        ctx["spiral_lvs"] = spiral_lvs(sizing)
    return env().get_template("dco.spice.j2").render(**ctx)

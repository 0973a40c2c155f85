"""Run the layout flow: draw (Magic Tcl), extract, DRC (Magic + KLayout), LVS (netgen), checks."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path

from finetank import netlist, tech
from . import checks, top
from .probe import rcfile

ROOT = Path(__file__).resolve().parents[2]


def default_sizing() -> Path:
    b = ROOT / "build" / "sizing.yaml"
    return b if b.exists() else netlist.PARAMS


def magic_script(cv, cell="dco") -> str:
    return cv.tcl(cell) + f"""
select top cell
writeall force
extract path ext
extract all
ext2spice lvs
ext2spice -p ext -o {cell}_lvs.spice
ext2spice cthresh 0
ext2spice -p ext -o {cell}_pex.spice
gds write {cell}.gds
lef write {cell}.lef
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set n [drc list count total]
set fh [open drc_magic.txt w]
puts $fh "TOTAL $n"
foreach {{msg boxes}} [drc listall why] {{ puts $fh "[llength $boxes]\\t$msg\\t[lindex $boxes 0]" }}
close $fh
quit -noprompt
"""


def rc_script(cv, cell="dco") -> str:
    """Resistance + capacitance extraction of the resistance view (spiral -> port pads, see
    top.draw). Flattened first: extresist only ties its networks to devices in the same cell.
    The spiral itself is left to its lumped model (its R_s includes the met4 underpasses)."""
    return cv.tcl(cell) + f"""
select top cell
writeall force
flatten {cell}_rc
load {cell}_rc
select top cell
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {cell}_rc.spice
quit -noprompt
"""


def rc_extract(sizing: dict, out: Path, cell="dco", **draw_kw) -> Path:
    """Draw the resistance view into out/rc, extract R and C; returns the flat RC netlist."""
    d = out / "rc"
    d.mkdir(parents=True, exist_ok=True)
    cv = top.draw(sizing, d, spiral_ports_only=True, **draw_kw)
    (d / "rc.tcl").write_text(rc_script(cv, cell))
    r = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), "rc.tcl"], d, timeout=600)
    (d / "magic.log").write_text(r.stdout + r.stderr)
    net = d / f"{cell}_rc.spice"
    if r.returncode != 0 or not net.exists():
        raise RuntimeError(f"RC extraction failed (magic exit {r.returncode}); see {d / 'magic.log'}")
    return net


def run(cmd, cwd, timeout=300, env=None):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)


def klayout_drc(out: Path, cell="dco") -> dict:
    deck = tech.pdk_dir() / "libs.tech/klayout/drc/sky130A_mr.drc"
    rep = out / "drc_klayout.lyrdb"
    if rep.exists():
        rep.unlink()
    r = run(["klayout", "-b", "-r", str(deck), "-rd", f"input={out / (cell + '.gds')}",
             "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
             "-rd", "floating_met=1", "-rd", f"top_cell={cell}", "-rd", "thr=2"], out, timeout=600)
    res = checks.count_lyrdb(rep) if rep.exists() else {"total": -1, "categories": {}, "error": r.stderr[-2000:]}
    dens = tech.pdk_dir() / "libs.tech/klayout/drc/met_min_ca_density.lydrc"
    drep = out / "density.lyrdb"
    if dens.exists():
        run(["klayout", "-b", "-r", str(dens), "-rd", f"input={out / (cell + '.gds')}",
             "-rd", f"report={drep}", "-rd", f"top_cell={cell}"], out, timeout=300)
        res["density_report_only"] = checks.count_lyrdb(drep) if drep.exists() else None
    return res


def netgen_lvs(out: Path, cell="dco") -> dict:
    setup = tech.pdk_dir() / "libs.tech/netgen/sky130A_setup.tcl"
    r = run(["netgen", "-batch", "lvs", f"{cell}_lvs.spice {cell}", f"{cell}_ref.spice {cell}",
             str(setup), "lvs.out", "-json"], out, timeout=300)
    return checks.parse_netgen((out / "lvs.out").read_text() if (out / "lvs.out").exists() else r.stdout)


def main_flow(sizing_path: Path, out: Path, fault: str | None = None, guard_ring=True, shield=True,
              log=print) -> dict:
    t0 = time.time()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    sizing = netlist.load_params(sizing_path)

    def step(msg):
        log(f"[{time.time() - t0:6.1f}s] {msg}")

    step(f"draw (sizing {sizing_path}, fault {fault})")
    cv = top.draw(sizing, out, guard_ring=guard_ring, shield=shield, fault=fault)
    (out / "dco.tcl").write_text(magic_script(cv))
    (out / "dco_ref.spice").write_text(top.ref_netlist(sizing))
    step("magic: draw, extract, gds, lef, drc(full)")
    r = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), "dco.tcl"], out, timeout=600)
    (out / "magic.log").write_text(r.stdout + r.stderr)
    step("magic: resistance view (spiral as port pads), flat R+C extraction")
    try:
        rc_net, rc_err = rc_extract(sizing, out, guard_ring=guard_ring, shield=shield, fault=fault), None
    except RuntimeError as e:      # recorded in the summary; finetank.pex fails without the RC netlist
        rc_net, rc_err = None, str(e)
        step(f"resistance view NOT extracted: {e}")
    drc_m = checks.parse_magic_drc(out / "drc_magic.txt")
    (out / "drc_magic.json").write_text(json.dumps(drc_m, indent=1))
    step(f"magic DRC total {drc_m['total']}")
    drc_k = klayout_drc(out)
    (out / "drc_klayout.json").write_text(json.dumps(drc_k, indent=1))
    step(f"klayout DRC total {drc_k['total']}")
    lvs = netgen_lvs(out)
    (out / "lvs.json").write_text(json.dumps(lvs, indent=1))
    step(f"netgen LVS pass={lvs['pass']} ({lvs['detail']})")
    (out / "notes.json").write_text(json.dumps(cv.notes, indent=1, default=list))
    lc = checks.layout_check(out / "dco.gds", cv.notes)
    (out / "layout_check.json").write_text(json.dumps(lc, indent=1))
    step(f"layout check guard_ring={lc['guard_ring']['pass']} shield={lc['shield']['pass']}")
    bb = checks.gds_bbox(out / "dco.gds")
    area = {"width_um": round(bb[2] - bb[0], 3), "height_um": round(bb[3] - bb[1], 3)}
    area["area_um2"] = round(area["width_um"] * area["height_um"], 1)
    (out / "area.json").write_text(json.dumps(area, indent=1))
    png = render_png(out)
    step(f"area {area['width_um']} x {area['height_um']} um; png {png}")
    from ..kit import kit as _kit
    tb = cv.notes.get("tank_bus", {})
    bus_ohm = (_kit().rsh["met4"] * tb["length_um"] / tb["width_um"]) if tb else None
    summary = {"tank_bus_end_to_end_ohm": None if bus_ohm is None else round(bus_ohm, 3),
               "tank_bus": tb, "density_report_only": drc_k.get("density_report_only"),
               "drc_magic": drc_m["total"], "drc_klayout": drc_k["total"], "lvs_pass": lvs["pass"],
               "lvs_detail": lvs["detail"], "guard_ring": lc["guard_ring"]["pass"],
               "shield": lc["shield"]["pass"], **area, "fault": fault,
               "rc_netlist": rc_net and str(rc_net.relative_to(out)), "rc_error": rc_err, "seconds": round(time.time() - t0, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1))
    step("done")
    return summary


def render_png(out: Path):
    py = os.environ.get("PYTHON_EXE")
    script = Path(__file__).with_name("render_png.py")
    cmd = [py, str(script), str(out / "dco.gds"), str(out / "dco.png")] if py else \
        ["klayout", "-zz", "-r", str(script), "-rd", f"gds={out / 'dco.gds'}", "-rd", f"png={out / 'dco.png'}"]
    r = run(cmd, out, timeout=120)
    return "ok" if (out / "dco.png").exists() and r.returncode == 0 else f"failed: {r.stderr[-300:]}"

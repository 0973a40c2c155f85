"""The shared layout flow of a block: its generator draws (Magic Tcl written by Python) and returns
the netlist it draws; Magic extracts (LVS and C-only PEX netlists), writes GDS and LEF and runs its
full DRC; KLayout runs the kit's deck; netgen compares the extraction with the generator's netlist;
the block's own geometric checks (guard ring, shield, ...) run on the GDS; an optional resistance
view is extracted with R and C (extresist). LVS also holds the interface (the .subckt port order of
the reference and of the extraction is the spec's pin list) and the finger count (nf unfolded, MOS W
critical in parallel). Summary -> <out>/summary.json.

python -m finetank.layout --block NAME [--sizing FILE] [--out DIR]
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from finetank import tech, tools
from . import checks
from .canvas import Canvas
from .probe import rcfile


@dataclass
class Drawn:
    """What a block's layout generator returns: the drawing, the netlist it draws (the LVS
    reference), the top cell's name, and notes (block boxes) for the geometric checks."""
    canvas: Canvas
    netlist: str
    cell: str
    notes: dict = field(default_factory=dict)


def magic_script(cv, cell, drc: bool = True, port_order=None) -> str:
    """port_order: the .subckt port order of the extraction (Canvas.tcl)."""
    return cv.tcl(cell, port_order) + (f"""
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
""" + (f"""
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
""" if drc else "") + """quit -noprompt
""")


def rc_script(cv, cell, port_order=None) -> str:
    """Resistance + capacitance extraction of the resistance view (spiral -> port pads, see
    top.draw). Flattened first: extresist only ties its networks to devices in the same cell.
    The spiral itself is left to its lumped model (its R_s includes the met4 underpasses)."""
    return cv.tcl(cell, port_order) + f"""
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


def rc_extract(blk, sizing: dict, out: Path, port_order=None, **draw_kw) -> Path:
    """Draw the block's resistance view into out/rc, extract R and C; returns the flat RC netlist.
    port_order: the .subckt port order (Canvas.tcl)."""
    d = out / "rc"
    remove_outputs(out, "rc")
    d.mkdir(parents=True)
    dr = blk.hook("layout")(blk, sizing, d, rc_view=True, **draw_kw)
    cell = dr.cell
    (d / "rc.tcl").write_text(rc_script(dr.canvas, cell, port_order))
    r = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), "rc.tcl"], d, timeout=600)
    (d / "magic.log").write_text(r.stdout + r.stderr)
    net = d / f"{cell}_rc.spice"
    if r.returncode != 0 or not net.exists():
        raise RuntimeError(f"RC extraction failed (magic exit {r.returncode}); see {d / 'magic.log'}")
    return net


def run(cmd, cwd, timeout=300, env=None):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)


# what each stage of main_flow writes in its folder ({cell}: the top cell); each is deleted before
# its stage runs, so that no output of an earlier run is read as this run's
OUTPUTS = {
    "flow": ["summary.json", "notes.json", "layout_check.json", "drc_magic.json", "drc_klayout.json"],
    "magic": ["{cell}.tcl", "{cell}_ref.spice", "{cell}.gds", "{cell}.lef", "{cell}_lvs.spice",
              "{cell}_pex.spice", "drc_magic.txt", "magic.log", "ext", "*.mag"],
    "rc": ["rc"],
    "klayout": ["drc_klayout.lyrdb", "density.lyrdb"],
    "lvs": ["lvs.out", "lvs.json", "lvs_setup.tcl", "{cell}_lvs_nf.spice", "{cell}_ref_nf.spice"],
    "png": ["{cell}.png"],
}


def remove_outputs(out: Path, stage: str, cell: str = "") -> list[str]:
    """Delete what `stage` (a key of OUTPUTS) writes in out (files, folders, glob patterns);
    returns the names deleted."""
    gone = []
    for pat in OUTPUTS[stage]:
        for p in sorted(Path(out).glob(pat.format(cell=cell))):
            shutil.rmtree(p) if p.is_dir() else p.unlink()
            gone.append(p.name)
    return gone


def tool_error(tool: str, r, log: Path | None = None) -> str | None:
    """A non-zero exit of a tool as the error the summary records (None: exit 0)."""
    if r.returncode == 0:
        return None
    return f"{tool} exit {r.returncode}" + (f"; see {log}" if log else f": {(r.stdout + r.stderr)[-300:]}")


def klayout_drc(out: Path, cell) -> dict:
    """The kit's KLayout deck on out/<cell>.gds -> out/drc_klayout.lyrdb, counted. A non-zero exit
    of KLayout is no count (None), whatever the report holds: the error names it. The density
    report (report only, no verdict) beside it."""
    deck = tech.pdk_dir() / "libs.tech/klayout/drc/sky130A_mr.drc"
    rep = out / "drc_klayout.lyrdb"
    remove_outputs(out, "klayout")
    r = run(["klayout", "-b", "-r", str(deck), "-rd", f"input={out / (cell + '.gds')}",
             "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
             "-rd", "floating_met=1", "-rd", f"top_cell={cell}", "-rd", "thr=2"], out, timeout=600)
    res = checks.count_lyrdb(rep)
    err = tool_error("klayout", r)
    if err:
        res = {"total": None, "categories": res["categories"],
               "error": f"{rep}: not counted, {err}" + (f" ({res['error']})" if "error" in res else "")}
    elif res["total"] is None:
        res["error"] += f" (klayout exit {r.returncode}: {r.stderr[-500:]})"
    dens = tech.pdk_dir() / "libs.tech/klayout/drc/met_min_ca_density.lydrc"
    drep = out / "density.lyrdb"
    if dens.exists():
        run(["klayout", "-b", "-r", str(dens), "-rd", f"input={out / (cell + '.gds')}",
             "-rd", f"report={drep}", "-rd", f"top_cell={cell}"], out, timeout=300)
        res["density_report_only"] = checks.count_lyrdb(drep) if drep.exists() else None
    return res


def _each_device(devs: list, prop: str) -> list[str]:
    """Tcl: `property "-circuitN dev" <prop>` for each of devs present in either circuit."""
    return [f"foreach dev {{{' '.join(devs)}}} {{", "  foreach c {1 2} {",
            "    if {[lsearch [cells list -all -circuit$c] $dev] >= 0} {",
            f'      property "-circuit$c $dev" {prop}', "    }", "  }", "}"]


def lvs_setup(out: Path, ref_netlist: str) -> Path:
    """The kit's netgen setup, then every kit device the reference netlist names held to its exact
    drawn size: the kit's setup lets W and L differ by 1 %, which hides a device drawn one 5 nm grid
    step off (0.7 % of a 0.71 um finger; far less once parallel fingers are summed). And every MOS
    device it names held to its finger count: the kit adds the W of parallel fingers ({w add}), so
    two fingers of W/2 pass as one of W; {w critical} merges only fingers of one W and compares their
    number (M). Tighter than the kit, never looser: no rule is waived."""
    import re
    kit = tech.pdk_dir() / "libs.tech/netgen/sky130A_setup.tcl"
    devs = sorted(set(re.findall(r"\b(sky130_fd_pr__\w+)", ref_netlist)))
    mos = [d for d in devs if checks.is_mos(d)]
    tol = " ".join(f"{{{p} {tech.LVS_SIZE_TOL:g}}}" for p in ("w", "l"))
    body = [f"source {kit}", "# fine-tank: exact device sizes (finetank.layout.flow.lvs_setup)",
            *_each_device(devs, f"tolerance {tol}")]
    if mos:
        body += ["# fine-tank: MOS fingers merge only at one W; their number is compared",
                 *_each_device(mos, "parallel {w critical}")]
    p = out / "lvs_setup.tcl"
    p.write_text("\n".join(body + [""]))
    return p


def unfolded(src: Path) -> Path:
    """A copy of a netlist beside it (<stem>_nf.spice) with every MOS device of nf fingers written
    as nf devices of W/nf (checks.normalise_fingers): what netgen reads. The original is kept."""
    text, _ = checks.normalise_fingers(src.read_text(), str(src))
    dst = src.with_name(f"{src.stem}_nf.spice")
    dst.write_text(text)
    return dst


def run_netgen(out: Path, cell: str, layout: Path, ref: Path) -> dict:
    """netgen with lvs_setup on two netlists in out (layout = circuit 1); its report -> lvs.out."""
    setup = lvs_setup(out, ref.read_text())
    rep = out / "lvs.out"
    if rep.exists():
        rep.unlink()                  # never judge a report left by an earlier run
    r = run([tools.exe("netgen"), "-batch", "lvs", f"{layout.name} {cell}", f"{ref.name} {cell}",
             str(setup), rep.name, "-json"], out, timeout=300)
    if not rep.exists():              # what netgen printed is not its report: no verdict
        ng = checks.parse_netgen("", str(rep))
        ng["detail"] += f" ({rep} missing; netgen exit {r.returncode}: {(r.stdout + r.stderr)[-300:]})"
        return ng
    return checks.parse_netgen(rep.read_text(), str(rep))


def netgen_lvs(out: Path, cell: str, pins: list) -> dict:
    """The LVS stage on out/<cell>_lvs.spice (extracted) and out/<cell>_ref.spice (reference): the
    port check against pins (the spec's pin list, in order), then netgen on the finger-unfolded
    copies. checks.lvs_verdict: it passes only when both do."""
    out = Path(out)
    ref, ext = out / f"{cell}_ref.spice", out / f"{cell}_lvs.spice"
    ports = checks.port_check({"reference": ref, "extracted": ext}, cell, pins)
    missing = [str(p) for p in (ext, ref) if not p.exists()]
    if missing:
        ng = checks.parse_netgen("")
        ng["detail"] += f" (netgen not run: {', '.join(missing)} missing)"
    else:
        ng = run_netgen(out, cell, unfolded(ext), unfolded(ref))
    return checks.lvs_verdict(ng, ports)


def lvs_stage(blk, out: Path, cell: str) -> dict:
    """The LVS stage of the block's layout in out (netgen_lvs against the spec's pin list) ->
    out/lvs.json; also what re-judges a generated view edited after the flow (a fault's mutator)."""
    lvs = netgen_lvs(Path(out), cell, blk.spec.pin_names())
    (Path(out) / "lvs.json").write_text(json.dumps(lvs, indent=1))
    return lvs


def lvs_summary(lvs: dict) -> dict:
    """The summary's LVS entries: the verdict (lvs_pass, lvs_kind, lvs_detail), netgen's own and the
    port check's."""
    return {"lvs_pass": lvs["pass"], "lvs_detail": lvs["detail"], "lvs_kind": lvs["kind"],
            "lvs_netgen": lvs["netgen"], "lvs_ports": {k: lvs["ports"][k] for k in ("pass", "detail")}}


def drc_stage(out: Path, cell: str, drc: bool, magic_err: str | None) -> tuple[dict, dict]:
    """Magic's DRC report (written by the Magic run) and KLayout's deck on the GDS -> drc_*.json.
    Not run (drc=False), or Magic exited non-zero: no count in either tool (None), the error says why."""
    if not drc:                      # not run: no number, never a pass
        return ({"total": None, "rules": {}, "error": "DRC not run"},
                {"total": None, "categories": {}, "error": "DRC not run"})
    if magic_err:
        drc_m = {"total": None, "rules": {}, "error": f"{out / 'drc_magic.txt'} not read: {magic_err}"}
        drc_k = {"total": None, "categories": {}, "error": f"{out / 'drc_klayout.lyrdb'} not made: {magic_err}"}
    else:
        drc_m, drc_k = checks.parse_magic_drc(out / "drc_magic.txt"), klayout_drc(out, cell)
    (out / "drc_magic.json").write_text(json.dumps(drc_m, indent=1))
    (out / "drc_klayout.json").write_text(json.dumps(drc_k, indent=1))
    return drc_m, drc_k


def lvs_after_magic(blk, out: Path, cell: str, magic_err: str | None) -> dict:
    """The LVS stage (lvs_stage) when Magic exited 0; else no verdict (kind 'no result'): the
    extraction of a failed run is not judged (the port check still runs) -> out/lvs.json."""
    if not magic_err:
        return lvs_stage(blk, out, cell)
    ng = checks.parse_netgen("", str(out / "lvs.out"))
    ng["detail"] += f" (netgen not run: {magic_err})"
    ports = checks.port_check({"reference": out / f"{cell}_ref.spice", "extracted": out / f"{cell}_lvs.spice"},
                              cell, blk.spec.pin_names())
    lvs = checks.lvs_verdict(ng, ports)
    (out / "lvs.json").write_text(json.dumps(lvs, indent=1))
    return lvs


def gds_stage(blk, out: Path, cell: str, notes: dict, magic_err: str | None, errors: dict) -> tuple[dict, dict]:
    """The block's geometric checks and the bounding box on out/<cell>.gds -> layout_check.json.
    Magic exited non-zero or wrote no GDS: neither is judged (no checks, NaN sides) and errors['gds']
    says why."""
    gds = out / f"{cell}.gds"
    why = magic_err or (None if gds.exists() else f"{gds} missing")
    if why:
        errors["gds"] = f"geometric checks and area not judged: {why}"
        lc, bb = {}, (0.0, 0.0, float("nan"), float("nan"))
    else:
        lc = blk.hook("layout_checks")(blk, gds, notes) if blk.has("layout_checks") else {}
        bb = checks.gds_bbox(gds, cell)
    (out / "layout_check.json").write_text(json.dumps(lc, indent=1))
    area = {"width_um": round(bb[2] - bb[0], 3), "height_um": round(bb[3] - bb[1], 3)}
    area["area_um2"] = round(area["width_um"] * area["height_um"], 1)
    return lc, area


def main_flow(blk, sizing_path: Path, out: Path, log=print, rc: bool = True, drc: bool = True,
              **draw_kw) -> dict:
    """draw_kw go to the block's generator (e.g. guard_ring=False for a check's own test); rc=False
    skips the resistance view (a run that needs DRC, LVS and the C-only extraction alone).
    The extraction's ports are written in the spec's pin order, and LVS holds both netlists to it.
    Every output of an earlier run is deleted before the stage that writes it; a non-zero exit of
    Magic is recorded (summary['errors']['magic']) and nothing it made is judged. The summary records
    the commit the run started at (finetank.datasheet.commit; git failing is an error, before any
    stage runs)."""
    import yaml
    from finetank.datasheet import commit
    run_commit = commit()
    t0 = time.time()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    remove_outputs(out, "flow")
    sizing = yaml.safe_load(Path(sizing_path).read_text())

    def step(msg):
        log(f"[{time.time() - t0:6.1f}s] {msg}")

    pins = blk.spec.pin_names()
    step(f"draw {blk.name} (sizing {sizing_path}" + "".join(f", {k}={v}" for k, v in draw_kw.items()) + ")")
    dr = blk.hook("layout")(blk, sizing, out, **draw_kw)
    cell = dr.cell
    for stage in ("magic", "rc", "klayout", "lvs", "png"):     # rc: also when this run makes none
        remove_outputs(out, stage, cell)
    (out / f"{cell}.tcl").write_text(magic_script(dr.canvas, cell, drc, pins))
    (out / f"{cell}_ref.spice").write_text(dr.netlist)
    step("magic: draw, extract, gds, lef, drc(full)")
    r = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), f"{cell}.tcl"], out, timeout=600)
    (out / "magic.log").write_text(r.stdout + r.stderr)
    magic_err = tool_error("magic", r, out / "magic.log")
    errors = {"magic": magic_err} if magic_err else {}
    rc_net, rc_err = None, None
    if rc and getattr(blk.mod, "RC_VIEW", False):
        step("magic: resistance view, flat R+C extraction")
        try:
            rc_net = rc_extract(blk, sizing, out, pins, **draw_kw)
        except RuntimeError as e:      # recorded in the summary; the extraction stage fails without it
            rc_err = str(e)
            step(f"resistance view NOT extracted: {e}")
    drc_m, drc_k = drc_stage(out, cell, drc, magic_err)
    step(f"magic DRC total {drc_m['total']}; klayout DRC total {drc_k['total']}")
    lvs = lvs_after_magic(blk, out, cell, magic_err)
    step(f"LVS pass={lvs['pass']} kind={lvs['kind']} ({lvs['detail']})")
    notes = {**dr.canvas.notes, **dr.notes}
    (out / "notes.json").write_text(json.dumps(notes, indent=1, default=list))
    lc, area = gds_stage(blk, out, cell, notes, magic_err, errors)
    step("layout checks " + ", ".join(f"{k}={v['pass']}" for k, v in lc.items()))
    png = render_png(out, cell)
    step(f"area {area['width_um']} x {area['height_um']} um; png {png}")
    summary = {"block": blk.name, "cell": cell, "commit": run_commit, "errors": errors,
               "drc_magic": drc_m["total"], "drc_magic_rules": drc_m["rules"],
               "drc_klayout": drc_k["total"], "drc_klayout_rules": drc_k["categories"],
               "drc_errors": {k: d["error"] for k, d in (("magic", drc_m), ("klayout", drc_k)) if "error" in d},
               "lvs_report": str(out / "lvs.out"),
               "density_report_only": drc_k.get("density_report_only"),
               **lvs_summary(lvs),
               "checks": {k: bool(v["pass"]) for k, v in lc.items()},
               "check_counts": {k: v["count"] for k, v in lc.items()}, **area,
               "rc_netlist": rc_net and str(rc_net.relative_to(out)), "rc_error": rc_err,
               "notes": {k: v for k, v in notes.items() if isinstance(v, (int, float, str, dict))},
               "seconds": round(time.time() - t0, 1)}
    (out / "summary.json").write_text(json.dumps(summary, indent=1, default=list))
    step("done")
    return summary


def clean(summary: dict) -> bool:
    """Zero DRC in both tools, an LVS match, every geometric check present, and no stage error
    (a tool that exited non-zero, a GDS not judged)."""
    return (summary["drc_magic"] == 0 and summary["drc_klayout"] == 0 and summary["lvs_pass"] is True
            and all(summary["checks"].values()) and summary["rc_error"] is None and not summary["errors"])


def render_png(out: Path, cell: str):
    py = os.environ.get("PYTHON_EXE")
    script = Path(__file__).with_name("render_png.py")
    gds, png = out / f"{cell}.gds", out / f"{cell}.png"
    cmd = [py, str(script), str(gds), str(png)] if py else \
        ["klayout", "-zz", "-nc", "-rx", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"png={png}"]
    r = run(cmd, out, timeout=120)
    return "ok" if png.exists() and r.returncode == 0 else f"failed: {r.stderr[-300:]}"

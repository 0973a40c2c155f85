"""A block's datasheet, generated (Markdown + small PNG plots): datasheet.md and img/ in the folder
given by --out (CI's datasheet stage: build/<block>/datasheet/), else in docs/<block>/ (the committed
copy, written from a clean run's build). From build/<block>/spec_check_check.json, faults.json and the block's own
sections (its `datasheet` hook: plots, view agreement, Monte Carlo, ...).

Summary: per figure, the worst value over every checked point (and where), the limit, the brief's
figure and the margin; then the pins, the faults table, the block's sections, and every checked row.

The header names the run the figures come from as ``run <commit>``: the one clean commit every
simulated row records (finetank.characterise writes it into each result). Rows from several commits,
or from a tree with uncommitted changes, are named as such ("not one clean run", "with uncommitted
changes"), and tests/test_docs.py fails on a committed document that says either.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from . import block as block_mod, notmet
from .tech import pdk_dir

DOCS = block_mod.ROOT / "docs"


def pdk_version() -> str:
    """open_pdks and sky130_fd_pr commits from the kit's .config/nodeinfo.json."""
    p = pdk_dir() / ".config" / "nodeinfo.json"
    if not p.exists():
        return pdk_dir().name
    d = json.loads(p.read_text())
    ref = d.get("reference", {})
    return (f"{d.get('node', pdk_dir().name)}, open_pdks {d.get('commit', {}).get('open_pdks', '?')[:10]}, "
            f"sky130_fd_pr {ref.get('sky130_fd_pr', '?')[:10]}")


DIRTY = " (with uncommitted changes)"
SHA = re.compile(r"[0-9a-f]{7,40}")
MIXED = "not one clean run"


def _git(*args: str) -> str:
    """git's output in the repository; git missing or failing is an error naming the command."""
    cmd = ["git", *args]
    try:
        r = subprocess.run(cmd, cwd=block_mod.ROOT, capture_output=True, text=True)
    except OSError as e:
        raise RuntimeError(f"{' '.join(cmd)}: {e} (the run's commit cannot be read)") from e
    if r.returncode:
        raise RuntimeError(f"{' '.join(cmd)} in {block_mod.ROOT}: exit {r.returncode}: {r.stderr.strip()}")
    return r.stdout.strip()


def commit() -> str:
    """HEAD's short commit, with DIRTY appended when tracked files differ from it."""
    head = _git("rev-parse", "--short", "HEAD")
    if not SHA.fullmatch(head):
        raise RuntimeError(f"git rev-parse --short HEAD gave {head!r}, not a commit")
    return head + (DIRTY if _git("status", "--porcelain", "--untracked-files=no") else "")


def _row_commit(r: dict) -> str:
    """The commit a checked row records ('' for a row that records none: layout, plan, Monte Carlo)."""
    return r["commit"] if "commit" in r and r["commit"] else ""


def run_text(rows: list, head: str) -> str:
    """How the header names the run: 'run <commit>' when every row that records a commit records
    the same clean one, and what records none; otherwise MIXED, every commit the rows record and
    where the datasheet was generated (head, as commit() gives it)."""
    sims = Counter(_row_commit(r) for r in rows)
    none = sorted({r["view"] or r["figure"] for r in rows if not _row_commit(r)})
    rest = f"; the rows of {', '.join(none)} record none" if none else ""
    runs = [c for c in sims if c]
    if len(runs) == 1 and SHA.fullmatch(runs[0]):
        at = "" if head == runs[0] else f"; generated at {head}"
        return f"run {runs[0]} (the commit every simulated row records{rest}{at})"
    found = ", ".join(f"{c} ({n} rows)" for c, n in sims.items() if c) or "no row records a commit"
    return f"{MIXED}: {found}{rest}; generated at {head}"


def _num(v) -> float | None:
    return float(v) if isinstance(v, (int, float)) and not isinstance(v, bool) else None


def margin(f, value: float) -> tuple[float, str]:
    """(margin, text): distance to the nearest limit, positive inside; % of the limit where it is not 0."""
    ms = []
    if f.limit_max is not None:
        ms.append((f.limit_max - value, f.limit_max))
    if f.limit_min is not None:
        ms.append((value - f.limit_min, f.limit_min))
    m, lim = min(ms, key=lambda x: x[0])
    txt = f"{m:+.4g} {f.unit}" + (f" ({100 * m / abs(lim):+.1f} %)" if lim else "")
    return m, txt


def worst_rows(spec, rows: list) -> list:
    """Per figure: the row with the smallest margin (a NaN or missing value is the worst)."""
    out = []
    for name, f in spec.figures.items():
        rs = [r for r in rows if r["figure"] == name]
        if not rs:
            continue
        def key(r):
            v = _num(r["measured"])
            return -math.inf if v is None or math.isnan(v) else margin(f, v)[0]
        w = min(rs, key=key)
        out.append((name, f, w, len(rs), sum(not r["pass"] for r in rs)))
    return out


def where(r: dict) -> str:
    t = "" if r["temp_c"] is None else f" {r['temp_c']:g} C"
    v = "" if r["vdd"] is None else f" {r['vdd']:g} V"
    return f"{r['corner']}{t}{v} {r['view']}".strip()


def summary_md(spec, rows: list, known: dict) -> str:
    lines = ["| figure | limit | brief's figure | worst | at | margin | points | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for name, f, w, n, nbad in worst_rows(spec, rows):
        v = _num(w["measured"])
        m = "n/a" if v is None or math.isnan(v) else margin(f, v)[1]
        val = "not measured" if v is None or math.isnan(v) else f"{v:.4g} {f.unit}"
        verdict = ("PASS" if not nbad else
                   f"{nbad} not yet met" if all(notmet.key(r) in known for r in rows if r["figure"] == name and not r["pass"])
                   else f"**{nbad} FAIL**")
        lines.append(f"| {name} | {f.limit_text} | {f.brief_text} | {val} | {where(w)} | {m} | {n} | {verdict} |")
    sup = [r for r in rows if r["figure"] == "supply"]
    for r in sup:
        lines.append(f"| supply | {r['limit']} | {r['brief']} | held at {r['measured']} V | every row | | | "
                     f"{'PASS' if r['pass'] else '**FAIL**'} |")
    return "\n".join(lines)


def pins_md(spec) -> str:
    lines = ["| pin | type | direction | description |", "|---|---|---|---|"]
    for p in spec.pins:
        lines.append(f"| {p['name']} | {p['type']} | {p['direction']} | {p.get('description', '')} |")
    return "\n".join(lines)


def faults_md(blk) -> str:
    p = blk.build / "faults.json"
    if not p.exists():
        return f"not run ({p.relative_to(block_mod.ROOT)} missing)"
    rows = json.loads(p.read_text())["rows"]
    lines = ["Each fault is a patch (or a mutator) in tests/cases/faults/" + blk.name + "/, planted in a copy "
             "of the sources; the control is the same check on an unpatched copy (or the CI's own run of the same "
             "bench at the same check point). 'must pass': a case just inside a limit.", "",
             "| fault | check | expected reason | control | faulted | verdict |", "|---|---|---|---|---|---|"]
    for r in rows:
        what = f" (brief: {r['brief']})" if r["brief"] else " (must pass)" if r["must"] == "pass" else ""
        lines.append(f"| {r['fault']}{what} | {r['check']} | {', '.join(r['expect'])} | "
                     f"{'pass' if r['control']['passed'] else 'FAIL'}: {r['control']['detail'][:160]} | "
                     f"{'pass' if r['faulted']['passed'] else 'FAIL'}: {r['faulted']['detail'][:160]} | "
                     f"{r['verdict'] if r['caught'] else '**' + r['verdict'] + '**'} |")
    return "\n".join(lines)


def rows_md(rows: list, known: dict) -> str:
    out = ["| figure | limit | measured | unit | corner | T (C) | VDD (V) | view | verdict | note |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        m = r["measured"]
        m = f"{m:.4g}" if isinstance(m, float) else str(m)
        t = "" if r["temp_c"] is None else f"{r['temp_c']:g}"
        v = "" if r["vdd"] is None else f"{r['vdd']:g}"
        verdict = "PASS" if r["pass"] else (f"not yet met ({notmet.issue_label(known[notmet.key(r)])})" if notmet.key(r) in known else "**FAIL**")
        out.append(f"| {r['figure']} | {r['limit']} | {m} | {r['unit']} | {r['corner']} | {t} | {v} | {r['view']} | "
                   f"{verdict} | {r.get('note', '')} |")
    return "\n".join(out)


def header(blk, rows: list, head: str, kit: str) -> str:
    """The datasheet's opening paragraph: how it was made, from which run, at which kit."""
    return (f"Generated by `make datasheet BLOCK={blk.name}` from `build/{blk.name}/` of {run_text(rows, head)}; "
            f"kit {kit}. Do not edit by hand. Spec: `blocks/{blk.name}/spec.yaml` (the brief's own "
            f"figure is printed beside every limit). Points: the spec's check points "
            f"({', '.join(f'{c} {t:g} C {v:g} V' for c, t, v in blk.spec.check_points)}) in the views "
            f"{', '.join(blk.spec.views)}; the whole space is in `docs/{blk.name}/signoff.md`.")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write a block's datasheet.md and its plots from build/<block>/.")
    ap.add_argument("--block", required=True, help="a block name (blocks/NAME) or a block folder")
    ap.add_argument("--out", default=None, help="write datasheet.md and img/ into this folder (CI: "
                    "build/<block>/datasheet/) instead of docs/<block>/ (the committed copy)")
    a = ap.parse_args(argv)
    blk = block_mod.load(a.block)
    src = blk.build / "spec_check_check.json"
    if not src.exists():
        print(f"{src} missing: run the check stage first", file=sys.stderr)
        return 1
    rows = json.loads(src.read_text())["rows"]
    at = commit()            # before the plots below are written (in docs/<block>/ they are tracked files)
    known = notmet.judge(rows, notmet.load(), blk.name, blk.spec)["known"]
    out_dir = Path(a.out) if a.out else DOCS / blk.name
    img = out_dir / "img"
    img.mkdir(parents=True, exist_ok=True)
    sections = blk.hook("datasheet")(blk, img) if blk.has("datasheet") else []
    md = [f"# {blk.spec.name}: datasheet (generated)", "", header(blk, rows, at, pdk_version()), "",
          "## Summary: worst value over every checked point, and its margin", summary_md(blk.spec, rows, known), "",
          "## Pins", pins_md(blk.spec), ""]
    for title, body in sections:
        md += [f"## {title}", body, ""]
    md += ["## Planted faults (each beside an unfaulted control)", faults_md(blk), "",
           "## Every checked row", rows_md(rows, known), ""]
    (out_dir / "datasheet.md").write_text("\n".join(md))
    print(f"wrote {out_dir / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The not-yet-met list: ONE file in the repository (not-yet-met.yaml) holding every figure that does
not meet its limit yet, each with the measured value, the limit, the brief's figure and the issue
that will close it.

judge(rows, listed, block) compares a spec check's rows with the list:
  known     failing rows that are on the list (reported, they do not fail CI)
  unlisted  failing rows that are not on the list (fail CI)
  stale     rows on the list that were held in this run and passed (fail CI: take them off)
  unheld    rows on the list that this run did not hold (signoff-only points; reported)

python -m finetank.notmet            prints the list (CI does, on every run)
python -m finetank.notmet --release  exits 1 while the list holds a row (make release)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import yaml

from .block import ROOT

PATH = ROOT / "not-yet-met.yaml"
ROW_KEYS = {"block", "figure", "condition", "measured", "limit", "brief", "issue", "reason"}
ROW_REQUIRED = ROW_KEYS - {"reason"}
COND_KEYS = {"corner", "temp_c", "vdd", "view"}


class NotMetError(ValueError):
    pass


def key(r: dict) -> tuple:
    """(block, figure, corner, temp, vdd, view) of a spec-check row."""
    t = None if r.get("temp_c") is None else float(r["temp_c"])
    v = None if r.get("vdd") is None else float(r["vdd"])
    return (r["block"], r["figure"], r.get("corner") or "", t, v, r.get("view") or "")


def load(path: Path | None = None) -> list[dict]:
    path = path or PATH
    if not path.exists():
        raise NotMetError(f"{path}: missing (the not-yet-met list must exist, even empty: 'rows: []')")
    data = yaml.safe_load(path.read_text()) or {}
    if not isinstance(data, dict) or set(data) != {"rows"} or not isinstance(data["rows"], list):
        raise NotMetError(f"{path}: expected a mapping with one key 'rows' holding a list")
    out = []
    for i, r in enumerate(data["rows"]):
        k = f"rows[{i}]"
        if not isinstance(r, dict):
            raise NotMetError(f"{path}: {k}: expected a mapping")
        extra, lack = set(r) - ROW_KEYS, ROW_REQUIRED - set(r)
        if extra or lack:
            raise NotMetError(f"{path}: {k}: unknown keys {sorted(extra)} / missing keys {sorted(lack)}")
        c = r["condition"]
        if not isinstance(c, dict) or not set(c) <= COND_KEYS:
            raise NotMetError(f"{path}: {k}.condition: expected a mapping with keys among {sorted(COND_KEYS)}")
        if not isinstance(r["issue"], int) or r["issue"] <= 0:
            raise NotMetError(f"{path}: {k}.issue: expected the number of the issue that will close it")
        if not isinstance(r["measured"], (int, float)) or isinstance(r["measured"], bool):
            raise NotMetError(f"{path}: {k}.measured: expected a number")
        row = dict(block=r["block"], figure=r["figure"], corner=c.get("corner", ""), temp_c=c.get("temp_c"),
                   vdd=c.get("vdd"), view=c.get("view", ""), measured=float(r["measured"]), limit=r["limit"],
                   brief=r["brief"], issue=r["issue"], reason=r.get("reason", ""))
        if key(row) in {key(x) for x in out}:
            raise NotMetError(f"{path}: {k}: the same row twice")
        out.append(row)
    return out


def judge(rows: list, listed: list, block: str) -> dict:
    mine = {key(x): x for x in listed if x["block"] == block}
    held = {key(r): r for r in rows}
    known = {k: mine[k]["issue"] for k, r in held.items() if not r["pass"] and k in mine}
    unlisted = [r for k, r in held.items() if not r["pass"] and k not in mine]
    stale = [mine[k] for k, r in held.items() if r["pass"] and k in mine]
    unheld = [x for k, x in mine.items() if k not in held]
    # a listed row must quote the spec's limit and brief as they are now
    drift = [x for k, x in mine.items() if k in held and (held[k]["limit"] != x["limit"])]
    now = {k: held[k]["measured"] for k in mine if k in held}
    return dict(known=known, unlisted=unlisted, stale=stale, unheld=unheld, drift=drift, now=now,
                listed=list(mine.values()), ok=not unlisted and not stale and not drift)


def _cond(x: dict) -> str:
    t = "" if x["temp_c"] is None else f" {x['temp_c']:g} C"
    v = "" if x["vdd"] is None else f" {x['vdd']:g} V"
    return f"{x['corner']}{t}{v} {x['view']}".strip()


def report(v: dict) -> str:
    lines = ["", "not-yet-met list (this block):" if v["listed"] else "not-yet-met list (this block): empty"]
    for x in v["listed"]:
        m = v["now"].get(key(x))
        now = f"this run {m:.4g}" if isinstance(m, (int, float)) else "not held in this run"
        lines.append(f"  {x['figure']:18s} {_cond(x):28s} listed {x['measured']:.4g}, {now}; limit {x['limit']} "
                     f"(brief {x['brief']}) -> issue #{x['issue']}")
    for r in v["unlisted"]:
        lines.append(f"  FAIL, NOT ON THE LIST: {r['figure']} {_cond(r)}: {r['measured']} vs {r['limit']} {r.get('note', '')}")
    for x in v["stale"]:
        lines.append(f"  STALE: {x['figure']} {_cond(x)} now passes: take it off {PATH.name}")
    for x in v["drift"]:
        lines.append(f"  STALE LIMIT: {x['figure']} {_cond(x)} lists limit {x['limit']!r}, the spec says otherwise")
    for x in v["unheld"]:
        lines.append(f"  (not held in this run: {x['figure']} {_cond(x)}; held by make signoff)")
    return "\n".join(lines)


def print_list(rows: list) -> None:
    print(f"not-yet-met list ({PATH.name}): {len(rows)} rows")
    if rows:
        print(f"  {'block':6s} {'figure':18s} {'condition':30s} {'measured':>9s}  {'limit':16s} {'brief':18s} issue")
    for x in rows:
        print(f"  {x['block']:6s} {x['figure']:18s} {_cond(x):30s} {x['measured']:9.4g}  {x['limit']:16s} "
              f"{x['brief'][:18]:18s} #{x['issue']}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--release", action="store_true", help="refuse (exit 1) while the list holds a row")
    a = ap.parse_args(argv)
    try:
        rows = load()
    except NotMetError as e:
        print(f"not-yet-met list error: {e}", file=sys.stderr)
        return 2
    print_list(rows)
    if a.release and rows:
        print(f"release refused: {len(rows)} figures are not met yet ({PATH.name})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

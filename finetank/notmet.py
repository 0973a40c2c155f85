"""The not-yet-met list: ONE file in the repository (not-yet-met.yaml) holding every figure that does
not meet its limit yet, each with the measured value, the limit, the brief's figure and the issue
that will close it, and every item of the brief that is not built yet. It is empty only when every
block, row and fault of the brief is built and met.

Three kinds of row:
  figure rows     block, figure, condition (corner, temp_c, vdd, view), measured, limit, brief, issue,
                  reason; and `commit` (the sign-off that measured it) when no CI stage holds the row
  not-built rows  block, item ('not built'), brief (the brief's words), issue, reason: a block the
                  brief asks for that has no folder under blocks/ yet
  fault rows      block, fault (a planted fault of our own that its check misses), check, measured
                  (what the check reported), issue, reason; judged by the fault harness
                  (finetank.faults.judge_list): a brief's fault is never listed, it must be caught

judge(rows, listed, block, spec) compares a spec check's rows with the list:
  known     failing rows that are on the list (reported, they do not fail CI)
  unlisted  failing rows that are not on the list (fail CI)
  stale     rows on the list that were held in this run and passed (fail CI: take them off)
  worse     listed rows measured past their limit by more than their listed value was, by more than
            the spec's tolerance for that figure (Spec.regression_tolerance; a two-sided figure on the
            side it fails now; a number that became NaN is worse) (fail CI)
  undecided listed rows held failing whose 'worse' no spec can judge (fail CI)
  drift     listed rows whose limit or brief text is not the spec's any more (fail CI)
  uncommitted  listed rows this run did not hold that name no sign-off commit (fail CI: nothing holds them)
  commit    (sign-off only) listed rows whose commit is not the one the sign-off simulated them at (fail)
  unheld    listed rows this run did not hold (sign-off-only points; reported)

python -m finetank.notmet            prints the list (CI does, on every run) and holds each row of a
                                     sign-off against the committed sign-off report that measured it
python -m finetank.notmet --release  exits 1 while the list holds a row (make release)
python -m finetank.notmet --propose build/<block>/spec_check_<set>.json --issue N --reason TEXT
                                     prints, as rows of the list, the failing rows of a spec check that
                                     the list does not hold yet (a sign-off point with its commit), for
                                     review before they are added
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import yaml

from .block import BLOCKS, ROOT

PATH = ROOT / "not-yet-met.yaml"
ROW_KEYS = {"block", "figure", "condition", "measured", "limit", "brief", "issue", "reason", "commit"}
ROW_REQUIRED = ROW_KEYS - {"reason", "commit"}
BUILT_KEYS = {"block", "item", "brief", "issue", "reason"}
NOT_BUILT = "not built"
FAULT_KEYS = {"block", "fault", "check", "measured", "issue", "reason"}
FAULT = "fault:"            # a fault row's figure: 'fault:<name>'
COND_KEYS = {"corner", "temp_c", "vdd", "view"}


class NotMetError(ValueError):
    pass


def key(r: dict) -> tuple:
    """(block, figure, corner, temp, vdd, view) of a spec-check row."""
    t = None if r.get("temp_c") is None else float(r["temp_c"])
    v = None if r.get("vdd") is None else float(r["vdd"])
    return (r["block"], r["figure"], r.get("corner") or "", t, v, r.get("view") or "")


def _issue(path, k, r) -> int | None:
    """The issue that will close the row: its number, or null with a reason saying none is filed."""
    i = r["issue"]
    if i is None:
        if not str(r.get("reason", "")).strip():
            raise NotMetError(f"{path}: {k}.issue: null (no issue filed yet) needs a reason")
        return None
    if isinstance(i, bool) or not isinstance(i, int) or i <= 0:
        raise NotMetError(f"{path}: {k}.issue: expected the number of the issue that will close it (or null)")
    return i


def _not_built(path, k, r) -> dict:
    extra, lack = set(r) - BUILT_KEYS, BUILT_KEYS - {"reason"} - set(r)
    if extra or lack:
        raise NotMetError(f"{path}: {k}: a not-built row: unknown keys {sorted(extra)} / missing keys {sorted(lack)}")
    if r["item"] != NOT_BUILT:
        raise NotMetError(f"{path}: {k}.item: expected {NOT_BUILT!r}")
    for f in ("block", "brief"):
        if not isinstance(r[f], str) or not r[f].strip():
            raise NotMetError(f"{path}: {k}.{f}: expected a non-empty string")
    return dict(block=r["block"], figure=NOT_BUILT, corner="", temp_c=None, vdd=None, view="", measured=math.nan,
                limit="built, and every row met", brief=r["brief"], issue=_issue(path, k, r),
                reason=r.get("reason", ""), commit="")


def is_fault(x: dict) -> bool:
    return str(x["figure"]).startswith(FAULT)


def _fault_row(path, k, r) -> dict:
    extra, lack = set(r) - FAULT_KEYS, FAULT_KEYS - {"reason"} - set(r)
    if extra or lack:
        raise NotMetError(f"{path}: {k}: a fault row: unknown keys {sorted(extra)} / missing keys {sorted(lack)}")
    for f in ("block", "fault", "check", "measured"):
        if not isinstance(r[f], str) or not r[f].strip():
            raise NotMetError(f"{path}: {k}.{f}: expected a non-empty string")
    return dict(block=r["block"], figure=FAULT + r["fault"], corner="", temp_c=None, vdd=None, view="",
                measured=math.nan, measured_text=r["measured"], limit=f"caught by {r['check']}", brief="",
                issue=_issue(path, k, r), reason=r.get("reason", ""), commit="")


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
        if "item" in r:
            row = _not_built(path, k, r)
        elif "fault" in r:
            row = _fault_row(path, k, r)
        else:
            extra, lack = set(r) - ROW_KEYS, ROW_REQUIRED - set(r)
            if extra or lack:
                raise NotMetError(f"{path}: {k}: unknown keys {sorted(extra)} / missing keys {sorted(lack)}")
            c = r["condition"]
            if not isinstance(c, dict) or not set(c) <= COND_KEYS:
                raise NotMetError(f"{path}: {k}.condition: expected a mapping with keys among {sorted(COND_KEYS)}")
            if not isinstance(r["measured"], (int, float)) or isinstance(r["measured"], bool):
                raise NotMetError(f"{path}: {k}.measured: expected a number (.nan for 'not settled')")
            cm = r.get("commit", "")
            if "commit" in r and (not isinstance(cm, str) or not cm.strip() or " " in cm.strip()):
                raise NotMetError(f"{path}: {k}.commit: expected the commit of the sign-off that measured it")
            row = dict(block=r["block"], figure=r["figure"], corner=c.get("corner", ""), temp_c=c.get("temp_c"),
                       vdd=c.get("vdd"), view=c.get("view", ""), measured=float(r["measured"]), limit=r["limit"],
                       brief=r["brief"], issue=_issue(path, k, r), reason=r.get("reason", ""), commit=cm)
        if key(row) in {key(x) for x in out}:
            raise NotMetError(f"{path}: {k}: the same row twice")
        out.append(row)
    return out


def past_limit(f, x: float) -> float:
    """How far x lies past a figure's limit, on the side it fails (0 at or inside the limit)."""
    over = [x - f.limit_max] if f.limit_max is not None else []
    under = [f.limit_min - x] if f.limit_min is not None else []
    return max([0.0] + over + under)


def is_worse(spec, figure: str, listed: float, now) -> bool:
    """A measured value past the figure's limit by more than the listed value was, by more than the
    figure's tolerance (a two-sided figure: each on the side it fails, so one that crossed to the
    other side is held there); a number that became NaN (or went missing) is worse, a listed NaN
    cannot get worse."""
    if math.isnan(listed):
        return False
    if not isinstance(now, (int, float)) or isinstance(now, bool) or math.isnan(now):
        return True
    f = spec.figures[figure]
    return past_limit(f, now) > past_limit(f, listed) + spec.regression_tolerance(figure, listed)


def worse_undecided(spec, x: dict) -> bool:
    """A listed row whose 'worse' cannot be judged: a number listed for a figure no spec states."""
    return not math.isnan(x["measured"]) and (spec is None or x["figure"] not in spec.figures)


def judge(rows: list, listed: list, block: str, spec=None, signoff: bool = False) -> dict:
    """The spec check's rows against the list (see the module's docstring). `spec` (the block's)
    holds the tolerance of 'worse'; a known row with a listed number that no spec can judge (no
    spec given, or a figure it does not state) is 'undecided' and fails. `signoff`: this run is the
    sign-off, whose rows carry the commit their point was simulated at."""
    mine = {key(x): x for x in listed if x["block"] == block and x["figure"] != NOT_BUILT and not is_fault(x)}
    held = {key(r): r for r in rows}
    known = {k: mine[k]["issue"] for k, r in held.items() if not r["pass"] and k in mine}
    unlisted = [r for k, r in held.items() if not r["pass"] and k not in mine]
    stale = [mine[k] for k, r in held.items() if r["pass"] and k in mine]
    unheld = [x for k, x in mine.items() if k not in held]
    undecided = [dict(mine[k], now=held[k]["measured"]) for k in known if worse_undecided(spec, mine[k])]
    worse = [dict(mine[k], now=held[k]["measured"]) for k in known if not worse_undecided(spec, mine[k])
             and is_worse(spec, mine[k]["figure"], mine[k]["measured"], held[k]["measured"])]
    # a listed row must quote the spec's limit and brief as they are now
    drift = [x for k, x in mine.items() if k in held and (held[k]["limit"] != x["limit"] or
                                                           held[k]["brief"] != x["brief"])]
    uncommitted = [] if signoff else [x for x in unheld if not x["commit"]]
    commit = [dict(x, now_commit=held[k].get("commit", "not recorded")) for k, x in mine.items()
              if signoff and k in held and x["commit"] and held[k].get("commit") != x["commit"]]
    now = {k: held[k]["measured"] for k in mine if k in held}
    ok = not (unlisted or stale or worse or undecided or drift or uncommitted or commit)
    return dict(known=known, unlisted=unlisted, stale=stale, unheld=unheld, worse=worse, undecided=undecided,
                drift=drift, uncommitted=uncommitted, commit=commit, now=now, listed=list(mine.values()), ok=ok)


def _cond(x: dict) -> str:
    t = "" if x["temp_c"] is None else f" {x['temp_c']:g} C"
    v = "" if x["vdd"] is None else f" {x['vdd']:g} V"
    return f"{x['corner']}{t}{v} {x['view']}".strip()


def _num(x) -> str:
    return f"{x:.4g}" if isinstance(x, (int, float)) and not isinstance(x, bool) else str(x)


def issue_label(issue: int | None) -> str:
    return f"#{issue}" if issue else "no issue filed"


def _issue_text(x: dict) -> str:
    return issue_label(x["issue"])


def report(v: dict) -> str:
    lines = ["", "not-yet-met list (this block):" if v["listed"] else "not-yet-met list (this block): empty"]
    for x in v["listed"]:
        m = v["now"].get(key(x))
        now = f"this run {_num(m)}" if key(x) in v["now"] else "not held in this run"
        lines.append(f"  {x['figure']:18s} {_cond(x):28s} listed {_num(x['measured'])}, {now}; limit {x['limit']} "
                     f"(brief {x['brief']}) -> {_issue_text(x)}")
    for r in v["unlisted"]:
        lines.append(f"  FAIL, NOT ON THE LIST: {r['figure']} {_cond(r)}: {r['measured']} vs {r['limit']} {r.get('note', '')}")
    for x in v["stale"]:
        lines.append(f"  STALE: {x['figure']} {_cond(x)} now passes: take it off {PATH.name}")
    for x in v["worse"]:
        lines.append(f"  WORSE: {x['figure']} {_cond(x)} measured {_num(x['now'])}, listed {_num(x['measured'])} "
                     f"(limit {x['limit']}): a regression the list may not hide")
    for x in v["undecided"]:
        lines.append(f"  UNDECIDED: {x['figure']} {_cond(x)} listed {_num(x['measured'])}, measured {_num(x['now'])}: "
                     f"no spec states the figure, so whether it got worse cannot be judged")
    for x in v["drift"]:
        lines.append(f"  STALE LIMIT: {x['figure']} {_cond(x)} lists limit {x['limit']!r} / brief {x['brief']!r}, "
                     f"the spec says otherwise")
    for x in v["uncommitted"]:
        lines.append(f"  NOT HELD: {x['figure']} {_cond(x)}: no CI stage holds it and it names no sign-off commit")
    for x in v["commit"]:
        lines.append(f"  STALE COMMIT: {x['figure']} {_cond(x)} lists sign-off {x['commit']}, this sign-off "
                     f"simulated it at {x['now_commit']}: update the row")
    for x in v["unheld"]:
        lines.append(f"  (not held in this run: {x['figure']} {_cond(x)}; sign-off {x.get('commit') or '?'})")
    return "\n".join(lines)


def print_list(rows: list) -> None:
    print(f"not-yet-met list ({PATH.name}): {len(rows)} rows")
    if rows:
        print(f"  {'block':13s} {'figure':18s} {'point':30s} {'measured':>9s}  {'limit':24s} {'brief':30s} issue")
    for x in rows:
        print(f"  {x['block']:13s} {x['figure']:18s} {_cond(x):30s} "
              f"{(NOT_BUILT if x['figure'] == NOT_BUILT else x['measured_text'][:9] if is_fault(x) else _num(x['measured'])):>9s}  {x['limit'][:24]:24s} "
              f"{x['brief'][:30]:30s} {_issue_text(x)}")


def stale_not_built(rows: list, blocks: Path = BLOCKS) -> list:
    """Not-built rows whose block now has a folder (built: its figures are held; take the row off)."""
    return [x for x in rows if x["figure"] == NOT_BUILT and (blocks / x["block"] / "spec.yaml").exists()]


def propose(check_json: Path, issue: int | None, reason: str) -> str:
    """YAML rows for the failing rows of a spec check (build/<block>/spec_check_<set>.json) that the
    list does not hold; a row at a point no CI stage holds carries the commit it was simulated at."""
    import json
    from . import block as block_mod, pvt
    rows = json.loads(Path(check_json).read_text())["rows"]
    have = {key(x) for x in load()}
    out = []
    for r in rows:
        if r["pass"] or key(r) in have:
            continue
        spec = block_mod.load(r["block"]).spec
        ci = r["view"] == "layout" or "MC" in r["view"] or any(
            p.corner == r["corner"] and p.temp == r["temp_c"] and p.vdd == r["vdd"] and p.view == r["view"]
            for p in pvt.check_set(spec))
        m = r["measured"]
        m = ".nan" if m is None or (isinstance(m, float) and math.isnan(m)) else f"{float(m):.6g}"
        c = "" if ci else f", commit: {r['commit']}"
        out.append(f"  - {{block: {r['block']}, figure: {r['figure']}, condition: {{corner: {r['corner']}, "
                   f"temp_c: {r['temp_c']:g}, vdd: {r['vdd']:g}, view: {r['view']}}},\n"
                   f"     measured: {m}, limit: {json.dumps(r['limit'])}, brief: {json.dumps(r['brief'])}, "
                   f"issue: {issue if issue else 'null'}{c},\n     reason: {json.dumps(reason or r.get('note', ''))}}}")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--release", action="store_true", help="refuse (exit 1) while the list holds a row")
    ap.add_argument("--propose", default=None, help="a spec check's json: print its unlisted failing rows as rows")
    ap.add_argument("--issue", type=int, default=None)
    ap.add_argument("--reason", default="")
    a = ap.parse_args(argv)
    if a.propose:
        print(propose(Path(a.propose), a.issue, a.reason))
        return 0
    try:
        rows = load()
    except NotMetError as e:
        print(f"not-yet-met list error: {e}", file=sys.stderr)
        return 2
    print_list(rows)
    rc = 0
    for x in stale_not_built(rows):
        print(f"STALE: {x['block']} is built now (blocks/{x['block']}/spec.yaml): take its not-built row off",
              file=sys.stderr)
        rc = 1
    from . import signoff
    for msg in signoff.against_reports(rows):
        print(f"SIGN-OFF ROW: {msg}", file=sys.stderr)
        rc = 1
    if a.release and rows:
        print(f"release refused: {len(rows)} rows are not met or not built yet ({PATH.name})", file=sys.stderr)
        return 1
    return rc


if __name__ == "__main__":
    sys.exit(main())

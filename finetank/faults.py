"""The planted-fault harness. A planted fault is a deliberate test bug kept with the tests, never in
the product: a patch (or a mutator script that edits a generated view) in
tests/cases/faults/<block>/, listed in that folder's faults.yaml with the check that must catch it
and the reason it must fail for. The harness copies the sources, plants the fault in the copy, runs
the named check there, and runs the same check on an unpatched copy as the control.

A case is judged on the parts of its check's verdict (for the layout check: lvs, drc and each of the
block's layout checks; for a check of the table's checks.py: the parts it returns):
  caught    the control passes every part; on the faulted copy each part in `catch` fails, every
            reason in `expect` is among their reasons, and each part in `clean` passes (so that the
            parts in `catch` alone catch it)
  must: pass  a case just inside a limit: every part passes on its copy, as on the control
A patch that does not apply, a crash, a missing file or a verdict that cannot be read is never a
catch and never a pass.

The fault table's brief faults must be caught or CI fails. A missed fault of our own fails CI unless
the not-yet-met list holds it (a fault row: block, fault, check, measured); a listed fault that is
caught fails CI too (take it off the list).

python -m finetank.faults --block NAME [--only NAME,...]   -> table, build/<block>/faults.json
python -m finetank.faults probe ...                        (run inside a copy by the harness)
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import block as block_mod, sim
from .characterise import to_json

ROOT = block_mod.ROOT
CASES = ROOT / "tests" / "cases" / "faults"
TABLE = "faults.yaml"
CASE_KEYS = {"name", "brief", "patch", "mutate", "check", "args", "then", "catch", "expect", "clean", "must",
             "control"}
LAYOUT = "layout"
# what a copy holds: the tracked files under these folders and at the top level
COPY_DIRS = ("blocks", "finetank")
PROBE_TIMEOUT_S = 5400       # a hang guard, never a budget


class FaultError(ValueError):
    pass


@dataclass(frozen=True)
class Verdict:
    passed: bool          # the part passed
    reasons: list         # why it failed (rule names, LVS kind, failing spec rows); [] when it passed
    detail: str           # what the check reported


@dataclass
class Case:
    name: str
    check: str
    patch: str = ""
    mutate: str = ""
    args: dict = field(default_factory=dict)
    then: list = field(default_factory=list)
    catch: list = field(default_factory=list)
    expect: list = field(default_factory=list)
    clean: list = field(default_factory=list)
    must: str = "fail"
    brief: str = ""
    control: str = "copy"     # 'copy': the check on an unpatched copy; 'ci': the CI's own run of it

    @property
    def control_key(self) -> str:
        return json.dumps([self.check, self.args, self.control], sort_keys=True)

    @property
    def prepare_key(self) -> str:
        return json.dumps([self.check, self.args], sort_keys=True)


# ---------------------------------------------------------------- the table
def table_dir(blk) -> Path:
    return CASES / blk.name


def has_faults(blk) -> bool:
    return (table_dir(blk) / TABLE).exists()


def _strs(path, k, v, key) -> list:
    if not isinstance(v, list) or not all(isinstance(x, str) and x for x in v):
        raise FaultError(f"{path}: {k}.{key}: expected a list of non-empty strings")
    return v


def load(blk, path: Path | None = None) -> list[Case]:
    """The block's fault table, validated: errors name the file and the key."""
    path = path or table_dir(blk) / TABLE
    if not path.exists():
        raise FaultError(f"{path}: missing (the block's fault table)")
    data = yaml.safe_load(path.read_text()) or {}
    if not isinstance(data, dict) or set(data) != {"block", "faults"} or data["block"] != blk.name:
        raise FaultError(f"{path}: expected 'block: {blk.name}' and 'faults: [...]'")
    out, seen = [], set()
    for i, r in enumerate(data["faults"] or []):
        k = f"faults[{i}]"
        if not isinstance(r, dict) or not set(r) <= CASE_KEYS:
            raise FaultError(f"{path}: {k}: expected a mapping with keys among {sorted(CASE_KEYS)}")
        for req in ("name", "check"):
            if not isinstance(r.get(req), str) or not r[req]:
                raise FaultError(f"{path}: {k}.{req}: expected a non-empty string")
        k = f"faults[{i}] ({r['name']})"
        if r["name"] in seen:
            raise FaultError(f"{path}: {k}: the same name twice")
        seen.add(r["name"])
        if bool(r.get("patch")) == bool(r.get("mutate")):
            raise FaultError(f"{path}: {k}: exactly one of patch / mutate")
        src = r.get("patch") or r.get("mutate")
        if not (path.parent / src).is_file():
            raise FaultError(f"{path}: {k}: {'patch' if r.get('patch') else 'mutate'}: {path.parent / src} missing")
        if r.get("mutate") and r["check"] != LAYOUT:
            raise FaultError(f"{path}: {k}.mutate: a mutator edits the layout check's generated view (check: layout)")
        must = r.get("must", "fail")
        if must not in ("fail", "pass"):
            raise FaultError(f"{path}: {k}.must: expected fail or pass")
        control = r.get("control", "copy")
        if control not in ("copy", "ci") or (control == "ci" and r["check"] == LAYOUT):
            raise FaultError(f"{path}: {k}.control: expected copy, or ci for a check the CI's benches run")
        c = Case(name=r["name"], check=r["check"], patch=r.get("patch", ""), mutate=r.get("mutate", ""),
                 args=r.get("args") or {}, then=_strs(path, k, r.get("then", []), "then"),
                 catch=_strs(path, k, r.get("catch", []), "catch"), expect=_strs(path, k, r.get("expect", []), "expect"),
                 clean=_strs(path, k, r.get("clean", []), "clean"), must=must, brief=r.get("brief", ""),
                 control=control)
        if not isinstance(c.args, dict):
            raise FaultError(f"{path}: {k}.args: expected a mapping")
        if must == "fail" and not (c.catch and c.expect):
            raise FaultError(f"{path}: {k}: a fault needs catch and expect")
        if must == "pass" and (c.catch or c.expect or c.clean):
            raise FaultError(f"{path}: {k}: a case that must pass has no catch, expect or clean")
        if set(c.catch) & set(c.clean):
            raise FaultError(f"{path}: {k}: a part cannot be in catch and clean")
        out.append(c)
    if not out:
        raise FaultError(f"{path}: no faults")
    return out


def briefs(blk) -> set:
    """The brief's words of the faults the block plants."""
    return {c.brief for c in load(blk) if c.brief} if has_faults(blk) else set()


# ---------------------------------------------------------------- copies
def tracked_files() -> list[str]:
    """The files a copy holds: tracked files under COPY_DIRS and at the top level (git ls-files)."""
    r = subprocess.run(["git", "ls-files", "-z", "--", *COPY_DIRS, ":(glob)*"], cwd=ROOT, capture_output=True)
    if r.returncode != 0:
        raise FaultError(f"git ls-files failed in {ROOT}: {r.stderr.decode()[-300:]}")
    files = [f for f in r.stdout.decode().split("\0") if f]
    if not any(f.startswith("finetank/") for f in files):
        raise FaultError(f"git ls-files in {ROOT} lists no finetank/ sources")
    return files


def make_copy(dst: Path, files: list[str]) -> Path:
    """A fresh copy of the sources (the files as they are in the work tree) at dst."""
    if dst.exists():
        shutil.rmtree(dst)
    for f in files:
        s = ROOT / f
        if s.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(s, dst / f)
    return dst


def plant(case: Case, tree: Path, cases: Path) -> None:
    """Apply the case's patch to the copy; a patch that does not apply is an error (no fault planted)."""
    if not case.patch:
        return
    import re
    patch = cases / case.patch
    paths = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), flags=re.M)
    before = {p: (tree / p).read_bytes() if (tree / p).exists() else None for p in paths}
    # the copy may sit inside this repository's build folder: git must not take it for a
    # subdirectory of the repository (it would skip every path outside it, silently)
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.resolve().parent))
    for args in (["--check"], []):
        r = subprocess.run(["git", "apply", *args, str(patch)], cwd=tree, capture_output=True, text=True, env=env)
        if r.returncode != 0 or not paths:
            raise FaultError(f"{patch} does not apply to the sources: {r.stderr.strip()[-300:] or 'no file in it'}")
    same = [p for p in paths if (tree / p).exists() and (tree / p).read_bytes() == before[p]]
    if same:
        raise FaultError(f"{patch} does not apply to the sources: {', '.join(same)} unchanged in the copy")


def probe_in(tree: Path, blk, case_names: list, table: Path, out: Path, control: bool = False,
             prepared: Path | None = None) -> dict:
    """Run the probe (the check of the named cases, which share it) inside a copy, as its own Python
    process with the copy first on the path; control: no mutator runs. Returns {'parts': {part:
    Verdict fields}, 'ledger': [[deck, ns]]}."""
    cmd = [sys.executable, "-m", "finetank.faults", "probe", "--block", blk.name, "--table", str(table),
           "--cases", ",".join(case_names), "--ref-build", str(blk.build), "--out", str(out)] + \
        (["--control"] if control else []) + (["--prepared", str(prepared)] if prepared else [])
    env = dict(os.environ, PYTHONPATH=str(tree))
    r = subprocess.run(cmd, cwd=tree, capture_output=True, text=True, env=env, timeout=PROBE_TIMEOUT_S)
    (out.parent / f"{out.stem}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not out.exists():
        raise FaultError(f"the probe in {tree} failed (exit {r.returncode}): {(r.stdout + r.stderr).strip()[-400:]}")
    try:
        return json.loads(out.read_text())
    except json.JSONDecodeError as e:
        raise FaultError(f"{out}: not JSON or truncated ({e})") from None


# ---------------------------------------------------------------- the probe (inside a copy)
def layout_parts(s: dict) -> dict:
    """The layout flow's summary as verdict parts: lvs, drc, and each of the block's layout checks.
    A flow that recorded an error (Magic exiting non-zero, no GDS) gives no verdict, and a pass flag
    that is not a bool is garbled: FaultError naming the key, never a part read by bool()."""
    if s["errors"]:
        raise FaultError(f"the layout flow did not run through: errors {s['errors']}")
    flags = [("lvs_pass", s["lvs_pass"])] + [(f"checks.{k}", v) for k, v in s["checks"].items()]
    bad = [f"{k} = {v!r}" for k, v in flags if not isinstance(v, bool)]
    if bad:
        raise FaultError(f"layout summary: {', '.join(bad)} (a pass flag must be true or false)")
    parts = {"lvs": Verdict(s["lvs_pass"], [] if s["lvs_pass"] else [f"lvs:{s.get('lvs_kind')}"],
                            f"LVS {s.get('lvs_kind')}: {s['lvs_detail']}")}
    dm, dk = s["drc_magic"], s["drc_klayout"]
    ok = dm == 0 and dk == 0
    reasons = [f"klayout:{k}" for k in s.get("drc_klayout_rules", {})] + [f"magic:{k}" for k in s.get("drc_magic_rules", {})]
    if not ok and not reasons:
        reasons = [f"drc:not run or unread ({s.get('drc_errors')})"]
    parts["drc"] = Verdict(ok, [] if ok else reasons, f"DRC magic {dm} klayout {dk}")
    for name, passed in s["checks"].items():
        parts[name] = Verdict(passed, [] if passed else [f"{name}:missing"],
                              f"{name} {'present' if passed else 'missing'}")
    return parts


def _run_layout(blk, case: Case, mod, ctx: dict) -> dict:
    from .layout import flow
    out = blk.build / "layout"
    s = flow.main_flow(blk, blk.sizing_path(), out, log=lambda m: None, rc=False, drc=True)
    if case.mutate:
        r = subprocess.run([sys.executable, str(Path(ctx["cases"]) / case.mutate), str(out), s["cell"]],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise FaultError(f"mutator {case.mutate} failed: {(r.stdout + r.stderr)[-300:]}")
        s = dict(s, **flow.lvs_summary(flow.lvs_stage(blk, out, s["cell"])))
    parts = layout_parts(s)
    ctx["layout_dir"] = out
    for t in case.then:
        parts.update(_check_fn(mod, t)(blk, ctx))
    return parts


def _check_fn(mod, name: str):
    fn = getattr(mod, name, None) if mod is not None else None
    if fn is None:
        raise FaultError(f"no check {name!r} in {getattr(mod, '__file__', 'the table folder')} (checks.py)")
    return fn


def _checks_module(cases: Path):
    import importlib.util
    p = cases / "checks.py"
    if not p.exists():
        return None
    spec = importlib.util.spec_from_file_location(f"fault_checks_{cases.name}", p)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def probe(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m finetank.faults probe")
    ap.add_argument("--block", required=True)
    ap.add_argument("--table", type=Path, required=True)
    ap.add_argument("--cases", required=True, help="comma-separated case names (same check and args)")
    ap.add_argument("--ref-build", type=Path, required=True, help="the CI's build folder of the block")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--control", action="store_true", help="the unfaulted control: no mutator runs")
    ap.add_argument("--prepared", type=Path, default=None, help="the check's shared inputs (PREPARE)")
    a = ap.parse_args(argv)
    blk = block_mod.load(a.block)
    if blk.root.resolve().parent.parent != Path.cwd().resolve():
        raise FaultError(f"the probe runs inside a copy: block {blk.root} is not under {Path.cwd()}")
    by = {c.name: c for c in load(blk, a.table)}
    cases = [by[n] for n in a.cases.split(",")]
    mod = _checks_module(a.table.parent)
    ctx = {"ref_build": a.ref_build, "cases": a.table.parent,
           "prepared": json.loads(a.prepared.read_text()) if a.prepared else None}
    first = cases[0]
    if first.check == LAYOUT:
        merged = Case(name=first.name, check=LAYOUT, mutate="" if a.control else first.mutate,
                      then=sorted({t for c in cases for t in c.then}))
        parts = _run_layout(blk, merged, mod, ctx)
    else:
        parts = _check_fn(mod, first.check)(blk, ctx, **first.args)
    a.out.write_text(json.dumps({"parts": {k: vars(v) for k, v in parts.items()},
                                 "ledger": sim.ledger_since(0)}, indent=1, default=sim.json_default))
    return 0


def stage_cost(blk) -> list:
    """What the faults stage runs in ngspice (CI budget, finetank.budget): each case's check on its
    faulted copy, and each control once (its check with every `then` of its group), as the table's
    checks.py declares them (COST: {check: fn(blk, args) -> [Deck]}; the layout check runs none)."""
    cases = load(blk)
    mod = _checks_module(table_dir(blk))
    cost = getattr(mod, "COST", None) if mod is not None else None

    def of(check, args):
        if check == LAYOUT:
            return []
        if cost is None or check not in cost:
            raise FaultError(f"{table_dir(blk) / 'checks.py'}: COST has no entry for the check {check!r}")
        return cost[check](blk, args)

    out, groups, prep = [], {}, {}
    for c in cases:
        groups.setdefault(c.control_key, []).append(c)
        out += of(c.check, c.args) + [d for t in c.then for d in of(t, {})]
        pc = getattr(mod, "PREPARE_COST", {}).get(c.check)
        if pc is not None and c.prepare_key not in prep:
            prep[c.prepare_key] = pc(blk, c.args)
    for grp in groups.values():
        c = grp[0]
        if c.control == "copy":
            out += of(c.check, c.args) + [d for t in sorted({t for x in grp for t in x.then}) for d in of(t, {})]
    return out + [d for ds in prep.values() for d in ds]


# ---------------------------------------------------------------- the judge
def garbled(parts, side: str) -> str:
    """'' when `parts` is a mapping of part name -> Verdict whose passed is a bool, reasons a list of
    strings and detail a string; else what is wrong, naming the side and the part."""
    if not isinstance(parts, dict):
        return f"the {side}'s parts: expected a mapping, got {type(parts).__name__}"
    for k, v in parts.items():
        if not isinstance(v, Verdict):
            return f"the {side}'s part {k!r}: expected a verdict, got {type(v).__name__}"
        if not isinstance(v.passed, bool):
            return f"the {side}'s part {k!r}: passed is {v.passed!r:.40}, expected true or false"
        if not isinstance(v.reasons, list) or not all(isinstance(x, str) for x in v.reasons):
            return f"the {side}'s part {k!r}: reasons is {v.reasons!r:.40}, expected a list of strings"
        if not isinstance(v.detail, str):
            return f"the {side}'s part {k!r}: detail is {v.detail!r:.40}, expected a string"
    return ""


def judge(case: Case, control: dict | None, faulted: dict | None, error: str = "") -> dict:
    """One case's verdict from the parts of its control and of its faulted copy (dicts of Verdict).
    A run that did not finish, or parts that are garbled (garbled), are not judged: never a catch."""
    bad = error or ("" if control is None else garbled(control, "control")) or \
        ("" if faulted is None else garbled(faulted, "faulted copy"))
    row = dict(fault=case.name, check=case.check + "".join(f" + {t}" for t in case.then), must=case.must,
               catch=case.catch, clean=case.clean, expect=case.expect, brief=case.brief,
               control=_side(None if bad else control), faulted=_side(None if bad else faulted))
    if bad or control is None or faulted is None:
        return dict(row, caught=False, verdict=f"not judged: {case.name}: {bad or 'no verdict'}")
    if not control or not all(v.passed for v in control.values()):
        bad = [k for k, v in control.items() if not v.passed] or ["no parts"]
        return dict(row, caught=False, verdict=f"control FAILED the check ({', '.join(bad)})")
    if case.must == "pass":
        bad = [k for k, v in faulted.items() if not v.passed] or ([] if faulted else ["no parts"])
        return dict(row, caught=not bad, verdict="passed, as it must" if not bad else
                    f"FAILED {', '.join(bad)}, where it must pass")
    lack = [p for p in case.catch + case.clean if p not in faulted]
    if lack:
        return dict(row, caught=False, verdict=f"the check gave no part {', '.join(lack)}")
    passed = [p for p in case.catch if faulted[p].passed]
    if passed:
        return dict(row, caught=False, verdict=f"faulted design PASSED {', '.join(passed)}")
    reasons = [x for p in case.catch for x in faulted[p].reasons]
    if not matched(case.expect, reasons):
        return dict(row, caught=False, verdict=f"failed for another reason ({', '.join(reasons)[:160]})")
    dirty = [p for p in case.clean if not faulted[p].passed]
    if dirty:
        return dict(row, caught=False, verdict=f"also failed {', '.join(dirty)}: not caught by "
                                               f"{', '.join(case.catch)} alone")
    return dict(row, caught=True, verdict="caught")


def _side(parts: dict | None) -> dict:
    if parts is None:
        return dict(passed=False, reasons=[], detail="not run")
    return dict(passed=bool(parts) and all(v.passed for v in parts.values()),
                reasons=[x for v in parts.values() for x in v.reasons],
                detail="; ".join(f"{k}: {v.detail}" for k, v in parts.items()))


def matched(expect: list, reasons: list) -> bool:
    """Every expected reason is among the reasons (an expected 'klayout:capm.2' matches 'klayout:capm.2a')."""
    return all(any(r == e or r.startswith(e) for r in reasons) for e in expect)


def judge_list(rows: list, listed: list, block: str) -> dict:
    """The cases' rows against the not-yet-met list's fault rows: a brief fault must be caught (never
    listed); a missed case of our own is 'known' when listed, else 'unlisted'; a listed case that
    was caught is 'stale'; a listed fault the table does not have is 'unknown'. ok: none of those but
    'known'."""
    from .notmet import FAULT, is_fault
    mine = {x["figure"][len(FAULT):]: x for x in listed if x["block"] == block and is_fault(x)}
    names = {r["fault"] for r in rows}
    brief = [r for r in rows if r["brief"] and not r["caught"]]
    brief_listed = [r["fault"] for r in rows if r["brief"] and r["fault"] in mine]
    known = [r for r in rows if not r["brief"] and not r["caught"] and r["fault"] in mine
             and not r["verdict"].startswith("not judged")]
    unlisted = [r for r in rows if not r["brief"] and not r["caught"] and r not in known]
    stale = [r for r in rows if r["caught"] and r["fault"] in mine]
    unknown = sorted(set(mine) - names)
    ok = not (brief or brief_listed or unlisted or stale or unknown)
    return dict(brief=brief, brief_listed=brief_listed, known=known, unlisted=unlisted, stale=stale,
                unknown=unknown, ok=ok)


# what each term of judge_list prints (by row, or by name)
_REPORT = [("brief", "BRIEF FAULT MISSED: {fault} ({brief}): {verdict}"),
           ("brief_listed", "A BRIEF FAULT ON THE LIST: {0}: the brief's faults must be caught, never listed"),
           ("known", "missed, on the not-yet-met list: {fault}: {verdict}"),
           ("unlisted", "MISSED, NOT ON THE LIST: {fault}: {verdict}"),
           ("stale", "STALE: {fault} is caught now: take it off the not-yet-met list"),
           ("unknown", "UNKNOWN: the not-yet-met list names fault {0}, which the table does not have")]


def list_report(v: dict) -> list[str]:
    return [fmt.format(x, **x) if isinstance(x, dict) else fmt.format(x) for key, fmt in _REPORT for x in v[key]]


# ---------------------------------------------------------------- the run
def read_probe(d, where: str) -> tuple[dict, list]:
    """A probe's result {'parts': {part: {passed, reasons, detail}}, 'ledger': [[deck, ns]]} as
    (parts as Verdicts, ledger). A key missing or of the wrong type (a passed that is not true or
    false, reasons that are not a list of strings): FaultError naming `where` and the key."""
    if not isinstance(d, dict) or "parts" not in d or "ledger" not in d:
        got = sorted(d) if isinstance(d, dict) else d
        raise FaultError(f"{where}: expected keys parts and ledger, got {got!r:.80}")
    if not isinstance(d["parts"], dict):
        raise FaultError(f"{where}: parts: expected a mapping, got {type(d['parts']).__name__}")
    parts = {}
    for k, v in d["parts"].items():
        need = {"passed", "reasons", "detail"}
        lack = sorted(need - set(v)) if isinstance(v, dict) else sorted(need)
        if lack:
            raise FaultError(f"{where}: parts.{k}: missing {', '.join(lack)}")
        parts[k] = Verdict(v["passed"], v["reasons"], v["detail"])
        bad = garbled({k: parts[k]}, "probe")
        if bad:
            raise FaultError(f"{where}: parts.{k}: {bad.split(': ', 1)[1]}")
    led = d["ledger"]
    if not isinstance(led, list) or not all(isinstance(x, list) and len(x) == 2 and isinstance(x[0], str)
                                            and isinstance(x[1], (int, float)) and not isinstance(x[1], bool)
                                            for x in led):
        raise FaultError(f"{where}: ledger: expected a list of [deck, ns], got {led!r:.80}")
    return parts, led


def run(blk, only: list | None = None) -> list[dict]:
    cases_dir = table_dir(blk)
    table = cases_dir / TABLE
    cases = load(blk)
    if only:
        cases = [c for c in cases if c.name in only]
    files = tracked_files()
    work = blk.build / "faults"
    work.mkdir(parents=True, exist_ok=True)
    groups: dict = {}
    for c in cases:
        groups.setdefault(c.control_key, []).append(c)
    mod = _checks_module(cases_dir)
    ctx = {"ref_build": blk.build, "cases": cases_dir, "prepared": None}
    prepared = {}
    for c in cases:       # shared inputs, in this tree, before the copies (e.g. a noise sizing)
        fn = getattr(mod, "PREPARE", {}).get(c.check) if mod is not None else None
        if fn is not None and c.prepare_key not in prepared:
            p = work / f"_prepared_{len(prepared)}.json"
            p.write_text(to_json(fn(blk, ctx, **c.args), p))
            prepared[c.prepare_key] = p

    def control(key):
        first = groups[key][0]
        names = ", ".join(c.name for c in groups[key])
        if first.control == "ci":       # the CI's own run of the same check on the same sources
            parts = _check_fn(mod, first.check)(blk, ctx, **first.args, from_ci=True)
            return read_probe({"parts": {k: vars(v) for k, v in parts.items()}, "ledger": []},
                              f"the control of {names} (the CI's run of {first.check})")
        tree = make_copy(work / f"_control_{sorted(groups).index(key)}" / "tree", files)
        return read_probe(probe_in(tree, blk, [c.name for c in groups[key]], table, tree.parent / "probe.json",
                                   control=True, prepared=prepared.get(first.prepare_key)),
                          f"the control of {names} ({tree.parent / 'probe.json'})")

    def faulted(c):
        tree = make_copy(work / c.name / "tree", files)
        plant(c, tree, cases_dir)
        return read_probe(probe_in(tree, blk, [c.name], table, tree.parent / "probe.json",
                                   prepared=prepared.get(c.prepare_key)),
                          f"the faulted copy of {c.name} ({tree.parent / 'probe.json'})")

    def safe(fn, x):
        try:
            return fn(x), ""
        except Exception as e:      # recorded as such: a crash is neither a pass nor a catch
            return None, f"{type(e).__name__}: {e}"[:400]

    with cf.ThreadPoolExecutor(max_workers=max(1, sim.jobs_default())) as ex:
        ctl = dict(zip(groups, ex.map(lambda k: safe(control, k), groups)))
        flt = dict(zip([c.name for c in cases], ex.map(lambda c: safe(faulted, c), cases)))
    for d, _ in list(ctl.values()) + list(flt.values()):     # each copy's decks once (a control serves a group)
        for deck, ns in (d[1] if d else []):
            sim.ledger_add(deck, ns)
    rows = []
    for c in cases:
        (cd, ce), (fd, fe) = ctl[c.control_key], flt[c.name]
        rows.append(judge(c, cd[0] if cd else None, fd[0] if fd else None, ce or fe))
    return rows


def print_rows(rows: list) -> None:
    print(f"{'fault':18s} {'check':24s} {'must':5s} {'expected reason':28s} {'control':8s} {'faulted':8s} verdict")
    for r in rows:
        print(f"{r['fault']:18s} {r['check'][:24]:24s} {r['must']:5s} {', '.join(r['expect'])[:28]:28s} "
              f"{'pass' if r['control']['passed'] else 'FAIL':8s} {'pass' if r['faulted']['passed'] else 'FAIL':8s} "
              f"{r['verdict']}")
        print(f"{'':18s}   control: {r['control']['detail'][:120]}")
        print(f"{'':18s}   faulted: {r['faulted']['detail'][:120]}")


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["probe"]:
        return probe(argv[1:])
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", required=True, help="a block name (blocks/NAME) or a block folder")
    ap.add_argument("--only", default=None)
    a = ap.parse_args(argv)
    from . import notmet
    blk = block_mod.load(a.block)
    rows = run(blk, a.only.split(",") if a.only else None)
    print_rows(rows)
    v = judge_list(rows, notmet.load(), blk.name)
    out = blk.build / "faults.json"
    from .datasheet import commit
    out.write_text(json.dumps(dict(commit=commit(), rows=rows,
                                   list={k: v[k] for k in ("known", "unlisted", "stale", "unknown")}),
                              indent=1, default=sim.json_default))
    for line in list_report(v):
        print(line)
    caught = sum(r["caught"] for r in rows)
    print(f"faults: {caught} of {len(rows)} caught or passed as they must; {len(v['known'])} listed misses")
    return 0 if rows and v["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())

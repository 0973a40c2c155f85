"""The planted-fault harness (finetank/faults.py) and the DCO's fault table: every patch applies to
today's sources and says it is a deliberate test bug; the product code names no fault; each term
of the judge has a case that fails when it is wrong; the table and the list refuse bad input."""
from __future__ import annotations

import importlib.util
import math
import re
import subprocess

import pytest
import yaml

from finetank import block, faults as F, notmet
from finetank.faults import Case, Verdict

ROOT = block.ROOT
CASES = ROOT / "tests" / "cases" / "faults" / "dco"


@pytest.fixture(scope="module")
def dco():
    return block.load("dco")


@pytest.fixture(scope="module")
def table(dco):
    return F.load(dco)


@pytest.fixture(scope="module")
def planted(tmp_path_factory, table):
    """Every patched case planted in its own copy of today's sources: {name: copy}."""
    files = F.tracked_files()
    out = {}
    for c in table:
        if c.patch:
            tree = F.make_copy(tmp_path_factory.mktemp(c.name) / "tree", files)
            F.plant(c, tree, CASES)
            out[c.name] = tree
    return out


# ---------------------------------------------------------------- the patches
def test_every_patch_applies_and_changes_the_copy(planted, table):
    for c in table:
        if not c.patch:
            continue
        tree = planted[c.name]
        changed = [f for f in re.findall(r"^\+\+\+ b/(\S+)", (CASES / c.patch).read_text(), flags=re.M)]
        assert changed, c.name
        for f in changed:
            assert (tree / f).read_text() != (ROOT / f).read_text(), (c.name, f)


def test_every_fault_file_says_it_is_a_deliberate_test_bug(table):
    for c in table:
        head = (CASES / (c.patch or c.mutate)).read_text().splitlines()[0]
        assert head.startswith("# DELIBERATE TEST BUG: planted fault") and f"'{c.name}'" in head, c.name
    # and no patch or mutator lies in the folder unlisted
    files = {p.name for p in CASES.iterdir() if p.suffix in (".patch",) or
             (p.suffix == ".py" and p.name != "checks.py")}
    assert files == {c.patch or c.mutate for c in table}


def test_a_patch_that_does_not_apply_is_an_error(tmp_path, table):
    c = next(c for c in table if c.name == "net_open")
    tree = F.make_copy(tmp_path / "tree", F.tracked_files())
    p = tree / "blocks" / "dco" / "layout.py"
    p.write_text(p.read_text().replace('cv.via(xv, y_dp, "m1", "m2")', 'cv.via(xv, y_dp, "m1", "m2")  # moved'))
    with pytest.raises(F.FaultError, match="does not apply"):
        F.plant(c, tree, CASES)
    # a garbled patch does not apply either
    bad = tmp_path / "garbled.patch"
    for text in ((CASES / c.patch).read_text().replace('y_dp, "m1", "m2")', 'y_dp, "m1", "m3")'),   # garbled
                 (CASES / c.patch).read_text().split("@@")[0],                                       # cut short
                 ""):                                                                                # empty
        bad.write_text(text)
        with pytest.raises(F.FaultError, match="does not apply"):
            F.plant(Case(name="x", check="layout", patch=str(bad)),
                    F.make_copy(tmp_path / "t2", F.tracked_files()), tmp_path)


def test_the_sizing_patches_are_what_their_headers_say(planted):
    from blocks.dco import netlist
    p0 = netlist.load_params()
    third = yaml.safe_load((planted["pair_third"] / "blocks/dco/params.yaml").read_text())
    assert abs(third["pair"]["w_finger"] * 3 - p0["pair"]["w_finger"]) < 0.02
    edge = yaml.safe_load((planted["pair_startup_edge"] / "blocks/dco/params.yaml").read_text())
    assert edge["pair"]["w_finger"] == 1.62 < p0["pair"]["w_finger"]
    assert {k: v for k, v in edge["pair"].items() if k != "w_finger"} == \
        {k: v for k, v in p0["pair"].items() if k != "w_finger"}
    half = yaml.safe_load((planted["msb_half"] / "blocks/dco/params.yaml").read_text())
    body = netlist.render_dut(half, "sim")
    assert re.search(r"XCP4 outp dp4 sky130_fd_pr__cap_mim_m3_1 .* m=8\b", body)
    assert re.search(r"XMS4 .* m=16\b", body)
    assert re.search(r"XCP3 outp dp3 sky130_fd_pr__cap_mim_m3_1 .* m=8\b", body)   # the rest unchanged
    assert netlist.load_params() == p0                                            # the sources untouched


def test_the_reference_patches_move_mref_by_the_stated_fraction_of_the_tolerance(planted):
    """ref_w_past_tol / ref_w_inside_tol: MREF's W at (1 + 2 tol) and (1 + 0.5 tol); nf_same_w:
    two fingers at the same total W. Rendered by the copy's own generator, in its own process."""
    from finetank import tech
    code = ("from blocks.dco import layout, netlist; import re, sys; "
            "t = layout.ref_netlist(netlist.load_params()); "
            "print(re.search(r'^XMREF .*$', t, flags=re.M).group(0))")
    w0 = block.load("dco").sizing()["tail"]["w_ref"]
    for name, k in (("ref_w_past_tol", 2.0), ("ref_w_inside_tol", 0.5)):
        w = float(re.search(r"W=(\S+)", _run_in(planted[name], code).stdout).group(1))
        assert w / w0 - 1 == pytest.approx(k * tech.LVS_SIZE_TOL, rel=1e-3), name
    line = _run_in(planted["nf_same_w"], code).stdout
    assert float(re.search(r"W=(\S+)", line).group(1)) == w0 and "nf=2" in line


def _run_in(tree, code):
    import os
    import sys
    r = subprocess.run([sys.executable, "-c", code], cwd=tree, capture_output=True, text=True,
                       env=dict(os.environ, PYTHONPATH=str(tree)))
    assert r.returncode == 0, r.stderr[-500:]
    return r


def test_the_extracted_port_mutator_swaps_two_ports_only(tmp_path):
    import sys
    net = tmp_path / "dco_lvs.spice"
    net.write_text("* x\n.subckt dco VDD VSS outp outn cb0 fb0\nM1 a b c d n\n.ends\n")
    r = subprocess.run([sys.executable, str(CASES / "ports_ext_swapped.py"), str(tmp_path), "dco"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert ".subckt dco VDD VSS outn outp cb0 fb0\n" in net.read_text()
    net.write_text("* no subckt line\n")
    r = subprocess.run([sys.executable, str(CASES / "ports_ext_swapped.py"), str(tmp_path), "dco"],
                       capture_output=True, text=True)
    assert r.returncode != 0


# ---------------------------------------------------------------- no fault in the product
def test_the_product_names_no_fault(table):
    """No fault name, fault parameter or fault hook in blocks/ or finetank/ (outside the harness)."""
    files = subprocess.run(["git", "ls-files", "blocks", "finetank"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    names = {c.name for c in table}
    bad = []
    for f in files:
        if f == "finetank/faults.py" or not f.endswith((".py", ".j2", ".yaml", ".tcl")):
            continue
        text = (ROOT / f).read_text()
        if re.search(r"\bfault\s*(:\s*str|=\s*None|=\s*fault\b)|\bFAULTS\b|--fault\b|hook\(\"faults\"\)", text):
            bad.append(f"{f}: a fault parameter or hook")
        bad += [f"{f}: {n}" for n in names if re.search(rf"\b{n}\b", text)]
    assert bad == []


# ---------------------------------------------------------------- the table
def _table(tmp_path, rows, block_name="dco"):
    p = tmp_path / "faults.yaml"
    for r in rows:
        src = r.get("patch") or r.get("mutate")
        if src:
            (tmp_path / src).write_text("# x\n")
    p.write_text(yaml.safe_dump({"block": block_name, "faults": rows}))
    return p


GOOD = {"name": "a", "patch": "a.patch", "check": "layout", "catch": ["lvs"], "expect": ["lvs:net"]}


@pytest.mark.parametrize("change, match", [
    ({"name": ""}, r"faults\[0\]\.name"),
    ({"patch": None, "mutate": None}, "exactly one of patch / mutate"),
    ({"mutate": "a.py"}, "exactly one of patch / mutate"),
    ({"must": "maybe"}, r"\.must: expected fail or pass"),
    ({"catch": []}, "a fault needs catch and expect"),
    ({"expect": "lvs:net"}, r"\.expect: expected a list"),
    ({"clean": ["lvs"]}, "cannot be in catch and clean"),
    ({"unknown": 1}, "keys among"),
    ({"must": "pass"}, "a case that must pass has no catch"),
])
def test_a_bad_table_names_file_and_key(tmp_path, dco, change, match):
    row = {k: v for k, v in dict(GOOD, **change).items() if v is not None}
    with pytest.raises(F.FaultError, match=match) as e:
        F.load(dco, _table(tmp_path, [row]))
    assert "faults.yaml" in str(e.value)


def test_a_table_without_its_patch_file_or_for_another_block_is_refused(tmp_path, dco):
    p = _table(tmp_path, [GOOD])
    (tmp_path / "a.patch").unlink()
    with pytest.raises(F.FaultError, match="a.patch missing"):
        F.load(dco, p)
    with pytest.raises(F.FaultError, match="block: dco"):
        F.load(dco, _table(tmp_path, [GOOD], block_name="inv"))
    with pytest.raises(F.FaultError, match="the same name twice"):
        F.load(dco, _table(tmp_path, [GOOD, GOOD]))
    with pytest.raises(F.FaultError, match="missing"):
        F.load(dco, tmp_path / "none.yaml")


def test_the_dco_table_plants_the_brief_five_and_the_lvs_cases(table):
    brief = [c for c in table if c.brief]
    assert len(brief) == 5
    by = {c.name: c for c in table}
    for n in ("ports_ref_swapped", "ports_ext_swapped", "ref_w_past_tol", "nf_same_w"):
        assert by[n].catch == ["lvs"] and "drc" in by[n].clean, n
    assert by["ref_w_inside_tol"].must == "pass" and by["mim_at_rule"].must == "pass"


# ---------------------------------------------------------------- the judge, term by term
OK = Verdict(True, [], "ok")


def _lvs(kind):
    return Verdict(False, [f"lvs:{kind}"], f"LVS {kind}")


CASE = Case(name="c", check="layout", patch="c.patch", catch=["lvs"], expect=["lvs:net"], clean=["drc"])
CONTROL = {"lvs": OK, "drc": OK, "guard_ring": OK}


def test_judge_catches_the_fault_as_named():
    r = F.judge(CASE, CONTROL, {"lvs": _lvs("net"), "drc": OK, "guard_ring": OK})
    assert r["caught"] and r["verdict"] == "caught"


@pytest.mark.parametrize("control, faulted, why", [
    ({"lvs": _lvs("net"), "drc": OK}, {"lvs": _lvs("net"), "drc": OK}, "control FAILED"),        # control
    ({}, {"lvs": _lvs("net"), "drc": OK}, "control FAILED"),                                     # no parts
    (CONTROL, {"lvs": OK, "drc": OK}, "PASSED lvs"),                                             # missed
    (CONTROL, {"lvs": _lvs("property"), "drc": OK}, "another reason"),                           # reason
    (CONTROL, {"lvs": _lvs("net"), "drc": Verdict(False, ["klayout:m1.1"], "x")}, "not caught by lvs alone"),
    (CONTROL, {"drc": OK}, "no part lvs"),                                                      # part gone
])
def test_judge_each_term_fails_when_wrong(control, faulted, why):
    r = F.judge(CASE, control, faulted)
    assert not r["caught"] and why in r["verdict"], r["verdict"]


def test_judge_a_run_that_did_not_finish_is_not_judged():
    assert F.judge(CASE, None, {"lvs": _lvs("net")}, "FaultError: boom")["verdict"].startswith("not judged")
    assert not F.judge(CASE, CONTROL, None)["caught"]


def test_judge_every_expected_reason_is_needed():
    c = Case(name="d", check="layout", patch="d.patch", catch=["drc"],
             expect=["klayout:capm.2a", "magic:MiM cap spacing"])
    both = Verdict(False, ["klayout:capm.2a", "magic:MiM cap spacing <2>"], "x")
    assert F.judge(c, CONTROL, {"drc": both})["caught"]
    one = Verdict(False, ["klayout:capm.2a"], "x")
    assert not F.judge(c, CONTROL, {"drc": one})["caught"]


def test_judge_a_case_that_must_pass():
    c = Case(name="p", check="layout", patch="p.patch", must="pass")
    assert F.judge(c, CONTROL, {"lvs": OK, "drc": OK})["caught"]
    r = F.judge(c, CONTROL, {"lvs": _lvs("property"), "drc": OK})
    assert not r["caught"] and "where it must pass" in r["verdict"]
    assert not F.judge(c, CONTROL, {})["caught"]


# ---------------------------------------------------------------- the list
def _row(name, caught, brief=""):
    return dict(fault=name, caught=caught, brief=brief, verdict="caught" if caught else "faulted design PASSED lvs")


def _listed(*names):
    return [dict(block="dco", figure=notmet.FAULT + n) for n in names]


def test_judge_list_terms():
    rows = [_row("b", True, brief="x"), _row("own", False), _row("ok", True)]
    assert F.judge_list(rows, _listed("own"), "dco")["ok"]                      # a listed own miss
    assert not F.judge_list(rows, [], "dco")["ok"]                               # unlisted miss
    assert not F.judge_list(rows, _listed("own", "ok"), "dco")["ok"]             # stale: caught now
    assert not F.judge_list(rows, _listed("own", "gone"), "dco")["ok"]           # the table lacks it
    brief_missed = [_row("b", False, brief="x"), _row("own", False)]
    assert not F.judge_list(brief_missed, _listed("own"), "dco")["ok"]           # a brief fault missed
    assert not F.judge_list(brief_missed, _listed("own", "b"), "dco")["ok"]      # ... even if listed
    other = [dict(block="inv", figure=notmet.FAULT + "own")]
    assert not F.judge_list(rows, other, "dco")["ok"]                            # another block's row
    crashed = [dict(_row("own", False), verdict="not judged: FaultError: x")]
    assert not F.judge_list(crashed, _listed("own"), "dco")["ok"]                # a crash is not a miss


def test_the_list_reads_and_refuses_fault_rows(tmp_path):
    p = tmp_path / "l.yaml"
    good = {"block": "dco", "fault": "net_open", "check": "layout", "measured": "LVS match", "issue": 31}
    p.write_text(yaml.safe_dump({"rows": [good]}))
    (r,) = notmet.load(p)
    assert notmet.is_fault(r) and r["figure"] == "fault:net_open" and math.isnan(r["measured"])
    assert notmet.judge([], [r], "dco")["ok"]            # the spec check does not hold fault rows
    for bad, match in ((dict(good, measured=""), "measured"), (dict(good, extra=1), "unknown keys"),
                       ({k: v for k, v in good.items() if k != "check"}, "missing keys")):
        p.write_text(yaml.safe_dump({"rows": [bad]}))
        with pytest.raises(notmet.NotMetError, match=match):
            notmet.load(p)


# ---------------------------------------------------------------- the DCO's checks
def _checks():
    spec = importlib.util.spec_from_file_location("dco_fault_checks", CASES / "checks.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_startup_reason_names_why_the_row_fails(dco):
    """late (started and settled, t90 past the limit), none (never started), not settled; nothing
    when the row passes: just past and just inside the limit."""
    m = _checks()
    lim = dco.spec.figures["startup"].limit_max
    note = "supply ramp + fixed-seed noise, 90 % of the settled amplitude"
    assert m.startup_reason(dco, lim * 1.001, note) == ["startup:late"]
    assert m.startup_reason(dco, lim * 0.999, note) == []
    assert m.startup_reason(dco, float("nan"), "no start-up: word 31,15 ends at 0.0003 V") == ["startup:none"]
    assert m.startup_reason(dco, float("nan"), "not settled (word 31,15: amp moved 3 %)") == ["startup:not settled"]


def test_every_check_the_table_names_exists_and_is_costed(dco, table):
    m = _checks()
    for c in table:
        for name in [c.check] + c.then:
            assert name == F.LAYOUT or callable(getattr(m, name, None)), name
            assert name in m.COST, name
    decks = F.stage_cost(dco)
    assert decks and all(d.runs == 1 for d in decks)


def test_the_list_report_prints_every_term():
    v = dict(brief=[_row("b", False, brief="x")], brief_listed=["b"], known=[_row("k", False)],
             unlisted=[_row("u", False)], stale=[_row("s", True)], unknown=["z"])
    lines = F.list_report(v)
    assert len(lines) == 6
    for word, name in (("BRIEF FAULT MISSED", "b"), ("ON THE LIST", "b"), ("on the not-yet-met list", "k"),
                       ("NOT ON THE LIST", "u"), ("STALE", "s"), ("UNKNOWN", "z")):
        assert any(word in ln and name in ln for ln in lines), word
    assert F.list_report({k: [] for k in v}) == []


def _summary(**kw):
    s = dict(lvs_pass=True, lvs_kind="match", lvs_detail="Circuits match uniquely.", drc_magic=0, drc_klayout=0,
             drc_magic_rules={}, drc_klayout_rules={}, drc_errors={}, checks={"guard_ring": True, "shield": True})
    s.update(kw)
    return s


def test_layout_parts_read_the_summary_and_never_pass_what_did_not_run():
    p = F.layout_parts(_summary())
    assert set(p) == {"lvs", "drc", "guard_ring", "shield"} and all(v.passed for v in p.values())
    assert F.layout_parts(_summary(lvs_pass=False, lvs_kind="ports"))["lvs"].reasons == ["lvs:ports"]
    d = F.layout_parts(_summary(drc_klayout=1, drc_klayout_rules={"capm.2a": 1}))["drc"]
    assert not d.passed and d.reasons == ["klayout:capm.2a"]
    d = F.layout_parts(_summary(drc_magic=1, drc_magic_rules={"MiM cap spacing": 1}))["drc"]
    assert not d.passed and d.reasons == ["magic:MiM cap spacing"]
    for none in (dict(drc_magic=None), dict(drc_klayout=None)):      # DRC not run or its report unread
        d = F.layout_parts(_summary(**none))["drc"]
        assert not d.passed and d.reasons[0].startswith("drc:not run")
    g = F.layout_parts(_summary(checks={"guard_ring": False, "shield": True}))
    assert not g["guard_ring"].passed and g["guard_ring"].reasons == ["guard_ring:missing"] and g["shield"].passed
    with pytest.raises(KeyError):                                    # a summary without its checks
        F.layout_parts({k: v for k, v in _summary().items() if k != "checks"})


def test_run_counts_each_copys_decks_once(monkeypatch, dco, table, tmp_path):
    """A control serves every case of its group: its decks join the ledger once, as the plan counts
    them (finetank.budget holds the stage to it); each faulted copy's once."""
    import types
    from finetank import sim
    calls = []

    def fake_probe(tree, blk, names, tbl, out, control=False, prepared=None):
        calls.append((tuple(names), control))
        return {"parts": {"x": {"passed": control, "reasons": [] if control else ["x"], "detail": ""}},
                "ledger": [[f"{'c' if control else 'f'}:{','.join(names)}", 1.0]]}

    stub = types.SimpleNamespace(PREPARE={}, **{c.check: (lambda blk, ctx, **kw: {"x": Verdict(True, [], "")})
                                                for c in table})
    monkeypatch.setattr(F, "probe_in", fake_probe)
    monkeypatch.setattr(F, "make_copy", lambda dst, files: dst)
    monkeypatch.setattr(F, "plant", lambda c, tree, cases: None)
    monkeypatch.setattr(F, "_checks_module", lambda cases: stub)
    monkeypatch.setattr(type(dco), "build", property(lambda self: tmp_path))
    mark = sim.ledger_mark()
    rows = F.run(dco)
    ran = sim.ledger_since(mark)
    copies = {c.control_key for c in table if c.control == "copy"}
    assert len(ran) == len(table) + len(copies) == len(calls)
    assert len({d for d, _ in ran}) == len(ran)            # no copy counted twice
    assert len(rows) == len(table)

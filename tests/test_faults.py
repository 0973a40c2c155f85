"""The planted-fault harness (finetank/faults.py) and the DCO's fault table: every patch applies to
today's sources and says it is a deliberate test bug; the product code names no fault; each term
of the judge has a case that fails when it is wrong; the table and the list refuse bad input."""
from __future__ import annotations

import functools
import json
import importlib.util
import math
import re
import subprocess
import types

import pytest
import yaml

from finetank import block, faults as F, notmet, sim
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
             drc_magic_rules={}, drc_klayout_rules={}, drc_errors={}, checks={"guard_ring": True, "shield": True},
             errors={})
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


@pytest.mark.parametrize("kw, word", [(dict(errors={"magic": "magic exit 1"}), "did not run through"),
                                      (dict(lvs_pass="False"), "lvs_pass = 'False'"),
                                      (dict(lvs_pass=None), "lvs_pass = None"),
                                      (dict(checks={"guard_ring": True, "shield": "false"}), "checks.shield = 'false'"),
                                      (dict(checks={"guard_ring": 1, "shield": True}), "checks.guard_ring = 1")])
def test_layout_parts_garbled_or_errored_summary_is_no_verdict(kw, word):
    """A flow that recorded an error, or a pass flag that is not a bool (one flag among good ones),
    is no verdict (FaultError naming it). Fails when layout_parts reads the flags with bool() again
    (the string 'False' and 'false' are true) or ignores the flow's errors."""
    with pytest.raises(F.FaultError, match=word):
        F.layout_parts(_summary(**kw))


def test_probe_json_keeps_bools_and_refuses_the_rest():
    """A probe's result: numpy's bool as a bool, numpy's numbers as numbers; an object json cannot
    write is an error, never its str() (which wrote a numpy bool as the string 'True')."""
    import numpy as np
    d = json.loads(json.dumps({"a": np.bool_(False), "b": np.float64(2.5), "c": np.int64(3)}, default=sim.json_default))
    assert d == {"a": False, "b": 2.5, "c": 3} and d["a"] is False
    with pytest.raises(TypeError, match="cannot be written"):
        json.dumps({"x": object()}, default=sim.json_default)


def _stub_copies(monkeypatch, dco, table, tmp_path, fake_probe) -> None:
    """F.run with no copy made or planted: each probe is fake_probe, each check passes."""
    stub = types.SimpleNamespace(PREPARE={}, **{c.check: (lambda blk, ctx, **kw: {"x": Verdict(True, [], "")})
                                                for c in table})
    monkeypatch.setattr(F, "probe_in", fake_probe)
    monkeypatch.setattr(F, "make_copy", lambda dst, files: dst)
    monkeypatch.setattr(F, "plant", lambda c, tree, cases: None)
    monkeypatch.setattr(F, "_checks_module", lambda cases: stub)
    monkeypatch.setattr(type(dco), "build", property(lambda self: tmp_path))


def test_run_counts_each_copys_decks_once(monkeypatch, dco, table, tmp_path):
    """A control serves every case of its group: its decks join the ledger once, as the plan counts
    them (finetank.budget holds the stage to it); each faulted copy's once."""
    calls = []

    def fake_probe(tree, blk, names, tbl, out, control=False, prepared=None):
        calls.append((tuple(names), control))
        return {"parts": {"x": {"passed": control, "reasons": [] if control else ["x"], "detail": ""}},
                "ledger": [[f"{'c' if control else 'f'}:{','.join(names)}", 1.0]]}

    _stub_copies(monkeypatch, dco, table, tmp_path, fake_probe)
    mark = sim.ledger_mark()
    rows = F.run(dco)
    ran = sim.ledger_since(mark)
    copies = {c.control_key for c in table if c.control == "copy"}
    assert len(ran) == len(table) + len(copies) == len(calls)
    assert len({d for d, _ in ran}) == len(ran)            # no copy counted twice
    assert len(rows) == len(table)


# ---------------------------------------------------------------- the fine-step check, at its limit
@functools.lru_cache(maxsize=1)
def _probed_nets() -> tuple:
    return tuple(block.load("dco").sizing()["settle_probes"])


def _settled_row(coarse, fine, freq, moved=0.0):
    """A bench row whose closing windows agree (settled) and hold every probed net of the sizing's
    settle_probes; window B's tail node moved by `moved` V."""
    w = dict({"freq": freq, "amp": 0.8, "idd": 2.7e-3}, **{f"node:{n}": 0.9 for n in _probed_nets()})
    return dict(coarse=coarse, fine=fine, freq=freq, vdd=1.8,
                windows={"a": w, "b": dict(w, **{"node:tail": 0.9 + moved})})


def _fine_rows(bit0, bit1=8e6, sign=1, f0=2.2e9):
    """The rows of checks.FINE_STEP_WORDS for a bank whose bits add up: f(code) = f0 - sign (bit0 b0
    + bit1 b1); the LSB the check reads, (f(0) - f(2)) / 2, is sign bit1 / 2 (4 MHz here)."""
    return [_settled_row(16, k, f0 - sign * (bit0 * (k & 1) + bit1 * (k >> 1 & 1))) for k in range(4)]


SIGNS = [pytest.param(1, id="f-falls"), pytest.param(-1, id="f-rises")]


@pytest.mark.parametrize("sign", SIGNS)
def test_fine_step_just_past_and_just_inside_a_quarter(dco, sign):
    """Bit 0's step at 25 % of the 4 MHz LSB times (1 - 1e-6) is missing, at (1 + 1e-6) and at 25 %
    exactly it is there, in either direction of the code. Fails when FINE_STEP_FRACTION in
    tests/cases/faults/dco/checks.py is 0.2 instead of 0.25 (just past passes), when >= becomes >
    (exactly 25 % fails), or when abs() is dropped from step0 and lsb (the rising bank fails)."""
    m = _checks()
    q = 0.25 * 4e6
    past = m.fine_step_verdict(dco, _fine_rows(q * (1 - 1e-6), sign=sign))
    assert not past.passed and past.reasons == ["fine step missing"], past
    for b0 in (q * (1 + 1e-6), q):
        v = m.fine_step_verdict(dco, _fine_rows(b0, sign=sign))
        assert v.passed and v.reasons == [] and v.passed is True, (b0, v)


def _garble(rows, k, how):
    rows = [dict(r) for r in rows]
    if how == "nan":
        rows[k]["freq"] = float("nan")
    elif how in ("+inf", "-inf"):
        rows[k]["freq"] = float(how)
    elif how == "missing":
        del rows[k]["freq"]
    elif how == "string":
        rows[k]["freq"] = "2.2e9"
    elif how == "bool":
        rows[k]["freq"] = True
    elif how == "row gone":
        del rows[k]
    elif how == "swapped":
        rows[k], rows[(k + 1) % 4] = rows[(k + 1) % 4], rows[k]
    return rows


@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("how", ["nan", "+inf", "-inf", "missing", "string", "bool", "row gone", "swapped"])
@pytest.mark.parametrize("k", [0, 1, 2, 3])
def test_fine_step_unread_is_never_the_missing_step(dco, table, k, how, sign):
    """A NaN or infinite step or LSB (a NaN or +-inf frequency at any of the four words), a frequency
    missing or not a number, a row gone or two rows swapped: the part fails as 'fine step unread',
    which is not the reason fine_drain_open expects, so the judge does not count it as caught (and a
    control that reads so fails). Fails when the NaN test in checks.py:fine_step_verdict is removed (a
    NaN step then reads as 'fine step missing', the expected catch), and when checks.py:_number
    tests `not math.isnan(x)` instead of `math.isfinite(x)` (an infinite step passed)."""
    m = _checks()
    v = m.fine_step_verdict(dco, _garble(_fine_rows(0.0, sign=sign), k, how))     # bit 0 gone: a catch if read
    assert not v.passed and v.reasons == ["fine step unread"], v
    case = next(c for c in table if c.name == "fine_drain_open")
    ctl = dict(CONTROL, fine_step=m.fine_step_verdict(dco, _fine_rows(4e6, sign=sign)), shield=OK)
    r = F.judge(case, ctl, {"lvs": _lvs("net"), "fine_step": v, "guard_ring": OK, "shield": OK})
    assert not r["caught"] and "another reason" in r["verdict"], r["verdict"]
    r = F.judge(case, dict(ctl, fine_step=v), {"lvs": _lvs("net"), "fine_step": v, "guard_ring": OK, "shield": OK})
    assert not r["caught"] and "control FAILED the check (fine_step)" in r["verdict"], r["verdict"]


def test_fine_step_zero_lsb_is_not_a_pass(dco):
    """A bank whose bit 1 moves nothing has no LSB to judge bit 0 by: the part fails ('fine LSB zero',
    not the expected 'fine step missing'), where |step0| >= 0.25 * 0 would pass a dead bank. Fails
    when the zero-LSB test in checks.py:fine_step_verdict is removed."""
    m = _checks()
    for b0 in (0.0, 1e6):
        v = m.fine_step_verdict(dco, _fine_rows(b0, bit1=0.0))
        assert not v.passed and v.reasons == ["fine LSB zero"], v


@pytest.mark.parametrize("sign", SIGNS)
def test_judge_the_fine_step_fault_at_the_limit(dco, table, sign):
    """fine_drain_open through the judge as the table states it (catch lvs and fine_step, clean
    guard_ring and shield): the faulted step just past the quarter is caught; just inside it the
    fault is missed ('PASSED fine_step'); a control just past fails the case; a control just inside
    passes it. Fails when judge in finetank/faults.py no longer requires every control part to pass,
    or no longer requires every `catch` part to fail."""
    m = _checks()
    case = next(c for c in table if c.name == "fine_drain_open")
    past, inside = (m.fine_step_verdict(dco, _fine_rows(1e6 * x, sign=sign)) for x in (1 - 1e-6, 1 + 1e-6))
    ctl = {"lvs": OK, "drc": OK, "guard_ring": OK, "shield": OK, "fine_step": inside}
    flt = {"lvs": _lvs("net"), "drc": Verdict(False, ["klayout:m3.x"], "x"), "guard_ring": OK, "shield": OK}
    assert F.judge(case, ctl, dict(flt, fine_step=past))["verdict"] == "caught"
    r = F.judge(case, ctl, dict(flt, fine_step=inside))
    assert not r["caught"] and "PASSED fine_step" in r["verdict"], r["verdict"]
    r = F.judge(case, dict(ctl, fine_step=past), dict(flt, fine_step=past))
    assert not r["caught"] and r["verdict"] == "control FAILED the check (fine_step)"
    r = F.judge(case, dict(ctl, shield=Verdict(False, ["shield:missing"], "x")), dict(flt, fine_step=past))
    assert not r["caught"] and r["verdict"] == "control FAILED the check (shield)"


@pytest.mark.parametrize("moved, ok", [(2.1e-3, False), (1.9e-3, True)])
@pytest.mark.parametrize("k", [0, 3])
def test_fine_step_not_settled_is_never_the_missing_step(dco, table, k, moved, ok):
    """One of the four words whose tail node moves 2.1 mV between its closing windows (tolerance
    2 mV) fails the part as 'fine step not settled' (not the expected 'fine step missing', even
    with bit 0 gone); at 1.9 mV the missing step is read and caught. Fails when fine_step_verdict in
    tests/cases/faults/dco/checks.py drops its not_settled test."""
    m = _checks()
    rows = _fine_rows(0.0)
    rows[k] = _settled_row(16, k, rows[k]["freq"], moved)
    v = m.fine_step_verdict(dco, rows)
    assert not v.passed and v.reasons == (["fine step missing"] if ok else ["fine step not settled"]), v
    case = next(c for c in table if c.name == "fine_drain_open")
    ctl = {"lvs": OK, "guard_ring": OK, "shield": OK, "fine_step": m.fine_step_verdict(dco, _fine_rows(4e6))}
    r = F.judge(case, ctl, {"lvs": _lvs("net"), "guard_ring": OK, "shield": OK, "fine_step": v})
    assert r["caught"] is ok, r["verdict"]


def _coarse_rows(steps_mhz, f0=2.75e9, moved=None):
    """Coarse rows 0..len(steps) at fine 8: f(k) - f(k + 1) = steps_mhz[k] MHz."""
    f = [f0]
    for s in steps_mhz:
        f.append(f[-1] - s * 1e6)
    moved = moved or {}
    return [dict(_settled_row(k, 8, x, moved.get(k, 0.0))) for k, x in enumerate(f)]


STEPS32 = [20.0] * 31
FULL = list(range(32))      # the full coarse deck's codes (the rows of _coarse_rows(STEPS32))


@pytest.mark.parametrize("order", [1, -1])
def test_coarse_verdict_smallest_step_and_worst_error_at_the_limits(dco, order):
    """coarse_vs_model's verdict: one step of 31 just below 0 MHz (strict: 0 fails too) fails
    'spec:coarse_monotonic', just above passes; one model code of four off by the limit (0.5 %)
    times (1 +- 1e-4), either sign, fails / passes 'spec:agreement_schematic'; the rest at 20 MHz and
    0.1 %. order: the planted step first or last. Fails when min_step in blocks/dco/jobs.py takes
    the largest step (highest), or when coarse_verdict takes the least error (lowest)."""
    m = _checks()
    lim = dco.spec.figures["agreement_schematic"].limit_max
    at = 0 if order == 1 else 30
    for step, ok in ((-1e-3, False), (0.0, False), (1e-3, True)):
        rows = _coarse_rows([step if i == at else s for i, s in enumerate(STEPS32)])
        v = m.coarse_verdict(dco, rows, FULL, lambda k: {r["coarse"]: r["freq"] for r in rows}[k] * 1.001, "x")
        assert v.passed is ok and v.reasons == ([] if ok else ["spec:coarse_monotonic"]), (step, v)
    rows = _coarse_rows(STEPS32)
    f = {r["coarse"]: r["freq"] for r in rows}
    codes = list(m.MODEL_CODES)[::order]
    for sign in (1, -1):
        for x, ok in ((1 + 1e-4, False), (1 - 1e-4, True)):
            err = {k: (sign * lim * x if k == codes[0] else 0.1) for k in codes}
            v = m.coarse_verdict(dco, rows, FULL, lambda k: f[k] * (1 + err[k] / 100), "x")
            assert v.passed is ok and v.reasons == ([] if ok else ["spec:agreement_schematic"]), (sign, x, v)


@pytest.mark.parametrize("how", ["nan step", "nan model", "code gone", "not settled"])
def test_coarse_verdict_unread_is_never_the_msb_fault(dco, table, how):
    """A NaN frequency in the deck, a NaN from the model, a model code missing from the deck, or a
    row that did not settle: the spec part fails with 'spec:unread ...' / 'spec:not settled', which
    msb_half does not expect, so the judge does not count it as caught even with a -200 MHz step in
    the deck. Fails when coarse_verdict in tests/cases/faults/dco/checks.py reads a NaN as
    'spec:<figure>' (or drops its not_settled test)."""
    m = _checks()
    steps = [20.0] * 15 + [-200.0] + [20.0] * 15                   # the MSB halved: a real catch if read
    rows = _coarse_rows(steps, moved={16: 2.1e-3} if how == "not settled" else None)
    f = {r["coarse"]: r["freq"] for r in rows}
    model = dict(f)
    if how == "nan step":
        rows[16] = dict(rows[16], freq=float("nan"))
    elif how == "nan model":
        model[31] = float("nan")
    elif how == "code gone":
        rows = [r for r in rows if r["coarse"] != 31]
    v = m.coarse_verdict(dco, rows, FULL, lambda k: model[k] * 1.1, "x")
    case = next(c for c in table if c.name == "msb_half")
    assert not v.passed and any(r.startswith(("spec:unread", "spec:not settled")) for r in v.reasons), v
    assert not F.matched(case.expect, v.reasons), v
    good = _coarse_rows(STEPS32)
    fg = {r["coarse"]: r["freq"] for r in good}
    ctl = m.coarse_verdict(dco, good, FULL, lambda k: fg[k], "control")
    assert ctl.passed, ctl
    r = F.judge(case, {"spec": ctl}, {"spec": v})
    assert not r["caught"] and "another reason" in r["verdict"], r["verdict"]


def test_startup_reason_never_reads_an_unread_time_as_late(dco):
    """A NaN start-up time whose note is neither 'no start-up' nor 'not settled' (t90 unread) is
    'startup:unread', never the 'startup:late' that pair_startup_edge expects. Fails when
    startup_reason in checks.py maps every other failure to 'startup:late'."""
    m = _checks()
    assert m.startup_reason(dco, float("nan"), "t90 unread: word 31,15 has no cycle at 90 %") == ["startup:unread"]
    assert m.startup_reason(dco, float("nan"), "amplitude unread: word 31,15 has a NaN settled amplitude") \
        == ["startup:unread"]
    assert m.startup_reason(dco, float("nan"), "supply ramp + fixed-seed noise") == ["startup:unread"]
    assert not F.matched(["startup:late"], ["startup:unread"])


# ---------------------------------------------------------------- a garbled probe result
GOOD_PROBE = {"parts": {"lvs": {"passed": True, "reasons": [], "detail": "ok"}}, "ledger": [["schematic", 10.0]]}


@pytest.mark.parametrize("garble, key", [
    (lambda d: d.pop("parts"), "parts"),
    (lambda d: d.pop("ledger"), "ledger"),
    (lambda d: d.update(parts=[]), "parts"),
    (lambda d: d["parts"]["lvs"].pop("passed"), "parts.lvs: missing passed"),
    (lambda d: d["parts"]["lvs"].pop("reasons"), "parts.lvs: missing reasons"),
    (lambda d: d["parts"]["lvs"].update(passed="False"), "parts.lvs: passed is 'False'"),
    (lambda d: d["parts"]["lvs"].update(passed=1), "parts.lvs: passed is 1"),
    (lambda d: d["parts"]["lvs"].update(reasons="lvs:net"), "parts.lvs: reasons is 'lvs:net'"),
    (lambda d: d["parts"]["lvs"].update(detail=None), "parts.lvs: detail is None"),
    (lambda d: d["parts"].update(lvs="pass"), "parts.lvs: missing"),
    (lambda d: d.update(ledger=[["schematic"]]), "ledger"),
])
def test_a_garbled_probe_result_is_an_error_naming_the_key(garble, key):
    """read_probe refuses a result with a key missing or of the wrong type (a passed of "False",
    which bool() reads as true), naming where it came from and the key. Fails when read_probe in
    finetank/faults.py converts with bool(v["passed"]) as before."""
    import copy
    d = copy.deepcopy(GOOD_PROBE)
    parts, ledger = F.read_probe(copy.deepcopy(d), "x")
    assert parts == {"lvs": OK} and ledger == [["schematic", 10.0]]
    garble(d)
    with pytest.raises(F.FaultError) as e:
        F.read_probe(d, "the faulted copy of c (probe.json)")
    assert str(e.value).startswith("the faulted copy of c (probe.json): ") and key in str(e.value), str(e.value)


@pytest.mark.parametrize("side", ["control", "faulted"])
@pytest.mark.parametrize("bad", [Verdict("False", [], "x"), Verdict(True, "lvs:net", "x"), Verdict(True, [], None),
                                 {"passed": True}])
def test_judge_a_garbled_part_is_not_judged_naming_the_fault(side, bad):
    """A part whose passed is not a bool (a "False" string is truthy), whose reasons are not a list
    of strings, or that is no verdict: the case is not judged, never caught, and the verdict names
    the fault and the part. Fails when judge in finetank/faults.py does not call garbled()."""
    ctl = dict(CONTROL, lvs=bad) if side == "control" else CONTROL
    flt = {"lvs": bad if side == "faulted" else _lvs("net"), "drc": OK, "guard_ring": OK}
    r = F.judge(CASE, ctl, flt)
    assert not r["caught"] and r["verdict"].startswith("not judged: c: the ") and "'lvs'" in r["verdict"], r["verdict"]
    p = Case(name="p", check="layout", patch="p.patch", must="pass")
    r = F.judge(p, ctl, dict(flt, lvs=bad))
    assert not r["caught"] and r["verdict"].startswith("not judged: p: "), r["verdict"]


def test_run_a_garbled_probe_fails_that_fault_alone(monkeypatch, dco, table, tmp_path):
    """F.run with one faulted copy's probe garbled (passed "False", a truthy string): that fault's
    row is not judged and names it and the probe file; every other row is judged; the run does not
    crash. Fails when run() in finetank/faults.py parses the probe outside the per-copy error
    capture (a KeyError / TypeError would end the whole run) or reads passed with bool()."""
    victim = next(c.name for c in table if c.control == "copy" and c.must == "fail")

    def fake_probe(tree, blk, names, tbl, out, control=False, prepared=None):
        passed = "False" if names == [victim] and not control else control
        return {"parts": {"x": {"passed": passed, "reasons": [] if control else ["x"], "detail": ""}}, "ledger": []}

    _stub_copies(monkeypatch, dco, table, tmp_path, fake_probe)
    rows = {r["fault"]: r for r in F.run(dco)}
    assert len(rows) == len(table)
    v = rows[victim]
    assert not v["caught"]
    assert v["verdict"].startswith(f"not judged: {victim}: FaultError: the faulted copy of {victim} (")
    assert "probe.json): parts.x: passed is 'False'" in v["verdict"], v["verdict"]
    assert all(not r["verdict"].startswith("not judged") for n, r in rows.items() if n != victim)


def test_probe_in_a_truncated_result_names_the_file(monkeypatch, dco, tmp_path):
    """A probe whose result file is cut short is an error naming the file, not a bare JSON error.
    Fails when probe_in in finetank/faults.py returns json.loads(...) unguarded."""
    out = tmp_path / "probe.json"

    def fake_run(cmd, **kw):
        out.write_text('{"parts": {"lvs": {"passed": tr')
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(F.subprocess, "run", fake_run)
    with pytest.raises(F.FaultError, match=rf"{re.escape(str(out))}: not JSON or truncated"):
        F.probe_in(tmp_path, dco, ["c"], tmp_path / "faults.yaml", out)


# ---------------------------------------------------------------- the CI's results read by the 'ci' controls
TT_KEY = "schematic_tt_27C_1.8V"


def _ci_table(corner="tt", temp=27.0, view="schematic") -> dict:
    from tests.test_measure_rows import cap_table
    return cap_table(corner, temp, view)


def _ci_results(tmp_path, garble=None):
    """A CI build folder whose results/check/schematic.json holds the tt point (coarse sweep, model,
    start-up rows), garbled by garble(points) when given; returns the harness's ctx."""
    pt = dict(corner="tt", temp_c=27.0, vdd=1.8, view="schematic", sweeps={"coarse": _coarse_rows(STEPS32)},
              model={"cap_table": _ci_table()}, startup={"rows": []})
    res = {"points": {TT_KEY: pt}}
    if garble:
        garble(res)
    d = tmp_path / "results" / "check"
    d.mkdir(parents=True, exist_ok=True)
    (d / "schematic.json").write_text(res if isinstance(res, str) else json.dumps(res))
    return {"ref_build": tmp_path, "cases": CASES, "prepared": None}


def _tt(res):
    return res["points"][TT_KEY]


CI_GARBLES = [
    ("points gone", lambda r: r.pop("points"), r"the file: no 'points'"),
    ("points a list", lambda r: r.update(points=[]), r"points: expected a mapping of check points, got list"),
    ("point gone", lambda r: r["points"].pop(TT_KEY), rf"the CI ran no benches at {TT_KEY}"),
    ("sweeps gone", lambda r: _tt(r).pop("sweeps"), rf"{TT_KEY}: no 'sweeps'"),
    ("coarse gone", lambda r: _tt(r)["sweeps"].pop("coarse"), rf"{TT_KEY} sweeps: no 'coarse'"),
    ("model gone", lambda r: _tt(r).pop("model"), rf"{TT_KEY}: no 'model'"),
    ("model a list", lambda r: _tt(r).update(model=[]), rf"{TT_KEY} model: no 'cap_table' \(a list, not a mapping\)"),
    ("cap_table gone", lambda r: _tt(r)["model"].pop("cap_table"), rf"{TT_KEY} model: no 'cap_table'"),
    ("cap_table NaN", lambda r: _tt(r)["model"]["cap_table"].update(c_base=float("nan")),
     rf"{TT_KEY} model cap_table: c_base: expected a finite number, got nan"),
    ("cap_table short", lambda r: _tt(r)["model"]["cap_table"]["d_coarse"].pop(),
     rf"{TT_KEY} model cap_table: d_coarse: 4 values, expected 5"),
    ("cap_table of ss", lambda r: _tt(r)["model"].update(cap_table=_ci_table("ss", 125.0)),
     rf"{TT_KEY} model cap_table: a table of ss 125 C schematic, expected tt 27 C schematic"),
]


@pytest.mark.parametrize("name, garble, msg", CI_GARBLES, ids=[g[0] for g in CI_GARBLES])
def test_ci_results_garbled_are_a_fault_error_naming_file_point_and_key(dco, tmp_path, name, garble, msg):
    """The CI's schematic.json, read by coarse_vs_model(from_ci=True) (msb_half's control), without
    its points, the point, its sweep, model or cap table, a model that is no mapping, or a cap table
    with a NaN, a value short or of another point: FaultError naming the file, the point and the
    key; the file as written gives a verdict (the control). Fails when _ci_point / _ci_model in
    tests/cases/faults/dco/checks.py index the file directly (the former ["model"]["cap_table"]: a
    KeyError 'cap_table' without the file), or _ci_model calls CapTable.from_dict without `where` or
    `at` (a table of another point is read as tt's)."""
    m = _checks()
    v = m.coarse_vs_model(dco, _ci_results(tmp_path), "tt", 27, "typ", from_ci=True)["spec"]
    assert isinstance(v, Verdict) and isinstance(v.passed, bool)
    path = re.escape(str(tmp_path / "results" / "check" / "schematic.json"))
    with pytest.raises(F.FaultError, match=rf"^{path}: {msg}"):
        m.coarse_vs_model(dco, _ci_results(tmp_path, garble), "tt", 27, "typ", from_ci=True)


@pytest.mark.parametrize("text, msg", [(None, " missing"), ('{"points": {"schematic_tt', ": not JSON or truncated"),
                                       ("points: none", ": not JSON or truncated")])
def test_ci_results_missing_or_not_json_name_the_file(dco, tmp_path, text, msg):
    """The CI's schematic.json missing, cut short or not JSON: FaultError naming the file, for the
    start-up and the coarse checks alike. Fails when checks.py:_ci_file drops its JSONDecodeError
    handling (a bare JSONDecodeError without the file) or its existence test."""
    m = _checks()
    ctx = _ci_results(tmp_path)
    path = tmp_path / "results" / "check" / "schematic.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    for check in (m.coarse_vs_model, m.startup):
        with pytest.raises(F.FaultError, match=rf"^{re.escape(str(path))}{msg}"):
            check(dco, ctx, "tt", 27, "typ", from_ci=True)


@pytest.mark.parametrize("garble, msg", [(lambda r: _tt(r).pop("startup"), rf"{TT_KEY}: no 'startup'"),
                                         (lambda r: _tt(r)["startup"].pop("rows"), rf"{TT_KEY} startup: no 'rows'")])
def test_ci_startup_rows_missing_name_file_point_and_key(dco, tmp_path, garble, msg):
    """startup(from_ci=True) (pair_startup_edge's control) on a CI file without the start-up result
    or its rows: FaultError naming the file, the point and the key. Fails when startup in
    checks.py reads _ci_point(...)["startup"]["rows"] directly (a KeyError 'startup')."""
    m = _checks()
    path = re.escape(str(tmp_path / "results" / "check" / "schematic.json"))
    with pytest.raises(F.FaultError, match=rf"^{path}: {msg}"):
        m.startup(dco, _ci_results(tmp_path, garble), "tt", 27, "typ", from_ci=True)


def test_run_a_garbled_ci_file_is_not_judged_naming_file_point_and_key(monkeypatch, dco, tmp_path):
    """F.run of msb_half (control: the CI's own run) on a CI build whose tt point has no cap table:
    the row is not judged, and its verdict names the file, the point and the key (it read
    "not judged: msb_half: KeyError: 'cap_table'"). Fails when checks.py:_ci_model indexes
    ["model"]["cap_table"] directly."""
    _ci_results(tmp_path, lambda r: _tt(r)["model"].pop("cap_table"))

    def fake_probe(tree, blk, names, tbl, out, control=False, prepared=None):
        return {"parts": {"spec": {"passed": False, "reasons": ["spec:coarse_monotonic"], "detail": ""}},
                "ledger": []}
    monkeypatch.setattr(F, "probe_in", fake_probe)
    monkeypatch.setattr(F, "make_copy", lambda dst, files: dst)
    monkeypatch.setattr(F, "plant", lambda c, tree, cases: None)
    monkeypatch.setattr(type(dco), "build", property(lambda self: tmp_path))
    (row,) = F.run(dco, ["msb_half"])
    path = tmp_path / "results" / "check" / "schematic.json"
    assert not row["caught"]
    assert row["verdict"] == f"not judged: msb_half: FaultError: {path}: {TT_KEY} model: no 'cap_table'", row["verdict"]


# ---------------------------------------------------------------- the spiral read-back's part and its fault
RB_NAMES = ["L_nH", "Rdc_ohm", "turns", "width", "spacing", "outer", "turns_consistent"]


def _rb(failing=(), passed=None) -> dict:
    """A read-back result (finetank.devices.readback.run's keys) whose rows in `failing` failed."""
    rows = [dict(name=n, readback=1.0, model=1.0, err=0.0, ok=n not in failing) for n in RB_NAMES]
    return {"rows": rows, "pass": not failing if passed is None else passed}


def test_spiral_mismatch_expects_what_the_narrow_track_fails(dco, table):
    """spiral_mismatch (the track 2 um narrower) is caught on the reasons it produced in the last CI
    run (build/dco/faults.json: readback:L_nH, Rdc_ohm, width); another read-back failure (a spacing,
    outer size, turn count or turns-consistency row alone, or two of the three) is 'failed for
    another reason', never the catch. Fails when faults.yaml's expect for spiral_mismatch goes back
    to ["readback:"] (a prefix every read-back reason matches)."""
    m = _checks()
    case = next(c for c in table if c.name == "spiral_mismatch")
    ctl = {"lvs": OK, "drc": OK, "guard_ring": OK, "shield": OK, "readback": m.readback_verdict(_rb())}
    flt = dict(ctl, lvs=_lvs("property"))
    r = F.judge(case, ctl, dict(flt, readback=m.readback_verdict(_rb(("L_nH", "Rdc_ohm", "width")))))
    assert r["caught"], r["verdict"]
    for other in (("spacing",), ("outer",), ("turns",), ("turns_consistent",), ("L_nH", "Rdc_ohm"), ("width",)):
        r = F.judge(case, ctl, dict(flt, readback=m.readback_verdict(_rb(other))))
        assert not r["caught"] and "another reason" in r["verdict"], (other, r["verdict"])


@pytest.mark.parametrize("k", range(len(RB_NAMES)))
def test_readback_verdict_one_row_of_seven_fails_the_part(dco, k):
    """One read-back row failing among six passing: the part fails with that row's reason alone; all
    passing: the part passes. Fails when readback_verdict in checks.py reads only the first row
    (rows[:1])."""
    m = _checks()
    assert m.readback_verdict(_rb()) == Verdict(True, [], "read-back pass []")
    v = m.readback_verdict(_rb((RB_NAMES[k],)))
    assert not v.passed and v.reasons == [f"readback:{RB_NAMES[k]}"], v


@pytest.mark.parametrize("garble, msg", [
    (lambda r: r.update({"pass": True, "rows": _rb(("width",))["rows"]}), "pass is True with failing rows"),
    (lambda r: r.update({"pass": False}), "pass is False with failing rows \\[\\]"),
    (lambda r: r.update({"pass": "True"}), "pass is 'True'"),
    (lambda r: r.update(rows=[]), "rows \\[\\]: expected a list of rows"),
    (lambda r: r["rows"][2].pop("name"), "row 2: no name"),
    (lambda r: r["rows"][6].pop("ok"), "row 6: no ok"),
    (lambda r: r["rows"].__setitem__(1, "Rdc_ohm"), "row 1: no name, ok"),
])
def test_readback_verdict_garbled_is_no_verdict(dco, garble, msg):
    """A pass flag that contradicts the rows (or is a string), no rows, or a row without its name or
    ok: FaultError, never a part (a row without its name read 'readback:None'). Fails when
    readback_verdict in checks.py drops its row test, its pass-flag test, or its no-rows test."""
    m = _checks()
    r = _rb()
    garble(r)
    with pytest.raises(F.FaultError, match=f"^read-back: {msg}"):
        m.readback_verdict(r)


@pytest.mark.parametrize("vdd, want", [("typ", 1.8), ("min", 1.62), ("max", 1.98), (1.7, 1.7)])
def test_check_point_supply_from_the_args(dco, vdd, want):
    """A case's vdd: the spec's typ / min / max supply or a number; a misspelt name, a NaN or a bool
    is a FaultError naming it (a 'tpy' was float('tpy'): a ValueError naming no key). Fails when
    checks.py:_point goes back to {typ, min, max}.get(vdd, vdd), or maps min and max the other way."""
    m = _checks()
    assert m._point(dco, "tt", 27, vdd).vdd == want
    for bad in ("tpy", float("nan"), True):
        with pytest.raises(F.FaultError, match="args.vdd"):
            m._point(dco, "tt", 27, bad)


# ---------------------------------------------------------------- the coarse deck held to its codes (round three)
def _deck_rows(codes, steps=None):
    """Rows at (code, 8) for codes, f(code) from the coarse rows of _coarse_rows(STEPS32) (20 MHz
    steps), every step k -> k + 1 in `steps` (MHz) replacing its 20 MHz."""
    f = {r["coarse"]: r["freq"] for r in _coarse_rows([(steps or {}).get(k, s) for k, s in enumerate(STEPS32)])}
    return [_settled_row(k, 8, f[k]) for k in codes]


def _short():
    from blocks.dco.jobs import sweep_codes
    return sweep_codes("short")[0]


def _deck_garbles(codes):
    """(name, rows) of the deck's rows with one word missing, extra, duplicated, out of order or at
    another fine code, in the first and the last place."""
    rows = _deck_rows(codes)
    extra = next(k for k in range(32) if k not in codes) if len(codes) < 32 else None
    out = [("first gone", rows[1:]), ("last gone", rows[:-1]),
           ("first twice", rows[:1] + rows), ("last twice", rows + rows[-1:]),
           ("first two swapped", [rows[1], rows[0]] + rows[2:]),
           ("last two swapped", rows[:-2] + [rows[-1], rows[-2]]),
           ("first at fine 7", [dict(rows[0], fine=7)] + rows[1:]),
           ("last at fine 7", rows[:-1] + [dict(rows[-1], fine=7)])]
    if extra is not None:
        out += [("extra code", sorted(rows + [_settled_row(extra, 8, 2.5e9)], key=lambda r: r["coarse"]))]
    return out


@pytest.mark.parametrize("deck", ["full", "short"])
def test_coarse_verdict_holds_the_rows_to_the_decks_codes(dco, table, deck):
    """The deck's rows with a word missing, extra, duplicated, out of order or at fine 7, first or
    last: the part fails as both 'spec:unread' reasons, never passes and never is msb_half's catch;
    the rows as the deck gives them pass. Full deck: coarse row 11 dropped, where the step
    10 -> 11 is -1 kHz (past the limit), skipped the steps into and out of code 11 and passed at
    20 MHz. Fails when the deck test (got != want) in tests/cases/faults/dco/checks.py:coarse_verdict
    is removed."""
    m = _checks()
    codes = FULL if deck == "full" else _short()
    ident = lambda k: next(r["freq"] for r in _deck_rows(codes) if r["coarse"] == k)   # noqa: E731
    assert m.coarse_verdict(dco, _deck_rows(codes), codes, ident, "x").passed is True
    case = next(c for c in table if c.name == "msb_half")
    for name, rows in _deck_garbles(codes):
        v = m.coarse_verdict(dco, rows, codes, ident, "x")
        assert v.passed is False and v.reasons == m.COARSE_UNREAD, (name, v)
        assert not F.matched(case.expect, v.reasons), name
    if deck == "full":
        rows = _deck_rows(codes, {10: -1e-3})
        fr = {r["coarse"]: r["freq"] for r in rows}
        assert m.coarse_verdict(dco, rows, codes, fr.__getitem__, "x").reasons == ["spec:coarse_monotonic"]
        v = m.coarse_verdict(dco, [r for r in rows if r["coarse"] != 11], codes, fr.__getitem__, "x")
        assert v.passed is False and v.reasons == m.COARSE_UNREAD and "missing [(11, 8)]" in v.detail, v


@pytest.mark.parametrize("bad", ["2.7e9", None, True, float("inf"), float("-inf"), "gone"])
@pytest.mark.parametrize("k", [0, 15, 31])
def test_coarse_verdict_a_frequency_that_is_no_number_is_unread(dco, table, k, bad):
    """A coarse row whose frequency is a string, None, a bool, infinite or missing, at code 0, 15 or
    31 of the full deck: both figures unread, never a crash and never msb_half's catch. Fails when
    the frequency test (odd) in tests/cases/faults/dco/checks.py:coarse_verdict is removed (a string
    or None crashed with a TypeError, a missing one with a KeyError; a bool or an infinite frequency
    read as the fault's own reasons, 'spec:agreement_schematic' with or without
    'spec:coarse_monotonic')."""
    m = _checks()
    rows = _deck_rows(FULL)
    f = {r["coarse"]: r["freq"] for r in rows}
    rows[k] = dict(rows[k])
    if bad == "gone":
        del rows[k]["freq"]
    else:
        rows[k]["freq"] = bad
    v = m.coarse_verdict(dco, rows, FULL, f.__getitem__, "x")
    assert v.passed is False and v.reasons == m.COARSE_UNREAD and f"coarse codes [{k}]" in v.detail, v
    assert not F.matched(next(c for c in table if c.name == "msb_half").expect, v.reasons)


# ---------------------------------------------------------------- the CI's rows read through a checker (round three)
def _model_f(dco):
    """f(code) at fine 8 of the model the CI file of _ci_results holds (its _ci_table)."""
    return _model_freqs().__getitem__


@functools.lru_cache(maxsize=1)
def _model_freqs() -> dict:
    from blocks.dco import behav, netlist
    model = behav.Model(netlist.spiral_model(block.load("dco").sizing()), behav.CapTable.from_dict(_ci_table()))
    return {k: model.f(k, 8) for k in range(32)}


def _ci_deck(dco, tmp_path, garble=None, f=None, t90=(5e-9, 5e-9)):
    """_ci_results whose tt point holds the short coarse deck at the model's own frequencies (f: a
    change of them, {code: f}) and two start-up words with t90 (s) at 0.6 V; garble(points) after."""
    fm = _model_f(dco)
    freqs = {k: fm(k) for k in _short()}
    freqs.update(f or {})

    def fill(r):
        _tt(r)["sweeps"]["coarse"] = [_settled_row(k, 8, freqs[k]) for k in _short()]
        _tt(r)["startup"]["rows"] = [dict(_settled_row(w[0], w[1], 2.5e9), amp=0.6, t90=t)
                                     for w, t in zip([(0, 0), (31, 15)], t90)]
        if garble:
            garble(r)
    return _ci_results(tmp_path, fill)


def _coarse_row(r, i):
    return _tt(r)["sweeps"]["coarse"][i]


def _su_row(r, i):
    return _tt(r)["startup"]["rows"][i]


ROW_GARBLES = [
    ("rows a mapping", lambda r, i: _tt(r)["sweeps"].update(coarse={"0": 1}), "sweeps coarse: expected a list of rows"),
    ("row a list", lambda r, i: _tt(r)["sweeps"]["coarse"].__setitem__(i, [0, 8]), "sweeps coarse row {i}: expected a mapping"),
    ("freq string", lambda r, i: _coarse_row(r, i).update(freq="2.6e9"), "sweeps coarse row {i} freq: '2.6e9' is not a number"),
    ("freq None", lambda r, i: _coarse_row(r, i).update(freq=None), "sweeps coarse row {i} freq: None is not a number"),
    ("freq bool", lambda r, i: _coarse_row(r, i).update(freq=True), "sweeps coarse row {i} freq: True is not a number"),
    ("freq infinite", lambda r, i: _coarse_row(r, i).update(freq=float("inf")), "sweeps coarse row {i} freq: inf is infinite"),
    ("freq gone", lambda r, i: _coarse_row(r, i).pop("freq"), "sweeps coarse row {i}: no 'freq'"),
    ("coarse string", lambda r, i: _coarse_row(r, i).update(coarse="3"), "sweeps coarse row {i} coarse: '3' is not a code"),
    ("coarse float", lambda r, i: _coarse_row(r, i).update(coarse=3.0), "sweeps coarse row {i} coarse: 3.0 is not a code"),
    ("fine gone", lambda r, i: _coarse_row(r, i).pop("fine"), "sweeps coarse row {i}: no 'fine'"),
    ("vdd string", lambda r, i: _coarse_row(r, i).update(vdd="1.8"), "sweeps coarse row {i} vdd: '1.8' is not a number"),
    ("vdd NaN", lambda r, i: _coarse_row(r, i).update(vdd=float("nan")), "sweeps coarse row {i} vdd: nan is not a supply"),
    ("windows gone", lambda r, i: _coarse_row(r, i).pop("windows"), "sweeps coarse row {i}: no 'windows'"),
    ("window b gone", lambda r, i: _coarse_row(r, i)["windows"].pop("b"), "sweeps coarse row {i} windows: window 'b' missing"),
    ("window a a list", lambda r, i: _coarse_row(r, i)["windows"].update(a=[]), "sweeps coarse row {i} windows: window 'a' missing or not a mapping"),
]


@pytest.mark.parametrize("i", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("name, garble, msg", ROW_GARBLES, ids=[g[0] for g in ROW_GARBLES])
def test_ci_coarse_rows_garbled_name_file_point_row_and_key(dco, tmp_path, name, garble, msg, i):
    """The CI's coarse rows (msb_half's control) with a row that is no mapping, a frequency that is
    a string, None, a bool, infinite or missing, a code that is a string or a float, a supply that
    is a string or NaN, or closing windows missing, in the first or the last row: FaultError naming
    the file, the point, the row and the key (before this round a string frequency was a TypeError
    in jobs.adjacent_steps naming none of them); the rows as written give a passing control. Fails
    when coarse_vs_model in tests/cases/faults/dco/checks.py reads the rows by _ci_point instead of
    _ci_rows (no FaultError: a verdict, a KeyError or a TypeError)."""
    m = _checks()
    v = m.coarse_vs_model(dco, _ci_deck(dco, tmp_path), "tt", 27, "typ", from_ci=True)["spec"]
    assert v.passed is True, v
    row = len(_short()) - 1 if i == -1 else 0
    path = re.escape(str(tmp_path / "results" / "check" / "schematic.json"))
    with pytest.raises(F.FaultError, match=rf"^{path}: {TT_KEY} {re.escape(msg.format(i=row))}"):
        m.coarse_vs_model(dco, _ci_deck(dco, tmp_path, lambda r: garble(r, i)), "tt", 27, "typ", from_ci=True)


SU_GARBLES = [
    ("amp string", lambda r, i: _su_row(r, i).update(amp="0.6"), "startup rows row {i} amp: '0.6' is not a number"),
    ("amp None", lambda r, i: _su_row(r, i).update(amp=None), "startup rows row {i} amp: None is not a number"),
    ("amp gone", lambda r, i: _su_row(r, i).pop("amp"), "startup rows row {i}: no 'amp'"),
    ("t90 string", lambda r, i: _su_row(r, i).update(t90="5e-9"), "startup rows row {i} t90: '5e-9' is not a number"),
    ("t90 None", lambda r, i: _su_row(r, i).update(t90=None), "startup rows row {i} t90: None is not a number"),
    ("t90 infinite", lambda r, i: _su_row(r, i).update(t90=float("-inf")), "startup rows row {i} t90: -inf is infinite"),
    ("windows a string", lambda r, i: _su_row(r, i).update(windows="a b"), "startup rows row {i} windows: 'a b' is not a mapping"),
    ("fine a bool", lambda r, i: _su_row(r, i).update(fine=False), "startup rows row {i} fine: False is not a code"),
    ("row a string", lambda r, i: _tt(r)["startup"]["rows"].__setitem__(i, "0,0"), "startup rows row {i}: expected a mapping"),
    ("rows a string", lambda r, i: _tt(r)["startup"].update(rows="none"), "startup rows: expected a list of rows"),
]


@pytest.mark.parametrize("i", [0, 1], ids=["first", "last"])
@pytest.mark.parametrize("name, garble, msg", SU_GARBLES, ids=[g[0] for g in SU_GARBLES])
def test_ci_startup_rows_garbled_name_file_point_row_and_key(dco, tmp_path, name, garble, msg, i):
    """The CI's start-up rows (pair_startup_edge's control) with an amplitude or t90 that is a string,
    None, infinite or missing, windows that are no mapping, a fine code that is a bool, a row or the
    rows that are no list of mappings, in the first or the second word: FaultError naming the file,
    the point, the row and the key (a string amplitude was a TypeError in block.startup_ns); the
    rows as written give a passing control. Fails when startup in tests/cases/faults/dco/checks.py
    reads the rows by _ci_point instead of _ci_rows (a TypeError, a KeyError or a verdict)."""
    m = _checks()
    v = m.startup(dco, _ci_deck(dco, tmp_path), "tt", 27, "typ", from_ci=True)["startup"]
    assert v.passed is True, v
    path = re.escape(str(tmp_path / "results" / "check" / "schematic.json"))
    with pytest.raises(F.FaultError, match=rf"^{path}: {TT_KEY} {re.escape(msg.format(i=i))}"):
        m.startup(dco, _ci_deck(dco, tmp_path, lambda r: garble(r, i)), "tt", 27, "typ", from_ci=True)


@pytest.mark.parametrize("i", [0, 1], ids=["first", "last"])
@pytest.mark.parametrize("x, ok", [(1 + 1e-4, False), (1 - 1e-4, True)], ids=["past", "inside"])
def test_ci_startup_one_word_just_past_and_just_inside(dco, tmp_path, i, x, ok):
    """The CI's start-up rows: word i's t90 at the limit (20 ns) times (1 +- 1e-4), the other at 5 ns:
    just past fails as 'startup:late', just inside passes. Fails when _max in
    blocks/dco/block.py:startup_ns is replaced by _min (the late word hidden by the early one)."""
    m = _checks()
    lim = dco.spec.figures["startup"].limit_max * 1e-9
    t90 = [5e-9, 5e-9]
    t90[i] = lim * x
    v = m.startup(dco, _ci_deck(dco, tmp_path, t90=t90), "tt", 27, "typ", from_ci=True)["startup"]
    assert v.passed is ok and v.reasons == ([] if ok else ["startup:late"]), v


@pytest.mark.parametrize("name, garble", [
    ("late word gone", lambda rows: rows.pop(1)), ("early word gone", lambda rows: rows.pop(0)),
    ("late word twice", lambda rows: rows.append(dict(rows[1]))),
    ("swapped", lambda rows: rows.reverse()), ("no rows", lambda rows: rows.clear()),
    ("late word at fine 14", lambda rows: rows[1].update(fine=14))])
def test_ci_startup_rows_held_to_the_benchs_words(dco, table, tmp_path, name, garble):
    """The CI's start-up rows with the late word (t90 just past the limit) or the early word gone,
    a word twice, the two swapped, none, or the late word at another fine code: 'startup:unread',
    never a pass and never pair_startup_edge's catch ('startup:late'). Fails when the word test
    (got != words, the bench's STARTUP_WORDS) in tests/cases/faults/dco/checks.py:startup is removed (the late word
    dropped passed at 5 ns; the early word dropped, a word twice, swapped or at fine 14 read as
    'startup:late'; no rows as 'startup:none')."""
    m = _checks()
    lim = dco.spec.figures["startup"].limit_max * 1e-9
    ctx = _ci_deck(dco, tmp_path, lambda r: garble(_tt(r)["startup"]["rows"]), t90=(5e-9, lim * (1 + 1e-4)))
    v = m.startup(dco, ctx, "tt", 27, "typ", from_ci=True)["startup"]
    assert v.passed is False and v.reasons == ["startup:unread"], v
    assert not F.matched(next(c for c in table if c.name == "pair_startup_edge").expect, v.reasons)


@pytest.mark.parametrize("at", [(0, 1), (30, 31)], ids=["first step", "last step"])
@pytest.mark.parametrize("step, ok", [(-1e3, False), (0.0, False), (1e3, True)], ids=["past", "at", "inside"])
def test_ci_coarse_one_step_just_past_and_just_inside(dco, tmp_path, at, step, ok):
    """The CI's short coarse deck at the model's frequencies, one step (the first, 0 -> 1, or the
    last, 30 -> 31) moved to -1 kHz, 0 or +1 kHz: below zero and at zero it fails as
    'spec:coarse_monotonic', above it passes (agreement unchanged: neither moved code is a model
    code). Fails when min_step in blocks/dco/jobs.py takes the largest step (highest)."""
    m = _checks()
    fm = _model_f(dco)
    moved = {at[1]: fm(at[0]) - step} if at[0] == 0 else {at[0]: fm(at[1]) + step}
    v = m.coarse_vs_model(dco, _ci_deck(dco, tmp_path, f=moved), "tt", 27, "typ", from_ci=True)["spec"]
    assert v.passed is ok and v.reasons == ([] if ok else ["spec:coarse_monotonic"]), v

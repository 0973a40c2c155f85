"""LVS holds the interface and the finger count (issue 31): the .subckt port order of the reference
and of the extraction is the spec's pin list; MOS devices of nf fingers are unfolded before netgen,
and netgen merges parallel fingers only at one W (then compares their number)."""
import re
import shutil
from pathlib import Path

import pytest

from finetank import tech, tools
from finetank.layout import checks, flow
from finetank.layout.canvas import Canvas

CASES = Path(__file__).parent / "cases" / "layout"
PINS = ["VDD", "VSS", "outp", "outn", "cb0", "cb1"]


def _netlist(path: Path, head: str) -> Path:
    path.write_text(f"* test netlist\n{head}\nXM1 outp outn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=1\n.ends\n")
    return path


def _pair(tmp_path, ref_head=".subckt dco " + " ".join(PINS), ext_head=".subckt dco " + " ".join(PINS)):
    return {"reference": _netlist(tmp_path / "dco_ref.spice", ref_head),
            "extracted": _netlist(tmp_path / "dco_lvs.spice", ext_head)}


# ----------------------------------------------------------------- the port check
def test_ports_in_the_spec_order_pass(tmp_path):
    r = checks.port_check(_pair(tmp_path), "dco", PINS)
    assert r["pass"] and r["kind"] == "match" and not r["problems"]


@pytest.mark.parametrize("which", ["reference", "extracted"])
def test_two_ports_swapped_fail(tmp_path, which):
    swapped = ".subckt dco VDD VSS outn outp cb0 cb1"
    r = checks.port_check(_pair(tmp_path, **{("ref_head" if which == "reference" else "ext_head"): swapped}),
                          "dco", PINS)
    assert not r["pass"] and r["kind"] == "ports"
    assert r["problems"] == [f"{which} dco_{'ref' if which == 'reference' else 'lvs'}.spice: "
                             "port 3 is outn (spec: outp), port 4 is outp (spec: outn)"]


def test_missing_subckt_line_fails(tmp_path):
    nl = _pair(tmp_path)
    nl["extracted"].write_text("* no subckt\nXM1 a b c d sky130_fd_pr__nfet_01v8 W=2 L=0.15\n")
    r = checks.port_check(nl, "dco", PINS)
    assert not r["pass"] and r["kind"] == "ports"
    assert "extracted" in r["detail"] and "dco_lvs.spice: 0 '.subckt dco' lines" in r["detail"]


def test_missing_file_and_other_cell_fail(tmp_path):
    nl = _pair(tmp_path, ext_head=".subckt dco_x " + " ".join(PINS))
    nl["reference"].unlink()
    r = checks.port_check(nl, "dco", PINS)
    assert not r["pass"] and len(r["problems"]) == 2 and "dco_ref.spice missing" in r["problems"][0]


def test_subckt_defined_twice_fails(tmp_path):
    nl = _pair(tmp_path)
    nl["reference"].write_text(nl["reference"].read_text() * 2)
    assert not checks.port_check(nl, "dco", PINS)["pass"]


def test_continuation_lines_read(tmp_path):
    nl = _pair(tmp_path, ext_head=".SUBCKT dco VDD VSS\n+ outp outn\n+cb0 cb1 PARAMS: k=1")
    assert checks.subckt_ports(nl["extracted"], "dco") == PINS
    assert checks.port_check(nl, "dco", PINS)["pass"]


@pytest.mark.parametrize("head, diff", [
    (".subckt dco VDD VSS outp outn cb0 cb1 cb2", "port 7 is cb2 (spec: (none))"),
    (".subckt dco VDD VSS outp outn cb0", "port 6 is (none) (spec: cb1)"),
])
def test_extra_or_missing_port_fails(tmp_path, head, diff):
    r = checks.port_check(_pair(tmp_path, ext_head=head), "dco", PINS)
    assert not r["pass"] and r["problems"] == [f"extracted dco_lvs.spice: {diff}"]


@pytest.mark.parametrize("i", range(1, len(PINS) + 1))
def test_one_port_of_six_wrong(tmp_path, i):
    """The extraction's i-th port wrong (named 'x'), the five others in the spec's place: fails
    naming that port only (issue 32). Fails when port_diffs compares all ports but the last
    (zip(got[:-1], want[:-1]))."""
    ports = PINS[:i - 1] + ["x"] + PINS[i:]
    r = checks.port_check(_pair(tmp_path, ext_head=".subckt dco " + " ".join(ports)), "dco", PINS)
    assert not r["pass"] and r["kind"] == "ports"
    assert r["problems"] == [f"extracted dco_lvs.spice: port {i} is x (spec: {PINS[i - 1]})"]


def test_lvs_verdict_kinds():
    ok = {"pass": True, "kind": "match", "detail": "Circuits match uniquely."}
    bad = {"pass": False, "kind": "net", "detail": "Netlists do not match."}
    ports_bad = {"pass": False, "kind": "ports", "detail": "extracted x: port 1 is a (spec: b)"}
    ports_ok = {"pass": True, "kind": "match", "detail": "ports in the spec's order"}
    v = checks.lvs_verdict(ok, ports_bad)          # netgen matches by name: the ports still fail it
    assert not v["pass"] and v["kind"] == "ports" and v["netgen"]["pass"] and "port 1 is a" in v["detail"]
    v = checks.lvs_verdict(bad, ports_bad)         # netgen's kind first, both recorded
    assert not v["pass"] and v["kind"] == "net" and not v["ports"]["pass"]
    v = checks.lvs_verdict(ok, ports_ok)
    assert v["pass"] and v["kind"] == "match"


def test_lvs_stage_without_extraction_is_no_verdict(tmp_path):
    """Magic wrote no extraction: netgen is not run, and LVS fails (no result; the ports too)."""
    _netlist(tmp_path / "dco_ref.spice", ".subckt dco " + " ".join(PINS))
    r = flow.netgen_lvs(tmp_path, "dco", PINS)
    assert not r["pass"] and r["kind"] == "no result" and "dco_lvs.spice missing" in r["detail"]
    assert not r["ports"]["pass"]


# ----------------------------------------------------------------- Canvas: port indices
def _canvas(nets):
    cv = Canvas()
    for i, n in enumerate(nets):
        cv.pin(n, "m1", (i * 2.0, 0.0, i * 2.0 + 1.0, 1.0))
    return cv


def test_port_make_follows_the_port_order():
    cv = _canvas(["cb1", "outp", "VDD", "outp"])        # two pins of one net share its index
    assert cv.port_indices(["VDD", "outp", "cb1"]) == [3, 2, 1, 2]
    assert re.findall(r"port make (\d+)", cv.tcl("t", ["VDD", "outp", "cb1"])) == ["3", "2", "1", "2"]
    assert re.findall(r"port make (\d+)", cv.tcl("t")) == ["1", "2", "3", "4"]


@pytest.mark.parametrize("order, msg", [
    (["VDD", "outp"], "pins not in the port order: cb1"),
    (["VDD", "outp", "cb1", "fb0"], "ports without a pin: fb0"),
    (["VDD", "outp", "cb1", "VDD"], "listed twice in the port order: VDD"),
])
def test_port_order_and_pins_disagree(order, msg):
    with pytest.raises(ValueError, match=msg):
        _canvas(["cb1", "outp", "VDD"]).tcl("t", order)


@pytest.mark.magic
def test_magic_writes_the_subckt_in_the_port_order(tmp_path):
    """Pins drawn in one order, the port order another: Magic's extraction follows the port order."""
    order = ["VDD", "VSS", "a", "b"]
    cv = _canvas(["b", "VSS", "a", "VDD", "b"])
    (tmp_path / "t.tcl").write_text(flow.magic_script(cv, "t", drc=False, port_order=order))
    from finetank.layout.probe import rcfile
    r = flow.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile(), "t.tcl"], tmp_path, timeout=120)
    assert (tmp_path / "t_lvs.spice").exists(), r.stdout[-500:] + r.stderr[-500:]
    assert checks.subckt_ports(tmp_path / "t_lvs.spice", "t") == order


# ----------------------------------------------------------------- finger normalisation
@pytest.mark.parametrize("line, want", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 m=3", "XM1 d g s b sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=6"),
    ("xm1 d g s b sky130_fd_pr__pfet_01v8 w=4 l=0.15 NF=2 M=3", "xm1 d g s b sky130_fd_pr__pfet_01v8 w=2 l=0.15 NF=1 M=6"),
    ("X0 d g s b sky130_fd_pr__nfet_01v8 w = 3 l=0.15 nf=3", "X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=3"),
    ("M1 d g s b sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=4 m=1", "M1 d g s b sky130_fd_pr__nfet_01v8_lvt W=0.21 L=0.15 nf=1 m=4"),
])
def test_nf_unfolded(line, want):
    text, n = checks.normalise_fingers(line + "\n")
    assert (text, n) == (want + "\n", 1)


@pytest.mark.parametrize("line", [
    "XM1 d g s b sky130_fd_pr__nfet_01v8 W=4 L=0.15 m=3",             # no nf
    "XM1 d g s b sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 m=3",        # one finger
    "X0 d g s b sky130_fd_pr__nfet_01v8_2JHC94",                      # an instance of an extracted cell
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=4 nf=2",           # not a MOS device
    "XC1 a b sky130_fd_pr__cap_var_lvt W=4 L=1 nf=2 m=1",             # a varactor: not a transistor
    "* XM1 d g s b sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 m=3",      # a comment
    ".subckt sky130_fd_pr__nfet_01v8 nf=2 W=4",
])
def test_other_lines_untouched(line):
    assert checks.normalise_fingers(line + "\n") == (line + "\n", 0)


def test_continuation_lines_unfolded():
    text = ("* header\n.subckt c a b\nXM1 a b a\n+ b sky130_fd_pr__nfet_01v8 W=4\n+ L=0.15 nf=2\n"
            "XM2 a b a b sky130_fd_pr__nfet_01v8\n+ W=1 L=0.5\n.ends\n")
    out, n = checks.normalise_fingers(text)
    assert n == 1 and out == ("* header\n.subckt c a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2\n"
                              "XM2 a b a b sky130_fd_pr__nfet_01v8\n+ W=1 L=0.5\n.ends\n")


@pytest.mark.parametrize("line, msg", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 nf=2", "nf=2 without W"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=4u L=0.15 nf=2", "'4u' is not a plain number"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1.5", "not a whole number"),
])
def test_unreadable_fingers_name_the_file(line, msg):
    with pytest.raises(ValueError, match=rf"x\.spice:2: .*{re.escape(msg)}"):
        checks.normalise_fingers("* c\n" + line + "\n", "x.spice")


def test_lvs_setup_holds_mos_fingers(tmp_path):
    s = flow.lvs_setup(tmp_path, (CASES / "trio_ref.spice").read_text()).read_text()
    crit = re.search(r"foreach dev \{([^}]*)\} \{\n.*\n.*\n\s*property \"-circuit\$c \$dev\" parallel \{w critical\}", s)
    assert crit and crit.group(1).split() == ["sky130_fd_pr__nfet_01v8"]
    assert f"tolerance {{w {tech.LVS_SIZE_TOL:g}}} {{l {tech.LVS_SIZE_TOL:g}}}" in s
    assert s.index("sky130A_setup.tcl") < s.index("w critical")        # after the kit: tighter, not replaced


# ----------------------------------------------------------------- netgen on hand-written netlists
TRIO_PINS = ["d", "g", "s", "VSS"]
FINGERS = "W=2 L=0.15 nf=1 m=2"          # XM1 of trio_ref.spice: the two W 2 fingers of trio_lvs.spice


def _trio(tmp_path, old: str = "", new: str = "") -> Path:
    shutil.copy(CASES / "trio_lvs.spice", tmp_path / "trio_lvs.spice")
    ref = (CASES / "trio_ref.spice").read_text()
    if old:
        assert ref.count(old) == 1, old
        ref = ref.replace(old, new)
    (tmp_path / "trio_ref.spice").write_text(ref)
    return tmp_path


def _lvs(d: Path) -> dict:
    return flow.netgen_lvs(d, "trio", TRIO_PINS)


def _kit_alone(d: Path) -> bool:
    """The kit's setup alone on the original (not unfolded) netlists."""
    kit = tech.pdk_dir() / "libs.tech/netgen/sky130A_setup.tcl"
    flow.run([tools.exe("netgen"), "-batch", "lvs", "trio_lvs.spice trio", "trio_ref.spice trio", str(kit),
              "kit.out"], d)
    return checks.parse_netgen((d / "kit.out").read_text())["pass"]


@pytest.mark.netgen
def test_identical_passes(tmp_path):
    r = _lvs(_trio(tmp_path))
    assert r["pass"] and r["kind"] == "match", r["detail"]
    assert (tmp_path / "trio_ref_nf.spice").exists() and (tmp_path / "trio_lvs_nf.spice").exists()


@pytest.mark.netgen
def test_one_finger_of_twice_the_width_fails(tmp_path):
    """Two fingers of W 2 drawn, one of W 4 in the reference: the kit adds W (passes); the flow fails."""
    d = _trio(tmp_path, FINGERS, "W=4 L=0.15 nf=1 m=1")
    r = _lvs(d)
    assert not r["pass"] and r["kind"] == "property", r["detail"]
    assert _kit_alone(d)


@pytest.mark.netgen
def test_nf_fingers_of_half_the_width_fail(tmp_path):
    """nf=2 at the same W: two devices of two W 1 fingers (BSIM4: W is the total) against two W 2
    fingers. The kit deletes nf (passes); the flow unfolds nf and fails."""
    d = _trio(tmp_path, FINGERS, "W=2 L=0.15 nf=2 m=2")
    r = _lvs(d)
    assert not r["pass"] and r["kind"] == "property", r["detail"]
    assert "W=1 L=0.15 nf=1 m=4" in (d / "trio_ref_nf.spice").read_text()
    assert "nf=2" in (d / "trio_ref.spice").read_text()             # the original kept
    assert _kit_alone(d)


@pytest.mark.netgen
def test_nf_fingers_that_are_the_drawn_ones_pass(tmp_path):
    """W 4 as nf=2 is two fingers of W 2: what is drawn."""
    r = _lvs(_trio(tmp_path, FINGERS, "W=4 L=0.15 nf=2 m=1"))
    assert r["pass"], r["detail"]


@pytest.mark.netgen
@pytest.mark.parametrize("k, ok", [(2.0, False), (0.5, True)])
def test_width_tolerance_is_lvs_size_tol(tmp_path, k, ok):
    """XM2's W off by k x tech.LVS_SIZE_TOL (relative): past it fails, inside it passes."""
    w = 1 + k * tech.LVS_SIZE_TOL
    r = _lvs(_trio(tmp_path, "W=1 L=0.5", f"W={w:.10g} L=0.5"))
    assert r["pass"] is ok and r["kind"] == ("match" if ok else "property"), r["detail"]


@pytest.mark.netgen
def test_ports_swapped_pass_netgen_and_fail_lvs(tmp_path):
    """netgen pairs top-level pins by name: the reference's d and g swapped on its .subckt line pass
    netgen; the port check fails LVS (kind ports)."""
    r = _lvs(_trio(tmp_path, ".subckt trio d g s VSS", ".subckt trio g d s VSS"))
    assert r["netgen"]["pass"] and not r["pass"] and r["kind"] == "ports", r["detail"]
    assert "reference trio_ref.spice: port 1 is g (spec: d), port 2 is d (spec: g)" in r["detail"]

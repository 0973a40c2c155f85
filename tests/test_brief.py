"""The DCO spec against the product brief itself (../shared/brief.md): every row of the brief's table
is quoted verbatim by a figure, with the brief's number, a limit at least as strict, the brief's unit
and the corners and temperatures the row names; and each way of drifting from the brief (a limit
eased with its brief number, a unit changed, a paraphrase, a corner or temperature dropped, a row no
longer quoted) is reported naming the figure. A missing brief fails here; it is never skipped."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest
import yaml

from finetank import brief as B
from finetank import spec as S

ROOT = Path(__file__).resolve().parent.parent
BRIEF = B.brief_path()          # ../shared/brief.md beside the project (FT_BRIEF overrides)
SPEC = ROOT / "blocks" / "dco" / "spec.yaml"

LABELS = ["Supply", "Core current", "Band", "Coarse codes", "Fine LSB", "Fine range", "Start-up",
          "Differential amplitude", "Phase noise at 1 MHz offset", "Tile", "Agreement"]


def _read_brief() -> B.Brief:
    try:
        return B.read(BRIEF)
    except B.BriefError as e:
        pytest.fail(f"the product brief must be readable here: {e}")


@pytest.fixture(scope="module")
def brief() -> B.Brief:
    return _read_brief()


@pytest.fixture(scope="module")
def spec() -> S.Spec:
    return S.load(SPEC)


# ----------------------------------------------------------------------------------------------
# text edits of a copy of the spec (only the named figure's line changes)
def _figure_lines(lines: list[str], name: str) -> range:
    """The line indices of figure `name` (its header to the next figure)."""
    top = lines.index("figures:")
    start = lines.index(f"  {name}:", top)
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"^  \S", lines[i]) or
                re.match(r"^\S", lines[i])), len(lines))
    return range(start, end)


def _flow(d: dict) -> str:
    """A YAML flow mapping (JSON scalars are YAML scalars)."""
    return "{" + ", ".join(f"{k}: {json.dumps(v, ensure_ascii=False)}" for k, v in d.items()) + "}"


def _edit(text: str, name: str, key: str, fn) -> str:
    """Replace the value of `key:` in figure `name` by fn(old value) (a mapping is written as a flow
    mapping, anything else as given); exactly one such line must exist."""
    lines = text.split("\n")
    hits = [i for i in _figure_lines(lines, name) if re.match(rf"^    {key}:", lines[i])]
    assert len(hits) == 1, f"figures.{name}.{key}: expected one line, found {len(hits)}"
    i = hits[0]
    new = fn(yaml.safe_load(lines[i].split(":", 1)[1]))
    lines[i] = f"    {key}: {_flow(new) if isinstance(new, dict) else new}"
    return "\n".join(lines)


def _write(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "mutated.yaml"
    p.write_text(text)
    return p


def _problems(tmp_path: Path, text: str, brief: B.Brief) -> tuple[Path, list[str]]:
    p = _write(tmp_path, text)
    return p, B.compare(brief, S.load(p))


def _assert_caught(problems: list[str], path: Path, where: str, *fragments: str) -> None:
    """Some problem names the spec file, `where` (e.g. figures.band_low) and every fragment."""
    hit = [x for x in problems if str(path) in x and where in x and all(f in x for f in fragments)]
    assert hit, f"expected a problem naming {path}, {where} and {fragments}; got {problems}"


def _ease(x: float, side: str) -> float:
    """1 % looser: max * 1.01 (a negative max toward 0: -100 -> -99), min * 0.99; a zero bound by 0.01."""
    if x == 0:
        return 0.01 if side == "max" else -0.01
    looser = 1.01 if (side == "max") == (x > 0) else 0.99
    return round(x * looser, 12)


# ----------------------------------------------------------------------------------------------
# the brief itself
def test_brief_parses(brief):
    assert brief.path == BRIEF
    assert brief.labels == LABELS
    assert brief.row("Core current").text == "≤ 3 mA"
    assert brief.row("Core current").norm == "<= 3 mA"
    assert brief.row("Tile").norm == "<= 300 x 300 um"
    assert brief.row("Band").norm.startswith("2.1-2.6 GHz, reached at tt, ss and ff and at -40 and 125 C")
    assert len(brief.faults) == 5 and brief.faults[0].startswith("the pair's width cut to a third")
    assert len(brief.next_release) == 4
    assert brief.next_release[-1] == "an option for a second, overlapping DCO with a larger inductor"


def test_missing_brief_names_the_path(tmp_path):
    p = tmp_path / "no" / "brief.md"
    with pytest.raises(B.BriefError, match=re.escape(str(p))):
        B.read(p)


def test_unparsable_brief_names_the_path(tmp_path):
    p = tmp_path / "brief.md"
    p.write_text("# a brief\n\nNo table here.\n")
    with pytest.raises(B.BriefError, match=re.escape(str(p)) + ".*Invariants"):
        B.read(p)
    p.write_text("Invariants:\n- Supply 1.8 V.\n\nPlanted faults that must fail:\n- x.\n\nNext release: a y.\n")
    with pytest.raises(B.BriefError, match=re.escape(str(p)) + ":2: cannot parse the table row"):
        B.read(p)


def test_brief_path_env(monkeypatch, tmp_path):
    monkeypatch.delenv(B.ENV, raising=False)
    assert B.brief_path() == ROOT.parent / "shared" / "brief.md"
    monkeypatch.setenv(B.ENV, str(tmp_path / "b.md"))
    assert B.brief_path() == tmp_path / "b.md"


# ----------------------------------------------------------------------------------------------
# the DCO spec against it
def test_dco_spec_agrees_with_the_brief(brief, spec):
    assert B.compare(brief, spec) == []


def test_every_row_is_quoted(brief, spec):
    q = B.quotes(brief, spec)
    assert set(q) == set(LABELS)
    assert {k: v for k, v in q.items() if not v} == {}
    assert q["Supply"] == ["conditions.supply"]
    assert set(q["Band"]) == {"band_low", "band_high", "band_low_lcorner", "band_high_lcorner"}
    assert set(q["Agreement"]) == {"agreement_schematic", "agreement_extracted"}


def test_cli_agrees(capsys):
    assert B.main(["dco"]) == 0
    out = capsys.readouterr().out
    assert "- Fine LSB: ≤ 1.5 MHz" in out and "fine_lsb" in out and "0 problem(s)" in out


# every figure with a brief number that quotes the brief's table
EASED = [n for n, f in yaml.safe_load(SPEC.read_text())["figures"].items()
         if f["brief"].get("row") and ("min" in f["brief"] or "max" in f["brief"])]


def test_eased_covers_every_row(spec):
    assert {n for n in spec.brief_rows if n != S.SUPPLY_ROW} <= set(EASED)


@pytest.mark.parametrize("name", EASED)
def test_eased_limit_is_caught(tmp_path, brief, spec, name):
    f = spec.figures[name]
    side = "max" if f.brief_max is not None else "min"
    text = SPEC.read_text()

    def ease(d):
        return {**d, side: _ease(d[side], side)}

    # the limit alone: the loader refuses it (looser than the spec's own brief number)
    with pytest.raises(S.SpecError, match=re.escape(f"figures.{name}.limit.{side}")):
        S.load(_write(tmp_path, _edit(text, name, "limit", ease)))
    # the limit and the spec's brief number together: the loader accepts, the brief catches it
    both = _edit(_edit(text, name, "limit", ease), name, "brief", ease)
    p, problems = _problems(tmp_path, both, brief)
    _assert_caught(problems, p, f"figures.{name}", f"brief row {f.brief_row!r}", f"limit {side}",
                   "looser than the brief's")


def test_changed_unit_is_caught(tmp_path, brief):
    text = _edit(SPEC.read_text(), "band_low_lcorner", "unit", lambda u: "MHz")
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.band_low_lcorner", "unit 'MHz'", "'GHz'")
    text = _edit(SPEC.read_text(), "core_current", "unit", lambda u: "uA").replace(
        "\n  core_current: mA\n", "\n  core_current: uA\n")
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.core_current", "unit 'uA'", "'mA'")


def test_paraphrase_is_caught(tmp_path, brief):
    text = _edit(SPEC.read_text(), "fine_lsb", "brief", lambda d: {**d, "text": "<= 1.5 MHz per code"})
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.fine_lsb", "brief row 'Fine LSB'", "not a verbatim excerpt")


def test_band_without_ff_is_caught(tmp_path, brief):
    text = _edit(SPEC.read_text(), "band_low", "conditions", lambda d: {**d, "corners": ["tt", "ss"]})
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.band_low", "brief row 'Band'", "missing ['ff']")


def test_amplitude_without_125_is_caught(tmp_path, brief):
    text = _edit(SPEC.read_text(), "amplitude", "conditions", lambda d: {**d, "temps": [27]})
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.amplitude", "brief row 'Differential amplitude'", "missing [125.0]")


def test_startup_at_three_corners_is_caught(tmp_path, brief):
    text = _edit(SPEC.read_text(), "startup", "conditions", lambda d: {**d, "corners": ["tt", "ss", "ff"]})
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.startup", "brief row 'Start-up'", "names no corner")


def test_extraction_row_held_in_schematic_is_caught(tmp_path, brief):
    for views in (["schematic"], ["schematic", "extracted"]):
        text = _edit(SPEC.read_text(), "agreement_extracted", "conditions", lambda d: {**d, "views": views})
        p, problems = _problems(tmp_path, text, brief)
        _assert_caught(problems, p, "figures.agreement_extracted", "after extraction")


def test_monotonic_needs_strict(tmp_path, brief):
    text = _edit(SPEC.read_text(), "coarse_monotonic", "strict", lambda s: "false")
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.coarse_monotonic", "strict")


def test_unquoted_row_is_caught(tmp_path, brief):
    text = _edit(SPEC.read_text(), "fine_lsb", "brief", lambda d: {k: v for k, v in d.items() if k != "row"})
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "brief row 'Fine LSB'", "quoted by no figure")
    _assert_caught(problems, p, "figures.fine_lsb", "names no row")


def test_unknown_row_is_caught(tmp_path, brief):
    text = _edit(SPEC.read_text(), "fine_lsb", "brief", lambda d: {**d, "row": "Fine step"})
    p, problems = _problems(tmp_path, text, brief)
    _assert_caught(problems, p, "figures.fine_lsb", "brief row 'Fine step'", "no such row")


def test_brief_changes_are_caught(tmp_path, spec):
    """A row the spec does not quote, and a supply the spec does not hold."""
    src = BRIEF.read_text(encoding="utf-8")
    assert "- Supply: 1.8 V.\n" in src and "- Tile:" in src
    p = tmp_path / "brief.md"
    p.write_text(src.replace("- Supply: 1.8 V.\n", "- Supply: 3.3 V.\n")
                 .replace("- Tile:", "- Jitter: ≤ 1 ps.\n- Tile:"), encoding="utf-8")
    problems = B.compare(B.read(p), spec)
    _assert_caught(problems, SPEC, "conditions.supply", "'Supply'", "not a verbatim excerpt")
    _assert_caught(problems, SPEC, "brief row 'Jitter'", "quoted by no figure", str(p))


# ----------------------------------------------------------------------------------------------
# the normalizer and the parser
@pytest.mark.parametrize("raw, norm", [
    ("≤ 3 mA", "<= 3 mA"), ("≥ 0.4 V peak at ss and 125 °C", ">= 0.4 V peak at ss and 125 C"),
    ("2.1–2.6 GHz", "2.1-2.6 GHz"), ("at −40 and 125°C", "at -40 and 125 C"),
    ("≤ 300 × 300 µm", "<= 300 x 300 um"), ("  a \n  b\t c ", "a b c"), ("≤ −100 dBc/Hz", "<= -100 dBc/Hz"),
])
def test_normalize(raw, norm):
    assert B.normalize(raw) == norm


@pytest.mark.parametrize("text, bound", [
    ("≤ 3 mA", B.Bound("max", None, 3.0, "mA")),
    ("≤ −100 dBc/Hz, from Leeson's equation", B.Bound("max", None, -100.0, "dBc/Hz")),
    ("≥ 1.3 coarse steps, following", B.Bound("min", 1.3, None, "coarse steps")),
    ("≥ 0.4 V peak at ss and 125 °C", B.Bound("min", 0.4, None, "V")),
    ("within 0.5 % on every corner word", B.Bound("max", None, 0.5, "%")),
    ("≤ 20 ns to 90 % amplitude", B.Bound("max", None, 20.0, "ns")),
    ("2.1–2.6 GHz, reached at tt", B.Bound("range", 2.1, 2.6, "GHz")),
    ("monotonic", B.Bound("min", 0.0, None, "", strict=True)),
    ("≤ 300 × 300 µm", B.Bound("max", None, 300.0, "um")),
    ("250 x 300 um", B.Bound("max", None, 250.0, "um")),
    ("1.8 V", B.Bound("value", 1.8, 1.8, "V")),
    ("no number here", None),
])
def test_parse_bound(text, bound):
    assert B.parse_bound(text) == bound


def test_conditions_named():
    row = "2.1–2.6 GHz, reached at tt, ss and ff and at −40 and 125 °C by some code"
    assert B.corners_named(row) == ["tt", "ss", "ff"]
    assert B.temps_named(row) == [-40.0, 125.0]
    assert B.corners_named("≤ 20 ns to 90 % amplitude") == [] == B.temps_named("≤ 20 ns to 90 % amplitude")
    assert B.corners_named("within 0.5 % on every corner word, across sessions") == []


def test_unnamed_axis_spans_the_kit():
    """A row that names no corner: the figure over all the spec's corners, and those all five."""
    assert B._axis("w", "corners", [], ["tt", "ss"], ["tt", "ss"], B.PROCESS_CORNERS) == [
        "w: the row names no corner: the spec's corners ['tt', 'ss'] must span "
        "['tt', 'ss', 'ff', 'sf', 'fs'] (missing ['ff', 'sf', 'fs'])"]
    assert B._axis("w", "temperatures", [125.0], [27.0], [-40.0, 27.0, 125.0], B.TEMPERATURES) == [
        "w: the row names temperatures [125.0]; held only at [27.0] (missing [125.0])"]


def test_excerpt_on_word_boundaries():
    assert B.is_excerpt("<= 1.5 MHz", "≤ 1.5 MHz")
    assert not B.is_excerpt("5 MHz", "≤ 1.5 MHz")
    assert not B.is_excerpt("<= 1 MHz", "≤ 1.5 MHz")
    assert B.is_excerpt("-40 and 125 C", "at −40 and 125 °C by some code")
    assert not B.is_excerpt("", "x")


def test_brief_number_change_is_caught(tmp_path, spec):
    """A brief whose table differs only in the fine LSB's number: that figure no longer quotes it."""
    src = BRIEF.read_text(encoding="utf-8").replace("- Fine LSB: ≤ 1.5 MHz.", "- Fine LSB: ≤ 1.2 MHz.")
    p = tmp_path / "brief.md"
    p.write_text(src, encoding="utf-8")
    problems = B.compare(B.read(p), spec)
    _assert_caught(problems, SPEC, "figures.fine_lsb", "not a verbatim excerpt")


# ---------------------------------------------------------------- items and faults of the brief not built yet
def _built_or_listed(brief_obj, blocks: list, listed: list, planted=None) -> list[str]:
    """Each 'Next release' item of the brief: a block whose spec names it (brief_item), or a
    not-built row of the list that quotes it; each planted fault of the brief: a block's fault case
    (tests/cases/faults/<block>/faults.yaml) that quotes it, or a not-built row that does. Returns
    what is neither. planted: the faults' brief words (default: every block's fault table)."""
    from finetank import faults as F, notmet
    not_built = {x["brief"] for x in listed if x["figure"] == notmet.NOT_BUILT}
    items = {b.spec.brief_item for b in blocks}
    faults = set().union(*(F.briefs(b) for b in blocks)) if planted is None else planted
    return ([f"item not built and not listed: {i}" for i in brief_obj.next_release if i not in items | not_built] +
            [f"fault not planted and not listed: {f}" for f in brief_obj.faults if f not in faults | not_built])


def test_every_brief_item_and_fault_is_built_or_on_the_list():
    from finetank import block as block_mod, notmet
    blocks = [block_mod.load(n) for n in block_mod.names()]
    listed = notmet.load()
    assert _built_or_listed(B.read(), blocks, listed) == []
    # and a not-built row does not outlive its block
    assert notmet.stale_not_built(listed) == []


def test_an_item_dropped_from_the_list_is_caught():
    from finetank import block as block_mod, notmet
    blocks = [block_mod.load(n) for n in block_mod.names()]
    listed = notmet.load()
    for x in [x for x in listed if x["figure"] == notmet.NOT_BUILT]:
        left = [y for y in listed if y is not x]
        assert _built_or_listed(B.read(), blocks, left), x["brief"]
    # a planted fault of the brief taken away is caught too, one at a time
    from finetank import faults as F
    planted = set().union(*(F.briefs(b) for b in blocks))
    assert len(planted) == 5
    for f in planted:
        assert any(f"fault not planted and not listed: {f}" == m
                   for m in _built_or_listed(B.read(), blocks, listed, planted - {f})), f

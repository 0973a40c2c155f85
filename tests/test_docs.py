"""Documents name their runs and cite by title and section (issue 32).

- No tracked document says "uncommitted changes": a figure comes from a run of a clean commit.
- Every commit a document names ("run <commit>", or any word that looks like a commit) is a commit
  of this repository (`git rev-list --all`; CI runs from a clean clone, which has the history).
- The datasheet's header names one clean run ("run <commit>", finetank.datasheet.run_text).
- The README's latest timed CI run is ci-budget.yaml's `measured` entry (finetank.budget).
- No figure of the README or of a hand-written document under docs/ is left without its run: no
  "run not recorded", "came in with commit" or the like (a generated datasheet or sign-off report,
  headed "(generated)", names its runs by its generator).
- Every paragraph of the README and of every hand-written document under docs/ (SOURCED_DOCS) that
  states a number with a unit of time, frequency, current, voltage, resistance, capacitance or
  percent names its source: "run <commit>", a hand calculation ("by hand", "hand analysis"), a
  limit, the brief or the spec. A title in quotes is no figure.
- README, docs and the datasheet generators cite a paper by its title and a section it has
  ("<title>", section <n> (<heading>), and an eq. or table that section holds), the brief as "the
  brief, section <heading>" (a paragraph of the brief opens with it); no "et al.", no author-only
  citation, no reference file named as a citation.
Each check is a function over text, tested on the project's files and on planted text.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from finetank import brief as brief_mod, budget, datasheet

ROOT = Path(__file__).resolve().parent.parent
REFS = ROOT.parent / "shared" / "references"
PAPERS = {      # title -> the text extraction of the paper (read here to check a cited section exists)
    "CMOS Digital Controlled Oscillator with Embedded DiCAD Resonator for 58-64GHz Linear Frequency Tuning "
    "and Low Phase Noise": "larocca-dicad-dco-60ghz.txt",
    "Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in 0.18 um CMOS":
    "jurgo-navickas-lc-dco-5ghz.txt",
}
GENERATORS = ["finetank/datasheet.py", "blocks/dco/datasheet.py"]
SHA = r"[0-9a-f]{7,40}"
RUN = re.compile(rf"\brun ({SHA})\b")
# a word that looks like a commit (hex, a digit and a letter); the kit's commits are not ours
LOOKS = re.compile(r"(?<![\w.-])(?<!open_pdks )(?<!sky130_fd_pr )([0-9a-f]{7,40})(?![\w-])")
DIRTY = "uncommitted changes"
# the forms a figure without its run took ("run not recorded; came in with commit X", "whose run was not
# recorded", "the rows ... record no run"), also across a line break and at a sentence's start
UNRECORDED = re.compile(r"not\s+recorded|unrecorded|came\s+in\s+with|records?\s+no\s+run"
                        r"|no\s+(?:clean\s+)?run\s+(?:was\s+|is\s+)?recorded", re.I)
GENERATED = re.compile(r"docs/[^/]+/(?:datasheet|signoff)\.md")
SOURCED_DOCS = ("README.md", "docs/ci-budget.md", "docs/dco/hand-analysis.md", "docs/dco/rc-extraction.md",
                "docs/dco/settle.md")
# a number with a unit of time, frequency, current, voltage, resistance, capacitance or percent
FIGURE = re.compile(r"(?<![\w.])\d+(?:\.\d+)?(?:e[-+]?\d+)?\s?(?:[pnum]?s|seconds|min|minutes?|[kMG]?Hz|[munp]?A|[mu]?V"
                    r"|[kM]?ohms?|Ω|[afpnu]?F|%|CPU-s)(?!\w)")
# what names a figure's source: its run, a hand calculation, a limit, the brief, the spec
SOURCED = re.compile(rf"\brun\s+{SHA}\b|\bby\s+hand\b|\bhand\s+(?:analysis|calculation)|\blimits?\b"
                     r"|\bthe\s+brief\b|\bthe\s+spec\b", re.I)
QUOTED = re.compile(r'"[^"]*"')
AUTHOR = re.compile(r"\bet al\b|\bLaRocca\b|\bJurgo\b|\bNavickas\b|\bMohan\b")
REF_FILE = re.compile(r"\.\./shared/README\.md|shared/references|[\w-]+-(?:60|5)ghz\.txt")
BRIEF_CITE = re.compile(r"[Tt]he brief, section ([A-Z][\w' -]*?)(?=[),;:.\"]|$)", re.M)
README_RUN = re.compile(rf"Latest\s+timed\s+run:\s+run\s+({SHA})\s+\(([^)]*)\):\s+`\.ci/run`\s+(\d+)\s+s"
                        rf"\s+\((\d+\.\d)\s+min\)")


def git(*args: str) -> str:
    """git's output; a failing git fails the test (never a skip)."""
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"git {' '.join(args)}: {r.stderr}"
    return r.stdout


def docs() -> list[str]:
    """Every tracked Markdown file."""
    out = [p for p in git("ls-files", "--", "*.md").split() if p]
    assert "README.md" in out and "docs/dco/datasheet.md" in out, out
    return out


def hand_written() -> list[str]:
    """README and every document under docs/ that is not a generated datasheet or sign-off report."""
    return [p for p in docs() if (p == "README.md" or p.startswith("docs/")) and not GENERATED.fullmatch(p)]


def cited_files() -> list[str]:
    """The files that cite: README, docs and the datasheet generators."""
    return [p for p in docs() if p == "README.md" or p.startswith("docs/")] + GENERATORS


def text(p: str) -> str:
    return (ROOT / p).read_text()


def norm(s: str) -> str:
    """Titles and headings compared in one form: lower case, um for the micro sign, one space."""
    return " ".join(s.replace("μ", "u").replace("µ", "u").split()).casefold()


# ---------------------------------------------------------------- the checks, as functions of text
def dirty_lines(t: str) -> list[int]:
    return [n for n, ln in enumerate(t.splitlines(), 1) if DIRTY in ln]


def unrecorded_lines(t: str) -> list[int]:
    """The lines where a text says a figure has no recorded run (the line a phrase split over two starts on)."""
    return [t.count("\n", 0, m.start()) + 1 for m in UNRECORDED.finditer(t)]


def paragraphs(t: str) -> list[tuple[int, str]]:
    """(first line, text) of each paragraph: lines between blank lines, a heading a paragraph alone."""
    out, cur = [], []
    for n, ln in enumerate(t.splitlines() + [""], 1):
        head = ln.lstrip().startswith("#")
        if cur and (head or not ln.strip()):
            out.append((cur[0][0], "\n".join(x for _, x in cur)))
            cur = []
        if head:
            out.append((n, ln))
        elif ln.strip():
            cur.append((n, ln))
    return out


def unsourced_lines(t: str) -> list[int]:
    """The first lines of the paragraphs that state a FIGURE (outside quotes) and name no SOURCED."""
    return [n for n, p in paragraphs(t) if FIGURE.search(QUOTED.sub("", p)) and not SOURCED.search(p)]


def named_commits(t: str) -> set[str]:
    """The commits a text names: 'run <commit>' and every word that looks like one."""
    looks = {m for m in LOOKS.findall(t) if re.search(r"\d", m) and re.search(r"[a-f]", m)}
    return set(RUN.findall(t)) | looks


def missing_commits(t: str, known: list[str]) -> list[str]:
    return sorted(c for c in named_commits(t) if not any(k.startswith(c) for k in known))


def sections(paper: str) -> dict:
    """{number: (heading, [lines of the section])} of a paper's text extraction."""
    out, cur = {}, None
    for ln in paper.splitlines():
        m = re.fullmatch(r"([IVX]+)\. (.+)|(\d+(?:\.\d+)?) ([A-Z].+)", ln.strip())
        if m:
            cur = m.group(1) or m.group(3)
            out[cur] = (m.group(2) or m.group(4), [])
        elif cur:
            out[cur][1].append(ln)
    return out


def citation_problems(t: str, papers: dict) -> list[str]:
    """What is wrong with a text's citations of the papers ({title: paper text}) and the authors."""
    out = [f"author or reference file cited: {m.group(0)!r}" for r in (AUTHOR, REF_FILE) for m in r.finditer(t)]
    flat = norm(t)
    for title, paper in papers.items():
        secs = sections(paper)
        for m in re.finditer(re.escape(norm(title)), flat):
            rest = flat[m.end():m.end() + 200]
            c = re.match(r"\"?, section ([\w.]+) \(([^)]+)\)(?:, (eq\.|table) ([\w.]+)(?: \(([^)]+)\))?)?", rest)
            if not c:
                out.append(f"{title[:30]}...: cited without a section: {rest[:60]!r}")
                continue
            n, head, kind, num, what = c.groups()
            if n.upper() not in secs or norm(secs[n.upper()][0]) != head:
                out.append(f"{title[:30]}...: no section {n} ({head}); it has {sorted(secs)}")
                continue
            body = "\n".join(secs[n.upper()][1])
            if kind == "eq." and not re.search(rf"\({re.escape(num)}\)\s*\$\$", body):
                out.append(f"{title[:30]}...: section {n} holds no eq. {num}")
            if kind == "table" and not re.search(rf"(?im)^table {re.escape(num)} {re.escape(what or '')}", body):
                out.append(f"{title[:30]}...: section {n} holds no table {num} ({what})")
    # a further section of a paper cited after its title ("its section 2.5 (Frequency divider)"):
    # a heading the papers have must carry its own number
    heads = {norm(h): n for paper in papers.values() for n, (h, _) in sections(paper).items()}
    for n, head in re.findall(r"section ([\w.]+) \(([^)]+)\)", flat):
        if head in heads and heads[head] != n.upper():
            out.append(f"section {n} ({head}): the papers number that heading {heads[head]}")
    return out


def brief_problems(t: str, brief: str) -> list[str]:
    """'the brief, section X' where no paragraph of the brief opens with X."""
    paras = [" ".join(p.split()) for p in re.split(r"\n\s*\n", brief) if p.strip()]
    return [f"the brief has no section {h!r}" for h in BRIEF_CITE.findall(t)
            if not any(p.startswith(h.strip()) for p in paras)]


def readme_run_problems(readme: str, measured: dict, cpus: int) -> list[str]:
    """The README's 'Latest timed run' line against ci-budget.yaml's measured entry."""
    found = README_RUN.findall(readme)
    if len(found) != 1:
        return [f"README: expected one 'Latest timed run: run <commit> (...): `.ci/run` <s> s (<min> min)' "
                f"line, found {len(found)}"]
    c, what, s, mins = found[0]
    want = (measured["commit"], str(measured["seconds"]), f"{measured['seconds'] / 60:.1f}")
    out = [f"README says {x}, ci-budget.yaml {y}" for x, y in zip((c, s, mins), want) if x != y]
    if f"{cpus}-CPU" not in what:
        out.append(f"README's run is not on {cpus} CPUs: {what!r}")
    return out


# ---------------------------------------------------------------- the project's documents
def test_no_tracked_doc_says_uncommitted_changes():
    """Fails when docs/dco/datasheet.md's header says 'commit abcd66e (with uncommitted changes)'
    (finetank/datasheet.py:run_text naming a dirty tree)."""
    bad = {p: dirty_lines(text(p)) for p in docs()}
    assert not {p: n for p, n in bad.items() if n}, bad


def test_no_figure_is_left_without_its_run():
    """Fails when README.md says, as before issue 32's second round, '(run not recorded; came in with
    commit 243af58)' (the line put back in a scratch clone), or when a hand-written document is taken
    for a generated one (GENERATED matching docs/dco/settle.md)."""
    bad = {p: unrecorded_lines(text(p)) for p in hand_written()}
    assert not {p: n for p, n in bad.items() if n}, bad
    skipped = [p for p in docs() if GENERATED.fullmatch(p)]
    assert skipped and all("(generated)" in text(p).splitlines()[0] for p in skipped), skipped


def test_every_figure_of_the_hand_written_docs_names_its_source():
    """Fails when README.md's circuit paragraph says the switch nodes settle in '~1 ns' again (no
    'by hand'), docs/ci-budget.md's CPU-s per ns table names no run as before issue 32's third
    round, docs/dco/hand-analysis.md's sizes table says 'settles in ~1 ns' without 'by hand',
    docs/dco/rc-extraction.md's R_p and Q paragraph drops '(run e1f15e9)', or docs/dco/settle.md
    says 'the 2 mV tolerance' for the spec's (each as before issue 32's fourth round, put back in a
    scratch clone), or when FIGURE reads a paper's title in quotes ('5 GHz' in the README's flow
    table: QUOTED.sub dropped)."""
    bad = {p: unsourced_lines(text(p)) for p in SOURCED_DOCS}
    assert not {p: n for p, n in bad.items() if n}, bad


def test_every_hand_written_doc_is_held_to_its_sources():
    """SOURCED_DOCS is the README and every hand-written document under docs/ (hand_written()), so a
    new document cannot state figures unchecked. Fails when docs/dco/settle.md is dropped from
    SOURCED_DOCS (as before issue 32's fourth round), or a new document under docs/ is not added."""
    assert sorted(SOURCED_DOCS) == sorted(hand_written()), (SOURCED_DOCS, hand_written())


def test_every_commit_a_doc_names_exists():
    """Fails when a document names 'run 1234abc' (no such commit) or any commit git does not have."""
    known = git("rev-list", "--all").split()
    bad = {p: missing_commits(text(p), known) for p in docs()}
    assert not {p: c for p, c in bad.items() if c}, bad


def test_the_datasheet_names_one_clean_run():
    """Fails when docs/dco/datasheet.md's header names no run or not one clean run (the old
    'commit abcd66e' form, or finetank/datasheet.py:MIXED)."""
    head = text("docs/dco/datasheet.md").splitlines()[2]
    assert len(RUN.findall(head)) == 1 and datasheet.MIXED not in head, head


def test_the_readme_states_the_measured_run():
    """Fails when README.md's 'Latest timed run' line and ci-budget.yaml's measured entry differ
    (e.g. 1783 s in one, 1784 s in the other)."""
    plan = budget.release_plan()
    assert not readme_run_problems(text("README.md"), plan["measured"], plan["cpus"])


def test_papers_are_cited_by_title_and_a_section_they_have():
    """Fails when README, docs or a datasheet generator cites 'LaRocca et al., eq. 5' or
    '(Jurgo & Navickas)', names a reference file, or cites a section the paper does not have."""
    papers = {t: (REFS / f).read_text() for t, f in PAPERS.items()}
    bad = {p: citation_problems(text(p), papers) for p in cited_files()}
    assert not {p: x for p, x in bad.items() if x}, bad


def test_the_brief_is_cited_by_a_section_it_has():
    """Fails when a document cites 'the brief, section Budget' (no paragraph of the brief opens so)."""
    brief = brief_mod.brief_path().read_text()
    bad = {p: brief_problems(text(p), brief) for p in cited_files()}
    assert not {p: x for p, x in bad.items() if x}, bad


# ---------------------------------------------------------------- each check on planted text
def test_a_dirty_header_is_found():
    """Fails when finetank/datasheet.py:DIRTY no longer says 'uncommitted changes' (dirty_lines would
    miss the phrase a dirty tree's header carries)."""
    t = "# x\n\nfrom build/dco/ of run abcd66e (...; generated at abcd66e" + datasheet.DIRTY + ")\n"
    assert dirty_lines(t) == [3] and dirty_lines("clean\n") == []


@pytest.mark.parametrize("planted,lines", [
    ("a\n3878 s (run not recorded) against 6404 s (run 64b5593)\n", [2]),
    ("a\nx 3022 s (run not\nrecorded).\n", [2]),                 # split over a line break
    ("Not recorded by a clean run: the figures came in with commit f6c5a31.\n", [1, 1]),
    ("about 4 s (came in with commit 31802a6)\n", [1]),
    ("779 s in a check whose run was not\nrecorded\n", [1]),
    ("the layout rows record no run; a run unrecorded\n", [1, 1]),
    ("no clean run was recorded for it\n", [1]),
    ("11.63 ns (run ba1e662); the run is recorded in faults.json\n", []),
])
def test_a_figure_without_its_run_is_found(planted, lines):
    """Fails when UNRECORDED loses re.I ('Not recorded' at a sentence's start unseen), matches 'not
    recorded' with one space instead of \\s+ (a phrase split over two lines unseen), or drops any one
    of its alternatives ('came in with', 'record no run', 'no clean run was recorded', 'unrecorded')."""
    assert unrecorded_lines(planted) == lines


@pytest.mark.parametrize("planted,missing", [
    ("(run 1234abc, CI rehearsal)", ["1234abc"]),
    ("(run deadbee)", ["deadbee"]),                 # a commit of letters only, named as a run
    ("measured at 1234abc on 2 CPUs", ["1234abc"]),
    ("run abcd66e and run a206714", []),
    ("kit sky130A, open_pdks 3e0e31dcce, sky130_fd_pr afc63d29f8", []),
    ("1783 s, 29.7 min, 2026-12-17, 0.16 s", []),
])
def test_a_commit_that_does_not_exist_is_found(planted, missing):
    """Fails when LOOKS in tests/test_docs.py stops matching a 7-digit commit (`{7,40}` made
    `{8,40}`), or RUN is dropped from named_commits (a commit of letters only goes unchecked)."""
    known = git("rev-list", "--all").split()
    assert missing_commits(planted, known) == missing


def test_a_planted_readme_line_that_disagrees_is_found():
    """One term wrong at a time: commit, seconds, minutes, CPUs, a second line, no line. Fails when
    readme_run_problems drops its CPU check (`if f"{cpus}-CPU" not in what`)."""
    m = {"commit": "abcd66e", "seconds": 1783}
    good = "Latest timed run: run abcd66e (2-CPU CI rehearsal, green): `.ci/run` 1783 s (29.7 min)"
    assert readme_run_problems(good, m, 2) == []
    for bad in (good.replace("abcd66e", "65abf64"), good.replace("1783 s", "1784 s"),
                good.replace("29.7", "29.8"), good.replace("2-CPU", "8-CPU"), good + "\n" + good, "no line"):
        assert readme_run_problems(bad, m, 2), bad


PLANTED_PAPERS = {"A Paper": "I. INTRODUCTION\ntext\nII. DESIGN\n$$x = y \\quad (5)$$\n"
                             "III. Conclusion\nTable I Comparison with prior arts.\n"}


@pytest.mark.parametrize("t,ok", [
    ('"A Paper", section II (Design), eq. 5', True),
    ('"A Paper", section III (Conclusion), Table I (Comparison with prior arts)', True),
    ('"A Paper", section II (Design)', True),
    ('"A Paper", section III (Design), eq. 5', False),          # heading of another section
    ('"A Paper", section IV (Design)', False),                  # no such section
    ('"A Paper", section I (Introduction), eq. 5', False),      # eq. 5 is in section II
    ('"A Paper", section II (Design), Table I (Comparison with prior arts)', False),
    ('"A Paper", eq. 5', False),                                # no section
    ('"A Paper", section II (Design); its section III (Conclusion)', True),
    ('"A Paper", section II (Design); its section IV (Conclusion)', False),     # heading of section III
    ('Smith et al., eq. 5', False), ('(Jurgo & Navickas)', False), ('LaRocca et al. table', False),
    ('indexed in `../shared/README.md`', False), ('../shared/references/larocca-dicad-dco-60ghz.txt', False),
])
def test_a_planted_citation_is_judged(t, ok):
    """Fails when citation_problems accepts a citation without a section, with a section, eq. or
    table the paper does not have, a heading under another section's number, or by authors or file
    name (e.g. its `kind == "eq."` check dropped)."""
    assert (citation_problems(t, PLANTED_PAPERS) == []) is ok, citation_problems(t, PLANTED_PAPERS)


def test_a_planted_brief_citation_is_judged():
    """Fails when brief_problems accepts a heading no paragraph opens with (`p.startswith(h.strip())`
    replaced by `True`)."""
    brief = "Intro line.\n\nInvariants, from the table:\n- a\n\nNext release. More.\n\nCI must run this.\n"
    assert brief_problems("(the brief, section Invariants; the brief, section CI)", brief) == []
    assert brief_problems("(the brief, section Next release)", brief) == []
    assert brief_problems("(the brief, section Budget)", brief) == ["the brief has no section 'Budget'"]
    assert brief_problems("The brief, section Budget: x", brief) == ["the brief has no section 'Budget'"]


FIG = "The coarse deck took {} on 2 CPUs."


@pytest.mark.parametrize("figure", [
    "12 ps", "12 ns", "12 us", "12 ms", "338 s", "0.16 s", "12 seconds", "20 min", "60 minutes",
    "2.6 GHz", "15.6 MHz", "50 kHz", "12 Hz", "64GHz", "3 mA", "25 uA", "2 nA", "-3.28893e-05 A", "2 mV",
    "1.8 V", "13.26 ohm", "1.3 kohm", "470 Ω", "434 fF", "0.5 pF", "1e-9 F", "0.26 %", "2400 CPU-s",
])
def test_a_figure_of_each_unit_without_its_source_is_found(figure):
    """A number with a unit of each kind (time, frequency, current, voltage, resistance, capacitance,
    percent, and CPU-s), in a paragraph that names no source: found on its line. Fails when FIGURE
    in tests/test_docs.py drops a unit (e.g. [kMG]?Hz made [kM]?Hz: '2.6 GHz' unseen, or
    [afpnu]?F made [afpn]F: '1e-9 F' unseen) or `\\s?` between number and unit becomes `\\s`
    ('64GHz' unseen)."""
    assert unsourced_lines("# Heading\n\n" + FIG.format(figure) + "\n") == [3]


@pytest.mark.parametrize("planted, lines", [
    (FIG.format("338 s") + " (run ba1e662)\n", []),
    ("The switch node settles in 1.0 ns by\nhand.\n", []),
    ("The deck took 338 s (run\nba1e662).\n", []),
    ("At the\nspec's check point tt 27 C 1.8 V.\n", []),
    ("By hand: 1.0 ns.\n", []),
    ("The hand analysis gives 434 fF.\n", []),
    ("Start-up must end within the limit, 20 ns.\n", []),
    ("The brief's 60 minutes.\n", []),
    ("At the spec's check point tt 27 C 1.8 V.\n", []),
    ('"Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator", section 2.1\n', []),
    ("117 decks, 20840 of them; 5 x 792; codes 0-8; 2-CPU; 13 second pass\n", []),
    (FIG.format("338 s") + " in the last run\n", [1]),
    ("(run ba1e662)\n\n" + FIG.format("338 s") + "\n", [3]),
    ("## Costs of run ba1e662\n" + FIG.format("338 s") + "\n", [2]),
    ("First line.\nSecond line.\n" + FIG.format("338 s") + "\n\nNext (run ba1e662): 2 s.\n", [1]),
    ('"A title with 5 GHz" and 2.6 GHz measured.\n', [1]),
    ("Run ba1e662 took 338 s.\n", []),
])
def test_a_paragraph_without_its_source_is_found(planted, lines):
    """Each source (a run, 'by hand', 'hand analysis', a limit, the brief, the spec; across a line
    break and at a sentence's start) makes a paragraph pass; numbers without a unit and an ordinal
    'second' are no figure; 'run' without its commit names none; a run in the paragraph before or
    in the heading above names no figure of this one; a figure outside quotes beside a quoted title
    is found. Fails when SOURCED loses re.I ('By hand', 'Run ba1e662' at a sentence's start unseen),
    drops any one of its alternatives, matches 'by hand', 'run <commit>' or 'the spec' with one
    space instead of \\s+ (split over two lines unseen), when FIGURE's 'seconds' takes an optional
    s (the ordinal 'second' read as a unit), or paragraphs() stops splitting at blank lines (the run
    before names the next) or at headings (the heading's run names the paragraph)."""
    assert unsourced_lines(planted) == lines



@pytest.mark.ngspice
def test_the_flow_left_every_tracked_file_as_committed():
    """Tool tier (after CI's flow): no stage edited a tracked file, so every result records a clean
    commit and the spec check's commit test holds (the datasheet stage writes build/<block>/datasheet/,
    never docs/). Fails when finetank/flow.py's st_datasheet writes docs/<block>/ again (CI's run
    then leaves docs/dco/datasheet.md modified), or on a work tree with uncommitted edits."""
    r = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "", f"tracked files modified:\n{r.stdout}"

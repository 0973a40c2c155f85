"""Batch ngspice runner: writes a deck into a run directory (with the kit's spinit as .spiceinit),
runs `ngspice -b`, and returns stdout. Runs many decks in parallel processes with progress lines."""
from __future__ import annotations

import concurrent.futures as cf
import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from .tech import pdk_dir

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class SimError(RuntimeError):
    pass


KIT_LIB = Path("libs.tech") / "combined" / "sky130.lib.spice"
FET_MODELS = "continuous/models_fet.spice"


def kit_lib() -> Path:
    return pdk_dir() / KIT_LIB


def used_fets() -> set:
    """The kit transistors the project's netlists name (every block's templates and Python)."""
    import re
    names = set()
    for root in (ROOT / "blocks", ROOT / "tests" / "cases" / "blocks"):
        for f in root.rglob("*"):
            if f.suffix in (".j2", ".py", ".spice") and f.is_file():
                names |= set(re.findall(r"sky130_fd_pr__[np]fet\w*", f.read_text(errors="replace")))
    return names


_LIB_LOCK = threading.Lock()


def model_lib(corner: str | None = None) -> Path:
    """The kit's combined library, read as it is except that its FET model file is cut down to the
    transistors the project uses (parsing the 2 MB file of every FET cost ~1.5 s of each deck's
    ~5 s start). Every other include is the kit's own file; the copy lives in build/models/ and is
    rebuilt when the kit or the device set changes. Same numbers as the kit's library
    (tests/test_sim_models.py).

    corner: a library holding only that corner's section and its mismatch variant (`<corner>_mm`):
    ngspice reads every section's includes of a library it is pointed at, against one corner's
    (docs/ci-budget.md gives both load times, with their run). A corner the library does not have is an error."""
    import hashlib
    kit = pdk_dir() / "libs.tech" / "combined"
    keep = used_fets()
    tag = hashlib.sha1((str(kit) + " ".join(sorted(keep))).encode()).hexdigest()[:10]
    out = BUILD / "models" / tag
    lib = out / "sky130.lib.spice"
    with _LIB_LOCK:          # benches start in threads: one of them builds the copy
        if not lib.exists():
            _cut_lib(kit, keep, out, lib)
        if corner is None:
            return lib
        one = out / f"sky130.{corner}.lib.spice"
        if not one.exists():
            _corner_lib(lib, corner, one)
    return one


def _corner_lib(lib: Path, corner: str, one: Path) -> None:
    """The sections `corner` and `corner`_mm (where the library has it) of `lib`, as they are."""
    lines = lib.read_text().splitlines(True)
    sections = {}
    cur = None
    for ln in lines:
        t = ln.split()
        if t[:1] == [".lib"] and len(t) == 2:
            cur = t[1]
            sections[cur] = [ln]
        elif cur is not None:
            sections[cur].append(ln)
            if t[:1] == [".endl"]:
                cur = None
    if corner not in sections:
        raise SimError(f"{lib}: no section {corner!r} (sections: {', '.join(sections)})")
    text = [f"* the sections {corner} and {corner}_mm of {lib} (finetank.sim.model_lib)\n"]
    for name in (corner, f"{corner}_mm"):
        text += sections.get(name, [])
    tmp = one.with_name(f"{one.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text("".join(text))
    os.replace(tmp, one)


def _cut_lib(kit: Path, keep: set, out: Path, lib: Path) -> None:
    import re
    out.mkdir(parents=True, exist_ok=True)
    text, cur, buf, kept = [], None, [], set()
    for ln in (kit / FET_MODELS).read_text().splitlines(True):
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            cur, buf = t[1], [ln]
        elif cur is not None:
            buf.append(ln)
            if t and t[0].lower() == ".ends":
                if cur in keep:
                    text += buf
                    kept.add(cur)
                cur = None
        else:
            text.append(ln)
    if keep - kept:
        raise SimError(f"{kit / FET_MODELS}: no subckt for {sorted(keep - kept)}")
    tmp = out / f"models_fet.{os.getpid()}.{threading.get_ident()}.tmp"
    tmp.write_text("".join(text))
    os.replace(tmp, out / "models_fet.spice")
    body = (kit / "sky130.lib.spice").read_text()
    body = body.replace(f".include {FET_MODELS}", f".include {out / 'models_fet.spice'}")
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{kit / m.group(2)}", body, flags=re.M)
    tmp = out / f"lib.{os.getpid()}.{threading.get_ident()}.tmp"
    tmp.write_text(body)
    os.replace(tmp, lib)


def jobs_default() -> int:
    """Parallel ngspice processes: the CPUs this process may use (FT_JOBS overrides)."""
    n = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 2)
    return int(os.environ.get("FT_JOBS", n))


def ngspice_env() -> dict:
    """One OpenMP thread per ngspice process, and passive waiting: ngspice's libgomp thread
    otherwise spins, and with more processes than CPUs the spinning threads starve the working
    ones (measured: 3 decks on 2 CPUs took 25 s per 2 ns drive word instead of 0.4 s)."""
    return dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")


# appended to the kit's spinit in every run folder: ngspice's own thread count (OMP_NUM_THREADS
# alone does not set it; without it each deck runs two threads and the runs do not repeat)
ONE_THREAD = "\n* fine-tank: one thread per ngspice run\nset num_threads=1\n"


def prepare_dir(workdir: Path) -> Path:
    """A run folder with .spiceinit: the kit's spinit and `set num_threads=1`."""
    workdir.mkdir(parents=True, exist_ok=True)
    spinit = pdk_dir() / "libs.tech" / "ngspice" / "spinit"
    (workdir / ".spiceinit").write_text(spinit.read_text() + ONE_THREAD)
    return workdir


# a hang guard, never a budget (budgets are simulated ns and runs): the longest deck, the extracted
# coarse sweep (~620 ns of R + C), took ~620 s on one CPU of an earlier machine and over 1500 s on a
# slower one; 1.5 h still ends a hung run inside CI's 2 h hard limit
HANG_GUARD_S = 5400


# every deck run_deck ran in this process: (run folder / name, simulated transient ns it asked for);
# flow.ci holds each stage's share against the stage's plan (finetank.budget)
_LEDGER: list = []
_LEDGER_LOCK = threading.Lock()


def ledger_mark() -> int:
    with _LEDGER_LOCK:
        return len(_LEDGER)


def ledger_add(deck: str, ns: float) -> None:
    """Count a deck another process ran for this one (a planted fault's copy, finetank.faults)."""
    with _LEDGER_LOCK:
        _LEDGER.append((deck, float(ns)))


def ledger_since(mark: int) -> list:
    """[(deck, ns)] of the decks run since ledger_mark() returned `mark`."""
    with _LEDGER_LOCK:
        return list(_LEDGER[mark:])


def run_deck(text: str, workdir: Path, name: str, timeout: float = HANG_GUARD_S) -> str:
    """Run one deck in its run folder (prepare_dir: one thread); raise SimError on a non-zero exit
    or an ngspice error line. Every ngspice run of the project and its tests goes through here, and
    each is counted in the ledger (its simulated ns, finetank.budget.deck_cost)."""
    from .budget import deck_cost
    ns = deck_cost(text)
    with _LEDGER_LOCK:
        _LEDGER.append((f"{workdir.name}/{name}", ns))
    prepare_dir(workdir)
    deck = workdir / f"{name}.spice"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                          text=True, timeout=timeout, env=ngspice_env())
    (workdir / f"{name}.log").write_text(proc.stdout + proc.stderr)
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation interrupted" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck}: rc={proc.returncode} {bad[:3]}")
    return proc.stdout


def run_many(tasks: list, fn, label: str, jobs: int | None = None, on_done=None) -> list:
    """Apply fn to each task in parallel (threads driving ngspice processes), keep order,
    print progress `label k/n (elapsed)`; on_done(task, result) is called as each one finishes."""
    jobs = jobs or jobs_default()
    t0 = time.time()
    out = [None] * len(tasks)
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(fn, t): i for i, t in enumerate(tasks)}
        for k, fut in enumerate(cf.as_completed(futs), 1):
            out[futs[fut]] = fut.result()
            if on_done:
                on_done(tasks[futs[fut]], out[futs[fut]])
            print(f"  [{label}] {k}/{len(tasks)} done ({time.time() - t0:.0f} s)", file=sys.stderr, flush=True)
    return out


def parse_kv(stdout: str, tag: str) -> list[dict]:
    """Lines `TAG key=value ...` echoed by a .control block -> list of dicts (floats)."""
    rows = []
    for ln in stdout.splitlines():
        if ln.startswith(tag + " "):
            row = {}
            for tok in ln.split()[1:]:
                k, _, v = tok.partition("=")
                row[k] = float(v)
            rows.append(row)
    return rows


RAW_KEYS = ("No. Variables", "No. Points", "Flags")


def raw_header(path: Path, blob: bytes) -> dict:
    """The header of an ngspice binary raw file holding one plot: {'nvars', 'npoints', 'complex',
    'names', 'data': the bytes after 'Binary:'}. A header that is cut (no 'Binary:' line, a key of
    RAW_KEYS missing, a number that is no integer), whose variable lines do not count 'No. Variables'
    or do not run 0, 1, 2 ..., or binary data that is not exactly 'No. Points' x 'No. Variables'
    values (cut short, or more than one plot): a SimError naming the file and the key or line."""
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        why = "an ASCII raw file (Values:), not binary" if b"\nValues:" in blob else "header cut: no 'Binary:' line"
        raise SimError(f"{path}: {why}")
    lines = blob[:mark].decode("latin-1").splitlines()
    head = {k.strip(): v.strip() for k, _, v in (ln.partition(":") for ln in lines if not ln[:1].isspace())}
    for key in RAW_KEYS + ("Variables",):
        if key not in head:
            raise SimError(f"{path}: header key {key!r} missing")
    try:
        nvars, npoints = int(head["No. Variables"]), int(head["No. Points"])
    except ValueError:
        raise SimError(f"{path}: header 'No. Variables: {head['No. Variables']}', 'No. Points: "
                       f"{head['No. Points']}': not integers") from None
    var = [ln.split() for ln in lines[[ln.strip() for ln in lines].index("Variables:") + 1:]]
    if len(var) != nvars:
        raise SimError(f"{path}: header 'No. Variables: {nvars}' but {len(var)} variable lines")
    for k, v in enumerate(var):
        if len(v) < 2 or v[0] != str(k):
            raise SimError(f"{path}: variable line {k} reads {' '.join(v)!r} (expected '{k} <name> <type>')")
    cplx = "complex" in head["Flags"].lower().split()
    data = blob[mark + len(b"Binary:\n"):]
    want = npoints * nvars * (16 if cplx else 8)
    if npoints < 1 or len(data) != want:
        raise SimError(f"{path}: binary data of {len(data)} bytes, the header's {npoints} points x {nvars} "
                       f"{'complex' if cplx else 'real'} variables need {want} (cut short or not one plot)")
    return dict(nvars=nvars, npoints=npoints, complex=cplx, names=[v[1] for v in var], data=data)


def read_raw(path: Path, names: list):
    """An ngspice binary raw file (`write <file> <vectors>`), read with spicelib by vector name ->
    numpy array, columns: the scale (time or frequency), then `names` in that order. float64, or
    complex128 when the plot is complex (.ac; the frequency column then has a zero imaginary part).
    The header and the data's length are checked first (raw_header): a file cut short, with a
    header that does not match its variable lines or its data, is a SimError naming the file, never
    a shorter waveform. A name the file does not hold is a SimError naming the file and the vectors
    it holds."""
    import numpy as np
    from spicelib import RawRead
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path}: no such raw file")
    head = raw_header(path, path.read_bytes())
    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    have = raw.get_trace_names()
    if [h.lower() for h in have] != [h.lower() for h in head["names"]]:
        raise SimError(f"{path}: spicelib reads the vectors {have}, the header lists {head['names']}")
    lack = [n for n in names if n.lower() not in {h.lower() for h in have}]
    if lack:
        raise SimError(f"{path}: no vector {', '.join(lack)} (it holds {', '.join(have)})")
    out = np.column_stack([raw.get_trace(k).get_wave() for k in [0, *names]])   # 0: the scale
    if out.shape[0] != head["npoints"]:
        raise SimError(f"{path}: read {out.shape[0]} points, the header holds {head['npoints']}")
    return out


def read_wrdata(path: Path):
    """wrdata text with wr_singlescale (columns by position: time, v1, v2, ...) -> numpy array. Only
    the parked wip/div_chain (issue 15) still writes wrdata; the flow's benches write raw files
    (read_raw). Remove this when that block moves to raw files."""
    import numpy as np
    return np.loadtxt(path, skiprows=1)


def json_default(o):
    """json's default for a result file (benches, planted-fault probes): numpy's scalars as Python's
    (a numpy bool as a bool), a path as text; anything else is an error, never its str() or float()
    (a 'False' string would read as true, a bool as 1.0)."""
    import numpy as np
    if isinstance(o, np.bool_):
        return bool(o)
    if isinstance(o, (np.integer, np.floating)):
        return o.item()
    if isinstance(o, Path):
        return str(o)
    raise TypeError(f"{type(o).__name__} {o!r:.60} cannot be written as JSON")


def finite_number(x) -> bool:
    """A finite real number as a result file holds it (int, float, a numpy scalar); a bool, None, a
    string, NaN or an infinity is none. The one test every reader of results uses."""
    import math
    import numbers
    return isinstance(x, numbers.Real) and not isinstance(x, bool) and math.isfinite(x)

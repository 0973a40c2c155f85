"""The DCO's datasheet sections (plots, pushing, FoM, extraction, Monte Carlo, Verilog-A agreement,
layout), for the shared datasheet (finetank.datasheet). Images go to the img/ folder it is given
(build/dco/datasheet/img/ in CI, docs/dco/img/ for the committed copy)."""
from __future__ import annotations

import json
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .benches.common import BUILD  # noqa: E402

IMG = None      # set by sections()

# the papers, cited by title and section (their text is not copied into the project)
DICAD = ("\"CMOS Digital Controlled Oscillator with Embedded DiCAD Resonator for 58-64GHz Linear Frequency "
         "Tuning and Low Phase Noise\"")
TREND_REF = f"{DICAD}, section IV (Measured DCO Performance), eq. 5"
FOM_T_REF = f"{DICAD}, section VII (Conclusion), Table I (Comparison with prior arts)"


def _finish(fig, ax, xlabel: str, ylabel: str, name: str, legend_size: int = 7) -> str:
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=legend_size)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(IMG / name)
    plt.close(fig)
    return f"img/{name}"


def plot_coarse(res: dict) -> str:
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for p in res["points"].values():
        sw = p.get("sweeps")
        if sw:
            ax.plot([r["coarse"] for r in sw["coarse"]], [r["freq"] / 1e9 for r in sw["coarse"]], ".-",
                    ms=3, label=f"{p['corner']} {p['temp_c']:g} C {p['vdd']:g} V")
    ax.axhspan(2.1, 2.6, color="g", alpha=0.1, label="band")
    return _finish(fig, ax, "coarse code (fine 8)", "f (GHz)", "coarse.png")


def plot_fine(res: dict) -> str:
    from .jobs import adjacent_steps
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for p in res["points"].values():
        sw = p.get("sweeps")
        if sw:
            st = adjacent_steps(sw["fine"], "fine")
            ax.plot([k + 1 for k, _ in st], [x / 1e6 for _, x in st], ".-",
                    label=f"{p['corner']} {p['temp_c']:g} C, coarse {sw['fine_code_top']}")
    return _finish(fig, ax, "fine code step k-1 -> k", "step (MHz)", "fine.png")


def plot_pn(res: dict) -> str:
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for p in res["points"].values():
        pn = sorted((r for r in p.get("phase_noise") or [] if r["fine"] == 8), key=lambda r: r["coarse"])
        if pn:
            x = [r["coarse"] for r in pn]
            y = [r["pn_dbc"] for r in pn]
            ax.plot(x, y, "o-", label=f"Leeson {p['corner']} {p['temp_c']:g} C")
            tr = [r["trend"] for r in pn]
            ax.plot(x, [t - tr[0] + y[0] for t in tr], "x--", label=f"w^4/Rp^3 trend {p['corner']}")
    return _finish(fig, ax, "coarse code", "L(1 MHz) (dBc/Hz)", "phase_noise.png", legend_size=6)


def plot_mc() -> tuple[str, str]:
    path = BUILD / "results" / "mc30.json"
    if not path.exists():
        return "", "not run"
    mc = json.loads(path.read_text())
    fig, axs = plt.subplots(1, 3, figsize=(7.5, 2.4), dpi=90)
    for ax, (key, fn, lab) in zip(axs, [("amp", lambda r: r["amp"], "amplitude (V)"),
                                         ("t90", lambda r: r["t90"] * 1e9, "start-up t90 (ns)"),
                                         ("msb", lambda r: r["msb_step"] / 1e6, "f(15)-f(16) (MHz)")]):
        ax.hist([fn(r) for r in mc["runs"]], bins=10)
        ax.set_xlabel(lab, fontsize=8)
    fig.tight_layout()
    fig.savefig(IMG / "mc.png")
    plt.close(fig)
    lines = ["| quantity | mean | sigma | min | max |", "|---|---|---|---|---|"]
    for k, v in mc["stats"].items():
        lines.append(f"| {k} | {v['mean']:.5g} | {v['sigma']:.3g} | {v['min']:.5g} | {v['max']:.5g} |")
    return "img/mc.png", f"{mc['n']} runs, seed {mc['seed']}, {mc['corner']}_mm {mc['temp_c']:g} C\n\n" + "\n".join(lines)


def step_shift_md() -> str:
    """How much each coarse and fine unit capacitance moved from schematic to extracted (per point).
    Each table is read by behav.CapTable.from_dict (every value checked, of its point: an error
    naming the file, point and key); a point whose model one of the views lacks says so."""
    from .behav import CapTable
    ps = BUILD / "results" / "check" / "schematic.json"
    pe = BUILD / "results" / "check" / "extracted.json"
    if not (ps.exists() and pe.exists()):
        return "extracted view not run"
    rs = {(p["corner"], p["temp_c"], p["vdd"]): (k, p) for k, p in json.loads(ps.read_text())["points"].items()}
    re_ = {(p["corner"], p["temp_c"], p["vdd"]): (k, p) for k, p in json.loads(pe.read_text())["points"].items()}
    lines = ["| corner | T | VDD | term | schematic (fF) | extracted (fF) | moved |", "|---|---|---|---|---|---|---|"]
    for k in sorted(set(rs) & set(re_)):
        lack = [path.name for path, (_, p) in ((ps, rs[k]), (pe, re_[k])) if "model" not in p]
        if lack:
            lines.append(f"| {k[0]} | {k[1]:g} | {k[2]:g} | no model in {', '.join(lack)} | | | |")
            continue
        a, b = (CapTable.from_dict(p["model"]["cap_table"], f"{path}: {key} model cap_table",
                                   at=(k[0], k[1], view))
                for path, (key, p), view in ((ps, rs[k], "schematic"), (pe, re_[k], "extracted")))
        terms = [("C all off", a.c_base, b.c_base)]
        terms += [(f"coarse bit {i}", x, y) for i, (x, y) in enumerate(zip(a.d_coarse, b.d_coarse))]
        terms += [(f"fine bit {j}", x, y) for j, (x, y) in enumerate(zip(a.d_fine, b.d_fine))]
        for name, x, y in terms:
            lines.append(f"| {k[0]} | {k[1]:g} | {k[2]:g} | {name} | {x * 1e15:.3f} | {y * 1e15:.3f} | {100 * (y / x - 1):+.1f} % |")
    return "\n".join(lines)


def pex_md() -> str:
    """What the extraction holds: tank C per side (both extractions) and the resistance of the
    extracted wiring from each spiral port to the device terminals."""
    path = BUILD / "pex" / "pex_summary.json"
    if not path.exists():
        return "extraction not run"
    s = json.loads(path.read_text())
    rc = s["rc"]
    names = {"pair_drain": "pair drains", "pair_gate": "pair gates (poly)", "mim": "MiM top plates",
             "fine": "fine MOS-cap gates (poly)", "switch": "switch S/D", "other": "other"}
    lines = [f"- R + C extraction (signed off): tank wiring C outp {rc['C_outp_F'] * 1e15:.1f} fF, outn "
             f"{rc['C_outn_F'] * 1e15:.1f} fF ({rc['n_resistors']} extracted resistors); C-only extraction: outp "
             f"{s['C_outp_F'] * 1e15:.1f} fF, outn {s['C_outn_F'] * 1e15:.1f} fF.",
             "", "| net | terminals | R from the spiral port, max (ohm) | mean (ohm) |", "|---|---|---|---|"]
    for net, kinds in rc["r_pin_to_terminals_ohm"].items():
        for k, (mx, mean) in sorted(kinds.items()):
            lines.append(f"| {net} | {names.get(k, k)} | {mx:.2f} | {mean:.2f} |")
    return "\n".join(lines)


def fom(res: dict) -> str:
    """FoM = L(df) - 20 log(f0/df) + 10 log(P/1 mW); FoM_T adds -20 log(TR/10 %), as FOM_T_REF defines
    it. TR is the coarse sweep's span over its centre, P the highest supply current of the corner
    words times VDD; both through jobs.highest / lowest, so a NaN frequency or current in any place
    shows as NaN (Python's max / min keep or drop it by its place)."""
    from .jobs import highest, lowest
    lines = ["| corner | f0 (GHz) | L(1 MHz) | P (mW) | TR (%) | FoM (dBc/Hz) | FoM_T (dBc/Hz) |", "|---|---|---|---|---|---|---|"]
    for p in res["points"].values():
        if "phase_noise" not in p or "sweeps" not in p:
            continue
        f = [r["freq"] for r in p["sweeps"]["coarse"]]
        tr = 200 * (highest(f) - lowest(f)) / (highest(f) + lowest(f))
        pw = highest(w["idd"] for w in p["words"]["words"]) * p["vdd"] * 1e3
        for r in p["phase_noise"]:
            if (r["coarse"], r["fine"]) not in ((0, 0), (16, 8), (31, 15)):
                continue                      # the table keeps the band ends and the mid word
            fo = r["pn_dbc"] - 20 * math.log10(r["f0"] / 1e6) + 10 * math.log10(pw)
            lines.append(f"| {p['corner']} {p['temp_c']:g} C {p['vdd']:g} V, coarse {r['coarse']} | {r['f0'] / 1e9:.3f} | {r['pn_dbc']:.1f} | "
                         f"{pw:.2f} | {tr:.1f} | {fo:.1f} | {fo - 20 * math.log10(tr / 10):.1f} |")
    return "\n".join(lines)


def steps_md(blk) -> str:
    """Settling time of the frequency (+-1 LSB) after the supply ramp and after each code step, per
    point and view (the freq_settling row's bench); a segment whose end did not settle says so."""
    from finetank import settle
    from .block import rails
    lines = []
    for view in blk.spec.views:
        path = BUILD / "results" / "check" / f"{view}.json"
        if not path.exists():
            continue
        for p in json.loads(path.read_text())["points"].values():
            st = p.get("steps")
            if not st:
                continue
            head = f"{p['corner']} {p['temp_c']:g} C {p['vdd']:g} V {view}"
            for sg in st["segments"]:
                a, b = sg["windows"]["a"], sg["windows"]["b"]
                v = settle.judge(a, b, blk.spec.settle_tolerances(sorted({settle.kind(q) for q in b})),
                                 rails(blk, p["vdd"]))
                ts = "n/a" if math.isnan(sg["settling"]) else f"{sg['settling'] * 1e9:.2f}"
                lines.append(f"| {head} | {sg['step']} | {sg['freq'] / 1e9:.5f} | {ts} | {v.note} |")
            lines.append(f"| {head} | LSB band | +-{st['lsb'] / 1e6:.3f} MHz | | |")
    if not lines:
        return "not run"
    return "\n".join(["| point | step | settled f (GHz) | settling (ns) | end of segment |", "|---|---|---|---|---|"] + lines)


def va_md() -> str:
    """Verilog-A (OpenVAF) against the Python model and the transistors, per point and word."""
    path = BUILD / "results" / "veriloga.json"
    if not path.exists():
        return f"not run (build/dco/results/veriloga.json missing)"
    res = json.loads(path.read_text())
    lines = ["| point | word | f Verilog-A (GHz) | f Python (GHz) | VA vs Python | f transistor (GHz) | VA vs transistor | tolerance |",
             "|---|---|---|---|---|---|---|---|"]
    extra = []
    for r in res["points"]:
        pt = f"{r['corner']} {r['temp_c']:g} C {r['vdd']:g} V {r['view']}"
        for w in r["words"]:
            tr = f"{w['f_tr'] / 1e9:.5f}" if w["f_tr"] else "not simulated"
            et = f"{w['err_tr_pct']:+.3f} %" if w["err_tr_pct"] is not None else "n/a"
            lines.append(f"| {pt} | {w['coarse']},{w['fine']} | {w['f_va'] / 1e9:.5f} | {w['f_py'] / 1e9:.5f} | "
                         f"{w['err_py_pct']:+.4f} % | {tr} | {et} | {r['tol_tr_pct']:g} % |")
        if "noise" in r:
            n = r["noise"]
            extra.append(f"| {pt} | phase noise at 1 MHz, set {n['pn_set']:.2f} / measured {n['pn_meas']:.2f} dBc/Hz "
                         f"({n['n_periods']} periods) | {'PASS' if r['pass_pn'] else 'FAIL'} |")
        if "push" in r:
            extra.append(f"| {pt} | pushing, set {r['push']['set_mhz_per_v']:.2f} / measured "
                         f"{r['push']['meas_mhz_per_v']:.2f} MHz/V | {'PASS' if r['pass_push'] else 'FAIL'} |")
    if extra:
        lines += ["", "| point | noise and pushing of the Verilog-A view | verdict |", "|---|---|---|"] + extra
    lines.append("")
    took = f"{res['elapsed_s']:.0f} s" if "elapsed_s" in res else f"time not recorded: {path.name} has no elapsed_s"
    lines.append(f"Verilog-A view: {'PASS' if res['pass_all'] else 'FAIL'} ({took}).")
    return "\n".join(lines)


def sections(blk, img) -> list:
    global IMG
    IMG = img
    src = BUILD / "results" / "check" / "schematic.json"
    if not src.exists():
        return [("Benches", f"not run ({src} missing)")]
    res = json.loads(src.read_text())
    pts = res["points"]
    res_full = dict(res, points={k: v for k, v in pts.items() if "sweeps" in v})
    mc_img, mc_tab = plot_mc()
    push = next((p["pushing"] for p in pts.values() if "pushing" in p), [])
    push_md = "\n".join(f"- word ({x['coarse']}, {x['fine']}): {x['mhz_per_v']:.1f} MHz/V "
                        f"(f at 1.62/1.8/1.98 V: {', '.join(f'{v / 1e9:.4f}' for v in x['f'])} GHz)" for x in push) or "not run"
    lay = BUILD / "layout" / "dco.png"
    out = [("Frequency vs coarse code (schematic; CI's short form: the carry codes and codes 0-8)",
            f"![coarse]({plot_coarse(res_full)})"),
           ("Fine-code steps at the in-band coarse code nearest 2.6 GHz (schematic; CI's short form: the "
            "steps between adjacent codes it reads)", f"![fine]({plot_fine(res_full)})"),
           (f"Phase noise vs code (Leeson) with the w^4/R_p^3 trend ({TREND_REF}; compared, not a pass mark: "
            "the brief, section Invariants)",
            f"![pn]({plot_pn(res_full)})"),
           ("Supply pushing (tt, 27 C)", push_md),
           ("Frequency settling (+-1 LSB) after the supply ramp and each code step", steps_md(blk)),
           (f"FoM and FoM_T (as defined in {FOM_T_REF})", fom(res_full)),
           ("Extraction (Magic: R + C of the resistance view, the signed-off `extracted` view; C only, `extracted_c`)", pex_md()),
           ("Schematic -> extracted: capacitance of every step (drive bench, differential)", step_shift_md()),
           ("Monte Carlo (mismatch)", mc_tab + (f"\n\n![mc]({mc_img})" if mc_img else "")),
           ("Verilog-A view (OpenVAF) against the Python model and the transistors", va_md())]
    if lay.exists():
        (img / "layout.png").write_bytes(lay.read_bytes())
        out.append(("Layout", "![layout](img/layout.png)"))
    return out

"""div_chain's own CI stages: the behavioural Verilog model (div_chain.v) under its Icarus testbench
(power-up, every sel, ratio changes), and the Verilog model against the transistor views over the
same input and sel sequence (rising out edges per window)."""
from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent


def icarus(blk) -> int:
    out = blk.build / "verilog"
    out.mkdir(parents=True, exist_ok=True)
    c = subprocess.run(["iverilog", "-g2012", "-o", str(out / "tb.vvp"), str(HERE / "div_chain.v"),
                        str(HERE / "div_chain_tb.v")], capture_output=True, text=True)
    if c.returncode != 0:
        print(c.stdout + c.stderr)
        return 1
    r = subprocess.run(["vvp", "-n", str(out / "tb.vvp")], capture_output=True, text=True, timeout=300)
    (out / "tb.log").write_text(r.stdout + r.stderr)
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("TB ")]
    print("\n".join(lines[:12] + (["..."] if len(lines) > 12 else []) + lines[-1:]))
    m = re.search(r"^TB errors=(\d+)$", r.stdout, re.M)
    sels = {int(x) for x in re.findall(r"^TB sel=(\d) N=", r.stdout, re.M)}
    powered = "TB power-up" in r.stdout
    ok = r.returncode == 0 and m is not None and int(m.group(1)) == 0 and sels == set(range(8)) and powered
    print(f"icarus: {'PASS' if ok else 'FAIL'} (errors {m.group(1) if m else '?'}, sel values {sorted(sels)}, "
          f"power-up {'checked' if powered else 'MISSING'})")
    return 0 if ok else 1




def _windows(sched: list, T: float, t_end: float) -> list[tuple]:
    """Per held sel: (sel, N, a, b): from 2 output periods after the change, a whole number of output
    periods (>= 1) before the next change; boundaries half an input period off the clock's rising
    edges (the model's out edges sit on them). A hold shorter than 3 output periods has no window."""
    from . import bench as b
    out = []
    for k, (tc, s) in enumerate(sched):
        te = sched[k + 1][0] if k + 1 < len(sched) else t_end
        N = 2 ** (s + 1)
        a = b.T_DELAY + (math.ceil((tc + 2 * N * T - b.T_DELAY) / T - 1e-9) + 0.5) * T
        m = int((te - a) // (N * T) + 1e-9)
        if m < 1:
            continue
        out.append((s, N, a, a + m * N * T))
    return out


def _model_counts(blk, T: float, sched: list, wins: list, t_end: float) -> list[int]:
    """Rising out edges of the Verilog model in each window, same clk (period T after T_DELAY) and sel."""
    from . import bench as b
    out = blk.build / "verilog"
    out.mkdir(parents=True, exist_ok=True)
    ps = lambda t: f"{t * 1e12:.3f}"          # noqa: E731
    lines = ["`timescale 1ps/1fs", "module agree_tb;", "    reg VDD = 0, VSS = 0, clk = 0;", "    reg [2:0] sel;",
             "    wire out;", "    integer i;", f"    integer cnt [0:{len(wins) - 1}];",
             "    div_chain dut (.VDD(VDD), .VSS(VSS), .clk(clk), .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .out(out));",
             f"    initial begin #1 VDD = 1; #({ps(b.T_DELAY)} - 1); forever begin clk = 1; #({ps(T / 2)}); clk = 0; #({ps(T / 2)}); end end",
             f"    initial begin sel = {sched[0][1]};"]
    t_prev = 0.0
    for tc, s in sched[1:]:
        lines.append(f"        #({ps(tc - t_prev)}) sel = {s};")
        t_prev = tc
    lines.append("    end")
    lines.append(f"    initial for (i = 0; i < {len(wins)}; i = i + 1) cnt[i] = 0;")
    cond = " ".join(f"if ($realtime >= {ps(a)} && $realtime < {ps(c)}) cnt[{i}] = cnt[{i}] + 1;"
                    for i, (_, _, a, c) in enumerate(wins))
    lines.append(f"    always @(posedge out) begin {cond} end")
    lines.append(f"    initial begin #({ps(t_end)}); for (i = 0; i < {len(wins)}; i = i + 1) "
                 "$display(\"CNT %0d %0d\", i, cnt[i]); $finish; end")
    lines.append("endmodule")
    (out / "agree_tb.v").write_text("\n".join(lines) + "\n")
    c = subprocess.run(["iverilog", "-g2012", "-o", str(out / "agree.vvp"), str(HERE / "div_chain.v"),
                        str(out / "agree_tb.v")], capture_output=True, text=True)
    if c.returncode != 0:
        raise RuntimeError(c.stdout + c.stderr)
    r = subprocess.run(["vvp", "-n", str(out / "agree.vvp")], capture_output=True, text=True, timeout=120)
    got = {int(i): int(n) for i, n in re.findall(r"^CNT (\d+) (\d+)$", r.stdout, re.M)}
    if sorted(got) != list(range(len(wins))):
        raise RuntimeError(f"agree_tb printed {sorted(got)} of {len(wins)} windows:\n{r.stdout}")
    return [got[i] for i in range(len(wins))]


def views_agree(blk) -> int:
    """The Verilog model and every transistor view over the same input and sel sequence (the quick
    bench's 2.72 GHz ratio run: sel 7, 0, 1, 2, 3, 0), after the same settling: rising out edges per
    window equal, at every check point. Reads the waveforms the sim stage wrote."""
    import numpy as np
    from finetank import pvt, sim
    from . import bench as b, jobs as j
    f = 2.72e9
    T = 1.0 / f
    sched, cyc = j.ratio_schedule(f)
    t_end = b.T_DELAY + cyc * T
    wins = _windows(sched, T, t_end)
    model = _model_counts(blk, T, sched, wins, t_end)
    bad = 0
    for pt in pvt.check_set(blk.spec):
        dat = blk.build / "sim" / pt.key / "ratio_2g72.dat"
        if not dat.exists():
            print(f"{pt.label()}: {dat} missing (run the sim stages first)")
            bad += 1
            continue
        a = sim.read_wrdata(dat)
        t, v = a[:, 0], a[:, 1 + b.COLUMNS.index("out")]
        e = b.edges(t, v, pt.vdd / 2, True)
        got = [int(np.count_nonzero((e >= lo) & (e < hi))) for _, _, lo, hi in wins]
        ok = got == model
        bad += 0 if ok else 1
        print(f"{pt.label()}: " + ", ".join(f"N={N} {g}/{m}" for (_, N, _, _), g, m in zip(wins, got, model))
              + f" (transistor/model) {'agree' if ok else 'DISAGREE'}")
    print(f"views agree: {'PASS' if bad == 0 else 'FAIL'} ({len(wins)} windows x {len(pvt.check_set(blk.spec))} points)")
    return 0 if bad == 0 else 1


STAGES = [("icarus", icarus, "after_pex"), ("views-agree", views_agree, "after_sim")]

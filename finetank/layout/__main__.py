"""python -m finetank.layout [--sizing FILE] [--out build/layout] [--fault NAME]"""
import argparse
import json
import sys
from pathlib import Path

from . import flow, top


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m finetank.layout")
    ap.add_argument("--sizing", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=flow.ROOT / "build" / "layout")
    ap.add_argument("--fault", choices=sorted(top.FAULTS), default=None)
    ap.add_argument("--no-guard-ring", action="store_true")
    ap.add_argument("--no-shield", action="store_true")
    a = ap.parse_args(argv)
    s = flow.main_flow(a.sizing or flow.default_sizing(), a.out, fault=a.fault,
                       guard_ring=not a.no_guard_ring, shield=not a.no_shield)
    print(json.dumps(s, indent=1))
    ok = (s["drc_magic"] == 0 and s["drc_klayout"] == 0 and s["lvs_pass"] and s["guard_ring"] and s["rc_error"] is None
          and s["shield"] and s["width_um"] <= 300 and s["height_um"] <= 300)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

"""python -m finetank.layout --block NAME [--sizing FILE] [--out build/<block>/layout]"""
import argparse
import json
import sys
from pathlib import Path

from finetank import block as block_mod
from . import flow


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m finetank.layout")
    ap.add_argument("--block", required=True, help="a block name (blocks/NAME) or a block folder")
    ap.add_argument("--sizing", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    blk = block_mod.load(a.block)
    s = flow.main_flow(blk, a.sizing or blk.sizing_path(), a.out or blk.build / "layout")
    print(json.dumps({k: v for k, v in s.items() if k != "notes"}, indent=1))
    return 0 if flow.clean(s) else 1


if __name__ == "__main__":
    sys.exit(main())

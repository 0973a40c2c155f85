"""A block is a folder: ``blocks/<name>/`` (or any folder given by path) holding

  spec.yaml      the block's specification, the single source of truth (finetank.spec)
  params.yaml    its tunable numbers (sizes)
  block.py       its hooks for the shared flow (see REQUIRED_HOOKS / OPTIONAL_HOOKS)
  templates/     its Jinja2 netlists and benches

The shared flow (runner, PVT sweep, spec check, layout/DRC/LVS/PEX, datasheet, faults, signoff)
takes a Block and names none. Build outputs go to ``build/<name>/``.
"""
from __future__ import annotations

import functools
import importlib
import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path
from types import ModuleType

import yaml

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
BUILD = ROOT / "build"

# every block implements these (the flow calls them)
# hooks that are data (module attributes in upper case)
DATA_HOOKS = ("jobs", "stages", "cost", "stage_cost")
REQUIRED_HOOKS = {
    "render": "render(blk, sizing, view) -> str: the block's subckt; view 'sim' or 'lvs'",
    "layout": "layout(blk, sizing, workdir, **kw) -> Drawn(canvas, ref_netlist, cell)",
    "jobs": "JOBS: {bench name: fn(point, sizing) -> dict}, the benches its spec names",
    "measure": "measure(blk, point_result) -> {figure: (value, note)} from one point's bench results",
    "cost": "COST: {bench name: fn(point, sizing) -> [finetank.budget.Deck]}, what each bench runs (CI budget)",
}
OPTIONAL_HOOKS = {
    "extract": "extract(blk, sizing, layout_dir, out_dir, rc=True) -> dict: simulation netlists",
    "sizing": "sizing(blk, check=False) -> dict: the sizing loop",
    "extra_rows": "extra_rows(blk, check) -> list of rows (Monte Carlo, self-checks)",
    "layout_rows": "layout_rows(blk, summary) -> {figure: (value, note)} block-specific layout checks",
    "layout_checks": "layout_checks(blk, gds, notes) -> dict of named geometric checks",
    "datasheet": "datasheet(blk, ctx) -> list of (title, markdown) sections",
    "stages": "STAGES: extra CI stages [(name, fn(blk) -> int)] run after the benches",
    "stage_cost": "STAGE_COST: {stage: fn(blk) -> [finetank.budget.Deck]}, what its own stages run",
    "derive": "derive(blk, point_result) -> None: post-process one point (after its benches)",
}


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    root: Path
    mod: ModuleType

    @property
    def build(self) -> Path:
        return BUILD / self.name

    @property
    def templates(self) -> Path:
        return self.root / "templates"

    @property
    def params_path(self) -> Path:
        return self.root / "params.yaml"

    @functools.cached_property
    def spec(self):
        from . import spec
        return spec.load(self.root / "spec.yaml")

    def params(self) -> dict:
        return yaml.safe_load(self.params_path.read_text())

    def sizing(self) -> dict:
        """The sizes the netlists, benches and layout use: the block's committed params.yaml (a
        sizing run writes its proposal to build/<block>/sizing.yaml; accepted sizes are committed)."""
        return self.params()

    def sizing_path(self) -> Path:
        return self.params_path

    def has(self, hook: str) -> bool:
        return hasattr(self.mod, hook.upper() if hook in DATA_HOOKS else hook)

    def hook(self, name: str):
        attr = name.upper() if name in DATA_HOOKS else name
        if not hasattr(self.mod, attr):
            raise BlockError(f"{self.root / 'block.py'}: block {self.name!r} has no hook {attr!r}")
        return getattr(self.mod, attr)

    def __hash__(self):
        return hash((self.name, str(self.root)))


def _import(root: Path, name: str) -> ModuleType:
    """blocks/<name>/block.py is imported as the package blocks.<name>; a folder elsewhere (an
    example block in tests/cases) as a stand-alone module."""
    if root.parent.resolve() == BLOCKS.resolve():
        return importlib.import_module(f"blocks.{name}.block")
    modname = f"ft_block_{name}"
    spec = importlib.util.spec_from_file_location(modname, root / "block.py",
                                                  submodule_search_locations=[str(root)])
    mod = importlib.util.module_from_spec(spec)
    sys.modules[modname] = mod
    spec.loader.exec_module(mod)
    return mod


@functools.lru_cache(maxsize=None)
def load(name_or_path: str) -> Block:
    """A block by name (blocks/<name>) or by folder path."""
    p = Path(name_or_path)
    root = p if (p.is_dir() and (p / "spec.yaml").exists()) else BLOCKS / str(name_or_path)
    if not (root / "spec.yaml").exists():
        raise BlockError(f"{root}: no block here (expected spec.yaml); blocks: {names()}")
    if not (root / "block.py").exists():
        raise BlockError(f"{root / 'block.py'}: missing (the block's hooks for the shared flow)")
    name = root.name
    mod = _import(root.resolve(), name)
    missing = [h for h in REQUIRED_HOOKS if not hasattr(mod, h.upper() if h in DATA_HOOKS else h)]
    if missing:
        raise BlockError(f"{root / 'block.py'}: missing hooks {missing}: "
                         + "; ".join(REQUIRED_HOOKS[h] for h in missing))
    blk = Block(name, root.resolve(), mod)
    from .spec import LAYOUT_BENCH, PLAN_BENCH
    unknown = sorted({b for f in blk.spec.figures.values() for b in f.benches
                      if b not in blk.mod.JOBS and b not in (LAYOUT_BENCH, PLAN_BENCH)})
    if unknown:
        raise BlockError(f"{root / 'spec.yaml'}: benches {unknown} named by figures have no job in "
                         f"{root / 'block.py'} JOBS ({sorted(blk.mod.JOBS)})")
    return blk


def names() -> list[str]:
    return sorted(p.name for p in BLOCKS.iterdir() if (p / "spec.yaml").exists())

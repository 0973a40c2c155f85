"""Spiral read-back: recompute L and R of a spiral from a tile's GDS and compare them with the model
cell (the lumped model rendered from the sizing). The drawn geometry is reconstructed from the
met5/met4/via4 polygons inside a window (the only input taken from the layout run: where the spiral
sits, from the generator's notes); turns, width, spacing, outer size, path length, L (Greenhouse sum
over the drawn segments) and R_dc come from the polygons alone. Fails outside TOL_L / TOL_R; a
value the read-back could not read (a spacing of None) is reported as it is and fails its row.
The spiral must be joined from port to port: a met4 piece in the window that is neither an
underpass joining two met5 pieces nor a lead out of the window (the tile's centre tap), or
underpasses that leave a met5 piece apart or close a loop, is a ReadbackError naming the piece
(spiral.check_layers); the lead is no part of Rdc."""
from __future__ import annotations

import json
from pathlib import Path

from . import spiral as sp

TOL_L, TOL_R = 0.10, 0.10


def window(layout_dir: Path, note: str = "shield", margin: float = 0.5) -> tuple:
    notes = json.loads((layout_dir / "notes.json").read_text())
    if note not in notes:
        raise KeyError(f"{layout_dir / 'notes.json'}: no {note!r} box (where the spiral sits)")
    b = notes[note]
    return (b[0] - margin, b[1] - margin, b[2] + margin, b[3] + margin)


def run(layout_dir: Path, cell: str, geom: sp.SpiralGeom, f_model: float) -> dict:
    rb = sp.readback(layout_dir / f"{cell}.gds", cell=cell, window=window(layout_dir))
    res = sp.compare(rb, sp.model(geom, f_model), tol_L=TOL_L, tol_R=TOL_R, geom=geom)
    return dict(readback={k: v for k, v in rb.items() if v is None or isinstance(v, (int, float, bool))},
                rows=res["rows"], table=sp.format_table(res), **{"pass": bool(res["pass"])})

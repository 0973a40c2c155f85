"""Condition points (corner x temperature x supply x view) and the point sets a run holds.

``check_set(spec)`` is what CI runs (the spec's check points, every view, each bench in its short
form); ``full_set(spec)`` is the whole declared space (``make signoff``, every bench in its full
form). A point's ``form`` is not part of its key: the same point in CI and in sign-off names the
same results. ``held(figure, points)`` are the points of a set at which a
figure is held: the set intersected with the conditions the figure declares. ``benches_at(spec, p)``
is the union of the benches of the figures held at p, so a point runs only what it is checked for.
"""
from __future__ import annotations

from dataclasses import dataclass


FORMS = ("short", "full")


@dataclass(frozen=True)
class Point:
    corner: str = "tt"
    temp: float = 27.0
    vdd: float = 1.8
    view: str = "schematic"
    form: str = "full"          # "short" (CI) or "full" (sign-off): which form of each bench runs

    def __post_init__(self):
        if self.form not in FORMS:
            raise ValueError(f"point form {self.form!r} is not one of {FORMS}")

    @property
    def key(self) -> str:
        return f"{self.view}_{self.corner}_{self.temp:g}C_{self.vdd:g}V"

    @property
    def pvt(self) -> tuple:
        return (self.corner, float(self.temp), float(self.vdd))

    def label(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V {self.view}"

    def with_(self, **kw) -> "Point":
        d = dict(corner=self.corner, temp=self.temp, vdd=self.vdd, view=self.view, form=self.form)
        d.update(kw)
        return Point(**d)


def check_set(spec, views=None) -> list[Point]:
    views = views or spec.views
    return [Point(c, float(t), float(v), view, "short") for view in views for c, t, v in spec.check_points]


def full_set(spec, views=None) -> list[Point]:
    views = views or spec.views
    return [Point(c, float(t), float(v), view, "full") for view in views for c in spec.corners
            for t in spec.temperatures for v in spec.supplies]


def declares(fig, p: Point) -> bool:
    """Does figure `fig` declare point p (its corners x temps x supplies x views)?"""
    c = fig.space
    return (p.corner in c["corners"] and float(p.temp) in c["temps"] and float(p.vdd) in c["supplies"]
            and p.view in c["views"])


def held(fig, points) -> list[Point]:
    return [p for p in points if declares(fig, p)]


def benches_at(spec, p: Point) -> list[str]:
    out = []
    for f in spec.figures.values():
        if f.pvt and declares(f, p):
            out += [b for b in f.benches if b not in out]
    return out

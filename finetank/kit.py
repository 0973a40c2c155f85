"""Process constants for the spiral inductor, parsed from the kit's own files.

Every number here is read from a file under ``$PDK_ROOT/$PDK`` at run time;
the docstring of each reader names the file and the line pattern it parses.
Nothing is hard-coded except the physical constants mu0/eps0.

Sources (sky130A, as installed):

* ``libs.tech/magic/sky130A.tech``
  - ``calma MET5 72 20`` / ``calma VIA4 71 44`` / ``calma MET4 71 20`` /
    ``calma MET5RES 72 13`` / ``calma MET1 68 20`` / ``calma LI 67 20``: GDS layer numbers.
  - DRC section: ``width v4/m4 1180 (via4.1 + 2*via4.4)``,
    ``spacing v4 v4 420 (via4.2 - 2*via4.4)``, ``surround v4/m5 ... 120 (met5.3 - via4.4)``,
    ``width allm5 1600 (met5.1)``, ``spacing allm5 1600 (met5.2)``;
    via4.1 / via4.2 / via4.4 / met5.3 are solved from these three equations.
  - extract section, default variant ``()``: ``height allm5 5.3711 1.26`` etc.
    (layer bottom and thickness, um), ``contact via4 380`` (mOhm per via),
    ``defaultoverlap allm5 metal5 allm4 metal4 68.33`` etc. (aF/um^2).
* ``libs.tech/ngspice/r+c/res_typical__cap_typical.spice``: ``rm5=0.0285``,
  ``rm4=0.047``, ``rm1``, ``rl1``, ``rcvia4=0.38`` (ohm/sq, ohm per via);
  these are the values the sky130_fd_pr__res_generic_m5 model uses (rsh={rm5}).
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field

from .tech import pdk_dir

MU0 = 4e-7 * 3.141592653589793
EPS0 = 8.8541878128e-12

MAGIC_TECH = "libs.tech/magic/sky130A.tech"
NGSPICE_RC = "libs.tech/ngspice/r+c/res_typical__cap_typical.spice"

# magic plane / type names used in the tech file for each layer we need
_MAGIC_TYPE = {"li": ("allli", "locali"), "met1": ("allm1", "metal1"),
               "met4": ("allm4", "metal4"), "met5": ("allm5", "metal5")}


@dataclass(frozen=True)
class Kit:
    """Process constants (SI units unless the name says um)."""
    gds: dict                     # layer name -> (layer, datatype)
    rsh: dict                     # layer -> sheet resistance, ohm/sq (ngspice typical)
    r_via4: float                 # ohm per via4 cut (ngspice rcvia4)
    height_um: dict               # layer -> (bottom z, thickness) um (magic extract)
    cap_area: dict                # (upper, lower) -> F/um^2 parallel plate (magic extract)
    rules_um: dict                # DRC numbers (um)
    sources: dict = field(default_factory=dict)  # constant -> "file:line"

    def thickness(self, layer: str) -> float:
        return self.height_um[layer][1] * 1e-6

    def gap_um(self, upper: str, lower: str) -> float:
        """Dielectric distance between the bottom of `upper` and top of `lower`."""
        zl, tl = self.height_um[lower]
        return self.height_um[upper][0] - (zl + tl)

    def eps_r(self, upper: str, lower: str) -> float:
        """Effective permittivity implied by the kit's area cap and layer heights."""
        c_si = self.cap_area[(upper, lower)] * 1e12   # F/m^2
        return c_si * self.gap_um(upper, lower) * 1e-6 / EPS0

    def resistivity(self, layer: str) -> float:
        return self.rsh[layer] * self.thickness(layer)


def _lines(rel: str) -> list[str]:
    return (pdk_dir() / rel).read_text().splitlines()


def _variant_ok(selector: str) -> bool:
    return selector.strip() == "*" or "()" in selector


def _extract_lines(lines: list[str]) -> list[tuple[int, list[str]]]:
    """(line number, tokens) of the magic `extract` section, default variant only."""
    out, inside, sel = [], False, "*"
    for no, raw in enumerate(lines, 1):
        tok = raw.split("#")[0].split()
        if not tok:
            continue
        if tok[0] == "extract" and len(tok) == 1:
            inside = True
            continue
        if inside and tok[0] == "end":
            break
        if inside and tok[0] == "variants":
            sel = " ".join(tok[1:])
            continue
        if inside and _variant_ok(sel):
            out.append((no, tok))
    return out


def _first(entries, pred, src, name, sources):
    for no, tok in entries:
        if pred(tok):
            sources[name] = f"{src}:{no}"
            return tok
    raise KeyError(f"{name} not found in {src}")


def _gds_layers(lines, sources) -> dict:
    want = {"met5": "MET5", "via4": "VIA4", "met4": "MET4", "rm5": "MET5RES",
            "met1": "MET1", "li": "LI"}
    """GDS (layer, datatype) of each layer the spiral and the checks draw, from the tech file's
    `calma <CIF> <layer> <datatype>` lines; a layer without its line is an error naming it."""
    out = {}
    for key, cif in want.items():
        for no, raw in enumerate(lines, 1):
            tok = raw.split()
            if len(tok) == 4 and tok[0] == "calma" and tok[1] == cif:
                out[key] = (int(tok[2]), int(tok[3]))
                sources[f"gds.{key}"] = f"{MAGIC_TECH}:{no}"
                break
        else:
            raise KeyError(f"gds.{key}: no 'calma {cif} <layer> <datatype>' line in {MAGIC_TECH}")
    return out


def _drc_rules(lines, sources) -> dict:
    pats = {"v4w": r"^\s*width v4/m4 (\d+)", "v4s": r"^\s*spacing v4 v4 (\d+)",
            "v4m5": r"^\s*surround v4/m5 \S+ (\d+)", "m5w": r"^\s*width allm5\S* (\d+)",
            "m5s": r"^\s*spacing allm5\s+\S+ (\d+)", "m4w": r"^\s*width allm4\S* (\d+)"}
    raw = {}
    for key, pat in pats.items():
        for no, line in enumerate(lines, 1):
            m = re.match(pat, line)
            if m:
                raw[key] = int(m.group(1)) / 1000.0
                sources[f"drc.{key}"] = f"{MAGIC_TECH}:{no}"
                break
        else:
            raise KeyError(f"drc.{key}: no line matching {pat!r} in {MAGIC_TECH}")
    # width = via4.1 + 2*via4.4 ; spacing = via4.2 - 2*via4.4 ; via4.1 == via4.2 (square array)
    # -> solve with the magic convention via size = (width + spacing)/2 when via4.1 == via4.2
    via = round((raw["v4w"] + raw["v4s"]) / 2, 3)
    enc4 = round((raw["v4w"] - via) / 2, 3)
    return {"via4_size": via, "via4_space": round(raw["v4s"] + 2 * enc4, 3),
            "via4_enc_met4": enc4, "via4_enc_met5": round(raw["v4m5"] + enc4, 3),
            "met5_width": raw["m5w"], "met5_space": raw["m5s"], "met4_width": raw["m4w"]}


def _heights(entries, sources) -> dict:
    out = {}
    for lay, (mtype, _plane) in _MAGIC_TYPE.items():
        tok = _first(entries, lambda t, m=mtype: t[0] == "height" and t[1] == m,
                     MAGIC_TECH, f"height.{lay}", sources)
        out[lay] = (float(tok[2]), float(tok[3]))
    tok = _first(entries, lambda t: t[0] == "height" and t[1] == "nwell,pwell",
                 MAGIC_TECH, "height.sub", sources)
    out["sub"] = (float(tok[2]), float(tok[3]))
    return out


def _caps(entries, sources) -> dict:
    out = {}
    upper_t, upper_p = _MAGIC_TYPE["met5"]
    for lower in ("met4", "met1", "li"):
        lt, lp = _MAGIC_TYPE[lower]
        tok = _first(entries, lambda t, lt=lt, lp=lp: t[:5] == ["defaultoverlap", upper_t, upper_p, lt, lp],
                     MAGIC_TECH, f"cap.met5-{lower}", sources)
        out[("met5", lower)] = float(tok[5]) * 1e-18
    tok = _first(entries, lambda t: t[:4] == ["defaultoverlap", upper_t, upper_p, "nwell,pwell"],
                 MAGIC_TECH, "cap.met5-sub", sources)
    out[("met5", "sub")] = float(tok[5]) * 1e-18
    tok = _first(entries, lambda t: t[:4] == ["defaultoverlap", "allm1", "metal1", "nwell,pwell"],
                 MAGIC_TECH, "cap.met1-sub", sources)
    out[("met1", "sub")] = float(tok[5]) * 1e-18
    return out


def _ngspice_params(sources) -> dict:
    out = {}
    for no, raw in enumerate(_lines(NGSPICE_RC), 1):
        m = re.match(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)", raw)
        if m:
            out[m.group(1)] = float(m.group(2))
            sources[f"ngspice.{m.group(1)}"] = f"{NGSPICE_RC}:{no}"
    return out


RC_MODEL = "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"


@functools.lru_cache(maxsize=None)
def met5_tc() -> tuple[float, float, float]:
    """(tc1, tc2, tnom) of sky130_fd_pr__res_generic_m5, parsed from the kit's r+c model file
    (`.param tc1rm5=...`, `.param tc2rm5=...`, `.model sky130_fd_pr__res_generic_m5 r ... tnom = 30.0`)."""
    text = (pdk_dir() / RC_MODEL).read_text()
    return tuple(_param(text, name, pat) for name, pat in (
        ("tc1rm5", r"tc1rm5\s*=\s*([-+0-9.eE]+)"), ("tc2rm5", r"tc2rm5\s*=\s*([-+0-9.eE]+)"),
        ("tnom", r"model\s+sky130_fd_pr__res_generic_m5\s.*?tnom\s*=\s*([-+0-9.eE]+)")))


def _param(text: str, name: str, pattern: str) -> float:
    """The number a pattern captures in the r+c model file; none is an error naming file and name."""
    m = re.search(pattern, text)
    if m is None:
        raise KeyError(f"{name}: not found in {RC_MODEL}")
    return float(m.group(1))


@functools.lru_cache(maxsize=None)
def kit() -> Kit:
    """Parse and cache the constants (cache keyed on nothing: PDK is per process)."""
    sources: dict = {}
    lines = _lines(MAGIC_TECH)
    entries = _extract_lines(lines)
    p = _ngspice_params(sources)
    lack = [k for k in ("rm5", "rm4", "rm1", "rl1", "rcvia4") if k not in p]
    if lack:
        raise KeyError(f"ngspice.{', '.join(lack)}: no '+ <name> = <value>' line in {NGSPICE_RC}")
    rsh = {"met5": p["rm5"], "met4": p["rm4"], "met1": p["rm1"], "li": p["rl1"]}
    return Kit(gds=_gds_layers(lines, sources), rsh=rsh, r_via4=p["rcvia4"],
               height_um=_heights(entries, sources), cap_area=_caps(entries, sources),
               rules_um=_drc_rules(lines, sources), sources=sources)


if __name__ == "__main__":
    k = kit()
    for name in ("gds", "rsh", "r_via4", "height_um", "cap_area", "rules_um"):
        print(name, getattr(k, name))
    print("eps_r met5-met4", round(k.eps_r("met5", "met4"), 3),
          "met5-met1", round(k.eps_r("met5", "met1"), 3))
    for key, src in sorted(k.sources.items()):
        print(f"  {key:20s} {src}")

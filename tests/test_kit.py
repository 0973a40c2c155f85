"""The kit's numbers are read from the kit's own files (finetank.kit, finetank.tech): a layer, rule
or parameter the file does not give is an error that names the file and what is missing, never an
absent entry that a later check reads as an empty, clean layer.

Single-item cases: the real tech file with exactly one of the layers' `calma` lines removed (each
layer in turn, the others present) must fail naming that layer; the whole file must pass.
"""
from __future__ import annotations

import pytest

from finetank import kit as K, tech

LAYERS = {"met5": "MET5", "via4": "VIA4", "met4": "MET4", "rm5": "MET5RES", "met1": "MET1", "li": "LI"}


def _tech_lines() -> list[str]:
    return (tech.pdk_dir() / K.MAGIC_TECH).read_text().splitlines()


def _without(lines: list[str], pred) -> list[str]:
    out = [x for x in lines if not pred(x)]
    assert len(out) < len(lines), "the line to remove was not found"
    return out


def test_gds_layers_all_present():
    """The installed tech file gives every layer (the counterpart of the single-item cases)."""
    g = K._gds_layers(_tech_lines(), {})
    assert set(g) == set(LAYERS) and all(len(v) == 2 for v in g.values())


@pytest.mark.parametrize("key", sorted(LAYERS))
def test_gds_layers_one_missing_fails(key):
    """One layer's `calma` lines removed, the rest kept: an error naming the layer and the file.
    Fails when _gds_layers' `else: raise` is removed (the layer is then silently absent)."""
    cif = LAYERS[key]
    lines = _without(_tech_lines(), lambda x: x.split()[:2] == ["calma", cif])
    with pytest.raises(KeyError, match=rf"gds\.{key}.*calma {cif}.*sky130A\.tech"):
        K._gds_layers(lines, {})


def test_drc_rule_missing_fails():
    """The met5 width rule removed: an error naming the rule and the file, not a KeyError deep in
    the via arithmetic. Fails when _drc_rules' `else: raise` is removed."""
    lines = _without(_tech_lines(), lambda x: x.strip().startswith("width allm5"))
    with pytest.raises(KeyError, match=r"drc\.m5w.*sky130A\.tech"):
        K._drc_rules(lines, {})


def test_rc_model_parameter_missing_fails():
    """A model file without tc2rm5: an error naming the parameter and the file."""
    with pytest.raises(KeyError, match=r"tc2rm5.*r\+c\.model"):
        K._param("tc1rm5 = 1e-3", "tc2rm5", r"tc2rm5\s*=\s*([-+0-9.eE]+)")


def test_check_layer_missing_fails(monkeypatch):
    """tech.gds for a layer the tech file does not give: an error naming the layer and the file."""
    monkeypatch.setattr(tech, "gds_layers", lambda: {"TAP": (65, 44)})
    assert tech.gds("tap") == (65, 44)
    with pytest.raises(KeyError, match=r"diff.*calma DIFF.*sky130A\.tech"):
        tech.gds("diff")

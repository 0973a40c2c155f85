# DELIBERATE TEST BUG: planted fault 'ports_ext_swapped' of the DCO (tests/cases/faults/dco/faults.yaml).
# The fault harness (finetank/faults.py) runs this mutator on a copy's generated view, never on the
# sources: after the layout flow of an unpatched copy it swaps outp and outn on the .subckt line of
# the extracted LVS netlist (<layout dir>/<cell>_lvs.spice); the harness then runs LVS again.
# What must catch it: LVS's port-order check (the extracted netlist against the spec's pin list);
# DRC stays clean on the same copy.
"""python ports_ext_swapped.py <layout dir> <cell>"""
import re
import sys
from pathlib import Path

out, cell = Path(sys.argv[1]), sys.argv[2]
p = out / f"{cell}_lvs.spice"
text = p.read_text()
m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, flags=re.M | re.I)
if not m or " outp " not in f" {m.group(1)} " or " outn " not in f" {m.group(1)} ":
    sys.exit(f"{p}: no .subckt {cell} line with outp and outn")
ports = m.group(1).split()
i, j = ports.index("outp"), ports.index("outn")
ports[i], ports[j] = ports[j], ports[i]
p.write_text(text[:m.start(1)] + " " + " ".join(ports) + text[m.end(1):])

# inv: sizes of the example inverter (W, L in um; the kit's models take scale=1e-6)
nfet: {w: 1.0, l: 0.15}
pfet: {w: 2.0, l: 0.15}

# inv: example block (a CMOS inverter) proving that "a block is a folder" over the shared flow.
# Not part of the design: it has no brief of its own, so no brief_rows and every figure's brief text
# says so. Limits are set with margin around what the circuit measures at the check points.
block: inv
name: example CMOS inverter
pdk: sky130A
pins:
  - {name: VDD, type: power, direction: inout, description: "1.8 V supply, pfet source and nwell"}
  - {name: VSS, type: ground, direction: inout, description: "ground, nfet source and p-tap ring"}
  - {name: in, type: signal, direction: input, description: "input (both gates)"}
  - {name: out, type: signal, direction: output, description: "output (both drains)"}
conditions:
  supply: {typ: 1.8, min: 1.62, max: 1.98, unit: V, points: [1.62, 1.8, 1.98], brief: "1.8 V"}
  corners: [tt, ss, ff]
  temperatures: [-40, 27, 125]
  views: [schematic]
  check_points:
    - {corner: tt, temp_c: 27, vdd: 1.8}
    - {corner: ss, temp_c: 125, vdd: 1.62}
    - {corner: ff, temp_c: -40, vdd: 1.98}
benches:
  dc: "DC sweep of in from 0 to VDD (1 mV step): switching threshold, output levels, supply leakage, peak gain"
  layout: "Magic layout, Magic + KLayout DRC, netgen LVS, per-device guard-ring check"
brief_rows: {}
figures:
  switching_threshold:
    description: Switching threshold V_M (in = out) as a fraction of VDD
    unit: V/V
    limit: {min: 0.35, max: 0.65}
    brief: {text: "example block: no brief table; V_M within 35..65 % of VDD"}
    conditions: {}
    bench: dc
  out_high:
    description: Output high level below VDD (VDD - V_OH) with in = 0
    unit: V
    limit: {max: 0.01}
    brief: {text: "example block: no brief table; rail-to-rail output"}
    conditions: {}
    bench: dc
  out_low:
    description: Output low level V_OL with in = VDD
    unit: V
    limit: {max: 0.01}
    brief: {text: "example block: no brief table; rail-to-rail output"}
    conditions: {}
    bench: dc
  leakage:
    description: Static supply current, the larger of in = 0 and in = VDD
    unit: nA
    limit: {max: 100}
    brief: {text: "example block: no brief table; static current below 100 nA"}
    conditions: {}
    bench: dc
  gain:
    description: Peak small-signal voltage gain |dV(out)/dV(in)| over the sweep
    unit: V/V
    limit: {min: 5}
    brief: {text: "example block: no brief table; a regenerating stage (gain > 5)"}
    conditions: {}
    bench: dc
  drc_magic:
    description: Magic DRC errors, full style drc(full)
    unit: errors
    limit: {max: 0}
    brief: {text: "example block: no brief table; zero DRC errors"}
    conditions: {}
    bench: layout
  drc_klayout:
    description: KLayout DRC errors, the kit's sky130A_mr.drc
    unit: errors
    limit: {max: 0}
    brief: {text: "example block: no brief table; zero DRC errors"}
    conditions: {}
    bench: layout
  lvs_errors:
    description: netgen LVS of the extracted cell against the netlist its generator returns (0 = unique match)
    unit: errors
    limit: {max: 0}
    brief: {text: "example block: no brief table; matches its schematic in LVS"}
    conditions: {}
    bench: layout
  guard_rings:
    description: Each device's diffusion enclosed by a closed tap ring (gdstk check)
    unit: missing
    limit: {max: 0}
    brief: {text: "example block: no brief table; guard ring round each device"}
    conditions: {}
    bench: layout

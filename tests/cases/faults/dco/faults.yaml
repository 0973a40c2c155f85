# The DCO's planted faults: deliberate test bugs, each a patch in this folder (or a mutator script
# that edits a generated view) that the fault harness (finetank/faults.py) applies to a copy of the
# sources, never to the sources. Each names the check that must catch it and the reason it must fail
# for; the harness runs the same check on an unpatched copy as the control.
#
#   patch / mutate  the patch file (git apply on the copy), or a script run on the copy's generated
#                   view after the check's first pass (mutate: <script>, then the check's `redo` step)
#   check           'layout' (the layout flow on the copy: DRC in both tools, LVS, the layout checks,
#                   with `then` the block's own stages after it), or a check of checks.py here
#   catch           the parts of the check's verdict that must fail, each with reasons in `expect`
#   clean           parts that must pass on the same faulted copy (so that `catch` alone catches it)
#   must            'fail' (a fault) or 'pass' (a case just inside a limit, e.g. at a rule exactly)
#   brief           the brief's words, when the brief asks for this fault (it must be caught, or CI fails)
#   control         'copy' (default: the check on an unpatched copy) or 'ci' (the CI's own run of the
#                   same bench at the same check point, on the same sources)
#   args            the check's arguments (a point: corner, temp, vdd as a number or min / typ / max)
block: dco
faults:
  # ---- the brief's five
  - name: pair_third
    brief: "the pair's width cut to a third (no start-up at ss)"
    patch: pair_third.patch
    check: startup
    args: {corner: ss, temp: 125, vdd: typ}
    catch: [startup]
    expect: ["startup:none"]
  - name: msb_half
    brief: "the coarse MSB capacitor halved (monotonicity and agreement fail)"
    patch: msb_half.patch
    check: coarse_vs_model
    args: {corner: tt, temp: 27, vdd: typ}
    control: ci
    catch: [spec]
    expect: ["spec:coarse_monotonic", "spec:agreement_schematic"]
  - name: tank_tail_short
    brief: "a tank node shorted to the tail (LVS fails)"
    patch: tank_tail_short.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:net"]
    clean: [drc, guard_ring, shield]
  - name: fine_drain_open
    brief: "one fine-bank switch drain opened (LVS fails, and one code step goes missing)"
    patch: fine_drain_open.patch
    check: layout
    then: [fine_step]
    catch: [lvs, fine_step]
    expect: ["lvs:net", "fine step missing"]
    clean: [guard_ring, shield]     # DRC flags it too: fb0's pin is left as floating met3 (m3.x)
  - name: mim_spacing
    brief: "MiM spacing cut (DRC fails)"
    patch: mim_spacing.patch
    check: layout
    catch: [drc]
    expect: ["klayout:capm.2a", "magic:MiM cap spacing"]
    clean: [lvs, guard_ring, shield]
  # ---- our own: each just past a limit, beside the case just inside it
  - name: pair_startup_edge
    patch: pair_startup_edge.patch
    check: startup
    args: {corner: ss, temp: 125, vdd: min}
    control: ci
    catch: [startup]
    expect: ["startup:late"]
  - name: mim_spacing_edge
    patch: mim_spacing_edge.patch
    check: layout
    catch: [drc]
    expect: ["klayout:capm.2a", "magic:MiM cap spacing"]
    clean: [lvs, guard_ring, shield]
  - name: mim_at_rule
    patch: mim_at_rule.patch
    check: layout
    must: pass
  - name: fine_w_grid
    patch: fine_w_grid.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:property"]
    clean: [drc, guard_ring, shield]
  - name: fine_w_ref
    patch: fine_w_ref.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:property"]
    clean: [drc, guard_ring, shield]
  - name: pair_missized
    patch: pair_missized.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:property"]
    clean: [drc, guard_ring, shield]
  - name: net_open
    patch: net_open.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:net"]
    clean: [drc, guard_ring, shield]
  - name: no_guard_ring
    patch: no_guard_ring.patch
    check: layout
    catch: [guard_ring]
    expect: ["guard_ring:missing"]
    clean: [shield]         # LVS (the devices' bulk) and DRC (floating met1, m1.x) flag it too
  - name: no_shield
    patch: no_shield.patch
    check: layout
    catch: [shield]
    expect: ["shield:missing"]
    clean: [lvs, drc, guard_ring]
  - name: spiral_mismatch
    patch: spiral_mismatch.patch
    check: layout
    then: [readback]
    catch: [readback]
    expect: ["readback:width", "readback:L_nH", "readback:Rdc_ohm"]
    clean: [drc, guard_ring, shield]    # LVS flags it too: the spiral's met5 resistor width is a property
  # ---- the interface and the finger count: LVS alone catches each (DRC clean on the same copy)
  - name: ports_ref_swapped
    patch: ports_ref_swapped.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:ports"]
    clean: [drc, guard_ring, shield]
  - name: ports_ext_swapped
    mutate: ports_ext_swapped.py
    check: layout
    catch: [lvs]
    expect: ["lvs:ports"]
    clean: [drc, guard_ring, shield]
  - name: ref_w_past_tol
    patch: ref_w_past_tol.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:property"]
    clean: [drc, guard_ring, shield]
  - name: ref_w_inside_tol
    patch: ref_w_inside_tol.patch
    check: layout
    must: pass
  - name: nf_same_w
    patch: nf_same_w.patch
    check: layout
    catch: [lvs]
    expect: ["lvs:property"]
    clean: [drc, guard_ring, shield]
  # ---- a ring that is there but open: the guard-ring check alone catches it
  - name: guard_ring_gap
    patch: guard_ring_gap.patch
    check: layout
    catch: [guard_ring]
    expect: ["guard_ring:missing"]
    clean: [lvs, drc, shield]

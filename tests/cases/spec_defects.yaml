# Bad inputs for tests/test_spec.py: each is the real blocks/dco/spec.yaml with ONE defect, made by
# replacing the text `old` (which must occur exactly once) by `new`; the loader must refuse it with a
# message that names the file, the key path `key` and contains `expect`. Written against the spec
# itself, so a case can never go stale against it (a case whose `old` text is gone fails the test).
missing_row:
  old: "\n  fine_lsb:\n"
  new: "\n  fine_lsb_renamed:\n"
  key: figures.fine_lsb
  expect: missing
wrong_unit:
  old: "    unit: mA\n"
  new: "    unit: A\n"
  key: figures.core_current.unit
  expect: "expected 'mA', got 'A'"
unknown_corner:
  old: "  corners: [tt, ss, ff, sf, fs]\n"
  new: "  corners: [tt, ss, ff, sf, tx]\n"
  key: "conditions.corners[4]"
  expect: "unknown corner 'tx'"
condition_outside_space:
  old: "    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}\n    bench: sweeps\n    settle: freq\n  band_high:\n"
  new: "    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 85]}\n    bench: sweeps\n    settle: freq\n  band_high:\n"
  key: "figures.band_low.conditions.temps[2]"
  expect: could never be simulated
check_point_no_vdd:
  old: "    - {corner: tt, temp_c: 27, vdd: 1.8}\n"
  new: "    - {corner: tt, temp_c: 27}\n"
  key: "conditions.check_points[0].vdd"
  expect: missing
unknown_bench:
  old: "    conditions: {corners: [ss], temps: [125]}\n    bench: words\n"
  new: "    conditions: {corners: [ss], temps: [125]}\n    bench: tran\n"
  key: figures.amplitude.bench
  expect: "unknown bench 'tran'"
non_number:
  old: "    limit: {max: 3.0}\n"
  new: "    limit: {max: \"3 mA\"}\n"
  key: figures.core_current.limit.max
  expect: expected a number
unknown_key:
  old: "    limit: {max: 300.0}\n"
  new: "    limit: {maximum: 300.0}\n"
  key: figures.tile_area.limit.maximum
  expect: "unknown key 'maximum'"
looser_min:
  old: "    limit: {min: 1.3}\n"
  new: "    limit: {min: 1.2987}\n"
  key: figures.fine_range.limit.min
  expect: looser than the brief's figure
looser_max:
  old: "    limit: {max: 1.5}\n"
  new: "    limit: {max: 1.5015}\n"
  key: figures.fine_lsb.limit.max
  expect: looser than the brief's figure
unbounded_side:
  old: "    limit: {min: 0.4}\n"
  new: "    limit: {max: 2.0}\n"
  key: figures.amplitude.limit.min
  expect: the limit has no min
revision_recorded:
  old: "\nfigures:\n"
  new: "\nrevisions: []\nfigures:\n"
  key: revisions
  expect: no limit is revised
unknown_settle_quantity:
  old: "    settle: amp\n"
  new: "    settle: phase\n"
  key: figures.amplitude.settle
  expect: names no settle quantity
unknown_kit:
  old: "pdk: sky130A\n"
  new: "pdk: nokit\n"
  key: pdk
  expect: "kit 'nokit' not found under $PDK_ROOT="

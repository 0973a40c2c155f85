# Frozen record of the limits in blocks/dco/spec.yaml (milestone 1). Changing a limit needs this file
# AND a revision entry in the spec updated together; tests/test_spec.py checks both. `supply` is the
# spec's supply axis (conditions.supply); the others are figures.
supply: {min: 1.62, typ: 1.8, max: 1.98}
core_current: {min: null, typ: null, max: 3.0}
band_low: {min: null, typ: null, max: 2.1}
band_high: {min: 2.6, typ: null, max: null}
band_low_lcorner: {min: null, typ: null, max: 2.1}
band_high_lcorner: {min: 2.6, typ: null, max: null}
coarse_monotonic: {min: 0.0, typ: null, max: null}
fine_lsb: {min: null, typ: null, max: 3.5}
fine_range: {min: 1.3, typ: null, max: null}
startup: {min: null, typ: null, max: 20.0}
amplitude: {min: 0.4, typ: null, max: null}
phase_noise: {min: null, typ: null, max: -100.0}
tile_area: {min: null, typ: null, max: 300.0}
drc_magic: {min: null, typ: null, max: 0.0}
drc_klayout: {min: null, typ: null, max: 0.0}
lvs_errors: {min: null, typ: null, max: 0.0}
guard_ring: {min: null, typ: null, max: 0.0}
shield: {min: null, typ: null, max: 0.0}
trnoise_sizing: {min: null, typ: null, max: 1.0}
agreement_schematic: {min: null, typ: null, max: 0.5}
agreement_extracted: {min: null, typ: null, max: 1.0}
freq_settling: {min: null, typ: null, max: 20.0}

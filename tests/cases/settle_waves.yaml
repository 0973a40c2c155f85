# Hand-written synthetic transients for tests/test_settle.py (no simulator): a differential sine whose
# frequency, amplitude, supply current and two internal nodes follow the laws below, sampled every
# dt; read over the closing span (two windows) at t_end. Each case names the only quantities the
# settle proof must flag (with the spec's tolerances: 0.15 MHz, 1 %, 1 %, 2 mV).
common: {f0: 2.4e+9, amp0: 0.8, idd0: 2.7e-3, t_end: 20.0e-9, span: 5.0e-9, dt: 5.0e-12}
cases:
  settled:           # everything constant; node 'ride' carries the carrier (0.3 V), its mean must not
    expect: []
  drifting_frequency:     # 0.5 MHz/ns: ~1.25 MHz between window centres 2.5 ns apart
    dfdt: 5.0e+14
    expect: [freq]
  slow_frequency:         # 0.02 MHz/ns: 0.05 MHz between windows, under the 0.15 MHz tolerance
    dfdt: 2.0e+13
    expect: []
  growing_amplitude:      # +1.5 %/ns: ~3.75 % between windows
    damp: 1.5e+7
    expect: [amp]
  falling_current:        # -1 %/ns of the supply current
    didd: -2.7e+4
    expect: [idd]
  drifting_node:          # node 'bias' +2 mV/ns: 5 mV between windows
    dnode: 2.0e+6
    expect: [node:bias]

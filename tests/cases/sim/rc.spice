* read_raw fixture (tests/test_sim_raw.py): an RC low-pass (1 kohm, 1 pF) driven by a 1 ns ramp and by
* 1 V ac; ngspice writes two binary raw files, rc_tran.raw and rc_ac.raw (in the test's run folder)
V1 in 0 PWL(0 0 1n 1) ac 1
R1 in out 1k
C1 out 0 1p
.control
set filetype=binary
tran 50p 2n 0 50p
write rc_tran.raw v(out) i(v1) v(in)
ac dec 5 1e7 1e10
write rc_ac.raw v(out) v(in)
quit
.endc
.end

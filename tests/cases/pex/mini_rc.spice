* hand-written test case in the format of Magic's flat extresist output (not an extraction result):
* outp pin -- 1 ohm -- outp.n0 -- 2 ohm -- drain of XP1 (outp.t0); outp.n0 -- 3 ohm -- MiM (outp.t1);
* outp.n0 -- 4 ohm -- outp.n1 -- 4 ohm -- outp (a parallel path: pin to n0 is 1 || 8 ohm)
.subckt dco_rc cb4 cb3 cb2 cb1 cb0 fb0 fb1 fb2 fb3 VSS outp outn VDD
X0 outp.t0 outn.t0 a_tail# VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 outn outp a_tail# VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X2 outp.t1 a_bot# sky130_fd_pr__cap_mim_m3_1 l=3.9 w=3.9
R0 outp outp.n0 1
R1 outp.n0 outp.t0 2
R2 outp.n0 outp.t1 3
R3 outp.n0 outp.n1 4
R4 outp.n1 outp 4
R5 outn outn.t0 10
C0 outp outn 1.5f
C1 outp VSS 2.0f
.ends

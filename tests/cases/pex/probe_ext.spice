* Hand-written case for tests/test_settle.py: an R + C extraction of probe_ref.spice as Magic names
* it: unlabelled nets by position (a_10_20 = tail, a_30_40 = bias, a_50_60 = sw_p, a_70_80 = sw_n),
* sub-nodes .t/.n joined by parasitic resistors, the pair as separate fingers with d/s swapped on
* some, the reference resistor as its fixed-width model, the switch's d/s swapped.
.subckt osc VDD VSS outp outn cb
R0 a_10_20.t1 a_10_20.n1 3.2
R1 a_10_20.n1 a_10_20.t2 2.1
R2 a_30_40.t0 a_30_40.t1 12.0
R3 a_50_60.t2 a_50_60.t3 1.5
C0 a_10_20.n1 VSS 1.2f
X0 outp.t1 outn.t1 a_10_20.t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 a_10_20.t2 outn.t2 outp.t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 outn.t3 outp.t3 a_10_20.t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 a_10_20.t2 outp.t4 outn.t4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 VDD a_30_40.t0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3
X5 a_30_40.t1 a_30_40.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X6 VSS a_30_40.t0 a_10_20.t1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X7 outp.t5 a_50_60.t2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 outn.t5 a_70_80.t0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 a_70_80.t0 cb a_50_60.t3 VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15
X10 a_50_60.t3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
X11 a_70_80.t0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=20
R4 outp outp.t1 0.1
R5 outp.t1 outp.t2 0.1
R6 outp.t2 outp.t3 0.1
R7 outp.t3 outp.t4 0.1
R8 outp.t4 outp.t5 0.1
R9 outn outn.t1 0.1
R10 outn.t1 outn.t2 0.1
R11 outn.t2 outn.t3 0.1
R12 outn.t3 outn.t4 0.1
R13 outn.t4 outn.t5 0.1
.ends osc

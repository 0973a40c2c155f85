* Hand-written case for tests/test_settle.py: a schematic (named internal nets) whose extraction
* (probe_ext.spice) names them by position. Cross-coupled pair, tail mirror from a resistor
* reference, one switched capacitor pair with its bias resistors.
.subckt osc VDD VSS outp outn cb
X1 outp outn tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=4
X2 outn outp tail VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=4
XR1 VDD bias VSS sky130_fd_pr__res_xhigh_po W=1.41 L=3
X3 bias bias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5
X4 tail bias VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=8
XC1 outp sw_p sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2 outn sw_n sky130_fd_pr__cap_mim_m3_1 W=4 L=4
X5 sw_p cb sw_n VSS sky130_fd_pr__nfet_01v8 W=7 L=0.15
XRB1 sw_p VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=20
XRB2 sw_n VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=20
.ends osc

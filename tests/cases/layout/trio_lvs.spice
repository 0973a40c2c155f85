* fine-tank test case (written for tests/test_lvs_interface.py): a small "extracted" netlist in
* Magic's style (lower-case keywords, no nf, no m; the .subckt line continued): two fingers of
* W 2 um in parallel (one with drain and source swapped), one device of W 1 um, and a poly resistor
.subckt trio d g s
+ VSS
X0 d g s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 s g d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 d s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 d g VSS sky130_fd_pr__res_xhigh_po_0p35 l=4
.ends

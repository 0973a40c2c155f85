* fine-tank test case (written for tests/test_lvs_interface.py): the reference of trio_lvs.spice,
* in the generator's style (W L nf m): the two W 2 fingers as m=2
.subckt trio d g s VSS
XM1 d g s VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2
XM2 d s VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
XR1 d g VSS sky130_fd_pr__res_xhigh_po_0p35 L=4
.ends

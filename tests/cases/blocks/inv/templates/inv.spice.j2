* inv: CMOS inverter (example block) -- rendered by finetank.netlist; view={{ view }}
* pins: VDD VSS in out; device W/L in um (the kit models set .option scale=1e-6)
.subckt inv VDD VSS in out
XMP out in VDD VDD sky130_fd_pr__pfet_01v8 W={{ pfet.w }} L={{ pfet.l }} nf=1
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 W={{ nfet.w }} L={{ nfet.l }} nf=1
.ends inv

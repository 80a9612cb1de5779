* top_switch with an element that is not a MOSFET
.subckt top_switch TOP VCM EN ENB VDD VSS
X0 TOP ENB VCM well sky130_fd_pr__pfet_01v8 w=16 l=0.15
X1 TOP VCM VSS sky130_fd_pr__res_high_po_0p35 l=2
.ends top_switch

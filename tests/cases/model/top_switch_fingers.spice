* top_switch drawn as fingers, with each finger's drain on either side
.subckt top_switch TOP VCM EN ENB VDD VSS
X0 VCM ENB TOP well sky130_fd_pr__pfet_01v8 ad=4.96 pd=32.62 as=2.64 ps=16.33 w=16 l=0.15
X1 TOP ENB VCM well sky130_fd_pr__pfet_01v8 ad=2.64 pd=16.33 as=4.96 ps=32.62 w=16 l=0.15
X2 TOP EN VCM VSS sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=2.48 ps=16.62 w=8 l=0.15
X3 VCM ENB well well sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
C0 TOP VSS 1f
.ends top_switch

* Top-plate switch

.subckt top_switch TOP VCM EN ENB VDD VSS
xmp TOP ENB VCM VDD sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ carries VCM alone, 20 mS at ss_cold, above the bit switches at any input
xmn TOP EN VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ off at VCM, catches downward kicks of the top plate
.ends top_switch

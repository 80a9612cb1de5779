* Top-plate switch

.subckt top_switch TOP VCM EN ENB VDD VSS
xmp TOP ENB VCM WELL sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ about 3.4 mS at VCM = 1.0 V, ss_cold, with its well on VCM, above the bit switches at any input
xmn TOP EN VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ conducts at the fast corners, catches downward kicks of the top plate

* steer the n-well
* The well sits on VCM while the switch is closed, which takes the body effect off the PMOS at
* 1.0 V, and on VDD while it is open, so the top plate never forward biases it. Regular Vt
* keeps the open switch at a few nA at ff, 125 C with the plate 0.25 V under VDD.
xmwv WELL ENB VCM WELL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only charges the well
xmwh WELL EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own well on VDD, so its VDD side never forward biases the steered well

* add the well capacitance
* n-well under the 192 um device, about 60 um by 6 um with its edge (estimate).
cw_well WELL VSS 40f
.ends top_switch

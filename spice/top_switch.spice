* Top-plate switch

.subckt top_switch TOP VCM EN ENB VDD VSS

* pass TOP to VCM
* Junction areas are the drawn ones. Each finger pair shares its drain on TOP (0.33 um between
* the gates), and the sources on VCM are the pairs' outer stripes (0.31 um).
xmp TOP ENB VCM WELL sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=31.68 as=59.52 pd=195.96 ps=391.44 $ about 3.4 mS at VCM = 1.0 V, ss_cold, with its well on VCM, above the bit switches at any input; six pairs of 16 um fingers
xmn TOP EN VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=2.64 as=4.96 pd=16.66 ps=33.24 $ conducts at the fast corners, catches downward kicks of the top plate; one pair of 8 um fingers

* steer the n-well
* The well sits on VCM while the switch is closed, which takes the body effect off the PMOS at
* 1.0 V, and on VDD while it is open, so the top plate never forward biases it. Regular Vt
* keeps the open switch near 5 nA at ff, 1.62 V, 125 C with the plate 0.25 V under VDD.
xmwv WELL ENB VCM WELL sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the well while tracking, when the switch itself holds TOP; wider would only leak more from the open well into VCM
xmwh WELL EN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well on VDD; the tie while TOP floats, 8 um so that 1 ns after 100 fC the well is within 2 mV of VDD and the plate within 0.04 mV at tt, ss_cold, ff_hot and ff_low (top_switch_leak, extracted), where 1 um took about 4 ns
.ends top_switch

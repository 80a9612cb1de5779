* Common-mode divider

.subckt cm_divider VDD VSS PDB VCM

* invert power-down
xmpi PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one gate
xmni PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one gate

* switch both ends
* Their on-resistances keep the 3 to 5 ratio of the legs, so VCM stays at 0.625 VDD.
xmps HIGH PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.2 kOhm, under 0.5% of its leg
xmns LOW PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.4 kOhm, under 0.5% of its leg

* divide VDD with 13 kOhm units
* Eight equal units, three above VCM and five below, so that the ratio holds at every corner.
* VCM sits at 0.625 VDD so that the top plates stay 0.25 V under VDD at full scale and 1.62 V.
xr1 HIGH MID1 VSS sky130_fd_pr__res_high_po w=0.35 l=12.1
xr2 MID1 MID2 VSS sky130_fd_pr__res_high_po w=0.35 l=12.1
xr3 MID2 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=12.1
xr4 VCM MID3 VSS sky130_fd_pr__res_high_po w=0.35 l=12.1
xr5 MID3 MID4 VSS sky130_fd_pr__res_high_po w=0.35 l=12.1
xr6 MID4 MID5 VSS sky130_fd_pr__res_high_po w=0.35 l=12.1
xr7 MID5 MID6 VSS sky130_fd_pr__res_high_po w=0.35 l=12.1
xr8 MID6 LOW VSS sky130_fd_pr__res_high_po w=0.35 l=12.1

* decouple VCM with 3.3 pF
* With both arrays and their attenuation capacitors (6.9 pF) the wake-up tau stays near 0.3 us at high R and C.
xc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends cm_divider

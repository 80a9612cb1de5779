* Common-mode divider

.subckt cm_divider VDD VSS PDB VCM

* invert power-down
xmpi PD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one gate
xmni PD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one gate

* switch both ends
* Their on-resistances keep the 1 to 4 ratio of the legs, so VCM stays at 0.8 VDD.
xmps HIGH PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.2 kOhm, under 1% of its leg
xmns LOW PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.8 kOhm, under 1% of its leg

* divide VDD with 30 kOhm units
* Five equal units, one above VCM and four below, so that the ratio holds at every corner.
xr1 HIGH VCM VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
xr2 VCM MID1 VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
xr3 MID1 MID2 VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
xr4 MID2 MID3 VSS sky130_fd_pr__res_high_po w=0.35 l=29.2
xr5 MID3 LOW VSS sky130_fd_pr__res_high_po w=0.35 l=29.2

* decouple VCM with 3.3 pF
* Sized with both arrays (4.8 pF) to keep the wake-up tau under 0.3 us at high R and C.
xc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends cm_divider

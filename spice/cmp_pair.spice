* Mirrored StrongARM comparator pair

.include "strongarm.spice"

* NAND gate of the SR latch
.subckt cmp_nand2 VDD VSS A B Y
xmn1 Y B MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the two-high stack pulls down about as fast as one PMOS pulls up
xmn2 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmp_nand2

* Output buffer between the StrongARM and its latch
* The NAND inputs load their drivers differently in each latch state. Two inverters keep that load
* off the StrongARM outputs, which would otherwise remember the last decision by about 1 mV.
.subckt cmp_output_buffer VDD VSS IN OUT
xmn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ smallest load on the StrongARM output
xmp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NAND input
xmp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmp_output_buffer

* SR latch on active-low set and reset
.subckt cmp_sr_latch VDD VSS SETB RESETB Q QB
xset VDD VSS SETB QB Q cmp_nand2
xreset VDD VSS RESETB Q QB cmp_nand2
.ends cmp_sr_latch

* Clock buffer, one per comparator
.subckt cmp_clock_buffer VDD VSS IN OUT
xmn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small input load on CLKC
xmp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four precharge gates, about 25 fF
xmp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cmp_clock_buffer

.subckt cmp_pair VDD VSS CLKC TOPP TOPN DA DB

* comparator A, direct inputs
xclka VDD VSS CLKC CLKA cmp_clock_buffer
xa VDD VSS CLKA TOPP TOPN OUTPA OUTNA DIPA DINA strongarm
xbufpa VDD VSS OUTPA RESETA cmp_output_buffer
xbufna VDD VSS OUTNA SETA cmp_output_buffer
xsra VDD VSS SETA RESETA DA QBA cmp_sr_latch

* comparator B, crossed inputs and the other output
* B's INN is TOPP and DB is set from B's OUTP, so DB follows DA when both decide alike.
xclkb VDD VSS CLKC CLKB cmp_clock_buffer
xb VDD VSS CLKB TOPN TOPP OUTPB OUTNB DIPB DINB strongarm
xbufpb VDD VSS OUTPB SETB cmp_output_buffer
xbufnb VDD VSS OUTNB RESETB cmp_output_buffer
xsrb VDD VSS SETB RESETB DB QBB cmp_sr_latch
.ends cmp_pair

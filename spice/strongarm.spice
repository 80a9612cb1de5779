* StrongARM latch comparator

.subckt strongarm VDD VSS CLK INP INN OUTP OUTN DIP DIN

* tail switch
xm0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and short, so the pair integrates fast at ss

* input pair
xm1 DIP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ regular Vt, 8 um2 for offset; 0.1 V of overdrive at ss_cold still decides in 1.4 ns
xm2 DIN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm1

* cross-coupled latch
xm3 OUTN OUTP DIP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ largest offset share after the input pair, so 2.4 um2
xm4 OUTP OUTN DIN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xm3
xm5 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small offset share, wider buys nothing
xm6 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm5

* precharge while CLK is low
xm7 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets in well under the 15 ns low phase
xm8 OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 DIP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integration nodes, so no decision carries over
xm10 DIN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends strongarm

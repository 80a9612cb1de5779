* Controller line driver

* Both PMOS are 0.25 um long. Every line rests with one of them off in power-down, and a 0.15 um
* pfet_01v8 leaks about 0.2 uA per um there at ff, 1.98 V, 125 C, against 35 pA at 0.25 um.
.subckt line_driver VDD VSS IN OUT wn1=0.42 wp1=1.68 wn2=0.84 wp2=3.36
xmn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={wn1*0.29} as={wn1*0.29} pd={2*(wn1+0.29)} ps={2*(wn1+0.29)} $ taper 2 to 3 into the output stage
xmp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp1} l=0.25 ad={wp1*0.29} as={wp1*0.29} pd={2*(wp1+0.29)} ps={2*(wp1+0.29)} $ 4 wn1
xmn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={wn2*0.29} as={wn2*0.29} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)} $ set per line for edges near 0.2 ns at tt
xmp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w={wp2} l=0.25 ad={wp2*0.29} as={wp2*0.29} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)} $ 4 wn2, rises about 1.4 times slower than it falls
.ends line_driver

* Clock and sampling-phase generator

* inverter with its own PMOS length
* Stages whose output is low in power-down take lp = 0.25 um at twice the width. An off pfet_01v8
* of 0.15 um leaks about 0.2 uA per um at ff, 1.98 V, 125 C, one of 0.25 um about 35 pA, and the
* doubled width keeps the pull-up strength.
.subckt clock_gen_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15 lp=0.15
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clock_gen_inv

.subckt clock_gen_nand2 A B Y VDD VSS wn=0.84 wp=0.84
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna Y A STACK VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb STACK B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clock_gen_nand2

.subckt clock_gen_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna Y A STACK1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb STACK1 B STACK2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc STACK2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clock_gen_nand3

.subckt clock_gen_nor2 A B Y VDD VSS wn=0.42 wp=1.68 lp=0.15
xmpa Y A STACK VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb STACK B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends clock_gen_nor2

.subckt clock_gen VDD VSS CLK PD TRACK CMP_EN CLK_INT CLKC TOP_EN TOP_ENB IN_EN IN_ENB DRV_EN DRV_ENB PDB

* invert power-down
xpd PD PD_N VDD VSS clock_gen_inv wn=0.42 wp=0.84 lp=0.25 $ four gate inputs, edges only at the PD pin
xpdb PD PDB VDD VSS clock_gen_inv wn=0.42 wp=0.84 lp=0.25 $ divider switch gates, under 10 fF

* gate the pin clock with PD
xclk CLK PD_N CLK_N VDD VSS clock_gen_nand2 wn=1.26 wp=1.26 $ first gate behind the pin, about 1.2 um2 of gates
xclkb CLK_N CLK_INT VDD VSS clock_gen_inv wn=0.5 wp=2 lp=0.25 $ bridge input and its wire, a few fF

* build the comparator clock
* CMP_EN moves just after the rising edge, while CLK_N is low, so CLKC can not glitch.
xcmp CLK_N CMP_EN PD_N CLKC_N VDD VSS clock_gen_nand3 wn=2.52 wp=1.68 $ drives the output inverter only, taper 2
xcmpb CLKC_N CLKC VDD VSS clock_gen_inv wn=1 wp=4 lp=0.25 $ two comparator clock buffers, about 20 fF

* gate the track request with PD
xtrk TRACK PD_N TRACK_N VDD VSS clock_gen_nand2 wn=1.26 wp=1.26 $ drives two gate inputs, about 1.6 um2

* turn the drivers off first, on only after the input switches open
xdrv TRACK_N IN_ENB PD_N DRIVE_N VDD VSS clock_gen_nand3 wn=2.52 wp=1.68 $ drives two chains, about 2.2 um2
xdrv1 DRIVE_N DRIVE VDD VSS clock_gen_inv wn=0.42 wp=1.68 lp=0.25 $ third inversion
xdrv2 DRIVE DRIVE_X VDD VSS clock_gen_inv wn=1.68 wp=3.36 $ taper 4
xdrv3 DRIVE_X DRV_EN VDD VSS clock_gen_inv wn=3 wp=12 lp=0.25 $ 40 NMOS enable gates and well switches, about 0.2 pF
xdrvb1 DRIVE_N DRIVE_Y VDD VSS clock_gen_inv wn=6 wp=24 lp=0.25 $ taper 3
xdrvb2 DRIVE_Y DRV_ENB VDD VSS clock_gen_inv wn=40 wp=80 $ 40 LVT pull-up gates and their wells, about 5.5 pF

* close the top switches once DRV_EN is low, open them first
xtop TRACK_N DRV_EN TOP VDD VSS clock_gen_nor2 wn=0.84 wp=3.36 lp=0.25 $ drives two chains, its fall opens the top switches first
xtop1 TOP TOP_X VDD VSS clock_gen_inv wn=0.84 wp=1.68 $ taper 3
xtop2 TOP_X TOP_EN VDD VSS clock_gen_inv wn=1 wp=4 lp=0.25 $ two 16 um NMOS gates, about 60 fF
xtopb1 TOP TOP_Y VDD VSS clock_gen_inv wn=1 wp=2 $ taper 5
xtopb2 TOP_Y TOP_Z VDD VSS clock_gen_inv wn=2 wp=8 lp=0.25 $ taper 2
xtopb3 TOP_Z TOP_ENB VDD VSS clock_gen_inv wn=8 wp=16 $ two 192 um PMOS gates, about 0.7 pF

* follow the top switches with the input switches, about 1 ns later
* Long-channel inverters set the delay, so it grows at ss and shrinks at ff.
xdly1 TOP_ENB DELAY1 VDD VSS clock_gen_inv wn=0.42 wp=0.84 l=0.5 lp=0.5 $ delay stage
xdly2 DELAY1 DELAY2 VDD VSS clock_gen_inv wn=0.42 wp=0.84 l=0.5 lp=0.5 $ delay stage
xdly3 DELAY2 SAMPLE VDD VSS clock_gen_inv wn=0.42 wp=0.84 l=0.5 lp=0.5 $ delay stage
xin1 SAMPLE IN_X VDD VSS clock_gen_inv wn=1.26 wp=5 $ taper 6, its rise opens the input switches
xin2 IN_X IN_EN VDD VSS clock_gen_inv wn=5 wp=20 lp=0.25 $ 40 LVT NMOS gates and well switches, about 0.9 pF
xinb1 SAMPLE IN_Y VDD VSS clock_gen_inv wn=1.26 wp=2.52 $ taper 5
xinb2 IN_Y IN_Z VDD VSS clock_gen_inv wn=3 wp=12 lp=0.25 $ taper 2
xinb3 IN_Z IN_ENB VDD VSS clock_gen_inv wn=12 wp=24 $ 40 LVT PMOS gates, about 1.6 pF
.ends clock_gen

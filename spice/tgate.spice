* Input switch unit

.subckt tgate A B EN ENB VDD VSS

* pass the input
* Junction areas and perimeters are those drawn in layout/tgate.tcl. The PMOS is one 12 um
* finger, because two 6 um fingers fall in another width bin of the models.
* Both devices are LVT because regular-Vt gates leave a dead band near mid-supply at ss, 1.62 V, -40 C.
xmn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ L 0.5 for lower leakage; as wide as the PMOS is strong at the ends of the range, so both sides of the array see alike impedances at full scale
xmp A ENB B WELL sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ conducts as 6/0.35 would, flattens the mid-range dip; L 0.5 because at ff, 1.62 V, 125 C an open 4.8/0.35 device leaks 91 nA from a 1.45 V input and this one about 18 nA

* steer the n-well
* The well follows A while the switch is closed and goes to VDD when it opens. A well left on
* either terminal is forward biased by up to 1.2 V once a driver takes the plate to VREF or VSS.
xmwn WELL EN A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lower input range
xmwp WELL ENB A WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ upper input range, regular Vt and long because it sees VDD to the input while open
xmwh WELL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits VDD-to-input current while EN crosses

.ends tgate

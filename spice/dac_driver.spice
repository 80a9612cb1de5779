* DAC driver unit

.subckt dac_driver VREF VSS IN EN ENB OUT

* pull up to VREF
* LVT because a regular PMOS has about 0.26 V of overdrive from 1.2 V at ss, -40 C.
xmpi RAIL IN VREF WELL sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ with xmpe about 0.75 kOhm at tt
xmpe DRIVE ENB RAIL WELL sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ same as xmpi

* pull down to VSS
xmne DRIVE EN SINK VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ with xmni about 0.75 kOhm at tt, equal to the pull-up
xmni SINK IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ same as xmne

* isolate the bottom plate
* Comparator kickback moves the floating top plates, and the share that reaches each bottom
* plate returns through its driver. The pull-up and pull-down track apart over process and
* temperature (their ratio spans 0.75 to 1.25 of its tt value), so a bare driver turns the
* common-mode kick into a code-dependent offset. The poly resistor makes up about 85 % of the
* path either way, which cuts that offset about sevenfold, and keeps the settling tau near
* 1.5 ns at ss_cold with 16 units on a driver.
xrs DRIVE OUT VSS sky130_fd_pr__res_high_po w=0.35 l=7.8 $ about 9 kOhm

* steer the n-well
* The well sits at VREF while the driver is on and at ENB (VDD) while it is off. While the
* array tracks, OUT follows the input up to 1.6 V, which would forward bias a well held at VREF.
xmwr WELL ENB VREF WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only charges the well
xmwe WELL EN ENB WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only charges the well

* add the well capacitance
* n-well to substrate, about 10 um by 6 um with its edge (estimate).
cw_well WELL VSS 8f
.ends dac_driver

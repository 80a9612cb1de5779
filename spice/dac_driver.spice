* DAC driver unit

.subckt dac_driver VREF VSS IN EN ENB OUT

* pull up to VREF
* Junction areas and perimeters are those drawn in layout/dac_driver.tcl. A stripe shared by two
* devices of a stack (RAIL, SINK, WELL) is split evenly between them.
* LVT because a regular PMOS has about 0.26 V of overdrive from 1.2 V at ss, -40 C.
xmpi RAIL IN VREF WELL sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=5.22 as=10.44 pd=36.29 ps=72.58 $ with xmpe about 0.4 kOhm at tt; one finger, VREF on the stack's end
xmpe DRIVE ENB RAIL WELL sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=5.22 pd=72.58 ps=36.29 $ same as xmpi; one finger, DRIVE on the stack's other end

* pull down to VSS
xmne DRIVE EN SINK VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.395 as=0.7425 pd=9.62 ps=4.83 $ with xmni about 0.4 kOhm at tt, equal to the pull-up
xmni SINK IN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=0.7425 as=1.395 pd=4.83 ps=9.62 $ same as xmne

* isolate the bottom plate
* Comparator kickback moves the floating top plates, and the share that reaches each bottom
* plate returns through its driver. The pull-up and pull-down track apart over process and
* temperature (their ratio spans 0.75 to 1.25 of its tt value), so a bare driver turns the
* common-mode kick into a code-dependent offset. The poly resistor makes up about 85 % of the
* path either way, which cuts that offset about sevenfold.
* A unit is two units of the first cut in parallel: half the resistance with switches twice as
* wide, so the switches' share of the path and the kick term stay as they were. The drawn array
* puts 60 to 100 fF of strap capacitance on each bit's plates beside 16 unit capacitors, which
* took the bottom-plate tau to 3.1 ns at ss_cold and 3.5 ns at ss_hot with 9 kOhm.
xrs DRIVE OUT VSS sky130_fd_pr__res_high_po w=0.69 l=7.8 $ about 4.5 kOhm, 1.6 ns at ss_hot

* steer the n-well
* The well sits at VREF while the driver is on and at ENB (VDD) while it is off. While the
* array tracks, OUT follows the input up to 1.6 V, which would forward bias a well held at VREF.
xmwr WELL ENB VREF WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1302 pd=0.75 ps=1.46 $ minimum, only charges the well
xmwe WELL EN ENB WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1302 pd=0.75 ps=1.46 $ minimum, only charges the well
.ends dac_driver

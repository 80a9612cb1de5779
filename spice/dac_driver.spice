* DAC driver unit

.subckt dac_driver VREF VSS IN EN ENB OUT

* pull up to VREF
* LVT because a regular PMOS has about 0.26 V of overdrive from 1.2 V at ss, -40 C.
* The pull-up matches the pull-down, because comparator kickback moves a floating top plate by
* the impedance under its bottom plates. With a weak pull-up the two plates moved apart by a
* code-dependent offset of up to 15 mV.
xmpi RAIL IN VREF WELL sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with xmpe about 3 kOhm at ss_cold
xmpe OUT ENB RAIL WELL sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xmpi

* pull down to VSS
xmne OUT EN SINK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.7 kOhm with xmni at ss_cold
xmni SINK IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmne

* steer the n-well
* The well sits at VREF while the driver is on and at ENB (VDD) while it is off. While the
* array tracks, OUT follows the input up to 1.6 V, which would forward bias a well held at VREF.
xmwr WELL ENB VREF WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only charges the well
xmwe WELL EN ENB WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only charges the well

* add the well capacitance
* n-well to substrate, about 6 um by 4 um with its edge (estimate).
cw_well WELL VSS 4f
.ends dac_driver

* Obelisk-Twin top level

* bit slices
* A slice holds the input switch and driver units of one bit. The MSB takes eight of each,
* B6 four, B5 two, and the smaller bits and the dummy one, so every bit settles alike.
.subckt obelisk_slice1 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB
xsw VIN BOT IN_EN IN_ENB VDD VSS tgate
xdrv VREF VSS DIN DRV_EN DRV_ENB BOT dac_driver
.ends obelisk_slice1

.subckt obelisk_slice2 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB
x0 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
x1 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
.ends obelisk_slice2

.subckt obelisk_slice4 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB
x0 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice2
x1 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice2
.ends obelisk_slice4

.subckt obelisk_slice8 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB
x0 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice4
x1 VIN BOT DIN VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice4
.ends obelisk_slice8

* one side of the array
* DIN7 .. DIN0 drive the bits, DIND the dummy. The P side gets dac_n and a dummy held high
* (plate at VSS), the N side dac and a dummy held low (plate at VREF).
.subckt obelisk_side VIN TOP DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0 DIND VDD VREF VSS VCM
+ TOP_EN TOP_ENB IN_EN IN_ENB DRV_EN DRV_ENB
x7 VIN B7 DIN7 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice8
x6 VIN B6 DIN6 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice4
x5 VIN B5 DIN5 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice2
x4 VIN B4 DIN4 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
x3 VIN B3 DIN3 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
x2 VIN B2 DIN2 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
x1 VIN B1 DIN1 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
x0 VIN B0 DIN0 VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
xd VIN BD DIND VDD VREF VSS IN_EN IN_ENB DRV_EN DRV_ENB obelisk_slice1
xarray TOP B7 B6 B5 B4 B3 B2 B1 B0 BD VSS cdac
xtop TOP VCM TOP_EN TOP_ENB VDD VSS top_switch

* estimated wire loads
* Input bus across the switch row, about 60 fF (estimate).
cw_vin VIN VSS 60f
.ends obelisk_side

.subckt obelisk_adc VDD VSS VREF VINP VINN CLK START PD CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 VALID UPSET

* clocks and phases
xclock VDD VSS CLK PD TRACK CMP_EN CLK_INT CLKC TOP_EN TOP_ENB IN_EN IN_ENB DRV_EN DRV_ENB PDB clock_gen

* common mode
xcm VDD VSS PDB VCM cm_divider

* array, switches and drivers
xp VINP TOPP DACN7 DACN6 DACN5 DACN4 DACN3 DACN2 DACN1 DACN0 VDD VDD VREF VSS VCM
+ TOP_EN TOP_ENB IN_EN IN_ENB DRV_EN DRV_ENB obelisk_side
xn VINN TOPN DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 VSS VDD VREF VSS VCM
+ TOP_EN TOP_ENB IN_EN IN_ENB DRV_EN DRV_ENB obelisk_side

* comparator pair
xcmp VDD VSS CLKC TOPP TOPN DA DB cmp_pair

* controller
* The library path is quoted, because ngspice lowers and parses an unquoted one. The
* bridges' delays are set here, because XSPICE defaults to 1 ns. The controller's outputs
* follow the edge by 4 ns, above the routed controller's worst delay from the clock port at
* ss_n40C_1v60, which the flow checks.
ain [CLK_INT PD START] [clk_d pd_d start_d] obelisk_in_bridge
adecide [DA DB] [da_d db_d] obelisk_in_bridge
acontrol [db_d da_d start_d pd_d clk_d]
+ [upset_d valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+ dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d cmp_en_d track_d] obelisk_controller
aout [upset_d valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+ dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d cmp_en_d track_d]
+ [UPSET VALID CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ SAR_DACN7 SAR_DACN6 SAR_DACN5 SAR_DACN4 SAR_DACN3 SAR_DACN2 SAR_DACN1 SAR_DACN0
+ SAR_DAC7 SAR_DAC6 SAR_DAC5 SAR_DAC4 SAR_DAC3 SAR_DAC2 SAR_DAC1 SAR_DAC0 SAR_CMP_EN SAR_TRACK] obelisk_out_bridge
.model obelisk_controller d_cosim(simulation="$ROOT/build/cosim/controller_cosim.so" delay=4n)
* Give in_low = in_high, because the controller drops an input that is neither.
.model obelisk_in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model obelisk_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* drive the analog blocks
* Each bridge output sees only a line driver's input gate, so the DAC drivers and the clock
* generator switch on the edges of a real gate, not on the bridge's ideal ramp.
xline_track VDD VSS SAR_TRACK TRACK line_driver $ one gate input and the wire, about 23 fF
xline_cmp_en VDD VSS SAR_CMP_EN CMP_EN line_driver $ one gate input and the wire, about 25 fF
xline_dac7 VDD VSS SAR_DAC7 DAC7 line_driver wn1=4 wp1=16 wn2=12 wp2=48 $ eight driver units and the wire, about 560 fF
xline_dac6 VDD VSS SAR_DAC6 DAC6 line_driver wn1=2.52 wp1=10 wn2=7 wp2=28 $ four driver units and the wire, about 290 fF
xline_dac5 VDD VSS SAR_DAC5 DAC5 line_driver wn1=1.68 wp1=6.72 wn2=4 wp2=16 $ two driver units and the wire, about 150 fF
xline_dac4 VDD VSS SAR_DAC4 DAC4 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dac3 VDD VSS SAR_DAC3 DAC3 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dac2 VDD VSS SAR_DAC2 DAC2 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dac1 VDD VSS SAR_DAC1 DAC1 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dac0 VDD VSS SAR_DAC0 DAC0 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dacn7 VDD VSS SAR_DACN7 DACN7 line_driver wn1=4 wp1=16 wn2=12 wp2=48 $ eight driver units and the wire, about 560 fF
xline_dacn6 VDD VSS SAR_DACN6 DACN6 line_driver wn1=2.52 wp1=10 wn2=7 wp2=28 $ four driver units and the wire, about 290 fF
xline_dacn5 VDD VSS SAR_DACN5 DACN5 line_driver wn1=1.68 wp1=6.72 wn2=4 wp2=16 $ two driver units and the wire, about 150 fF
xline_dacn4 VDD VSS SAR_DACN4 DACN4 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dacn3 VDD VSS SAR_DACN3 DACN3 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dacn2 VDD VSS SAR_DACN2 DACN2 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dacn1 VDD VSS SAR_DACN1 DACN1 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF
xline_dacn0 VDD VSS SAR_DACN0 DACN0 line_driver wn1=0.84 wp1=3.36 wn2=3 wp2=12 $ one driver unit and the wire, about 86 fF

* estimated wire loads
* Control lines from the controller to the array, about 20 fF each (estimate).
cw_track TRACK VSS 20f
cw_cmp_en CMP_EN VSS 20f
cw_dac7 DAC7 VSS 20f
cw_dac6 DAC6 VSS 20f
cw_dac5 DAC5 VSS 20f
cw_dac4 DAC4 VSS 20f
cw_dac3 DAC3 VSS 20f
cw_dac2 DAC2 VSS 20f
cw_dac1 DAC1 VSS 20f
cw_dac0 DAC0 VSS 20f
cw_dacn7 DACN7 VSS 20f
cw_dacn6 DACN6 VSS 20f
cw_dacn5 DACN5 VSS 20f
cw_dacn4 DACN4 VSS 20f
cw_dacn3 DACN3 VSS 20f
cw_dacn2 DACN2 VSS 20f
cw_dacn1 DACN1 VSS 20f
cw_dacn0 DACN0 VSS 20f
* Top-plate routing to the comparator pair, about 15 fF each (estimate).
cw_topp TOPP VSS 15f
cw_topn TOPN VSS 15f
.ends obelisk_adc

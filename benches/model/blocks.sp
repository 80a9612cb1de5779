Model parameters: array weights, comparator delays, tracking and VCM
.include ../../spice/obelisk_adc.spice

* trip points from the offset search, set by the model bench
.param trip_a=0 trip_b=0

* supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vref_source vref_source 0 {vref}
rref vref_source vref 10

* ---- comparator delays ----
* The comparator and its two array loads come first, in the order of benches/offset.sp, so that
* with mismatch they draw the same samples there and here, and the trip points fit them.
* Each comparator in turn decides at 100, 10, 2 and 0.5 mV either side of its own trip point.
* The signs alternate, so every timed decision moves its SR latch. Each step lands 2.7 ns after
* CLKC falls, as in the tdec bench.
vcm cm 0 {0.625*vdd + (vref/2 - vdd/2)*0.7}
vinp inp_source cm pwl(0 {(trip_a-100m)/2} 21.4n {(trip_a-100m)/2} 21.6n {(trip_a+100m)/2}
+ 52.65n {(trip_a+100m)/2} 52.85n {(trip_a-100m)/2} 83.9n {(trip_a-100m)/2} 84.1n {(trip_a+10m)/2}
+ 115.15n {(trip_a+10m)/2} 115.35n {(trip_a-10m)/2} 146.4n {(trip_a-10m)/2} 146.6n {(trip_a+2m)/2}
+ 177.65n {(trip_a+2m)/2} 177.85n {(trip_a-2m)/2} 208.9n {(trip_a-2m)/2} 209.1n {(trip_a+0.5m)/2}
+ 240.15n {(trip_a+0.5m)/2} 240.35n {(trip_a-0.5m)/2} 271.4n {(trip_a-0.5m)/2} 271.6n {(trip_b-100m)/2}
+ 302.65n {(trip_b-100m)/2} 302.85n {(trip_b+100m)/2} 333.9n {(trip_b+100m)/2} 334.1n {(trip_b-100m)/2}
+ 365.15n {(trip_b-100m)/2} 365.35n {(trip_b+10m)/2} 396.4n {(trip_b+10m)/2} 396.6n {(trip_b-10m)/2}
+ 427.65n {(trip_b-10m)/2} 427.85n {(trip_b+2m)/2} 458.9n {(trip_b+2m)/2} 459.1n {(trip_b-2m)/2}
+ 490.15n {(trip_b-2m)/2} 490.35n {(trip_b+0.5m)/2} 521.4n {(trip_b+0.5m)/2} 521.6n {(trip_b-0.5m)/2})
vinn inn_source cm pwl(0 {-(trip_a-100m)/2} 21.4n {-(trip_a-100m)/2} 21.6n {-(trip_a+100m)/2}
+ 52.65n {-(trip_a+100m)/2} 52.85n {-(trip_a-100m)/2} 83.9n {-(trip_a-100m)/2} 84.1n {-(trip_a+10m)/2}
+ 115.15n {-(trip_a+10m)/2} 115.35n {-(trip_a-10m)/2} 146.4n {-(trip_a-10m)/2} 146.6n {-(trip_a+2m)/2}
+ 177.65n {-(trip_a+2m)/2} 177.85n {-(trip_a-2m)/2} 208.9n {-(trip_a-2m)/2} 209.1n {-(trip_a+0.5m)/2}
+ 240.15n {-(trip_a+0.5m)/2} 240.35n {-(trip_a-0.5m)/2} 271.4n {-(trip_a-0.5m)/2} 271.6n {-(trip_b-100m)/2}
+ 302.65n {-(trip_b-100m)/2} 302.85n {-(trip_b+100m)/2} 333.9n {-(trip_b+100m)/2} 334.1n {-(trip_b-100m)/2}
+ 365.15n {-(trip_b-100m)/2} 365.35n {-(trip_b+10m)/2} 396.4n {-(trip_b+10m)/2} 396.6n {-(trip_b-10m)/2}
+ 427.65n {-(trip_b-10m)/2} 427.85n {-(trip_b+2m)/2} 458.9n {-(trip_b+2m)/2} 459.1n {-(trip_b-2m)/2}
+ 490.15n {-(trip_b-2m)/2} 490.35n {-(trip_b+0.5m)/2} 521.4n {-(trip_b+0.5m)/2} 521.6n {-(trip_b-0.5m)/2})
rinp inp_source topp 200
rinn inn_source topn 200

* array loads with quiet bottom plates
vbottom bottom_source 0 {vref/2}
rbottom bottom_source bottom 10
xcdacp topp bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
xcdacn topn bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac

xdut vdd 0 clkc topp topn da db cmp_pair

* ---- array weights ----
* Each bottom plate of a P and an N array steps by 1 V in turn, 20 ns apart (the dummy first,
* then B7 to B0), while both top plates float on 1 TOhm. The top plate moves by the bit's weight.
vstepd bottomd 0 pwl(0 0 20n 0 21n 1)
vstep7 bottom7 0 pwl(0 0 40n 0 41n 1)
vstep6 bottom6 0 pwl(0 0 60n 0 61n 1)
vstep5 bottom5 0 pwl(0 0 80n 0 81n 1)
vstep4 bottom4 0 pwl(0 0 100n 0 101n 1)
vstep3 bottom3 0 pwl(0 0 120n 0 121n 1)
vstep2 bottom2 0 pwl(0 0 140n 0 141n 1)
vstep1 bottom1 0 pwl(0 0 160n 0 161n 1)
vstep0 bottom0 0 pwl(0 0 180n 0 181n 1)
xweight_p weight_top_p bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 bottom0 bottomd 0 cdac
xweight_n weight_top_n bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 bottom0 bottomd 0 cdac
rfloat_p weight_top_p 0 1T
rfloat_n weight_top_n 0 1T

* top-plate capacitance, from the charge of a 1 V step on the top plate with the bottoms held
vcharge_p charge_top_p 0 pwl(0 0 5n 0 6n 1)
vcharge_n charge_top_n 0 pwl(0 0 5n 0 6n 1)
xcharge_p charge_top_p 0 0 0 0 0 0 0 0 0 0 cdac
xcharge_n charge_top_n 0 0 0 0 0 0 0 0 0 0 cdac

* ---- tracking ----
* Both sides track with the phases of clock_gen and VCM from the divider. Each input level is
* approached from 30 mV below (P) or above (N) and then stepped by 60 mV.
.param cm_in={vdd/2}
.param low_end={min(0.2, cm_in-0.6)}
.param high_end={max(1.45, cm_in+0.6)}
.param level_step={(high_end-low_end)/5}
.param half_step=30m
.param v0={low_end}
.param v1={low_end+level_step}
.param v2={low_end+2*level_step}
.param v3={low_end+3*level_step}
.param v4={low_end+4*level_step}
.param v5={high_end}
vtrack_p track_p_source 0 pwl(0 {v0-half_step} 30n {v0-half_step} 30.2n {v0+half_step}
+ 50n {v0+half_step} 51n {v1-half_step} 80n {v1-half_step} 80.2n {v1+half_step}
+ 100n {v1+half_step} 101n {v2-half_step} 130n {v2-half_step} 130.2n {v2+half_step}
+ 150n {v2+half_step} 151n {v3-half_step} 180n {v3-half_step} 180.2n {v3+half_step}
+ 200n {v3+half_step} 201n {v4-half_step} 230n {v4-half_step} 230.2n {v4+half_step}
+ 250n {v4+half_step} 251n {v5-half_step} 280n {v5-half_step} 280.2n {v5+half_step})
vtrack_n track_n_source 0 pwl(0 {v0+half_step} 30n {v0+half_step} 30.2n {v0-half_step}
+ 50n {v0-half_step} 51n {v1+half_step} 80n {v1+half_step} 80.2n {v1-half_step}
+ 100n {v1-half_step} 101n {v2+half_step} 130n {v2+half_step} 130.2n {v2-half_step}
+ 150n {v2-half_step} 151n {v3+half_step} 180n {v3+half_step} 180.2n {v3-half_step}
+ 200n {v3-half_step} 201n {v4+half_step} 230n {v4+half_step} 230.2n {v4-half_step}
+ 250n {v4-half_step} 251n {v5+half_step} 280n {v5+half_step} 280.2n {v5-half_step})
rtrack_p track_p_source track_inp 200
rtrack_n track_n_source track_inn 200

* hold the controller lines: tracking, comparators clocked, power-down released
* CLK falls through 50 % at 2.9 ns and every 31.25 ns after.
vbitclock bitclock_source 0 pulse({vdd} 0 2.8n 200p 200p 15.425n 31.25n)
rbitclock bitclock_source bitclock 50
vtrack track 0 {vdd}
vcmp_en cmp_en 0 {vdd}
vpd pd 0 0
vword_p word_p 0 {vdd}
vword_n word_n 0 0
xclock vdd 0 bitclock pd track cmp_en clk_int clkc top_en top_enb in_en in_enb drv_en drv_enb pdb clock_gen
cclk_int clk_int 0 5f
xdivider vdd 0 pdb vcm cm_divider
xp track_inp track_topp word_p word_p word_p word_p word_p word_p word_p word_p vdd vdd vref 0 vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side
xn track_inn track_topn word_n word_n word_n word_n word_n word_n word_n word_n 0 vdd vref 0 vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side

.option noinit
.tran 0.1n 570n 0 0.2n

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(weight_top_p) v(weight_top_n) i(vcharge_p) i(vcharge_n) v(bitclock) v(clkc) v(da) v(db) v(xdut.dipa) v(xdut.dina) v(xdut.dipb) v(xdut.dinb) v(xp.b7) v(xn.b7) v(vcm) v(vdd)
run
wrdata blocks.dat v(weight_top_p) v(weight_top_n) i(vcharge_p) i(vcharge_n) v(bitclock) v(clkc) v(da) v(db) v(xdut.dipa) v(xdut.dina) v(xdut.dipb) v(xdut.dinb) v(xp.b7) v(xn.b7) v(vcm) v(vdd)
echo "blocks: waveforms written"
.endc
.end

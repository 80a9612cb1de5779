Obelisk-Twin comparator kickback against the DAC code
.include ../spice/obelisk_adc.spice

.param code=128
.param vd=0
.param t0=2n
.param cm={vdd/2}

* feed the supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref_src vref_src 0 {vref}
rref vref_src vref 10
vground vss 0 0

* apply the differential input, split about mid-supply
vinp inp_src 0 {cm + vd/2}
vinn inn_src 0 {cm - vd/2}
rinp inp_src inp 200
rinn inn_src inn 200

* track at the operating point, sample at t0 + 0.5 ns, decide once from t0 + 15.625 ns
vclk clk_src 0 pwl(0 {vdd} {t0+15.525n} {vdd} {t0+15.725n} 0)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50
vtrack track_src 0 pwl(0 {vdd} {t0+0.4n} {vdd} {t0+0.6n} 0)
rtrack track_src track 50
vcmp_en cmp_en_src 0 pwl(0 0 {t0+0.4n} 0 {t0+0.6n} {vdd})
rcmp_en cmp_en_src cmp_en 50

* set the DAC word
* The P side takes the inverted word and the N side the word, as in the converter.
.param bit7={floor(code/128)-2*floor(code/256)}
.param bit6={floor(code/64)-2*floor(code/128)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vdac7 dac7 0 {vdd*bit7}
vdac6 dac6 0 {vdd*bit6}
vdac5 dac5 0 {vdd*bit5}
vdac4 dac4 0 {vdd*bit4}
vdac3 dac3 0 {vdd*bit3}
vdac2 dac2 0 {vdd*bit2}
vdac1 dac1 0 {vdd*bit1}
vdac0 dac0 0 {vdd*bit0}
vdacn7 dacn7 0 {vdd*(1-bit7)}
vdacn6 dacn6 0 {vdd*(1-bit6)}
vdacn5 dacn5 0 {vdd*(1-bit5)}
vdacn4 dacn4 0 {vdd*(1-bit4)}
vdacn3 dacn3 0 {vdd*(1-bit3)}
vdacn2 dacn2 0 {vdd*(1-bit2)}
vdacn1 dacn1 0 {vdd*(1-bit1)}
vdacn0 dacn0 0 {vdd*(1-bit0)}

* generate the clocks and phases
xclock vdd vss clk pd track cmp_en clk_int clkc top_en top_enb in_en in_enb drv_en drv_enb pdb clock_gen
* Bridge input and its wire (estimate).
cclk_int clk_int vss 5f

* divide VDD for VCM
xdivider vdd vss pdb vcm cm_divider

* build both sides as in the converter
xp inp topp dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdd vdd vref vss vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side
xn inn topn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vss vdd vref vss vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side
* Top-plate routing to the comparator pair (estimate, as in the converter).
cw_topp topp vss 15f
cw_topn topn vss 15f

xcmp vdd vss clkc topp topn da db cmp_pair

.option noinit
.save v(da) v(db)
.csparam high_level = {0.8*vdd}
.csparam low_level = {0.2*vdd}
.csparam lsb = {2*vref/256}
.csparam read_at = {t0+28n}

.control
* Each trial tracks at the operating point, samples and takes one decision, read before the
* next rising edge would be. DA high means the DAC lies above the input. Both comparators'
* trip points are bracketed at once, each probe halving the wider bracket. A latch still
* between levels at the read lies on its trip point, so the probe closes that bracket.
let span = 4m
let resolution = 40u
let search_failed = 0
let shift_lsb = 0

foreach word 128 1 255
  alterparam code = $word
  let center = ($word - 128) * lsb

  * check that both trip points lie inside the span
  let low_a = center - span
  let high_a = center + span
  let low_b = low_a
  let high_b = high_a
  foreach edge -1 1
    let probe = center + span * $edge
    alterparam vd = $&probe
    reset
    tran 0.1n $&read_at
    let decision_a = v(da)[length(v(da)) - 1]
    let decision_b = v(db)[length(v(db)) - 1]
    if $edge < 0 and (decision_a < high_level or decision_b < high_level)
      let search_failed = 1
    end
    if $edge > 0 and (decision_a > low_level or decision_b > low_level)
      let search_failed = 1
    end
    destroy all
  end

  * halve the wider bracket until both are narrow
  let trials = 0
  while (high_a - low_a > resolution or high_b - low_b > resolution) and trials < 40
    if high_a - low_a >= high_b - low_b
      let probe = (low_a + high_a) / 2
    else
      let probe = (low_b + high_b) / 2
    end
    alterparam vd = $&probe
    reset
    tran 0.1n $&read_at
    let decision_a = v(da)[length(v(da)) - 1]
    let decision_b = v(db)[length(v(db)) - 1]
    if decision_a > low_level and decision_a < high_level and probe > low_a and probe < high_a
      let low_a = probe
      let high_a = probe
    end
    if decision_b > low_level and decision_b < high_level and probe > low_b and probe < high_b
      let low_b = probe
      let high_b = probe
    end
    if decision_a > high_level and probe > low_a and probe < high_a
      let low_a = probe
    end
    if decision_a < low_level and probe > low_a and probe < high_a
      let high_a = probe
    end
    if decision_b > high_level and probe > low_b and probe < high_b
      let low_b = probe
    end
    if decision_b < low_level and probe > low_b and probe < high_b
      let high_b = probe
    end
    destroy all
    let trials = trials + 1
  end
  if trials >= 40
    let search_failed = 1
  end

  * trip points against the ideal transition of the word
  let error_a = (low_a + high_a) / 2 - center
  let error_b = (low_b + high_b) / 2 - center
  let error_a_mv = error_a * 1000
  let error_b_mv = error_b * 1000
  echo "word $word: A trips $&error_a_mv mV and B $&error_b_mv mV from the ideal transition"
  if $word = 128
    let mid_a = error_a
    let mid_b = error_b
  else
    let shift_a = abs(error_a - mid_a) / lsb
    let shift_b = abs(error_b - mid_b) / lsb
    if shift_a > shift_lsb
      let shift_lsb = shift_a
    end
    if shift_b > shift_lsb
      let shift_lsb = shift_b
    end
  end
end

if search_failed > 0
  echo "kick search failed: a trip point was out of span or the search did not close"
else
  echo "shift_lsb = $&shift_lsb"
end
.endc

.end

Comparator trip points and array weights with floating top plates
.include ../../spice/obelisk_adc.spice

.param t0=2n
.param probes=20
.param first_step=70n
.param step_gap=20n

* feed the supplies
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vref_source vref_source 0 {vref}
rref vref_source vref 10
vground vss 0 0

* apply the differential input, split about mid-supply (set by each trial)
vinp inp_source 0 {vdd/2}
vinn inn_source 0 {vdd/2}
rinp inp_source inp 200
rinn inn_source inn 200

* track at the operating point, sample at t0 + 0.5 ns, then decide twice a cycle apart
* A comparator fresh from a long reset trips up to 0.4 mV (at the pins) away from one that decided a
* cycle before, as every decision after the first of a frame has. The first decision, at a word
* 8 LSB above mid-scale, sets that history, and the second, at mid-scale, is the one searched.
vclk clk_source 0 pwl(0 {vdd} {t0+15.525n} {vdd} {t0+15.725n} 0 {t0+31.15n} 0 {t0+31.35n} {vdd}
+ {t0+46.775n} {vdd} {t0+46.975n} 0 {t0+62.4n} 0 {t0+62.6n} {vdd})
rclk clk_source clk 50
vpd pd_source 0 0
rpd pd_source pd 50
vtrack track_source 0 pwl(0 {vdd} {t0+0.4n} {vdd} {t0+0.6n} 0)
rtrack track_source track 50
vcmp_en cmp_en_source 0 pwl(0 0 {t0+0.4n} 0 {t0+0.6n} {vdd})
rcmp_en cmp_en_source cmp_en 50

* set word 136, then the mid-scale word from the second cycle
* The P side takes the inverted word and the N side the word. For the weights, the dummy and then
* B7 to B0 are inverted in turn from first_step on, one every step_gap. A trial of the search ends
* before the first step.
vdacd dummy_p 0 pwl(0 {vdd} {first_step} {vdd} {first_step+0.2n} 0)
vdacnd dummy_n 0 pwl(0 0 {first_step} 0 {first_step+0.2n} {vdd})
vdac7 dac7 0 pwl(0 {vdd} {first_step+step_gap} {vdd} {first_step+step_gap+0.2n} 0)
vdacn7 dacn7 0 pwl(0 0 {first_step+step_gap} 0 {first_step+step_gap+0.2n} {vdd})
vdac6 dac6 0 pwl(0 0 {first_step+2*step_gap} 0 {first_step+2*step_gap+0.2n} {vdd})
vdacn6 dacn6 0 pwl(0 {vdd} {first_step+2*step_gap} {vdd} {first_step+2*step_gap+0.2n} 0)
vdac5 dac5 0 pwl(0 0 {first_step+3*step_gap} 0 {first_step+3*step_gap+0.2n} {vdd})
vdacn5 dacn5 0 pwl(0 {vdd} {first_step+3*step_gap} {vdd} {first_step+3*step_gap+0.2n} 0)
vdac4 dac4 0 pwl(0 0 {first_step+4*step_gap} 0 {first_step+4*step_gap+0.2n} {vdd})
vdacn4 dacn4 0 pwl(0 {vdd} {first_step+4*step_gap} {vdd} {first_step+4*step_gap+0.2n} 0)
vdac3 dac3 0 pwl(0 {vdd} {t0+31.25n} {vdd} {t0+31.45n} 0 {first_step+5*step_gap} 0 {first_step+5*step_gap+0.2n} {vdd})
vdacn3 dacn3 0 pwl(0 0 {t0+31.25n} 0 {t0+31.45n} {vdd} {first_step+5*step_gap} {vdd} {first_step+5*step_gap+0.2n} 0)
vdac2 dac2 0 pwl(0 0 {first_step+6*step_gap} 0 {first_step+6*step_gap+0.2n} {vdd})
vdacn2 dacn2 0 pwl(0 {vdd} {first_step+6*step_gap} {vdd} {first_step+6*step_gap+0.2n} 0)
vdac1 dac1 0 pwl(0 0 {first_step+7*step_gap} 0 {first_step+7*step_gap+0.2n} {vdd})
vdacn1 dacn1 0 pwl(0 {vdd} {first_step+7*step_gap} {vdd} {first_step+7*step_gap+0.2n} 0)
vdac0 dac0 0 pwl(0 0 {first_step+8*step_gap} 0 {first_step+8*step_gap+0.2n} {vdd})
vdacn0 dacn0 0 pwl(0 {vdd} {first_step+8*step_gap} {vdd} {first_step+8*step_gap+0.2n} 0)

* blocks in the order of the converter
* Clock generator, divider, P side, N side and comparator pair come in the order of obelisk_adc,
* so that with mismatch they draw the same values here as in the converter's benches.
xclock vdd vss clk pd track cmp_en clk_int clkc top_en top_enb in_en in_enb drv_en drv_enb pdb clock_gen
* Bridge input and its wire (estimate).
cclk_int clk_int vss 5f
xdivider vdd vss pdb vcm cm_divider
xp inp topp dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 dummy_p vdd vref vss vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side
xn inn topn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 dummy_n vdd vref vss vcm
+ top_en top_enb in_en in_enb drv_en drv_enb obelisk_side
xcmp vdd vss clkc topp topn da db cmp_pair
* Top-plate routing to the comparator pair (estimate, as in the converter).
cw_topp topp vss 15f
cw_topn topn vss 15f

.option noinit
.csparam high_level = {0.8*vdd}
.csparam low_level = {0.2*vdd}
.csparam read_at = {t0+53n}
.csparam middle = {vdd/2}
.csparam weigh_until = {first_step+9*step_gap}
.csparam probe_limit = {probes}

.control
* Each trial tracks at the operating point, samples and takes two decisions, the second read 6 ns
* after CLK falls. DA high means the DAC lies above the input. Both comparators' brackets start at +-16 mV
* at the pins, and each probe halves the wider one, so 20 probes take both to 31 uV. A latch still
* between levels at the read lies on its trip point, which closes that bracket. A trip point
* outside the span leaves its bracket at an end, which fails the search. With probes = 0 the
* deck measures the weights alone.
if probe_limit > 0
  let span = 16m
  let resolution = 40u
  let low_a = -span
  let high_a = span
  let low_b = -span
  let high_b = span
  let trials = 0
  while (high_a - low_a > resolution or high_b - low_b > resolution) and trials < probe_limit
    if high_a - low_a >= high_b - low_b
      let probe = (low_a + high_a) / 2
    else
      let probe = (low_b + high_b) / 2
    end
    let inp_level = middle + probe / 2
    let inn_level = middle - probe / 2
    alter vinp = $&inp_level
    alter vinn = $&inn_level
    save v(da) v(db)
    tran 0.5n $&read_at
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

  let search_failed = 0
  if high_a - low_a > resolution or high_b - low_b > resolution
    let search_failed = 1
  end
  if low_a < resolution - span or high_a > span - resolution
    let search_failed = 1
  end
  if low_b < resolution - span or high_b > span - resolution
    let search_failed = 1
  end
  if search_failed > 0
    echo "trip search failed: a trip point was out of span or the search did not close"
  else
    let trip_a = (low_a + high_a) / 2
    let trip_b = (low_b + high_b) / 2
    echo "trip point A $&trip_a V, B $&trip_b V at the pins after $&trials probes"
  end
end

* step each bottom plate in turn at a zero input
* CMP_EN stays low, so the comparators stay in reset from the operating point on, as they are
* while the DAC settles in a conversion, and no reset kick drifts the plates.
alter vinp = $&middle
alter vinn = $&middle
alter @vcmp_en[pwl] = [ 0 0 1 0 ]
save v(topp) v(topn) v(xp.bd) v(xp.b7) v(xp.b6) v(xp.b5) v(xp.b4) v(xp.b3) v(xp.b2) v(xp.b1) v(xp.b0)
+ v(xn.bd) v(xn.b7) v(xn.b6) v(xn.b5) v(xn.b4) v(xn.b3) v(xn.b2) v(xn.b1) v(xn.b0)
tran 0.5n $&weigh_until
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata trip_weights.dat v(topp) v(topn) v(xp.bd) v(xp.b7) v(xp.b6) v(xp.b5) v(xp.b4) v(xp.b3) v(xp.b2)
+ v(xp.b1) v(xp.b0) v(xn.bd) v(xn.b7) v(xn.b6) v(xn.b5) v(xn.b4) v(xn.b3) v(xn.b2) v(xn.b1) v(xn.b0)
echo "trip: weights written"
.endc

.end

* Comparator pair offset difference

.param vin=0

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* conversion common mode of the top plates
vcm cm 0 {0.625*vdd + (vref/2 - vdd/2)*0.7}

* differential input, split about the common mode
vinp inp_source cm {vin/2}
vinn inn_source cm {-vin/2}
rinp inp_source topp 200
rinn inn_source topn 200

* array loads with quiet bottom plates
vbottom bottom_source 0 {vref/2}
rbottom bottom_source bottom 10
xcdacp topp bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac
xcdacn topn bottom bottom bottom bottom bottom bottom bottom bottom bottom 0 cdac

* one evaluation, high while the bit clock is low
vclock clock_source 0 pulse(0 {vdd} 2n 0.2n 0.2n 15.425n 31.25n)
rclock clock_source clkc 50

xdut vdd 0 clkc topp topn da db cmp_pair

.option noinit
.save v(da) v(db)
.csparam high_level = {0.8*vdd}
.csparam low_level = {0.2*vdd}

.control
* Each trial is one decision from a fresh operating point, read from the SR latches just before CLKC falls.
* Each comparator is searched on its own over +-32 mV in 10 halvings, which ends at 62.5 uV.
let span = 32m
let steps = 10
let search_failed = 0

* check that both trip points lie inside the span
foreach edge -1 1
  let value = span * $edge
  alterparam vin = $&value
  reset
  tran 0.1n 16n
  let final = length(v(da)) - 1
  let decision_a = v(da)[final]
  let decision_b = v(db)[final]
  if decision_a > low_level and decision_a < high_level
    let search_failed = 1
  end
  if decision_b > low_level and decision_b < high_level
    let search_failed = 1
  end
  if $edge < 0 and (decision_a > high_level or decision_b > high_level)
    let search_failed = 1
  end
  if $edge > 0 and (decision_a < low_level or decision_b < low_level)
    let search_failed = 1
  end
  destroy all
end

* search comparator A, then B
let trip_a = 0
let trip_b = 0
foreach side a b
  let low = -span
  let high = span
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    alterparam vin = $&middle
    reset
    tran 0.1n 16n
    let final = length(v(d$side)) - 1
    let decision = v(d$side)[final]
    if decision > low_level and decision < high_level
      let search_failed = 1
    end
    if decision > high_level
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trip_$side = (low + high) / 2
end

if search_failed > 0
  echo "offset search failed: a decision was out of span or not a logic level"
else
  echo "trip point A $&trip_a V, B $&trip_b V"
  let diff_mv = (trip_a - trip_b) * 1000
  echo "diff_mv = $&diff_mv"
end
.endc

.end

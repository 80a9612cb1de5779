Obelisk-Twin array weights from bottom-plate steps

* Each bottom net of the array steps by VREF in turn while the others hold, the dummy first, and
* every step stays up. For bit i, share_i = dV_top(i) / the sum of the nine steps dV_top (all 256
* units), and its departure is 256 * share_i - 2^i, in LSB. weight_lsb_max is the largest
* departure over B7 to B0 in magnitude. attenuation is the sum of the steps over VREF, the
* top-plate swing for all units with the cell's own attenuation capacitor as its only load.

* step the bottom plates, 20 ns apart
vbd bd 0 pwl(0 0 10n 0 11n {vref})
vb7 b7 0 pwl(0 0 30n 0 31n {vref})
vb6 b6 0 pwl(0 0 50n 0 51n {vref})
vb5 b5 0 pwl(0 0 70n 0 71n {vref})
vb4 b4 0 pwl(0 0 90n 0 91n {vref})
vb3 b3 0 pwl(0 0 110n 0 111n {vref})
vb2 b2 0 pwl(0 0 130n 0 131n {vref})
vb1 b1 0 pwl(0 0 150n 0 151n {vref})
vb0 b0 0 pwl(0 0 170n 0 171n {vref})

xdut top b7 b6 b5 b4 b3 b2 b1 b0 bd 0 cdac

* The top plate floats, but the operating point needs a DC path at every node. 1 TOhm against
* the plate's 3.5 pF bleeds about 1e-8 of a step in 20 ns, which moves a departure by under 1e-5 LSB.
rfloat top 0 1T

.save v(top)
.csparam step = {vref}

.control
tran 0.1n 190n

* top plate before and after each step
meas tran top_start find v(top) at=9n
meas tran top_bd find v(top) at=29n
meas tran top_b7 find v(top) at=49n
meas tran top_b6 find v(top) at=69n
meas tran top_b5 find v(top) at=89n
meas tran top_b4 find v(top) at=109n
meas tran top_b3 find v(top) at=129n
meas tran top_b2 find v(top) at=149n
meas tran top_b1 find v(top) at=169n
meas tran top_b0 find v(top) at=189n

* departures from the binary shares
let total = top_b0 - top_start
let attenuation = total / step
let bd_lsb = 256 * (top_bd - top_start) / total - 1
let b7_lsb = 256 * (top_b7 - top_bd) / total - 128
let b6_lsb = 256 * (top_b6 - top_b7) / total - 64
let b5_lsb = 256 * (top_b5 - top_b6) / total - 32
let b4_lsb = 256 * (top_b4 - top_b5) / total - 16
let b3_lsb = 256 * (top_b3 - top_b4) / total - 8
let b2_lsb = 256 * (top_b2 - top_b3) / total - 4
let b1_lsb = 256 * (top_b1 - top_b2) / total - 2
let b0_lsb = 256 * (top_b0 - top_b1) / total - 1
let weight_lsb_max = abs(b7_lsb)
foreach departure b6_lsb b5_lsb b4_lsb b3_lsb b2_lsb b1_lsb b0_lsb
  if abs($departure) > weight_lsb_max
    let weight_lsb_max = abs($departure)
  end
end

echo "attenuation = $&attenuation"
echo "b7_lsb = $&b7_lsb"
echo "b6_lsb = $&b6_lsb"
echo "b5_lsb = $&b5_lsb"
echo "b4_lsb = $&b4_lsb"
echo "b3_lsb = $&b3_lsb"
echo "b2_lsb = $&b2_lsb"
echo "b1_lsb = $&b1_lsb"
echo "b0_lsb = $&b0_lsb"
echo "bd_lsb = $&bd_lsb"
echo "weight_lsb_max = $&weight_lsb_max"
.endc

.end

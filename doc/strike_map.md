# Strike map

The two comparators of Obelisk-Twin catch a strike inside one of them: the pair disagrees, the bit
is decided again in a spare cycle and UPSET is set with the word. A strike on a net that both
comparators read, or on the parts that set up what they read, moves both alike, so the pair has
nothing to disagree on. This record strikes each class of net of the analog macro once with
100 fC (5 ps and 50 ps time constants) at the moment chosen as its worst, and gives the outcome,
the code error and the diffusion and well area on the net, so that you can weigh the cross-section
that gives a wrong word with no flag.

## Stimulus

Every frame converts the same input with START held high: vd = 210.9 mV, the middle of code 150.
The input lies half an LSB from both edges of its code, the widest margin any input has, so the
unstruck word does not rest on the comparators' offsets, noise or settling, and any wrong word is
the strike's doing. It lies 22.5 LSB above the MSB transition and far from both ends of the range,
so a shifted plate moves the code by its whole shift without clipping. The residues that the
comparators see for bits 7 to 0 are +22.5, -41.5, -9.5, +6.5, -1.5, +2.5, +0.5 and -0.5 LSB at the
pins (positive where the bit is 1), and one LSB at the pins is about 6.6 mV at the comparator.

Frame 1 is left alone and every later frame takes one strike. Each strike source is triggered by
the net that governs its moment: CLKC or the struck comparator's own clock for a decision, the
clock pin's falling edge for the controller's read edge, and TOP_ENB, DRV_EN or TRACK in the
sampling sequence. The trigger is delayed in the event domain, so a strike follows the comparator
clock if its rising edge moves later in the cycle. Each strike's current returns through a 0 V
source, and a run fails unless 100 fC (within 2 %) landed in the strike and in the whole run, the
trigger's edge lies where the delay puts it, the struck net moves the strike's way and no further
than junctions allow, and the net is a net of the simulated netlist.

A strike on n diffusion or on an n-well collects electrons and draws charge from its net, and one on
p diffusion collects holes and pushes charge into it. A net with both is struck in the polarity that
moves it away from its level at that moment, and the top plates are struck both ways. Most strikes
whose effect decays are timed in the decision with the smallest residue that they push against
(bit 0 or bit 1, half an LSB), so that a disturbance of half an LSB at the comparator shows. The
table gives the peak change of TOPP - TOPN within 1 ns of the strike against the unstruck frame,
and the change left 0.5 ns before the clock edge that ends the strike's cycle. A transient peak of
X mV can move any decision whose residue at the comparator is smaller, so at another input the
same strike can give an error of up to about X / 6.6 LSB.

A strike is caught when UPSET is set and the word is the unstruck one (or the frame gives no word
and UPSET is set), harmless when the word is the unstruck one and UPSET is low, and unflagged when
the word is wrong and UPSET is low. The diffusion is the sum of ad and as of every MOSFET terminal
on the net, through every instance of the netlist that the run simulated (extracted cells as
extracted), split into n and p. A well's area comes from its cell's layout log where the cell is
drawn, and otherwise from the schematic's estimate. Nets are named below the macro's instance.

## Map at tt

| Class | Net | Moment | Polarity | Outcome | Code | Error (LSB) | TOPP - TOPN change, peak / left (mV) | n diffusion (um2) | p diffusion (um2) | Well (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| top plate | topp | cycle 2 (bit 7), 0.08 ns after CLKC rises | drawn | unflagged | 154 | 4 | -54.03 / -26.87 | 2.64 | 31.68 |  |
| top plate | topp | cycle 2 (bit 7), 1.04 ns before CLKC rises (10.01 ns after TOP_ENB rises) | pushed | unflagged | 146 | 4 | +56.01 / +28.70 | 2.64 | 31.68 |  |
| top plate | topn | cycle 2 (bit 7), 1.03 ns before CLKC rises (10.02 ns after TOP_ENB rises) | drawn | unflagged | 146 | 4 | +55.59 / +28.19 | 2.64 | 31.68 |  |
| top plate | topn | cycle 2 (bit 7), 0.08 ns after CLKC rises | pushed | unflagged | 154 | 4 | -54.26 / -27.05 | 2.64 | 31.68 |  |
| top switch well | xp.xtop.well | cycle 9 (bit 0), 0.08 ns after CLKC rises | drawn | harmless | 150 | 0 | -5.71 / +0.00 | 0.00 | 3.48 | 228.6 |
| top switch well | xn.xtop.well | cycle 8 (bit 1), 0.08 ns after CLKC rises | drawn | harmless | 150 | 0 | +5.67 / -0.00 | 0.00 | 3.48 | 228.6 |
| bottom plate | xp.b7 | cycle 8 (bit 1), 0.08 ns after CLKC rises | pushed | unflagged | 149 | 1 | +41.80 / -0.00 | 7.42 | 27.84 |  |
| input switch well | xp.x7.x0.x0.x0.xsw.well | cycle 9 (bit 0), 0.08 ns after CLKC rises | drawn | unflagged | 151 | 1 | -13.11 / +0.00 | 0.12 | 0.24 | 35.7 |
| DAC driver well | xp.x7.x0.x0.x0.xdrv.well | cycle 9 (bit 0), 0.08 ns after CLKC rises | drawn | harmless | 150 | 0 | -1.49 / +0.01 | 0.00 | 0.14 | 91.2 |
| DAC line | dac6 | cycle 8 (bit 1), 0.08 ns after CLKC rises | pushed | harmless | 150 | 0 | -0.33 / -0.00 | 2.03 | 8.12 |  |
| common mode | vcm | tracking, 1.34 ns before the top switches open (61.52 ns after TRACK rises) | pushed | harmless | 150 | 0 | -0.02 / -0.02 | 9.92 | 121.36 |  |
| comparator clock | clkc | cycle 9 (bit 0), 0.32 ns after CLKC rises | drawn | harmless | 150 | 0 | +2.21 / -0.00 | 0.29 | 1.16 |  |
| one comparator's clock | xcmp.clka | cycle 8 (bit 1), 0.53 ns after CLKC rises (0.32 ns after CLKA rises) | drawn | harmless | 150 | 0 | -0.51 / -0.00 | 0.58 | 1.16 |  |
| one comparator's clock | xcmp.clkb | cycle 9 (bit 0), 0.53 ns after CLKC rises (0.32 ns after CLKB rises) | drawn | harmless | 150 | 0 | +0.57 / +0.00 | 0.58 | 1.16 |  |
| latch output | da | cycle 4 (bit 5), 0.18 ns before the clock edge that reads it (15.44 ns after CLK falls) | drawn | caught | 150 | 0 | -0.19 / -0.00 | 0.29 | 0.58 |  |
| latch output | db | cycle 6 (bit 3), 0.17 ns before the clock edge that reads it (15.46 ns after CLK falls) | drawn | caught | 150 | 0 | -0.22 / -0.00 | 0.29 | 0.58 |  |
| latch's other node | xcmp.qba | cycle 5 (bit 4), 0.17 ns before the clock edge that reads it (15.46 ns after CLK falls) | drawn | caught | 150 | 0 | +0.15 / -0.02 | 0.29 | 0.58 |  |
| latch's other node | xcmp.qbb | cycle 7 (bit 2), 0.18 ns before the clock edge that reads it (15.44 ns after CLK falls) | drawn | caught | 150 | 0 | +0.21 / -0.01 | 0.29 | 0.58 |  |
| clock phase | top_en | cycle 3 (bit 6), 0.08 ns after CLKC rises | pushed | harmless | 150 | 0 | -1.24 / +0.04 | 0.29 | 1.16 |  |
| clock phase | top_enb | cycle 2 (bit 7), 9.37 ns before CLKC rises (0.12 ns after DRV_EN rises) | drawn | harmless | 150 | 0 | +1.46 / -0.03 | 2.32 | 4.64 |  |
| clock phase | in_en | cycle 8 (bit 1), 0.08 ns after CLKC rises | pushed | harmless | 150 | 0 | -0.32 / -0.00 | 1.45 | 5.80 |  |
| clock phase | in_enb | cycle 9 (bit 0), 0.07 ns after CLKC rises | drawn | harmless | 150 | 0 | +0.33 / -0.00 | 3.48 | 6.96 |  |
| clock phase | drv_en | cycle 9 (bit 0), 0.08 ns after CLKC rises | drawn | harmless | 150 | 0 | +0.36 / -0.00 | 0.87 | 3.48 |  |
| clock phase | drv_enb | cycle 8 (bit 1), 0.08 ns after CLKC rises | pushed | harmless | 150 | 0 | -0.39 / -0.00 | 11.60 | 28.41 |  |
| clock phase | clk_int | cycle 5 (bit 4), 0.08 ns after CLKC rises | pushed | unflagged, VALID 1 cycle early | 143 | 7 | +1.40 / n/a | 0.14 | 0.58 |  |

## Top plates and top-switch wells at ss_cold

| Class | Net | Moment | Polarity | Outcome | Code | Error (LSB) | TOPP - TOPN change, peak / left (mV) | n diffusion (um2) | p diffusion (um2) | Well (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| top plate | topp | cycle 2 (bit 7), 0.09 ns after CLKC rises | drawn | unflagged | 154 | 4 | -49.98 / -23.29 | 2.64 | 31.68 |  |
| top plate | topp | cycle 2 (bit 7), 0.85 ns before CLKC rises (10.03 ns after TOP_ENB rises) | pushed | unflagged | 146 | 4 | +50.92 / +24.20 | 2.64 | 31.68 |  |
| top plate | topn | cycle 2 (bit 7), 0.85 ns before CLKC rises (10.03 ns after TOP_ENB rises) | drawn | unflagged | 146 | 4 | +50.07 / +23.69 | 2.64 | 31.68 |  |
| top plate | topn | cycle 2 (bit 7), 0.09 ns after CLKC rises | pushed | unflagged | 154 | 4 | -49.47 / -23.22 | 2.64 | 31.68 |  |
| top switch well | xp.xtop.well | cycle 9 (bit 0), 0.09 ns after CLKC rises | drawn | harmless | 150 | 0 | -5.77 / +0.00 | 0.00 | 3.48 | 228.6 |
| top switch well | xn.xtop.well | cycle 8 (bit 1), 0.09 ns after CLKC rises | drawn | harmless | 150 | 0 | +5.77 / -0.00 | 0.00 | 3.48 | 228.6 |

## Unflagged cross-section

At tt the nets whose strike gave a wrong word with no flag hold 604.8 um2 of diffusion and well:
topp, xp.xtop.well, topn, xn.xtop.well, xp.b7, xp.x7.x0.x0.x0.xsw.well, clk_int. A top plate counts
its own side's top-switch well, because that well couples onto the plate. Counted over every
instance of each of these nets in the macro (all the input switches' wells, for example), on the
assumption that each behaves like the one struck, the cross-section is 2046.4 um2.

At ss_cold, among the nets struck there, 532.8 um2 gave a wrong word with no flag (topp,
xp.xtop.well, topn, xn.xtop.well).

## What UPSET covers

UPSET can only flag a strike that makes the two comparators disagree. At tt it was set for the
strikes into these classes: latch output (da, db); latch's other node (xcmp.qba, xcmp.qbb). These
left the word as it was: top switch well (xp.xtop.well, xn.xtop.well); DAC driver well
(xp.x7.x0.x0.x0.xdrv.well); DAC line (dac6); common mode (vcm); comparator clock (clkc); one
comparator's clock (xcmp.clka, xcmp.clkb); clock phase (top_en, top_enb, in_en, in_enb, drv_en,
drv_enb). These gave a wrong word with UPSET low: top plate (topp, topn); bottom plate (xp.b7);
input switch well (xp.x7.x0.x0.x0.xsw.well); clock phase (clk_int). A word with VALID and UPSET high
is therefore correct for the strikes that UPSET covers, and a word with UPSET low can still be wrong
after a strike into a class of the last list.

## Runs

The runs are those of `make strike-map` at revision 870b95a, each `signoff sim
records/records.toml BENCH --corner CORNER` into its own folder, two at a time on one core each.

| Bench | Corner | Folder | Run time (s) |
|---|---|---|---|
| strike_map_clocks | tt | build/records/strike_map/strike_map_clocks_tt | 439 |
| strike_map_comparators | tt | build/records/strike_map/strike_map_comparators_tt | 376 |
| strike_map_front | tt | build/records/strike_map/strike_map_front_tt | 270 |
| strike_map_plates | ss_cold | build/records/strike_map/strike_map_plates_ss_cold | 366 |
| strike_map_plates | tt | build/records/strike_map/strike_map_plates_tt | 375 |

This file is generated: `make strike-map` writes it through `records/report.py strike_map` from
the runs' post logs.

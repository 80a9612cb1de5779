# Upsets in the controller's registers

Every register of the controller is held in three copies, and each copy loads the vote of the
three copies' next states. The figures below come from the controller-upset bench
(tests/logic/upset_tb.sv), which runs the real-number model with the controller RTL inside, an
ideal parameter file and no noise. It powers the model up, lets it wake, idle and convert four
frames, and flips one bit of one copy 5 ns after an edge, for every bit of every copy after every
edge from the power-down release to the end of the third frame. Frame 1 catches strikes at the
MSB and at bit 3 and takes a repeated disagreement as offset, and frame 2 runs out of spare cycles,
through the model's strike inputs, so the re-decision registers are flipped while they hold
live values. After each flip the run goes on to the end of the next frame and compares CODE,
VALID and UPSET 1 ns and 12 ns after every edge with the unstruck run, and it checks two edges
after the flip that the three copies agree. Power-down resets the model between injections.

The run is that of `make controller-upsets` at revision 4bfb706.

| Figure | Value |
|---|---|
| injections | 14094 |
| frames with a differing CODE, VALID or UPSET (wrong_words) | 0 |
| injections after which the copies still differ two edges later (unrepaired) | 0 |
| looks at which TRACK, CMP_EN or the DAC word differ | 0 |

| Register | Injections | Wrong frames | Unrepaired |
|---|---|---|---|
| sync | 522 | 0 | 0 |
| state | 522 | 0 | 0 |
| wake_count | 1305 | 0 | 0 |
| cycle | 1044 | 0 | 0 |
| pending | 261 | 0 | 0 |
| bit_index | 783 | 0 | 0 |
| mode | 522 | 0 | 0 |
| spares | 783 | 0 | 0 |
| first_da | 261 | 0 | 0 |
| caught | 261 | 0 | 0 |
| failed | 261 | 0 | 0 |
| done | 261 | 0 | 0 |
| track | 261 | 0 | 0 |
| cmp_en | 261 | 0 | 0 |
| dac | 2088 | 0 | 0 |
| dac_n | 2088 | 0 | 0 |
| code | 2088 | 0 | 0 |
| valid | 261 | 0 | 0 |
| upset | 261 | 0 | 0 |

## Two copies in one cycle

The vote can't mend two copies of one bit flipped in the same cycle, as by one ion track across two
neighbouring copies. The bench flips copies 0 and 1 of a few registers once each and runs the
scenario to its end. A close is listed where CODE, VALID or UPSET differ from the unstruck run,
with the unstruck values after "for".

| Register bit | Flipped | Closes that differ | Looks with differing pins | Copies two edges later |
|---|---|---|---|---|
| state[1] | wake-up, edge 10 after the release | every close as unstruck | 58 | agree |
| wake_count[4] | wake-up, edge 20 after the release | frame 1 CODE 0 VALID 0 UPSET 0 for CODE 130 VALID 1 UPSET 1; frame 3 CODE 77 VALID 0 UPSET 1 for CODE 45 VALID 1 UPSET 0; frame 4 CODE 45 VALID 0 UPSET 0 for CODE 200 VALID 1 UPSET 0 | 62 | agree |
| mode[0] | frame 1, cycle 2 | every close as unstruck | 0 | agree |
| first_da[0] | frame 1, cycle 8 | every close as unstruck | 0 | agree |
| spares[0] | frame 1, cycle 5 | every close as unstruck | 0 | agree |
| spares[2] | frame 2, cycle 10 | every close as unstruck | 0 | agree |
| failed[0] | frame 2, cycle 14 | every close as unstruck | 0 | agree |
| bit_index[0] | frame 3, cycle 4 | frame 3 CODE 48 VALID 1 UPSET 0 for CODE 45 VALID 1 UPSET 0 | 32 | agree |
| cycle[3] | frame 3, cycle 2 | frame 3 CODE 130 VALID 0 UPSET 1 for CODE 45 VALID 1 UPSET 0; frame 4 CODE 45 VALID 0 UPSET 0 for CODE 200 VALID 1 UPSET 0 | 20 | agree |
| dac[6] | frame 3, cycle 5 | frame 3 CODE 96 VALID 1 UPSET 0 for CODE 45 VALID 1 UPSET 0 | 32 | agree |
| code[7] | frame 3, cycle 3 | every close as unstruck | 25 | agree |
| valid[0] | frame 4, cycle 0 | every close as unstruck | 1 | agree |

This file is written by records/report.py from the bench's log.

* liftcolumn conversion of the three conv levels in 30-count windows, the second in digital auto-zero

* The conversion testbench with each window starting 18 steps before its level's ideal trip,
* which holds the four counts of latency, so each conversion takes 93 clocks instead of 191.
* The middle level runs in digital auto-zero with its reference window from count 19 over
* 16 counts. At tt its code of 516 against the base mode's 511 puts the reference decision
* on count 11, 8 counts into the window.
.include $ROOT/benches/conv.sp
.param window=30 ahead=18
.param start1={ceil(1023 - ramp_last - level1) - ahead}
.param start2={ceil(1023 - ramp_last - level2) - ahead}
.param start3={ceil(1023 - ramp_last - level3) - ahead}
.param span={seq_conv+window+8}
.param daz2=1 ref_first=19 ref_len=16

* The reset lifts at 2.5 clocks, so the first start is taken on clock 3.
.param n1=3

.meas tran start_1 param={start1}
.meas tran start_2 param={start2}
.meas tran start_3 param={start3}
.meas tran window_len param={window}
.meas tran reference_first param={ref_first}
.meas tran reference_len param={ref_len}

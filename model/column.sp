* liftcolumn conversion of the three conv levels in 48-count windows

* The conversion testbench with each window starting 24 steps before its level's
* ideal trip, which holds the four counts of latency, so each conversion takes 91
* clocks instead of 179.
.include $ROOT/benches/conv.sp
.param window=40
.param start1={ceil(1008 - level1) - 24}
.param start2={ceil(1008 - level2) - 24}
.param start3={ceil(1008 - level3) - 24}
.param span={seq_conv+window+8}
.param n1=4 n2={n1+span} n3={n2+span} nend={n3+span}
.meas tran start_1 param={start1}
.meas tran start_2 param={start2}
.meas tran start_3 param={start3}
.meas tran window_len param={window}

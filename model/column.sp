* liftcolumn conversion of the three conv levels in 48-count windows

* The conversion testbench with each window starting 24 steps before its level's
* ideal trip, so each conversion takes 120 clocks instead of 210.
.include $ROOT/benches/conv.sp
.param window=48
.param start1={ceil(1008 - level1) - 24}
.param start2={ceil(1008 - level2) - 24}
.param start3={ceil(1008 - level3) - 24}
.param n1=10 n2=130 n3=250 nend=370
.meas tran start_1 param={start1}
.meas tran start_2 param={start2}
.meas tran start_3 param={start3}
.meas tran window_len param={window}

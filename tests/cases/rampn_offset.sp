* liftcolumn dark trip against rampn's distance from the pixel's reset level

* The offset testbench with rampn moved by dramp. The trip must not move by more
* than 0.05 mV between dramp = 0, +-5 and +-30 mV, because both top plates open
* with the preamplifier balanced. The ramp steps 1/32 LSB (0.024 mV) so that
* 0.05 mV is two steps, from 20 steps below the ideal trip up over 96 clocks,
* which holds the column's latency of under 1 LSB at tt and ss_cold with room
* below it.
.include $ROOT/benches/offset.sp
.param dramp=0
.param fine={lsb/32} zero=1003 window=96
.param nend={n1+seq_conv+window+8}

* liftcolumn dark trip against rampn's distance from the pixel's reset level

* The offset testbench with rampn moved by dramp. The trip must not move by more
* than 0.05 mV between dramp = 0, +-5 and +-30 mV, because both top plates open
* with the preamplifier balanced.
.include $ROOT/benches/offset.sp
.param dramp=0

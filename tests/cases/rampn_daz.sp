* liftcolumn dark trip in digital auto-zero against rampn's distance from the reset level

* The digital auto-zero offset testbench with rampn moved by dramp. Both bottom plates
* return to col at the reset level after the reference conversion, so azp opens on a
* balanced preamplifier and neither the reference trip nor the residual after the
* subtraction may move by more than 0.05 mV between dramp = 0, +-5 and +-30 mV. The
* ramp steps 0.024 mV a clock, which is 1/32 LSB at gain 1 and 1/8 LSB at gain 4. The
* column does not see the ramp generator's full scale, only this step, so the one run
* is the case at both gains. Both windows take the 63 counts that ref_len allows, from
* 20 steps below the ideal trip.
.include $ROOT/benches/offset_daz.sp
.param dramp=0
.param fine={lsb/32} zero=43 window=63
.param ref_first=63 ref_len=63

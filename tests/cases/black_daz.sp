* liftcolumn black pixel and a pixel above its reset level in digital auto-zero

* The black case in digital auto-zero at gain 1: a black pixel, a pixel 5 mV above its
* reset level and the 40.5 LSB level, all in the top window, rampn at the reset level.
* The subtraction keeps a pedestal of 16 counts, so both dark codes must be above 0
* (16 and 9 ideally) and about 6 apart, where a plain difference of counts would give
* a negative code, stored as a code near white.
.include $ROOT/benches/conv.sp
.param dramp=0
.param daz1=1 daz2=1 daz3=1
.param level1=0 start1=896
.param level2=-6.4 start2=896
.param level3=40.5 start3=896

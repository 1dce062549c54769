* liftcolumn conversion of three pixel levels in digital auto-zero, gain 4

* The ramp spans 0.2 V and ends 31 LSB past rampn, so the ideal trip steps
* ceil(992 - level) lie 32 to 56 steps inside the base windows. rampn stays 20 mV
* above reset, which is about 100 LSB at this gain.
.include $ROOT/benches/conv.sp
.param gain=4
.param daz1=1 daz2=1 daz3=1

* REFERENCE WINDOW
* The refwin testbench's reference trips at gain 4 (tt nominal, tt and ff_hot with three
* mismatch samples each) lay 1 to 8 counts past the ramp's zero, 4.9 on average, with a
* sigma of 2.8 counts (0.55 mV). Counts 38 down to 14 take a decision without a flag, 12
* either side of count 26, which holds four sigma and the 0.3-count difference between
* the tt and ff_hot means.
.param ref_first=39 ref_len=26

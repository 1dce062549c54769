* liftcolumn conversion of three pixel levels in digital auto-zero, gain 2

* The ramp spans 0.4 V and ends 31 LSB past rampn, so the ideal trip steps
* ceil(992 - level) lie 32 to 56 steps inside the base windows.
.include $ROOT/benches/conv.sp
.param gain=2
.param daz1=1 daz2=1 daz3=1

* REFERENCE WINDOW
* The refwin testbench's reference trips at gain 2 (tt and ff_hot, three mismatch samples
* each) lay 2 to 6 counts past the ramp's zero, 4.0 on average, with a sigma of about 1.4
* counts. Counts 36 down to 18 take a decision without a flag, 9 either side of count 27.
.param ref_first=37 ref_len=20

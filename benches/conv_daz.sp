* liftcolumn conversion of three pixel levels in digital auto-zero, gain 1

* The conversion testbench with a reference conversion ahead of every pixel. The base
* windows hold each ideal trip step ceil(1008 - level) 48 to 72 steps in.
.include $ROOT/benches/conv.sp
.param daz1=1 daz2=1 daz3=1

* REFERENCE WINDOW
* The refwin testbench's reference trips at gain 1 (tt nominal, tt and ff_hot with three
* mismatch samples each) lay 2 to 4 counts past the ramp's zero, 3.6 on average, with a
* sigma of about 0.8 counts. Counts 20 down to 2 take a decision without a flag, 9 either
* side of count 11.
.param ref_first=21 ref_len=20

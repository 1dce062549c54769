* liftcolumn black pixel and a pixel above its reset level, rampn at reset

* The conversion testbench with rampn exactly at the reset level, a black pixel,
* a pixel 5 mV above its reset level and the 40.5 LSB level, all in the top
* window. Both dark codes must be above 0 and about 6 apart.
.include $ROOT/benches/conv.sp
.param dramp=0
.param level1=0 start1=896
.param level2=-6.4 start2=896
.param level3=40.5 start3=896

* Constant window inputs of the sequencer, as logic levels on vddd.

.subckt lc_bench_window ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 vddd vss params: start=0 length=1024
.func bit(x, n) {floor(x/pwr(2, n)) - 2*floor(x/pwr(2, n + 1))}
bws0 ws0 vss v={v(vddd, vss)*bit(start, 0)}
bws1 ws1 vss v={v(vddd, vss)*bit(start, 1)}
bws2 ws2 vss v={v(vddd, vss)*bit(start, 2)}
bws3 ws3 vss v={v(vddd, vss)*bit(start, 3)}
bws4 ws4 vss v={v(vddd, vss)*bit(start, 4)}
bws5 ws5 vss v={v(vddd, vss)*bit(start, 5)}
bws6 ws6 vss v={v(vddd, vss)*bit(start, 6)}
bws7 ws7 vss v={v(vddd, vss)*bit(start, 7)}
bws8 ws8 vss v={v(vddd, vss)*bit(start, 8)}
bws9 ws9 vss v={v(vddd, vss)*bit(start, 9)}
bwl0 wl0 vss v={v(vddd, vss)*bit(length, 0)}
bwl1 wl1 vss v={v(vddd, vss)*bit(length, 1)}
bwl2 wl2 vss v={v(vddd, vss)*bit(length, 2)}
bwl3 wl3 vss v={v(vddd, vss)*bit(length, 3)}
bwl4 wl4 vss v={v(vddd, vss)*bit(length, 4)}
bwl5 wl5 vss v={v(vddd, vss)*bit(length, 5)}
bwl6 wl6 vss v={v(vddd, vss)*bit(length, 6)}
bwl7 wl7 vss v={v(vddd, vss)*bit(length, 7)}
bwl8 wl8 vss v={v(vddd, vss)*bit(length, 8)}
bwl9 wl9 vss v={v(vddd, vss)*bit(length, 9)}
bwl10 wl10 vss v={v(vddd, vss)*bit(length, 10)}
.ends lc_bench_window

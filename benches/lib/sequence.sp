* Phase clocks of lc_seq's defaults, counted from the start edge, for the decks' pixel and window timing.

.param seq_azo=16 seq_azn=17 seq_rs=18
.param seq_tx=19 seq_tx_end=23
.param seq_azp=39 seq_ss=40 seq_ramp=41
.param seq_conv=55 seq_tail=4

* DIGITAL AUTO-ZERO
* The reference conversion starts as azn opens: the ramps reach the plates two clocks later
* and the reference window begins after the 14-clock compare phase. Every phase from rs's
* opening on comes seq_daz(ref_len) clocks later than in the base mode.
.param seq_ref_ramp={seq_azn+2} seq_ref_conv={seq_azn+16}
.func seq_daz(len) {23+len}

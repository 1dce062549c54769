* Phase clocks of lc_seq's defaults, counted from the start edge, for the decks' pixel and window timing.

.param seq_azo=16 seq_azn=17 seq_rs=18
.param seq_tx=19 seq_tx_end=23
.param seq_azp=39 seq_ss=40 seq_ramp=41
.param seq_conv=55 seq_tail=4

.subckt liftcolumn col rampp rampn vcm ibias clk rs ss rr sr azp azn azo conv cmp vddd vdd vss

* CONTROL BUFFERS
xbrs rs_l rs vddd vss sg13g2_buf_2
xbss ss_l ss vddd vss sg13g2_buf_2
xbrr rr_l rr vddd vss sg13g2_buf_2
xbsr sr_l sr vddd vss sg13g2_buf_2
xbazp azp_l azp vddd vss sg13g2_buf_2
xbazn azn_l azn vddd vss sg13g2_buf_2
xbazo azo_l azo vddd vss sg13g2_buf_2
xbconv conv_l conv vddd vss sg13g2_buf_2
xbclk clk_l clk vddd vss sg13g2_buf_2
xbcmp cmp cmp_l vddd vss sg13g2_buf_2
xbcmpb cmpb_o cmpb_l vddd vss sg13g2_buf_2     ; dummy, keeps the latch's outputs loaded alike

* BLOCKS
xsample col rampp rampn vcm inp inn rs_l ss_l rr_l sr_l azp_l azn_l vdd vss lc_sample
xcore inp inn in2p in2n vcmo vbn vbc vb2 azo_l vdd vss lc_core
xgain2 in2p in2n o2p o2n vbn2 vb3 azo_l vdd vss lc_gain2
xlatch o2p o2n clk_l conv_l cmp_l cmpb_l vdd vss lc_latch
xbias ibias vbn vbc vbn2 vcmo vb2 vb3 vdd vss lc_bias

* WIRE LOADS
* Estimated for a 10 um column about 150 um tall. Control lines run the full height.
* in2p and in2n end inside the drawn core, whose extraction carries their wiring.
xwrs rs_l vss cparasitic c=15f
xwss ss_l vss cparasitic c=15f
xwrr rr_l vss cparasitic c=15f
xwsr sr_l vss cparasitic c=15f
xwazp azp_l vss cparasitic c=15f
xwazn azn_l vss cparasitic c=15f
xwazo azo_l vss cparasitic c=15f
xwconv conv_l vss cparasitic c=15f
xwclk clk_l vss cparasitic c=20f
xwcmp cmp_l vss cparasitic c=3f
xwcmpb cmpb_l vss cparasitic c=3f
xwcmpo cmpb_o vss cparasitic c=3f
xwinp inp vss cparasitic c=3f            ; top plate to pair, kept short and matched
xwinn inn vss cparasitic c=3f
xwo2p o2p vss cparasitic c=3f
xwo2n o2n vss cparasitic c=3f
xwvbn vbn vss cparasitic c=10f
xwvbc vbc vss cparasitic c=10f
xwvbn2 vbn2 vss cparasitic c=10f
xwvcmo vcmo vss cparasitic c=10f
xwvb2 vb2 vss cparasitic c=10f
xwvb3 vb3 vss cparasitic c=10f
.ends liftcolumn

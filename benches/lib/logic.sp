.subckt lc_bench_logic_modes clk rst_n start cmp
+ win_start0 win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9
+ win_len0 win_len1 win_len2 win_len3 win_len4 win_len5 win_len6 win_len7 win_len8 win_len9 win_len10
+ daz ref_first0 ref_first1 ref_first2 ref_first3 ref_first4 ref_first5
+ ref_len0 ref_len1 ref_len2 ref_len3 ref_len4 ref_len5
+ rs ss rr sr azp azn azo tx conv valid flag
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ vddd vss

* INPUT BRIDGES
* Thresholds follow the vddd parameter, not the vddd node, because a bridge level is a constant.
a_inputs [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss)
+ %vd(win_start9 vss) %vd(win_start8 vss) %vd(win_start7 vss) %vd(win_start6 vss) %vd(win_start5 vss)
+ %vd(win_start4 vss) %vd(win_start3 vss) %vd(win_start2 vss) %vd(win_start1 vss) %vd(win_start0 vss)
+ %vd(win_len10 vss) %vd(win_len9 vss) %vd(win_len8 vss) %vd(win_len7 vss) %vd(win_len6 vss) %vd(win_len5 vss)
+ %vd(win_len4 vss) %vd(win_len3 vss) %vd(win_len2 vss) %vd(win_len1 vss) %vd(win_len0 vss)
+ %vd(daz vss) %vd(ref_first5 vss) %vd(ref_first4 vss) %vd(ref_first3 vss) %vd(ref_first2 vss)
+ %vd(ref_first1 vss) %vd(ref_first0 vss) %vd(ref_len5 vss) %vd(ref_len4 vss) %vd(ref_len3 vss)
+ %vd(ref_len2 vss) %vd(ref_len1 vss) %vd(ref_len0 vss)]
+ [d_clk d_rst_n d_start d_cmp
+ d_ws9 d_ws8 d_ws7 d_ws6 d_ws5 d_ws4 d_ws3 d_ws2 d_ws1 d_ws0
+ d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0
+ d_daz d_rf5 d_rf4 d_rf3 d_rf2 d_rf1 d_rf0 d_rl5 d_rl4 d_rl3 d_rl2 d_rl1 d_rl0] lc_logic_in
.model lc_logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* LOGIC
* Nets are listed from the most significant bit of each vector down, mode before stimulus
* as the shim orders them.
a_logic [d_daz d_rf5 d_rf4 d_rf3 d_rf2 d_rf1 d_rf0 d_rl5 d_rl4 d_rl3 d_rl2 d_rl1 d_rl0
+ d_clk d_rst_n d_start d_cmp
+ d_ws9 d_ws8 d_ws7 d_ws6 d_ws5 d_ws4 d_ws3 d_ws2 d_ws1 d_ws0
+ d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0]
+ [d_rs d_ss d_rr d_sr d_azp d_azn d_azo d_tx d_conv d_valid d_flag
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cnt9 d_cnt8 d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0] lc_logic_sim
.model lc_logic_sim d_cosim(simulation="$ROOT/build/rtl/lc_logic.so" delay=50p)

* OUTPUT BRIDGES
a_outputs [d_rs d_ss d_rr d_sr d_azp d_azn d_azo d_tx d_conv d_valid d_flag
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_cnt9 d_cnt8 d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0]
+ [%vd(rs_q vss) %vd(ss_q vss) %vd(rr vss) %vd(sr vss) %vd(azp_q vss) %vd(azn_q vss) %vd(azo_q vss)
+ %vd(tx vss) %vd(conv vss) %vd(valid vss) %vd(flag vss)
+ %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss)
+ %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(cnt9 vss) %vd(cnt8 vss) %vd(cnt7 vss) %vd(cnt6 vss) %vd(cnt5 vss)
+ %vd(cnt4 vss) %vd(cnt3 vss) %vd(cnt2 vss) %vd(cnt1 vss) %vd(cnt0 vss)] lc_logic_out
.model lc_logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* POWER-UP STATE
* d_cosim gives 0 on every output in the operating point, before the reset it
* holds is evaluated, which would open every switch and leave the top plates
* with no DC path. The auto-zero lines are held high for the first 2 ns, as the
* logic's asynchronous reset holds them in silicon.
vpowerup powerup vss pwl(0 {vddd} 2n {vddd} 2.1n 0)
brs rs vss v={max(v(rs_q, vss), v(powerup, vss))}
bss ss vss v={max(v(ss_q, vss), v(powerup, vss))}
bazp azp vss v={max(v(azp_q, vss), v(powerup, vss))}
bazn azn vss v={max(v(azn_q, vss), v(powerup, vss))}
bazo azo vss v={max(v(azo_q, vss), v(powerup, vss))}

.ends lc_bench_logic_modes

* BASE MODE
* The digital auto-zero inputs held low, for the testbenches of the base mode.
.subckt lc_bench_logic clk rst_n start cmp
+ win_start0 win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9
+ win_len0 win_len1 win_len2 win_len3 win_len4 win_len5 win_len6 win_len7 win_len8 win_len9 win_len10
+ rs ss rr sr azp azn azo tx conv valid
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ vddd vss
xmodes clk rst_n start cmp
+ win_start0 win_start1 win_start2 win_start3 win_start4 win_start5 win_start6 win_start7 win_start8 win_start9
+ win_len0 win_len1 win_len2 win_len3 win_len4 win_len5 win_len6 win_len7 win_len8 win_len9 win_len10
+ vss vss vss vss vss vss vss vss vss vss vss vss vss
+ rs ss rr sr azp azn azo tx conv valid flag
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ vddd vss lc_bench_logic_modes
.ends lc_bench_logic

.subckt lc_core_array3 inp_0 inn_0 in2p_0 in2n_0 vcmo_0 vbn_0 vbc_0 vb2_0 azo_0 vdd_0 vss
+ inp_1 inn_1 in2p_1 in2n_1 vcmo_1 vbn_1 vbc_1 vb2_1 azo_1 vdd_1
+ inp_2 inn_2 in2p_2 in2n_2 vcmo_2 vbn_2 vbc_2 vb2_2 azo_2 vdd_2
xcol0 inp_0 inn_0 in2p_0 in2n_0 vcmo_0 vbn_0 vbc_0 vb2_0 azo_0 vdd_0 vss lc_core
xcol1 inp_1 inn_1 in2p_1 in2n_1 vcmo_1 vbn_1 vbc_1 vb2_1 azo_1 vdd_1 vss lc_core
xcol2 inp_2 inn_2 in2p_2 in2n_2 vcmo_2 vbn_2 vbc_2 vb2_2 azo_2 vdd_2 vss lc_core
.ends lc_core_array3

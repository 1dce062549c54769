.subckt lc_core inp inn in2p in2n vcmo vbn vbc vb2 azo vdd vss
xpre inp inn outp outn tail vcmo vbn vbc vdd vss lc_preamp
xaz outp outn in2p in2n vb2 azo vdd vss lc_az
.ends lc_core

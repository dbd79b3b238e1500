* PTAT core

* R1 sits in gain_string, so that it is the same rppd as the string; vb and vq2 reach it.
.subckt ptat_core vdd vss en pd en_b pd_b va vb vq2 top ib
xnpn va vq2 vss ptat_npn_array
xmirror vdd vss pg va vb top ib nb pb ptat_mirror
xpair vdd vss va vb tail o1 error_amp_pair
xamp vdd vss tail o1 pg pb error_amp
xstartup vdd vss en pd en_b pd_b pg pb nb o1 ptat_startup
.ends ptat_core

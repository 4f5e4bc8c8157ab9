* next stages of the ring as rajtik_pll places them, for benches that drive them from the ring

.subckt feedback_load P0 N0 VDD VSS
xd2s VDD VSS P0 N0 ckd d2s
xwld2s P0 N0 ckd VSS wl_d2s
xdiv VDD VSS ckd q2 q2b div2
xwldiv ckd q2 q2b VSS wl_div2
.ends

.subckt output_load P2 N2 VDD VSS
xobuf VDD VSS P2 N2 ckp ckn obuf
xwlobuf P2 N2 ckp ckn VSS wl_obuf
xlanep lanep ckp VDD VSS sg13g2_inv_16
xlanen lanen ckn VDD VSS sg13g2_inv_16
clanep ckp VSS 50f
clanen ckn VSS 50f
.ends

.subckt bias vbn vb_rf vb_lo vbu vdd vss
r1 vbn vss 1k
r2 vb_rf vss 1k
r3 vb_lo vss 1k
r4 vbu vss 1k
.ends bias

.subckt balpfm_oneshot trip gap blank init vbp hold rst_b cnt vdd vss
C0 hold vss 2f
C1 trip vss 0.5f
C2 rst_b vss 0.25f
C3 vbp vss 0.5f
C4 cnt vss 0.25f
.ends

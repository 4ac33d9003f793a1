* core with two leaves joined by integ and hold
.subckt balpfm_core pd pc vdd vss
C0 integ vss 10f
C1 integ hold 2e-15
C2 hold vss 5.5f
C3 pd vss 1f
C4 pc vss 1.5f
C5 rst_b vss 1f
C6 trip vss 2f
C7 vbp vss 1.5f
C8 cnt vss 1f
.ends

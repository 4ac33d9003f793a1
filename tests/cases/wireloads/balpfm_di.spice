.subckt balpfm_di pd pc integ vbdi hold cal vdd vss
C0 integ vss 3f
C1 hold vss 1f
C2 pd vss 0.5f
C3 pc vss 0.5f
.ends

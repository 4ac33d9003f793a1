* counter
.subckt balpfm_counter cnt clr vdd vss
C0 cnt vss 0.5f
.ends

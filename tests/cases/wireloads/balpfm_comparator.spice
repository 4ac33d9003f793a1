.subckt balpfm_comparator inp inn trip vdd vss
C0 inn vss 1f
C1 trip vss 0.5f
.ends

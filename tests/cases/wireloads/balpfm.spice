* channel with the core, calibration source and counter joined
.subckt balpfm iref vdd vss
C0 pc vss 6f
C1 pc vbp 1e-15
C2 vbp vss 3.5f
C3 cnt vss 2f
.ends

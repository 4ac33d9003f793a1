* calibration source
.subckt balpfm_calsrc iref pc vbp vdd vss
C0 pc vss 2f
C1 vbp vss 1f
.ends

.subckt balpfm_capbank integ vrst rst_b trim0 trim1 trim2 trim3 trim4 vdd vss
C0 integ vss 4f
C1 rst_b vss 0.25f
.ends

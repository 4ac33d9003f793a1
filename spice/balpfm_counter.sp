* ============================================================================
* balpfm_counter.sp: 5-bit saturating reset counter, hd cells
* ============================================================================
*
* A ripple counter: only the bits that change are clocked, and it settles
* within a few nanoseconds, long before the read 500 ns into the gap. The
* first stage's clock is gated off at 31. The gate closes while the pulse
* that reached 31 is still high, which the rising-edge first stage ignores.

.subckt balpfm_counter cnt clr count0 count1 count2 count3 count4 vdd vss

* clear
xclr    clr vss vss vdd vdd clr_b                                  sky130_fd_sc_hd__inv_1

* hold at 31
xfull4  count0 count1 count2 count3 vss vss vdd vdd low4           sky130_fd_sc_hd__and4_1
xfull   low4 count4 vss vss vdd vdd enable                         sky130_fd_sc_hd__nand2_1
xgate   cnt enable vss vss vdd vdd clock0                          sky130_fd_sc_hd__and2_1

* toggle inputs
xn0     count0 vss vss vdd vdd next0                               sky130_fd_sc_hd__inv_1
xn1     count1 vss vss vdd vdd next1                               sky130_fd_sc_hd__inv_1
xn2     count2 vss vss vdd vdd next2                               sky130_fd_sc_hd__inv_1
xn3     count3 vss vss vdd vdd next3                               sky130_fd_sc_hd__inv_1
xn4     count4 vss vss vdd vdd next4                               sky130_fd_sc_hd__inv_1

* stages: the first on the rising edge of cnt, the others on the fall of
* the bit below
xq0     clock0 next0 clr_b vss vss vdd vdd count0                  sky130_fd_sc_hd__dfrtp_1
xq1     count0 next1 clr_b vss vss vdd vdd count1                  sky130_fd_sc_hd__dfrtn_1
xq2     count1 next2 clr_b vss vss vdd vdd count2                  sky130_fd_sc_hd__dfrtn_1
xq3     count2 next3 clr_b vss vss vdd vdd count3                  sky130_fd_sc_hd__dfrtn_1
xq4     count3 next4 clr_b vss vss vdd vdd count4                  sky130_fd_sc_hd__dfrtn_1

.ends balpfm_counter

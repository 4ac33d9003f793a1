* ============================================================================
* balpfm.sp: converter channel, core with calibration source and counter
* ============================================================================
*
* Capacitors named cw* are estimated wire loads. The LVS netlist drops every
* element whose name starts with cw.

.subckt balpfm pd vrst vth vbdi iref gap blank clr cal init
+ trim0 trim1 trim2 trim3 trim4 count0 count1 count2 count3 count4 vdd vss

xcore    pd pc vbp vrst vth vbdi gap blank cal init
+        trim0 trim1 trim2 trim3 trim4 cnt vdd vss                  balpfm_core
xcal     iref pc vbp vdd vss                                        balpfm_calsrc
xcount   cnt clr count0 count1 count2 count3 count4 vdd vss         balpfm_counter

* wire loads, calibration source placed beside the core
cwpc     pc     vss  10f
cwvbp    vbp    vss  10f
cwcnt    cnt    vss  5f

.ends balpfm

* ============================================================================
* balpfm.sp: converter channel, core with calibration source and counter
* ============================================================================
*
* Capacitors named cw* are the wiring between the blocks, taken from the
* channel's extraction by make wireloads. The LVS netlist drops every
* element whose name starts with cw.

.subckt balpfm pd vrst vth vbdi iref gap blank clr cal init
+ trim0 trim1 trim2 trim3 trim4 count0 count1 count2 count3 count4 vdd vss

xcore    pd pc vbp vrst vth vbdi gap blank cal init
+        trim0 trim1 trim2 trim3 trim4 cnt vdd vss                  balpfm_core
xcal     iref pc vbp vdd vss                                        balpfm_calsrc
xcount   cnt clr count0 count1 count2 count3 count4 vdd vss         balpfm_counter

* wire loads from the channel's extraction (make wireloads)
cwpc     pc     vss  3.1f
cwvbp    vbp    vss  18.4f
cwcnt    cnt    vss  2.4f

.ends balpfm

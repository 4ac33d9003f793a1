* ============================================================================
* balpfm_core.sp: drawn core of the converter channel
* ============================================================================
*
* Capacitors named cw* are wire loads. The LVS netlist drops every element
* whose name starts with cw.

.subckt balpfm_core pd pc vbp vrst vth vbdi gap blank cal init
+ trim0 trim1 trim2 trim3 trim4 cnt vdd vss

xdi      pd pc integ vbdi hold cal vdd vss                          balpfm_di
xcap     integ vrst rst_b trim0 trim1 trim2 trim3 trim4 vdd vss     balpfm_capbank
xcmp     vth integ trip vdd vss                                     balpfm_comparator
xos      trip gap blank init vbp hold rst_b cnt vdd vss             balpfm_oneshot

* Wiring between the leaves, from the drawn core's extraction less each
* leaf's own (make wireloads)
cwinteg  integ  vss  3.7f
cwhold   hold   vss  4.8f
cwrst    rst_b  vss  5.6f
cwtrip   trip   vss  2.5f
cwpd     pd     vss  0.6f
cwpc     pc     vss  0.8f
cwvbp    vbp    vss  1.2f
cwcnt    cnt    vss  0.9f

.ends balpfm_core

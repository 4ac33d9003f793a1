* ============================================================================
* balpfm_core.sp: drawn core of the converter channel
* ============================================================================
*
* Capacitors named cw* are estimated wire loads. The LVS netlist drops every
* element whose name starts with cw.

.subckt balpfm_core pd pc vbp vrst vth vbdi gap blank cal init
+ trim0 trim1 trim2 trim3 trim4 cnt vdd vss

xdi      pd pc integ vbdi hold cal vdd vss                          balpfm_di
xcap     integ vrst rst_b trim0 trim1 trim2 trim3 trim4 vdd vss     balpfm_capbank
xcmp     vth integ trip vdd vss                                     balpfm_comparator
xos      trip gap blank init vbp hold rst_b cnt vdd vss             balpfm_oneshot

* wire loads
cwinteg  integ  vss  6f
cwhold   hold   vss  3f
cwrst    rst_b  vss  3f
cwtrip   trip   vss  2f
cwpd     pd     vss  2f
cwpc     pc     vss  2f

.ends balpfm_core

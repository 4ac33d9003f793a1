balpfm offset: comparator switching level against vth, one mismatch sample
* ============================================================================
* offset.sp: comparator input offset on a slow ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vth      vth_s    0        0.75
Rth      vth_s    vth      10k

* ----------------------------------------------------------------------------
* integ falls through vth at 0.01 mV/ns, so the comparator's lag moves the
* level by about the same small amount in every sample
* ----------------------------------------------------------------------------
Vramp    ramp     0        pwl(0 0.80 300n 0.77 3.3u 0.73)
Rramp    ramp     integ    1k
Cinteg   integ    0        400f

* comparator with the one-shot trigger gates and wire as its load
xcmp     vth integ trip vdd 0                                       balpfm_comparator
Ctrip    trip     0        5f

.tran 1n 3.3u

* ----------------------------------------------------------------------------
* Level of integ at which trip rises, against vth
* ----------------------------------------------------------------------------
.meas tran vswitch find v(integ) when v(trip)='vdd/2' rise=1
.meas tran vref    find v(vth)   when v(trip)='vdd/2' rise=1
.meas tran offset_mv param='(vswitch - vref)*1e3'

.end

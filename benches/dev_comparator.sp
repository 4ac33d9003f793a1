* balpfm_comparator testbench
* ==========================================================================
* dev_comparator.sp
* Crossing delay, offset, load on inn and start-up
* ==========================================================================
* ss_cold and ff_hot take a copy of the ss or ff section with high or low passives
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/balpfm_comparator.spice

.param vsup = 1.8
.temp 27
.option seed = 1

* --------------------------------------------------------------------------
* References
* --------------------------------------------------------------------------
Vth       vthsrc    0         0.75
Vhalf     half      0         {vsup/2}

* --------------------------------------------------------------------------
* Crossing at 0.5 mV/ns, then recovery from a step to 1.05 V
* --------------------------------------------------------------------------
Vddr      vddr      0         {vsup}
Rthr      vthsrc    inpr      10k
Vramp     rampsrc   0         pwl(0 1.05 20n 0.9 300n 0.9 620n 0.74 800n 0.74 810n 1.05 1000n 1.05)
Rramp     rampsrc   innr      1k
Cramp     innr      0         400f
Vpin      innr      innrpin   0
Ctripr    tripr     0         5f
Xramp     inpr innrpin tripr vddr 0 balpfm_comparator

* --------------------------------------------------------------------------
* Slowest ramp, 0.005 mV/ns
* --------------------------------------------------------------------------
Vdds      vdds      0         {vsup}
Rths      vthsrc    inps      10k
Vslow     slowsrc   0         pwl(0 0.9 20n 0.754 1020n 0.749 1620n 0.746)
Rslow     slowsrc   inns      1k
Cslow     inns      0         400f
Ctrips    trips     0         5f
Xslow     inps inns trips vdds 0 balpfm_comparator

* --------------------------------------------------------------------------
* Start-up with vdd ramped over 10 us, inn idle and inn at threshold
* --------------------------------------------------------------------------
Vddu      vddu      0         pwl(0 0 10u {vsup})
Vidle     idlesrc   0         0.9
Rthu      vthsrc    inpu      10k
Ru        idlesrc   innu      1k
Cu        innu      0         400f
Ctripu    tripu     0         5f
Xup       inpu innu tripu vddu 0 balpfm_comparator

Vddb      vddb      0         pwl(0 0 10u {vsup})
Rthb      vthsrc    inpb      10k
Rb        vthsrc    innb      1k
Cb        innb      0         400f
Ctripb    tripb     0         5f
Xupbal    inpb innb tripb vddb 0 balpfm_comparator

* --------------------------------------------------------------------------
* Offset samples at 0.01 mV/ns, twelve copies that differ only under tt_mm
* --------------------------------------------------------------------------
Vddm      vddm      0         {vsup}
Vmc       mcsrc     0         pwl(0 0.9 100n 0.762 2u 0.762 4.4u 0.738)

Rthm1     vthsrc    inpm1     10k
Rm1       mcsrc     innm1     1k
Cm1       innm1     0         400f
Ctripm1   tripm1    0         5f
Xmc1      inpm1 innm1 tripm1 vddm 0 balpfm_comparator

Rthm2     vthsrc    inpm2     10k
Rm2       mcsrc     innm2     1k
Cm2       innm2     0         400f
Ctripm2   tripm2    0         5f
Xmc2      inpm2 innm2 tripm2 vddm 0 balpfm_comparator

Rthm3     vthsrc    inpm3     10k
Rm3       mcsrc     innm3     1k
Cm3       innm3     0         400f
Ctripm3   tripm3    0         5f
Xmc3      inpm3 innm3 tripm3 vddm 0 balpfm_comparator

Rthm4     vthsrc    inpm4     10k
Rm4       mcsrc     innm4     1k
Cm4       innm4     0         400f
Ctripm4   tripm4    0         5f
Xmc4      inpm4 innm4 tripm4 vddm 0 balpfm_comparator

Rthm5     vthsrc    inpm5     10k
Rm5       mcsrc     innm5     1k
Cm5       innm5     0         400f
Ctripm5   tripm5    0         5f
Xmc5      inpm5 innm5 tripm5 vddm 0 balpfm_comparator

Rthm6     vthsrc    inpm6     10k
Rm6       mcsrc     innm6     1k
Cm6       innm6     0         400f
Ctripm6   tripm6    0         5f
Xmc6      inpm6 innm6 tripm6 vddm 0 balpfm_comparator

Rthm7     vthsrc    inpm7     10k
Rm7       mcsrc     innm7     1k
Cm7       innm7     0         400f
Ctripm7   tripm7    0         5f
Xmc7      inpm7 innm7 tripm7 vddm 0 balpfm_comparator

Rthm8     vthsrc    inpm8     10k
Rm8       mcsrc     innm8     1k
Cm8       innm8     0         400f
Ctripm8   tripm8    0         5f
Xmc8      inpm8 innm8 tripm8 vddm 0 balpfm_comparator

Rthm9     vthsrc    inpm9     10k
Rm9       mcsrc     innm9     1k
Cm9       innm9     0         400f
Ctripm9   tripm9    0         5f
Xmc9      inpm9 innm9 tripm9 vddm 0 balpfm_comparator

Rthm10    vthsrc    inpm10    10k
Rm10      mcsrc     innm10    1k
Cm10      innm10    0         400f
Ctripm10  tripm10   0         5f
Xmc10     inpm10 innm10 tripm10 vddm 0 balpfm_comparator

Rthm11    vthsrc    inpm11    10k
Rm11      mcsrc     innm11    1k
Cm11      innm11    0         400f
Ctripm11  tripm11   0         5f
Xmc11     inpm11 innm11 tripm11 vddm 0 balpfm_comparator

Rthm12    vthsrc    inpm12    10k
Rm12      mcsrc     innm12    1k
Cm12      innm12    0         400f
Ctripm12  tripm12   0         5f
Xmc12     inpm12 innm12 tripm12 vddm 0 balpfm_comparator

.control
set num_threads=1

* ==========================================================================
* Switching, 1.6 us
* ==========================================================================
tran 0.01n 1.6u 0 0.05n

* idle current, inn at 0.9 V
meas tran iddr      avg i(vddr)    from=200n to=300n
let idle_ua = -iddr*1e6

* crossing and recovery
meas tran tcross    when v(innr)=v(inpr) fall=1
meas tran ttrip     when v(tripr)=v(half) rise=1
meas tran tback     when v(innr)=v(inpr) rise=1
meas tran trel      when v(tripr)=v(half) fall=1
let delay_ns = (ttrip-tcross)*1e9
let recovery_ns = (trel-800n)*1e9
let recovery_from_cross_ns = (trel-tback)*1e9

* load on inn; the ramp stops at 620 ns
meas tran ipin      avg i(vpin)    from=400n to=560n
meas tran qwin      integ i(vpin)  from=580n to=700n
meas tran qstep     integ i(vpin)  from=800n to=1000n
let cin_ff = ipin/(-0.5e6)*1e15
let kick_fc = (qwin-ipin*40n)*1e15
let cstep_ff = qstep/0.31*1e15

* slowest ramp: switching level and edge count
meas tran vsw       find v(inns)   when v(trips)=v(half) rise=1
meas tran vref      find v(inps)   when v(trips)=v(half) rise=1
let offset_mv = (vsw-vref)*1e3
let high = v(trips) gt v(half)
let npts = length(high)
let steps = high[1,npts-1] - high[0,npts-2]
let rises = mean(steps gt 0.5)*(npts-1)
let falls = mean(steps lt -0.5)*(npts-1)

print idle_ua delay_ns recovery_ns recovery_from_cross_ns
print cin_ff cstep_ff kick_fc
print offset_mv rises falls

* ==========================================================================
* Start-up and offset samples, 25 us
* ==========================================================================
tran 0.1n 25u 0 5n

meas tran iupend    find i(vddu)   at=25u
meas tran ibalend   find i(vddb)   at=25u
let lowu = abs(i(vddu)) lt 0.9*abs(iupend)
let lowb = abs(i(vddb)) lt 0.9*abs(ibalend)
let startup_us = (vecmax(time*lowu)-9u)*1e6
let startup_bal_us = (vecmax(time*lowb)-9u)*1e6
let iup_ua = -iupend*1e6
let ibal_ua = -ibalend*1e6
print iup_ua ibal_ua startup_us startup_bal_us

meas tran vm1 find v(innm1) when v(tripm1)=v(half) rise=1
meas tran rm1 find v(inpm1) when v(tripm1)=v(half) rise=1
meas tran vm2 find v(innm2) when v(tripm2)=v(half) rise=1
meas tran rm2 find v(inpm2) when v(tripm2)=v(half) rise=1
meas tran vm3 find v(innm3) when v(tripm3)=v(half) rise=1
meas tran rm3 find v(inpm3) when v(tripm3)=v(half) rise=1
meas tran vm4 find v(innm4) when v(tripm4)=v(half) rise=1
meas tran rm4 find v(inpm4) when v(tripm4)=v(half) rise=1
meas tran vm5 find v(innm5) when v(tripm5)=v(half) rise=1
meas tran rm5 find v(inpm5) when v(tripm5)=v(half) rise=1
meas tran vm6 find v(innm6) when v(tripm6)=v(half) rise=1
meas tran rm6 find v(inpm6) when v(tripm6)=v(half) rise=1
meas tran vm7 find v(innm7) when v(tripm7)=v(half) rise=1
meas tran rm7 find v(inpm7) when v(tripm7)=v(half) rise=1
meas tran vm8 find v(innm8) when v(tripm8)=v(half) rise=1
meas tran rm8 find v(inpm8) when v(tripm8)=v(half) rise=1
meas tran vm9 find v(innm9) when v(tripm9)=v(half) rise=1
meas tran rm9 find v(inpm9) when v(tripm9)=v(half) rise=1
meas tran vm10 find v(innm10) when v(tripm10)=v(half) rise=1
meas tran rm10 find v(inpm10) when v(tripm10)=v(half) rise=1
meas tran vm11 find v(innm11) when v(tripm11)=v(half) rise=1
meas tran rm11 find v(inpm11) when v(tripm11)=v(half) rise=1
meas tran vm12 find v(innm12) when v(tripm12)=v(half) rise=1
meas tran rm12 find v(inpm12) when v(tripm12)=v(half) rise=1
let off1 = (vm1-rm1)*1e3
let off2 = (vm2-rm2)*1e3
let off3 = (vm3-rm3)*1e3
let off4 = (vm4-rm4)*1e3
let off5 = (vm5-rm5)*1e3
let off6 = (vm6-rm6)*1e3
let off7 = (vm7-rm7)*1e3
let off8 = (vm8-rm8)*1e3
let off9 = (vm9-rm9)*1e3
let off10 = (vm10-rm10)*1e3
let off11 = (vm11-rm11)*1e3
let off12 = (vm12-rm12)*1e3
let offset_mean_mv = (off1+off2+off3+off4+off5+off6+off7+off8+off9+off10+off11+off12)/12
let offset_sigma_mv = sqrt(((off1-offset_mean_mv)^2+(off2-offset_mean_mv)^2+(off3-offset_mean_mv)^2+(off4-offset_mean_mv)^2+(off5-offset_mean_mv)^2+(off6-offset_mean_mv)^2+(off7-offset_mean_mv)^2+(off8-offset_mean_mv)^2+(off9-offset_mean_mv)^2+(off10-offset_mean_mv)^2+(off11-offset_mean_mv)^2+(off12-offset_mean_mv)^2)/11)
print off1 off2 off3 off4 off5 off6
print off7 off8 off9 off10 off11 off12
print offset_mean_mv offset_sigma_mv
.endc
.end

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
balpfm_oneshot.sch  current-starved one-shot for hold and reset
============================================================} -560 -260 0 0 0.4 0.4 {}
T {Ports} -560 -90 0 0 0.3 0.3 {}
C {ipin.sym} -520 60 0 0 {name=p1 lab=trip}
C {ipin.sym} -520 100 0 0 {name=p2 lab=gap}
C {ipin.sym} -520 140 0 0 {name=p3 lab=blank}
C {ipin.sym} -520 180 0 0 {name=p4 lab=init}
C {ipin.sym} -520 220 0 0 {name=p5 lab=vbp}
C {opin.sym} -460 300 0 0 {name=p6 lab=hold}
C {opin.sym} -460 340 0 0 {name=p7 lab=rst_b}
C {opin.sym} -460 380 0 0 {name=p8 lab=cnt}
C {iopin.sym} -520 460 0 0 {name=p9 lab=vdd}
C {iopin.sym} -520 500 0 0 {name=p10 lab=vss}
T {Input buffers} -60 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 80 180 0 0 {name=M1 W=0.42 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum,
input buffer} 112 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 80 380 0 0 {name=M2 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum,
input buffer} 112 408 0 0 0.2 0.2 {}
N 100 150 100 0 {}
N 100 410 100 560 {}
N 60 180 40 180 {}
N 40 180 40 280 {}
N 60 380 40 380 {}
N 40 380 40 280 {}
N 100 210 100 280 {}
N 100 350 100 280 {}
N 0 280 40 280 {}
C {lab_pin.sym} 0 280 0 0 {name=l1 lab=blank}
N 100 280 140 280 {}
C {lab_pin.sym} 140 280 0 1 {name=l2 lab=blank_b}
C {sky130_fd_pr/pfet3_01v8.sym} 400 180 0 0 {name=M3 W=0.42 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum,
input buffer} 432 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 400 380 0 0 {name=M4 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum,
input buffer} 432 408 0 0 0.2 0.2 {}
N 420 150 420 0 {}
N 420 410 420 560 {}
N 380 180 360 180 {}
N 360 180 360 280 {}
N 380 380 360 380 {}
N 360 380 360 280 {}
N 420 210 420 280 {}
N 420 350 420 280 {}
N 320 280 360 280 {}
C {lab_pin.sym} 320 280 0 0 {name=l3 lab=gap}
N 420 280 460 280 {}
C {lab_pin.sym} 460 280 0 1 {name=l4 lab=gap_b}
T {Set gate} 740 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 80 0 0 {name=M5 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84 for the
two-high pull-up} 912 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 80 0 0 {name=M6 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84 for the
two-high pull-up} 1212 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 180 0 0 {name=M7 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84 for the
two-high pull-up} 1212 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 280 0 0 {name=M8 W=0.84 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.84, fast set
through the stack} 1212 308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 380 0 0 {name=M9 W=0.84 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.84, fast set
through the stack} 1212 408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 380 0 0 {name=M10 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum,
latch feedback} 1512 408 0 0 0.2 0.2 {}
N 900 50 900 0 {}
N 1200 50 1200 0 {}
N 900 110 900 150 {}
N 900 150 1200 150 {}
N 1200 110 1200 150 {}
C {lab_wire.sym} 900 150 0 0 {name=l5 lab=set_mid}
N 1200 210 1200 240 {}
N 1200 240 1200 250 {}
N 1200 240 1500 240 {}
N 1500 240 1500 350 {}
N 1500 240 1580 240 {}
C {lab_pin.sym} 1580 240 0 1 {name=l6 lab=set_b}
N 1200 310 1200 330 {}
N 1200 330 1200 350 {}
C {lab_wire.sym} 1200 330 0 0 {name=l7 lab=set_low}
N 1200 410 1200 560 {}
N 1500 410 1500 560 {}
N 860 80 820 80 {}
C {lab_pin.sym} 820 80 0 0 {name=l8 lab=trip}
N 1160 80 1120 80 {}
C {lab_pin.sym} 1120 80 0 0 {name=l9 lab=blank_b}
N 1160 180 1120 180 {}
C {lab_pin.sym} 1120 180 0 0 {name=l10 lab=pulse}
N 1160 280 1120 280 {}
C {lab_pin.sym} 1120 280 0 0 {name=l11 lab=trip}
N 1160 380 1120 380 {}
C {lab_pin.sym} 1120 380 0 0 {name=l12 lab=blank_b}
N 1460 380 1420 380 {}
C {lab_pin.sym} 1420 380 0 0 {name=l13 lab=pulse}
T {Pulse latch} 1640 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 80 0 0 {name=M11 W=1.26 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 1.26, three-high
pull-up in trip path} 1812 108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 180 0 0 {name=M12 W=1.26 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 1.26, three-high
pull-up in trip path} 1812 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 280 0 0 {name=M13 W=1.26 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 1.26, three-high
pull-up in trip path} 1812 308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 480 0 0 {name=M14 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, init
clears the latch} 1812 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 480 0 0 {name=M15 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ramp end
clears the latch} 2112 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 480 0 0 {name=M16 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum,
latch feedback} 2412 508 0 0 0.2 0.2 {}
N 1800 50 1800 0 {}
N 1800 110 1800 130 {}
N 1800 130 1800 150 {}
C {lab_wire.sym} 1800 130 0 0 {name=l14 lab=latch_top}
N 1800 210 1800 230 {}
N 1800 230 1800 250 {}
C {lab_wire.sym} 1800 230 0 0 {name=l15 lab=latch_mid}
N 1800 310 1800 420 {}
N 1800 420 1800 450 {}
N 1800 420 2100 420 {}
N 2100 420 2100 450 {}
N 2100 420 2400 420 {}
N 2400 420 2400 450 {}
N 2400 420 2600 420 {}
N 2600 420 2660 420 {}
C {lab_pin.sym} 2660 420 0 1 {name=l16 lab=pulse}
N 1800 510 1800 560 {}
N 2100 510 2100 560 {}
N 2400 510 2400 560 {}
N 1760 80 1720 80 {}
C {lab_pin.sym} 1720 80 0 0 {name=l17 lab=init}
N 1760 180 1720 180 {}
C {lab_pin.sym} 1720 180 0 0 {name=l18 lab=done}
N 1760 280 1720 280 {}
C {lab_pin.sym} 1720 280 0 0 {name=l19 lab=set_b}
N 1760 480 1720 480 {}
C {lab_pin.sym} 1720 480 0 0 {name=l20 lab=init}
N 2060 480 2020 480 {}
C {lab_pin.sym} 2020 480 0 0 {name=l21 lab=done}
N 2360 480 2320 480 {}
C {lab_pin.sym} 2320 480 0 0 {name=l22 lab=set_b}
T {Count output} 2740 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2880 180 0 0 {name=M17 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives ramp switches,
dummies, cnt stage} 2912 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 380 0 0 {name=M18 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum,
starts the ramp} 2912 408 0 0 0.2 0.2 {}
N 2900 150 2900 0 {}
N 2900 410 2900 560 {}
N 2860 180 2840 180 {}
N 2840 180 2840 280 {}
N 2860 380 2840 380 {}
N 2840 380 2840 280 {}
N 2900 210 2900 280 {}
N 2900 350 2900 280 {}
N 2800 280 2840 280 {}
C {lab_pin.sym} 2800 280 0 0 {name=l23 lab=pulse}
C {sky130_fd_pr/pfet3_01v8.sym} 3280 180 0 0 {name=M19 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 15 fF of
counter clock} 3312 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3280 380 0 0 {name=M20 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 15 fF of
counter clock} 3312 408 0 0 0.2 0.2 {}
N 3300 150 3300 0 {}
N 3300 410 3300 560 {}
N 3260 180 3240 180 {}
N 3240 180 3240 280 {}
N 3260 380 3240 380 {}
N 3240 380 3240 280 {}
N 3300 210 3300 280 {}
N 3300 350 3300 280 {}
N 2900 280 3080 280 {}
N 3080 280 3240 280 {}
C {lab_wire.sym} 2900 280 0 1 {name=l24 lab=pulse_b}
N 3300 280 3340 280 {}
C {lab_pin.sym} 3340 280 0 1 {name=l25 lab=cnt}
T {Retrigger stretch} 3540 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 180 0 0 {name=M21 W=0.42 L=1.5 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.5, slow rise
bridges a retrigger} 3712 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 280 0 0 {name=M22 W=0.42 L=1.5 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.5, slow rise
bridges a retrigger} 3712 308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3680 480 0 0 {name=M23 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum,
fast hold assert} 3712 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3980 480 0 0 {name=M24 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum,
fast hold assert} 4012 508 0 0 0.2 0.2 {}
N 3700 150 3700 0 {}
N 3700 210 3700 230 {}
N 3700 230 3700 250 {}
C {lab_wire.sym} 3700 230 0 0 {name=l26 lab=stretch_mid}
N 3700 310 3700 420 {}
N 3700 420 3700 450 {}
N 3700 420 4000 420 {}
N 4000 420 4000 450 {}
N 3700 510 3700 560 {}
N 4000 510 4000 560 {}
N 3660 180 3620 180 {}
C {lab_pin.sym} 3620 180 0 0 {name=l27 lab=init}
N 3660 280 3620 280 {}
C {lab_pin.sym} 3620 280 0 0 {name=l28 lab=pulse}
N 3660 480 3620 480 {}
C {lab_pin.sym} 3620 480 0 0 {name=l29 lab=pulse}
N 3960 480 3920 480 {}
C {lab_pin.sym} 3920 480 0 0 {name=l30 lab=init}
C {sky130_fd_pr/pfet3_01v8.sym} 4300 180 0 0 {name=M25 W=0.42 L=0.5 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.5 limits crowbar
on slow input} 4332 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4300 380 0 0 {name=M26 W=0.42 L=0.5 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 0.5 limits crowbar
on slow input} 4332 408 0 0 0.2 0.2 {}
N 4320 150 4320 0 {}
N 4320 410 4320 560 {}
N 4280 180 4260 180 {}
N 4260 180 4260 280 {}
N 4280 380 4260 380 {}
N 4260 380 4260 280 {}
N 4320 210 4320 280 {}
N 4320 350 4320 280 {}
N 4000 420 4220 420 {}
N 4220 420 4220 280 {}
N 4220 280 4260 280 {}
C {lab_wire.sym} 4000 420 0 1 {name=l31 lab=active_slow_b}
C {sky130_fd_pr/pfet3_01v8.sym} 4600 180 0 0 {name=M27 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sharp edge for
the output gates} 4632 208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4600 380 0 0 {name=M28 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sharp edge for
the output gates} 4632 408 0 0 0.2 0.2 {}
N 4620 150 4620 0 {}
N 4620 410 4620 560 {}
N 4580 180 4560 180 {}
N 4560 180 4560 280 {}
N 4580 380 4560 380 {}
N 4560 380 4560 280 {}
N 4620 210 4620 280 {}
N 4620 350 4620 280 {}
N 4320 280 4560 280 {}
C {lab_wire.sym} 4320 280 0 1 {name=l32 lab=active}
N 4620 280 4800 280 {}
N 4800 280 4860 280 {}
C {lab_pin.sym} 4860 280 0 1 {name=l33 lab=active_b}
T {Nesting delay} -60 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 80 1180 0 0 {name=M29 W=0.42 L=1.8 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.8, over 1 ns
nesting at ff_hot} 112 1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 80 1380 0 0 {name=M30 W=0.42 L=1.8 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1.8, over 1 ns
nesting at ff_hot} 112 1408 0 0 0.2 0.2 {}
N 100 1150 100 1000 {}
N 100 1410 100 1560 {}
N 60 1180 40 1180 {}
N 40 1180 40 1280 {}
N 60 1380 40 1380 {}
N 40 1380 40 1280 {}
N 100 1210 100 1280 {}
N 100 1350 100 1280 {}
N 0 1280 40 1280 {}
C {lab_pin.sym} 0 1280 0 0 {name=l34 lab=active_b}
C {sky130_fd_pr/pfet3_01v8.sym} 380 1180 0 0 {name=M31 W=0.42 L=1.8 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 1.8, over 1 ns
nesting at ff_hot} 412 1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 380 1380 0 0 {name=M32 W=0.42 L=1.8 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1.8, over 1 ns
nesting at ff_hot} 412 1408 0 0 0.2 0.2 {}
N 400 1150 400 1000 {}
N 400 1410 400 1560 {}
N 360 1180 340 1180 {}
N 340 1180 340 1280 {}
N 360 1380 340 1380 {}
N 340 1380 340 1280 {}
N 400 1210 400 1280 {}
N 400 1350 400 1280 {}
N 100 1280 340 1280 {}
C {lab_wire.sym} 100 1280 0 1 {name=l35 lab=delay_mid}
N 400 1280 580 1280 {}
N 580 1280 640 1280 {}
C {lab_pin.sym} 640 1280 0 1 {name=l36 lab=active_delay_b}
T {Hold output} 940 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 1080 0 0 {name=M33 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 10 fF hold
load, trip path} 1112 1108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 1080 0 0 {name=M34 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 10 fF
hold load} 1472 1108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1800 1080 0 0 {name=M35 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 10 fF
hold load} 1832 1108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1280 0 0 {name=M36 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, slow fall
adds to trail} 1832 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1380 0 0 {name=M37 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, slow fall
adds to trail} 1832 1408 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 1480 0 0 {name=M38 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, slow fall
adds to trail} 1832 1508 0 0 0.2 0.2 {}
N 1100 1050 1100 1000 {}
N 1460 1050 1460 1000 {}
N 1820 1050 1820 1000 {}
N 1100 1110 1100 1150 {}
N 1100 1150 1460 1150 {}
N 1460 1110 1460 1150 {}
N 1460 1150 1820 1150 {}
N 1820 1110 1820 1150 {}
N 1820 1150 1820 1230 {}
N 1820 1230 1820 1250 {}
N 1820 1230 1940 1230 {}
C {lab_pin.sym} 1940 1230 0 1 {name=l37 lab=hold}
N 1820 1310 1820 1330 {}
N 1820 1330 1820 1350 {}
C {lab_wire.sym} 1820 1330 0 0 {name=l38 lab=hold_mid}
N 1820 1410 1820 1430 {}
N 1820 1430 1820 1450 {}
C {lab_wire.sym} 1820 1430 0 0 {name=l39 lab=hold_low}
N 1820 1510 1820 1560 {}
N 1060 1080 1020 1080 {}
C {lab_pin.sym} 1020 1080 0 0 {name=l40 lab=active_b}
N 1420 1080 1380 1080 {}
C {lab_pin.sym} 1380 1080 0 0 {name=l41 lab=active_delay_b}
N 1780 1080 1740 1080 {}
C {lab_pin.sym} 1740 1080 0 0 {name=l42 lab=gap_b}
N 1780 1280 1740 1280 {}
C {lab_pin.sym} 1740 1280 0 0 {name=l43 lab=active_b}
N 1780 1380 1740 1380 {}
C {lab_pin.sym} 1740 1380 0 0 {name=l44 lab=active_delay_b}
N 1780 1480 1740 1480 {}
C {lab_pin.sym} 1740 1480 0 0 {name=l45 lab=gap_b}
T {Reset output} 2040 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 1080 0 0 {name=M39 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84 for the
two-high pull-up} 2312 1108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 1180 0 0 {name=M40 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84 for the
two-high pull-up} 2312 1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 1480 0 0 {name=M41 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, ends
the reset first} 2312 1508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 1480 0 0 {name=M42 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 2672 1508 0 0 0.2 0.2 {}
N 2300 1050 2300 1000 {}
N 2300 1110 2300 1130 {}
N 2300 1130 2300 1150 {}
C {lab_wire.sym} 2300 1130 0 0 {name=l46 lab=reset_mid}
N 2300 1210 2300 1280 {}
N 2300 1280 2300 1420 {}
N 2300 1420 2300 1450 {}
N 2300 1420 2660 1420 {}
N 2660 1420 2660 1450 {}
N 2300 1510 2300 1560 {}
N 2660 1510 2660 1560 {}
N 2260 1080 2220 1080 {}
C {lab_pin.sym} 2220 1080 0 0 {name=l47 lab=active_delay_b}
N 2260 1180 2220 1180 {}
C {lab_pin.sym} 2220 1180 0 0 {name=l48 lab=active_b}
N 2260 1480 2220 1480 {}
C {lab_pin.sym} 2220 1480 0 0 {name=l49 lab=active_b}
N 2620 1480 2580 1480 {}
C {lab_pin.sym} 2580 1480 0 0 {name=l50 lab=active_delay_b}
C {sky130_fd_pr/pfet3_01v8.sym} 2900 1180 0 0 {name=M43 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 15 fF reset
switch gate} 2932 1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 1380 0 0 {name=M44 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 15 fF reset
switch gate} 2932 1408 0 0 0.2 0.2 {}
N 2920 1150 2920 1000 {}
N 2920 1410 2920 1560 {}
N 2880 1180 2860 1180 {}
N 2860 1180 2860 1280 {}
N 2880 1380 2860 1380 {}
N 2860 1380 2860 1280 {}
N 2920 1210 2920 1280 {}
N 2920 1350 2920 1280 {}
N 2300 1280 2820 1280 {}
N 2820 1280 2860 1280 {}
C {lab_wire.sym} 2300 1280 0 1 {name=l51 lab=reset}
N 2920 1280 2960 1280 {}
C {lab_pin.sym} 2960 1280 0 1 {name=l52 lab=rst_b}
T {Ramp} 3190 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3330 1180 0 0 {name=M45 W=0.84 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {source supply, small
drop at 0.7 uA} 3362 1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3330 1380 0 0 {name=M46 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, parks
the sources off} 3362 1408 0 0 0.2 0.2 {}
N 3350 1150 3350 1000 {}
N 3350 1410 3350 1560 {}
N 3310 1180 3290 1180 {}
N 3290 1180 3290 1280 {}
N 3310 1380 3290 1380 {}
N 3290 1380 3290 1280 {}
N 3350 1210 3350 1280 {}
N 3350 1350 3350 1280 {}
N 3250 1280 3290 1280 {}
C {lab_pin.sym} 3250 1280 0 0 {name=l53 lab=pulse_b}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3650 1180 0 0 {name=M48 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3850 1180 0 0 {name=M49 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4050 1180 0 0 {name=M50 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4250 1180 0 0 {name=M51 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4450 1180 0 0 {name=M52 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4650 1180 0 0 {name=M53 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {unit copies of the vbp diode} 3630 1252 0 0 0.2 0.2 {}
N 3350 1280 3390 1280 {}
N 3390 1280 3390 1120 {}
C {lab_wire.sym} 3350 1280 0 1 {name=l54 lab=ramp_supply}
N 3390 1120 3670 1120 {}
N 3670 1120 3670 1150 {}
N 3630 1180 3590 1180 {}
C {lab_pin.sym} 3590 1180 0 0 {name=l55 lab=vbp}
N 3670 1120 3870 1120 {}
N 3870 1120 3870 1150 {}
N 3830 1180 3790 1180 {}
C {lab_pin.sym} 3790 1180 0 0 {name=l56 lab=vbp}
N 3870 1120 4070 1120 {}
N 4070 1120 4070 1150 {}
N 4030 1180 3990 1180 {}
C {lab_pin.sym} 3990 1180 0 0 {name=l57 lab=vbp}
N 4070 1120 4270 1120 {}
N 4270 1120 4270 1150 {}
N 4230 1180 4190 1180 {}
C {lab_pin.sym} 4190 1180 0 0 {name=l58 lab=vbp}
N 4270 1120 4470 1120 {}
N 4470 1120 4470 1150 {}
N 4430 1180 4390 1180 {}
C {lab_pin.sym} 4390 1180 0 0 {name=l59 lab=vbp}
N 4470 1120 4670 1120 {}
N 4670 1120 4670 1150 {}
N 4630 1180 4590 1180 {}
C {lab_pin.sym} 4590 1180 0 0 {name=l60 lab=vbp}
N 3670 1210 3670 1240 {}
N 3870 1210 3870 1240 {}
N 4070 1210 4070 1240 {}
N 4270 1210 4270 1240 {}
N 4470 1210 4470 1240 {}
N 4670 1210 4670 1240 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3850 1480 0 0 {name=M47 W=0.42 L=0.15 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, empties
ramp within 1 ns} 3882 1508 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4270 1480 0 0 {name=C1 model=cap_mim_m3_1 W=3.05 L=3.05 MF=1 spiceprefix=X}
T {3.05 x 3.05 centres
20 to 60 ns} 4285 1518 0 0 0.2 0.2 {}
N 3870 1450 3870 1240 {}
N 4270 1450 4270 1240 {}
N 3670 1240 3870 1240 {}
N 3870 1240 4070 1240 {}
N 4070 1240 4270 1240 {}
N 4270 1240 4470 1240 {}
N 4470 1240 4670 1240 {}
N 4670 1240 4750 1240 {}
C {lab_pin.sym} 4750 1240 0 1 {name=l61 lab=ramp}
N 3870 1510 3870 1560 {}
N 4270 1510 4270 1560 {}
N 3830 1480 3790 1480 {}
C {lab_pin.sym} 3790 1480 0 0 {name=l62 lab=pulse_b}
C {lab_wire.sym} 3670 1240 0 0 {name=l63 lab=ramp}
T {Kick dummies} 5010 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5150 1180 0 0 {name=M54 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5350 1180 0 0 {name=M55 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5550 1180 0 0 {name=M56 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5750 1180 0 0 {name=M57 W=1 L=1 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {unit dummies, 4 for 6 sources, cancel the
charge the sources kick into vbp at each edge} 5090 1240 0 0 0.2 0.2 {}
N 5170 1150 5170 1120 {}
N 5170 1210 5170 1240 {}
N 5130 1180 5090 1180 {}
C {lab_pin.sym} 5090 1180 0 0 {name=l64 lab=vbp}
N 5370 1150 5370 1120 {}
N 5370 1210 5370 1240 {}
N 5170 1120 5370 1120 {}
N 5170 1240 5370 1240 {}
N 5330 1180 5290 1180 {}
C {lab_pin.sym} 5290 1180 0 0 {name=l65 lab=vbp}
N 5570 1150 5570 1120 {}
N 5570 1210 5570 1240 {}
N 5370 1120 5570 1120 {}
N 5370 1240 5570 1240 {}
N 5530 1180 5490 1180 {}
C {lab_pin.sym} 5490 1180 0 0 {name=l66 lab=vbp}
N 5770 1150 5770 1120 {}
N 5770 1210 5770 1240 {}
N 5570 1120 5770 1120 {}
N 5570 1240 5770 1240 {}
N 5730 1180 5690 1180 {}
C {lab_pin.sym} 5690 1180 0 0 {name=l67 lab=vbp}
N 5770 1120 5830 1120 {}
N 5830 1120 5830 1240 {}
N 5770 1240 5830 1240 {}
N 5830 1240 5830 1300 {}
C {lab_pin.sym} 5830 1300 0 1 {name=l68 lab=pulse_b}
T {Ramp detector} 6070 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 6210 1180 0 0 {name=M58 W=0.84 L=0.5 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L with M59 puts the
trip point near vdd/2} 6242 1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6210 1380 0 0 {name=M59 W=0.42 L=1 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1 limits crowbar
on the slow ramp} 6242 1408 0 0 0.2 0.2 {}
N 6230 1150 6230 1000 {}
N 6230 1410 6230 1560 {}
N 6190 1180 6170 1180 {}
N 6170 1180 6170 1280 {}
N 6190 1380 6170 1380 {}
N 6170 1380 6170 1280 {}
N 6230 1210 6230 1280 {}
N 6230 1350 6230 1280 {}
N 6130 1280 6170 1280 {}
C {lab_pin.sym} 6130 1280 0 0 {name=l69 lab=ramp}
C {sky130_fd_pr/pfet3_01v8.sym} 6510 1180 0 0 {name=M60 W=0.42 L=0.15 nf=1 body=vdd mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, fast
end of pulse} 6542 1208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6510 1380 0 0 {name=M61 W=0.42 L=1 nf=1 body=vss mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 1 holds the latch
clear while the
ramp empties} 6542 1408 0 0 0.2 0.2 {}
N 6530 1150 6530 1000 {}
N 6530 1410 6530 1560 {}
N 6490 1180 6470 1180 {}
N 6470 1180 6470 1280 {}
N 6490 1380 6470 1380 {}
N 6470 1380 6470 1280 {}
N 6530 1210 6530 1280 {}
N 6530 1350 6530 1280 {}
N 6230 1280 6470 1280 {}
C {lab_wire.sym} 6230 1280 0 1 {name=l70 lab=done_b}
N 6530 1280 6570 1280 {}
C {lab_pin.sym} 6570 1280 0 1 {name=l71 lab=done}
N -120 0 100 0 {}
N 100 0 420 0 {}
N 420 0 900 0 {}
N 900 0 1200 0 {}
N 1200 0 1800 0 {}
N 1800 0 2900 0 {}
N 2900 0 3300 0 {}
N 3300 0 3700 0 {}
N 3700 0 4320 0 {}
N 4320 0 4620 0 {}
N 4620 0 6780 0 {}
C {lab_pin.sym} -120 0 0 0 {name=l72 lab=vdd}
N -120 560 100 560 {}
N 100 560 420 560 {}
N 420 560 1200 560 {}
N 1200 560 1500 560 {}
N 1500 560 1800 560 {}
N 1800 560 2100 560 {}
N 2100 560 2400 560 {}
N 2400 560 2600 560 {}
N 2600 560 2900 560 {}
N 2900 560 3080 560 {}
N 3080 560 3300 560 {}
N 3300 560 3700 560 {}
N 3700 560 4000 560 {}
N 4000 560 4320 560 {}
N 4320 560 4620 560 {}
N 4620 560 4800 560 {}
N 4800 560 6780 560 {}
C {lab_pin.sym} -120 560 0 0 {name=l73 lab=vss}
N -120 1000 100 1000 {}
N 100 1000 400 1000 {}
N 400 1000 1100 1000 {}
N 1100 1000 1460 1000 {}
N 1460 1000 1820 1000 {}
N 1820 1000 2300 1000 {}
N 2300 1000 2920 1000 {}
N 2920 1000 3350 1000 {}
N 3350 1000 6230 1000 {}
N 6230 1000 6530 1000 {}
N 6530 1000 6780 1000 {}
C {lab_pin.sym} -120 1000 0 0 {name=l74 lab=vdd}
N -120 1560 100 1560 {}
N 100 1560 400 1560 {}
N 400 1560 580 1560 {}
N 580 1560 1820 1560 {}
N 1820 1560 2300 1560 {}
N 2300 1560 2660 1560 {}
N 2660 1560 2920 1560 {}
N 2920 1560 3350 1560 {}
N 3350 1560 3870 1560 {}
N 3870 1560 4270 1560 {}
N 4270 1560 4670 1560 {}
N 4670 1560 6230 1560 {}
N 6230 1560 6530 1560 {}
N 6530 1560 6780 1560 {}
C {lab_pin.sym} -120 1560 0 0 {name=l75 lab=vss}

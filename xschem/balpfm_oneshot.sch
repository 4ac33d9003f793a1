v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
balpfm_oneshot.sch  current-starved one-shot for hold and reset
============================================================} -400 -320 0 0 0.4 0.4 {}
T {Ports} -400 -80 0 0 0.3 0.3 {}
T {Input buffers} -60 -120 0 0 0.3 0.3 {}
T {Set gate} 240 -120 0 0 0.3 0.3 {}
T {Pulse latch} 540 -120 0 0 0.3 0.3 {}
T {Count output} 840 -120 0 0 0.3 0.3 {}
T {Retrigger stretch} 1140 -120 0 0 0.3 0.3 {}
T {Nesting delay} 1440 -120 0 0 0.3 0.3 {}
T {Hold output} 1740 -120 0 0 0.3 0.3 {}
T {Reset output} 2040 -120 0 0 0.3 0.3 {}
T {Ramp switches} 2340 -120 0 0 0.3 0.3 {}
T {Ramp sources} 2640 -120 0 0 0.3 0.3 {}
T {Kick dummies} 2940 -120 0 0 0.3 0.3 {}
T {Ramp detector} 3240 -120 0 0 0.3 0.3 {}
T {Dummies on pulse_b cancel the charge the sources kick into vbp at each edge.} 2640 1120 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trip}
C {ipin.sym} -400 40 0 0 {name=p2 lab=gap}
C {ipin.sym} -400 80 0 0 {name=p3 lab=blank}
C {ipin.sym} -400 120 0 0 {name=p4 lab=init}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {opin.sym} -340 240 0 0 {name=p6 lab=hold}
C {opin.sym} -340 280 0 0 {name=p7 lab=rst_b}
C {opin.sym} -340 320 0 0 {name=p8 lab=cnt}
C {iopin.sym} -400 400 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=blank}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=blank_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {minimum, input buffer} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=blank}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=blank_b}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {minimum, input buffer} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=gap}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=gap_b}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {minimum, input buffer} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=gap}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=gap_b}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {minimum, input buffer} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=trip}
C {lab_pin.sym} 320 30 0 1 {name=l18 lab=set_mid}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
T {W 0.84 for the two-high pull-up} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=blank_b}
C {lab_pin.sym} 320 230 0 1 {name=l22 lab=set_mid}
C {lab_pin.sym} 320 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vdd}
T {W 0.84 for the two-high pull-up} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l25 lab=pulse}
C {lab_pin.sym} 320 430 0 1 {name=l26 lab=set_b}
C {lab_pin.sym} 320 370 0 1 {name=l27 lab=set_mid}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=vdd}
T {W 0.84 for the two-high pull-up} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l29 lab=trip}
C {lab_pin.sym} 320 570 0 1 {name=l30 lab=set_b}
C {lab_pin.sym} 320 630 0 1 {name=l31 lab=set_low}
C {lab_pin.sym} 320 600 0 1 {name=l32 lab=vss}
T {W 0.84, fast set through the stack} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l33 lab=blank_b}
C {lab_pin.sym} 320 770 0 1 {name=l34 lab=set_low}
C {lab_pin.sym} 320 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l36 lab=vss}
T {W 0.84, fast set through the stack} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l37 lab=pulse}
C {lab_pin.sym} 320 970 0 1 {name=l38 lab=set_b}
C {lab_pin.sym} 320 1030 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l40 lab=vss}
T {minimum, latch feedback} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M11 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l41 lab=init}
C {lab_pin.sym} 620 30 0 1 {name=l42 lab=latch_top}
C {lab_pin.sym} 620 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=vdd}
T {W 1.26, three-high pull-up in trip path} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M12 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=done}
C {lab_pin.sym} 620 230 0 1 {name=l46 lab=latch_mid}
C {lab_pin.sym} 620 170 0 1 {name=l47 lab=latch_top}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vdd}
T {W 1.26, three-high pull-up in trip path} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M13 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l49 lab=set_b}
C {lab_pin.sym} 620 430 0 1 {name=l50 lab=pulse}
C {lab_pin.sym} 620 370 0 1 {name=l51 lab=latch_mid}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=vdd}
T {W 1.26, three-high pull-up in trip path} 540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l53 lab=init}
C {lab_pin.sym} 620 570 0 1 {name=l54 lab=pulse}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=vss}
T {minimum, init clears the latch} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l57 lab=done}
C {lab_pin.sym} 620 770 0 1 {name=l58 lab=pulse}
C {lab_pin.sym} 620 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l60 lab=vss}
T {minimum, ramp end clears the latch} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l61 lab=set_b}
C {lab_pin.sym} 620 970 0 1 {name=l62 lab=pulse}
C {lab_pin.sym} 620 1030 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l64 lab=vss}
T {minimum, latch feedback} 540 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l65 lab=pulse}
C {lab_pin.sym} 920 30 0 1 {name=l66 lab=pulse_b}
C {lab_pin.sym} 920 -30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l68 lab=vdd}
T {drives ramp switches, dummies, cnt stage} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l69 lab=pulse}
C {lab_pin.sym} 920 170 0 1 {name=l70 lab=pulse_b}
C {lab_pin.sym} 920 230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l72 lab=vss}
T {minimum, starts the ramp} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l73 lab=pulse_b}
C {lab_pin.sym} 920 430 0 1 {name=l74 lab=cnt}
C {lab_pin.sym} 920 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l76 lab=vdd}
T {drives 15 fF of counter clock} 840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=pulse_b}
C {lab_pin.sym} 920 570 0 1 {name=l78 lab=cnt}
C {lab_pin.sym} 920 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l80 lab=vss}
T {drives 15 fF of counter clock} 840 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 800 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 770 0 1 {name=l81 lab=pulse}
C {lab_pin.sym} 900 830 0 1 {name=l82 lab=vss}
T {wire estimate, four gates} 840 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1000 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 970 0 1 {name=l83 lab=pulse_b}
C {lab_pin.sym} 900 1030 0 1 {name=l84 lab=vss}
T {wire estimate, ramp block} 840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M21 W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l85 lab=init}
C {lab_pin.sym} 1220 30 0 1 {name=l86 lab=stretch_mid}
C {lab_pin.sym} 1220 -30 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l88 lab=vdd}
T {L 1.5, slow rise bridges a retrigger} 1140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M22 W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l89 lab=pulse}
C {lab_pin.sym} 1220 230 0 1 {name=l90 lab=active_slow_b}
C {lab_pin.sym} 1220 170 0 1 {name=l91 lab=stretch_mid}
C {lab_pin.sym} 1220 200 0 1 {name=l92 lab=vdd}
T {L 1.5, slow rise bridges a retrigger} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l93 lab=pulse}
C {lab_pin.sym} 1220 370 0 1 {name=l94 lab=active_slow_b}
C {lab_pin.sym} 1220 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l96 lab=vss}
T {minimum, fast hold assert} 1140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l97 lab=init}
C {lab_pin.sym} 1220 570 0 1 {name=l98 lab=active_slow_b}
C {lab_pin.sym} 1220 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l100 lab=vss}
T {minimum, fast hold assert} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l101 lab=active_slow_b}
C {lab_pin.sym} 1220 830 0 1 {name=l102 lab=active}
C {lab_pin.sym} 1220 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l104 lab=vdd}
T {L 0.5 limits crowbar on slow input} 1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l105 lab=active_slow_b}
C {lab_pin.sym} 1220 970 0 1 {name=l106 lab=active}
C {lab_pin.sym} 1220 1030 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l108 lab=vss}
T {L 0.5 limits crowbar on slow input} 1140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 lab=active}
C {lab_pin.sym} 1220 1230 0 1 {name=l110 lab=active_b}
C {lab_pin.sym} 1220 1170 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vdd}
T {sharp edge for the output gates} 1140 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l113 lab=active}
C {lab_pin.sym} 1220 1370 0 1 {name=l114 lab=active_b}
C {lab_pin.sym} 1220 1430 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l116 lab=vss}
T {sharp edge for the output gates} 1140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M29 W=0.42 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l117 lab=active_b}
C {lab_pin.sym} 1520 30 0 1 {name=l118 lab=delay_mid}
C {lab_pin.sym} 1520 -30 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l120 lab=vdd}
T {L 1.8, over 1 ns nesting at ff_hot} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M30 W=0.42 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l121 lab=active_b}
C {lab_pin.sym} 1520 170 0 1 {name=l122 lab=delay_mid}
C {lab_pin.sym} 1520 230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l124 lab=vss}
T {L 1.8, over 1 ns nesting at ff_hot} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M31 W=0.42 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l125 lab=delay_mid}
C {lab_pin.sym} 1520 430 0 1 {name=l126 lab=active_delay_b}
C {lab_pin.sym} 1520 370 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l128 lab=vdd}
T {L 1.8, over 1 ns nesting at ff_hot} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M32 W=0.42 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l129 lab=delay_mid}
C {lab_pin.sym} 1520 570 0 1 {name=l130 lab=active_delay_b}
C {lab_pin.sym} 1520 630 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l132 lab=vss}
T {L 1.8, over 1 ns nesting at ff_hot} 1440 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 800 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 770 0 1 {name=l133 lab=active_b}
C {lab_pin.sym} 1500 830 0 1 {name=l134 lab=vss}
T {wire estimate, four gates} 1440 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1000 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 970 0 1 {name=l135 lab=active_delay_b}
C {lab_pin.sym} 1500 1030 0 1 {name=l136 lab=vss}
T {wire estimate, four gates} 1440 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l137 lab=active_b}
C {lab_pin.sym} 1820 30 0 1 {name=l138 lab=hold}
C {lab_pin.sym} 1820 -30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l140 lab=vdd}
T {drives 10 fF hold load, trip path} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l141 lab=active_delay_b}
C {lab_pin.sym} 1820 230 0 1 {name=l142 lab=hold}
C {lab_pin.sym} 1820 170 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l144 lab=vdd}
T {drives 10 fF hold load} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l145 lab=gap_b}
C {lab_pin.sym} 1820 430 0 1 {name=l146 lab=hold}
C {lab_pin.sym} 1820 370 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1820 400 0 1 {name=l148 lab=vdd}
T {drives 10 fF hold load} 1740 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l149 lab=active_b}
C {lab_pin.sym} 1820 570 0 1 {name=l150 lab=hold}
C {lab_pin.sym} 1820 630 0 1 {name=l151 lab=hold_mid}
C {lab_pin.sym} 1820 600 0 1 {name=l152 lab=vss}
T {minimum, slow fall adds to trail} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l153 lab=active_delay_b}
C {lab_pin.sym} 1820 770 0 1 {name=l154 lab=hold_mid}
C {lab_pin.sym} 1820 830 0 1 {name=l155 lab=hold_low}
C {lab_pin.sym} 1820 800 0 1 {name=l156 lab=vss}
T {minimum, slow fall adds to trail} 1740 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l157 lab=gap_b}
C {lab_pin.sym} 1820 970 0 1 {name=l158 lab=hold_low}
C {lab_pin.sym} 1820 1030 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l160 lab=vss}
T {minimum, slow fall adds to trail} 1740 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l161 lab=active_delay_b}
C {lab_pin.sym} 2120 30 0 1 {name=l162 lab=reset_mid}
C {lab_pin.sym} 2120 -30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l164 lab=vdd}
T {W 0.84 for the two-high pull-up} 2040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l165 lab=active_b}
C {lab_pin.sym} 2120 230 0 1 {name=l166 lab=reset}
C {lab_pin.sym} 2120 170 0 1 {name=l167 lab=reset_mid}
C {lab_pin.sym} 2120 200 0 1 {name=l168 lab=vdd}
T {W 0.84 for the two-high pull-up} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l169 lab=active_b}
C {lab_pin.sym} 2120 370 0 1 {name=l170 lab=reset}
C {lab_pin.sym} 2120 430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l172 lab=vss}
T {minimum, ends the reset first} 2040 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l173 lab=active_delay_b}
C {lab_pin.sym} 2120 570 0 1 {name=l174 lab=reset}
C {lab_pin.sym} 2120 630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l176 lab=vss}
T {minimum} 2040 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 800 0 0 {name=l177 lab=reset}
C {lab_pin.sym} 2120 830 0 1 {name=l178 lab=rst_b}
C {lab_pin.sym} 2120 770 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2120 800 0 1 {name=l180 lab=vdd}
T {drives 15 fF reset switch gate} 2040 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 0 {name=l181 lab=reset}
C {lab_pin.sym} 2120 970 0 1 {name=l182 lab=rst_b}
C {lab_pin.sym} 2120 1030 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l184 lab=vss}
T {drives 15 fF reset switch gate} 2040 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l185 lab=pulse_b}
C {lab_pin.sym} 2420 30 0 1 {name=l186 lab=ramp_supply}
C {lab_pin.sym} 2420 -30 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l188 lab=vdd}
T {source supply, small drop at 0.7 uA} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l189 lab=pulse_b}
C {lab_pin.sym} 2420 170 0 1 {name=l190 lab=ramp_supply}
C {lab_pin.sym} 2420 230 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l192 lab=vss}
T {minimum, parks the sources off} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l193 lab=pulse_b}
C {lab_pin.sym} 2420 370 0 1 {name=l194 lab=ramp}
C {lab_pin.sym} 2420 430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l196 lab=vss}
T {minimum, empties ramp within 1 ns} 2340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=C1 model=cap_mim_m3_1 W=3.05 L=3.05 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l197 lab=ramp}
C {lab_pin.sym} 2400 630 0 1 {name=l198 lab=vss}
T {3.05 x 3.05 centres 20 to 60 ns} 2340 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 800 0 0 {name=C6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2400 770 0 1 {name=l199 lab=ramp}
C {lab_pin.sym} 2400 830 0 1 {name=l200 lab=vss}
T {wire estimate, ramp node} 2340 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=M48 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l201 lab=vbp}
C {lab_pin.sym} 2720 30 0 1 {name=l202 lab=ramp}
C {lab_pin.sym} 2720 -30 0 1 {name=l203 lab=ramp_supply}
C {lab_pin.sym} 2720 0 0 1 {name=l204 lab=vdd}
T {unit copy of the vbp diode} 2640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=M49 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 200 0 0 {name=l205 lab=vbp}
C {lab_pin.sym} 2720 230 0 1 {name=l206 lab=ramp}
C {lab_pin.sym} 2720 170 0 1 {name=l207 lab=ramp_supply}
C {lab_pin.sym} 2720 200 0 1 {name=l208 lab=vdd}
T {unit copy of the vbp diode} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 400 0 0 {name=M50 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l209 lab=vbp}
C {lab_pin.sym} 2720 430 0 1 {name=l210 lab=ramp}
C {lab_pin.sym} 2720 370 0 1 {name=l211 lab=ramp_supply}
C {lab_pin.sym} 2720 400 0 1 {name=l212 lab=vdd}
T {unit copy of the vbp diode} 2640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 600 0 0 {name=M51 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 600 0 0 {name=l213 lab=vbp}
C {lab_pin.sym} 2720 630 0 1 {name=l214 lab=ramp}
C {lab_pin.sym} 2720 570 0 1 {name=l215 lab=ramp_supply}
C {lab_pin.sym} 2720 600 0 1 {name=l216 lab=vdd}
T {unit copy of the vbp diode} 2640 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 800 0 0 {name=M52 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 800 0 0 {name=l217 lab=vbp}
C {lab_pin.sym} 2720 830 0 1 {name=l218 lab=ramp}
C {lab_pin.sym} 2720 770 0 1 {name=l219 lab=ramp_supply}
C {lab_pin.sym} 2720 800 0 1 {name=l220 lab=vdd}
T {unit copy of the vbp diode} 2640 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1000 0 0 {name=M53 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2680 1000 0 0 {name=l221 lab=vbp}
C {lab_pin.sym} 2720 1030 0 1 {name=l222 lab=ramp}
C {lab_pin.sym} 2720 970 0 1 {name=l223 lab=ramp_supply}
C {lab_pin.sym} 2720 1000 0 1 {name=l224 lab=vdd}
T {unit copy of the vbp diode} 2640 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=M54 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l225 lab=vbp}
C {lab_pin.sym} 3020 30 0 1 {name=l226 lab=pulse_b}
C {lab_pin.sym} 3020 -30 0 1 {name=l227 lab=pulse_b}
C {lab_pin.sym} 3020 0 0 1 {name=l228 lab=vdd}
T {unit dummy, 4 for 6 sources} 2940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=M55 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l229 lab=vbp}
C {lab_pin.sym} 3020 230 0 1 {name=l230 lab=pulse_b}
C {lab_pin.sym} 3020 170 0 1 {name=l231 lab=pulse_b}
C {lab_pin.sym} 3020 200 0 1 {name=l232 lab=vdd}
T {unit dummy, 4 for 6 sources} 2940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 400 0 0 {name=M56 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l233 lab=vbp}
C {lab_pin.sym} 3020 430 0 1 {name=l234 lab=pulse_b}
C {lab_pin.sym} 3020 370 0 1 {name=l235 lab=pulse_b}
C {lab_pin.sym} 3020 400 0 1 {name=l236 lab=vdd}
T {unit dummy, 4 for 6 sources} 2940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 600 0 0 {name=M57 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l237 lab=vbp}
C {lab_pin.sym} 3020 630 0 1 {name=l238 lab=pulse_b}
C {lab_pin.sym} 3020 570 0 1 {name=l239 lab=pulse_b}
C {lab_pin.sym} 3020 600 0 1 {name=l240 lab=vdd}
T {unit dummy, 4 for 6 sources} 2940 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M58 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 0 0 0 {name=l241 lab=ramp}
C {lab_pin.sym} 3320 30 0 1 {name=l242 lab=done_b}
C {lab_pin.sym} 3320 -30 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l244 lab=vdd}
T {W/L with M59 puts the trip point near vdd/2} 3240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=M59 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 200 0 0 {name=l245 lab=ramp}
C {lab_pin.sym} 3320 170 0 1 {name=l246 lab=done_b}
C {lab_pin.sym} 3320 230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 3320 200 0 1 {name=l248 lab=vss}
T {L 1 limits crowbar on the slow ramp} 3240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 400 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 400 0 0 {name=l249 lab=done_b}
C {lab_pin.sym} 3320 430 0 1 {name=l250 lab=done}
C {lab_pin.sym} 3320 370 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 3320 400 0 1 {name=l252 lab=vdd}
T {minimum, fast end of pulse} 3240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=M61 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 600 0 0 {name=l253 lab=done_b}
C {lab_pin.sym} 3320 570 0 1 {name=l254 lab=done}
C {lab_pin.sym} 3320 630 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=l256 lab=vss}
T {L 1 holds the latch clear while the ramp empties} 3240 645 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
balpfm_comparator.sch
Self-biased complementary comparator for the integration node
========================================================================} -160 -1420 0 0 0.4 0.4 {}
C {ipin.sym} 840 -710 0 1 {name=p1 lab=inp}
C {ipin.sym} -60 -710 0 0 {name=p2 lab=inn}
C {opin.sym} 2760 -710 0 0 {name=p3 lab=trip}
C {iopin.sym} -160 -1100 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 -200 0 1 {name=p5 lab=vss}
N -160 -1100 2800 -1100 {}
N -160 -200 2800 -200 {}
T {Bazes input stage} 0 -1240 0 0 0.3 0.3 {}
T {inn drives the bias side (M1, M3), which keeps the load on integ low.} 0 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -1000 0 0 {name=M6
L=1
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 440 -1030 440 -1100 {}
N 440 -970 440 -930 {}
N 220 -930 620 -930 {}
C {lab_wire.sym} 500 -930 0 0 {name=l1 sig_type=std_logic lab=ps}
C {lab_pin.sym} 400 -1000 0 0 {name=l2 sig_type=std_logic lab=pb}
N 440 -1000 440 -1030 {}
T {P tail, three times Md} 560 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -860 0 0 {name=M3
L=1.8
W=17.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -860 0 1 {name=M4
L=1.8
W=17.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -560 0 0 {name=M1
L=1.4
W=16.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -560 0 1 {name=M2
L=1.4
W=16.8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -890 220 -930 {}
N 220 -830 220 -710 {}
N 220 -710 220 -590 {}
N 220 -530 220 -470 {}
N 620 -890 620 -930 {}
N 620 -830 620 -710 {}
N 620 -710 620 -590 {}
N 620 -530 620 -470 {}
N 220 -860 320 -860 {}
C {lab_pin.sym} 320 -860 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 220 -560 320 -560 {}
C {lab_pin.sym} 320 -560 0 1 {name=l4 sig_type=std_logic lab=vss}
N 620 -860 520 -860 {}
C {lab_pin.sym} 520 -860 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 620 -560 520 -560 {}
C {lab_pin.sym} 520 -560 0 0 {name=l6 sig_type=std_logic lab=vss}
N 220 -710 280 -710 {}
C {lab_pin.sym} 280 -710 0 1 {name=l7 sig_type=std_logic lab=vb}
N 620 -710 560 -710 {}
C {lab_pin.sym} 560 -710 0 0 {name=l8 sig_type=std_logic lab=out}
N 180 -860 140 -860 {}
N 140 -860 140 -560 {}
N 140 -560 180 -560 {}
N -60 -710 140 -710 {}
N 660 -860 700 -860 {}
N 700 -860 700 -560 {}
N 700 -560 660 -560 {}
N 700 -710 840 -710 {}
T {32 um2 in 4 fingers, offset sigma near 2 mV} 230 -820 0 0 0.2 0.2 {}
T {matched to M3} 610 -820 0 1 0.2 0.2 {}
T {23.5 um2 in 4 fingers for offset} 230 -520 0 0 0.2 0.2 {}
T {matched to M1} 610 -520 0 1 0.2 0.2 {}
N 220 -470 620 -470 {}
C {lab_wire.sym} 500 -470 0 0 {name=l9 sig_type=std_logic lab=ns}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -380 0 0 {name=M5
L=1.05
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 440 -410 440 -470 {}
N 440 -350 440 -200 {}
C {lab_pin.sym} 400 -380 0 0 {name=l10 sig_type=std_logic lab=vb}
N 440 -380 440 -350 {}
T {N tail, self-biased from vb} 560 -390 0 0 0.2 0.2 {}
T {Feedback resistor} 1000 -1240 0 0 0.3 0.3 {}
T {440 kOhm in 16 bars of high_po: gain near 10} 1000 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -380 0 0 {name=R1
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -380 2 1 {name=R16
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -380 1000 -380 {}
N 1220 -380 1200 -380 {}
N 1040 -410 1040 -430 {}
C {lab_wire.sym} 1040 -420 0 0 {name=l11 sig_type=std_logic lab=r1}
N 1240 -410 1240 -430 {}
C {lab_wire.sym} 1240 -420 0 0 {name=l12 sig_type=std_logic lab=r15}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -460 0 0 {name=R2
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -460 2 1 {name=R15
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -460 1000 -460 {}
N 1220 -460 1200 -460 {}
N 1040 -490 1040 -510 {}
C {lab_wire.sym} 1040 -500 0 0 {name=l13 sig_type=std_logic lab=r2}
N 1240 -490 1240 -510 {}
C {lab_wire.sym} 1240 -500 0 0 {name=l14 sig_type=std_logic lab=r14}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -540 0 0 {name=R3
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -540 2 1 {name=R14
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -540 1000 -540 {}
N 1220 -540 1200 -540 {}
N 1040 -570 1040 -590 {}
C {lab_wire.sym} 1040 -580 0 0 {name=l15 sig_type=std_logic lab=r3}
N 1240 -570 1240 -590 {}
C {lab_wire.sym} 1240 -580 0 0 {name=l16 sig_type=std_logic lab=r13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -620 0 0 {name=R4
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -620 2 1 {name=R13
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -620 1000 -620 {}
N 1220 -620 1200 -620 {}
N 1040 -650 1040 -670 {}
C {lab_wire.sym} 1040 -660 0 0 {name=l17 sig_type=std_logic lab=r4}
N 1240 -650 1240 -670 {}
C {lab_wire.sym} 1240 -660 0 0 {name=l18 sig_type=std_logic lab=r12}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -700 0 0 {name=R5
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -700 2 1 {name=R12
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -700 1000 -700 {}
N 1220 -700 1200 -700 {}
N 1040 -730 1040 -750 {}
C {lab_wire.sym} 1040 -740 0 0 {name=l19 sig_type=std_logic lab=r5}
N 1240 -730 1240 -750 {}
C {lab_wire.sym} 1240 -740 0 0 {name=l20 sig_type=std_logic lab=r11}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -780 0 0 {name=R6
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -780 2 1 {name=R11
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -780 1000 -780 {}
N 1220 -780 1200 -780 {}
N 1040 -810 1040 -830 {}
C {lab_wire.sym} 1040 -820 0 0 {name=l21 sig_type=std_logic lab=r6}
N 1240 -810 1240 -830 {}
C {lab_wire.sym} 1240 -820 0 0 {name=l22 sig_type=std_logic lab=r10}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -860 0 0 {name=R7
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -860 2 1 {name=R10
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -860 1000 -860 {}
N 1220 -860 1200 -860 {}
N 1040 -890 1040 -910 {}
C {lab_wire.sym} 1040 -900 0 0 {name=l23 sig_type=std_logic lab=r7}
N 1240 -890 1240 -910 {}
C {lab_wire.sym} 1240 -900 0 0 {name=l24 sig_type=std_logic lab=r9}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -940 0 0 {name=R8
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 -940 2 1 {name=R9
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1020 -940 1000 -940 {}
N 1220 -940 1200 -940 {}
N 1040 -970 1040 -1000 {}
N 1040 -1000 1240 -1000 {}
N 1240 -1000 1240 -970 {}
C {lab_wire.sym} 1140 -1000 0 0 {name=l25 sig_type=std_logic lab=r8}
N 1000 -940 1000 -200 {}
N 1200 -940 1200 -200 {}
N 1040 -350 1040 -310 {}
C {lab_pin.sym} 1040 -310 0 1 {name=l26 sig_type=std_logic lab=vb}
N 1240 -350 1240 -310 {}
C {lab_pin.sym} 1240 -310 0 1 {name=l27 sig_type=std_logic lab=out}
T {Second stage} 1520 -1240 0 0 0.3 0.3 {}
T {NMOS pair with a PMOS mirror, so o2 reaches both rails} 1520 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -860 0 0 {name=M10
L=1
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -860 0 1 {name=M11
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1580 -890 1580 -1100 {}
N 1880 -890 1880 -1100 {}
N 1580 -860 1680 -860 {}
C {lab_pin.sym} 1680 -860 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 1880 -860 1780 -860 {}
C {lab_pin.sym} 1780 -860 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 1540 -860 1540 -960 {}
N 1540 -960 1920 -960 {}
N 1920 -960 1920 -860 {}
N 1540 -860 1540 -770 {}
N 1540 -770 1580 -770 {}
N 1580 -830 1580 -710 {}
N 1580 -710 1580 -590 {}
C {lab_wire.sym} 1580 -680 0 0 {name=l34 sig_type=std_logic lab=m2}
N 1880 -830 1880 -710 {}
N 1880 -710 1880 -590 {}
T {M11 a third of M10: o2 falls as out nears vb} 1930 -820 0 0 0.2 0.2 {}
T {1.26/1 for a fast m2 pole} 1400 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -560 0 0 {name=M8
L=0.4
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -560 0 1 {name=M9
L=0.4
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1540 -560 0 0 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 1920 -560 0 1 {name=l31 sig_type=std_logic lab=vb}
N 1580 -560 1660 -560 {}
C {lab_pin.sym} 1660 -560 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1880 -560 1800 -560 {}
C {lab_pin.sym} 1800 -560 0 0 {name=l37 sig_type=std_logic lab=vss}
N 1580 -530 1580 -480 {}
N 1880 -530 1880 -480 {}
N 1580 -480 1880 -480 {}
C {lab_wire.sym} 1640 -480 0 0 {name=l28 sig_type=std_logic lab=s2}
T {short L for speed, area kept for offset} 1600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1710 -420 0 0 {name=M7
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1730 -480 1730 -450 {}
N 1730 -390 1730 -200 {}
C {lab_pin.sym} 1690 -420 0 0 {name=l29 sig_type=std_logic lab=inp}
N 1730 -420 1790 -420 {}
C {lab_pin.sym} 1790 -420 0 1 {name=l38 sig_type=std_logic lab=vss}
T {tail at vth: about 2 uA, whatever the supply} 1760 -380 0 0 0.2 0.2 {}
T {Output inverters} 2060 -1240 0 0 0.3 0.3 {}
N 1880 -710 2060 -710 {}
C {lab_wire.sym} 1940 -710 0 0 {name=l35 sig_type=std_logic lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -860 0 0 {name=M12
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -560 0 0 {name=M13
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2120 -890 2120 -1100 {}
N 2120 -530 2120 -200 {}
N 2120 -830 2120 -590 {}
N 2080 -860 2060 -860 {}
N 2060 -860 2060 -560 {}
N 2060 -560 2080 -560 {}
N 2120 -860 2120 -890 {}
N 2120 -560 2120 -530 {}
N 2120 -710 2300 -710 {}
C {lab_wire.sym} 2180 -710 0 0 {name=l36 sig_type=std_logic lab=o3}
T {twice minimum, sharpens o2} 2130 -820 0 0 0.2 0.2 {}
T {twice minimum} 2130 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -860 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -560 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2360 -890 2360 -1100 {}
N 2360 -530 2360 -200 {}
N 2360 -830 2360 -590 {}
N 2320 -860 2300 -860 {}
N 2300 -860 2300 -560 {}
N 2300 -560 2320 -560 {}
N 2360 -860 2360 -890 {}
N 2360 -560 2360 -530 {}
N 2360 -710 2540 -710 {}
C {lab_wire.sym} 2420 -710 0 0 {name=l37 sig_type=std_logic lab=o4}
T {minimum} 2370 -820 0 0 0.2 0.2 {}
T {minimum} 2370 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -860 0 0 {name=M16
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -560 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2600 -890 2600 -1100 {}
N 2600 -530 2600 -200 {}
N 2600 -830 2600 -590 {}
N 2560 -860 2540 -860 {}
N 2540 -860 2540 -560 {}
N 2540 -560 2560 -560 {}
N 2600 -860 2600 -890 {}
N 2600 -560 2600 -530 {}
N 2600 -710 2760 -710 {}
T {twice N, balanced edges into 5 fF} 2610 -820 0 0 0.2 0.2 {}
T {minimum} 2610 -520 0 0 0.2 0.2 {}
T {Bias reference} -420 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -1000 0 1 {name=Md
L=1.58
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -300 -1030 -300 -1100 {}
N -300 -1100 -160 -1100 {}
N -300 -1000 -360 -1000 {}
C {lab_pin.sym} -360 -1000 0 0 {name=l39 sig_type=std_logic lab=vdd}
N -260 -1000 -260 -940 {}
N -260 -940 -300 -940 {}
N -300 -970 -300 -590 {}
C {lab_wire.sym} -300 -760 0 0 {name=l40 sig_type=std_logic lab=pb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -560 0 0 {name=Mr
L=5.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -340 -560 0 0 {name=l41 sig_type=std_logic lab=inp}
N -300 -560 -240 -560 {}
C {lab_pin.sym} -240 -560 0 1 {name=l42 sig_type=std_logic lab=vss}
N -300 -530 -300 -200 {}
N -300 -200 -160 -200 {}
T {0.55 uA with its gate at vth} -250 -520 0 0 0.2 0.2 {}
T {diode for the P tail} -250 -1060 0 0 0.2 0.2 {}

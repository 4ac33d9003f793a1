v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
balpfm_comparator.sch
Self-biased complementary comparator for the integration node
========================================================================} -300 -1150 0 0 0.4 0.4 {}
C {ipin.sym} -300 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -850 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -800 0 0 {name=p3 lab=trip}
C {iopin.sym} -300 -750 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -700 0 0 {name=p5 lab=vss}
T {Bazes input stage} 0 -1000 0 0 0.3 0.3 {}
T {inn drives the bias side (M1, M3), which keeps the load on integ low.} 0 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -900 0 0 {name=M6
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
C {lab_pin.sym} 220 -870 0 0 {name=l1 sig_type=std_logic lab=ps}
C {lab_pin.sym} 220 -930 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -900 0 0 {name=l3 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 -900 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {P tail, short to keep vb load small} 240 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -700 0 0 {name=M3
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
C {lab_pin.sym} 120 -670 0 0 {name=l5 sig_type=std_logic lab=vb}
C {lab_pin.sym} 120 -730 0 0 {name=l6 sig_type=std_logic lab=ps}
C {lab_pin.sym} 80 -700 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -700 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {32 um2 in 4 fingers, offset sigma near 2 mV} 140 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=M4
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
C {lab_pin.sym} 420 -670 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -730 0 0 {name=l10 sig_type=std_logic lab=ps}
C {lab_pin.sym} 380 -700 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -700 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {matched to M3} 440 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -500 0 0 {name=M1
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
C {lab_pin.sym} 120 -530 0 0 {name=l13 sig_type=std_logic lab=vb}
C {lab_pin.sym} 120 -470 0 0 {name=l14 sig_type=std_logic lab=ns}
C {lab_pin.sym} 80 -500 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
T {23.5 um2 in 4 fingers for offset} 140 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=M2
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
C {lab_pin.sym} 420 -530 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -470 0 0 {name=l18 sig_type=std_logic lab=ns}
C {lab_pin.sym} 380 -500 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -500 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matched to M1} 440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M5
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
C {lab_pin.sym} 220 -330 0 0 {name=l21 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 -270 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -300 0 0 {name=l23 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {N tail, 4.5 uA idle at tt} 240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -600 0 0 {name=R1
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 650 -630 0 0 {name=lr0a sig_type=std_logic lab=r1}
C {lab_pin.sym} 650 -570 0 0 {name=lr0b sig_type=std_logic lab=vb}
C {lab_pin.sym} 630 -600 0 0 {name=lr0c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 710 -600 0 0 {name=R2
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 710 -630 0 0 {name=lr1a sig_type=std_logic lab=r2}
C {lab_pin.sym} 710 -570 0 0 {name=lr1b sig_type=std_logic lab=r1}
C {lab_pin.sym} 690 -600 0 0 {name=lr1c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 770 -600 0 0 {name=R3
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 770 -630 0 0 {name=lr2a sig_type=std_logic lab=r3}
C {lab_pin.sym} 770 -570 0 0 {name=lr2b sig_type=std_logic lab=r2}
C {lab_pin.sym} 750 -600 0 0 {name=lr2c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 830 -600 0 0 {name=R4
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 830 -630 0 0 {name=lr3a sig_type=std_logic lab=r4}
C {lab_pin.sym} 830 -570 0 0 {name=lr3b sig_type=std_logic lab=r3}
C {lab_pin.sym} 810 -600 0 0 {name=lr3c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 890 -600 0 0 {name=R5
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 890 -630 0 0 {name=lr4a sig_type=std_logic lab=r5}
C {lab_pin.sym} 890 -570 0 0 {name=lr4b sig_type=std_logic lab=r4}
C {lab_pin.sym} 870 -600 0 0 {name=lr4c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -600 0 0 {name=R6
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 950 -630 0 0 {name=lr5a sig_type=std_logic lab=r6}
C {lab_pin.sym} 950 -570 0 0 {name=lr5b sig_type=std_logic lab=r5}
C {lab_pin.sym} 930 -600 0 0 {name=lr5c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 -600 0 0 {name=R7
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1010 -630 0 0 {name=lr6a sig_type=std_logic lab=r7}
C {lab_pin.sym} 1010 -570 0 0 {name=lr6b sig_type=std_logic lab=r6}
C {lab_pin.sym} 990 -600 0 0 {name=lr6c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1070 -600 0 0 {name=R8
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1070 -630 0 0 {name=lr7a sig_type=std_logic lab=r8}
C {lab_pin.sym} 1070 -570 0 0 {name=lr7b sig_type=std_logic lab=r7}
C {lab_pin.sym} 1050 -600 0 0 {name=lr7c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -420 0 0 {name=R9
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 650 -450 0 0 {name=lr8a sig_type=std_logic lab=r9}
C {lab_pin.sym} 650 -390 0 0 {name=lr8b sig_type=std_logic lab=r8}
C {lab_pin.sym} 630 -420 0 0 {name=lr8c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 710 -420 0 0 {name=R10
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 710 -450 0 0 {name=lr9a sig_type=std_logic lab=r10}
C {lab_pin.sym} 710 -390 0 0 {name=lr9b sig_type=std_logic lab=r9}
C {lab_pin.sym} 690 -420 0 0 {name=lr9c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 770 -420 0 0 {name=R11
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 770 -450 0 0 {name=lr10a sig_type=std_logic lab=r11}
C {lab_pin.sym} 770 -390 0 0 {name=lr10b sig_type=std_logic lab=r10}
C {lab_pin.sym} 750 -420 0 0 {name=lr10c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 830 -420 0 0 {name=R12
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 830 -450 0 0 {name=lr11a sig_type=std_logic lab=r12}
C {lab_pin.sym} 830 -390 0 0 {name=lr11b sig_type=std_logic lab=r11}
C {lab_pin.sym} 810 -420 0 0 {name=lr11c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 890 -420 0 0 {name=R13
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 890 -450 0 0 {name=lr12a sig_type=std_logic lab=r13}
C {lab_pin.sym} 890 -390 0 0 {name=lr12b sig_type=std_logic lab=r12}
C {lab_pin.sym} 870 -420 0 0 {name=lr12c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -420 0 0 {name=R14
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 950 -450 0 0 {name=lr13a sig_type=std_logic lab=r14}
C {lab_pin.sym} 950 -390 0 0 {name=lr13b sig_type=std_logic lab=r13}
C {lab_pin.sym} 930 -420 0 0 {name=lr13c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1010 -420 0 0 {name=R15
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1010 -450 0 0 {name=lr14a sig_type=std_logic lab=r15}
C {lab_pin.sym} 1010 -390 0 0 {name=lr14b sig_type=std_logic lab=r14}
C {lab_pin.sym} 990 -420 0 0 {name=lr14c sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1070 -420 0 0 {name=R16
L=27
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1070 -450 0 0 {name=lr15a sig_type=std_logic lab=out}
C {lab_pin.sym} 1070 -390 0 0 {name=lr15b sig_type=std_logic lab=r15}
C {lab_pin.sym} 1050 -420 0 0 {name=lr15c sig_type=std_logic lab=vss}
T {440 kOhm in 16 bars of high_po: gain near 10} 650 -680 0 0 0.2 0.2 {}
T {Second stage} 900 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=M7
L=1
W=2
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
C {lab_pin.sym} 1020 -870 0 0 {name=l28 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1020 -930 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -900 0 0 {name=l30 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1020 -900 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {tail from vb, idles at zero} 1040 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=M8
L=0.8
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
C {lab_pin.sym} 920 -670 0 0 {name=l32 sig_type=std_logic lab=m2}
C {lab_pin.sym} 920 -730 0 0 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 880 -700 0 0 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 -700 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {small gate load on out} 940 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=M9
L=0.8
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
C {lab_pin.sym} 1220 -670 0 0 {name=l36 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 -730 0 0 {name=l37 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 -700 0 0 {name=l38 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 -700 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {matched to M8} 1240 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -500 0 0 {name=M10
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -530 0 0 {name=l40 sig_type=std_logic lab=m2}
C {lab_pin.sym} 920 -470 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -500 0 0 {name=l42 sig_type=std_logic lab=m2}
C {lab_pin.sym} 920 -500 0 0 {name=l43 sig_type=std_logic lab=vss}
T {small mirror, fast m2 pole} 940 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=M11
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -530 0 0 {name=l44 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 -470 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -500 0 0 {name=l46 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1220 -500 0 0 {name=l47 sig_type=std_logic lab=vss}
T {matched to M10} 1240 -520 0 0 0.2 0.2 {}
T {Output inverters} 1450 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=M12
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
C {lab_pin.sym} 1520 -670 0 0 {name=l48 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1520 -730 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -700 0 0 {name=l50 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1520 -700 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {minimum, sharpens o2} 1540 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M13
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
C {lab_pin.sym} 1520 -530 0 0 {name=l52 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1520 -470 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -500 0 0 {name=l54 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1520 -500 0 0 {name=l55 sig_type=std_logic lab=vss}
T {minimum} 1540 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -700 0 0 {name=M14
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
C {lab_pin.sym} 1770 -670 0 0 {name=l56 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1770 -730 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1730 -700 0 0 {name=l58 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1770 -700 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {minimum} 1790 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -500 0 0 {name=M15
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
C {lab_pin.sym} 1770 -530 0 0 {name=l60 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1770 -470 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 -500 0 0 {name=l62 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1770 -500 0 0 {name=l63 sig_type=std_logic lab=vss}
T {minimum} 1790 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=M16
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
C {lab_pin.sym} 2020 -670 0 0 {name=l64 sig_type=std_logic lab=trip}
C {lab_pin.sym} 2020 -730 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -700 0 0 {name=l66 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2020 -700 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {twice N, balanced edges into 5 fF} 2040 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=M17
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
C {lab_pin.sym} 2020 -530 0 0 {name=l68 sig_type=std_logic lab=trip}
C {lab_pin.sym} 2020 -470 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -500 0 0 {name=l70 sig_type=std_logic lab=o4}
C {lab_pin.sym} 2020 -500 0 0 {name=l71 sig_type=std_logic lab=vss}
T {minimum} 2040 -520 0 0 0.2 0.2 {}
T {Wire load estimates} 0 -180 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 -100 0 0 {name=C1
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 0 -130 0 0 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -70 0 0 {name=l73 sig_type=std_logic lab=vss}
T {wire} 20 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -100 0 0 {name=C2
m=1
value=2f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 200 -130 0 0 {name=l74 sig_type=std_logic lab=vb}
C {lab_pin.sym} 200 -70 0 0 {name=l75 sig_type=std_logic lab=vss}
T {wire} 220 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 -100 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 400 -130 0 0 {name=l76 sig_type=std_logic lab=ns}
C {lab_pin.sym} 400 -70 0 0 {name=l77 sig_type=std_logic lab=vss}
T {wire} 420 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -100 0 0 {name=C4
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 600 -130 0 0 {name=l78 sig_type=std_logic lab=ps}
C {lab_pin.sym} 600 -70 0 0 {name=l79 sig_type=std_logic lab=vss}
T {wire} 620 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -100 0 0 {name=C5
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 800 -130 0 0 {name=l80 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 -70 0 0 {name=l81 sig_type=std_logic lab=vss}
T {wire} 820 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -100 0 0 {name=C6
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 1000 -130 0 0 {name=l82 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1000 -70 0 0 {name=l83 sig_type=std_logic lab=vss}
T {wire} 1020 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=C7
m=1
value=1f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 1200 -130 0 0 {name=l84 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1200 -70 0 0 {name=l85 sig_type=std_logic lab=vss}
T {wire} 1220 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -100 0 0 {name=C8
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 1400 -130 0 0 {name=l86 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1400 -70 0 0 {name=l87 sig_type=std_logic lab=vss}
T {wire} 1420 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -100 0 0 {name=C9
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open}
C {lab_pin.sym} 1600 -130 0 0 {name=l88 sig_type=std_logic lab=o4}
C {lab_pin.sym} 1600 -70 0 0 {name=l89 sig_type=std_logic lab=vss}
T {wire} 1620 -110 0 0 0.2 0.2 {}

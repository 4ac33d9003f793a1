v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} -400 -1560 0 0 0.4 0.4 {}
T {balpfm_calsrc.sch: calibration current source for the park node} -400 -1520 0 0 0.4 0.4 {}
T {==================================================} -400 -1480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -1300 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 -1250 0 0 {name=p2 lab=pc}
C {devices/opin.sym} -400 -1200 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -1150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -1100 0 0 {name=p5 lab=vss}
T {PMOS mirror, ten input units} 0 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1300 0 0 {name=MPI1A
W=3
L=20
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
C {devices/lab_pin.sym} 20 -1270 0 0 {name=l1 sig_type=std_logic lab=unit1_1}
C {devices/lab_pin.sym} -20 -1300 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -1330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -1300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {unit 1: 4 x 3/20 in series, area for matching} 50 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MPI1B
W=3
L=20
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
C {devices/lab_pin.sym} 20 -1170 0 0 {name=l5 sig_type=std_logic lab=unit1_2}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -1230 0 0 {name=l7 sig_type=std_logic lab=unit1_1}
C {devices/lab_pin.sym} 20 -1200 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {unit 1: 4 x 3/20 in series, area for matching} 50 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MPI1C
W=3
L=20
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
C {devices/lab_pin.sym} 20 -1070 0 0 {name=l9 sig_type=std_logic lab=unit1_3}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -1130 0 0 {name=l11 sig_type=std_logic lab=unit1_2}
C {devices/lab_pin.sym} 20 -1100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {unit 1: 4 x 3/20 in series, area for matching} 50 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MPI1D
W=3
L=20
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
C {devices/lab_pin.sym} 20 -970 0 0 {name=l13 sig_type=std_logic lab=unit1_cascode}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l15 sig_type=std_logic lab=unit1_3}
C {devices/lab_pin.sym} 20 -1000 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {unit 1: 4 x 3/20 in series, area for matching} 50 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=MCI1
W=4
L=2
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
C {devices/lab_pin.sym} 20 -870 0 0 {name=l17 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l19 sig_type=std_logic lab=unit1_cascode}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 50 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1300 0 0 {name=MPI2A
W=3
L=20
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
C {devices/lab_pin.sym} 440 -1270 0 0 {name=l21 sig_type=std_logic lab=unit2_1}
C {devices/lab_pin.sym} 400 -1300 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 -1330 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -1300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {unit 2: 4 x 3/20 in series, area for matching} 470 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1200 0 0 {name=MPI2B
W=3
L=20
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
C {devices/lab_pin.sym} 440 -1170 0 0 {name=l25 sig_type=std_logic lab=unit2_2}
C {devices/lab_pin.sym} 400 -1200 0 0 {name=l26 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 -1230 0 0 {name=l27 sig_type=std_logic lab=unit2_1}
C {devices/lab_pin.sym} 440 -1200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {unit 2: 4 x 3/20 in series, area for matching} 470 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1100 0 0 {name=MPI2C
W=3
L=20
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
C {devices/lab_pin.sym} 440 -1070 0 0 {name=l29 sig_type=std_logic lab=unit2_3}
C {devices/lab_pin.sym} 400 -1100 0 0 {name=l30 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 -1130 0 0 {name=l31 sig_type=std_logic lab=unit2_2}
C {devices/lab_pin.sym} 440 -1100 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {unit 2: 4 x 3/20 in series, area for matching} 470 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -1000 0 0 {name=MPI2D
W=3
L=20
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
C {devices/lab_pin.sym} 440 -970 0 0 {name=l33 sig_type=std_logic lab=unit2_cascode}
C {devices/lab_pin.sym} 400 -1000 0 0 {name=l34 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 -1030 0 0 {name=l35 sig_type=std_logic lab=unit2_3}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {unit 2: 4 x 3/20 in series, area for matching} 470 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -900 0 0 {name=MCI2
W=4
L=2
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
C {devices/lab_pin.sym} 440 -870 0 0 {name=l37 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l38 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 440 -930 0 0 {name=l39 sig_type=std_logic lab=unit2_cascode}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 470 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1300 0 0 {name=MPI3A
W=3
L=20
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
C {devices/lab_pin.sym} 860 -1270 0 0 {name=l41 sig_type=std_logic lab=unit3_1}
C {devices/lab_pin.sym} 820 -1300 0 0 {name=l42 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 -1330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -1300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {unit 3: 4 x 3/20 in series, area for matching} 890 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1200 0 0 {name=MPI3B
W=3
L=20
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
C {devices/lab_pin.sym} 860 -1170 0 0 {name=l45 sig_type=std_logic lab=unit3_2}
C {devices/lab_pin.sym} 820 -1200 0 0 {name=l46 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 -1230 0 0 {name=l47 sig_type=std_logic lab=unit3_1}
C {devices/lab_pin.sym} 860 -1200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {unit 3: 4 x 3/20 in series, area for matching} 890 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1100 0 0 {name=MPI3C
W=3
L=20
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
C {devices/lab_pin.sym} 860 -1070 0 0 {name=l49 sig_type=std_logic lab=unit3_3}
C {devices/lab_pin.sym} 820 -1100 0 0 {name=l50 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 -1130 0 0 {name=l51 sig_type=std_logic lab=unit3_2}
C {devices/lab_pin.sym} 860 -1100 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {unit 3: 4 x 3/20 in series, area for matching} 890 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1000 0 0 {name=MPI3D
W=3
L=20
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
C {devices/lab_pin.sym} 860 -970 0 0 {name=l53 sig_type=std_logic lab=unit3_cascode}
C {devices/lab_pin.sym} 820 -1000 0 0 {name=l54 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 -1030 0 0 {name=l55 sig_type=std_logic lab=unit3_3}
C {devices/lab_pin.sym} 860 -1000 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {unit 3: 4 x 3/20 in series, area for matching} 890 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -900 0 0 {name=MCI3
W=4
L=2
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
C {devices/lab_pin.sym} 860 -870 0 0 {name=l57 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l58 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 860 -930 0 0 {name=l59 sig_type=std_logic lab=unit3_cascode}
C {devices/lab_pin.sym} 860 -900 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 890 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1300 0 0 {name=MPI4A
W=3
L=20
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
C {devices/lab_pin.sym} 1280 -1270 0 0 {name=l61 sig_type=std_logic lab=unit4_1}
C {devices/lab_pin.sym} 1240 -1300 0 0 {name=l62 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1280 -1330 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -1300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {unit 4: 4 x 3/20 in series, area for matching} 1310 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1200 0 0 {name=MPI4B
W=3
L=20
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
C {devices/lab_pin.sym} 1280 -1170 0 0 {name=l65 sig_type=std_logic lab=unit4_2}
C {devices/lab_pin.sym} 1240 -1200 0 0 {name=l66 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1280 -1230 0 0 {name=l67 sig_type=std_logic lab=unit4_1}
C {devices/lab_pin.sym} 1280 -1200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {unit 4: 4 x 3/20 in series, area for matching} 1310 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1100 0 0 {name=MPI4C
W=3
L=20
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
C {devices/lab_pin.sym} 1280 -1070 0 0 {name=l69 sig_type=std_logic lab=unit4_3}
C {devices/lab_pin.sym} 1240 -1100 0 0 {name=l70 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1280 -1130 0 0 {name=l71 sig_type=std_logic lab=unit4_2}
C {devices/lab_pin.sym} 1280 -1100 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {unit 4: 4 x 3/20 in series, area for matching} 1310 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -1000 0 0 {name=MPI4D
W=3
L=20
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
C {devices/lab_pin.sym} 1280 -970 0 0 {name=l73 sig_type=std_logic lab=unit4_cascode}
C {devices/lab_pin.sym} 1240 -1000 0 0 {name=l74 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1280 -1030 0 0 {name=l75 sig_type=std_logic lab=unit4_3}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {unit 4: 4 x 3/20 in series, area for matching} 1310 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -900 0 0 {name=MCI4
W=4
L=2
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
C {devices/lab_pin.sym} 1280 -870 0 0 {name=l77 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l78 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1280 -930 0 0 {name=l79 sig_type=std_logic lab=unit4_cascode}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 1310 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1300 0 0 {name=MPI5A
W=3
L=20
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
C {devices/lab_pin.sym} 1700 -1270 0 0 {name=l81 sig_type=std_logic lab=unit5_1}
C {devices/lab_pin.sym} 1660 -1300 0 0 {name=l82 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1700 -1330 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -1300 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {unit 5: 4 x 3/20 in series, area for matching} 1730 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1200 0 0 {name=MPI5B
W=3
L=20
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
C {devices/lab_pin.sym} 1700 -1170 0 0 {name=l85 sig_type=std_logic lab=unit5_2}
C {devices/lab_pin.sym} 1660 -1200 0 0 {name=l86 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1700 -1230 0 0 {name=l87 sig_type=std_logic lab=unit5_1}
C {devices/lab_pin.sym} 1700 -1200 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {unit 5: 4 x 3/20 in series, area for matching} 1730 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1100 0 0 {name=MPI5C
W=3
L=20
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
C {devices/lab_pin.sym} 1700 -1070 0 0 {name=l89 sig_type=std_logic lab=unit5_3}
C {devices/lab_pin.sym} 1660 -1100 0 0 {name=l90 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1700 -1130 0 0 {name=l91 sig_type=std_logic lab=unit5_2}
C {devices/lab_pin.sym} 1700 -1100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {unit 5: 4 x 3/20 in series, area for matching} 1730 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -1000 0 0 {name=MPI5D
W=3
L=20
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
C {devices/lab_pin.sym} 1700 -970 0 0 {name=l93 sig_type=std_logic lab=unit5_cascode}
C {devices/lab_pin.sym} 1660 -1000 0 0 {name=l94 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1700 -1030 0 0 {name=l95 sig_type=std_logic lab=unit5_3}
C {devices/lab_pin.sym} 1700 -1000 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {unit 5: 4 x 3/20 in series, area for matching} 1730 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -900 0 0 {name=MCI5
W=4
L=2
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
C {devices/lab_pin.sym} 1700 -870 0 0 {name=l97 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1660 -900 0 0 {name=l98 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1700 -930 0 0 {name=l99 sig_type=std_logic lab=unit5_cascode}
C {devices/lab_pin.sym} 1700 -900 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 1730 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1300 0 0 {name=MPI6A
W=3
L=20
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
C {devices/lab_pin.sym} 2120 -1270 0 0 {name=l101 sig_type=std_logic lab=unit6_1}
C {devices/lab_pin.sym} 2080 -1300 0 0 {name=l102 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2120 -1330 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -1300 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {unit 6: 4 x 3/20 in series, area for matching} 2150 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1200 0 0 {name=MPI6B
W=3
L=20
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
C {devices/lab_pin.sym} 2120 -1170 0 0 {name=l105 sig_type=std_logic lab=unit6_2}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l106 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2120 -1230 0 0 {name=l107 sig_type=std_logic lab=unit6_1}
C {devices/lab_pin.sym} 2120 -1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {unit 6: 4 x 3/20 in series, area for matching} 2150 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1100 0 0 {name=MPI6C
W=3
L=20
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
C {devices/lab_pin.sym} 2120 -1070 0 0 {name=l109 sig_type=std_logic lab=unit6_3}
C {devices/lab_pin.sym} 2080 -1100 0 0 {name=l110 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2120 -1130 0 0 {name=l111 sig_type=std_logic lab=unit6_2}
C {devices/lab_pin.sym} 2120 -1100 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {unit 6: 4 x 3/20 in series, area for matching} 2150 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=MPI6D
W=3
L=20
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
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l113 sig_type=std_logic lab=unit6_cascode}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l114 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l115 sig_type=std_logic lab=unit6_3}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {unit 6: 4 x 3/20 in series, area for matching} 2150 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -900 0 0 {name=MCI6
W=4
L=2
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
C {devices/lab_pin.sym} 2120 -870 0 0 {name=l117 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l118 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2120 -930 0 0 {name=l119 sig_type=std_logic lab=unit6_cascode}
C {devices/lab_pin.sym} 2120 -900 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 2150 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -1300 0 0 {name=MPI7A
W=3
L=20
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
C {devices/lab_pin.sym} 2540 -1270 0 0 {name=l121 sig_type=std_logic lab=unit7_1}
C {devices/lab_pin.sym} 2500 -1300 0 0 {name=l122 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 -1330 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2540 -1300 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {unit 7: 4 x 3/20 in series, area for matching} 2570 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -1200 0 0 {name=MPI7B
W=3
L=20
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
C {devices/lab_pin.sym} 2540 -1170 0 0 {name=l125 sig_type=std_logic lab=unit7_2}
C {devices/lab_pin.sym} 2500 -1200 0 0 {name=l126 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 -1230 0 0 {name=l127 sig_type=std_logic lab=unit7_1}
C {devices/lab_pin.sym} 2540 -1200 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {unit 7: 4 x 3/20 in series, area for matching} 2570 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -1100 0 0 {name=MPI7C
W=3
L=20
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
C {devices/lab_pin.sym} 2540 -1070 0 0 {name=l129 sig_type=std_logic lab=unit7_3}
C {devices/lab_pin.sym} 2500 -1100 0 0 {name=l130 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 -1130 0 0 {name=l131 sig_type=std_logic lab=unit7_2}
C {devices/lab_pin.sym} 2540 -1100 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {unit 7: 4 x 3/20 in series, area for matching} 2570 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -1000 0 0 {name=MPI7D
W=3
L=20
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
C {devices/lab_pin.sym} 2540 -970 0 0 {name=l133 sig_type=std_logic lab=unit7_cascode}
C {devices/lab_pin.sym} 2500 -1000 0 0 {name=l134 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 -1030 0 0 {name=l135 sig_type=std_logic lab=unit7_3}
C {devices/lab_pin.sym} 2540 -1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {unit 7: 4 x 3/20 in series, area for matching} 2570 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -900 0 0 {name=MCI7
W=4
L=2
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
C {devices/lab_pin.sym} 2540 -870 0 0 {name=l137 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2500 -900 0 0 {name=l138 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2540 -930 0 0 {name=l139 sig_type=std_logic lab=unit7_cascode}
C {devices/lab_pin.sym} 2540 -900 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 2570 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1300 0 0 {name=MPI8A
W=3
L=20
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
C {devices/lab_pin.sym} 2960 -1270 0 0 {name=l141 sig_type=std_logic lab=unit8_1}
C {devices/lab_pin.sym} 2920 -1300 0 0 {name=l142 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 -1330 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 -1300 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {unit 8: 4 x 3/20 in series, area for matching} 2990 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1200 0 0 {name=MPI8B
W=3
L=20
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
C {devices/lab_pin.sym} 2960 -1170 0 0 {name=l145 sig_type=std_logic lab=unit8_2}
C {devices/lab_pin.sym} 2920 -1200 0 0 {name=l146 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 -1230 0 0 {name=l147 sig_type=std_logic lab=unit8_1}
C {devices/lab_pin.sym} 2960 -1200 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {unit 8: 4 x 3/20 in series, area for matching} 2990 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1100 0 0 {name=MPI8C
W=3
L=20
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
C {devices/lab_pin.sym} 2960 -1070 0 0 {name=l149 sig_type=std_logic lab=unit8_3}
C {devices/lab_pin.sym} 2920 -1100 0 0 {name=l150 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 -1130 0 0 {name=l151 sig_type=std_logic lab=unit8_2}
C {devices/lab_pin.sym} 2960 -1100 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {unit 8: 4 x 3/20 in series, area for matching} 2990 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1000 0 0 {name=MPI8D
W=3
L=20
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
C {devices/lab_pin.sym} 2960 -970 0 0 {name=l153 sig_type=std_logic lab=unit8_cascode}
C {devices/lab_pin.sym} 2920 -1000 0 0 {name=l154 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 -1030 0 0 {name=l155 sig_type=std_logic lab=unit8_3}
C {devices/lab_pin.sym} 2960 -1000 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {unit 8: 4 x 3/20 in series, area for matching} 2990 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 -900 0 0 {name=MCI8
W=4
L=2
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
C {devices/lab_pin.sym} 2960 -870 0 0 {name=l157 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2920 -900 0 0 {name=l158 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2960 -930 0 0 {name=l159 sig_type=std_logic lab=unit8_cascode}
C {devices/lab_pin.sym} 2960 -900 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 2990 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -1300 0 0 {name=MPI9A
W=3
L=20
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
C {devices/lab_pin.sym} 3380 -1270 0 0 {name=l161 sig_type=std_logic lab=unit9_1}
C {devices/lab_pin.sym} 3340 -1300 0 0 {name=l162 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3380 -1330 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -1300 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {unit 9: 4 x 3/20 in series, area for matching} 3410 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -1200 0 0 {name=MPI9B
W=3
L=20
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
C {devices/lab_pin.sym} 3380 -1170 0 0 {name=l165 sig_type=std_logic lab=unit9_2}
C {devices/lab_pin.sym} 3340 -1200 0 0 {name=l166 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3380 -1230 0 0 {name=l167 sig_type=std_logic lab=unit9_1}
C {devices/lab_pin.sym} 3380 -1200 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {unit 9: 4 x 3/20 in series, area for matching} 3410 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -1100 0 0 {name=MPI9C
W=3
L=20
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
C {devices/lab_pin.sym} 3380 -1070 0 0 {name=l169 sig_type=std_logic lab=unit9_3}
C {devices/lab_pin.sym} 3340 -1100 0 0 {name=l170 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3380 -1130 0 0 {name=l171 sig_type=std_logic lab=unit9_2}
C {devices/lab_pin.sym} 3380 -1100 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {unit 9: 4 x 3/20 in series, area for matching} 3410 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -1000 0 0 {name=MPI9D
W=3
L=20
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
C {devices/lab_pin.sym} 3380 -970 0 0 {name=l173 sig_type=std_logic lab=unit9_cascode}
C {devices/lab_pin.sym} 3340 -1000 0 0 {name=l174 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3380 -1030 0 0 {name=l175 sig_type=std_logic lab=unit9_3}
C {devices/lab_pin.sym} 3380 -1000 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {unit 9: 4 x 3/20 in series, area for matching} 3410 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -900 0 0 {name=MCI9
W=4
L=2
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
C {devices/lab_pin.sym} 3380 -870 0 0 {name=l177 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3340 -900 0 0 {name=l178 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3380 -930 0 0 {name=l179 sig_type=std_logic lab=unit9_cascode}
C {devices/lab_pin.sym} 3380 -900 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 3410 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 -1300 0 0 {name=MPI10A
W=3
L=20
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
C {devices/lab_pin.sym} 3800 -1270 0 0 {name=l181 sig_type=std_logic lab=unit10_1}
C {devices/lab_pin.sym} 3760 -1300 0 0 {name=l182 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3800 -1330 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3800 -1300 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {unit 10: 4 x 3/20 in series, area for matching} 3830 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 -1200 0 0 {name=MPI10B
W=3
L=20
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
C {devices/lab_pin.sym} 3800 -1170 0 0 {name=l185 sig_type=std_logic lab=unit10_2}
C {devices/lab_pin.sym} 3760 -1200 0 0 {name=l186 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3800 -1230 0 0 {name=l187 sig_type=std_logic lab=unit10_1}
C {devices/lab_pin.sym} 3800 -1200 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {unit 10: 4 x 3/20 in series, area for matching} 3830 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 -1100 0 0 {name=MPI10C
W=3
L=20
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
C {devices/lab_pin.sym} 3800 -1070 0 0 {name=l189 sig_type=std_logic lab=unit10_3}
C {devices/lab_pin.sym} 3760 -1100 0 0 {name=l190 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3800 -1130 0 0 {name=l191 sig_type=std_logic lab=unit10_2}
C {devices/lab_pin.sym} 3800 -1100 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {unit 10: 4 x 3/20 in series, area for matching} 3830 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 -1000 0 0 {name=MPI10D
W=3
L=20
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
C {devices/lab_pin.sym} 3800 -970 0 0 {name=l193 sig_type=std_logic lab=unit10_cascode}
C {devices/lab_pin.sym} 3760 -1000 0 0 {name=l194 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3800 -1030 0 0 {name=l195 sig_type=std_logic lab=unit10_3}
C {devices/lab_pin.sym} 3800 -1000 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {unit 10: 4 x 3/20 in series, area for matching} 3830 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 -900 0 0 {name=MCI10
W=4
L=2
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
C {devices/lab_pin.sym} 3800 -870 0 0 {name=l197 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3760 -900 0 0 {name=l198 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3800 -930 0 0 {name=l199 sig_type=std_logic lab=unit10_cascode}
C {devices/lab_pin.sym} 3800 -900 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {LVT, Vt step sets the mirror Vds} 3830 -910 0 0 0.2 0.2 {}
T {PMOS mirror output unit, NMOS turnaround and sink} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPOA
W=3
L=20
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
C {devices/lab_pin.sym} 20 -570 0 0 {name=l201 sig_type=std_logic lab=out_1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l202 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {output unit: 4 x 3/20, as the input units} 50 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPOB
W=3
L=20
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
C {devices/lab_pin.sym} 20 -470 0 0 {name=l205 sig_type=std_logic lab=out_2}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l206 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l207 sig_type=std_logic lab=out_1}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {output unit: 4 x 3/20, as the input units} 50 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPOC
W=3
L=20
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
C {devices/lab_pin.sym} 20 -370 0 0 {name=l209 sig_type=std_logic lab=out_3}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l210 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l211 sig_type=std_logic lab=out_2}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {output unit: 4 x 3/20, as the input units} 50 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPOD
W=3
L=20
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
C {devices/lab_pin.sym} 20 -270 0 0 {name=l213 sig_type=std_logic lab=out_cascode}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l214 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l215 sig_type=std_logic lab=out_3}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {output unit: 4 x 3/20, as the input units} 50 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MCO
W=4
L=2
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
C {devices/lab_pin.sym} 20 -170 0 0 {name=l217 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l218 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l219 sig_type=std_logic lab=out_cascode}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {LVT, as the input cascodes} 50 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -600 0 0 {name=MNL
W=10
L=1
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
C {devices/lab_pin.sym} 440 -630 0 0 {name=l221 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l222 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 440 -570 0 0 {name=l223 sig_type=std_logic lab=diode_drain}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {LVT drop sets diode Vds near pc} 470 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -480 0 0 {name=MNDT
W=32
L=4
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
C {devices/lab_pin.sym} 440 -510 0 0 {name=l225 sig_type=std_logic lab=diode_drain}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l226 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 440 -450 0 0 {name=l227 sig_type=std_logic lab=diode_1}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l228 sig_type=std_logic lab=vss}
T {wide top device, flat against Vds} 470 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -380 0 0 {name=MND1
W=8
L=20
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
C {devices/lab_pin.sym} 440 -410 0 0 {name=l229 sig_type=std_logic lab=diode_1}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l230 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 440 -350 0 0 {name=l231 sig_type=std_logic lab=diode_2}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l232 sig_type=std_logic lab=vss}
T {4 x 8/20 in series, area for matching} 470 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -280 0 0 {name=MND2
W=8
L=20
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
C {devices/lab_pin.sym} 440 -310 0 0 {name=l233 sig_type=std_logic lab=diode_2}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l234 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l235 sig_type=std_logic lab=diode_3}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l236 sig_type=std_logic lab=vss}
T {4 x 8/20 in series, area for matching} 470 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=MND3
W=8
L=20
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
C {devices/lab_pin.sym} 440 -210 0 0 {name=l237 sig_type=std_logic lab=diode_3}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l238 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l239 sig_type=std_logic lab=diode_4}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l240 sig_type=std_logic lab=vss}
T {4 x 8/20 in series, area for matching} 470 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -80 0 0 {name=MND4
W=8
L=20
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
C {devices/lab_pin.sym} 440 -110 0 0 {name=l241 sig_type=std_logic lab=diode_4}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l242 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l244 sig_type=std_logic lab=vss}
T {4 x 8/20 in series, area for matching} 470 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -480 0 0 {name=MNST
W=32
L=4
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
C {devices/lab_pin.sym} 860 -510 0 0 {name=l245 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l246 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 860 -450 0 0 {name=l247 sig_type=std_logic lab=sink_1}
C {devices/lab_pin.sym} 860 -480 0 0 {name=l248 sig_type=std_logic lab=vss}
T {as the diode top device} 890 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -380 0 0 {name=MNS1
W=8
L=20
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
C {devices/lab_pin.sym} 860 -410 0 0 {name=l249 sig_type=std_logic lab=sink_1}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l250 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 860 -350 0 0 {name=l251 sig_type=std_logic lab=sink_2}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l252 sig_type=std_logic lab=vss}
T {as the diode stack} 890 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -280 0 0 {name=MNS2
W=8
L=20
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
C {devices/lab_pin.sym} 860 -310 0 0 {name=l253 sig_type=std_logic lab=sink_2}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l254 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l255 sig_type=std_logic lab=sink_3}
C {devices/lab_pin.sym} 860 -280 0 0 {name=l256 sig_type=std_logic lab=vss}
T {as the diode stack} 890 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -180 0 0 {name=MNS3
W=8
L=20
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
C {devices/lab_pin.sym} 860 -210 0 0 {name=l257 sig_type=std_logic lab=sink_3}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l258 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l259 sig_type=std_logic lab=sink_4}
C {devices/lab_pin.sym} 860 -180 0 0 {name=l260 sig_type=std_logic lab=vss}
T {as the diode stack} 890 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=MNS4
W=8
L=20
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
C {devices/lab_pin.sym} 860 -110 0 0 {name=l261 sig_type=std_logic lab=sink_4}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l262 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -80 0 0 {name=l264 sig_type=std_logic lab=vss}
T {as the diode stack} 890 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -480 0 0 {name=CPC model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -510 0 0 {name=l265 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1260 -450 0 0 {name=l266 sig_type=std_logic lab=vss}
T {2 pF park capacitance} 1290 -490 0 0 0.2 0.2 {}
T {One-shot bias} 1680 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -600 0 0 {name=MPB
W=1
L=1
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
C {devices/lab_pin.sym} 1700 -570 0 0 {name=l267 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l268 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1700 -630 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -600 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {one-shot reference size} 1730 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -480 0 0 {name=MNB
W=2.2
L=20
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
C {devices/lab_pin.sym} 1700 -510 0 0 {name=l271 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 -480 0 0 {name=l272 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=l273 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -480 0 0 {name=l274 sig_type=std_logic lab=vss}
T {about 100 nA, not matched} 1730 -490 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -600 0 0 {name=CW1
m=1
value=10f
lvs_ignore=open}
C {devices/lab_pin.sym} 2100 -630 0 0 {name=l275 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2100 -570 0 0 {name=l276 sig_type=std_logic lab=vss}
T {estimated wire load} 2130 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -480 0 0 {name=CW2
m=1
value=5f
lvs_ignore=open}
C {devices/lab_pin.sym} 2100 -510 0 0 {name=l277 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2100 -450 0 0 {name=l278 sig_type=std_logic lab=vss}
T {estimated wire load} 2130 -490 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -360 0 0 {name=CW3
m=1
value=5f
lvs_ignore=open}
C {devices/lab_pin.sym} 2100 -390 0 0 {name=l279 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l280 sig_type=std_logic lab=vss}
T {estimated wire load} 2130 -370 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 -240 0 0 {name=CW4
m=1
value=2f
lvs_ignore=open}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l281 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2100 -210 0 0 {name=l282 sig_type=std_logic lab=vss}
T {estimated wire load} 2130 -250 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
balpfm_calsrc.sch
Calibration current source for the park node
========================================================================} 100 -1560 0 0 0.4 0.4 {}
C {devices/iopin.sym} 100 -620 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} 4150 -420 0 0 {name=p2 lab=pc}
C {devices/opin.sym} 4700 -500 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} 100 -1240 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 180 0 1 {name=p5 lab=vss}
T {4 x 3/20 in series a unit,
area for matching} 400 -1000 0 1 0.2 0.2 {}
T {LVT, Vt step sets
the mirror Vds} 400 -745 0 1 0.2 0.2 {}
T {PMOS mirror, ten input units} 440 -1300 0 0 0.3 0.3 {}
T {output unit: 4 x 3/20,
as the input units} 3370 -1000 0 0 0.2 0.2 {}
T {LVT, as the input cascodes} 3370 -730 0 0 0.2 0.2 {}
T {output unit} 3140 -1300 0 0 0.3 0.3 {}
T {LVT drop sets diode
Vds near pc} 3070 -455 0 1 0.2 0.2 {}
T {wide top device,
flat against Vds} 3070 -355 0 1 0.2 0.2 {}
T {4 x 8/20 in series,
area for matching} 3070 -105 0 1 0.2 0.2 {}
T {as the diode top device} 3570 -345 0 0 0.2 0.2 {}
T {as the diode stack} 3570 -95 0 0 0.2 0.2 {}
T {NMOS turnaround, 1:1} 2940 -590 0 0 0.3 0.3 {}
T {2 pF park capacitance} 3990 -215 0 0 0.2 0.2 {}
T {park capacitor} 3790 -590 0 0 0.3 0.3 {}
T {one-shot reference size} 4590 -1135 0 0 0.2 0.2 {}
T {about 100 nA, not matched} 4590 45 0 0 0.2 0.2 {}
T {one-shot bias} 4390 -1300 0 0 0.3 0.3 {}
T {estimated wire loads, left open for LVS} 640 -90 0 0 0.2 0.2 {}
T {wire loads} 640 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1120 0 0 {name=MPI1A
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -1020 0 0 {name=MPI1B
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -920 0 0 {name=MPI1C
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -820 0 0 {name=MPI1D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -720 0 0 {name=MCI1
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -1120 0 0 {name=MPI2A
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -1020 0 0 {name=MPI2B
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -920 0 0 {name=MPI2C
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -820 0 0 {name=MPI2D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -720 0 0 {name=MCI2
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1120 0 0 {name=MPI3A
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1020 0 0 {name=MPI3B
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 -920 0 0 {name=MPI3C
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
C {sky130_fd_pr/pfet_01v8.sym} 1020 -820 0 0 {name=MPI3D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -720 0 0 {name=MCI3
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1120 0 0 {name=MPI4A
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1020 0 0 {name=MPI4B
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -920 0 0 {name=MPI4C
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -820 0 0 {name=MPI4D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -720 0 0 {name=MCI4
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -1120 0 0 {name=MPI5A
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -1020 0 0 {name=MPI5B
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -920 0 0 {name=MPI5C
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -820 0 0 {name=MPI5D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -720 0 0 {name=MCI5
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1120 0 0 {name=MPI6A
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1020 0 0 {name=MPI6B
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -920 0 0 {name=MPI6C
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -820 0 0 {name=MPI6D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -720 0 0 {name=MCI6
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
C {sky130_fd_pr/pfet_01v8.sym} 2060 -1120 0 0 {name=MPI7A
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
C {sky130_fd_pr/pfet_01v8.sym} 2060 -1020 0 0 {name=MPI7B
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
C {sky130_fd_pr/pfet_01v8.sym} 2060 -920 0 0 {name=MPI7C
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
C {sky130_fd_pr/pfet_01v8.sym} 2060 -820 0 0 {name=MPI7D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 -720 0 0 {name=MCI7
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
C {sky130_fd_pr/pfet_01v8.sym} 2320 -1120 0 0 {name=MPI8A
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
C {sky130_fd_pr/pfet_01v8.sym} 2320 -1020 0 0 {name=MPI8B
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
C {sky130_fd_pr/pfet_01v8.sym} 2320 -920 0 0 {name=MPI8C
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
C {sky130_fd_pr/pfet_01v8.sym} 2320 -820 0 0 {name=MPI8D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 -720 0 0 {name=MCI8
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
C {sky130_fd_pr/pfet_01v8.sym} 2580 -1120 0 0 {name=MPI9A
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
C {sky130_fd_pr/pfet_01v8.sym} 2580 -1020 0 0 {name=MPI9B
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
C {sky130_fd_pr/pfet_01v8.sym} 2580 -920 0 0 {name=MPI9C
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
C {sky130_fd_pr/pfet_01v8.sym} 2580 -820 0 0 {name=MPI9D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -720 0 0 {name=MCI9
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
C {sky130_fd_pr/pfet_01v8.sym} 2840 -1120 0 0 {name=MPI10A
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
C {sky130_fd_pr/pfet_01v8.sym} 2840 -1020 0 0 {name=MPI10B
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
C {sky130_fd_pr/pfet_01v8.sym} 2840 -920 0 0 {name=MPI10C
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
C {sky130_fd_pr/pfet_01v8.sym} 2840 -820 0 0 {name=MPI10D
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -720 0 0 {name=MCI10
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
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1120 0 0 {name=MPOA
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
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1020 0 0 {name=MPOB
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
C {sky130_fd_pr/pfet_01v8.sym} 3200 -920 0 0 {name=MPOC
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
C {sky130_fd_pr/pfet_01v8.sym} 3200 -820 0 0 {name=MPOD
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -720 0 0 {name=MCO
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 -440 0 1 {name=MNL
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
C {sky130_fd_pr/nfet_01v8.sym} 3240 -340 0 1 {name=MNDT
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
C {sky130_fd_pr/nfet_01v8.sym} 3240 -240 0 1 {name=MND1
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
C {sky130_fd_pr/nfet_01v8.sym} 3240 -140 0 1 {name=MND2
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
C {sky130_fd_pr/nfet_01v8.sym} 3240 -40 0 1 {name=MND3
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
C {sky130_fd_pr/nfet_01v8.sym} 3240 60 0 1 {name=MND4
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 -340 0 0 {name=MNST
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 -240 0 0 {name=MNS1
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 -140 0 0 {name=MNS2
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 -40 0 0 {name=MNS3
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 60 0 0 {name=MNS4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 -200 0 0 {name=CPC model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4450 -1120 0 0 {name=MPB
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
C {sky130_fd_pr/nfet_01v8.sym} 4450 60 0 0 {name=MNB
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
C {devices/capa.sym} 700 60 0 0 {name=CW1
m=1
value=10f
lvs_ignore=open}
C {devices/capa.sym} 900 60 0 0 {name=CW2
m=1
value=5f
lvs_ignore=open}
C {devices/capa.sym} 1100 60 0 0 {name=CW3
m=1
value=5f
lvs_ignore=open}
C {devices/capa.sym} 1300 60 0 0 {name=CW4
m=1
value=2f
lvs_ignore=open}
C {devices/lab_wire.sym} 520 -1065 0 1 {name=l1 sig_type=std_logic lab=unit1_1}
C {devices/lab_wire.sym} 520 -965 0 1 {name=l2 sig_type=std_logic lab=unit1_2}
C {devices/lab_wire.sym} 520 -865 0 1 {name=l3 sig_type=std_logic lab=unit1_3}
C {devices/lab_wire.sym} 520 -765 0 1 {name=l4 sig_type=std_logic lab=unit1_cascode}
C {devices/lab_wire.sym} 780 -1065 0 1 {name=l5 sig_type=std_logic lab=unit2_1}
C {devices/lab_wire.sym} 780 -965 0 1 {name=l6 sig_type=std_logic lab=unit2_2}
C {devices/lab_wire.sym} 780 -865 0 1 {name=l7 sig_type=std_logic lab=unit2_3}
C {devices/lab_wire.sym} 780 -765 0 1 {name=l8 sig_type=std_logic lab=unit2_cascode}
C {devices/lab_wire.sym} 1040 -1065 0 1 {name=l9 sig_type=std_logic lab=unit3_1}
C {devices/lab_wire.sym} 1040 -965 0 1 {name=l10 sig_type=std_logic lab=unit3_2}
C {devices/lab_wire.sym} 1040 -865 0 1 {name=l11 sig_type=std_logic lab=unit3_3}
C {devices/lab_wire.sym} 1040 -765 0 1 {name=l12 sig_type=std_logic lab=unit3_cascode}
C {devices/lab_wire.sym} 1300 -1065 0 1 {name=l13 sig_type=std_logic lab=unit4_1}
C {devices/lab_wire.sym} 1300 -965 0 1 {name=l14 sig_type=std_logic lab=unit4_2}
C {devices/lab_wire.sym} 1300 -865 0 1 {name=l15 sig_type=std_logic lab=unit4_3}
C {devices/lab_wire.sym} 1300 -765 0 1 {name=l16 sig_type=std_logic lab=unit4_cascode}
C {devices/lab_wire.sym} 1560 -1065 0 1 {name=l17 sig_type=std_logic lab=unit5_1}
C {devices/lab_wire.sym} 1560 -965 0 1 {name=l18 sig_type=std_logic lab=unit5_2}
C {devices/lab_wire.sym} 1560 -865 0 1 {name=l19 sig_type=std_logic lab=unit5_3}
C {devices/lab_wire.sym} 1560 -765 0 1 {name=l20 sig_type=std_logic lab=unit5_cascode}
C {devices/lab_wire.sym} 1820 -1065 0 1 {name=l21 sig_type=std_logic lab=unit6_1}
C {devices/lab_wire.sym} 1820 -965 0 1 {name=l22 sig_type=std_logic lab=unit6_2}
C {devices/lab_wire.sym} 1820 -865 0 1 {name=l23 sig_type=std_logic lab=unit6_3}
C {devices/lab_wire.sym} 1820 -765 0 1 {name=l24 sig_type=std_logic lab=unit6_cascode}
C {devices/lab_wire.sym} 2080 -1065 0 1 {name=l25 sig_type=std_logic lab=unit7_1}
C {devices/lab_wire.sym} 2080 -965 0 1 {name=l26 sig_type=std_logic lab=unit7_2}
C {devices/lab_wire.sym} 2080 -865 0 1 {name=l27 sig_type=std_logic lab=unit7_3}
C {devices/lab_wire.sym} 2080 -765 0 1 {name=l28 sig_type=std_logic lab=unit7_cascode}
C {devices/lab_wire.sym} 2340 -1065 0 1 {name=l29 sig_type=std_logic lab=unit8_1}
C {devices/lab_wire.sym} 2340 -965 0 1 {name=l30 sig_type=std_logic lab=unit8_2}
C {devices/lab_wire.sym} 2340 -865 0 1 {name=l31 sig_type=std_logic lab=unit8_3}
C {devices/lab_wire.sym} 2340 -765 0 1 {name=l32 sig_type=std_logic lab=unit8_cascode}
C {devices/lab_wire.sym} 2600 -1065 0 1 {name=l33 sig_type=std_logic lab=unit9_1}
C {devices/lab_wire.sym} 2600 -965 0 1 {name=l34 sig_type=std_logic lab=unit9_2}
C {devices/lab_wire.sym} 2600 -865 0 1 {name=l35 sig_type=std_logic lab=unit9_3}
C {devices/lab_wire.sym} 2600 -765 0 1 {name=l36 sig_type=std_logic lab=unit9_cascode}
C {devices/lab_wire.sym} 2860 -1065 0 1 {name=l37 sig_type=std_logic lab=unit10_1}
C {devices/lab_wire.sym} 2860 -965 0 1 {name=l38 sig_type=std_logic lab=unit10_2}
C {devices/lab_wire.sym} 2860 -865 0 1 {name=l39 sig_type=std_logic lab=unit10_3}
C {devices/lab_wire.sym} 2860 -765 0 1 {name=l40 sig_type=std_logic lab=unit10_cascode}
C {devices/lab_wire.sym} 3220 -1065 0 1 {name=l41 sig_type=std_logic lab=out_1}
C {devices/lab_wire.sym} 3220 -965 0 1 {name=l42 sig_type=std_logic lab=out_2}
C {devices/lab_wire.sym} 3220 -865 0 1 {name=l43 sig_type=std_logic lab=out_3}
C {devices/lab_wire.sym} 3220 -765 0 1 {name=l44 sig_type=std_logic lab=out_cascode}
C {devices/lab_wire.sym} 3220 -385 0 0 {name=l45 sig_type=std_logic lab=diode_drain}
C {devices/lab_wire.sym} 3220 -285 0 0 {name=l46 sig_type=std_logic lab=diode_1}
C {devices/lab_wire.sym} 3220 -185 0 0 {name=l47 sig_type=std_logic lab=diode_2}
C {devices/lab_wire.sym} 3220 -85 0 0 {name=l48 sig_type=std_logic lab=diode_3}
C {devices/lab_wire.sym} 3220 15 0 0 {name=l49 sig_type=std_logic lab=diode_4}
C {devices/lab_wire.sym} 3420 -285 0 1 {name=l50 sig_type=std_logic lab=sink_1}
C {devices/lab_wire.sym} 3420 -185 0 1 {name=l51 sig_type=std_logic lab=sink_2}
C {devices/lab_wire.sym} 3420 -85 0 1 {name=l52 sig_type=std_logic lab=sink_3}
C {devices/lab_wire.sym} 3420 15 0 1 {name=l53 sig_type=std_logic lab=sink_4}
C {devices/lab_wire.sym} 3300 -520 0 0 {name=l54 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 4370 60 0 0 {name=l55 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l56 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 900 -10 0 1 {name=l57 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1100 -10 0 1 {name=l58 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l59 sig_type=std_logic lab=vbp}
N 520 -1240 520 -1150 {}
N 520 -1090 520 -1050 {}
N 520 -990 520 -950 {}
N 520 -890 520 -850 {}
N 520 -790 520 -750 {}
N 480 -1120 440 -1120 {}
N 480 -1020 440 -1020 {}
N 480 -920 440 -920 {}
N 480 -820 440 -820 {}
N 480 -720 440 -720 {}
N 440 -1120 440 -1020 {}
N 440 -1020 440 -920 {}
N 440 -920 440 -820 {}
N 440 -820 440 -720 {}
N 440 -720 440 -620 {}
N 520 -1120 650 -1120 {}
N 520 -1020 650 -1020 {}
N 520 -920 650 -920 {}
N 520 -820 650 -820 {}
N 520 -720 650 -720 {}
N 650 -1240 650 -1120 {}
N 650 -1120 650 -1020 {}
N 650 -1020 650 -920 {}
N 650 -920 650 -820 {}
N 650 -820 650 -720 {}
N 520 -690 520 -620 {}
N 780 -1240 780 -1150 {}
N 780 -1090 780 -1050 {}
N 780 -990 780 -950 {}
N 780 -890 780 -850 {}
N 780 -790 780 -750 {}
N 740 -1120 700 -1120 {}
N 740 -1020 700 -1020 {}
N 740 -920 700 -920 {}
N 740 -820 700 -820 {}
N 740 -720 700 -720 {}
N 700 -1120 700 -1020 {}
N 700 -1020 700 -920 {}
N 700 -920 700 -820 {}
N 700 -820 700 -720 {}
N 700 -720 700 -620 {}
N 780 -1120 910 -1120 {}
N 780 -1020 910 -1020 {}
N 780 -920 910 -920 {}
N 780 -820 910 -820 {}
N 780 -720 910 -720 {}
N 910 -1240 910 -1120 {}
N 910 -1120 910 -1020 {}
N 910 -1020 910 -920 {}
N 910 -920 910 -820 {}
N 910 -820 910 -720 {}
N 780 -690 780 -620 {}
N 1040 -1240 1040 -1150 {}
N 1040 -1090 1040 -1050 {}
N 1040 -990 1040 -950 {}
N 1040 -890 1040 -850 {}
N 1040 -790 1040 -750 {}
N 1000 -1120 960 -1120 {}
N 1000 -1020 960 -1020 {}
N 1000 -920 960 -920 {}
N 1000 -820 960 -820 {}
N 1000 -720 960 -720 {}
N 960 -1120 960 -1020 {}
N 960 -1020 960 -920 {}
N 960 -920 960 -820 {}
N 960 -820 960 -720 {}
N 960 -720 960 -620 {}
N 1040 -1120 1170 -1120 {}
N 1040 -1020 1170 -1020 {}
N 1040 -920 1170 -920 {}
N 1040 -820 1170 -820 {}
N 1040 -720 1170 -720 {}
N 1170 -1240 1170 -1120 {}
N 1170 -1120 1170 -1020 {}
N 1170 -1020 1170 -920 {}
N 1170 -920 1170 -820 {}
N 1170 -820 1170 -720 {}
N 1040 -690 1040 -620 {}
N 1300 -1240 1300 -1150 {}
N 1300 -1090 1300 -1050 {}
N 1300 -990 1300 -950 {}
N 1300 -890 1300 -850 {}
N 1300 -790 1300 -750 {}
N 1260 -1120 1220 -1120 {}
N 1260 -1020 1220 -1020 {}
N 1260 -920 1220 -920 {}
N 1260 -820 1220 -820 {}
N 1260 -720 1220 -720 {}
N 1220 -1120 1220 -1020 {}
N 1220 -1020 1220 -920 {}
N 1220 -920 1220 -820 {}
N 1220 -820 1220 -720 {}
N 1220 -720 1220 -620 {}
N 1300 -1120 1430 -1120 {}
N 1300 -1020 1430 -1020 {}
N 1300 -920 1430 -920 {}
N 1300 -820 1430 -820 {}
N 1300 -720 1430 -720 {}
N 1430 -1240 1430 -1120 {}
N 1430 -1120 1430 -1020 {}
N 1430 -1020 1430 -920 {}
N 1430 -920 1430 -820 {}
N 1430 -820 1430 -720 {}
N 1300 -690 1300 -620 {}
N 1560 -1240 1560 -1150 {}
N 1560 -1090 1560 -1050 {}
N 1560 -990 1560 -950 {}
N 1560 -890 1560 -850 {}
N 1560 -790 1560 -750 {}
N 1520 -1120 1480 -1120 {}
N 1520 -1020 1480 -1020 {}
N 1520 -920 1480 -920 {}
N 1520 -820 1480 -820 {}
N 1520 -720 1480 -720 {}
N 1480 -1120 1480 -1020 {}
N 1480 -1020 1480 -920 {}
N 1480 -920 1480 -820 {}
N 1480 -820 1480 -720 {}
N 1480 -720 1480 -620 {}
N 1560 -1120 1690 -1120 {}
N 1560 -1020 1690 -1020 {}
N 1560 -920 1690 -920 {}
N 1560 -820 1690 -820 {}
N 1560 -720 1690 -720 {}
N 1690 -1240 1690 -1120 {}
N 1690 -1120 1690 -1020 {}
N 1690 -1020 1690 -920 {}
N 1690 -920 1690 -820 {}
N 1690 -820 1690 -720 {}
N 1560 -690 1560 -620 {}
N 1820 -1240 1820 -1150 {}
N 1820 -1090 1820 -1050 {}
N 1820 -990 1820 -950 {}
N 1820 -890 1820 -850 {}
N 1820 -790 1820 -750 {}
N 1780 -1120 1740 -1120 {}
N 1780 -1020 1740 -1020 {}
N 1780 -920 1740 -920 {}
N 1780 -820 1740 -820 {}
N 1780 -720 1740 -720 {}
N 1740 -1120 1740 -1020 {}
N 1740 -1020 1740 -920 {}
N 1740 -920 1740 -820 {}
N 1740 -820 1740 -720 {}
N 1740 -720 1740 -620 {}
N 1820 -1120 1950 -1120 {}
N 1820 -1020 1950 -1020 {}
N 1820 -920 1950 -920 {}
N 1820 -820 1950 -820 {}
N 1820 -720 1950 -720 {}
N 1950 -1240 1950 -1120 {}
N 1950 -1120 1950 -1020 {}
N 1950 -1020 1950 -920 {}
N 1950 -920 1950 -820 {}
N 1950 -820 1950 -720 {}
N 1820 -690 1820 -620 {}
N 2080 -1240 2080 -1150 {}
N 2080 -1090 2080 -1050 {}
N 2080 -990 2080 -950 {}
N 2080 -890 2080 -850 {}
N 2080 -790 2080 -750 {}
N 2040 -1120 2000 -1120 {}
N 2040 -1020 2000 -1020 {}
N 2040 -920 2000 -920 {}
N 2040 -820 2000 -820 {}
N 2040 -720 2000 -720 {}
N 2000 -1120 2000 -1020 {}
N 2000 -1020 2000 -920 {}
N 2000 -920 2000 -820 {}
N 2000 -820 2000 -720 {}
N 2000 -720 2000 -620 {}
N 2080 -1120 2210 -1120 {}
N 2080 -1020 2210 -1020 {}
N 2080 -920 2210 -920 {}
N 2080 -820 2210 -820 {}
N 2080 -720 2210 -720 {}
N 2210 -1240 2210 -1120 {}
N 2210 -1120 2210 -1020 {}
N 2210 -1020 2210 -920 {}
N 2210 -920 2210 -820 {}
N 2210 -820 2210 -720 {}
N 2080 -690 2080 -620 {}
N 2340 -1240 2340 -1150 {}
N 2340 -1090 2340 -1050 {}
N 2340 -990 2340 -950 {}
N 2340 -890 2340 -850 {}
N 2340 -790 2340 -750 {}
N 2300 -1120 2260 -1120 {}
N 2300 -1020 2260 -1020 {}
N 2300 -920 2260 -920 {}
N 2300 -820 2260 -820 {}
N 2300 -720 2260 -720 {}
N 2260 -1120 2260 -1020 {}
N 2260 -1020 2260 -920 {}
N 2260 -920 2260 -820 {}
N 2260 -820 2260 -720 {}
N 2260 -720 2260 -620 {}
N 2340 -1120 2470 -1120 {}
N 2340 -1020 2470 -1020 {}
N 2340 -920 2470 -920 {}
N 2340 -820 2470 -820 {}
N 2340 -720 2470 -720 {}
N 2470 -1240 2470 -1120 {}
N 2470 -1120 2470 -1020 {}
N 2470 -1020 2470 -920 {}
N 2470 -920 2470 -820 {}
N 2470 -820 2470 -720 {}
N 2340 -690 2340 -620 {}
N 2600 -1240 2600 -1150 {}
N 2600 -1090 2600 -1050 {}
N 2600 -990 2600 -950 {}
N 2600 -890 2600 -850 {}
N 2600 -790 2600 -750 {}
N 2560 -1120 2520 -1120 {}
N 2560 -1020 2520 -1020 {}
N 2560 -920 2520 -920 {}
N 2560 -820 2520 -820 {}
N 2560 -720 2520 -720 {}
N 2520 -1120 2520 -1020 {}
N 2520 -1020 2520 -920 {}
N 2520 -920 2520 -820 {}
N 2520 -820 2520 -720 {}
N 2520 -720 2520 -620 {}
N 2600 -1120 2730 -1120 {}
N 2600 -1020 2730 -1020 {}
N 2600 -920 2730 -920 {}
N 2600 -820 2730 -820 {}
N 2600 -720 2730 -720 {}
N 2730 -1240 2730 -1120 {}
N 2730 -1120 2730 -1020 {}
N 2730 -1020 2730 -920 {}
N 2730 -920 2730 -820 {}
N 2730 -820 2730 -720 {}
N 2600 -690 2600 -620 {}
N 2860 -1240 2860 -1150 {}
N 2860 -1090 2860 -1050 {}
N 2860 -990 2860 -950 {}
N 2860 -890 2860 -850 {}
N 2860 -790 2860 -750 {}
N 2820 -1120 2780 -1120 {}
N 2820 -1020 2780 -1020 {}
N 2820 -920 2780 -920 {}
N 2820 -820 2780 -820 {}
N 2820 -720 2780 -720 {}
N 2780 -1120 2780 -1020 {}
N 2780 -1020 2780 -920 {}
N 2780 -920 2780 -820 {}
N 2780 -820 2780 -720 {}
N 2780 -720 2780 -620 {}
N 2860 -1120 2990 -1120 {}
N 2860 -1020 2990 -1020 {}
N 2860 -920 2990 -920 {}
N 2860 -820 2990 -820 {}
N 2860 -720 2990 -720 {}
N 2990 -1240 2990 -1120 {}
N 2990 -1120 2990 -1020 {}
N 2990 -1020 2990 -920 {}
N 2990 -920 2990 -820 {}
N 2990 -820 2990 -720 {}
N 2860 -690 2860 -620 {}
N 3220 -1240 3220 -1150 {}
N 3220 -1090 3220 -1050 {}
N 3220 -990 3220 -950 {}
N 3220 -890 3220 -850 {}
N 3220 -790 3220 -750 {}
N 3180 -1120 3140 -1120 {}
N 3180 -1020 3140 -1020 {}
N 3180 -920 3140 -920 {}
N 3180 -820 3140 -820 {}
N 3180 -720 3140 -720 {}
N 3140 -1120 3140 -1020 {}
N 3140 -1020 3140 -920 {}
N 3140 -920 3140 -820 {}
N 3140 -820 3140 -720 {}
N 3140 -720 3140 -620 {}
N 3220 -1120 3350 -1120 {}
N 3220 -1020 3350 -1020 {}
N 3220 -920 3350 -920 {}
N 3220 -820 3350 -820 {}
N 3220 -720 3350 -720 {}
N 3350 -1240 3350 -1120 {}
N 3350 -1120 3350 -1020 {}
N 3350 -1020 3350 -920 {}
N 3350 -920 3350 -820 {}
N 3350 -820 3350 -720 {}
N 100 -620 440 -620 {}
N 3220 -410 3220 -370 {}
N 3220 -310 3220 -270 {}
N 3220 -210 3220 -170 {}
N 3220 -110 3220 -70 {}
N 3220 -10 3220 30 {}
N 3220 90 3220 180 {}
N 3260 -440 3320 -440 {}
N 3220 -440 3090 -440 {}
N 3260 -340 3320 -340 {}
N 3220 -340 3090 -340 {}
N 3260 -240 3320 -240 {}
N 3220 -240 3090 -240 {}
N 3260 -140 3320 -140 {}
N 3220 -140 3090 -140 {}
N 3260 -40 3320 -40 {}
N 3220 -40 3090 -40 {}
N 3260 60 3320 60 {}
N 3220 60 3090 60 {}
N 3090 -440 3090 -340 {}
N 3090 -340 3090 -240 {}
N 3090 -240 3090 -140 {}
N 3090 -140 3090 -40 {}
N 3090 -40 3090 60 {}
N 3090 60 3090 180 {}
N 3420 -310 3420 -270 {}
N 3420 -210 3420 -170 {}
N 3420 -110 3420 -70 {}
N 3420 -10 3420 30 {}
N 3420 90 3420 180 {}
N 3380 -340 3320 -340 {}
N 3420 -340 3550 -340 {}
N 3380 -240 3320 -240 {}
N 3420 -240 3550 -240 {}
N 3380 -140 3320 -140 {}
N 3420 -140 3550 -140 {}
N 3380 -40 3320 -40 {}
N 3420 -40 3550 -40 {}
N 3380 60 3320 60 {}
N 3420 60 3550 60 {}
N 3550 -340 3550 -240 {}
N 3550 -240 3550 -140 {}
N 3550 -140 3550 -40 {}
N 3550 -40 3550 60 {}
N 3550 60 3550 180 {}
N 3220 -690 3220 -520 {}
N 3220 -520 3220 -470 {}
N 3220 -520 3320 -520 {}
N 3320 -520 3320 -440 {}
N 3320 -440 3320 -340 {}
N 3320 -340 3320 -240 {}
N 3320 -240 3320 -140 {}
N 3320 -140 3320 -40 {}
N 3320 -40 3320 60 {}
N 3420 -370 3420 -420 {}
N 3420 -420 3850 -420 {}
N 3850 -420 4150 -420 {}
N 3850 -420 3850 -230 {}
N 3850 -170 3850 180 {}
N 4430 -1120 4390 -1120 {}
N 4390 -1120 4390 -1060 {}
N 4390 -1060 4470 -1060 {}
N 4470 -1090 4470 -1060 {}
N 4470 -1060 4470 -500 {}
N 4470 -500 4470 30 {}
N 4470 -500 4700 -500 {}
N 4470 -1240 4470 -1150 {}
N 4470 -1120 4570 -1120 {}
N 4570 -1120 4570 -1240 {}
N 4470 90 4470 180 {}
N 4470 60 4570 60 {}
N 4570 60 4570 180 {}
N 4430 60 4370 60 {}
N 700 -10 700 30 {}
N 700 90 700 180 {}
N 900 -10 900 30 {}
N 900 90 900 180 {}
N 1100 -10 1100 30 {}
N 1100 90 1100 180 {}
N 1300 -10 1300 30 {}
N 1300 90 1300 180 {}
N 100 -1240 520 -1240 {}
N 520 -1240 650 -1240 {}
N 650 -1240 780 -1240 {}
N 780 -1240 910 -1240 {}
N 910 -1240 1040 -1240 {}
N 1040 -1240 1170 -1240 {}
N 1170 -1240 1300 -1240 {}
N 1300 -1240 1430 -1240 {}
N 1430 -1240 1560 -1240 {}
N 1560 -1240 1690 -1240 {}
N 1690 -1240 1820 -1240 {}
N 1820 -1240 1950 -1240 {}
N 1950 -1240 2080 -1240 {}
N 2080 -1240 2210 -1240 {}
N 2210 -1240 2340 -1240 {}
N 2340 -1240 2470 -1240 {}
N 2470 -1240 2600 -1240 {}
N 2600 -1240 2730 -1240 {}
N 2730 -1240 2860 -1240 {}
N 2860 -1240 2990 -1240 {}
N 2990 -1240 3220 -1240 {}
N 3220 -1240 3350 -1240 {}
N 3350 -1240 4470 -1240 {}
N 4470 -1240 4570 -1240 {}
N 100 180 700 180 {}
N 700 180 900 180 {}
N 900 180 1100 180 {}
N 1100 180 1300 180 {}
N 1300 180 3090 180 {}
N 3090 180 3220 180 {}
N 3220 180 3420 180 {}
N 3420 180 3550 180 {}
N 3550 180 3850 180 {}
N 3850 180 4470 180 {}
N 4470 180 4570 180 {}
N 100 -620 440 -620 {}
N 440 -620 520 -620 {}
N 520 -620 700 -620 {}
N 700 -620 780 -620 {}
N 780 -620 960 -620 {}
N 960 -620 1040 -620 {}
N 1040 -620 1220 -620 {}
N 1220 -620 1300 -620 {}
N 1300 -620 1480 -620 {}
N 1480 -620 1560 -620 {}
N 1560 -620 1740 -620 {}
N 1740 -620 1820 -620 {}
N 1820 -620 2000 -620 {}
N 2000 -620 2080 -620 {}
N 2080 -620 2260 -620 {}
N 2260 -620 2340 -620 {}
N 2340 -620 2520 -620 {}
N 2520 -620 2600 -620 {}
N 2600 -620 2780 -620 {}
N 2780 -620 2860 -620 {}
N 2860 -620 3140 -620 {}

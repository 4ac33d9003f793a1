v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================================
balpfm_di.sch
Direct injection, hold switch and calibration replica
========================================================================} -500 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 100 0 1 {name=p1 lab=pd}
C {devices/iopin.sym} 880 100 0 0 {name=p2 lab=pc}
C {devices/iopin.sym} 340 240 0 0 {name=p3 lab=integ}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=vbdi}
C {devices/ipin.sym} 1600 -300 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} 1100 -10 0 0 {name=p6 lab=cal}
C {devices/iopin.sym} -500 -420 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 340 0 1 {name=p8 lab=vss}
N -500 -420 2480 -420 {}
N -500 340 2480 340 {}
T {photodiode path} -260 -390 0 0 0.3 0.3 {}
T {calibration replica, drawn as the photodiode path} 320 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=Mhold W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdi W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=Mdump W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 20 -170 20 -100 {}
N 20 -100 20 -30 {}
N 20 -230 20 -300 {}
N 20 -300 300 -300 {}
N 20 30 20 100 {}
N 20 100 -300 100 {}
N -180 -210 -180 -420 {}
N -180 -150 -180 -100 {}
N -180 -100 20 -100 {}
C {lab_wire.sym} -80 -100 0 0 {name=l1 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=hs}
C {lab_pin.sym} -220 -180 0 0 {name=l3 sig_type=std_logic lab=cal_on}
N -300 0 -20 0 {}
N 20 -200 90 -200 {}
C {lab_pin.sym} 90 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
N 20 0 90 0 {}
C {lab_pin.sym} 90 0 0 1 {name=l5 sig_type=std_logic lab=vss}
N -180 -180 -110 -180 {}
C {lab_pin.sym} -110 -180 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 1 {name=Mrhold W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 1 {name=Mrdi W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 1 {name=Mrdump W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 580 -170 580 -100 {}
N 580 -100 580 -30 {}
N 580 -230 580 -300 {}
N 580 -300 300 -300 {}
N 580 30 580 100 {}
N 580 100 880 100 {}
N 780 -210 780 -420 {}
N 780 -150 780 -100 {}
N 780 -100 580 -100 {}
C {lab_wire.sym} 680 -100 0 0 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=rs}
C {lab_pin.sym} 820 -180 0 1 {name=l9 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=vbdi}
N 580 -200 510 -200 {}
C {lab_pin.sym} 510 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
N 580 0 510 0 {}
C {lab_pin.sym} 510 0 0 0 {name=l12 sig_type=std_logic lab=vss}
N 780 -180 710 -180 {}
C {lab_pin.sym} 710 -180 0 0 {name=l13 sig_type=std_logic lab=vss}
N 300 -300 300 240 {}
N 300 240 340 240 {}
T {minimum size for least charge injection} 30 -172 0 0 0.2 0.2 {}
T {W/L 10 keeps pd above 0.2 V at 370 nA, ss} 30 28 0 0 0.2 0.2 {}
T {L 2 so the off dump
leaks under 1 pA at 70 C} -170 -152 0 0 0.2 0.2 {}
T {same as Mhold,
same charge a count} 570 -172 0 1 0.2 0.2 {}
T {same as Mdi} 570 28 0 1 0.2 0.2 {}
T {same as Mdump} 770 -152 0 1 0.2 0.2 {}
T {switch drive} 1080 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Mcalp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mcaln1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 1220 -230 1220 -420 {}
N 1220 -200 1220 -230 {}
N 1220 180 1220 340 {}
N 1220 150 1220 180 {}
N 1220 -170 1220 -10 {}
N 1220 -10 1220 120 {}
N 1180 -200 1180 -10 {}
N 1180 -10 1180 150 {}
N 1100 -10 1180 -10 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=Mcalp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=Mcaln2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 1420 -230 1420 -420 {}
N 1420 -200 1420 -230 {}
N 1420 180 1420 340 {}
N 1420 150 1420 180 {}
N 1420 -170 1420 -10 {}
N 1420 -10 1420 120 {}
N 1380 -200 1380 -10 {}
N 1380 -10 1380 150 {}
N 1220 -10 1380 -10 {}
C {lab_wire.sym} 1300 -10 0 0 {name=l14 sig_type=std_logic lab=cal_b}
N 1420 -10 1480 -10 {}
C {lab_pin.sym} 1480 -10 0 1 {name=l15 sig_type=std_logic lab=cal_on}
T {minimum inverters} 1230 -168 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=Mhsp1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -180 0 0 {name=Mhsp2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=Mhsn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=Mhsn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 1720 -330 1720 -420 {}
N 1720 -300 1720 -330 {}
N 1720 -270 1720 -210 {}
C {lab_wire.sym} 1720 -240 0 0 {name=l16 sig_type=std_logic lab=hsx}
N 1720 -180 1790 -180 {}
C {lab_pin.sym} 1790 -180 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1720 -150 1720 -10 {}
N 1720 -10 1720 120 {}
N 1720 -10 1920 -10 {}
N 1920 -10 1920 120 {}
N 1920 -10 1980 -10 {}
C {lab_pin.sym} 1980 -10 0 1 {name=l18 sig_type=std_logic lab=hs}
N 1720 180 1720 340 {}
N 1720 150 1720 180 {}
N 1920 180 1920 340 {}
N 1920 150 1920 180 {}
N 1680 -300 1600 -300 {}
C {lab_pin.sym} 1680 -180 0 0 {name=l19 sig_type=std_logic lab=cal_on}
C {lab_pin.sym} 1680 150 0 0 {name=l20 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1880 150 0 0 {name=l21 sig_type=std_logic lab=cal_on}
T {series pair sized as one 0.84 pfet} 1730 -268 0 0 0.2 0.2 {}
T {minimum pull-downs} 1730 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -300 0 0 {name=Mrsp1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -180 0 0 {name=Mrsp2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 2150 150 0 0 {name=Mrsn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 2350 150 0 0 {name=Mrsn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
N 2170 -330 2170 -420 {}
N 2170 -300 2170 -330 {}
N 2170 -270 2170 -210 {}
C {lab_wire.sym} 2170 -240 0 0 {name=l22 sig_type=std_logic lab=rsx}
N 2170 -180 2240 -180 {}
C {lab_pin.sym} 2240 -180 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 2170 -150 2170 -10 {}
N 2170 -10 2170 120 {}
N 2170 -10 2370 -10 {}
N 2370 -10 2370 120 {}
N 2370 -10 2430 -10 {}
C {lab_pin.sym} 2430 -10 0 1 {name=l24 sig_type=std_logic lab=rs}
N 2170 180 2170 340 {}
N 2170 150 2170 180 {}
N 2370 180 2370 340 {}
N 2370 150 2370 180 {}
C {lab_pin.sym} 2130 -300 0 0 {name=l25 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2130 -180 0 0 {name=l26 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2130 150 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2330 150 0 0 {name=l28 sig_type=std_logic lab=cal_b}
T {same gate as hs, same edges} 2180 -268 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {balpfm_di.sch: direct injection, hold switch and calibration replica} -200 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=pc}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=integ}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=vbdi}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=cal}
C {devices/iopin.sym} -400 -20 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=vss}
T {photodiode path} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdi W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbdi}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W/L 10 keeps pd above 0.2 V at 370 nA, ss} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mhold W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=integ}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=hs}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=nd}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum size for least charge injection} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mdump W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=cal_on}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=nd}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {L 2 so the off dump leaks under 1 pA at 70 C} 870 -10 0 0 0.2 0.2 {}
T {calibration replica, drawn as the photodiode path} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mrdi W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=nr}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=vbdi}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {same as Mdi} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=Mrhold W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 420 270 0 1 {name=l17 sig_type=std_logic lab=integ}
C {lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 330 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same as Mhold, same charge a count} 470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mrdump W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 820 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l22 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 820 330 0 1 {name=l23 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as Mdump} 870 290 0 0 0.2 0.2 {}
T {switch drive} -20 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mcalp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 630 0 1 {name=l25 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 570 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum inverter} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mcaln1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 770 0 1 {name=l29 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} -20 800 0 0 {name=l30 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 830 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum inverter} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mcalp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 420 630 0 1 {name=l33 sig_type=std_logic lab=cal_on}
C {lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 420 570 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum inverter} 470 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=Mcaln2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 420 770 0 1 {name=l37 sig_type=std_logic lab=cal_on}
C {lab_pin.sym} 380 800 0 0 {name=l38 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 420 830 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum inverter} 470 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mhsp1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 630 0 1 {name=l41 sig_type=std_logic lab=hsx}
C {lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 570 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {series pair sized as one 0.84 pfet} 870 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Mhsp2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 830 0 1 {name=l45 sig_type=std_logic lab=hs}
C {lab_pin.sym} 780 800 0 0 {name=l46 sig_type=std_logic lab=cal_on}
C {lab_pin.sym} 820 770 0 1 {name=l47 sig_type=std_logic lab=hsx}
C {lab_pin.sym} 820 800 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {series pair sized as one 0.84 pfet} 870 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mhsn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 570 0 1 {name=l49 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1180 600 0 0 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum pull-down} 1270 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=Mhsn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 770 0 1 {name=l53 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1180 800 0 0 {name=l54 sig_type=std_logic lab=cal_on}
C {lab_pin.sym} 1220 830 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum pull-down} 1270 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Mrsp1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1620 630 0 1 {name=l57 sig_type=std_logic lab=rsx}
C {lab_pin.sym} 1580 600 0 0 {name=l58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 570 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {same gate as hs, same edges} 1670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=Mrsp2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1620 830 0 1 {name=l61 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1580 800 0 0 {name=l62 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1620 770 0 1 {name=l63 sig_type=std_logic lab=rsx}
C {lab_pin.sym} 1620 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {same gate as hs, same edges} 1670 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mrsn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2020 570 0 1 {name=l65 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1980 600 0 0 {name=l66 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {same gate as hs, same edges} 2070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=Mrsn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2020 770 0 1 {name=l69 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1980 800 0 0 {name=l70 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2020 830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {same gate as hs, same edges} 2070 790 0 0 0.2 0.2 {}

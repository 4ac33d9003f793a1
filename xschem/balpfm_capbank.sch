v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {balpfm_capbank.sch: integration capacitor, binary trim and reset switch} -200 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=integ}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vrst}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=rst_b}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 70 0 0 {name=p10 lab=vss}
T {main plate and reset} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cmain model=cap_mim_m3_1 W=11.7 L=11.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=integ}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {centres the trim range between ss_cold and ff_hot} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mrst W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=integ}
C {lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vrst}
C {lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {settles 0.1 % of 0.3 V in 20 ns with 2 kOhm source} 470 -10 0 0 0.2 0.2 {}
T {trim bits, each one plate behind its own switch} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Ctrim0 model=cap_mim_m3_1 W=1.29 L=1.29 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l7 sig_type=std_logic lab=top0}
C {lab_pin.sym} 0 330 0 0 {name=l8 sig_type=std_logic lab=vss}
T {4.13 fF LSB, 1.03 % of C(16)} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=Msw0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 330 0 1 {name=l9 sig_type=std_logic lab=top0}
C {lab_pin.sym} 380 300 0 0 {name=l10 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=integ}
C {lab_pin.sym} 420 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {LVT conducts at 0.75 V, tau under 3 ns} 470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Minvp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 330 0 1 {name=l13 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 780 300 0 0 {name=l14 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 820 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum inverter} 870 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Minvn0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 270 0 1 {name=l17 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 1180 300 0 0 {name=l18 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1220 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum inverter} 1270 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=Ctrim1 model=cap_mim_m3_1 W=1.88 L=1.88 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l21 sig_type=std_logic lab=top1}
C {lab_pin.sym} 0 530 0 0 {name=l22 sig_type=std_logic lab=vss}
T {8.26 fF} 70 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=Msw1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 530 0 1 {name=l23 sig_type=std_logic lab=top1}
C {lab_pin.sym} 380 500 0 0 {name=l24 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 420 470 0 1 {name=l25 sig_type=std_logic lab=integ}
C {lab_pin.sym} 420 500 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {LVT conducts at 0.75 V, tau under 3 ns} 470 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=Minvp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 530 0 1 {name=l27 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 780 500 0 0 {name=l28 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 820 470 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {minimum inverter} 870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Minvn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 470 0 1 {name=l31 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1180 500 0 0 {name=l32 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1220 530 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l34 sig_type=std_logic lab=vss}
T {minimum inverter} 1270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=Ctrim2 model=cap_mim_m3_1 W=2.72 L=2.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l35 sig_type=std_logic lab=top2}
C {lab_pin.sym} 0 730 0 0 {name=l36 sig_type=std_logic lab=vss}
T {16.5 fF} 70 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=Msw2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 730 0 1 {name=l37 sig_type=std_logic lab=top2}
C {lab_pin.sym} 380 700 0 0 {name=l38 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 420 670 0 1 {name=l39 sig_type=std_logic lab=integ}
C {lab_pin.sym} 420 700 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {LVT conducts at 0.75 V, tau under 3 ns} 470 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=Minvp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 730 0 1 {name=l41 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 780 700 0 0 {name=l42 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 820 670 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 700 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum inverter} 870 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Minvn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 670 0 1 {name=l45 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1180 700 0 0 {name=l46 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1220 730 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum inverter} 1270 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Ctrim3 model=cap_mim_m3_1 W=3.91 L=3.91 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 sig_type=std_logic lab=top3}
C {lab_pin.sym} 0 930 0 0 {name=l50 sig_type=std_logic lab=vss}
T {33 fF} 70 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=Msw3 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 930 0 1 {name=l51 sig_type=std_logic lab=top3}
C {lab_pin.sym} 380 900 0 0 {name=l52 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=integ}
C {lab_pin.sym} 420 900 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {LVT conducts at 0.75 V, tau under 3 ns} 470 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=Minvp3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 930 0 1 {name=l55 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 780 900 0 0 {name=l56 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 820 870 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {minimum inverter} 870 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Minvn3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 870 0 1 {name=l59 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1180 900 0 0 {name=l60 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1220 930 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l62 sig_type=std_logic lab=vss}
T {minimum inverter} 1270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=Ctrim4 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l63 sig_type=std_logic lab=top4}
C {lab_pin.sym} 0 1130 0 0 {name=l64 sig_type=std_logic lab=vss}
T {66 fF} 70 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=Msw4 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 420 1130 0 1 {name=l65 sig_type=std_logic lab=top4}
C {lab_pin.sym} 380 1100 0 0 {name=l66 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 420 1070 0 1 {name=l67 sig_type=std_logic lab=integ}
C {lab_pin.sym} 420 1100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {LVT conducts at 0.75 V, tau under 3 ns} 470 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=Minvp4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 820 1130 0 1 {name=l69 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 780 1100 0 0 {name=l70 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 820 1070 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {minimum inverter} 870 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=Minvn4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1220 1070 0 1 {name=l73 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 1180 1100 0 0 {name=l74 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1220 1130 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum inverter} 1270 1090 0 0 0.2 0.2 {}

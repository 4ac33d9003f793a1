v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -240 0 1 {name=p1 lab=integ}
C {devices/iopin.sym} 220 -390 0 1 {name=p2 lab=vrst}
C {devices/ipin.sym} 200 -330 0 0 {name=p3 lab=rst_b}
C {devices/ipin.sym} -1180 -230 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -980 -230 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -780 -230 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -580 -230 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -380 -230 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -1180 -440 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -1180 40 0 1 {name=p10 lab=vss}
N -1080 -440 -1080 -400 {lab=vdd}
N -1080 -400 -1080 -370 {lab=vdd}
N -1080 -340 -1040 -340 {lab=vdd}
N -1040 -340 -1040 -400 {lab=vdd}
N -1080 -400 -1040 -400 {lab=vdd}
N -1080 -130 -1080 -100 {lab=vss}
N -1080 -100 -1080 40 {lab=vss}
N -1080 -160 -1040 -160 {lab=vss}
N -1040 -160 -1040 -100 {lab=vss}
N -1080 -100 -1040 -100 {lab=vss}
N -1120 -340 -1140 -340 {lab=trim0}
N -1140 -340 -1140 -230 {lab=trim0}
N -1140 -230 -1140 -160 {lab=trim0}
N -1140 -160 -1120 -160 {lab=trim0}
N -1180 -230 -1140 -230 {lab=trim0}
N -1080 -310 -1080 -270 {lab=gate0}
N -1080 -270 -1080 -190 {lab=gate0}
N -1080 -270 -1000 -270 {lab=gate0}
N -880 -440 -880 -400 {lab=vdd}
N -880 -400 -880 -370 {lab=vdd}
N -880 -340 -840 -340 {lab=vdd}
N -840 -340 -840 -400 {lab=vdd}
N -880 -400 -840 -400 {lab=vdd}
N -880 -130 -880 -100 {lab=vss}
N -880 -100 -880 40 {lab=vss}
N -880 -160 -840 -160 {lab=vss}
N -840 -160 -840 -100 {lab=vss}
N -880 -100 -840 -100 {lab=vss}
N -920 -340 -940 -340 {lab=trim1}
N -940 -340 -940 -230 {lab=trim1}
N -940 -230 -940 -160 {lab=trim1}
N -940 -160 -920 -160 {lab=trim1}
N -980 -230 -940 -230 {lab=trim1}
N -880 -310 -880 -270 {lab=gate1}
N -880 -270 -880 -190 {lab=gate1}
N -880 -270 -800 -270 {lab=gate1}
N -680 -440 -680 -400 {lab=vdd}
N -680 -400 -680 -370 {lab=vdd}
N -680 -340 -640 -340 {lab=vdd}
N -640 -340 -640 -400 {lab=vdd}
N -680 -400 -640 -400 {lab=vdd}
N -680 -130 -680 -100 {lab=vss}
N -680 -100 -680 40 {lab=vss}
N -680 -160 -640 -160 {lab=vss}
N -640 -160 -640 -100 {lab=vss}
N -680 -100 -640 -100 {lab=vss}
N -720 -340 -740 -340 {lab=trim2}
N -740 -340 -740 -230 {lab=trim2}
N -740 -230 -740 -160 {lab=trim2}
N -740 -160 -720 -160 {lab=trim2}
N -780 -230 -740 -230 {lab=trim2}
N -680 -310 -680 -270 {lab=gate2}
N -680 -270 -680 -190 {lab=gate2}
N -680 -270 -600 -270 {lab=gate2}
N -480 -440 -480 -400 {lab=vdd}
N -480 -400 -480 -370 {lab=vdd}
N -480 -340 -440 -340 {lab=vdd}
N -440 -340 -440 -400 {lab=vdd}
N -480 -400 -440 -400 {lab=vdd}
N -480 -130 -480 -100 {lab=vss}
N -480 -100 -480 40 {lab=vss}
N -480 -160 -440 -160 {lab=vss}
N -440 -160 -440 -100 {lab=vss}
N -480 -100 -440 -100 {lab=vss}
N -520 -340 -540 -340 {lab=trim3}
N -540 -340 -540 -230 {lab=trim3}
N -540 -230 -540 -160 {lab=trim3}
N -540 -160 -520 -160 {lab=trim3}
N -580 -230 -540 -230 {lab=trim3}
N -480 -310 -480 -270 {lab=gate3}
N -480 -270 -480 -190 {lab=gate3}
N -480 -270 -400 -270 {lab=gate3}
N -280 -440 -280 -400 {lab=vdd}
N -280 -400 -280 -370 {lab=vdd}
N -280 -340 -240 -340 {lab=vdd}
N -240 -340 -240 -400 {lab=vdd}
N -280 -400 -240 -400 {lab=vdd}
N -280 -130 -280 -100 {lab=vss}
N -280 -100 -280 40 {lab=vss}
N -280 -160 -240 -160 {lab=vss}
N -240 -160 -240 -100 {lab=vss}
N -280 -100 -240 -100 {lab=vss}
N -320 -340 -340 -340 {lab=trim4}
N -340 -340 -340 -230 {lab=trim4}
N -340 -230 -340 -160 {lab=trim4}
N -340 -160 -320 -160 {lab=trim4}
N -380 -230 -340 -230 {lab=trim4}
N -280 -310 -280 -270 {lab=gate4}
N -280 -270 -280 -190 {lab=gate4}
N -280 -270 -200 -270 {lab=gate4}
N 140 -240 140 -120 {lab=integ}
N 140 -60 140 40 {lab=vss}
N 200 -330 240 -330 {lab=rst_b}
N 280 -360 280 -390 {lab=vrst}
N 280 -390 220 -390 {lab=vrst}
N 280 -300 280 -240 {lab=integ}
N 280 -330 360 -330 {lab=vdd}
N 360 -330 360 -440 {lab=vdd}
N 480 -240 480 -200 {lab=integ}
N 480 -140 480 -110 {lab=top0}
N 480 -110 480 -80 {lab=top0}
N 480 -20 480 40 {lab=vss}
N 480 -170 560 -170 {lab=vdd}
N 740 -240 740 -200 {lab=integ}
N 740 -140 740 -110 {lab=top1}
N 740 -110 740 -80 {lab=top1}
N 740 -20 740 40 {lab=vss}
N 740 -170 820 -170 {lab=vdd}
N 1000 -240 1000 -200 {lab=integ}
N 1000 -140 1000 -110 {lab=top2}
N 1000 -110 1000 -80 {lab=top2}
N 1000 -20 1000 40 {lab=vss}
N 1000 -170 1080 -170 {lab=vdd}
N 1260 -240 1260 -200 {lab=integ}
N 1260 -140 1260 -110 {lab=top3}
N 1260 -110 1260 -80 {lab=top3}
N 1260 -20 1260 40 {lab=vss}
N 1260 -170 1340 -170 {lab=vdd}
N 1520 -240 1520 -200 {lab=integ}
N 1520 -140 1520 -110 {lab=top4}
N 1520 -110 1520 -80 {lab=top4}
N 1520 -20 1520 40 {lab=vss}
N 1520 -170 1600 -170 {lab=vdd}
N -1180 -440 -1080 -440 {lab=vdd}
N -1080 -440 -880 -440 {lab=vdd}
N -880 -440 -680 -440 {lab=vdd}
N -680 -440 -480 -440 {lab=vdd}
N -480 -440 -280 -440 {lab=vdd}
N -280 -440 360 -440 {lab=vdd}
N -1180 40 -1080 40 {lab=vss}
N -1080 40 -880 40 {lab=vss}
N -880 40 -680 40 {lab=vss}
N -680 40 -480 40 {lab=vss}
N -480 40 -280 40 {lab=vss}
N -280 40 140 40 {lab=vss}
N 140 40 480 40 {lab=vss}
N 480 40 740 40 {lab=vss}
N 740 40 1000 40 {lab=vss}
N 1000 40 1260 40 {lab=vss}
N 1260 40 1520 40 {lab=vss}
N 100 -240 140 -240 {lab=integ}
N 140 -240 280 -240 {lab=integ}
N 280 -240 480 -240 {lab=integ}
N 480 -240 740 -240 {lab=integ}
N 740 -240 1000 -240 {lab=integ}
N 1000 -240 1260 -240 {lab=integ}
N 1260 -240 1520 -240 {lab=integ}
T {========================================================================
balpfm_capbank.sch
Integration capacitor, binary trim and reset switch
========================================================================} -1180 -680 0 0 0.4 0.4 {}
T {trim inverters} -1140 -500 0 0 0.3 0.3 {}
T {integration capacitor, reset switch and trim bits} 100 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -340 0 0 {name=Minvp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -160 0 0 {name=Minvn0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -1000 -270 0 1 {name=lg0 sig_type=std_logic lab=gate0}
C {sky130_fd_pr/pfet_01v8.sym} -900 -340 0 0 {name=Minvp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -900 -160 0 0 {name=Minvn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -800 -270 0 1 {name=lg1 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/pfet_01v8.sym} -700 -340 0 0 {name=Minvp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -700 -160 0 0 {name=Minvn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -600 -270 0 1 {name=lg2 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/pfet_01v8.sym} -500 -340 0 0 {name=Minvp3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -500 -160 0 0 {name=Minvn3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -400 -270 0 1 {name=lg3 sig_type=std_logic lab=gate3}
C {sky130_fd_pr/pfet_01v8.sym} -300 -340 0 0 {name=Minvp4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} -300 -160 0 0 {name=Minvn4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} -200 -270 0 1 {name=lg4 sig_type=std_logic lab=gate4}
T {minimum inverters} -1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -90 0 0 {name=Cmain model=cap_mim_m3_1 W=9.3 L=9.3 MF=1 spiceprefix=X}
T {centres the trim range between ss_cold and ff_hot} 100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -330 0 0 {name=Mrst W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
T {settles 0.1 % of 0.3 V in 20 ns with 2 kOhm source} 380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -170 0 0 {name=Msw0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -50 0 0 {name=Ctrim0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 480 -110 0 1 {name=lt0 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 440 -170 0 0 {name=lsg0 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 560 -170 0 1 {name=lsb0 sig_type=std_logic lab=vdd}
T {1.0 um, capm minimum: 6.0 fF LSB with its switches} 450 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -170 0 0 {name=Msw1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -50 0 0 {name=Ctrim1 model=cap_mim_m3_1 W=1.95 L=1.95 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 740 -110 0 1 {name=lt1 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 700 -170 0 0 {name=lsg1 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 820 -170 0 1 {name=lsb1 sig_type=std_logic lab=vdd}
T {2 LSB less the switch} 710 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -170 0 0 {name=Msw2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -50 0 0 {name=Ctrim2 model=cap_mim_m3_1 W=3.07 L=3.07 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1000 -110 0 1 {name=lt2 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 960 -170 0 0 {name=lsg2 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=lsb2 sig_type=std_logic lab=vdd}
T {4 LSB less the switch} 970 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -170 0 0 {name=Msw3 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -50 0 0 {name=Ctrim3 model=cap_mim_m3_1 W=4.56 L=4.56 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1260 -110 0 1 {name=lt3 sig_type=std_logic lab=top3}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=lsg3 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=lsb3 sig_type=std_logic lab=vdd}
T {8 LSB less the switch} 1230 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -170 0 0 {name=Msw4 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -50 0 0 {name=Ctrim4 model=cap_mim_m3_1 W=6.585 L=6.585 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1520 -110 0 1 {name=lt4 sig_type=std_logic lab=top4}
C {devices/lab_pin.sym} 1480 -170 0 0 {name=lsg4 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=lsb4 sig_type=std_logic lab=vdd}
T {16 LSB less the switch} 1490 60 0 0 0.2 0.2 {}
T {LVT switches conduct at 0.75 V, tau under 3 ns} 460 -300 0 0 0.2 0.2 {}
N 480 -110 600 -110 {lab=top0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -80 0 0 {name=Mhold0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 560 -80 0 0 {name=lhg0 sig_type=std_logic lab=gate0}
N 600 -80 640 -80 {lab=vss}
C {devices/lab_pin.sym} 640 -80 0 1 {name=lhb0 sig_type=std_logic lab=vss}
N 600 -50 600 -30 {lab=vrst}
C {devices/lab_pin.sym} 600 -30 0 1 {name=lhs0 sig_type=std_logic lab=vrst}
N 740 -110 860 -110 {lab=top1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -80 0 0 {name=Mhold1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 820 -80 0 0 {name=lhg1 sig_type=std_logic lab=gate1}
N 860 -80 900 -80 {lab=vss}
C {devices/lab_pin.sym} 900 -80 0 1 {name=lhb1 sig_type=std_logic lab=vss}
N 860 -50 860 -30 {lab=vrst}
C {devices/lab_pin.sym} 860 -30 0 1 {name=lhs1 sig_type=std_logic lab=vrst}
N 1000 -110 1120 -110 {lab=top2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -80 0 0 {name=Mhold2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=lhg2 sig_type=std_logic lab=gate2}
N 1120 -80 1160 -80 {lab=vss}
C {devices/lab_pin.sym} 1160 -80 0 1 {name=lhb2 sig_type=std_logic lab=vss}
N 1120 -50 1120 -30 {lab=vrst}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=lhs2 sig_type=std_logic lab=vrst}
N 1260 -110 1380 -110 {lab=top3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -80 0 0 {name=Mhold3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1340 -80 0 0 {name=lhg3 sig_type=std_logic lab=gate3}
N 1380 -80 1420 -80 {lab=vss}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=lhb3 sig_type=std_logic lab=vss}
N 1380 -50 1380 -30 {lab=vrst}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=lhs3 sig_type=std_logic lab=vrst}
N 1520 -110 1640 -110 {lab=top4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -80 0 0 {name=Mhold4 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 1600 -80 0 0 {name=lhg4 sig_type=std_logic lab=gate4}
N 1640 -80 1680 -80 {lab=vss}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=lhb4 sig_type=std_logic lab=vss}
N 1640 -50 1640 -30 {lab=vrst}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=lhs4 sig_type=std_logic lab=vrst}
T {off plates held at vrst, gate at vss while the bit is on} 560 -20 0 0 0.2 0.2 {}
T {0.42/0.35 LVT, as the trim switches: about 67 kOhm with its source at vrst (tt) holds the largest plate, about 90 fF, with a 6 ns time constant, far inside a gap, and a minimum junction loads the plate least} 560 0 0 0 0.2 0.2 {}

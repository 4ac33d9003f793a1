balpfm_calsrc development testbench: rotation through transistor switches
* ============================================================================
* dev_calsrc_rotation.sp: one calibration frame with rotated mirror units
* ============================================================================

* Run from build/dev. corner.spice holds the kit's model files for the
* corner with MC_MM_SWITCH, .temp and the parameters supply and park (the
* level of pc that the replica injection NMOS gives at 100 nA), and
* seed.spice holds .option seed=N. The steering is drawn with kit NMOS
* switches, and their gates come from bench sources with 1 ns edges in
* place of the logic that a rotating block would carry.
.include corner.spice
.include seed.spice

* ----------------------------------------------------------------------------
* Supply, reference and park node
* ----------------------------------------------------------------------------

vdd        vdd        0  {supply}
iref       iref       0  1u
rref       iref       0  1g
cref       iref       0  10f
vpc        pc         0  {park}

* ----------------------------------------------------------------------------
* PMOS units, each steered to iref or to the turnaround
* ----------------------------------------------------------------------------

xmp1a      u1_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp1b      u1_2         iref     u1_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp1c      u1_3         iref     u1_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp1d      u1_cascode   iref     u1_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc1       u1_drain     iref     u1_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi1       u1_drain     in1      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso1       u1_drain     out1     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp2a      u2_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp2b      u2_2         iref     u2_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp2c      u2_3         iref     u2_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp2d      u2_cascode   iref     u2_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc2       u2_drain     iref     u2_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi2       u2_drain     in2      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso2       u2_drain     out2     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp3a      u3_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp3b      u3_2         iref     u3_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp3c      u3_3         iref     u3_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp3d      u3_cascode   iref     u3_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc3       u3_drain     iref     u3_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi3       u3_drain     in3      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso3       u3_drain     out3     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp4a      u4_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp4b      u4_2         iref     u4_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp4c      u4_3         iref     u4_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp4d      u4_cascode   iref     u4_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc4       u4_drain     iref     u4_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi4       u4_drain     in4      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso4       u4_drain     out4     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp5a      u5_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp5b      u5_2         iref     u5_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp5c      u5_3         iref     u5_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp5d      u5_cascode   iref     u5_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc5       u5_drain     iref     u5_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi5       u5_drain     in5      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso5       u5_drain     out5     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp6a      u6_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp6b      u6_2         iref     u6_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp6c      u6_3         iref     u6_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp6d      u6_cascode   iref     u6_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc6       u6_drain     iref     u6_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi6       u6_drain     in6      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso6       u6_drain     out6     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp7a      u7_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp7b      u7_2         iref     u7_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp7c      u7_3         iref     u7_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp7d      u7_cascode   iref     u7_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc7       u7_drain     iref     u7_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi7       u7_drain     in7      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso7       u7_drain     out7     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp8a      u8_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp8b      u8_2         iref     u8_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp8c      u8_3         iref     u8_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp8d      u8_cascode   iref     u8_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc8       u8_drain     iref     u8_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi8       u8_drain     in8      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso8       u8_drain     out8     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp9a      u9_1         iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp9b      u9_2         iref     u9_1         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp9c      u9_3         iref     u9_2         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp9d      u9_cascode   iref     u9_3         vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc9       u9_drain     iref     u9_cascode   vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi9       u9_drain     in9      iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso9       u9_drain     out9     gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp10a     u10_1        iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp10b     u10_2        iref     u10_1        vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp10c     u10_3        iref     u10_2        vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp10d     u10_cascode  iref     u10_3        vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc10      u10_drain    iref     u10_cascode  vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi10      u10_drain    in10     iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso10      u10_drain    out10    gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xmp11a     u11_1        iref     vdd          vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp11b     u11_2        iref     u11_1        vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp11c     u11_3        iref     u11_2        vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmp11d     u11_cascode  iref     u11_3        vdd  sky130_fd_pr__pfet_01v8 l=20 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
xmc11      u11_drain    iref     u11_cascode  vdd  sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
xsi11      u11_drain    in11     iref         0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xso11      u11_drain    out11    gate_n       0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
cgate      gate_n     0  5f

* ----------------------------------------------------------------------------
* NMOS turnaround, diode and sink exchanged through the stack tops
* ----------------------------------------------------------------------------

xmnl       gate_n       gate_n   diode_drain  0    sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1
xmnat      a_top        gate_n   a_1          0    sky130_fd_pr__nfet_01v8 l=4 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1
xmna1      a_1          gate_n   a_2          0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xmna2      a_2          gate_n   a_3          0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xmna3      a_3          gate_n   a_4          0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xmna4      a_4          gate_n   0            0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xmnbt      b_top        gate_n   b_1          0    sky130_fd_pr__nfet_01v8 l=4 w=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1
xmnb1      b_1          gate_n   b_2          0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xmnb2      b_2          gate_n   b_3          0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xmnb3      b_3          gate_n   b_4          0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xmnb4      b_4          gate_n   0            0    sky130_fd_pr__nfet_01v8 l=20 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
xsda       a_top        turn_b   diode_drain  0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xssa       a_top        turn     pc           0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xsdb       b_top        turn     diode_drain  0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1
xssb       b_top        turn_b   pc           0    sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1

* ----------------------------------------------------------------------------
* Steering, stepped in the middle of each gap
* ----------------------------------------------------------------------------

* Step j runs from 10 j - 0.5 us to 10 j + 9.5 us, so each change falls in
* the middle of a gap. Unit (j mod 11) + 1 is the output. The frame is steps
* 1 to 64, with stack a as the diode for the first 32 and stack b for the
* rest. The turnaround is exchanged twice a frame, not at every step, because
* each exchange draws about 16 fC from pc into the stack tops, and an exchange
* at every step added 1.6 % to the frame at tt.
vout1   out1   0  pulse({supply} 0 9.5u 1n 1n 99.998u 110u)
vin1    in1    0  pulse(0 {supply} 9.5u 1n 1n 99.998u 110u)
vout2   out2   0  pulse(0 {supply} 9.5u 1n 1n 9.998u 110u)
vin2    in2    0  pulse({supply} 0 9.5u 1n 1n 9.998u 110u)
vout3   out3   0  pulse(0 {supply} 19.5u 1n 1n 9.998u 110u)
vin3    in3    0  pulse({supply} 0 19.5u 1n 1n 9.998u 110u)
vout4   out4   0  pulse(0 {supply} 29.5u 1n 1n 9.998u 110u)
vin4    in4    0  pulse({supply} 0 29.5u 1n 1n 9.998u 110u)
vout5   out5   0  pulse(0 {supply} 39.5u 1n 1n 9.998u 110u)
vin5    in5    0  pulse({supply} 0 39.5u 1n 1n 9.998u 110u)
vout6   out6   0  pulse(0 {supply} 49.5u 1n 1n 9.998u 110u)
vin6    in6    0  pulse({supply} 0 49.5u 1n 1n 9.998u 110u)
vout7   out7   0  pulse(0 {supply} 59.5u 1n 1n 9.998u 110u)
vin7    in7    0  pulse({supply} 0 59.5u 1n 1n 9.998u 110u)
vout8   out8   0  pulse(0 {supply} 69.5u 1n 1n 9.998u 110u)
vin8    in8    0  pulse({supply} 0 69.5u 1n 1n 9.998u 110u)
vout9   out9   0  pulse(0 {supply} 79.5u 1n 1n 9.998u 110u)
vin9    in9    0  pulse({supply} 0 79.5u 1n 1n 9.998u 110u)
vout10  out10  0  pulse(0 {supply} 89.5u 1n 1n 9.998u 110u)
vin10   in10   0  pulse({supply} 0 89.5u 1n 1n 9.998u 110u)
vout11  out11  0  pulse(0 {supply} 99.5u 1n 1n 9.998u 110u)
vin11   in11   0  pulse({supply} 0 99.5u 1n 1n 9.998u 110u)
vturn      turn       0  pulse({supply} 0 9.5u 1n 1n 319.998u 640u)
vturn_b    turn_b     0  pulse(0 {supply} 9.5u 1n 1n 319.998u 640u)

* ----------------------------------------------------------------------------
* Charge drawn from pc over one frame
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(vpc)
tran 20n 651u 0 100n
meas tran fixed_sink avg i(vpc) from=4u to=9u
let fixed_error_pct = 100 * (-fixed_sink / 100n - 1)
meas tran frame_charge integ i(vpc) from=9.5u to=649.5u
let frame_error_pct = 100 * (-frame_charge / 64p - 1)
print fixed_error_pct frame_error_pct
.endc

.end

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=sample}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vtail}
C {opin.sym} -400 -150 0 0 {name=p6 lab=reset_b}
C {opin.sym} -400 -120 0 0 {name=p7 lab=amplify}
C {opin.sym} -400 -90 0 0 {name=p8 lab=amplify_b}
C {opin.sym} -400 -60 0 0 {name=p9 lab=tail_gate}
T {clock gated by sample} -60 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 0 0 0 {name=xenable VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=p10 lab=sample}
C {lab_pin.sym} -60 20 0 0 {name=p11 lab=clk}
C {lab_pin.sym} 60 0 0 1 {name=p12 lab=enable}
T {reset} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 200 0 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 0 0 0 {name=p13 lab=enable}
C {lab_pin.sym} 240 0 0 1 {name=p14 lab=reset_b}
T {amplify delay} -60 130 0 0 0.2 0.2 {}
T {One dlygate4sd3_1 is about 0.35 ns at tt. To change the stage count N,
set the instance to xdelay[N-1:0] and both label ranges to [N-2:0].} -60 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 200 0 0 {name=xdelay[1:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 200 0 0 {name=p15 lab=chain[0:0],enable}
C {lab_pin.sym} 40 200 0 1 {name=p16 lab=delayed,chain[0:0]}
T {amplify and its complement} 340 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 200 0 0 {name=xamplify VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 180 0 0 {name=p17 lab=enable}
C {lab_pin.sym} 340 220 0 0 {name=p18 lab=delayed}
C {lab_pin.sym} 460 200 0 1 {name=p19 lab=amplify}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 200 0 0 {name=xamplify_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 200 0 0 {name=p20 lab=amplify}
C {lab_pin.sym} 640 200 0 1 {name=p21 lab=amplify_b}
T {tail gate} 340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=Mpass_n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=p26 lab=vtail}
C {lab_pin.sym} 380 420 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 420 450 0 1 {name=p28 lab=tail_gate}
C {lab_pin.sym} 420 420 0 1 {name=p29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=Mpass_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=p30 lab=vtail}
C {lab_pin.sym} 580 420 0 0 {name=p31 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=p32 lab=tail_gate}
C {lab_pin.sym} 620 420 0 1 {name=p33 lab=vdd}
T {vtail sits at 0.33 to 0.47 V over the corners, mid-swing,
so the pass gate that stays on is a transmission gate. The
comparator switches its tail below M11, so tail_gate stays
at vtail and its charge is not dumped in every reset.} 340 490 0 0 0.2 0.2 {}
T {8 um because the PMOS half is
nearly off at ss_cold} 440 440 0 0 0.2 0.2 {}

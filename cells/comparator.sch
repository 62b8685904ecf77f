v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -280 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -250 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=reset_b}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=amplify}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=amplify_b}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=tail_gate}
T {loads} -40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M7 l=0.35u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=p12 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=p13 lab=load_gate_n}
C {lab_pin.sym} 20 -370 0 1 {name=p14 lab=core_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M8 l=0.35u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=p16 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=p17 lab=load_gate_p}
C {lab_pin.sym} 420 -370 0 1 {name=p18 lab=core_p}
T {2.1 um2 each. At about a third of the pair's gm/ID,
so the amplifier phase gains about 3 at DC and more
while the outputs slew. Longer loads gain more but
regenerate slower.} 460 -460 0 0 0.2 0.2 {}
T {input pair} -40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.42u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p19 lab=core_n}
C {lab_pin.sym} -20 160 0 0 {name=p20 lab=inp}
C {lab_pin.sym} 20 160 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=p22 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M2 l=0.42u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=p23 lab=core_p}
C {lab_pin.sym} 380 160 0 0 {name=p24 lab=inn}
C {lab_pin.sym} 420 160 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 420 190 0 1 {name=p26 lab=tail}
T {20 um2 each for 1.2 mV of offset sigma. Wide and short
for a high gm/ID and a low Vgs, which leaves the tail
headroom at ss_cold. Twelve fingers, to be split into
a common-centroid ABBA row with dummies.} 460 100 0 0 0.2 0.2 {}
T {tail} -40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M11 l=0.5u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p27 lab=tail}
C {lab_pin.sym} -20 360 0 0 {name=p28 lab=tail_gate}
C {lab_pin.sym} 20 360 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=p30 lab=tail_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M12 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p31 lab=tail_mid}
C {lab_pin.sym} -20 500 0 0 {name=p32 lab=tail_enable}
C {lab_pin.sym} 20 500 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 20 530 0 1 {name=p34 lab=vss}
T {Forty 1 um fingers, so it mirrors the 1u/0.5u bias replica
(wider fingers carry 35% more at the same gate voltage).
About 140 uA at tt. Its gate stays at vtail.} 60 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 700 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 380 0 0 {name=p132 lab=decided}
C {lab_pin.sym} 640 420 0 0 {name=p133 lab=reset_b}
C {lab_pin.sym} 760 400 0 1 {name=p134 lab=tail_enable}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 400 400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 380 0 0 {name=p35 lab=outp}
C {lab_pin.sym} 340 420 0 0 {name=p36 lab=outn}
C {lab_pin.sym} 460 400 0 1 {name=p37 lab=decided}
T {M12 switches the tail on for the evaluation and cuts it
once the outputs differ. We switch below M11 so its gate
charge stays on vtail. Pulling the gate to vss in each
reset let vtail sag by 7% over ten cycles. The tail has
little headroom at ss_cold, so M12 is 12 um: 8 um was
0.09 ns slower there, and 4 um 0.4 ns.} 340 440 0 0 0.2 0.2 {}
T {diode switches, closed while amplify is high} 800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=p38 lab=load_gate_n}
C {lab_pin.sym} 820 -400 0 0 {name=p39 lab=amplify}
C {lab_pin.sym} 860 -400 0 1 {name=p40 lab=vss}
C {lab_pin.sym} 860 -370 0 1 {name=p41 lab=core_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=M3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 0 1 {name=p42 lab=core_n}
C {lab_pin.sym} 1020 -400 0 0 {name=p43 lab=amplify_b}
C {lab_pin.sym} 1060 -400 0 1 {name=p44 lab=vdd}
C {lab_pin.sym} 1060 -370 0 1 {name=p45 lab=load_gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -400 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 1 {name=p46 lab=load_gate_p}
C {lab_pin.sym} 1220 -400 0 0 {name=p47 lab=amplify}
C {lab_pin.sym} 1260 -400 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 1260 -370 0 1 {name=p49 lab=core_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 0 {name=M4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=p50 lab=core_p}
C {lab_pin.sym} 1420 -400 0 0 {name=p51 lab=amplify_b}
C {lab_pin.sym} 1460 -400 0 1 {name=p52 lab=vdd}
C {lab_pin.sym} 1460 -370 0 1 {name=p53 lab=load_gate_p}
T {The PMOS halves pass the load gates up to vdd once a side
has won. The NMOS halves carry the mid-rail levels.} 800 -330 0 0 0.2 0.2 {}
T {cross-coupling switches, closed while amplify is low} 800 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -140 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=p54 lab=load_gate_n}
C {lab_pin.sym} 820 -140 0 0 {name=p55 lab=amplify_b}
C {lab_pin.sym} 860 -140 0 1 {name=p56 lab=vss}
C {lab_pin.sym} 860 -110 0 1 {name=p57 lab=core_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -140 0 0 {name=M5b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -170 0 1 {name=p58 lab=core_p}
C {lab_pin.sym} 1020 -140 0 0 {name=p59 lab=amplify}
C {lab_pin.sym} 1060 -140 0 1 {name=p60 lab=vdd}
C {lab_pin.sym} 1060 -110 0 1 {name=p61 lab=load_gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -140 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -170 0 1 {name=p62 lab=load_gate_p}
C {lab_pin.sym} 1220 -140 0 0 {name=p63 lab=amplify_b}
C {lab_pin.sym} 1260 -140 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 1260 -110 0 1 {name=p65 lab=core_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -140 0 0 {name=M6b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -170 0 1 {name=p66 lab=core_n}
C {lab_pin.sym} 1420 -140 0 0 {name=p67 lab=amplify}
C {lab_pin.sym} 1460 -140 0 1 {name=p68 lab=vdd}
C {lab_pin.sym} 1460 -110 0 1 {name=p69 lab=load_gate_p}
T {The switches are small because their capacitance slows
both phases more than their resistance does: wider halves
made ss_cold slower. The regeneration common mode is 0.38
to 0.61 V over the corners, where the NMOS halves conduct.} 800 -60 0 0 0.2 0.2 {}
T {reset, while reset_b is low} 800 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 160 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=p74 lab=core_p}
C {lab_pin.sym} 820 160 0 0 {name=p75 lab=reset_b}
C {lab_pin.sym} 860 160 0 1 {name=p76 lab=vdd}
C {lab_pin.sym} 860 190 0 1 {name=p77 lab=core_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=p78 lab=load_gate_p}
C {lab_pin.sym} 1020 160 0 0 {name=p79 lab=reset_b}
C {lab_pin.sym} 1060 160 0 1 {name=p80 lab=vdd}
C {lab_pin.sym} 1060 190 0 1 {name=p81 lab=load_gate_n}
T {M9 and M10 only equalize. The diode-connected loads then
lift both sides to just under their threshold, which is
the reset level V_XX. Nothing pulls down during reset.} 800 230 0 0 0.2 0.2 {}
T {output buffers} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 160 0 0 {name=M13 l=0.35u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=p82 lab=vdd}
C {lab_pin.sym} 1260 160 0 0 {name=p83 lab=core_p}
C {lab_pin.sym} 1300 160 0 1 {name=p84 lab=vdd}
C {lab_pin.sym} 1300 190 0 1 {name=p85 lab=sense_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M14 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=p86 lab=sense_p}
C {lab_pin.sym} 1260 260 0 0 {name=p87 lab=tail_gate}
C {lab_pin.sym} 1300 260 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 1300 290 0 1 {name=p89 lab=sink_p}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 180 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 160 0 0 {name=p90 lab=sense_p}
C {lab_pin.sym} 1440 200 0 0 {name=p91 lab=amplify_b}
C {lab_pin.sym} 1560 180 0 1 {name=p92 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 400 0 0 {name=M15 l=0.35u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=p94 lab=core_n}
C {lab_pin.sym} 1300 400 0 1 {name=p95 lab=vdd}
C {lab_pin.sym} 1300 430 0 1 {name=p96 lab=sense_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 500 0 0 {name=M16 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 1 {name=p97 lab=sense_n}
C {lab_pin.sym} 1260 500 0 0 {name=p98 lab=tail_gate}
C {lab_pin.sym} 1300 500 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 1300 530 0 1 {name=p100 lab=sink_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=p112 lab=sense_p}
C {lab_pin.sym} 1780 620 0 0 {name=p113 lab=amplify}
C {lab_pin.sym} 1820 620 0 1 {name=p114 lab=vss}
C {lab_pin.sym} 1820 650 0 1 {name=p115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 620 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=p116 lab=sense_n}
C {lab_pin.sym} 1980 620 0 0 {name=p117 lab=amplify}
C {lab_pin.sym} 2020 620 0 1 {name=p118 lab=vss}
C {lab_pin.sym} 2020 650 0 1 {name=p119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 620 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 590 0 1 {name=p120 lab=sink_p}
C {lab_pin.sym} 2180 620 0 0 {name=p121 lab=sink_p_on}
C {lab_pin.sym} 2220 620 0 1 {name=p122 lab=vss}
C {lab_pin.sym} 2220 650 0 1 {name=p123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 620 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 590 0 1 {name=p124 lab=sink_n}
C {lab_pin.sym} 2380 620 0 0 {name=p125 lab=sink_n_on}
C {lab_pin.sym} 2420 620 0 1 {name=p126 lab=vss}
C {lab_pin.sym} 2420 650 0 1 {name=p127 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 2300 800 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2240 780 0 0 {name=p135 lab=outp}
C {lab_pin.sym} 2240 820 0 0 {name=p136 lab=outn}
C {lab_pin.sym} 2360 800 0 1 {name=p137 lab=sink_p_on}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 2600 800 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2540 780 0 0 {name=p138 lab=outn}
C {lab_pin.sym} 2540 820 0 0 {name=p139 lab=outp}
C {lab_pin.sym} 2660 800 0 1 {name=p140 lab=sink_n_on}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 420 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 400 0 0 {name=p101 lab=sense_n}
C {lab_pin.sym} 1440 440 0 0 {name=p102 lab=amplify_b}
C {lab_pin.sym} 1560 420 0 1 {name=p103 lab=outn}
T {M13 is a sixth of M7 and M14 is two tail units, so the
sense node trips a few tens of mV above the common
mode at every corner and sees the winning side rise. M17 holds
it low through reset and the amplifier phase, so the
last decision does not reach the next one. M19 cuts
the sink of the side that has lost, so its sense node
holds and draws nothing, while the winning side's sink
stays on until its output is fully high. The NANDs hold
both outputs high until amplify falls.} 1620 260 0 0 0.2 0.2 {}

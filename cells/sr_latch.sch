v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -80 0 0 {name=p5 lab=q}
C {opin.sym} -300 -50 0 0 {name=p6 lab=qb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=p7 lab=inp}
C {lab_pin.sym} -60 20 0 0 {name=p8 lab=qb}
C {lab_pin.sym} 60 0 0 1 {name=p9 lab=q}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 120 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 100 0 0 {name=p10 lab=inn}
C {lab_pin.sym} -60 140 0 0 {name=p11 lab=q}
C {lab_pin.sym} 60 120 0 1 {name=p12 lab=qb}
T {nand2_2, because decision drives eight inputs of the
logic and its falling edge passes both gates} -100 240 0 0 0.2 0.2 {}

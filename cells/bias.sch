v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vtail}
T {vref decoupling} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cref model=cap_cmim w=26.0e-6 l=26.0e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p6 lab=vref}
C {lab_pin.sym} 0 30 0 0 {name=p7 lab=vss}
T {12 pF, ten times the 1.11 pF MSB} 40 -10 0 0 0.2 0.2 {}
T {common mode} 240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 -40 0 0 {name=Rtop w=0.5e-6 l=17e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 300 -70 0 0 {name=p8 lab=vref}
C {lab_pin.sym} 300 -10 0 0 {name=p9 lab=vcm}
C {sg13g2_pr/rhigh.sym} 300 60 0 0 {name=Rbottom w=0.5e-6 l=17e-6 model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 300 30 0 0 {name=p10 lab=vcm}
C {lab_pin.sym} 300 90 0 0 {name=p11 lab=vss}
T {about 520 kOhm each, 1 uA from vref} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 10 0 0 {name=Ccm model=cap_cmim w=26.0e-6 l=26.0e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 500 -20 0 0 {name=p12 lab=vcm}
C {lab_pin.sym} 500 40 0 0 {name=p13 lab=vss}
T {10 pF, 1.1 mV kick when both
top-plate switches open} 540 0 0 0 0.2 0.2 {}
T {tail bias} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -40 0 0 {name=Rfeed w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 800 -70 0 0 {name=p14 lab=vref}
T {rppd from vref, not rhigh from vdd. rhigh moves by
-2300 ppm/K and vdd by 20%, which spread the tail
current 3.6 times across the corners.} 840 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -10 0 0 {name=p15 lab=vtail}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=Mreplica l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=p16 lab=vtail}
C {lab_pin.sym} 760 60 0 0 {name=p17 lab=vtail}
C {lab_pin.sym} 800 90 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 800 60 0 1 {name=p19 lab=vss}
T {unit of the comparator tail,
which is a whole number of
these at the same length} 840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 10 0 0 {name=Ctail model=cap_cmim w=26.0e-6 l=26.0e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 1000 -20 0 0 {name=p20 lab=vtail}
C {lab_pin.sym} 1000 40 0 0 {name=p21 lab=vss}
T {10 pF, for the sag over ten
bit cycles more than the droop
at each edge} 1040 0 0 0 0.2 0.2 {}

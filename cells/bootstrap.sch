v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped gate drive for the bottom-plate sampling switches} -400 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=vin}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=sample}
C {opin.sym} -400 0 0 0 {name=p5 lab=gate}
C {iopin.sym} -400 30 0 0 {name=p6 lab=well}

T {Boost capacitor} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cboost model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=boost}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=well}
T {390 fF, so the boost node dips
less than 0.3 V below vdd when
it is shared with the gate load} 40 -20 0 0 0.2 0.2 {}

T {Floating n-well at boost} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mcharge l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=gate}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=boost}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=boost}

T {Weak, so the well is not
dragged down through the
boost capacitor at release} 240 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=boost}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=control}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=boost}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mrelease l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=boost}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=control}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=boost}
T {Must beat Mhold when
the gate is released} 640 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Ckick model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l61 lab=control}
C {lab_pin.sym} 800 30 0 0 {name=l62 lab=release_on}
T {Kicks control up when the
release starts, so Mpass
opens before the boost
capacitor is drained} 840 -20 0 0 0.2 0.2 {}

T {Isolated p-well at well} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Minput l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l15 lab=vin}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 20 330 0 0 {name=l17 lab=well}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=well}
T {With Cwell, slow enough that
the well lags every bottom plate
and never forward-biases a
drain when tracking starts} 40 330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mhold l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l19 lab=control}
C {lab_pin.sym} 180 300 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 220 330 0 0 {name=l21 lab=well}
C {lab_pin.sym} 220 300 0 1 {name=l22 lab=well}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mkeep l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=sample_buf}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=release}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=vss}
T {Keeps release near vdd - Vt while
tracking, so Mcascode never sees
more than 1.6 V across it} 440 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=Mclamp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 580 300 0 0 {name=l28 lab=control}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=well}
C {lab_pin.sym} 620 300 0 1 {name=l30 lab=well}
T {Holds gate at the well
until the well is
discharged, which keeps
boost to gate below 1.6 V} 640 330 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 540 0 0 {name=Cwell model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 510 0 0 {name=l74 lab=well}
C {lab_pin.sym} 400 570 0 0 {name=l75 lab=vss}
T {Takes the gate charge at the
release with a small bump} 440 530 0 0 0.2 0.2 {}

C {sg13g2_pr/isolbox.sym} 200 540 0 0 {name=Dwell model=isolbox l=5u w=5u spiceprefix=X}
C {lab_pin.sym} 200 480 0 0 {name=l31 lab=well}
C {lab_pin.sym} 200 540 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 200 600 0 0 {name=l33 lab=vss}

T {Tracking start} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=Mstart_cascode l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l63 lab=control}
C {lab_pin.sym} -20 1120 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 20 1150 0 0 {name=l65 lab=start}
C {lab_pin.sym} 20 1120 0 1 {name=l66 lab=start}
T {Own p-well tied to its source,
since control rises to 2.3 V
and start stays below vdd} 40 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/isolbox.sym} 300 1120 0 0 {name=Dstart model=isolbox l=3u w=3u spiceprefix=X}
C {lab_pin.sym} 300 1060 0 0 {name=l67 lab=start}
C {lab_pin.sym} 300 1120 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 300 1180 0 0 {name=l69 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=Mstart l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l70 lab=start}
C {lab_pin.sym} -20 1320 0 0 {name=l71 lab=sample_buf}
C {lab_pin.sym} 20 1350 0 0 {name=l72 lab=well}
C {lab_pin.sym} 20 1320 0 1 {name=l73 lab=vss}

T {Gate pull-down in hold} 900 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mcascode l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 880 300 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 920 330 0 0 {name=l36 lab=release}
C {lab_pin.sym} 920 300 0 1 {name=l37 lab=release}
T {Own p-well tied to
its source, since gate
is 2.3 V above vss} 940 240 0 0 0.2 0.2 {}

C {sg13g2_pr/isolbox.sym} 1100 300 0 0 {name=Drelease model=isolbox l=3u w=3u spiceprefix=X}
C {lab_pin.sym} 1100 240 0 0 {name=l38 lab=release}
C {lab_pin.sym} 1100 300 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 360 0 0 {name=l40 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mstop l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l41 lab=release}
C {lab_pin.sym} 880 500 0 0 {name=l42 lab=discharge}
C {lab_pin.sym} 920 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l44 lab=vss}

T {Well discharge} 1300 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=Mdischarge l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l45 lab=well}
C {lab_pin.sym} 1280 300 0 0 {name=l46 lab=discharge}
C {lab_pin.sym} 1320 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l48 lab=vss}

T {Sample buffer} 0 700 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 800 0 0 {name=xbuffer VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 800 0 0 {name=l49 lab=sample}
C {lab_pin.sym} 140 800 0 1 {name=l50 lab=sample_buf}

T {Release and discharge come late after sampling, and stop at once when tracking starts} 300 700 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 400 800 0 0 {name=xdelay_release VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 800 0 0 {name=l51 lab=sample_buf}
C {lab_pin.sym} 440 800 0 1 {name=l52 lab=release_late}

C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 600 800 0 0 {name=xdelay_discharge VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 800 0 0 {name=l53 lab=release_late}
C {lab_pin.sym} 640 800 0 1 {name=l54 lab=discharge_late}

C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 800 0 0 {name=xrelease VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 780 0 0 {name=l55 lab=sample_buf}
C {lab_pin.sym} 840 820 0 0 {name=l56 lab=release_late}
C {lab_pin.sym} 960 800 0 1 {name=l57 lab=release_on}

C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1100 800 0 0 {name=xdischarge VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 780 0 0 {name=l58 lab=release_late}
C {lab_pin.sym} 1040 820 0 0 {name=l59 lab=discharge_late}
C {lab_pin.sym} 1160 800 0 1 {name=l60 lab=discharge}

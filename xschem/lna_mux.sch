v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=atest_en}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=atest}

T {ENABLE INVERTER} -60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=atest_en}
C {lab_pin.sym} 20 -270 2 0 {name=l3 lab=atest_en_n}
C {lab_pin.sym} 20 -300 2 0 {name=l4 lab=vdd}
T {twice the NMOS width} -60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l5 lab=atest_en_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=atest_en}
C {lab_pin.sym} 20 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l8 lab=vss}
T {minimum inverter} -60 60 0 0 0.2 0.2 {}

T {TRANSMISSION GATE} 240 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MTN
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l9 lab=atest}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=atest_en}
C {lab_pin.sym} 320 30 2 0 {name=l11 lab=vbn}
C {lab_pin.sym} 320 0 2 0 {name=l12 lab=vss}
T {vbn sits near 0.6 V at slow_cold,
where the PMOS hardly conducts} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MTP
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 2 0 {name=l13 lab=vbn}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=atest_en_n}
C {lab_pin.sym} 320 -270 2 0 {name=l15 lab=atest}
C {lab_pin.sym} 320 -300 2 0 {name=l16 lab=vdd}
T {helps above 0.55 V} 240 -240 0 0 0.2 0.2 {}

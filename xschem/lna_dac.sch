v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -250 0 0 {name=p4 lab=trim0}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=trim1}
C {ipin.sym} -300 -190 0 0 {name=p6 lab=trim2}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=trim3}
C {opin.sym} -300 -130 0 0 {name=p8 lab=iout}

T {TRIM INVERTERS} -60 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MIP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=trim0}
C {lab_pin.sym} 20 130 2 0 {name=l3 lab=trim0_n}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MIN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 2 0 {name=l5 lab=trim0_n}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 20 280 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 250 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MIP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=trim1}
C {lab_pin.sym} 320 130 2 0 {name=l11 lab=trim1_n}
C {lab_pin.sym} 320 100 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MIN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 220 2 0 {name=l13 lab=trim1_n}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=trim1}
C {lab_pin.sym} 320 280 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 250 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MIP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=trim2}
C {lab_pin.sym} 620 130 2 0 {name=l19 lab=trim2_n}
C {lab_pin.sym} 620 100 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MIN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 220 2 0 {name=l21 lab=trim2_n}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=trim2}
C {lab_pin.sym} 620 280 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 250 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MIP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=trim3}
C {lab_pin.sym} 920 130 2 0 {name=l27 lab=trim3_n}
C {lab_pin.sym} 920 100 2 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MIN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 220 2 0 {name=l29 lab=trim3_n}
C {lab_pin.sym} 880 250 0 0 {name=l30 lab=trim3}
C {lab_pin.sym} 920 280 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 250 2 0 {name=l32 lab=vss}
T {bit 0, minimum size} -60 310 0 0 0.2 0.2 {}
T {bit 1, minimum size} 240 310 0 0 0.2 0.2 {}
T {bit 2, minimum size} 540 310 0 0 0.2 0.2 {}
T {bit 3, minimum size} 840 310 0 0 0.2 0.2 {}

T {UNIT CURRENT SOURCES} -60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MU0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 -270 2 0 {name=l35 lab=drain0}
C {lab_pin.sym} 20 -300 2 0 {name=l36 lab=vdd}
T {bit 0, 1 unit} -60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MU1[1:0]
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 320 -270 2 0 {name=l39 lab=drain1[1:0]}
C {lab_pin.sym} 320 -300 2 0 {name=l40 lab=vdd}
T {bit 1, 2 units} 240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MU2[3:0]
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 620 -270 2 0 {name=l43 lab=drain2[3:0]}
C {lab_pin.sym} 620 -300 2 0 {name=l44 lab=vdd}
T {bit 2, 4 units} 540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MU3[7:0]
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 920 -270 2 0 {name=l47 lab=drain3[7:0]}
C {lab_pin.sym} 920 -300 2 0 {name=l48 lab=vdd}
T {bit 3, 8 units} 840 -240 0 0 0.2 0.2 {}
T {Every unit is twice the beta-multiplier PMOS, 10 uA at tt.
The vectors expand to 15 separate instances, so each
unit has its own mismatch draw. Do not use m= here.} 1140 -330 0 0 0.2 0.2 {}

T {SERIES SWITCHES} -60 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MS0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 2 0 {name=l49 lab=drain0}
C {lab_pin.sym} -20 -120 0 0 {name=l50 lab=trim0_n}
C {lab_pin.sym} 20 -90 2 0 {name=l51 lab=iout}
C {lab_pin.sym} 20 -120 2 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MS1[1:0]
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -150 2 0 {name=l53 lab=drain1[1:0]}
C {lab_pin.sym} 280 -120 0 0 {name=l54 lab=trim1_n}
C {lab_pin.sym} 320 -90 2 0 {name=l55 lab=iout}
C {lab_pin.sym} 320 -120 2 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=MS2[3:0]
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -150 2 0 {name=l57 lab=drain2[3:0]}
C {lab_pin.sym} 580 -120 0 0 {name=l58 lab=trim2_n}
C {lab_pin.sym} 620 -90 2 0 {name=l59 lab=iout}
C {lab_pin.sym} 620 -120 2 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MS3[7:0]
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -150 2 0 {name=l61 lab=drain3[7:0]}
C {lab_pin.sym} 880 -120 0 0 {name=l62 lab=trim3_n}
C {lab_pin.sym} 920 -90 2 0 {name=l63 lab=iout}
C {lab_pin.sym} 920 -120 2 0 {name=l64 lab=vdd}
T {4 um for the unit current} -60 -60 0 0 0.2 0.2 {}
T {bit 1 switches} 240 -60 0 0 0.2 0.2 {}
T {bit 2 switches} 540 -60 0 0 0.2 0.2 {}
T {bit 3 switches} 840 -60 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=en sim_pinnumber=3}
C {ipin.sym} -300 -250 0 0 {name=p4 lab=band sim_pinnumber=4}
C {opin.sym} -300 -220 0 0 {name=p5 lab=vbp sim_pinnumber=5}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=vbn sim_pinnumber=6}
C {opin.sym} -300 -160 0 0 {name=p7 lab=vbn_lb sim_pinnumber=7}
C {opin.sym} -300 -130 0 0 {name=p8 lab=vbn_hb sim_pinnumber=8}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=start sim_pinnumber=9}
C {iopin.sym} -300 -70 0 0 {name=p10 lab=ngate sim_pinnumber=10}
C {opin.sym} -300 -40 0 0 {name=p11 lab=band_n sim_pinnumber=11}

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
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -270 2 0 {name=l3 lab=en_n}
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
C {lab_pin.sym} 20 -30 2 0 {name=l5 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 30 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l8 lab=vss}
T {minimum inverter} -60 60 0 0 0.2 0.2 {}

T {BETA MULTIPLIER} 240 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 -270 2 0 {name=l11 lab=ngate}
C {lab_pin.sym} 320 -300 2 0 {name=l12 lab=vdd}
T {half a DAC unit} 240 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 620 -270 2 0 {name=l15 lab=vbp}
C {lab_pin.sym} 620 -300 2 0 {name=l16 lab=vdd}
T {half a DAC unit, diode} 540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1
l=4u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 0 {name=l17 lab=ngate}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 320 30 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 0 2 0 {name=l20 lab=vss}
T {16u/4u: large against Vth
mismatch, the largest share of
the trim spread, and near weak
inversion, where the current
follows temperature and process
more gently than 1/(mu R^2)} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2[3:0]
l=4u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 0 {name=l21 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 620 30 2 0 {name=l23 lab=degen}
C {lab_pin.sym} 620 0 2 0 {name=l24 lab=vss}
T {K = 4 units of MN1} 540 60 0 0 0.2 0.2 {}
T {Keep MN2 a vector of separate
instances, because m= copies
share one mismatch draw.} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 240 0 0 {name=RS
w=1u
l=28.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 620 210 2 0 {name=l25 lab=degen}
C {lab_pin.sym} 620 270 2 0 {name=l26 lab=rsmid}
T {5 uA per branch at tt. 28.8 um
lifts every code by about 0.2 dB on
the drawn core, for the trim's reach
at ss} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 400 0 0 {name=RSIL
w=0.5u
l=400u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 620 370 2 0 {name=l70 lab=rsmid}
C {lab_pin.sym} 620 430 2 0 {name=l71 lab=vss}
T {Two fifths of the resistance is silicided
poly, whose positive temperature coefficient
holds the stack current down when hot, so the
gain drifts less from -40 to 105 C.} 540 460 0 0 0.2 0.2 {}

T {BASE MIRROR AND MREF} 840 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MB[8:0]
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 920 -270 2 0 {name=l29 lab=vbn}
C {lab_pin.sym} 920 -300 2 0 {name=l30 lab=vdd}
T {9 DAC units, 0.53 of code 8} 840 -240 0 0 0.2 0.2 {}
T {Change the vector range to
retune the base to unit ratio.} 840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MREF0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 2 0 {name=l31 lab=vbn}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 920 30 2 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l34 lab=vss}
T {two 5 um fingers of M1, ratio 27.
The kit draws an L and W error for
each instance, so two instances
average the short-channel spread.} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MREF1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 2 0 {name=l72 lab=mref_d}
C {lab_pin.sym} 980 0 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 1020 30 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 1020 0 2 0 {name=l75 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 240 0 0 {name=CD
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 920 210 2 0 {name=l35 lab=vbn}
C {lab_pin.sym} 920 270 2 0 {name=l36 lab=vss}
T {2 pF, filters Mref noise} 840 300 0 0 0.2 0.2 {}

T {OFF CLAMPS} 1140 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -330 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1220 -270 2 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1220 -300 2 0 {name=l40 lab=vdd}
T {vbp to vdd} 1140 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNE2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l41 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=en_n}
C {lab_pin.sym} 1220 30 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l44 lab=vss}
T {vbn to vss} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MNE1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 210 2 0 {name=l45 lab=ngate}
C {lab_pin.sym} 1180 240 0 0 {name=l46 lab=en_n}
C {lab_pin.sym} 1220 270 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 240 2 0 {name=l48 lab=vss}
T {ngate to vss} 1140 300 0 0 0.2 0.2 {}

T {START-UP} 1440 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MSP
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l50 lab=en_n}
C {lab_pin.sym} 1520 -270 2 0 {name=l51 lab=start}
C {lab_pin.sym} 1520 -300 2 0 {name=l52 lab=vdd}
T {weak pull-up, about 1 uA} 1440 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MSN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 2 0 {name=l53 lab=start}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1520 30 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 0 2 0 {name=l56 lab=vss}
T {Releases once Mref carries
current. It senses vbn, not
ngate, because the pair runs
near weak inversion and ngate
settles at only 0.2 to 0.3 V.} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=MSD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 210 2 0 {name=l57 lab=start}
C {lab_pin.sym} 1480 240 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 1520 270 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 240 2 0 {name=l60 lab=vss}
T {holds start low when off} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSI
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 2 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=start}
C {lab_pin.sym} 1820 30 2 0 {name=l63 lab=ngate}
C {lab_pin.sym} 1820 0 2 0 {name=l64 lab=vss}
T {start-up kick} 1740 60 0 0 0.2 0.2 {}

T {BAND SELECT} 2040 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -270 2 0 {name=l76 lab=band_n}
C {lab_pin.sym} 2080 -300 0 0 {name=l77 lab=band}
C {lab_pin.sym} 2120 -330 2 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2120 -300 2 0 {name=l79 lab=vdd}
T {band inverter, as the enable's} 2040 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 2 0 {name=l80 lab=band_n}
C {lab_pin.sym} 2080 0 0 0 {name=l81 lab=band}
C {lab_pin.sym} 2120 30 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 2120 0 2 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MST
l=0.13u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 210 2 0 {name=l84 lab=vbn}
C {lab_pin.sym} 2080 240 0 0 {name=l85 lab=band_n}
C {lab_pin.sym} 2120 270 2 0 {name=l86 lab=mref_d}
C {lab_pin.sym} 2120 240 2 0 {name=l87 lab=vss}
T {Off at band = 1, so the reference
flows into MREF0 alone and the
density that M1 copies doubles.
40 um keeps its drop under 11 mV
at typical and 64 mV at slow_cold,
where its source sits at 0.65 V.} 2040 300 0 0 0.2 0.2 {}

T {BAND SWITCHES} 2340 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MLP
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -270 2 0 {name=l88 lab=vbn}
C {lab_pin.sym} 2380 -300 0 0 {name=l89 lab=band}
C {lab_pin.sym} 2420 -330 2 0 {name=l90 lab=vbn_lb}
C {lab_pin.sym} 2420 -300 2 0 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MLN
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 2 0 {name=l92 lab=vbn}
C {lab_pin.sym} 2380 0 0 0 {name=l93 lab=band_n}
C {lab_pin.sym} 2420 30 2 0 {name=l94 lab=vbn_lb}
C {lab_pin.sym} 2420 0 2 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=MLD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 210 2 0 {name=l96 lab=vbn_lb}
C {lab_pin.sym} 2380 240 0 0 {name=l97 lab=band}
C {lab_pin.sym} 2420 270 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 2420 240 2 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MHP
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -270 2 0 {name=l100 lab=vbn}
C {lab_pin.sym} 2680 -300 0 0 {name=l101 lab=band_n}
C {lab_pin.sym} 2720 -330 2 0 {name=l102 lab=vbn_hb}
C {lab_pin.sym} 2720 -300 2 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MHN
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -30 2 0 {name=l104 lab=vbn}
C {lab_pin.sym} 2680 0 0 0 {name=l105 lab=band}
C {lab_pin.sym} 2720 30 2 0 {name=l106 lab=vbn_hb}
C {lab_pin.sym} 2720 0 2 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 240 0 0 {name=MHD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 210 2 0 {name=l108 lab=vbn_hb}
C {lab_pin.sym} 2680 240 0 0 {name=l109 lab=band_n}
C {lab_pin.sym} 2720 270 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 2720 240 2 0 {name=l111 lab=vss}
T {Transmission gates as the test mux's: vbn
sits at 0.55 to 0.75 V, where neither device
alone conducts well at slow_cold. They carry
only charge, so a few kohm settles a band
change within tens of ns.} 2340 60 0 0 0.2 0.2 {}
T {off side to vss} 2340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2420 480 0 0 {name=CBL
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2420 450 2 0 {name=l112 lab=vbn_lb}
C {lab_pin.sym} 2420 510 2 0 {name=l113 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2720 480 0 0 {name=CBH
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2720 450 2 0 {name=l114 lab=vbn_hb}
C {lab_pin.sym} 2720 510 2 0 {name=l115 lab=vss}
T {2 pF after each switch: the AC ground
of Rb and Rb_hb, which a switch of some
kohm would otherwise lift} 2340 540 0 0 0.2 0.2 {}

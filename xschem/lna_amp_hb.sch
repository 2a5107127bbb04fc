v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input DC block, 2.4 pF. 4.2 pF
gave the same gain and noise
figure within 0.03 dB.} -60 -60 0 0 0.3 0.3 {}
T {bias feed, 1.6 kohm. Its
conductance damps the gate
below the band, where Lg_hb
and Cin_hb leave it lossless.} 260 -60 0 0 0.3 0.3 {}
T {10 fF adds gate capacitance
without Cgd, which K with
Q 20 coils needs below
the band.} 580 -60 0 0 0.3 0.3 {}
T {34 times one 5 um Mref
instance, 4.1 mA. 30 times
gave 3.75 mA at 150 um, as
M1_hb has 0.40 V across it
against Mref's 0.61 V.} 920 -60 0 0 0.3 0.3 {}
T {141 ohm damps d1, as in
the low band. With no
cascode, Cgd of M1_hb
sees the d1 load. 85 ohm
of rppd and 55 ohm of rsil
with Rd2_hb: the rsil part
rises with temperature and
offsets the gain's fall at
7 GHz with the code held.} 1240 -60 0 0 0.3 0.3 {}
T {14.5 pF in two tiles, for
the loop that both loads
close through x} -60 390 0 0 0.3 0.3 {}
T {d1 to M2_hb gate via Lc} 260 390 0 0 0.3 0.3 {}
T {150 um. With the gate
offset it takes 0.59 V at
typical. 180 um left M1_hb
more margin but cost 1 dB
at 7 GHz.} 600 390 0 0 0.3 0.3 {}
T {3.2 kohm: stage gain, and
with Moff_hb the gate offset} 920 390 0 0 0.3 0.3 {}
T {0.48 pF, output DC block,
with Ld2 the output match} 1240 390 0 0 0.3 0.3 {}
T {Supply decoupling, 9.4 pF
in two tiles} 1560 390 0 0 0.3 0.3 {}
T {Ld1 returns to x through
4.1 ohm, which damps the
gain peak near 4 GHz that
Q 20 coils leave. rppd 60 um
wide, flat over temperature:
rsil here rose 45 % from
-40 to 105 C, which took
0.5 dB off the 7 GHz gain
at hot with the code held.} 0 640 0 0 0.3 0.3 {}
T {Ld2 returns to x
through 2.2 ohm of rppd,
flat over temperature.} 320 640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vbn_hb sim_pinnumber=3}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=rfin_hb sim_pinnumber=4}
C {opin.sym} -380 -160 0 0 {name=p5 lab=rfout_hb sim_pinnumber=5}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=lg_a sim_pinnumber=6}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=g1 sim_pinnumber=7}
C {iopin.sym} -400 -40 0 0 {name=p8 lab=src sim_pinnumber=8}
C {iopin.sym} -400 0 0 0 {name=p9 lab=d1 sim_pinnumber=9}
C {iopin.sym} -400 40 0 0 {name=p10 lab=x sim_pinnumber=10}
C {iopin.sym} -400 80 0 0 {name=p11 lab=lc_b sim_pinnumber=11}
C {iopin.sym} -400 120 0 0 {name=p12 lab=d2 sim_pinnumber=12}
C {iopin.sym} -400 160 0 0 {name=p13 lab=g2 sim_pinnumber=13}
C {iopin.sym} -400 200 0 0 {name=p14 lab=ld1_b sim_pinnumber=14}
C {iopin.sym} -400 240 0 0 {name=p15 lab=ld2_a sim_pinnumber=15}
C {ipin.sym} -400 280 0 0 {name=p16 lab=band sim_pinnumber=16}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Cin_hb
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
N 0 -230 0 -260 {lab=rfin_hb}
C {lab_pin.sym} 0 -260 1 0 {name=l1 sig_type=std_logic lab=rfin_hb}
N 0 -170 0 -140 {lab=lg_a}
C {lab_pin.sym} 0 -140 3 0 {name=l2 sig_type=std_logic lab=lg_a}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=Rb_hb
w=1u
l=6.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 320 -230 320 -260 {lab=vbn_hb}
C {lab_pin.sym} 320 -260 1 0 {name=l3 sig_type=std_logic lab=vbn_hb}
N 320 -170 320 -140 {lab=g1}
C {lab_pin.sym} 320 -140 3 0 {name=l4 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 640 -200 0 0 {name=Cgs_hb
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X
}
N 640 -230 640 -260 {lab=g1}
C {lab_pin.sym} 640 -260 1 0 {name=l5 sig_type=std_logic lab=g1}
N 640 -170 640 -140 {lab=src}
C {lab_pin.sym} 640 -140 3 0 {name=l6 sig_type=std_logic lab=src}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M1_hb
l=0.13u
w=170u
ng=34
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 -230 1000 -260 {lab=d1}
C {lab_pin.sym} 1000 -260 1 0 {name=l7 sig_type=std_logic lab=d1}
N 1000 -170 1000 -140 {lab=src}
C {lab_pin.sym} 1000 -140 3 0 {name=l8 sig_type=std_logic lab=src}
N 960 -200 920 -200 {lab=g1}
C {lab_pin.sym} 920 -200 0 0 {name=l9 sig_type=std_logic lab=g1}
N 1000 -200 1080 -200 {lab=vss}
C {lab_pin.sym} 1080 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=Rd_hb
w=5u
l=1.37u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1300 -230 1300 -260 {lab=d1}
C {lab_pin.sym} 1300 -260 1 0 {name=l11 sig_type=std_logic lab=d1}
N 1300 -170 1300 -140 {lab=rd_m}
C {lab_pin.sym} 1300 -140 3 0 {name=l12 sig_type=std_logic lab=rd_m}
C {sg13g2_pr/rsil.sym} 2300 -200 0 0 {name=Rd2_hb
w=1u
l=6.7u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 2300 -230 2300 -260 {lab=rd_m}
C {lab_pin.sym} 2300 -260 1 0 {name=l95 sig_type=std_logic lab=rd_m}
N 2300 -170 2300 -140 {lab=x}
C {lab_pin.sym} 2300 -140 3 0 {name=l96 sig_type=std_logic lab=x}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=Cx_hb[1:0]
model=cap_cmim
w=69.4u
l=69.4u
m=1
spiceprefix=X
}
N 0 220 0 190 {lab=x}
C {lab_pin.sym} 0 190 1 0 {name=l13 sig_type=std_logic lab=x}
N 0 280 0 310 {lab=vss}
C {lab_pin.sym} 0 310 3 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 250 0 0 {name=Cc_hb
model=cap_cmim
w=16.6u
l=16.6u
m=1
spiceprefix=X
}
N 320 220 320 190 {lab=lc_b}
C {lab_pin.sym} 320 190 1 0 {name=l15 sig_type=std_logic lab=lc_b}
N 320 280 320 310 {lab=g2}
C {lab_pin.sym} 320 310 3 0 {name=l16 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 250 0 0 {name=M2_hb
l=0.13u
w=150u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 680 220 680 190 {lab=vdd}
C {lab_pin.sym} 680 190 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 680 280 680 310 {lab=d2}
C {lab_pin.sym} 680 310 3 0 {name=l18 sig_type=std_logic lab=d2}
N 640 250 600 250 {lab=g2}
C {lab_pin.sym} 600 250 0 0 {name=l19 sig_type=std_logic lab=g2}
N 680 250 760 250 {lab=vdd}
C {lab_pin.sym} 760 250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 980 250 0 0 {name=Rf_hb
w=4u
l=49.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 980 220 980 190 {lab=d2}
C {lab_pin.sym} 980 190 1 0 {name=l21 sig_type=std_logic lab=d2}
N 980 280 980 310 {lab=g2}
C {lab_pin.sym} 980 310 3 0 {name=l22 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 1300 250 0 0 {name=Cout_hb
model=cap_cmim
w=17.9u
l=17.9u
m=1
spiceprefix=X
}
N 1300 220 1300 190 {lab=d2}
C {lab_pin.sym} 1300 190 1 0 {name=l23 sig_type=std_logic lab=d2}
N 1300 280 1300 310 {lab=rfout_hb}
C {lab_pin.sym} 1300 310 3 0 {name=l24 sig_type=std_logic lab=rfout_hb}
C {sg13g2_pr/cap_cmim.sym} 1620 250 0 0 {name=Cd_hb[1:0]
model=cap_cmim
w=56u
l=56u
m=1
spiceprefix=X
}
N 1620 220 1620 190 {lab=vdd}
C {lab_pin.sym} 1620 190 1 0 {name=l25 sig_type=std_logic lab=vdd}
N 1620 280 1620 310 {lab=vss}
C {lab_pin.sym} 1620 310 3 0 {name=l26 sig_type=std_logic lab=vss}
T {Off-path clamp. With band = 0
it holds g2 at vdd, so M2_hb is
off and g2 sits at AC ground
through Cd_hb. 6 um in two
fingers about one drain cuts
the off gain below -22 dB, for
0.1 dB at 7 GHz when off.} 1880 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 250 0 0 {name=Mclamp_hb
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2000 220 2000 190 {lab=vdd}
C {lab_pin.sym} 2000 190 1 0 {name=l91 sig_type=std_logic lab=vdd}
N 2000 280 2000 310 {lab=g2}
C {lab_pin.sym} 2000 310 3 0 {name=l92 sig_type=std_logic lab=g2}
N 1960 250 1920 250 {lab=band}
C {lab_pin.sym} 1920 250 0 0 {name=l93 sig_type=std_logic lab=band}
N 2000 250 2080 250 {lab=vdd}
C {lab_pin.sym} 2080 250 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 850 0 0 {name=Rx1_hb
w=60u
l=0.67u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 820 0 790 {lab=ld1_b}
C {lab_pin.sym} 0 790 1 0 {name=l27 sig_type=std_logic lab=ld1_b}
N 0 880 0 910 {lab=x}
C {lab_pin.sym} 0 910 3 0 {name=l28 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 320 850 0 0 {name=Rx2_hb
w=100u
l=0.59u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 320 820 320 790 {lab=x}
C {lab_pin.sym} 320 790 1 0 {name=l29 sig_type=std_logic lab=x}
N 320 880 320 910 {lab=ld2_a}
C {lab_pin.sym} 320 910 3 0 {name=l30 sig_type=std_logic lab=ld2_a}
T {Offset: 3 um copying M1_hb
from vbn_hb sinks 1.4 % of
the stack through Rf_hb, so
g2 sits 0.15 to 0.29 V under
d2 and M2_hb leaves M1_hb
its margin. It follows the
code and is off with band
or en low.} 1560 -60 0 0 0.3 0.3 {}
T {1.1 kohm degeneration: the
offset grows less than the
stack toward code 15, which
keeps M2_hb saturated at
fast_hot.} 1880 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -200 0 0 {name=Moff_hb
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1640 -230 1640 -260 {lab=g2}
C {lab_pin.sym} 1640 -260 1 0 {name=l31 sig_type=std_logic lab=g2}
N 1640 -170 1640 -140 {lab=offset_source}
C {lab_pin.sym} 1640 -140 3 0 {name=l32 sig_type=std_logic lab=offset_source}
N 1600 -200 1560 -200 {lab=vbn_hb}
C {lab_pin.sym} 1560 -200 0 0 {name=l33 sig_type=std_logic lab=vbn_hb}
N 1640 -200 1720 -200 {lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1940 -200 0 0 {name=Roff_hb
w=1u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1940 -230 1940 -260 {lab=offset_source}
C {lab_pin.sym} 1940 -260 1 0 {name=l35 sig_type=std_logic lab=offset_source}
N 1940 -170 1940 -140 {lab=vss}
C {lab_pin.sym} 1940 -140 3 0 {name=l36 sig_type=std_logic lab=vss}

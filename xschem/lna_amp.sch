v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input DC block, 8.4 pF} -60 -60 0 0 0.3 0.3 {}
T {bias feed, 1.1 kohm. Its
conductance damps the input
below the band, where the drawn
core left K at 1.02 (3.9 kohm)
and the gate's real part at
-1 ohm (2.6 kohm) near 1.7 GHz.} 260 -60 0 0 0.3 0.3 {}
T {76 fF trims the input
resonance. M1's own width
gives most of the gate
capacitance, which buys gm
where a MIM would not.} 580 -60 0 0 0.3 0.3 {}
T {27 times Mref in 5 um
fingers. Wide for a low
saturation voltage at
slow_hot.} 920 -60 0 0 0.3 0.3 {}
T {146 ohm damps d1 to keep the
M1 gate conductance positive.
With no cascode, Cgd of M1
sees the d1 load.} 1240 -60 0 0 0.3 0.3 {}
T {43 pF in six tiles, as one
MIM may not pass 5625 um2.
Both loads return
through x, so a weak AC
ground here closes a loop
from d2 back to d1. 9.6 pF
left K below zero with a
wide M2.} -60 390 0 0 0.3 0.3 {}
T {d1 to M2 gate via Lc} 260 390 0 0 0.3 0.3 {}
T {Wide for moderate
inversion, so it takes
about 0.67 V at slow_cold
and leaves M1 its margin.} 600 390 0 0 0.3 0.3 {}
T {800 ohm: 50 ohm output,
d2 DC level, stage gain} 920 390 0 0 0.3 0.3 {}
T {output DC block and
part of the output match} 1240 390 0 0 0.3 0.3 {}
T {Supply decoupling, 19 pF in
four tiles. Its bottom plate is
one vss plate with the Cx tiles,
so the M2 source has an AC
ground that does not depend on
the package inductance.} 1560 390 0 0 0.3 0.3 {}
T {Ld1 returns to x through
1.15 ohm. Ld1 and Ld2 share x,
whose 43 pF is 2.2 ohm near
1.7 GHz, and with low-loss
coils the two loads closed a
loop there (K 0.08 at Q 20).
In series with a coil the
resistor damps four to five
times more at 1.7 GHz than in
the band. 20 um wide for the
code-15 current at fast_hot.} 0 640 0 0 0.3 0.3 {}
T {Ld2 returns to x through
1.5 ohm, for the same loop.
It also lowers S22 and the
ripple.} 320 640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vbn sim_pinnumber=3}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=rfin sim_pinnumber=4}
C {opin.sym} -380 -160 0 0 {name=p5 lab=rfout sim_pinnumber=5}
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
C {ipin.sym} -400 280 0 0 {name=p16 lab=band_n sim_pinnumber=16}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Cin
model=cap_cmim
w=75u
l=75u
m=1
spiceprefix=X
}
N 0 -230 0 -260 {lab=rfin}
C {lab_pin.sym} 0 -260 1 0 {name=l1 sig_type=std_logic lab=rfin}
N 0 -170 0 -140 {lab=lg_a}
C {lab_pin.sym} 0 -140 3 0 {name=l2 sig_type=std_logic lab=lg_a}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=Rb
w=1u
l=4u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 320 -230 320 -260 {lab=vbn}
C {lab_pin.sym} 320 -260 1 0 {name=l3 sig_type=std_logic lab=vbn}
N 320 -170 320 -140 {lab=g1}
C {lab_pin.sym} 320 -140 3 0 {name=l4 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 640 -200 0 0 {name=Cgs
model=cap_cmim
w=7.1u
l=7.1u
m=1
spiceprefix=X
}
N 640 -230 640 -260 {lab=g1}
C {lab_pin.sym} 640 -260 1 0 {name=l5 sig_type=std_logic lab=g1}
N 640 -170 640 -140 {lab=src}
C {lab_pin.sym} 640 -140 3 0 {name=l6 sig_type=std_logic lab=src}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M1
l=0.13u
w=270u
ng=54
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
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=Rd
w=5u
l=2.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1300 -230 1300 -260 {lab=d1}
C {lab_pin.sym} 1300 -260 1 0 {name=l11 sig_type=std_logic lab=d1}
N 1300 -170 1300 -140 {lab=x}
C {lab_pin.sym} 1300 -140 3 0 {name=l12 sig_type=std_logic lab=x}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=Cx[5:0]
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
C {sg13g2_pr/cap_cmim.sym} 320 250 0 0 {name=Cc
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X
}
N 320 220 320 190 {lab=lc_b}
C {lab_pin.sym} 320 190 1 0 {name=l15 sig_type=std_logic lab=lc_b}
N 320 280 320 310 {lab=g2}
C {lab_pin.sym} 320 310 3 0 {name=l16 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 250 0 0 {name=M2
l=0.13u
w=230u
ng=23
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
C {sg13g2_pr/rppd.sym} 980 250 0 0 {name=Rf
w=4u
l=12.3u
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
C {sg13g2_pr/cap_cmim.sym} 1300 250 0 0 {name=Cout
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
N 1300 220 1300 190 {lab=d2}
C {lab_pin.sym} 1300 190 1 0 {name=l23 sig_type=std_logic lab=d2}
N 1300 280 1300 310 {lab=rfout}
C {lab_pin.sym} 1300 310 3 0 {name=l24 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 1620 250 0 0 {name=Cd[3:0]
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
C {sg13g2_pr/rsil.sym} 0 850 0 0 {name=Rx1
w=20u
l=2u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 0 820 0 790 {lab=ld1_b}
C {lab_pin.sym} 0 790 1 0 {name=l27 sig_type=std_logic lab=ld1_b}
N 0 880 0 910 {lab=x}
C {lab_pin.sym} 0 910 3 0 {name=l28 sig_type=std_logic lab=x}
C {sg13g2_pr/rsil.sym} 320 850 0 0 {name=Rx2
w=20u
l=3u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 320 820 320 790 {lab=x}
C {lab_pin.sym} 320 790 1 0 {name=l29 sig_type=std_logic lab=x}
N 320 880 320 910 {lab=ld2_a}
C {lab_pin.sym} 320 910 3 0 {name=l30 sig_type=std_logic lab=ld2_a}
T {Off-path clamp. With band = 1
it holds g2 at vdd, so M2 is off
and g2 sits at AC ground through
Cd. 10 um in two fingers about
one drain: 270 ohm at slow_hot
cuts the off gain below -22 dB,
for 6 fF on g2 when off.} 1880 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 250 0 0 {name=Mclamp
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2000 220 2000 190 {lab=vdd}
C {lab_pin.sym} 2000 190 1 0 {name=l31 sig_type=std_logic lab=vdd}
N 2000 280 2000 310 {lab=g2}
C {lab_pin.sym} 2000 310 3 0 {name=l32 sig_type=std_logic lab=g2}
N 1960 250 1920 250 {lab=band_n}
C {lab_pin.sym} 1920 250 0 0 {name=l33 sig_type=std_logic lab=band_n}
N 2000 250 2080 250 {lab=vdd}
C {lab_pin.sym} 2080 250 0 1 {name=l34 sig_type=std_logic lab=vdd}

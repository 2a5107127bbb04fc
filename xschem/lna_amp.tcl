#!/usr/bin/env tclsh
# Types out lna_amp.sch: tclsh xschem/lna_amp.tcl > xschem/lna_amp.sch

set header {v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}}
set notes {}
set body {}
set label_count 0

proc text {note x y} {
    global notes
    lappend notes "T {$note} $x $y 0 0 0.3 0.3 {}"
}

proc wire {x1 y1 x2 y2 net} {
    global body
    lappend body "N $x1 $y1 $x2 $y2 {lab=$net}"
}

proc label {x y rotation flip net} {
    global body label_count
    incr label_count
    lappend body "C {lab_pin.sym} $x $y $rotation $flip {name=l$label_count sig_type=std_logic lab=$net}"
}

proc two_pin {symbol name x y top bottom attributes note} {
    global body
    lappend body "C {sg13g2_pr/$symbol} $x $y 0 0 {name=$name\n$attributes}"
    wire $x [expr {$y - 30}] $x [expr {$y - 60}] $top
    label $x [expr {$y - 60}] 1 0 $top
    wire $x [expr {$y + 30}] $x [expr {$y + 60}] $bottom
    label $x [expr {$y + 60}] 3 0 $bottom
    text $note [expr {$x - 60}] [expr {$y + 140}]
}

proc mos {symbol name x y top gate bottom bulk attributes note} {
    global body
    lappend body "C {sg13g2_pr/$symbol} $x $y 0 0 {name=$name\n$attributes}"
    set right [expr {$x + 20}]
    wire $right [expr {$y - 30}] $right [expr {$y - 60}] $top
    label $right [expr {$y - 60}] 1 0 $top
    wire $right [expr {$y + 30}] $right [expr {$y + 60}] $bottom
    label $right [expr {$y + 60}] 3 0 $bottom
    wire [expr {$x - 20}] $y [expr {$x - 60}] $y $gate
    label [expr {$x - 60}] $y 0 0 $gate
    wire $right $y [expr {$x + 100}] $y $bulk
    label [expr {$x + 100}] $y 0 1 $bulk
    text $note [expr {$x - 60}] [expr {$y + 140}]
}

proc transistor {model w ng} {
    return "l=0.13u\nw=$w\nng=$ng\nm=1\nmodel=$model\nspiceprefix=X\n"
}
proc resistor {w l} {
    return "w=$w\nl=$l\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1\n"
}
proc capacitor {w l} {
    return "model=cap_cmim\nw=$w\nl=$l\nm=1\nspiceprefix=X\n"
}

# PORTS
# xschem orders the subcircuit pins by sim_pinnumber.
set number 0
foreach {net kind} {vdd iopin vss iopin vbn ipin rfin ipin rfout opin lg_a iopin g1 iopin
                    src iopin d1 iopin x iopin lc_b iopin d2 iopin g2 iopin} {
    incr number
    set x [expr {$kind eq "opin" ? -380 : -400}]
    lappend body "C {$kind.sym} $x [expr {-360 + 40 * $number}] 0 0 {name=p$number lab=$net sim_pinnumber=$number}"
}

# INPUT STAGE
set row 200
two_pin cap_cmim.sym Cin 0 -$row rfin lg_a [capacitor 75u 75u] "input DC block, 8.4 pF"
two_pin rppd.sym Rb 320 -$row vbn g1 [resistor 1u 8u] "bias feed, 2.1 kohm"
two_pin cap_cmim.sym Cgs 640 -$row g1 src [capacitor 14u 14u] \
    "Gate-source MIM sets the input\nresonance with a small M1,\nwhich keeps Cgd low for the\nsame match."
mos sg13_lv_nmos.sym M1 980 -$row d1 g1 src vss [transistor sg13_lv_nmos 150u 30] "30 fingers of Mref"
two_pin rppd.sym Rd 1300 -$row d1 x [resistor 5u 6u] \
    "Damps d1 to keep the M1 gate\nconductance positive. With no\ncascode, Cgd of M1 sees the\nd1 load."

# SECOND STAGE AND SUPPLY
set row 250
two_pin cap_cmim.sym Cx 0 $row x vss [capacitor 80u 80u] "AC ground between coils"
two_pin cap_cmim.sym Cc 320 $row lc_b g2 [capacitor 40u 40u] "d1 to M2 gate via Lc"
mos sg13_lv_pmos.sym M2 660 $row vdd g2 d2 vdd [transistor sg13_lv_pmos 130u 13] "50 ohm output with Rf"
two_pin rppd.sym Rf 980 $row d2 g2 [resistor 4u 10.4u] "d2 DC level, stage gain"
two_pin cap_cmim.sym Cout 1300 $row d2 rfout [capacitor 45u 45u] "output DC block"
two_pin cap_cmim.sym Cd 1620 $row vdd vss [capacitor 100u 100u] \
    "Supply decoupling beside M2.\nIts return is placed next to\nCx to give the M2 source an\nAC ground that does not depend\non the package inductance."

text "Typed out by lna_amp.tcl. Edit the script, not this file." -400 -480

puts [join [concat [list $header] $notes $body] "\n"]

# Summary of make mismatch: for each band and process end, the spread of the held figures over
# the mismatch samples and the drift of each sample's centre gain over supply and temperature.
#
#   tclsh benches/mismatch_summary.tcl runs > runs/mismatch_summary.txt
#
# Each runs/mismatch_BENCH_CORNER.csv holds seed,run,figure,value rows, one run a sample and a
# supply. A sample keeps its draws at every corner (its seed is its number), so the same sample
# at the cold and hot corner of a process end and at both supplies is one part: its drift is the
# highest less the lowest 4 or 7 GHz gain over those four conditions, with the code trimmed at
# 27 C and 1.2 V and held. The nominal runs (no sample number) are left out. A sample that lacks a
# condition or a figure, or whose held code differs between conditions, is an error.

set folder [lindex $argv 0]
set conditions {cold_vdd_1.14 cold_vdd_1.26 hot_vdd_1.14 hot_vdd_1.26}
set status 0

proc fail {message} {
    global status
    puts "error: $message"
    set status 1
}

foreach {bench band} {held "low band, 4 GHz" held_hb "high band, 7 GHz"} {
    foreach process {slow fast} {
        array unset value
        set samples {}
        foreach temp {cold hot} {
            set path [file join $folder mismatch_${bench}_${process}_$temp.csv]
            if {![file exists $path]} { fail "$path missing"; continue }
            set channel [open $path]
            gets $channel header
            if {$header ne "seed,run,figure,value"} { fail "$path: header '$header'" }
            while {[gets $channel line] >= 0} {
                lassign [split $line ,] seed run figure number
                if {![regexp {^[a-z]+_[a-z]+_vdd_([0-9.]+)_sample_([0-9]+)$} $run -> vdd sample]} {
                    if {![regexp {^[a-z]+_[a-z]+_vdd_[0-9.]+$} $run]} { fail "$path: run '$run'" }
                    continue
                }
                if {![string is double -strict $number]} { fail "$path: $figure '$number'"; continue }
                set value($sample,${temp}_vdd_$vdd,$figure) $number
                if {$sample ni $samples} { lappend samples $sample }
            }
            close $channel
        }
        set count 0
        set drifts {}
        set all {}
        array unset low; array unset high
        foreach sample $samples {
            set centre {}
            set codes {}
            foreach condition $conditions {
                foreach figure {code s21_centre_db s21_min_db nf_max_db m1_headroom_v m2_headroom_v} {
                    if {![info exists value($sample,$condition,$figure)]} {
                        fail "$bench $process sample $sample: no $figure at $condition"
                        continue
                    }
                    set number $value($sample,$condition,$figure)
                    if {![info exists low($figure)] || $number < $low($figure)} { set low($figure) $number }
                    if {![info exists high($figure)] || $number > $high($figure)} { set high($figure) $number }
                }
                if {[info exists value($sample,$condition,s21_centre_db)]} {
                    lappend centre $value($sample,$condition,s21_centre_db)
                    lappend all $value($sample,$condition,s21_centre_db)
                    lappend codes $value($sample,$condition,code)
                }
            }
            if {[llength [lsort -unique $codes]] != 1} {
                fail "$bench $process sample $sample: held code differs between conditions ($codes)"
            }
            if {[llength $centre] == 4} {
                set sorted [lsort -real $centre]
                lappend drifts [list [expr {[lindex $sorted end] - [lindex $sorted 0]}] $sample]
                incr count
            }
        }
        if {$count == 0} { fail "$bench $process: no complete sample"; continue }
        set drifts [lsort -real -index 0 $drifts]
        set total 0.0
        foreach entry $drifts { set total [expr {$total + [lindex $entry 0]}] }
        lassign [lindex $drifts end] worst worst_sample
        puts "$band, $process process ($bench, $count samples at 4 conditions each):"
        puts [format "  code held          %d to %d" [expr {int($low(code))}] [expr {int($high(code))}]]
        set sum 0.0
        foreach number $all { set sum [expr {$sum + $number}] }
        set mean [expr {$sum / [llength $all]}]
        set squares 0.0
        foreach number $all { set squares [expr {$squares + ($number - $mean) ** 2}] }
        set sigma [expr {sqrt($squares / ([llength $all] - 1))}]
        puts [format "  centre gain        %.2f to %.2f dB, mean %.2f dB, sigma %.2f dB over %d runs" \
                  $low(s21_centre_db) $high(s21_centre_db) $mean $sigma [llength $all]]
        puts [format "  lowest in-band S21 %.2f dB" $low(s21_min_db)]
        puts [format "  highest NF         %.2f dB" $high(nf_max_db)]
        puts [format "  M1 margin          %.3f V at least" $low(m1_headroom_v)]
        puts [format "  M2 margin          %.3f V at least" $low(m2_headroom_v)]
        puts [format "  drift, code held   %.2f dB at most (sample %s), %.2f dB on average" \
                  $worst $worst_sample [expr {$total / $count}]]
    }
}
exit $status

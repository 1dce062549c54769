# Writes the known-answer runs of tests/cmfb.test. Run from the project root.

set pi [expr {acos(-1)}]

proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]
}

# Two-pole loop T0/((1 + s/p1)(1 + s/p2)), poles in Hz.
proc two_pole {gain p1 p2 frequency} {
    set first [list 1 [expr {$frequency/$p1}]]
    set second [list 1 [expr {$frequency/$p2}]]
    cdiv [list $gain 0] [cmul $first $second]
}

# Second pole that puts the phase at -(180 - margin) where |T| = 1, by bisection on the crossing.
proc second_pole {gain p1 margin} {
    set pi [expr {acos(-1)}]
    set low $p1
    set high [expr {$gain*$p1}]
    for {set step 0} {$step < 200} {incr step} {
        set crossing [expr {sqrt($low*$high)}]
        set rest [expr {(180 - $margin)*$pi/180 - atan($crossing/$p1)}]
        set p2 [expr {$crossing/tan($rest)}]
        set magnitude [expr {$gain/sqrt(1 + pow($crossing/$p1, 2))/sqrt(1 + pow($crossing/$p2, 2))}]
        if {$magnitude > 1} {set low $crossing} else {set high $crossing}
    }
    return [list $p2 $crossing]
}

# Injection runs of a loop T in one state, with a driver of output resistance Rd and a load of
# conductance GL and capacitance CL, so that voltage injection alone reads T wrong.
# ZY = 0.3 + j f/50 MHz.
proc runs {folder state loop op} {
    file mkdir $folder
    set voltage [open [file join $folder cmfb_${state}_tv.dat] w]
    set current [open [file join $folder cmfb_${state}_ti.dat] w]
    for {set index 0} {$index <= 280} {incr index} {
        set frequency [expr {1e3*pow(10, $index/40.0)}]
        set t [{*}$loop $frequency]
        set zy [list 0.3 [expr {$frequency/50e6}]]
        set tz [cmul $t [cadd {1 0} $zy]]
        set tv [cadd $tz $zy]
        set ratio [cdiv [cadd {1 0} $tz] $zy]
        set vgl [cdiv {1 0} [cadd {1 0} $tv]]
        set cmfb [cmul {-1 0} [cmul $tv $vgl]]
        set injected [cdiv $ratio [cadd {1 0} $ratio]]
        puts $voltage [format " %.10e %.10e %.10e %.10e %.10e %.10e" \
            $frequency {*}$cmfb $frequency {*}$vgl]
        puts $current [format " %.10e %.10e %.10e" $frequency {*}$injected]
    }
    close $voltage
    close $current
    set handle [open [file join $folder cmfb_${state}_op.dat] w]
    set index 0
    foreach value $op {
        puts $handle [format " %.10e %.10e" $index $value]
        incr index
    }
    close $handle
}

# Both states of a case: each a loop and an operating point.
proc both {folder az_loop az_op conv_loop conv_op} {
    file delete -force $folder
    runs $folder az $az_loop $az_op
    runs $folder conv $conv_loop $conv_op
}

# OPERATING POINTS
# vcmo, outp, outn, inp, inn, in2p, in2n (V) and the tail meter (A).
set good {0.7 0.7021 0.6999 0.8 0.8 0.756 0.756 2.0e-6}
set cm_off {0.7 0.7260 0.7240 0.8 0.8 0.756 0.756 2.0e-6}
set tail_low {0.7 0.7021 0.6999 0.8 0.8 0.756 0.756 1.7e-6}

set cases tests/cases
lassign [second_pole 100 1e6 60] p60 f60
lassign [second_pole 100 1e6 52] p52 f52
lassign [second_pole 100 1e6 45] p45 f45
puts "crossings: 60 deg $f60 Hz, 52 deg $f52 Hz, 45 deg $f45 Hz"
set loop60 [list two_pole 100 1e6 $p60]
set loop52 [list two_pole 100 1e6 $p52]
set loop45 [list two_pole 100 1e6 $p45]

# GOOD LOOPS
both $cases/cmfb_pm60 $loop60 $good $loop60 $good
both $cases/cmfb_az_worse $loop45 $good $loop60 $good
both $cases/cmfb_conv_worse $loop60 $good $loop52 $good

# ONE STATE VOIDED
both $cases/cmfb_inverted [list two_pole -100 1e6 $p60] $good $loop60 $good
both $cases/cmfb_below_unity $loop60 $good [list two_pole 0.5 1e6 $p60] $good
both $cases/cmfb_cm_off $loop60 $cm_off $loop60 $good
both $cases/cmfb_tail_low $loop60 $good $loop60 $tail_low

# MISSING AND GARBLED
# The conversion state's current run missing, and the auto-zero state's cut off mid-line.
both $cases/cmfb_missing $loop60 $good $loop60 $good
file delete $cases/cmfb_missing/cmfb_conv_ti.dat
both $cases/cmfb_garbled $loop60 $good $loop60 $good
set handle [open $cases/cmfb_garbled/cmfb_az_ti.dat a]
puts $handle " 1.0000000000e+10 3.2e-01"
close $handle

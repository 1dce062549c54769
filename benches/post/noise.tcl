# Comparator noise estimate: circuit noise from .noise plus the sampled kT/C terms.

source [file join [file dirname [info script]] runlog.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# Input-referred rms noise in uV.
#   circuit_v   rms output noise of .noise over the band, at o2p - o2n
#   gain        low-frequency gain from the sampled difference to o2p - o2n
#   cs          sampling capacitor; cnode the top-plate node it sits on
#   cin2        capacitance of in2p (Caz with the second stage's input)
#   gain2       low-frequency gain from the sampled difference to in2p - in2n
# The circuit noise counts twice, once stored by auto-zero and once at the
# trip. Each kT/C term counts once a side.
proc noise::total_uv {circuit_v gain cs cnode cin2 gain2 temp_c} {
    variable boltzmann
    foreach value [list $circuit_v $gain $cs $cnode $cin2 $gain2 $temp_c] {
        if {![runlog::finite $value]} {
            error "noise: $value is not a number"
        }
    }
    if {$gain <= 0 || $gain2 <= 0 || $cs <= 0 || $cnode < $cs || $cin2 <= 0} {
        error "noise: gains and capacitances must be positive, with the node at least Cs"
    }
    set kt [expr {$boltzmann*($temp_c + 273.15)}]
    set circuit [expr {2*($circuit_v/$gain)**2}]
    set sampled [expr {2*$kt*$cnode/($cs**2)}]
    set autozero [expr {2*$kt/$cin2/($gain2**2)}]
    return [list [expr {1e6*sqrt($circuit + $sampled + $autozero)}] \
                 [expr {1e6*sqrt($circuit)}] [expr {1e6*sqrt($sampled)}] [expr {1e6*sqrt($autozero)}]]
}

# Input-referred rms noise in digital auto-zero, in uV, with the terms of
# total_uv. Cr's top plate and Caz are sampled once for both conversions, so
# their kT/C cancels in the subtraction. Cs's top plate is sampled again before
# the signal conversion, and the comparator's noise at the trip is drawn in each
# conversion, so both enter twice.
proc noise::daz_uv {circuit_v gain cs cnode temp_c} {
    variable boltzmann
    foreach value [list $circuit_v $gain $cs $cnode $temp_c] {
        if {![runlog::finite $value]} {
            error "noise: $value is not a number"
        }
    }
    if {$gain <= 0 || $cs <= 0 || $cnode < $cs} {
        error "noise: gains and capacitances must be positive, with the node at least Cs"
    }
    set kt [expr {$boltzmann*($temp_c + 273.15)}]
    set circuit [expr {2*($circuit_v/$gain)**2}]
    set sampled [expr {2*$kt*$cnode/($cs**2)}]
    return [list [expr {1e6*sqrt($circuit + $sampled)}] [expr {1e6*sqrt($circuit)}] [expr {1e6*sqrt($sampled)}]]
}

# NODE CAPACITANCES
# The testbench drives 1 A at one frequency into inp and into in2p, and prints each node's
# susceptance, Im(1/v). A node that reads inductive or open is not measured.
proc noise::capacitance {susceptance frequency} {
    foreach value [list $susceptance $frequency] {
        if {![runlog::finite $value]} {
            error "noise: $value is not a number"
        }
    }
    if {$frequency <= 0} {
        error "noise: meter frequency $frequency Hz"
    }
    if {$susceptance <= 0} {
        error "noise: susceptance $susceptance S is not capacitive"
    }
    return [expr {$susceptance/(2*acos(-1)*$frequency)}]
}

# {cs cnode cin2} from the top plate's division of the ramp (Cs over the node) and the two
# node susceptances.
proc noise::capacitances {division inp_susceptance in2p_susceptance frequency} {
    if {![runlog::finite $division] || $division <= 0 || $division >= 1} {
        error "noise: division $division of the ramp onto inp is not a capacitive divider"
    }
    set cnode [noise::capacitance $inp_susceptance $frequency]
    set cin2 [noise::capacitance $in2p_susceptance $frequency]
    return [list [expr {$division*$cnode}] $cnode $cin2]
}

proc noise::main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures onoise_v gain_out gain_in2 division inp_susceptance_s \
        in2p_susceptance_s meter_freq_hz] circuit gain gain2 division inp_susceptance in2p_susceptance frequency
    # The run's temperature, which a row's temperature list sets.
    if {![info exists ::env(SIGNOFF_TEMP)] || ![runlog::finite $::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP does not give the run's temperature"
    }
    set temp $::env(SIGNOFF_TEMP)
    lassign [noise::capacitances $division $inp_susceptance $in2p_susceptance $frequency] cs cnode cin2
    lassign [noise::total_uv $circuit $gain $cs $cnode $cin2 $gain2 $temp] total circuit_uv sampled_uv autozero_uv
    puts "cs_ff = [expr {$cs*1e15}]"
    puts "cnode_ff = [expr {$cnode*1e15}]"
    puts "cin2_ff = [expr {$cin2*1e15}]"
    puts "circuit_uv = $circuit_uv"
    puts "sampled_uv = $sampled_uv"
    puts "autozero_uv = $autozero_uv"
    puts "vn_uv = $total"
    puts "vn_daz_uv = [lindex [noise::daz_uv $circuit $gain $cs $cnode $temp] 0]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch noise::main message]} {
        puts stderr "noise: $message"
        exit 1
    }
}

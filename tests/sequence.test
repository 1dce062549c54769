package require tcltest
namespace import ::tcltest::*

# The decks time the pixel and their windows from benches/lib/sequence.sp, and the
# cosimulated logic runs lc_seq's defaults through lc_digital, so all three must agree.

set root [file dirname [file dirname [file normalize [info script]]]]

# Deck parameter against the sequencer's parameter
set pairs {
    seq_azo AZO_OPEN seq_azn AZN_OPEN seq_rs RS_OPEN seq_tx TX_RISE seq_tx_end TX_FALL
    seq_azp AZP_OPEN seq_ss SS_OPEN seq_ramp RAMP_CLOSE seq_conv CONV_RISE seq_tail TAIL
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# {name value} of every "parameter logic [11:0] NAME = 12'dN" of a module
proc rtl_defaults {text} {
    set found {}
    foreach {- name value} [regexp -all -inline {parameter\s+logic\s*\[11:0\]\s*(\w+)\s*=\s*12'd(\d+)} $text] {
        dict set found $name [scan $value %d]
    }
    return $found
}

# {name value} of every seq_ parameter on the .param lines of a deck
proc deck_clocks {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s} $line]} continue
        foreach {- name value} [regexp -all -inline {(seq_\w+)\s*=\s*(\S+)} $line] {
            if {![string is integer -strict $value]} {
                error "$name = $value is not a whole clock"
            }
            dict set found $name $value
        }
    }
    return $found
}

# Names whose values differ, or that one side lacks
proc mismatches {deck rtl pairs} {
    set bad {}
    foreach {deck_name rtl_name} $pairs {
        if {![dict exists $deck $deck_name] || ![dict exists $rtl $rtl_name]
                || [dict get $deck $deck_name] != [dict get $rtl $rtl_name]} {
            lappend bad $deck_name
        }
    }
    return $bad
}

# THE PROJECT'S OWN FILES
set deck [deck_clocks [read_file [file join $root benches lib sequence.sp]]]

test sequence-1 {the decks' clocks are lc_seq's defaults} {
    mismatches $deck [rtl_defaults [read_file [file join $root rtl lc_seq.sv]]] $pairs
} {}
test sequence-2 {the plain top passes the same defaults} {
    mismatches $deck [rtl_defaults [read_file [file join $root rtl lc_digital.sv]]] $pairs
} {}
test sequence-3 {the compare phase follows the ramps' closing by at least 14 clocks} {
    expr {[dict get $deck seq_conv] - [dict get $deck seq_ramp] >= 14}
} 1

# THE READERS
test sequence-4 {a changed default is found} {
    mismatches [deck_clocks ".param seq_azo=16 seq_conv=44"] \
        [rtl_defaults "parameter logic \[11:0\] AZO_OPEN = 12'd16,\nparameter logic \[11:0\] CONV_RISE = 12'd43"] \
        {seq_azo AZO_OPEN seq_conv CONV_RISE}
} seq_conv
test sequence-5 {a clock that one side lacks is found} {
    mismatches [deck_clocks ".param seq_azo=16"] \
        [rtl_defaults "parameter logic \[11:0\] AZO_OPEN = 12'd16"] {seq_azo AZO_OPEN seq_ss SS_OPEN}
} seq_ss
test sequence-6 {a garbled clock fails} -body {
    deck_clocks ".param seq_tx=1x9"
} -returnCodes error -match glob -result "*not a whole clock*"

cleanupTests

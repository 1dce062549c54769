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

# Value of a deck expression in whole numbers over the names already known
proc deck_expression {expression known} {
    set names [lsort -unique [regexp -all -inline {[A-Za-z_]\w*} $expression]]
    foreach name $names {
        if {![dict exists $known $name]} {
            error "unknown name $name in {$expression}"
        }
        regsub -all "\\m$name\\M" $expression [dict get $known $name] expression
    }
    if {![regexp {^[-+*() 0-9]+$} $expression] || [catch {expr $expression} value]} {
        error "{$expression} is not a whole-number expression"
    }
    return $value
}

# {name value} of every seq_ parameter on the .param lines of a deck. A value in braces
# may use the parameters before it.
proc deck_clocks {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s} $line]} continue
        foreach {- name value} [regexp -all -inline {(seq_\w+)\s*=\s*(\{[^\}]*\}|\S+)} $line] {
            if {[regexp {^\{(.*)\}$} $value -> expression]} {
                set value [deck_expression $expression $found]
            }
            if {![string is integer -strict $value]} {
                error "$name = $value is not a whole clock"
            }
            dict set found $name $value
        }
    }
    return $found
}

# {name {argument body}} of every one-argument seq_ function on the .func lines of a deck
proc deck_functions {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.func\s} $line]} continue
        if {![regexp -nocase {^\s*\.func\s+(seq_\w+)\s*\(\s*(\w+)\s*\)\s*\{([^\}]*)\}\s*$} $line -> name argument body]} {
            error "unreadable function: [string trim $line]"
        }
        dict set found $name [list $argument $body]
    }
    return $found
}

proc deck_call {functions name value} {
    if {![dict exists $functions $name]} {
        error "no function $name"
    }
    lassign [dict get $functions $name] argument body
    return [deck_expression $body [dict create $argument $value]]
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

# REFERENCE CONVERSION CLOCKS
# The reference conversion's clocks are no parameters of lc_seq, so they are measured on the
# sequencer in Icarus: the edge at which the ramps first close, the first rise of conv, and
# the last opening of rs, each counted from the start edge, in the base mode and in digital
# auto-zero with two window lengths.
set clock_bench {
`timescale 1ns / 1ps
module sequence_clocks;
  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, daz = 1'b0;
  logic [9:0]  win_start = 10'd0;
  logic [10:0] win_len = 11'd16;
  logic [5:0]  ref_first = 6'd19, ref_len = 6'd20;
  logic        rs, ss, rr, sr, azp, azn, azo, tx, conv, daz_on, ref_on, held;
  logic [9:0]  cnt;

  lc_seq sequencer (.*);

  always #5 clk = ~clk;

  task automatic run(input bit mode, input int length);
    int ramp, conv_first, rs_last;
    logic rs_before;
    daz = mode;
    ref_len = length[5:0];
    start = 1'b1;
    ramp = -1;
    conv_first = -1;
    rs_last = -1;
    rs_before = 1'b1;
    for (int n = 0; n < 300; n++) begin
      @(posedge clk);
      #1 start = 1'b0;
      if (rr === 1'b1 && ramp < 0) ramp = n;
      if (conv === 1'b1 && conv_first < 0) conv_first = n;
      if (rs === 1'b0 && rs_before === 1'b1) rs_last = n;
      rs_before = rs;
    end
    $display("clocks daz %0d length %0d ramp %0d conv %0d rs %0d", mode, length, ramp, conv_first, rs_last);
  endtask

  initial begin
    #12 rst_n = 1'b1;
    run(1'b0, 20);
    run(1'b1, 20);
    run(1'b1, 7);
    $finish;
  end
endmodule
}

# {mode length} -> {ramp conv rs} of each line the bench prints
proc sequence_clocks {source bench} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set path [makeFile $bench sequence_clocks.sv]
    set image [file rootname $path].vvp
    try {
        exec iverilog -g2012 -s sequence_clocks -o $image $source $path 2>@1
        set text [exec vvp -n $image]
    } finally {
        removeFile sequence_clocks.sv
        file delete $image
    }
    set found {}
    foreach {- mode length ramp conv rs} [regexp -all -inline -line \
            {^clocks daz (\d) length (\d+) ramp (-?\d+) conv (-?\d+) rs (-?\d+)$} $text] {
        dict set found [list $mode $length] [list $ramp $conv $rs]
    }
    if {[dict size $found] != 3} {
        error "the clock bench printed [dict size $found] of 3 lines: $text"
    }
    return $found
}

# THE PROJECT'S OWN FILES
set deck_text [read_file [file join $root benches lib sequence.sp]]
set deck [deck_clocks $deck_text]
set functions [deck_functions $deck_text]

# A bench that cannot run fails its own case and leaves every measured case to fail.
set bench_error ""
if {[catch {sequence_clocks [file join $root rtl lc_seq.sv] $clock_bench} measured]} {
    set bench_error $measured
    set measured {}
}

test sequence-1 {the decks' clocks are lc_seq's defaults} {
    mismatches $deck [rtl_defaults [read_file [file join $root rtl lc_seq.sv]]] $pairs
} {}
test sequence-2 {the plain top passes the same defaults} {
    mismatches $deck [rtl_defaults [read_file [file join $root rtl lc_digital.sv]]] $pairs
} {}
test sequence-3 {the compare phase follows the ramps' closing by at least 14 clocks} {
    expr {[dict get $deck seq_conv] - [dict get $deck seq_ramp] >= 14}
} 1

test sequence-clocks {the clock bench runs on lc_seq} {
    set bench_error
} {}
# Clock index of {mode length} as measured: 0 ramps, 1 conv, 2 rs
proc measured_clock {run index} {
    if {![dict exists $::measured $run]} {
        error "no clocks measured for daz and length $run"
    }
    return [lindex [dict get $::measured $run] $index]
}

# Each case gives the deck's clock minus the sequencer's.
test sequence-7 {the reference window's ramps close at seq_ref_ramp} {
    expr {[dict get $deck seq_ref_ramp] - [measured_clock {1 20} 0]}
} 0
test sequence-8 {the reference window's conv rises at seq_ref_conv} {
    expr {[dict get $deck seq_ref_conv] - [measured_clock {1 20} 1]}
} 0
test sequence-9 {the reference gets the base mode's compare phase} {
    expr {[dict get $deck seq_ref_conv] - [dict get $deck seq_ref_ramp]
          - ([dict get $deck seq_conv] - [dict get $deck seq_ramp])}
} 0
test sequence-10 {the base phases move by seq_daz(ref_len), at two window lengths} {
    set base [measured_clock {0 20} 2]
    list [expr {[deck_call $functions seq_daz 20] - ([measured_clock {1 20} 2] - $base)}] \
        [expr {[deck_call $functions seq_daz 7] - ([measured_clock {1 7} 2] - $base)}]
} {0 0}
test sequence-11 {the base mode's rs opens at seq_rs} {
    expr {[dict get $deck seq_rs] - [measured_clock {0 20} 2]}
} 0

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
test sequence-12 {an expression over earlier clocks} {
    dict get [deck_clocks ".param seq_azn=17\n.param seq_ref_ramp={seq_azn+2} seq_ref_conv={seq_azn+16}"] seq_ref_conv
} 33
test sequence-13 {an expression over a clock not yet given fails} -body {
    deck_clocks ".param seq_ref_ramp={seq_azn+2}\n.param seq_azn=17"
} -returnCodes error -match glob -result "*unknown name seq_azn*"
test sequence-14 {an expression that is not whole-number arithmetic fails} -body {
    deck_clocks ".param seq_azn=17 seq_ref_ramp={seq_azn/2}"
} -returnCodes error -match glob -result "*not a whole-number expression*"
test sequence-15 {a function of the window length, at two lengths} {
    set functions [deck_functions ".func seq_daz(len) {23+len}"]
    list [deck_call $functions seq_daz 20] [deck_call $functions seq_daz 7]
} {43 30}
test sequence-16 {a function missing from the deck fails} -body {
    deck_call [deck_functions ".param seq_azn=17"] seq_daz 20
} -returnCodes error -result "no function seq_daz"
test sequence-17 {a garbled function fails} -body {
    deck_functions ".func seq_daz(len) 23+len"
} -returnCodes error -match glob -result "unreadable function*"

cleanupTests

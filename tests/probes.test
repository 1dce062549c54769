package require tcltest
namespace import ::tcltest::*

# PROBES INTO THE DRAWN CORE
# lc_core is simulated as a flat extracted netlist, so a testbench may reach only its ports and
# the inner nets labelled in the layout, and no device by name.

set root [file dirname [file dirname [file normalize [info script]]]]
set labelled {outp outn tail xpre.vgl xpre.cmfb}

# Instance names of lc_core in a deck's text; the column netlist calls it xcore.
proc core_instances {text} {
    set names {xcore}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 1 && [string tolower [lindex $words end]] eq "lc_core"} {
            lappend names [string tolower [lindex $words 0]]
        }
    }
    return [lsort -unique $names]
}

# Every probe of the text that reaches into lc_core past its labels, as a list of strings.
proc stray_probes {text} {
    set strays {}
    set text [string tolower $text]
    foreach name [core_instances $text] {
        foreach {match prefix rest} [regexp -all -inline "(^|\[^a-z0-9_\])${name}\\.(\[a-z0-9_.\]+)" $text] {
            if {$rest ni $::labelled} {
                lappend strays "${name}.$rest"
            }
        }
        foreach {match rest} [regexp -all -inline "@\[a-z\]\\.\[a-z0-9_.\]*${name}\\.(\[a-z0-9_.\]+)" $text] {
            lappend strays "@ ${name}.$rest"
        }
    }
    return [lsort -unique $strays]
}

test probes-1 {labelled nets pass} {
    stray_probes "XCORE inp inn in2p in2n vcmo vbn vbc vb2 azo vdda 0 lc_core\nEtm tms 0 xcore.tail 0 1\nlet x = v(xcol.xcore.outp)"
} {}
test probes-2 {a device of the core by name fails} {
    stray_probes "let t = @n.xcol.xcore.xpre.xt1.nsg13_lv_nmos\[ids\]"
} {{@ xcore.xpre.xt1.nsg13_lv_nmos} xcore.xpre.xt1.nsg13_lv_nmos}
test probes-3 {an unlabelled net of a second core instance fails} {
    stray_probes "XCOREA a b c d e f g h i j k lc_core\nlet y = v(xcorea.xpre.sense)"
} {xcorea.xpre.sense}
test probes-4 {a capacitor of the core by name fails} {
    stray_probes "let caz = @c.xcore.xaz.xcazp.c1\[capacitance\]"
} {{@ xcore.xaz.xcazp.c1} xcore.xaz.xcazp.c1}

# Every deck of the project.
set decks [concat [glob -nocomplain -directory [file join $root benches] *.sp] \
    [glob -nocomplain -directory [file join $root benches blocks] *.sp] \
    [glob -nocomplain -directory [file join $root tests cases] *.sp]]
test probes-5 {the project's decks are found} {
    expr {[llength $decks] >= 8}
} 1
foreach deck [lsort $decks] {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    test probes-[file rootname [file tail $deck]] "[file tail $deck] reaches only labelled nets of lc_core" {
        stray_probes $text
    } {}
}

cleanupTests

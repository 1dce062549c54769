set out build/layout
# Magic drops the rsil's EXTBlock from every GDS after the first of a session, so the array
# is written by a second run with LC_CORE_TOP=lc_core_array3.
set top [expr {[info exists env(LC_CORE_TOP)] ? $env(LC_CORE_TOP) : "lc_core"}]
file mkdir $out
cd $out
# Start clean, because load would read an old lc_core.mag and paint over it
foreach old [glob -nocomplain lc_core*.mag] { file delete $old }
units microns
drc off
snap internal

# GEOMETRY HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} { set $name [expr {0.005*round([set $name]/0.005)}] }
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc snap {value} { return [expr {0.01*round($value/0.01)}] }

# Centred square
proc square {layer x y size} {
    set half [expr {$size/2.0}]
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Cut between two metals. Metal2 and Metal4 pads are long in x, Metal3 pads long in y, to
# meet the minimum area where a via stands alone.
proc pad {layer x y long} {
    switch $layer {
        metal2 - metal4 - metal5 {
            if {$long} {
                rect $layer [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}]
            } else {
                square $layer $x $y 0.3
            }
        }
        metal3 { rect $layer [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}] }
        default { square $layer $x $y 0.3 }
    }
}
proc via {level x y {long 1}} {
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    pad $lower $x $y $long
    pad $upper $x $y $long
    square via$level $x $y 0.2
}

# TRACKS
# Vertical Metal3 tracks on a 0.52 um pitch, symmetric about the centre line at x = 5 um.
# Paired nets sit on mirrored tracks (inp and inn, outp and outn, in2p and in2n). inp and inn
# run between the rails and the quiet bias lines, away from outp and outn, because the
# preamplifier's gain would turn any output-to-input coupling into a Miller load on the plates.
# outp and outn run most of the height, so their outer neighbours are the rails.
set pitch 0.52
proc track_x {index} { return [expr {5.0 + $::pitch*($index - 8.5)}] }
array set track {
    vbc 0 inp 1 vbn 2 vcmo 3 outp 5 tail 6 cmfb 7
    vgl 8 in2p 8 sense 9 in2n 9 cs1 10 cs2 10 c3 10
    azob 11 outn 12 vdd 13 azo 14 vss 15 inn 16 vb2 17
}
# Track 15 gives inn the neighbour that vbn is to inp. vdd has a second track, mirrored on
# track 4, so that outp and outn both run beside vdd. With vss there, outp took 47 fF from vss
# against outn's 8 fF, and a bounce on either rail reached the outputs as a differential step.
set vdd_second 4
# y extent of every net's track, grown as connections are made
array set span {}
proc reach {net y} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $y $y]
    } else {
        lassign $span($net) low high
        set span($net) [list [expr {min($low,$y)}] [expr {max($high,$y)}]]
    }
}

# Metal2 across the pins at y, on to the net's track
proc stub {net y xs} {
    set xt [track_x $::track($net)]
    lappend xs $xt
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < 0.2} {
        set middle [expr {($low+$high)/2.0}]
        set low [expr {$middle-0.1}] ; set high [expr {$middle+0.1}]
    }
    rect metal2 [expr {$low-0.15}] [expr {$y-0.15}] [expr {$high+0.15}] [expr {$y+0.15}]
    via 2 $xt $y 0
    reach $net $y
}

# DEVICE CELLS
# One cell per size, drawn by the kit's generator. Pin offsets come from the generator's
# labels, which are then removed so that no subcell label names a net.
array set pins {}
proc device_cell {type w l} {
    set name [string map {. p} "lc_core_${type}_w${w}_l${l}"]
    if {[info exists ::pins($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    if {$type eq "cap"} {
        set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        sg13g2::cap_cmim_draw $parameters
    } elseif {$type eq "rsil"} {
        set parameters [dict merge [sg13g2::rsil_defaults] [list w $w l $l guard 0 bar 0 doports 1]]
        sg13g2::rsil_draw $parameters
    } else {
        set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $w l $l nf 1 guard 0 doports 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0]]
        sg13g2::sg13_lv_${type}_draw $parameters
    }
    select top cell
    set bbox [box values]
    set found [list bbox $bbox]
    foreach pin [expr {$type in {nmos pmos} ? {D S G} : {}}] {
        if {![catch {findlabel $pin}]} {
            lassign [box values] x1 y1 x2 y2
            dict set found $pin [list [snap [expr {($x1+$x2)/2.0}]] [snap [expr {($y1+$y2)/2.0}]]]
        }
    }
    # The rsil generator labels no pins. Its end contacts sit 0.2 um past the body.
    if {$type eq "rsil"} {
        set half [expr {$l/2.0 + 0.2}]
        dict set found 1 [list 0.0 $half]
        dict set found 2 [list 0.0 [expr {-$half}]]
    }
    select top cell
    erase labels
    set ::pins($name) $found
    load lc_core
    return $name
}

proc instance {name cell x y {orientation 0}} {
    box position [um $x] [um $y]
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify [string map {/ _} $name]
}

# ROWS
# A row holds one transistor, or two side by side about the centre line. The gate goes up to
# its Metal2 stub above the device, drain and source go down to two stubs below it. A pair
# shares its gate and source nets. Its drains share a net too, unless the right device is
# mirrored, which puts each drain on the outer side and keeps the two drain stubs apart.
set ytop 0.0
proc row {type w l names drain gate source {mirror 0}} {
    global ytop
    set cell [device_cell $type $w $l]
    lassign [dict get $::pins($cell) bbox] bx1 by1 bx2 by2
    set ygate [expr {$ytop - 0.15}]
    set y0 [expr {$ytop - 0.45 - $by2}]
    set ydrain [expr {$y0 + $by1 - 0.35}]
    set ysource [expr {$y0 + $by1 - 0.9}]
    if {[llength $names] == 1} {
        set xs {5.0}
    } else {
        set offset [expr {($bx2 - $bx1)/2.0 + 0.3}]
        set xs [list [expr {5.0-$offset}] [expr {5.0+$offset}]]
    }
    if {[llength $drain] == 1} { set drain [lrepeat [llength $names] $drain] }
    set gx {} ; set sx {}
    foreach name $names x $xs net $drain {
        set flip [expr {$mirror && $x > 5.0}]
        set sign [expr {$flip ? -1 : 1}]
        instance $name $cell $x $y0 [expr {$flip ? "h" : "0"}]
        foreach pin {G D S} level [list $ygate $ydrain $ysource] {
            lassign [dict get $::pins($cell) $pin] px py
            set px [expr {$x + $sign*$px}] ; set py [expr {$y0+$py}]
            rect metal1 [expr {$px-0.1}] $py [expr {$px+0.1}] $level
            via 1 $px $level
            switch $pin {
                G { lappend gx $px }
                S { lappend sx $px }
                D { lappend dx($net) $px }
            }
        }
    }
    stub $gate $ygate $gx
    foreach net [array names dx] { stub $net $ydrain $dx($net) }
    stub $source $ysource $sx
    set ytop [expr {$ysource - 0.15 - 0.3}]
}

# Substrate or well tie across the strip, joined to its rail track
proc tap {kind} {
    global ytop
    set y [expr {$ytop - 0.35}]
    if {$kind eq "ptap"} {
        rect psd 1.0 [expr {$y-0.25}] 9.0 [expr {$y+0.25}]
        rect psc 1.07 [expr {$y-0.18}] 8.93 [expr {$y+0.18}]
        rect metal1 0.45 [expr {$y-0.18}] 9.0 [expr {$y+0.18}]
        set net vss
    } else {
        rect nsd 1.0 [expr {$y-0.25}] 9.0 [expr {$y+0.25}]
        rect nsc 1.07 [expr {$y-0.18}] 8.93 [expr {$y+0.18}]
        rect metal1 1.0 [expr {$y-0.18}] 9.59 [expr {$y+0.18}]
        set net vdd
    }
    set xt [track_x $::track($net)]
    via 1 $xt $y
    via 2 $xt $y
    if {$net eq "vdd"} {
        via 1 [track_x $::vdd_second] $y
        via 2 [track_x $::vdd_second] $y
    }
    reach $net $y
    set ytop [expr {$y - 0.25 - 0.6}]
}

load lc_core
box values 0 0 0 0

# LOADS, CMFB DIODES AND SENSE MIRROR
set well_top $ytop
set ytop [expr {$ytop - 0.6}]
tap ntap
row pmos 1.47 1.2 xpre/xl1a outp vgl vdd
row pmos 1.47 1.2 xpre/xl2a outn vgl vdd
row pmos 1.455 1.2 xpre/xd1 cmfb cmfb vdd
row pmos 0.5 0.8 xpre/xds sense sense vdd
row pmos 1.455 1.2 {xpre/xd2 xpre/xd3} cmfb cmfb vdd
row pmos 0.5 0.8 xpre/xdm cmfb sense vdd
row pmos 1.47 1.2 xpre/xl2b outn vgl vdd
row pmos 1.47 1.2 xpre/xl1b outp vgl vdd
tap ntap
rect nwell 0.35 [expr {$ytop + 0.35}] 9.65 $well_top
set ytop [expr {$ytop - 0.6}]

# LOOP PROBE RESISTOR
proc resistor {name w l top bottom} {
    global ytop
    set cell [device_cell rsil $w $l]
    lassign [dict get $::pins($cell) bbox] bx1 by1 bx2 by2
    set y0 [expr {$ytop - 0.3 - $by2}]
    instance $name $cell 5.0 $y0
    foreach pin {1 2} net [list $top $bottom] {
        lassign [dict get $::pins($cell) $pin] px py
        stub $net [expr {$y0+$py}] [list [expr {5.0+$px}]]
    }
    set ytop [expr {$y0 + $by1 - 0.6}]
}
resistor xpre/xrp 0.5 0.5 cmfb vgl

# CMFB SENSE PAIRS
tap ptap
row nmos 1 2 xpre/xc1 cs1 vbc vss
row nmos 1 1 xpre/xs1 sense outp cs1
row nmos 1 1 xpre/xs2 cmfb vcmo cs1
row nmos 1 1 xpre/xs4 cmfb vcmo cs2
row nmos 1 1 xpre/xs3 sense outn cs2
row nmos 1 2 xpre/xc2 cs2 vbc vss

# FEED
tap ptap
row nmos 1 2 {xpre/xc3 xpre/xc4} c3 vbc vss
row nmos 1.26 0.5 xpre/xq1 cmfb inp c3
row nmos 1 2 {xpre/xc5 xpre/xc6} c3 vbc vss
row nmos 1.26 0.5 xpre/xq2 cmfb inn c3
row nmos 1 2 {xpre/xc7 xpre/xc8} c3 vbc vss

# CLAMP
tap ptap
row nmos 2 0.5 xpre/xk1 outp outp outn
row nmos 2 0.5 xpre/xk2 outn outn outp

# INPUT QUAD
# Common centroid along the column, with a dummy at each end tied off to vss.
tap ptap
row nmos 1 0.7 xpre/xdummy1 vss vss vss
row nmos 1 0.7 xpre/xin1a outn inp tail
row nmos 1 0.7 {xpre/xin2a xpre/xin2b} outp inn tail
row nmos 1 0.7 xpre/xin1b outn inp tail
row nmos 1 0.7 xpre/xdummy2 vss vss vss

# TAIL
tap ptap
row nmos 1 2 {xpre/xt1 xpre/xt2} tail vbn vss
row nmos 1 2 {xpre/xt3 xpre/xt4} tail vbn vss
row nmos 1 2 {xpre/xt5 xpre/xt6} tail vbn vss
row nmos 1 2 {xpre/xt7 xpre/xt8} tail vbn vss
tap ptap

# AUTO-ZERO SWITCHES
row nmos 0.3 0.13 {xaz/xnp xaz/xnn} {in2p in2n} azo vb2 1
row nmos 0.15 0.13 xaz/xib azob azo vss
tap ptap
set well_top $ytop
set ytop [expr {$ytop - 0.6}]
tap ntap
row pmos 0.6 0.3 {xaz/xpp xaz/xpn} {in2p in2n} azob vb2 1
row pmos 0.3 0.13 xaz/xia azob azo vdd
tap ntap
rect nwell 0.35 [expr {$ytop + 0.35}] 9.65 $well_top
set ytop [expr {$ytop - 0.6}]
set devices_bottom $ytop


# CAPACITORS
# Stacked along the column below the switches. The top plate leaves on a TopMetal1 tab to a
# Metal5 island under the plate's lower end, the bottom plate on a Metal5 tab at one side,
# and both reach their tracks on Metal4.
proc capacitor {name w l top bottom side} {
    global ytop
    set cell [device_cell cap $w $l]
    set plate_x [expr {$w/2.0 + 0.6}]
    set plate_y [expr {$l/2.0 + 0.6}]
    set yc [expr {$ytop - $plate_y}]
    instance $name $cell 5.0 $yc

    # top plate
    set island_top [expr {$yc - $plate_y - 0.6}]
    set island_bottom [expr {$island_top - 1.0}]
    rect metal5 3.4 $island_bottom 6.6 $island_top
    square via5 5.6 [expr {$island_top - 0.5}] 0.62
    rect metal6 4.18 [expr {$yc - $l/2.0 + 0.2 + 0.1}] 6.6 [expr {$island_top - 0.5 - 0.82}]
    set yv [expr {$island_top - 0.5}]
    via 4 3.8 $yv
    set xt [track_x $::track($top)]
    rect metal4 [expr {min($xt,3.8)-0.15}] [expr {$yv-0.15}] [expr {max($xt,3.8)+0.15}] [expr {$yv+0.15}]
    via 3 $xt $yv
    reach $top $yv

    # bottom plate
    set xt [track_x $::track($bottom)]
    if {$side eq "left"} {
        set xv [expr {min(5.0 - $plate_x - 0.5, $xt)}]
        rect metal5 [expr {$xv - 0.15}] [expr {$yc - 0.6}] [expr {5.0 - $plate_x + 0.1}] [expr {$yc + 0.6}]
    } else {
        set xv [expr {max(5.0 + $plate_x + 0.5, $xt)}]
        rect metal5 [expr {5.0 + $plate_x - 0.1}] [expr {$yc - 0.6}] [expr {$xv + 0.15}] [expr {$yc + 0.6}]
    }
    via 4 $xv $yc
    rect metal4 [expr {min($xt,$xv)-0.15}] [expr {$yc-0.15}] [expr {max($xt,$xv)+0.15}] [expr {$yc+0.15}]
    via 3 $xt $yc
    reach $bottom $yc
    set ytop [expr {$island_bottom - 2.0}]
}
capacitor xaz/xcazp 3.6 18.2 in2p outp left
capacitor xaz/xcazn 3.6 18.2 in2n outn right
capacitor xpre/xbwp 4.4 4.4 outp vss left
capacitor xpre/xbwn 4.4 4.4 outn vss left
set bottom $ytop

# TRACKS AND LABELS
# Rails and bias lines run the whole strip, other nets only as far as they connect.
set ports {inp inn in2p in2n vcmo vbn vbc vb2 azo vdd vss}
foreach net {vdd vss vbn vbc vcmo vb2 azo} {
    reach $net [expr {$bottom + 0.3}]
    reach $net -0.3
}
# Paired nets get tracks of equal length, so that their wiring loads match
foreach {plus minus} {inp inn outp outn} {
    foreach y $span($minus) { reach $plus $y }
    foreach y $span($plus) { reach $minus $y }
}
foreach net [array names span] {
    lassign $span($net) low high
    set x [track_x $track($net)]
    rect metal3 [expr {$x-0.15}] [expr {$low-0.15}] [expr {$x+0.15}] [expr {$high+0.15}]
}
lassign $span(vdd) low high
set x [track_x $vdd_second]
rect metal3 [expr {$x-0.15}] [expr {$low-0.15}] [expr {$x+0.15}] [expr {$high+0.15}]
set order 0
# Inner nets carry the flattened schematic name (xpre_vgl for xpre/vgl; tail is the core's own), so that probes
# still find them when the layout does not match.
foreach net {inp inn in2p in2n vcmo vbn vbc vb2 azo vdd vss outp outn xpre_vgl xpre_cmfb tail} {
    set base [lindex [split $net _] end]
    lassign $span($base) low high
    set x [track_x $track($base)]
    set y [expr {($low+$high)/2.0}]
    box [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
    label $net c metal3
    lappend label_places $net $x $y
    if {$net in $ports} {
        port make [incr order]
        port class bidirectional
    }
}
select top cell
puts "lc_core bbox [box values]"
if {$top eq "lc_core"} {
    gds write lc_core.gds
    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    quit -noprompt
}

# THREE-COLUMN ARRAY
# Columns abut at a 10 um pitch. Each column's ports are labelled again in the array on a
# patch of its own track. The three vss pieces keep one name, for the level above joins them.
load lc_core_array3
set array_ports {}
foreach column {0 1 2} {
    set x0 [expr {10.0*$column}]
    box [um $x0] 0um [um $x0] 0um
    getcell lc_core child 0 0 parent [um $x0] 0um
    identify xcol$column
    foreach {net x y} $label_places {
        if {$net ni $ports} continue
        set name [expr {$net eq "vss" ? "vss" : "${net}_$column"}]
        set x [expr {$x0 + $x}]
        rect metal3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
        label $name c metal3
        if {$name ni $array_ports} { lappend array_ports $name }
    }
}
set order 0
foreach name $array_ports {
    findlabel $name
    port make [incr order]
    port class bidirectional
}
select top cell
puts "lc_core_array3 bbox [box values]"
puts "lc_core_array3 ports $array_ports"
gds write lc_core_array3.gds
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
quit -noprompt

# Run from the repository root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lc_core.tcl

set out build/layout
file mkdir $out
cd $out
units microns
drc off
snap internal

# GEOMETRY HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Centred square of side size
proc square {layer x y size} {
    set half [expr {$size/2.0}]
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# Cut between two metals, both pads 0.3 um square
proc via {level x y} {
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    square $lower $x $y 0.3
    square $upper $x $y 0.3
    square via$level $x $y 0.2
}

# TRACKS
# Vertical Metal3 tracks on a 0.52 um pitch, the outer ones 0.45 um inside the cell edge.
set pitch 0.52
proc track_x {index} { return [expr {0.6 + $::pitch*$index}] }
array set track {
    vss 0 vbn 1 vbc 2 vcmo 3 inp 4 outp 5 tail 6 cmfb 7
    vgl 8 in2p 8 sense 9 in2n 9 cs1 10 cs2 10 c3 10
    azob 11 outn 12 inn 13 vb2 14 azo 15 vdd 17
}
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

# Horizontal Metal2 from x1 to x2 at y, then down to the net's track
proc stub {net y xs} {
    set xt [track_x $::track($net)]
    lappend xs $xt
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$low-0.15}] [expr {$y-0.15}] [expr {$high+0.15}] [expr {$y+0.15}]
    via 2 $xt $y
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
    if {$type eq "rsil"} {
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
    foreach pin {D S G 1 2 PLUS MINUS} {
        if {![catch {findlabel $pin}]} {
            lassign [box values] x1 y1 x2 y2
            dict set found $pin [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        }
    }
    select top cell
    erase labels
    set ::pins($name) $found
    load lc_core
    return $name
}

proc instance {name cell x y} {
    box position [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# ROWS
# Every row holds one transistor, or two alike that share all their nets. The gate goes up
# to its Metal2 stub above the device, drain and source go down to two stubs below it.
set ytop 0.0
proc row {type w l names drain gate source} {
    global ytop
    set cell [device_cell $type $w $l]
    lassign [dict get $::pins($cell) bbox] bx1 by1 bx2 by2
    set height [expr {$by2 - $by1}]
    set ygate [expr {$ytop - 0.15}]
    set y0 [expr {$ytop - 0.45 - $by2}]
    set ydrain [expr {$y0 + $by1 - 0.35}]
    set ysource [expr {$y0 + $by1 - 0.9}]
    set count [llength $names]
    set offset [expr {$count == 1 ? 0.0 : ($bx2 - $bx1)/2.0 + 0.3}]
    set xs {}
    if {$count == 1} { set xs {5.0} } else { set xs [list [expr {5.0-$offset}] [expr {5.0+$offset}]] }
    set gx {} ; set dx {} ; set sx {}
    foreach name $names x $xs {
        instance $name $cell $x $y0
        lassign [dict get $::pins($cell) G] px py
        set px [expr {$x+$px}] ; set py [expr {$y0+$py}]
        rect metal1 [expr {$px-0.1}] $py [expr {$px+0.1}] $ygate
        via 1 $px $ygate
        lappend gx $px
        lassign [dict get $::pins($cell) D] px py
        set px [expr {$x+$px}] ; set py [expr {$y0+$py}]
        rect metal1 [expr {$px-0.1}] $py [expr {$px+0.1}] $ydrain
        via 1 $px $ydrain
        lappend dx $px
        lassign [dict get $::pins($cell) S] px py
        set px [expr {$x+$px}] ; set py [expr {$y0+$py}]
        rect metal1 [expr {$px-0.1}] $py [expr {$px+0.1}] $ysource
        via 1 $px $ysource
        lappend sx $px
    }
    stub $gate $ygate $gx
    stub $drain $ydrain $dx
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

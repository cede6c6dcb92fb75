# Shapes, vias, labels and device placement shared by the block scripts in layout/.
# A script sources this file from the project's root, then loads its cell.
#
# Placement works in bands: a row of devices between horizontal Metal3 tracks, one track a net.
# Each device terminal drops on Metal2 to its net's track (drop), a net is reached at further x
# positions (reach), and tracks draws every track from its leftmost to its rightmost drop.


# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# VIAS
# one cut each, Via1 to Via4 with 0.1 um of metal around it
set metal {x metal1 metal2 metal3 metal4 metal5 metal6 metal7}
proc via {level x y} {
    global metal
    switch $level {
        5 {
            square metal5 $x $y 0.84
            square metal6 $x $y 1.64
            square via5 $x $y 0.62
        }
        6 {
            square metal6 $x $y 2.0
            square metal7 $x $y 2.0
            square via6 $x $y 1.9
        }
        default {
            square [lindex $metal $level] $x $y 0.4
            square [lindex $metal [expr {$level + 1}]] $x $y 0.4
            square via$level $x $y 0.2
        }
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# LABELS
proc tag {name layer x y {port 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# DEVICES
proc cap {name w l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}

proc capc {name w l cx cy} {
    cap $name $w $l [expr {$cx - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.6}]
}

# Each terminal drops on Metal2 to its net's Metal3 track in the band.
array set track {}
array set span {}
proc drop {band net x y} {
    global track span
    set ty $track($band:$net)
    if {$ty > $y} {
        vwire metal2 $x $y [expr {$ty + 0.2}] 0.2
    } else {
        vwire metal2 $x [expr {$ty - 0.2}] $y 0.2
    }
    via 2 $x $ty
    lappend span($band:$net) $x
}

proc tracks {} {
    global track span
    foreach key [array names span] {
        set y $track($key)
        set xs [lsort -real $span($key)]
        hwire metal3 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.3
        # two via pads closer than 0.62 um would leave a notch (M3.b)
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.62} {
                hwire metal3 $y [expr {$a - 0.2}] [expr {$b + 0.2}] 0.4
            }
        }
    }
}

proc reach {band net x} {
    global span
    lappend span($band:$net) $x
}

# Transistors are placed by the centre of their box, which the generator keeps on the device's
# origin. With orient down the gate contact is below the channel and the terminals are wired
# upwards, with up the reverse.
array set ytap {}
proc mos {band name type w l cx cy orient left gate right {tapside 1} {bulk AVDD} {gate_band ""}} {
    global ytap
    if {$type eq "n"} {
        set width [expr {$l + 0.68}]
        set height [expr {$w + 0.59}]
    } else {
        set width [expr {$l + 1.92}]
        set height [expr {$w + 1.24}]
    }
    if {$orient eq "down"} {
        set top 0
        set bottom 1
        set sign 1
    } else {
        set top 1
        set bottom 0
        set sign -1
    }
    box [expr {$cx - $width / 2.0}]um [expr {$cy - $height / 2.0}]um [expr {$cx - $width / 2.0}]um [expr {$cy - $height / 2.0}]um
    # The gate contact moves 40 nm off the channel, because at the kit's spacing its Metal1
    # corner sits 0.17 um from the drain contact's (M1.b).
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf 1 topc $top botc $bottom gate_to_polycont 0.26
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {abs($x2 - $x1 - $width) > 0.001 || abs($y2 - $y1 - $height) > 0.001} {
        error "$name is [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um, expected $width x $height"
    }

    set xl [expr {$cx - $l / 2.0 - 0.19}]
    set xr [expr {$cx + $l / 2.0 + 0.19}]
    set yg [expr {$cy - $sign * ($w / 2.0 + 0.145)}]

    # small contacts miss the Metal1 minimum area
    if {$w < 0.7} {
        foreach x [list $xl $xr] {
            rect metal1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] [expr {$cy + $sign * ($w / 2.0 + 0.35)}]
        }
    }
    drop $band $left $xl $cy
    drop $band $right $xr $cy
    if {$gate_band eq ""} {
        set gate_band $band
    }
    drop $gate_band $gate $cx $yg

    if {$type eq "p"} {
        # own well with its tap beside the device, on AVDD unless told otherwise
        set half [expr {$width / 2.0}]
        set xt [expr {$cx + $tapside * ($half + 0.8)}]
        set well [expr {max($height / 2.0, 1.0)}]
        rect nwell [expr {$cx - $tapside * $half}] [expr {$cy - $well}] [expr {$cx + $tapside * ($half + 2.0)}] [expr {$cy + $well}]
        square hvntap $xt $cy 0.6
        square hvntapc $xt $cy 0.3
        rect metal1 [expr {$xt - 0.2}] [expr {$cy - 0.3}] [expr {$xt + 0.2}] [expr {$cy + 0.3}]
        via 1 $xt $cy
        drop $band $bulk $xt $cy
    } else {
        # substrate tap on the band's AVSS strip
        set yt $ytap($band)
        rect hvptap [expr {$cx - 0.6}] [expr {$yt - 0.22}] [expr {$cx + 0.6}] [expr {$yt + 0.22}]
        rect hvptapc [expr {$cx - 0.4}] [expr {$yt - 0.1}] [expr {$cx + 0.4}] [expr {$yt + 0.1}]
    }
}

# BANDS
# Tracks of a band from y upwards, step apart, in the order of nets
proc levels {band y step nets} {
    global track
    foreach net $nets {
        set track($band:$net) $y
        set y [expr {$y + $step}]
    }
}

proc footprint {type w l} {
    if {$type eq "n"} {
        return [list [expr {$l + 0.68}] 0.0]
    }
    return [list [expr {$l + 1.92}] 2.0]
}

# Places devices leftwards from x (direction -1) or rightwards (1) and returns the far edge. A device
# is {name type w l left gate right ?bulk? ?gate_band?}, where a PMOS well is tapped to bulk (AVDD by
# default) and the gate drops to the track of gate_band (the row's own by default); {gap d} leaves
# d um more.
proc place_row {band y orient x direction devices} {
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set x [expr {$x + $direction * [lindex $device 1]}]
            continue
        }
        lassign $device name type w l left gate right bulk gate_band
        if {$bulk eq ""} {
            set bulk AVDD
        }
        lassign [footprint $type $w $l] width well
        set cx [expr {$x + $direction * $width / 2.0}]
        if {$direction < 0} {
            set tapside -1
        } else {
            set tapside 1
        }
        mos $band $name $type $w $l $cx $y $orient $left $gate $right $tapside $bulk $gate_band
        set x [expr {$x + $direction * ($width + $well + 1.5)}]
    }
    return $x
}

# A guard ring on the substrate, tied by Metal1 all round
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect hvptap $a $b $c $d
        rect metal1 $a $b $c $d
        rect hvptapc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# BLOCKS
# A script runs from the project's root and draws its block in build/layout/CELL.
proc open_block {cell} {
    set out [file normalize build/layout/$cell]
    file mkdir $out
    cd $out
}

proc save_block {cell} {
    select top cell
    writeall force
    gds write $cell.gds
    quit -noprompt
}

# port number of a net, from the schematic's port order
proc port_index {net} {
    global port_order
    return [expr {[lsearch -exact $port_order $net] + 1}]
}

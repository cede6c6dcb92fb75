source layout/draw.tcl
open_block javal_bias
load javal_bias
snap internal


# FLOORPLAN
# Metal4 channel on the left edge, one line per net shared between bands
set chan_nets {AVDD AVSS on_h on_hb nb pb st}
array set chan {}
set x 1.0
foreach net $chan_nets {
    set chan($net) $x
    set x [expr {$x + 0.8}]
}
set left 7.5

set port_order {AVDD AVSS on_h on_hb nb pb}

# Band N: beta-multiplier units, then the NMOS start-up and disable devices
levels N 1.5 0.8 {on_h on_hb}
levels N 10.4 0.8 {AVSS nb pb rs st sx}
set ytap(N) 3.6
set row_n 7.0

# Band P1: the PMOS mirror pair
levels P1 22.4 0.8 {AVDD pb nb}
set row_p1 18.5

# Band P2: PMOS start-up and disable devices
levels P2 30.6 0.8 {on_h on_hb}
levels P2 35.4 0.8 {AVDD st pb pu}
set row_p2 33.5

# MEANDER
# The kit's snake generator leaves out the poly between the far end's contact and the body, so the
# far end is open. Paint that poly inside the generated cell, because SalBlock and pSD are derived
# per cell and a patch in the parent leaves the end unblocked (Sal.e).
proc meander {name w l fingers x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w $w l $l nx $fingers snake 1 bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2

    set near [expr {$x1 + $w / 2.0}]
    set far [expr {$x2 - $w / 2.0}]
    set body [expr {$y2 - $l - 0.2}]
    set ends [expr {$y2 - $l - 0.48}]
    if {$fingers % 2} {
        error "$name needs an even finger count to end both terminals at the bottom"
    }
    edit
    rect poly [expr {$far - $w / 2.0}] $ends [expr {$far + $w / 2.0}] $body
    select top cell
    edit
    return [list $near $far $ends]
}

# BETA-MULTIPLIER UNITS
# dummy, mnb x4, mna, mnb x4, dummy, mirrored about mna; both source tracks run the whole row
set units {}
lappend units {mdummy_left n 4 4 AVSS AVSS AVSS}
foreach i {1 2 3 4} {
    lappend units [list mnb_$i n 4 4 rs nb pb]
}
lappend units {mna n 4 4 nb nb AVSS}
foreach i {5 6 7 8} {
    lappend units [list mnb_$i n 4 4 pb nb rs]
}
lappend units {mdummy_right n 4 4 AVSS AVSS AVSS}
set row_end [place_row N $row_n down $left 1 $units]
foreach net {AVSS nb pb rs} {
    reach N $net $left
    reach N $net [expr {$row_end - 1.5}]
}

# RESISTOR
# 48 fingers of 13.69 um extract as 680.1 um, since Magic counts about 0.49 um for each bend.
# The rs end drops through the gap between the third and fourth units.
set pitch [expr {4 + 0.68 + 1.5}]
set gap [expr {$left + 4 * $pitch - 0.75}]
lassign [meander xr 1.0 13.69 48 [expr {$gap - 0.5}] 15.6] r_near r_far r_y
foreach {net x} [list rs $r_near AVSS $r_far] {
    square metal2 $x $r_y 0.4
    drop N $net $x $r_y
}

# START-UP AND DISABLE, NMOS
set x [expr {$row_end + 2.5}]
foreach {name w l terminals} {
    mst 0.3 10 {pb st sx}
    mse 1 0.45 {sx on_h nb}
    msd 1 1 {st nb AVSS}
    mofn 0.3 0.45 {nb on_hb AVSS}
} {
    set width [expr {$l + 0.68}]
    mos N $name n $w $l [expr {$x + $width / 2.0}] $row_n down {*}$terminals
    set x [expr {$x + $width + 1.5}]
}
set band_n_right $x
hwire metal1 $ytap(N) $chan(AVSS) $band_n_right 0.4
stack $chan(AVSS) $ytap(N) 1 4

# MIRROR PAIR
# mpa and mpb mirrored, sources and taps outside, drains on the inside
set pair [expr {$left + 2.0 + 5.92 + 0.75}]
mos P1 mpa p 4 4 [expr {$pair - 3.21}] $row_p1 down AVDD pb pb -1
mos P1 mpb p 4 4 [expr {$pair + 3.21}] $row_p1 down nb pb AVDD 1
rect nwell [expr {$pair - 1.0}] [expr {$row_p1 - 2.62}] [expr {$pair + 1.0}] [expr {$row_p1 + 2.62}]

# START-UP AND DISABLE, PMOS
# The 40 um devices reach more than 20 um from their end tap (LU.a), so a tap strip runs along each.
proc well_strip {band cx length y} {
    set half [expr {$length / 2.0}]
    rect nwell [expr {$cx - $half - 0.96}] [expr {$y - 2.5}] [expr {$cx + $half + 0.96}] [expr {$y + 0.95}]
    rect hvntap [expr {$cx - $half}] [expr {$y - 0.3}] [expr {$cx + $half}] [expr {$y + 0.3}]
    rect hvntapc [expr {$cx - $half + 0.15}] [expr {$y - 0.15}] [expr {$cx + $half - 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$cx - $half}] [expr {$y - 0.2}] [expr {$cx + $half}] [expr {$y + 0.2}]
    foreach x [list [expr {$cx - $half / 2.0}] [expr {$cx + $half / 2.0}]] {
        via 1 $x $y
        drop $band AVDD $x $y
    }
}

set x $left
foreach {name l terminals} {
    msc 0.45 {st on_h AVDD}
    mofp 0.45 {pb on_h AVDD}
    mpu 40 {AVDD pu pu}
    msu 40 {pu on_hb st}
} {
    set width [expr {$l + 1.92}]
    set cx [expr {$x + $width / 2.0}]
    mos P2 $name p 0.3 $l $cx $row_p2 down {*}$terminals
    if {$l > 20} {
        well_strip P2 $cx $l [expr {$row_p2 + 1.5}]
    }
    set x [expr {$x + $width + 3.5}]
}

# CHANNEL AND PORTS
set chan_top [expr {$track(P2:pu) + 0.5}]
foreach net $chan_nets {
    vwire metal4 $chan($net) 0.3 $chan_top 0.3
    foreach band {N P1 P2} {
        if {[info exists track($band:$net)] && [info exists span($band:$net)]} {
            reach $band $net $chan($net)
            via 3 $chan($net) $track($band:$net)
        }
    }
    if {[lsearch -exact $port_order $net] >= 0} {
        tag $net metal4 $chan($net) 0.6 [port_index $net]
    }
}

tracks

# PROBED INNER NETS
tag rs metal3 [expr {$left + 1.0}] $track(N:rs)
tag st metal4 $chan(st) 0.6

save_block javal_bias

source layout/draw.tcl
open_block javal_buffer
load javal_buffer
snap internal

# xcgn units on gn; the rest of the array is spare, both plates on AVSS
set gn_units 8
set gn_array 12
set gn_side 3.5


# FLOORPLAN
# core side at the bottom, load side at the top, the Miller halves mirrored about x = axis
set axis 81.0
set row_left 15.0
set cap_bottom 33.0
set upper_bottom 101.5

set port_order {AVDD AVSS on_h on_hb samp_h samp_hb nb pb tail dp dn gtail gdrain VG VOUT}

# Metal4 channel on the left edge; gp and gn each run between two static lines
set chan_nets {samp_h samp_hb on_h on_hb nb pb nbl pbl vcp VG AVSS gp AVDD gn AVSS}
set chan_x {}
set x 1.0
foreach net $chan_nets {
    lappend chan_x $x
    set x [expr {$x + 0.8}]
}
proc chan {net} {
    global chan_nets chan_x
    return [lindex $chan_x [lsearch -exact $chan_nets $net]]
}

proc fingers {name count device} {
    set list {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend list [concat ${name}_$i $device]
    }
    return $list
}

proc avss_strip {y x2} {
    hwire metal1 $y [expr {[chan AVSS] - 0.3}] $x2 0.4
    foreach index [lsearch -all -exact $::chan_nets AVSS] {
        stack [lindex $::chan_x $index] $y 1 4
    }
}


# BAND A
# Each row has its own tracks, so that drops of facing rows never meet; nets shared between
# rows meet on the channel. Gates of devices shorter than 0.64 um drop to tracks on the far
# side of their row, because a gate's via beside a passing source or drain line breaks M2.b.
# guard follower, tails and cascode bias below, first stage above
levels A1g 1.8 0.8 {on_h}
levels A1 10.5 0.8 {gdrain VG gtail tail nbl vcp AVSS AVDD}
levels A2 17.9 0.8 {vcp pbl dp gp AVDD gn dn ma AVSS}
set row_a1 7.0
set row_a2 27.4
set ytap(A1) 3.6
set ytap(A2) 31.4

set devices {
    {mgo p 0.3 0.45 gdrain on_h AVDD {} A1g}
    {mgl1 p 2 4 gdrain gdrain AVDD}
    {mgl2 p 2 4 VG gdrain AVDD}
    {mg2 n 1.5 6 VG VG gtail}
    {mt_1 n 4 4 tail nbl AVSS}
    {mt_2 n 4 4 tail nbl AVSS}
    {mgt n 4 4 gtail nbl AVSS}
    {mt_3 n 4 4 tail nbl AVSS}
    {mt_4 n 4 4 tail nbl AVSS}
    {mcbs n 2 4 vcp nbl AVSS}
    {mcb p 1 16 vcp vcp AVDD}
}
set a1_right [place_row A1 $row_a1 down $row_left 1 $devices]
avss_strip $ytap(A1) $a1_right

# folding sources ABBA ABBA, mirror halves ABBA
set a {p 4 4 dp pbl AVDD}
set b {p 4 4 dn pbl AVDD}
set devices [list \
    [concat mp1a_1 $a] [concat mp1b_1 $b] [concat mp1b_2 $b] [concat mp1a_2 $a] \
    [concat mp1a_3 $a] [concat mp1b_3 $b] [concat mp1b_4 $b] [concat mp1a_4 $a] \
    {mp2a p 4 1 gp vcp dp} \
    {mp2b p 4 1 ma vcp dn} \
    {mn3_1 n 0.5 8 ma ma AVSS} \
    {mn4_1 n 0.5 8 gn ma AVSS} \
    {mn4_2 n 0.5 8 gn ma AVSS} \
    {mn3_2 n 0.5 8 ma ma AVSS}]
set a2_right [place_row A2 $row_a2 up $row_left 1 $devices]
avss_strip $ytap(A2) $a2_right


# BAND B
# control, enable and Miller switches below the tracks, output stage above at the load edge
levels B2g 134.0 0.8 {samp_h samp_hb on_h on_hb}
levels B2 145.1 0.8 {nb pb nbl pbl vcp VG vabp vabn kp gp VOUT gn kn AVDD xp xq xn AVSS}
levels B1 159.9 0.8 {AVDD VOUT kp kn AVSS}
levels B1g 187.5 0.8 {kp gp AVSS gn kn}
set row_b2 141.2
set row_b1 174.2
set ytap(B2) 137.6
set ytap(B1) 186.2

set devices {
    {mnbo n 0.3 0.45 nbl on_hb AVSS {} B2g}
    {mnbn n 0.3 0.45 nb on_h nbl {} B2g}
    {mnbp p 0.3 0.45 nb on_hb nbl {} B2g}
    {mpbn n 0.3 0.45 pb on_h pbl {} B2g}
    {mpbp p 0.3 0.45 pb on_hb pbl {} B2g}
    {mpbo p 0.3 0.45 pbl on_h AVDD {} B2g}
    {mrps n 1.8 4 vabp nbl AVSS}
    {mrns p 1.8 4 vabn pbl AVDD}
    {movc p 0.3 0.45 vcp on_h AVDD {} B2g}
    {movp p 0.3 0.45 vabp on_h AVDD {} B2g}
    {mogp p 0.3 0.45 gp on_h AVDD {} B2g}
    {mogn n 0.3 0.45 gn on_hb AVSS {} B2g}
    {movn n 0.3 0.45 vabn on_hb AVSS {} B2g}
    {gap 1.0}
    {mabp_1 p 1 1 gn vabp gp gp}
    {gap 1.0}
    {mrp2 p 1 1 vabp vabp kp kp}
    {gap 1.0}
    {mabp_2 p 1 1 gn vabp gp gp}
    {gap 1.0}
    {mabn_1 n 1 1 gp vabn gn}
    {mrn2 n 1 1 vabn vabn kn}
    {mabn_2 n 1 1 gp vabn gn}
    {msxp p 2 0.45 xp samp_hb gp {} B2g}
    {mrxp p 0.5 0.45 xp samp_h AVDD {} B2g}
    {msqp p 4 0.45 xq samp_hb VOUT {} B2g}
    {mrqp p 0.5 0.45 xq samp_h VG {} B2g}
    {msqn n 4 0.45 xq samp_h VOUT {} B2g}
    {mrqn n 0.5 0.45 xq samp_hb VG {} B2g}
    {msxn n 2 0.45 xn samp_h gn {} B2g}
    {mrxn n 0.5 0.45 xn samp_hb AVSS {} B2g}
}
set b2_right [place_row B2 $row_b2 down $row_left 1 $devices]
avss_strip $ytap(B2) $b2_right

# replica fingers in the middle of their output devices, all facing one way
set devices [concat \
    [fingers mpo 5 {p 20 0.5 AVDD gp VOUT {} B1g}] {{mrp1 p 5 0.5 AVDD kp kp {} B1g}} \
    [lrange [fingers mpo 10 {p 20 0.5 AVDD gp VOUT {} B1g}] 5 end] \
    [fingers mno 4 {n 10 0.5 AVSS gn VOUT {} B1g}] {{mrn1 n 2 0.5 AVSS kn kn {} B1g}} \
    [lrange [fingers mno 8 {n 10 0.5 AVSS gn VOUT {} B1g}] 4 end]]
set b1_right [place_row B1 $row_b1 up $row_left 1 $devices]
avss_strip $ytap(B1) $b1_right

# VOUT, kp and kn link the row tracks; the replica gates link over the row
proc link {net x from to} {
    global track
    foreach band [list $from $to] {
        reach $band $net $x
        via 3 $x $track($band:$net)
    }
    vwire metal4 $x $track($from:$net) $track($to:$net) 0.3
}
set x [expr {$b1_right + 1.0}]
foreach net {VOUT kp kn} {
    link $net $x B2 B1
    set x [expr {$x + 0.8}]
}
link kp $x B1 B1g
link kn [expr {$x + 0.8}] B1 B1g

# AVSS between gp and gn over the output row
reach B1g AVSS [lindex $span(B1g:gn) end]


# SAMPLING MILLER PAIR
# xcxp on the left of the axis, xcxn on the right, bottom plates all on xq
# Magic's generator stops at 30 um sides unless told otherwise; the deck allows 31 um.
set pitch 33.0
set array_left [expr {$axis - 0.4 - 2 * 32.2 - 0.8}]
foreach column {0 1 2 3} {
    if {$column < 2} {
        set name xcxp
    } else {
        set name xcxn
    }
    foreach row {0 1} {
        set index [expr {($column % 2) * 2 + $row + 1}]
        set x [expr {$array_left + $column * $pitch}]
        set y [expr {$cap_bottom + $row * $pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::cap_cmim ${name}_$index w 31 l 31 wmax 31 lmax 31
    }
}
set array_right [expr {$array_left + 3 * $pitch + 32.2}]
set array_top [expr {$cap_bottom + $pitch + 32.2}]
rect metal5 $array_left $cap_bottom $array_right $array_top

# top plates of each half joined at its centre
foreach {net centre} [list xp [expr {$array_left + 32.6}] xn [expr {$array_left + 2 * $pitch + 32.6}]] {
    set mid [expr {$cap_bottom + 32.6}]
    rect metal6 [expr {$centre - 4.0}] [expr {$mid - 4.0}] [expr {$centre + 4.0}] [expr {$mid + 4.0}]
}

# risers: xp and xn mirrored, xq on the axis
set riser(xp) [expr {$axis - 42.5}]
set riser(xn) [expr {$axis + 42.5}]
set riser(xq) $axis
set lift [expr {$array_top + 2.0}]
foreach net {xp xn} {
    vwire metal6 $riser($net) [expr {$array_top - 10.0}] [expr {$lift + 0.82}] 1.64
    via 5 $riser($net) $lift
    via 4 $riser($net) $lift
}
vwire metal5 $riser(xq) [expr {$array_top - 1.0}] [expr {$lift + 0.42}] 1.0
via 4 $riser(xq) $lift


# READ MILLER PAIR AND ZERO RESISTORS
# Ten straight rppd segments in series make each 300 um resistor; netgen adds them up.
set segments 10
set segment_l [expr {300.0 / $segments}]
set segment_pitch 1.18
set resistor_width [expr {$segments * 1.0 + ($segments - 1) * 0.18}]
proc resistor {name x y} {
    global segments segment_l segment_pitch
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name w 1 l $segment_l nx $segments bar 0 guard 0 res_spacing 0.18
    # links alternate between the bottom heads and the top heads, leaving both ends on top
    set top [expr {$y + $segment_l + 0.48}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$x + 0.5 + $i * $segment_pitch}]
        if {$i % 2 == 0} {
            rect metal1 $xa [expr {$y + 0.045}] [expr {$xa + $segment_pitch}] [expr {$y + 0.335}]
        } else {
            rect metal1 $xa [expr {$top + 0.045}] [expr {$xa + $segment_pitch}] [expr {$top + 0.335}]
        }
    }
    return [list [expr {$x + 0.5}] [expr {$x + 0.5 + ($segments - 1) * $segment_pitch}] [expr {$top + 0.19}]]
}
lassign [resistor xrzp [expr {$axis - 1.0 - $resistor_width}] $upper_bottom] zp_x gp_x head_y
lassign [resistor xrzn [expr {$axis + 1.0}] $upper_bottom] gn_x zn_x head_y

set miller_left [expr {$axis - 1.0 - $resistor_width - 3.0 - 24.2}]
cap xcmp 23 23 $miller_left $upper_bottom
cap xcmn 23 23 [expr {2 * $axis - $miller_left - 24.2}] $upper_bottom
set miller_top [expr {$upper_bottom + 24.2}]

# zp and zn: resistor end to the top plate on TopMetal1
foreach {net head plate} [list zp $zp_x [expr {$axis - 21.0}] zn $zn_x [expr {$axis + 21.0}]] {
    stack $head $head_y 2 6
    hwire metal6 $head_y $head $plate 1.64
    vwire metal6 $plate [expr {$miller_top - 4.0}] [expr {$head_y + 0.82}] 1.64
}

# gp and gn leave the inner resistor ends on Metal4
foreach {net x} [list gp $gp_x gn $gn_x] {
    stack $x $head_y 2 4
    set riser($net) $x
}

# VOUT on the bottom plates, mirrored
set riser(VOUT) [list [expr {$axis - 36.0}] [expr {$axis + 36.0}]]
foreach x $riser(VOUT) {
    vwire metal5 $x [expr {$miller_top - 1.0}] [expr {$miller_top + 2.42}] 1.0
    via 4 $x [expr {$miller_top + 2.0}]
}


# XCGN ARRAY
# two rows; a connected unit's top plate goes out to the gn bus, a spare's drops onto its own
# bottom plate in the strip between the rows
set gn_left [expr {$riser(xn) + 2.5}]
set gn_cell [expr {$gn_side + 1.2}]
set gn_pitch [expr {$gn_cell + 0.8}]
set gn_columns [expr {($gn_array + 1) / 2}]
set lower_y [expr {$upper_bottom + 2.5}]
# top plates of different nets stay 1.64 um apart (TM1.b)
set upper_y [expr {$lower_y + 8.1}]
set strip_y [expr {$lower_y + 6.4}]
set gn_right [expr {$gn_left + $gn_columns * $gn_pitch - 0.8}]
set bus_low [expr {$lower_y - 1.7}]
set bus_high [expr {$upper_y + $gn_cell + 1.7}]
for {set i 0} {$i < $gn_array} {incr i} {
    set column [expr {$i / 2}]
    set row [expr {$i % 2}]
    set x [expr {$gn_left + $column * $gn_pitch}]
    set y [expr {$row ? $upper_y : $lower_y}]
    cap xcgn_[expr {$i + 1}] $gn_side $gn_side $x $y
    set cx [expr {$x + $gn_cell / 2.0}]
    set cy [expr {$y + $gn_cell / 2.0}]
    if {$i < $gn_units} {
        set bus [expr {$row ? $bus_high : $bus_low}]
        vwire metal6 $cx $cy $bus 1.64
    } else {
        vwire metal6 $cx $cy $strip_y 1.64
        via 5 $cx $strip_y
    }
}
rect metal5 $gn_left $lower_y $gn_right [expr {$upper_y + $gn_cell}]
set riser(gn_cap) [expr {$gn_right + 1.8}]
foreach y [list $bus_low $bus_high] {
    hwire metal6 $y $gn_left [expr {$riser(gn_cap) + 0.82}] 1.64
}
set gn_lift [expr {$bus_high + 2.5}]
vwire metal6 $riser(gn_cap) [expr {$bus_low - 0.82}] [expr {$gn_lift + 0.82}] 1.64
via 5 $riser(gn_cap) $gn_lift
via 4 $riser(gn_cap) $gn_lift
set riser(AVSS_cap) [expr {$gn_left + 1.0}]
vwire metal5 $riser(AVSS_cap) [expr {$upper_y + $gn_cell - 1.0}] [expr {$gn_lift + 0.42}] 1.0
via 4 $riser(AVSS_cap) $gn_lift


# RISERS INTO BAND B
proc rise {net x y} {
    global track
    vwire metal4 $x $y $track(B2:$net) 0.3
    via 3 $x $track(B2:$net)
    reach B2 $net $x
}
rise xp $riser(xp) $lift
rise xn $riser(xn) $lift
rise xq $riser(xq) $lift
rise gp $riser(gp) $head_y
rise gn $riser(gn) $head_y
foreach x $riser(VOUT) {
    rise VOUT $x [expr {$miller_top + 2.0}]
}
rise gn $riser(gn_cap) $gn_lift
rise AVSS $riser(AVSS_cap) $gn_lift


# CHANNEL AND PORTS
set top_edge [expr {$track(B1g:kn) + 1.0}]
set chan_top [expr {$track(B1g:kn) + 0.5}]
foreach net $chan_nets x $chan_x {
    vwire metal4 $x 0.3 $chan_top 0.3
    foreach band {A1g A1 A2 B2g B2 B1 B1g} {
        if {[info exists track($band:$net)] && [info exists span($band:$net)]} {
            reach $band $net $x
            via 3 $x $track($band:$net)
        }
    }
}
foreach net {samp_h samp_hb on_h on_hb nb pb VG AVSS AVDD} {
    tag $net metal4 [chan $net] 0.6 [port_index $net]
}

# core-side ports of band A
set x [expr {$row_left + 1.0}]
foreach {net band} {tail A1 dp A2 dn A2 gtail A1 gdrain A1} {
    reach $band $net $x
    via 3 $x $track($band:$net)
    vwire metal4 $x 0.3 $track($band:$net) 0.3
    tag $net metal4 $x 0.6 [port_index $net]
    set x [expr {$x + 0.8}]
}

# VOUT up to the load edge
set vout_x [expr {$row_left + 0.5}]
reach B1 VOUT $vout_x
via 3 $vout_x $track(B1:VOUT)
vwire metal4 $vout_x $track(B1:VOUT) [expr {$top_edge - 0.3}] 0.3
tag VOUT metal4 $vout_x [expr {$top_edge - 0.6}] [port_index VOUT]

tracks

# PROBED INNER NETS
tag gp metal4 [chan gp] [expr {$row_a2 + 6.0}]
tag gn metal4 [chan gn] [expr {$row_a2 + 6.0}]

save_block javal_buffer

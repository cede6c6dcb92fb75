source layout/draw.tcl
open_block javal_core
load javal_core
snap internal


# FLOORPLAN
# axis of the storage pair, lower left of the main array, trim row
set axis 136.0
set ax 65.0
set ay 55.0
set ty 139.5

# Metal4 channel on the left edge, one line per net shared by both switch bands
set chan_nets {AVSS VG AVDD VOUT VTGT samp_h samp_hb guard_h guard_hb apply_h apply_hb
    sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb}
array set chan {}
set x 2.0
foreach net $chan_nets {
    set chan($net) $x
    set x [expr {$x + 0.8}]
}

set port_order {AVDD AVSS VCM VTGT VOUT VG samp_h samp_hb guard_h guard_hb tgt_h tgt_hb
    read_h read_hb apply_h apply_hb sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb
    sel4_h sel4_hb tail dp dn gtail gdrain}

# MAIN ARRAY
# CS CF CF CS over CF CS CS CF, columns 6 um apart with 10 um at the axis, rows 10 um apart
set columns [list 0.0 36.0 76.0 112.0]
set rows [list 0.0 40.0]
set units {{xcs1 xcf1 xcf2 xcs2} {xcf3 xcs3 xcs4 xcf4}}
foreach row {0 1} {
    foreach column {0 1 2 3} {
        set name [lindex $units $row $column]
        cap $name 28.8 28.8 [expr {$ax + [lindex $columns $column]}] [expr {$ay + [lindex $rows $row]}]
    }
}
capc xcs5 5.7 5.7 $axis [expr {$ay + 35.0}]

proc cell_x {column} {
    global ax columns
    return [expr {$ax + [lindex $columns $column]}]
}
proc cell_y {row} {
    global ay rows
    return [expr {$ay + [lindex $rows $row]}]
}

# DUMMY RING
# narrow units on every side, both plates on AVSS through the Metal5 ring around them
set ring_left [expr {$ax - 10.5}]
set ring_right [expr {$ax + 152.5}]
set ring_bottom [expr {$ay - 14.5}]
set ring_top [expr {$ay + 80.5}]
set dummy 0
proc dummy_unit {w l x y tie_x tie_y} {
    global dummy
    incr dummy
    cap xdum$dummy $w $l $x $y
    set cx [expr {$x + $w / 2.0 + 0.6}]
    set cy [expr {$y + $l / 2.0 + 0.6}]
    if {$tie_x != $cx} {
        hwire metal6 $cy $cx $tie_x 1.64
    } else {
        vwire metal6 $cx $cy $tie_y 1.64
    }
    via 5 $tie_x $tie_y
}
foreach column {0 1 2 3} {
    set x [cell_x $column]
    set cx [expr {$x + 15.0}]
    dummy_unit 28.8 2 $x [expr {$ay - 11.2}] $cx [expr {$ay - 13.0}]
    dummy_unit 28.8 2 $x [expr {$ay + 74.0}] $cx [expr {$ay + 79.0}]
}
foreach row {0 1} {
    set y [cell_y $row]
    set cy [expr {$y + 15.0}]
    dummy_unit 2 28.8 [expr {$ax - 7.2}] $y [expr {$ax - 9.0}] $cy
    dummy_unit 2 28.8 [expr {$ax + 146.0}] $y [expr {$ax + 151.0}] $cy
}
foreach {x y tie_x tie_y} [list \
        [expr {$ax - 7.2}] [expr {$ay - 11.2}] [expr {$ax - 9.0}] [expr {$ay - 9.6}] \
        [expr {$ax + 146.0}] [expr {$ay - 11.2}] [expr {$ax + 151.0}] [expr {$ay - 9.6}] \
        [expr {$ax - 7.2}] [expr {$ay + 74.0}] [expr {$ax - 9.0}] [expr {$ay + 75.6}] \
        [expr {$ax + 146.0}] [expr {$ay + 74.0}] [expr {$ax + 151.0}] [expr {$ay + 75.6}]] {
    dummy_unit 2 2 $x $y $tie_x $tie_y
}
rect metal5 $ring_left $ring_bottom $ring_right [expr {$ay - 8.0}]
rect metal5 $ring_left [expr {$ay + 74.0}] $ring_right $ring_top
rect metal5 $ring_left $ring_bottom [expr {$ax - 4.0}] $ring_top
rect metal5 [expr {$ax + 146.0}] $ring_bottom $ring_right $ring_top

# CS bottom plates on AVSS, xcs5 tied through the top row
rect metal5 [expr {$ax - 4.0}] [expr {$ay + 10.0}] $ax [expr {$ay + 20.0}]
rect metal5 [expr {$ax + 142.0}] [expr {$ay + 10.0}] [expr {$ax + 146.0}] [expr {$ay + 20.0}]
rect metal5 [expr {$ax + 45.0}] [expr {$ay + 70.0}] [expr {$ax + 55.0}] [expr {$ay + 74.0}]
rect metal5 [expr {$ax + 87.0}] [expr {$ay + 70.0}] [expr {$ax + 97.0}] [expr {$ay + 74.0}]
rect metal5 [expr {$ax + 66.0}] [expr {$ay + 42.0}] [expr {$ax + 76.0}] [expr {$ay + 46.0}]
rect metal5 [expr {$axis - 2.0}] [expr {$ay + 38.0}] [expr {$axis + 2.0}] [expr {$ay + 42.5}]

# CF bottom plates on cfb
rect metal5 [expr {$ax + 66.0}] [expr {$ay + 10.0}] [expr {$ax + 76.0}] [expr {$ay + 20.0}]
foreach {near far sign} [list [expr {$ax + 29.0}] [expr {$ax + 37.0}] 1 [expr {$ax + 113.0}] [expr {$ax + 105.0}] -1] {
    rect metal5 $near [expr {$ay + 34.0}] [expr {$near - $sign * 3.0}] [expr {$ay + 40.0}]
    rect metal5 [expr {$near - $sign * 3.0}] [expr {$ay + 34.0}] [expr {$far + $sign * 3.0}] [expr {$ay + 36.0}]
    rect metal5 $far [expr {$ay + 30.0}] [expr {$far + $sign * 3.0}] [expr {$ay + 36.0}]
}
set cfb_x [expr {$ax + 38.0}]
rect metal5 [expr {$cfb_x - 0.5}] [expr {$ay - 2.0}] [expr {$cfb_x + 0.5}] $ay
via 4 $cfb_x [expr {$ay - 1.8}]

# fs on TopMetal1 joins the top-row pair, xcs5 on the spine and the outer bottom-row pair
rect metal6 [expr {$ax + 64.0}] [expr {$ay + 53.0}] [expr {$ax + 78.0}] [expr {$ay + 57.0}]
vwire metal6 $axis [expr {$ay - 4.5}] [expr {$ay + 57.0}] 4.0
hwire metal6 [expr {$ay - 3.5}] [expr {$ax + 14.0}] [expr {$ax + 128.0}] 2.0
vwire metal6 [expr {$ax + 15.0}] [expr {$ay - 4.5}] [expr {$ay + 2.0}] 2.0
vwire metal6 [expr {$ax + 127.0}] [expr {$ay - 4.5}] [expr {$ay + 2.0}] 2.0

# fb on TopMetal2 over its own units only
set fb_links [list \
    [expr {$ax + 38.5}] [expr {$ay + 27.5}] [expr {$ax + 27.5}] [expr {$ay + 42.5}] \
    [expr {$ax + 103.5}] [expr {$ay + 27.5}] [expr {$ax + 114.5}] [expr {$ay + 42.5}]]
foreach {x1 y1 x2 y2} $fb_links {
    via 6 $x1 $y1
    via 6 $x2 $y2
    vwire metal7 $x1 $y1 [expr {$ay + 36.1}] 2.2
    hwire metal7 [expr {$ay + 35.0}] $x1 $x2 2.2
    vwire metal7 $x2 [expr {$ay + 33.9}] $y2 2.2
}
via 6 [expr {$ax + 62.0}] [expr {$ay + 15.0}]
via 6 [expr {$ax + 80.0}] [expr {$ay + 15.0}]
hwire metal7 [expr {$ay + 15.0}] [expr {$ax + 62.0}] [expr {$ax + 80.0}] 2.2

# fs and fb leave at the axis
set fs_x [expr {$axis - 2.8}]
set fb_x [expr {$axis + 2.8}]
via 6 [expr {$ax + 78.5}] [expr {$ay + 2.5}]
vwire metal7 [expr {$ax + 78.5}] [expr {$ay - 9.6}] [expr {$ay + 2.5}] 2.2
hwire metal7 [expr {$ay - 8.5}] $fb_x [expr {$ax + 79.6}] 2.2
via 6 $fb_x [expr {$ay - 8.5}]

# MIDDLE-NODE CAPACITORS
# xcms and xcmb mirrored about the axis
cap xcms 25.8 25.8 24.0 76.5
cap xcmb 25.8 25.8 221.0 76.5
cap xcmt 25.8 25.8 213.0 146.0
hwire metal5 90.0 50.0 $ring_left 2.0
hwire metal5 90.0 $ring_right 222.0 2.0
vwire metal5 215.0 [expr {$ring_top - 0.5}] 146.5 2.0

# TRIM ROW
# dummy, 16 8 4 2 1 units, the 16-unit offset plate, dummy, then Cc
set tx 28.0
set unit 0
set groups {}
proc trim_group {plate count} {
    global tx ty unit groups
    set first $tx
    for {set i 0} {$i < $count} {incr i} {
        incr unit
        cap xct_$unit 2 2 $tx $ty
        set tx [expr {$tx + 3.2}]
    }
    lappend groups $plate [expr {($first + $tx) / 2.0}]
    set tx [expr {$tx + 1.0}]
    return [list [expr {$first + 1.6}] [expr {$tx - 2.6}]]
}
proc trim_dummy {} {
    global tx ty
    cap xct_dummy_[expr {int($tx)}] 2 2 $tx $ty
    set cx [expr {$tx + 1.6}]
    vwire metal6 $cx [expr {$ty + 1.6}] [expr {$ty - 1.8}] 1.64
    via 5 $cx [expr {$ty - 1.8}]
    rect metal5 [expr {$cx - 0.6}] [expr {$ty - 2.3}] [expr {$cx + 0.6}] $ty
    set tx [expr {$tx + 4.2}]
    return $cx
}
set left_dummy [trim_dummy]
set t_first [lindex [trim_group p4 16] 0]
trim_group p3 8
trim_group p2 4
trim_group p1 2
trim_group p0 1
set t_last [lindex [trim_group po 16] 1]
set right_dummy [trim_dummy]
set cy [expr {$ty + 1.6}]
hwire metal6 $cy $t_first $t_last 1.64

# the left dummy reaches AVSS on the channel, the right one the array's ring
hwire metal5 [expr {$ty - 1.8}] $chan(AVSS) [expr {$left_dummy + 0.6}] 1.0
via 4 $chan(AVSS) [expr {$ty - 1.8}]
rect metal5 [expr {$right_dummy - 0.6}] [expr {$ring_top - 0.5}] [expr {$right_dummy + 0.6}] $ty

# Cc carries fb on top and t below, and t crosses the end dummy on TopMetal2
set cc_x [expr {$tx + 7.0}]
capc xcc 6.3 6.3 [expr {$cc_x + 3.75}] $cy
set cc_tap [expr {$cc_x - 2.0}]
rect metal5 [expr {$cc_x - 2.6}] [expr {$cy - 0.5}] $cc_x [expr {$cy + 0.5}]
via 5 $cc_tap $cy
via 6 $cc_tap $cy
via 6 $t_last $cy
hwire metal7 $cy $t_last $cc_tap 2.0
set cc_mid [expr {$cc_x + 3.75}]
via 6 $cc_mid $cy
via 6 $cc_mid [expr {$ay + 67.0}]
vwire metal7 $cc_mid [expr {$ay + 67.0}] $cy 2.2

# plate taps up to the plate switches
foreach {plate gx} $groups {
    vwire metal5 $gx [expr {$ty + 3.0}] [expr {$ty + 4.6}] 0.6
    via 4 $gx [expr {$ty + 4.3}]
}

# SWITCH BANDS
# Band A sits under the array: hold switches, S_tgt, S_read and the input pairs.
# Band B sits over the trim row: plate switches and the t reset.
levels A 3.0 0.8 {tail dp dn gtail gdrain}
levels A 8.0 0.8 {samp_h samp_hb guard_h guard_hb tgt_h tgt_hb read_h read_hb}
# fs and fb each run between two grounded tracks
levels A 23.0 0.8 {ms shield_0 fs shield_1 fb shield_2 VG VCM VOUT cfb VTGT AVDD}
set track(A:mb) $track(A:ms)
set ytap(A) 15.0
set row_a 19.0

# mt runs between the static rails, away from the moving plates
levels B 145.2 0.8 {t p4 p3 p2 p1 p0 po VTGT VOUT VG AVSS mt AVDD}
levels B 163.0 0.8 {samp_h samp_hb guard_h guard_hb apply_h apply_hb sel0_h sel0_hb sel1_h sel1_hb
    sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb}
set ytap(B) 160.6
set row_b 158.5

# BAND A
set hold_s {
    {mss_on2 n 0.3 0.45 ms samp_h fs}
    {mss_op2 p 0.3 0.45 ms samp_hb fs}
    {mss_on1 n 0.6 0.45 VCM samp_h ms}
    {mss_op1 p 0.6 0.45 VCM samp_hb ms}
    {msg_n n 0.3 0.45 VG guard_h ms}
    {msg_p p 0.3 0.45 VG guard_hb ms}
}
set hold_b {
    {msb_on2 n 0.3 0.45 fb samp_h mb}
    {msb_op2 p 0.3 0.45 fb samp_hb mb}
    {msb_on1 n 0.6 0.45 mb samp_h VOUT}
    {msb_op1 p 0.6 0.45 mb samp_hb VOUT}
    {mbg_n n 0.3 0.45 mb guard_h VG}
    {mbg_p p 0.3 0.45 mb guard_hb VG}
}
set target {
    {mtg_on n 1 0.45 VTGT tgt_h cfb}
    {mtg_op p 1 0.45 VTGT tgt_hb cfb}
    {mrd_on n 2 0.45 VOUT read_h cfb}
    {mrd_op p 4 0.45 VOUT read_hb cfb}
}
set edge [expr {$axis - 32.0}]
set x [place_row A $row_a down $edge -1 $hold_s]
place_row A $row_a down $x -1 $target
set band_a_right [place_row A $row_a down [expr {2.0 * $axis - $edge}] 1 $hold_b]

# input pair and guard pair, halves in common centroid, gates up to fs and fb
proc pair_device {name w l cx left gate right} {
    global row_a
    mos A $name n $w $l $cx $row_a up $left $gate $right
}
pair_device m1_a 1 4 [expr {$axis - 9.27}] dp fs tail
pair_device m2_a 1 4 [expr {$axis - 3.09}] dn fb tail
pair_device m2_b 1 4 [expr {$axis + 3.09}] tail fb dn
pair_device m1_b 1 4 [expr {$axis + 9.27}] tail fs dp

# Magic extracts a device with both sides on one net as one merged terminal. The first mgd half found
# takes gtail's Metal1 area as its junction and the other none, whatever the drawing, so
# javal/extracted.py clears both and the kit computes one drawn diffusion a side.
pair_device mg1_a 0.75 6 [expr {$axis - 25.62}] gdrain fs gtail
pair_device mgd_a 0.75 6 [expr {$axis - 17.44}] gtail fb gtail
pair_device mgd_b 0.75 6 [expr {$axis + 17.44}] gtail fb gtail
pair_device mg1_b 0.75 6 [expr {$axis + 25.62}] gtail fs gdrain

# guard rings on AVSS, one around the input pair and one around both pairs
ring [expr {$axis - 13.1}] [expr {$row_a - 2.0}] [expr {$axis + 13.1}] [expr {$row_a + 2.0}]
ring [expr {$axis - 30.5}] [expr {$row_a - 3.1}] [expr {$axis + 30.5}] [expr {$row_a + 3.1}]
vwire metal1 $axis [expr {$row_a - 3.0}] [expr {$row_a - 1.9}] 0.5
foreach x [list [expr {$axis - 30.25}] [expr {$axis + 30.25}]] {
    vwire metal1 $x $ytap(A) [expr {$row_a - 3.0}] 0.5
}
hwire metal1 $ytap(A) $chan(AVSS) $band_a_right 0.4
stack $chan(AVSS) $ytap(A) 1 4

# BAND B
set devices {}
foreach bit {4 3 2 1 0} {
    lappend devices [list mp${bit}_g n 0.3 0.45 p$bit sel${bit}_hb AVSS]
    lappend devices [list mp${bit}_tn n 0.3 0.45 VTGT sel${bit}_h p$bit]
    lappend devices [list mp${bit}_tp p 0.3 0.45 VTGT sel${bit}_hb p$bit]
}
lappend devices {mpo_g n 0.3 0.45 po apply_hb AVSS}
lappend devices {mpo_on n 0.3 0.45 VOUT apply_h po}
lappend devices {mpo_op p 0.3 0.45 VOUT apply_hb po}
lappend devices {mst_on1 n 0.3 0.45 VG samp_h mt}
lappend devices {mst_op1 p 0.3 0.45 VG samp_hb mt}
lappend devices {mst_on2 n 0.3 0.45 mt samp_h t}
lappend devices {mst_op2 p 0.3 0.45 mt samp_hb t}
lappend devices {mtg_n n 0.3 0.45 mt guard_h VG}
lappend devices {mtg_p p 0.3 0.45 mt guard_hb VG}
set band_b_right [place_row B $row_b up 24.0 1 $devices]
hwire metal1 $ytap(B) $chan(AVSS) $band_b_right 0.4
stack $chan(AVSS) $ytap(B) 1 4

# plate tracks meet the plate taps
foreach {plate gx} $groups {
    reach B $plate $gx
    vwire metal4 $gx [expr {$ty + 4.3}] $track(B:$plate) 0.3
    via 3 $gx $track(B:$plate)
}

# t rises from the trim row on TopMetal1 to its track
set t_x [expr {$band_b_right + 2.0}]
vwire metal6 $t_x $cy $track(B:t) 1.64
stack $t_x $track(B:t) 3 6
reach B t $t_x

# mt runs to xcmt
set mt_x 210.0
reach B mt $mt_x
stack $mt_x $track(B:mt) 3 6
hwire metal6 $track(B:mt) $mt_x 216.0 1.64

# STORAGE NODES INTO BAND A
# fs and fb come down on TopMetal1 over the Metal5 shield and drop to their tracks
set shield_top $ring_bottom
set shield_bottom 22.0
rect metal5 $ring_left $shield_bottom $ring_right $shield_top
vwire metal6 $fs_x $track(A:fs) [expr {$ay - 3.5}] 2.0
vwire metal6 $fb_x $track(A:fb) [expr {$ay - 8.5}] 2.0
foreach {net x} [list fs $fs_x fb $fb_x] {
    set y $track(A:$net)
    box [expr {$x - 1.5}]um [expr {$y - 1.5}]um [expr {$x + 1.5}]um [expr {$y + 1.5}]um
    erase metal5
    stack $x $y 3 6
    reach A $net $x
}

# cfb drops on Metal4 under the shield
vwire metal4 $cfb_x [expr {$ay - 1.8}] $track(A:cfb) 0.3
via 3 $cfb_x $track(A:cfb)
reach A cfb $cfb_x

# ms and mb rise on TopMetal1 to their capacitors
foreach {net x} {ms 37.5 mb 234.5} {
    reach A $net $x
    stack $x $track(A:$net) 3 6
    vwire metal6 $x $track(A:$net) 80.0 2.0
}

# AVSS from the array's ring to the channel
hwire metal5 35.0 $chan(AVSS) $ring_left 1.0
via 4 $chan(AVSS) 35.0

# CHANNEL AND PORTS
set chan_top [expr {$track(B:sel4_hb) + 0.5}]
foreach net $chan_nets {
    vwire metal4 $chan($net) 0.3 $chan_top 0.3
    foreach band {A B} {
        if {[info exists track($band:$net)] && [info exists span($band:$net)]} {
            reach $band $net $chan($net)
            via 3 $chan($net) $track($band:$net)
        }
    }
    tag $net metal4 $chan($net) 0.6 [port_index $net]
}

set x 24.0
foreach net {tgt_h tgt_hb read_h read_hb VCM tail dp dn gtail gdrain} {
    if {$net eq "tail"} {
        set x 30.0
    }
    reach A $net $x
    via 3 $x $track(A:$net)
    vwire metal4 $x 0.3 $track(A:$net) 0.3
    tag $net metal4 $x 0.6 [port_index $net]
    set x [expr {$x + 0.8}]
}

# grounded tracks beside fs and fb, tied up to the Metal5 sheet
set xs [lsort -real [concat $span(A:fs) $span(A:fb)]]
set x1 [expr {[lindex $xs 0] - 1.5}]
set x2 [expr {[lindex $xs end] + 1.5}]
foreach level {0 1 2} {
    set y $track(A:shield_$level)
    hwire metal3 $y $x1 $x2 0.3
    stack $x1 $y 3 5
    stack $x2 $y 3 5
}

tracks

# METAL1 SHIELD
# Under the array it is four strips 2 um apart on two spines, because a plate wider than 30 um
# needs slits (Slt.c). The ring's corners tie it to AVSS.
set strip [expr {($ring_top - $ring_bottom - 6.0) / 4.0}]
for {set i 0} {$i < 4} {incr i} {
    set y [expr {$ring_bottom + $i * ($strip + 2.0)}]
    rect metal1 $ring_left $y $ring_right [expr {$y + $strip}]
}
rect metal1 $ring_left $ring_bottom [expr {$ring_left + 4.0}] $ring_top
rect metal1 [expr {$ring_right - 4.0}] $ring_bottom $ring_right $ring_top
rect metal1 [expr {$left_dummy - 2.0}] [expr {$ring_top + 2.0}] [expr {$cc_x + 8.5}] [expr {$ty + 4.0}]
rect metal1 $ring_left [expr {$ring_top - 1.0}] [expr {$ring_left + 4.0}] [expr {$ring_top + 3.0}]
foreach x [list [expr {$ring_left + 1.5}] [expr {$ring_right - 1.5}]] {
    foreach y [list [expr {$ring_bottom + 1.5}] [expr {$ring_top - 1.5}]] {
        stack $x $y 1 5
    }
}

# PROBED INNER NETS
tag fs metal6 $fs_x 35.0
tag fb metal6 $fb_x 35.0
tag cfb metal4 $cfb_x 35.0
tag ms metal6 37.5 50.0
tag mb metal6 234.5 50.0
tag t metal6 $t_x [expr {$track(B:t) - 1.5}]
tag mt metal6 [expr {$mt_x + 3.0}] $track(B:mt)

save_block javal_core

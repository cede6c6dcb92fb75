source layout/draw.tcl
open_block javal_drive


# DEVICES
# A row is aligned on the diffusion edge that faces its channel. Source and drain drop on Metal2 into
# the channel band sd, the gate contact sits on the far side (side down: below the device) and drops
# into the gate band. A terminal on a rail net runs on Metal1 into its tap strip instead.
array set rail {}
proc fet {name model w l cx edge side sd gate_band left gate right} {
    global rail
    lassign [split $model _] oxide type
    if {$side eq "down"} {
        set sign 1
        set cy [expr {$edge - $w / 2.0}]
        set contacts {topc 0 botc 1}
    } else {
        set sign -1
        set cy [expr {$edge + $w / 2.0}]
        set contacts {topc 1 botc 0}
    }

    # the kit's p devices carry their own well, deeper on the side away from the gate
    if {$type eq "nmos"} {
        set width [expr {$l + 0.68}]
        set height [expr {$w + 0.59}]
        set below [expr {$w / 2.0 + 0.295}]
    } elseif {$oxide eq "hv"} {
        set width [expr {$l + 1.92}]
        set height [expr {$w + 1.24}]
        set below [expr {$w / 2.0 + ($side eq "up" ? 0.735 : 0.505)}]
    } else {
        set width [expr {$l + 1.30}]
        set height [expr {$w + 0.72}]
        set below [expr {$w / 2.0 + ($side eq "up" ? 0.425 : 0.295)}]
    }
    set x1 [expr {$cx - $width / 2.0}]
    set y1 [expr {$cy - $below}]
    box ${x1}um ${y1}um ${x1}um ${y1}um
    # The thin devices' gate via sits 0.25 um further out, since the kit's stub comes within
    # 0.13 um of the drain's Metal2.
    if {$oxide eq "lv"} {
        lappend contacts viagate 0
    }
    magic::gencell sg13g2::sg13_$model $name w $w l $l nf 1 {*}$contacts gate_to_polycont 0.26
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    if {abs($bx2 - $bx1 - $width) > 0.001 || abs($by2 - $by1 - $height) > 0.001} {
        error "$name is [expr {$bx2 - $bx1}] x [expr {$by2 - $by1}] um, expected $width x $height"
    }

    set offset [expr {$l / 2.0 + 0.19}]
    foreach {x net} [list [expr {$cx - $offset}] $left [expr {$cx + $offset}] $right] {
        # small contacts miss the Metal1 minimum area
        if {$w < 0.7} {
            rect metal1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] [expr {$cy + $sign * ($w / 2.0 + 0.35)}]
        }
        if {[info exists rail($sd:$net)]} {
            rect metal1 [expr {$x - 0.15}] $cy [expr {$x + 0.15}] $rail($sd:$net)
            vwire metal2 $x $cy [expr {$cy + $sign * 0.75}] 0.2
        } else {
            drop $sd $net $x $cy
        }
    }
    set yg [expr {$cy - $sign * ($w / 2.0 + 0.145)}]
    if {$oxide eq "lv"} {
        set yv [expr {$yg - $sign * 0.25}]
        rect metal1 [expr {$cx - 0.2}] $yg [expr {$cx + 0.2}] $yv
        via 1 $cx $yv
        set yg $yv
    }
    drop $gate_band $gate $cx $yg
}

# Places devices rightwards, the first with its diffusion at x, each next one with its source or drain
# 0.63 um from the last one's. Returns the last column.
proc fets {sd gate_band edge side x devices} {
    set column [expr {$x - 0.48}]
    foreach device $devices {
        lassign $device name model w l left gate right
        set cx [expr {$column + 0.63 + $l / 2.0 + 0.19}]
        fet $name $model $w $l $cx $edge $side $sd $gate_band $left $gate $right
        set column [expr {$cx + $l / 2.0 + 0.19}]
    }
    return $column
}

# single tap, dropped to its net's track
proc tie {band type x y net} {
    square $type $x $y 0.6
    square ${type}c $x $y 0.3
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    via 1 $x $y
    drop $band $net $x $y
}

# tap strip with its Metal1 rail
proc strip {type x1 x2 y} {
    rect $type $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    rect ${type}c [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Metal4 line from y1 to y2 that meets the listed band tracks
proc jumper {x y1 y2 stops} {
    global track
    vwire metal4 $x $y1 $y2 0.3
    foreach {band net} $stops {
        via 3 $x $track($band:$net)
        reach $band $net $x
    }
}


# SHIFTER CELL
# N row over its gate tracks, the AVSS strip, a channel for each row, the AVDD strip in the well, and
# the P row under its gate tracks. Two channels keep the N and P drops apart where their columns
# come close. The cell abuts its neighbours on the strips, the well and the rest and ready tracks.
set pitch 0.63
set cell_width 14.4
set cell_height 23.1
set n_edge 7.65
set p_edge 19.0
set avss_y 8.55
set avdd_y 18.1

# Metal4 columns of a cell
set x_set 1.0
set x_clear 1.8
set x_input 2.6
set x_jumpers {true 2.6 true_inv 3.4 comp 4.2 comp_inv 5.0}
set x_out 5.8
set x_out_b 6.6

load javal_drive_shifter
snap internal

levels SB 0.5 $pitch {set clear rest ready true true_inv comp comp_inv}
levels SN 9.45 $pitch {armed comp true true_inv out comp_inv out_b}
levels SQ 13.86 $pitch {comp true true_inv out comp_inv out_b}
levels SP 20.8 $pitch {comp true true_inv comp_inv}
set rail(SN:AVSS) $avss_y
set rail(SQ:AVDD) $avdd_y

fets SN SB $n_edge down 0.7 {
    {mcomp_n2 hv_nmos 1 0.45 out_b comp_inv AVSS}
    {mcomp_n1 hv_nmos 0.3 0.45 AVSS comp comp_inv}
    {mset hv_nmos 2 0.45 comp set armed}
    {marm hv_nmos 2 0.45 armed ready AVSS}
    {mclear hv_nmos 2 0.45 AVSS clear true}
    {mrest hv_nmos 0.5 0.45 true rest AVSS}
    {mtrue_n1 hv_nmos 0.3 0.45 AVSS true true_inv}
    {mtrue_n2 hv_nmos 1 0.45 AVSS true_inv out}
}
fets SQ SP $p_edge up 0.7 {
    {mcomp_p2 hv_pmos 1 0.4 out_b comp_inv AVDD}
    {mcomp_p1 hv_pmos 0.5 0.4 AVDD comp comp_inv}
    {mload_comp hv_pmos 0.3 3 comp true AVDD}
    {mload_true hv_pmos 0.3 3 AVDD comp true}
    {mtrue_p1 hv_pmos 0.5 0.4 AVDD true true_inv}
    {mtrue_p2 hv_pmos 1 0.4 AVDD true_inv out}
}

strip hvptap 0 $cell_width $avss_y
rect nwell 0 17.2 $cell_width 20.6
strip hvntap 0 $cell_width $avdd_y

# latch nodes and inverter outputs cross between the bands on Metal4
foreach {net x} $x_jumpers {
    jumper $x $track(SB:$net) $track(SP:$net) [list SB $net SN $net SQ $net SP $net]
}
jumper $x_set 0 $track(SB:set) {SB set}
jumper $x_clear 0 $track(SB:clear) {SB clear}
jumper $x_out $track(SN:out) $cell_height {SN out SQ out}
jumper $x_out_b $track(SN:out_b) $cell_height {SN out_b SQ out_b}
foreach net {rest ready} {
    reach SB $net 0.2
    reach SB $net [expr {$cell_width - 0.2}]
}
tracks
array unset span
array unset track
array unset rail


# BLOCK
load javal_drive
snap internal

set port_order {AVDD AVSS DVDD bias_on buf_on samp guard tgt trim_apply read trim0 trim1 trim2 trim3 trim4
    bg_on bg_fast internal bg_trim0 bg_trim1 bg_trim2 bg_trim3 bg_trim4 bg_trim5
    bias_on_h bias_on_hb buf_on_h buf_on_hb samp_h samp_hb guard_h guard_hb tgt_h tgt_hb
    apply_h apply_hb read_h read_hb sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb
    bg_on_h bg_on_hb bg_fast_h bg_fast_hb internal_h internal_hb
    bgt0_h bgt0_hb bgt1_h bgt1_hb bgt2_h bgt2_hb bgt3_h bgt3_hb bgt4_h bgt4_hb bgt5_h bgt5_hb}

# channels in the order of the control outputs: input pin, stage nets, output stem
set channels {
    {bias_on bias_on bias_on_b bias_on_t}
    {buf_on buf_on buf_on_b buf_on_t}
    {samp samp samp_b samp_t}
    {guard guard guard_b guard_t}
    {tgt tgt tgt_b tgt_t}
    {trim_apply apply apply_b apply_t}
    {read read read_b read_t}
    {trim0 sel0 sel0_b sel0_t}
    {trim1 sel1 sel1_b sel1_t}
    {trim2 sel2 sel2_b sel2_t}
    {trim3 sel3 sel3_b sel3_t}
    {trim4 sel4 sel4_b sel4_t}
    {bg_on bg_on bg_on_b bg_on_t}
    {bg_fast bg_fast bg_fast_b bg_fast_t}
    {internal internal internal_b internal_t}
    {bg_trim0 bgt0 bgt0_b bgt0_t}
    {bg_trim1 bgt1 bgt1_b bgt1_t}
    {bg_trim2 bgt2 bgt2_b bgt2_t}
    {bg_trim3 bgt3 bgt3_b bgt3_t}
    {bg_trim4 bgt4 bgt4_b bgt4_t}
    {bg_trim5 bgt5 bgt5_b bgt5_t}
}

set left 2.0
set base 7.2
set top [expr {$base + 23.4}]
set row_end [expr {$left + [llength $channels] * $cell_width}]
set detector [expr {$row_end + 0.4}]
set right [expr {$detector + 18.3}]

# SHIFTER ROW
for {set k 0} {$k < [llength $channels]} {incr k} {
    set x [expr {$left + $k * $cell_width}]
    box ${x}um ${base}um ${x}um ${base}um
    getcell javal_drive_shifter
}

# INPUT STAGES ON DVDD
# thin-oxide row on its own, well below the thick-oxide marker of the shifters
set lv_edge 3.6
set tie_y 3.3
set lb_y 1.0
set apply_b_y [expr {$lb_y + 2 * $pitch}]
set track(LB:apply_b) $apply_b_y
set lc_y 4.3
set track(LC:AVSS) [expr {$lc_y + 3 * $pitch}]
set track(LC:DVDD) [expr {$lc_y + 4 * $pitch}]

set k 0
foreach channel $channels {
    lassign $channel pin name mid stem
    set x [expr {$left + $k * $cell_width}]
    set prefix x$name
    if {$pin ne "trim_apply"} {
        set track(LB:$mid) [expr {$lb_y + $pitch}]
    }
    set track(LB:$pin) $lb_y
    set track(LC:$mid) $lc_y
    set track(LC:$stem) [expr {$lc_y + $pitch}]

    tie LC ptap [expr {$x + 3.0}] $tie_y AVSS
    if {[string match sel* $name]} {
        set track(LC:${name}_stack) [expr {$lc_y + 2 * $pitch}]
        set n_row [list \
            [list ${prefix}_1_mna lv_nmos 0.6 0.13 $mid $pin ${name}_stack] \
            [list ${prefix}_1_mnb lv_nmos 0.6 0.13 ${name}_stack apply_b AVSS] \
            [list ${prefix}_2_mn lv_nmos 0.3 0.13 AVSS $mid $stem]]
        set p_row [list \
            [list ${prefix}_1_mpa lv_pmos 0.6 0.13 DVDD $pin $mid] \
            [list ${prefix}_1_mpb lv_pmos 0.6 0.13 $mid apply_b DVDD] \
            [list ${prefix}_2_mp lv_pmos 0.6 0.13 DVDD $mid $stem]]
    } else {
        set n_row [list \
            [list ${prefix}_1_mn lv_nmos 0.3 0.13 AVSS $pin $mid] \
            [list ${prefix}_2_mn lv_nmos 0.3 0.13 AVSS $mid $stem]]
        set p_row [list \
            [list ${prefix}_1_mp lv_pmos 0.6 0.13 DVDD $pin $mid] \
            [list ${prefix}_2_mp lv_pmos 0.6 0.13 DVDD $mid $stem]]
    }
    set well_left [expr {[fets LC LB $lv_edge down [expr {$x + 3.75}] $n_row] + 0.85}]
    set tap_x [expr {[fets LC LB $lv_edge down [expr {$well_left + 0.6}] $p_row] + 0.9}]
    tie LC ntap $tap_x $tie_y DVDD
    rect nwell $well_left 2.1 [expr {$tap_x + 0.8}] 4.8

    # pin up to the gates, stage nets up to the shifter's set and clear
    jumper [expr {$x + $x_input}] 0 $track(LB:$pin) [list LB $pin]
    tag $pin metal4 [expr {$x + $x_input}] 0.2 [port_index $pin]
    if {$pin eq "trim_apply"} {
        jumper [expr {$x + $x_clear}] $apply_b_y [expr {$base + 0.3}] [list LB apply_b LC $mid]
    } else {
        jumper [expr {$x + $x_clear}] $track(LB:$mid) [expr {$base + 0.3}] [list LB $mid LC $mid]
    }
    jumper [expr {$x + $x_set}] $track(LC:$stem) [expr {$base + 0.3}] [list LC $stem]

    # control outputs to the top edge
    foreach {suffix column} [list _h $x_out _hb $x_out_b] {
        set net $name$suffix
        vwire metal4 [expr {$x + $column}] [expr {$base + $cell_height - 0.3}] $top 0.3
        tag $net metal4 [expr {$x + $column}] [expr {$top - 0.2}] [port_index $net]
    }
    incr k
}

# DVDD DETECTOR
set levels_sb {rest 1.76 dvdd_ok 2.39 DVDD 3.02 dvdd_low 3.65}
foreach {net y} $levels_sb {
    set track(SB:$net) [expr {$base + $y}]
}
foreach {net y} {dvdd_low 9.45 dvdd_ok 10.08 rest 10.71} {
    set track(SN:$net) [expr {$base + $y}]
}
foreach {net y} {dvdd_low 13.86 dvdd_ok 14.49 rest 15.12} {
    set track(SQ:$net) [expr {$base + $y}]
}
foreach {net y} {dvdd_ok 21.8 dvdd_low 22.43 AVDD 23.06} {
    set track(DT:$net) [expr {$base + $y}]
}
set rail(SN:AVSS) [expr {$base + $avss_y}]
set rail(SQ:AVDD) [expr {$base + $avdd_y}]

fets SN SB [expr {$base + $n_edge}] down [expr {$detector + 0.5}] {
    {mdet_sense hv_nmos 2 2 AVSS DVDD dvdd_low}
    {mdet_on hv_nmos 0.3 0.45 AVSS dvdd_low dvdd_ok}
    {mdet_rn hv_nmos 0.5 0.45 AVSS dvdd_ok rest}
}
# mdet_leak is four 2 um fingers in parallel, so that the P row keeps its height
fets SQ DT [expr {$base + $p_edge}] up [expr {$detector + 0.5}] {
    {mdet_hold hv_pmos 0.3 8 AVDD dvdd_ok dvdd_low}
    {mdet_leak_1 hv_pmos 2 0.4 AVDD AVDD dvdd_low}
    {mdet_leak_2 hv_pmos 2 0.4 AVDD AVDD dvdd_low}
    {mdet_leak_3 hv_pmos 2 0.4 AVDD AVDD dvdd_low}
    {mdet_leak_4 hv_pmos 2 0.4 AVDD AVDD dvdd_low}
    {mdet_op hv_pmos 0.5 0.4 AVDD dvdd_low dvdd_ok}
    {mdet_rp hv_pmos 1 0.4 AVDD dvdd_ok rest}
}
strip hvptap $row_end $right [expr {$base + $avss_y}]
rect nwell $row_end [expr {$base + 17.2}] $right [expr {$base + 21.6}]
strip hvntap $row_end [expr {$right - 0.8}] [expr {$base + $avdd_y}]
rect metal1 [expr {$right - 0.8}] [expr {$base + $avdd_y - 0.3}] $right [expr {$base + $avdd_y + 0.3}]
rect nwell 1.2 [expr {$base + 17.2}] $left [expr {$base + 20.6}]

# xdet_couple over the detector, AVDD plate tied below its lower edge
set cap_x [expr {$detector + 12.4}]
set cap_y [expr {$base + 12.5}]
capc xdet_couple 8 8 $cap_x $cap_y
set x_dvdd [expr {$detector + 4.2}]
set x_rest [expr {$detector + 5.0}]
set x_ok [expr {$detector + 5.8}]
set x_low [expr {$detector + 7.0}]
set x_avdd [expr {$detector + 8.0}]

jumper $x_dvdd 0 $track(SB:DVDD) {LC DVDD SB DVDD}
tag DVDD metal4 $x_dvdd 0.2 [port_index DVDD]
jumper $x_rest $track(SB:rest) $track(SQ:rest) {SB rest SN rest SQ rest}
jumper $x_ok $track(SB:dvdd_ok) $track(DT:dvdd_ok) {SB dvdd_ok SN dvdd_ok SQ dvdd_ok DT dvdd_ok}
jumper $x_low $track(SB:dvdd_low) $track(DT:dvdd_low) {SB dvdd_low SN dvdd_low SQ dvdd_low DT dvdd_low}
stack $x_low $cap_y 4 6
hwire metal6 $cap_y $x_low $cap_x 1.64
jumper $x_avdd [expr {$base + $avdd_y}] $track(DT:AVDD) {DT AVDD}
stack $x_avdd [expr {$base + $avdd_y}] 1 5
rect metal5 [expr {$cap_x - 4.6}] [expr {$cap_y + 4.1}] [expr {$x_avdd + 0.6}] [expr {$base + $avdd_y + 0.4}]

# rest and ready run on from the last shifter
foreach net {rest dvdd_ok} {
    reach SB $net [expr {$row_end - 0.1}]
}

# RAILS
# AVSS and AVDD run the block's width on the tap strips; AVSS also ties the input row at the left edge
foreach y [list [expr {$base + $avss_y}] [expr {$base + $avdd_y}]] {
    rect metal1 0 [expr {$y - 0.3}] $left [expr {$y + 0.3}]
}
set x_avss 0.6
jumper $x_avss $track(LC:AVSS) [expr {$base + $avss_y}] {LC AVSS}
stack $x_avss [expr {$base + $avss_y}] 1 4
reach LC DVDD [expr {$left + 2.0}]
tag AVDD metal1 0.3 [expr {$base + $avdd_y}] [port_index AVDD]
tag AVSS metal1 0.3 [expr {$base + $avss_y}] [port_index AVSS]

tracks

save_block javal_drive

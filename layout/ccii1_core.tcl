# ccii1_core layout: CCII1 with its gain array, drawn with the kit's device generators

# Device models and sizes: W is the total width, nf the fingers, as in the schematic
set pair_model nfet_01v8_lvt;   set pair_w 120;   set pair_l 0.5;  set pair_nf 12
set mirror_model pfet_01v8_lvt; set mirror_w 270; set mirror_l 1;  set mirror_nf 45
set tail_model nfet_01v8;       set tail_w 60;    set tail_l 1;    set tail_nf 15
set unit_model pfet_01v8_lvt;   set unit_w 40;    set unit_l 2;    set unit_nf 2
set pcas_model pfet_01v8_lvt;   set pcas_w 32;    set pcas_l 0.5;  set pcas_nf 2
set nunit_model nfet_01v8_lvt;  set nunit_w 6;    set nunit_l 8;   set nunit_nf 2
set ncas_model nfet_01v8_lvt;   set ncas_w 8;     set ncas_l 0.5;  set ncas_nf 1
set shift_model nfet_01v8_lvt;  set shift_w 1;    set shift_l 1
set shift_source_model pfet_01v8_lvt; set shift_source_w 32; set shift_source_l 2; set shift_source_nf 2
set control_p_model pfet_01v8_lvt; set control_p_w 80; set control_p_l 1;   set control_p_nf 8
set control_n_model nfet_01v8_lvt; set control_n_w 40; set control_n_l 1;   set control_n_nf 4
set ib_source_model pfet_01v8_lvt; set ib_source_w 32; set ib_source_l 2;   set ib_source_nf 2
set ib_sink_model nfet_01v8_lvt;   set ib_sink_w 40;   set ib_sink_l 1;     set ib_sink_nf 4
set switch_w 0.42; set switch_l 0.15
set cc_side 74
set cg_side 16
set rz_model res_high_po_2p85; set rz_l 0.7

# Unit order along the rows, left to right. Every group (x device, slice 0, en1,
# en2, en3) is mirrored about the centre, and slice 1 is split into two halves.
# Slots marked right are drawn mirrored.
set slots {dummy {x 0} {slice 4} {x 1} {slice 2} {slice 5} {half 1 left} {slice 0}
           {half 1 right} {slice 6} {slice 3} {x 2 right} {slice 7} {x 3 right} dummy}

set output build/layout/ccii1_core.gds

# Drawing helpers, in microns. The generators call Magic's own snap command, so
# the rounding helper has another name.
proc grid {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# a square of half side h at (x, y), grown by g along the given direction
proc square {layer x y h {direction all} {g 0}} {
    set gx [expr {$direction eq "v" ? 0 : $g}]
    set gy [expr {$direction eq "h" ? 0 : $g}]
    rect $layer [expr {$x - $h - $gx}] [expr {$y - $h - $gy}] [expr {$x + $h + $gx}] [expr {$y + $h + $gy}]
}

proc via1 {x y {lower v} {upper h}} {
    square via1 $x $y 0.13
    square m1 $x $y 0.13 $lower 0.05
    square m2 $x $y 0.13 $upper 0.05
}

proc via2 {x y {lower h}} {
    square via2 $x $y 0.14
    square m2 $x $y 0.14 $lower 0.05
    square m3 $x $y 0.19
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.21
}

proc hwire {layer y x1 x2 {half 0.13}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 {half 0.13}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

proc label_on {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# Tap strip along a centre line, with metal 1 unless only li is asked for
proc tap_strip {kind x1 y1 x2 y2 {metal 1}} {
    set along [expr {abs($x2 - $x1) >= abs($y2 - $y1) ? "h" : "v"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {layer across inset} [list $diffusion 0.225 0 $contact 0.085 0.2 li 0.165 0.12 mcon 0.085 0.3 m1 0.165 0.24] {
        if {!$metal && $layer in {mcon m1}} continue
        if {$along eq "h"} {
            rect $layer [expr {$x1 - 0.225 + $inset}] [expr {$y1 - $across}] [expr {$x2 + 0.225 - $inset}] [expr {$y1 + $across}]
        } else {
            rect $layer [expr {$x1 - $across}] [expr {$y1 - 0.225 + $inset}] [expr {$x1 + $across}] [expr {$y2 + 0.225 - $inset}]
        }
    }
}

# Generated devices, one cell for each size, placed by the centre of their diffusion.
# A generator leaves Magic's units changed, so the bounding box is read in internal
# units (5 nm) after setting them again.
# Magic names a generated cell by a short hash of its parameters, and two sizes can
# share a name (W=4 with two fingers and W=8 with one do); the generator then draws
# into the cell already there. So the name is worked out first, and the width is
# written with one more trailing zero until the name is free.
proc device {model w l nf topc botc} {
    global device_cells
    set w [expr {double($w)}]
    set key [list $model $w $l $nf $topc $botc]
    if {![info exists device_cells($key)]} {
        set base sky130_fd_pr__$model
        set width $w
        while {1} {
            set parameters [magic::gencell_defaults $base sky130 \
                [dict create w $width l $l nf $nf guard 0 topc $topc botc $botc]]
            if {[cellname list exists ${base}_[magic::get_gencell_hash $parameters]] eq "0"} break
            append width 0
        }
        set name [magic::gencell_makecell sky130::$base \
            w $width l $l nf $nf guard 0 topc $topc botc $botc]
        load $name
        units internal
        select top cell
        select area ndiff,pdiff,ndc,pdc
        lassign [select bbox] x1 y1 x2 y2
        set device_cells($key) [list $name [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        load ccii1_core
    }
    return $device_cells($key)
}

proc mos {model w l nf x y {topc 1} {botc 1} {orient 0}} {
    lassign [device $model $w $l $nf $topc $botc] name dx dy
    if {$orient == 90} { lassign [list $dy [expr {-$dx}]] dx dy }
    box values 0 0 0 0
    if {$orient == 0} { set orient {} }
    getcell $name {*}$orient child 0 0 parent [grid [expr {$x - $dx}]]um [grid [expr {$y - $dy}]]um
    set pitch [expr {($nf > 1 && $l < 0.185 ? 0.185 : $l) + 0.29}]
    set gap [expr {[string match p* $model] ? 0.32 : 0.275}]
    set pad [expr {(($l - 0.16) > 0.17 ? $l - 0.16 : 0.17) / 2 + 0.06}]
    dict create x $x y $y w $w l $l nf $nf pitch $pitch gap $gap pad $pad
}

proc column {d j} { expr {[dict get $d x] + ($j - [dict get $d nf] / 2.0) * [dict get $d pitch]} }
proc gate {d j} { expr {[column $d $j] + [dict get $d pitch] / 2.0} }
proc edge {d side} { expr {[dict get $d y] + ($side eq "top" ? 1 : -1) * [dict get $d w] / 2.0} }
proc pad_y {d side} { expr {[edge $d $side] + ($side eq "top" ? 1 : -1) * [dict get $d gap]} }

# Metal 1 bar over the gate pads of fingers first..last
proc gate_bar {d side first last} {
    set y [pad_y $d $side]
    set half [dict get $d pad]
    hwire m1 $y [expr {[gate $d $first] - $half}] [expr {[gate $d $last] + $half}] 0.115
}

# Column j taken by metal 1 from the diffusion edge on one side to y, with a via there
proc column_to {d j side y {via 1}} {
    set x [column $d $j]
    vwire m1 $x [edge $d $side] $y 0.115
    if {$via} { via1 $x $y }
}

# Metal 1 plate that ties every terminal of a dummy on the side of its pads
proc dummy_plate {d side} {
    set x1 [expr {[column $d 0] - 0.115}]
    set x2 [expr {[column $d [dict get $d nf]] + 0.115}]
    set inner [expr {[edge $d $side] + ($side eq "top" ? -0.6 : 0.6)}]
    set outer [expr {[pad_y $d $side] + ($side eq "top" ? 0.115 : -0.115)}]
    rect m1 $x1 $inner $x2 $outer
}

# Column and gate roles of a cascode pair sharing one diffusion: n fingers of the
# output device (A, between OUT and SRC) and n of the dump device (B, SRC to DUMP)
proc cascode_roles {n} {
    set columns {}
    for {set j 0} {$j <= $n} {incr j} { lappend columns [expr {($n - $j) % 2 ? "OUT" : "SRC"}] }
    for {set k 1} {$k <= $n} {incr k} { lappend columns [expr {$k % 2 ? "DUMP" : "SRC"}] }
    set gates [concat [lrepeat $n A] [lrepeat $n B]]
    list $columns $gates
}

# Roles of an output device alone, its source on the inner columns
proc output_roles {n} {
    set columns {}
    for {set j 0} {$j <= $n} {incr j} { lappend columns [expr {$j % 2 ? "SRC" : "OUT"}] }
    list $columns [lrepeat $n A]
}

# Gates of each part to their track in the band
proc gate_parts {d side gates parts band_name} {
    upvar #0 $band_name band
    foreach {part net} $parts {
        set fingers [lsearch -all $gates $part]
        set first [lindex $fingers 0]
        set last [lindex $fingers end]
        gate_bar $d $side $first $last
        set x [expr {([gate $d $first] + [gate $d $last]) / 2}]
        vwire m1 $x [pad_y $d $side] $band($net)
        via1 $x $band($net)
    }
}

# Dummy with every terminal on the rail track at y
proc rail_dummy {d side y} {
    dummy_plate $d $side
    set x [dict get $d x]
    vwire m1 $x [pad_y $d $side] $y
    via1 $x $y
}

# Finger counts and centres of a cross-coupled quad A B B A, centred on x. An odd
# count gives each device one piece a finger longer than the other.
proc quad {nf l x} {
    set long [expr {($nf + 1) / 2}]
    set short [expr {$nf / 2}]
    set counts [list $long $short $long $short]
    set widths [lmap n $counts { expr {$n * ($l + 0.29) + 0.29} }]
    set total [expr {[::tcl::mathop::+ {*}$widths] + 3.0}]
    set left [expr {$x - $total / 2}]
    set pieces {}
    foreach n $counts w $widths {
        lappend pieces $n [expr {$left + $w / 2}]
        set left [expr {$left + $w + 1.0}]
    }
    list $total $pieces
}

# Columns of a device between two nets, even and odd, each taken to its track on one
# side; a track that crosses the diffusion takes its columns by a via
proc two_net_columns {d even odd side tracks} {
    for {set j 0} {$j <= [dict get $d nf]} {incr j} {
        set y [dict get $tracks [expr {$j % 2 ? $odd : $even}]]
        if {abs($y - [dict get $d y]) < [dict get $d w] / 2 - 0.3} {
            via1 [column $d $j] $y
        } else {
            column_to $d $j $side $y
        }
    }
}

# bounding boxes of some layers of a generated cell, in internal units, then back to the core
proc layer_boxes {cell layers} {
    load $cell
    units internal
    set boxes {}
    foreach layer $layers {
        select top cell
        select area $layer
        lappend boxes [select bbox]
        select clear
    }
    load ccii1_core
    return $boxes
}

proc width_of {nf l} { expr {$nf * ($l + 0.29) + 0.29} }

proc halve {w nf} {
    if {$nf % 2 == 0} { return [list [expr {$w / $nf}] [expr {$nf / 2}]] }
    return [list [expr {$w / $nf / 2.0}] $nf]
}

load ccii1_core
drc off
crashbackups stop
box values 0 0 0 0

# Finger widths
set unit_f [expr {double($unit_w) / $unit_nf}]
set pcas_f [expr {double($pcas_w) / $pcas_nf}]
set ncas_f [expr {double($ncas_w) / $ncas_nf}]
lassign [halve $pcas_w $pcas_nf] pcas_half_f pcas_half_n
lassign [halve $ncas_w $ncas_nf] ncas_half_f ncas_half_n
set mirror_f [expr {double($mirror_w) / $mirror_nf}]
set pair_f [expr {double($pair_w) / $pair_nf}]
set tail_f [expr {double($tail_w) / $tail_nf}]
set nunit_f [expr {double($nunit_w) / $nunit_nf}]
if {$unit_nf % 2 || $nunit_nf % 2} {
    error "the units need even finger counts"
}

# NMOS unit fingers stand side by side, each turned on its own, so that the long gates
# run up the column. Neighbours are spaced so that their inner gate pads land on each
# other, 0.275 from both diffusions. Here nf counts drawn fingers: a unit that the
# schematic gives as one finger is drawn as two of half its width, so slice 1 splits
# finger for finger, and LVS merges them.
set nunit_pitch [expr {$nunit_f + 0.55}]
set nunit_span [expr {$nunit_nf * $nunit_pitch - 0.55}]
set nunit_half_span [expr {$nunit_nf / 2 * $nunit_pitch - 0.55}]

# Slot widths from the widest device in each column. The x device's cascodes stand
# apart from their dummies by split_gap between columns.
set pitch_u [expr {$unit_l + 0.29}]
set pitch_c [expr {$pcas_l + 0.29}]
set pitch_n [expr {$ncas_l + 0.29}]
set split_gap 1.0
set full_w [expr {max($unit_nf * $pitch_u, 2 * $pcas_nf * $pitch_c + $split_gap, 2 * $ncas_nf * $pitch_n + $split_gap) + 0.29}]
set full_w [expr {max($full_w, $nunit_span + 0.78) + 1.2}]
set half_w [expr {max($unit_nf / 2 * $pitch_u, 2 * $pcas_half_n * $pitch_c, 2 * $ncas_half_n * $pitch_n) + 0.29}]
set half_w [expr {max($half_w + $pitch_u, $nunit_half_span + 0.78) + 1.2}]

# Vertical plan, from the NMOS units up
set track 0.5
set y_nunit_low 0.5
set y_nunit [expr {$y_nunit_low + ($nunit_l + 0.29) / 2}]
set y_nunit_high [expr {$y_nunit + ($nunit_l + 0.29) / 2}]
set y_drain [expr {$y_nunit_high + 0.1}]
set y_ptap_low [expr {$y_nunit_high + 0.7}]
set y_nu1 [expr {$y_ptap_low + 0.7}]
set y_q [expr {$y_nu1 + $track}]
set y_vdd_low [expr {$y_q + $track}]
set y_xo_low [expr {$y_vdd_low + $track}]
set y_z_low [expr {$y_xo_low + $track}]
set y_ncas [expr {$y_z_low + 0.55 + $ncas_f / 2}]
set y_band [expr {$y_ncas + $ncas_f / 2 + 0.275 + 0.115 + 0.6}]
set band_nets {nc nz1 nz2 nz3 vss nd1 nd2 nd3 pd3 pd2 pd1 vdd pz3 pz2 pz1 pc}
foreach net $band_nets {
    set band($net) $y_band
    set y_band [expr {$y_band + $track}]
}
set y_pc $band(pc)
set y_well_low [expr {$y_pc + 0.5}]
set y_tap_low [expr {$y_pc + 1.2}]
set y_pcas [expr {$y_pc + 2.4 + $pcas_f / 2}]
set offset_c [expr {min(1.0, $pcas_half_f / 2 - 0.35)}]
set y_z_high [expr {$y_pcas - $offset_c}]
set y_xo_high $y_pcas
set y_vss_high [expr {$y_pcas + $offset_c}]
set y_strap [expr {$y_pcas + $pcas_f / 2 + 0.5}]
set y_p [expr {$y_strap + $track}]
set y_pu1 [expr {$y_p + $track}]
set y_tap_gap [expr {$y_pu1 + 0.8}]
set y_unit [expr {$y_tap_gap + 0.8 + $unit_f / 2}]
set y_gp_bar [expr {$y_unit + $unit_f / 2 + 0.32}]
set y_tap_mid [expr {$y_gp_bar + 0.9}]
set y_mirror [expr {$y_tap_mid + 0.9 + $mirror_f / 2}]
set offset_m [expr {min(1.5, $mirror_f / 2 - 0.35)}]
set y_d2_bar [expr {$y_mirror + $mirror_f / 2 + 0.32}]
set y_tap_high [expr {$y_d2_bar + 0.9}]
set y_well_high [expr {$y_tap_high + 0.6}]
set y_ptap_high [expr {$y_well_high + 0.85}]
set y_cascode [expr {$y_ptap_high + 1.3 + $pair_f / 2}]
set y_vcg_bar [expr {$y_cascode - $pair_f / 2 - 0.275}]
foreach net {g1 d1 gp d2} k {-1.5 -0.5 0.5 1.5} {
    set cascode_track($net) [expr {$y_cascode + $k * min(1.0, ($pair_f / 2 - 0.35) / 1.5)}]
}
set y_pair [expr {$y_cascode + $pair_f + 1.2}]
set offset_p [expr {min(1.0, $pair_f / 2 - 0.35)}]
set y_y_bar [expr {$y_pair + $pair_f / 2 + 0.275}]
set y_tail [expr {$y_y_bar + 0.9 + $tail_f / 2}]
set offset_t [expr {min(0.5, $tail_f / 2 - 0.35)}]
set y_tb_bar [expr {$y_tail + $tail_f / 2 + 0.275}]

# Compensation: Cg on the far left, then Cc with Rz above it
set cg [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cg_side l $cg_side]
lassign [layer_boxes $cg {m4 m3 mimcap}] cg_box cg_m3_box cg_cap_box
lassign $cg_box cg_x1 cg_y1 cg_x2 cg_y2
lassign $cg_m3_box cg_m3_x1 cg_m3_y1 cg_m3_x2 cg_m3_y2
lassign $cg_cap_box cg_cap_x1 cg_cap_y1 cg_cap_x2 cg_cap_y2
set cg_x [expr {-min($cg_x1, $cg_m3_x1) * 0.005 + 0.5}]
set cg_right [expr {$cg_x + max($cg_x2, $cg_m3_x2) * 0.005}]

set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cc_side l $cc_side]
lassign [layer_boxes $cc {m4 mimcap}] cc_box cap_box
lassign $cc_box cc_x1 cc_y1 cc_x2 cc_y2
lassign $cap_box cap_x1 cap_y1 cap_x2 cap_y2
set cc_x [expr {$cg_right + 2.0 - $cc_x1 * 0.005}]
set cc_y [expr {($y_pc + $y_d2_bar) / 2}]

# Class-AB control under Cc: Mcn and Mck in a row above the ring, the gn and gp tracks,
# then Mcp in an n-well of its own, tied to gp
set control_n_f [expr {double($control_n_w) / $control_n_nf}]
set control_p_f [expr {double($control_p_w) / $control_p_nf}]
set ib_sink_f [expr {double($ib_sink_w) / $ib_sink_nf}]
set ib_source_f [expr {double($ib_source_w) / $ib_source_nf}]
set y_control_edge 0.9
set y_control_vss [expr {$y_control_edge + max($control_n_f, $ib_sink_f) + 0.8}]
set y_control_gn [expr {$y_control_vss + $track}]
set y_control_gp [expr {$y_control_gn + $track}]
set y_control_p [expr {$y_control_gp + 1.0 + $control_p_f / 2}]
set y_control_top [expr {$y_control_p + $control_p_f / 2 + 0.32 + 0.115}]
set cc_y [expr {max($cc_y, $y_control_top + 1.0 - $cc_y1 * 0.005)}]
box values 0 0 0 0
getcell $cc child 0 0 parent [grid $cc_x]um [grid $cc_y]um
set cc_strip [expr {$cc_x + $cc_x2 * 0.005 - 0.24}]
set cc_right [expr {$cc_x + $cc_x2 * 0.005}]
set cap_top [expr {$cc_y + $cap_y2 * 0.005}]
set cap_middle [expr {$cc_x + ($cap_x1 + $cap_x2) * 0.0025}]
set rz [magic::gencell_makecell sky130::sky130_fd_pr__$rz_model l $rz_l guard 0]
load ccii1_core
set rz_y [expr {$cap_top + 2.0 + $rz_l / 2 + 2.1}]
box values 0 0 0 0
getcell $rz child 0 0 parent [grid $cap_middle]um [grid $rz_y]um
set rz_low [expr {$rz_y - $rz_l / 2 - 1.0}]
set rz_high [expr {$rz_y + $rz_l / 2 + 1.0}]

# Cg level with the foot of Cc
set cg_y [expr {$cc_y + ($cc_y1 - $cg_y1) * 0.005}]
box values 0 0 0 0
getcell $cg child 0 0 parent [grid $cg_x]um [grid $cg_y]um
set cg_middle [expr {$cg_x + ($cg_cap_x1 + $cg_cap_x2) * 0.0025}]
set cg_cap_top [expr {$cg_y + $cg_cap_y2 * 0.005}]
set cg_plate_low [expr {$cg_y + $cg_m3_y1 * 0.005}]

# Spines of metal 3 that tie the rows together
set x_spine [expr {$cc_right + 2.5}]
foreach net {gp gn d2 vdd vss z xo} {
    set spine($net) $x_spine
    set x_spine [expr {$x_spine + 1.0}]
}
set x_tap_left [expr {$x_spine + 0.5}]
set x_array [expr {$x_tap_left + 1.5}]

# Slot centres, with the slots and the mirror row centred on one axis
set slots_w 0
foreach slot $slots {
    set w [expr {[lindex $slot 0] eq "half" ? $half_w : $full_w}]
    lappend centres [expr {$slots_w + $w / 2}]
    set slots_w [expr {$slots_w + $w}]
}
set mirror_total [lindex [quad $mirror_nf $mirror_l 0] 0]
set x_array_end [expr {$x_array + max($slots_w, $mirror_total)}]
set x_middle [expr {($x_array + $x_array_end) / 2}]
set centres [lmap x $centres { expr {$x + $x_middle - $slots_w / 2} }]

# Nets of each slot
proc slot_nets {slot} {
    lassign $slot kind index
    if {$kind eq "x"} {
        return [dict create up p down q out xo pa pc na nc]
    }
    set group [expr {$index == 0 ? 0 : ($index == 1 ? 1 : ($index <= 3 ? 2 : 3))}]
    if {$group == 0} {
        set gates [list pc vdd nc vss]
    } else {
        set gates [list pz$group pd$group nz$group nd$group]
    }
    lassign $gates pa pb na nb
    dict create up pu$index down nu$index out z pa $pa pb $pb na $na nb $nb pdump vss ndump vdd
}

# Rows of the array. Each row takes gate contacts on one side only and keeps the
# other side free for the columns that run to the next row.
set gp_left {}
set gp_right {}
set nunit_pads {}
set x_slots {}
set half_slots {}
foreach slot $slots xs $centres {
    lassign $slot kind index side
    set dummy [expr {$kind eq "dummy"}]
    set half [expr {$kind eq "half"}]
    set flip [expr {$side eq "right"}]
    if {!$dummy} { set nets [slot_nets $slot] }

    # PMOS unit: sources on even columns, the drain on odd ones
    set nf [expr {$half ? $unit_nf / 2 : $unit_nf}]
    set xu [expr {$half ? $xs + ($flip ? 1 : -1) * $pitch_u * $nf / 2.0 : $xs}]
    set unit [mos $unit_model $unit_f $unit_l $nf $xu $y_unit 1 0]
    set locals {}
    for {set j 0} {$j <= $nf} {incr j} {
        set role [expr {($flip ? $nf - $j : $j) % 2}]
        if {$dummy || !$role} {
            via1 [column $unit $j] $y_unit
        } else {
            column_to $unit $j bottom $y_strap
            lappend locals [column $unit $j]
            if {$kind eq "x"} { via1 [column $unit $j] $y_p }
            if {$half} { via1 [column $unit $j] $y_pu1 }
        }
    }
    if {$dummy} {
        dummy_plate $unit top
    } else {
        lappend gp_left [expr {[gate $unit 0] - [dict get $unit pad]}]
        lappend gp_right [expr {[gate $unit [expr {$nf - 1}]] + [dict get $unit pad]}]
    }

    # PMOS cascodes: in a slice the output and dump devices share the unit's drain.
    # The x device has no dump device, so its output device stands alone with p on
    # its inner column, and the other half is a separate dummy on vdd.
    set n [expr {$half ? $pcas_half_n : $pcas_nf}]
    set f [expr {$half ? $pcas_half_f : $pcas_f}]
    if {$dummy} {
        rail_dummy [mos $pcas_model $f $pcas_l [expr {2 * $n}] $xs $y_pcas 0 1] bottom $band(vdd)
    } else {
        if {[dict exists $nets pb]} {
            set cascode [mos $pcas_model $f $pcas_l [expr {2 * $n}] $xs $y_pcas 0 1]
            lassign [cascode_roles $n] roles gates
            set parts [list A [dict get $nets pa] B [dict get $nets pb]]
        } else {
            set shift [expr {($flip ? -1 : 1) * ($n * $pitch_c + $split_gap) / 2}]
            set cascode [mos $pcas_model $f $pcas_l $n [expr {$xs - $shift}] $y_pcas 0 1]
            rail_dummy [mos $pcas_model $f $pcas_l $n [expr {$xs + $shift}] $y_pcas 0 1] bottom $band(vdd)
            lassign [output_roles $n] roles gates
            set parts [list A [dict get $nets pa]]
        }
        if {$flip} { set roles [lreverse $roles]; set gates [lreverse $gates] }
        foreach role $roles j [lsearch -all $roles *] {
            set net [dict get $nets [dict get {SRC up OUT out DUMP pdump} $role]]
            if {$net eq [dict get $nets up]} {
                column_to $cascode $j top $y_strap
                lappend locals [column $cascode $j]
            } else {
                via1 [column $cascode $j] [dict get [list z $y_z_high xo $y_xo_high vss $y_vss_high] $net]
            }
        }
        gate_parts $cascode bottom $gates $parts band
        hwire m2 $y_strap [expr {[tcl::mathfunc::min {*}$locals] - 0.18}] [expr {[tcl::mathfunc::max {*}$locals] + 0.18}]
    }

    # NMOS cascodes, the mirror image of the PMOS ones
    set n [expr {$half ? $ncas_half_n : $ncas_nf}]
    set f [expr {$half ? $ncas_half_f : $ncas_f}]
    set downs {}
    if {$dummy} {
        rail_dummy [mos $ncas_model $f $ncas_l [expr {2 * $n}] $xs $y_ncas 1 0] top $band(vss)
    } else {
        if {[dict exists $nets nb]} {
            set cascode [mos $ncas_model $f $ncas_l [expr {2 * $n}] $xs $y_ncas 1 0]
            lassign [cascode_roles $n] roles gates
            set parts [list A [dict get $nets na] B [dict get $nets nb]]
        } else {
            set shift [expr {($flip ? -1 : 1) * ($n * $pitch_n + $split_gap) / 2}]
            set cascode [mos $ncas_model $f $ncas_l $n [expr {$xs - $shift}] $y_ncas 1 0]
            rail_dummy [mos $ncas_model $f $ncas_l $n [expr {$xs + $shift}] $y_ncas 1 0] top $band(vss)
            lassign [output_roles $n] roles gates
            set parts [list A [dict get $nets na]]
        }
        if {$flip} { set roles [lreverse $roles]; set gates [lreverse $gates] }
        foreach role $roles j [lsearch -all $roles *] {
            set net [dict get $nets [dict get {SRC down OUT out DUMP ndump} $role]]
            if {$net eq [dict get $nets down]} {
                column_to $cascode $j bottom $y_drain 0
                lappend downs [column $cascode $j]
                if {$kind eq "x"} { via1 [column $cascode $j] $y_q }
                if {$half} { via1 [column $cascode $j] $y_nu1 }
            } else {
                column_to $cascode $j bottom [dict get [list z $y_z_low xo $y_xo_low vdd $y_vdd_low] $net]
            }
        }
        gate_parts $cascode top $gates $parts band
    }

    # NMOS units, turned. The drain bar runs 0.1 above the drain contacts, where it
    # clears the ends of the shared pads.
    set fingers [expr {$half ? $nunit_nf / 2 : $nunit_nf}]
    set span [expr {$half ? $nunit_half_span : $nunit_span}]
    set nunit_left [grid [expr {$xs - $span / 2}]]
    set nunit_right [expr {$nunit_left + $span}]
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$nunit_left + $nunit_f / 2 + $k * $nunit_pitch}]
        mos $nunit_model $nunit_f $nunit_l 1 $x $y_nunit 1 1 90
        via1 $x $y_nunit_low h h
    }
    if {[llength $downs]} {
        hwire m1 $y_drain [expr {min([tcl::mathfunc::min {*}$downs] - 0.115, $nunit_left)}] \
            [expr {max([tcl::mathfunc::max {*}$downs] + 0.115, $nunit_right)}] 0.115
    }
    if {$dummy} {
        rect m1 [expr {$nunit_left - 0.39}] [expr {$y_nunit_low - 0.115}] [expr {$nunit_right + 0.39}] [expr {$y_nunit_high + 0.115}]
    } else {
        lappend nunit_pads [list [expr {$nunit_left - 0.275}] [expr {$nunit_right + 0.275}]]
    }
    if {$kind eq "x"} { lappend x_slots $xs }
    if {$half} { lappend half_slots $xs }
}

# Row-wide tracks and bars of the array
hwire m1 $y_gp_bar [tcl::mathfunc::min {*}$gp_left] [tcl::mathfunc::max {*}$gp_right] 0.115
set x_gp_end [expr {[tcl::mathfunc::min {*}$gp_left] + 0.2}]
via1 $x_gp_end $y_gp_bar h h
hwire m2 $y_gp_bar $spine(gp) $x_gp_end
foreach {net y} [list z $y_z_high xo $y_xo_high vss $y_vss_high z $y_z_low xo $y_xo_low vdd $y_vdd_low vss $y_nunit_low] {
    hwire m2 $y $spine($net) $x_array_end
    via2 $spine($net) $y
}
foreach y [list $y_p $y_q] {
    hwire m2 $y [expr {[lindex $x_slots 0] - $full_w / 2}] [expr {[lindex $x_slots end] + $full_w / 2}]
}
foreach y [list $y_pu1 $y_nu1] {
    hwire m2 $y [expr {[lindex $half_slots 0] - $half_w / 2}] [expr {[lindex $half_slots end] + $half_w / 2}]
}
via2 $spine(vdd) $y_unit

# NMOS unit gates joined pad to pad, and to the gn spine from the first pad
foreach this [lrange $nunit_pads 0 end-1] next [lrange $nunit_pads 1 end] {
    rect m1 [expr {[lindex $this 1] - 0.1}] [expr {$y_nunit - 0.5}] [expr {[lindex $next 0] + 0.1}] [expr {$y_nunit + 0.5}]
}
set x_gn_end [lindex $nunit_pads 0 0]
via1 $x_gn_end $y_nunit h h
hwire m2 $y_nunit $spine(gn) $x_gn_end
via2 $spine(gn) $y_nunit

# Gate switches of the cascodes, beside the slices
set x_switch [expr {$x_array_end + 2.0}]
set y_pswitch [expr {$y_pc + 2.4 + $switch_w / 2}]
set y_nswitch [expr {$band(nc) - 0.7 - $switch_w / 2}]
set y_en_high [expr {$y_pswitch + $switch_w / 2 + 0.32 + 0.115 + 0.6}]
set y_en_low [expr {$y_nswitch - $switch_w / 2 - 0.275 - 0.115 - 0.6}]
set enables {en1 en1_b en2 en2_b en3 en3_b}
foreach net $enables k {0 1 2 3 4 5} {
    set en_high($net) [expr {$y_en_high + $k * $track}]
    set en_low($net) [expr {$y_en_low - $k * $track}]
}
# Each entry: position, model, gate, left and right terminals. Transmission gates
# pass pc or nc, and the pull devices hold the cascode gate at its rail when off.
set x_step 1.3
foreach g {1 2 3} {
    set on en$g
    set off en${g}_b
    set base [expr {$x_switch + ($g - 1) * 8 * $x_step}]
    foreach {position model gate left right} [list \
        0 pfet_01v8 $off pz$g pc    0 nfet_01v8 $on  nc   nz$g \
        1 pfet_01v8 $on  pz$g vdd   1 nfet_01v8 $off nz$g vss \
        2 pfet_01v8 $on  pd$g pc    2 nfet_01v8 $off nc   nd$g \
        3 pfet_01v8 $off pd$g vdd   3 nfet_01v8 $on  nd$g vss \
        4 pfet_01v8 $off nz$g nc    5 pfet_01v8 $on  nd$g nc \
        6 nfet_01v8 $on  pc   pz$g  7 nfet_01v8 $off pc   pd$g] {
        set x [expr {$base + $position * $x_step}]
        if {$model eq "pfet_01v8"} {
            set d [mos $model $switch_w $switch_l 1 $x $y_pswitch 1 0]
            set side bottom
            set ends [array get en_high]
            set gate_side top
        } else {
            set d [mos $model $switch_w $switch_l 1 $x $y_nswitch 0 1]
            set side top
            set ends [array get en_low]
            set gate_side bottom
        }
        column_to $d 0 $side $band($left)
        column_to $d 1 $side $band($right)
        vwire m1 $x [pad_y $d $gate_side] [dict get $ends $gate]
        via1 $x [dict get $ends $gate]
    }
}
set x_switch_end [expr {$x_switch + 24 * $x_step}]
set x_tap_right [expr {$x_switch_end + 0.5}]
foreach net $band_nets {
    set first [expr {$net in {vdd vss} ? $spine($net) : $x_array}]
    hwire m2 $band($net) $first $x_switch_end
}
via2 $spine(vdd) $band(vdd)
via2 $spine(vss) $band(vss)
foreach net $enables k {0 1 2 3 4 5} {
    set x [expr {$x_tap_right + 1.5 + $k * 1.0}]
    hwire m2 $en_high($net) [expr {$x_switch - 0.5}] [expr {$x + 0.3}]
    hwire m2 $en_low($net) [expr {$x_switch - 0.5}] [expr {$x + 0.3}]
    vwire m3 $x $en_low($net) $en_high($net) 0.2
    via2 $x $en_high($net)
    via2 $x $en_low($net)
    label_on $net m2 [expr {$x_switch - 0.3}] $en_high($net)
}
label_on pc m2 [expr {$x_switch_end - 0.3}] $band(pc)
label_on nc m2 [expr {$x_switch_end - 0.3}] $band(nc)

# Mlp above the switches, its sources on the unit row's vdd track
set x_shift_source [expr {$x_switch + 4.0}]
set d [mos $shift_source_model [expr {double($shift_source_w) / $shift_source_nf}] $shift_source_l \
    $shift_source_nf $x_shift_source $y_unit 0 1]
set y_vcg_source [expr {$y_unit + 3.0}]
set x_vcg [expr {$x_shift_source + 4.0}]
for {set j 0} {$j <= $shift_source_nf} {incr j} {
    via1 [column $d $j] [expr {$j % 2 ? $y_vcg_source : $y_unit}]
}
hwire m2 $y_vcg_source [column $d 1] $x_vcg
gate_bar $d bottom 0 [expr {$shift_source_nf - 1}]
label_on pb m1 [gate $d 0] [pad_y $d bottom]
set y_pb_bar [pad_y $d bottom]
set x_pb_bar [gate $d [expr {$shift_source_nf - 1}]]

# Mirror load, cross-coupled: M3 M4 M4 M3, every gate on d2. A piece with an even
# count keeps its drains on the inner columns.
lassign [quad $mirror_nf $mirror_l $x_middle] mirror_total pieces
set bar {}
foreach drain {d2 gp gp d2} {nf x} $pieces {
    set d [mos $mirror_model $mirror_f $mirror_l $nf $x $y_mirror 1 0]
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [column $d $j] [expr {($j + $nf) % 2 ? ($drain eq "d2" ? $y_mirror + $offset_m : $y_mirror) : $y_mirror - $offset_m}]
    }
    lappend bar [expr {[gate $d 0] - [dict get $d pad]}] [expr {[gate $d [expr {$nf - 1}]] + [dict get $d pad]}]
}
hwire m1 $y_d2_bar [tcl::mathfunc::min {*}$bar] [tcl::mathfunc::max {*}$bar] 0.115
set x_bar [expr {[tcl::mathfunc::min {*}$bar] + 0.2}]
via1 $x_bar $y_d2_bar h h
hwire m2 $y_d2_bar $spine(d2) $x_bar
via2 $spine(d2) $y_d2_bar
set mirror_right [expr {$x_middle + $mirror_total / 2}]
hwire m2 [expr {$y_mirror - $offset_m}] $spine(vdd) $mirror_right
hwire m2 $y_mirror $spine(gp) $mirror_right
hwire m2 [expr {$y_mirror + $offset_m}] $spine(d2) $mirror_right
via2 $spine(vdd) [expr {$y_mirror - $offset_m}]
via2 $spine(gp) $y_mirror
via2 $spine(d2) [expr {$y_mirror + $offset_m}]
via2 $spine(gp) $y_gp_bar

# Input pair, cross-coupled: M1 M2 M2 M1, drains on the inner columns
lassign [quad $pair_nf $pair_l $x_middle] pair_total pieces
set y_bar {}
set fb_bar {}
foreach device {M1 M2 M2 M1} {nf x} $pieces {
    set top [expr {$device eq "M1"}]
    set d [mos $pair_model $pair_f $pair_l $nf $x $y_pair $top [expr {!$top}]]
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [column $d $j] [expr {$j % 2 ? ($top ? $y_pair : $y_pair - $offset_p) : $y_pair + $offset_p}]
    }
    set ends [list [expr {[gate $d 0] - [dict get $d pad]}] [expr {[gate $d [expr {$nf - 1}]] + [dict get $d pad]}]]
    if {$top} { lappend y_bar {*}$ends } else { lappend fb_bar {*}$ends }
}
set pair_left [expr {$x_middle - $pair_total / 2}]
set pair_right [expr {$x_middle + $pair_total / 2}]
hwire m1 $y_y_bar [tcl::mathfunc::min {*}$y_bar] [tcl::mathfunc::max {*}$y_bar] 0.115
set y_fb_bar [expr {$y_pair - $pair_f / 2 - 0.275}]
hwire m1 $y_fb_bar [tcl::mathfunc::min {*}$fb_bar] [tcl::mathfunc::max {*}$fb_bar] 0.115
label_on y m1 [expr {[tcl::mathfunc::min {*}$y_bar] + 0.3}] $y_y_bar
label_on fb m1 [expr {[tcl::mathfunc::min {*}$fb_bar] + 0.3}] $y_fb_bar

# Pair cascodes under the pair, in the same pieces: M1c M2c M2c M1c, every gate on vcg,
# sources on the inner columns like the pair drains above them
set vcg_bar {}
foreach device {M1c M2c M2c M1c} {nf x} $pieces {
    set d [mos $pair_model $pair_f $pair_l $nf $x $y_cascode 0 1]
    set own [dict get {M1c {gp g1} M2c {d2 d1}} $device]
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [column $d $j] $cascode_track([lindex $own [expr {$j % 2}]])
    }
    lappend vcg_bar [expr {[gate $d 0] - [dict get $d pad]}] [expr {[gate $d [expr {$nf - 1}]] + [dict get $d pad]}]
}
hwire m1 $y_vcg_bar [tcl::mathfunc::min {*}$vcg_bar] [tcl::mathfunc::max {*}$vcg_bar] 0.115
foreach net {gp d2} {
    hwire m2 $cascode_track($net) $spine($net) $pair_right
    via2 $spine($net) $cascode_track($net)
}

# Pair drains to the cascode sources: g1 on the left, d1 on the right
set x_g1 [expr {$pair_left - 1.0}]
set x_d1 [expr {$pair_right + 1.0}]
hwire m2 $cascode_track(g1) $x_g1 $pair_right
hwire m2 $y_pair $x_g1 $pair_right
vwire m1 $x_g1 $cascode_track(g1) $y_pair 0.115
via1 $x_g1 $cascode_track(g1)
via1 $x_g1 $y_pair
hwire m2 $cascode_track(d1) $pair_left $x_d1
hwire m2 [expr {$y_pair - $offset_p}] $pair_left $x_d1
vwire m1 $x_d1 $cascode_track(d1) [expr {$y_pair - $offset_p}] 0.115
via1 $x_d1 $cascode_track(d1)
via1 $x_d1 [expr {$y_pair - $offset_p}]
set x_s [expr {$pair_right + 2.0}]

# Tail
set d [mos $tail_model $tail_f $tail_l $tail_nf $x_middle $y_tail 1 0]
for {set j 0} {$j <= $tail_nf} {incr j} {
    via1 [column $d $j] [expr {$j % 2 ? $y_tail - $offset_t : $y_tail + $offset_t}]
}
gate_bar $d top 0 [expr {$tail_nf - 1}]
label_on tb m1 [gate $d 0] $y_tb_bar
set x_tail_right [expr {[column $d $tail_nf] + 0.5}]
set x_s [expr {max($x_s, $x_tail_right + 1.5)}]
hwire m2 [expr {$y_pair + $offset_p}] $pair_left $x_s
hwire m2 [expr {$y_tail + $offset_t}] [column $d 0] $x_s
hwire m2 [expr {$y_tail - $offset_t}] $spine(vss) $x_tail_right
vwire m3 $x_s [expr {$y_pair + $offset_p}] [expr {$y_tail + $offset_t}] 0.2
via2 $x_s [expr {$y_pair + $offset_p}]
via2 $x_s [expr {$y_tail + $offset_t}]
via2 $spine(vss) [expr {$y_tail - $offset_t}]

# Level shift Mls, a diode from vcg to s beside the pair, fed by Mlp in the n-well
set x_shift [expr {$x_s + 2.0}]
set y_shift [expr {$y_pair + $offset_p}]
set d [mos $shift_model $shift_w $shift_l 1 $x_shift $y_shift 0 1]
via1 [column $d 0] $y_shift
hwire m2 $y_shift $x_s [column $d 0]
column_to $d 1 bottom [pad_y $d bottom] 0
hwire m1 [pad_y $d bottom] [expr {[gate $d 0] - [dict get $d pad]}] [expr {[column $d 1] + 0.115}] 0.115
via1 [column $d 1] $y_shift
hwire m2 $y_shift [column $d 1] $x_vcg
set x_vcg_end [expr {[tcl::mathfunc::max {*}$vcg_bar] - 0.2}]
via1 $x_vcg_end $y_vcg_bar h h
hwire m2 $y_vcg_bar $x_vcg_end $x_vcg
vwire m3 $x_vcg $y_vcg_source $y_shift 0.2
foreach y [list $y_vcg_source $y_vcg_bar $y_shift] { via2 $x_vcg $y }

# Control devices, right-aligned to the spines, gn on the inner columns
set x_control [expr {$spine(gp) - 2.0}]
set tracks [dict create vss $y_control_vss gn $y_control_gn gp $y_control_gp]
set right $x_control
foreach {name model f l nf outer inner gate} [list \
        Mcn $control_n_model $control_n_f $control_n_l $control_n_nf gp gn abn \
        Mck $ib_sink_model $ib_sink_f $ib_sink_l $ib_sink_nf vss gn nl] {
    set x [expr {$right - [width_of $nf $l] / 2}]
    set d [mos $model $f $l $nf $x [expr {$y_control_edge + $f / 2}] 0 1]
    two_net_columns $d $outer $inner top $tracks
    gate_bar $d bottom 0 [expr {$nf - 1}]
    label_on $gate m1 [gate $d 0] [pad_y $d bottom]
    set right [expr {$x - [width_of $nf $l] / 2 - 1.0}]
}
set x_control_ptap [expr {$right - 0.2}]
# The right strip runs up under the control PMOS's n-well: its centre 0.4 past the well's
# edge puts the 0.225 half-width tap 0.175 clear of it sideways (P+ tap to n-well, 0.13 um)
set x_control_well_right [expr {$x_control + 0.4}]
set x_control_ptap_right [expr {$x_control_well_right + 0.4}]
tap_strip p $x_control_ptap $y_control_edge $x_control_ptap $y_control_vss
tap_strip p $x_control_ptap_right $y_control_edge $x_control_ptap_right $y_control_vss
via1 $x_control_ptap $y_control_vss h h
via1 $x_control_ptap_right $y_control_vss h h

set width [width_of $control_p_nf $control_p_l]
set d [mos $control_p_model $control_p_f $control_p_l $control_p_nf [expr {$x_control - $width / 2}] $y_control_p 1 0]
two_net_columns $d gp gn bottom $tracks
gate_bar $d top 0 [expr {$control_p_nf - 1}]
label_on abp m1 [gate $d 0] [pad_y $d top]
set x_control_ntap [expr {$x_control - $width - 0.8}]
tap_strip n $x_control_ntap $y_control_gp $x_control_ntap [edge $d top]
via1 $x_control_ntap $y_control_gp h h
rect nwell [expr {$x_control_ntap - 0.6}] [expr {$y_control_gp - 0.7}] $x_control_well_right [expr {$y_control_top + 0.1}]

set x_control_left [expr {min($x_control_ptap, $x_control_ntap) - 0.3}]
foreach net {vss gn gp} {
    hwire m2 [dict get $tracks $net] $x_control_left $spine($net)
    via2 $spine($net) [dict get $tracks $net]
}

# nb is still a port of the cell but nothing inside uses it, so its label has a pad of its own
set x_nb [expr {$x_control_left - 1.5}]
rect m1 [expr {$x_nb - 0.3}] [expr {$y_control_vss - 0.3}] [expr {$x_nb + 0.3}] [expr {$y_control_vss + 0.3}]
label_on nb m1 $x_nb $y_control_vss

# Mcs beside Mlp in the n-well, its gate on Mlp's and its drain on the gp bar
set x_ib_source [expr {$x_vcg + 2.0 + [width_of $ib_source_nf $ib_source_l] / 2}]
set d [mos $ib_source_model $ib_source_f $ib_source_l $ib_source_nf $x_ib_source $y_unit 0 1]
two_net_columns $d vdd gp top [dict create vdd $y_unit gp $y_gp_bar]
gate_bar $d bottom 0 [expr {$ib_source_nf - 1}]
hwire m1 $y_pb_bar [gate $d 0] $x_pb_bar 0.115
vwire m1 [gate $d 0] $y_pb_bar [pad_y $d bottom] 0.115
set x_gp_right [expr {[tcl::mathfunc::max {*}$gp_right] - 0.2}]
via1 $x_gp_right $y_gp_bar h h
hwire m2 $y_gp_bar $x_gp_right [column $d [expr {$ib_source_nf - 1}]]
set x_ib_tap [expr {[column $d $ib_source_nf] + 1.0}]
tap_strip n $x_ib_tap [edge $d bottom] $x_ib_tap [edge $d top]
via1 $x_ib_tap $y_unit

# Compensation wiring: Rz from gp to cz, Cc from cz to vdd
via1 $cap_middle $rz_high h h
hwire m2 $rz_high $cap_middle $spine(gp)
via2 $spine(gp) $rz_high
via1 $cap_middle $rz_low h h
via2 $cap_middle $rz_low
via3 $cap_middle $rz_low
vwire m4 $cap_middle [expr {$cap_top - 1.0}] $rz_low 0.4
hwire m4 $cc_y $cc_strip [expr {$spine(vdd) + 0.3}] 0.4
via3 $spine(vdd) $cc_y

# Cg: its top plate joins Rz's gp end, and its bottom plate runs down to the control's gn track
vwire m4 $cg_middle [expr {$cg_cap_top - 1.0}] $rz_high 0.4
via3 $cg_middle $rz_high
via2 $cg_middle $rz_high
hwire m2 $rz_high $cg_middle $cap_middle
vwire m3 $cg_middle $y_control_gn [expr {$cg_plate_low + 0.5}] 0.4
via2 $cg_middle $y_control_gn
hwire m2 $y_control_gn $cg_middle $x_control_left

# Spines
foreach net {gp gn d2 vdd vss z xo} {
    set ys {}
    foreach {n y} [list gn $y_nunit gn $y_control_gn gp $y_control_gp vss $y_control_vss \
                    gp $y_gp_bar gp $cascode_track(gp) gp $rz_high gp $y_mirror d2 $y_d2_bar \
                    d2 $cascode_track(d2) d2 [expr {$y_mirror + $offset_m}] \
                    vdd $y_vdd_low vdd [expr {$y_mirror - $offset_m}] vdd $cc_y \
                    vss $y_nunit_low vss [expr {$y_tail - $offset_t}] vss $y_ptap_low vss $y_ptap_high \
                    z $y_z_low z $y_z_high xo $y_xo_low xo $y_xo_high] {
        if {$n eq $net} { lappend ys $y }
    }
    vwire m3 $spine($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.2
    label_on $net m3 $spine($net) [tcl::mathfunc::min {*}$ys]
}
label_on gp m3 $spine(gp) $y_mirror

# N-well over the PMOS rows, Mlp and the PMOS switches, with its taps. The middle
# strip stops at the array end, short of Mlp.
set x_well_left [expr {$x_tap_left - 0.6}]
set x_well_right [expr {$x_tap_right + 0.6}]
rect nwell $x_well_left $y_well_low $x_well_right $y_well_high
tap_strip n $x_tap_left $y_tap_low $x_tap_left $y_tap_high
tap_strip n $x_tap_right $y_tap_low $x_tap_right $y_tap_high
tap_strip n $x_tap_left $y_tap_high $x_tap_right $y_tap_high
tap_strip n $x_tap_left $y_tap_mid $x_array_end $y_tap_mid
tap_strip n $x_tap_left $y_tap_low $x_tap_right $y_tap_low 0
tap_strip n $x_tap_left $y_tap_gap $x_array_end $y_tap_gap 0
hwire m2 $y_unit $spine(vdd) [expr {$x_tap_right + 0.3}]
via1 $x_tap_left $y_unit
via1 $x_tap_right $y_unit

# Substrate taps beside the NMOS rows, metal only where they meet the vss spine
tap_strip p $spine(vss) $y_ptap_low [expr {$x_array - 1.0}] $y_ptap_low
tap_strip p [expr {$x_array - 1.5}] $y_ptap_low $x_switch_end $y_ptap_low 0
tap_strip p $spine(vss) $y_ptap_high $x_well_right $y_ptap_high
foreach y [list $y_ptap_low $y_ptap_high] {
    via1 $spine(vss) $y h h
    via2 $spine(vss) $y
}

# Substrate ring around the whole core
units internal
select top cell
lassign [box values] x1 y1 x2 y2
set x1 [expr {$x1 * 0.005 - 1.5}]
set y1 [expr {$y1 * 0.005 - 1.5}]
set x2 [expr {$x2 * 0.005 + 1.5}]
set y2 [expr {$y2 * 0.005 + 1.5}]
tap_strip p $x1 $y1 $x2 $y1
tap_strip p $x1 $y2 $x2 $y2
tap_strip p $x1 $y1 $x1 $y2
tap_strip p $x2 $y1 $x2 $y2
vwire m3 $spine(vss) $y1 $y_nunit_low 0.2
via1 $spine(vss) $y1 h h
via2 $spine(vss) $y1

file mkdir [file dirname $output]
gds write $output
puts "ccii1_core: [format %.2f [expr {$x2 - $x1 + 0.45}]] x [format %.2f [expr {$y2 - $y1 + 0.45}]] um"
quit -noprompt

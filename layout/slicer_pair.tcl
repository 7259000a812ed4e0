# Drawn slicer pair: rise half left of x = 0, fall half mirrored to the right.
# Coordinates are Magic internal units of 5 nm.

snap internal
drc off
load slicer_pair
select top cell

# GRID
# Channel pins sit on a 0.46 um grid. NMOS centres are multiples of six slots and PMOS centres
# are three slots off, so the risers of the two rows never share a column. Each StrongARM is
# symmetric about its own axis, offset from the centre line of the pair.
set slot 92
set pitch [expr {6 * $slot}]
set axis [expr {$pitch * 5 + 3 * $slot}]
set track_pitch 140
set track_width 68

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y {extend v}} {
    if {$extend eq "v"} {set dx 26; set dy 32} else {set dx 32; set dy 26}
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 38}] [expr {$y - 32}] [expr {$x + 38}] [expr {$y + 32}]
    rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc label_on {name layer x y {port ""}} {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $name c $layer
    if {$port ne ""} {port make $port}
}

# DEVICES
# Every device is the kit's generator cell with its own guard ring (substrate or well tap).
# Gate contacts face the channel, except on the input quads, whose gates face the input
# channel below the NMOS row.
proc device {name type w l x gate_side} {
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    if {$gate_side eq "top"} {
        dict set params topc 1
        dict set params botc 0
    } else {
        dict set params topc 0
        dict set params botc 1
    }
    if {$type eq "nfet"} {dict set params viagb 100} else {dict set params viagt 100}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {$x - ($urx - $llx) / 2}] 0
    select clear
    return [expr {($ury - $lly) / 2 - 53}]
}

# Device tables. The StrongARM is drawn symmetric about the axis: each row lists the device
# left of the axis (offset below zero) and its partner, which is placed at the mirrored
# offset with the differential nets swapped. Columns: offset, name, partner, width, net on
# the strip at the lower offset, gate, net on the other strip. Names with % take the half
# (rise or fall), @ its own strobe.
set strongarm_nmos {
    -1380 M4   M5   1.5  %_out_n     %_out_p %_din_side
    -1932 M13  M15  0.5  %_set       %_out_n VSS
    -2484 M1_a M1_b 1.5  VSS         @       %_tail
}
set strongarm_pmos {
     -552 M6   M7   1.5  VDD         %_out_p %_out_n
    -1104 M8   M9   0.5  VDD         @       %_out_n
    -1656 M12  M14  1.68 %_set       %_out_n VDD
    -2208 M10  M11  0.5  VDD         @       %_din_side
}
set pairs {din_side ref_side out_n out_p set reset q q_b nor_q nor_qb}

# Input quad, A B B A between dummies, sharing guard ring bars. A is the din device (M2,
# M32), B the reference device (M3, M33).
set quad {
    -815 D  VSS        VSS  VSS
    -489 A  %_din_side din  %_tail
    -163 B  %_tail     vref %_ref_side
     163 B  %_ref_side vref %_tail
     489 A  %_tail     din  %_din_side
     815 D  VSS        VSS  VSS
}
# Strip offset, riser column and jog height for each strip of the quad
set quad_strips {114 114 410 212 276 410 440 460 410 538 538 410}

# The SR latch, delay pair and retiming latches run outward from the StrongARM: column
# index, name, width, nets as above
set latch_nmos {
    0  M22  0.84 VSS                 %_set               %_q_b
    1  M23  0.84 %_q_b               %_q                 VSS
    2  M19  0.84 VSS                 %_q_b               %_q
    3  M18  0.84 %_q                 %_reset             VSS
}
set latch_pmos {
    0  M20  1.5  VDD                 %_set               %_nor_qb
    1  M21  1.5  %_nor_qb            %_q                 %_q_b
    2  M17  1.5  %_q                 %_q_b               %_nor_q
    3  M16  1.5  %_nor_q             %_reset             VDD
}
set rise_nmos {
    4  M112 0.42 VSS                 rise_q              rise_delay_b
    5  M114 0.42 VSS                 rise_delay_b        rise_q_d
    6  M64  0.65 VSS                 rise_q_d            rise_hold_n
    7  M63  0.65 rise_hold_n         clk_b               rise_hold_b
    8  M69  0.42 rise_hold_b         clk                 rise_keep_n
    9  M70  0.42 rise_keep_n         rise_keep           VSS
    10 M66  0.42 VSS                 rise_hold_b         rise_keep
    11 M72  0.65 VSS                 rise_hold_b         q_r
}
set rise_pmos {
    4  M111 0.84 VDD                 rise_q              rise_delay_b
    5  M113 0.84 VDD                 rise_delay_b        rise_q_d
    6  M61  1    VDD                 rise_q_d            rise_hold_p
    7  M62  1    rise_hold_p         clk                 rise_hold_b
    8  M68  0.42 rise_hold_b         clk_b               rise_keep_p
    9  M67  0.42 rise_keep_p         rise_keep           VDD
    10 M65  0.42 VDD                 rise_hold_b         rise_keep
    11 M71  1.26 VDD                 rise_hold_b         q_r
}
set fall_nmos {
    4  M116 0.42 VSS                 fall_q_b            fall_delay_b
    5  M118 0.42 VSS                 fall_delay_b        fall_q_bd
    6  M84  0.65 VSS                 fall_q_bd           fall_stage_n
    7  M83  0.65 fall_stage_n        clk                 fall_stage
    8  M89  0.42 fall_stage          clk_b               fall_stage_keep_n
    9  M90  0.42 fall_stage_keep_n   fall_stage_keep     VSS
    10 M86  0.42 VSS                 fall_stage          fall_stage_keep
    11 M94  0.65 VSS                 fall_stage          fall_hold_n
    12 M93  0.65 fall_hold_n         clk_b               fall_hold_b
    13 M99  0.42 fall_hold_b         clk                 fall_keep_n
    14 M100 0.42 fall_keep_n         fall_keep           VSS
    15 M96  0.42 VSS                 fall_hold_b         fall_keep
    16 M102 0.65 VSS                 fall_hold_b         q_f
}
set fall_pmos {
    4  M115 0.84 VDD                 fall_q_b            fall_delay_b
    5  M117 0.84 VDD                 fall_delay_b        fall_q_bd
    6  M81  1    VDD                 fall_q_bd           fall_stage_p
    7  M82  1    fall_stage_p        clk_b               fall_stage
    8  M88  0.42 fall_stage          clk                 fall_stage_keep_p
    9  M87  0.42 fall_stage_keep_p   fall_stage_keep     VDD
    10 M85  0.42 VDD                 fall_stage          fall_stage_keep
    11 M91  1    VDD                 fall_stage          fall_hold_p
    12 M92  1    fall_hold_p         clk                 fall_hold_b
    13 M98  0.42 fall_hold_b         clk_b               fall_keep_p
    14 M97  0.42 fall_keep_p         fall_keep           VDD
    15 M95  0.42 VDD                 fall_hold_b         fall_keep
    16 M101 1.26 VDD                 fall_hold_b         q_f
}
set outer_nmos [expr {2484 + $pitch}]
set strap_y_nmos 298
set outer_pmos [expr {2208 + $pitch}]

proc swap {net} {
    global pairs
    foreach {a b} $pairs {
        if {$net eq "%_$a"} {return %_$b}
        if {$net eq "%_$b"} {return %_$a}
    }
    return $net
}

# Left devices and their mirrored partners
proc mirrored {table} {
    set entries {}
    foreach {offset name partner w low gate high} $table {
        lappend entries $offset $name $w $low $gate $high
        lappend entries [expr {-$offset}] $partner $w [swap $high] [swap $gate] [swap $low]
    }
    return $entries
}

proc net_name {net half} {
    set strobe [expr {$half eq "rise" ? "clk" : "clk_b"}]
    set net [string map [list % $half @ $strobe] $net]
    if {$net eq "vref"} {set net [expr {$half eq "rise" ? "vref_r" : "vref_f"}]}
    return $net
}

# The fall half carries the rise half's StrongARM and latch names plus 30
proc device_name {name half} {
    if {$half eq "fall" && [regexp {^M(\d+)(.*)$} $name -> number rest] && $number < 30} {
        return M[expr {$number + 30}]$rest
    }
    return $name
}

proc base_name {name} {
    if {[regexp {^M(\d+)(.*)$} $name -> number rest] && $number >= 30 && $number < 60} {
        return M[expr {$number - 30}]$rest
    }
    return $name
}

proc xpos {side offset} {
    global axis
    return [expr {$side * ($axis + $offset)}]
}

# Pins: half, net, offset of the riser column, y where the riser starts, row
set pins {}
set nmos_tops {}
set nmos_reach {-1 0 1 0}
set pmos {}

foreach {half side} {rise -1 fall 1} {

    # Input quad
    foreach {offset role low gate high} $quad {
        set x [xpos $side $offset]
        set suffix [expr {$offset < 0 ? "a" : "b"}]
        switch $role {
            A {set name [device_name M2_$suffix $half]}
            B {set name [device_name M3_$suffix $half]}
            D {set name ${half}_dummy_$suffix}
        }
        set height [device $name nfet 2 0.2 $x bottom]
        lappend nmos_tops [expr {2 * $height + 106}]
        if {$role eq "D"} {
            # Dummy: gate, source and drain strapped to the VSS bar
            rect metal1 [expr {$x - 72}] 70 [expr {$x + 72}] 212
            continue
        }
        foreach net [list $low $high] strip [list [expr {$offset - 49}] [expr {$offset + 49}]] {
            set index [lsearch $quad_strips [expr {abs($strip)}]]
            set sign [expr {$strip < 0 ? -1 : 1}]
            set column [expr {$sign * [lindex $quad_strips [expr {$index + 1}]]}]
            set jog_y [lindex $quad_strips [expr {$index + 2}]]
            via1 [xpos $side $strip] $jog_y
            hwire metal2 [xpos $side $strip] [xpos $side $column] $jog_y 64
            lappend pins $half [net_name $net $half] $column $jog_y nmos
        }
        via1 $x 155 h
        lappend pins $half [net_name $gate $half] $offset 155 input
    }

    # NMOS row
    set entries [mirrored $strongarm_nmos]
    foreach {index name w low gate high} [concat $latch_nmos [set ${half}_nmos]] {
        lappend entries [expr {$outer_nmos + $index * $pitch}] $name $w $low $gate $high
    }
    foreach {offset name w low gate high} $entries {
        set x [xpos $side $offset]
        set height [device [device_name $name $half] nfet $w 0.15 $x top]
        lappend nmos_tops [expr {2 * $height + 106}]
        dict set nmos_reach $side [expr {max([dict get $nmos_reach $side], abs($x) + 211)}]
        set strip_mid [expr {148 + round($w * 100)}]
        foreach net [list $low $high] sign {-1 1} {
            set net [net_name $net $half]
            set strip_x [xpos $side [expr {$offset + $sign * 44}]]
            if {$net eq "VSS"} {
                rect metal1 [expr {$strip_x - 23}] 70 [expr {$strip_x + 23}] 150
            } elseif {[base_name $name] in {M4 M5} && [string match *_out_* $net]} {
                # Output drain strapped to the gate of the SR latch's inverter beyond it, which
                # takes the riser, away from the riser of this device's own gate
                set column [expr {$offset + $sign * $pitch}]
                set inverter_x [xpos $side $column]
                via1 $strip_x $strip_mid
                hwire metal2 $strip_x [expr {$inverter_x + ($inverter_x > $strip_x ? 26 : -26)}] $strip_mid 52
                lappend pins $half $net $column $strip_mid nmos
            } else {
                set column [expr {$offset + $sign * 2 * $slot}]
                set column_x [xpos $side $column]
                via1 $strip_x $strip_mid
                hwire metal2 $strip_x [expr {$column_x + ($column_x > $strip_x ? 14 : -14)}] $strip_mid 52
                lappend pins $half $net $column $strip_mid nmos
            }
        }
        set gate_y [expr {2 * $height - 49}]
        via1 $x $gate_y h
        if {[base_name $name] in {M13 M15}} {
            vwire metal2 $x $gate_y $strap_y_nmos 52
        } else {
            lappend pins $half [net_name $gate $half] $offset $gate_y nmos
        }
    }

    # PMOS row, generated now and moved up once the channel height is known. M24 sits on
    # the axis with M25 under it.
    set entries [concat [mirrored $strongarm_pmos] {0 M24 0.5 %_out_n @ %_out_p 0 M25 0.42 %_din_side @ %_ref_side}]
    foreach {index name w low gate high} [concat $latch_pmos [set ${half}_pmos]] {
        lappend entries [expr {$outer_pmos + $index * $pitch}] $name $w $low $gate $high
    }
    foreach {offset name w low gate high} $entries {
        set x [xpos $side $offset]
        set height [device [device_name $name $half] pfet $w 0.15 $x bottom]
        lappend pmos $half $side [device_name $name $half] $offset $w $height \
            [net_name $low $half] [net_name $gate $half] [net_name $high $half]
    }
}

# PMOS PLACEMENT
# The StrongARM's PMOS sit above its output pair; the rest of the row steps down to the
# strobe tracks.
set core_pmos_reach 2208
set core_height 0
set outer_height 0
set stack_height 0
foreach {half side name offset w height low gate high} $pmos {
    set box_height [expr {2 * $height + 106}]
    if {$offset == 0} {
        set stack_height [expr {$stack_height + $box_height}]
    } elseif {abs($offset) <= $core_pmos_reach} {
        set core_height [expr {max($core_height, $box_height)}]
    } else {
        set outer_height [expr {max($outer_height, $box_height)}]
    }
}
set core_height [expr {max($core_height, $stack_height / 2)}]

# The output drains of M8, M6 and M24 share one strap in the PMOS row and one riser
proc strapped {name net} {
    return [expr {[base_name $name] in {M8 M9 M24} && [string match *_out_* $net]}]
}
# Pin columns of the PMOS row are known before its height, so tracks come first
foreach {half side name offset w height low gate high} $pmos {
    foreach net [list $low $high] sign {-1 1} {
        if {$net ne "VDD" && ![strapped $name $net]} {
            lappend pins $half $net [expr {$offset + $sign * 2 * $slot}] pending pmos
        }
    }
    if {![string match *M25 $name] && ![string match *M55 $name]} {
        lappend pins $half $gate $offset pending pmos
    }
}

# CHANNEL TRACKS
# Tracks are assigned on the offset from the axis, the same for both halves, so the halves
# are mirror images. Within the StrongARM the tracks are fixed: a differential pair shares
# two tracks and swaps between them on the axis, so that each net has the mirror image of
# the other's wiring, and every track beside a pair carries its mirror partner, a net
# symmetric about the axis, or nothing.
set offsets_of [dict create]
foreach {half net offset y row} $pins {
    if {$row eq "input" || $net in {clk clk_b VDD VSS}} continue
    set suffix [expr {$net in {q_r q_f} ? $net : [string range $net 5 end]}]
    dict lappend offsets_of $half,$suffix $offset
}

proc reach {half nets sign} {
    global offsets_of
    set far 0
    foreach net $nets {
        foreach offset [dict get $offsets_of $half,$net] {
            if {$offset * $sign > 0} {set far [expr {max($far, abs($offset))}]}
        }
    }
    return $far
}

# A crossing pair: the first net runs on the lower track left of the axis and climbs to the
# upper track on metal2; the second bridges it on metal4. Within limit of the axis each
# track is cut symmetric; beyond it a net runs on to its own far pins.
proc cross {half lower upper first second {limit 1000000}} {
    global segments track_of
    set first_left [expr {[reach $half $first -1] + 40}]
    set first_right [expr {[reach $half $first 1] + 40}]
    set second_left [expr {[reach $half $second -1] + 40}]
    set second_right [expr {[reach $half $second 1] + 40}]
    set lower_left [expr {max($first_left, min($second_right, $limit))}]
    set lower_right [expr {max($second_right, min($first_left, $limit))}]
    set upper_left [expr {max($second_left, min($first_right, $limit))}]
    set upper_right [expr {max($first_right, min($second_left, $limit))}]
    dict set track_of $half,$first [list $lower $upper]
    dict set track_of $half,$second [list $upper $lower]
    lappend segments $half $first $lower -$lower_left 0
    lappend segments $half $first $upper 0 $upper_right
    lappend segments $half $second $upper -$upper_left -102
    lappend segments $half $second $lower 102 $lower_right
    lappend segments $half crossing $lower $upper 0
    return [list [expr {max($lower_left, $lower_right)}] [expr {max($upper_left, $upper_right)}]]
}

set fixed {0 tail}
set segments {}
set track_of [dict create]
set track_count 7
foreach half {rise fall} {
    set used [dict create]
    lassign [cross $half 1 2 ref_side din_side] lower_reach upper_reach
    dict lappend used 1 [list -$lower_reach $lower_reach]
    dict lappend used 2 [list -$upper_reach $upper_reach]
    set core_reach [expr {[reach rise {out_n out_p} 1] + 40}]
    dict lappend used 3 [list -$core_reach $core_reach]
    dict lappend used 6 [list -$core_reach $core_reach]

    # set and reset cross the StrongARM to the SR latch beyond it
    lassign [cross $half 4 5 set reset $core_reach] lower_reach upper_reach
    dict lappend used 4 [list -$lower_reach $lower_reach]
    dict lappend used 5 [list -$upper_reach $upper_reach]
    foreach {track net} $fixed {
        set offsets [dict get $offsets_of $half,$net]
        set low [expr {[tcl::mathfunc::min {*}$offsets] - 40}]
        set high [expr {[tcl::mathfunc::max {*}$offsets] + 40}]
        if {$net eq "tail"} {
            set high [expr {max(-$low, $high)}]
            set low -$high
        }
        dict lappend used $track [list $low $high]
        dict set track_of $half,$net [list $track $track]
        lappend segments $half $net $track $low $high
    }

    # Left-edge fill for the rest, ties broken on the name for the same order on both sides
    set spans {}
    dict for {key offsets} $offsets_of {
        lassign [split $key ,] key_half net
        if {$key_half ne $half || [dict exists $track_of $half,$net] || $net in {out_n out_p}} continue
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$offsets] - 40}] [expr {[tcl::mathfunc::max {*}$offsets] + 40}]]
    }
    foreach span [lsort -integer -index 1 [lsort -index 0 $spans]] {
        lassign $span net low high
        for {set track 0} {1} {incr track} {
            set clear 1
            foreach interval [expr {[dict exists $used $track] ? [dict get $used $track] : {}}] {
                lassign $interval used_low used_high
                if {$low - $used_high < 60 && $used_low - $high < 60} {
                    set clear 0
                    break
                }
            }
            if {$clear} break
        }
        dict lappend used $track [list $low $high]
        dict set track_of $half,$net [list $track $track]
        lappend segments $half $net $track $low $high
        set track_count [expr {max($track_count, $track + 1)}]
    }
}

set track_base [expr {[tcl::mathfunc::max {*}$nmos_tops] + 150}]
proc track_y {track} {
    global track_base track_pitch
    return [expr {$track_base + $track * $track_pitch}]
}
set strobe_low [track_y $track_count]
set strobe_high [track_y [expr {$track_count + 1}]]

# The output pair runs above the strobes, next to the PMOS row that holds three of its five
# risers, with two empty tracks between its two tracks
set out_lower [expr {$track_count + 3}]
set out_upper [expr {$track_count + 6}]
foreach half {rise fall} {
    cross $half $out_lower $out_upper out_n out_p
}

proc pin_track {half net offset} {
    global track_of strobe_low strobe_high
    if {$net in {clk clk_b}} {
        # Each StrongARM takes its own strobe from the upper track, so the strobe nets are
        # mirror images of each other
        if {($net eq "clk") == ($half eq "rise")} {return $strobe_high}
        return $strobe_low
    }
    set suffix [expr {$net in {q_r q_f} ? $net : [string range $net 5 end]}]
    lassign [dict get $track_of $half,$suffix] left right
    return [track_y [expr {$offset < 0 ? $left : $right}]]
}

# PMOS ROW
set row_top [expr {[track_y $out_upper] + 34 + 150 + $core_height}]
set outer_top [expr {$strobe_high + 34 + 150 + $outer_height}]
set pmos_reach {-1 0 1 0}
set stack_top [dict create]
set axis_gate [dict create]
set strap_y [expr {$row_top - 180}]
set placed {}
foreach {half side name offset w height low gate high} $pmos {
    set x [xpos $side $offset]
    set box_height [expr {2 * $height + 106}]
    set top [expr {abs($offset) <= $core_pmos_reach ? $row_top : $outer_top}]
    if {[string match *M25 $name] || [string match *M55 $name]} {
        set top [dict get $stack_top $half]
    }
    dict set stack_top $half [expr {$top - $box_height}]
    select cell $name
    move to [expr {$x - 211}] [expr {$top - $box_height}]
    select clear
    dict set pmos_reach $side [expr {max([dict get $pmos_reach $side], abs($x) + 211)}]
    set strip_mid [expr {$top - 148 - round($w * 100)}]
    set gate_y [expr {$top - 2 * $height + 50}]
    set stacked [expr {[string match *M25 $name] || [string match *M55 $name]}]
    foreach net [list $low $high] sign {-1 1} {
        set strip_x [xpos $side [expr {$offset + $sign * 44}]]
        set column [expr {$offset + $sign * 2 * $slot}]
        set column_x [xpos $side $column]
        if {$net eq "VDD"} {
            rect metal1 [expr {$strip_x - 23}] [expr {$top - 150}] [expr {$strip_x + 23}] [expr {$top - 70}]
        } elseif {[strapped $name $net]} {
            via1 $strip_x $strap_y
        } elseif {[base_name $name] in {M6 M7} && [string match *_out_* $net]} {
            via1 $strip_x $strap_y
            # The strap's riser drops beside M8, clear of this device's own gate riser
            lappend placed $half $net [expr {$offset - $sign * 4 * $slot}] $strap_y pmos
        } elseif {$stacked} {
            # Vias clear of the strobe riser that passes down the axis
            set via_x [xpos $side [expr {$offset + $sign * 120}]]
            hwire metal1 $strip_x [expr {$via_x + ($via_x > $strip_x ? 32 : -32)}] $strip_mid 52
            via1 $via_x $strip_mid h
            hwire metal2 $via_x [expr {$column_x + ($column_x > $via_x ? 14 : -14)}] $strip_mid 52
            lappend placed $half $net $column $strip_mid pmos
        } else {
            via1 $strip_x $strip_mid
            hwire metal2 $strip_x [expr {$column_x + ($column_x > $strip_x ? 14 : -14)}] $strip_mid 52
            lappend placed $half $net $column $strip_mid pmos
        }
    }
    via1 $x $gate_y h
    if {[string match *M24 $name] || [string match *M54 $name]} {
        dict set axis_gate $half $gate_y
    } elseif {!$stacked} {
        lappend placed $half $gate $offset $gate_y pmos
    }
}

foreach side {-1 1} {
    foreach sign {-1 1} {
        hwire metal2 [xpos $side [expr {$sign * 18}]] [xpos $side [expr {$sign * 1086}]] $strap_y 28
    }
}

# The strobe of M24 and M25 leaves the axis above the output pair and comes down on both
# sides of it, clear of the pair's crossing
set tee_y [expr {[track_y $out_upper] + $track_pitch}]
foreach {half side} {rise -1 fall 1} {
    set strobe [expr {$half eq "rise" ? "clk" : "clk_b"}]
    vwire metal2 [xpos $side 0] [dict get $axis_gate $half] $tee_y 28
    via2 [xpos $side 0] $tee_y
    via3 [xpos $side 0] $tee_y
    rect metal3 [expr {[xpos $side 0] - 70}] [expr {$tee_y - 35}] [expr {[xpos $side 0] + 70}] [expr {$tee_y + 35}]
    hwire metal4 [xpos $side -736] [xpos $side 736] $tee_y 80
    foreach offset {-736 736} {
        via3 [xpos $side $offset] $tee_y
        via2 [xpos $side $offset] $tee_y
        rect metal3 [expr {[xpos $side $offset] - 70}] [expr {$tee_y - 35}] [expr {[xpos $side $offset] + 70}] [expr {$tee_y + 35}]
        lappend placed $half $strobe $offset $tee_y pmos
    }
}
set pins [concat [lmap {half net offset y row} $pins {
    if {$row eq "pmos"} continue
    list $half $net $offset $y $row
}] [list $placed]]
set pins [concat {*}$pins]

# WELLS AND RAILS
# Each half has the StrongARM's well and rail, a step at its outer side, then the outer well
# and rail.
foreach side {-1 1} {
    set core_inner [xpos $side [expr {-$core_pmos_reach - 211}]]
    set step [xpos $side [expr {$core_pmos_reach + 276}]]
    set outer_end [expr {$side * [dict get $pmos_reach $side]}]
    rect nwell $core_inner [expr {$row_top - $core_height}] [xpos $side [expr {$core_pmos_reach + 400}]] $row_top
    rect nwell [xpos $side [expr {$core_pmos_reach + 152}]] [expr {$outer_top - $outer_height}] $outer_end $outer_top
    rect nwell [xpos $side [expr {$core_pmos_reach + 152}]] [expr {$outer_top - $outer_height}] [xpos $side [expr {$core_pmos_reach + 400}]] $row_top
    rect metal1 0 [expr {$row_top - 76}] [expr {$step + 60 * $side}] [expr {$row_top + 60}]
    rect metal1 [expr {$step - 60 * $side}] [expr {$outer_top - 76}] $outer_end [expr {$outer_top + 60}]
    vwire metal1 $step [expr {$outer_top - 76}] [expr {$row_top + 60}] 120
}
rect metal1 [expr {-[dict get $nmos_reach -1]}] -60 [dict get $nmos_reach 1] 76

# RISERS
# Neighbouring strips of one net on one row share a riser: their jogs are joined on metal2.
set kept {}
set jogs [dict create]
foreach {half net offset y row} $pins {
    if {$row in {nmos pmos} && $net ni {clk clk_b}} {
        set key $half,$net,$row,$y
        set joined 0
        foreach other [expr {[dict exists $jogs $key] ? [dict get $jogs $key] : {}}] {
            if {abs($other - $offset) == 2 * $slot} {
                set side [expr {$half eq "rise" ? -1 : 1}]
                hwire metal2 [xpos $side $other] [xpos $side $offset] $y 52
                set joined 1
            }
        }
        if {$joined} continue
        dict lappend jogs $key $offset
    }
    lappend kept $half $net $offset $y $row
}
set pins $kept

# A riser that lands next to another via of its own net joins that via on metal2, to keep
# the via spacing.
set strobe_x 0
set landed [dict create]
foreach {half net offset y row} $pins {
    if {$row eq "input"} continue
    set side [expr {$half eq "rise" ? -1 : 1}]
    set x [xpos $side $offset]
    set track [pin_track $half $net $offset]
    vwire metal2 $x $y $track 28
    set near ""
    foreach other [expr {[dict exists $landed $net,$track] ? [dict get $landed $net,$track] : {}}] {
        if {abs($other - $x) < 100} {set near $other}
    }
    if {$near ne ""} {
        hwire metal2 $x $near $track 56
    } else {
        via2 $x $track
        dict lappend landed $net,$track $x
    }
    if {$net in {clk clk_b}} {set strobe_x [expr {max($strobe_x, abs($x))}]}
}

# Signal tracks and the crossings on the axis: the first net of a pair climbs on metal2,
# the second bridges it on metal4
foreach {half net track low high} $segments {
    set side [expr {$half eq "rise" ? -1 : 1}]
    if {$net eq "crossing"} {
        set lower $track
        set upper $low
        vwire metal2 [xpos $side 0] [track_y $lower] [track_y $upper] 28
        via2 [xpos $side 0] [track_y $lower]
        via2 [xpos $side 0] [track_y $upper]
        via3 [xpos $side -140] [track_y $upper]
        hwire metal4 [xpos $side -180] [xpos $side 180] [track_y $upper] 80
        vwire metal4 [xpos $side 140] [track_y $lower] [track_y $upper] 80
        via3 [xpos $side 140] [track_y $lower]
        continue
    }
    hwire metal3 [xpos $side $low] [xpos $side $high] [track_y $track] $track_width
}

# Strobe tracks and their crossing on the centre line: clk over a metal4 bridge, clk_b under a
# metal2 one of the same length
set strobe_x [expr {$strobe_x + 40}]
set cross 200
hwire metal3 -$strobe_x [expr {-$cross + 38}] $strobe_high $track_width
via3 -$cross $strobe_high
hwire metal4 [expr {-$cross - 40}] [expr {$cross + 40}] $strobe_high 80
vwire metal4 $cross $strobe_low $strobe_high 80
via3 $cross $strobe_low
hwire metal3 [expr {$cross - 38}] $strobe_x $strobe_low $track_width
hwire metal3 [expr {$cross - 40}] $strobe_x $strobe_high $track_width
via2 $cross $strobe_high
hwire metal2 -$cross $cross $strobe_high 56
vwire metal2 -$cross $strobe_low $strobe_high 56
via2 -$cross $strobe_low
hwire metal3 -$strobe_x [expr {-$cross + 40}] $strobe_low $track_width

# INPUT CHANNEL
# din and each Vref run between VSS shields below the NMOS row, away from every strobe wire.
set din_y -340
set vref_y -620
set input_shield_x [expr {$axis + 1100}]
foreach y {-200 -480 -760} {
    hwire metal3 -$input_shield_x $input_shield_x $y $track_width
}
foreach x [list -$input_shield_x $input_shield_x] {
    vwire metal3 $x -794 -166 $track_width
    via2 $x -200
    vwire metal2 $x -200 0 28
    via1 $x 0
}
foreach {half net offset y row} $pins {
    if {$row ne "input"} continue
    set x [xpos [expr {$half eq "rise" ? -1 : 1}] $offset]
    set track [expr {$net eq "din" ? $din_y : $vref_y}]
    vwire metal2 $x $y $track 28
    via2 $x $track
}
set din_reach [expr {$axis + 489 + 40}]
hwire metal3 -$din_reach $din_reach $din_y $track_width
foreach side {-1 1} {
    hwire metal3 [xpos $side -203] [xpos $side 203] $vref_y $track_width
}

# LABELS
proc segment_of {half net} {
    global segments
    foreach {segment_half segment_net track low high} $segments {
        if {$segment_half eq $half && $segment_net eq $net} {return [list $track $low $high]}
    }
    error "no track for $half $net"
}
set q_r [segment_of rise q_r]
set q_f [segment_of fall q_f]
set order 1
foreach {net layer x y} [list \
        din metal3 0 $din_y \
        vref_r metal3 [xpos -1 0] $vref_y \
        vref_f metal3 [xpos 1 0] $vref_y \
        clk metal3 [expr {-$strobe_x + 60}] $strobe_high \
        clk_b metal3 [expr {$strobe_x - 60}] $strobe_high \
        q_r metal3 [xpos -1 [expr {[lindex $q_r 2] - 20}]] [track_y [lindex $q_r 0]] \
        q_f metal3 [xpos 1 [expr {[lindex $q_f 2] - 20}]] [track_y [lindex $q_f 0]] \
        VDD metal1 [xpos 1 0] $row_top \
        VSS metal1 0 0] {
    label_on $net $layer $x $y $order
    incr order
}
foreach {half net} {rise q fall q rise q_d fall q_bd} {
    lassign [segment_of $half $net] track low high
    label_on ${half}_$net metal3 [xpos [expr {$half eq "rise" ? -1 : 1}] [expr {$high - 20}]] [track_y $track]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/slicer_pair.gds
puts "slicer_pair: [expr {[llength $pins] / 5}] pins, $track_count tracks, rows $row_top high"
quit -noprompt

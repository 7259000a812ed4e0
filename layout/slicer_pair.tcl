# Drawn slicer pair: rise half left of x = 0, fall half mirrored to the right.
# Coordinates are Magic internal units of 5 nm.

snap internal
drc off
load slicer_pair
select top cell

# GRID
# Channel pins sit on a 0.46 um grid. NMOS centres are multiples of six slots and PMOS centres
# are three slots off, so the pins of the two rows interleave and no two risers share a column.
set slot 92
set pitch [expr {6 * $slot}]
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
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    set width [expr {$urx - $llx}]
    set height [expr {$ury - $lly}]
    move to [expr {$x - $width / 2}] 0
    select clear
    return [expr {$height / 2 - 53}]
}

proc move_device {name llx lly} {
    select cell $name
    move to $llx $lly
    select clear
}

# Device rows: slot, name, width, inner net, gate net, outer net. Inner is the diffusion
# strip nearer the centre line. Names with % take the half (rise or fall), @ its own strobe.
set common_nmos {
    4  M1  3    %_tail      @       VSS
    5  M4  1.5  %_din_side  %_out_p %_out_n
    6  M5  1.5  %_ref_side  %_out_n %_out_p
    7  M13 0.5  %_set       %_out_n VSS
    8  M15 0.5  %_reset     %_out_p VSS
    9  M18 0.84 VSS         %_reset %_q
    10 M19 0.84 %_q         %_q_b   VSS
    11 M22 0.84 VSS         %_set   %_q_b
    12 M23 0.84 %_q_b       %_q     VSS
}
set common_pmos {
    3  M10 0.5  VDD         @       %_din_side
    4  M25 0.42 %_din_side  @       %_ref_side
    5  M11 0.5  %_ref_side  @       VDD
    6  M8  0.5  VDD         @       %_out_n
    7  M6  1.5  %_out_n     %_out_p VDD
    8  M24 0.5  %_out_n     @       %_out_p
    9  M7  1.5  VDD         %_out_n %_out_p
    10 M9  0.5  %_out_p     @       VDD
    11 M12 1.68 VDD         %_out_n %_set
    12 M14 1.68 %_reset     %_out_p VDD
    13 M16 1.5  VDD         %_reset %_nor_q
    14 M17 1.5  %_nor_q     %_q_b   %_q
    15 M20 1.5  VDD         %_set   %_nor_qb
    16 M21 1.5  %_nor_qb    %_q     %_q_b
}
set rise_nmos {
    13 M112 0.42 VSS          rise_q       rise_delay_b
    14 M114 0.42 VSS          rise_delay_b rise_q_d
    15 M64  0.65 VSS          rise_q_d     rise_hold_n
    16 M63  0.65 rise_hold_n  clk_b        rise_hold_b
    17 M69  0.42 rise_hold_b  clk          rise_keep_n
    18 M70  0.42 rise_keep_n  rise_keep    VSS
    19 M66  0.42 VSS          rise_hold_b  rise_keep
    20 M72  0.65 VSS          rise_hold_b  q_r
}
set rise_pmos {
    17 M111 0.84 VDD          rise_q       rise_delay_b
    18 M113 0.84 VDD          rise_delay_b rise_q_d
    19 M61  1    VDD          rise_q_d     rise_hold_p
    20 M62  1    rise_hold_p  clk          rise_hold_b
    21 M68  0.42 rise_hold_b  clk_b        rise_keep_p
    22 M67  0.42 rise_keep_p  rise_keep    VDD
    23 M65  0.42 VDD          rise_hold_b  rise_keep
    24 M71  1.26 VDD          rise_hold_b  q_r
}
set fall_nmos {
    13 M116 0.42 VSS                 fall_q_b            fall_delay_b
    14 M118 0.42 VSS                 fall_delay_b        fall_q_bd
    15 M84  0.65 VSS                 fall_q_bd           fall_stage_n
    16 M83  0.65 fall_stage_n        clk                 fall_stage
    17 M89  0.42 fall_stage          clk_b               fall_stage_keep_n
    18 M90  0.42 fall_stage_keep_n   fall_stage_keep     VSS
    19 M86  0.42 VSS                 fall_stage          fall_stage_keep
    20 M94  0.65 VSS                 fall_stage          fall_hold_n
    21 M93  0.65 fall_hold_n         clk_b               fall_hold_b
    22 M99  0.42 fall_hold_b         clk                 fall_keep_n
    23 M100 0.42 fall_keep_n         fall_keep           VSS
    24 M96  0.42 VSS                 fall_hold_b         fall_keep
    25 M102 0.65 VSS                 fall_hold_b         q_f
}
set fall_pmos {
    17 M115 0.84 VDD                 fall_q_b            fall_delay_b
    18 M117 0.84 VDD                 fall_delay_b        fall_q_bd
    19 M81  1    VDD                 fall_q_bd           fall_stage_p
    20 M82  1    fall_stage_p        clk_b               fall_stage
    21 M88  0.42 fall_stage          clk                 fall_stage_keep_p
    22 M87  0.42 fall_stage_keep_p   fall_stage_keep     VDD
    23 M85  0.42 VDD                 fall_stage          fall_stage_keep
    24 M91  1    VDD                 fall_stage          fall_hold_p
    25 M92  1    fall_hold_p         clk                 fall_hold_b
    26 M98  0.42 fall_hold_b         clk_b               fall_keep_p
    27 M97  0.42 fall_keep_p         fall_keep           VDD
    28 M95  0.42 VDD                 fall_hold_b         fall_keep
    29 M101 1.26 VDD                 fall_hold_b         q_f
}

# Input quad of each half, centre outward: dummy, A, B, B, A, dummy. A is the din device
# (M2, M32), B the reference device (M3, M33). The two quads abut on the centre line and
# share the guard ring bar there.
set quad_pitch 326
set quad {
    0 D  VSS        VSS  VSS
    1 A  %_din_side din  %_tail
    2 B  %_tail     vref %_ref_side
    3 B  %_ref_side vref %_tail
    4 A  %_tail     din  %_din_side
    5 D  VSS        VSS  VSS
}

proc net_name {net half} {
    set strobe [expr {$half eq "rise" ? "clk" : "clk_b"}]
    set net [string map [list % $half @ $strobe] $net]
    if {$net eq "vref"} {set net [expr {$half eq "rise" ? "vref_r" : "vref_f"}]}
    return $net
}

# Pins: net, x, y where the riser starts, row
set pins {}
set nmos {}
set pmos {}

foreach {half side dummy_index} {rise -1 0 fall 1 0} {
    set m_offset [expr {$half eq "rise" ? 0 : 30}]

    # Input quad
    set quad_names {}
    foreach {index role inner gate outer} $quad {
        set x [expr {$side * (163 + $index * $quad_pitch)}]
        switch $role {
            A {set name M[expr {2 + $m_offset}]_[expr {$index == 1 ? "a" : "b"}]}
            B {set name M[expr {3 + $m_offset}]_[expr {$index == 2 ? "a" : "b"}]}
            D {set name ${half}_dummy_$index}
        }
        set height [device $name nfet 2 0.2 $x bottom]
        set inner_x [expr {$x - $side * 49}]
        set outer_x [expr {$x + $side * 49}]
        if {$role eq "D"} {
            # Dummy: gate, source and drain strapped to the VSS bar
            rect metal1 [expr {$x - 72}] 70 [expr {$x + 72}] 212
            continue
        }
        lappend pins [net_name $inner $half] $inner_x 410 quad
        lappend pins [net_name $outer $half] $outer_x 410 quad
        lappend pins [net_name $gate $half] $x 155 input
        via1 $inner_x 410
        via1 $outer_x 410
        via1 $x 155 h
        lappend nmos $name $height
    }

    # NMOS row
    foreach {k name w inner gate outer} [concat $common_nmos [set ${half}_nmos]] {
        if {$half eq "fall" && [string is integer [string range $name 1 end]] && [string range $name 1 end] < 30} {
            set name M[expr {[string range $name 1 end] + 30}]
        }
        set x [expr {$side * $k * $pitch}]
        set height [device $name nfet $w 0.15 $x top]
        set strip_mid [expr {148 + round($w * 100)}]
        foreach net [list $inner $outer] sign [list -1 1] {
            set net [net_name $net $half]
            set strip_x [expr {$x + $sign * $side * 44}]
            if {$net eq "VSS"} {
                rect metal1 [expr {$strip_x - 23}] 70 [expr {$strip_x + 23}] 150
            } else {
                set pin_x [expr {$x + $sign * $side * 2 * $slot}]
                via1 $strip_x $strip_mid
                rect metal2 $strip_x [expr {$strip_mid - 26}] [expr {$pin_x + ($pin_x > $strip_x ? 14 : -14)}] [expr {$strip_mid + 26}]
                lappend pins $net $pin_x $strip_mid nmos
            }
        }
        set gate_y [expr {2 * $height - 49}]
        via1 $x $gate_y h
        lappend pins [net_name $gate $half] $x $gate_y nmos
        lappend nmos $name $height
    }

    # PMOS row, placed at y = 0 until the channel height is known
    foreach {k name w inner gate outer} [concat $common_pmos [set ${half}_pmos]] {
        if {$half eq "fall" && [string is integer [string range $name 1 end]] && [string range $name 1 end] < 30} {
            set name M[expr {[string range $name 1 end] + 30}]
        }
        set x [expr {$side * ($k * $pitch + 3 * $slot)}]
        set height [device $name pfet $w 0.15 $x bottom]
        lappend pmos $name $x $w $height [net_name $inner $half] [net_name $gate $half] [net_name $outer $half] $side
    }
}

# CHANNEL TRACKS
# Left-edge assignment on metal3, one net a segment. The strobes keep the two top tracks.
set ymax_nmos 0
foreach {name height} $nmos {
    set ymax_nmos [expr {max($ymax_nmos, 2 * $height + 106)}]
}
set pin_x_of [dict create]
foreach {name x w height inner gate outer side} $pmos {
    foreach net [list $inner $outer] sign [list -1 1] {
        if {$net ne "VDD"} {dict lappend pin_x_of $net [expr {$x + $sign * $side * 2 * $slot}]}
    }
    dict lappend pin_x_of $gate $x
}
foreach {net x y row} $pins {
    if {$row ne "input"} {dict lappend pin_x_of $net $x}
}

set spans {}
dict for {net xs} $pin_x_of {
    if {$net in {clk clk_b}} continue
    lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set spans [lsort -integer -index 1 $spans]
set track_end {}
set track_of [dict create]
set span_of [dict create]
foreach span $spans {
    lassign $span net left right
    set chosen -1
    for {set t 0} {$t < [llength $track_end]} {incr t} {
        if {$left - [lindex $track_end $t] >= $track_pitch} {
            set chosen $t
            break
        }
    }
    if {$chosen < 0} {
        set chosen [llength $track_end]
        lappend track_end $right
    } else {
        lset track_end $chosen $right
    }
    dict set track_of $net $chosen
    dict set span_of $net [list $left $right]
}
set track_count [llength $track_end]
set track_base [expr {$ymax_nmos + 150}]
proc track_y {t} {
    global track_base track_pitch
    return [expr {$track_base + $t * $track_pitch}]
}
set strobe_low [track_y $track_count]
set strobe_high [track_y [expr {$track_count + 1}]]

# Strobe tracks: each StrongARM takes its own strobe from the upper track, so the two are
# mirror images; the strobes swap tracks at the centre line, clk over a metal4 bridge and
# clk_b under a metal2 one of the same length.
proc strobe_track {net x} {
    global strobe_low strobe_high
    if {($net eq "clk") == ($x < 0)} {return $strobe_high}
    return $strobe_low
}

# PMOS ROW
set pmos_height 0
foreach {name x w height inner gate outer side} $pmos {
    set pmos_height [expr {max($pmos_height, 2 * $height + 106)}]
}
set row_top [expr {$strobe_high + 34 + 150 + $pmos_height}]
set pmos_left 0
set pmos_right 0
set pmos_bottom $row_top
foreach {name x w height inner gate outer side} $pmos {
    set box_height [expr {2 * $height + 106}]
    move_device $name [expr {$x - 211}] [expr {$row_top - $box_height}]
    set pmos_left [expr {min($pmos_left, $x - 211)}]
    set pmos_right [expr {max($pmos_right, $x + 211)}]
    set pmos_bottom [expr {min($pmos_bottom, $row_top - $box_height)}]
    set strip_mid [expr {$row_top - 148 - round($w * 100)}]
    foreach net [list $inner $outer] sign [list -1 1] {
        set strip_x [expr {$x + $sign * $side * 44}]
        if {$net eq "VDD"} {
            rect metal1 [expr {$strip_x - 23}] [expr {$row_top - 150}] [expr {$strip_x + 23}] [expr {$row_top - 70}]
        } else {
            set pin_x [expr {$x + $sign * $side * 2 * $slot}]
            via1 $strip_x $strip_mid
            rect metal2 $strip_x [expr {$strip_mid - 26}] [expr {$pin_x + ($pin_x > $strip_x ? 14 : -14)}] [expr {$strip_mid + 26}]
            lappend pins $net $pin_x $strip_mid pmos
        }
    }
    set gate_y [expr {$row_top - 2 * $height + 50}]
    via1 $x $gate_y h
    lappend pins $gate $x $gate_y pmos
}

# Well and supply rails
rect nwell $pmos_left $pmos_bottom $pmos_right $row_top
rect metal1 $pmos_left [expr {$row_top - 76}] $pmos_right [expr {$row_top + 60}]
rect metal1 [expr {-20 * $pitch - 211}] -60 [expr {25 * $pitch + 211}] 76

# RISERS
foreach {net x y row} $pins {
    if {$row eq "input"} continue
    if {$net in {clk clk_b}} {
        set track [strobe_track $net $x]
    } else {
        set track [track_y [dict get $track_of $net]]
    }
    vwire metal2 $x $y $track 28
    via2 $x $track
}

# Signal tracks
dict for {net span} $span_of {
    lassign $span left right
    hwire metal3 [expr {$left - 40}] [expr {$right + 40}] [track_y [dict get $track_of $net]] $track_width
}

# Strobe tracks and the crossing
set strobe_x 0
foreach x [concat [dict get $pin_x_of clk] [dict get $pin_x_of clk_b]] {
    set strobe_x [expr {max($strobe_x, abs($x))}]
}
set strobe_x [expr {$strobe_x + 40}]
set cross 200
hwire metal3 -$strobe_x [expr {-$cross + 38}] $strobe_high $track_width
hwire metal3 [expr {$cross - 38}] $strobe_x $strobe_low $track_width
via3 -$cross $strobe_high
hwire metal4 [expr {-$cross - 40}] [expr {$cross + 40}] $strobe_high 80
vwire metal4 $cross $strobe_low $strobe_high 80
via3 $cross $strobe_low
hwire metal3 [expr {$cross - 40}] $strobe_x $strobe_high $track_width
hwire metal3 -$strobe_x [expr {-$cross + 40}] $strobe_low $track_width
via2 $cross $strobe_high
hwire metal2 -$cross $cross $strobe_high 56
vwire metal2 -$cross $strobe_low $strobe_high 56
via2 -$cross $strobe_low

# INPUT CHANNEL
# din and each Vref run between VSS shields below the NMOS row, away from every strobe wire.
set din_y -340
set vref_y -620
set shield_x 1700
foreach y {-200 -480 -760} {
    hwire metal3 -$shield_x $shield_x $y $track_width
}
foreach x [list -$shield_x $shield_x] {
    vwire metal3 $x -794 -166 $track_width
    via2 $x -200
    vwire metal2 $x -200 0 28
    via1 $x 0
}
set vref_span [dict create]
foreach {net x y row} $pins {
    if {$row ne "input"} continue
    set track [expr {$net eq "din" ? $din_y : $vref_y}]
    vwire metal2 $x $y $track 28
    via2 $x $track
}
hwire metal3 -1507 1507 $din_y $track_width
hwire metal3 -1181 -775 $vref_y $track_width
hwire metal3 775 1181 $vref_y $track_width

# LABELS
set order 1
foreach {net layer x y} [list \
        din metal3 0 $din_y \
        vref_r metal3 -978 $vref_y \
        vref_f metal3 978 $vref_y \
        clk metal3 [expr {-$strobe_x + 60}] $strobe_high \
        clk_b metal3 [expr {$strobe_x - 60}] $strobe_high \
        q_r metal3 [lindex [dict get $span_of q_r] 0] [track_y [dict get $track_of q_r]] \
        q_f metal3 [lindex [dict get $span_of q_f] 1] [track_y [dict get $track_of q_f]] \
        VDD metal1 0 $row_top \
        VSS metal1 0 0] {
    label_on $net $layer $x $y $order
    incr order
}
foreach net {rise_q fall_q rise_q_d fall_q_bd} {
    label_on $net metal3 [lindex [dict get $span_of $net] 0] [track_y [dict get $track_of $net]]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/slicer_pair.gds
puts "slicer_pair: [llength $pins] pins, $track_count tracks, top of rows at $row_top"
quit -noprompt

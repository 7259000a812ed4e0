# Drawn slicer pair: rise half left of x = 0, fall half its mirror image to the right.
# Coordinates are in um; Magic works in internal units of 5 nm.

snap internal
drc off
load slicer_pair
select top cell

# PLACEMENT FRAME
# Each half is drawn in its own coordinate u, measured from the StrongARM's axis and positive
# toward the centre line, so the fall half is the rise half's mirror image.
set axis 8.0
set side -1
set pitch 1.3

proc I {value} {return [expr {round($value * 200)}]}
proc X {u} {
    global side axis
    return [expr {$side * ($axis - $u)}]
}

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box values [I [expr {min($x1, $x2)}]] [I [expr {min($y1, $y2)}]] [I [expr {max($x1, $x2)}]] [I [expr {max($y1, $y2)}]]
    paint $layer
}
proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}
proc hwire {layer x1 x2 y width} {rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]}
proc vwire {layer x y1 y2 width} {rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2}
# A wire runs half its width past both end points, so that corners are square
proc hpath {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    hwire $layer [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}] $y $width
}
proc vpath {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    vwire $layer $x [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $width
}

proc via1 {x y {shape v}} {
    if {$shape eq "v"} {lassign {0.26 0.32} width height} else {lassign {0.32 0.26} width height}
    pad metal1 $x $y $width $height
    pad metal2 $x $y $width $height
    pad via1 $x $y 0.26 0.26
}
proc via2 {x y {shape h}} {
    if {$shape eq "v"} {lassign {0.28 0.37} width height} else {lassign {0.37 0.28} width height}
    pad metal2 $x $y $width $height
    pad metal3 $x $y 0.33 0.33
    pad via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    pad metal3 $x $y 0.38 0.32
    pad metal4 $x $y 0.4 0.4
    pad via3 $x $y 0.32 0.32
}

# Local versions: u for x
proc lrect {layer u1 y1 u2 y2} {rect $layer [X $u1] $y1 [X $u2] $y2}
proc lh {layer u1 u2 y width} {hwire $layer [X $u1] [X $u2] $y $width}
proc lv {layer u y1 y2 width} {vwire $layer [X $u] $y1 $y2 $width}
proc lhp {layer u1 u2 y width} {hpath $layer [X $u1] [X $u2] $y $width}
proc lvp {layer u y1 y2 width} {vpath $layer [X $u] $y1 $y2 $width}
proc lvia1 {u y {shape v}} {via1 [X $u] $y $shape}
proc lvia2 {u y {shape h}} {via2 [X $u] $y $shape}
proc lvia3 {u y} {via3 [X $u] $y}
# met1 to met3 on a strip or a pad
proc up3 {u y} {
    lvia1 $u $y
    lvia2 $u $y v
}
# met1 to met4
proc up4 {u y} {
    lvia1 $u $y h
    lvia2 $u $y h
    lvia3 $u $y
    pad metal3 [X $u] $y 0.38 0.64
}

# Signal wires: met1 and met2 0.14 um, met3 and met4 0.3 um
proc m1 {u1 u2 y} {lhp metal1 $u1 $u2 $y 0.14}
proc m1v {u y1 y2} {lvp metal1 $u $y1 $y2 0.14}
proc m2 {u1 u2 y} {lhp metal2 $u1 $u2 $y 0.14}
proc m2v {u y1 y2} {lvp metal2 $u $y1 $y2 0.14}
proc m3v {u y1 y2} {lvp metal3 $u $y1 $y2 0.3}
proc m3 {u1 u2 y} {lhp metal3 $u1 $u2 $y 0.3}
proc m4v {u y1 y2} {lvp metal4 $u $y1 $y2 0.3}
# Two nets swap tracks on the axis: one jumps from ya to yb on metal2, the other crosses over it
# on metal3, so that each net is the mirror image of the other
proc axis_crossing {left right ya yb} {
    m2 [expr {-$left}] 0 $ya
    m2v 0 $ya $yb
    m2 0 $right $yb
    m2 [expr {-$right}] -0.45 $yb
    m2 0.45 $left $ya
    lvia2 -0.45 $yb
    lvia2 0.45 $ya
    lvp metal3 -0.45 $ya $yb 0.33
    m3 -0.45 0.45 $ya
}
# Drain strips joined at each level to a metal3 riser beside them
proc drain_jogs {drain u levels} {
    foreach y $levels {
        lvia1 $drain $y
        m2 $drain $u $y
        lvia2 $u $y
    }
}
# Strap between two strips, as tall as a via pad on it
proc strap {u1 u2 y} {lh metal1 $u1 $u2 $y 0.32}

# Substrate (p) or well (n) tap strip with its met1 rail, centred on y
proc rail {kind x1 x2 y} {
    set low [expr {$y - 0.17}]
    set high [expr {$y + 0.17}]
    if {$kind eq "p"} {lassign {psd psc} diffusion contact} else {lassign {nsd nsc} diffusion contact}
    rect $diffusion $x1 $low $x2 $high
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali $x1 $low $x2 $high
    rect viali [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect metal1 $x1 $low $x2 $high
}

# DEVICES
# The kit's generator cell without a guard ring; the tap strips are shared. The device is placed
# by its centre u and the bottom of its diffusion, with the gate contact on the top or bottom.
proc fet {name type w l u bottom gate} {
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params topc [expr {$gate eq "top"}]
    dict set params botc [expr {$gate eq "bottom"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    set dx [expr {[I [X $u]] - ($llx + $urx) / 2}]
    # The cell's box ends 0.13 um past the diffusion at the poly end, 0.31 um at a PMOS well
    switch $type,$gate {
        nfet,top {set dy [expr {[I $bottom] - 26 - $lly}]}
        nfet,bottom {set dy [expr {[I [expr {$bottom + $w}]] + 26 - $ury}]}
        pfet,top {set dy [expr {[I $bottom] - 62 - $lly}]}
        pfet,bottom {set dy [expr {[I [expr {$bottom + $w}]] + 62 - $ury}]}
    }
    move to [expr {$llx + $dx}] [expr {$lly + $dy}]
    select clear
}
# Source and drain strips sit this far either side of the gate
proc strip {l} {return [expr {$l / 2.0 + 0.145}]}
# Centre of the gate contact
proc gate_y {type w bottom gate} {
    set offset [expr {$type eq "nfet" ? 0.275 : 0.32}]
    if {$gate eq "top"} {return [expr {$bottom + $w + $offset}]}
    return [expr {$bottom - $offset}]
}

# Names: the fall half's StrongARM and SR latch carry the rise names plus 30
proc name_in {name half} {
    if {$half eq "fall" && [regexp {^M(\d+)(.*)$} $name -> number rest] && $number < 30} {
        return M[expr {$number + 30}]$rest
    }
    return $name
}

# SIZES
# Widths as in the schematic (um). M1 is drawn as two halves.
set width [dict create \
    M1 1.5 M2 2 M3 2 M4 1.5 M5 1.5 M6 1.5 M7 1.5 M8 0.5 M9 0.5 M10 0.5 M11 0.5 \
    M24 0.5 M25 0.42 M12 1.68 M14 1.68 M13 0.5 M15 0.5 \
    M16 0.84 M18 0.84 M20 0.84 M22 0.84 M17 0.84 M19 0.42 M21 0.84 M23 0.42]
# The NMOS keepers are long: L = 0.3 um
proc L {name} {return [expr {$name in {M19 M23} ? 0.3 : 0.15}]}
proc W {name} {
    global width
    return [dict get $width $name]
}
proc maxw {args} {
    set most 0
    foreach name $args {set most [expr {max($most, [W $name])}]}
    return $most
}

# VERTICAL PLAN
# Input channel below the VSS rail, then the input quad with the tail devices, the StrongARM's
# NMOS with the SR latch's, the channel of the StrongARM, its PMOS with the SR latch's, the VDD
# rail and the precharge row for din_side and ref_side.
set rail_vss 0.17
set quad_bottom 0.94
set quad_top [expr {$quad_bottom + 2}]
set n2_bottom [expr {$quad_top + 0.51}]
set n2_pad_top [expr {$n2_bottom + [maxw M4 M13 M22] + 0.39}]
# Channel tracks: q_b, the outputs, q. q and q_b swing against each other, so they run at the
# two edges of the channel. set and reset share the lower output track beyond its ends.
set track_qb [expr {$n2_pad_top + 0.3}]
set track_low [expr {$track_qb + 0.44}]
set track_set $track_low
set track_high [expr {$track_low + 0.44}]
set track_q [expr {$track_high + 0.44}]
set p1_bottom [expr {$track_q + 0.75}]
set p1_pad [expr {$p1_bottom - 0.32}]
set p1_top [expr {$p1_bottom + [maxw M6 M8 M12 M21 M24]}]
set rail_core [expr {$p1_top + 0.52}]
set p2_bottom [expr {$rail_core + 0.52}]
set p2_pad_low [expr {$p2_bottom + [W M25] + 0.32}]
set p2_pad_high [expr {$p2_bottom + [maxw M10 M25] + 0.32}]
set p2_top [expr {$p2_pad_high + 0.3}]

# Heights inside the quad: tail, lower and upper crossing tracks
set quad_tail 1.25
set quad_low 1.95
set quad_high 2.6
set strap 3.7
set p1_trunk [expr {$p1_bottom + 0.25}]
set p1_keep [expr {$p1_bottom + [W M21] - 0.2}]
set p1_set [expr {$p1_bottom + 0.85}]
# The followers' gates face down, into the gap above the quad
set gap [expr {$n2_bottom - 0.275}]

# STRONGARM AND SR LATCH, ONE HALF
proc strongarm {half} {
    global side quad_bottom quad_top n2_bottom track_low track_high track_q track_qb
    global p1_bottom p1_pad p1_top rail_core rail_vss p2_bottom p2_pad_low p2_pad_high
    global quad_tail quad_low quad_high strap p1_trunk p1_keep p1_set track_set gap

    # Input quad, A B B A between shorted dummies, with the tail devices between the B devices
    set s [strip 0.2]
    foreach {name u} {dummy_a -4.6 M2_a -3.4 M3_a -2.2 M3_b 2.2 M2_b 3.4 dummy_b 4.6} {
        set device [expr {[string match dummy* $name] ? "${half}_$name" : [name_in $name $half]}]
        fet $device nfet 2 0.2 $u $quad_bottom bottom
    }
    foreach u {-4.6 4.6} {
        # Dummy: gate and both strips on the VSS rail
        lrect metal1 [expr {$u - $s - 0.115}] $rail_vss [expr {$u + $s + 0.115}] [expr {$quad_bottom + 0.3}]
    }
    foreach {name u} {M1_a -1.0 M1_b 1.0} {
        fet [name_in $name $half] nfet [W M1] 0.15 $u $quad_bottom top
    }

    # Quad tracks: tail, then din_side and ref_side crossing on the axis. din_side runs on the
    # upper track left of the axis and ref_side on the upper track right of it, so that each
    # cross-coupled NMOS drops to its own source from the same height.
    foreach u {-3.645 -1.955 1.955 3.645} {lvia1 $u $quad_tail h}
    foreach u {-1.22 1.22} {lvia1 $u $quad_tail h}
    m2 -3.645 3.645 $quad_tail
    lvia1 -3.155 $quad_high h
    lvia1 3.155 $quad_low h
    lvia1 -2.445 $quad_low h
    lvia1 2.445 $quad_high h
    # ref_side's tracks reach as far out as din_side's, so that the two nets are mirror images
    axis_crossing 3.155 3.155 $quad_high $quad_low

    # Tail devices: VSS strips to the rail
    foreach u {-0.78 0.78} {
        lrect metal1 [expr {$u - 0.115}] $rail_vss [expr {$u + 0.115}] $quad_bottom
    }

    # NMOS row of the StrongARM and the SR latch. Each side holds the two latch devices that its
    # own inverter drives (set left, reset right): a pull-down next to the inverter, then a
    # keeper, then a follower, so set and reset stay on their own side.
    foreach {name u} {M23 -5.8 M22 -4.6 M13 -3.4 M4 -2.2 M5 2.2 M15 3.4 M18 4.6 M19 5.8} {
        fet [name_in $name $half] nfet [W $name] [L $name] $u $n2_bottom top
    }
    foreach {name u} {M16 -7.0 M20 7.0} {
        fet [name_in $name $half] nfet [W $name] [L $name] $u $n2_bottom bottom
    }
    # VSS: M22 and M18 join the dummies below, M13 and M15 join them, the keepers run down
    foreach sign {-1 1} {
        lrect metal1 [expr {$sign * 4.24}] $quad_top [expr {$sign * 4.495}] $strap
        strap [expr {$sign * 3.62}] [expr {$sign * 4.38}] $strap
        lrect metal1 [expr {$sign * 5.98}] $rail_vss [expr {$sign * 6.21}] $n2_bottom
    }
    # The followers' drains run straight up to the VDD rail
    foreach sign {-1 1} {
        lrect metal1 [expr {$sign * 7.105}] [expr {$n2_bottom + 0.2}] [expr {$sign * 7.335}] $rail_core
    }
    # q_b and q strapped between the pull-down and the keeper
    strap -5.505 -4.82 $strap
    strap 5.505 4.82 $strap

    # Cross-coupled NMOS sources from the upper quad track
    foreach u {-1.98 1.98} {
        lvia1 $u [expr {$n2_bottom + 0.15}]
        m2v $u $quad_high [expr {$n2_bottom + 0.15}]
    }
    # din_side and ref_side rise to the precharge row on metal4
    foreach u {-1.5 1.5} {
        lvia1 $u [expr {$p2_bottom + 0.25}]
        foreach y [list $quad_high [expr {$p2_bottom + 0.25}]] {
            lvia2 $u $y v
            lvia3 $u $y
            pad metal3 [X $u] $y 0.38 0.64
        }
        m4v $u $quad_high [expr {$p2_bottom + 0.25}]
    }

    # Gate links across the channel: column, N gate height, P gate height
    set n_gate [dict create]
    foreach {name u} {M23 -5.8 M13 -3.4 M4 -2.2 M5 2.2 M15 3.4 M19 5.8} {
        dict set n_gate $u [gate_y nfet [W $name] $n2_bottom top]
    }
    dict set n_gate -1.0 [gate_y nfet [W M1] $quad_bottom top]
    dict set n_gate 1.0 [gate_y nfet [W M1] $quad_bottom top]
    dict for {u y} $n_gate {m1v $u $y $p1_pad}

    # Channel: out_n low left, high right; out_p the other way round, crossing on the axis
    # The output riser stands beside the inverter that out_n drives, clear of the gate link of
    # the cross-coupled pair, which carries out_p
    set drain_n [expr {$n2_bottom + [W M4] - 0.25}]
    foreach sign {-1 1} {
        set drain [expr {$sign * 2.42}]
        set u [expr {$sign * 2.9}]
        drain_jogs $drain $u [list $drain_n $p1_trunk]
        m3v $u $drain_n $p1_trunk
        lvia2 $u $track_low
    }
    lvia1 -3.4 $track_low h
    lvia1 3.4 $track_low h
    lvia1 -2.2 $track_high h
    lvia1 2.2 $track_high h
    axis_crossing 3.4 2.2 $track_low $track_high

    # set and reset: the inverter's drains meet on a riser beside it, away from its own gate
    # link, which carries out_n. The riser takes the pull-down's gate from the channel and the
    # follower's gate from the gap above the quad.
    foreach sign {-1 1} {
        set drain [expr {$sign * 3.18}]
        set u [expr {$sign * 4.0}]
        drain_jogs $drain $u [list $strap $p1_set]
        lvp metal3 $u $gap $p1_set 0.33
        lvia2 $u $track_set
        set pull_down [expr {$sign * 4.6}]
        m1v $pull_down [gate_y nfet [W M22] $n2_bottom top] $track_set
        lvia1 $pull_down $track_set h
        m2 $u $pull_down $track_set
        set follower [expr {$sign * 7.0}]
        lvia2 $u $gap
        lvia1 $follower $gap h
        m2 $u $follower $gap
    }

    # q_b (left) and q (right): keeper output and follower source to the other keeper's gate
    foreach {sign track} [list -1 $track_qb 1 $track_q] {
        set keep_u [expr {$sign * 5.505}]
        set source_u [expr {-$sign * 6.78}]
        set gate_u [expr {-$sign * 5.8}]
        up3 $keep_u [expr {$n2_bottom + 0.2}]
        up3 $keep_u $p1_keep
        m3v $keep_u [expr {$n2_bottom + 0.2}] $p1_keep
        lvia2 $keep_u $track
        up3 $source_u $strap
        m3v $source_u $strap $track
        lvia2 $source_u $track
        lvia1 $gate_u $track h
        m2 $keep_u $source_u $track
    }

    # PMOS row. M21 and M17 stand 0.075 um outside their NMOS keepers, so that the latch
    # output strips of the two lengths line up under one riser.
    foreach {name u} {M21 -5.725 M12 -3.4 M6 -2.2 M8 -1.0 M24 0 M9 1.0 M7 2.2 M14 3.4 M17 5.725} {
        fet [name_in $name $half] pfet [W $name] [L $name] $u $p1_bottom bottom
    }
    foreach {name u} {M21 -5.945 M12 -3.62 M6 -1.98 M8 -0.78 M9 0.78 M7 1.98 M14 3.62 M17 5.945} {
        lrect metal1 [expr {$u - 0.115}] [expr {$p1_bottom + 0.2}] [expr {$u + 0.115}] $rail_core
    }
    # Output drains of the PMOS row
    foreach u {-1.22 -0.22 0.22 1.22} {lvia1 $u $p1_trunk}
    m2 -2.42 -0.22 $p1_trunk
    m2 0.22 2.42 $p1_trunk
    # Strobe on the gates of M8, M24 and M9
    lh metal1 -1.0 1.0 $p1_pad 0.23
    up4 0 $p1_pad

    # Precharge row above the rail: M10, M25, M11
    foreach {name u} {M10 -1.28 M25 0 M11 1.28} {
        fet [name_in $name $half] pfet [W $name] 0.15 $u $p2_bottom top
    }
    foreach u {-1.06 1.06} {
        lrect metal1 [expr {$u - 0.115}] $rail_core [expr {$u + 0.115}] [expr {$p2_bottom + 0.2}]
    }
    lvia1 -0.22 [expr {$p2_bottom + 0.25}]
    lvia1 0.22 [expr {$p2_bottom + 0.25}]
    m2 -1.5 -0.22 [expr {$p2_bottom + 0.25}]
    m2 0.22 1.5 [expr {$p2_bottom + 0.25}]
    lh metal1 -1.28 1.28 $p2_pad_high 0.23
    lrect metal1 -0.145 $p2_pad_low 0.145 $p2_pad_high
    up4 0 $p2_pad_high
    m4v 0 $p1_pad $p2_pad_high
}

# LOGIC ROWS
# A row pair holds NMOS over a VSS rail, a channel, and PMOS under a VDD rail. The gates of a
# column face the channel; an output leaves on metal3 from its NMOS strip to its PMOS strip.
proc rows {base nmos pmos} {
    set levels [dict create base $base]
    dict set levels n_bottom [expr {$base + 0.52}]
    set n_top 0
    foreach w $nmos {set n_top [expr {max($n_top, $w)}]}
    dict set levels n_pad_top [expr {$base + 0.52 + $n_top + 0.39}]
    dict set levels track_b [expr {[dict get $levels n_pad_top] + 0.4}]
    dict set levels track_a [expr {[dict get $levels track_b] + 0.5}]
    dict set levels track_c [expr {[dict get $levels track_a] + 0.5}]
    dict set levels zig_metal [expr {[dict get $levels n_pad_top] + 0.45}]
    dict set levels p_pad [expr {[dict get $levels track_c] + 0.45}]
    dict set levels zig_li [expr {[dict get $levels p_pad] - 0.45}]
    dict set levels p_bottom [expr {[dict get $levels p_pad] + 0.32}]
    set p_top 0
    foreach w $pmos {set p_top [expr {max($p_top, $w)}]}
    dict set levels p_top [expr {[dict get $levels p_bottom] + $p_top}]
    dict set levels vdd [expr {[dict get $levels p_top] + 0.52}]
    dict set levels n_strap [expr {[dict get $levels n_bottom] + 0.21}]
    dict set levels p_strap [expr {[dict get $levels p_bottom] + 0.21}]
    return $levels
}

# One column: NMOS and PMOS names and widths, then the net on each strip in order back, front
# for NMOS and PMOS (VSS, VDD, bridge or out), with the gate link when both gates share a net.
proc column {levels u back nname nw pname pw nback nfront pback pfront {link 1}} {
    set nb [dict get $levels n_bottom]
    set pb [dict get $levels p_bottom]
    fet $nname nfet $nw 0.15 $u $nb top
    fet $pname pfet $pw 0.15 $u $pb bottom
    set ngate [gate_y nfet $nw $nb top]
    set pgate [gate_y pfet $pw $pb bottom]
    if {$link} {m1v $u $ngate $pgate}
    foreach net [list $nback $nfront] offset [list $back [expr {-$back}]] {
        set x [expr {$u + $offset}]
        switch $net {
            VSS {lrect metal1 [expr {$x - 0.115}] [dict get $levels base] [expr {$x + 0.115}] [expr {$nb + 0.2}]}
            out {up3 $x [expr {$nb + 0.2}]}
        }
    }
    foreach net [list $pback $pfront] offset [list $back [expr {-$back}]] {
        set x [expr {$u + $offset}]
        switch $net {
            VDD {lrect metal1 [expr {$x - 0.115}] [expr {$pb + $pw - 0.2}] [expr {$x + 0.115}] [dict get $levels vdd]}
            out {up3 $x [expr {$pb + $pw - 0.2}]}
        }
    }
}

# Output of a column: its metal3 from the NMOS strip to the PMOS strip
proc output {levels u nw pw} {
    m3v $u [expr {[dict get $levels n_bottom] + 0.2}] [expr {[dict get $levels p_bottom] + $pw - 0.2}]
}

# Straps between neighbouring strips of one net, in both rows
proc bridge {levels u1 u2} {
    strap $u1 $u2 [dict get $levels n_strap]
    strap $u1 $u2 [dict get $levels p_strap]
}

# A track in the channel: from a metal3 at u1 (via2) to a gate link at u2 (via1)
proc track {levels name from to} {
    set y [dict get $levels $name]
    lvia2 $from $y
    lvia1 $to $y h
    m2 $from $to $y
}

# The clocked pair of a latch: the outer column's NMOS gate and the inner column's NMOS gate
# take their strobes from metal4 above; the PMOS gates cross to the other column's NMOS gate,
# one on metal1 and one on local interconnect, so the two strobes cross without a via.
proc clocked {levels outer inner n_outer_w n_inner_w} {
    set nb [dict get $levels n_bottom]
    set pad_outer [gate_y nfet $n_outer_w $nb top]
    set pad_inner [gate_y nfet $n_inner_w $nb top]
    set p_pad [dict get $levels p_pad]
    set zig [dict get $levels zig_metal]
    set zag [dict get $levels zig_li]
    # The stacks sit 0.03 um off the gates, away from the latch output between them
    set shift [expr {$outer > $inner ? 0.03 : -0.03}]
    up4 [expr {$outer + $shift}] $pad_outer
    up4 [expr {$inner - $shift}] $pad_inner
    # PMOS of the outer column to NMOS of the inner column, on metal1
    m1v $outer $zig $p_pad
    m1 $outer $inner $zig
    m1v $inner $pad_inner $zig
    # PMOS of the inner column to NMOS of the outer column, on local interconnect
    lvp locali $inner $zag $p_pad 0.17
    lhp locali $inner $outer $zag 0.17
    lvp locali $outer $pad_outer $zag 0.17
    # The PMOS gate contact on local interconnect alone needs the metal1 area rule met
    lrect metal1 [expr {$inner - 0.145}] [expr {$p_pad - 0.15}] [expr {$inner + 0.145}] [expr {$p_pad + 0.15}]
}

# Taps and the nwell of a row pair, across the whole pair
proc row_supplies {levels left right} {
    rail p $left $right [dict get $levels base]
    rail n [expr {$left + 0.2}] [expr {$right - 0.2}] [dict get $levels vdd]
    rect nwell $left [expr {[dict get $levels p_pad] - 0.2}] $right [expr {[dict get $levels vdd] + 0.4}]
}

# Retiming of the rise half: the latch on the other strobe phase
proc rise_rows {levels} {
    set back 0.22
    column $levels 2.6 $back M64 0.65 M61 1 VSS - VDD -
    column $levels 1.3 $back M63 0.65 M62 1 - - - - 0
    column $levels 0 $back M69 0.42 M68 0.42 - - - - 0
    column $levels -1.3 $back M70 0.42 M67 0.42 - VSS - VDD
    column $levels -2.6 $back M66 0.42 M65 0.42 VSS out VDD out
    column $levels -3.9 $back M72 0.65 M71 1.26 VSS out VDD out
    output $levels -2.82 0.42 0.42
    output $levels -4.12 0.65 1.26
    bridge $levels 2.38 1.52
    bridge $levels 1.08 0.22
    bridge $levels -0.22 -1.08
    clocked $levels 1.3 0 0.65 0.42
    latch_output $levels 0.65
    track $levels track_b 0.65 -2.6
    track $levels track_a -2.82 -1.3
    m1 -2.6 -3.9 [dict get $levels track_c]
}

# Metal3 from the NMOS strap to the PMOS strap of a latch's output pair
proc latch_output {levels u} {
    up3 $u [dict get $levels n_strap]
    up3 $u [dict get $levels p_strap]
    m3v $u [dict get $levels n_strap] [dict get $levels p_strap]
}

# Retiming of the fall half: the first latch here, the second latch above
proc fall_rows {levels} {
    set back 0.22
    column $levels 2.6 $back M84 0.65 M81 1 VSS - VDD -
    column $levels 1.3 $back M83 0.65 M82 1 - - - - 0
    column $levels 0 $back M89 0.42 M88 0.42 - - - - 0
    column $levels -1.3 $back M90 0.42 M87 0.42 - VSS - VDD
    column $levels -2.6 $back M86 0.42 M85 0.42 VSS out VDD out
    output $levels -2.82 0.42 0.42
    bridge $levels 2.38 1.52
    bridge $levels 1.08 0.22
    bridge $levels -0.22 -1.08
    clocked $levels 1.3 0 0.65 0.42
    latch_output $levels 0.65
    track $levels track_b 0.65 -2.6
    track $levels track_a -2.82 -1.3
    # fall_stage climbs to the second latch clear of that latch's own output pair
    set y [dict get $levels p_strap]
    m2 0.65 -2.0 $y
    lvia2 -2.0 $y
}

proc fall_second {levels} {
    set back -0.22
    column $levels -1.3 $back M94 0.65 M91 1 VSS - VDD -
    column $levels 0 $back M93 0.65 M92 1 - - - - 0
    column $levels 1.3 $back M99 0.42 M98 0.42 - - - - 0
    column $levels 2.6 $back M100 0.42 M97 0.42 - VSS - VDD
    column $levels 3.9 $back M96 0.42 M95 0.42 VSS out VDD out
    column $levels 5.2 $back M102 0.65 M101 1.26 VSS out VDD out
    output $levels 4.12 0.42 0.42
    output $levels 5.42 0.65 1.26
    bridge $levels -1.08 -0.22
    bridge $levels 0.22 1.08
    bridge $levels 1.52 2.38
    clocked $levels 0 1.3 0.65 0.42
    latch_output $levels 0.65
    track $levels track_a -2.0 -1.3
    track $levels track_b 0.65 3.9
    track $levels track_a 4.12 2.6
    m1 3.9 5.2 [dict get $levels track_c]
}

# HALVES
set core_top [expr {$p2_top + 0.2}]
set row_b [rows [expr {$core_top + 0.55}] {0.42 0.65} {0.84 1 1.26}]
set row_c [rows [expr {[dict get $row_b vdd] + 0.57 + 0.55}] {0.42 0.65} {0.42 1 1.26}]
set top [expr {[dict get $row_c vdd] + 0.8}]
set clk_y $top
set clk_b_y [expr {$top + 0.7}]

foreach {half side} {rise -1 fall 1} {
    strongarm $half
    if {$half eq "rise"} {rise_rows $row_b} else {fall_rows $row_b; fall_second $row_c}

    # The SR latch output that the retiming takes (rise_q, fall_q_b) leaves its channel track
    # between the reset riser and the q riser and climbs straight to the first latch's gate
    set u 4.76
    set from [expr {$half eq "rise" ? $track_q : $track_qb}]
    lvia2 $u $from
    m3v $u $from [dict get $row_b track_a]
    track $row_b track_a $u 2.6
    if {$half eq "fall"} {m3v -2.0 [dict get $row_b p_strap] [dict get $row_c track_a]}

    # Strobe of this half down the StrongARM's axis, the other strobe beside it
    m4v 0 $p2_pad_high [expr {$clk_b_y + 0.2}]
    m4v 1.3 [gate_y nfet 0.65 [dict get $row_b n_bottom] top] [expr {$clk_b_y + 0.2}]
}

# STROBES
# Each half's own strobe comes down its axis and the other one 1.3 um inside it, so clk and
# clk_b are mirror images with the same length and load.
set inner [expr {$axis - 1.3}]
hwire metal3 [expr {-$axis - 0.15}] [expr {$inner + 0.15}] $clk_y 0.34
hwire metal3 [expr {-$inner - 0.15}] [expr {$axis + 0.15}] $clk_b_y 0.34
foreach x [list -$axis $inner] {via3 $x $clk_y}
foreach x [list -$inner $axis] {via3 $x $clk_b_y}

# SUPPLIES
set edge [expr {$axis + 8.4}]
rail p -$edge $edge $rail_vss
rail n [expr {-$edge + 0.2}] [expr {$edge - 0.2}] $rail_core
rect nwell -$edge [expr {$p1_pad - 0.2}] $edge $core_top
row_supplies $row_b -$edge $edge
row_supplies $row_c -$edge $edge
# Rails of one net joined at both ends on metal2
foreach x [list [expr {-$edge + 0.25}] [expr {$edge - 0.25}]] {
    foreach y [list $rail_vss [dict get $row_b base] [dict get $row_c base]] {via1 $x $y}
    vwire metal2 $x $rail_vss [dict get $row_c base] 0.26
}
foreach x [list [expr {-$edge + 0.75}] [expr {$edge - 0.75}]] {
    foreach y [list $rail_core [dict get $row_b vdd] [dict get $row_c vdd]] {via1 $x $y}
    vwire metal2 $x $rail_core [dict get $row_c vdd] 0.26
}

# INPUT CHANNEL
# din and each Vref run between VSS shields below the VSS rail, away from every strobe wire.
set din_y -1.1
set vref_y -2.5
foreach y {-0.4 -1.8 -3.2} {hwire metal3 -$edge $edge $y 0.34}
foreach x [list [expr {-$edge + 0.25}] [expr {$edge - 0.25}]] {
    vwire metal3 $x -3.37 -0.23 0.34
    via2 $x -0.4 v
    vwire metal2 $x -0.4 $rail_vss 0.26
}
foreach {half side} {rise -1 fall 1} {
    foreach {u y} [list -3.4 $din_y 3.4 $din_y -2.2 $vref_y 2.2 $vref_y] {
        set pad_y [gate_y nfet 2 $quad_bottom bottom]
        lvia1 $u $pad_y h
        m2v $u $y $pad_y
        lvia2 $u $y
    }
}
set din_reach [expr {$axis + 3.4 + 0.2}]
hwire metal3 -$din_reach $din_reach $din_y 0.34
hwire metal3 [expr {-$axis - 2.4}] [expr {-$axis + 2.4}] $vref_y 0.34
hwire metal3 [expr {$axis - 2.4}] [expr {$axis + 2.4}] $vref_y 0.34

# LABELS
proc label_on {name layer x y {port ""}} {
    box values [expr {[I $x] - 10}] [expr {[I $y] - 10}] [expr {[I $x] + 10}] [expr {[I $y] + 10}]
    label $name c $layer
    if {$port ne ""} {port make $port}
}
set order 1
set q_y [expr {[dict get $row_b n_bottom] + 0.2}]
set qf_y [expr {[dict get $row_c n_bottom] + 0.2}]
foreach {net layer x y} [list \
        din metal3 0 $din_y \
        vref_r metal3 -$axis $vref_y \
        vref_f metal3 $axis $vref_y \
        clk metal3 0 $clk_y \
        clk_b metal3 0 $clk_b_y \
        q_r metal3 [expr {-$axis - 4.12}] [expr {$q_y + 0.6}] \
        q_f metal3 [expr {$axis - 5.42}] [expr {$qf_y + 0.6}] \
        VDD metal1 0 $rail_core \
        VSS metal1 0 $rail_vss] {
    label_on $net $layer $x $y $order
    incr order
}
foreach {net layer x y} [list \
        rise_q metal2 [expr {-$axis + 1.0}] $track_q \
        fall_q metal2 [expr {$axis - 1.0}] $track_q \
        fall_q_b metal2 [expr {$axis - 1.0}] $track_qb] {
    label_on $net $layer $x $y
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/slicer_pair.gds
puts "slicer_pair: [expr {2 * $edge}] um wide, [expr {$clk_b_y + 3.37}] um high"
quit -noprompt

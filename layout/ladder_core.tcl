set routes_file ladder_core.routes
set route_lines {}

# GRID AND PAINT HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Metal one layer below and above a via area, then the via itself.
array set via_metals {
    via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}
}
array set via_names {via1 Via1 via2 Via2 via3 Via3 via4 Via4}
array set metal_names {
    metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5
}

# A route element is written as: route kind index element layer width length count
proc record {route kind index element layer width length {count 1}} {
    global route_lines
    lappend route_lines [format "%s %s %s %s %s %.3f %.3f %d" \
        $route $kind $index $element $layer $width $length $count]
}

# Wire along its long axis (or the given one), recorded with its route.
# Several layers over the same shape conduct in parallel.
proc wire {route kind index layers x1 y1 x2 y2 {axis auto}} {
    global metal_names
    set names {}
    foreach layer $layers {
        paint_rect $layer $x1 $y1 $x2 $y2
        lappend names $metal_names($layer)
    }
    set layer_names [join $names |]
    set dx [expr {abs($x2 - $x1)}]
    set dy [expr {abs($y2 - $y1)}]
    if {$axis eq "auto"} {
        set axis [expr {$dx >= $dy ? "x" : "y"}]
    }
    if {$route eq ""} return
    if {$axis eq "x"} {
        record $route $kind $index wire $layer_names $dy $dx
    } else {
        record $route $kind $index wire $layer_names $dx $dy
    }
}

# Via area with its two metals; the cut array comes from the kit's GDS rules.
proc vias {route kind index via x1 y1 x2 y2} {
    global via_metals via_names
    foreach metal $via_metals($via) {
        paint_rect $metal $x1 $y1 $x2 $y2
    }
    paint_rect $via [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
    if {$route eq ""} return
    record $route $kind $index via $via_names($via) \
        [expr {abs($x2 - $x1) - 0.2}] [expr {abs($y2 - $y1) - 0.2}]
}

# Stack of via areas from one metal up to another.
proc stack {route kind index from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        vias $route $kind $index via$level $x1 $y1 $x2 $y2
    }
}

proc port_label {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# DEVICE CELLS
# Each device cell comes from one generator call for its parameter set; its
# contacts are read back from the cell so that the wiring follows the generator.
array set device_cell {}

proc generated {generator args} {
    global device_cell
    set key "$generator $args"
    if {![info exists device_cell($key)]} {
        set name [magic::gencell_makecell sg13g2::$generator {*}$args]
        load ladder_core
        writeall force $name
        set device_cell($key) $name
    }
    return $device_cell($key)
}

proc section_rects {cell section} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set rects {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $section >>"}]
        } elseif {$inside && [string match "rect *" $line]} {
            lassign $line - x1 y1 x2 y2
            lappend rects [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    return $rects
}

# Clusters of touching rectangles, as bounding boxes sorted by x.
proc clusters {rects} {
    set boxes {}
    foreach rect [lsort -real -index 0 $rects] {
        lassign $rect x1 y1 x2 y2
        set merged 0
        set index 0
        foreach existing $boxes {
            lassign $existing a1 b1 a2 b2
            if {$x1 <= $a2 + 0.001 && $x2 >= $a1 - 0.001 && $y1 <= $b2 + 0.001 && $y2 >= $b1 - 0.001} {
                lset boxes $index [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                    [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
                set merged 1
                break
            }
            incr index
        }
        if {!$merged} {lappend boxes $rect}
    }
    return [lsort -real -index 0 $boxes]
}

proc place {cell instance x y} {
    load ladder_core
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $instance
    select clear
}

# RESISTOR ARRAY
# Units in one row, pitch 10 um, dummies at both ends. Each leg has its two units
# mirrored about the centre, the series chain and Rf in the middle.
load ladder_core
set pitch 10.0
set head 90.095          ;# inner edge of the head metal

set unit [generated rppd w 3 l 180 bar 0 guard 0]
set order {XRD1 XRTA}
for {set k 0} {$k <= 9} {incr k} {lappend order XRL${k}A}
for {set j 9} {$j >= 1} {incr j -1} {lappend order XRS$j}
lappend order XRF
for {set k 9} {$k >= 0} {incr k -1} {lappend order XRL${k}B}
lappend order XRTB XRD2
set position 0
foreach name $order {
    place $unit $name [expr {$position * $pitch}] 0
    set column($name) $position
    incr position
}
proc xres {name} {
    global column pitch
    return [expr {$column($name) * $pitch}]
}

# Head tab: metal1 over one head of a unit, grown outward.
proc tab {route kind index name side {height 3.0}} {
    global head
    set x [xres $name]
    set sign [expr {$side eq "top" ? 1 : -1}]
    wire $route $kind $index metal1 [expr {$x - 1.5}] [expr {$sign * ($head - 0.1)}] \
        [expr {$x + 1.5}] [expr {$sign * ($head + $height)}] y
}

# Stub of metal1 to metal3 with vias over its whole area, wider than the head.
# Its vias keep clear of the unit's own head vias, whose grid differs.
proc stub {route kind index x y1 y2 {width 7.0}} {
    global head
    set xl [expr {$x - $width / 2.0}]
    set xr [expr {$x + $width / 2.0}]
    foreach metal {metal1 metal2 metal3} {
        paint_rect $metal $xl $y1 $xr $y2
    }
    set from $y1
    if {abs(abs($y1) - $head) < 0.3} {
        set from [expr {$y2 > $y1 ? $head + 0.6 : -$head - 0.6}]
    }
    stack $route $kind $index 1 3 $xl $from $xr $y2
    record $route $kind $index wire Metal1|Metal2|Metal3 $width [expr {abs($y2 - $y1)}]
}

# Strap between the same heads of two neighbouring units, grown into the gap between them.
proc strap {route kind index left right side} {
    global head
    set sign [expr {$side eq "top" ? 1 : -1}]
    set xl [xres $left]
    set xr [xres $right]
    paint_rect metal1 [expr {$xl - 1.5}] [expr {$sign * ($head - 0.1)}] \
        [expr {$xr + 1.5}] [expr {$sign * ($head + 3.0)}]
    paint_rect metal2 [expr {$xl - 1.5}] [expr {$sign * ($head - 0.1)}] \
        [expr {$xr + 1.5}] [expr {$sign * ($head + 3.0)}]
    paint_rect metal1 [expr {$xl + 2.0}] [expr {$sign * ($head - 10.0)}] \
        [expr {$xr - 2.0}] [expr {$sign * ($head + 3.0)}]
    vias "" "" 0 via1 [expr {$xl + 2.0}] [expr {$sign * ($head - 0.1)}] \
        [expr {$xr - 2.0}] [expr {$sign * ($head + 3.0)}]
    if {$route ne ""} {
        record $route $kind $index wire Metal1|Metal2 3.1 [expr {$xr - $xl}]
        record $route $kind $index via Via1 [expr {$xr - $xl - 4.2}] 2.9
    }
}

# SERIES CHAIN
# VREF enters at the bottom of XRS9, so N8, N6, N4, N2 and N0 are at the top and
# the odd nodes at the bottom.
strap "" series 9 XRL9A XRS9 bottom
port_label VREF metal1 [xres XRS9] [expr {-$head - 1.5}]
for {set k 8} {$k >= 1} {incr k -1} {
    set upper XRS[expr {$k + 1}]
    set side [expr {$k % 2 ? "bottom" : "top"}]
    strap link_N$k series [expr {$k + 1}] $upper XRS$k $side
}
tab link_N0 series 1 XRS1 top

# LSB END
# Bits 0 to 3 and the termination set the slowest mode of the ladder, which
# discharges into IOUT after the falling full-scale step. Their budgets are
# hundreds of ohms, so their routes are single metal5 lines with a via stack at
# each head, drawn for low capacitance rather than low resistance.
set thin_legs {3 2 1 0 T}
set thin_gap 3.3
array set thin_width {3 2.0 2 1.6 1 1.2 0 1.2 T 1.2}

# Head tab lifted to metal5 on a 2 um via stack clear of the head vias.
proc lift {route kind index name side} {
    global head
    set x [xres $name]
    set sign [expr {$side eq "top" ? 1 : -1}]
    tab $route $kind $index $name $side 2.6
    stack $route $kind $index 1 5 [expr {$x - 1.0}] [expr {$sign * ($head + 0.6)}] \
        [expr {$x + 1.0}] [expr {$sign * ($head + 2.6)}]
    return [expr {$sign * ($head + 2.6)}]
}

# TOP CHANNEL
# The link between the two units of every leg, on metal2 and metal3 in parallel.
set legs {9 8 7 6 5 4 3 2 1 0 T}
array set link_width {9 10.0 8 8.0 7 6.0 6 5.0 5 4.0 4 3.0}
set level_y [expr {$head + 4.5}]
foreach k $legs {
    set width [expr {[info exists link_width($k)] ? $link_width($k) : 2.5}]
    set index [expr {$k eq "T" ? -1 : $k}]
    set a [expr {$k eq "T" ? "XRTA" : "XRL${k}A"}]
    set b [expr {$k eq "T" ? "XRTB" : "XRL${k}B"}]
    set route leg_$k
    set xa [xres $a]
    set xb [xres $b]
    if {$k in $thin_legs} {
        set line $thin_width($k)
        set y1 [expr {$level_y + $thin_gap - 1.5}]
        set y2 [expr {$y1 + $line}]
        foreach unit_name [list $a $b] {
            set x [xres $unit_name]
            set from [lift $route leg $index $unit_name top]
            wire $route leg $index metal5 [expr {$x - $line / 2.0}] $from [expr {$x + $line / 2.0}] $y2 y
        }
        wire $route leg $index metal5 [expr {$xa - $line / 2.0}] $y1 [expr {$xb + $line / 2.0}] $y2 x
        set level_y [expr {$y2 + 1.5}]
        continue
    }
    set y1 $level_y
    set y2 [expr {$level_y + $width}]
    foreach unit_name [list $a $b] {
        set x [xres $unit_name]
        tab $route leg $index $unit_name top 0.6
        stub $route leg $index $x [expr {$head - 0.1}] $y2
    }
    wire $route leg $index {metal2 metal3} [expr {$xa - 1.5}] $y1 [expr {$xb + 1.5}] $y2 x
    set level_y [expr {$y2 + 1.5}]
}
port_label RFB metal1 [xres XRF] [expr {$head + 1.5}]
tab "" rf 0 XRF top

# BOTTOM CHANNEL
# Node tracks from the series chain to the first unit of each leg, nearest first.
# Even nodes come down from the top straps on risers in the gaps.
array set track_width {8 6.0 7 5.0 6 4.0 5 3.0 0 3.0}
set level_y [expr {-$head - 4.5}]
for {set k 8} {$k >= 0} {incr k -1} {
    set width [expr {[info exists track_width($k)] ? $track_width($k) : 2.5}]
    set thin_node [expr {$k in $thin_legs}]
    if {$thin_node} {
        set line $thin_width($k)
        set level_y [expr {$level_y - $thin_gap + 1.5}]
        set width $line
    }
    set y2 $level_y
    set y1 [expr {$level_y - $width}]
    set route leg_$k
    set index $k
    if {$k == 0} {
        set gap_left [xres XRS1]
        set gap_right [xres XRF]
    } else {
        set gap_left [xres XRS[expr {$k + 1}]]
        set gap_right [xres XRS$k]
    }
    set gap_x [expr {($gap_left + $gap_right) / 2.0}]
    if {$k == 0} {
        set route link_N0
        set index 1
        set kind series
    } else {
        set kind leg
    }
    if {$k % 2 == 0} {
        # riser from the top strap (or the XRS1 head) down the gap
        set xl [expr {$gap_x - 2.5}]
        set xr [expr {$gap_x + 2.5}]
        if {$k == 0} {
            paint_rect metal1 [expr {$gap_left + 1.5}] [expr {$head - 0.1}] \
                [expr {$gap_left + 2.5}] [expr {$head + 3.0}]
            paint_rect metal1 [expr {$gap_left + 1.5}] [expr {$head - 10.0}] \
                [expr {$gap_right - 2.0}] [expr {$head + 3.0}]
        }
    }
    if {$thin_node && $k % 2 == 0} {
        stack $route $kind $index 1 5 [expr {$gap_x - 1.0}] [expr {$head - 9.5}] \
            [expr {$gap_x + 1.0}] [expr {$head - 7.5}]
        wire $route $kind $index metal5 [expr {$gap_x - $line / 2.0}] [expr {$head - 9.5}] \
            [expr {$gap_x + $line / 2.0}] $y1 y
    } elseif {$thin_node} {
        # lifted from inside the bottom strap
        stack $route $kind $index 1 5 [expr {$gap_x - 1.0}] [expr {-$head - 2.9}] \
            [expr {$gap_x + 1.0}] [expr {-$head - 0.9}]
        wire $route $kind $index metal5 [expr {$gap_x - $line / 2.0}] [expr {-$head - 0.9}] \
            [expr {$gap_x + $line / 2.0}] $y1 y
    } elseif {$k % 2 == 0} {
        stack $route $kind $index 1 5 $xl [expr {$head - 9.5}] $xr [expr {$head - 1.0}]
        wire $route $kind $index {metal3 metal4 metal5} [expr {$gap_x - 8.0}] [expr {$head - 1.0}] \
            [expr {$gap_x + 8.0}] [expr {-$head + 2.0}] y
        wire $route $kind $index {metal3 metal4 metal5} [expr {$gap_x - 3.0}] [expr {-$head + 2.0}] \
            [expr {$gap_x + 3.0}] $y1 y
        stack $route $kind $index 2 5 [expr {$gap_x - 3.0}] $y1 [expr {$gap_x + 3.0}] $y2
    } else {
        # stub from the bottom strap
        stub $route $kind $index $gap_x [expr {-$head - 0.5}] $y2
    }
    set targets [expr {$k == 0 ? {XRL0A XRTA} : "XRL${k}A"}]
    set x_far $gap_x
    foreach unit_name $targets {
        set x [xres $unit_name]
        set leg_route [expr {$unit_name eq "XRTA" ? "leg_T" : "leg_$k"}]
        set leg_index [expr {$unit_name eq "XRTA" ? -1 : $k}]
        if {$thin_node} {
            set from [lift $leg_route leg $leg_index $unit_name bottom]
            wire $leg_route leg $leg_index metal5 [expr {$x - $line / 2.0}] $from \
                [expr {$x + $line / 2.0}] $y1 y
        } else {
            tab $leg_route leg $leg_index $unit_name bottom 0.6
            stub $leg_route leg $leg_index $x [expr {-$head + 0.1}] $y1
        }
        set x_far [expr {min($x_far, $x)}]
    }
    if {$thin_node && $k == 0} {
        wire $route $kind $index metal5 [expr {[xres XRL0A] - $line / 2.0}] $y1 \
            [expr {$gap_x + $line / 2.0}] $y2 x
        wire leg_T leg -1 metal5 [expr {[xres XRTA] - $line / 2.0}] $y1 \
            [expr {[xres XRL0A] + $line / 2.0}] $y2 x
    } elseif {$thin_node} {
        wire $route $kind $index metal5 [expr {$x_far - $line / 2.0}] $y1 \
            [expr {$gap_x + $line / 2.0}] $y2 x
    } elseif {$k == 0} {
        wire $route $kind $index {metal2 metal3} [expr {[xres XRL0A] - 3.5}] $y1 [expr {$gap_x + 3.0}] $y2 x
        wire leg_T leg -1 {metal2 metal3} [expr {[xres XRTA] - 3.5}] $y1 [expr {[xres XRL0A] + 3.5}] $y2 x
    } else {
        wire $route $kind $index {metal2 metal3} [expr {$x_far - 3.5}] $y1 [expr {$gap_x + 3.5}] $y2 x
    }
    set level_y [expr {$y1 - 1.5}]
}
set channel_bottom $level_y

# DUMMIES
# Both heads of each dummy go to a substrate tie just outside the head.
foreach name {XRD1 XRD2} {
    set x [xres $name]
    foreach sign {1 -1} {
        paint_rect metal1 [expr {$x - 1.5}] [expr {$sign * ($head - 0.1)}] \
            [expr {$x + 1.5}] [expr {$sign * ($head + 5.0)}]
        paint_rect psd [expr {$x - 1.2}] [expr {$sign * ($head + 2.4)}] \
            [expr {$x + 1.2}] [expr {$sign * ($head + 4.6)}]
        paint_rect psc [expr {$x - 0.9}] [expr {$sign * ($head + 2.7)}] \
            [expr {$x + 0.9}] [expr {$sign * ($head + 4.3)}]
    }
}

# SWITCH TABLE
# One entry per switch: name, fingers, N gate, P gate, net of the even
# diffusions, net of the odd ones. The IOUT tier holds the XSI switches and the
# DUMP tier the XSD switches at the same x, so every leg node drops straight
# through both tiers on metal4 and metal5. XSF has a tier of its own below.
# With held set, only the unit at the bus end takes the gate lines and the others are held on.
proc chain {prefix units start bus gate_n gate_p node_right {held 0}} {
    set net_prefix [string range $prefix 1 end]
    set devices {}
    set previous $start
    for {set i 1} {$i <= $units} {incr i} {
        set next [expr {$i == $units ? $bus : "${net_prefix}_$i"}]
        if {$held && $i < $units} {
            lappend devices [list ${prefix}_$i 1 VDD VSS $previous $next]
        } else {
            lappend devices [list ${prefix}_$i 1 $gate_n $gate_p $previous $next]
        }
        set previous $next
    }
    if {!$node_right} {
        return $devices
    }
    set flipped {}
    foreach device [lreverse $devices] {
        lassign $device name fingers gn gp left right
        lappend flipped [list $name $fingers $gn $gp $right $left]
    }
    return $flipped
}

proc tier_groups {side} {
    if {$side eq "I"} {
        set bus IOUT
        set gates {GIN GIP}
        set end_gates {VSS VDD}
        set end_prefix XSTI
    } else {
        set bus DUMP
        set gates {GDN GDP}
        set end_gates {VDD VSS}
        set end_prefix XSTD
    }
    lassign $gates gn gp
    lassign $end_gates tn tp
    set groups {}
    foreach k {4 6 8 9 7 5 3} {
        set node [expr {$k == 9 ? "MSB" : "S$k"}]
        set fingers [expr {1 << ($k - 3)}]
        lappend groups [list $node [list [list XS${side}$k $fingers $gn$k $gp$k $node $bus]]]
    }
    # the chains of the LSB end sit under their second leg units
    lappend groups [list S2 [chain XS${side}2 2 S2 $bus ${gn}2 ${gp}2 0 1]]
    lappend groups [list S1 [chain XS${side}1 4 S1 $bus ${gn}1 ${gp}1 0 1]]
    lappend groups [list S0 [chain XS${side}0 8 S0 $bus ${gn}0 ${gp}0 0 1]]
    lappend groups [list ST [chain $end_prefix 8 ST $bus $tn $tp 0]]
    return $groups
}

# DEVICE GEOMETRY
# Contacts and gate contacts of each switch cell, read back from the generated cell.
proc switch_cell {type fingers} {
    global cell_info
    if {$type eq "N"} {
        set cell [generated sg13_hv_nmos w 0.45 l 0.45 nf $fingers guard 0 topc 0 botc 1 viagate 0]
        set diffusion hvndiff
    } else {
        set cell [generated sg13_hv_pmos w 0.4 l 0.4 nf $fingers guard 0 topc 1 botc 0 viagate 0]
        set diffusion hvpdiff
    }
    if {![info exists cell_info($cell)]} {
        set contacts [clusters [section_rects $cell via1]]
        set gate_contacts [clusters [section_rects $cell polycont]]
        if {[llength $contacts] != $fingers + 1 || [llength $gate_contacts] != $fingers} {
            error "$cell: [llength $contacts] contacts and [llength $gate_contacts] gate contacts for $fingers fingers"
        }
        set diff [clusters [section_rects $cell $diffusion]]
        set ylo 1e9
        set yhi -1e9
        foreach rect $diff {
            set ylo [expr {min($ylo, [lindex $rect 1])}]
            set yhi [expr {max($yhi, [lindex $rect 3])}]
        }
        set cell_info($cell) [list $contacts $gate_contacts $ylo $yhi]
    }
    return [list $cell {*}$cell_info($cell)]
}

set finger_n 0.83
set device_gap 1.0
set group_gap 4.0
proc device_width {fingers} {
    global finger_n
    return [expr {$fingers * $finger_n + 0.3}]
}

# x of every device centre, the MSB group centred under XRL9B
set x 0.0
set centres {}
foreach group [tier_groups I] {
    lassign $group node devices
    set start $x
    foreach device $devices {
        lassign $device name fingers
        set width [device_width $fingers]
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $device_gap}]
    }
    set span($node) [list $start [expr {$x - $device_gap}]]
    set x [expr {$x + $group_gap}]
}
set sense_x [xres XRL9B]
set shift [expr {$sense_x - ([lindex $span(MSB) 0] + [lindex $span(MSB) 1]) / 2.0}]
set shifted {}
foreach value $centres {
    lappend shifted [expr {$value + $shift}]
}
set centres $shifted
set groups_iout [tier_groups I]
set tier_left [expr {[lindex $span([lindex $groups_iout 0 0]) 0] + $shift - 4.0}]
set tier_right [expr {[lindex $span([lindex $groups_iout end 0]) 1] + $shift + 4.0}]
set block_left [expr {$tier_left - 4.0}]
set block_right [expr {$tier_right + 8.0}]
set xsf_half [expr {[device_width 128] / 2.0 + 4.0}]
array set tier_span [list D [list $tier_left $tier_right] I [list $tier_left $tier_right] \
    F [list [expr {$sense_x - $xsf_half}] [expr {$sense_x + $xsf_half}]]]
set vdd_x [expr {$block_right - 2.0}]
set vss_x [expr {$block_right - 5.0}]

# Leg node nets, their drop x and track widths in the tiers
array set node_width {MSB 6.0 S8 4.0 S7 3.0 RFS 4.0}
array set drop_width {MSB 10.0 S8 6.0 S7 5.0 RFS 4.0}
# Bus tracks per tier. IOUT is kept narrow against its capacitance, and its
# lower track is doubled on metal4 and metal5 instead.
array set bus_width {D,lower 12.0 D,upper 6.0 I,lower 8.0 I,upper 3.0 F,lower 3.0 F,upper 3.0}
set supply_rails {}

# Substrate or well tie strip with its contacts and metal1.
proc tie_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        paint_rect psd $x1 $y1 $x2 $y2
        paint_rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    } else {
        paint_rect nsd $x1 $y1 $x2 $y2
        paint_rect nsc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
    paint_rect metal1 $x1 $y1 $x2 $y2
}

# Greedy levels for intervals {net x1 x2}, nets on one level at least 1.5 um apart.
proc levels {intervals} {
    set ends {}
    set result {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net x1 x2
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $x1 - 1.5} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $level $x2
        }
        lappend result [list $net $level]
    }
    return $result
}

# Jumper from a gate bar to a rail, hopping over the other rail on metal2 when needed.
proc gate_tie {x y_from y_to hop_y1 hop_y2} {
    if {$hop_y1 eq ""} {
        paint_rect metal1 [expr {$x - 0.3}] $y_from [expr {$x + 0.3}] $y_to
        return
    }
    paint_rect metal1 [expr {$x - 0.3}] $y_from [expr {$x + 0.3}] $hop_y1
    set sign [expr {$hop_y2 > $hop_y1 ? 1 : -1}]
    vias "" "" 0 via1 [expr {$x - 0.5}] [expr {$hop_y1 - $sign * 0.9}] [expr {$x + 0.5}] $hop_y1
    paint_rect metal2 [expr {$x - 0.5}] [expr {$hop_y1 - $sign * 0.9}] \
        [expr {$x + 0.5}] [expr {$hop_y2 + $sign * 0.9}]
    vias "" "" 0 via1 [expr {$x - 0.5}] $hop_y2 [expr {$x + 0.5}] [expr {$hop_y2 + $sign * 0.9}]
    paint_rect metal1 [expr {$x - 0.3}] $hop_y2 [expr {$x + 0.3}] $y_to
}

# One tier: VSS and VDD rails, the P row with its gates above, the leg node
# tracks between the rows, the N row with its gates below, and the bus on
# metal3 on both sides.
proc draw_tier {tier devices centres bus y_top drops} {
    global middle_track bus_track block_left block_right tier_span
    global node_width drop_width bus_width supply_rails

    # upper rails and bus track
    set vss_top [list [expr {$y_top - 2.0}] $y_top]
    set vdd_top [list [expr {$y_top - 7.0}] [expr {$y_top - 5.0}]]
    set well_top [expr {$y_top - 3.5}]
    tie_strip p $block_left [lindex $vss_top 0] $block_right [lindex $vss_top 1]
    tie_strip n $block_left [lindex $vdd_top 0] $block_right [lindex $vdd_top 1]
    lappend supply_rails [list VSS {*}$vss_top] [list VDD {*}$vdd_top]
    set upper_hi [expr {[lindex $vdd_top 0] - 3.0}]
    lassign $tier_span($tier) tier_left tier_right
    set upper_lo [expr {$upper_hi - $bus_width($tier,upper)}]
    paint_rect metal3 $tier_left $upper_lo $tier_right $upper_hi
    set bus_track($tier,upper) [list $tier_left $upper_lo $tier_right $upper_hi]

    # P row
    lassign [switch_cell P 1] - - gates
    set gate_hi [expr {[lindex $gates 0 3] + 0.6}]
    set y_p [expr {$upper_lo - 1.5 - $gate_hi}]
    set p_low 0.0
    set index 0
    foreach device $devices {
        lassign $device name fingers gn gp even odd
        lassign [switch_cell P $fingers] cell contacts gates ylo yhi
        place $cell ${name}P [lindex $centres $index] $y_p
        set p_low [expr {min($p_low, $ylo)}]
        # the narrow PMOS leaves its contact metal under the minimum area (M1.d)
        foreach contact $contacts {
            lassign $contact x1 y1 x2 y2
            set xc [expr {[lindex $centres $index] + ($x1 + $x2) / 2.0}]
            paint_rect metal1 [expr {$xc - 0.15}] [expr {$y_p + $y1 - 0.25}] \
                [expr {$xc + 0.15}] [expr {$y_p + $y2 + 0.005}]
        }
        incr index
    }
    set ntap_hi [expr {$y_p + $p_low - 1.5}]
    set ntap_lo [expr {$ntap_hi - 1.0}]
    tie_strip n $block_left $ntap_lo $block_right $ntap_hi
    lappend supply_rails [list VDD $ntap_lo $ntap_hi]
    set well_bottom [expr {$ntap_lo - 0.6}]
    paint_rect nwell [expr {$block_left - 0.6}] $well_bottom [expr {$block_right + 0.6}] $well_top

    # stubs of every diffusion, and the nets that need a track between the rows
    set stubs {}
    set index 0
    foreach device $devices {
        lassign $device name fingers gn gp even odd
        set x0 [lindex $centres $index]
        lassign [switch_cell P $fingers] cell contacts
        set i 0
        foreach contact $contacts {
            lassign $contact x1 y1 x2 y2
            set net [expr {$i % 2 ? $odd : $even}]
            lappend stubs [list P $net [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y_p + $y1}] [expr {$y_p + $y2}]]
            incr i
        }
        lassign [switch_cell N $fingers] cell contacts
        set i 0
        foreach contact $contacts {
            lassign $contact x1 y1 x2 y2
            set net [expr {$i % 2 ? $odd : $even}]
            lappend stubs [list N $net [expr {$x0 + ($x1 + $x2) / 2.0}] $y1 $y2]
            incr i
        }
        incr index
    }
    array set extent {}
    foreach stub $stubs {
        lassign $stub type net x
        if {$net eq $bus} continue
        if {![info exists extent($net)]} {
            set extent($net) [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
        } else {
            lassign $extent($net) a b
            set extent($net) [list [expr {min($a, $x - 0.3)}] [expr {max($b, $x + 0.3)}]]
        }
    }
    set intervals {}
    foreach net [array names extent] {
        lassign $extent($net) a b
        if {[dict exists $drops $net]} {
            set dx [dict get $drops $net]
            set dw [expr {[info exists drop_width($net)] ? $drop_width($net) : 3.0}]
            set a [expr {min($a, $dx - $dw / 2.0 - 0.5)}]
            set b [expr {max($b, $dx + $dw / 2.0 + 0.5)}]
        }
        set extent($net) [list $a $b]
        lappend intervals [list $net $a $b]
    }
    set level_of [levels $intervals]
    set level_height {}
    foreach item $level_of {
        lassign $item net level
        set width [expr {[info exists node_width($net)] ? $node_width($net) : ([dict exists $drops $net] ? 3.5 : 2.0)}]
        while {[llength $level_height] <= $level} {lappend level_height 0.0}
        lset level_height $level [expr {max([lindex $level_height $level], $width)}]
    }
    set y [expr {$well_bottom - 1.0}]
    set level_top {}
    foreach height $level_height {
        lappend level_top $y
        set y [expr {$y - $height - 1.0}]
    }
    foreach item $level_of {
        lassign $item net level
        set width [expr {[info exists node_width($net)] ? $node_width($net) : ([dict exists $drops $net] ? 3.5 : 2.0)}]
        set hi [lindex $level_top $level]
        set lo [expr {$hi - $width}]
        lassign $extent($net) a b
        paint_rect metal3 $a $lo $b $hi
        set middle_track($tier,$net) [list $a $lo $b $hi]
    }
    set ptap_hi [expr {$y - 1.0}]
    set ptap_lo [expr {$ptap_hi - 1.0}]
    tie_strip p $block_left $ptap_lo $block_right $ptap_hi
    lappend supply_rails [list VSS $ptap_lo $ptap_hi]

    # N row
    lassign [switch_cell N 1] - - - ylo yhi
    set y_n [expr {$ptap_lo - 1.5 - $yhi}]
    set index 0
    foreach device $devices {
        lassign $device name fingers
        lassign [switch_cell N $fingers] cell
        place $cell ${name}N [lindex $centres $index] $y_n
        incr index
    }
    lassign [switch_cell N 1] - - gates
    set bar_n_lo [expr {$y_n + [lindex $gates 0 1] - 0.6}]
    set lower_hi [expr {$bar_n_lo - 1.5}]
    set lower_lo [expr {$lower_hi - $bus_width($tier,lower)}]
    paint_rect metal3 $tier_left $lower_lo $tier_right $lower_hi
    set bus_track($tier,lower) [list $tier_left $lower_lo $tier_right $lower_hi]

    # lower rails
    set vss_bottom [list [expr {$lower_lo - 5.0}] [expr {$lower_lo - 3.0}]]
    set vdd_bottom [list [expr {$lower_lo - 9.0}] [expr {$lower_lo - 7.0}]]
    tie_strip p $block_left [lindex $vss_bottom 0] $block_right [lindex $vss_bottom 1]
    tie_strip n $block_left [lindex $vdd_bottom 0] $block_right [lindex $vdd_bottom 1]
    paint_rect nwell [expr {$block_left - 0.6}] [expr {[lindex $vdd_bottom 0] - 0.6}] \
        [expr {$block_right + 0.6}] [expr {[lindex $vdd_bottom 1] + 0.6}]
    lappend supply_rails [list VSS {*}$vss_bottom] [list VDD {*}$vdd_bottom]

    # stubs to the tracks
    foreach stub $stubs {
        lassign $stub type net x y1 y2
        if {$type eq "N"} {
            set y1 [expr {$y1 + $y_n}]
            set y2 [expr {$y2 + $y_n}]
        }
        if {$net eq $bus} {
            if {$type eq "N"} {
                set target [expr {($lower_lo + $lower_hi) / 2.0}]
            } else {
                set target [expr {($upper_lo + $upper_hi) / 2.0}]
            }
        } else {
            lassign $middle_track($tier,$net) - lo - hi
            set target [expr {$type eq "N" ? $lo + 0.3 : $hi - 0.3}]
        }
        set from [expr {$target > $y2 ? $y1 : $y2}]
        set to [expr {$target > $y2 ? $target + 0.2 : $target - 0.2}]
        paint_rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
        paint_rect via2 [expr {$x - 0.1}] [expr {$target - 0.1}] [expr {$x + 0.1}] [expr {$target + 0.1}]
    }

    # gate bars, joined over runs of one gate net, labelled or tied to a rail
    foreach type {N P} {
        set runs {}
        set index 0
        foreach device $devices {
            lassign $device name fingers gn gp
            set net [expr {$type eq "N" ? $gn : $gp}]
            lassign [switch_cell $type $fingers] cell contacts gates
            set x0 [lindex $centres $index]
            set a [expr {$x0 + [lindex $gates 0 0] - 0.05}]
            set b [expr {$x0 + [lindex $gates end 2] + 0.05}]
            set glo [lindex $gates 0 1]
            set ghi [lindex $gates 0 3]
            if {[llength $runs] && [lindex $runs end 0] eq $net} {
                lset runs end 2 $b
            } else {
                lappend runs [list $net $a $b $glo $ghi]
            }
            incr index
        }
        foreach run $runs {
            lassign $run net a b glo ghi
            if {$type eq "N"} {
                set y1 [expr {$y_n + $glo - 0.6}]
                set y2 [expr {$y_n + $ghi}]
            } else {
                set y1 [expr {$y_p + $glo}]
                set y2 [expr {$y_p + $ghi + 0.6}]
            }
            paint_rect metal1 $a $y1 $b $y2
            set xm [expr {($a + $b) / 2.0}]
            if {$net ni {VDD VSS}} {
                port_label $net metal1 $xm [expr {($y1 + $y2) / 2.0}]
            } elseif {$type eq "N" && $net eq "VSS"} {
                gate_tie $xm $y1 [lindex $vss_bottom 1] "" ""
            } elseif {$type eq "N"} {
                gate_tie $xm $y1 [lindex $vdd_bottom 1] [expr {[lindex $vss_bottom 1] + 1.2}] \
                    [expr {[lindex $vss_bottom 0] - 1.2}]
            } elseif {$net eq "VDD"} {
                gate_tie $xm $y2 [lindex $vdd_top 0] "" ""
            } else {
                gate_tie $xm $y2 [lindex $vss_top 0] [expr {[lindex $vdd_top 0] - 1.2}] \
                    [expr {[lindex $vdd_top 1] + 1.2}]
            }
        }
    }

    return [expr {[lindex $vdd_bottom 0] - 1.5}]
}

# LEG NODE DROPS
# Each leg node comes down on metal4 at the centre of its contacts in the
# IOUT tier, the MSB node under XRL9B.
set devices_iout {}
set devices_dump {}
foreach group [tier_groups I] {lappend devices_iout {*}[lindex $group 1]}
foreach group [tier_groups D] {lappend devices_dump {*}[lindex $group 1]}
set node_nets {MSB S8 S7 S6 S5 S4 S3 S2 S1 S0 ST}
array set drop_sum {}
set index 0
foreach device $devices_iout {
    lassign $device name fingers gn gp even odd
    lassign [switch_cell N $fingers] cell contacts
    set i 0
    foreach contact $contacts {
        set net [expr {$i % 2 ? $odd : $even}]
        if {$net in $node_nets} {
            set x [expr {[lindex $centres $index] + ([lindex $contact 0] + [lindex $contact 2]) / 2.0}]
            lappend drop_sum($net) $x
        }
        incr i
    }
    incr index
}
set drops [dict create]
foreach net $node_nets {
    set total 0.0
    foreach x $drop_sum($net) {set total [expr {$total + $x}]}
    dict set drops $net [expr {$total / [llength $drop_sum($net)]}]
}
dict set drops MSB $sense_x
set rfs_x [expr {$sense_x - 20.0}]

# The LSB end nets drop straight from their second leg units on metal5.
array set direct_source {S3 XRL3B S2 XRL2B S1 XRL1B S0 XRL0B ST XRTB}
foreach net [array names direct_source] {
    dict set drops $net [xres $direct_source($net)]
    set drop_width($net) 2.0
    set node_width($net) 2.0
}

# TIERS
# DUMP tier on top, then the IOUT tier, then the XSF tier.
set distribution_top [expr {$channel_bottom - 2.0}]
set distribution_width {MSB 8.0 S8 8.0 S7 6.0 S6 5.0 S5 4.0 RFS 3.0}
set y $distribution_top
set level_y {}
foreach net [concat $node_nets RFS] {
    if {[info exists direct_source($net)]} continue
    set width [expr {[dict exists $distribution_width $net] ? [dict get $distribution_width $net] : 3.0}]
    dict set level_y $net [list [expr {$y - $width}] $y]
    set y [expr {$y - $width - 1.5}]
}
set tier_top [expr {$y - 2.0}]
set dump_bottom [draw_tier D $devices_dump $centres DUMP $tier_top $drops]
set iout_bottom [draw_tier I $devices_iout $centres IOUT $dump_bottom $drops]
set xsf_device [list [list XSF 128 VDD VSS RFS IOUT]]
set xsf_bottom [draw_tier F $xsf_device [list $sense_x] IOUT $iout_bottom [dict create RFS $rfs_x]]

# DUMMY TIES
# Both heads of each dummy are joined outside the array and run down to the
# top VSS rail, which is carried out to both ends of the array.
set rail_left [expr {min([xres XRD1] - 6.0, $block_left)}]
set rail_right [expr {max([xres XRD2] + 6.0, $block_right)}]
paint_rect metal1 $rail_left [expr {$tier_top - 2.0}] $rail_right $tier_top
foreach name {XRD1 XRD2} side {-1 1} {
    set x [xres $name]
    set outer [expr {$x + $side * 4.5}]
    foreach sign {1 -1} {
        paint_rect metal1 $x [expr {$sign * ($head + 2.0)}] $outer [expr {$sign * ($head + 5.0)}]
    }
    paint_rect metal1 [expr {$outer - $side * 1.0}] [expr {$head + 5.0}] [expr {$outer}] $tier_top
}

# BUS STRAPS
# metal4 straps join the two bus tracks of a tier at both ends and beside the sense point
foreach tier {D I F} {
    lassign $bus_track($tier,lower) - lower_lo - lower_hi
    lassign $bus_track($tier,upper) - upper_lo - upper_hi
    lassign $tier_span($tier) left right
    foreach x [list [expr {$left + 1.5}] [expr {$sense_x - 14.0}] \
                   [expr {$sense_x + 14.0}] [expr {$right - 1.5}]] {
        paint_rect metal4 [expr {$x - 1.5}] $lower_lo [expr {$x + 1.5}] $upper_hi
        vias "" "" 0 via3 [expr {$x - 1.5}] $lower_lo [expr {$x + 1.5}] $lower_hi
        vias "" "" 0 via3 [expr {$x - 1.5}] $upper_lo [expr {$x + 1.5}] $upper_hi
    }
}

# The IOUT tier's lower track, which no drop crosses but the one of RFS, is
# doubled on metal4 and metal5. A window without vias takes the IOUT label.
lassign $bus_track(I,lower) xa ya xb yb
set label_x [expr {$sense_x + 8.0}]
foreach {a b} [list $xa [expr {$rfs_x - 5.0}] [expr {$rfs_x + 5.0}] $xb] {
    paint_rect metal4 $a $ya $b $yb
    paint_rect metal5 $a $ya $b $yb
}
set cuts [lsort -real -index 0 [list [list [expr {$rfs_x - 5.0}] [expr {$rfs_x + 5.0}]] \
    [list [expr {$label_x - 1.0}] [expr {$label_x + 1.0}]]]]
set start $xa
foreach cut $cuts {
    lassign $cut a b
    stack "" "" 0 3 5 $start $ya $a $yb
    set start $b
}
stack "" "" 0 3 5 $start $ya $xb $yb

# Rf switch to the IOUT sense point: XSF's upper track up to the IOUT tier's lower track
lassign $bus_track(F,upper) - f_lo - f_hi
lassign $bus_track(I,lower) - i_lo - i_hi
paint_rect metal4 [expr {$sense_x - 3.0}] $f_lo [expr {$sense_x + 3.0}] $i_hi
vias "" "" 0 via3 [expr {$sense_x - 3.0}] $f_lo [expr {$sense_x + 3.0}] $f_hi
vias "" "" 0 via3 [expr {$sense_x - 3.0}] $i_lo [expr {$sense_x + 3.0}] $i_hi

# Sense points, the worst tap on a single lower track
port_label IOUT metal3 $label_x [expr {($i_lo + $i_hi) / 2.0}]
lassign $bus_track(D,lower) - d_lo - d_hi
port_label DUMP metal3 $sense_x [expr {($d_lo + $d_hi) / 2.0}]
# Worst path on each side of the sense point; the RFS window leaves metal3 alone.
record iout_left iout 0 wire Metal3|Metal4|Metal5 $bus_width(I,lower) [expr {$label_x - $tier_left - 10.0}]
record iout_left iout 0 wire Metal3 $bus_width(I,lower) 10.0
foreach route {iout_left iout_right} {
    record $route iout 0 via Via3 [expr {$bus_width(I,lower) - 0.2}] 8.0
    record $route iout 0 via Via4 [expr {$bus_width(I,lower) - 0.2}] 8.0
}
record iout_right iout 0 wire Metal3|Metal4|Metal5 $bus_width(I,lower) [expr {$tier_right - $label_x}]
record dump_route dump 0 wire Metal3 $bus_width(D,lower) \
    [expr {max($sense_x - $tier_left, $tier_right - $sense_x)}]

# DISTRIBUTION
# Metal1 and metal2 stubs from the lower heads of the second leg units and of
# Rf, metal3 tracks to the drops, metal4 drops through the tiers. The LSB end
# nets come straight down on metal5 instead.
set sources {MSB XRL9B S8 XRL8B S7 XRL7B S6 XRL6B S5 XRL5B S4 XRL4B S3 XRL3B
             S2 XRL2B S1 XRL1B S0 XRL0B ST XRTB RFS XRF}
array set stub_width {MSB 8.0 S8 7.0 S7 6.0 RFS 3.0}
foreach {net unit_name} $sources {
    if {$net eq "RFS"} {
        set route rf
        set kind rf
        set index 0
        set drop_x $rfs_x
        set landing F
    } else {
        set k [expr {$net eq "MSB" ? 9 : ($net eq "ST" ? "T" : [string range $net 1 end])}]
        set route leg_$k
        set kind leg
        set index [expr {$k eq "T" ? -1 : $k}]
        set drop_x [dict get $drops $net]
        set landing I
    }
    set x [xres $unit_name]
    if {[info exists direct_source($net)]} {
        set dw $drop_width($net)
        set line $thin_width($k)
        set from [lift $route $kind $index $unit_name bottom]
        lassign $middle_track($landing,$net) ta t_lo tb t_hi
        wire $route $kind $index metal5 [expr {$x - $line / 2.0}] $t_lo [expr {$x + $line / 2.0}] $from y
        foreach tier {D I} {
            lassign $middle_track($tier,$net) ta t_lo tb t_hi
            stack "" "" 0 3 5 [expr {$x - $dw / 2.0}] $t_lo [expr {$x + $dw / 2.0}] $t_hi
        }
        record $route $kind $index via Via3 [expr {$dw - 0.2}] [expr {$t_hi - $t_lo - 0.2}]
        record $route $kind $index via Via4 [expr {$dw - 0.2}] [expr {$t_hi - $t_lo - 0.2}]
        record $route $kind $index wire Metal3 [expr {$t_hi - $t_lo}] \
            [expr {max($x - $ta, $tb - $x)}]
        continue
    }
    set width [expr {[info exists stub_width($net)] ? $stub_width($net) : 5.0}]
    lassign [dict get $level_y $net] lo hi
    set top [expr {-$head - 3.0}]
    tab $route $kind $index $unit_name bottom
    wire $route $kind $index {metal1 metal2} [expr {$x - $width / 2.0}] $top \
        [expr {$x + $width / 2.0}] $lo y
    vias $route $kind $index via1 [expr {$x - $width / 2.0}] [expr {$top - $width}] \
        [expr {$x + $width / 2.0}] $top
    vias $route $kind $index via1 [expr {$x - $width / 2.0}] $lo [expr {$x + $width / 2.0}] $hi
    vias $route $kind $index via2 [expr {$x - $width / 2.0}] $lo [expr {$x + $width / 2.0}] $hi
    set dw [expr {[info exists drop_width($net)] ? $drop_width($net) : 3.0}]
    set a [expr {min($x - $width / 2.0, $drop_x - $dw / 2.0)}]
    set b [expr {max($x + $width / 2.0, $drop_x + $dw / 2.0)}]
    wire $route $kind $index metal3 $a $lo $b $hi x
    stack $route $kind $index 3 5 [expr {$drop_x - $dw / 2.0}] $lo [expr {$drop_x + $dw / 2.0}] $hi
    lassign $middle_track($landing,$net) ta t_lo tb t_hi
    wire $route $kind $index {metal4 metal5} [expr {$drop_x - $dw / 2.0}] $t_lo \
        [expr {$drop_x + $dw / 2.0}] $lo y
    foreach tier [expr {$landing eq "I" ? {D I} : {F}}] {
        lassign $middle_track($tier,$net) ta t_lo tb t_hi
        stack "" "" 0 3 5 [expr {$drop_x - $dw / 2.0}] $t_lo [expr {$drop_x + $dw / 2.0}] $t_hi
    }
    lassign $middle_track($landing,$net) ta t_lo tb t_hi
    record $route $kind $index via Via3 [expr {$dw - 0.2}] [expr {$t_hi - $t_lo - 0.2}]
    record $route $kind $index via Via4 [expr {$dw - 0.2}] [expr {$t_hi - $t_lo - 0.2}]
    record $route $kind $index wire Metal3 [expr {$t_hi - $t_lo}] \
        [expr {max($drop_x - $ta, $tb - $drop_x)}]
}
port_label MSB metal1 [xres XRL9B] [expr {-$head - 1.5}]

# SUPPLY
# metal2 verticals at the right end join every VDD and every VSS rail and strip
set vdd_low 1e9
set vdd_high -1e9
set vss_low 1e9
set vss_high -1e9
foreach rail $supply_rails {
    lassign $rail net lo hi
    set x [expr {$net eq "VDD" ? $vdd_x : $vss_x}]
    vias "" "" 0 via1 [expr {$x - 0.8}] $lo [expr {$x + 0.8}] $hi
    if {$net eq "VDD"} {
        set vdd_low [expr {min($vdd_low, $lo)}]
        set vdd_high [expr {max($vdd_high, $hi)}]
    } else {
        set vss_low [expr {min($vss_low, $lo)}]
        set vss_high [expr {max($vss_high, $hi)}]
    }
}
paint_rect metal2 [expr {$vdd_x - 0.8}] $vdd_low [expr {$vdd_x + 0.8}] $vdd_high
paint_rect metal2 [expr {$vss_x - 0.8}] $vss_low [expr {$vss_x + 0.8}] $vss_high
lassign $bus_track(D,upper) - lo - hi
port_label VSS metal2 $vss_x [expr {($lo + $hi) / 2.0}]
port_label VDD metal2 $vdd_x [expr {($lo + $hi) / 2.0}]

# OUTPUT
set handle [open $routes_file w]
puts $handle "# route kind index element layer width_um length_um count"
foreach line $route_lines {puts $handle $line}
close $handle
load ladder_core
select top cell
writeall force
gds write ladder_core.gds
puts "ladder_core: [llength $route_lines] route elements"

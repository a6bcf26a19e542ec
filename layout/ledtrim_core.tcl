# ledtrim_core layout

# Devices: name, kind, finger W and L (um), fingers, drain, gate, source
set devices {
    pump.XM1       n  6     4.8   2   IREF    IREF    VSS
    pump.XM2       n  6     4.8   2   VBP     IREF    VSS
    pump.XM3       n  7     4.8   1   VCP     IREF    VSS
    pump.XM4       p  1     0.5   1   VCP     VCP     VDD
    pump.XM5       p  4     0.15  2   SA      VSS     VDD
    pump.XM6       p  1.1   1.3   33  QA      VBP     SA
    pump.XM7       p  1     0.5   16  VBP     VCP     QA
    pump.XM8       p  5.5   0.15  4   SB      VSS     VDD
    pump.XM9       p  1.1   1.3   83  QB      VBP     SB
    pump.XM10      p  1     0.5   44  VBN     VCP     QB
    pump.XM11      n  0.5   0.5   30  VBN     VCN     QN
    pump.XM12      n  6     1.2   8   QN      VBN     SN0
    pump.XM13      n  4     0.15  1   SN0     VDD     VSS
    pump.XM14      p  1.1   1.3   23  VCN     VBP     VDD
    pump.XM15      n  0.5   0.5   1   VCN     VCN     VSS
    pump.XM16      p  5     0.15  4   SP      UPB     VDD
    pump.XM17      p  1.1   1.3   75  XP      VBP     SP
    pump.XM18      p  1     0.5   40  OUT     VCP     XP
    pump.XM19      n  0.5   0.5   30  OUT     VCN     XN
    pump.XM20      n  6     1.2   8   XN      VBN     SN
    pump.XM21      n  4     0.15  1   SN      DN      VSS
    pump.XM22      p  5     0.15  4   SPD     UP      VDD
    pump.XM23      p  1.1   1.3   75  XPD     VBP     SPD
    pump.XM26      p  1     0.5   40  VSS     VCP     XPD
    pump.XM27      n  0.5   0.5   30  VDD     VCN     XND
    pump.XM24      n  6     1.2   8   XND     VBN     SND
    pump.XM25      n  4     0.15  1   SND     DNB     VSS
    pump.XM28      p  6.55  1     16  VDD     SN      VDD
    pump.XM29      p  6.55  1     16  VDD     SND     VDD
    trim.XMI0N     n  0.42  0.15  1   TRIM0B  TRIM0   VSS
    trim.XMI0P     p  0.84  0.15  1   TRIM0B  TRIM0   VDD
    trim.XMT0      p  0.5   0.15  1   T0      TRIM0B  VDD
    trim.XMS0      p  1.1   1.3   1   D0      VBP     T0
    trim.XMA0      p  0.42  0.15  1   XP      UPB     D0
    trim.XMB0      p  0.42  0.15  1   XPD     UP      D0
    trim.XMI1N     n  0.42  0.15  1   TRIM1B  TRIM1   VSS
    trim.XMI1P     p  0.84  0.15  1   TRIM1B  TRIM1   VDD
    trim.XMT1      p  1.0   0.15  1   T1      TRIM1B  VDD
    trim.XMS1      p  1.1   1.3   2   D1      VBP     T1
    trim.XMA1      p  0.42  0.15  1   XP      UPB     D1
    trim.XMB1      p  0.42  0.15  1   XPD     UP      D1
    trim.XMI2N     n  0.42  0.15  1   TRIM2B  TRIM2   VSS
    trim.XMI2P     p  0.84  0.15  1   TRIM2B  TRIM2   VDD
    trim.XMT2      p  2.0   0.15  1   T2      TRIM2B  VDD
    trim.XMS2      p  1.1   1.3   4   D2      VBP     T2
    trim.XMA2      p  0.42  0.15  1   XP      UPB     D2
    trim.XMB2      p  0.42  0.15  1   XPD     UP      D2
    trim.XMI3N     n  0.42  0.15  1   TRIM3B  TRIM3   VSS
    trim.XMI3P     p  0.84  0.15  1   TRIM3B  TRIM3   VDD
    trim.XMT3      p  4.0   0.15  1   T3      TRIM3B  VDD
    trim.XMS3      p  1.1   1.3   8   D3      VBP     T3
    trim.XMA3      p  0.42  0.15  1   XP      UPB     D3
    trim.XMB3      p  0.42  0.15  1   XPD     UP      D3
    trim.XMTH      p  0.42  0.15  1   TH      CAL     VDD
    trim.XMSH1     p  1.1   1.3   1   MH      VBP     TH
    trim.XMSH2     p  1.1   1.3   1   DH      VBP     MH
    trim.XMAH      p  0.42  0.15  1   XP      UPB     DH
    trim.XMBH      p  0.42  0.15  1   XPD     UP      DH
    charge.XM1     n  0.5   20    1   CSD     OUT     VSS
    charge.XM2     p  4.2   0.15  4   CR      VSS     VDD
    charge.XM3     p  8.5   2     4   CG      CG      CR
    charge.XM4     p  0.42  0.15  1   CS      UPB     VDD
    charge.XM5     p  0.5   2     1   XP      CG      CS
    charge.XM6     n  0.5   0.5   6   CG      VCN     CSD
    discharge.XM1  p  1     2     1   DG      OUT     VDD
    discharge.XM2  n  6     2     4   DG      DG      DR
    discharge.XM3  n  4.2   0.15  4   DR      VDD     VSS
    discharge.XM4  n  0.5   2     1   XN      DG      DS
    discharge.XM5  n  0.42  0.15  1   DS      DN      VSS
}

# Capacitors: name, side (um), top plate, bottom plate, MIM row
set capacitors {
    pump.XC3a  31.6  VBP  VDD  0
    pump.XC3b  31.6  VBP  VDD  0
    pump.XC3c  31.6  VBP  VDD  0
    pump.XC5   22.4  VCP  VDD  0
    pump.XC4a  31.6  VBN  VSS  1
    pump.XC4b  31.6  VBN  VSS  1
    pump.XC4c  31.6  VBN  VSS  1
    pump.XC6   22.4  VCN  VSS  1
    discharge.XC1  31.6  DG  VSS  1
}

# Common-centroid arrays: unit fingers dealt point-symmetrically over rows x columns
set arrays {
    parray  p  6  52  {pump.XM6 pump.XM9 pump.XM17 pump.XM23 trim.XMS0 trim.XMS1 trim.XMS2 trim.XMS3
                       trim.XMSH1 trim.XMSH2 pump.XM14}
    narray  n  2  14  {pump.XM12 pump.XM20 pump.XM24}
}

# Blocks from bottom to top, each in its own guard ring; a row is an array row or a device list
set blocks {
    nrow    n  {{pump.XM1 pump.XM2 pump.XM19 pump.XM27 pump.XM11 pump.XM3 pump.XM13 pump.XM15 pump.XM21 pump.XM25
                 discharge.XM2 discharge.XM3 discharge.XM4 discharge.XM5
                 trim.XMI0N trim.XMI1N trim.XMI2N trim.XMI3N charge.XM6 charge.XM1}}
    narray  n  array
    parray  p  array
    prow    p  {{pump.XM16 pump.XM22 pump.XM5 pump.XM8 charge.XM2 charge.XM4
                 trim.XMI0P trim.XMT0 trim.XMA0 trim.XMB0 trim.XMI1P trim.XMT1 trim.XMA1 trim.XMB1
                 trim.XMI2P trim.XMT2 trim.XMA2 trim.XMB2 trim.XMI3P trim.XMT3 trim.XMA3 trim.XMB3
                 trim.XMTH trim.XMAH trim.XMBH pump.XM28 pump.XM29}
                {pump.XM18 pump.XM26 pump.XM7 pump.XM10 pump.XM4 charge.XM3 charge.XM5 discharge.XM1}}
}

set ports {IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD VSS}

# Net classes for the track order: switched nets are kept apart from the bias nodes that they would kick,
# and the UP side's switched nets from the DN side's
set net_classes {
    switched_up  {UP UPB SP SPD XP XPD CS D0 D1 D2 D3 DH}
    switched_dn  {DN DNB SN SND XN XND DS}
    supply       {VDD VSS}
    bias         {IREF VBP VBN VCP VCN DG CG CSD}
}

# Track orders, first lowest (channel tracks) or nearest the blocks (spines); a gap leaves gap_tracks free
set spine_order {switched_up VDD bias VSS switched_dn other}
set lower_order {switched_dn gap switched_up other supply bias}
set gate_order  {bias supply other switched_up gap switched_dn}
set gap_tracks  3

# Drawing pitches (um)
set finger_gap   0.4
set ring_margin  1.4
set block_gap    3.0
set track_pitch  0.7
set track_width  0.33
set spine_pitch  0.8
set spine_width  0.4
set spine_left   -3.0
set cap_gap      2.0

# Paint helpers
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Class of a net in net_classes, or other
proc net_class {n} {
    dict for {class nets} $::net_classes {
        if {[lsearch -exact $nets $n] >= 0} {return $class}
    }
    return other
}

# Nets sorted by name within the groups of order (net names or classes); empty names stand for
# free tracks where a gap separates two groups that are both present
proc ordered {nets order} {
    set groups [lrepeat [llength $order] {}]
    foreach n [lsort $nets] {
        set rank [lsearch -exact $order $n]
        if {$rank < 0} {set rank [lsearch -exact $order [net_class $n]]}
        if {$rank < 0} {error "net $n has no place in the order $order"}
        lset groups $rank [concat [lindex $groups $rank] [list $n]]
    }
    set result {}
    set gap 0
    foreach key $order group $groups {
        if {$key eq "gap"} {
            set gap [expr {[llength $result] > 0}]
        } elseif {[llength $group]} {
            if {$gap} {lappend result {*}[lrepeat $::gap_tracks ""]}
            set gap 0
            lappend result {*}$group
        }
    }
    return $result
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
}

# Substrate or well tap strip across a block, joined to the guard ring at both ends
proc tap_strip {kind width y} {
    box values 0um [on_grid $y]um [on_grid $width]um [on_grid $y]um
    box values [on_grid [expr {$width / 2}]]um [on_grid $y]um [on_grid [expr {$width / 2}]]um [on_grid $y]um
    if {$kind eq "p"} {
        sky130::draw_contact $width 0 0 0.08 0.17 nsd nsc li horz
    } else {
        sky130::draw_contact $width 0 0 0.08 0.17 psd psc li horz
    }
}

# Read a generated cell back as rectangles in um
proc read_cell {def} {
    writeall force $def
    set file [open $def.mag]
    set scale 0.01
    set layer ""
    set shapes {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]
        }
    }
    close $file
    file delete $def.mag
    return $shapes
}

proc bounds {shapes layers} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach {layer x1 y1 x2 y2} $shapes {
        if {$layers ne "*" && [lsearch $layers $layer] < 0} continue
        set box [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
            [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]
    }
    return $box
}

# Generate one kit cell in a scratch cell and remember its geometry
proc generate {key generator args} {
    global variants
    if {[info exists variants($key)]} {return $variants($key)}
    load scratch
    box values 0 0 0 0
    set before [cellname list children scratch]
    magic::gencell $generator g[array size variants] {*}$args
    set def ""
    foreach child [cellname list children scratch] {
        if {[lsearch $before $child] < 0} {set def $child}
    }
    set shapes [read_cell $def]
    load ledtrim_core
    set variants($key) [list $def $shapes]
    return $variants($key)
}

proc finger_variant {kind w l} {
    lassign [generate $kind/$w/$l sky130::sky130_fd_pr__${kind}fet_01v8 w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 1 full_metal 1] def shapes
    set diff [bounds $shapes {pdiff ndiff pdiffc ndiffc pmos nmos}]
    set strips {}
    foreach {layer x1 y1 x2 y2} $shapes {
        if {$layer eq "pdiffc" || $layer eq "ndiffc"} {lappend strips [expr {($x1 + $x2) / 2}]}
    }
    set pad [bounds $shapes polycont]
    return [dict create def $def bbox [bounds $shapes *] diff $diff \
        strips [lsort -real $strips] gate [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}] \
        pad [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}]]
}

# Place a cell with its origin at x, y
proc place {def x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $def child 0 0
}

# Deal unit fingers point-symmetrically over an array
proc deal {rows columns members} {
    global device
    set slots [expr {$rows * $columns}]
    set half [expr {$slots / 2}]
    set halves {}
    set odd {}
    set total 0
    foreach member $members {
        set count [dict get $device($member) fingers]
        lappend halves [expr {$count / 2}]
        incr total [expr {$count / 2}]
        if {$count % 2} {lappend odd $member}
    }
    set spread [expr {$half - ([llength $odd] + 1) / 2}]
    if {$total > $spread} {error "array of $rows x $columns is too small for $members"}

    # spread each half-count evenly over the first half
    set first {}
    set placed [lrepeat [llength $members] 0]
    for {set slot 0} {$slot < $spread} {incr slot} {
        set best -1
        set deficit -1e9
        foreach member $members count $halves index [lsearch -all $members *] {
            set want [expr {double($count) * ($slot + 1) / $spread - [lindex $placed $index]}]
            if {[lindex $placed $index] < $count && $want > $deficit} {
                set best $index
                set deficit $want
            }
        }
        if {$best < 0} {
            lappend first dummy
        } else {
            lappend first [lindex $members $best]
            lset placed $best [expr {[lindex $placed $best] + 1}]
        }
    }

    # keep the first-half slots nearest the centre for the odd units, fill the rest row by row,
    # and give every slot (row, column) the device of (rows - 1 - row, columns - 1 - column)
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set near {}
    for {set slot 0} {$slot < $half} {incr slot} {
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        lappend near [list $slot [expr {hypot(2.5 * ($row - $centre_row), $column - $centre_column)}]]
    }
    set near [lmap item [lsort -real -index 1 $near] {lindex $item 0}]
    set centre [lrange $near 0 [expr {$half - $spread - 1}]]
    set grid [lrepeat $rows [lrepeat $columns dummy]]
    set next 0
    for {set slot 0} {$slot < $half} {incr slot} {
        if {[lsearch $centre $slot] >= 0} continue
        set member [lindex $first $next]
        incr next
        lset grid [expr {$slot / $columns}] [expr {$slot % $columns}] $member
        set image [expr {$slots - 1 - $slot}]
        lset grid [expr {$image / $columns}] [expr {$image % $columns}] $member
    }
    set pairs {}
    foreach slot $centre {lappend pairs $slot [expr {$slots - 1 - $slot}]}
    foreach member $odd slot [lrange $pairs 0 [expr {[llength $odd] - 1}]] {
        lset grid [expr {$slot / $columns}] [expr {$slot % $columns}] $member
    }
    return $grid
}

# Load the table
foreach {name kind w l fingers drain gate source} $devices {
    set device($name) [dict create kind $kind w $w l $l fingers $fingers d $drain g $gate s $source]
}
foreach {name kind rows columns members} $arrays {
    set array_grid($name) [deal $rows $columns $members]
    set row 0
    foreach line $array_grid($name) {
        puts stdout "$name row $row: $line"
        incr row
    }
}

# Start the cell
drc off
load scratch
load ledtrim_core
box values 0 0 0 0

# Guard rings and dummies sit on the bulk supply
set ring_net(p) VDD
set ring_net(n) VSS

# Draw one finger with its terminal vias, and return its S/D and gate stubs
proc draw_finger {kind w l x base drain gate source} {
    set variant [finger_variant $kind $w $l]
    set bbox [dict get $variant bbox]
    set diff [dict get $variant diff]
    set ox [expr {$x - [lindex $bbox 0]}]
    set oy [expr {$base - [lindex $diff 1]}]
    place [dict get $variant def] $ox $oy
    set top [expr {$oy + [lindex $diff 3]}]
    set via_y [expr {$top + 0.3}]
    set sd {}
    foreach strip [dict get $variant strips] net [list $drain $source] {
        set sx [expr {$ox + $strip}]
        rect m1 [expr {$sx - 0.13}] [expr {$top - 0.2}] [expr {$sx + 0.13}] $via_y
        via1 $sx $via_y
        lappend sd [list $net $sx $via_y]
    }
    set gx [expr {$ox + [dict get $variant gate]}]
    set pad [expr {$oy + [dict get $variant pad]}]
    set gate_y [expr {$pad - 0.4}]
    rect m1 [expr {$gx - 0.13}] $gate_y [expr {$gx + 0.13}] $pad
    via1 $gx $gate_y
    return [list $sd [list [list $gate $gx $gate_y]]]
}

# Draw the blocks from the bottom up
set y 0.0
set channel_stubs {}
foreach {block kind rowspec} $blocks {
    set net $ring_net($kind)
    if {$rowspec eq "array"} {
        set rowlist {}
        foreach line $array_grid($block) {lappend rowlist [concat dummy $line dummy]}
        set is_array 1
    } else {
        set rowlist $rowspec
        set is_array 0
    }

    # place the fingers of each row from the left
    set ring_bottom $y
    set rows_drawn {}
    set x_right 0.0
    foreach row $rowlist {
        set x $ring_margin
        set placed {}
        foreach name $row {
            if {$name eq "dummy"} {
                set reference [lindex [lsearch -inline -not -all $row dummy] 0]
                set entry $device($reference)
                set w [dict get $entry w]
                set l [dict get $entry l]
                set nets [list $net $net $net]
                set count 1
            } else {
                set entry $device($name)
                set w [dict get $entry w]
                set l [dict get $entry l]
                set nets [list [dict get $entry d] [dict get $entry g] [dict get $entry s]]
                set count [expr {$is_array ? 1 : [dict get $entry fingers]}]
            }
            for {set i 0} {$i < $count} {incr i} {
                lappend placed [list $x $w $l {*}$nets]
                set variant [finger_variant $kind $w $l]
                set bbox [dict get $variant bbox]
                set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $::finger_gap}]
            }
        }
        lappend rows_drawn $placed
        set x_right [expr {max($x_right, $x)}]
    }
    set block_width [expr {$x_right + $ring_margin - $finger_gap}]

    # stack channels and rows, starting with the ring track in channel 0
    set channel_lower [list [list $net [list 0.9 [expr {$block_width / 2}] [expr {$block_width - 0.9}]] ring_bottom]]
    set y_track [expr {$y + 0.7}]
    foreach placed $rows_drawn {
        # give the channel below a track per S/D net of the row under it, then per gate net of this row
        set gate_nets {}
        foreach finger $placed {
            lassign $finger fx w l drain gate source
            if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
        }
        set lower_nets {}
        foreach item $channel_lower {
            if {[lsearch $lower_nets [lindex $item 0]] < 0} {lappend lower_nets [lindex $item 0]}
        }
        set lower_nets [ordered $lower_nets $::lower_order]
        set gate_nets [ordered $gate_nets $::gate_order]
        set track_y {}
        set channel_start $y_track
        foreach n $lower_nets {
            dict set track_y L$n $y_track
            set y_track [expr {$y_track + $track_pitch}]
        }
        foreach n $gate_nets {
            dict set track_y G$n $y_track
            set y_track [expr {$y_track + $track_pitch}]
        }
        tap_strip $kind $block_width [expr {($channel_start + $y_track - $track_pitch) / 2}]

        # set the row base so that the lowest gate via clears the last track
        set drop 0.0
        foreach finger $placed {
            lassign $finger fx w l
            set variant [finger_variant $kind $w $l]
            set d [expr {[lindex [dict get $variant diff] 1] - [dict get $variant pad] + 0.4}]
            set drop [expr {max($drop, $d)}]
        }
        set base [expr {$y_track - $track_pitch + 0.6 + $drop}]

        # draw the fingers
        set sd_all {}
        set gate_all {}
        set top_max $base
        foreach finger $placed {
            lassign $finger fx w l drain gate source
            lassign [draw_finger $kind $w $l $fx $base $drain $gate $source] sd gates
            lappend sd_all {*}$sd
            lappend gate_all {*}$gates
            foreach s $sd {set top_max [expr {max($top_max, [lindex $s 2])}]}
        }

        # join the S/D stubs of the row below, or the ring, and the gate stubs to their tracks
        set channel [list]
        foreach item $channel_lower {
            lassign $item n xs from
            set ty [dict get $track_y L$n]
            if {$from eq "ring_bottom"} {
                foreach sx $xs {
                    via1 $sx $ring_bottom
                    rect m2 [expr {$sx - 0.14}] $ring_bottom [expr {$sx + 0.14}] $ty
                    via2 $sx $ty
                    lappend channel [list $n $sx $ty]
                }
            } else {
                foreach sx $xs {
                    rect m2 [expr {$sx - 0.14}] $from [expr {$sx + 0.14}] $ty
                    via2 $sx $ty
                    lappend channel [list $n $sx $ty]
                }
            }
        }
        foreach stub $gate_all {
            lassign $stub n gx gy
            set ty [dict get $track_y G$n]
            rect m2 [expr {$gx - 0.14}] $ty [expr {$gx + 0.14}] $gy
            via2 $gx $ty
            lappend channel [list $n $gx $ty]
        }
        lappend channel_stubs $channel

        # carry the S/D stubs into the next channel
        set channel_lower {}
        foreach stub $sd_all {
            lassign $stub n sx sy
            lappend channel_lower [list $n [list $sx] $sy]
        }
        set y_track [expr {$top_max + 0.6 + $track_pitch}]
    }

    # close the block with the S/D tracks of the last row and the ring track
    set lower_nets {}
    foreach item $channel_lower {
        if {[lsearch $lower_nets [lindex $item 0]] < 0} {lappend lower_nets [lindex $item 0]}
    }
    set track_y {}
    set channel_start $y_track
    foreach n [ordered $lower_nets $::lower_order] {
        dict set track_y L$n $y_track
        set y_track [expr {$y_track + $track_pitch}]
    }
    set ring_track $y_track
    tap_strip $kind $block_width [expr {($channel_start + $ring_track) / 2}]
    set ring_top [expr {$ring_track + 0.7}]
    set channel {}
    foreach item $channel_lower {
        lassign $item n xs from
        set ty [dict get $track_y L$n]
        foreach sx $xs {
            rect m2 [expr {$sx - 0.14}] $from [expr {$sx + 0.14}] $ty
            via2 $sx $ty
            lappend channel [list $n $sx $ty]
        }
    }
    foreach sx [list 0.9 [expr {$block_width / 2}] [expr {$block_width - 0.9}]] {
        via1 $sx $ring_top
        rect m2 [expr {$sx - 0.14}] $ring_track [expr {$sx + 0.14}] $ring_top
        via2 $sx $ring_track
        lappend channel [list $net $sx $ring_track]
    }
    lappend channel_stubs $channel

    # guard ring and well
    if {$kind eq "p"} {
        set ring_types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell -0.6 [expr {$ring_bottom - 0.6}] [expr {$block_width + 0.6}] [expr {$ring_top + 0.6}]
    } else {
        set ring_types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set ring [dict merge $sky130::ruleset $ring_types {full_metal 1 viagb 100 viagt 100 viagl 0 viagr 0}]
    set cx [expr {$block_width / 2}]
    set cy [expr {($ring_bottom + $ring_top) / 2}]
    box values [on_grid $cx]um [on_grid $cy]um [on_grid $cx]um [on_grid $cy]um
    sky130::guard_ring $block_width [expr {$ring_top - $ring_bottom}] $ring

    set y [expr {$ring_top + $block_gap}]
}

# MIM rows, each above a band of tracks
set cap_rows {}
foreach {name side top bottom row} $capacitors {
    while {[llength $cap_rows] <= $row} {lappend cap_rows {}}
    lset cap_rows $row [concat [lindex $cap_rows $row] [list [list $name $side $top $bottom]]]
}
foreach capacitor_row $cap_rows {
    # place the capacitors of this row side by side
    set x 0.0
    set placements {}
    foreach capacitor $capacitor_row {
        lassign $capacitor name side top bottom
        lassign [generate mim/$side sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side wmax 40 lmax 40] def shapes
        set bbox [bounds $shapes {metal3 metal4}]
        set plate [bounds $shapes mimcapcontact]
        set strip [bounds $shapes via3]
        set strip_m4 [bounds [concat {*}[lmap {layer x1 y1 x2 y2} $shapes {
            if {$layer eq "metal4" && $x1 >= [lindex $strip 0] - 0.2} {list $layer $x1 $y1 $x2 $y2} else continue
        }]] *]
        lappend placements [list $def [expr {$x - [lindex $bbox 0]}] $bbox $plate $strip_m4 $top $bottom]
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $cap_gap}]
    }
    # give the band a track per net, then rise in M4 to each top plate and bottom strip
    set nets {}
    foreach placement $placements {
        lassign $placement def ox bbox plate strip top bottom
        foreach n [list $top $bottom] {if {[lsearch $nets $n] < 0} {lappend nets $n}}
    }
    set track_y {}
    set y_track [expr {$y + 0.7}]
    foreach n [ordered $nets $::lower_order] {
        dict set track_y $n $y_track
        set y_track [expr {$y_track + $track_pitch}]
    }
    set base [expr {$y_track + 0.9}]
    set height 0.0
    set channel {}
    foreach placement $placements {
        lassign $placement def ox bbox plate strip top bottom
        set oy [expr {$base - [lindex $bbox 1]}]
        place $def $ox $oy
        set px [expr {$ox + [lindex $plate 0] + 1.0}]
        set ty [dict get $track_y $top]
        rect m4 [expr {$px - 0.5}] $ty [expr {$px + 0.5}] [expr {$oy + [lindex $plate 1] + 0.5}]
        via3 $px $ty
        lappend channel [list $top $px $ty]
        set sx [expr {$ox + ([lindex $strip 0] + [lindex $strip 2]) / 2}]
        set ty [dict get $track_y $bottom]
        rect m4 [expr {$ox + [lindex $strip 0]}] $ty [expr {$ox + [lindex $strip 2]}] [expr {$oy + [lindex $strip 1] + 0.5}]
        via3 $sx $ty
        lappend channel [list $bottom $sx $ty]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
    }
    lappend channel_stubs $channel
    set y [expr {$base + $height + $block_gap}]
}

# Tracks: one per net and channel group, joined by M4 spines left of the blocks
set all_tracks {}
foreach channel $channel_stubs {
    set groups {}
    foreach stub $channel {
        lassign $stub n sx ty
        dict lappend groups "$n $ty" $sx
    }
    dict for {key xs} $groups {
        lassign $key n ty
        lappend all_tracks [list $n $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}
set spine_nets {}
foreach track $all_tracks {dict incr track_count [lindex $track 0]}
dict for {n count} $track_count {
    if {$count > 1 || [lsearch $ports $n] >= 0} {lappend spine_nets $n}
}
set spine_nets [ordered $spine_nets $spine_order]
set index 0
foreach n $spine_nets {
    dict set spine_x $n [expr {$spine_left - $index * $spine_pitch}]
    incr index
}
foreach track $all_tracks {
    lassign $track n ty x1 x2
    set half [expr {$track_width / 2}]
    if {[dict exists $spine_x $n]} {
        set sx [dict get $spine_x $n]
        set x1 [expr {min($x1, $sx)}]
        via3 $sx $ty
        dict lappend spine_span $n $ty
    }
    rect m3 [expr {$x1 - 0.19}] [expr {$ty - $half}] [expr {$x2 + 0.19}] [expr {$ty + $half}]
    dict lappend net_track $n [list $ty $x1 $x2]
}
dict for {n ys} $spine_span {
    set sx [dict get $spine_x $n]
    set half [expr {$spine_width / 2}]
    rect m4 [expr {$sx - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
        [expr {$sx + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}

# Port labels on the spines, or on the only track
set index 1
foreach n $ports {
    if {[dict exists $spine_span $n]} {
        set sx [dict get $spine_x $n]
        set ys [dict get $spine_span $n]
        set ly [tcl::mathfunc::min {*}$ys]
        box values [on_grid [expr {$sx - 0.2}]]um [on_grid [expr {$ly - 0.165}]]um [on_grid [expr {$sx + 0.2}]]um [on_grid [expr {$ly + 0.165}]]um
        label $n c metal4
    } else {
        lassign [lindex [dict get $net_track $n] 0] ty x1 x2
        box values [on_grid $x1]um [on_grid [expr {$ty - 0.165}]]um [on_grid [expr {$x1 + 0.3}]]um [on_grid [expr {$ty + 0.165}]]um
        label $n c metal3
    }
    port make $index
    incr index
}

# Write the cell; gencell leaves a fixed boundary on the parent that would misstate the area
property FIXED_BBOX ""
puts stdout "ledtrim_core: [llength $spine_nets] spines, [llength $all_tracks] tracks"
gds write ledtrim_core.gds
quit -noprompt

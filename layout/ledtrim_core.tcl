# ledtrim_core layout

# Devices: name, model, finger W and L (um), fingers, drain, gate, source, bulk
set devices {
    pump.XM1       nfet_01v8      6     4.8   2   IREF    IREF    VSS     VSS
    pump.XM2       nfet_01v8      6     4.8   2   VBP     IREF    VSS     VSS
    pump.XM3       nfet_01v8      7     4.8   1   VCP     IREF    VSS     VSS
    pump.XM4       pfet_01v8      2.5   0.5   1   VCP     VCP     VDD     VDD
    pump.XM5       pfet_01v8      4     0.15  2   SA      VSS     VDD     VDD
    pump.XM6       pfet_01v8      1.1   1.3   33  QA      VBP     SA      VDD
    pump.XM7       pfet_01v8      1     0.25  9   VBP     VCP     QA      VDD
    pump.XM8       pfet_01v8      5.5   0.15  4   SB      VSS     VDD     VDD
    pump.XM9       pfet_01v8      1.1   1.3   83  QB      VBP     SB      VDD
    pump.XM10      pfet_01v8      1     0.25  22  VBN     VCP     QB      VDD
    pump.XM11      nfet_01v8      0.5   0.25  17  VBN     VCN     QN      VSS
    pump.XM12      nfet_01v8      6     1.2   8   QN      VBN     SN0     VSS
    pump.XM13      nfet_01v8      4     0.15  1   SN0     VDD     VSS     VSS
    pump.XM14      pfet_01v8      1.1   1.3   23  VCN     VBP     VDD     VDD
    pump.XM15      nfet_01v8      0.5   0.5   1   VCN     VCN     VSS     VSS
    pump.XM16      pfet_01v8      5     0.15  4   SP      UPB     VDD     VDD
    pump.XM17      pfet_01v8      1.1   1.3   75  XP      VBP     SP      VDD
    pump.XM18      pfet_01v8      1     0.25  20  OUT     VCP     XP      VDD
    pump.XM19      nfet_01v8      0.5   0.25  15  OUT     VCN     XN      VSS
    pump.XM20      nfet_01v8      6     1.2   8   XN      VBN     SN      VSS
    pump.XM21      nfet_01v8      4     0.15  1   SN      DN      VSS     VSS
    pump.XM22      pfet_01v8      5     0.15  4   SPD     UP      VDD     VDD
    pump.XM23      pfet_01v8      1.1   1.3   75  XPD     VBP     SPD     VDD
    pump.XM24      nfet_01v8      6     1.2   8   XND     VBN     SND     VSS
    pump.XM25      nfet_01v8      4     0.15  1   SND     DNB     VSS     VSS
    pump.XM26      pfet_01v8      1     0.25  20  VSS     VCP     XPD     VDD
    pump.XM27      nfet_01v8      0.5   0.25  15  VDD     VCN     XND     VSS
    pump.XM30      pfet_01v8      2     0.15  1   VSPOFF  UP      SP      VDD
    pump.XM31      pfet_01v8      2     0.15  1   VSPOFF  UPB     SPD     VDD
    pump.XM32      nfet_01v8      1     0.15  1   VSNOFF  DNB     SN      VSS
    pump.XM33      nfet_01v8      1     0.15  1   VSNOFF  DN      SND     VSS
    pump.XM34      pfet_01v8_lvt  4     0.5   1   VSS     VBP     VSPOFF  VDD
    pump.XM35      pfet_01v8      1.1   1.3   1   VSPOFF  VBP     VDD     VDD
    pump.XM36      nfet_01v8_lvt  5     0.5   8   VDD     VBN     VSNOFF  VSS
    pump.XM37      nfet_01v8      0.5   4     1   VSNOFF  VBN     VSS     VSS
    trim.XMI0N     nfet_01v8      0.42  0.15  1   TRIM0B  TRIM0   VSS     VSS
    trim.XMI0P     pfet_01v8      0.84  0.15  1   TRIM0B  TRIM0   VDD     VDD
    trim.XMT0      pfet_01v8      0.5   0.15  1   T0      TRIM0B  VDD     VDD
    trim.XMS0      pfet_01v8      1.1   1.3   1   D0      VBP     T0      VDD
    trim.XMA0      pfet_01v8      0.42  0.15  1   XP      UPB     D0      VDD
    trim.XMB0      pfet_01v8      0.42  0.15  1   XPD     UP      D0      VDD
    trim.XMI1N     nfet_01v8      0.42  0.15  1   TRIM1B  TRIM1   VSS     VSS
    trim.XMI1P     pfet_01v8      0.84  0.15  1   TRIM1B  TRIM1   VDD     VDD
    trim.XMT1      pfet_01v8      1.0   0.15  1   T1      TRIM1B  VDD     VDD
    trim.XMS1      pfet_01v8      1.1   1.3   2   D1      VBP     T1      VDD
    trim.XMA1      pfet_01v8      0.42  0.15  1   XP      UPB     D1      VDD
    trim.XMB1      pfet_01v8      0.42  0.15  1   XPD     UP      D1      VDD
    trim.XMI2N     nfet_01v8      0.42  0.15  1   TRIM2B  TRIM2   VSS     VSS
    trim.XMI2P     pfet_01v8      0.84  0.15  1   TRIM2B  TRIM2   VDD     VDD
    trim.XMT2      pfet_01v8      2.0   0.15  1   T2      TRIM2B  VDD     VDD
    trim.XMS2      pfet_01v8      1.1   1.3   4   D2      VBP     T2      VDD
    trim.XMA2      pfet_01v8      0.42  0.15  1   XP      UPB     D2      VDD
    trim.XMB2      pfet_01v8      0.42  0.15  1   XPD     UP      D2      VDD
    trim.XMI3N     nfet_01v8      0.42  0.15  1   TRIM3B  TRIM3   VSS     VSS
    trim.XMI3P     pfet_01v8      0.84  0.15  1   TRIM3B  TRIM3   VDD     VDD
    trim.XMT3      pfet_01v8      4.0   0.15  1   T3      TRIM3B  VDD     VDD
    trim.XMS3      pfet_01v8      1.1   1.3   8   D3      VBP     T3      VDD
    trim.XMA3      pfet_01v8      0.42  0.15  1   XP      UPB     D3      VDD
    trim.XMB3      pfet_01v8      0.42  0.15  1   XPD     UP      D3      VDD
    trim.XMTH      pfet_01v8      0.42  0.15  1   TH      CAL     VDD     VDD
    trim.XMSH1     pfet_01v8      1.1   1.3   1   MH      VBP     TH      VDD
    trim.XMSH2     pfet_01v8      1.1   1.3   1   DH      VBP     MH      VDD
    trim.XMAH      pfet_01v8      0.42  0.15  1   XP      UPB     DH      VDD
    trim.XMBH      pfet_01v8      0.42  0.15  1   XPD     UP      DH      VDD
    charge.XM1     nfet_01v8      0.5   20    1   CSD     OUT     VSS     VSS
    charge.XM2     pfet_01v8      1.26  0.15  4   CR      VSS     VDD     VDD
    charge.XM3     pfet_01v8      0.5   2     12  CG      CG      CR      VDD
    charge.XM4     pfet_01v8      0.42  0.15  1   CS      UPB     VDD     VDD
    charge.XM5     pfet_01v8      0.5   2     1   XP      CG      CS      VDD
    charge.XM6     nfet_01v8      0.5   0.5   6   CG      VCN     CSD     VSS
    discharge.XM1  pfet_01v8      1     2     1   DG      OUT     VDD     VDD
    discharge.XM2  nfet_01v8      0.5   2     62  DG      DG      DR      VSS
    discharge.XM3  nfet_01v8      6.51  0.15  4   DR      VDD     VSS     VSS
    discharge.XM4  nfet_01v8      0.5   2     1   XN      DG      DS      VSS
    discharge.XM5  nfet_01v8      0.42  0.15  1   DS      DN      VSS     VSS
    offset.XMCN    nfet_01v8      0.42  0.15  1   CALB    CAL     VSS     VSS
    offset.XMCP    pfet_01v8      0.84  0.15  1   CALB    CAL     VDD     VDD
    offset.XMAS    nfet_01v8      6     1.2   4   OUT     VBN     SOA     VSS
    offset.XMAE1   nfet_01v8      4     0.15  1   SOA     OFFSET0 EA      VSS
    offset.XMAE2   nfet_01v8      4     0.15  1   EA      CALB    SN      VSS
    offset.XMBS    nfet_01v8      6     1.2   6   OUT     VBN     SOB     VSS
    offset.XMBE1   nfet_01v8      6     0.15  1   SOB     OFFSET1 EB      VSS
    offset.XMBE2   nfet_01v8      6     0.15  1   EB      CALB    SN      VSS
}

# MIM units: name, side (um), top plate, bottom plate, column and row of each unit in the grid
set capacitors {
    pump.XC3       31.6  VBP     VDD  {2 5  3 5  0 4  1 4  2 4  3 4  1 3  2 3  3 3}
    pump.XC5       22.4  VCP     VDD  {0 5}
    pump.XC7       22.4  VSPOFF  VDD  {1 5}
    pump.XC4       31.6  VBN     VSS  {0 2  1 2  2 2  3 2  0 1  1 1  2 1  3 1  3 0}
    pump.XC6       22.4  VCN     VSS  {0 0}
    pump.XC8       22.4  VSNOFF  VSS  {1 0}
    discharge.XC1  31.6  DG      VSS  {2 0}
}

set ports {IREF UPB DN UP DNB CAL TRIM0 TRIM1 TRIM2 TRIM3 OFFSET0 OFFSET1 OUT VDD VSS}

# Net classes for the track order of a channel
set cascode_nodes {XP XPD XND XN}
set switch_nodes {SP SPD SN SND}
set switch_lines {UP UPB DN DNB}
set bias_nets {IREF VBP VBN VCP VCN CG DG}

# Side-zone risers from the blocks outwards: switch lines and bias nodes have a supply between them
set zone_left  {OUT VSPOFF TRIM0B TRIM1B TRIM2B TRIM3B TRIM0 TRIM1 TRIM2 TRIM3 CAL UPB UP VDD VSS CG OFFSET0 OFFSET1 CALB}
set zone_right {VSNOFF DN DNB VSS VDD IREF VCN DG VBN VCP VBP QN SN0 QA QB SA SB}

# Risers between an array and its side devices, so that the switched nodes stay local
set inner_risers {
    pmos  left   {XP SP XPD SPD}
    nmos  centre {XN}
    nmos  left   {SN}
    nmos  right  {XND SND}
}

# Drawing pitches (um)
set finger_gap   0.3
set device_gap   0.8
set inner_gap    4.0
set track_pitch  0.6
set track_width  0.2
set riser_pitch  0.8
set riser_width  0.3
set block_gap    4.0
set zone_gap     3.0

# Paint helpers
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Contacts and vias as cut and landing pads: layer, half width, half height
set vias {
    mcon  {viali 0.085 0.085  m1 0.115 0.145}
    via1  {via1 0.13 0.13  m1 0.13 0.18  m2 0.13 0.18}
    via2  {via2 0.14 0.14  m2 0.14 0.19  m3 0.19 0.165}
    via3  {via3 0.16 0.16  m3 0.21 0.165  m4 0.165 0.165}
}
foreach {kind pads} $vias {
    proc $kind {x y} [list foreach {layer half_x half_y} $pads {pad $layer $x $y $half_x $half_y}]
}

# Metal1 stub from y1 to a track at y2
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    via1 $x $y2
}

# Tap strip of a block's kind, contacted along its length
proc tap {kind x1 y1 x2 y2} {
    lassign [expr {$kind eq "p" ? {nsubdiff nsubdiffcont} : {psubdiff psubdiffcont}}] diff contact
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2}]
        rect $contact [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2}]
        rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
    }
}

# Read a generated cell back as rectangles in um
proc read_cell {name} {
    writeall force $name
    set file [open $name.mag]
    set shapes {}
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes $layer [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]
        }
    }
    close $file
    file delete $name.mag
    return $shapes
}

proc bounds {shapes pattern} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach {layer x1 y1 x2 y2} $shapes {
        if {![regexp $pattern $layer]} continue
        lassign $box a b c d
        set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $box
}

# Generate a kit cell once, and keep its name and geometry
proc generate {key generator args} {
    global variants
    if {[info exists variants($key)]} {return $variants($key)}
    load scratch
    box values 0 0 0 0
    set before [cellname list children scratch]
    magic::gencell $generator g[array size variants] {*}$args
    foreach child [cellname list children scratch] {
        if {$child ni $before} {set name $child}
    }
    set variants($key) [list $name [read_cell $name]]
    load ledtrim_core
    return $variants($key)
}

# Fingers on shared diffusion with their gate contacts below and bare strips
proc finger_cell {model w l nf} {
    lassign [generate $model/$w/$l/$nf sky130::sky130_fd_pr__$model w $w l $l nf $nf m 1 guard 0 \
        topc 0 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 100] name shapes
    set strips {}
    foreach {layer x1 y1 x2 y2} $shapes {
        if {[regexp {diffc$} $layer]} {lappend strips [expr {($x1 + $x2) / 2}]}
    }
    lassign [bounds $shapes {^polycont$}] px1 py1 px2 py2
    return [dict create name $name diff [bounds $shapes {diff|mos|lvt}] strips [lsort -real $strips] \
        pads [list [expr {$px1 - 0.06}] [expr {$py1 - 0.03}] [expr {$px2 + 0.06}] [expr {$py2 + 0.03}]]]
}

proc place {name x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name child 0 0
}

# Load the table; every PMOS sits in the VDD well and every NMOS on the VSS substrate
foreach {name model w l fingers drain gate source bulk} $devices {
    if {$bulk ne [expr {[string match p* $model] ? "VDD" : "VSS"}]} {error "$name: bulk $bulk is not drawn"}
    set device($name) [dict create name $name model $model w $w l $l fingers $fingers d $drain g $gate s $source]
    set drawn($name) 0
}

# Row pieces: DEVICE or DEVICE/FINGERS, dummy/MODEL/W/L/FINGERS, gap/WIDTH
proc piece {token} {
    set parts [split $token /]
    switch [lindex $parts 0] {
        gap {return [dict create kind gap width [lindex $parts 1]]}
        dummy {
            lassign $parts - model w l count
            set net [expr {[string match p* $model] ? "VDD" : "VSS"}]
            return [dict create kind fet name dummy model $model w $w l $l count $count d $net g $net s $net]
        }
    }
    lassign $parts name count
    set entry $::device($name)
    return [dict merge $entry [dict create kind fet count [expr {$count eq "" ? [dict get $entry fingers] : $count}]]]
}

# A short gate gets one generated cell per finger, because the kit alternates its contacts
proc piece_cell {piece} {
    dict with piece {}
    return [finger_cell $model $w $l [expr {$l < 0.26 ? 1 : $count}]]
}

proc piece_width {piece} {
    if {[dict get $piece kind] eq "gap"} {return [dict get $piece width]}
    lassign [dict get [piece_cell $piece] diff] x1 y1 x2 y2
    set cells [expr {[dict get $piece l] < 0.26 ? [dict get $piece count] : 1}]
    return [expr {$cells * ($x2 - $x1 + $::finger_gap) - $::finger_gap}]
}

proc lay_out {tokens x} {
    set placed {}
    set last {}
    foreach token $tokens {
        set piece [piece $token]
        if {[llength $last] && "gap" ni [list [dict get $last kind] [dict get $piece kind]]} {
            set same [expr {[dict get $last w] == [dict get $piece w] && [dict get $last l] == [dict get $piece l]}]
            set x [expr {$x + ($same ? $::finger_gap : $::device_gap)}]
        }
        lappend placed [dict replace $piece x $x]
        set x [expr {$x + [piece_width $piece]}]
        set last $piece
    }
    return [list $placed $x]
}

proc span {tokens} {
    lassign [lay_out $tokens 0] placed x
    return $x
}

# Unit fingers outwards from the centre: the odd ones first, then pairs in turn
proc centre_out {members} {
    set order {}
    set pairs {}
    foreach name $members {
        set count [dict get $::device($name) fingers]
        if {$count % 2} {lappend order $name}
        if {$count > 1} {lappend pairs $name [expr {$count / 2}]}
    }
    while {[llength $pairs]} {
        set left {}
        foreach {name count} $pairs {
            lappend order $name $name
            if {$count > 1} {lappend left $name [expr {$count - 1}]}
        }
        set pairs $left
    }
    set row [lindex $order 0]
    foreach {a b} [lrange $order 1 end] {
        set row [concat [list $a] $row [expr {$b eq "" ? {} : [list $b]}]]
    }

    # draw neighbouring fingers of one device on shared diffusion
    set tokens {}
    foreach name $row {
        lassign [split [lindex $tokens end] /] last count
        if {$name eq $last} {
            lset tokens end $name/[incr count]
        } else {
            lappend tokens $name/1
        }
    }
    return $tokens
}

# Array rows, each between two dummies
set pdummy dummy/pfet_01v8/1.1/1.3
set ndummy dummy/nfet_01v8/6/1.2
proc band {name half} {
    set count [dict get $::device($name) fingers]
    set fingers [expr {$half eq "lower" ? $count - $count / 2 : $count / 2}]
    return [list $::pdummy/1 $name/$fingers $::pdummy/1]
}
set pedge [list $pdummy/[expr {[dict get $device(pump.XM9) fingers] / 2 + 3}]]
set pcentre [concat $pdummy/1 [centre_out {trim.XMS0 trim.XMSH1 trim.XMSH2 pump.XM35 trim.XMS1
    trim.XMS2 trim.XMS3 pump.XM14}] $pdummy/1]
set nhalf {}
for {set i 0} {$i < [dict get $device(pump.XM20) fingers] / 4} {incr i} {
    lappend nhalf pump.XM12/1 pump.XM24/1 pump.XM20/1
}
set nrow [concat $ndummy/1 $nhalf gap/$inner_gap [lreverse $nhalf] $ndummy/1]
set nedge [list $ndummy/[expr {[llength $nhalf] + 1}] gap/$inner_gap $ndummy/[expr {[llength $nhalf] + 1}]]

# Compensator mirror rows: the output finger in the middle, a dummy at each end
proc mirror_row {reference output} {
    dict with ::device($reference) {}
    set end dummy/$model/$w/$l/1
    return [list $end $reference/[expr {$fingers / 2}] $output $reference/[expr {$fingers - $fingers / 2}] $end]
}

# Rows from the bottom: {left side} {centre} {right side} and, for a wide row, "outer" so that it
# does not push the inner riser columns apart
set nmos_rows [list \
    [list {} [mirror_row discharge.XM2 discharge.XM4] {discharge.XM5 discharge.XM3} outer] \
    [list {} $nedge {}] \
    [list {pump.XM19 pump.XM21 pump.XM32} $nrow {pump.XM33 pump.XM25 pump.XM27}] \
    [list {offset.XMBS offset.XMBE1 offset.XMAS offset.XMAE1 offset.XMBE2 offset.XMAE2} $nrow {}] \
    [list {} $nedge {}] \
    [list {offset.XMCN pump.XM11 pump.XM13 pump.XM15 trim.XMI0N trim.XMI1N trim.XMI2N trim.XMI3N charge.XM1 charge.XM6} \
        {} {pump.XM1 pump.XM2 pump.XM3 pump.XM36 pump.XM37}]]
set trim_switches {trim.XMT0 trim.XMT1 trim.XMT2 trim.XMT3 trim.XMTH}
foreach slice {0 1 2 3 H} {lappend trim_switches trim.XMB$slice trim.XMA$slice}
set pmos_rows [list \
    [list {} $pedge {}] \
    [list {} [band pump.XM6 lower] {pump.XM5 pump.XM7 pump.XM4}] \
    [list {} [band pump.XM9 lower] {pump.XM8 pump.XM10}] \
    [list {pump.XM22 pump.XM31 pump.XM26} [band pump.XM23 lower] {}] \
    [list {pump.XM34 pump.XM16 pump.XM30 pump.XM18} [band pump.XM17 lower] {}] \
    [list $trim_switches $pcentre {}] \
    [list [concat charge.XM4 charge.XM2 [mirror_row charge.XM3 charge.XM5]] [band pump.XM17 upper] {}] \
    [list {} [band pump.XM23 upper] {}] \
    [list {} [band pump.XM9 upper] {}] \
    [list {offset.XMCP trim.XMI0P trim.XMI1P trim.XMI2P trim.XMI3P} [band pump.XM6 upper] {discharge.XM1}] \
    [list {} $pedge {}]]

# Start the cell
drc off
load scratch
load ledtrim_core
box values 0 0 0 0

# Tracks of a channel from the bottom: cascode nodes, other drains and sources, switch nodes, bias
# nodes and the supply, then the gates of the row above with a supply between switch lines and bias
# gates. A switch line that is a drain joins the switch line gates, beside the supply and away
# from the bias nodes. The cascode node with the least slack (XND) goes first, where it has one neighbour.
proc channel {sd gates supply} {
    set rest [concat $::cascode_nodes $::switch_nodes $::switch_lines $::bias_nets $supply]
    set switching [lmap net [lsort -unique [concat $sd $gates]] {expr {$net in $::switch_lines ? $net : [continue]}}]
    set biasing [lmap net $gates {expr {$net in $::bias_nets ? $net : [continue]}}]
    set shield [expr {$supply in $gates || ([llength $switching] && [llength $biasing]) ? $supply : ""}]
    set list [concat [lmap net $::cascode_nodes {expr {$net in $sd ? $net : [continue]}}] \
        [lsort [lmap net $sd {expr {$net ni $rest ? $net : [continue]}}]] \
        [lmap net $::switch_nodes {expr {$net in $sd ? $net : [continue]}}] \
        [lsort [lmap net $sd {expr {$net in $::bias_nets ? $net : [continue]}}]] $supply \
        [lsort $switching] [lsort [lmap net $gates {expr {$net ni $rest ? $net : [continue]}}]] $shield [lsort $biasing]]
    set tracks {}
    foreach net $list {
        if {[lindex $tracks end] ne $net} {lappend tracks $net}
    }
    return $tracks
}

# Draw one row, each piece against the top so that the drain and source stubs stay short;
# return the strips and one stub for each run of joined gate pads
proc draw_row {placed top} {
    set strips {}
    set runs {}
    foreach piece $placed {
        if {[dict get $piece kind] eq "gap"} {
            lappend runs {}
            continue
        }
        dict with piece {}
        if {$name ne "dummy"} {incr ::drawn($name) $count}
        set cell [piece_cell $piece]
        lassign [dict get $cell diff] dx1 dy1 dx2 dy2
        lassign [dict get $cell pads] px1 py1 px2 py2
        set oy [expr {$top - $dy2}]
        set cells [expr {$l < 0.26 ? $count : 1}]
        for {set i 0} {$i < $cells} {incr i} {
            set ox [expr {$x + $i * ($dx2 - $dx1 + $::finger_gap) - $dx1}]
            place [dict get $cell name] $ox $oy
            foreach strip [dict get $cell strips] index [lsearch -all [dict get $cell strips] *] {
                lappend strips [list [expr {($index + $i) % 2 ? $d : $s}] [expr {$ox + $strip}] $top]
            }
        }
        set run [list $g [expr {$x - $dx1 + $px1}] [expr {$ox + $px2}] [expr {$oy + $py1}] [expr {$oy + $py2}]]
        lassign [lindex $runs end] net - end low
        if {$net eq $g && [lindex $run 1] - $end < 2.0 && [lindex $run 3] == $low} {
            lset runs end 2 [lindex $run 2]
        } else {
            lappend runs $run
        }
    }
    set stubs {}
    foreach run $runs {
        if {![llength $run]} continue
        lassign $run net x1 x2 low high
        rect m1 $x1 $low $x2 $high
        lappend stubs [list $net [expr {($x1 + $x2) / 2}] $high]
    }
    return [list $strips $stubs]
}

# Draw a block from y, its arrays centred on x = 0 and the side devices beyond the inner riser columns
proc draw_block {block kind rows y} {
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set edge 0
    foreach row $rows {
        lassign $row left centre right outer
        if {$outer eq "" && [llength [concat $left $right]]} {set edge [expr {max($edge, [span $centre] / 2)}]}
    }
    set ::half_width($block) $edge

    # place every row and find its height, and the nets of every channel
    foreach row $rows index [lsearch -all $rows *] {puts "$block row $index: [lindex $row 1]"}
    set xmin 0
    set xmax 0
    set channels {}
    set heights {}
    set depths {}
    set below {}
    foreach row [concat $rows [list {}]] {
        lassign $row left centre right
        set side [expr {max($edge, [span $centre] / 2) + $::inner_gap}]
        set placed [concat [lindex [lay_out $left [expr {-$side - [span $left]}]] 0] \
            [lindex [lay_out $centre [expr {-[span $centre] / 2}]] 0] [lindex [lay_out $right $side] 0]]
        set height 0
        set depth 0
        set gates {}
        foreach piece $placed {
            set xmin [expr {min($xmin, [dict get $piece x])}]
            set xmax [expr {max($xmax, [dict get $piece x] + [piece_width $piece])}]
            if {[dict get $piece kind] eq "gap"} continue
            lassign [dict get [piece_cell $piece] diff] x1 y1 x2 y2
            lassign [dict get [piece_cell $piece] pads] px1 py1
            set height [expr {max($height, $y2 - $y1)}]
            set depth [expr {max($depth, $y2 - $py1)}]
            lappend gates [dict get $piece g]
        }
        set sd [concat {*}[lmap piece $below {expr {[dict get $piece kind] eq "fet" ? [list [dict get $piece d] [dict get $piece s]] : [continue]}}]]
        lappend channels [channel [lsort -unique $sd] [lsort -unique $gates] $supply]
        lappend placed_rows $placed
        lappend heights $height
        lappend depths [expr {$depth - $height}]
        set below $placed
    }
    set left [expr {$xmin - 1.2}]
    set right [expr {$xmax + 1.2}]

    # row positions; in the PMOS block the rows lie symmetric about the middle row
    set count [llength $rows]
    set pitches {}
    for {set j 0} {$j < $count - 1} {incr j} {
        lappend pitches [expr {[lindex $heights $j] + 0.35 + [llength [lindex $channels $j+1]] * $::track_pitch \
            + [lindex $depths $j+1]}]
    }
    if {$kind eq "p"} {
        set pitches [lmap a $pitches b [lreverse $pitches] {expr {max($a, $b)}}]
    }
    set bottoms [list [expr {$y + 0.35 + [llength [lindex $channels 0]] * $::track_pitch + [lindex $depths 0]}]]
    foreach pitch $pitches {lappend bottoms [expr {[lindex $bottoms end] + $pitch}]}

    # channels: the tracks, with a tap strip under the supply track and tied to it
    set floor $y
    for {set j 0} {$j <= $count} {incr j} {
        set names [lindex $channels $j]
        foreach net $names k [lsearch -all $names *] {
            lappend ys($j) [expr {$floor + 0.5 + $k * $::track_pitch}]
        }
        set k [lsearch $names $supply]
        set tap_y [lindex $ys($j) $k]
        tap $kind [expr {$left - 0.41}] [expr {$tap_y - 0.205}] [expr {$right + 0.41}] [expr {$tap_y + 0.205}]
        mcon [expr {$left + 0.5}] $tap_y
        via1 [expr {$left + 0.5}] $tap_y
        dict lappend ends "$j $k" [expr {$left + 0.5}]
        if {$j < $count} {set floor [expr {[lindex $bottoms $j] + [lindex $heights $j]}]}
    }
    set top [expr {[lindex $ys($count) end] + 0.8}]

    # rows, with drain and source stubs up to the channel above and gate stubs down to the one below
    for {set j 0} {$j < $count} {incr j} {
        set bottom [lindex $bottoms $j]
        lassign [draw_row [lindex $placed_rows $j] [expr {$bottom + [lindex $heights $j]}]] strips stubs
        set above [expr {$j + 1}]
        foreach strip $strips {
            lassign $strip net sx sy
            set k [lsearch [lindex $channels $above] $net]
            mcon $sx [expr {$sy - 0.1}]
            stub $sx [expr {$sy - 0.1}] [lindex $ys($above) $k]
            dict lappend ends "$above $k" $sx
        }
        foreach gate $stubs {
            lassign $gate net gx gy
            set k [lindex [lsearch -all [lindex $channels $j] $net] end]
            stub $gx $gy [lindex $ys($j) $k]
            dict lappend ends "$j $k" $gx
        }
    }
    dict for {key xs} $ends {
        lassign $key j k
        lappend ::tracks [list $block [lindex $channels $j $k] [lindex $ys($j) $k] $xs]
    }

    # guard ring, and the n-well of a PMOS block
    set outer [list [expr {$left - 0.41}] [expr {$y - 0.41}] [expr {$right + 0.41}] [expr {$top + 0.41}]]
    lassign $outer x1 y1 x2 y2
    tap $kind $x1 $y1 $x2 $y
    tap $kind $x1 $top $x2 $y2
    tap $kind $x1 $y1 $left $y2
    tap $kind $right $y1 $x2 $y2
    if {$kind eq "p"} {rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]}
    set ::extent($block) $outer
    return $y2
}

# Draw the blocks and check the finger count of every device
set tracks {}
set top [draw_block nmos n $nmos_rows 0]
set top [draw_block pmos p $pmos_rows [expr {$top + $block_gap}]]
foreach name [array names device] {
    if {$drawn($name) != [dict get $device($name) fingers]} {
        error "$name: $drawn($name) fingers drawn, [dict get $device($name) fingers] in the table"
    }
}

# Riser columns: side zones outside the rings, inner columns beside the arrays
lassign $extent(nmos) outer_left - outer_right
lassign $extent(pmos) x1 - x2
set outer_left [expr {min($outer_left, $x1) - $zone_gap}]
set outer_right [expr {max($outer_right, $x2) + $zone_gap}]
foreach net $zone_left {
    dict set riser_x left,$net [expr {$outer_left - [lsearch $zone_left $net] * $riser_pitch}]
}
foreach net $zone_right {
    dict set riser_x right,$net [expr {$outer_right + [lsearch $zone_right $net] * $riser_pitch}]
}
foreach {block column nets} $inner_risers {
    set start [dict get [list left [expr {-$half_width($block) - 0.8}] right [expr {$half_width($block) + 0.8}] centre 0] $column]
    set step [expr {$column eq "left" ? -$riser_pitch : $riser_pitch}]
    foreach net $nets {
        dict set riser_x $block,$net [expr {$start + [lsearch $nets $net] * $step}]
    }
}

# Extend every track to its riser: the block's inner one, else the nearer zone
foreach track $tracks {
    lassign $track block net ty xs
    dict incr track_count $net
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set keys [lmap key [list $block,$net [expr {$middle < 0 ? "left" : "right"}],$net left,$net right,$net] {
        expr {[dict exists $riser_x $key] ? $key : [continue]}}]
    if {[llength $keys]} {
        set key [lindex $keys 0]
        lappend xs [dict get $riser_x $key]
        via1 [dict get $riser_x $key] $ty
        dict lappend riser_y $key $ty
    } else {
        dict lappend lone $net $ty
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$ty - $track_width / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$ty + $track_width / 2}]
}
foreach net [dict keys [expr {[info exists lone] ? $lone : {}}]] {
    if {[dict get $track_count $net] > 1} {error "net $net has [dict get $track_count $net] tracks and no riser"}
}

# MIM grid over the blocks: VDD bottom plates in the upper half, VSS in the lower; every net leaves
# on metal4 to a metal3 band line above or below the grid, where it drops onto its zone risers
set top_band {VBP VCP VSPOFF VDD}
set bottom_band {VBN VCN VSNOFF DG VSS}
set units {}
foreach {name side top_net bottom_net slots} $capacitors {
    foreach {column row} $slots {lappend units [list $side $top_net $bottom_net $column $row]}
}
set columns [expr {[tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 3}]] + 1}]
set rows [expr {[tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 4}]] + 1}]
lassign [generate mim/31.6 sky130::sky130_fd_pr__cap_mim_m3_1 w 31.6 l 31.6 wmax 40 lmax 40] - shapes
lassign [bounds $shapes {^metal3$}] x1 y1 x2 y2
set pitch_x [expr {$x2 - $x1 + 4.0}]
set pitch_y [expr {$y2 - $y1 + 1.5}]
set grid_x [expr {($outer_left + $outer_right - $columns * $pitch_x + 4.0) / 2}]
# lift the grid so that XC9's XP connection lands inside the grid's one empty slot (column 0, row 3)
set grid_y [expr {($top - $rows * $pitch_y + 1.5) / 2 + 3.0}]
set band_high [expr {max($top, $grid_y + $rows * $pitch_y) + 2.0}]
set band_low [expr {min(0, $grid_y) - 2.0}]
proc band_y {net} {
    if {$net in $::top_band} {return [expr {$::band_high + [lsearch $::top_band $net] * 1.5}]}
    return [expr {$::band_low - [lsearch $::bottom_band $net] * 1.5}]
}
foreach unit $units {
    lassign $unit side top_net bottom_net column row
    lassign [generate mim/$side sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side wmax 40 lmax 40] cell shapes
    lassign [bounds $shapes {^metal3$}] mx1 my1
    set ox [expr {$grid_x + $column * $pitch_x - $mx1}]
    set oy [expr {$grid_y + $row * $pitch_y - $my1}]
    place $cell $ox $oy
    lassign [bounds $shapes {^mimcapcontact$}] cx1 cy1 cx2 cy2
    lassign [bounds $shapes {^via3$}] sx1 sy1 sx2 sy2
    set up [expr {$top_net in $top_band}]

    # bottom plate: its contact strip carried on to the band
    set y [band_y $bottom_net]
    set x [expr {$ox + ($sx1 + $sx2) / 2}]
    rect m4 [expr {$ox + $sx1 - 0.08}] [expr {$oy + ($up ? $sy1 : $sy2)}] [expr {$ox + $sx2 + 0.08}] $y
    via3 $x $y
    lappend band_x $bottom_net $x

    # top plate: straight out at the edge of the grid, else through the gap on its left
    set y [band_y $top_net]
    set x [expr {$ox + ($cx1 + $cx2) / 2}]
    if {$row == ($up ? $rows - 1 : 0)} {
        rect m4 [expr {$x - 1.0}] [expr {$oy + ($up ? $cy2 : $cy1)}] [expr {$x + 1.0}] $y
    } else {
        set x [expr {$grid_x + $column * $pitch_x - 2.0}]
        set cy [expr {$oy + ($cy1 + $cy2) / 2}]
        rect m4 [expr {$x - 0.5}] [expr {$cy - 1.0}] [expr {$ox + $cx1 + 0.5}] [expr {$cy + 1.0}]
        rect m4 [expr {$x - 0.5}] $cy [expr {$x + 0.5}] $y
    }
    via3 $x $y
    lappend band_x $top_net $x
}
foreach net [concat $top_band $bottom_band] {
    set y [band_y $net]
    set xs [lmap {name x} $band_x {expr {$name eq $net ? $x : [continue]}}]
    foreach side {left right} {
        if {![dict exists $riser_x $side,$net]} continue
        lappend xs [dict get $riser_x $side,$net]
        via2 [lindex $xs end] $y
        via1 [lindex $xs end] $y
        dict lappend riser_y $side,$net $y
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.3}]
}

# Boost capacitors beside the grid, top plates on the cascode nodes and bottom plates on the switch
# lines. Other metal3 is kept 1.2 um from a bottom plate and 1.34 um from a top plate, as the kit's
# MIM rules require.
proc boost {name side} {
    lappend ::boosts $name
    lassign [generate mim/$side sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side wmax 40 lmax 40] cell shapes
    lassign [bounds $shapes {^mimcap$}] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    lassign [bounds $shapes {^metal3$}] x1 y1 x2 y2
    return [list $cell $cx $cy [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]
}
set boosts {}

# place XC9 left of the grid, its top plate reaching the lowest XP track on metal4 and its bottom
# plate dropping onto the UP track beneath
lassign [boost pump.XC9 3.6] cell cx cy x1 y1 x2 y2
set track_y [tcl::mathfunc::min {*}[dict get $riser_y pmos,XP]]
set up_y [tcl::mathfunc::max {*}[dict get $riser_y left,UP]]
set x [expr {$grid_x - 1.5 - $x2}]
set y [expr {$track_y + 1.5 - $y1}]
if {$up_y < $y + $y1 + 0.5 || $up_y > $y + $y2 - 0.5} {error "pump.XC9: no UP track under its bottom plate"}
place $cell [expr {$x - $cx}] [expr {$y - $cy}]
foreach track $tracks {
    lassign $track block net ty xs
    if {$net eq "XP" && $ty == $track_y} {set end [tcl::mathfunc::min {*}$xs]}
}
via2 $end $track_y
pad m3 $end $track_y 0.25 0.25
via3 $end $track_y
rect m4 [expr {$x - 0.2}] [expr {$track_y - 0.2}] $end [expr {$track_y + 0.2}]
rect m4 [expr {$x - 0.2}] $track_y [expr {$x + 0.2}] $y
via2 [expr {$x + $x2 - 1.0}] $up_y

# place XC10 under the bottom band lines; XN runs down the grid's middle gap on metal3, beside the VBN
# strap, and over the bands on metal4, and the bottom plate runs under the VSS band to DNB's riser
lassign [boost pump.XC10 2.8] cell cx cy x1 y1 x2 y2
set track_y [tcl::mathfunc::min {*}[dict get $riser_y nmos,XN]]
set gap_right [expr {$grid_x + $columns / 2 * $pitch_x}]
set drop [expr {$gap_right - 1.41}]
set x [expr {$gap_right - 0.55}]
set y [expr {[band_y VSS] - 1.6 - $y2}]
set turn [expr {[band_y VBN] + 1.1}]
place $cell [expr {$x - $cx}] [expr {$y - $cy}]
rect m2 [expr {$drop - 0.14}] [expr {$track_y - 0.1}] [dict get $riser_x nmos,XN] [expr {$track_y + 0.1}]
via2 $drop $track_y
rect m3 [expr {$drop - 0.15}] $turn [expr {$drop + 0.15}] [expr {$track_y + 0.19}]
rect m3 [expr {$drop - 0.15}] [expr {$turn - 0.2}] [expr {$x + 0.21}] [expr {$turn + 0.2}]
via3 $x $turn
rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $turn
set riser [dict get $riser_x right,DNB]
rect m3 [expr {$x + $x2 - 0.3}] [expr {$y - 0.2}] [expr {$riser + 0.3}] [expr {$y + 0.2}]
via2 $riser $y
via1 $riser $y
dict lappend riser_y right,DNB $y

# Risers, and the port labels on the zone risers
dict for {key ys} $riser_y {
    set x [dict get $riser_x $key]
    rect m1 [expr {$x - $riser_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $riser_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
foreach net $ports index [lsearch -all $ports *] {
    set key [expr {[dict exists $riser_y left,$net] ? "left,$net" : "right,$net"}]
    set x [dict get $riser_x $key]
    set y [tcl::mathfunc::min {*}[dict get $riser_y $key]]
    box values [grid [expr {$x - $riser_width / 2}]]um [grid $y]um [grid [expr {$x + $riser_width / 2}]]um [grid [expr {$y + 0.3}]]um
    label $net c metal1
    port make [expr {$index + 1}]
}

# Write the cell; gencell leaves a fixed boundary on the parent that would misstate the area
property FIXED_BBOX ""
select top cell
lassign [box values] x1 y1 x2 y2
set fingers 0
foreach name [array names drawn] {incr fingers $drawn($name)}
puts [format "ledtrim_core: %.1f x %.1f um, %d devices in %d fingers, %d MIM units and %d boost capacitors" \
    [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] [array size device] $fingers [llength $units] [llength $boosts]]
gds write ledtrim_core.gds
quit -noprompt

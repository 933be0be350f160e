# Drawn core: residue array and comp_pre

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
cd $outdir
drc off
undo disable

# Geometry helpers, in um on the 5 nm grid
proc on_grid {value} { expr {round($value * 200.0) / 200.0} }
proc um {value} { format %.3fum [on_grid $value] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} { paint_square metal1 $x $y 0.38; paint_square metal2 $x $y 0.38; paint_square via1 $x $y 0.32 }
proc via23 {x y} { paint_square metal2 $x $y 0.4; paint_square metal3 $x $y 0.4; paint_square via2 $x $y 0.4 }
proc via34 {x y} { paint_square metal3 $x $y 0.4; paint_square metal4 $x $y 0.4; paint_square via3 $x $y 0.4 }
proc via45 {x y} { paint_square metal4 $x $y 1.6; paint_square metal5 $x $y 1.6; paint_square via4 $x $y 1.2 }

# Place a generated device with its origin at x y (the kit's cells are centred on it)
proc place_device {gencell name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    lassign [select bbox] left bottom right top
    set dx [on_grid [expr {$x - ($left + $right) * 0.0025}]]
    set dy [on_grid [expr {$y - ($bottom + $top) * 0.0025}]]
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
    select clear
}

# Read one subcircuit of the xschem netlist
proc read_netlist {path} {
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [lindex $words 0]
        if {[string tolower $first] eq ".subckt"} {
            set ports [lrange $words 2 end]
            continue
        }
        if {[string index $first 0] ne "X"} continue
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word]} { set model $word; break }
            lappend nodes $word
        }
        regexp {\sW=([0-9.]+)} $line -> width
        regexp {\sL=([0-9.]+)} $line -> length
        lappend devices [list $first $model $nodes $width $length]
    }
    return [list $ports $devices]
}

# Channel router state: every net gets one metal3 bus; pins reach it from below
# on metal2 (device stubs) or from above on metal4 (array tracks) or metal5 (top plates)
proc add_pin {net x kind from} {
    global pins
    lappend pins($net) [list $x $kind $from]
}

# Draw one MOSFET with its three terminals as metal2 stubs
proc fet_reach {length} { expr {$length / 2.0 + 0.145} }

proc draw_fet {name model nodes width length x y} {
    place_device $model $name $x $y w $width l $length nf 1 guard 0
    lassign $nodes drain gate source
    set half [expr {$width / 2.0}]
    set reach [fet_reach $length]

    # source on the left pad, drain jogs right
    set sourcex [expr {$x - $reach - 0.075}]
    via12 $sourcex $y
    add_pin $source $sourcex m2 $y
    set drainx [expr {$x + $reach + 0.36}]
    paint_rect metal1 [expr {$x + $reach - 0.04}] [expr {$y - 0.19}] $drainx [expr {$y + 0.19}]
    via12 $drainx $y
    add_pin $drain $drainx m2 $y

    # gate: top contact escapes to the left, past the source, on metal1
    set gatex [expr {$sourcex - 0.7}]
    set gatey [expr {$y + $half + 0.3}]
    paint_rect metal1 [expr {$gatex - 0.15}] [expr {$gatey - 0.09}] [expr {$x + 0.1}] [expr {$gatey + 0.09}]
    via12 $gatex $gatey
    add_pin $gate $gatex m2 $gatey

    # widen the spare bottom gate contact to the minimum metal1 area
    set bottomy [expr {$y - $half - 0.275}]
    paint_rect metal1 [expr {$x - 0.2}] [expr {$bottomy - 0.115}] [expr {$x + 0.2}] [expr {$bottomy + 0.115}]
}

# Tap strip on metal1, tied to its net by a stub at its left end
proc draw_tap {net type x1 x2 y} {
    if {$type eq "n"} { set diff nsubdiff; set cont nsubdiffcont } else { set diff psubdiff; set cont psubdiffcont }
    paint_rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    paint_rect locali [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    paint_rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    paint_rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    paint_rect viali [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
    via12 [expr {$x1 + 0.5}] $y
    add_pin $net [expr {$x1 + 0.5}] m2 $y
}

# Row of MOSFETs: NMOS on the substrate, PMOS in one well, bulks from tap strips
proc draw_fets {devices x0 y} {
    set nmos {}
    set pmos {}
    set tallest 0.42
    foreach device $devices {
        lassign $device name model nodes width length
        if {[string match *nfet* $model]} { lappend nmos $device } else { lappend pmos $device }
        if {$width > $tallest} { set tallest $width }
    }
    set tapy [expr {$y - $tallest / 2.0 - 1.4}]

    # NMOS group
    set x [expr {$x0 + 1.6}]
    set nbulk [lindex $nmos 0 2 3]
    foreach device $nmos {
        lassign $device name model nodes width length
        if {[lindex $nodes 3] ne $nbulk} { error "$name: bulk other than $nbulk" }
        set x [expr {$x + [fet_reach $length] + 1.3}]
        draw_fet $name $model $nodes $width $length $x $y
        set x [expr {$x + [fet_reach $length] + 0.9}]
    }
    if {[llength $nmos]} { draw_tap $nbulk p $x0 $x $tapy }

    # PMOS group in one n-well
    set x [expr {$x + 2.5}]
    set wellx $x
    set x [expr {$x + 1.7}]
    set pbulk [lindex $pmos 0 2 3]
    foreach device $pmos {
        lassign $device name model nodes width length
        if {[lindex $nodes 3] ne $pbulk} { error "$name: bulk other than $pbulk" }
        set x [expr {$x + [fet_reach $length] + 1.3}]
        draw_fet $name $model $nodes $width $length $x $y
        set x [expr {$x + [fet_reach $length] + 0.9}]
    }
    if {[llength $pmos]} {
        set wellend [expr {$x + 0.3}]
        draw_tap $pbulk n [expr {$wellx + 0.4}] [expr {$wellend - 0.4}] $tapy
        paint_rect nwell $wellx [expr {$tapy - 0.8}] $wellend [expr {$y + $tallest / 2.0 + 1.0}]
    }
    return [list $x [expr {$y + $tallest / 2.0 + 0.8}]]
}

# Buses above the devices, packed by the left-edge rule; returns the top bus row
proc route_channel {bottom ports} {
    global pins arraybase
    set spans {}
    foreach net [array names pins] {
        set xs {}
        foreach item $pins($net) { lappend xs [lindex $item 0] }
        set xs [lsort -real $xs]
        lappend spans [list $net [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set bus [dict create]
    foreach span $spans {
        lassign $span net left right
        set row -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] < $left - 0.6} { set row $i; break }
        }
        if {$row < 0} { set row [llength $ends]; lappend ends $right } else { lset ends $row $right }
        dict set bus $net [list $row $left $right]
    }
    set rows [llength $ends]
    set top [expr {$bottom + 0.6 + ($rows - 1) * 0.9}]
    set arraybase [expr {$top + 4.0}]
    dict for {net entry} $bus {
        lassign $entry row left right
        set busy [expr {$bottom + 0.6 + $row * 0.9}]
        paint_rect metal3 $left [expr {$busy - 0.2}] $right [expr {$busy + 0.2}]
        foreach item $pins($net) {
            lassign $item x kind from
            switch $kind {
                m2 {
                    paint_rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $busy
                    via23 $x $busy
                }
                m4 {
                    paint_rect metal4 [expr {$x - 0.2}] $busy [expr {$x + 0.2}] [expr {$from + $arraybase}]
                    via34 $x $busy
                }
                m5 {
                    paint_rect metal5 [expr {$x - 0.8}] $busy [expr {$x + 0.8}] [expr {$from + $arraybase}]
                    via45 $x $busy
                    via34 $x $busy
                }
            }
        }
        dict set bus $net [list $busy $left $right]
    }
    set index 0
    foreach net $ports {
        if {![dict exists $bus $net]} { error "port $net has no bus" }
        lassign [dict get $bus $net] busy left right
        box [um [expr {$left + 0.05}]] [um [expr {$busy - 0.15}]] [um [expr {$left + 0.35}]] [um [expr {$busy + 0.15}]]
        label $net c metal3
        port make [incr index]
    }
    return $top
}

# ---------------------------------------------------------------- residue_array

lassign [read_netlist [file join $root build netlist residue_array.spice]] ports devices
load residue_array -silent
box 0 0 0 0
array unset pins

# Unit pattern of one side, bottom row first; N is the mirror image of P.
# Every group with more than one unit has its centroid at the centre.
set pattern {
    {R  R  V1 R  R  R }
    {R  V1 R  R  V1 R }
    {R  R  R  R  R  R }
    {T6 HI LO LO HI V1}
    {T0 T1 T2 T3 T4 T5}
    {V1 HI LO LO HI CT}
    {R  R  R  R  R  R }
    {R  V1 R  R  V1 R }
    {R  R  R  V1 R  R }
}
set pitchx 11.2
set pitchy 6.5
set unit 4.85
set columns 6
set rows [llength $pattern]

# Sort the MIM units by side and group
set fets {}
array unset units
foreach device $devices {
    lassign $device name model nodes width length
    if {[string match *cap_mim* $model]} {
        lassign $nodes top bottom
        set side [string index $top 3]
        if {$bottom eq "VSS"} {
            set kind [expr {$width == $unit ? "R" : "CT"}]
        } elseif {[string match V1B* $bottom]} {
            set kind V1
        } else {
            set kind [lindex [split $bottom _] 1]
        }
        lappend units($side,$kind) [list $name $width $bottom]
    } else {
        lappend fets $device
    }
}

# Grid: column 0 and the last column, row 0 and the last row are dummies
proc centre {column row} {
    global pitchx pitchy arraybase
    list [expr {$column * $pitchx}] [expr {$arraybase + $row * $pitchy}]
}

# Array pass: the first one only sets the pins of the channel, the second one draws
proc array_pass {drawing} {
    global pattern units columns rows unit pitchx pitchy lastcolumn lastrow spine
    array set pool [array get units]

    # dummy ring: plates shorted on metal4 and tied around the ring; the bottom
    # row reaches the VSS tracks on metal3 because the tracks cross it on metal4
    if {$drawing} {
        set half [expr {$unit / 2.0 - 0.3}]
        for {set column 0} {$column <= $lastcolumn} {incr column} {
            for {set row 0} {$row <= $lastrow} {incr row} {
                if {$column > 0 && $column < $lastcolumn && $row > 0 && $row < $lastrow} continue
                lassign [centre $column $row] x y
                place_device sky130_fd_pr__cap_mim_m3_1 DUMMY_${column}_$row [expr {$x + 0.73}] $y w $unit l $unit
                paint_rect metal4 [expr {$x + $half}] [expr {$y - 0.5}] [expr {$x + $unit / 2.0 + 1.4}] [expr {$y + 0.5}]
                if {$row == $lastrow && $column < $lastcolumn} {
                    paint_rect metal4 [expr {$x + $half}] [expr {$y - 0.4}] [expr {$x + $pitchx - $half}] [expr {$y + 0.4}]
                }
                if {$row == 0 && $column == 0} {
                    paint_rect metal4 [expr {$x + $half}] [expr {$y - 0.4}] [expr {$x + $pitchx - $half}] [expr {$y + 0.4}]
                }
                if {$row < $lastrow && ($column == 0 || $column == $lastcolumn)} {
                    paint_rect metal4 [expr {$x - 0.4}] [expr {$y + $half}] [expr {$x + 0.4}] [expr {$y + $pitchy - $half}]
                }
            }
        }
    }

    # active units, each bottom plate jogged on metal3 to a metal4 track in the gap on its right
    foreach side {P N} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$side eq "P"} {
                set gridcolumn [expr {$column + 1}]
                set source $column
            } else {
                set gridcolumn [expr {$column + $columns + 1}]
                set source [expr {$columns - 1 - $column}]
            }
            set tracks {}
            array unset reach
            for {set row 0} {$row < $rows} {incr row} {
                set kind [lindex $pattern $row $source]
                if {![info exists pool($side,$kind)] || [llength $pool($side,$kind)] == 0} {
                    error "no $kind unit left on side $side"
                }
                set pool($side,$kind) [lassign $pool($side,$kind) entry]
                lassign $entry name width bottom
                lassign [centre $gridcolumn [expr {$row + 1}]] x y
                set track [lsearch $tracks $bottom]
                if {$track < 0} {
                    set track [llength $tracks]
                    lappend tracks $bottom
                }
                set trackx [expr {$x + 4.6 + 0.8 * $track}]
                set reach($bottom) [list $trackx $y]
                if {$drawing} {
                    place_device sky130_fd_pr__cap_mim_m3_1 $name [expr {$x + 0.73}] $y w $width l $width
                    via45 $x $y
                    paint_rect metal3 [expr {$x + $width / 2.0 + 1.5}] [expr {$y - 0.2}] [expr {$trackx + 0.2}] [expr {$y + 0.2}]
                    via34 $trackx $y
                }
            }

            # tracks run down to the channel; VSS ones also tie the dummy ring
            foreach bottom $tracks {
                lassign $reach($bottom) trackx highest
                if {$drawing} {
                    if {$bottom eq "VSS"} {
                        lassign [centre $gridcolumn 0] x y
                        paint_rect metal3 [expr {$x + $unit / 2.0 + 1.5}] [expr {$y - 0.2}] [expr {$trackx + 0.2}] [expr {$y + 0.2}]
                        via34 $trackx $y
                    }
                } else {
                    add_pin $bottom $trackx m4 [expr {$highest + 0.2}]
                }
            }
        }

        # top plates: one metal5 strap per row, one spine down to the channel
        set first [expr {$side eq "P" ? 1 : $columns + 1}]
        lassign [centre $first 1] left
        lassign [centre [expr {$first + $columns - 1}] 1] right
        lassign [centre $spine($side) $rows] x y
        if {$drawing} {
            for {set row 1} {$row <= $rows} {incr row} {
                lassign [centre 0 $row] unused y
                paint_rect metal5 [expr {$left - 0.8}] [expr {$y - 0.8}] [expr {$right + 0.8}] [expr {$y + 0.8}]
            }
        } else {
            add_pin TOP$side $x m5 [expr {$y + 0.8}]
        }
    }
    if {!$drawing} {
        foreach key [array names pool] {
            if {[llength $pool($key)]} { error "units left over in $key" }
        }
    }
}

# Top-plate spines over a middle column of each side, each track switch right
# below its spine so that the top-plate buses stay short
set spine(P) 3
set spine(N) [expr {$columns + 4}]
set nmos {}
set pmos {}
foreach device $fets {
    if {[string match *nfet* [lindex $device 1]]} { lappend nmos $device } else { lappend pmos $device }
}
foreach side {P N} {
    set index [lsearch -index 0 $nmos XMTRACK$side]
    if {$index < 0} { error "no track switch XMTRACK$side" }
    set device [lindex $nmos $index]
    set nmos [lreplace $nmos $index $index]
    set nmos [linsert $nmos [expr {round(($spine($side) * $pitchx + 0.9) / 2.64)}] $device]
}
set fets [concat $nmos $pmos]

# Switches at the bottom, bus rows above them, the array on top
set lastcolumn [expr {2 * $columns + 1}]
set lastrow [expr {$rows + 1}]
set arraybase 0.0
lassign [draw_fets $fets -4.0 0.0] rowend channel
array_pass 0
route_channel $channel $ports
array_pass 1

select top cell
writeall force
puts "residue_array: [llength $fets] MOSFETs, array base at $arraybase um"

# ---------------------------------------------------------------- comp_pre

# The two halves are mirror images about a vertical axis. Every twin device,
# tap, resistor and bus of the right half is the reflection of its left one,
# because any uneven wiring capacitance on the StrongARM nodes decides the latch.

proc paint_span {layer x1 y1 x2 y2} {
    paint_rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# MOSFET as draw_fet, reflected about its own centre when side is -1
proc draw_fet_sided {name model nodes width length x y side} {
    place_device $model $name $x $y w $width l $length nf 1 guard 0
    lassign $nodes drain gate source
    set half [expr {$width / 2.0}]
    set reach [fet_reach $length]

    # source pad, drain jog
    set sourcex [expr {$x - $side * ($reach + 0.075)}]
    via12 $sourcex $y
    add_pin $source $sourcex m2 $y
    set drainx [expr {$x + $side * ($reach + 0.36)}]
    paint_span metal1 [expr {$x + $side * ($reach - 0.04)}] [expr {$y - 0.19}] $drainx [expr {$y + 0.19}]
    via12 $drainx $y
    add_pin $drain $drainx m2 $y

    # gate escape past the source
    set gatex [expr {$sourcex - $side * 0.7}]
    set gatey [expr {$y + $half + 0.3}]
    paint_span metal1 [expr {$gatex - $side * 0.15}] [expr {$gatey - 0.09}] [expr {$x + $side * 0.1}] [expr {$gatey + 0.09}]
    via12 $gatex $gatey
    add_pin $gate $gatex m2 $gatey

    # spare bottom gate contact at minimum metal1 area
    set bottomy [expr {$y - $half - 0.275}]
    paint_rect metal1 [expr {$x - 0.2}] [expr {$bottomy - 0.115}] [expr {$x + 0.2}] [expr {$bottomy + 0.115}]
}

# Tap strip with its stubs at the given places
proc draw_tap_sided {net type x1 x2 y stubs} {
    if {$type eq "n"} { set diff nsubdiff; set cont nsubdiffcont } else { set diff psubdiff; set cont psubdiffcont }
    paint_rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    paint_rect locali [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    paint_rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    paint_rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
    paint_rect viali [expr {$x1 + 0.3}] [expr {$y - 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.1}]
    foreach stubx $stubs {
        via12 $stubx $y
        add_pin $net $stubx m2 $y
    }
}

# Poly resistor as series segments of the kit's cell, both ends at the top,
# where they rise on metal4 over the MOSFET row to their buses; the first node
# is at the end nearer the axis
proc draw_resistor {name nodes width length x y side} {
    set segments 20
    set piece [expr {$length / $segments}]
    place_device sky130_fd_pr__res_high_po_0p35 $name $x $y l $piece nx $segments snake 0 guard 1
    set padtop [expr {$y + $piece / 2.0 + 1.0}]
    set padbottom [expr {$y - $piece / 2.0 - 1.0}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set left [expr {$x + ($i - ($segments - 1) / 2.0) * 0.83}]
        set pady [expr {$i % 2 ? $padtop : $padbottom}]
        paint_rect metal1 [expr {$left - 0.125}] [expr {$pady - 0.3}] [expr {$left + 0.955}] [expr {$pady + 0.3}]
    }
    set span [expr {($segments - 1) / 2.0 * 0.83}]
    set ends [list [expr {$x + $side * $span}] [expr {$x - $side * $span}]]
    foreach net [lrange $nodes 0 1] endx $ends {
        via12 $endx $padtop
        via23 $endx $padtop
        via34 $endx $padtop
        paint_square metal3 $endx $padtop 0.6
        add_pin $net $endx m4 $padtop
    }
}

# Mirrored channel: a twin pair shares a row at mirrored places, a shared net's
# bus is symmetric about the axis, and a pair whose buses cross the axis gets
# two rows of its own between VSS shield rows, so that both members see the
# same neighbours. An empty row between those two keeps the latch's
# differential load low. Shielded pairs (the preamplifier outputs) get the
# lowest row and a VSS row above it, because a clock edge coupled onto both of
# them still moves the decision.
proc span_of {net} {
    global pins
    set xs {}
    foreach item $pins($net) { lappend xs [lindex $item 0] }
    set xs [lsort -real $xs]
    list [lindex $xs 0] [lindex $xs end]
}

proc route_mirrored {bottom ports axis twins shielded} {
    global pins
    set crossing {}
    set quiet {}

    # items with their footprint on the left half
    set items {}
    set done {}
    dict for {left right} $twins {
        lassign [span_of $left] l1 r1
        lassign [span_of $right] l2 r2
        set low [expr {min($l1, 2 * $axis - $r2) - 0.6}]
        set high [expr {max($r1, 2 * $axis - $l2) + 0.6}]
        if {$high > $axis - 0.3} {
            lappend crossing [list $left $right $low $high]
        } elseif {$left in $shielded} {
            lappend quiet [list $left $right $low $high]
        } else {
            lappend items [list pair $left $right $low $high]
        }
        lappend done $left $right
    }
    foreach net [lsort [array names pins]] {
        if {$net in $done || $net eq "VSS"} continue
        lassign [span_of $net] l r
        set reach [expr {max($axis - $l, $r - $axis) + 0.6}]
        lappend items [list shared $net $net [expr {$axis - $reach}] $axis]
    }

    # shielded pairs first, right above the devices, so that their stubs stay short
    set rows {}
    set vssrows {}
    set next 0
    foreach entry $quiet {
        lassign $entry left right low high
        lappend rows [list $next pair $left $right $low $high]
        incr next
        lappend vssrows $next
        incr next
    }

    # pack the rest by the left-edge rule on the left half
    set items [lsort -real -index 3 $items]
    set ends {}
    foreach item $items {
        lassign $item kind left right low high
        set row -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] < $low - 0.6} { set row $i; break }
        }
        if {$row < 0} { set row [llength $ends]; lappend ends $high } else { lset ends $row $high }
        lappend rows [list [expr {$next + $row}] $kind $left $right $low $high]
    }

    # shield sandwich above the packed rows
    set next [expr {$next + [llength $ends]}]
    lassign [span_of VSS] l r
    set vssreach [expr {max($axis - $l, $r - $axis) + 0.6}]
    foreach entry $crossing {
        lassign $entry left right low high
        set vssreach [expr {max($vssreach, $axis - $low, $high - $axis)}]
    }
    lappend vssrows $next
    incr next
    foreach entry $crossing {
        lassign $entry left right low high
        lappend rows [list $next cross $left $right $low $high]
        lappend rows [list [expr {$next + 2}] cross $right $left $low $high]
        incr next 3
        lappend vssrows $next
        incr next
    }
    foreach row $vssrows {
        lappend rows [list $row shared VSS VSS [expr {$axis - $vssreach}] $axis]
    }

    # buses: left member at its span, right member mirrored, shared nets both sides
    set bus [dict create]
    foreach entry $rows {
        lassign $entry row kind left right low high
        set busy [expr {$bottom + 0.6 + $row * 0.9}]
        set mirrorlow [expr {2 * $axis - $high}]
        set mirrorhigh [expr {2 * $axis - $low}]
        switch $kind {
            pair {
                dict lappend bus $left [list $busy $low $high]
                dict lappend bus $right [list $busy $mirrorlow $mirrorhigh]
            }
            cross {
                # the lower row holds the member named first
                set reach [expr {max($axis - $low, $high - $axis)}]
                dict lappend bus $left [list $busy [expr {$axis - $reach}] [expr {$axis + $reach}]]
            }
            shared {
                dict lappend bus $left [list $busy $low $mirrorhigh]
            }
        }
    }
    dict for {net segments} $bus {
        set topy -1e9
        foreach segment $segments {
            lassign $segment busy low high
            paint_rect metal3 $low [expr {$busy - 0.2}] $high [expr {$busy + 0.2}]
            set topy [expr {max($topy, $busy)}]
        }
        foreach item $pins($net) {
            lassign $item x kind from
            if {$kind eq "m4"} {
                paint_rect metal4 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $topy
                foreach segment $segments { via34 $x [lindex $segment 0] }
            } else {
                paint_rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $topy
                foreach segment $segments { via23 $x [lindex $segment 0] }
            }
        }
    }

    # port labels at the left end of the lowest bus
    set index 0
    foreach net $ports {
        if {![dict exists $bus $net]} { error "port $net has no bus" }
        set segments [lsort -real -index 0 [dict get $bus $net]]
        lassign [lindex $segments 0] busy low high
        box [um [expr {$low + 0.05}]] [um [expr {$busy - 0.15}]] [um [expr {$low + 0.35}]] [um [expr {$busy + 0.15}]]
        label $net c metal3
        port make [incr index]
    }
    return [expr {$bottom + 0.6 + ($next - 1) * 0.9}]
}

lassign [read_netlist [file join $root build netlist comp_pre.spice]] ports devices
load comp_pre -silent
box 0 0 0 0
array unset pins
foreach device $devices {
    lassign $device name model
    if {![string match *fet* $model] && ![string match *res_high_po* $model]} {
        error "comp_pre: no drawing for $name ($model)"
    }
    set drawn($name) $device
}

# Mirror slots from the outer edge to the axis, left half first. The left half
# carries AN, Y, OUTY, OUTYB and Q. The input pairs XM25/XM26 and XM27/XM28
# are mirrored about the axis, so both pairs share one centroid. XM20 sits
# next to XM21 to keep CLK short.
set nmosslots {{XM32 XM22} {XM31 XM18} {XM19 XM15} {XM8 XM7} {XM12 XM11} {XM10 XM9}}
set pmosslots {{XM29 XM14} {XM30 XM16} {XM17 XM13} {XM6 XM5} {XM2 XM1} {XM23 XM24} {XM33 XM0} {XM25 XM26} {XM27 XM28} {XM20 XM35}}
set middle {XM21 XM34 XM36}
set resistorpair {XR1 XR2}
set twins {AN AP Y X OUTY OUTX OUTYB OUTXB Q QB MQ MQB INP INN REFN REFP}

set placed {}
foreach slot [concat $nmosslots $pmosslots] { lappend placed {*}$slot }
lappend placed {*}$middle {*}$resistorpair
foreach name [array names drawn] {
    if {$name ni $placed} { error "comp_pre: $name has no slot" }
}
foreach name $placed {
    if {![info exists drawn($name)]} { error "comp_pre: $name is not in the netlist" }
}

proc slot_reach {slot} {
    global drawn
    set reach 0
    foreach name $slot { set reach [expr {max($reach, [fet_reach [lindex $drawn($name) 4]])}] }
    return $reach
}

set tallest 0.42
foreach name [array names drawn] {
    if {[string match *fet* [lindex $drawn($name) 1]]} {
        set tallest [expr {max($tallest, [lindex $drawn($name) 3])}]
    }
}
set y 0.0
set tapy [expr {$y - $tallest / 2.0 - 1.4}]

# Left half positions: NMOS on the substrate, PMOS in one well
set x 1.6
set slots {}
foreach slot $nmosslots {
    set reach [slot_reach $slot]
    set x [expr {$x + $reach + 1.3}]
    lappend slots [list $slot $x]
    set x [expr {$x + $reach + 0.9}]
}
set ptap [list 0.0 $x]
set wellx [expr {$x + 2.5}]
set x [expr {$wellx + 1.7}]
foreach slot $pmosslots {
    set reach [slot_reach $slot]
    set x [expr {$x + $reach + 1.3}]
    lappend slots [list $slot $x]
    set x [expr {$x + $reach + 0.9}]
}
set wellend [expr {$x + 0.3}]

# Clock NMOS between the wells, on the axis
set middlestart [expr {$wellend + 1.3}]
set x [expr {$middlestart + 1.6}]
set middleplaces {}
foreach name $middle {
    set reach [fet_reach [lindex $drawn($name) 4]]
    set x [expr {$x + $reach + 1.3}]
    lappend middleplaces [list $name $x]
    set x [expr {$x + $reach + 0.9}]
}
set middleend [expr {$x + 1.6}]
set axis [expr {($middlestart + $middleend) / 2.0}]
set shift [expr {$axis - ($middleplaces eq "" ? 0 : ([lindex $middleplaces 0 1] + [lindex $middleplaces end 1]) / 2.0)}]
proc mirror {x} { global axis; expr {2 * $axis - $x} }

# Draw both halves
foreach entry $slots {
    lassign $entry slot x
    lassign $slot leftname rightname
    foreach name [list $leftname $rightname] side {1 -1} place [list $x [mirror $x]] {
        lassign $drawn($name) name model nodes width length
        draw_fet_sided $name $model $nodes $width $length $place $y $side
    }
}
foreach entry $middleplaces {
    lassign $entry name x
    lassign $drawn($name) name model nodes width length
    draw_fet_sided $name $model $nodes $width $length [expr {$x + $shift}] $y 1
}

# Taps and wells
lassign $ptap left right
draw_tap_sided VSS p $left $right $tapy [list [expr {$left + 0.5}]]
draw_tap_sided VSS p [mirror $right] [mirror $left] $tapy [list [expr {[mirror $left] - 0.5}]]
draw_tap_sided VDD n [expr {$wellx + 0.4}] [expr {$wellend - 0.4}] $tapy [list [expr {$wellx + 0.9}]]
draw_tap_sided VDD n [mirror [expr {$wellend - 0.4}]] [mirror [expr {$wellx + 0.4}]] $tapy [list [mirror [expr {$wellx + 0.9}]]]
draw_tap_sided VSS p $middlestart $middleend $tapy [list [expr {$middlestart + 0.5}] [expr {$middleend - 0.5}]]
set welltop [expr {$y + $tallest / 2.0 + 1.0}]
paint_rect nwell $wellx [expr {$tapy - 0.8}] $wellend $welltop
paint_rect nwell [mirror $wellend] [expr {$tapy - 0.8}] [mirror $wellx] $welltop

# Load resistors side by side below the MOSFET row
lassign $resistorpair leftname rightname
set resistorx [expr {$axis - 10.0}]
foreach name [list $leftname $rightname] side {1 -1} place [list $resistorx [mirror $resistorx]] {
    lassign $drawn($name) name model nodes width length
    draw_resistor $name $nodes $width $length $place [expr {-11.7 - $length / 40.0}] $side
}

set channel [expr {$y + $tallest / 2.0 + 0.8}]
route_mirrored $channel $ports $axis $twins {AN}

select top cell
writeall force
puts "comp_pre: [llength $placed] devices, mirrored about x = $axis um"
quit -noprompt

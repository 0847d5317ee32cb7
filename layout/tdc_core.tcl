# tdc_core layout: both tdc_ring instances and tdc_edge_det, from the kit's device generators
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tdc_core.tcl
#
# Writes build/layout/tdc_core.gds (or $LAYOUT_OUT). Device sizes and nets are read from the
# schematics in circuits/, so the layout cannot drift from what LVS compares it with. Placement
# is by hand, in the row lists below; every wire is put on coordinates computed here.
#
# Each block is a stack of device rows with a routing channel between rows. A device sends its
# source and drain up on Metal2 into the channel on one side of its row and its gate into the
# channel on the other side. Channels run one Metal3 track a net. A net in more than one channel
# is joined by a Metal4 line, and a source on a supply goes straight to the row's Metal1 rail.

set root [pwd]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "$root/build/layout"}]
# Magic reads and writes cells in the current folder, so it works in a clean one
file delete -force $out
file mkdir $out $out/cells
cd $out
units internal
snap internal

set generated [dict create]

# internal units are 5 nm
proc u {microns} { return [expr {int(round($microns * 200.0))}] }

# rules used below, in internal units
set TRACK    100 ;# Metal3 track pitch
set LANE     100 ;# Metal4 lane pitch
set VIA      40
set LINE_GAP 92 ;# two Metal2 lines from opposite sides closer than this need ordered tracks
set DEV_GAP  64 ;# between device boxes in a row
set RAIL_W   120
set RAIL_GAP 80 ;# sd diffusion edge to rail
set CHAN_MARGIN 60

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# --------------------------------------------------------------------------------------------
# schematic

proc read_devices {file subckt} {
    set devices [dict create]
    set fh [open $file]
    set inside 0
    while {[gets $fh line] >= 0} {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $line]} { set inside 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set inside 0; continue }
        if {!$inside || ![regexp {^X} $line]} { continue }
        set line [lindex [split $line "\$"] 0]
        lassign $line name d g s b model
        if {![regexp {w=([0-9.]+)u} $line -> w] || ![regexp {l=([0-9.]+)u} $line -> l]} {
            error "device $name in $file has no w or l"
        }
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} { error "device $name: model $model is not drawn here" }
        dict set devices $name [dict create model $model d $d g $g s $s b $b w $w l $l]
    }
    close $fh
    if {[dict size $devices] == 0} { error "no devices of $subckt in $file" }
    return $devices
}

# --------------------------------------------------------------------------------------------
# one device from the kit's generator, with its contact positions read back from its cell

proc read_shape {file} {
    set fh [open $file]
    set layer ""
    set shape [dict create sd {} gate {} diff {} channel {} all {}]
    # Magic writes a cell in whole lambda (no magscale line) when it can, and in half lambda,
    # the internal unit here, otherwise
    set scale 2
    while {[gets $fh line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} { continue }
        if {$layer eq "checkpaint"} { continue }
        foreach v {x0 y0 x1 y1} { set $v [expr {[set $v] * $scale}] }
        dict lappend shape all [list $x0 $y0 $x1 $y1]
        switch -- $layer {
            ndiffc - pdiffc { dict lappend shape sd [list $x0 $y0 $x1 $y1] }
            polycont { dict lappend shape gate [list $x0 $y0 $x1 $y1] }
            ndiff - pdiff { dict lappend shape diff [list $x0 $y0 $x1 $y1] }
            nmos - pmos { dict lappend shape channel [list $x0 $y0 $x1 $y1] }
        }
    }
    close $fh
    return $shape
}

# Every size is generated once, in a scratch cell, and written out so that its contacts can be
# read back. The blocks then place these cells.
proc prepare_devices {keys} {
    global generated out
    load tdc_devices -silent
    select top cell
    edit
    set x 0
    set new {}
    foreach key $keys {
        if {[dict exists $generated $key]} { continue }
        lassign $key model w l nf top
        set bottom [expr {$top < 0 ? 0 : 1 - $top}]
        set top [expr {max($top, 0)}]
        box $x 0 $x 0
        set inst "device[dict size $generated]"
        magic::gencell sg13g2::$model $inst w $w l $l nf $nf guard 0 topc $top botc $bottom \
            viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0
        dict set generated $key [list [instance list celldef $inst] {}]
        lappend new $key
        incr x 4000
    }
    set here [pwd]
    cd $out/cells
    writeall force
    cd $here
    foreach key $new {
        set def [lindex [dict get $generated $key] 0]
        dict set generated $key [list $def [read_shape $out/cells/$def.mag]]
    }
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list [expr {int($x0)}] [expr {int($y0)}] [expr {int($x1)}] [expr {int($y1)}]]
}

# Places the device with its left edge at x and its source-drain side diffusion edge at edge.
# sd is "up" or "down": the side its sources and drains leave by; the gate contact is on the other.
proc place_device {cell inst model w l nf x edge sd {top ""}} {
    global generated
    if {$top eq ""} { set top [expr {$sd eq "up" ? 0 : 1}] }
    lassign [dict get $generated [list $model $w $l $nf $top]] def shape
    box $x -40000 $x -40000
    getcell $def
    set use [instance list self]
    lassign [bounds [dict get $shape all]] bx0 by0 bx1 by1
    lassign [bounds [dict get $shape diff]] dx0 dy0 dx1 dy1
    set dy [expr {$sd eq "up" ? $edge - $dy1 : $edge - $dy0}]
    set dx [expr {$x - $bx0}]
    select cell $use
    move to [expr {$bx0 + $dx}] [expr {$by0 + $dy}]
    set contacts {}
    foreach r [lsort -integer -index 0 [dict get $shape sd]] {
        lassign $r a b c d
        lappend contacts [list [expr {($a + $c) / 2 + $dx}] [expr {$b + $dy}] [expr {$d + $dy}]]
    }
    set gates {}
    foreach r [lsort -integer -index 0 [dict get $shape gate]] {
        lassign $r a b c d
        lappend gates [list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]]
    }
    set channel {}
    foreach r [lsort -integer -index 0 [dict get $shape channel]] {
        lassign $r a b c d
        lappend channel [list [expr {($a + $c) / 2 + $dx}] [expr {$b + $dy}] [expr {$d + $dy}]]
    }
    return [dict create use $use contacts $contacts gates $gates channel $channel \
                right [expr {$bx1 + $dx}] low [expr {$by0 + $dy}] high [expr {$by1 + $dy}]]
}

# --------------------------------------------------------------------------------------------
# vias, each with the metal the kit's generators give it

proc via1_at {x y dir} {
    global VIA
    set h [expr {$VIA / 2}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    # Metal1 pad grown toward dir, long enough for its minimum area
    set low [expr {$dir eq "down" ? $y - $h - 45 : $y - $h - 10}]
    set high [expr {$dir eq "up" ? $y + $h + 45 : $y + $h + 10}]
    rect metal1 [expr {$x - 26}] $low [expr {$x + 26}] $high
    rect metal2 [expr {$x - $h}] [expr {$y - $h - 9}] [expr {$x + $h}] [expr {$y + $h + 9}]
}

# A via on a source or drain contact sits on the contact's outer end, with its Metal1 grown
# outward and to the sides, so nothing is added toward the gate contact.
proc sd_via_at {x y dir} {
    global VIA
    set h [expr {$VIA / 2}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set low [expr {$dir eq "down" ? $y - $h - 20 : $y - $h - 10}]
    set high [expr {$dir eq "up" ? $y + $h + 20 : $y + $h + 10}]
    rect metal1 [expr {$x - 30}] $low [expr {$x + 30}] $high
    rect metal2 [expr {$x - $h}] [expr {$y - $h - 9}] [expr {$x + $h}] [expr {$y + $h + 9}]
}

proc via2_at {x y} {
    global VIA
    set h [expr {$VIA / 2}]
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal2 [expr {$x - $h}] [expr {$y - $h - 9}] [expr {$x + $h}] [expr {$y + $h + 9}]
    rect metal3 [expr {$x - $h - 9}] [expr {$y - $h - 4}] [expr {$x + $h + 9}] [expr {$y + $h + 4}]
}

proc via3_at {x y} {
    global VIA
    set h [expr {$VIA / 2}]
    rect via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal3 [expr {$x - $h - 9}] [expr {$y - $h - 4}] [expr {$x + $h + 9}] [expr {$y + $h + 4}]
    rect metal4 [expr {$x - $h - 4}] [expr {$y - $h - 9}] [expr {$x + $h + 4}] [expr {$y + $h + 9}]
}

proc via4_at {x y} {
    global VIA
    set h [expr {$VIA / 2}]
    rect via4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal4 [expr {$x - $h - 9}] [expr {$y - $h - 4}] [expr {$x + $h + 9}] [expr {$y + $h + 4}]
    rect metal5 [expr {$x - $h - 4}] [expr {$y - $h - 9}] [expr {$x + $h + 4}] [expr {$y + $h + 9}]
}

# well tie (n) or substrate tie (p) on a rail
proc tap_at {kind x y} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x - 60}] [expr {$y - 50}] [expr {$x + 60}] [expr {$y + 50}]
    rect $contact [expr {$x - 16}] [expr {$y - 16}] [expr {$x + 16}] [expr {$y + 16}]
}

# Metal1 to Metal5, with pads large enough for each layer's minimum area
proc stack_at {x y} {
    global VIA
    set h [expr {$VIA / 2}]
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    foreach metal {metal1 metal2 metal3 metal4 metal5} {
        rect $metal [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    }
}

proc device_width {devices name model height top} {
    global generated
    set w [dict get $devices $name w]
    set nf [dict get $::finger_count $name]
    set key [list $model [expr {double($w) / $nf}] [dict get $devices $name l] $nf $top]
    lassign [bounds [dict get [lindex [dict get $generated $key] 1] all]] bx0 by0 bx1 by1
    return [expr {$bx1 - $bx0}]
}

# from a device's left edge to the middle of its gates
proc gate_offset {devices name model height top} {
    global generated
    set w [dict get $devices $name w]
    set nf [dict get $::finger_count $name]
    set key [list $model [expr {double($w) / $nf}] [dict get $devices $name l] $nf $top]
    set shape [lindex [dict get $generated $key] 1]
    lassign [bounds [dict get $shape all]] bx0
    set sum 0
    foreach r [dict get $shape channel] { incr sum [expr {([lindex $r 0] + [lindex $r 2]) / 2}] }
    return [expr {$sum / [llength [dict get $shape channel]] - $bx0}]
}

# --------------------------------------------------------------------------------------------
# a block: rows of devices and the channels between them
#
# rows: {type sd height devices} each, bottom first. type n or p; sd up or down, the side that
# sources and drains leave by; height the widest finger in um; devices from the left.
# ports: {net side} each, side top or bottom where the net's Metal4 line meets the block's edge,
# or inside where it is only labelled.

proc build_block {cell devices rows ports critical} {
    global TRACK LANE VIA LINE_GAP DEV_GAP RAIL_W RAIL_GAP CHAN_MARGIN generated

    set nrows [llength $rows]

    # fingers: enough for the row's height, and as many as the device it shares its gate with
    set ::finger_count [dict create]
    foreach row $rows {
        lassign $row type sd height names
        foreach name $names {
            dict set ::finger_count $name [expr {int(ceil([dict get $devices $name w] / $height - 1e-6))}]
        }
    }
    for {set r 0} {$r < $nrows} {incr r} {
        if {![dict exists [lindex [lindex $rows $r] 4] bridge]} { continue }
        foreach lower [lindex [lindex $rows $r] 3] upper [lindex [lindex $rows [expr {$r + 1}]] 3] {
            set nf [expr {max([dict get $::finger_count $lower], [dict get $::finger_count $upper])}]
            dict set ::finger_count $lower $nf
            dict set ::finger_count $upper $nf
        }
    }

    # devices, at a trial height with every sd edge at 0
    set keys {}
    foreach row $rows {
        lassign $row type sd height names options
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set top [expr {$sd eq "up" ? 0 : 1}]
        if {[dict exists $options bridge] || [dict exists $options bridged]} { set top -1 }
        foreach name $names {
            set dev [dict get $devices $name]
            set w [dict get $dev w]
            set nf [dict get $::finger_count $name]
            lappend keys [list $model [expr {double($w) / $nf}] [dict get $dev l] $nf $top]
        }
    }
    prepare_devices $keys
    load $cell -silent
    select top cell
    edit
    # columns of a bridged pair of rows: each as wide as the wider of its two devices
    set centers [dict create]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set options [lindex [lindex $rows $r] 4]
        if {![dict exists $options bridge]} { continue }
        set pitch [u [dict get $options pitch]]
        set widths {}
        foreach lower [lindex [lindex $rows $r] 3] upper [lindex [lindex $rows [expr {$r + 1}]] 3] {
            set wide 0
            foreach name [list $lower $upper] row [list [lindex $rows $r] [lindex $rows [expr {$r + 1}]]] {
                lassign $row type - height
                set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
                set wide [expr {max($wide, [device_width $devices $name $model $height -1])}]
            }
            lappend widths [expr {max($pitch, $wide + $DEV_GAP)}]
        }
        set list {}
        set at 0
        foreach w $widths {
            lappend list [expr {$at + ($w / 2) / 2 * 2}]
            set at [expr {$at + $w}]
        }
        dict set centers $r $list
        dict set centers [expr {$r + 1}] $list
    }

    set placed {}
    set width 0
    set r 0
    foreach row $rows {
        lassign $row type sd height names options
        set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set supply [expr {$type eq "n" ? "vss" : "vdd"}]
        set top [expr {$sd eq "up" ? 0 : 1}]
        if {[dict exists $options bridge] || [dict exists $options bridged]} { set top -1 }
        set pitch [expr {[dict exists $options pitch] ? [u [dict get $options pitch]] : 0}]
        set x 0
        set column 0
        foreach name $names {
            set dev [dict get $devices $name]
            if {[dict get $dev model] ne $model} { error "$name is not a $type device" }
            if {[dict get $dev b] ne $supply} { error "$name: body [dict get $dev b] is not $supply" }
            set w [dict get $dev w]
            set nf [dict get $::finger_count $name]
            set finger [expr {double($w) / $nf}]
            if {abs(round($finger * 200) - $finger * 200) > 1e-6} {
                error "$name: $w um does not split into $nf fingers on the grid"
            }
            if {$pitch > 0} {
                # centred in its column, so that a column's two gates line up
                set x [expr {[lindex [dict get $centers $r] $column] - [gate_offset $devices $name $model $height $top]}]
            }
            set shape [place_device $cell "${cell}_$name" $model $finger [dict get $dev l] $nf $x 0 $sd $top]
            set x [expr {[dict get $shape right] + $DEV_GAP}]
            incr column
            lappend placed [list $r $name $dev $shape $nf]
        }
        set width [expr {max($width, $x - $DEV_GAP)}]
        incr r
    }
    foreach row $rows { foreach name [lindex $row 3] { dict unset devices $name } }
    if {[dict size $devices] > 0} { error "$cell: devices not placed: [dict keys $devices]" }

    # terminals: straps to a rail, and Metal2 lines into a channel
    set straps {}
    set lines {}
    set bridges {}
    foreach item $placed {
        lassign $item r name dev shape nf
        lassign [lindex $rows $r] type sd height names options
        set inner [expr {[dict exists $options inner] ? [dict get $options inner] : {}}]
        set supply [expr {$type eq "n" ? "vss" : "vdd"}]
        set sd_channel [expr {$sd eq "up" ? $r + 1 : $r}]
        set gate_channel [expr {$sd eq "up" ? $r : $r + 1}]
        set from_sd [expr {$sd eq "up" ? "below" : "above"}]
        set from_gate [expr {$sd eq "up" ? "above" : "below"}]
        set d [dict get $dev d]
        set s [dict get $dev s]
        if {$d eq $supply} { lassign [list $s $d] d s }
        # the source on a supply takes the even contacts, which are the outer ones
        set even $s
        set odd $d
        # a net that leaves by the gate side keeps off the last contact, beside which the gate's
        # contact sits
        if {$d in $inner && $s ni $inner} {
            lassign [expr {$nf % 2 ? [list $d $s] : [list $s $d]}] even odd
        }
        if {$d eq $supply && $s eq $supply} { error "$name has both ends on $supply" }
        set k 0
        foreach contact [dict get $shape contacts] {
            lassign $contact cx cy0 cy1
            set net [expr {$k % 2 == 0 ? $even : $odd}]
            if {$net eq $supply} {
                lappend straps [list $r $cx $cy0 $cy1]
            } elseif {$net in $inner} {
                lappend lines [list $net $gate_channel $cx $from_gate $r $cy0 $cy1 sd]
            } else {
                lappend lines [list $net $sd_channel $cx $from_sd $r $cy0 $cy1 sd]
            }
            incr k
        }
        if {[dict exists $options bridged]} { continue }
        if {[dict exists $options bridge]} {
            # one poly line joins this gate to the gate of the device above it, with one
            # contact beside it on the source side
            set above ""
            set column [lsearch -exact $names $name]
            set partner [lindex [lindex [lindex $rows [expr {$r + 1}]] 3] $column]
            foreach other $placed {
                if {[lindex $other 0] == $r + 1 && [lindex $other 1] eq $partner} { set above $other }
            }
            if {$above eq ""} { error "$cell: $name has no device above it to share its gate" }
            lassign $above - - pdev pshape
            if {[dict get $pdev g] ne [dict get $dev g]} { error "$cell: $name and $partner have different gates" }
            set fingers [dict get $shape channel]
            if {[llength $fingers] != [llength [dict get $pshape channel]]} {
                error "$cell: $name and $partner have different finger counts"
            }
            set top 0
            foreach finger $fingers pfinger [dict get $pshape channel] {
                lassign $finger gx - ny1
                lassign $pfinger px py0
                if {$gx != $px} { error "$cell: the gates of $name and $partner are not in line" }
                lappend bridges [list $r $gx $ny1 $py0]
                set top [expr {max($top, $ny1)}]
            }
            # a poly bar across the fingers, with the contact past the last one
            set first [lindex [lindex $fingers 0] 0]
            set cy [expr {$top + 70}]
            lappend lines [list [dict get $dev g] $gate_channel [expr {$gx + 60}] $from_gate $r $cy \
                               [expr {$first - 13}] bridge]
            continue
        }
        set gates [dict get $shape gates]
        lassign [lindex $gates [expr {[llength $gates] / 2}]] gx gy
        lappend lines [list [dict get $dev g] $gate_channel $gx $from_gate $r $gy $gy gate]
    }

    # nets by channel
    set nets [dict create]
    set sides [dict create]
    foreach line $lines {
        lassign $line net channel x from
        dict set nets $net $channel 1
        dict set sides "$channel $net" $from 1
    }
    foreach port $ports {
        lassign $port net side
        if {![dict exists $nets $net]} { error "$cell: port $net has no terminal" }
    }

    # A net that enters a channel from both sides keeps one track there, unless its lines and
    # another net's would each have to end above the other. Then it takes a track for each side,
    # joined by its Metal4 line, and the channel is packed again.
    set raw_lines $lines
    set split_set [dict create]
    while 1 {
    set cycle 0
    set lines {}
    foreach line $raw_lines {
        lassign $line net channel x from
        set key $net
        if {[dict exists $split_set "$channel $net"]} { set key "$net/$from" }
        lappend lines [linsert $line end $key]
    }

    # Metal4 lanes, for nets in more than one channel and for ports brought to an edge
    set lanes {}
    set m4 [dict create]
    foreach net [lsort [dict keys $nets]] {
        set channels [lsort -integer [dict keys [dict get $nets $net]]]
        set low [lindex $channels 0]
        set high [lindex $channels end]
        set side ""
        foreach port $ports { if {[lindex $port 0] eq $net} { set side [lindex $port 1] } }
        if {$side eq "bottom"} { set low -1 }
        if {$side eq "top"} { set high [expr {$nrows + 1}] }
        set split 0
        foreach c $channels { if {[dict exists $split_set "$c $net"]} { set split 1 } }
        if {$low == $high && !$split} { continue }
        set xs {}
        set own {}
        foreach line $lines {
            if {[lindex $line 0] eq $net} { lappend xs [lindex $line 2]; lappend own [lindex $line 2] }
        }
        set xs [lsort -integer $xs]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set best ""
        for {set step 0} {$step < 400} {incr step} {
            foreach sign {1 -1} {
                set x [expr {(($middle + $sign * $step * $LANE / 2) / $LANE) * $LANE + $LANE / 2}]
                if {$x < 0 || $x > $width} { continue }
                set free 1
                foreach lane $lanes {
                    lassign $lane lx llow lhigh
                    if {abs($lx - $x) < $LANE && $llow <= $high && $low <= $lhigh} { set free 0; break }
                }
                foreach ox $own { if {abs($ox - $x) < 60} { set free 0 } }
                if {$free} { set best $x; break }
            }
            if {$best ne ""} { break }
        }
        if {$best eq ""} { error "$cell: no Metal4 lane for $net" }
        lappend lanes [list $best $low $high $net]
        dict set m4 $net [list $best $low $high]
    }

    # tracks: a net's line from below must end under any other net's line from above at the
    # same place, so tracks are packed from the bottom in the order those pairs ask for
    set tracks [dict create]
    set spans [dict create]
    set ntracks {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set span [dict create]
        set below [dict create]
        foreach line $lines {
            lassign $line - channel x
            set net [lindex $line 8]
            if {$channel != $c} { continue }
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] lo hi
                dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
            dict set below $net {}
        }
        dict for {net range} $span {
            set base [lindex [split $net /] 0]
            if {[dict exists $m4 $base]} {
                lassign $range lo hi
                set mx [lindex [dict get $m4 $base] 0]
                dict set span $net [list [expr {min($lo, $mx)}] [expr {max($hi, $mx)}]]
            }
        }
        # a track is long enough for Metal3's minimum area
        dict for {net range} $span {
            lassign $range lo hi
            if {$hi - $lo < 120} { dict set span $net [list $lo [expr {$lo + 120}]] }
        }
        dict set spans $c $span
        foreach a $lines {
            lassign $a base_a ca xa from_a
            set net_a [lindex $a 8]
            if {$ca != $c || $from_a ne "below"} { continue }
            foreach b $lines {
                lassign $b base_b cb xb from_b
                set net_b [lindex $b 8]
                if {$cb != $c || $from_b ne "above" || $base_a eq $base_b} { continue }
                if {abs($xa - $xb) < $LINE_GAP} { dict lappend below $net_b $net_a }
            }
        }
        # Ring nodes take the tracks nearest the rows they come from: those entered from below
        # first, those from above last, so their lines are short.
        set froms [dict create]
        foreach line $lines {
            if {[lindex $line 1] == $c} { dict set froms [lindex $line 8] [lindex $line 3] 1 }
        }
        set phases {{} {} {}}
        foreach net [lsort [dict keys $span]] {
            set phase 1
            if {[lindex [split $net /] 0] in $critical} {
                set sides_in [dict keys [dict get $froms $net]]
                if {$sides_in eq "below"} { set phase 0 }
                if {$sides_in eq "above"} { set phase 2 }
            }
            lset phases $phase [linsert [lindex $phases $phase] end $net]
        }
        set done {}
        set t 0
        foreach left $phases {
        while {[llength $left] > 0} {
            set on_track {}
            set ready {}
            foreach net $left {
                set ok 1
                foreach pred [dict get $below $net] { if {$pred ni $done} { set ok 0 } }
                set rank [expr {[lindex [split $net /] 0] in $critical ? 0 : 1}]
                if {$ok} { lappend ready [list $net {*}[dict get $span $net] $rank] }
            }
            foreach item [lsort -integer -index 3 [lsort -integer -index 1 $ready]] {
                lassign $item net lo hi
                set fits 1
                foreach other $on_track {
                    lassign $other onet olo ohi
                    if {$lo < $ohi + 140 && $olo < $hi + 140} { set fits 0 }
                }
                if {$fits} { lappend on_track $item }
            }
            if {[llength $on_track] == 0} {
                # split the other nets first, and a ring node only if nothing else is left
                set added 0
                foreach pass {other critical} {
                    foreach net $left {
                        set base [lindex [split $net /] 0]
                        if {($base in $critical) != ($pass eq "critical")} { continue }
                        if {[dict size [dict get $sides "$c $base"]] == 2 && ![dict exists $split_set "$c $base"]} {
                            dict set split_set "$c $base" 1
                            set added 1
                        }
                    }
                    if {$added} { break }
                }
                if {!$added} { error "$cell channel $c: lines cross in a cycle among $left" }
                set cycle 1
                break
            }
            foreach item $on_track {
                set net [lindex $item 0]
                dict set tracks $c $net $t
                lappend done $net
                set left [lsearch -all -inline -not -exact $left $net]
            }
            incr t
        }
        if {$cycle} { break }
        }
        if {$cycle} { break }
        lappend ntracks $t
    }
    if {!$cycle} { break }
    }

    # heights: channel, row, channel, ... from the bottom
    set extents {}
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] type sd
        set lo 1e9; set hi -1e9
        foreach item $placed {
            if {[lindex $item 0] != $r} { continue }
            set shape [lindex $item 3]
            set lo [expr {min($lo, [dict get $shape low])}]
            set hi [expr {max($hi, [dict get $shape high])}]
        }
        # gate via pads reach past the device cell
        if {$sd eq "up"} {
            set lo [expr {$lo - 80}]
            set hi [expr {$RAIL_GAP + $RAIL_W}]
        } else {
            set hi [expr {$hi + 80}]
            set lo [expr {-$RAIL_GAP - $RAIL_W}]
        }
        lappend extents [list [expr {int($lo)}] [expr {int($hi)}]]
    }
    set channel_low {}
    set edges {}
    set y 0
    for {set r 0} {$r <= $nrows} {incr r} {
        lappend channel_low $y
        set y [expr {$y + 2 * $CHAN_MARGIN + [lindex $ntracks $r] * $TRACK}]
        if {$r == $nrows} { break }
        lassign [lindex $extents $r] lo hi
        lappend edges [expr {$y - $lo}]
        set y [expr {$y - $lo + $hi}]
    }
    set height $y
    proc_track_y_init $channel_low

    # devices to their rows
    foreach item $placed {
        lassign $item r name dev shape
        select cell [dict get $shape use]
        set bb [box values]
        move to [lindex $bb 0] [expr {[lindex $bb 1] + [lindex $edges $r]}]
    }

    # rails, ties and wells
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $rows $r] type sd
        set e [lindex $edges $r]
        if {$sd eq "up"} {
            set r0 [expr {$e + $RAIL_GAP}]
        } else {
            set r0 [expr {$e - $RAIL_GAP - $RAIL_W}]
        }
        set r1 [expr {$r0 + $RAIL_W}]
        set supply [expr {$type eq "n" ? "vss" : "vdd"}]
        rect metal1 -100 $r0 [expr {$width + 100}] $r1
        set ym [expr {($r0 + $r1) / 2}]
        for {set x 60} {$x < $width - 60} {incr x 500} { tap_at [expr {$type eq "n" ? "p" : "n"}] $x $ym }
        lappend rails [list $supply $ym]
        if {$type eq "p"} {
            lassign [lindex $extents $r] lo hi
            rect nwell -80 [expr {$e + $lo - 60}] [expr {$width + 80}] [expr {$e + $hi + 60}]
            if {$r > 0 && [lindex [lindex $rows [expr {$r - 1}]] 0] eq "p"} {
                rect nwell -80 [lindex $channel_low $r] [expr {$width + 80}] [expr {$e + $lo}]
            }
        }
    }

    # poly from each bridged gate to the gate above it
    foreach bridge $bridges {
        lassign $bridge r gx ny1 py0
        set half [expr {[dict get [lindex [lindex $rows $r] 4] bridge] / 2}]
        rect poly [expr {$gx - $half}] [expr {$ny1 + [lindex $edges $r]}] \
            [expr {$gx + $half}] [expr {$py0 + [lindex $edges [expr {$r + 1}]]}]
    }

    # straps from supply contacts to their rail
    foreach strap $straps {
        lassign $strap r cx cy0 cy1
        lassign [lindex $rows $r] type sd
        set dy [lindex $edges $r]
        if {$sd eq "up"} {
            rect metal1 [expr {$cx - 26}] [expr {$cy0 + $dy}] [expr {$cx + 26}] [expr {$dy + $RAIL_GAP + 10}]
        } else {
            rect metal1 [expr {$cx - 26}] [expr {$dy - $RAIL_GAP - 10}] [expr {$cx + 26}] [expr {$cy1 + $dy}]
        }
    }

    # Metal2 lines, their vias and the Metal3 tracks
    set reach [dict create]
    foreach line $lines {
        lassign $line - c x from r y0 y1 kind net
        set dy [lindex $edges $r]
        set ty [track_y $c [dict get $tracks $c $net]]
        if {$kind eq "sd"} {
            set vy [expr {$from eq "below" ? $y1 + $dy : $y0 + $dy}]
            sd_via_at $x $vy [expr {$from eq "below" ? "up" : "down"}]
        } elseif {$kind eq "bridge"} {
            set vy [expr {$y0 + $dy}]
            rect poly $y1 [expr {$vy - 30}] [expr {$x + 30}] [expr {$vy + 30}]
            rect polycont [expr {$x - 16}] [expr {$vy - 16}] [expr {$x + 16}] [expr {$vy + 16}]
            rect metal1 [expr {$x - 31}] [expr {$vy - 31}] [expr {$x + 31}] [expr {$vy + 31}]
            rect via1 [expr {$x - 20}] [expr {$vy - 20}] [expr {$x + 20}] [expr {$vy + 20}]
            rect metal2 [expr {$x - 20}] [expr {$vy - 29}] [expr {$x + 20}] [expr {$vy + 29}]
        } else {
            # the gate's via sits a little out from its contact, clear of the drain and source vias
            set gy [expr {$y0 + $dy}]
            set vy [expr {$from eq "below" ? $gy + 70 : $gy - 70}]
            rect metal1 [expr {$x - 26}] [expr {min($gy, $vy)}] [expr {$x + 26}] [expr {max($gy, $vy)}]
            via1_at $x $vy [expr {$from eq "below" ? "up" : "down"}]
        }
        set lo [expr {min($vy, $ty) - 29}]
        set hi [expr {max($vy, $ty) + 29}]
        rect metal2 [expr {$x - 20}] $lo [expr {$x + 20}] $hi
        # two lines of one net that meet a track close together share one via
        set near ""
        if {[dict exists $reach "$c $net"]} {
            foreach other [dict get $reach "$c $net"] { if {abs($other - $x) < 84} { set near $other } }
        }
        if {$near eq ""} {
            via2_at $x $ty
        } else {
            rect metal2 [expr {min($x, $near) - 20}] [expr {$ty - 29}] [expr {max($x, $near) + 20}] [expr {$ty + 29}]
        }
        dict lappend reach "$c $net" $x
    }
    dict for {net info} $m4 {
        lassign $info mx low high
        foreach c [dict keys [dict get $nets $net]] {
            foreach key [dict keys [dict get $tracks $c]] {
                if {[lindex [split $key /] 0] eq $net} { dict lappend reach "$c $key" $mx }
            }
        }
    }
    dict for {c span} $spans {
        dict for {net range} $span {
            lassign $range lo hi
            set ty [track_y $c [dict get $tracks $c $net]]
            rect metal3 [expr {$lo - 29}] [expr {$ty - 24}] [expr {$hi + 29}] [expr {$ty + 24}]
        }
    }

    # Metal4 lines
    set pins [dict create]
    dict for {net info} $m4 {
        lassign $info mx low high
        set ys {}
        foreach c [dict keys [dict get $nets $net]] {
            foreach key [dict keys [dict get $tracks $c]] {
                if {[lindex [split $key /] 0] ne $net} { continue }
                set ty [track_y $c [dict get $tracks $c $key]]
                via3_at $mx $ty
                lappend ys $ty
            }
        }
        set ys [lsort -integer $ys]
        set y0 [expr {[lindex $ys 0] - 29}]
        set y1 [expr {[lindex $ys end] + 29}]
        if {$low < 0} { set y0 0 }
        if {$high > $nrows} { set y1 $height }
        rect metal4 [expr {$mx - 24}] $y0 [expr {$mx + 24}] $y1
        dict set pins $net [list metal4 $mx $y0 $y1]
    }
    foreach port $ports {
        lassign $port net side
        if {[dict exists $pins $net]} { continue }
        set c [lindex [dict keys [dict get $nets $net]] 0]
        set ty [track_y $c [dict get $tracks $c $net]]
        set x [lindex [lsort -integer [dict get $reach "$c $net"]] 0]
        # an inside port without a Metal4 line has one track, so its key is its name
        dict set pins $net [list metal3 $x $ty $ty]
    }
    save $cell
    return [dict create width $width height $height pins $pins rails $rails \
                tracks $ntracks lanes [llength $lanes]]
}

proc proc_track_y_init {lows} {
    global channel_lows
    set channel_lows $lows
}

proc track_y {c t} {
    global channel_lows TRACK CHAN_MARGIN
    return [expr {[lindex $channel_lows $c] + $CHAN_MARGIN + $TRACK / 2 + $t * $TRACK}]
}

# --------------------------------------------------------------------------------------------
# the ring
#
# The input devices of every stage sit side by side in the two middle rows, with the start gate
# and the output gate at the left, so the three ring nodes stay short. The enable devices, 24
# times wider, take the rows either side, and the enable inverters, which are static, the outer
# rows, so that no enable line shares a channel with a ring node.

set ring [read_devices $root/circuits/tdc_ring.spice tdc_ring]
set det [read_devices $root/circuits/tdc_edge_det.spice tdc_edge_det]

proc names {pattern} {
    set list {}
    for {set i 0} {$i < 15} {incr i} { lappend list [string map [list @ $i] $pattern] }
    return $list
}

set ring_inner {n1 n2 n3 d1 d2 d3 q y osc}
set ring_rows [list \
    [list n down 2.4 [names XE@N]] \
    [list n up 2.4 [list XS3N {*}[names XT@N1]]] \
    [list n down 2.4 [list XD4N XD3N XD2N XD1N XB1N XN3N XN2N XN1N XS2N XS1N {*}[names XT@N2]] \
        [list pitch 1.1 bridge 26 inner $ring_inner]] \
    [list p up 3.6 [list XD4P XD3P XD2P XD1P XB1P XN3P XN2P XN1P XS1P XS2P {*}[names XT@P2]] \
        [list pitch 1.1 bridged 1 inner $ring_inner]] \
    [list p down 3.6 [names XT@P1]] \
    [list p up 3.6 [names XE@P]]]
set ring_ports [list {start bottom} {osc top}]
foreach i [lsort -integer [lrange [lmap n [names @] {set n}] 0 end]] { lappend ring_ports [list en$i bottom] }

# the edge detector: one row of each type, in the schematic's order
set det_n {}
set det_p {}
dict for {name dev} $det {
    if {[dict get $dev model] eq "sg13_lv_nmos"} { lappend det_n $name } else { lappend det_p $name }
}
set det_rows [list [list n down 2.0 $det_n] [list p up 2.4 $det_p]]
set det_ports {{slow top} {fast bottom} {arm inside} {detect inside} {edge inside}}

set ring_info [build_block tdc_ring $ring $ring_rows $ring_ports {n1 n2 n3 y osc}]
set det_info [build_block tdc_edge_det $det $det_rows $det_ports {slow fast sbuf fb fr sa sb mb}]
puts "tdc_ring: [dict get $ring_info width] x [dict get $ring_info height], tracks [dict get $ring_info tracks], lanes [dict get $ring_info lanes]"
puts "tdc_edge_det: [dict get $det_info width] x [dict get $det_info height], tracks [dict get $det_info tracks], lanes [dict get $det_info lanes]"

# --------------------------------------------------------------------------------------------
# the core
#
# The fast ring sits below the detector and the slow ring, turned upside down, above it, so
# the two rings are one drawing and their wires to the detector are mirror images: the same
# length on the same layers with the same neighbours. The detector is shifted so that its
# two inputs lie equally far either side of the rings' output line.

load tdc_core -silent
select top cell
edit
set gap [u 4]
set ring_w [dict get $ring_info width]
set ring_h [dict get $ring_info height]
set det_w [dict get $det_info width]
set det_h [dict get $det_info height]
set osc_x [lindex [dict get $ring_info pins osc] 1]
set slow_in [lindex [dict get $det_info pins slow] 1]
set fast_in [lindex [dict get $det_info pins fast] 1]
set det_x [expr {$osc_x - ($slow_in + $fast_in) / 2}]
set det_y [expr {$ring_h + $gap}]
set slow_y [expr {$det_y + $det_h + $gap}]

# each block's own origin goes where its coordinates above put it
proc cell_box {cell} {
    load $cell -silent
    select top cell
    set bb [box values]
    load tdc_core -silent
    select top cell
    edit
    return $bb
}
lassign [cell_box tdc_ring] rx0 ry0 rx1 ry1
lassign [cell_box tdc_edge_det] dx0 dy0 dx1 dy1
box 0 -100000 0 -100000
getcell tdc_ring
identify XFAST
move to $rx0 $ry0
box 0 -200000 0 -200000
getcell tdc_edge_det
identify XDET
move to [expr {$det_x + $dx0}] [expr {$det_y + $dy0}]
box 0 -300000 0 -300000
getcell tdc_ring
identify XSLOW
upsidedown
select cell XSLOW
move to $rx0 [expr {$slow_y + $ring_h - $ry1}]

proc pin_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# ring outputs to the detector inputs, through a Metal3 jog in each gap
foreach {name ring_edge det_edge det_in} [list \
        fast $ring_h $det_y [expr {$det_x + $fast_in}] \
        slow $slow_y [expr {$det_y + $det_h}] [expr {$det_x + $slow_in}]] {
    set mid [expr {($ring_edge + $det_edge) / 2}]
    rect metal4 [expr {$osc_x - 24}] [expr {min($ring_edge, $mid) - 29}] [expr {$osc_x + 24}] [expr {max($ring_edge, $mid) + 29}]
    via3_at $osc_x $mid
    rect metal3 [expr {min($osc_x, $det_in) - 29}] [expr {$mid - 24}] [expr {max($osc_x, $det_in) + 29}] [expr {$mid + 24}]
    via3_at $det_in $mid
    rect metal4 [expr {$det_in - 24}] [expr {min($det_edge, $mid) - 29}] [expr {$det_in + 24}] [expr {max($det_edge, $mid) + 29}]
    set ly [expr {($ring_edge + $mid) / 2}]
    pin_label $name metal4 [expr {$osc_x - 24}] [expr {$ly - 24}] [expr {$osc_x + 24}] [expr {$ly + 24}]
}

# enables and starts at the outer edges
set top_y [expr {$slow_y + $ring_h}]
dict for {net pin} [dict get $ring_info pins] {
    lassign $pin layer x y0 y1
    if {$net ne "start" && ![regexp {^en\d+$} $net]} { continue }
    set name [expr {$net eq "start" ? "start_fast" : "ef[string range $net 2 end]"}]
    pin_label $name metal4 [expr {$x - 24}] 0 [expr {$x + 24}] 60
    set name [expr {$net eq "start" ? "start_slow" : "es[string range $net 2 end]"}]
    pin_label $name metal4 [expr {$x - 24}] [expr {$top_y - 60}] [expr {$x + 24}] $top_y
}
foreach net {arm detect edge} {
    lassign [dict get $det_info pins $net] layer x y0 y1
    set x [expr {$x + $det_x}]
    set y [expr {$y0 + $det_y}]
    pin_label $net $layer [expr {$x - 24}] [expr {$y - 24}] [expr {$x + 24}] [expr {$y + 24}]
}

# supplies: vdd on a Metal5 strap at the left, vss at the right, each rail reaching its strap
set left [expr {min(0, $det_x) - [u 2]}]
set right [expr {max($ring_w, $det_x + $det_w) + [u 2]}]
foreach {block x0 y0 flip height width} [list \
        ring 0 0 0 $ring_h $ring_w \
        det $det_x $det_y 0 $det_h $det_w \
        ring 0 $slow_y 1 $ring_h $ring_w] {
    set info [expr {$block eq "ring" ? $ring_info : $det_info}]
    foreach rail [dict get $info rails] {
        lassign $rail supply ym
        set y [expr {$flip ? $y0 + $height - $ym : $y0 + $ym}]
        if {$supply eq "vdd"} {
            rect metal1 [expr {$left - 60}] [expr {$y - 60}] [expr {$x0 - 100}] [expr {$y + 60}]
            set x $left
        } else {
            rect metal1 [expr {$x0 + $width + 100}] [expr {$y - 60}] [expr {$right + 60}] [expr {$y + 60}]
            set x $right
        }
        stack_at $x $y
    }
}
pin_label vdd metal5 [expr {$left - 100}] 0 [expr {$left + 100}] $top_y
pin_label vss metal5 [expr {$right - 100}] 0 [expr {$right + 100}] $top_y

save tdc_core
gds write $out/tdc_core.gds
puts "tdc_core: [expr {($right - $left + 200) / 200.0}] um x [expr {$top_y / 200.0}] um"
quit -noprompt

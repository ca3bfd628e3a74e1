# upc_core: combiner core drawn from the kit's device generators

# Device sizes: generator, total W (um), L (um), fingers, generator options.
# The type-A drains get metal 1 only on the top 30% of each stripe and the
# sources on the bottom 40%, under their own straps, so drain and source metal
# never face each other across a gate. Against full-stripe metal this keeps
# about 11 fF off each Z node.
# The generator's drain stripes of the type-B device are our sources, which carry
# the core's whole current to VSS, so their contacts run the full stripe.
array set device {
    bb {sky130_fd_pr__nfet_01v8     56 0.35 8 {viadrn +30 viasrc -40}}
    lo {sky130_fd_pr__nfet_01v8     56 0.15 8 {viadrn +30 viasrc -40}}
    b  {sky130_fd_pr__nfet_01v8     23 0.40 4 {botc 0 viadrn 100 viasrc -50}}
}

# Load R_X: generator, leg width (um), leg length (um), legs in parallel per column
set load {sky130_fd_pr__res_high_po_5p73 5.73 73.58 2}

# Column order, left to right. I (1 to 4) and Q (5 to 8) alternate, and the
# order is mirrored about the centre, so I, Q and both type-B sides share one centroid.
set order {1 5 3 7 8 4 6 2}

# Pin table: baseband source bus and type-B drain of each combiner
array set bbnet  {1 BIP 2 BIN 3 BIP 4 BIN 5 BQP 6 BQN 7 BQP 8 BQN}
array set outnet {1 OUTP 2 OUTP 3 OUTN 4 OUTN 5 OUTP 6 OUTP 7 OUTN 8 OUTN}

set outdir build/layout
file mkdir $outdir
cd $outdir
units internal
drc off

# Geometry helpers, in um on the 5 nm grid

proc grid {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack at (x, y) from metal level "from" to level "to" (1 = met1)
proc stack {x y from to} {
    set metal {{} met1 met2 met3 met4}
    set cut {{} via1 via2 via3}
    set size {{} 0.26 0.28 0.32}
    for {set level $from} {$level <= $to} {incr level} {
        square [lindex $metal $level] $x $y 0.6
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $cut $level] $x $y [lindex $size $level]
    }
}

# Via arrays at (x, y) from metal level "from" to level "to" for paths that carry DC:
# each cut layer is painted over w by h um, which Magic fills with as many cuts as fit,
# and each metal reaches 0.1 um beyond
proc vias {x y from to w h} {
    set metal {{} met1 met2 met3 met4}
    set cut {{} via1 via2 via3}
    set x1 [expr {$x - $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metal $level] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cut $level] $x1 $y1 $x2 $y2
    }
}

proc label_on {name layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    label $name c $layer
}

# Rectangles of one layer of a saved cell, in um
proc magrects {cell layer} {
    set result {}
    set current ""
    set file [open $cell.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} { continue }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend result [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    return $result
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Transistor cell and its terminals: stripe x centres (sources at even
# indices), the y span of the source (0) and drain (1) stripes' contacts, gate
# contacts, guard ring and well outline
proc make_mos {key generator w l nf extra} {
    set cell [magic::gencell_makecell sky130::$generator \
        w [expr {double($w) / $nf}] l $l nf $nf guard 1 viagb 100 {*}$extra]
    load $cell
    save $cell
    lassign [bounds [magrects $cell pwell]] wx1 wy1 wx2 wy2
    lassign [bounds [magrects $cell locali]] rx1 ry1 rx2 ry2
    set stripes {}
    set gates {}
    foreach r [magrects $cell viali] {
        lassign $r a b c d
        if {$b < $ry1 + 0.3} { continue }
        if {$d - $b > 0.5} {
            lappend stripes [list [expr {($a + $c) / 2.0}] $b $d]
        } else {
            lappend gates [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    foreach parity {0 1} {
        set sy1 1e9
        set sy2 -1e9
        set index 0
        foreach stripe $stripes {
            if {$index % 2 == $parity} {
                set sy1 [expr {min($sy1, [lindex $stripe 1])}]
                set sy2 [expr {max($sy2, [lindex $stripe 2])}]
            }
            incr index
        }
        set ::span($key,$parity) [list $sy1 $sy2]
    }
    set ::cell($key) $cell
    set ::stripes($key) [lmap stripe $stripes {lindex $stripe 0}]
    set ::gates($key) $gates
    set ::ring($key) [list $rx1 $ry1 $rx2 $ry2]
    set ::well($key) [list $wx1 $wy1 $wx2 $wy2]
}

proc place {cell x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    return [getcell $cell child 0 0]
}

# Metal-1 gate strips of a device at (x, y): one above and one below the
# channel where contacts exist, each running left to xleft when given
proc gate_strips {key x y {xleft ""}} {
    set ends {}
    foreach side {1 -1} {
        set xs {}
        foreach g $::gates($key) {
            lassign $g gx gy
            if {$gy * $side > 0} { lappend xs $gx; set ys $gy }
        }
        if {$xs eq ""} { continue }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        if {$xleft ne ""} { set x1 [expr {$xleft - $x}] }
        rect met1 [expr {$x + $x1}] [expr {$y + $ys - 0.115}] [expr {$x + $x2}] [expr {$y + $ys + 0.115}]
        lappend ends [expr {$y + $ys}]
    }
    return $ends
}

# Via1 columns on the stripes of one parity (0 sources, 1 drains) over the
# upper (1) or lower (-1) half, and the metal-2 strap that joins them. The
# straps stop 0.9 um short of the device centre to keep Z off the source strap.
proc strap {key x y parity half} {
    lassign $::span($key,$parity) sy1 sy2
    if {$half > 0} {
        set v1 0.9; set v2 [expr {$sy2 - 0.3}]
    } else {
        set v1 [expr {$sy1 + 0.3}]; set v2 -0.9
    }
    set xs {}
    set index 0
    foreach sx $::stripes($key) {
        if {$index % 2 == $parity} {
            rect via1 [expr {$x + $sx - 0.13}] [expr {$y + $v1}] [expr {$x + $sx + 0.13}] [expr {$y + $v2}]
            lappend xs $sx
        }
        incr index
    }
    set x1 [expr {$x + [tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {$x + [tcl::mathfunc::max {*}$xs] + 0.25}]
    rect met2 $x1 [expr {$y + $v1 - 0.1}] $x2 [expr {$y + $v2 + 0.1}]
    return [list $x1 [expr {$y + $v1 - 0.1}] $x2 [expr {$y + $v2 + 0.1}]]
}

# A dummy: every stripe and gate joined in metal 1 down to its grounded ring
proc dummy {key x y} {
    lassign $::ring($key) rx1 ry1 rx2 ry2
    set top $ry1
    foreach g $::gates($key) { set top [expr {max($top, [lindex $g 1] + 0.115)}] }
    rect met1 [expr {$x + [lindex $::stripes($key) 0] - 0.115}] [expr {$y + $ry1}] \
        [expr {$x + [lindex $::stripes($key) end] + 0.115}] [expr {$y + $top}]
}

# Cells
foreach key {bb lo b} {
    lassign $device($key) generator w l nf extra
    make_mos $key $generator $w $l $nf $extra
}

# Column floorplan across, from the column's left edge: the baseband type-A
# device and its gate spine, the Z line, then the LO type-A device and its spine.
# The spines sit 0.4 um in from the column edges.
lassign $well(bb) bbx1 bby1 bbx2 bby2
lassign $well(lo) lox1 loy1 lox2 loy2
lassign $well(b) bx1 by1 bx2 by2
set spine_bb 0.4
set x_bb [expr {$spine_bb + 0.35 - $bbx1}]
set zx [expr {$x_bb + $bbx2 + 0.55}]
set spine_lo [expr {$zx + 0.75}]
set x_lo [expr {$spine_lo + 0.35 - $lox1}]
set pair [expr {$x_lo + $lox2 + 0.4}]

# Resistor array, its legs spread from the kit's 0.48 um spacing where the
# type-A pair needs a wider column
lassign $load rgen rw rl legs
set nlegs [expr {8 * $legs + 2}]
set spacing [expr {max(0.48, ceil(($pair / $legs - $rw) * 100.0 - 1e-6) / 100.0)}]
set rcell [magic::gencell_makecell sky130::$rgen w $rw l $rl nx $nlegs \
    res_spacing $spacing guard 1 viagt 100 viagb 100]
load $rcell
save $rcell
set legx {}
foreach r [magrects $rcell xpolycontact] {
    lassign $r a b c d
    if {$b > 0} { lappend legx [expr {($a + $c) / 2.0}] }
}
set legx [lsort -real $legx]
set legpitch [expr {[lindex $legx 1] - [lindex $legx 0]}]
foreach r [magrects $rcell viali] {
    lassign $r a b c d
    if {$d - $b > 0.3 && $c - $a > 1.0} {
        if {$b > 0} { set rtop [list $b $d] } else { set rbot [list $b $d] }
    }
}
lassign [bounds [magrects $rcell pwell]] rwx1 rwy1 rwx2 rwy2
lassign [bounds [magrects $rcell locali]] rrx1 rry1 rrx2 rry2
set padhalf [expr {$rw / 2.0}]

cellname create upc_core
load upc_core

# Floorplan. Each combiner owns one column: its R_X legs on top, then its
# baseband and LO type-A devices side by side, then its type-B device, and one
# minimum-width metal-4 Z line runs straight down the column at the same offset.
set pitch [expr {$legs * $legpitch}]
if {$pair > $pitch + 1e-6} {
    error "type-A pair of $pair um does not fit the R_X column pitch of $pitch um"
}
foreach name {spine_bb x_bb zx spine_lo x_lo} {
    set $name [expr {[set $name] - $pitch / 2.0}]
}
proc column_x {c} { return [expr {($c - 4.5) * $::pitch}] }

set half_a [expr {max($bby2, $loy2)}]
set y_vb1 [expr {$half_a + 1.2}]
set y_r [expr {$half_a + 2.5 - $rwy1}]
set bus_y {}
foreach k {0 1 2 3} { lappend bus_y [expr {-$half_a - 1.0 - 1.4 * $k}] }
array set bus_of {BIP 0 BIN 1 BQP 2 BQN 3}
set y_b [expr {-$half_a - 1.0 - 1.4 * 3 - 1.4 - $by2}]
set rail_b [expr {$y_b + [lindex $ring(b) 1]}]
set y_source [expr {$rail_b - 5.0}]
set y_outp [expr {$y_source - 1.4}]
set y_outn [expr {$y_outp - 1.9}]
array set out_y [list OUTP $y_outp OUTN $y_outn]
set xl [expr {[column_x 0] - $pitch / 2.0}]
set xr [expr {[column_x 9] + $pitch / 2.0}]

# Every net that carries DC to more than one combiner is labelled on the mirror
# axis of its own taps, so each P-side combiner sees the same wire back to its pin
# as its N-side mirror image (1 and 2, 3 and 4, 5 and 6, 7 and 8). The taps repeat
# from column to column, so the axis of a net sits at its tap's offset in a column.
set axis_bus $x_bb
set axis_b $zx

# Resistor array, shifted so that the legs of each column are centred on its Z
# line. The R_X legs of a column have their bottom pads joined by a metal-1 bar,
# which takes the Z line at its middle, so both legs see the same wire. The end
# legs are dummies with both ends on the guard ring.
set x_r $zx
place $rcell $x_r $y_r
set legx [lmap lx $legx {expr {$lx + $x_r}}]
set ypad_top [expr {$y_r + ([lindex $rtop 0] + [lindex $rtop 1]) / 2.0}]
set ypad_bot [expr {$y_r + ([lindex $rbot 0] + [lindex $rbot 1]) / 2.0}]
set ring_bot [expr {$y_r + $rry1 + 0.085}]
foreach leg [list 0 [expr {$nlegs - 1}]] {
    set lx [lindex $legx $leg]
    rect met1 [expr {$lx - $padhalf}] [expr {$y_r + $rry2}] [expr {$lx + $padhalf}] $ypad_top
    rect met1 [expr {$lx - $padhalf}] [expr {$y_r + $rry1}] [expr {$lx + $padhalf}] $ypad_bot
}
foreach c {1 2 3 4 5 6 7 8} {
    set own [lrange $legx [expr {($c - 1) * $legs + 1}] [expr {$c * $legs}]]
    set first [lindex $own 0]
    set last [lindex $own end]
    if {abs(($first + $last) / 2.0 - [column_x $c] - $zx) > 0.01} {
        error "R_X legs of column $c are not centred on its Z line"
    }
    foreach lx $own {
        rect via1 [expr {$lx - 1.0}] [expr {$ypad_top - 0.45}] [expr {$lx + 1.0}] [expr {$ypad_top + 0.45}]
    }
    rect met1 $first [expr {$ypad_bot - 0.56}] $last [expr {$ypad_bot + 0.56}]
}

# VDD strap over the R_X tops: metal 2 on the pads, metals 3 and 4 5 um wide above,
# joined by via strips along the whole strap
set vx1 [expr {[lindex $legx 1] - $padhalf}]
set vx2 [expr {[lindex $legx end-1] + $padhalf}]
set axis_vdd [expr {($vx1 + $vx2) / 2.0}]
rect met2 $vx1 [expr {$ypad_top - 0.9}] $vx2 [expr {$ypad_top + 0.9}]
rect met3 $vx1 [expr {$ypad_top - 0.9}] $vx2 [expr {$ypad_top + 4.1}]
rect met4 $vx1 [expr {$ypad_top - 0.9}] $vx2 [expr {$ypad_top + 4.1}]
rect via2 [expr {$vx1 + 0.2}] [expr {$ypad_top - 0.7}] [expr {$vx2 - 0.2}] [expr {$ypad_top + 0.7}]
rect via3 [expr {$vx1 + 0.2}] [expr {$ypad_top - 0.7}] [expr {$vx2 - 0.2}] [expr {$ypad_top + 3.4}]
label_on VDD met3 $axis_vdd [expr {$ypad_top + 3.6}] $axis_vdd [expr {$ypad_top + 4.1}]

# Horizontal buses
rect met3 $xl [expr {$y_vb1 - 0.4}] $xr [expr {$y_vb1 + 0.4}]
label_on VB1 met3 $xl [expr {$y_vb1 - 0.4}] $xl [expr {$y_vb1 + 0.4}]
foreach name {BIP BIN BQP BQN} {
    set y [lindex $bus_y $bus_of($name)]
    rect met3 $xl [expr {$y - 0.4}] $xr [expr {$y + 0.4}]
    label_on $name met3 $axis_bus [expr {$y - 0.4}] $axis_bus [expr {$y + 0.4}]
}
foreach name {OUTP OUTN} {
    set y $out_y($name)
    rect met4 $xl [expr {$y - 0.6}] $xr [expr {$y + 0.6}]
    label_on $name met4 $axis_b [expr {$y - 0.6}] $axis_b [expr {$y + 0.6}]
}

# Ground rail along the ring bottoms of row A, which carries no DC, and the
# type-B source strap under row B: metals 1 and 2 over the full width, joined by
# one via strip, with the VSS pin on its axis
set rail_a [expr {min([lindex $ring(bb) 1], [lindex $ring(lo) 1])}]
rect met1 $xl $rail_a $xr [expr {$rail_a + 0.17}]
rect met1 $xl $y_source $xr [expr {$rail_b + 0.17}]
rect met2 $xl $y_source $xr $rail_b
rect via1 [expr {$xl + 0.2}] [expr {$y_source + 0.2}] [expr {$xr - 0.2}] [expr {$rail_b - 0.2}]
label_on VSS met2 $axis_b $y_source $axis_b [expr {$y_source + 0.15}]
foreach key {bb lo} x [list $x_bb $x_lo] {
    lassign $ring($key) rx1 ry1 rx2 ry2
    if {$ry1 > $rail_a} {
        foreach c {0 1 2 3 4 5 6 7 8 9} {
            set cx [expr {[column_x $c] + $x}]
            rect met1 [expr {$cx + $rx1}] $rail_a [expr {$cx + $rx2}] [expr {$ry1 + 0.17}]
        }
    }
}

# Columns: dummies at 0 and 9, combiners at 1 to 8
foreach c {0 1 2 3 4 5 6 7 8 9} {
    set cx [column_x $c]
    place $cell(bb) [expr {$cx + $x_bb}] 0
    place $cell(lo) [expr {$cx + $x_lo}] 0
    place $cell(b) [expr {$cx + $zx}] $y_b

    if {$c == 0 || $c == 9} {
        dummy bb [expr {$cx + $x_bb}] 0
        dummy lo [expr {$cx + $x_lo}] 0
        dummy b [expr {$cx + $zx}] $y_b
        continue
    }
    set k [lindex $order [expr {$c - 1}]]

    # Type-A gates to VB1 through a spine left of each device
    foreach key {bb lo} x [list $x_bb $x_lo] spine [list $spine_bb $spine_lo] {
        set ends [gate_strips $key [expr {$cx + $x}] 0 [expr {$cx + $spine - 0.15}]]
        set sx [expr {$cx + $spine}]
        rect met1 [expr {$sx - 0.15}] [expr {min([lindex $ends 0], [lindex $ends end]) - 0.115}] \
            [expr {$sx + 0.15}] $y_vb1
        stack $sx $y_vb1 1 3
    }

    # Type-A drains to the Z bridge, sources to the baseband bus and LA pin
    set zbb [strap bb [expr {$cx + $x_bb}] 0 1 1]
    set zlo [strap lo [expr {$cx + $x_lo}] 0 1 1]
    set zy1 [expr {max([lindex $zbb 1], [lindex $zlo 1])}]
    set zy2 [expr {min([lindex $zbb 3], [lindex $zlo 3])}]
    if {$zy2 - $zy1 < 0.6} { error "type-A drain straps do not overlap" }
    rect met2 [lindex $zbb 0] $zy1 [lindex $zlo 2] $zy2
    set y_za [expr {($zy1 + $zy2) / 2.0}]
    vias [expr {$cx + $zx}] $y_za 2 4 0.92 0.92

    set sbb [strap bb [expr {$cx + $x_bb}] 0 0 -1]
    set ybus [lindex $bus_y $bus_of($bbnet($k))]
    rect met2 [expr {$cx + $x_bb - 0.3}] [lindex $sbb 3] [expr {$cx + $x_bb + 0.3}] [expr {$ybus - 0.3}]
    vias [expr {$cx + $x_bb}] $ybus 2 3 1.6 0.6

    set slo [strap lo [expr {$cx + $x_lo}] 0 0 -1]
    label_on LA$k met2 {*}$slo

    # Type-B: gate strip to the Z line, drains down to the output bus in metal 3
    # across the source strap, sources to the strap
    set bx [expr {$cx + $zx}]
    set ends [gate_strips b $bx $y_b]
    set yg [lindex $ends 0]
    rect met1 [expr {$bx - 0.3}] [expr {$yg - 0.115}] [expr {$bx + 0.3}] [expr {$yg + 0.485}]
    stack $bx [expr {$yg + 0.185}] 1 4
    set index 0
    lassign $span(b,0) sy1 sy2
    foreach sx $stripes(b) {
        if {$index % 2 == 0} {
            rect met1 [expr {$bx + $sx - 0.115}] $rail_b [expr {$bx + $sx + 0.115}] [expr {$y_b + $sy1}]
        }
        incr index
    }
    set db [strap b $bx $y_b 1 -1]
    set yd [expr {([lindex $db 1] + [lindex $db 3]) / 2.0}]
    set yo $out_y($outnet($k))
    vias $bx $yd 2 3 1.6 0.6
    rect met3 [expr {$bx - 0.9}] $yd [expr {$bx + 0.9}] $yo
    vias $bx $yo 3 4 1.6 0.8

    # Z line
    set zline_x $bx
    rect met4 [expr {$zline_x - 0.15}] [expr {$yg + 0.185}] [expr {$zline_x + 0.15}] $ypad_bot
    vias $zline_x $ypad_bot 1 4 1.0 0.92
}

# Grounded metal-4 lines beside the outer Z lines, which also tie the rails and
# the resistor ring
foreach c {0 9} {
    set gx [expr {[column_x $c] + $zx}]
    rect met4 [expr {$gx - 0.3}] $rail_b [expr {$gx + 0.3}] $ypad_bot
    stack $gx [expr {$rail_a + 0.085}] 1 4
    stack $gx [expr {$rail_b + 0.085}] 1 4
    stack $gx $ring_bot 1 4
    set ringx [expr {$c == 0 ? $x_r + $rrx1 + 0.17 : $x_r + $rrx2 - 0.17}]
    rect met1 $gx [expr {$ring_bot - 0.115}] $ringx [expr {$ring_bot + 0.115}]
}

select top cell
puts "upc_core: [box values] internal units, column pitch $pitch um"
save upc_core
gds write upc_core.gds
quit -noprompt

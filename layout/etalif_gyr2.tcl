namespace eval gm {
    # wtail, lres and the load length of each transconductor
    variable variants {
        n1 {7.103 21.09 258}
        n3 {9.501 22.05 258}
        x2n1 {10.05 20.2 370}
        x2n3 {10.05 20.2 243}
    }

    # ROUTING GRID
    variable track_pitch 0.6
    variable channel_margin 0.7
    # C2 keeps the load wells 4.5 um clear of the deep n-wells
    variable channel_min {0 1.0 1 1.6 2 4.8 3 1.0 4 1.0 5 1.0 6 1.0}
    variable lane_pitch 0.9
    variable lane_reach 25.0
    variable wide {vdd 2 vss 2}   ;# tracks per supply lead

    # SEGMENTS PER RESISTOR, BY SLICE SIZE
    # Odd counts put the two ends of a chain on opposite sides of its row.
    variable load_segments {25 1 8 1 4 3 2 5 1 9}
    variable degeneration_segments {25 1 8 3 4 5 2 9 1 17}
    variable enable_index {1 0 2 1 4 2 8 3}

    # LOADS, as the schematic sizes them: channel length, and finger width per unit over wtail.
    # The replica diode and the load rows' poly dummies take the same length.
    variable load_l 1.5
    variable load_w_per_wtail 0.82125
}

proc gm::grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc gm::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} {lassign [list $x1 $x0] x0 x1}
    if {$y1 < $y0} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# GENERATED CELLS

proc gm::cell {device args} {
    variable cache
    variable info
    set key "$device $args"
    if {[info exists cache($key)]} {return $cache($key)}
    set name [magic::gencell_makecell sky130::$device {*}$args]
    set cache($key) $name

    # measure the cell once: diffusion, gate contacts, resistor heads
    load $name
    box values -1000000 -1000000 1000000 1000000
    set found {}
    foreach layer {ndiff pdiff polycont xpolycontact} {
        select clear
        select area $layer
        set bb [select bbox]
        if {[llength $bb] == 4 && [lindex $bb 2] > [lindex $bb 0]} {
            dict set found $layer [lmap v $bb {expr {$v / 200.0}}]
        }
    }
    select clear
    select top cell
    dict set found bbox [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    set info($name) $found
    return $name
}

# ROW RECORDS
# Placements, pins and shapes are kept relative to their row and drawn once
# the channels between the rows have been sized.

proc gm::extent {row y0 y1} {
    variable extents
    if {[info exists extents($row)]} {
        lassign $extents($row) a b
        set y0 [expr {min($a, $y0)}]
        set y1 [expr {max($b, $y1)}]
    }
    set extents($row) [list $y0 $y1]
}

proc gm::place {name x row} {
    variable instances
    variable info
    lappend instances [list $name $x $row]
    lassign [dict get $info($name) bbox] - y0 - y1
    extent $row $y0 $y1
}

proc gm::pin {net x row y dir {over 0}} {
    # over: lead length past the pin, for taps reached from one side
    variable pins
    if {$dir eq "up"} {
        set channel [expr {$row - 1}]; set side below
    } else {
        set channel $row; set side above
    }
    lappend pins [list $net [grid $x] $row $y $channel $side $over]
}

proc gm::shape {layer row x0 y0 x1 y1} {
    variable shapes
    lappend shapes [list $layer $row $x0 $y0 $x1 $y1]
    extent $row [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]
}

proc gm::tap {kind row x0 x1 y} {
    if {$kind eq "n"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    shape $diff $row [expr {$x0 - 0.1}] [expr {$y - 0.185}] [expr {$x1 + 0.1}] [expr {$y + 0.185}]
    shape li $row $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    shape $contact $row [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
}

proc gm::tap_contact {row x y} {
    shape mcon $row [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Poly dummy at a row end.  It stays off the diffusion, so it forms no
# device and needs no filter in LVS.
proc gm::dummy {row x l y0 y1} {
    shape poly $row [expr {$x - $l / 2.0}] [expr {$y0 - 0.13}] [expr {$x + $l / 2.0}] [expr {$y1 + 0.13}]
}

# MOSFETS
# Stripes alternate source (even) and drain (odd).  up=1 puts the gate
# contacts at the bottom and leads the stripes to the channel above.
# Returns the stripes, the diffusion's x span and its y span.

proc gm::mos {type w l nf x row nets up} {
    variable info
    if {$up} {set top 0; set bottom 1} else {set top 1; set bottom 0}
    set name [cell sky130_fd_pr__${type}_01v8 w $w l $l nf $nf guard 0 \
                  topc $top botc $bottom full_metal 1]
    place $name $x $row
    set found $info($name)
    lassign [dict get $found [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]] dx0 dy0 dx1 dy1
    lassign [dict get $found polycont] - gy0 - gy1
    set yd [expr {($dy0 + $dy1) / 2.0}]
    set yg [expr {($gy0 + $gy1) / 2.0}]
    set pitch [expr {$l + 0.29}]
    lassign $nets source drain gate
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        pin $net $xs $row $yd [expr {$up ? "up" : "down"}]
        lappend stripes [list $net $xs]
    }
    for {set k 0} {$k < $nf} {incr k} {
        pin $gate [expr {$x + ($k - $nf / 2.0 + 0.5) * $pitch}] $row $yg [expr {$up ? "down" : "up"}]
    }
    return [list $stripes [expr {$x + $dx0}] [expr {$x + $dx1}] $dy0 $dy1]
}

proc gm::mos_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Taps a row of devices on the stripes of one net
proc gm::tap_stripes {row devices net y} {
    foreach device $devices {
        foreach stripe [lindex $device 0] {
            lassign $stripe name x
            if {$name eq $net} {tap_contact $row $x $y}
        }
    }
}

# RESISTOR CHAINS
# Equal segments joined head to head in metal1.  With first=bottom the
# first pair is joined at the bottom, so an even chain has both ends on top.
# The kit has generators for the fixed high-po widths only.  The 0.35 um one
# draws any width, and Magic extracts a body of another width as the generic
# sky130_fd_pr__res_high_po.

proc gm::chain {w length count x0 pitch row low high {first top}} {
    variable info
    set segment [expr {round($length / $count * 100.0) / 100.0}]
    set name [cell sky130_fd_pr__res_high_po_0p35 w $w l $segment nx 1 guard 0]
    lassign [dict get $info($name) xpolycontact] - hy0 - hy1
    set ytop [expr {$hy1 - 1.08}]
    set ybot [expr {$hy0 + 1.08}]

    set xs {}
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$x0 + $j * $pitch}]
        place $name $x $row
        lappend xs $x
    }
    for {set j 0} {$j < $count - 1} {incr j} {
        set y [expr {(($j % 2 == 0) == ($first eq "top")) ? $ytop : $ybot}]
        shape m1 $row [lindex $xs $j] [expr {$y - 0.25}] [lindex $xs $j+1] [expr {$y + 0.25}]
    }

    # free ends
    set j [expr {$count - 1}]
    set ends [list [list [lindex $xs 0] [expr {$first eq "top" ? "bottom" : "top"}]]]
    if {$count == 1} {
        lappend ends [list [lindex $xs 0] top]
    } else {
        set joined_top [expr {(($j - 1) % 2 == 0) == ($first eq "top")}]
        lappend ends [list [lindex $xs $j] [expr {$joined_top ? "bottom" : "top"}]]
    }
    foreach end $ends net [list $low $high] {
        lassign $end x side
        if {$side eq "top"} {pin $net $x $row $ytop up} else {pin $net $x $row $ybot down}
    }
    return [expr {$x0 + $count * $pitch}]
}

proc gm::chain_width {count pitch} {
    return [expr {$count * $pitch + 1.5}]
}

# SLICES
# Rows: 1 load resistors, 2 loads, 3 input pair, 4 degeneration,
# 5 tail, 6 enable switches.  The resistors of the 1- and 2-unit slices sit
# in the core's column, where the core leaves rows 1 and 4 nearly empty.

proc gm::slice {n x0 wtail lres lload} {
    variable load_segments
    variable load_l
    variable load_w_per_wtail
    variable degeneration_segments
    variable enable_index
    variable bank
    variable dnwells
    if {$n == 25} {
        set suffix core; set gate lg; set tail_gate vtail
    } else {
        set suffix s$n; set gate gate_s$n; set tail_gate tail_gate_s$n
    }
    set tail tail_$suffix
    set wres [grid [expr {0.25 * $wtail}]]
    set wload [grid [expr {$load_w_per_wtail * $wtail}]]
    set banked [expr {$n <= 2}]
    set right $x0

    # load resistors
    set count [dict get $load_segments $n]
    set length [expr {double($lload) / $n}]
    set pitch [expr {$wres + 1.3}]
    set x [expr {$banked ? [dict get $bank 1] : $x0}]
    foreach side {p n} {
        set x [expr {[chain $wres $length $count $x $pitch 1 load_${suffix}_$side vdd] + 1.5}]
    }
    if {$banked} {dict set bank 1 $x} else {set right [expr {max($right, $x)}]}
    if {$n == 25} {dict set bank 1 $x}

    # loads in an A B A order, each group in its own n-well on its source
    if {$n == 1} {
        set groups {{p 1} {n 1}}
    } else {
        set groups [list [list p [expr {$n / 2}]] [list n $n] [list p [expr {$n - $n / 2}]]]
    }
    # 2.25 um in, so that the stubs of the 1.79 um stripe pitch keep clear of the resistors' pins
    set x [expr {$x0 + 2.25}]
    set wells {}
    foreach group $groups {
        lassign $group side nf
        set out [expr {$side eq "p" ? "outn" : "outp"}]
        set source load_${suffix}_$side
        set device [mos pfet $wload $load_l $nf [expr {$x + [mos_width $load_l $nf] / 2.0}] 2 \
                        [list $source $out $gate] 1]
        lassign $device - dx0 dx1 dy0 dy1
        set ty [expr {$dy1 + 0.55}]
        tap n 2 [expr {$dx0 + 0.1}] [expr {$dx1 - 0.1}] $ty
        tap_stripes 2 [list $device] $source $ty
        lappend wells [list [expr {$dx0 - 0.6}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.6}] [expr {$ty + 0.5}]]
        if {[llength $wells] == 1} {
            dummy 2 [expr {$dx0 - 1.4}] $load_l $dy0 $dy1
            lset wells 0 0 [expr {$dx0 - 2.8}]
        }
        set x [expr {$dx1 + 2.6}]
    }
    dummy 2 [expr {$dx1 + 1.4}] $load_l $dy0 $dy1
    lset wells end 2 [expr {$dx1 + 2.8}]
    foreach well $wells {shape nwell 2 {*}$well}
    set right [expr {max($right, $dx1 + 3.0)}]

    # input pair, A B B A over the fingers, every other finger mirrored
    set fingers [expr {2 * $n}]
    for {set i 0} {$i < $fingers} {incr i} {
        set a [expr {$i % 4 == 0 || $i % 4 == 3}]
        if {$fingers % 4 == 2 && $i >= $fingers - 2} {set a [expr {$i == $fingers - 2}]}
        if {$a} {
            set nets [list source_${suffix}_p outn inp]
        } else {
            set nets [list source_${suffix}_n outp inn]
        }
        if {$i % 2} {set nets [list [lindex $nets 1] [lindex $nets 0] [lindex $nets 2]]}
        lassign [mos nfet 6 1 1 [expr {$x0 + 6.0 + 2.0 * $i}] 3 $nets 0] - dx0 dx1 dy0 dy1
        if {$i == 0} {set left $dx0}
    }
    dummy 3 [expr {$left - 0.8}] 1 $dy0 $dy1
    dummy 3 [expr {$dx1 + 0.8}] 1 $dy0 $dy1

    # isolated p-well on the tail, ring on vdd
    set ty [expr {$dy0 - 0.55}]
    tap p 3 [expr {$left - 3.0}] [expr {$dx1 + 0.5}] $ty
    tap_contact 3 [expr {$left - 2.8}] $ty
    pin $tail [expr {$left - 2.8}] 3 $ty down 0.2
    set box [list [expr {$left - 5.2}] [expr {$ty - 1.9}] [expr {$dx1 + 3.2}] [expr {$dy1 + 2.5}]]
    lappend dnwells [list 3 $box]
    lassign $box bx0 by0 bx1 by1
    extent 3 [expr {$by0 - 0.45}] [expr {$by1 + 0.45}]
    tap_contact 3 [expr {$bx0 + 0.5}] [expr {$by0 - 0.03}]
    pin vdd [expr {$bx0 + 0.5}] 3 [expr {$by0 - 0.03}] down 0.2
    set right [expr {max($right, $bx1 + 0.4)}]

    # degeneration resistors
    set count [dict get $degeneration_segments $n]
    set length [expr {$n == 25 ? 0.64 * $lres : 16.0 * $lres / $n}]
    set x [expr {$banked ? [dict get $bank 4] : $x0 + 1.0}]
    foreach side {p n} {
        set x [expr {[chain 1 $length $count $x 2.2 4 $tail source_${suffix}_$side] + 1.5}]
    }
    if {$banked} {dict set bank 4 $x} else {set right [expr {max($right, $x)}]}
    if {$n == 25} {
        dict set bank 4 $x
        # room for the banked chains
        foreach m {1 2} {
            set x [expr {$x + 2 * [chain_width [dict get $degeneration_segments $m] 2.2]}]
        }
        set right [expr {max($right, $x)}]
        set x [dict get $bank 1]
        foreach m {1 2} {
            set x [expr {$x + 2 * [chain_width [dict get $load_segments $m] $pitch]}]
        }
        set right [expr {max($right, $x)}]
    }

    # tail
    set nf [expr {2 * $n}]
    set device [mos nfet [grid $wtail] 2 $nf [expr {$x0 + 3.0 + [mos_width 2 $nf] / 2.0}] 5 \
                    [list vss $tail $tail_gate] 1]
    lassign $device - dx0 dx1 dy0 dy1
    dummy 5 [expr {$dx0 - 1.4}] 2 $dy0 $dy1
    dummy 5 [expr {$dx1 + 1.4}] 2 $dy0 $dy1
    set ty [expr {$dy1 + 0.55}]
    tap p 5 [expr {$dx0 - 2.5}] [expr {$dx1 + 2.5}] $ty
    tap_stripes 5 [list $device] vss $ty
    set right [expr {max($right, $dx1 + 3.0)}]

    if {$n == 25} {return $right}

    # enable switches on the two gate lines
    set k [dict get $enable_index $n]
    set x [expr {$x0 + 1.5}]
    set nswitches {}
    foreach nets [list [list vtail $tail_gate en$k] [list vss $tail_gate enb$k] [list $gate lg en$k]] {
        lappend nswitches [mos nfet 1 0.15 1 $x 6 $nets 1]
        set x [expr {$x + 1.6}]
    }
    set x [expr {$x + 1.6}]
    set pswitches {}
    foreach nets [list [list $tail_gate vtail enb$k] [list lg $gate enb$k] [list vdd $gate en$k]] {
        lappend pswitches [mos pfet 1 0.15 1 $x 6 $nets 1]
        set x [expr {$x + 1.6}]
    }
    lassign [lindex $nswitches 0] - nx0 - dy0 dy1
    lassign [lindex $nswitches end] - - nx1
    set ty [expr {$dy1 + 0.55}]
    tap p 6 [expr {$nx0 - 0.3}] [expr {$nx1 + 0.3}] $ty
    tap_stripes 6 $nswitches vss $ty
    lassign [lindex $pswitches 0] - px0 - dy0 dy1
    lassign [lindex $pswitches end] - - px1
    set ty [expr {$dy1 + 0.55}]
    tap n 6 [expr {$px0 - 0.3}] [expr {$px1 + 0.3}] $ty
    tap_stripes 6 $pswitches vdd $ty
    shape nwell 6 [expr {$px0 - 1.0}] [expr {$dy0 - 0.5}] [expr {$px1 + 1.0}] [expr {$ty + 0.5}]
    return [expr {max($right, $px1 + 1.5)}]
}

# COMMON-MODE AMPLIFIER AND TAIL LINE
# Same rows as the slices: replica resistor, p-channel row, sense and
# reference pairs, Rcm, n-channel bias row.

# Devices side by side from x, 1 um apart, each spec {w l nf {source drain gate}}
proc gm::device_row {type x row specs} {
    set devices {}
    foreach spec $specs {
        lassign $spec w l nf nets
        set width [mos_width $l $nf]
        lappend devices [mos $type $w $l $nf [expr {$x + $width / 2.0}] $row $nets 1]
        set x [expr {$x + $width + 1.0}]
    }
    return $devices
}

proc gm::amplifier {x0 lload} {
    variable load_l
    set right $x0

    # replica resistor, as long as the schematic's for this load length
    set length [expr {16.5 + 0.3307 * $lload}]
    set right [expr {max($right, [chain 1 $length 5 [expr {$x0 + 1.0}] 2.2 1 replica vdd] + 1.0)}]

    # p-channel row, vdd well
    set devices [device_row pfet [expr {$x0 + 2.5}] 2 {
        {4 2 1 {vdd tail_fold tail_fold}}
        {4 2 1 {vdd vtail tail_fold}}
        {5 1 4 {vdd error error}}
        {5 1 4 {vdd fold error}}
        {0.42 20 1 {vdd tail_off vss}}
    }]
    set dy0 [tcl::mathfunc::min {*}[lmap d $devices {lindex $d 3}]]
    set dy1 [tcl::mathfunc::max {*}[lmap d $devices {lindex $d 4}]]
    set wx0 [lindex $devices 0 1]
    set wx1 [lindex $devices end 2]
    set ty [expr {$dy1 + 0.55}]
    tap n 2 [expr {$wx0 + 0.1}] [expr {$wx1 - 0.1}] $ty
    tap_stripes 2 $devices vdd $ty
    shape nwell 2 [expr {$wx0 - 0.6}] [expr {$dy0 - 0.5}] [expr {$wx1 + 0.6}] [expr {$ty + 0.5}]

    # replica diode, well on its source: two single fingers about as wide as a load finger, apart, so
    # that the cmo track is long enough for its stub at the 1.79 um stripe pitch
    set x [expr {$wx1 + 2.6}]
    set replicas {}
    foreach k {0 1} {
        lappend replicas [mos pfet 5.74 $load_l 1 [expr {$x + [mos_width $load_l 1] / 2.0}] 2 {replica cmo cmo} 1]
        set x [expr {[lindex $replicas end 2] + 1.0}]
    }
    lassign [lindex $replicas 0] - dx0 - dy0 dy1
    set dx1 [lindex $replicas end 2]
    set ty [expr {$dy1 + 0.55}]
    tap n 2 [expr {$dx0 + 0.1}] [expr {$dx1 - 0.1}] $ty
    tap_stripes 2 $replicas replica $ty
    shape nwell 2 [expr {$dx0 - 0.6}] [expr {$dy0 - 0.5}] [expr {$dx1 + 0.6}] [expr {$ty + 0.5}]
    set right [expr {max($right, $dx1 + 1.5)}]

    # sense and reference pairs
    set x [expr {$x0 + 3.0}]
    set devices {}
    foreach nets {{sense_p vdd outp} {reference_p error vcm} {reference_n error vcm} {sense_n vdd outn}} {
        lappend devices [mos nfet 2 1 2 [expr {$x + 1.6}] 3 $nets 0]
        set x [expr {$x + 4.2}]
    }
    lassign [lindex $devices 0] - wx0 - dy0 dy1
    set wx1 [lindex $devices end 2]
    dummy 3 [expr {$wx0 - 0.8}] 1 $dy0 $dy1
    dummy 3 [expr {$wx1 + 0.8}] 1 $dy0 $dy1
    set ty [expr {$dy0 - 0.55}]
    tap p 3 [expr {$wx0 - 1.2}] [expr {$wx1 + 0.3}] $ty
    tap_contact 3 [expr {$wx0 - 1.0}] $ty
    pin vss [expr {$wx0 - 1.0}] 3 $ty down 0.2
    set right [expr {max($right, $wx1 + 1.5)}]

    # Rcm, both ends on top
    set x [expr {$x0 + 0.2}]
    foreach side {p n} {
        set x [expr {[chain 0.35 180 10 $x 1.5 4 reference_$side sense_$side bottom] + 1.5}]
    }
    set right [expr {max($right, $x)}]

    # n-channel bias row
    set devices [device_row nfet [expr {$x0 + 3.0}] 5 {
        {6.3 2 1 {vss sense_p vtail}}
        {6.3 2 1 {vss reference_p vtail}}
        {6.3 2 1 {vss reference_n vtail}}
        {6.3 2 1 {vss sense_n vtail}}
        {4.7 2 4 {vss vtail vtail}}
        {4 4 1 {vss tail_fold vbn}}
        {1 4 1 {vss tail_off vbn}}
        {1 0.15 1 {vss vtail tail_off}}
        {2 2 1 {vss fold fold}}
        {2 2 1 {vss cmo fold}}
    }]
    set dy1 [tcl::mathfunc::max {*}[lmap d $devices {lindex $d 4}]]
    lassign [lindex $devices 0] - wx0 - ey0 ey1
    lassign [lindex $devices end] - - wx1 fy0 fy1
    dummy 5 [expr {$wx0 - 1.3}] 2 $ey0 $ey1
    dummy 5 [expr {$wx1 + 1.3}] 2 $fy0 $fy1
    set ty [expr {$dy1 + 0.55}]
    tap p 5 [expr {$wx0 - 2.5}] [expr {$wx1 + 2.5}] $ty
    tap_stripes 5 $devices vss $ty
    return [expr {max($right, $wx1 + 3.0)}]
}

# CHANNEL ROUTING
# Each channel holds horizontal metal2 tracks: nets led down from the row
# above on top, nets led up from the row below at the bottom, nets with
# leads from both rows in between, so leads from the two rows never cross.
# Metal3 lanes join the tracks of one net across channels.

proc gm::pack {items {before {}}} {
    # Items are {net x0 x1 height}, packed first fit from the left.  The
    # dict before maps a net to the nets whose tracks must lie above it.
    set order {}
    set left [lsort -real -index 1 $items]
    while {[llength $left]} {
        set k 0
        foreach item $left {
            set ready 1
            if {[dict exists $before [lindex $item 0]]} {
                foreach net [dict get $before [lindex $item 0]] {
                    if {[lsearch -index 0 $left $net] >= 0} {set ready 0}
                }
            }
            if {$ready} break
            incr k
        }
        if {$k == [llength $left]} {
            puts "CYCLE [lmap item $left {lindex $item 0}]"
            set k 0
        }
        lappend order [lindex $left $k]
        set left [lreplace $left $k $k]
    }

    set ends {}
    set slots {}
    foreach item $order {
        lassign $item net a b h
        set s 0
        if {[dict exists $before $net]} {
            foreach up [dict get $before $net] {
                if {[dict exists $slots $up]} {set s [expr {max($s, [dict get $slots $up] + 1)}]}
            }
        }
        for {} {1} {incr s} {
            set free 1
            for {set k $s} {$k < $s + $h} {incr k} {
                if {$k < [llength $ends] && [lindex $ends $k] + 0.8 > $a} {set free 0; break}
            }
            if {$free} break
        }
        for {set k $s} {$k < $s + $h} {incr k} {
            while {[llength $ends] <= $k} {lappend ends -1e9}
            lset ends $k $b
        }
        dict set slots $net $s
    }
    return [list $slots [llength $ends]]
}

proc gm::widen {key x} {
    variable spans
    if {[info exists spans($key)]} {
        lassign $spans($key) a b
        set spans($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set spans($key) [list $x $x]
    }
}

# Lanes marked auto go to the median of their net's pins, clear of the rest
proc gm::place_lanes {} {
    variable lanes
    variable pins
    variable lane_pitch
    set taken {}
    foreach lane $lanes {
        if {[lindex $lane 1] ne "auto"} {lappend taken [lindex $lane 1]}
    }
    set placed {}
    foreach lane $lanes {
        lassign $lane net x channels
        if {$x eq "auto"} {
            set xs {}
            foreach pin $pins {
                if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
            }
            set middle [lindex [lsort -real $xs] [expr {[llength $xs] / 2}]]
            for {set k 0} {1} {incr k} {
                set x [grid [expr {$middle + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $lane_pitch}]]
                set clear 1
                foreach t $taken {
                    if {abs($t - $x) < $lane_pitch} {set clear 0; break}
                }
                if {$clear} break
            }
            lappend taken $x
        }
        lappend placed [list $net $x $channels]
    }
    set lanes $placed
}

# A slice lane serves the channels whose track of its net already comes
# within lane_reach, so that a local track is not drawn out to a distant
# lane.  Lanes marked all serve every channel of their net, and lanes with
# a channel list serve exactly those.
proc gm::serve_lanes {} {
    variable lanes
    variable spans
    variable lane_reach
    set served {}
    foreach lane $lanes {
        lassign $lane net x channels
        set fixed [expr {$channels ni {"" all}}]
        if {!$fixed} {
            set reach [expr {$channels eq "all" ? 1e9 : $lane_reach}]
            set channels {}
            foreach key [array names spans "*,$net"] {
                lassign $spans($key) a b
                if {$x > $a - $reach && $x < $b + $reach} {
                    lappend channels [lindex [split $key ,] 0]
                }
            }
        }
        foreach channel $channels {widen $channel,$net $x}
        lappend served [list $net $x [lsort -integer $channels] $fixed]
    }
    set lanes $served
}

# Reports a net whose tracks the lanes leave in more than one piece
proc gm::check_pieces {} {
    variable lanes
    variable spans
    foreach key [array names spans] {
        lassign [split $key ,] channel net
        lappend channels($net) $channel
    }
    foreach net [array names channels] {
        set reached [list [lindex $channels($net) 0]]
        set grown 1
        while {$grown} {
            set grown 0
            foreach lane $lanes {
                lassign $lane name - served
                if {$name ne $net} continue
                set hit 0
                foreach channel $served {
                    if {$channel in $reached} {set hit 1}
                }
                if {!$hit} continue
                foreach channel $served {
                    if {$channel ni $reached} {lappend reached $channel; set grown 1}
                }
            }
        }
        if {[llength $reached] < [llength $channels($net)]} {
            puts "OPEN $net: channels $channels($net), joined [lsort $reached]"
        }
    }
}

proc gm::route {} {
    variable pins
    variable tracks
    variable heights
    variable spans
    variable track_pitch
    variable channel_min
    variable channel_margin
    variable wide
    array unset spans
    array unset tracks

    foreach pin $pins {
        lassign $pin net x - - channel side
        widen $channel,$net $x
        dict set sides($channel,$net) $side 1
    }
    place_lanes
    serve_lanes
    check_pieces

    # slots: leads from above on top, from below at the bottom
    for {set channel 0} {$channel <= 6} {incr channel} {
        set group(above) {}; set group(both) {}; set group(below) {}
        foreach key [array names spans "$channel,*"] {
            set net [lindex [split $key ,] 1]
            set s $sides($key)
            if {[dict exists $s above] && [dict exists $s below]} {
                set which both
            } elseif {[dict exists $s above]} {
                set which above
            } else {
                set which below
            }
            set h [expr {[dict exists $wide $net] ? [dict get $wide $net] : 1}]
            lassign $spans($key) a b
            lappend group($which) [list $net [expr {$a - 0.3}] [expr {$b + 0.3}] $h]
        }
        # A net led in from above must lie above every net whose lead from
        # below comes within reach of its lead, or the two leads would touch.
        set before {}
        foreach pa $pins {
            lassign $pa na xa - - ca sa
            if {$ca != $channel || $sa ne "above" || [lsearch -index 0 $group(both) $na] < 0} continue
            foreach pb $pins {
                lassign $pb nb xb - - cb sb
                if {$cb != $channel || $sb ne "below" || $nb eq $na || abs($xa - $xb) >= 0.45} continue
                if {[lsearch -index 0 $group(both) $nb] < 0} continue
                if {![dict exists $before $nb] || $na ni [dict get $before $nb]} {
                    dict lappend before $nb $na
                }
            }
        }
        set base 0
        foreach which {above both below} {
            lassign [pack $group($which) [expr {$which eq "both" ? $before : {}}]] slots count
            foreach item $group($which) {
                lassign $item net a b h
                dict set tracks($channel) $net [list [expr {$base + [dict get $slots $net]}] $a $b $h]
            }
            incr base $count
        }
        set heights($channel) [expr {max($base * $track_pitch + 2 * $channel_margin, \
                                          [dict get $channel_min $channel])}]
    }
}

proc gm::tracky {channel net} {
    variable tops
    variable tracks
    variable channel_margin
    variable track_pitch
    lassign [dict get $tracks($channel) $net] slot - - h
    return [expr {$tops($channel) - $channel_margin - ($slot + ($h - 1) / 2.0) * $track_pitch - 0.16}]
}

# DRAWING

proc gm::draw {} {
    variable instances
    variable shapes
    variable pins
    variable lanes
    variable tracks
    variable heights
    variable extents
    variable dnwells
    variable track_pitch
    variable tops
    variable rows

    # stack channels and rows from the top
    set y 0.0
    for {set row 1} {$row <= 6} {incr row} {
        set tops([expr {$row - 1}]) $y
        set y [expr {$y - $heights([expr {$row - 1}])}]
        lassign $extents($row) e0 e1
        set rows($row) [grid [expr {$y - $e1}]]
        set y [expr {$rows($row) + $e0}]
    }
    set tops(6) $y

    # devices and row shapes
    foreach instance $instances {
        lassign $instance name x row
        set xi [expr {round($x * 200)}]
        set yi [expr {round($rows($row) * 200)}]
        box values $xi $yi $xi $yi
        getcell $name child 0 0 parent $xi $yi
    }
    foreach s $shapes {
        lassign $s layer row x0 y0 x1 y1
        rect $layer $x0 [expr {$y0 + $rows($row)}] $x1 [expr {$y1 + $rows($row)}]
    }

    # deep n-wells, p-well inside the ring
    foreach d $dnwells {
        lassign $d row box
        lassign $box x0 y0 x1 y1
        set y0 [expr {$y0 + $rows($row)}]
        set y1 [expr {$y1 + $rows($row)}]
        box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
        sky130::deep_nwell_draw
        rect pwell [expr {$x0 + 1.03}] [expr {$y0 + 1.03}] [expr {$x1 - 1.03}] [expr {$y1 - 1.03}]
    }

    # metal2 tracks
    for {set channel 0} {$channel <= 6} {incr channel} {
        if {![info exists tracks($channel)]} continue
        dict for {net track} $tracks($channel) {
            lassign $track - a b h
            set ty [tracky $channel $net]
            set half [expr {0.16 + ($h - 1) * $track_pitch / 2.0}]
            rect m2 $a [expr {$ty - $half}] $b [expr {$ty + $half}]
        }
    }

    # metal1 leads from pins to tracks
    foreach pin $pins {
        lassign $pin net x row y channel side over
        set ty [tracky $channel $net]
        set yp [expr {$y + $rows($row)}]
        if {$ty > $yp} {
            set y0 [expr {$yp - $over}]; set y1 [expr {$ty + 0.19}]
        } else {
            set y0 [expr {$ty - 0.19}]; set y1 [expr {$yp + $over}]
        }
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
        rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        lappend leads($channel) [list $net $x $y0 $y1]
    }

    # leads of two nets that would touch
    foreach channel [array names leads] {
        set list [lsort -real -index 1 $leads($channel)]
        set n [llength $list]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $list $i] na xa a0 a1
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $list $j] nb xb b0 b1
                if {$xb - $xa >= 0.4} break
                if {$na ne $nb && $a0 < $b1 + 0.14 && $b0 < $a1 + 0.14} {
                    puts "CONFLICT channel $channel $na $xa / $nb $xb"
                }
            }
        }
    }

    # metal3 lanes
    foreach lane $lanes {
        lassign $lane net x channels fixed
        if {[llength $channels] < 2 && !$fixed} continue
        set ys [lmap channel $channels {tracky $channel $net}]
        foreach ty $ys {
            rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
        }
        rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

proc gm::label_port {net channel} {
    variable tracks
    set x [expr {[lindex [dict get $tracks($channel) $net] 1] + 0.08}]
    set y [tracky $channel $net]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c metal2
    port make
}

# CELL

proc gm::build {variant} {
    variable variants
    variable lane_pitch
    variable instances {}
    variable shapes {}
    variable pins {}
    variable lanes {}
    variable dnwells {}
    variable bank {}
    variable extents
    variable rows
    array unset extents
    lassign [dict get $variants $variant] wtail lres lload

    # slices, each behind its own metal3 lanes
    set x 2.0
    foreach n {25 1 2 4 8} {
        set suffix [expr {$n == 25 ? "core" : "s$n"}]
        set nets {vdd vss outp outn lg vtail}
        if {$n != 25} {lappend nets gate_s$n}
        lappend nets tail_$suffix
        set i 0
        foreach net $nets {
            lappend lanes [list $net [expr {$x + 0.6 + $i * $lane_pitch}]]
            incr i
        }
        set right [slice $n [expr {$x + 8.5}] $wtail $lres $lload]
        puts [format "COLUMN %-5s x %7.2f .. %7.2f" $suffix $x $right]
        set x [expr {$right + 2.0}]
    }

    # amplifier
    set i 0
    foreach net {vdd vss outp outn lg vtail} {
        lappend lanes [list $net [expr {$x + 0.6 + $i * $lane_pitch}] all]
        incr i
    }
    foreach net {tail_fold error fold tail_off cmo sense_p sense_n reference_p reference_n} {
        lappend lanes [list $net auto all]
    }
    set right [amplifier [expr {$x + 0.6 + $i * $lane_pitch + 1.0}] $lload]
    puts [format "COLUMN %-5s x %7.2f .. %7.2f" amp $x $right]

    # row 1 n-well on vdd, tapped where the vdd leads cross it
    set xs {}
    foreach p $pins {
        if {[lindex $p 2] == 1} {lappend xs [lindex $p 1]}
    }
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    lassign $extents(1) ya yb
    set ty [expr {$yb + 0.85}]
    tap n 1 [expr {$xa - 1.5}] [expr {$xb + 1.5}] $ty
    foreach p $pins {
        lassign $p net x row - - side
        if {$row == 1 && $net eq "vdd" && $side eq "below"} {tap_contact 1 $x $ty}
    }
    shape nwell 1 [expr {$xa - 2.5}] [expr {$ya - 0.8}] [expr {$xb + 2.5}] [expr {$ty + 0.6}]

    # compensation capacitor lanes
    set capx [expr {$right + 2.0}]
    set lane(outp) [expr {$capx + 0.6}]
    set lane(outn) [expr {$capx + 1.5}]
    set lane(lg) [expr {$capx + 2.4}]
    foreach net {outp outn lg} channel {3 3 5} {lappend lanes [list $net $lane($net) $channel]}
    set cap [cell sky130_fd_pr__cap_mim_m3_1 w 15.5 l 15.5]

    route
    set top etalif_gm_${variant}_build
    cellname create $top
    load $top
    box values 0 0 0 0
    draw

    # compensation capacitors, top plates to the outputs
    set cx [expr {$capx + 13.2}]
    set bottoms {}
    foreach out {outp outn} cy [list [expr {$rows(3) + 2.0}] [expr {$rows(3) - 17.0}]] {
        set xi [expr {round($cx * 200)}]
        set yi [expr {round($cy * 200)}]
        box values $xi $yi $xi $yi
        getcell $cap child 0 0 parent $xi $yi
        set lx $lane($out)
        # KLayout's lydrc deck flags every joint of narrow m3 or m4 to metal
        # wider than 3 um (m3.3ab, m4.5ab), so the straps onto the plates are
        # 3.2 um wide.
        rect m4 [expr {$lx - 0.3}] [expr {$cy - 1.6}] [expr {$cx - 7.0}] [expr {$cy + 1.6}]
        rect via3 [expr {$lx - 0.16}] [expr {$cy - 0.16}] [expr {$lx + 0.16}] [expr {$cy + 0.16}]
        set ty [tracky 3 $out]
        rect m3 [expr {$lx - 0.2}] [expr {min($ty, $cy) - 0.25}] [expr {$lx + 0.2}] [expr {max($ty, $cy) + 0.25}]
        set by [expr {$cy - 8.0}]
        # The wide m3 strap meets the lg lane through m4, for the same reason.
        rect m3 [expr {$lane(lg) + 1.0}] [expr {$by - 1.6}] [expr {$cx - 6.0}] [expr {$by + 1.6}]
        rect m4 [expr {$lane(lg) - 0.3}] [expr {$by - 0.3}] [expr {$lane(lg) + 2.0}] [expr {$by + 0.3}]
        foreach vx [list $lane(lg) [expr {$lane(lg) + 1.6}]] {
            rect via3 [expr {$vx - 0.16}] [expr {$by - 0.16}] [expr {$vx + 0.16}] [expr {$by + 0.16}]
        }
        lappend bottoms $by
    }
    set ty [tracky 5 lg]
    set ys [concat $bottoms $ty]
    rect m3 [expr {$lane(lg) - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$lane(lg) + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]

    # ports
    foreach {net channel} {
        vdd 0 vss 4 inp 2 inn 2 outp 3 outn 3 vcm 2 vbn 5 cmo 1 lg 5
        en0 6 en1 6 en2 6 en3 6 enb0 6 enb1 6 enb2 6 enb3 6
    } {
        label_port $net $channel
    }

    # floorplan summary
    variable heights
    for {set row 1} {$row <= 6} {incr row} {
        lassign $extents($row) e0 e1
        puts [format "ROW %d  y %8.2f .. %8.2f   channel above %5.2f um" \
                  $row [expr {$rows($row) + $e0}] [expr {$rows($row) + $e1}] $heights([expr {$row - 1}])]
    }

    # flat copy for the checks
    set flat etalif_gm_$variant
    select top cell
    flatten $flat
    load $flat
    select top cell
    lassign [lmap v [select bbox] {expr {$v / 200.0}}] x0 y0 x1 y1
    select clear
    puts [format "SIZE %s %.2f x %.2f um, %.0f um2" $flat [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
              [expr {($x1 - $x0) * ($y1 - $y0)}]]
    save $flat
    gds write $flat.gds
}

set unit_side 8.50
set column_gap 1.20     ;# bottom plate to bottom plate
set capm_to_metal3 1.34 ;# capm.11 in Magic's deck
set bus_width 0.60
set bus_split 0.60
set spine_width 1.00
set spine_gap 1.00
set rail_gap 0.60
set wide_width 3.20     ;# m4 joined to a plate
set via_size 0.32
set array_gap 4.00

# HELPERS

proc um {value} {
    return [format %.3fum $value]
}

proc to_micron {value} {
    return [expr {$value / 200.0}]
}

proc new_cell {name} {
    file delete -force $name.mag
    load $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via3_at {x y} {
    set half [expr {$::via_size / 2.0}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layer_bbox {layer} {
    box values -500um -500um 500um 500um
    select clear
    select area $layer
    set values {}
    foreach value [select bbox] {lappend values [to_micron $value]}
    select clear
    return $values
}

proc port_label {name x y} {
    rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    label $name c m4
    port make
}

# UNIT CAPACITOR

proc draw_unit {side} {
    new_cell etalif_cap_unit
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_check $parameters]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

    # Stubs and straps are placed from the drawn shapes, so a new side needs no other edit.
    set ::unit_bottom [layer_bbox m3]
    set ::unit_capm [layer_bbox mimcap]
    set ::unit_plate [layer_bbox mimcc]
    set ::unit_contact [layer_bbox via3]
    set ::unit_metal4 [layer_bbox m4]
    save etalif_cap_unit
}

# ARRAY

# A and B units (top plate on p and on n) form a checkerboard inside a ring of dummies.
# Each channel between rows carries one m3 bus, p on one half of the array and n on the
# other, swapping from channel to channel, so p and n never run side by side and each net
# gets the same length of bus.
# A centred hole of hole_rows x hole_columns dummies trims the count and keeps both centroids,
# because the hole takes as many A as B units, in point-symmetric pairs. No vss wire reaches
# inside the array, so each hole dummy has its plates joined and tied to the bus below it, half
# of them to p and half to n.
proc cap_array {name units_per_half rows columns {hole_rows 0} {hole_columns 0}} {
    global unit_bottom unit_capm unit_plate unit_contact unit_metal4
    if {$rows * $columns - $hole_rows * $hole_columns != 2 * $units_per_half || $rows % 2 || $columns % 2
        || $hole_rows % 2 || $hole_columns % 2} {
        error "$name: $rows x $columns less $hole_rows x $hole_columns does not hold two halves of $units_per_half"
    }
    set hole_row0 [expr {($rows - $hole_rows) / 2 + 1}]
    set hole_column0 [expr {($columns - $hole_columns) / 2 + 1}]

    lassign $unit_bottom bottom_x1 bottom_y1 bottom_x2 bottom_y2
    lassign $unit_capm capm_x1 capm_y1 capm_x2 capm_y2
    lassign $unit_contact contact_x1 contact_y1 contact_x2 contact_y2
    lassign $unit_metal4 metal4_x1 metal4_y1 metal4_x2 metal4_y2
    set pitch_x [expr {$bottom_x2 - $bottom_x1 + $::column_gap}]
    set pitch_y [expr {$capm_y2 - $capm_y1 + 2 * $::capm_to_metal3 + $::bus_width}]
    set plate_x [expr {($capm_x1 + $capm_x2) / 2.0}]
    set plate_x1 [lindex $unit_plate 0]
    set contact_x [expr {($contact_x1 + $contact_x2) / 2.0}]
    set strip_x1 [expr {$contact_x1 - ($metal4_x2 - $contact_x2)}]
    set strip_x2 $metal4_x2
    set half_bus [expr {$::bus_width / 2.0}]
    set half_wide [expr {$::wide_width / 2.0}]
    set last_row [expr {$rows + 1}]
    set last_column [expr {$columns + 1}]
    set ring_x2 [expr {$last_column * $pitch_x}]
    set ring_y2 [expr {$last_row * $pitch_y}]
    set middle_x [expr {($columns / 2 + 0.5) * $pitch_x}]

    # spine columns, inner p and outer n on the left, inner n and outer p on the right
    set inner_left [expr {$bottom_x1 - $::spine_gap - $::spine_width}]
    set outer_left [expr {$inner_left - $::spine_gap - $::spine_width}]
    set inner_right [expr {$ring_x2 + $bottom_x2 + $::spine_gap}]
    set outer_right [expr {$inner_right + $::spine_width + $::spine_gap}]
    set spine_x(p,left) $inner_left
    set spine_x(n,left) $outer_left
    set spine_x(n,right) $inner_right
    set spine_x(p,right) $outer_right

    new_cell $name
    set taps {}

    # units, dummies in row and column 0 and the last ones
    for {set row 0} {$row <= $last_row} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            box values 0 0 0 0
            getcell etalif_cap_unit child 0 0 parent [um [expr {$column * $pitch_x}]] [um [expr {$row * $pitch_y}]]
        }
    }

    # channel buses, channel k lying below row k
    foreach side {left right} {
        foreach net {p n} {set spine_ys($net,$side) {}}
    }
    for {set channel 1} {$channel <= $last_row} {incr channel} {
        set y [expr {$channel * $pitch_y - $pitch_y / 2.0}]
        set left_net [expr {$channel % 2 ? "p" : "n"}]
        set right_net [expr {$channel % 2 ? "n" : "p"}]
        set net_at($channel,left) $left_net
        set net_at($channel,right) $right_net
        rect m3 $spine_x($left_net,left) [expr {$y - $half_bus}] \
            [expr {$middle_x - $::bus_split / 2.0}] [expr {$y + $half_bus}]
        rect m3 [expr {$middle_x + $::bus_split / 2.0}] [expr {$y - $half_bus}] \
            [expr {$spine_x($right_net,right) + $::spine_width}] [expr {$y + $half_bus}]
        lappend spine_ys($left_net,left) $y
        lappend spine_ys($right_net,right) $y
        lappend taps [list $right_net $y [expr {$spine_x($right_net,right) + $::spine_width}]]
    }

    # links joining the left and right spines of each net, p below the ring and n above it
    set p_link_y [expr {-$pitch_y / 2.0}]
    set n_link_y [expr {$ring_y2 + $pitch_y / 2.0}]
    rect m3 $spine_x(p,left) [expr {$p_link_y - $half_bus}] \
        [expr {$spine_x(p,right) + $::spine_width}] [expr {$p_link_y + $half_bus}]
    rect m3 $spine_x(n,left) [expr {$n_link_y - $half_bus}] \
        [expr {$spine_x(n,right) + $::spine_width}] [expr {$n_link_y + $half_bus}]
    foreach side {left right} {
        lappend spine_ys(p,$side) $p_link_y
        lappend spine_ys(n,$side) $n_link_y
    }

    # spines
    foreach key [array names spine_ys] {
        set x $spine_x($key)
        set ys [lsort -real $spine_ys($key)]
        rect m4 $x [expr {[lindex $ys 0] - $half_bus}] [expr {$x + $::spine_width}] [expr {[lindex $ys end] + $half_bus}]
        foreach y $ys {
            via3_at [expr {$x + $::spine_width / 2.0}] $y
        }
    }

    # stubs from each plate to the channel above or below that carries its net
    # The KLayout deck flags every joint between m4 wider than 3 um and narrower m4 as
    # m4.5ab, so any m4 touching a plate is drawn 3.2 um wide.
    for {set row 1} {$row <= $rows} {incr row} {
        for {set column 1} {$column <= $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set side [expr {$column <= $columns / 2 ? "left" : "right"}]
            if {$row >= $hole_row0 && $row < $hole_row0 + $hole_rows
                && $column >= $hole_column0 && $column < $hole_column0 + $hole_columns} {
                rect m4 [expr {$x + $plate_x1}] [expr {$y + $metal4_y1}] [expr {$x + $strip_x2}] [expr {$y + $metal4_y2}]
                set top_end [expr {$y - $pitch_y / 2.0 - $half_bus}]
                rect m4 [expr {$x + $plate_x - $half_wide}] [expr {$y + $capm_y1 + 1.0}] [expr {$x + $plate_x + $half_wide}] $top_end
                foreach offset {-1.0 0.0 1.0} {
                    via3_at [expr {$x + $plate_x + $offset}] [expr {$top_end + $half_bus}]
                }
                continue
            }
            set top_net [expr {($row + $column) % 2 ? "n" : "p"}]
            if {$net_at($row,$side) eq $top_net} {
                set top_end [expr {$y - $pitch_y / 2.0 - $half_bus}]
                set top_start [expr {$y + $capm_y1 + 1.0}]
                set bottom_end [expr {$y + $pitch_y / 2.0 + $half_bus}]
                set bottom_start [expr {$y + $contact_y2}]
            } else {
                set top_end [expr {$y + $pitch_y / 2.0 + $half_bus}]
                set top_start [expr {$y + $capm_y2 - 1.0}]
                set bottom_end [expr {$y - $pitch_y / 2.0 - $half_bus}]
                set bottom_start [expr {$y + $contact_y1}]
            }
            set top_via [expr {$top_end < $y ? $top_end + $half_bus : $top_end - $half_bus}]
            set bottom_via [expr {$bottom_end < $y ? $bottom_end + $half_bus : $bottom_end - $half_bus}]
            rect m4 [expr {$x + $plate_x - $half_wide}] $top_start [expr {$x + $plate_x + $half_wide}] $top_end
            foreach offset {-1.0 0.0 1.0} {
                via3_at [expr {$x + $plate_x + $offset}] $top_via
            }
            rect m4 [expr {$x + $strip_x1}] $bottom_start [expr {$x + $strip_x2}] $bottom_end
            via3_at [expr {$x + $contact_x}] $bottom_via
        }
    }

    # dummy ring, both plates on vss, with rails below the p link and above the n link
    for {set row 0} {$row <= $last_row} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            if {$row > 0 && $row < $last_row && $column > 0 && $column < $last_column} continue
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            rect m4 [expr {$x + $plate_x1}] [expr {$y + $metal4_y1}] [expr {$x + $strip_x2}] [expr {$y + $metal4_y2}]
        }
    }
    foreach y [list 0 $ring_y2] {
        rect m4 $plate_x1 [expr {$y - $half_wide}] [expr {$ring_x2 + $strip_x2}] [expr {$y + $half_wide}]
    }
    set lower_rail_top [expr {$p_link_y - $half_bus - $::rail_gap}]
    set upper_rail_bottom [expr {$n_link_y + $half_bus + $::rail_gap}]
    set x1 $outer_left
    set x2 [expr {$outer_right + $::spine_width}]
    rect m4 $x1 [expr {$lower_rail_top - $::wide_width}] $x2 $lower_rail_top
    rect m4 $x1 $upper_rail_bottom $x2 [expr {$upper_rail_bottom + $::wide_width}]
    foreach x [list 0 $ring_x2] {
        rect m4 [expr {$x + $plate_x - $half_wide}] $lower_rail_top [expr {$x + $plate_x + $half_wide}] $upper_rail_bottom
    }

    # ports
    set port_y [expr {$ring_y2 / 2.0}]
    set rail_y [expr {$upper_rail_bottom + $half_wide}]
    port_label p [expr {$inner_left + $::spine_width / 2.0}] $port_y
    port_label n [expr {$inner_right + $::spine_width / 2.0}] $port_y
    port_label vss [expr {($x1 + $x2) / 2.0}] $rail_y

    save $name
    set ::array_taps($name) $taps
    set ::array_shape($name) [list $x1 [expr {$lower_rail_top - $::wide_width}] $x2 [expr {$upper_rail_bottom + $::wide_width}] \
        [expr {$inner_left + $::spine_width / 2.0}] [expr {$inner_right + $::spine_width / 2.0}] $port_y $rail_y]
}

# GYRATOR CORE

namespace eval gyr {
    variable ports {vdd vss inp inn outp outn vcm vbn cmo lg en0 en1 en2 en3 enb0 enb1 enb2 enb3}
    variable cells {
        xgm1a n1 {inp n1p inn n1n outp xp outn xn cmo cmo1a lg lg1a}
        xgm2a x2n1 {inp xn inn xp outp n1p outn n1n cmo cmo2a lg lg2a}
        xgm2b x2n3 {inp xp inn xn outp n3p outn n3n cmo cmo2b lg lg2b}
        xgm1b n3 {inp n3n inn n3p outp xp outn xn cmo cmo1b lg lg1b}
    }
    variable arrays {etalif_c1 n1p n1n top etalif_cx xp xn middle etalif_c3 n3p n3n bottom}
    variable trunks {vdd vss vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 xp xn n1p n1n n3p n3n}
    variable cell_gap 4.0
    variable trunk_gap 1.2
    variable strap_gap 0.8
    variable stub_limit 353.0  ;# compensation capacitors lie beyond
    variable straps {}
}

proc gyr::cut {layer x y size} {
    set h [expr {$size / 2.0}]
    gm::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Cuts at a 0.8 um pitch, centred in a box
proc gyr::cuts {layer size x0 y0 x1 y1} {
    set nx [expr {max(1, int(($x1 - $x0 - 0.6 - $size) / 0.8) + 1)}]
    set ny [expr {max(1, int(($y1 - $y0 - 0.6 - $size) / 0.8) + 1)}]
    set cx [expr {($x0 + $x1) / 2.0 - ($nx - 1) * 0.4}]
    set cy [expr {($y0 + $y1) / 2.0 - ($ny - 1) * 0.4}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            cut $layer [expr {$cx + $i * 0.8}] [expr {$cy + $j * 0.8}] $size
        }
    }
}

proc gyr::width {net} {
    return [expr {$net in {vdd vss} ? 2.0 : 0.6}]
}

# STUBS
# Every port track of a variant gets an m3 stub, placed clear of the cell's
# own lanes, and an m4 strap leading left.  The straps are stacked upwards
# from the lowest track so that no two of them touch.

proc gyr::stubs {variant} {
    variable ports
    variable strap_gap
    variable stub_limit
    set blocked {}
    foreach lane $gm::lanes {
        lassign $lane net x channels fixed
        if {[llength $channels] < 2 && !$fixed} continue
        set ys [lmap channel $channels {gm::tracky $channel $net}]
        lappend blocked [list [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                             [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
    }
    set items {}
    # the longest track of each port net
    foreach net $ports {
        set best {}
        for {set channel 0} {$channel <= 6} {incr channel} {
            if {![dict exists $gm::tracks($channel) $net]} continue
            lassign [dict get $gm::tracks($channel) $net] - a b
            if {$best eq "" || $b - $a > [lindex $best 3] - [lindex $best 2]} {
                set best [list $net [gm::tracky $channel $net] $a $b]
            }
        }
        lappend items $best
    }

    set top -1e9
    set placed {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net ty a b
        set w [width $net]
        set half [expr {$w > 1 ? 0.7 : 0.25}]
        # Magic merges a via3 painted over a via2, so the strap sits clear of the track
        set sy [gm::grid [expr {max($ty + $w / 2.0 + 0.5, $top + $strap_gap + $w / 2.0)}]]
        set top [expr {$sy + $w / 2.0}]
        set y0 [expr {min($ty, $sy) - 0.6}]
        set y1 [expr {max($ty, $sy) + 0.6}]
        set found 0
        for {set xs [gm::grid [expr {$a + $half + 0.3}]]} {$xs < min($b - $half - 0.1, $stub_limit)} \
            {set xs [gm::grid [expr {$xs + 0.1}]]} {
            set clear 1
            foreach r $blocked {
                lassign $r rx0 ry0 rx1 ry1
                if {$rx0 < $xs + $half + 0.35 && $rx1 > $xs - $half - 0.35 && $ry0 < $y1 && $ry1 > $y0} {
                    set clear 0; break
                }
            }
            foreach s $placed {
                if {abs([lindex $s 1] - $xs) < $half + [lindex $s 4] + 0.6} {set clear 0; break}
            }
            if {$clear} {set found 1; break}
        }
        if {!$found} {error "no room for a stub of $net in $variant ($a .. $b at $ty)"}
        lappend placed [list $net $xs $ty $sy $half]
    }
    return $placed
}

# Records a strap, or refuses one that would touch another net's strap
proc gyr::strap {net x0 y0 x1 y1} {
    variable straps
    foreach s $straps {
        lassign $s other sx0 sy0 sx1 sy1
        if {$other ne $net && $sx0 < $x1 + 0.4 && $sx1 > $x0 - 0.4 && $sy0 < $y1 + 0.4 && $sy1 > $y0 - 0.4} {
            return 0
        }
    }
    lappend straps [list $net $x0 $y0 $x1 $y1]
    return 1
}

proc gyr::trunk_edges {net} {
    variable trunk_x
    set w [expr {$net in {vdd vss} ? 2.5 : 1.0}]
    return [list [expr {$trunk_x($net) - $w}] $trunk_x($net)]
}

# TOP CELL

proc gyr::build {} {
    variable cells
    variable arrays
    variable trunks
    variable trunk_x
    variable trunk_gap
    variable cell_gap
    variable straps {}

    # transconductors and their stubs
    foreach variant {n1 n3 x2n1 x2n3} {
        gm::build $variant
        set stubs($variant) [stubs $variant]
        select top cell
        set bbox($variant) [lmap v [select bbox] {expr {$v / 200.0}}]
        select clear
    }

    # capacitor arrays
    draw_unit $::unit_side
    cap_array etalif_c1 6 4 4 2 2
    cap_array etalif_c3 28 6 10 2 2
    cap_array etalif_cx 20 6 8 2 4

    # trunks, right to left from the cells' left edge
    set x [expr {[lindex $bbox(n1) 0] - 2.0}]
    foreach net $trunks {
        set trunk_x($net) $x
        lassign [trunk_edges $net] x0
        set x [expr {$x0 - $trunk_gap}]
    }
    set caps_right [expr {$x - 3.0}]

    new_cell etalif_gyr2
    set y 0.0
    foreach {name variant nets} $cells {
        lassign $bbox($variant) - by0 - by1
        set oy [gm::grid [expr {$y - $by1}]]
        set origin($name) $oy
        box values 0 [expr {round($oy * 200)}] 0 [expr {round($oy * 200)}]
        getcell etalif_gm_$variant child 0 0 parent 0 [expr {round($oy * 200)}]
        identify $name
        set y [expr {$oy + $by0 - $cell_gap}]

        foreach stub $stubs($variant) {
            lassign $stub port xs ty sy half
            set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}]
            set ty [expr {$ty + $oy}]
            set sy [expr {$sy + $oy}]
            set w [width $net]
            if {$half > 0.5} {
                cut via2 [expr {$xs - 0.35}] $ty 0.28
                cut via2 [expr {$xs + 0.35}] $ty 0.28
            } else {
                cut via2 $xs $ty 0.28
            }
            gm::rect m3 [expr {$xs - $half}] [expr {min($ty, $sy) - 0.3}] [expr {$xs + $half}] [expr {max($ty, $sy) + max(0.3, $w / 2.0)}]
            cuts via3 0.32 [expr {$xs - $half}] [expr {$sy - $w / 2.0}] [expr {$xs + $half}] [expr {$sy + $w / 2.0}]
            if {[info exists trunk_x($net)]} {
                lassign [trunk_edges $net] x0 x1
                cuts via3 0.32 $x0 [expr {$sy - $w / 2.0}] $x1 [expr {$sy + $w / 2.0}]
                lappend reach($net) [expr {$sy - $w / 2.0}] [expr {$sy + $w / 2.0}]
            } else {
                # loop ports end between the vdd trunk and the cell
                set x0 [expr {$trunk_x(vdd) + 0.5}]
                lappend labels [list $net m4 [expr {$x0 + 0.3}] $sy]
            }
            gm::rect m4 $x0 [expr {$sy - $w / 2.0}] [expr {$xs + $half}] [expr {$sy + $w / 2.0}]
            if {![strap $net $x0 [expr {$sy - $w / 2.0}] [expr {$xs + $half}] [expr {$sy + $w / 2.0}]]} {
                puts "CLASH $name $net"
            }
        }
    }
    set bottom [expr {$y + $cell_gap}]

    # arrays, C1 level with the node 1 cells, C_X between, C3 with node 3
    # Each array is turned a quarter counterclockwise, (x, y) to (ox - y, oy + x),
    # so its bus ends face up and its lower vss rail faces the trunks.
    foreach {name p n where} $arrays {
        lassign $::array_shape($name) x1 y1 x2 y2
        set ox [gm::grid [expr {$caps_right + $y1}]]
        switch $where {
            top {set oy [expr {-$x2 - 3.5}]}
            bottom {set oy [expr {$bottom - $x1}]}
            middle {set oy [expr {$origin(xgm2b) + [lindex $bbox(x2n3) 3] + $cell_gap / 2.0 - ($x1 + $x2) / 2.0}]}
        }
        set oy [gm::grid $oy]
        box values 0 0 0 0
        getcell $name 270 child 0 0 parent [expr {round($ox * 200)}] [expr {round($oy * 200)}]
        identify x$name
        set placed [lmap v [select bbox] {expr {$v / 200.0}}]
        if {abs([lindex $placed 2] - $caps_right) > 0.01 || abs([lindex $placed 3] - $oy - $x2) > 0.01} {
            error "$name placed at $placed"
        }
        set top [expr {$oy + $x2}]

        # one tap per net, on the bus nearest the middle, led up past the array
        set middle [expr {($y1 + $y2) / 2.0}]
        set taps [lsort -real -index 3 [lmap t $::array_taps($name) {
            list {*}$t [expr {abs([lindex $t 1] - $middle)}]
        }]]
        set level 0
        foreach side {p n} net [list $p $n] {
            set t [lsearch -inline -index 0 $taps $side]
            lassign $t - ty xend
            set px [expr {$ox - $ty}]
            lassign [trunk_edges $net] t0 t1
            while {1} {
                set sy [expr {$top + 1.0 + $level}]
                incr level
                if {[strap $net [expr {$px - 0.3}] [expr {$sy - 0.3}] $t1 [expr {$sy + 0.3}]]} break
            }
            gm::rect m3 [expr {$px - 0.3}] [expr {$oy + $xend - 0.3}] [expr {$px + 0.3}] [expr {$sy + 0.3}]
            cut via3 $px $sy 0.32
            gm::rect m4 [expr {$px - 0.3}] [expr {$sy - 0.3}] $t1 [expr {$sy + 0.3}]
            cut via3 [expr {($t0 + $t1) / 2.0}] $sy 0.32
            lappend reach($net) [expr {$sy - 0.3}] [expr {$sy + 0.3}]
        }

        # the rail facing the trunks joins the vss trunk near both ends
        lassign [trunk_edges vss] t0 t1
        set done 0
        foreach start [list [expr {$oy + $x2 - 1.6}] [expr {$oy + $x1 + 1.6}]] step {-1.0 1.0} {
            for {set ry $start} {abs($ry - $start) < 30.0} {set ry [expr {$ry + $step}]} {
                if {[strap vss [expr {$caps_right - 1.0}] [expr {$ry - 1.6}] $t1 [expr {$ry + 1.6}]]} {
                    gm::rect m4 [expr {$caps_right - 1.0}] [expr {$ry - 1.6}] $t1 [expr {$ry + 1.6}]
                    cuts via3 0.32 $t0 [expr {$ry - 1.6}] $t1 [expr {$ry + 1.6}]
                    lappend reach(vss) [expr {$ry - 1.6}] [expr {$ry + 1.6}]
                    incr done
                    break
                }
            }
        }
        if {$done < 2} {puts "NO VSS $name"}
    }

    # trunks
    foreach net $trunks {
        lassign [trunk_edges $net] x0 x1
        set ya [tcl::mathfunc::min {*}$reach($net)]
        set yb [tcl::mathfunc::max {*}$reach($net)]
        gm::rect m3 $x0 $ya $x1 [expr {$yb + 1.5}]
        lappend labels [list $net m3 [expr {($x0 + $x1) / 2.0}] [expr {$yb + 1.0}]]
    }

    # ports
    foreach l $labels {
        lassign $l net layer x y
        box values [expr {round($x * 200)}] [expr {round($y * 200)}] [expr {round($x * 200)}] [expr {round($y * 200)}]
        label $net c $layer
        # X is internal to the leaf, so its trunks carry plain labels
        if {$net ni {xp xn}} {port make}
    }

    select top cell
    lassign [lmap v [select bbox] {expr {$v / 200.0}}] x0 y0 x1 y1
    select clear
    puts [format "SIZE etalif_gyr2 %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
              [expr {($x1 - $x0) * ($y1 - $y0)}]]
    save etalif_gyr2
    gds write etalif_gyr2.gds
}

# RUN

snap internal
if {[catch gyr::build err]} {
    puts "ERROR $err"
    puts $::errorInfo
    quit -noprompt
}
quit -noprompt

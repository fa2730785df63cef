# Furrow-Spread vco: regulator, decap, force select and the five ring stages with their bands.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl

# Shared drawing procedures for the vco layout script. Units are um on the kit's 5 nm grid.
# Layers: metal1 inside devices, metal2 horizontal, metal3 vertical, metal4 MIM top plates and long feeds,
# metal5 over MIM arrays. Contacts: viali (li-m1), m2contact (via1), m3contact (via2), via3, via4.

# a length in um rounded to the 5 nm grid, with Magic's unit suffix
proc u {x} { return [format %.3fum [expr {round($x * 200.0) / 200.0}]] }

# paint a rectangle given by its corners
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# a wire of width w from (x1,y1) to (x2,y2), horizontal or vertical, with square ends extended by w/2
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

# a stacked via centred at (x,y) from metal a to metal b (1..5): each cut drawn as its contact type,
# with landing pads on metal3 and metal4 at their minimum area (0.24 um2) and on metal5 round via4
proc via {a b x y} {
    set types {1 m2contact 2 m3contact 3 via3 4 via4}
    set sizes {1 0.32 2 0.40 3 0.40 4 1.30}
    set pads {3 0.50 4 0.50 5 1.60}
    for {set m $a} {$m <= $b} {incr m} {
        if {[dict exists $pads $m]} {
            set s [expr {[dict get $pads $m] / 2.0}]
            rect metal$m [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
        }
    }
    for {set m $a} {$m < $b} {incr m} {
        set s [expr {[dict get $sizes $m] / 2.0}]
        rect [dict get $types $m] [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
    }
}

# place a kit device from Magic's sky130 generator with its own origin (the device's centre) at (cx, cy)
proc device {name type cx cy args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box [u $cx] [u $cy] [u $cx] [u $cy]
    getcell $def child 0 0 parent [u $cx] [u $cy]
    identify $name
    select clear
}

# a port label on metal in the current cell, over the rectangle given
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# ring stages

# Ring stage tiles (vco_stage, vco_stage1) and a test row; both tiles draw the node y identically
set ring(width) 22.4
set ring(height) 35.5

# rail centres and widths
set ring(vreg) {34.95 1.0}
set ring(vss) {25.7 1.0}
set ring(b0) {0.45 0.4}
set ring(b1) {1.15 0.4}
set ring(b2) {1.85 0.4}
set ring(b3) {2.55 0.4}

# inverter row: fet centres share one height, the y corridor runs down at x = corridor
set ring(row) 31.8
set ring(corridor) 7.15
set ring(pfet) 4.095
set ring(nfet_left) 7.89
set ring(a) 9.39

# band bank: plate tops aligned under the y bus, which runs over the vss rail
set ring(bus) 25.35
set ring(switch) 5.0

# source/drain strip x positions of a generated fet, left to right
proc ring_strips {cx nf pitch} {
    set xs {}
    if {$nf == 1} {
        set half [expr {$pitch == 0.48 ? 0.22 : 0.32}]
        return [list [expr {$cx - $half}] [expr {$cx + $half}]]
    }
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - $nf / 2.0) * $pitch}] }
    return $xs
}

# even strips (sources) or odd strips (drains)
proc ring_pick {xs parity} {
    set out {}
    for {set i $parity} {$i < [llength $xs]} {incr i 2} { lappend out [lindex $xs $i] }
    return $out
}

# gate pad x positions of a minimum-length fet: odd fingers on top, even fingers below
proc ring_pads {cx nf side} {
    set out {}
    for {set k [expr {$side eq "top" ? 1 : 0}]} {$k < $nf} {incr k 2} {
        lappend out [expr {$cx + ($k - ($nf - 1) / 2.0) * 0.48}]
    }
    return $out
}

# Pins are collected while drawing and made ports at the end, in the order of the cell's subcircuit.
proc ring_pin {name layer x1 y1 x2 y2} {
    global ring
    lappend ring(pins) $name [list $layer $x1 $y1 $x2 $y2]
}

proc ring_ports {order} {
    global ring
    foreach name $order {
        foreach {pin_name shape} $ring(pins) {
            if {$pin_name eq $name} { pin $name {*}$shape }
        }
    }
    set ring(pins) {}
}

# a full-width rail with a pin at each edge
proc ring_rail {name layer} {
    global ring
    lassign $ring($name) yc w
    set y1 [expr {$yc - $w / 2.0}]
    set y2 [expr {$yc + $w / 2.0}]
    rect $layer 0 $y1 $ring(width) $y2
    ring_pin $name $layer 0 $y1 0.5 $y2
    ring_pin $name $layer [expr {$ring(width) - 0.5}] $y1 $ring(width) $y2
}

# a metal3 pin at the top edge fed by a vertical metal3 wire from height y0
proc ring_top_pin {name x y0} {
    global ring
    wire metal3 0.3 $x $y0 $x [expr {$ring(height) - 0.15}]
    ring_pin $name metal3 [expr {$x - 0.15}] [expr {$ring(height) - 0.5}] [expr {$x + 0.15}] $ring(height)
}

proc ring_frame {} {
    global ring
    set ring(pins) {}
    foreach name {vreg vss b0 b1 b2 b3} { ring_rail $name metal2 }
}

# one bank switch: source tied to its guard ring, gate down to its band line,
# drain returned at (x, y) of the drain strap for the caller to lift to the plate
proc ring_switch {name cx cy w nf band} {
    global ring
    set half_w [expr {$nf == 1 ? 1.0 : $nf * 0.24 + 0.78}]
    device $name sky130_fd_pr__nfet_01v8 $cx $cy w $w l 0.15 nf $nf viagl 100 viagt 0 viagb 0 viagr 0
    set xs [ring_strips $cx $nf 0.48]
    set sources [ring_pick $xs 0]
    set drains [ring_pick $xs 1]
    set step [expr {$w >= 2 ? 0.5 : 0.25}]

    # source to the ring
    set ring_x [expr {$cx - $half_w + 0.21}]
    set ys [expr {$cy - $step}]
    foreach x [concat $ring_x $sources] { via 1 2 $x $ys }
    wire metal2 0.32 $ring_x $ys [lindex $sources end] $ys
    rect metal1 [expr {$ring_x - 0.115}] $cy [expr {$ring_x + 0.115}] [expr {$ring(switch) + 1.9}]

    # drain strap
    set yd [expr {$cy + $step}]
    foreach x $drains { via 1 2 $x $yd }
    if {[llength $drains] > 1} { wire metal2 0.32 [lindex $drains 0] $yd [lindex $drains end] $yd }

    # gate: join the two pad rows round the right side, then down to the band line
    set pad [expr {$w / 2.0 + 0.16}]
    if {$nf == 1} {
        set gx $cx
        rect metal1 [expr {$cx - 0.145}] [expr {$cy + $pad}] [expr {$cx + 0.145}] [expr {$cy + $pad + 0.29}]
    } else {
        set loop [expr {[lindex $xs end] + 0.31}]
        set top [ring_pads $cx $nf top]
        set bottom [ring_pads $cx $nf bottom]
        rect metal1 [expr {[lindex $top 0] - 0.145}] [expr {$cy + $pad}] [expr {$loop + 0.23}] [expr {$cy + $pad + 0.23}]
        rect metal1 [expr {[lindex $bottom 0] - 0.145}] [expr {$cy - $pad - 0.23}] [expr {$loop + 0.23}] [expr {$cy - $pad}]
        rect metal1 $loop [expr {$cy - $pad - 0.23}] [expr {$loop + 0.23}] [expr {$cy + $pad + 0.23}]
        set gx [lindex $bottom 0]
    }
    set yb [lindex $ring($band) 0]
    rect metal1 [expr {$gx - 0.13}] $yb [expr {$gx + 0.13}] [expr {$cy - $pad - 0.1}]
    via 1 2 $gx $yb
    return [list [expr {[llength $drains] > 1 ? $cx : [lindex $drains 0]}] $yd]
}

# band bank on y: four MIM strips with their top plates on a metal4 bus, bottom plates switched to vss
proc ring_bank {} {
    global ring
    set top 24.44

    # capacitors, plate tops at one height
    device xc3 sky130_fd_pr__cap_mim_m3_1 4.83 [expr {$top - 8.62}] w 6.6 l 16.84
    device xc2 sky130_fd_pr__cap_mim_m3_1 12.84 [expr {$top - 8.39}] w 3.3 l 16.38
    device xc0 sky130_fd_pr__cap_mim_m3_1 19.2 [expr {$top - 2.18}] w 3.3 l 3.96
    device xc1 sky130_fd_pr__cap_mim_m3_1 19.2 [expr {$top - 4.36 - 1.2 - 4.25}] w 3.3 l 8.1

    # top plates to the bus
    set bus $ring(bus)
    wire metal4 0.3 6.9 $bus 17.17 $bus
    foreach x {6.9 10.81 17.17} { wire metal4 0.3 $x 23.9 $x $bus }
    wire metal4 0.3 17.17 18.3 17.17 20.6

    # switches
    lassign [ring_switch xs3 4.83 $ring(switch) 2 4 b3] x3 y3
    lassign [ring_switch xs2 12.84 $ring(switch) 2 2 b2] x2 y2
    lassign [ring_switch xs1 17.8 $ring(switch) 2 1 b1] x1 y1
    lassign [ring_switch xs0 20.6 [expr {$ring(switch) + 0.5}] 1 1 b0] x0 y0

    # bottom plates: metal3 tongues down to the drains, xc0 by metal2 under xc1
    foreach {x y plate} [list $x3 $y3 7.2 $x2 $y2 7.66 $x1 $y1 10.38] {
        via 2 3 $x $y
        wire metal3 0.3 $x $y $x [expr {$plate + 0.2}]
    }
    via 1 2 $x0 $y0
    wire metal2 0.3 $x0 $y0 $x0 [expr {$top - 2.18}]
    via 2 3 $x0 [expr {$top - 2.18}]

    # switch rings to vss: metal1 along the ring tops, metal2 strap up to the rail
    set yv [expr {$ring(switch) + 1.785}]
    rect metal1 3.185 [expr {$yv - 0.115}] 20.025 [expr {$yv + 0.115}]
    wire metal2 0.6 9.66 $yv 9.66 [lindex $ring(vss) 0]
    via 1 2 9.66 $yv
}

# pull-up of the inverter row with the y drain strap, the y corridor and its pin
proc ring_pullup {name} {
    global ring
    set cy $ring(row)
    set cx $ring(pfet)
    device $name sky130_fd_pr__pfet_01v8_lvt $cx $cy w 3.75 l 0.35 nf 8 viagt 100 viagb 100 viagl 0 viagr 0
    set xs [ring_strips $cx 8 0.64]

    # sources up to vreg, ring on vreg
    set yr [lindex $ring(vreg) 0]
    foreach x [ring_pick $xs 0] {
        via 1 2 $x [expr {$cy + 1.2}]
        wire metal2 0.32 $x [expr {$cy + 1.2}] $x $yr
        via 1 2 $x [expr {$cy + 2.705}]
    }

    # unused bottom gate pads up to the metal1 minimum area
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$cx + ($k - 3.5) * 0.64}]
        rect metal1 [expr {$x - 0.155}] [expr {$cy - 2.35}] [expr {$x + 0.155}] [expr {$cy - 2.08}]
    }

    # drains to the corridor
    set drains [ring_pick $xs 1]
    foreach x $drains { via 1 2 $x [expr {$cy - 1.2}] }
    wire metal2 0.32 [lindex $drains 0] [expr {$cy - 1.2}] $ring(corridor) [expr {$cy - 1.2}]

    # y corridor: metal2 up to the pull-down drain strap, metal3 up to the pin, metal4 down to the bank
    set x $ring(corridor)
    wire metal2 0.32 $x [expr {$cy - 1.2}] $x [expr {$cy + 1.2}]
    via 2 4 $x [expr {$cy - 1.2}]
    ring_top_pin y $x [expr {$cy - 1.2}]
    wire metal4 0.3 $x [expr {$cy - 1.2}] $x $ring(bus)

    # gate bar over the top pads, carried on across the pull-down by the caller
    return [expr {$cx - 2.24 - 0.155}]
}

# pull-down drains on the y strap, gate bar from the pull-up, bottom pads looped round the right side
proc ring_pulldown {name type cx nf gate_left args} {
    global ring
    set cy $ring(row)
    device $name $type $cx $cy w 3.75 l 0.15 nf $nf {*}$args
    set xs [ring_strips $cx $nf 0.48]
    set drains [ring_pick $xs 1]
    foreach x $drains { via 1 2 $x [expr {$cy + 1.2}] }
    wire metal2 0.32 $ring(corridor) [expr {$cy + 1.2}] [lindex $drains end] [expr {$cy + 1.2}]

    set loop [expr {[lindex $xs end] + 0.31}]
    set bottom [ring_pads $cx $nf bottom]
    rect metal1 $gate_left [expr {$cy + 2.035}] [expr {$loop + 0.23}] [expr {$cy + 2.31}]
    rect metal1 [expr {[lindex $bottom 0] - 0.145}] [expr {$cy - 2.265}] [expr {$loop + 0.23}] [expr {$cy - 2.035}]
    rect metal1 $loop [expr {$cy - 2.265}] [expr {$loop + 0.23}] [expr {$cy + 2.31}]
    via 1 3 $ring(a) [expr {$cy + 2.2}]
    ring_top_pin a $ring(a) [expr {$cy + 2.2}]
    return [ring_pick $xs 0]
}

proc ring_stage {} {
    global ring
    load vco_stage
    ring_frame
    ring_bank
    set gate_left [ring_pullup xp]

    # pull-down sources and ring straight down to vss
    set cx [expr {$ring(nfet_left) + 1.74}]
    set sources [ring_pulldown xn sky130_fd_pr__nfet_01v8_lvt $cx 4 $gate_left viagb 100 viagt 0 viagl 0 viagr 0]
    set cy $ring(row)
    foreach x $sources {
        via 1 2 $x [expr {$cy - 1.2}]
        wire metal2 0.32 $x [expr {$cy - 1.2}] $x [lindex $ring(vss) 0]
        via 1 2 $x [expr {$cy - 2.66}]
    }
    ring_ports {vreg vss a y b0 b1 b2 b3}
}

proc ring_stage1 {} {
    global ring
    load vco_stage1
    ring_frame
    ring_bank
    set gate_left [ring_pullup xp1]
    set cy $ring(row)

    # pull-down on st
    set cx [expr {$ring(nfet_left) + 2.22}]
    set sources [ring_pulldown xn1 sky130_fd_pr__nfet_01v8_lvt $cx 6 $gate_left viagb 100 viagt 0 viagl 0 viagr 0]

    # pull-down ring to the vss rail
    set gx [expr {$cx - 1.7}]
    via 1 2 $gx [expr {$cy - 2.66}]
    wire metal2 0.32 $gx [expr {$cy - 2.66}] $gx [lindex $ring(vss) 0]

    # enable device, ring on the vss rail
    set ex [expr {$cx + 4.06}]
    set ey [expr {$cy - 1.565}]
    device xne sky130_fd_pr__nfet_01v8 $ex $ey w 7.5 l 0.15 nf 4 viagb 100 viagt 0 viagl 0 viagr 0
    set xs [ring_strips $ex 4 0.48]
    foreach x $sources { via 1 2 $x [expr {$cy - 1.2}] }
    foreach x [ring_pick $xs 1] { via 1 2 $x [expr {$cy - 1.2}] }
    wire metal2 0.32 [lindex $sources 0] [expr {$cy - 1.2}] [lindex $xs 3] [expr {$cy - 1.2}]
    foreach x [ring_pick $xs 0] {
        via 1 2 $x [expr {$ey - 3.235}]
        wire metal2 0.32 $x [expr {$ey - 3.235}] $x [lindex $ring(vss) 0]
        via 1 2 $x [expr {$ey - 4.535}]
    }

    # hold device on y, its ring and source on the pull-up's ring
    set px [expr {$ring(corridor) - 0.32}]
    set py [expr {$cy - 4.275}]
    device xpe sky130_fd_pr__pfet_01v8_lvt $px $py w 0.42 l 0.35 nf 1 viagl 100 viagt 0 viagb 0 viagr 0
    via 1 4 $ring(corridor) $py
    rect metal1 [expr {$px - 0.93}] [expr {$py - 0.125}] [expr {$px - 0.3}] [expr {$py + 0.125}]
    rect metal1 [expr {$px - 1.005}] $py [expr {$px - 0.775}] [expr {$cy - 2.7}]
    rect metal1 [expr {$px - 0.145}] [expr {$py + 0.415}] [expr {$px + 0.145}] [expr {$py + 0.705}]

    # enable: hold gate and the enable device's bottom pads on one metal1 line, top pads looped round the right
    set loop [expr {[lindex $xs end] + 0.31}]
    set top [ring_pads $ex 4 top]
    set bottom [ring_pads $ex 4 bottom]
    rect metal1 [expr {$px - 0.14}] [expr {$ey - 4.14}] [expr {$loop + 0.23}] [expr {$ey - 3.91}]
    rect metal1 [expr {$px - 0.14}] [expr {$ey - 4.0}] [expr {$px + 0.14}] [expr {$py - 0.5}]
    rect metal1 [expr {[lindex $top 0] - 0.145}] [expr {$ey + 3.91}] [expr {$loop + 0.23}] [expr {$ey + 4.14}]
    rect metal1 $loop [expr {$ey - 4.14}] [expr {$loop + 0.23}] [expr {$ey + 4.14}]
    set en_x [expr {$loop + 0.115}]
    set ring(en) $en_x
    via 1 3 $en_x [expr {$cy - 0.8}]
    ring_top_pin en $en_x [expr {$cy - 0.8}]
    ring_ports {vreg vss a y en b0 b1 b2 b3}
}

# test row: stage 1, a stage, its mirror image and a stage again, abutted

# regulator

# Ring supply regulator, origin at the lower left

set vco_reg_width 64.0
set vco_reg_height 43.0

# source or drain strip x of finger boundary i of a device centred at cx
proc vco_reg_strip_x {cx nf pitch i} { return [expr {$cx + ($i - $nf / 2.0) * $pitch}] }

# a via1 column on a 0.23 um metal1 strip, y1..y2
proc vco_reg_strip_via {x y1 y2} { rect m2contact [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2 }

# an array of stacked cuts from metal2 up to metal4 over a rectangle
proc vco_reg_via_block {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect m3contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc vco_reg_rails {} {
    global vco_reg_width vco_reg_height
    set top $vco_reg_height
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $vco_reg_width 1.5
        rect $layer 0 40.5 $vco_reg_width $top
    }
    rect m2contact 0.3 0.45 [expr {$vco_reg_width - 0.3}] 1.05
    rect m2contact 0.3 41.0 [expr {$vco_reg_width - 0.3}] [expr {$top - 0.5}]
}

# pass device xm6 under the vdd rail; the drain bus sits in the upper half, away from the ng strap
proc vco_reg_pass {} {
    set cx 18.635
    set cy 37.46
    device xm6 sky130_fd_pr__pfet_01v8_lvt $cx $cy w 5 l 0.35 nf 40 topc 0 viagt 100
    for {set i 0} {$i <= 40} {incr i} {
        set x [vco_reg_strip_x $cx 40 0.64 $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] 40.0 [expr {$x + 0.115}] 40.6
        } else {
            vco_reg_strip_via $x 37.7 39.5
        }
    }
    rect metal2 0.3 37.6 [expr {$cx + 12.4}] 39.6
    vco_reg_via_block 0.3 37.6 3.7 39.6

    # ng gate strap along the bottom pads, out to xrz
    rect metal1 [expr {$cx - 12.635}] 34.535 34.295 34.935
}

# Miller capacitor and zero resistor
proc vco_reg_compensation {} {
    device xcc sky130_fd_pr__cap_mim_m3_1 18.5 20.625 w 24.85 l 24.85
    rect metal4 3.5 9.0 6.0 32.0

    device xrz sky130_fd_pr__res_high_po_0p69 34.0 31.1 l 5 viagr 100
    via 1 2 34.0 34.735
    wire metal2 0.4 34.0 34.735 39.1 34.735

    # cz from the bottom plate strip to the lower head of xrz; the metal3 pad stays 1.4 um off the plate
    via 1 4 34.0 27.3
    rect metal4 31.355 27.0 34.25 27.6

    # xrz body to the xm2 guard ring
    rect metal1 34.9 28.0 35.95 28.3
}

# error amplifier: xm1/xm2 pair under the xm3/xm4 mirror, each pair side by side
proc vco_reg_amplifier {} {
    global vco_reg_width
    set c2 39.1
    set c1 46.42
    set cyn 24.6
    set cyp 35.96
    device xm2 sky130_fd_pr__nfet_01v8 $c2 $cyn w 10 l 1 nf 4 topc 0 viagl 100 viagr 100
    device xm1 sky130_fd_pr__nfet_01v8 $c1 $cyn w 10 l 1 nf 4 topc 0 viagl 100 viagr 100
    device xm4 sky130_fd_pr__pfet_01v8_lvt $c2 $cyp w 8 l 1 nf 2 topc 0 viagt 100
    device xm3 sky130_fd_pr__pfet_01v8_lvt $c1 $cyp w 8 l 1 nf 2 topc 0 viagt 100

    # tail on sources, nd and ng on drains
    foreach cx [list $c2 $c1] {
        for {set i 0} {$i <= 4} {incr i} {
            set x [vco_reg_strip_x $cx 4 1.29 $i]
            if {$i % 2 == 0} { vco_reg_strip_via $x 20.1 22.9 } else { vco_reg_strip_via $x 26.1 28.9 }
        }
        rect metal2 [expr {$cx - 1.5}] 26.0 [expr {$cx + 1.5}] 29.0
        rect metal1 [expr {$cx - 2.415}] 19.365 [expr {$cx + 2.415}] 19.595
    }
    rect metal2 [expr {$c2 - 2.8}] 20.0 [expr {$c1 + 2.8}] 23.0

    # guard rings of the pair joined, then to the vss spine
    rect metal1 42.2 23.85 43.3 24.15

    # mirror sources up to the vdd rail, gates strapped, xm3 diode
    foreach cx [list $c2 $c1] {
        foreach i {0 2} {
            set x [vco_reg_strip_x $cx 2 1.29 $i]
            rect metal1 [expr {$x - 0.115}] 40.0 [expr {$x + 0.115}] 40.6
        }
    }
    rect metal1 [expr {$c2 - 1.125}] 31.5 [expr {$c1 + 1.125}] 31.935
    rect metal1 [expr {$c1 - 0.115}] 31.9 [expr {$c1 + 0.115}] 32.2

    # ng: xm2 drains up to xm4 drain and the strap from xrz
    via 1 3 $c2 34.735
    via 2 3 $c2 27.5
    wire metal3 0.4 $c2 27.5 $c2 34.735

    # nd: xm1 drains up to the mirror gate strap
    via 1 3 $c1 31.7
    via 2 3 $c1 27.5
    wire metal3 0.4 $c1 27.5 $c1 31.7

    # inputs to the right edge
    via 1 2 $c1 19.3
    wire metal2 0.4 $c1 19.3 [expr {$vco_reg_width - 0.2}] 19.3
    via 1 2 $c2 19.3
    wire metal2 0.4 $c2 19.3 $c2 18.3
    wire metal2 0.4 $c2 18.3 [expr {$vco_reg_width - 0.2}] 18.3
}

# tail source and the ib_reg diode
proc vco_reg_bias {} {
    global vco_reg_width
    set ct 42.76
    set cb 48.05
    set cy 15.5
    device xmt sky130_fd_pr__nfet_01v8 $ct $cy w 2 l 1 nf 4 topc 0 viagt 100
    device xmb sky130_fd_pr__nfet_01v8 $cb $cy w 2 l 1 nf 1 topc 0 viagt 100

    for {set i 0} {$i <= 4} {incr i} {
        set x [vco_reg_strip_x $ct 4 1.29 $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] 16.6 [expr {$x + 0.115}] 17.1
        } else {
            vco_reg_strip_via $x 14.75 16.55
        }
    }
    rect metal2 41.2 14.7 44.3 16.6
    via 2 3 $ct 15.65
    via 2 3 $ct 21.5
    wire metal3 0.4 $ct 15.65 $ct 21.5

    # xmb: source up to its ring, drain down to the gate strap
    set xs [expr {$cb - 0.645}]
    set xd [expr {$cb + 0.645}]
    rect metal1 [expr {$xs - 0.115}] 16.6 [expr {$xs + 0.115}] 17.1
    rect metal1 [expr {$xd - 0.115}] 14.4 [expr {$xd + 0.115}] 14.7
    rect metal1 40.345 14.265 50.65 14.495
    rect metal1 45.8 17.015 46.95 17.245

    # ib_reg to the pin and down to the sink mirrors
    via 1 3 50.49 14.3
    wire metal2 0.4 50.49 14.3 [expr {$vco_reg_width - 0.2}] 14.3
    wire metal3 0.4 50.49 6.1 50.49 14.3
}

# minimum load, stopped-ring switch and sink along the vss rail
proc vco_reg_sinks {} {
    set cl 15.5
    set cw 27.6
    set cs 46.62
    set cy 3.9
    device xmbl sky130_fd_pr__nfet_01v8 $cl $cy w 4 l 1 nf 15 botc 0 viagb 100
    device xmsw sky130_fd_pr__nfet_01v8 $cw 4.6 w 5 l 0.15 nf 2 viagb 100
    device xms sky130_fd_pr__nfet_01v8 $cs $cy w 4 l 1 nf 25 botc 0 viagb 100

    # sources down to the rail, drains to metal2
    foreach {cx nf via_top} [list $cl 15 4.1 $cs 25 5.4] {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [vco_reg_strip_x $cx $nf 1.29 $i]
            if {$i % 2 == 0} {
                rect metal1 [expr {$x - 0.115}] 1.2 [expr {$x + 0.115}] 1.8
            } else {
                vco_reg_strip_via $x 2.4 $via_top
            }
        }
        set x1 [expr {[vco_reg_strip_x $cx $nf 1.29 0] + 0.165}]
        set x2 [expr {[vco_reg_strip_x $cx $nf 1.29 $nf] - 0.165}]
        rect metal1 $x1 5.905 $x2 6.135
    }

    # vreg from xmbl and the switch drain to the strip
    rect metal2 0.3 2.2 [expr {$cw + 0.16}] 4.2
    vco_reg_via_block 0.3 2.2 3.7 4.2
    vco_reg_strip_via $cw 2.4 4.0

    # sink from xms to the switch sources
    rect metal2 [expr {$cw - 0.64}] 4.7 [expr {$cs + 16.2}] 5.5
    rect metal2 [expr {$cs - 16.2}] 2.3 [expr {$cs + 16.2}] 5.5
    vco_reg_strip_via [expr {$cw - 0.48}] 4.8 5.4
    vco_reg_strip_via [expr {$cw + 0.48}] 4.8 5.4

    # switch gate pads joined round the right side
    rect metal1 27.215 1.71 29.215 1.94
    rect metal1 28.985 1.71 29.215 7.49
    rect metal1 27.695 7.26 29.215 7.49

    # ib_reg across the switch
    via 1 2 24.85 6.1
    via 1 2 31.14 6.1
    wire metal2 0.4 24.85 6.1 31.14 6.1
    via 1 3 50.49 6.1
}

# enable inverter under the vdd rail, enb down the right side to the switch
proc vco_reg_enable {} {
    global vco_reg_width
    set cx 53.0
    device xmip sky130_fd_pr__pfet_01v8 $cx 39.54 w 0.84 l 0.15 topc 0 viagt 100
    device xmi sky130_fd_pr__nfet_01v8 $cx 36.4 w 0.42 l 0.15 botc 0 viagb 100

    rect metal1 [expr {$cx - 0.335}] 40.0 [expr {$cx - 0.105}] 40.6
    rect metal1 [expr {$cx - 0.335}] 35.6 [expr {$cx - 0.105}] 36.1

    # gates straight between the pads, drains joined round the right
    rect metal1 [expr {$cx - 0.145}] 36.615 [expr {$cx + 0.145}] 39.095
    rect metal1 [expr {$cx + 0.105}] 39.5 54.1 39.8
    rect metal1 53.87 36.1 54.1 39.8
    rect metal1 [expr {$cx + 0.105}] 36.1 54.1 36.4

    via 1 2 $cx 38.0
    wire metal2 0.4 $cx 38.0 [expr {$vco_reg_width - 0.2}] 38.0

    via 1 2 53.985 37.2
    wire metal2 0.4 53.985 37.2 61.0 37.2
    via 2 3 61.0 37.2
    wire metal3 0.4 61.0 7.3 61.0 37.2
    via 2 3 61.0 7.3
    wire metal2 0.4 29.1 7.3 61.0 7.3
    via 1 2 29.1 7.3
}

# vss spine on metal3 for the bias devices, the inverter and the pair's rings
proc vco_reg_vss {} {
    via 2 3 58.0 0.75
    wire metal3 0.5 58.0 0.75 58.0 35.56
    rect metal1 53.7 35.445 58.2 35.675
    via 1 3 58.0 35.56

    via 1 2 49.0 17.13
    wire metal2 0.4 49.0 17.13 58.0 17.13
    via 2 3 58.0 17.13

    via 1 2 49.57 24.0
    wire metal2 0.4 49.57 24.0 58.0 24.0
    via 2 3 58.0 24.0
}

proc vco_reg_pins {} {
    global vco_reg_width vco_reg_height
    set w $vco_reg_width
    # rail labels on the outer strip clear of the via1 row, which Magic would otherwise clip them to
    pin vdd metal2 0 [expr {$vco_reg_height - 0.5}] $w $vco_reg_height
    pin vss metal2 0 0 $w 0.45
    pin ib_reg metal2 [expr {$w - 1}] 14.1 $w 14.5
    pin vfb metal2 [expr {$w - 1}] 19.1 $w 19.5
    pin vsel metal2 [expr {$w - 1}] 18.1 $w 18.5
    pin vreg metal4 0 0 4 $vco_reg_height
    pin en metal2 [expr {$w - 1}] 37.8 $w 38.2
}

proc vco_reg {} {
    vco_reg_rails
    vco_reg_pass
    vco_reg_compensation
    vco_reg_amplifier
    vco_reg_bias
    vco_reg_sinks
    vco_reg_enable
    vco_reg_vss
    vco_reg_pins
}

# force select and decap

# Force select, lower left corner at (x0, y0). Each column holds an nfet under its pfet. The select
# lines run on metal2 below and above the rows, and the analog nets on metal2 between them.
proc vco_force {x0 y0} {
    set pitch 2.4
    set xr [expr {$x0 + 8 * $pitch}]
    set yn [expr {$y0 + 3.5}]
    set yp [expr {$yn + 3.56}]
    set ytop [expr {$yp + 3.94}]
    set vss_y [expr {$y0 + 0.5}]
    set vdd_y [expr {$ytop - 0.5}]

    # metal2 tracks
    set track [dict create \
        below.f0b [expr {$yn - 0.70}] below.f0 [expr {$yn - 1.18}] \
        below.f1b [expr {$yn - 1.66}] below.f1 [expr {$yn - 2.14}] \
        above.f0 [expr {$yp + 1.14}] above.f0b [expr {$yp + 1.62}] \
        above.f1 [expr {$yp + 2.10}] above.f1b [expr {$yp + 2.58}] \
        mid.vctrl [expr {$yn + 1.25}] mid.low [expr {$yn + 1.25}] mid.vsel [expr {$yn + 1.25}] \
        mid.high [expr {$yn + 1.25}] mid.vhi [expr {$yn + 1.25}] \
        mid.vlo [expr {$yn + 2.0}] mid.vmid [expr {$yn + 2.0}]]
    set taps [dict create]

    # rails and nwell
    pin vss metal2 $x0 $y0 $xr [expr {$y0 + 1.0}]
    pin vdd metal2 $x0 [expr {$ytop - 1.0}] $xr $ytop
    rect nwell $x0 [expr {$yp - 1.92}] $xr [expr {$yp + 1.92}]

    # select inverters
    foreach {col nname pname in out} {0 xf0n xf0p f0 f0b 7 xf1n xf1p f1 f1b} {
        set c [expr {$x0 + ($col + 0.5) * $pitch}]
        set ny [expr {$yn + 0.135}]
        set py [expr {$yp - 0.405}]
        device $nname sky130_fd_pr__nfet_01v8 $c $ny w 0.42 l 0.15 nf 1 viagl 100
        device $pname sky130_fd_pr__pfet_01v8 $c $py w 0.84 l 0.15 nf 1 viagl 100

        rect metal1 [expr {$c - 0.905}] [expr {$ny - 0.1}] [expr {$c - 0.105}] [expr {$ny + 0.1}]
        rect metal1 [expr {$c - 0.905}] [expr {$py - 0.1}] [expr {$c - 0.105}] [expr {$py + 0.1}]
        rect metal1 [expr {$c - 0.905}] [expr {$vss_y - 0.16}] [expr {$c - 0.675}] [expr {$ny - 0.9}]
        rect metal1 [expr {$c - 0.905}] [expr {$py + 1.1}] [expr {$c - 0.675}] [expr {$vdd_y + 0.16}]
        via 1 2 [expr {$c - 0.79}] $vss_y
        via 1 2 [expr {$c - 0.79}] $vdd_y

        # output strap beside the gate, clear of the gate pads
        rect metal1 [expr {$c + 0.105}] [expr {$ny - 0.21}] [expr {$c + 0.69}] [expr {$ny + 0.21}]
        rect metal1 [expr {$c + 0.105}] [expr {$py - 0.42}] [expr {$c + 0.69}] [expr {$py + 0.42}]
        rect metal1 [expr {$c + 0.45}] [expr {[dict get $track below.$out] - 0.16}] \
            [expr {$c + 0.69}] [expr {[dict get $track above.$out] + 0.16}]
        dict lappend taps below.$out [expr {$c + 0.57}]
        dict lappend taps above.$out [expr {$c + 0.57}]

        rect metal1 [expr {$c - 0.145}] [expr {[dict get $track below.$in] - 0.16}] [expr {$c + 0.145}] [expr {$ny - 0.37}]
        rect metal1 [expr {$c - 0.145}] [expr {$ny + 0.37}] [expr {$c + 0.145}] [expr {$py - 0.625}]
        rect metal1 [expr {$c - 0.145}] [expr {$py + 0.625}] [expr {$c + 0.145}] [expr {[dict get $track above.$in] + 0.16}]
        dict lappend taps below.$in $c
        dict lappend taps above.$in $c
    }

    # transmission gates: column, name, left and right strap nets, nfet and pfet gate nets
    foreach {col name left right ngate pgate} {
        1 xt0 vctrl low f0b f0
        2 xt1 low vlo f0 f0b
        3 xt4 low vsel f1b f1
        4 xt5 vsel high f1 f1b
        5 xt2 high vmid f0b f0
        6 xt3 high vhi f0 f0b
    } {
        set c [expr {$x0 + ($col + 0.5) * $pitch}]
        device ${name}n sky130_fd_pr__nfet_01v8 $c $yn w 1 l 0.15 nf 1 topc 0 viagl 100 viagr 100
        device ${name}p sky130_fd_pr__pfet_01v8_lvt $c $yp w 2 l 0.35 nf 1 botc 0 viagl 100 viagr 100

        rect metal1 [expr {$c - 0.39}] [expr {$yn - 0.345}] [expr {$c - 0.15}] [expr {$yp + 0.82}]
        rect metal1 [expr {$c + 0.15}] [expr {$yn - 0.345}] [expr {$c + 0.39}] [expr {$yp + 0.82}]
        dict lappend taps mid.$left [expr {$c - 0.27}]
        dict lappend taps mid.$right [expr {$c + 0.27}]

        rect metal1 [expr {$c - 0.145}] [expr {[dict get $track below.$ngate] - 0.16}] [expr {$c + 0.145}] [expr {$yn - 0.505}]
        rect metal1 [expr {$c - 0.155}] [expr {$yp + 1.025}] [expr {$c + 0.155}] [expr {[dict get $track above.$pgate] + 0.16}]
        dict lappend taps below.$ngate $c
        dict lappend taps above.$pgate $c

        foreach side {-1 1} {
            rect metal1 [expr {$c + $side * 0.675}] [expr {$vss_y - 0.16}] [expr {$c + $side * 0.905}] [expr {$yn - 1.0}]
            rect metal1 [expr {$c + $side * 0.775}] [expr {$yp + 1.5}] [expr {$c + $side * 1.005}] [expr {$vdd_y + 0.16}]
            via 1 2 [expr {$c + $side * 0.79}] $vss_y
            via 1 2 [expr {$c + $side * 0.89}] $vdd_y
        }
    }

    # tracks, with the edge pins
    foreach key {below.f0 mid.vctrl mid.vlo} { dict lappend taps $key $x0 }
    foreach key {below.f1 mid.vhi mid.vmid} { dict lappend taps $key $xr }
    dict for {key xs} $taps {
        set y [dict get $track $key]
        rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.1}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.1}]
        foreach x $xs {
            if {$x != $x0 && $x != $xr} { via 1 2 $x $y }
        }
    }
    foreach {name key} {f0 below.f0 vctrl mid.vctrl vlo mid.vlo} {
        set y [dict get $track $key]
        pin $name metal2 $x0 [expr {$y - 0.15}] [expr {$x0 + 0.6}] [expr {$y + 0.15}]
    }
    foreach {name key} {f1 below.f1 vhi mid.vhi vmid mid.vmid} {
        set y [dict get $track $key]
        pin $name metal2 [expr {$xr - 0.6}] [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
    }

    # vsel leaves on metal3 at the top edge, between xt4 and xt5
    set xv [expr {$x0 + 4 * $pitch}]
    set yv [dict get $track mid.vsel]
    via 2 3 $xv $yv
    rect metal3 [expr {$xv - 0.15}] $yv [expr {$xv + 0.15}] $ytop
    pin vsel metal3 [expr {$xv - 0.15}] [expr {$ytop - 0.6}] [expr {$xv + 0.15}] $ytop
}

# Regulator decap, lower left corner at (x0, y0). We merge the bottom plates into one metal3 sheet
# on vss, so the units sit at the capm spacing rather than the 1.2 um bottom plate spacing.
proc vco_decap {x0 y0} {
    set px 30.55
    set py 29.54
    set strip 4.0
    set cx [expr {$x0 + 15.28}]
    set cy [expr {$y0 + $strip + 14.555}]
    set xr [expr {$x0 + 2 * $px + 30.56}]
    set top_plate [expr {$cy + $py + 14.89}]
    set bottom_plate [expr {$cy - 14.555}]

    set unit 1
    foreach row {0 1} {
        foreach col {0 1 2} {
            device xcd$unit sky130_fd_pr__cap_mim_m3_1 [expr {$cx + $col * $px}] [expr {$cy + $row * $py}] w 28.7 l 28.7
            incr unit
        }
    }

    foreach col {0 1 2} {
        set x [expr {$cx + $col * $px}]
        # top plates: bridge across the row gap and up to the vreg strip
        rect metal4 [expr {$x - 14.885}] [expr {$cy + 14.155}] [expr {$x + 13.425}] [expr {$cy + $py - 14.155}]
        rect metal4 [expr {$x - 14.885}] [expr {$cy + $py + 14.155}] [expr {$x + 13.425}] $top_plate
        # bottom plate strap, down to the vss strip
        rect metal4 [expr {$x + 14.78}] $bottom_plate [expr {$x + 15.26}] [expr {$cy + $py + 14.49}]
    }

    # merged bottom plate, with its edge under the vss strip
    rect metal3 $x0 [expr {$cy + 14.55}] $xr [expr {$cy + $py - 14.55}]
    rect metal3 $x0 $y0 $xr [expr {$cy - 14.55}]
    rect via3 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$xr - 0.5}] [expr {$bottom_plate - 0.5}]

    pin vss metal4 $x0 $y0 $xr $bottom_plate
    pin vreg metal4 $x0 $top_plate $xr [expr {$top_plate + $strip}]
}

# top cell

# parts as cells of their own
ring_stage
ring_stage1
load vco_reg
vco_reg
load vco_force
vco_force 0 0
load vco_decap
vco_decap 0 0

load vco

proc place {cell name x y {flip 0}} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
    if {$flip} { upsidedown }
    select clear
}

# ring order s1 s5 s2 s4 s3 along x, so no node runs more than two stage pitches
set width $ring(width)
set height $ring(height)
set order {xs1 xs5 xs2 xs4 xs3}
foreach name $order {
    set slot([string range $name 2 end]) [lsearch $order $name]
}
foreach name $order {
    set x [expr {$slot([string range $name 2 end]) * $width}]
    place [expr {$name eq "xs1" ? "vco_stage1" : "vco_stage"}] $name $x 0
}
proc stage_x {stage pin} {
    global slot ring
    return [expr {$slot($stage) * $ring(width) + $ring($pin)}]
}
set ring(y) $ring(corridor)

# ring nodes: metal3 up from each stage's pins to a metal2 track above the row
set tracks {out 36.4 r3 36.4 r1 37.1 r4 37.8 r2 38.5}
set nodes {r1 {1 2} r2 {2 3} r3 {3 4} r4 {4 5} out {5 1}}
foreach {node stages} $nodes {
    lassign $stages from to
    set track [dict get $tracks $node]
    set x1 [stage_x $from y]
    set x2 [stage_x $to a]
    foreach x [list $x1 $x2] {
        wire metal3 0.3 $x [expr {$height - 0.3}] $x $track
        via 2 3 $x $track
    }
    wire metal2 0.3 $x1 $track $x2 $track
}

# decap upside down over the ring, its vreg strip nearest the stages
set decap_y 42.0
place vco_decap xdecap 0 $decap_y 1
set vreg_strip [list $decap_y [expr {$decap_y + 4.0}]]

# vreg from the strip down to each stage's rail, clear of the node and enable risers
foreach name $order {
    set x0 [expr {$slot([string range $name 2 end]) * $width}]
    foreach dx {2.0 4.5 12.5 19.5} {
        set x [expr {$x0 + $dx}]
        via 2 4 $x [lindex $ring(vreg) 0]
        wire metal4 1.2 $x [lindex $ring(vreg) 0] $x [expr {$decap_y + 1.0}]
    }
}

# regulator right of the decap, its vreg strip joined to the decap's
set reg_x 94.0
set reg_y $decap_y
place vco_reg xreg $reg_x $reg_y
rect metal4 91.0 $decap_y $reg_x [expr {$decap_y + 4.0}]

# force select right of the ring
set force_x 114.0
place vco_force xforce $force_x 0

# vss: a metal4 spine on the left joins the ring's rail and the decap's strip; a metal3 riser on the
# right joins the ring's rail, the force select and the regulator
set vss_y [lindex $ring(vss) 0]
rect metal2 -3.0 [expr {$vss_y - 0.5}] 0 [expr {$vss_y + 0.5}]
rect metal4 -3.0 [expr {$vss_y - 0.5}] -1.0 [expr {$decap_y + 66.985}]
rect metal4 -3.0 [expr {$decap_y + 62.985}] 0 [expr {$decap_y + 66.985}]
foreach dy {-0.25 0.25} { via 2 4 -2.0 [expr {$vss_y + $dy}] }
set riser 113.0
rect metal2 [expr {5 * $width}] [expr {$vss_y - 0.5}] [expr {$riser + 0.3}] [expr {$vss_y + 0.5}]
rect metal2 [expr {$riser - 0.3}] 0 $force_x 1.0
wire metal3 0.6 $riser 0.5 $riser [expr {$reg_y + 0.75}]
foreach y [list 0.5 $vss_y [expr {$reg_y + 0.75}]] { via 2 3 $riser $y }

# vdd: force select to the regulator's rail round the right side
set right [expr {$reg_x + 64.0}]
set vdd_x [expr {$right + 2.0}]
rect metal2 [expr {$force_x + 19.2}] 10.0 [expr {$vdd_x + 0.3}] 11.0
rect metal2 $right [expr {$reg_y + 40.5}] [expr {$vdd_x + 0.3}] [expr {$reg_y + 43.0}]
wire metal3 0.6 $vdd_x 10.5 $vdd_x [expr {$reg_y + 41.75}]
foreach y [list 10.5 [expr {$reg_y + 41.75}]] { via 2 3 $vdd_x $y }

# vsel: force select's top pin to the regulator
set vsel_x [expr {$force_x + 9.6}]
set vsel_track 40.0
set vsel_x2 [expr {$right + 3.5}]
wire metal3 0.3 $vsel_x 10.7 $vsel_x $vsel_track
via 2 3 $vsel_x $vsel_track
wire metal2 0.3 $vsel_x $vsel_track $vsel_x2 $vsel_track
via 2 3 $vsel_x2 $vsel_track
wire metal3 0.3 $vsel_x2 $vsel_track $vsel_x2 [expr {$reg_y + 18.3}]
via 2 3 $vsel_x2 [expr {$reg_y + 18.3}]
wire metal2 0.4 [expr {$right - 0.5}] [expr {$reg_y + 18.3}] $vsel_x2 [expr {$reg_y + 18.3}]

# en: stage 1 to the regulator's stopped-ring sink
set en_x [stage_x 1 en]
set en_track 39.2
set en_x2 [expr {$right + 5.0}]
wire metal3 0.3 $en_x [expr {$height - 0.3}] $en_x $en_track
via 2 3 $en_x $en_track
wire metal2 0.3 $en_x $en_track $en_x2 $en_track
via 2 3 $en_x2 $en_track
wire metal3 0.3 $en_x2 $en_track $en_x2 [expr {$reg_y + 38.0}]
via 2 3 $en_x2 [expr {$reg_y + 38.0}]
wire metal2 0.4 [expr {$right - 0.5}] [expr {$reg_y + 38.0}] $en_x2 [expr {$reg_y + 38.0}]

# out: its track carried to the left edge
set out_track [dict get $tracks out]
wire metal2 0.3 0.15 $out_track [stage_x 1 a] $out_track

# ports, in the schematic's order
set fx $force_x
pin vdd metal2 $right [expr {$reg_y + 40.5}] [expr {$right + 1.0}] [expr {$reg_y + 43.0}]
pin vss metal4 -3.0 60.0 -1.0 62.0
pin vctrl metal2 $fx 4.6 [expr {$fx + 0.6}] 4.9
pin vlo metal2 $fx 5.35 [expr {$fx + 0.6}] 5.65
pin vmid metal2 [expr {$fx + 18.6}] 5.35 [expr {$fx + 19.2}] 5.65
pin vhi metal2 [expr {$fx + 18.6}] 4.6 [expr {$fx + 19.2}] 4.9
pin f0 metal2 $fx 2.17 [expr {$fx + 0.6}] 2.47
pin f1 metal2 [expr {$fx + 18.6}] 1.21 [expr {$fx + 19.2}] 1.51
pin en metal2 [expr {$right - 1.0}] [expr {$reg_y + 37.8}] $right [expr {$reg_y + 38.2}]
foreach name {b0 b1 b2 b3} {
    lassign $ring($name) yc wr
    pin $name metal2 0 [expr {$yc - $wr / 2.0}] 0.5 [expr {$yc + $wr / 2.0}]
}
pin ib_reg metal2 [expr {$right - 1.0}] [expr {$reg_y + 14.1}] $right [expr {$reg_y + 14.5}]
pin vreg metal4 0 $decap_y 4.0 [expr {$decap_y + 4.0}]
pin vfb metal2 [expr {$right - 1.0}] [expr {$reg_y + 19.1}] $right [expr {$reg_y + 19.5}]
pin out metal2 0 [expr {$out_track - 0.15}] 0.5 [expr {$out_track + 0.15}]

select top cell
gds write build/gds/vco.gds
puts "vco.gds written"
quit -noprompt

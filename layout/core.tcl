# device sizes, as in circuits/iq_core.sch and circuits/vga_matrix.sch
set core_nx 2             ;# q1 to q4 at 2.0 mA each
set bypass_size 16        ;# c3 and c4 in um, series resonant near 79 GHz
set bypass_feed 10
set unit_length 262       ;# r_u in um, 133 kohm holds the off units to 0.35 mA
set unit_width 0.5
set switch_width 1.0      ;# holds an off base near 80 mV
set switch_length 0.45

set kit $::env(PDK_ROOT)/ihp-sg13g2
set pcells build/layout/pcells.gds
file mkdir build/layout build/gds

# kit pcells at these sizes
set ::env(KLAYOUT_PATH) $kit/libs.tech/klayout
exec -ignorestderr klayout -zz -r layout/pcells.py -rd core_nx=$core_nx -rd bypass_size=$bypass_size \
    -rd bypass_feed=$bypass_feed -rd unit_length=$unit_length -rd unit_width=$unit_width \
    -rd switch_width=$switch_width -rd switch_length=$switch_length -rd output=$pcells

# read-only cells keep the kit's own layers when written out
gds readonly true
gds read $pcells
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a rectangle given across a mirror: x = centre + side * u
proc part {layer side centre u1 y1 u2 y2} {
    rect $layer [expr {$centre + $side * $u1}] $y1 [expr {$centre + $side * $u2}] $y2
}

# vias from metal level low to metal level high over one rectangle; the metals reach past the cuts,
# since the cuts that Magic writes sit at its minimum enclosure and the kit's deck asks for endcaps
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        set margin [expr {$level == 6 ? 0.45 : 0.1}]
        rect metal$level [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# iq_core
load iq_core -silent

# npn13G2 pcell, local: emitter fingers 1.85 um apart from x = 0, collector bar above, base bar below
set span [expr {1.85 * ($core_nx - 1)}]
set half [expr {$span / 2.0 + 0.925}]
set device_width [expr {6.7 + $span}]
set pitch [expr {$device_width + 1.5}]

# bypass: plus feed on topmetal1 at its left side, minus on metal5 at its right side, tie ring on metal1
set ring [expr {$bypass_size + 11.26}]
set mim_low [expr {-$bypass_size / 2.0}]
set top [expr {$bypass_size / 2.0 + 5.63}]
set route_end [expr {$top - 1.8}]

# q1 and q3 on the left, q2 and q4 mirrored on the right; each bypass outside its cb transistor
foreach {name column side} {q1 1 -1 q2 1 1 q3 3 -1 q4 3 1} {
    set centre [expr {$side * $column * $pitch / 2.0}]
    if {$side < 0} {
        place npn13G2_core [expr {$centre + $span / 2.0}] 0 h
    } else {
        place npn13G2_core [expr {$centre - $span / 2.0}] 0
    }
    set index [string index $name 1]

    # collector up, emitter down, both as wide as the device
    part metal1 $side $centre [expr {-$half}] 1.1 $half $route_end
    pin c$index metal1 $centre [expr {$route_end - 0.5}]
    part metal2 $side $centre -0.6 0 0.6 [expr {-$route_end}]
    pin e$index metal2 $centre [expr {1.0 - $route_end}]

    if {$column == 1} {
        # input stage: base down on the outer end of the base bar
        part metal1 $side $centre [expr {$half - 0.55}] -1.1 [expr {$half + 0.05}] [expr {-$route_end}]
        pin b$index metal1 [expr {$centre + $side * ($half - 0.25)}] [expr {1.0 - $route_end}]
    } else {
        # cb stage: base bar out to a stack onto the bypass's topmetal1 feed
        set edge [expr {$centre + $side * ($device_width / 2.0 + 2.5)}]
        set stack_outer [expr {$edge - $side * 0.3}]
        set stack_inner [expr {$stack_outer - $side * 1.7}]
        part metal1 $side $centre [expr {$half - 0.5}] -1.26 [expr {$device_width / 2.0 + 1.0}] -1.02
        rect metal1 [expr {$centre + $side * ($device_width / 2.0 + 0.2)}] -1.26 $stack_inner -0.2
        rect metal1 $stack_inner -2.0 $stack_outer -0.3
        stack 1 6 $stack_inner -2.0 $stack_outer -0.3
        rect metal6 $stack_inner -2.0 [expr {$edge + $side * 2.0}] -0.3
        pin b$index metal1 [expr {$centre + $side * ($device_width / 2.0 + 0.5)}] -1.14
        if {$side < 0} {
            place rfcmim_bypass [expr {$edge - 5.63}] $mim_low h
        } else {
            place rfcmim_bypass [expr {$edge + 5.63}] $mim_low
        }

        # minus plate onto the tie ring, whose metal1 opens under the feed: close it there
        set outer [expr {$edge + $side * ($ring - 2.0)}]
        set reach [expr {$bypass_feed / 2.0 + 1.0}]
        rect metal1 $outer -$reach [expr {$outer + $side * 1.6}] $reach
        stack 1 5 $outer -3.0 [expr {$outer + $side * 1.6}] 3.0
    }
}

# ground joins both tie rings under the row
set outer [expr {1.5 * $pitch + $device_width / 2.0 + 2.5 + $ring}]
rect metal1 [expr {-$outer + 1.0}] [expr {-$top + 0.03}] [expr {$outer - 1.0}] [expr {-$top + 1.2}]
pin gnd metal1 0 [expr {-$top + 0.6}]

gds write build/gds/iq_core.gds

# vga_matrix
load vga_matrix -silent

# two rows of kit npn13G2 (Nx=1): each unit's x_a device sits above its x_b device, the two rows mirrored
# about a channel that holds the collector buses, so that x_a mirrors x_b and out_p mirrors out_n.
# out_p and out_n change sides once, at the centre, and every p unit has an n unit of its group at the
# mirrored place, so a crossed destination is drawn as the mirror of a straight one.
# groups a and b interleave about the centre unit cd; a shorted dummy ends each row.
set pitch 7.5
set row 9.5
set order {ap1 an2 bp1 bn2 ad1 bd1 cp cd cn bd2 ad2 bp2 bn1 ap2 an1}
set control {ap 0 an 1 ad 2 bp 3 bn 4 bd 5 cp 6 cn 7 cd 8}
set inner [expr {7 * $pitch + 2.0}]
set outer [expr {8.5 * $pitch}]

# metal4 buses: collectors in the channel, vcc in its middle; emitters straight over their row
set bus_width 1.0
set track 3.5
set emitter_bus {x_a 1 x_b -1}

# the outputs' twist: out_p drops on metal3 at x = twist and out_n climbs on metal3 at x = -twist, each
# midway between the centre unit's collector taps and a base strap, and out_n crosses over out_p on metal5;
# the leads are only as wide as their via stacks, because each square micron of them loads the summing node
set twist 1.9
set lead 0.35

# below the x_b row: switch row, ground tap strip, off lines on metal3, then the resistors hanging down
set switch_y [expr {-$row - 6.0}]
set ground_top [expr {$switch_y - 1.0}]
set ground_bottom [expr {$switch_y - 1.7}]
set line_top [expr {$switch_y - 3.0}]
set line_pitch 1.2
set resistor_top [expr {$line_top - 9 * $line_pitch - 2.0}]
set resistor_bottom [expr {$resistor_top - $unit_length - 0.86}]

# y of a point given in the cell's own frame, for the upper row (side 1, flipped) or the lower row (side -1)
proc within {side v} {
    global row
    return [expr {$side * ($row - $v)}]
}

# y of a collector bus at x: out_p faces the x_a row left of centre and the x_b row right of it
proc track_y {net x} {
    global track
    if {$net eq "vcc"} {
        return 0.0
    }
    set y [expr {$net eq "out_p" ? $track : -$track}]
    return [expr {$x < 0 ? $y : -$y}]
}

set half_width [expr {$bus_width / 2.0}]
set high [expr {$track + $half_width}]
set low [expr {$track - $half_width}]
rect metal4 [expr {-$inner}] [expr {-$half_width}] $inner $half_width
pin vcc metal4 [expr {-$inner + 0.5}] 0

# one via stack from metal level low to high, centred on x and y, as wide as the twist's leads
proc joint {low high x y} {
    global lead
    set cut [expr {$lead - 0.1}]
    stack $low $high [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# out_p
rect metal4 [expr {-$inner}] $low [expr {$twist + $lead}] $high
joint 3 4 $twist $track
rect metal3 [expr {$twist - $lead}] [expr {-$track}] [expr {$twist + $lead}] $track
joint 3 4 $twist [expr {-$track}]
rect metal4 [expr {$twist - $lead}] [expr {-$high}] $inner [expr {-$low}]
pin out_p metal4 [expr {-$inner + 0.5}] $track

# out_n
set rise [expr {$track / 2.0}]
set landing [expr {$twist + 2.0 * $lead + 0.5}]
rect metal4 [expr {-$inner}] [expr {-$high}] [expr {-$twist + $lead}] [expr {-$low}]
joint 3 4 [expr {-$twist}] [expr {-$track}]
rect metal3 [expr {-$twist - $lead}] [expr {-$track}] [expr {-$twist + $lead}] $rise
joint 3 5 [expr {-$twist}] $rise
rect metal5 [expr {-$twist - $lead}] $rise [expr {-$twist + $lead}] $track
rect metal5 [expr {-$twist - $lead}] [expr {$track - $lead}] $landing [expr {$track + $lead}]
joint 4 5 $landing $track
rect metal4 [expr {$landing - $lead}] $low $inner $high
pin out_n metal4 [expr {-$inner + 0.5}] [expr {-$track}]

foreach {name side} $emitter_bus {
    rect metal4 [expr {-$inner}] [within $side -0.6] $inner [within $side 0.6]
    pin $name metal4 [expr {-$inner + 0.5}] [within $side 0]
}
for {set bit 0} {$bit < 9} {incr bit} {
    set y [expr {$line_top - $bit * $line_pitch}]
    rect metal3 [expr {-$outer}] [expr {$y - 0.6}] $outer $y
    pin off$bit metal3 [expr {-$outer + 0.5}] [expr {$y - 0.3}]
}
rect ptapc [expr {-$outer}] $ground_bottom $outer $ground_top
pin gnd metal1 [expr {-$outer + 0.5}] [expr {($ground_top + $ground_bottom) / 2.0}]
rect metal1 [expr {-6.5 * $pitch - 0.5}] [expr {$resistor_bottom - 0.6}] [expr {7.5 * $pitch + 0.5}] $resistor_bottom
pin vb_mx metal1 [expr {-6.5 * $pitch}] [expr {$resistor_bottom - 0.3}]

# dummies: collector, base and emitter shorted on metal1 and tied down to the ground strip
foreach x [list [expr {-8 * $pitch}] [expr {8 * $pitch}]] {
    place npn13G2 $x $row v
    place npn13G2 $x -$row
    rect metal1 [expr {$x - 0.925}] [within 1 1.25] [expr {$x + 0.925}] [within 1 -1.26]
    rect metal1 [expr {$x - 0.925}] [within -1 -1.26] [expr {$x + 0.925}] [within -1 1.25]
    rect metal1 [expr {$x - 0.4}] $ground_bottom [expr {$x + 0.4}] [within 1 0]
}

proc device {x side collector} {
    global bus_width row
    if {$side > 0} {
        place npn13G2 $x $row v
    } else {
        place npn13G2 $x -$row
    }

    # collector: metal1 out of the device's channel side, a metal3 tap into the channel, ending on its bus;
    # the two taps of a unit pass each other, so they sit 1.5 um either side of centre against coupling,
    # mirrored in the right half; the centre unit's taps go straight down the middle to vcc
    set offset [expr {$x < 0 ? -1.5 * $side : ($x > 0 ? 1.5 * $side : 0.0)}]
    set tap [expr {$x + $offset}]
    rect metal1 [expr {$x - 0.6}] [within $side 1.01] [expr {$x + 0.6}] [within $side 4.8]
    rect metal1 [expr {min($x, $tap - 0.3)}] [within $side 4.2] [expr {max($x, $tap + 0.3)}] [within $side 4.8]
    stack 1 3 [expr {$tap - 0.3}] [within $side 4.2] [expr {$tap + 0.3}] [within $side 4.8]
    set y [track_y $collector $x]
    rect metal3 [expr {$tap - 0.3}] [within $side 4.2] [expr {$tap + 0.3}] [expr {$y - $side * $bus_width / 2.0}]
    stack 3 4 [expr {$tap - 0.25}] [expr {$y - 0.3}] [expr {$tap + 0.25}] [expr {$y + 0.3}]

    # emitter: stacked from its metal2 pad onto the bus over the row
    stack 2 4 [expr {$x - 0.35}] [within $side -0.35] [expr {$x + 0.35}] [within $side 0.35]
}

set destinations {p {out_p out_n} n {out_n out_p} d {vcc vcc}}
for {set unit 0} {$unit < 15} {incr unit} {
    set name [lindex $order $unit]
    set group [string range $name 0 1]
    lassign [dict get $destinations [string index $name 1]] to_a to_b
    set x [expr {($unit - 7) * $pitch}]
    device $x 1 $to_a
    device $x -1 $to_b

    # shared base: each base bar out to the gap on the right, joined there by a metal2 strap that runs
    # on down past the switch, the ground strip and the off lines to the top of the unit's resistor
    set strap [expr {$x + $pitch / 2.0}]
    foreach side {1 -1} {
        rect metal1 [expr {$x + 0.9}] [within $side -1.26] $strap [within $side -1.02]
        stack 1 2 [expr {$strap - 0.2}] [within $side -1.34] [expr {$strap + 0.2}] [within $side -0.94]
    }
    rect metal2 [expr {$strap - 0.2}] $resistor_top [expr {$strap + 0.2}] [within 1 -1.34]

    # switch turned so that the drain faces the base, the source the ground strip, the gate the right
    place nmoshv_switch [expr {$strap + 0.5}] $switch_y 270
    rect metal1 [expr {$strap - 0.25}] [expr {$switch_y + 0.9}] [expr {$strap + 0.25}] [expr {$switch_y + 2.3}]
    stack 1 2 [expr {$strap - 0.2}] [expr {$switch_y + 1.7}] [expr {$strap + 0.2}] [expr {$switch_y + 2.2}]
    rect metal1 [expr {$strap - 0.5}] $ground_top [expr {$strap + 0.2}] [expr {$switch_y + 0.23}]
    rect poly [expr {$strap + 0.6}] [expr {$switch_y + 0.34}] [expr {$strap + 1.5}] [expr {$switch_y + 0.79}]
    rect poly [expr {$strap + 1.3}] [expr {$switch_y + 0.21}] [expr {$strap + 2.0}] [expr {$switch_y + 0.92}]
    rect pc [expr {$strap + 1.4}] [expr {$switch_y + 0.31}] [expr {$strap + 1.9}] [expr {$switch_y + 0.82}]
    stack 1 2 [expr {$strap + 1.4}] [expr {$switch_y + 0.31}] [expr {$strap + 1.9}] [expr {$switch_y + 0.82}]
    set bit [dict get $control $group]
    set line [expr {$line_top - 8 * $line_pitch - 0.6}]
    rect metal2 [expr {$strap + 1.4}] $line [expr {$strap + 1.9}] [expr {$switch_y + 0.82}]
    set y [expr {$line_top - $bit * $line_pitch}]
    stack 2 3 [expr {$strap + 1.45}] [expr {$y - 0.55}] [expr {$strap + 1.85}] [expr {$y - 0.05}]

    # resistor: top contact onto the base strap, bottom contact onto the vb_mx bus
    place rppd_unit [expr {$strap - 0.25}] [expr {$resistor_top - $unit_length - 0.43}]
    rect metal1 [expr {$strap - 0.3}] [expr {$resistor_top - 0.3}] [expr {$strap + 0.3}] [expr {$resistor_top + 0.6}]
    stack 1 2 [expr {$strap - 0.2}] [expr {$resistor_top + 0.1}] [expr {$strap + 0.2}] [expr {$resistor_top + 0.5}]
    rect metal1 [expr {$strap - 0.25}] $resistor_bottom [expr {$strap + 0.25}] [expr {$resistor_bottom + 0.4}]
}

gds write build/gds/vga_matrix.gds

quit -noprompt

# device sizes, as in circuits/iq_core.sch and circuits/vga_matrix.sch
set core_nx 2
set bypass_size 16
set bypass_feed 10
set unit_length 262
set unit_width 0.5
set switch_width 1.0
set switch_length 0.45

set kit $::env(PDK_ROOT)/ihp-sg13g2
set pcells build/layout/pcells.gds
file mkdir build/layout build/gds

# kit pcells at these sizes
set ::env(KLAYOUT_PATH) $kit/libs.tech/klayout
exec klayout -zz -r layout/pcells.py -rd core_nx=$core_nx -rd bypass_size=$bypass_size \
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

# one row of kit npn13G2 (Nx=1) at this pitch, a shorted dummy at each end; units in pairs,
# groups a and b interleaved about the centre unit of group c, the right half mirrored
set pitch 7.5
set order {ap1 bp1 an1 bn1 ad1 bd1 cp cn cd bd2 ad2 bn2 an2 bp2 ap2}
set control {ap 0 an 1 ad 2 bp 3 bn 4 bd 5 cp 6 cn 7 cd 8}
set left [expr {-16 * $pitch}]
set right [expr {16 * $pitch}]
set inner [expr {15 * $pitch}]

# collector buses above the row and emitter buses below it, on metal4, 3 um apart against coupling;
# vcc sits nearest, and every signed tap crosses both out_p and out_n so that the two load alike
set collector_bus {vcc 6.0 out_p 10.5 out_n 15.0}
set emitter_bus {x_a -8.5 x_b -13.0}
set bus_width 1.5
set tap_top 16.5
set tap_bottom -13.0

# switch row, ground tap strip, off lines on metal3, then the resistors hanging below
set switch_y -16.5
set ground_top [expr {$switch_y - 1.0}]
set ground_bottom [expr {$switch_y - 1.7}]
set line_top [expr {$switch_y - 3.0}]
set line_pitch 1.2
set resistor_top [expr {$line_top - 9 * $line_pitch - 2.0}]
set resistor_bottom [expr {$resistor_top - $unit_length - 0.86}]

foreach {name y} [concat $collector_bus $emitter_bus] {
    rect metal4 [expr {-$inner}] $y $inner [expr {$y + $bus_width}]
    pin $name metal4 [expr {-$inner + 1.0}] [expr {$y + $bus_width / 2.0}]
}
for {set bit 0} {$bit < 9} {incr bit} {
    set y [expr {$line_top - $bit * $line_pitch}]
    rect metal3 [expr {-$inner}] [expr {$y - 0.6}] $inner $y
    pin off$bit metal3 [expr {-$inner + 0.5}] [expr {$y - 0.3}]
}
rect ptapc $left $ground_bottom $right $ground_top
pin gnd metal1 [expr {$left + 0.5}] [expr {($ground_top + $ground_bottom) / 2.0}]
rect metal1 [expr {-$inner}] [expr {$resistor_bottom - 0.6}] $inner $resistor_bottom
pin vb_mx metal1 [expr {-$inner + 1.0}] [expr {$resistor_bottom - 0.3}]

# dummies: collector, base and emitter shorted on metal1 and tied to the ground strip
foreach x [list [expr {-15.5 * $pitch}] [expr {15.5 * $pitch}]] {
    place npn13G2 $x 0
    rect metal1 [expr {$x - 0.925}] -1.26 [expr {$x + 0.925}] 1.25
    rect metal1 [expr {$x - 0.4}] $ground_bottom [expr {$x + 0.4}] -1.0
}

proc device {x collector emitter} {
    global collector_bus emitter_bus bus_width tap_top tap_bottom
    place npn13G2 $x 0

    # collector: metal1 up out of the device, onto a metal3 tap that ends at vcc or crosses both outputs
    rect metal1 [expr {$x - 0.6}] 1.01 [expr {$x + 0.6}] 5.0
    stack 1 3 [expr {$x - 0.35}] 4.4 [expr {$x + 0.35}] 5.0
    set y [dict get $collector_bus $collector]
    set end [expr {$collector eq "vcc" ? $y + $bus_width : $tap_top}]
    rect metal3 [expr {$x - 0.4}] 4.4 [expr {$x + 0.4}] $end
    stack 3 4 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$y + $bus_width - 0.2}]

    # emitter: metal3 tap straight down from the metal2 pad, across both emitter buses
    stack 2 3 [expr {$x - 0.35}] -0.35 [expr {$x + 0.35}] 0.35
    rect metal3 [expr {$x - 0.3}] 0.35 [expr {$x + 0.3}] $tap_bottom
    set y [dict get $emitter_bus $emitter]
    stack 3 4 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$y + $bus_width - 0.2}]
}

set destinations {p {out_p out_n} n {out_n out_p} d {vcc vcc}}
for {set unit 0} {$unit < 15} {incr unit} {
    set name [lindex $order $unit]
    set group [string range $name 0 1]
    lassign [dict get $destinations [string index $name 1]] to_a to_b
    set centre [expr {(2 * $unit - 14) * $pitch}]
    set xa [expr {$centre - 0.5 * $pitch}]
    set xb [expr {$centre + 0.5 * $pitch}]
    if {$unit > 7} {
        lassign [list $xb $xa] xa xb
    }
    device $xa $to_a x_a
    device $xb $to_b x_b

    # shared base: both base bars joined across the gap, then down to the switch's drain
    rect metal1 [expr {$centre - 0.5 * $pitch + 0.8}] -1.26 [expr {$centre + 0.5 * $pitch - 0.8}] -1.02
    rect metal1 [expr {$centre - 0.25}] [expr {$switch_y + 0.9}] [expr {$centre + 0.25}] -1.02

    # switch turned so that the drain faces the base, the source the ground strip, the gate the right
    place nmoshv_switch [expr {$centre + 0.5}] $switch_y 270
    rect metal1 [expr {$centre - 0.5}] $ground_top [expr {$centre + 0.2}] [expr {$switch_y + 0.23}]
    rect poly [expr {$centre + 0.6}] [expr {$switch_y + 0.34}] [expr {$centre + 1.5}] [expr {$switch_y + 0.79}]
    rect poly [expr {$centre + 1.3}] [expr {$switch_y + 0.21}] [expr {$centre + 2.0}] [expr {$switch_y + 0.92}]
    rect pc [expr {$centre + 1.4}] [expr {$switch_y + 0.31}] [expr {$centre + 1.9}] [expr {$switch_y + 0.82}]
    stack 1 2 [expr {$centre + 1.4}] [expr {$switch_y + 0.31}] [expr {$centre + 1.9}] [expr {$switch_y + 0.82}]
    set bit [dict get $control $group]
    set line [expr {$line_top - 8 * $line_pitch - 0.6}]
    rect metal2 [expr {$centre + 1.4}] $line [expr {$centre + 1.9}] [expr {$switch_y + 0.82}]
    set y [expr {$line_top - $bit * $line_pitch}]
    stack 2 3 [expr {$centre + 1.45}] [expr {$y - 0.55}] [expr {$centre + 1.85}] [expr {$y - 0.05}]

    # base on metal2 past the ground strip and the off lines to the top of its resistor
    stack 1 2 [expr {$centre - 0.25}] [expr {$switch_y + 1.6}] [expr {$centre + 0.25}] [expr {$switch_y + 2.2}]
    rect metal2 [expr {$centre - 0.25}] $resistor_top [expr {$centre + 0.25}] [expr {$switch_y + 2.2}]
    place rppd_unit [expr {$centre - 0.25}] [expr {$resistor_top - $unit_length - 0.43}]
    rect metal1 [expr {$centre - 0.3}] [expr {$resistor_top - 0.3}] [expr {$centre + 0.3}] [expr {$resistor_top + 0.6}]
    stack 1 2 [expr {$centre - 0.2}] [expr {$resistor_top + 0.1}] [expr {$centre + 0.2}] [expr {$resistor_top + 0.5}]
    rect metal1 [expr {$centre - 0.25}] $resistor_bottom [expr {$centre + 0.25}] [expr {$resistor_bottom + 0.4}]
}

gds write build/gds/vga_matrix.gds

quit -noprompt

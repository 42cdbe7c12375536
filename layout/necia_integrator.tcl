load necia_integrator -force
box 0 0 0 0

# device placement and pin positions

proc device {name generator center_x center_y flip args} {
    global pin
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set celldef [instance list celldef $name]
    set bounds [box values]
    set half_x [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set half_y [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [expr {$center_x - $half_x}]um [expr {$center_y - $half_y}]um
    if {$flip} {sideways}
    select clear
    load $celldef
    select top cell
    set inner [box values]
    set origin_x [expr {([lindex $inner 0] + [lindex $inner 2]) / 2.0}]
    set origin_y [expr {([lindex $inner 1] + [lindex $inner 3]) / 2.0}]
    set label [port first]
    while {$label != -1} {
        set port [port $label name]
        findlabel $port
        set at [box values]
        set x [expr {[lindex $at 0] - $origin_x}]
        if {$flip} {set x [expr {-$x}]}
        set pin($name,$port) [list [expr {$center_x + $x}] [expr {$center_y + [lindex $at 1] - $origin_y}]]
        set label [port $label next]
    }
    load necia_integrator
}

proc pin_x {name port} {global pin; lindex $pin($name,$port) 0}
proc pin_y {name port} {global pin; lindex $pin($name,$port) 1}

# wires and vias

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

proc via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y lowest highest} {
    set vias {via1 via2 via3 via4}
    for {set level $lowest} {$level < $highest} {incr level} {
        via [lindex $vias [expr {$level - 1}]] $x $y 0.6
    }
}

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# capacitors: hold, node, hold in a row, each 2 x 2 units of 28.8 um
set side 28.8
set pitch 64.0
set hold_left 0.0
set node_x $pitch
set hold_right [expr {2 * $pitch}]
device hold_a cap_cmim $hold_left 0 0 w $side l $side nx 2 ny 2
device node_c cap_cmim $node_x 0 0 w $side l $side nx 2 ny 2
device hold_b cap_cmim $hold_right 0 0 w $side l $side nx 2 ny 2
set cap_top [expr {$side + 1.8}]
set cap_bottom [expr {-$cap_top}]
set plate [expr {$side + 0.7}]
set bottom_plate [expr {$side + 1.5}]
set tab [expr {$cap_top / 2.0}]

# bottom plates to vss on metal5, along the top and down the left side
set vss_x [expr {$hold_left - $bottom_plate - 2.4}]
rect metal5 [expr {$vss_x - 1.5}] [expr {$bottom_plate - 0.5}] [expr {$hold_right + $bottom_plate}] [expr {$cap_top + 4}]

# top plates reach out through the generator's tabs, which are lengthened so that
# the straps keep the topmetal1 spacing from the plates
proc tabs {center from to} {
    global tab
    foreach side {-1 1} {
        set x [expr {$center + $side * $tab}]
        rect metal6 [expr {$x - 0.82}] $from [expr {$x + 0.82}] $to
    }
}

# hold top plates joined above the row, clear of the node's tabs
set hold_strap [expr {$cap_top + 1.8}]
tabs $hold_left $plate $hold_strap
tabs $hold_right $plate $hold_strap
rect metal6 [expr {$hold_left - $plate}] $hold_strap [expr {$hold_right + $plate}] [expr {$hold_strap + 3}]

# top plate columns joined below each capacitor
set strap_top [expr {-$plate - 1.7}]
set strap_bottom [expr {$strap_top - 3}]
foreach center [list $hold_left $node_x $hold_right] {
    tabs $center [expr {-$plate}] $strap_top
    rect metal6 [expr {$center - $plate}] $strap_bottom [expr {$center + $plate}] $strap_top
}

# reset switches, the hold pair mirrored about the node's axis
set switch_y -55.0
set offset 8.0
device clamp_node_n sg13_lv_nmos [expr {$node_x - 11}] $switch_y 0 w 4 l 1 nf 1 guard 1
device clamp_node_p sg13_lv_pmos [expr {$node_x - 5}] $switch_y 0 w 2 l 1 nf 1 guard 1
device clamp_hold_p sg13_lv_pmos [expr {$node_x + 5}] $switch_y 1 w 2 l 1 nf 1 guard 1
device clamp_hold_n sg13_lv_nmos [expr {$node_x + 11}] $switch_y 1 w 4 l 1 nf 1 guard 1

# node and hold down to the switches on matched metal4 columns
set node_column [expr {$node_x - $offset}]
set hold_column [expr {$node_x + $offset}]
set stack_y -46.0
set hold_run [expr {$strap_bottom - 3.8}]
wire metal6 2.0 $node_column $strap_bottom $node_column $stack_y
set hold_drop [expr {$hold_right - 20}]
wire metal6 2.0 $hold_drop $strap_bottom $hold_drop [expr {$hold_run - 1.5}]
wire metal6 3.0 [expr {$hold_column - 1}] $hold_run [expr {$hold_drop + 1}] $hold_run
wire metal6 2.0 $hold_column $hold_run $hold_column $stack_y
set bottom_edge [expr {$switch_y - 8}]
foreach column [list $node_column $hold_column] {
    via via5 $column $stack_y 2.0
    rect metal6 [expr {$column - 1.5}] [expr {$stack_y - 1.5}] [expr {$column + 1.5}] [expr {$stack_y + 1.5}]
    rect metal5 [expr {$column - 1.2}] [expr {$stack_y - 1.2}] [expr {$column + 1.2}] [expr {$stack_y + 1.2}]
    via via4 $column $stack_y 0.6
    wire metal4 0.6 $column $stack_y $column $bottom_edge
}
wire metal3 0.4 [pin_x clamp_node_n D] [expr {$switch_y + 0.6}] [pin_x clamp_node_p D] [expr {$switch_y + 0.6}]
wire metal3 0.4 [pin_x clamp_hold_p D] [expr {$switch_y + 0.6}] [pin_x clamp_hold_n D] [expr {$switch_y + 0.6}]
foreach device {clamp_node_n clamp_node_p clamp_hold_p clamp_hold_n} {
    via via2 [pin_x $device D] [expr {$switch_y + 0.6}]
}
via via3 $node_column [expr {$switch_y + 0.6}]
via via3 $hold_column [expr {$switch_y + 0.6}]

# vmid on one metal3 line through the four sources
wire metal3 0.4 [pin_x clamp_node_n S] [expr {$switch_y - 0.6}] [pin_x clamp_hold_n S] [expr {$switch_y - 0.6}]
foreach device {clamp_node_n clamp_node_p clamp_hold_p clamp_hold_n} {
    via via2 [pin_x $device S] [expr {$switch_y - 0.6}]
}
via via2 $node_x [expr {$switch_y - 0.6}]
wire metal3 0.4 $node_x [expr {$switch_y - 0.6}] $node_x $bottom_edge

# gates from their lower pads, clamp_b above clamp
set clamp_b_y [expr {$switch_y - 3.5}]
set clamp_y [expr {$switch_y - 4.5}]
foreach device {clamp_node_p clamp_hold_p} {
    wire metal2 0.3 [pin_x $device G] [expr {$switch_y - 1.22}] [pin_x $device G] [expr {$clamp_b_y - 0.15}]
}
foreach device {clamp_node_n clamp_hold_n} {
    wire metal2 0.3 [pin_x $device G] [expr {$switch_y - 2.22}] [pin_x $device G] [expr {$clamp_y - 0.15}]
}
wire metal2 0.3 [pin_x clamp_node_p G] $clamp_b_y [pin_x clamp_hold_p G] $clamp_b_y
wire metal2 0.3 [pin_x clamp_node_n G] $clamp_y [pin_x clamp_hold_n G] $clamp_y
via via2 [expr {$node_x - 1.5}] $clamp_b_y
via via2 [expr {$node_x + 1.5}] $clamp_y
wire metal3 0.4 [expr {$node_x - 1.5}] $clamp_b_y [expr {$node_x - 1.5}] $bottom_edge
wire metal3 0.4 [expr {$node_x + 1.5}] $clamp_y [expr {$node_x + 1.5}] $bottom_edge

# vss on metal1 along the nmos guard rings, up to the bottom plates on metal5
set ring_n [expr {$switch_y - 2.67}]
rect metal1 [expr {$vss_x - 1}] [expr {$ring_n - 0.4}] [expr {[pin_x clamp_hold_n G] + 1.28}] $ring_n
rect metal5 [expr {$vss_x - 1.5}] [expr {$ring_n - 0.4}] [expr {$vss_x + 1.5}] [expr {$cap_top + 4}]
stack $vss_x [expr {$ring_n - 0.2}] 1 5

# vdda on metal1 along the pmos guard rings, out to the left on metal2
set ring_p [expr {$switch_y + 1.67}]
rect metal1 [expr {[pin_x clamp_node_p G] - 1.28}] $ring_p [expr {[pin_x clamp_hold_p G] + 1.28}] [expr {$ring_p + 0.4}]
via via1 $node_x [expr {$ring_p + 0.2}]
wire metal2 0.4 $node_x [expr {$ring_p + 0.2}] $node_x [expr {$switch_y + 4}]
wire metal2 0.4 [expr {$vss_x + 2.5}] [expr {$switch_y + 4}] $node_x [expr {$switch_y + 4}]

# ports
port_label node metal4 $node_column [expr {$bottom_edge + 0.3}]
port_label hold metal4 $hold_column [expr {$bottom_edge + 0.3}]
port_label vmid metal3 $node_x [expr {$bottom_edge + 0.3}]
port_label clamp_b metal3 [expr {$node_x - 1.5}] [expr {$bottom_edge + 0.3}]
port_label clamp metal3 [expr {$node_x + 1.5}] [expr {$bottom_edge + 0.3}]
port_label vdda metal2 [expr {$vss_x + 2.8}] [expr {$switch_y + 4}]
port_label vss metal5 $vss_x [expr {$cap_top + 2}]

select top cell
puts "necia_integrator: [box values]"
gds write build/layout/necia_integrator.gds
quit -noprompt

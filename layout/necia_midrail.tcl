load necia_midrail -force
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
    load necia_midrail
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

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so both are drawn into a small
# GDS cell that is read back read-only and placed over the row, which keeps its layers
proc implant_cell {path cellname boxes} {
    set out [open $path wb]
    set record {{type datatype data} {
        upvar out out
        puts -nonewline $out [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
    }}
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set name [binary format a[expr {([string length $cellname] + 1) / 2 * 2}] $cellname]
    apply $record 0 2 [binary format S 600]
    apply $record 1 2 $date
    apply $record 2 6 $name
    apply $record 3 5 [binary format H32 3e4189374bc6a7f03944b82fa09b5a54]
    apply $record 5 2 $date
    apply $record 6 6 $name
    foreach item $boxes {
        lassign $item layer x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        apply $record 8 0 {}
        apply $record 13 2 [binary format S $layer]
        apply $record 14 2 [binary format S 0]
        apply $record 16 3 [binary format I10 $points]
        apply $record 17 0 {}
    }
    apply $record 7 0 {}
    apply $record 4 0 {}
    close $out
}

# resistor row: a dummy at each end, the always-on divider's halves in ULLU groups either side of
# the stiff divider's, so that every upper and lower half shares the row's centre
# the pitch lays each segment's guard ring exactly over its neighbour's, contacts included
set pitch 1.62
set head 22.74
set order [concat d [lrepeat 3 au al al au] [lrepeat 4 su sl sl su] [lrepeat 3 au al al au] d]
set count [llength $order]
set row_right [expr {($count - 1) * $pitch}]
set implants {}
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$i * $pitch}]
    device seg$i rhigh $x 0 0 w 0.5 l 45 bar 0
    foreach y [list $head -$head] {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
    }
    lappend members([lindex $order $i]) $x
    foreach layer {7 111} {
        lappend implants [list $layer [expr {$x - 0.43}] -23.11 [expr {$x + 0.43}] 23.11]
    }
}

# tracks on metal3, the chain links nearest the row
set top_tracks {au al su sl vmid top_on top_stiff bottom_stiff}
set bottom_tracks {au al su sl}
for {set k 0} {$k < [llength $top_tracks]} {incr k} {
    set track_y([lindex $top_tracks $k],top) [expr {24.3 + 0.8 * $k}]
}
for {set k 0} {$k < [llength $bottom_tracks]} {incr k} {
    set track_y([lindex $bottom_tracks $k],bottom) [expr {-24.3 - 0.8 * $k}]
}

# a head rises on metal2 to its track and lands there on via2
proc land {x side y} {
    global head
    set from [expr {$side eq "top" ? $head : -$head}]
    wire metal2 0.3 $x $from $x $y
    via via2 $x $y
}

proc tie_to_ring {x side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect metal1 [expr {$x - 0.2}] [expr {$sign * 22.6}] [expr {$x + 0.2}] [expr {$sign * 23.5}]
}

# each half is one chain in row order: it enters its first segment at the top, then joins
# neighbours at the bottom and top in turn, and leaves its last segment at the top
set ends(au) {top_on vmid}
set ends(al) {vmid vss}
set ends(su) {top_stiff vmid}
set ends(sl) {vmid bottom_stiff}
foreach chain {au al su sl} {
    set xs $members($chain)
    set last [expr {[llength $xs] - 1}]
    for {set k 0} {$k < $last} {incr k} {
        set side [expr {$k % 2 == 0 ? "bottom" : "top"}]
        set a [lindex $xs $k]
        set b [lindex $xs [expr {$k + 1}]]
        land $a $side $track_y($chain,$side)
        land $b $side $track_y($chain,$side)
        wire metal3 0.3 [expr {$a - 0.2}] $track_y($chain,$side) [expr {$b + 0.2}] $track_y($chain,$side)
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] net $ends($chain) {
        if {$net eq "vss"} {
            tie_to_ring $x top
        } else {
            land $x top $track_y($net,top)
            lappend reach($net) $x
        }
    }
}
foreach x [list 0 $row_right] {
    tie_to_ring $x top
    tie_to_ring $x bottom
}

# vss on metal1 along the rings' lower bars
set vss_y -23.9
set vss_left -30.0
set ring_right [expr {$row_right + 5.5}]
rect metal1 $vss_left [expr {$vss_y - 0.45}] $ring_right -23.45

# supply cuts on the left, pmos in a row: M2 M1 | M3 M4 M5, the stiff ones flipped
set switch_y 20.0
set spacing 2.45
set pmos_right -3.0
set pmos_names {cut_on_2 cut_on_1 cut_stiff_1 cut_stiff_2 cut_stiff_clamp}
for {set k 0} {$k < 5} {incr k} {
    set name [lindex $pmos_names $k]
    set x [expr {$pmos_right - (4 - $k) * $spacing}]
    device $name sg13_lv_pmos $x $switch_y [expr {$k >= 2}] w 0.8 l 0.13 nf 1 guard 1 gate_to_polycont 0.45
}

# series joints on metal2
proc joint {a port_a b port_b} {
    wire metal2 0.3 [pin_x $a $port_a] [pin_y $a $port_a] [pin_x $b $port_b] [pin_y $a $port_a]
}
joint cut_on_2 S cut_on_1 D
joint cut_on_1 S cut_stiff_1 S
joint cut_stiff_1 D cut_stiff_2 S
joint cut_stiff_2 D cut_stiff_clamp S

# The guard rings' lower bars are joined by metal1 of exactly their height, since any
# other height leaves notches at the rings' corners. vdda reaches the sources between rings
set bar_p [expr {$switch_y - 1.22}]
set pmos_left [expr {[pin_x cut_on_2 B] - 1.4}]
rect metal1 $pmos_left [expr {$bar_p - 0.08}] [expr {[pin_x cut_stiff_clamp B] + 0.8}] [expr {$bar_p + 0.08}]
set gap_x [expr {([pin_x cut_on_1 B] + [pin_x cut_stiff_1 B]) / 2.0}]
rect metal1 [expr {$gap_x - 0.17}] [expr {$bar_p - 0.15}] [expr {$gap_x + 0.17}] [expr {$bar_p + 0.15}]
wire metal2 0.3 $gap_x $switch_y $gap_x $bar_p
via via1 $gap_x $bar_p 0.3

# gates: pd and clamp_b on metal3, out to the left edge; the unused lower gate pads are
# lengthened to the minimum metal2 area
proc lower_pad {name} {
    global switch_y
    set x [pin_x $name G]
    set y [expr {2 * $switch_y - [pin_y $name G]}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}
set edge_left [expr {$pmos_left - 1.5}]
set pd_y 21.6
set clamp_b_y 22.2
foreach name {cut_on_2 cut_on_1 cut_stiff_1 cut_stiff_2} {
    wire metal2 0.2 [pin_x $name G] [pin_y $name G] [pin_x $name G] $pd_y
    via via2 [pin_x $name G] $pd_y
    lower_pad $name
}
wire metal3 0.3 $edge_left $pd_y [expr {[pin_x cut_stiff_2 G] + 0.2}] $pd_y
wire metal2 0.2 [pin_x cut_stiff_clamp G] [pin_y cut_stiff_clamp G] [pin_x cut_stiff_clamp G] $clamp_b_y
via via2 [pin_x cut_stiff_clamp G] $clamp_b_y
lower_pad cut_stiff_clamp
wire metal3 0.3 $edge_left $clamp_b_y [expr {[pin_x cut_stiff_clamp G] + 0.2}] $clamp_b_y

# a drain leaves its device sideways before it rises, clear of the gate pad
proc riser {name outward y} {
    set x [pin_x $name D]
    set out [expr {[pin_x $name G] + $outward * 1.45}]
    wire metal2 0.3 $x [pin_y $name D] $out [pin_y $name D]
    wire metal2 0.3 $out [expr {[pin_y $name D] - 0.15}] $out $y
    via via2 $out $y
    return $out
}
lappend reach(top_on) [riser cut_on_2 -1 $track_y(top_on,top)]
lappend reach(top_stiff) [riser cut_stiff_clamp 1 $track_y(top_stiff,top)]

# bottom cut on the right, beyond the vmid drop: M6 on clamp, M7 on pd_b
set drop_x [expr {$row_right + 3.0}]
set nmos_x [expr {$row_right + 6.5}]
device cut_bottom_clamp sg13_lv_nmos $nmos_x $switch_y 0 w 1 l 0.13 nf 1 guard 1
device cut_bottom_pd sg13_lv_nmos [expr {$nmos_x + $spacing}] $switch_y 0 w 1 l 0.13 nf 1 guard 1
joint cut_bottom_clamp S cut_bottom_pd D
lappend reach(bottom_stiff) [riser cut_bottom_clamp -1 $track_y(bottom_stiff,top)]

# vss from the last source to the rings' lower bars beyond the row's end, and down to the row
set bar_n [expr {$switch_y - 1.09}]
set nmos_left [expr {[pin_x cut_bottom_clamp B] - 2.2}]
set nmos_right [expr {[pin_x cut_bottom_pd B] + 1.8}]
rect metal1 $nmos_left [expr {$bar_n - 0.08}] $nmos_right [expr {$bar_n + 0.08}]
set tie_x [expr {[pin_x cut_bottom_pd B] + 1.45}]
rect metal1 [expr {$tie_x - 0.17}] [expr {$bar_n - 0.15}] [expr {$tie_x + 0.17}] [expr {$bar_n + 0.15}]
wire metal2 0.3 [pin_x cut_bottom_pd S] $switch_y $tie_x $switch_y
wire metal2 0.3 $tie_x [expr {$switch_y + 0.15}] $tie_x $bar_n
via via1 $tie_x $bar_n 0.3
rect metal1 $nmos_left $vss_y [expr {$nmos_left + 0.5}] [expr {$bar_n + 0.08}]

set edge_right [expr {$nmos_right + 1.5}]
set clamp_y 21.6
set pd_b_y 22.2
foreach {name y} [list cut_bottom_clamp $clamp_y cut_bottom_pd $pd_b_y] {
    wire metal2 0.2 [pin_x $name G] [pin_y $name G] [pin_x $name G] $y
    via via2 [pin_x $name G] $y
    lower_pad $name
    wire metal3 0.3 [expr {[pin_x $name G] - 0.2}] $y $edge_right $y
}

# the end tracks, from their leftmost to their rightmost landing
lappend reach(vmid) $drop_x
foreach net {vmid top_on top_stiff bottom_stiff} {
    set xs [lsort -real $reach($net)]
    wire metal3 0.3 [expr {[lindex $xs 0] - 0.2}] $track_y($net,top) [expr {[lindex $xs end] + 0.2}] $track_y($net,top)
}

# decoupling below the row: eight units of 28.8 um in a 4 x 2 array
set side 28.8
set unit [expr {$side + 1.8}]
set cap_x [expr {$row_right / 2.0}]
set cap_y -64.0
device decoupling cap_cmim $cap_x $cap_y 0 w $side l $side nx 4 ny 2
set plate [expr {$side + 0.7}]
set strap_low [expr {$cap_y + $plate + 1.8}]
set strap_high [expr {$strap_low + 3.0}]
set half_width [expr {2 * $unit}]
foreach column {-3 -1 1 3} {
    set x [expr {$cap_x + $column * $unit / 2.0}]
    rect metal6 [expr {$x - 0.82}] [expr {$cap_y + $plate}] [expr {$x + 0.82}] $strap_low
}
rect metal6 [expr {$cap_x - $half_width}] $strap_low [expr {$cap_x + $half_width}] $strap_high

# vmid down from its track to the top plates
set strap_mid [expr {($strap_low + $strap_high) / 2.0}]
via via3 $drop_x $track_y(vmid,top) 0.6
wire metal4 0.6 $drop_x $track_y(vmid,top) $drop_x $strap_mid
via via4 $drop_x $strap_mid 0.6
rect metal5 [expr {$drop_x - 1.2}] [expr {$strap_mid - 1.2}] [expr {$drop_x + 1.2}] [expr {$strap_mid + 1.2}]
via via5 $drop_x $strap_mid 2.0

# bottom plates to vss on metal5, along the bottom and up the left side
set bottom_plate [expr {$cap_y - $unit + 0.3}]
set strap_bottom [expr {$bottom_plate - 3.5}]
rect metal5 [expr {$vss_left - 1.5}] $strap_bottom [expr {$cap_x + $half_width}] [expr {$bottom_plate + 0.5}]
rect metal5 [expr {$vss_left - 1.5}] $strap_bottom [expr {$vss_left + 1.5}] [expr {$vss_y + 0.45}]
rect metal1 [expr {$vss_left - 0.5}] [expr {$vss_y - 0.45}] [expr {$vss_left + 0.5}] [expr {$vss_y + 0.45}]
stack $vss_left $vss_y 1 5

# ports
port_label vdda metal1 [expr {$pmos_left + 0.3}] $bar_p
port_label vss metal5 $vss_left [expr {$strap_bottom + 1.0}]
port_label pd metal3 [expr {$edge_left + 0.3}] $pd_y
port_label clamp_b metal3 [expr {$edge_left + 0.3}] $clamp_b_y
port_label clamp metal3 [expr {$edge_right - 0.3}] $clamp_y
port_label pd_b metal3 [expr {$edge_right - 0.3}] $pd_b_y
port_label vmid metal4 $drop_x [expr {$track_y(vmid,top) - 1.0}]

# the implants last, over the whole row
implant_cell build/layout/midrail_implants.gds necia_midrail_implants $implants
gds readonly true
gds read build/layout/midrail_implants.gds
load necia_midrail
box 0 0 0 0
getcell necia_midrail_implants
select clear

select top cell
puts "necia_midrail: [box values]"
gds write build/layout/necia_midrail.gds
quit -noprompt

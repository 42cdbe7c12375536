load necia_comparator -force
box 0 0 0 0

# device placement: each device sits with its guard ring's lower bar on the row's base

proc device {name generator center_x base flip drain source args} {
    global pin net_of bbox
    box 0 0 0 0
    if {[dict get $args w] < 1} {lappend args gate_to_polycont 0.45}
    magic::gencell sg13g2::$generator $name {*}$args
    set celldef [instance list celldef $name]
    load $celldef
    select top cell
    set inner [box values]
    set origin_x [expr {([lindex $inner 0] + [lindex $inner 2]) / 2.0}]
    set origin_y [expr {([lindex $inner 1] + [lindex $inner 3]) / 2.0}]
    set local {}
    set label [port first]
    while {$label != -1} {
        set port [port $label name]
        findlabel $port
        set at [box values]
        dict set local $port [list [expr {[lindex $at 0] - $origin_x}] [expr {[lindex $at 1] - $origin_y}]]
        set label [port $label next]
    }
    load necia_comparator
    set center_y [expr {$base - [lindex [dict get $local B] 1]}]
    select cell $name
    set bounds [box values]
    set half_x [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set half_y [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [expr {$center_x - $half_x}]um [expr {$center_y - $half_y}]um
    if {$flip} {sideways}
    set bbox($name) [box values]
    select clear
    dict for {port at} $local {
        set x [lindex $at 0]
        if {$flip} {set x [expr {-$x}]}
        set pin($name,$port) [list [expr {$center_x + $x}] [expr {$center_y + [lindex $at 1]}]]
    }
    set gate_y [lindex $pin($name,G) 1]
    set pin($name,gate) [list $center_x [expr {2 * $center_y - $gate_y}]]
    set net_of($name,D) $drain
    set net_of($name,S) $source
    if {[dict get $args w] < 1} {small_pads $name $center_x}
}

# the generator's pads on a narrow device are under the minimum metal1 and metal2 areas, so
# they are widened here, away from the gate, and its poly contacts are moved out to make room
proc small_pads {name center_x} {
    foreach port {D S} {
        set x [pin_x $name $port]
        set y [pin_y $name $port]
        set outward [expr {$x < $center_x ? -1 : 1}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
        rect metal2 [expr {$x - $outward * 0.1}] [expr {$y - 0.145}] [expr {$x + $outward * 0.45}] [expr {$y + 0.145}]
    }
    set x [pin_x $name G]
    set y [pin_y $name G]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.6}]
}

proc pin_x {name port} {global pin; lindex $pin($name,$port) 0}
proc pin_y {name port} {global pin; lindex $pin($name,$port) 1}

# wires and vias

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

proc port_label {name layer x y {make 1}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$make} {port make}
}

# each channel between rows holds metal4 tracks, one for each net it carries, and vss shield
# tracks: drains and sources of the row below rise to the lower tracks on metal3, gates of the
# row above drop to the upper tracks on metal2, and nets change channel on vertical columns

set pitch 0.7
proc channel {bottom nets} {
    global pitch channel_of
    set y $bottom
    foreach net $nets {
        set channel_of($y) $bottom
        if {$net eq "shield"} {
            land vss $y -17.0
            land vss $y 17.0
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc land {net y x} {
    global landing
    lappend landing($net,$y) $x
}

proc rise {name port y} {
    global net_of
    set x [pin_x $name $port]
    set y0 [pin_y $name $port]
    via via2 $x $y0
    rect metal3 [expr {$x - 0.1}] [expr {$y0 - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    via via3 $x $y
    land $net_of($name,$port) $y $x
}

proc drop {name net y} {
    set x [pin_x $name gate]
    set y0 [pin_y $name gate]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $y0
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$y + 0.145}]
    land $net $y $x
}

proc track_of {net nets bottom} {
    global pitch
    set y $bottom
    foreach other $nets {
        if {$other eq $net} {return $y}
        set y [expr {$y + $pitch}]
    }
    error "no track for $net"
}

# rows, from the strobe switch at the bottom to the sr latch at the top

set margin 16.0
set spacing 0.7

# columns that carry nets between channels: the comparator's own nets on metal5 over the rows,
# mirrored about the axis, and the rest on metal3 outside the rows
set column(latp) -3.0
set column(dp) -2.25
set column(tail) 0.0
set column(dn) 2.25
set column(latn) 3.0
foreach net {latp dp tail dn latn} {set column_layer($net) metal5}
set column(strobe) [expr {-$margin}]
set column(set) [expr {-$margin - $spacing}]
set column(reset) [expr {-$margin - 2 * $spacing}]
set column(vss) [expr {-$margin - 3 * $spacing}]
set column(pd_b) $margin
set column(comp) [expr {$margin + $spacing}]
set column(compb) [expr {$margin + 2 * $spacing}]
set column(pd) [expr {$margin + 3 * $spacing}]
set column(vdda) [expr {$margin + 4 * $spacing}]

# strobe switch and weak tail
set below {strobe pd_b}
set below_y 0.0
set top [channel $below_y $below]
set row0 [expr {$top + 0.9}]
device tail_switch sg13_lv_nmos -2.0 $row0 0 tail foot w 0.15 l 1 nf 1 guard 1
device strobe_switch sg13_lv_nmos 2.0 $row0 0 foot vss w 0.3 l 0.13 nf 1 guard 1
drop tail_switch pd_b [track_of pd_b $below $below_y]
drop strobe_switch strobe [track_of strobe $below $below_y]
set row0_top [expr {max([pin_y tail_switch G], [pin_y strobe_switch G]) + 0.8}]

# input pair, abba with a dummy at each end, mirrored about x = 0
set pair_pitch 3.0
set pair_nets {tail foot vss inp inn vss_gate}
set pair_y $row0_top
set top [channel $pair_y $pair_nets]
set row1 [expr {$top + 0.9}]
set pattern {dummy inp inn inn inp inp inn inn inp dummy}
set index 0
foreach role $pattern {
    set x [expr {($index - 4.5) * $pair_pitch}]
    set flip [expr {$index >= 5}]
    switch $role {
        dummy {device pair$index sg13_lv_nmos $x $row1 $flip vss vss w 5 l 0.8 nf 1 guard 1}
        inp {device pair$index sg13_lv_nmos $x $row1 $flip dp tail w 5 l 0.8 nf 1 guard 1}
        inn {device pair$index sg13_lv_nmos $x $row1 $flip dn tail w 5 l 0.8 nf 1 guard 1}
    }
    set gate_track [expr {$role eq "dummy" ? "vss_gate" : $role}]
    drop pair$index [expr {$role eq "dummy" ? "vss" : $role}] [track_of $gate_track $pair_nets $pair_y]
    incr index
}
rise tail_switch D [track_of tail $pair_nets $pair_y]
rise tail_switch S [track_of foot $pair_nets $pair_y]
rise strobe_switch D [track_of foot $pair_nets $pair_y]
rise strobe_switch S [track_of vss $pair_nets $pair_y]
set row1_top [expr {[pin_y pair0 G] + 0.8}]

# regenerative nmos pair
set latch_nets {vss shield dp dn shield tail shield latn shield latp shield}
set latch_y $row1_top
set top [channel $latch_y $latch_nets]
set row2 [expr {$top + 0.9}]
for {set index 0} {$index < 10} {incr index} {
    rise pair$index D [track_of $net_of(pair$index,D) $latch_nets $latch_y]
    rise pair$index S [track_of $net_of(pair$index,S) $latch_nets $latch_y]
}
device latch_p sg13_lv_nmos -3.0 $row2 0 latp dp w 2 l 1 nf 1 guard 1
device latch_n sg13_lv_nmos 3.0 $row2 1 latn dn w 2 l 1 nf 1 guard 1
drop latch_p latn [track_of latn $latch_nets $latch_y]
drop latch_n latp [track_of latp $latch_nets $latch_y]
set row2_top [expr {[pin_y latch_p G] + 0.8}]

# pmos loads, precharge and power-down pull-ups
set load_nets {shield dp dn shield latp_drain shield latn_drain shield latn pd_b latp shield strobe}
set load_y $row2_top
set top [channel $load_y $load_nets]
set row3 [expr {$top + 0.9}]
rise latch_p D [track_of latp_drain $load_nets $load_y]
rise latch_p S [track_of dp $load_nets $load_y]
rise latch_n D [track_of latn_drain $load_nets $load_y]
rise latch_n S [track_of dn $load_nets $load_y]
set loads {
    {hold_p 10.5 latp pd_b 0.3} {precharge_dp 7.5 dp strobe 0.5} {precharge_p 4.5 latp strobe 0.5} {load_p 1.5 latp latn 1}
}
foreach entry $loads {
    lassign $entry name x drain gate w
    set l [expr {$w == 1 ? 1 : 0.13}]
    device $name sg13_lv_pmos -$x $row3 0 $drain vdda w $w l $l nf 1 guard 1
    set mirror [string map {_p _n dp dn} $name]
    set mirror_drain [string map {latp latn dp dn} $drain]
    set mirror_gate [string map {latp latn latn latp} $gate]
    device $mirror sg13_lv_pmos $x $row3 1 $mirror_drain vdda w $w l $l nf 1 guard 1
    drop $name $gate [track_of $gate $load_nets $load_y]
    drop $mirror $mirror_gate [track_of $mirror_gate $load_nets $load_y]
}
set row3_top [expr {[pin_y load_p G] + 0.8}]

# sr latch, away from the inputs: the inverters on latp and latn mirrored at the ends, the
# two nor gates between them
set logic_pitch 2.6
set nmos_logic {
    {set_n set latp vss} {comp_reset comp reset vss} {comp_compb comp compb vss}
    {comp_pd comp pd vss} {compb_upper compb set q1} {compb_lower q1 set vss} {compb_comp_upper compb comp q2}
    {compb_comp_lower q2 comp vss} {reset_n reset latn vss}
}
set pmos_logic {
    {set_upper i1 latp vdda} {set_lower set latp i1}
    {comp_cut o1 pd vdda} {comp_compb_p o2 compb o1} {comp_reset_p comp reset o2} {compb_comp_p o3 comp vdda}
    {compb_set_p compb set o3} {reset_lower reset latn i2} {reset_upper i2 latn vdda}
}
set sense_nets {vdda latp_drain shield latn_drain shield dp dn shield latp shield latn shield reset compb pd set comp}
set sense_y $row3_top
set top [channel $sense_y $sense_nets]
set row4 [expr {$top + 0.9}]
foreach name {hold_p precharge_dp precharge_p load_p load_n precharge_n precharge_dn hold_n} {
    set drain $net_of($name,D)
    set drain [expr {$drain eq "latp" ? "latp_drain" : $drain eq "latn" ? "latn_drain" : $drain}]
    rise $name D [track_of $drain $sense_nets $sense_y]
    rise $name S [track_of vdda $sense_nets $sense_y]
}
set index 0
foreach entry $nmos_logic {
    lassign $entry name drain gate source
    device $name sg13_lv_nmos [expr {($index - 4) * $logic_pitch}] $row4 [expr {$index > 4}] $drain $source w 0.15 l 0.13 nf 1 guard 1
    drop $name $gate [track_of $gate $sense_nets $sense_y]
    incr index
}
set row4_top [expr {[pin_y set_n G] + 0.8}]

set logic_nets {set reset comp compb q1 q2 vss latp shield latn shield pd compb_gate reset_gate comp_gate set_gate}
set logic_y $row4_top
set top [channel $logic_y $logic_nets]
set row5 [expr {$top + 0.9}]
foreach entry $nmos_logic {
    set name [lindex $entry 0]
    rise $name D [track_of $net_of($name,D) $logic_nets $logic_y]
    rise $name S [track_of $net_of($name,S) $logic_nets $logic_y]
}
set index 0
foreach entry $pmos_logic {
    lassign $entry name drain gate source
    device $name sg13_lv_pmos [expr {($index - 4) * $logic_pitch}] $row5 [expr {$index > 4}] $drain $source w 0.15 l 0.13 nf 1 guard 1
    set gate_track [expr {$gate in {compb reset comp set} ? "${gate}_gate" : $gate}]
    drop $name $gate [track_of $gate_track $logic_nets $logic_y]
    incr index
}
set row5_top [expr {[pin_y set_upper G] + 0.8}]

set output_nets {i1 vdda set i2 reset o1 o2 comp o3 compb}
set output_y $row5_top
set top [channel $output_y $output_nets]
foreach entry $pmos_logic {
    set name [lindex $entry 0]
    rise $name D [track_of $net_of($name,D) $output_nets $output_y]
    rise $name S [track_of $net_of($name,S) $output_nets $output_y]
}
set cell_top [expr {$top + 1.0}]

# every track outside the sr latch spans a width symmetric about the axis, and each track of a
# mirrored pair of nets also reaches the mirror image of its partner's landings, so that both
# sides carry the same wire. inp enters from the left and inn from the right.
set edge [expr {$column(vdda) + 1.0}]
land inp [track_of inp $pair_nets $pair_y] [expr {-$edge}]
land inn [track_of inn $pair_nets $pair_y] $edge
set logic_only {set reset comp compb pd q1 q2 i1 i2 o1 o2 o3}
set partner(inp) inn
set partner(inn) inp
set partner(dp) dn
set partner(dn) dp
set partner(latp) latn
set partner(latn) latp
foreach key [array names landing] {
    lassign [split $key ,] net y
    if {![info exists partner($net)]} continue
    foreach other [array names landing $partner($net),*] {
        set y_other [lindex [split $other ,] 1]
        if {$channel_of($y_other) != $channel_of($y)} continue
        foreach x $landing($other) {lappend mirrored($key) [expr {-$x}]}
    }
}

# tracks, joined to their columns where the net has one
foreach key [array names landing] {
    lassign [split $key ,] net y
    set xs $landing($key)
    if {[info exists column($net)]} {
        lappend xs $column($net)
        via [expr {[info exists column_layer($net)] ? "via4" : "via3"}] $column($net) $y
        lappend reach($net) $y
    }
    if {[info exists mirrored($key)]} {lappend xs {*}$mirrored($key)}
    if {$net ni $logic_only} {foreach x $xs {lappend xs [expr {-$x}]}}
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# one n-well along each pmos row
foreach names {{hold_p precharge_dp precharge_p load_p load_n precharge_n precharge_dn hold_n} {set_upper set_lower reset_upper reset_lower comp_cut comp_compb_p comp_reset_p compb_comp_p compb_set_p}} {
    set corners {}
    foreach name $names {lappend corners {*}$bbox($name)}
    set xs {}
    set ys {}
    foreach {x y} $corners {
        lappend xs $x
        lappend ys $y
    }
    rect nwell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# guard rings on metal1 rails across the whole width, so that the mirrored columns cross the same
# rails: nmos rows to vss on the left, pmos rows to vdda on the right
foreach {row kind} [list $row0 n $row1 n $row2 n $row3 p $row4 n $row5 p] {
    set x [expr {$kind eq "n" ? $column(vss) : $column(vdda)}]
    rect metal1 [expr {$column(vss) - 0.15}] [expr {$row - 0.4}] [expr {$column(vdda) + 0.15}] [expr {$row + 0.08}]
    set y [expr {$row - 0.16}]
    via via1 $x $y
    via via2 $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.145}] [expr {$x + 0.3}] [expr {$y + 0.145}]
    lappend reach([expr {$kind eq "n" ? "vss" : "vdda"}]) $y
}

# columns
foreach net [array names reach] {
    set x $column($net)
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    if {$net in {vss vdda comp pd}} {set high $cell_top}
    if {[info exists column_layer($net)]} {
        rect metal5 [expr {$x - 0.15}] [expr {$low - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.2}]
    } else {
        rect metal3 [expr {$x - 0.1}] [expr {$low - 0.145}] [expr {$x + 0.1}] [expr {$high + 0.145}]
    }
}

# ports on metal, and labels on the inner nets that benches probe
port_label vdda metal3 $column(vdda) $cell_top
port_label vss metal3 $column(vss) $cell_top
port_label inp metal4 [expr {-$edge + 0.2}] [track_of inp $pair_nets $pair_y]
port_label inn metal4 [expr {$edge - 0.2}] [track_of inn $pair_nets $pair_y]
port_label strobe metal4 $column(strobe) [track_of strobe $below $below_y]
port_label pd metal3 $column(pd) $cell_top
port_label pd_b metal4 $column(pd_b) [track_of pd_b $below $below_y]
port_label comp metal3 $column(comp) $cell_top
foreach net {latp latn dp dn tail} {
    port_label $net metal5 $column($net) [lindex $reach($net) 0] 0
}
port_label compb metal3 $column(compb) [lindex $reach(compb) 0] 0

select top cell
puts "necia_comparator: [box values]"
gds write build/layout/necia_comparator.gds
quit -noprompt

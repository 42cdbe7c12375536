drc off
snap internal
cellname rename (UNNAMED) necia_bias
load necia_bias

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# device with the middle of its source and drain pads on x y; pins keep the label positions
proc device {name kind w l x y args} {
    global pin
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 viagate 0 viasrc 0 viadrn 0 {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set bounds [box values]
    set local {}
    foreach port {S D G} {
        findlabel $port
        set at [box values]
        dict set local $port [list [lindex $at 0] [lindex $at 1]]
    }
    load necia_bias
    set mid_x [expr {([lindex [dict get $local S] 0] + [lindex [dict get $local D] 0]) / 2.0}]
    set mid_y [lindex [dict get $local S] 1]
    set origin_x [expr {$x - $mid_x}]
    set origin_y [expr {$y - $mid_y}]
    select cell $name
    move to [format %.3fum [expr {$origin_x + [lindex $bounds 0]}]] [format %.3fum [expr {$origin_y + [lindex $bounds 1]}]]
    select clear
    dict for {port at} $local {
        set pin($name,$port) [list [expr {$origin_x + [lindex $at 0]}] [expr {$origin_y + [lindex $at 1]}]]
    }
}

proc pin_x {name port} {global pin; lindex $pin($name,$port) 0}
proc pin_y {name port} {global pin; lindex $pin($name,$port) 1}

# via1 with its landing pads, centred on x y
proc via {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc bus {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# metal2 from a via at x y up to a metal3 bus
proc riser {x y bus_y} {
    via $x $y
    column $x [expr {$y - 0.145}] [expr {$bus_y + 0.15}]
    via2 $x $bus_y
}

# contact on its diffusion with a 0.1 um margin
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $contact $x1 $y1 $x2 $y2
}

proc pin {layer x y name} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# inner net that the benches probe, named where netgen sees two equal stacks
proc probe {layer x y name} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# short-channel devices in series, gate contacts below, joined gates taken down to a via
proc chain {names kind w l x y} {
    set k 0
    foreach name $names {
        device $name $kind $w $l [expr {$x + $k * 1.17}] $y topc 0 botc 1
        incr k
    }
    set first [lindex $names 0]
    set last [lindex $names end]
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        rect metal1 [expr {[pin_x $a S] - 0.13}] [expr {$y - 0.08}] [expr {[pin_x $b D] + 0.13}] [expr {$y + 0.08}]
    }
    set gate_y [pin_y $first G]
    rect metal1 [expr {[pin_x $first G] - 0.13}] [expr {$gate_y - 0.08}] [expr {[pin_x $last G] + 0.13}] [expr {$gate_y + 0.08}]
    set middle [expr {([pin_x $first G] + [pin_x $last G]) / 2.0}]
    rect metal1 [expr {$middle - 0.08}] [expr {$gate_y - 0.6}] [expr {$middle + 0.08}] $gate_y
    via $middle [expr {$gate_y - 0.6}]
    return [list [pin_x $first D] [pin_x $last S] $middle [expr {$gate_y - 0.6}]]
}

# pad of a chain end carried sideways to a via
proc chain_via {pad_x y via_x} {
    rect metal1 [expr {min($pad_x - 0.13, $via_x)}] [expr {$y - 0.08}] [expr {max($pad_x + 0.13, $via_x)}] [expr {$y + 0.08}]
    via $via_x $y
}

# chain end to the vss tap row below it
proc chain_vss {pad_x y tap_y} {
    rect metal1 [expr {$pad_x - 0.85}] [expr {$y - 0.08}] [expr {$pad_x + 0.13}] [expr {$y + 0.08}]
    rect metal1 [expr {$pad_x - 0.85}] $tap_y [expr {$pad_x - 0.55}] [expr {$y + 0.08}]
}

# nmos mirror rows, bottom to top; r reference, a ibn, b vbp branch, c vcasp branch, d dummy
set norder {d r a r b r c r a r d}
set npitch 7.4
set ny0 5.0
set segment_x {}
for {set k 0} {$k < 5} {incr k} {lappend segment_x [expr {5.34 + $k * 10.98}]}
set top_x [expr {[lindex $segment_x 4] + 6.98}]
set cascode1_x [expr {$top_x + 6.98}]
set cascode2_x [expr {$cascode1_x + 10.98}]
set nright [expr {$cascode2_x + 5.32}]
set ngate_x [lindex $segment_x 2]
set iref_x $cascode1_x
array set output_x {a 70.5 b 74.0 c 77.5}
array set output_low {}
set nrows [llength $norder]

for {set i 0} {$i < $nrows} {incr i} {
    set y [expr {$ny0 + $i * $npitch}]
    set kind [lindex $norder $i]
    for {set k 0} {$k < 5} {incr k} {
        device mn${i}_[expr {$k + 1}] nmos 3 10 [lindex $segment_x $k] $y
    }
    device mn${i}_t nmos 5 2 $top_x [expr {$y - 1.0}]
    device mc${i}_1 nmos 1 10 $cascode1_x $y
    device mc${i}_2 nmos 1 10 $cascode2_x $y

    # source to the vss bar
    rect metal1 -0.5 [expr {$y - 0.5}] 0.28 [expr {$y + 0.5}]

    if {$kind eq "d"} {
        # dummy with every terminal on vss
        rect metal1 0.02 [expr {$y - 1.8}] [expr {$top_x + 1.32}] [expr {$y + 1.8}]
        rect metal1 [expr {$top_x - 1.32}] [expr {$y - 3.8}] [expr {$top_x + 1.32}] [expr {$y + 1.8}]
        rect metal1 [expr {$top_x + 1.06}] [expr {$y - 0.8}] $nright [expr {$y + 0.8}]
        continue
    }

    # series joints
    for {set k 0} {$k < 4} {incr k} {
        set x [lindex $segment_x $k]
        rect metal1 [expr {$x + 5.06}] [expr {$y - 0.5}] [expr {$x + 5.92}] [expr {$y + 0.5}]
    }
    rect metal1 [expr {[lindex $segment_x 4] + 5.06}] [expr {$y - 0.5}] [expr {$top_x - 1.06}] [expr {$y + 0.5}]
    rect metal1 [expr {$top_x + 1.06}] [expr {$y - 0.35}] [expr {$cascode1_x - 5.06}] [expr {$y + 0.35}]
    rect metal1 [expr {$cascode1_x + 5.06}] [expr {$y - 0.35}] [expr {$cascode2_x - 5.06}] [expr {$y + 0.35}]

    # ngate along the stack gates, iref along the cascode gates
    rect metal1 0.36 [expr {$y + 1.64}] [expr {$top_x + 0.98}] [expr {$y + 1.8}]
    rect metal1 [expr {$cascode1_x - 4.98}] [expr {$y + 0.64}] [expr {$cascode2_x + 4.98}] [expr {$y + 0.8}]
    via $ngate_x [expr {$y + 1.72}]
    via $iref_x [expr {$y + 0.72}]

    if {$kind eq "r"} {
        # diode at the top device, iref at the cascode drain
        rect metal1 [expr {$top_x + 0.98}] [expr {$y + 1.3}] [expr {$top_x + 1.32}] [expr {$y + 1.8}]
        rect metal1 [expr {$cascode2_x + 4.98}] [expr {$y + 0.3}] $nright [expr {$y + 0.8}]
    } else {
        set x $output_x($kind)
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] $nright [expr {$y + 0.15}]
        via $x $y
        if {![info exists output_low($kind)]} {
            set output_low($kind) $y
            if {$kind eq "a"} {probe metal1 [expr {($top_x + $cascode1_x - 3.98) / 2.0}] $y nn2a_d}
        }
    }
}
set ntop [expr {$ny0 + ($nrows - 1) * $npitch}]

# substrate tap rows between the mirror rows, joined by the vss bar on the left
for {set i 0} {$i <= $nrows} {incr i} {
    set y [expr {$ny0 + $i * $npitch - 4.68}]
    tap ptapc ptap -1.3 [expr {$y - 0.15}] [expr {$nright + 0.1}] [expr {$y + 0.15}]
}
set ntap_top [expr {$ny0 + $nrows * $npitch - 4.68}]

# pmos mirror rows, bottom to top; 1 the vbp diode, 2 ibp, 3 vcasn branch, d dummy
set porder {d 2 1 2 3 d}
set ppitch 10.4
set py0 15.0
set px0 86.0
set pseg_x [list [expr {$px0 + 1.34}] [expr {$px0 + 4.32}] [expr {$px0 + 7.30}]]
set ptop_x [expr {$px0 + 9.78}]
set pright [expr {$ptop_x + 0.82}]
set vbp_x [lindex $pseg_x 1]
set np2_x 97.6
set vcasn_x 99.3
set vcasp_x 100.0
set vbp_low {}
set np2_low {}
set vcasn_row {}
set prows [llength $porder]

for {set j 0} {$j < $prows} {incr j} {
    set y [expr {$py0 + $j * $ppitch}]
    set kind [lindex $porder $j]
    for {set k 0} {$k < 3} {incr k} {
        device mp${j}_[expr {$k + 1}] pmos 8 2 [lindex $pseg_x $k] $y
    }
    device mp${j}_t pmos 8 1 $ptop_x $y

    # source to the vdda bar
    rect metal1 [expr {$px0 - 0.5}] [expr {$y - 1.0}] [expr {$px0 + 0.28}] [expr {$y + 1.0}]

    if {$kind eq "d"} {
        rect metal1 [expr {$px0 + 0.02}] [expr {$y - 4.3}] $pright [expr {$y + 4.3}]
        continue
    }
    foreach x $pseg_x {
        rect metal1 [expr {$x + 1.06}] [expr {$y - 3.0}] [expr {$x + 1.92}] [expr {$y + 3.0}]
    }
    rect metal1 [expr {[lindex $pseg_x 0] - 0.98}] [expr {$y + 4.14}] [expr {$ptop_x + 0.48}] [expr {$y + 4.3}]
    via $vbp_x [expr {$y + 4.22}]
    if {$vbp_low eq ""} {set vbp_low [expr {$y + 4.22}]}
    switch $kind {
        1 {
            rect metal1 [expr {$ptop_x + 0.48}] [expr {$y + 3.8}] $pright [expr {$y + 4.3}]
        }
        2 {
            rect metal1 [expr {$ptop_x + 0.56}] [expr {$y - 0.15}] [expr {$np2_x + 0.15}] [expr {$y + 0.15}]
            via $np2_x $y
            if {$np2_low eq ""} {set np2_low $y}
        }
        3 {
            rect metal1 [expr {$ptop_x + 0.56}] [expr {$y - 0.15}] [expr {$vcasn_x + 0.15}] [expr {$y + 0.15}]
            via $vcasn_x $y
        }
    }
}

# pmos switch row above the mirrors: vbp and vcasp pull-ups, ibp cut
set sy [expr {$py0 + $prows * $ppitch - 0.6}]
set msp [chain {msp} pmos 0.15 1 88.0 $sy]
set msc [chain {msc} pmos 0.15 0.13 92.5 $sy]
set msq [chain {msq} pmos 0.3 0.13 95.6 $sy]
set ptap_top [expr {$py0 + $prows * $ppitch + 2.0}]
rect metal1 [expr {[lindex $msp 0] - 0.13}] [expr {$sy - 0.08}] [expr {[lindex $msp 0] + 0.13}] $ptap_top
rect metal1 [expr {[lindex $msc 0] - 0.13}] [expr {$sy - 0.08}] [expr {[lindex $msc 0] + 0.13}] $ptap_top
chain_via [lindex $msp 1] $sy $vbp_x
chain_via [lindex $msq 1] $sy $np2_x
chain_via [lindex $msc 1] $sy 93.4
chain_via [lindex $msq 0] $sy 94.7

# nwell of the pmos block and its vdda taps, joined by the vdda bar on the left
rect nwell [expr {$px0 - 2.0}] [expr {$py0 - 6.0}] [expr {$px0 + 11.3}] [expr {$ptap_top + 0.8}]
for {set j 0} {$j <= $prows} {incr j} {
    set y [expr {$py0 + $j * $ppitch - 5.2}]
    tap nsc nsd [expr {$px0 - 1.3}] [expr {$y - 0.15}] $pright [expr {$y + 0.15}]
}
tap nsc nsd [expr {$px0 - 1.3}] [expr {$ptap_top - 0.15}] $pright [expr {$ptap_top + 0.15}]
rect metal1 [expr {$px0 - 1.3}] [expr {$py0 - 5.35}] [expr {$px0 - 0.5}] [expr {$ptap_top + 0.15}]

# nmos switch row above the mirrors: ngate and iref parks, vcasn park, output cuts
set ty [expr {$ntap_top + 2.3}]
set msg [chain {msg_1 msg_2 msg_3} nmos 0.15 0.13 24.0 $ty]
set msi [chain {msi_1 msi_2 msi_3} nmos 0.15 0.13 59.9 $ty]
set msn [chain {msn} nmos 0.15 0.13 45.0 $ty]
set ms2 [chain {ms2_1 ms2_2} nmos 0.3 0.13 68.6 $ty]
set ms3 [chain {ms3_1 ms3_2} nmos 0.3 0.13 72.1 $ty]
set ms4 [chain {ms4_1 ms4_2} nmos 0.3 0.13 75.6 $ty]
foreach parked [list $msg $msi $msn] {
    chain_vss [lindex $parked 0] $ty [expr {$ntap_top - 0.15}]
}
chain_via [lindex $msg 1] $ty $ngate_x
chain_via [lindex $msi 1] $ty $iref_x
chain_via [lindex $msn 1] $ty 45.9
chain_via [lindex $ms2 1] $ty $output_x(a)
chain_via [lindex $ms3 1] $ty $output_x(b)
chain_via [lindex $ms4 1] $ty $output_x(c)
chain_via [lindex $ms2 0] $ty 67.7
chain_via [lindex $ms3 0] $ty 71.2
chain_via [lindex $ms4 0] $ty 74.7

# vertical nets on metal2
column $ngate_x [expr {$ny0 + $npitch + 1.5}] [expr {$ty + 0.15}]
column $iref_x [expr {$ny0 + $npitch + 0.5}] [expr {$ty + 7.0}]
foreach kind {a b c} {
    column $output_x($kind) [expr {$output_low($kind) - 0.15}] [expr {$ty + 0.15}]
}
column $vbp_x [expr {$vbp_low - 0.15}] [expr {$sy + 0.15}]
column $np2_x [expr {$np2_low - 0.15}] [expr {$sy + 0.15}]

# metal3 buses above the switch rows
set pd_y [expr {$ty + 2.0}]
set pd_b_y [expr {$pd_y + 0.8}]
set vbp_y [expr {$pd_y + 1.6}]
set vcasp_y [expr {$pd_y + 2.4}]
set vcasn_y [expr {$pd_y + 3.2}]
set edge [expr {$ty + 6.5}]
bus $pd_y -1.3 [expr {[lindex $msq 2] + 0.15}]
bus $pd_b_y -1.3 [expr {[lindex $msc 2] + 0.15}]
bus $vbp_y 71.05 [expr {$vbp_x + 0.15}]
bus $vcasp_y 74.55 [expr {$vcasp_x + 0.15}]
bus $vcasn_y 45.75 [expr {$vcasn_x + 0.15}]
foreach parked [list $msg $msi $msn $msq] {
    riser [lindex $parked 2] [lindex $parked 3] $pd_y
}
foreach cut [list $ms2 $ms3 $ms4 $msp $msc] {
    riser [lindex $cut 2] [lindex $cut 3] $pd_b_y
}
column $vbp_x $sy [expr {$vbp_y + 0.15}]
via2 $vbp_x $vbp_y
column 71.2 $ty [expr {$vbp_y + 0.15}]
via2 71.2 $vbp_y
column 74.7 $ty [expr {$vcasp_y + 0.15}]
via2 74.7 $vcasp_y
column 93.4 $sy [expr {$vcasp_y + 0.15}]
via2 93.4 $vcasp_y
column 45.9 $ty [expr {$vcasn_y + 0.15}]
via2 45.9 $vcasn_y
column 67.7 $ty $edge
column 94.7 $sy $edge

# vcasn generator below the nmos mirrors: seven triode devices and two cascode replicas in series
set gy -2.0
set triode_x {}
for {set k 0} {$k < 7} {incr k} {lappend triode_x [expr {5.37 + $k * 11.04}]}
set replica_x [list [expr {[lindex $triode_x 6] + 11.01}] [expr {[lindex $triode_x 6] + 21.99}]]
for {set k 0} {$k < 7} {incr k} {
    device mtn_[expr {$k + 1}] nmos 0.25 10 [lindex $triode_x $k] $gy
}
device mcn_1 nmos 0.5 10 [lindex $replica_x 0] $gy
device mcn_2 nmos 0.5 10 [lindex $replica_x 1] $gy
rect metal1 -0.5 [expr {$gy - 0.08}] 0.28 [expr {$gy + 0.08}]
for {set k 0} {$k < 6} {incr k} {
    set x [lindex $triode_x $k]
    rect metal1 [expr {$x + 5.09}] [expr {$gy - 0.08}] [expr {$x + 11.04 - 5.09}] [expr {$gy + 0.08}]
}
rect metal1 [expr {[lindex $triode_x 6] + 5.09}] [expr {$gy - 0.08}] [expr {[lindex $replica_x 0] - 5.06}] [expr {$gy + 0.08}]
rect metal1 [expr {[lindex $replica_x 0] + 5.06}] [expr {$gy - 0.15}] [expr {[lindex $replica_x 1] - 5.06}] [expr {$gy + 0.15}]
rect metal1 [expr {[lindex $triode_x 0] - 4.98}] [expr {$gy + 0.265}] [expr {[lindex $triode_x 6] + 4.98}] [expr {$gy + 0.425}]
rect metal1 [expr {[lindex $replica_x 0] - 4.98}] [expr {$gy + 0.39}] [expr {[lindex $replica_x 1] + 4.98}] [expr {$gy + 0.55}]
set replica_right [expr {[lindex $replica_x 1] + 5.32}]
rect metal1 [expr {[lindex $replica_x 1] + 4.98}] [expr {$gy + 0.1}] $replica_right [expr {$gy + 0.55}]

# the two gate groups differ in width, so they meet on metal2
set triode_via [lindex $triode_x 3]
set replica_via [lindex $replica_x 0]
via $triode_via [expr {$gy + 0.345}]
via $replica_via [expr {$gy + 0.47}]
rect metal2 [expr {$triode_via - 0.15}] [expr {$gy + 0.2}] [expr {$replica_via + 0.15}] [expr {$gy + 0.62}]
rect metal1 [expr {$replica_right - 0.26}] [expr {$gy - 0.15}] [expr {$vcasn_x + 0.15}] [expr {$gy + 0.15}]
via $vcasn_x $gy
column $vcasn_x [expr {$gy - 0.15}] [expr {$vcasn_y + 0.15}]
via2 $vcasn_x $vcasn_y
set gtap [expr {$gy - 2.0}]
tap ptapc ptap -1.3 [expr {$gtap - 0.15}] [expr {$vcasn_x + 0.3}] [expr {$gtap + 0.15}]
rect metal1 -1.3 [expr {$gtap - 0.15}] -0.5 [expr {$ny0 - 4.53}]

# vcasp generator in its own well: three triode devices and the cascode replica
set hy -7.3
set htriode_x {63.4 74.38 85.36}
set hreplica_x [expr {[lindex $htriode_x 2] + 6.48}]
for {set k 0} {$k < 3} {incr k} {
    device mtp_[expr {$k + 1}] pmos 0.5 10 [lindex $htriode_x $k] $hy
}
device mcp pmos 1 1 $hreplica_x $hy
for {set k 0} {$k < 2} {incr k} {
    set x [lindex $htriode_x $k]
    rect metal1 [expr {$x + 5.06}] [expr {$hy - 0.15}] [expr {$x + 10.98 - 5.06}] [expr {$hy + 0.15}]
}
set last [lindex $htriode_x 2]
rect metal1 [expr {$last + 5.06}] [expr {$hy - 0.15}] [expr {$hreplica_x - 0.56}] [expr {$hy + 0.15}]
rect metal1 [expr {[lindex $htriode_x 0] - 4.98}] [expr {$hy + 0.39}] [expr {$last + 4.98}] [expr {$hy + 0.55}]
rect metal1 [expr {$last + 4.68}] [expr {$hy + 0.39}] [expr {$last + 5.44}] [expr {$hy + 0.8}]
rect metal1 [expr {$last + 5.29}] [expr {$hy + 0.64}] [expr {$hreplica_x - 0.48}] [expr {$hy + 0.8}]
rect metal1 [expr {$hreplica_x + 0.48}] [expr {$hy + 0.3}] [expr {$hreplica_x + 0.82}] [expr {$hy + 0.8}]
rect metal1 [expr {$hreplica_x + 0.56}] [expr {$hy - 0.15}] [expr {$vcasp_x + 0.15}] [expr {$hy + 0.15}]
via $vcasp_x $hy
column $vcasp_x [expr {$hy - 0.15}] [expr {$vcasp_y + 0.15}]
via2 $vcasp_x $vcasp_y
set htap [expr {$hy - 1.9}]
set hleft [expr {[lindex $htriode_x 0] - 5.6}]
rect metal1 $hleft [expr {$hy - 0.15}] [expr {[lindex $htriode_x 0] - 5.06}] [expr {$hy + 0.15}]
rect metal1 $hleft $htap [expr {$hleft + 0.3}] [expr {$hy + 0.15}]
tap nsc nsd $hleft [expr {$htap - 0.15}] [expr {$hreplica_x + 0.8}] [expr {$htap + 0.15}]
rect nwell [expr {$hleft - 0.6}] [expr {$htap - 0.7}] [expr {$hreplica_x + 1.6}] [expr {$hy + 1.4}]

# vdda from the pmos block down to the generator's well
via [expr {$px0 - 0.9}] [expr {$py0 - 5.2}]
via [expr {$px0 - 0.9}] $htap
column [expr {$px0 - 0.9}] [expr {$htap - 0.145}] [expr {$py0 - 5.055}]

# vss bar
rect metal1 -1.3 [expr {$ny0 - 4.83}] -0.5 [expr {$ntap_top + 0.15}]

# ports
pin metal1 -0.9 [expr {$ny0 + 2.5 * $npitch}] vss
pin metal1 [expr {$px0 - 0.9}] [expr {$py0 + 2.5 * $ppitch}] vdda
pin metal2 $iref_x [expr {$edge - 0.2}] iref
pin metal2 67.7 [expr {$edge - 0.2}] ibn
pin metal2 94.7 [expr {$edge - 0.2}] ibp
pin metal3 -1.0 $pd_y pd
pin metal3 -1.0 $pd_b_y pd_b
pin metal2 $vcasn_x [expr {$vcasn_y - 0.5}] vcasn
pin metal2 $vcasp_x [expr {$vcasp_y - 0.5}] vcasp

select top cell
puts "necia_bias: [box values]"
file mkdir build/layout
gds write build/layout/necia_bias.gds
quit -noprompt

drc off
snap internal
cellname rename (UNNAMED) necia_dac
load necia_dac

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc device {name kind w l x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf 1 viagate 0 viasrc 0 viadrn 0 {*}$args
}

# via1 with its landing pads, centred on x y
proc via {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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

# row order of both mirrors, bottom to top: dummy, two reference halves, two output halves, two reference halves, dummy
set order {d r r o o r r d}
set rows [llength $order]

# pmos source mirror, each half unit two 2 x 10 um segments and a 0.15 x 0.6 um cascode
set ppitch 3.1
set pseg 11.3
set pcasc [expr {2 * $pseg}]
set pcasc_l 0.6
set pdrain [expr {$pcasc + $pcasc_l + 0.77}]
set pright [expr {$pdrain + 0.99}]
set vcasp_x [expr {$pcasc + $pcasc_l / 2.0 + 0.68}]
set ptop [expr {($rows - 1) * $ppitch + 2.74}]
set prefs {}
set pouts {}
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {$i * $ppitch}]
    set kind [lindex $order $i]
    device mp${i}_1 pmos 2 10 0 $y
    device mp${i}_2 pmos 2 10 $pseg $y
    device mp${i}_c pmos 0.15 $pcasc_l $pcasc [expr {$y + 0.91}] botc 0

    # series joints and the mirror gate
    rect metal1 10.71 [expr {$y + 0.44}] [expr {$pseg + 0.59}] [expr {$y + 2.20}]
    rect metal1 [expr {$pseg + 10.71}] [expr {$y + 1.29}] [expr {$pcasc + 0.59}] [expr {$y + 1.45}]
    rect metal1 10.63 [expr {$y + 2.51}] [expr {$pseg + 0.67}] [expr {$y + 2.67}]

    # source to the vdda bar
    rect metal1 -0.8 [expr {$y + 0.44}] 0.59 [expr {$y + 2.30}]

    if {$kind eq "d"} {
        # dummy with every terminal on vdda
        rect metal1 0.33 [expr {$y + 1.29}] [expr {$pdrain + 0.26}] [expr {$y + 1.45}]
        rect metal1 5.5 [expr {$y + 1.29}] 5.8 [expr {$y + 2.67}]
        rect metal1 [expr {$pseg + 5.5}] [expr {$y + 1.29}] [expr {$pseg + 5.8}] [expr {$y + 2.67}]
        rect metal1 [expr {$pcasc + 0.33}] [expr {$y + 1.29}] [expr {$pdrain + 0.26}] [expr {$y + 1.755}]
        continue
    }
    via [expr {$pseg + 5.65}] [expr {$y + 2.59}]
    via $vcasp_x [expr {$y + 1.715}]
    if {$kind eq "r"} {
        rect metal1 $pdrain [expr {$y + 1.29}] [expr {$pdrain + 0.88}] [expr {$y + 1.45}]
        via [expr {$pdrain + 0.735}] [expr {$y + 1.37}]
        lappend prefs $y
    } else {
        rect metal1 $pdrain [expr {$y + 1.29}] [expr {$pright + 0.91}] [expr {$y + 1.45}]
        lappend pouts $y
    }
}

# pmos well and its vdda taps, the right column broken where psw leaves
# Well ties are nsc rather than ntapc, because Magic writes nBuLay under any well that holds an
# ntap, and the switch wells then extract as vertical pnp devices.
set pwell_right [expr {$pright + 0.9}]
rect nwell -2.3 -1.6 $pwell_right [expr {$ptop + 4.2}]
rect metal1 -0.8 -1.2 -0.3 [expr {$ptop + 1.0}]
tap nsc nsd -1.8 -1.2 -1.0 [expr {$ptop + 0.4}]
rect metal1 -1.8 -0.6 -0.3 [expr {$ptop + 0.4}]
tap nsc nsd -1.8 -1.2 [expr {$pright + 0.5}] -0.9
tap nsc nsd -1.8 [expr {$ptop + 0.4}] [expr {$pright + 0.5}] [expr {$ptop + 0.7}]
set gap_low [expr {[lindex $pouts 0] + 0.9}]
set gap_high [expr {[lindex $pouts 1] + 1.8}]
tap nsc nsd [expr {$pright + 0.2}] -0.9 [expr {$pright + 0.5}] $gap_low
tap nsc nsd [expr {$pright + 0.2}] $gap_high [expr {$pright + 0.5}] [expr {$ptop + 0.4}]

# ibn bars on the mirror gates and the reference drains, vcasp bar on the cascodes
set first [expr {$ppitch + 0.3}]
set last [expr {($rows - 2) * $ppitch + 2.4}]
set ibn_gate [expr {$pseg + 5.65}]
set ibn_drain [expr {$pdrain + 0.735}]
rect metal2 [expr {$ibn_gate - 0.15}] $first [expr {$ibn_gate + 0.15}] [expr {$ptop + 2.0}]
rect metal2 [expr {$ibn_gate - 0.15}] [expr {$ptop + 1.7}] [expr {$ibn_drain + 0.15}] [expr {$ptop + 2.0}]

# The drain bar stops short of the output rows, and its lower half joins the gate bar on metal3
# below them, because psw couples into ibn where the bar crosses it and that charge returns
# through the mirror.
set plow_top [expr {[lindex $pouts 0] - $ppitch + 1.52}]
set phigh_bottom [expr {[lindex $pouts 1] + $ppitch + 1.22}]
rect metal2 [expr {$ibn_drain - 0.15}] $first [expr {$ibn_drain + 0.15}] $plow_top
rect metal2 [expr {$ibn_drain - 0.15}] $phigh_bottom [expr {$ibn_drain + 0.15}] [expr {$ptop + 2.0}]
via2 $ibn_drain [expr {$first + 0.15}]
via2 $ibn_gate [expr {$first + 0.15}]
rect metal3 [expr {$ibn_gate - 0.15}] $first [expr {$ibn_drain + 0.15}] [expr {$first + 0.3}]
rect metal2 [expr {$vcasp_x - 0.15}] -3.0 [expr {$vcasp_x + 0.15}] $last

# power-down pull-up of ibn
set kx 4.0
set ky [expr {$ptop + 2.5}]
set pd_b_x [expr {$kx + 1.18}]
set pd_b_y [expr {$ky + 1.1}]
device mkp pmos 0.15 1 $kx $ky topc 1 botc 0
rect metal1 -0.8 [expr {$ptop + 0.4}] -0.3 [expr {$ky + 0.54}]
rect metal1 -0.8 [expr {$ky + 0.38}] [expr {$kx + 0.59}] [expr {$ky + 0.54}]
rect metal1 [expr {$kx + 1.77}] [expr {$ky + 0.38}] [expr {$kx + 2.7}] [expr {$ky + 0.54}]
via [expr {$kx + 2.7}] [expr {$ky + 0.46}]
rect metal2 [expr {$kx + 2.55}] [expr {$ptop + 1.7}] [expr {$kx + 2.85}] [expr {$ky + 0.61}]
rect metal2 [expr {$kx + 2.55}] [expr {$ptop + 1.7}] [expr {$ibn_gate + 0.15}] [expr {$ptop + 2.0}]
rect metal1 [expr {$kx + 0.70}] [expr {$ky + 0.685}] [expr {$kx + 1.66}] [expr {$ky + 1.3}]

# switches, node and dump beside the output cascodes
set center [expr {$ptop / 2.0}]
set sx [expr {$pright + 1.25}]
set tx [expr {$sx + 2.6}]
set top [expr {$center + 0.9}]
set bottom [expr {$center - 1.6}]
device mpsn pmos 0.15 0.13 $sx $top topc 0 botc 1
device mnsn nmos 0.15 0.13 $tx $top topc 0 botc 1
device mnsd nmos 0.15 0.5 $sx $bottom topc 1 botc 0
device mpsd pmos 0.15 0.5 $tx $bottom topc 1 botc 0

# psw from the pmos output cascodes, at minimum width to keep the switched drain small
set psw_x [expr {$pright + 0.75}]
rect metal1 $psw_x [expr {[lindex $pouts 0] + 1.29}] [expr {$psw_x + 0.16}] [expr {[lindex $pouts 1] + 1.45}]
rect metal1 $psw_x [expr {$top + 0.44}] [expr {$sx + 0.59}] [expr {$top + 0.60}]
rect metal1 $psw_x [expr {$bottom + 0.175}] [expr {$sx + 0.28}] [expr {$bottom + 0.335}]

# node between the two node switches, leaving upward
rect metal1 [expr {$sx + 0.90}] [expr {$top + 0.44}] [expr {$tx + 0.28}] [expr {$top + 0.60}]
set node_x [expr {($sx + 0.90 + $tx + 0.28) / 2.0}]
via $node_x [expr {$top + 0.52}]
rect metal2 [expr {$node_x - 0.15}] [expr {$top + 0.37}] [expr {$node_x + 0.15}] [expr {$ptop + 4.0}]

# dump below the dump switches, on the tap of the mpsd well
set dump_y [expr {$bottom - 0.9}]
rect metal1 [expr {$sx + 0.96}] [expr {$dump_y}] [expr {$sx + 1.22}] [expr {$bottom + 0.335}]
rect metal1 [expr {$sx + 0.96}] $dump_y [expr {$tx + 0.33}] [expr {$dump_y + 0.3}]
tap nsc nsd [expr {$tx + 0.33}] $dump_y [expr {$tx + 1.33}] [expr {$dump_y + 0.3}]
rect metal1 [expr {$tx + 0.33}] [expr {$dump_y + 0.3}] [expr {$tx + 0.59}] [expr {$bottom + 0.54}]
rect nwell [expr {$tx - 0.2}] [expr {$dump_y - 0.35}] [expr {$tx + 1.86}] [expr {$bottom + 0.92}]
rect nwell $pwell_right [expr {$top - 0.2}] [expr {$sx + 1.49}] [expr {$top + 0.98}]

# dpm between the rows, leaving downward between the dump switches and away from psw and nsw
set dpm_y [expr {$center - 0.45}]
rect metal1 [expr {$sx + 0.59}] $dpm_y [expr {$tx + 0.90}] [expr {$dpm_y + 0.25}]
rect metal1 [expr {$sx + 0.615}] [expr {$dpm_y + 0.25}] [expr {$sx + 0.875}] [expr {$top + 0.23}]
rect metal1 [expr {$tx + 0.305}] [expr {$dpm_y + 0.25}] [expr {$tx + 0.565}] [expr {$top + 0.23}]
rect metal1 [expr {$sx + 0.59}] [expr {$bottom + 0.64}] [expr {$sx + 0.85}] $dpm_y
rect metal1 [expr {$tx + 0.70}] [expr {$bottom + 0.845}] [expr {$tx + 0.90}] $dpm_y
set dpm_x [expr {($sx + $tx + 1.6) / 2.0}]
via $dpm_x [expr {$dpm_y + 0.125}]
rect metal2 [expr {$dpm_x - 0.15}] -3.0 [expr {$dpm_x + 0.15}] [expr {$dpm_y + 0.27}]

# nmos sink mirror, each half unit eight 0.4 x 10 um segments and a 0.15 x 3 um cascode
set nx [expr {$tx + 2.6}]
set npitch 1.4
set nseg 10.98
set ncasc_l 3
set vcasn_x [expr {$nx + $ncasc_l / 2.0 + 0.37}]
set ny [expr {$center - (($rows - 1) * $npitch + 1.14) / 2.0}]
set nfirst [expr {$nx + $ncasc_l + 1.04}]
set nright [expr {$nfirst + 8 * $nseg - 0.3}]
set nouts {}
for {set i 0} {$i < $rows} {incr i} {
    set y [expr {$ny + $i * $npitch}]
    set kind [lindex $order $i]
    device mnc$i nmos 0.15 $ncasc_l $nx [expr {$y + 0.315}] botc 0
    for {set k 8} {$k >= 1} {incr k -1} {
        device mn${i}_$k nmos 0.4 10 [expr {$nfirst + (8 - $k) * $nseg}] $y
    }

    # series joints, bridged gates and the source to the vss bar
    rect metal1 [expr {$nx + $ncasc_l + 0.46}] [expr {$y + 0.49}] [expr {$nfirst + 0.28}] [expr {$y + 0.65}]
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$nfirst + $k * $nseg}]
        rect metal1 [expr {$x + 10.40}] [expr {$y + 0.44}] [expr {$x + $nseg + 0.28}] [expr {$y + 0.70}]
        rect metal1 [expr {$x + 10.32}] [expr {$y + 0.91}] [expr {$x + $nseg + 0.36}] [expr {$y + 1.07}]
    }
    rect metal1 [expr {$nright - 0.28}] [expr {$y + 0.44}] [expr {$nright + 0.8}] [expr {$y + 0.70}]

    if {$kind eq "d"} {
        # dummy with every terminal on vss
        rect metal1 [expr {$nx + 0.02}] [expr {$y + 0.49}] [expr {$nx + $ncasc_l + 0.72}] [expr {$y + 0.65}]
        rect metal1 [expr {$nfirst + 0.02}] [expr {$y + 0.44}] $nright [expr {$y + 0.70}]
        rect metal1 [expr {$nx + 0.02}] [expr {$y + 0.49}] [expr {$nx + $ncasc_l + 0.72}] [expr {$y + 0.955}]
        for {set k 0} {$k < 8} {incr k} {
            set x [expr {$nfirst + $k * $nseg}]
            rect metal1 [expr {$x + 5.2}] [expr {$y + 0.44}] [expr {$x + 5.5}] [expr {$y + 1.07}]
        }
        continue
    }
    via [expr {$nfirst + 4 * $nseg + 5.34}] [expr {$y + 0.99}]
    via $vcasn_x [expr {$y + 0.915}]
    if {$kind eq "r"} {
        rect metal1 [expr {$nx - 0.65}] [expr {$y + 0.49}] [expr {$nx + 0.28}] [expr {$y + 0.65}]
        via [expr {$nx - 0.505}] [expr {$y + 0.57}]
    } else {
        rect metal1 [expr {$nx - 0.9}] [expr {$y + 0.49}] [expr {$nx + 0.28}] [expr {$y + 0.65}]
        lappend nouts $y
    }
}

# nsw from the nmos output cascodes
set nsw_x [expr {$nx - 0.9}]
rect metal1 $nsw_x [expr {$bottom + 0.38}] [expr {$nsw_x + 0.16}] [expr {$top + 0.60}]
rect metal1 [expr {$tx + 0.59}] [expr {$top + 0.44}] [expr {$nsw_x + 0.16}] [expr {$top + 0.60}]
rect metal1 [expr {$tx + 1.27}] [expr {$bottom + 0.38}] [expr {$nsw_x + 0.16}] [expr {$bottom + 0.54}]

# ibp bars on the mirror gates and the reference drains, vcasn bar on the cascodes
set ntop [expr {$ny + ($rows - 1) * $npitch + 1.14}]
set nfirst_y [expr {$ny + $npitch + 0.4}]
set nlast_y [expr {$ny + ($rows - 2) * $npitch + 1.14}]
set ibp_gate [expr {$nfirst + 4 * $nseg + 5.34}]
set ibp_drain [expr {$nx - 0.505}]
rect metal2 [expr {$ibp_gate - 0.15}] [expr {$ny - 3.0}] [expr {$ibp_gate + 0.15}] [expr {$ntop + 2.0}]
set nlow_top [expr {[lindex $nouts 0] - $npitch + 0.72}]
set nhigh_bottom [expr {[lindex $nouts 1] + $npitch + 0.42}]
rect metal2 [expr {$ibp_drain - 0.15}] $nfirst_y [expr {$ibp_drain + 0.15}] $nlow_top
rect metal2 [expr {$ibp_drain - 0.15}] $nhigh_bottom [expr {$ibp_drain + 0.15}] [expr {$ntop + 2.0}]
via2 $ibp_drain [expr {$nfirst_y + 0.15}]
via2 $ibp_gate [expr {$nfirst_y + 0.15}]
rect metal3 [expr {$ibp_drain - 0.15}] $nfirst_y [expr {$ibp_gate + 0.15}] [expr {$nfirst_y + 0.3}]
rect metal2 [expr {$ibp_drain - 0.15}] [expr {$ntop + 1.7}] [expr {$ibp_gate + 0.15}] [expr {$ntop + 2.0}]
rect metal2 [expr {$vcasn_x - 0.15}] [expr {$ny - 3.0}] [expr {$vcasn_x + 0.15}] $nlast_y

# substrate taps on vss, right column and rows above and below
rect metal1 [expr {$nright + 0.3}] [expr {$ny - 1.0}] [expr {$nright + 0.8}] [expr {$ntop + 1.0}]
tap ptapc ptap [expr {$nright + 1.2}] [expr {$ny - 1.0}] [expr {$nright + 1.5}] [expr {$ntop + 1.0}]
rect metal1 [expr {$nright + 0.3}] [expr {$ny - 1.0}] [expr {$nright + 1.5}] [expr {$ny - 0.7}]
rect metal1 [expr {$nright + 0.3}] [expr {$ntop + 0.7}] [expr {$nright + 1.5}] [expr {$ntop + 1.0}]
tap ptapc ptap [expr {$nx - 1.0}] [expr {$ny - 1.0}] [expr {$nright + 1.2}] [expr {$ny - 0.7}]
tap ptapc ptap [expr {$nx - 1.0}] [expr {$ntop + 0.7}] [expr {$nright + 1.2}] [expr {$ntop + 1.0}]

# power-down pull-down of ibp, three in series
set kx [expr {$ibp_gate + 2.0}]
set ky [expr {$ny - 3.2}]
for {set k 0} {$k < 3} {incr k} {
    device mkn$k nmos 0.15 0.13 [expr {$kx + $k * 1.17}] $ky topc 0 botc 1
}
rect metal1 [expr {$kx + 0.59}] [expr {$ky + 0.44}] [expr {$kx + 1.19}] [expr {$ky + 0.60}]
rect metal1 [expr {$kx + 1.76}] [expr {$ky + 0.44}] [expr {$kx + 2.36}] [expr {$ky + 0.60}]
rect metal1 [expr {$kx + 0.305}] [expr {$ky + 0.07}] [expr {$kx + 2.905}] [expr {$ky + 0.23}]
rect metal1 [expr {$kx - 0.6}] [expr {$ky + 0.44}] [expr {$kx + 0.28}] [expr {$ky + 0.60}]
via [expr {$kx - 0.6}] [expr {$ky + 0.52}]
rect metal2 [expr {$ibp_gate - 0.15}] [expr {$ky + 0.37}] [expr {$kx - 0.45}] [expr {$ky + 0.67}]
rect metal1 [expr {$kx + 2.93}] [expr {$ky + 0.44}] [expr {$kx + 3.19}] [expr {$ny - 0.7}]

# ports
pin metal1 -0.55 [expr {$ptop + 0.8}] vdda
pin metal1 [expr {$nright + 0.55}] [expr {$ntop + 0.5}] vss
pin metal2 [expr {$ibn_gate}] [expr {$ptop + 1.85}] ibn
pin metal2 [expr {$ibp_gate}] [expr {$ntop + 1.85}] ibp
pin metal2 $vcasn_x [expr {$ny - 2.8}] vcasn
pin metal2 $vcasp_x -2.8 vcasp
pin metal2 $dpm_x -2.8 dpm
pin metal1 [expr {$kx + 1.6}] [expr {$ky + 0.15}] pd
pin metal1 $pd_b_x $pd_b_y pd_b
pin metal2 $node_x [expr {$ptop + 3.8}] node
pin metal1 [expr {$sx + 1.5}] [expr {$dump_y + 0.15}] dump

select top cell
file mkdir build/layout
gds write build/layout/necia_dac.gds
quit -noprompt

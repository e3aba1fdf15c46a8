# sh_bootswitch layout, run by make layout from the project root

# One row of columns, NMOS below and PMOS above, one gate net a column. Gate nets run on Metal3 tracks in
# the channel between the rows, NMOS drains and sources on Metal3 tracks below, PMOS ones on tracks above,
# and a Metal4 jumper joins a net's tracks across the channels. Tracks are packed from the left. The
# decoupling devices sit under the rows and the boost capacitor on the right.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias from metal a up to metal b at (x, y), pads 0.3 wide and h tall
proc stack {x y a b {h 0.3}} {
    set pads {1 m1 2 m2 3 m3 4 m4 5 m5}
    for {set i $a} {$i <= $b} {incr i} {
        rect [dict get $pads $i] [expr {$x - 0.15}] [expr {$y - $h/2}] [expr {$x + 0.15}] [expr {$y + $h/2}]
    }
    for {set i $a} {$i < $b} {incr i} {
        rect via$i [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc vline {layer x y1 y2} { rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}] }
proc hline {layer y x1 x2} { rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}] }

proc pin {name layer x y {port 1}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} {
        select area label
        port make
    }
}

proc device {type name w l x y params} {
    set c [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 guard 0 viagate 0 viasrc 0 viadrn 0 {*}$params]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $c child 0 0 parent ${x}um ${y}um
    identify $name
}

# columns: NMOS, PMOS, gate net. A device is {name w l left right}, its drain and source strips left and
# right of the gate; "-" leaves the place empty. MTG is drawn as two halves.
set columns {
    {-                              {MRS 0.3 0.8 VSSL VDDL}        VSS}
    {{MRG 0.3 0.93 VSSL VSS}        -                              VDDL}
    {-                              {MRB 1.0 0.27 VDDB VDD}        VSSL}
    {-                              {MRM 1.0 0.4 VDDM VDDB}        VSSL}
    {-                              {MRL 0.5 0.2 VDDL VDDM}        VSSL}
    {{MI0N 0.5 0.13 CK0 VSSL}       {MI0P 1.0 0.13 CK0 VDDL}       CLK}
    {{MI1N 0.4 0.13 CK1 VSS}        {MI1P 0.6 0.13 CK1 VDDL}       CK0}
    {{MI2N 0.4 0.13 CK2 VSS}        {MI2P 0.6 0.13 CK2 VDDL}       CK1}
    {{MI3N 0.6 0.13 CK3 VSS}        {MI3P 1.0 0.13 CK3 VDDL}       CK2}
    {{MI4N 0.6 0.13 CK4 VSS}        {MI4P 1.0 0.13 CK4 VDDL}       CK3}
    {{MI5N 0.4 0.13 CK5 VSSL}       {MI5P 0.6 0.13 CK5 VDDL}       CK4}
    {{MI6N 0.4 0.13 CK6 VSS}        {MI6P 0.6 0.13 CK6 VDDL}       CK5}
    {{MDN 0.36 0.13 COMP VSSL}      {MDP 0.6 0.13 COMP VDD}        CK5}
    {{MTON1 0.4 0.13 TGON VSS}      {MTOP1 1.0 0.13 TGS VDDM}      CK0}
    {{MTON2 0.4 0.13 TGON VSS}      {MTOP2 1.0 0.13 TGON TGS}      CK6}
    {{MTIN 0.4 0.13 TGOFF VSS}      {MTIP 0.6 0.13 TGOFF VDDL}     TGON}
    {{MBON2 1.0 0.13 BBS VSS}       {MBOP1 1.0 0.13 BBON VDDL}     CK1}
    {{MBON1 1.0 0.13 BBON BBS}      {MBOP2 1.0 0.13 BBON VDDL}     CK5}
    {{MPK 0.5 0.13 PG BB}           {MPU 1.25 0.13 PG VDDL}        CK3}
    {{MGD 1.0 0.13 MID VSS}         {MCL 0.5 0.13 MID VDDM}        CK4}
    {-                              {MCLE 0.5 0.13 MID VDDM}       CK2}
    {{MPG 0.3 0.3 PG BB}            -                              GATE}
    {{MBB 2.0 0.13 BB VSS}          -                              BBON}
    {{MTN 0.5 0.5 IN BB}            -                              TGON}
    {-                              {MTP 1.0 0.13 IN BB}           TGOFF}
    {{MGC 1.0 0.13 MID GATE}        -                              VDDM}
    {{MSW 1.6 0.13 IN OUT}          {MCH 0.5 0.13 VDDB BT}         GATE}
    {-                              {MTG1 1.25 0.13 BT GATE}       PG}
    {-                              {MTG2 1.25 0.13 GATE BT}       PG}
    {{MDM 1.4 0.13 OUT OUT}         -                              COMP}
}

# decoupling, under the rows: {name w l gate drain-and-source}
set decaps {
    {MCDB 7.0 7.0 VDDB VSS}
    {MCDL 7.0 7.0 VDDL VSS}
    {MCDM 5.0 5.0 VDDM VSS}
    {MCDS 4.0 4.0 VDDL VSSL}
}

# MCH and MTG sit in a well on BT, more than 1.8 um from the VDD well
set bt_well {MCH MTG1 MTG2}

# column places, 1.27 um between the gate edges of neighbours
set places {}
set x 0.0
set prev 0.0
set wn 0.0
set wp 0.0
foreach column $columns {
    lassign $column n p gate
    set l 0.13
    foreach dev [list $n $p] {
        if {$dev ne "-"} { set l [expr {max($l, [lindex $dev 2])}] }
    }
    if {[llength $places] > 0} {
        set x [expr {$x + $prev/2 + $l/2 + 1.27}]
        if {$p ne "-" && [lindex $p 0] eq [lindex $bt_well 0]} { set x [expr {$x + 2.2}] }
    }
    lappend places $x
    set prev $l
    if {$n ne "-"} { set wn [expr {max($wn, [lindex $n 1])}] }
    if {$p ne "-"} { set wp [expr {max($wp, [lindex $p 1])}] }
}

# pins of each channel: lower (NMOS drains and sources), middle (gates), upper (PMOS drains and sources)
array set pins {lower {} middle {} upper {}}
foreach column $columns x $places {
    lassign $column n p gate
    foreach dev [list $n $p] channel {lower upper} rail {VSS VDD} {
        if {$dev eq "-"} continue
        lassign $dev name w l left right
        set sd [expr {$l/2.0 + 0.19}]
        foreach net [list $left $right] side {-1 1} {
            if {$net ne $rail} { lappend pins($channel) [list $net [expr {$x + $side*$sd}]] }
        }
    }
    lappend pins(middle) [list $gate $x]
}

# nets that need a Metal4 jumper, and where the decoupling, the capacitor and the VSS rail join them
set reach [dict create]
foreach channel {lower middle upper} {
    foreach item $pins($channel) {
        dict set reach [lindex $item 0] $channel 1
    }
}
foreach dev $decaps {
    lassign $dev name w l gate sd
    dict set reach $gate decap 1
    if {$sd ne "VSS"} { dict set reach $sd decap 1 }
}
dict set reach VSS rail 1
set jumpered {}
dict for {net where} $reach {
    if {[dict size $where] > 1} { lappend jumpered $net }
}

# jumper places between the columns, each net at the free place nearest to its pins
set slots {}
for {set i 0} {$i < [llength $places] - 1} {incr i} {
    lappend slots [expr {([lindex $places $i] + [lindex $places $i+1])/2}]
}
set taken {}
array set jumper {}
foreach net [lsort $jumpered] {
    set sum 0.0
    set count 0
    foreach channel {lower middle upper} {
        foreach item $pins($channel) {
            if {[lindex $item 0] eq $net} {
                set sum [expr {$sum + [lindex $item 1]}]
                incr count
            }
        }
    }
    set centre [expr {$count ? $sum/$count : 0.0}]
    set best ""
    foreach s $slots {
        if {[lsearch -exact $taken $s] >= 0} continue
        if {$best eq "" || abs($s - $centre) < abs($best - $centre)} { set best $s }
    }
    set jumper($net) $best
    lappend taken $best
}

# Metal3 segments of each channel, packed onto tracks from the left
proc pack {segments} {
    set ends {}
    set rows {}
    foreach seg [lsort -real -index 1 $segments] {
        lassign $seg net x1 x2
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] + 0.75 > $x1} { incr row }
        if {$row == [llength $ends]} { lappend ends $x2 } else { lset ends $row $x2 }
        lappend rows [list $net $x1 $x2 $row]
    }
    return [list [llength $ends] $rows]
}

# boost capacitor right of the rows
set cap_x [expr {[lindex $places end] + 8.0}]

# segments: each net's pins in a channel, its jumper, and the capacitor's top plate on BT
array set packed {}
foreach channel {lower middle upper} {
    set spans [dict create]
    foreach item $pins($channel) {
        lassign $item net x
        dict lappend spans $net $x
    }
    if {$channel eq "upper"} { dict lappend spans BT $cap_x }
    set segments {}
    dict for {net xs} $spans {
        if {[info exists jumper($net)]} { lappend xs $jumper($net) }
        set x1 [tcl::mathfunc::min {*}$xs]
        lappend segments [list $net $x1 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.4)}]]
    }
    set packed($channel) [pack $segments]
}
set n_lower [lindex $packed(lower) 0]
set n_middle [lindex $packed(middle) 0]
set n_upper [lindex $packed(upper) 0]

# heights: NMOS gates at 0, PMOS gates at pgate, via rows beyond the widest device of each row
set pgate [expr {0.95 + 0.65*($n_middle - 1) + 0.95}]
set nvia [expr {-(0.125 + $wn + 0.55)}]
set pvia [expr {$pgate + 0.125 + $wp + 0.55}]
proc track_y {channel row} {
    global nvia pvia
    switch $channel {
        lower { return [expr {$nvia - 0.65*($row + 1)}] }
        middle { return [expr {0.95 + 0.65*$row}] }
        upper { return [expr {$pvia + 0.65*($row + 1)}] }
    }
}
set yvss [expr {[track_y lower [expr {$n_lower - 1}]] - 0.8}]
set yvdd [expr {[track_y upper [expr {$n_upper - 1}]] + 0.8}]

load sh_bootswitch
box values 0 0 0 0

# tracks
array set at {}
foreach channel {lower middle upper} {
    foreach seg [lindex $packed($channel) 1] {
        lassign $seg net x1 x2 row
        set at($channel,$net) [track_y $channel $row]
        hline m3 $at($channel,$net) $x1 $x2
    }
}

# devices, their drain and source strips to a via just beyond each device, and the gate stubs
foreach column $columns x $places {
    lassign $column n p gate
    if {$n ne "-"} {
        lassign $n name w l left right
        device nmos $name $w $l $x [expr {0.095 - $w/2.0 - 0.22}] {topc 1 botc 0}
        set sd [expr {$l/2.0 + 0.19}]
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side*$sd}]
            if {$net eq "VSS"} {
                rect m1 [expr {$xs - 0.13}] $yvss [expr {$xs + 0.13}] -0.3
            } else {
                set yv [expr {-(0.125 + $w + 0.55)}]
                rect m1 [expr {$xs - 0.13}] [expr {$yv - 0.15}] [expr {$xs + 0.13}] -0.3
                stack $xs $yv 1 2
                vline m2 $xs $yv $at(lower,$net)
                stack $xs $at(lower,$net) 2 3
            }
        }
        set hw [expr {max(0.15, $l/2 - 0.02)}]
        rect m1 [expr {$x - $hw}] -0.08 [expr {$x + $hw}] 0.55
        stack $x 0.4 1 2
    }
    if {$p ne "-"} {
        lassign $p name w l left right
        device pmos $name $w $l $x [expr {$pgate - 0.095 + $w/2.0 + 0.22}] {topc 0 botc 1}
        set sd [expr {$l/2.0 + 0.19}]
        set top [expr {$pgate + 0.3}]
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side*$sd}]
            if {$net eq "VDD"} {
                rect m1 [expr {$xs - 0.13}] $top [expr {$xs + 0.13}] $yvdd
            } else {
                set yv [expr {$pgate + 0.125 + $w + 0.55}]
                rect m1 [expr {$xs - 0.13}] $top [expr {$xs + 0.13}] [expr {$yv + 0.15}]
                stack $xs $yv 1 2
                vline m2 $xs $yv $at(upper,$net)
                stack $xs $at(upper,$net) 2 3
            }
        }
        set hw [expr {max(0.15, $l/2 - 0.02)}]
        rect m1 [expr {$x - $hw}] [expr {$pgate - 0.55}] [expr {$x + $hw}] [expr {$pgate + 0.08}]
        stack $x [expr {$pgate - 0.4}] 1 2
    }
    set yt $at(middle,$gate)
    vline m2 $x [expr {$n ne "-" ? 0.4 : $yt}] [expr {$p ne "-" ? $pgate - 0.4 : $yt}]
    stack $x $yt 2 3
}

# decoupling under the VSS rail: a Metal3 track for each gate net and for VSSL, reached by the jumpers
set decap_nets {VDDB VDDM VDDL VSSL}
foreach net $decap_nets k {0 1 2 3} {
    set at(decap,$net) [expr {$yvss - 0.8 - 0.65*$k}]
}
set ydtop [expr {$at(decap,VSSL) - 0.8}]
set ybottom $ydtop
foreach dev $decaps {
    set ybottom [expr {min($ybottom, $ydtop - [lindex $dev 1] - 0.25)}]
}
set yvss2 [expr {$ybottom - 1.0}]
set x [expr {[lindex $places 0] - 1.0}]
foreach dev $decaps {
    lassign $dev name w l gate sdnet
    set x [expr {$x + $l/2 + 0.9}]
    set y [expr {$ydtop - $w/2.0 - 0.125}]
    device nmos $name $w $l $x $y {topc 1 botc 0}
    # drains and sources leave downwards, clear of the gate contact that runs along the top
    set sd [expr {$l/2.0 + 0.19}]
    foreach side {-1 1} {
        set xs [expr {$x + $side*$sd}]
        if {$sdnet eq "VSS"} {
            rect m1 [expr {$xs - 0.13}] $yvss2 [expr {$xs + 0.13}] [expr {$y + $w/2.0 - 0.3}]
        } else {
            set yb [expr {$y - $w/2.0 - 0.45}]
            rect m1 [expr {$xs - 0.13}] [expr {$yb - 0.15}] [expr {$xs + 0.13}] [expr {$y + $w/2.0 - 0.3}]
            stack $xs $yb 1 2
            vline m2 $xs $yb $at(decap,$sdnet)
            stack $xs $at(decap,$sdnet) 2 3
            lappend dspan($sdnet) $xs
        }
    }
    rect m1 [expr {$x - 0.13}] [expr {$ydtop - 0.08}] [expr {$x + 0.13}] [expr {$ydtop + 0.6}]
    stack $x [expr {$ydtop + 0.45}] 1 2
    vline m2 $x [expr {$ydtop + 0.45}] $at(decap,$gate)
    stack $x $at(decap,$gate) 2 3
    lappend dspan($gate) $x
    set x [expr {$x + $l/2 + 0.9}]
}
set xdecaps $x
foreach net $decap_nets {
    lappend dspan($net) $jumper($net)
    hline m3 $at(decap,$net) [tcl::mathfunc::min {*}$dspan($net)] [tcl::mathfunc::max {*}$dspan($net)]
}

# jumpers, from a net's lowest track to its highest
foreach net [array names jumper] {
    set x $jumper($net)
    set ys {}
    foreach channel {lower middle upper decap} {
        if {[info exists at($channel,$net)]} {
            lappend ys $at($channel,$net)
            stack $x $at($channel,$net) 3 4 0.5
        }
    }
    if {$net eq "VSS"} {
        lappend ys $yvss
        stack $x $yvss 1 4 0.5
    }
    if {$net eq "BB"} {
        set yb [track_y middle 1.5]
        lappend ys $yb
        stack $x $yb 4 5 0.5
    }
    vline m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# boost capacitor XCB: top plate to the BT track through a TopMetal1 tab above it, bottom plate to the
# BB jumper along Metal5
set cap_y [expr {$at(upper,BT) - 7.9}]
set c [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5]
box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
getcell $c child 0 0 parent ${cap_x}um ${cap_y}um
identify XCB
set yt $at(upper,BT)
rect m6 [expr {$cap_x - 0.82}] [expr {$cap_y + 5.25}] [expr {$cap_x + 0.82}] [expr {$yt + 0.72}]
rect m5 [expr {$cap_x - 0.6}] [expr {$yt - 0.6}] [expr {$cap_x + 0.6}] [expr {$yt + 0.6}]
rect via5 [expr {$cap_x - 0.4}] [expr {$yt - 0.4}] [expr {$cap_x + 0.4}] [expr {$yt + 0.4}]
stack $cap_x $yt 3 5 0.5
set yb [track_y middle 1.5]
rect m5 [expr {$jumper(BB) - 0.15}] [expr {$yb - 0.35}] [expr {$cap_x - 6.25}] [expr {$yb + 0.35}]

# rails with the substrate ties under VSS and the VDD well's taps under VDD
set xleft [expr {[lindex $places 0] - 2.6}]
set xright [expr {$cap_x + 7.0}]
rect m1 $xleft [expr {$yvss - 0.25}] $xright [expr {$yvss + 0.25}]
rect psd $xleft [expr {$yvss - 0.3}] $xright [expr {$yvss + 0.3}]
rect psc [expr {$xleft + 0.1}] [expr {$yvss - 0.2}] [expr {$xright - 0.1}] [expr {$yvss + 0.2}]
rect m1 $xleft [expr {$yvdd - 0.25}] $xright [expr {$yvdd + 0.25}]
rect m1 $xleft [expr {$yvss2 - 0.25}] $xdecaps [expr {$yvss2 + 0.25}]
rect psd $xleft [expr {$yvss2 - 0.3}] $xdecaps [expr {$yvss2 + 0.3}]
rect psc [expr {$xleft + 0.1}] [expr {$yvss2 - 0.2}] [expr {$xdecaps - 0.1}] [expr {$yvss2 + 0.2}]
rect m1 $xleft $yvss2 [expr {$xleft + 0.5}] $yvss

# VDD well over every PMOS but MCH and MTG, which get a well on BT with its tap on the right
set vdd_x1 ""
set vdd_x2 ""
set bt_x1 ""
set bt_x2 ""
foreach column $columns x $places {
    set p [lindex $column 1]
    if {$p eq "-"} continue
    set l [lindex $p 2]
    set x1 [expr {$x - $l/2 - 0.9}]
    set x2 [expr {$x + $l/2 + 0.9}]
    if {[lsearch -exact $bt_well [lindex $p 0]] >= 0} {
        if {$bt_x1 eq ""} { set bt_x1 $x1 }
        set bt_x2 $x2
    } else {
        if {$vdd_x1 eq ""} { set vdd_x1 $x1 }
        set vdd_x2 $x2
    }
}
rect nwell $vdd_x1 [expr {$pgate - 0.35}] $vdd_x2 [expr {$yvdd + 0.65}]
rect nsd [expr {$vdd_x1 + 0.3}] [expr {$yvdd - 0.25}] [expr {$vdd_x2 - 0.3}] [expr {$yvdd + 0.25}]
rect nsc [expr {$vdd_x1 + 0.4}] [expr {$yvdd - 0.15}] [expr {$vdd_x2 - 0.4}] [expr {$yvdd + 0.15}]
set bt_top [expr {$pgate + 0.125 + $wp + 0.45}]
set bt_x2 [expr {$bt_x2 + 0.6}]
rect nwell $bt_x1 [expr {$pgate - 0.35}] $bt_x2 $bt_top
set xtap [expr {$bt_x2 - 0.5}]
rect nsd [expr {$xtap - 0.2}] [expr {$pgate + 0.3}] [expr {$xtap + 0.2}] [expr {$bt_top - 0.3}]
rect nsc [expr {$xtap - 0.13}] [expr {$pgate + 0.4}] [expr {$xtap + 0.13}] [expr {$bt_top - 0.4}]
rect m1 [expr {$xtap - 0.15}] [expr {$pgate + 0.3}] [expr {$xtap + 0.15}] $at(upper,BT)
stack $xtap $at(upper,BT) 1 3 0.5

# ports and every inner net, labelled on a track
pin VDD m1 [expr {$xleft + 1.0}] $yvdd
pin VSS m1 [expr {$xleft + 1.0}] $yvss
foreach channel {lower middle upper} {
    foreach seg [lindex $packed($channel) 1] {
        lassign $seg net x1 x2 row
        if {[info exists labelled($net)]} continue
        set labelled($net) 1
        pin $net m3 [expr {($x1 + $x2)/2}] $at($channel,$net) [expr {$net in {IN OUT CLK}}]
    }
}

select top cell
drc check
drc catchup
puts "sh_bootswitch: [drc list count total] Magic DRC errors"
file mkdir build/layout
gds write build/layout/sh_bootswitch.gds
quit -noprompt

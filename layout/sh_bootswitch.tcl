# sh_bootswitch layout, run by make layout from the project root

# NMOS row with gates up and PMOS row above with gates down. Gate nets run on Metal3
# tracks between the rows, drain and source nets on Metal3 tracks outside them, and
# Metal4 jumpers join a net's tracks across the rows.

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

proc vline {layer x y1 y2} { rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc hline {layer y x1 x2} { rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}] }

proc pin {name layer x y {port 1}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} {
        select area label
        port make
    }
}

# column pitch and track heights
set pitch 1.4
proc col {i {dx 0}} { global pitch; return [expr {$i*$pitch + $dx}] }
array set level {
    vss -7.3 l3 -6.5 l2 -5.85 l1 -5.2 nvia -4.6
    ngate 0.0 t5 0.95 t4 1.6 t3 2.25 t2 2.9 t1 3.55 pgate 4.3
    u1 6.4 u2 7.05 vdd 7.8
}
array set track {CLK t1 PG t2 CLKX t2 GATE t3 CLKB t3 CLKD t4 VDD t5}

# Metal2 stub from a pin's via to a track
proc drop {x y1 track} {
    global level
    vline m2 $x [expr {min($y1, $level($track))}] [expr {max($y1, $level($track))}]
    stack $x $level($track) 2 3
}

# NMOS with its gate pad at y = 0, its left and right strips taken down to the via row
# or to the VSS rail
proc nmos {name i w l left right gate} {
    global level track
    set x [col $i]
    set params [list w $w l $l nf 1 topc 1 botc 0 guard 0 viagate 0 viasrc 0 viadrn 0]
    set c [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$params]
    set y0 [expr {0.095 - $w/2.0 - 0.22}]
    box values ${x}um ${y0}um ${x}um ${y0}um
    getcell $c child 0 0 parent ${x}um ${y0}um
    identify $name
    set sd [expr {$l/2.0 + 0.19}]
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side*$sd}]
        if {$net eq "VSS"} {
            rect m1 [expr {$xs - 0.13}] $level(vss) [expr {$xs + 0.13}] -0.3
        } elseif {$net eq "OUT"} {
            # OUT leaves right under the switch, away from the IN strip, to keep the
            # off-state coupling from IN small
            set yv [expr {-$w - 0.35}]
            rect m1 [expr {$xs - 0.13}] [expr {$yv - 0.15}] [expr {$xs + 0.13}] -0.3
            stack $xs $yv 1 2
            rect m2 [expr {$xs - 0.15}] [expr {$yv - 0.15}] [expr {$xs + 0.8}] [expr {$yv + 0.15}]
            drop [expr {$xs + 0.65}] $yv l3
        } else {
            rect m1 [expr {$xs - 0.13}] [expr {$level(nvia) - 0.15}] [expr {$xs + 0.13}] -0.3
            stack $xs $level(nvia) 1 2
        }
    }
    rect m1 [expr {$x - 0.13}] -0.08 [expr {$x + 0.13}] 0.55
    stack $x 0.4 1 2
    drop $x 0.4 $track($gate)
}

# PMOS mirrored about the channel, gate pad at y = pgate
proc pmos {name i w l left right gate} {
    global level track
    set x [col $i]
    set params [list w $w l $l nf 1 topc 0 botc 1 guard 0 viagate 0 viasrc 0 viadrn 0]
    set c [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$params]
    set y0 [expr {$level(pgate) - 0.095 + $w/2.0 + 0.22}]
    box values ${x}um ${y0}um ${x}um ${y0}um
    getcell $c child 0 0 parent ${x}um ${y0}um
    identify $name
    set sd [expr {$l/2.0 + 0.19}]
    set top [expr {$level(pgate) + 0.3}]
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side*$sd}]
        switch $net {
            VDD { rect m1 [expr {$xs - 0.13}] $top [expr {$xs + 0.13}] $level(vdd) }
            BT {
                rect m1 [expr {$xs - 0.13}] $top [expr {$xs + 0.13}] [expr {$level(u2) + 0.15}]
                stack $xs $level(u2) 1 3 0.5
            }
            default {
                rect m1 [expr {$xs - 0.13}] $top [expr {$xs + 0.13}] [expr {$level(u1) + 0.15}]
                stack $xs $level(u1) 1 4 0.5
            }
        }
    }
    rect m1 [expr {$x - 0.13}] [expr {$level(pgate) - 0.55}] [expr {$x + 0.13}] [expr {$level(pgate) + 0.08}]
    stack $x [expr {$level(pgate) - 0.4}] 1 2
    drop $x [expr {$level(pgate) - 0.4}] $track($gate)
}

load sh_bootswitch
box values 0 0 0 0

# clock inverters, the MGD/MCL pair for MID, MGC, MBB, MPK, MPG, MIN and the switch
nmos MI1N 0 0.8 0.13 CLKB VSS CLK
nmos MI2N 1 0.4 0.13 CLKX VSS CLKB
nmos MI3N 2 0.3 0.25 CLKD VSS CLKX
nmos MGD  3 1.0 0.13 VSS MID CLKB
nmos MGC  4 4.0 0.13 GATE MID VDD
nmos MBB  5 2.0 0.13 VSS BB CLKD
nmos MPK  6 0.5 0.13 BB PG CLK
nmos MPG  7 0.3 0.13 PG BB GATE
nmos MIN  8 1.0 0.13 BB IN GATE
nmos MSW  9 1.5 0.13 IN OUT GATE
pmos MI1P 0 1.2 0.13 CLKB VDD CLK
pmos MI2P 1 0.6 0.13 CLKX VDD CLKB
pmos MI3P 2 0.3 0.25 CLKD VDD CLKX
pmos MCL  3 0.5 0.13 VDD MID CLKB
pmos MPU  4 1.0 0.13 VDD PG CLK
# MTG and MCH sit in their own well on BT, more than 1.8 um from the VDD well
pmos MTG  7 1.5 0.13 GATE BT PG
pmos MCH  8 0.5 0.13 VDD BT GATE

# drain and source stubs to the outer tracks
foreach {x to} [list \
        [col 0 -0.255] l3 [col 1 -0.255] l3 [col 2 -0.315] l3 \
        [col 3 0.255] l1 [col 4 -0.255] l3 [col 4 0.255] l1 \
        [col 5 0.255] l1 [col 6 -0.255] l1 [col 6 0.255] l2 \
        [col 7 -0.255] l2 [col 7 0.255] l1 [col 8 -0.255] l1 \
        [col 8 0.255] l2 [col 9 -0.255] l2] {
    drop $x $level(nvia) $to
}

# tracks
hline m3 $level(t1) [col 0 -0.8] [col 6]
hline m3 $level(t2) [col 1 -0.255] [col 2]
hline m3 $level(t2) [col 4 0.255] [col 7]
hline m3 $level(t3) [col 0 -0.255] [col 3]
hline m3 $level(t3) [col 4 -0.255] [col 9]
hline m3 $level(t4) [col 2 -0.315] [col 5]
hline m3 $level(t5) [col 4] [col 5 0.5]
hline m3 $level(l1) [col 3 0.255] [col 4 0.255]
hline m3 $level(l1) [col 5 0.255] [col 9 1.15]
hline m3 $level(l2) [col 6 0.255] [col 7 -0.255]
hline m3 $level(l2) [col 8 0.255] [col 9 -0.255]
hline m3 $level(l3) [col 9 0.9] [col 9 1.3]
hline m3 $level(u2) [col 7 0.255] 20.55

# Metal4 jumpers between the channels
foreach {x y1 y2} [list \
        [col 0 -0.255] $level(l3) $level(u1) \
        [col 1 -0.255] $level(l3) $level(u1) \
        [col 2 -0.315] $level(l3) $level(u1) \
        [col 3 0.255] $level(l1) $level(u1) \
        [col 4 -0.255] $level(l3) $level(t3) \
        [col 4 0.255] $level(t2) $level(u1) \
        [col 6 0.255] $level(l2) $level(t2) \
        [col 7 -0.255] $level(t3) $level(u1) \
        [col 5 0.5] $level(t5) $level(vdd)] {
    vline m4 $x $y1 $y2
    stack $x $y1 3 4 0.5
    stack $x $y2 3 4 0.5
}
foreach {x y} [list [col 0 -0.255] t3 [col 1 -0.255] t2 [col 2 -0.315] t4] {
    stack $x $level($y) 3 4
}
foreach {x y} [list [col 0 -0.255] l3 [col 1 -0.255] l3 [col 2 -0.315] l3 [col 4 -0.255] l3 [col 6 0.255] l2] {
    stack $x $level($y) 2 3 0.5
}
stack [col 5 0.5] $level(vdd) 1 3 0.5

# VDD well with its tap rail, BT well with a tap at its side, substrate tie rail
rect nwell [col 0 -0.9] 3.95 [col 4 0.9] 8.45
rect nsd [col 0 -0.6] 7.55 [col 4 0.6] 8.05
rect nsc [col 0 -0.5] 7.65 [col 4 0.5] 7.95
rect m1 [col 0 -0.6] 7.55 [col 8 0.6] 8.05
rect nwell [col 7 -0.8] 3.95 [col 8 1.5] 6.6
rect nsd [col 8 0.8] 4.6 [col 8 1.2] 5.9
rect nsc [col 8 0.87] 4.7 [col 8 1.13] 5.8
rect m1 [col 8 0.85] 4.6 [col 8 1.15] 7.2
stack [col 8 1.0] $level(u2) 1 3 0.5
rect psd [col 0 -0.6] -7.6 [col 9 0.6] -7.0
rect psc [col 0 -0.5] -7.5 [col 9 0.5] -7.1
rect m1 [col 0 -0.6] -7.55 [col 9 0.6] -7.05

# boost capacitor CB beside the switch, bottom plate (BB) from a Metal5 tab and
# top plate (BT) from a TopMetal1 tab above the plate
set c [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5]
box values 20.55um -0.85um 20.55um -0.85um
getcell $c child 0 0 parent 20.55um -0.85um
identify XCB
rect m5 13.45 -5.55 14.3 -4.85
stack 13.75 $level(l1) 3 5 0.5
rect m6 19.73 4.4 21.37 7.77
rect m5 19.95 6.45 21.15 7.65
rect via5 20.15 6.65 20.95 7.45
stack 20.55 $level(u2) 3 5 0.5

# ports and the inner nets that benches probe
pin CLK m3 [col 0 -0.6] $level(t1)
pin IN m3 [col 8 0.7] $level(l2)
pin OUT m3 [col 9 1.2] $level(l3)
pin VDD m1 [col 2] 7.8
pin VSS m1 [col 2] -7.3
pin GATE m3 [col 6] $level(t3) 0
pin BT m3 [col 9] $level(u2) 0
pin BB m3 [col 6 0.7] $level(l1) 0
pin PG m3 [col 5 0.5] $level(t2) 0
pin MID m3 [col 3 0.7] $level(l1) 0
pin CLKB m3 [col 1 0.5] $level(t3) 0
pin CLKX m3 [col 1 0.5] $level(t2) 0
pin CLKD m3 [col 3 0.5] $level(t4) 0

select top cell
drc check
drc catchup
puts "sh_bootswitch: [drc list count total] Magic DRC errors"
file mkdir build/layout
gds write build/layout/sh_bootswitch.gds
quit -noprompt

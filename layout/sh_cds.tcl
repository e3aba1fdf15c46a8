# sh_cds layout, run by make layout from the project root

# the cell is drawn point-symmetric about the array centre (xc, yc), so that every
# route drawn for RT, RB, GN, SHRB has its rotated twin for ST, SB, GP, SHSB and
# both share islands see the same plate and wire capacitance
set xc 20.375
set yc 12.225

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc twin {layer x1 y1 x2 y2} {
    global xc yc
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2*$xc - $x2}] [expr {2*$yc - $y2}] [expr {2*$xc - $x1}] [expr {2*$yc - $y1}]
}

# via of the given kind with square pads of half size e on both metals
proc via {kind x y {e 0.2}} {
    set pads {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    set h 0.1
    foreach m [dict get $pads $kind] {
        twin $m [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
    twin $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from metal a up to metal b
proc stack {x y a b} {
    for {set i $a} {$i < $b} {incr i} { via via$i $x $y }
}

set cells [dict create]
proc device {name gencell params x y {orient 0}} {
    global cells
    set key "$gencell $params"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$gencell {*}$params]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $cells $key] $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc twin_device {name1 name2 gencell params x y} {
    global xc yc
    device $name1 $gencell $params $x $y 0
    device $name2 $gencell $params [expr {2*$xc - $x}] [expr {2*$yc - $y}] 180
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
}

load sh_cds
box values 0 0 0 0

# capacitor array, rows from the bottom, unit pitch p
set p 8.15
set unit {w 5.75 l 5.75}
set rows {
    {XCD11 XCD12 XCD13 XCD14 XCD15 XCD16}
    {XCD9  XCS3  XCR3  XCR4  XCS4  XCD10}
    {XCD7  XCR1  XCS1  XCS2  XCR2  XCD8}
    {XCD1  XCD2  XCD3  XCD4  XCD5  XCD6}
}
for {set k 0} {$k < 4} {incr k} {
    for {set j 0} {$j < 6} {incr j} {
        device [lindex $rows $k $j] cap_cmim $unit [expr {$j*$p}] [expr {$k*$p}]
    }
}

# dummy ring tied together on both plates
foreach k {0 3} {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$j*$p}]
        set y [expr {$k*$p}]
        rect m5 [expr {$x + 3.3}] [expr {$y - 3.475}] [expr {$x + $p - 3.3}] [expr {$y + 3.475}]
        rect m6 [expr {$x + 2.4}] [expr {$y - 2.675}] [expr {$x + $p - 2.4}] [expr {$y + 2.675}]
    }
}
foreach j {0 5} {
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {$j*$p}]
        set y [expr {$k*$p}]
        rect m5 [expr {$x - 3.475}] [expr {$y + 3.3}] [expr {$x + 3.475}] [expr {$y + $p - 3.3}]
        rect m6 [expr {$x - 2.675}] [expr {$y + 2.4}] [expr {$x + 2.675}] [expr {$y + $p - 2.4}]
    }
}

# the two inner units of each active row share both plates
twin m5 19.5 4.675 21.25 11.625
twin m6 18.7 5.475 22.05 10.825

# RT on a TopMetal2 bar over the upper row gap, with a stub down to XCR3 and XCR4
twin m7 7.05 19.275 48.6 21.475
twin m7 7.05 16.7 9.25 19.3
twin m7 31.5 16.7 33.7 19.3
twin m7 16.775 8.55 18.975 19.3
twin via6 7.15 16.8 9.15 18.8
twin via6 31.6 16.8 33.6 18.8
twin via6 16.875 8.65 18.875 10.65

# RB on a Metal4 bar under the same gap, reached from plate tabs outside the MiM keep-out
twin m5 7.65 19.675 8.65 20.425
twin m5 32.1 19.675 33.1 20.425
twin m5 17.375 11.525 18.375 12.275
twin via4 7.995 20.075 8.305 20.375
twin via4 32.445 20.075 32.755 20.375
twin via4 17.72 11.925 18.03 12.225
twin m4 7.65 19.95 45.75 20.5
twin m4 17.625 11.8 18.125 20.5

# RT down to Metal3 beside the array
twin m7 46.3 19.175 48.7 21.575
twin via6 46.5 19.375 48.5 21.375
twin m6 46.3 19.175 48.7 21.575
twin via5 47.1 19.975 47.9 20.775
twin m5 46.9 19.775 48.1 20.975
stack 47.5 20.375 3 5

# share switches, RT to GN and RB to GP, gates on SHRB
set switch {w 1.5 l 0.13 nf 2 conn_gates 1 guard 1}
twin_device MSHRT MSHS sg13_lv_pmos $switch 49.0 25.0
twin_device MSHR MSHSB sg13_lv_pmos $switch 49.0 -1.0

# MSHRT: outer strips (RT) joined on Metal3 below, middle strip (GN) up
via via2 48.49 24.7
via via2 49.51 24.7
twin m3 48.31 24.52 49.69 24.88
twin m3 47.35 20.2 47.65 24.88
twin m3 47.35 24.52 48.5 24.88
via via2 49.0 25.3
twin m3 48.855 25.155 49.145 30.15
via via3 49.0 30.0

# MSHR: outer strips (RB) joined above, middle strip (GP) down
via via2 48.49 -0.7
via via2 49.51 -0.7
twin m3 48.31 -0.88 49.69 -0.52
twin m4 45.25 -0.95 45.75 20.5
twin m4 45.25 -0.95 47.8 -0.45
via via3 47.6 -0.7
twin m3 47.45 -0.88 48.5 -0.52
via via2 49.0 -1.3
twin m3 48.855 -5.7 49.145 -1.155
via via3 49.0 -5.55

# SHRB on Metal3 at the right edge
foreach y {25.0 -1.0} {
    twin m2 49.4 [expr {$y + 0.87}] 52.2 [expr {$y + 1.07}]
    via via2 52.0 [expr {$y + 0.97}]
}
twin m3 51.85 -0.18 52.15 26.12

# GN on Metal4 above the array
twin m4 -8.6 29.75 49.35 30.25

# share cap C_SH on GN, its top plate taken down to Metal4
device XCSHN cap_cmim $unit 14.375 34.975
device XCSHP cap_cmim $unit [expr {2*$xc - 14.375}] [expr {2*$yc - 34.975}] 180
twin m6 11.7 29.16 13.34 32.5
twin via5 12.12 29.6 12.92 30.4
twin m5 11.92 29.4 13.12 30.6
via via4 12.52 30.0

# dummy plates and C_SH bottom plates up to the VSS ring
twin m5 15.5 27.7 17.5 31.7
twin m6 15.5 26.6 17.5 30.1
twin via5 16.1 28.9 16.9 29.7
twin m5 13.0 38.0 15.0 41.9
stack 14.0 41.5 1 5

# clear switch MCLN from GN to VCMC, with vias of its own because the kit's gate via
# sits too close to the drain and source pads of a 0.5 um device
set clear {w 0.5 l 0.13 nf 1 guard 1 viagate 0 viasrc 0 viadrn 0}
twin_device MCLN MCLP sg13_lv_pmos $clear $xc 33.0
set x $xc
twin m1 [expr {$x - 0.22}] 33.37 [expr {$x + 0.22}] 33.58
twin m1 [expr {$x - 0.3}] 32.45 [expr {$x + 0.3}] 32.61
twin via1 [expr {$x - 0.1}] 33.375 [expr {$x + 0.1}] 33.575
twin m2 [expr {$x - 0.15}] 33.37 [expr {$x + 0.15}] 34.8
twin m2 [expr {$x - 0.15}] 34.5 [expr {$x + 1.15}] 34.8
via via1 [expr {$x - 0.255}] 33.0 0.15
twin m2 [expr {$x - 0.355}] 29.8 [expr {$x - 0.155}] 33.1
stack [expr {$x - 0.255}] 30.0 2 4
via via1 [expr {$x + 0.255}] 33.0 0.15
twin m2 [expr {$x + 0.155}] 30.85 [expr {$x + 0.355}] 33.1
via via2 [expr {$x + 0.255}] 31.0
twin m3 [expr {$x + 0.155}] 30.85 [expr {$x + 1.75}] 31.15

# CLRB (Metal2) and VCMC (Metal3) cross under the array centre to MCLP
twin m2 [expr {$x + 0.85}] [expr {$yc - 0.15}] [expr {$x + 1.15}] 34.8
twin m3 [expr {$x + 1.45}] [expr {$yc - 0.15}] [expr {$x + 1.75}] 31.15
rect m2 [expr {$x - 1.15}] [expr {$yc - 0.15}] [expr {$x + 1.15}] [expr {$yc + 0.15}]
rect m3 [expr {$x - 1.75}] [expr {$yc - 0.15}] [expr {$x + 1.75}] [expr {$yc + 0.15}]

# VDD ring on Metal2 and the n-well ties
twin m2 -13.05 39.7 53.8 40.3
twin m2 53.2 -15.85 53.8 40.3
foreach y {25.0 -1.0} {
    twin m1 49.95 [expr {$y - 0.2}] 53.7 [expr {$y + 0.2}]
    via via1 53.5 $y
}
twin m1 [expr {$x - 0.9}] 33.72 [expr {$x - 0.5}] 40.3
via via1 [expr {$x - 0.7}] 40.0

# VSS ring, a substrate tie under Metal1
twin psd -14.55 41.2 55.3 41.8
twin psd 54.7 -17.35 55.3 41.8
twin psc -14.4 41.35 55.15 41.65
twin psc 54.85 -17.2 55.15 41.65
twin m1 -14.5 41.25 55.25 41.75
twin m1 54.75 -17.3 55.25 41.75

# ports
pin RT m3 47.5 22.0
pin ST m3 [expr {2*$xc - 47.5}] [expr {2*$yc - 22.0}]
pin RB m4 45.5 10.0
pin SB m4 [expr {2*$xc - 45.5}] [expr {2*$yc - 10.0}]
pin GN m4 30.0 30.0
pin GP m4 [expr {2*$xc - 30.0}] [expr {2*$yc - 30.0}]
pin SHRB m3 52.0 12.0
pin SHSB m3 [expr {2*$xc - 52.0}] [expr {2*$yc - 12.0}]
pin CLRB m2 [expr {$xc + 1.0}] 25.0
pin VCMC m3 [expr {$xc + 1.6}] 25.0
pin VDD m2 53.5 12.0
pin VSS m1 55.0 12.0

select top cell
drc check
drc catchup
puts "sh_cds: [drc list count total] Magic DRC errors"
file mkdir build/layout
gds write build/layout/sh_cds.gds
quit -noprompt

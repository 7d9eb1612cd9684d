set out $env(LAYOUT_DIR)
file mkdir $out
cd $out
drc off
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load akamet_core -silent
box values 0 0 0 0

# shapes
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
# cut region and the metal pad around it, per via
array set cut {via1 {0.1 m1 0.15 m2 0.15} via2 {0.1 m2 0.15 m3 0.15} via3 {0.1 m3 0.15 m4 0.15}
    via4 {0.1 m4 0.15 m5 0.15} via5 {0.31 m5 0.31 m6 0.82} via6 {0.95 m6 1.0 m7 1.0}}
proc via {type x y} {
    lassign $::cut($type) h lo plo hi phi
    rect $lo [expr {$x - $plo}] [expr {$y - $plo}] [expr {$x + $plo}] [expr {$y + $plo}]
    rect $hi [expr {$x - $phi}] [expr {$y - $phi}] [expr {$x + $phi}] [expr {$y + $phi}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
set vias {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}
proc stack {from to x y} {
    set i [lsearch $::vias $from]
    set j [lsearch $::vias $to]
    for {set k [expr {$i + 2}]} {$k < $j} {incr k 2} {
        rect [lindex $::vias $k] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set k [expr {$i + 1}]} {$k < $j} {incr k 2} { via [lindex $::vias $k] $x $y }
}
proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# devices: one generated cell per size, placed by its origin
# table: strip x, strip bottom, strip top, gate half width, gate bottom, gate top (gate below)
# the small devices get no via on the gate, whose m2 would sit too close to the strips;
# the 8 um keepers get their gate contact drawn here, because the generated one runs
# along the whole gate and meets the drain and source metal
array set kind {
    pl04 {sg13_lv_pmos {w 2.5 l 0.4}  0.39  -1.02 1.21  0.13 -1.52 -1.23}
    nl1  {sg13_lv_nmos {w 2 l 1}      0.69  -0.875 1.065 0.39 -1.27 -0.98}
    ph   {sg13_lv_pmos {w 4 l 0.13}   0.255 -1.77 1.96  0.1 -2.27 -1.98}
    nf   {sg13_lv_nmos {w 2 l 0.13}   0.255 -0.77 0.96  0.1 -1.27 -0.98}
    ns   {sg13_lv_nmos {w 0.5 l 0.13 viagate 0} 0.255 -0.125 0.315 0.1 -0.48 -0.27}
    ps   {sg13_lv_pmos {w 0.5 l 0.13 viagate 0} 0.255 -0.125 0.315 0.1 -0.48 -0.27}
    nk   {sg13_lv_nmos {w 0.15 l 8 botc 0} 4.22 -0.145 0.145 0 -0.75 -0.45}
    pk   {sg13_lv_pmos {w 2 l 4}      2.19  -0.875 1.065 1.89 -1.27 -0.98}
    nr   {sg13_lv_nmos {w 0.3 l 0.13 viagate 0} 0.255 -0.05 0.24 0.1 -0.38 -0.17}
    nd6  {sg13_lv_nmos {w 0.6 l 0.3}  0.34  -0.07 0.26  0.1 -0.57 -0.28}
    nd5  {sg13_lv_nmos {w 0.5 l 0.3 viagate 0} 0.34 -0.125 0.315 0.1 -0.48 -0.27}
    pd5  {sg13_lv_pmos {w 0.5 l 0.3 viagate 0} 0.34 -0.125 0.315 0.1 -0.48 -0.27}
    pd12 {sg13_lv_pmos {w 1.2 l 0.3}  0.34  -0.37 0.56  0.1 -0.87 -0.58}
}
foreach k [array names kind] {
    lassign $kind($k) gen params
    box values 0 0 0 0
    magic::gencell sg13g2::$gen gen_$k topc 0 botc 1 {*}$params
    set cellof($k) [instance list celldef gen_$k]
    select cell gen_$k
    delete
}

# orient: 0, h (mirror x), v (mirror y, gate on top), 180
proc dev {name k x y {orient 0}} {
    box values 0 0 0 0
    getcell $::cellof($k) $orient child 0 0 parent ${x}um ${y}um
    identify $name
    set ::at($name) [list $k $x $y $orient]
}
# terminal end away from the gate (D, S) or gate pad centre (G)
proc term {name t} {
    lassign $::at($name) k x y orient
    lassign [lrange $::kind($k) 2 end] sx slo shi ghw glo ghi
    set fx [expr {$orient in {h 180} ? -1 : 1}]
    set fy [expr {$orient in {v 180} ? -1 : 1}]
    switch $t {
        D { return [list [expr {$x - $fx * $sx}] [expr {$y + $fy * $shi}]] }
        S { return [list [expr {$x + $fx * $sx}] [expr {$y + $fy * $shi}]] }
        G { return [list $x [expr {$y + $fy * ($glo + $ghi) / 2.0}]] }
    }
}
# m2 from a terminal to a track at height yt, with a via to m3 there
proc tap {name t yt} {
    lassign $::at($name) k x0 y0 orient
    lassign [term $name $t] x y
    set w 0.2
    if {$t eq "G"} {
        set w [expr {2 * min([lindex $::kind($k) 5], 0.15)}]
        if {[string match "*viagate 0*" [lindex $::kind($k) 1]]} {
            set away [expr {$orient in {v 180} ? 1 : -1}]
            set h [expr {$away * 0.6}]
            rect m1 [expr {$x - 0.15}] [expr {min($y, $y + $h)}] [expr {$x + 0.15}] [expr {max($y, $y + $h)}]
            set y [expr {$y + $away * 0.45}]
            via via1 $x $y
        }
    }
    vw m2 $x $y $yt $w
    if {abs($yt - $y) < 0.2} { vw m2 $x [expr {($y + $yt) / 2.0 - 0.1}] [expr {($y + $yt) / 2.0 + 0.1}] }
    via via2 $x $yt
}

# latch: pmos pair row at y 0, switch rows, nmos pair row at y -14
# pair rows are dummy A B B A dummy; q runs on the outer side of both rows and qb on the
# inner side, next to the eq and eqb lines. vtop and vbot jump to the rails when start
# rises, so each faces q and qb over equal lengths, and qb is screened from eq and
# eqb by pieces tied to vdd and vss. the eqb screen ends where qb's extra eqb equals its
# extra eq, so that the two opposite edges cancel on qb
set yp 0.0
set yn -14.0
foreach {name k x dy orient} {
    MPD1 pl04 -5 -0.095 0   MP1A pl04 -3 -0.095 0   MP2A pl04 -1 0.095 180
    MP2B pl04  1  0.095 v   MP1B pl04  3 -0.095 h   MPD2 pl04  5 -0.095 h
    MND1 nl1 -6.25 0.095 v  MN1A nl1 -3.75 0.095 v  MN2A nl1 -1.25 -0.095 h
    MN2B nl1 1.25 -0.095 0   MN1B nl1 3.75 0.095 180   MND2 nl1 6.25 0.095 180
} {
    set y [expr {[string index $name 1] eq "P" ? $yp : $yn}]
    dev $name $k $x [expr {$y + $dy}] $orient
}

# header with the pmos keeper above the pmos row, footer with the nmos keeper below
dev MPH ph 0 6.7 v
dev MPK1 pk -4.5 5.8 180
dev MPK2 pk 4.5 5.8 v
dev MNF nf 0 -19.3 0
dev MNK1 nk -5.5 -18.6 h
dev MNK2 nk 5.5 -18.6 0

# equalizer switches, pmos above nmos, drains and sources facing
foreach {pname nname x orient} {MPEQ MNEQ -4.5 0 MPEVTOP MNEVTOP -1.5 0 MPEVBOT MNEVBOT 1.5 h MPEQB MNEQB 4.5 h} {
    dev $pname ps $x -4.3 [expr {$orient eq "h" ? 180 : "v"}]
    dev $nname ns $x -9.3 $orient
    foreach t {D S} {
        lassign [term $pname $t] xt y1
        vw m2 $xt $y1 [lindex [term $nname $t] 1] 0.2
    }
}

# tracks
foreach {y x1 x2} {
    2.0 -7.5 3.39   2.7 -2.8 3.0   3.4 -6.69 6.69   4.1 -2.31 6.69
    -2.0 -3.39 7.5  -2.7 -3.0 2.61
    -5.6 -7.5 -4.755  -6.3 -3.0 -1.755  -7.0 -4.245 9.72  -7.7 1.755 2.5  -8.4 4.755 7.5
    -11.0 -3.06 3.06  -11.7 -4.44 7.5
    -15.7 -7.5 4.44  -16.4 -3.41 3.41  -17.1 -9.72 6.94  -17.8 -1.28 9.72
} { hw m3 $y $x1 $x2 }

# pair rows
foreach {name d s g} {
    MP1A 2.0 2.7 -2.0   MP1B 2.0 2.7 -2.0   MP2A -2.0 -2.7 2.0   MP2B -2.0 -2.7 2.0
    MN1A -15.7 -16.4 -11.7   MN1B -15.7 -16.4 -11.7   MN2A -11.7 -11.0 -15.7   MN2B -11.7 -11.0 -15.7
    MPH 2.7 3.4 9.6   MNF -16.4 -17.1 -21.0
} { tap $name D $d; tap $name S $s; tap $name G $g }
foreach name {MPD1 MPD2} { tap $name D 3.4; tap $name S 3.4 }
foreach name {MND1 MND2} { tap $name D -17.1; tap $name S -17.1 }
foreach name {MPEQ MPEVTOP MPEVBOT MPEQB} { tap $name G -3.4 }
foreach name {MNEQ MNEVTOP MNEVBOT MNEQB} { tap $name G -10.3 }
foreach {name y} {MPEQ -5.6 MPEVTOP -6.3 MPEVBOT -7.7 MPEQB -8.4} { via via2 [lindex [term $name D] 0] $y }
foreach name {MPEQ MPEVTOP MPEVBOT MPEQB} { via via2 [lindex [term $name S] 0] -7.0 }

# keepers: diode jumpers from drain to gate, then supply, keep and keepb
proc diode {name} {
    lassign $::at($name) k x y orient
    lassign [lrange $::kind($k) 2 end] sx slo shi ghw glo ghi
    set fx [expr {$orient in {h 180} ? -1 : 1}]
    set fy [expr {$orient in {v 180} ? -1 : 1}]
    set xd [expr {$x - $fx * $sx}]
    set xg [expr {$x - $fx * $ghw}]
    rect m2 [expr {min($xd, $xg) - 0.1}] [expr {$y + $fy * $glo}] [expr {max($xd, $xg) + 0.1}] [expr {$y + $fy * $ghi}]
    vw m2 $xd [expr {$y + $fy * $glo}] [expr {$y + $fy * $slo}] 0.2
}
foreach name {MPD1 MPD2 MND1 MND2 MPK1 MPK2 MNK1 MNK2} { diode $name }
tap MPK1 S 3.4; tap MPK1 D 4.1; tap MPK2 S 4.1
tap MNK1 S -17.1; tap MNK1 D -17.8; tap MNK2 S -17.8
lassign [term MPK2 D] x y
stack m2 m4 $x [expr {$y - 0.05}]
vw m4 $x [expr {$y - 0.05}] -7.0
via via3 $x -7.0
lassign [term MNK2 D] x y
stack m2 m4 $x -18.9
vw m4 $x -18.9 -7.0
via via3 $x -7.0
foreach name {MNK1 MNK2} {
    lassign $at($name) k x y orient
    rect poly [expr {$x - 0.2}] [expr {$y - 0.8}] [expr {$x + 0.2}] [expr {$y - 0.2}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.68}] [expr {$x + 0.08}] [expr {$y - 0.52}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.77}] [expr {$x + 0.15}] [expr {$y - 0.43}]
    via via1 $x [expr {$y - 0.6}]
    foreach t {D S} {
        set xt [lindex [term $name $t] 0]
        rect m1 [expr {$xt - 0.15}] [expr {$y - 0.2}] [expr {$xt + 0.15}] [expr {$y + 0.2}]
    }
}

# q and qb sides, equal lengths; vtop and vbot links between the rows
vw m2 -7.5 2.0 -36.2
vw m2 7.5 2.0 -36.2
foreach {x y} {-7.5 2.0 -7.5 -5.6 -7.5 -15.7 7.5 -2.0 7.5 -8.4 7.5 -11.7} { via via2 $x $y }
foreach x {-2.0 2.0} { vw m2 $x -2.7 2.7; via via2 $x -2.7; via via2 $x 2.7 }
foreach x {-2.5 2.5} { vw m2 $x -16.4 -11.0; via via2 $x -16.4; via via2 $x -11.0 }
vw m2 -3.0 -6.3 -2.7; via via2 -3.0 -6.3; via via2 -3.0 -2.7
vw m2 2.5 -7.7 -11.0; via via2 2.5 -7.7

# qb screens: vdd from the pmos dummy's drain, vss from the nmos dummies' drains
hw m3 -2.7 3.2 4.8
via via2 4.65 -2.7
hw m2 -2.7 4.65 5.39
vw m2 5.39 -2.7 -1.7 0.2
hw m3 -11.0 -6.94 -3.6
hw m3 -11.0 3.6 7.5
foreach x {-6.94 6.94} { vw m2 $x -11.0 -12.7 0.2; via via2 $x -11.0 }

# wells and taps
rect nwell -7.2 -5.1 7.2 9.3
rect ntap -6.5 3.2 6.5 3.6
rect ntapc -6.4 3.27 6.4 3.53
rect ptap -10.0 -17.3 7.2 -16.9
rect ptapc -9.9 -17.23 7.1 -16.97
foreach {x y} {-6.0 3.4 6.0 3.4 -4.5 -17.1 4.5 -17.1 -8.5 -17.1} { stack m1 m3 $x $y }

# stop detectors: pmos row at y -27, nmos row at y -34.5, drains facing; the q side
# is the mirror of the qb side
foreach {name k x orient} {
    MPHQ pd5 -10 v  MPLQ pd12 -5.5 v  MPS1 ps -3 v  MPS2 ps -1.5 v
    MPS4 ps 1.5 180  MPS3 ps 3 180  MPLQB pd12 5.5 180  MPHQB pd5 10 180
} { dev $name $k $x -26.905 $orient }
foreach {name k x orient} {
    MNHQ nd6 -10.68 h  MNLQ nd5 -6.18 h  MNS1 ns -2.01 h
    MNS2 ns 2.01 0  MNLQB nd5 6.18 0  MNHQB nd6 10.68 0
} { dev $name $k $x -34.595 $orient }
foreach {pname nname} {MPHQ MNHQ MPLQ MNLQ MPS2 MNS1 MPS4 MNS2 MPLQB MNLQB MPHQB MNHQB} {
    lassign [term $pname D] x y1
    vw m2 $x $y1 [lindex [term $nname D] 1] 0.2
}
foreach {y x1 x2} {
    -24.0 -1.5 4.2  -24.7 -4.2 1.5  -25.4 -10 -5.5  -25.4 5.5 10
    -28.3 -9.66 9.66  -29.0 -3.255 -1.245  -29.0 1.245 3.255
    -29.7 -11.02 7.5  -30.4 -7.5 11.02
    -31.1 -12.0 -10.34  -31.1 -1.755 1.755  -31.1 10.34 12.0
    -31.8 -5.84 12.6  -32.5 -12.6 5.84  -33.2 -6.52 6.52
    -36.2 -10.68 -6.18  -36.2 6.18 10.68  -36.9 -6.04 -2.01  -36.9 2.01 6.04
    -37.6 -12.0 -2.645  -37.6 2.645 12.0  -38.3 -12.6 -4.155  -38.3 4.155 12.6
} { hw m3 $y $x1 $x2 }
foreach {name t y} {
    MPHQ G -25.4  MPLQ G -25.4  MPHQB G -25.4  MPLQB G -25.4
    MPS1 G -24.7  MPS4 G -24.7  MPS2 G -24.0  MPS3 G -24.0
    MPHQ S -28.3  MPS1 S -28.3  MPS3 S -28.3  MPHQB S -28.3
    MPS1 D -29.0  MPS2 S -29.0  MPS3 D -29.0  MPS4 S -29.0
    MPLQ S -29.7  MNHQ S -29.7  MPLQB S -30.4  MNHQB S -30.4
    MNLQ S -33.2  MNS1 S -33.2  MNS2 S -33.2  MNLQB S -33.2
    MNHQ G -36.2  MNLQ G -36.2  MNHQB G -36.2  MNLQB G -36.2  MNS1 G -36.9  MNS2 G -36.9
} { tap $name $t $y }
foreach {x y} {-10.34 -31.1 10.34 -31.1 -1.755 -31.1 1.755 -31.1 -5.84 -31.8 5.84 -32.5
    -7.5 -25.4 7.5 -25.4 7.5 -29.7 -7.5 -30.4 -7.5 -36.2 7.5 -36.2} { via via2 $x $y }

# one and zero from the nor cells to both gate rows
foreach x {-4.2 4.2} {
    vw m2 $x [expr {$x < 0 ? -24.7 : -24.0}] -36.9
    via via2 $x [expr {$x < 0 ? -24.7 : -24.0}]
    via via2 $x -36.9
}

# cells: bit buffer, nor, stop inverter, nor, load buffer, mirrored about x 0
set ysc -42.8
proc cell {name std x y {orient 0}} {
    box values 0 0 0 0
    getcell $std $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
cell XBIT sg13g2_buf_1 -6.52 $ysc
cell XONE sg13g2_nor2b_1 -4.6 $ysc
cell XSTOP sg13g2_inv_1 -0.72 $ysc
cell XZERO sg13g2_nor2b_1 4.6 $ysc h
cell XBITD sg13g2_buf_1 6.52 $ysc h
rect m1 -6.52 [expr {$ysc - 0.22}] 6.52 [expr {$ysc + 0.22}]
rect m1 -6.52 [expr {$ysc + 3.56}] 6.52 [expr {$ysc + 4.0}]

# cell pins: a via onto the cell's own metal, then m2 up to a track
proc pinvia {x y yt} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set h [expr {$yt eq "" ? 0.22 : 0.15}]
    rect m2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$yt ne ""} { vw m2 $x $y $yt 0.2; via via2 $x $yt }
}
foreach s {-1 1} {
    pinvia [expr {$s * 2.645}] [expr {$ysc + 1.685}] -37.6
    pinvia [expr {$s * 4.155}] [expr {$ysc + 1.685}] -38.3
    pinvia [expr {$s * 3.105}] [expr {$ysc + 0.95}] -36.9
    pinvia [expr {$s * 6.04}] [expr {$ysc + 2.095}] -36.9
    pinvia [expr {$s * 5.07}] [expr {$ysc + 2.6}] ""
    vw m2 [expr {$s * 12.0}] -31.1 -37.6; via via2 [expr {$s * 12.0}] -31.1; via via2 [expr {$s * 12.0}] -37.6
    vw m2 [expr {$s * 12.6}] [expr {$s < 0 ? -32.5 : -31.8}] -38.3
    via via2 [expr {$s * 12.6}] [expr {$s < 0 ? -32.5 : -31.8}]; via via2 [expr {$s * 12.6}] -38.3
}
pinvia -0.30 [expr {$ysc + 1.685}] ""
vw m2 -0.30 -31.1 [expr {$ysc + 1.685}] 0.2; via via2 -0.30 -31.1
pinvia 0.25 [expr {$ysc + 2.4}] ""

# detector wells and taps
rect nwell -10.9 -28.8 10.9 -25.6
rect ntap -10.0 -28.5 10.0 -28.1
rect ntapc -9.9 -28.43 9.9 -28.17
rect ptap -7.0 -33.4 7.0 -33.0
rect ptapc -6.9 -33.33 6.9 -33.07
foreach x {-8.5 8.5} { stack m1 m3 $x -28.3 }
foreach x {-3.2 3.2} { stack m1 m3 $x -33.2 }

# injection array: 8 columns by 10 rows at 8.2 um, in a ring of dummy units
# rows 0-1 and 8-9 hold the dac side, rows 3-6 the lsb side, both centred on the
# array; rows 2 and 7 keep dac and lsb top plates apart and hold the bridge and
# one grounded unit. digits are bits, B bridge, T lsb terminal unit, A grounded
# dac units, D dummies
set pitch 8.2
# supply straps at both edges
set gx 51.0
set dx 52.0
proc ax {c} { expr {($c - 3.5) * $::pitch} }
proc ay {r} { expr {26.0 + $r * $::pitch} }
set map {
    {8 9 7 9 9 7 9 8}
    {9 8 9 6 5 9 8 9}
    {D D D B D D D D}
    {3 4 2 4 4 2 4 3}
    {4 3 4 1 0 4 3 4}
    {4 3 4 T 1 4 3 4}
    {3 4 2 4 4 2 4 3}
    {D D D D A D D D}
    {9 8 9 A 6 9 8 9}
    {8 9 7 9 9 7 9 8}
}

# narrow top contacts keep neighbouring top plates far apart
foreach {k l} {unit 5.3 bridge 5.475} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim gen_$k w 5.3 l $l ccov 34.6939
    set cellof($k) [instance list celldef gen_$k]
    select cell gen_$k
    delete
}
proc cap {name k x y} {
    box values 0 0 0 0
    getcell $::cellof($k) child 0 0 parent ${x}um ${y}um
    identify $name
}

# dummy: top plate tied to its own bottom plate through a landing at one corner;
# the ring columns are turned a quarter so that straps pass between them, and land
# straight outwards
proc landing {x y sx sy} {
    set xs [lsort -real [list [expr {$x + $sx * 3.0}] [expr {$x + $sx * 4.51}]]]
    set ys [lsort -real [list [expr {$y + $sy * 3.0}] [expr {$y + $sy * 4.51}]]]
    rect m5 {*}[lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
    set xs [lsort -real [list $x [expr {$x + $sx * 4.92}]]]
    set ys [lsort -real [list [expr {$y + $sy * 0.41}] [expr {$y + $sy * 2.05}]]]
    rect m6 [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
    set xs [lsort -real [list [expr {$x + $sx * 3.28}] [expr {$x + $sx * 4.92}]]]
    set ys [lsort -real [list [expr {$y + $sy * 0.41}] [expr {$y + $sy * 4.92}]]]
    rect m6 [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]
    via via5 [expr {$x + $sx * 4.1}] [expr {$y + $sy * 4.1}]
}
proc dummy {name x y sx sy} {
    cap $name unit $x $y
    landing $x $y $sx $sy
}
proc sidedummy {name x y sx} {
    box values 0 0 0 0
    getcell $::cellof(unit) 90 child 0 0 parent ${x}um ${y}um
    identify $name
    set xs [lsort -real [list [expr {$x + $sx * 2.0}] [expr {$x + $sx * 4.92}]]]
    rect m6 [lindex $xs 0] [expr {$y - 0.82}] [lindex $xs 1] [expr {$y + 0.82}]
    set xs [lsort -real [list [expr {$x + $sx * 3.0}] [expr {$x + $sx * 4.51}]]]
    rect m5 [lindex $xs 0] [expr {$y - 0.5}] [lindex $xs 1] [expr {$y + 0.5}]
    via via5 [expr {$x + $sx * 4.1}] $y
}

# every dac unit sees the same top-plate wiring: a strap along one side, where its
# bottom-plate tab also sits, and a stub of the strip's width on the other. the lsb
# side, 32 times less sensitive, keeps its wiring short instead
array set strapside {0 1 1 -1 3 1 4 -1 5 1 6 1 8 1 9 -1}
array set track {}
set netoff {}
for {set r 0} {$r < 10} {incr r} {
    set row [lindex $map $r]
    for {set c 0} {$c < 8} {incr c} {
        set t [lindex $row $c]
        set x [ax $c]
        set y [ay $r]
        if {$t eq "D"} {
            dummy D${c}_$r $x $y [expr {$c < ($r == 2 ? 3 : 4) ? 1 : -1}] [expr {$r == 2 ? -1 : 1}]
            continue
        }
        cap C${c}_$r [expr {$t eq "B" ? "bridge" : "unit"}] $x $y
        if {$r in {2 7}} continue
        set s $strapside($r)
        if {$r in {0 1 8 9} && "$c,$r" ni {3,1 4,8}} {
            set ys [lsort -real [list [expr {$y - $s * 2.45}] [expr {$y - $s * 4.11}]]]
            rect m6 [expr {$x - 0.85}] [lindex $ys 0] [expr {$x + 0.85}] [lindex $ys 1]
        }
        if {$t eq "A"} continue
        set net [expr {[string is digit $t] ? "plate$t" : "vss"}]
        set ytab [expr {$y + $s * 3.66}]
        set key $c,$net
        set track($key) 1
        lappend tabs($key) $ytab
        lappend tabrow($key) $r
        if {$net ni [dict get [dict merge [dict create $c {}] $netoff] $c]} { dict lappend netoff $c $net }
        set off [expr {([lsearch [dict get $netoff $c] $net] - 2.5) * 0.8}]
        set ys [lsort -real [list [expr {$y + $s * 3.0}] [expr {$y + $s * 3.81}]]]
        rect m5 [expr {$x + $off - 0.15}] [lindex $ys 0] [expr {$x + $off + 0.15}] [lindex $ys 1]
        via via4 [expr {$x + $off}] $ytab
    }
}

# ring
for {set c -1} {$c <= 8} {incr c} {
    foreach r {-1 10} { dummy R${c}_$r [ax $c] [ay $r] [expr {$c < 3.5 ? -1 : 1}] [expr {$r < 4.5 ? -1 : 1}] }
}
for {set r 0} {$r <= 9} {incr r} {
    foreach c {-1 8} { sidedummy R${c}_$r [ax $c] [ay $r] [expr {$c < 0 ? -1 : 1}] }
}
for {set c -1} {$c < 8} {incr c} {
    foreach r {-1 10} { rect m5 [expr {[ax $c] + 3.0}] [expr {[ay $r] - 1.0}] [expr {[ax $c] + 5.2}] [expr {[ay $r] + 1.0}] }
}
for {set r -1} {$r < 10} {incr r} {
    foreach c {-1 8} { rect m5 [expr {[ax $c] - 1.0}] [expr {[ay $r] + 3.0}] [expr {[ax $c] + 1.0}] [expr {[ay $r] + 5.2}] }
}
# grounded bottom plates of the middle rows join the ring; the bridge stays apart
foreach {r c1 c2} {2 -1 2  2 4 8  7 -1 8} {
    for {set c $c1} {$c < $c2} {incr c} {
        rect m5 [expr {[ax $c] + 3.0}] [expr {[ay $r] - 1.0}] [expr {[ax $c] + 5.2}] [expr {[ay $r] + 1.0}]
    }
}

# top plates: strips down the columns, straps between rows; the dac straps run out
# between the ring units to the dac line on the left
proc strip {c r1 r2 {top 2.45}} {
    rect m6 [expr {[ax $c] - 0.85}] [expr {[ay $r1] - 2.45}] [expr {[ax $c] + 0.85}] [expr {[ay $r2] + $top}]
}
for {set c 0} {$c < 8} {incr c} {
    strip $c 0 [expr {$c == 3 ? 2 : 1}] [expr {$c == 3 ? 2.54 : 2.45}]
    strip $c [expr {$c == 4 ? 7 : 8}] 9
    strip $c 3 6
}
foreach r {0.5 8.5} { hw m6 [ay $r] -44.5 38.0 1.7 }
hw m6 [ay 4] [ax 0] [ax 7] 1.7

# bridge bottom plate to the lsb side, through a landing between the bridge and the
# lsb column on its right, away from the bridge's own top plate
set yl [expr {[ay 2] + 5.32}]
rect m5 [expr {[ax 3.5] - 1.1}] [expr {[ay 2] + 3.0}] [expr {[ax 3.5] + 0.35}] [expr {[ay 2] + 4.6}]
rect m5 [expr {[ax 3.5] - 0.35}] [expr {[ay 2] + 3.0}] [expr {[ax 3.5] + 0.35}] [expr {$yl + 0.38}]
via via5 [ax 3.5] $yl
rect m6 [expr {[ax 3.5] - 0.82}] [expr {[ay 2] + 4.5}] [expr {[ax 4] + 0.85}] [expr {[ay 2] + 6.14}]
rect m6 [expr {[ax 4] - 0.85}] [expr {[ay 2] + 4.5}] [expr {[ax 4] + 0.85}] [expr {[ay 3]}]

# bridge trim: the bridge's top plate spreads over part of its bottom-plate margin and
# faces an lsb bar across the gap above it, which brings the bridge to its target
# together with the lsb side's own wiring; the other sides stay clear of the dummies
set xb [ax 3]
set yb [ay 2]
rect m6 [expr {$xb - 4.95}] [expr {$yb + 1.23}] [expr {$xb + 1.64}] [expr {$yb + 3.34}]
rect m6 [expr {$xb - 1.64}] [expr {$yb - 3.34}] [expr {$xb + 1.64}] [expr {$yb - 1.7}]
rect m6 [expr {$xb - 4.95}] [expr {$yb + 4.98}] [expr {[ax 3.5] + 0.82}] [expr {$yb + 6.62}]

# plate drivers in one row under the middle of the array, between the two dac groups
# and inside the lsb side, so that every plate line stays short: a wiring load that is
# not in proportion to a bit's units makes that bit settle late after inj
set ydr [expr {[ay 4.5] - 1.89}]
set lsbnets {plate0 plate1 plate2 plate3 plate4}
set dacnets {plate5 plate6 plate7 plate8 plate9}
proc collector {group net} {
    set k [lsearch $::lsbnets $net]
    if {$k < 0} { set k [lsearch $::dacnets $net] }
    set base [dict get {low 31.8 high 89.2 lsblow 48.0 lsbhigh 72.4} $group]
    expr {$base + $k * 1.2}
}
foreach {name std x bit out in} {
    XD9 sg13g2_buf_8 -16.32 9 {5.39 1.0} {1.04 1.68}
    XD8 sg13g2_buf_4 -10.08 8 {0.875 1.0} {2.925 1.68}
    XD7 sg13g2_buf_2 -6.24 7 {1.105 1.0} {1.95 1.68}
    XD6 sg13g2_buf_1 -3.84 6 {1.455 0.92} {0.48 2.095}
    XD5 sg13g2_buf_1 -1.92 5 {1.455 0.92} {0.48 2.095}
    XD4 sg13g2_buf_8 0 4 {5.39 1.0} {1.04 1.68}
    XD3 sg13g2_buf_4 6.24 3 {0.875 1.0} {2.925 1.68}
    XD2 sg13g2_buf_2 10.08 2 {1.105 1.0} {1.95 1.68}
    XD1 sg13g2_buf_1 12.48 1 {1.455 0.92} {0.48 2.095}
    XD0 sg13g2_buf_1 14.4 0 {1.455 0.92} {0.48 2.095}
} {
    cell $name $std $x $ydr
    set drvout(plate$bit) [list [expr {$x + [lindex $out 0]}] [expr {$ydr + [lindex $out 1]}]]
    set drvin($bit) [list [expr {$x + [lindex $in 0]}] [expr {$ydr + [lindex $in 1]}]]
}
rect m1 -16.32 [expr {$ydr - 0.22}] 44.0 [expr {$ydr + 0.22}]
rect m1 -16.32 [expr {$ydr + 3.56}] 44.0 [expr {$ydr + 4.0}]

# bottom plates: a short m4 stub from each tab to its net's collector under the
# group, collectors to the driver's trunk
foreach key [array names track] {
    lassign [split $key ,] c net
    if {$net eq "vss"} continue
    set x [expr {[ax $c] + ([lsearch [dict get $netoff $c] $net] - 2.5) * 0.8}]
    foreach ytab $tabs($key) r $tabrow($key) {
        set group [expr {$r <= 1 ? "low" : $r >= 8 ? "high" : $r <= 4 ? "lsblow" : "lsbhigh"}]
        set yc [collector $group $net]
        vw m4 $x $ytab $yc
        via via3 $x $yc
        lappend collx($group,$net) $x
    }
}
foreach net [concat $lsbnets $dacnets] {
    lassign $drvout($net) xo yo
    pinvia $xo $yo ""
    # bit 5 drops beside the lsb reset switch
    if {$net eq "plate5"} {
        vw m2 $xo $yo 53.2 0.3
        hw m2 53.2 $xo 2.0 0.3
        set xo 2.0
        set yo 53.2
    }
    foreach group {low high lsblow lsbhigh} {
        if {![info exists collx($group,$net)]} continue
        set yc [collector $group $net]
        set xs [lsort -real [concat $collx($group,$net) $xo]]
        hw m3 $yc [lindex $xs 0] [lindex $xs end]
        vw m2 $xo $yo $yc 0.3
        via via2 $xo $yc
    }
}

# trim code inputs come in from the right edge, under the lsb side
foreach bit {0 1 2 3 4 5 6 7 8 9} {
    lassign $drvin($bit) xi yi
    set yt [expr {54.0 + $bit * 1.6}]
    pinvia $xi $yi ""
    vw m2 $xi $yi $yt 0.3
    via via2 $xi $yt
    hw m3 $yt $xi 44.0
    pin tcode$bit m3 43.9 $yt
}

# grounded plates of the lsb terminal unit and a dac-side grounded unit: the first
# joins the ring on the right at its own height, the second the dummy below it
set xct [expr {[ax 3] + ([lsearch [dict get $netoff 3] vss] - 2.5) * 0.8}]
vw m4 $xct [expr {[ay 5] + 3.66}] 78.2
via via3 $xct 78.2
hw m3 78.2 $xct 33.34
rect m5 33.19 78.05 33.65 78.35
stack m3 m5 33.34 78.2
rect m5 [expr {[ax 3] - 1.0}] [expr {[ay 7] + 3.0}] [expr {[ax 3] + 1.0}] [expr {[ay 8] - 3.0}]

# lsb reset switch under the bridge corner: drain up to the landing, source to the
# grounded plate on its right, gate from the eq line at y 39.8
set ylsb [expr {[ay 2] + 5.32}]
stack m2 m5 0 $ylsb
dev MNRL nr -0.4 45.0 0
lassign [term MNRL D] x y
vw m2 $x $y $ylsb 0.2
hw m2 $ylsb $x 0 0.2
lassign [term MNRL S] x y
via via2 $x [expr {$y + 0.15}]
hw m3 [expr {$y + 0.15}] $x 0.5
vw m3 0.5 [expr {$y + 0.15}] 41.0
rect m5 0.35 40.85 0.85 41.15
stack m3 m5 0.5 41.0
tap MNRL G 39.8
rect ptap -0.2 42.5 1.0 42.9
rect ptapc -0.1 42.57 0.9 42.83
stack m1 m3 0.5 42.7

# load and coupling capacitors beside the latch, q on the left and qb on the right
# the coupling capacitors are drawn 1.14 by 1.15 um: 1.14 um square is under the
# kit's minimum MIM area (MIM.f, 1.3 um2); a full-width top contact gives them their
# one TopVia1 (MIM.h)
foreach {k w l} {c2 2 2 c114 1.14 1.15 c229 2.29 2.29} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim gen_$k w $w l $l wmin 1.14 lmin 1.14 {*}[expr {$k eq "c114" ? "cap_surround 0" : ""}]
    set cellof($k) [instance list celldef gen_$k]
    select cell gen_$k
    delete
}
foreach {s q c} {-1 q CCQ 1 qb CCQB} {
    set x [expr {$s * 18.5}]
    cap [expr {$s < 0 ? "CLQ" : "CLQB"}] c2 $x -1.5
    cap $c c114 $x 5.0
    hw m3 2.0 [expr {$s * 7.5}] $x
    stack m3 m6 $x 2.0
    vw m6 $x -1.5 5.0 1.64
    # coupling bottom plate rises to a landing for the dac or half line
    rect m5 [expr {$x - 0.4}] 5.5 [expr {$x + 0.4}] 8.9
    via via5 $x 8.5
    via via4 $x 7.2
    # grounded bottom plate
    rect m5 [expr {$x - 0.15}] -4.25 [expr {$x + 0.15}] -3.0
    stack m3 m5 $x -4.1
    hw m3 -4.1 $x [expr {$s * $gx}]
    via via3 [expr {$s * $gx}] -4.1
}
via via2 7.5 2.0

# dac and half resets, mirrored
foreach {s name} {-1 MNRD 1 MNRU} {
    set x0 [expr {$s * 22.5}]
    dev $name nr $x0 4.0 [expr {$s < 0 ? 0 : "h"}]
    lassign [term $name D] x y
    vw m2 $x $y 7.2 0.2
    stack m2 m4 $x 7.2
    hw m4 7.2 $x [expr {$s * 18.5}]
    lassign [term $name S] x y
    vw m2 $x $y 5.8 0.2
    stack m1 m3 $x 5.8
    hw m3 5.8 $x [expr {$s * $gx}]
    via via3 [expr {$s * $gx}] 5.8
    rect ptap [expr {$x - 0.3}] 5.6 [expr {$x + 0.3}] 6.0
    rect ptapc [expr {$x - 0.2}] 5.67 [expr {$x + 0.2}] 5.93
    tap $name G -10.3
}

# the 0.3 um switches get more metal1 on drain and source (M1.d)
foreach name {MNRL MNRD MNRU} {
    lassign $at($name) k x0 y0 orient
    set fy [expr {$orient in {v 180} ? -1 : 1}]
    foreach t {D S} {
        lassign [term $name $t] x y
        set ys [lsort -real [list [expr {$y - $fy * 0.25}] [expr {$y + $fy * 0.06}]]]
        rect m1 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys 1]
    }
}

# half-scale group: two driven and two grounded units on the diagonals, and the trim
foreach {name x y tx ty} {CH0 29.5 -1.0 28.5 2.66  CH2 37.7 -1.0 38.7 2.66
                          CH3 29.5 7.2 30.5 10.86  CH1 37.7 7.2 36.7 10.86} {
    cap $name unit $x $y
    rect m5 [expr {$tx - 0.15}] [expr {$y + 3.0}] [expr {$tx + 0.15}] [expr {$y + 3.81}]
    via via4 $tx $ty
}
cap CHT c229 24.2 -6.5
foreach x {29.5 37.7} { vw m6 $x -1.0 7.2 1.7 }
rect m6 29.5 2.25 37.7 3.95
# the half line leaves its landing the way the dac line leaves on the q side
vw m6 18.5 8.5 10.3 1.64
hw m6 10.3 18.5 29.5 1.7
vw m6 29.5 7.2 10.3 1.7
# the trim joins from below, away from the qb plate line, so qb sees no more half
# wiring than q sees dac wiring
hw m6 -6.5 24.2 29.5 1.64
vw m6 29.5 -6.5 -1.0 1.7
rect m5 24.05 -8.795 24.35 -8.245
stack m3 m5 24.2 -8.645
hw m3 -8.645 24.2 $gx
via via3 $gx -8.645
# grounded pair to the strap, driven pair to the half-scale driver
vw m4 38.7 2.66 12.0
vw m4 30.5 10.86 12.0
hw m4 12.0 30.5 $gx
hw m4 2.66 28.5 36.7
cell XDH sg13g2_buf_1 35.245 -10.5
pinvia 36.7 -9.58 ""
stack m2 m4 36.7 -9.58
vw m4 36.7 -9.58 10.86
pinvia 35.725 -8.405 ""
pin inj m2 35.725 -8.405

# dac line: both straps meet it on the left, and it runs down to the q-side coupling capacitor
vw m6 -44.5 10.3 [ay 8.5] 1.7
hw m6 10.3 -44.5 -18.5 1.7
vw m6 -18.5 8.5 10.3 1.64

# supplies: vss and vdd straps on both sides, every rail and track joined to them
foreach s {-1 1} {
    vw m4 [expr {$s * $gx}] -43.0 127.0 0.6
    vw m4 [expr {$s * $dx}] -43.0 127.0 0.6
}
foreach {net y} {vdd 3.4 vdd -28.3 vss -17.1 vss -33.2} {
    set x [expr {$net eq "vdd" ? $dx : $gx}]
    hw m3 $y -$x $x
    foreach s {-1 1} { via via3 [expr {$s * $x}] $y }
}
foreach {net y x1 x2} [list vdd -39.02 -$dx $dx  vss -42.8 -$gx $gx  vdd [expr {$ydr + 3.78}] -16.32 $dx \
                           vss $ydr -16.32 $gx  vdd -6.72 35.245 $dx  vss -10.5 35.245 $gx] {
    rect m1 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    foreach x [list $x1 $x2] { if {abs($x) > 40} { stack m1 m4 $x $y } }
}
# the ring reaches the straps from below its bottom corners
foreach c {-1 8} {
    set x [ax $c]
    set y [expr {[ay -1] - 3.66}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {[ay -1] - 3.0}]
    via via4 $x $y
    hw m4 $y $x [expr {$c < 0 ? -$gx : $gx}]
}

# ports
# control lines run to both edges, so q and qb pass the same lengths of them
foreach {name y} {startb 9.6 eqb -3.4 eq -10.3 start -21.0} {
    hw m3 $y -54.0 [expr {$name eq "startb" ? 9.0 : 50.0}]
    pin $name m3 -53.9 $y
}
vw m2 -49.5 -10.3 39.8
via via2 -49.5 -10.3
via via2 -49.5 39.8
hw m3 39.8 -49.5 -0.4
pin q m2 -7.5 -20.0
pin qb m2 7.5 -20.0
pin bit m2 -5.07 [expr {$ysc + 2.6}]
pin stop m2 0.25 [expr {$ysc + 2.4}]
pin vdd m4 -$dx -20.0
pin vss m4 -$gx -20.0

# write
select top cell
save akamet_core
gds write akamet_core.gds

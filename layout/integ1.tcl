set out build/layout/integ1_magic.gds
drc off
crashbackups stop
snap internal
cellname create integ1
load integ1
units microns

# DRAWING
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {type x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $type
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via n joins metal n to metal n+1; via 5 is TopVia1 under a TopMetal1 pad.
proc via {n x y} {
    if {$n == 5} {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        rect via$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# A stack gets pads on its inner metals, which would be under the minimum area as bare vias.
proc vias {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > 1} { rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# DEVICES
array set generated {}
proc generate {device args} {
    set key "$device $args"
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sg13g2::$device {*}$args]
        load integ1
    }
    return $::generated($key)
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

# One MOS with its gates joined on top. Returns the x of its diffusion strips and the bottom and
# top of its channel; even strips are one terminal and odd strips the other.
proc mos {device w l nf x y} {
    set cell [generate $device w $w l $l nf $nf m 1 topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0]
    place $cell $x [expr {$y + 0.095}]
    set pitch [expr {$l + 0.38}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    return [list $xs [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}] $x]
}

# Gate: a Metal1 arm from the gate bar to a via left of the device (right if side is 1). Returns
# the via.
proc gate {dev {reach 0.6} {side -1}} {
    lassign $dev xs yb yt xc
    set gy [expr {$yt + 0.22}]
    if {$side < 0} {
        set gx [expr {[lindex $xs 0] - $reach}]
    } else {
        set gx [expr {[lindex $xs end] + $reach}]
    }
    rect metal1 [expr {$gx - $side * 0.15}] [expr {$yt + 0.14}] $xc [expr {$yt + 0.30}]
    via 1 $gx $gy
    return [list $gx $gy]
}

# Even strips down to a Metal1 bar under the device
proc sbar {dev} {
    lassign $dev xs yb yt
    set xa [lindex $xs 0]
    foreach xk $xs k [lseq [llength $xs]] {
        if {$k % 2 == 0} {
            rect metal1 [expr {$xk - 0.13}] [expr {$yb - 0.75}] [expr {$xk + 0.13}] [expr {$yb + 0.07}]
            set xb $xk
        }
    }
    rect metal1 [expr {$xa - 0.13}] [expr {$yb - 0.75}] [expr {$xb + 0.13}] [expr {$yb - 0.35}]
}

# Odd strips: vias at height y and a Metal2 strap
proc dstrap {dev y} {
    lassign $dev xs
    set found {}
    foreach xk $xs k [lseq [llength $xs]] {
        if {$k % 2 == 1} {
            via 1 $xk $y
            lappend found $xk
        }
    }
    hwire metal2 $y [lindex $found 0] [lindex $found end]
}

# One strip down to a via under the device (single-finger devices). Returns the via.
proc sdrop {dev k} {
    lassign $dev xs yb
    set xk [lindex $xs $k]
    rect metal1 [expr {$xk - 0.13}] [expr {$yb - 0.75}] [expr {$xk + 0.13}] [expr {$yb + 0.07}]
    via 1 $xk [expr {$yb - 0.6}]
    return [list $xk [expr {$yb - 0.6}]]
}

proc lseq {n} {
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r $i }
    return $r
}

# Tap rows: hv substrate or well diffusion with a Metal1 rail over the contacts
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff hvpsd; set cont hvpsc } else { set diff hvnsd; set cont hvnsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc mim {w x y} {
    place [generate cap_cmim w $w l $w nx 1 ny 1 dummy 0 square 0 doports 0] $x $y
}

# TRACKS
# Horizontal Metal3 tracks; every riser that lands on one widens its span.
proc track {net} {
    global sig bus
    if {[string is double $net]} { return $net }
    if {[info exists sig($net)]} { return $sig($net) }
    return $bus($net)
}
array set span {}
proc land {net x {y ""}} {
    global span
    if {$y ne ""} { set net "$net@$y" }
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Metal2 riser from y up (or down) to the track of net
proc rise {net x y {w 0.3}} {
    set yt [track $net]
    vwire metal2 $x $y $yt $w
    via 2 $x $yt
    land $net $x
}

# Metal4 riser for paths that cross rows of devices
proc rise4 {net x y} {
    set yt [track $net]
    vwire metal4 $x $y $yt 0.3
    via 3 $x $yt
    land $net $x
}

# TopMetal1 buses of the top-plate nets; every landing widens the bus
array set span6 {}
proc land6 {net x} {
    global span6
    if {[info exists span6($net)]} {
        lassign $span6($net) a b
        set span6($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span6($net) [list $x $x]
    }
}

# Stack from a TopMetal1 bus down to Metal4 through a hole in the vss plane, then Metal4 down to a
# Metal3 track at y
set holes {}
proc drop {net x y} {
    global top holes
    vwire metal4 $x $y $top($net)
    via 4 $x $top($net)
    via 5 $x $top($net)
    via 3 $x $y
    land6 $net $x
    lappend holes [list $x $top($net)]
}

# FLOORPLAN
set width 193.5
set low 80.0
for {set k 0} {$k < 12} {incr k} {
    set sig([lindex {inp inn refp refn vcmi vcmo vbcm vcmfb rap ran crp crn} $k]) [expr {$low + 1.0 + $k * 0.7}]
}
set ya 91.0
# Bottom-plate buses in Metal3 under the bottom dummy row
set k 0
foreach net {outp lp ln outn} { set bus($net) [expr {$ya + 1.5 + $k * 0.7}]; incr k }
# Top-plate buses in TopMetal1 over a Metal5 plane on vss, 1.64 um below the dummies' TopMetal1
set k 0
foreach net {sn tn tp sp} { set top($net) [expr {$ya - 1.79 - $k * 3.54}]; incr k }
# Metal3 straps that join the top-plate switches, under the signal tracks
foreach {net y} {sp 79.6 sn 79.6 tp 80.3 tn 80.3} { set sig($net) $y }

# CAPACITOR ARRAY
# Each column holds one side only (p n n p p n n p, so each row is ABBA and the array common
# centroid); row 3 holds CS1, the other rows CI1, and the outer ring are dummies on vss. Top plates
# join on TopMetal2 lines over their column and bottom plates on Metal4 lines under it, so the
# bottom plates shield the one from the other. Between a p and an n column a TopMetal1 line on vss
# keeps the top plates of the two sides apart.
set unit 12.85
set half 7.025
set xa 2.0
set sides {p n n p p n n p}
# Gap after column c: a p-n boundary makes room for a shield line
proc gap {c} { return [expr {$c in {0 2 4 6} ? 3.32 : 1.0}] }
proc colx {c} {
    global xa half
    set x [expr {$xa + $half}]
    for {set k -1} {$k < $c} {incr k} { set x [expr {$x + 2 * $half + [gap $k]}] }
    return $x
}
proc rowy {r} { global ya half; return [expr {$ya + ($r + 1) * 15.05 + $half}] }

for {set c 0} {$c < 8} {incr c} {
    set side [lindex $sides $c]
    set x [colx $c]
    foreach r {0 1 2 3 4 5 6} {
        mim $unit $x [rowy $r]
        set y [rowy $r]
        set xv [expr {$r == 3 ? $x + 2.0 : $x - 2.0}]
        rect via6 [expr {$xv - 0.95}] [expr {$y - 0.95}] [expr {$xv + 0.95}] [expr {$y + 0.95}]
    }
    # Top plates: s line from row 6, t line from row 3, down to their buses
    set s s$side
    set t t$side
    vwire metal7 [expr {$x - 2.0}] $top($s) [expr {[rowy 6] + 0.45}] 2.0
    vwire metal7 [expr {$x + 2.0}] $top($t) [expr {[rowy 3] + 0.45}] 2.0
    foreach {net xl} [list $s [expr {$x - 2.0}] $t [expr {$x + 2.0}]] {
        rect via6 [expr {$xl - 0.95}] [expr {$top($net) - 0.95}] [expr {$xl + 0.95}] [expr {$top($net) + 0.95}]
        land6 $net $xl
    }
    # Bottom plates: CI1 plates bridged across the row gaps, the CS1 plate by a tab into the gap
    # below it. Each via4 keeps 0.81 um from the MIM, as Magic's rules ask (MIM.i).
    set ci [expr {$side eq "p" ? "outp" : "outn"}]
    set xo [expr {$x - 4.5}]
    set xl [expr {$x + 4.5}]
    foreach r {0 1 4 5} {
        set yg [expr {[rowy $r] + $half + 0.5}]
        rect metal5 [expr {$xo - 1.0}] [expr {$yg - 0.5}] [expr {$xo + 1.0}] [expr {$yg + 0.5}]
        via 4 $xo $yg
    }
    vwire metal4 $xo $bus($ci) [expr {[rowy 5] + $half + 0.5}] 0.4
    via 3 $xo $bus($ci)
    land $ci $xo
    set yt [expr {[rowy 3] - $half - 0.4}]
    rect metal5 [expr {$xl - 0.3}] [expr {$yt - 0.15}] [expr {$xl + 0.3}] [expr {$yt + 0.4}]
    via 4 $xl $yt
    vwire metal4 $xl $bus(l$side) $yt 0.4
    via 3 $xl $bus(l$side)
    land l$side $xl
}

# Dummy ring, both plates on vss
set ring {}
for {set c -1} {$c <= 8} {incr c} { lappend ring [list $c -1] }
for {set r 0} {$r <= 7} {incr r} { lappend ring [list 8 $r] }
for {set c 7} {$c >= -1} {incr c -1} { lappend ring [list $c 7] }
for {set r 6} {$r >= 0} {incr r -1} { lappend ring [list -1 $r] }
foreach here $ring next [concat [lrange $ring 1 end] [list [lindex $ring 0]]] {
    lassign $here c r
    lassign $next c2 r2
    set x [colx $c]
    set y [rowy $r]
    set x2 [colx $c2]
    set y2 [rowy $r2]
    mim $unit $x $y
    if {$r == $r2} {
        rect metal5 [expr {min($x, $x2)}] [expr {$y - $half}] [expr {max($x, $x2)}] [expr {$y + $half}]
        rect metal6 [expr {min($x, $x2) + 6.0}] [expr {$y - 0.82}] [expr {max($x, $x2) - 6.0}] [expr {$y + 0.82}]
        via 5 [expr {($x + $x2) / 2.0}] $y
    } else {
        rect metal5 [expr {$x - $half}] [expr {min($y, $y2)}] [expr {$x + $half}] [expr {max($y, $y2)}]
        rect metal6 [expr {$x - 0.82}] [expr {min($y, $y2) + 6.0}] [expr {$x + 0.82}] [expr {max($y, $y2) - 6.0}]
        via 5 $x [expr {($y + $y2) / 2.0}]
    }
}

# Shield lines between the sides, joined to the ring's TopMetal1 at both ends
foreach c {0 2 4 6} {
    set xs [expr {[colx $c] + $half + [gap $c] / 2.0}]
    vwire metal6 $xs [rowy -1] [rowy 7] 1.64
}

# SWITCHES
# Transmission gates in one row: NMOS below, PMOS above in a shared NWell, signal risers up to
# the tracks, gate risers down to the phase tracks under the row.
set tgy 54.0
set phases {p1 p1b p1d p1db p2 p2b rp rpb rn rnb p2d p2db}
for {set k 0} {$k < 12} {incr k} { set sig([lindex $phases $k]) [expr {$tgy - 3.3 - $k * 0.7}] }

# A flipped gate has its gate risers on the right and its terminals swapped, so that two switches
# on a summing node face each other with their summing-node risers between their top-plate risers.
proc tgate {x a b ck ckb {side -1}} {
    global tgy
    set n [mos sg13_hv_nmos 2 0.45 1 $x $tgy]
    set p [mos sg13_hv_pmos 4 0.4 1 $x [expr {$tgy + 4.4}]]
    foreach dev [list $n $p] {
        sdrop $dev 0
        sdrop $dev 1
    }
    rise $a [expr {$x + $side * 0.4}] [expr {$tgy - 1.6}] 0.34
    rise $b [expr {$x - $side * 0.4}] [expr {$tgy - 1.6}] 0.34
    lassign [gate $n 0.6 $side] gx gy
    rise $ck $gx $gy
    lassign [gate $p 1.15 $side] gx gy
    rise $ckb $gx $gy
}

# The top-plate switches of the p side are the mirror image of those of the n side, so that the
# phase lines couple equally into tp and tn. A flipped switch before a plain one needs a wider step.
set switches {
    {inp lp p1d p1db} {inp lp p1d p1db} {refp lp rp rpb} {refp lp rp rpb} {refn lp rn rnb} {refn lp rn rnb}
    {tp vcmi p1 p1b 1} {tp vcmi p1 p1b 1} {tp sp p2 p2b} {tp sp p2 p2b 1}
    {rap vcmo p1 p1b} {crp vbcm p1 p1b} {rap outp p2 p2b} {crp vcmfb p2 p2b} {vcmfb vcmfb p2b p2}
    {vcmfb vcmfb p2b p2} {crn vcmfb p2 p2b} {ran outn p2 p2b} {crn vbcm p1 p1b} {ran vcmo p1 p1b}
    {tn sn p2 p2b} {tn sn p2 p2b 1} {tn vcmi p1 p1b} {tn vcmi p1 p1b}
    {refp ln rn rnb} {refp ln rn rnb} {refn ln rp rpb} {refn ln rp rpb} {inn ln p1d p1db} {inn ln p1d p1db}
}
set tgx0 112.4
set x $tgx0
set tgx {}
foreach s $switches next [lrange $switches 1 end] {
    lappend tgx $x
    tgate $x {*}$s
    set x [expr {$x + ([llength $s] > 4 && [llength $next] == 4 ? 3.6 : 2.5)}]
}
set tgx1 [lindex $tgx end]
rect nwell [expr {$tgx0 - 2.3}] [expr {$tgy + 1.7}] [expr {$tgx1 + 1.4}] [expr {$tgy + 8.6}]
tap n [expr {$tgx0 - 1.6}] [expr {$tgy + 7.2}] [expr {$tgx1 + 0.7}] [expr {$tgy + 7.9}]
tap p [expr {$tgx0 - 1.6}] [expr {$tgy - 2.6}] [expr {$tgx1 + 0.7}] [expr {$tgy - 1.95}]

# Top-plate straps up to their buses
foreach {net a b} {tp 7 8 sp 8 9 sn 20 21 tn 21 22} {
    drop $net [expr {([lindex $tgx $a] + [lindex $tgx $b]) / 2.0}] $sig($net)
    land $net [expr {([lindex $tgx $a] + [lindex $tgx $b]) / 2.0}]
}

# CMFB capacitors over the switch row: top plate up through TopVia1, bottom plate by a Metal5 tab
proc cap {w x y top bottom} {
    mim $w $x $y
    set plate [expr {$w / 2.0 - 0.2}]
    set edge [expr {$w / 2.0 + 0.6}]
    set yv [expr {$y + $edge + 0.85}]
    rect metal6 [expr {$x - 2.82}] [expr {$y + $plate - 1.0}] [expr {$x - 1.18}] [expr {$yv + 0.82}]
    vias 4 6 [expr {$x - 2.0}] $yv
    rise4 $top [expr {$x - 2.0}] $yv
    rect metal5 [expr {$x + 1.7}] [expr {$y + $edge - 0.5}] [expr {$x + 2.3}] [expr {$yv + 0.3}]
    via 4 [expr {$x + 2.0}] $yv
    rise4 $bottom [expr {$x + 2.0}] $yv
}
proc between {a b} { global tgx; return [expr {([lindex $tgx $a] + [lindex $tgx $b]) / 2.0}] }
# Low enough that the lowest top-plate bus clears their tabs
set capy 68.5
cap 8.11 [between 2 3] $capy vcmfb outp
cap 10 [between 11 12] $capy rap crp
cap 10 [between 17 18] $capy ran crn
cap 8.11 [between 26 27] $capy vcmfb outn

# OTA
# Rows from the top: PMOS sources, PMOS cascodes with the input pair, NMOS cascodes, CMFB and
# bias sinks, class AB sinks. Channels of Metal3 tracks lie between the rows; Metal4 crosses rows.
set center 58.0
# In ch1 the summing nodes lie lowest, each beside a vss track, with rfb above them.
foreach {net k} {gpa 0 tail 0 gpb 0 ib 1 xa 2 xb 2 vbpc 3 vbcm 4 rfb 5 sn 7 sp 9} { set ch1($net) [expr {68.2 - $k * 0.6}] }
foreach {net k} {fa 0 fb 1 vbnc 2 rf 3} { set ch2($net) [expr {50.5 - $k * 0.7}] }
foreach {net k} {fa 0 fb 0 vbn 1 vcmfb 2 vbcm 3} { set ch3($net) [expr {31.6 - $k * 0.7}] }
set ch3(rna) 28.72
set ch3(rnb) 28.72
foreach {net k} {fa 0 fb 0 gna 1 gnb 1 vbn 2 vbnc 3 vbpc 4} { set ch4($net) [expr {22.2 - $k * 0.7}] }

# Metal2 from a terminal to the net's track in a channel
proc to {chan net x y} {
    upvar #0 $chan tracks
    set yt $tracks($net)
    vwire metal2 $x $y $yt
    via 2 $x $yt
    land $net $x $yt
}

# Metal4 between the net's tracks in two channels
proc jump {net x chan1 chan2} {
    upvar #0 $chan1 first $chan2 second
    vwire metal4 $x $first($net) $second($net)
    via 3 $x $first($net)
    via 3 $x $second($net)
    land $net $x $first($net)
    land $net $x $second($net)
}

# Even strips down to a supply rail below the device
proc supply {dev} {
    lassign $dev xs yb
    foreach xk $xs k [lseq [llength $xs]] {
        if {$k % 2 == 0} {
            rect metal1 [expr {$xk - 0.13}] [expr {$yb - 0.95}] [expr {$xk + 0.13}] [expr {$yb + 0.07}]
        }
    }
}

proc stripx {dev k} { return [lindex [lindex $dev 0] $k] }
proc mirror {x} { global center; return [expr {2 * $center - $x}] }

# Row P: PMOS sources on vdda, channel bottoms at 70
set rowp 70.0
proc pmos2 {w nf x} { global rowp; return [mos sg13_hv_pmos $w 2 $nf $x [expr {$rowp + $w / 2.0}]] }
set mpa [pmos2 4 5 26.62]
set mpbq [pmos2 0.4 1 35.06]
set mpbn [pmos2 2 1 38.74]
set mpi [pmos2 4 1 42.42]
set mpt [pmos2 4 11 $center]
set mpbc [pmos2 2 1 73.58]
set mpbk [pmos2 2 1 77.26]
set mpb [pmos2 4 5 [mirror 26.62]]
foreach dev [list $mpa $mpbq $mpbn $mpi $mpt $mpbc $mpbk $mpb] { supply $dev }
tap n 19.1 68.4 96.9 69.05
rect nwell 18.4 67.7 97.6 76.0

lassign [gate $mpa] x y; to ch1 gpa $x $y
dstrap $mpa 72.0; to ch1 xa [stripx $mpa 1] 72.0
lassign [gate $mpb] x y; to ch1 gpb $x $y
dstrap $mpb 72.0; to ch1 xb [stripx $mpb 1] 72.0
lassign [gate $mpbq] x y; to ch1 vbpc $x $y
lassign [sdrop $mpbq 1] x y; to ch1 vbpc $x $y
lassign [gate $mpbn] x y; to ch1 ib $x $y
lassign [sdrop $mpbn 1] x y; to ch3 vbn $x $y
lassign [gate $mpi] x y; to ch1 ib $x $y
lassign [sdrop $mpi 1] x y; to ch1 ib $x $y
lassign [gate $mpt] x y; to ch1 ib $x $y
dstrap $mpt 72.0
to ch1 tail [stripx $mpt 5] 72.0
to ch1 tail [stripx $mpt 7] 72.0
lassign [gate $mpbc] x y; to ch1 ib $x $y
lassign [sdrop $mpbc 1] x y; to ch1 vbcm $x $y
lassign [gate $mpbk] x y; to ch1 ib $x $y
lassign [sdrop $mpbk 1] x y
vias 2 4 $x $y
vwire metal4 $x $y $ch2(vbnc)
via 3 $x $ch2(vbnc)
land vbnc $x $ch2(vbnc)

# Input pair, ABBA in its own NWell on tail, inside an NWell ring on tail and a substrate ring
set units {a b b a a b b a}
for {set u 0} {$u < 8} {incr u} {
    set x [expr {$center + ($u - 3.5) * 3.0}]
    set dev [mos sg13_hv_pmos 10 0.5 2 $x 57.0]
    sbar $dev
    via 1 $x 57.0
    if {[lindex $units $u] eq "a"} {
        to ch2 fa $x 57.0
        lassign [gate $dev] gx gy; to ch1 sn $gx $gy
    } else {
        to ch2 fb $x 57.0
        lassign [gate $dev] gx gy; to ch1 sp $gx $gy
    }
}
rect metal1 45.3 51.25 70.6 51.65
proc ring {kind x1 y1 x2 y2 {t 0.7}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $t}]
    tap $kind $x1 [expr {$y2 - $t}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $t}] $y2
    tap $kind [expr {$x2 - $t}] $y1 $x2 $y2
}
ring n 44.6 49.5 71.3 63.7
rect nwell 43.9 48.8 72.0 64.4
ring p 42.55 47.45 73.35 65.75
foreach x {47.5 68.5} {
    via 1 $x 63.35
    to ch1 tail $x 63.35
}

# Row PC: PMOS cascodes and the Rb refresh switches to ib, in NWells on vdda
foreach side {a b} {
    set x [expr {$side eq "a" ? 36.0 : [mirror 36.0]}]
    set dev [mos sg13_hv_pmos 10 1 2 $x 57.0]
    sbar $dev
    via 1 [stripx $dev 0] [expr {52.0 - 0.55}]
    to ch1 x$side [stripx $dev 0] [expr {52.0 - 0.55}]
    lassign [gate $dev] gx gy; to ch1 vbpc $gx $gy
    via 1 $x 57.0
    vwire metal2 $x 57.0 38.0
    set well [expr {$side eq "a" ? 24.35 : [mirror 24.35]}]
    tap n [expr {$well - 0.35}] 52.0 [expr {$well + 0.35}] 62.0
    rect metal1 [expr {$well - 0.35}] 62.0 [expr {$well + 0.35}] 68.4
    set sx [expr {$side eq "a" ? 28.5 : [mirror 28.5]}]
    set sw [mos sg13_hv_pmos 0.3 0.4 1 $sx 60.0]
    lassign [gate $sw] gx gy; to ch1 rfb $gx $gy
    if {$side eq "a"} {
        lassign [sdrop $sw 0] rx ry
        lassign [sdrop $sw 1] x y; to ch1 ib $x $y
    } else {
        lassign [sdrop $sw 1] rx ry
        lassign [sdrop $sw 0] x y; to ch1 ib $x $y
    }
    set rbx [expr {$side eq "a" ? 23.0 : [mirror 23.0]}]
    vwire metal2 $rbx 24.97 $ry
    hwire metal2 $ry $rbx $rx
}
rect nwell 23.3 51.3 38.3 62.7
rect nwell [mirror 38.3] 51.3 [mirror 23.3] 62.7
vwire metal2 19.4 68.7 78.25
vwire metal2 [mirror 19.4] 68.7 78.25
foreach x [list 19.4 [mirror 19.4]] {
    via 1 $x 68.7
    via 1 $x 78.25
}

# Row NC: NMOS cascodes and the Rb refresh switches to vbn
foreach side {a b} {
    set x [expr {$side eq "a" ? 36.0 : [mirror 36.0]}]
    set f [expr {$side eq "a" ? "fa" : "fb"}]
    set dev [mos sg13_hv_nmos 10 1 2 $x 38.0]
    sbar $dev
    via 1 [stripx $dev 0] [expr {33.0 - 0.55}]
    to ch3 $f [stripx $dev 0] [expr {33.0 - 0.55}]
    lassign [gate $dev] gx gy; to ch2 vbnc $gx $gy
    via 1 $x 38.0
    set sx [expr {$side eq "a" ? 28.5 : [mirror 28.5]}]
    set sw [mos sg13_hv_nmos 0.3 0.45 1 $sx 41.0]
    lassign [gate $sw] gx gy; to ch2 rf $gx $gy
    if {$side eq "a"} {
        lassign [sdrop $sw 0] x y; to ch3 rna $x $y
        lassign [sdrop $sw 1] x y; to ch3 vbn $x $y
    } else {
        lassign [sdrop $sw 1] x y; to ch3 rnb $x $y
        lassign [sdrop $sw 0] x y; to ch3 vbn $x $y
    }
}
tap p 25.2 31.3 90.8 31.95

# Row N1: CMFB sinks and the vbn, vbcm diodes
set rown1 24.5
proc nmos2 {w l nf x row} { return [mos sg13_hv_nmos $w $l $nf $x [expr {$row + $w / 2.0}]] }
set mca [nmos2 1 2 11 40.46 $rown1]
set mnbn [nmos2 1 2 1 55.8 $rown1]
set mnbc [nmos2 1 2 1 60.2 $rown1]
set mcb [nmos2 1 2 11 75.74 $rown1]
foreach dev [list $mca $mnbn $mnbc $mcb] { supply $dev }
tap p 25.2 22.9 90.8 23.55
lassign [gate $mca] x y; to ch3 vcmfb $x $y
dstrap $mca 25.0; to ch3 fa [stripx $mca 3] 25.0
lassign [gate $mcb] x y; to ch3 vcmfb $x $y
dstrap $mcb 25.0; to ch3 fb [stripx $mcb 7] 25.0
lassign [gate $mnbn] x y; to ch3 vbn $x $y
lassign [sdrop $mnbn 1] x y; to ch3 vbn $x $y
lassign [gate $mnbc] x y; to ch3 vbcm $x $y
lassign [sdrop $mnbc 1] x y; to ch3 vbcm $x $y

# Row N2: class AB sinks, vbpc source, vbnc diode
set rown2 13.5
set mna [nmos2 1 2 10 39.35 $rown2]
set mnbp [nmos2 1 2 1 53.5 $rown2]
set mnbk [nmos2 0.3 6 1 60.5 $rown2]
set mnb [nmos2 1 2 10 76.95 $rown2]
foreach dev [list $mna $mnbp $mnbk $mnb] { supply $dev }
tap p 25.2 11.9 90.8 12.55
lassign [gate $mna] x y; to ch4 gna $x $y
dstrap $mna 14.0; to ch4 fa [stripx $mna 1] 14.0
lassign [gate $mnb] x y; to ch4 gnb $x $y
dstrap $mnb 14.0; to ch4 fb [stripx $mnb 1] 14.0
lassign [gate $mnbp] x y; to ch4 vbn $x $y
lassign [sdrop $mnbp 1] x y; to ch4 vbpc $x $y
lassign [gate $mnbk] x y; to ch4 vbnc $x $y
lassign [sdrop $mnbk 1] x y; to ch4 vbnc $x $y

# Channel links
vwire metal2 44.5 $ch2(fa) $ch3(fa)
via 2 44.5 $ch2(fa); via 2 44.5 $ch3(fa)
land fa 44.5 $ch2(fa); land fa 44.5 $ch3(fa)
vwire metal2 71.5 $ch2(fb) $ch3(fb)
via 2 71.5 $ch2(fb); via 2 71.5 $ch3(fb)
land fb 71.5 $ch2(fb); land fb 71.5 $ch3(fb)
jump fa 30.5 ch4 ch3
jump fb 85.5 ch4 ch3
jump vbn 50.8 ch4 ch3
jump vbpc 52.0 ch4 ch1
jump vbnc 57.5 ch4 ch2
jump vbcm 73.0 ch3 ch1
vwire metal4 76.0 $ch1(vbcm) $sig(vbcm)
via 3 76.0 $ch1(vbcm); via 3 76.0 $sig(vbcm)
land vbcm 76.0 $ch1(vbcm); land vbcm 76.0
vwire metal4 41.0 $ch3(vcmfb) $sig(vcmfb)
via 3 41.0 $ch3(vcmfb); via 3 41.0 $sig(vcmfb)
land vcmfb 41.0 $ch3(vcmfb); land vcmfb 41.0
drop sn 45.0 $ch1(sn)
land sn 45.0 $ch1(sn)
drop sp 70.0 $ch1(sp)
land sp 70.0 $ch1(sp)

# Shield tracks on vss around the summing-node tracks, down to the substrate ring at both ends
foreach y [list $ch1(sp) $ch1(sn)] {
    set y [expr {$y + 0.6}]
    hwire metal3 $y 42.9 72.9
    foreach x {42.9 72.9} {
        via 1 $x $y
        via 2 $x $y
    }
}
vwire metal2 42.9 [expr {$ch1(sp) + 0.6}] [expr {$ch1(sn) + 0.6}]
vwire metal2 72.9 [expr {$ch1(sp) + 0.6}] [expr {$ch1(sn) + 0.6}]

# Substrate rings and rails to the bottom vss rail
foreach x {25.5 90.5} {
    vwire metal2 $x 0.75 31.6
    foreach y {0.75 12.2 23.2 31.6} { via 1 $x $y }
}
vwire metal2 42.0 31.6 47.8
via 1 42.0 31.6; via 1 42.0 47.8

# RB AND CB
# Each Rb is four straight rhigh segments in series; the Cb pair shares one top-plate strap.
proc resistor {l x} {
    set cell [generate rhigh w 0.5 l $l m 1 nx 1 bar 0 vias 0 guard 1 doports 0]
    place $cell $x [expr {3.44 + $l / 2.0}]
    rect metal1 [expr {$x - 0.3}] 1.0 [expr {$x + 0.3}] 2.4
    return [list [expr {3.72 + $l}] 3.16]
}
proc rb {l xs} {
    set n 0
    foreach x $xs {
        lassign [resistor $l $x] top bottom
        via 1 $x $top
        via 1 $x $bottom
        if {$n > 0} {
            set y [expr {$n % 2 ? $bottom : $top}]
            hwire metal2 $y $xprev $x
        }
        set xprev $x
        incr n
    }
    return [list [lindex $xs 0] $top [lindex $xs end] $top]
}
foreach side {a b} {
    set xs {}
    foreach x {5.5 8.0 10.5 13.0} { lappend xs [expr {$side eq "a" ? $x : [mirror $x]}] }
    lassign [rb 25 $xs] x0 y0 x1 y1
    set gn [expr {$side eq "a" ? "gna" : "gnb"}]
    set rn [expr {$side eq "a" ? "rna" : "rnb"}]
    set xg [expr {$side eq "a" ? 4.5 : [mirror 4.5]}]
    hwire metal2 $y0 $x0 $xg
    vias 2 4 $xg $y0
    vwire metal4 $xg $ch4($gn) 57.0
    via 3 $xg $ch4($gn)
    land $gn $xg $ch4($gn)
    vias 2 3 $x1 $y1
    land $rn $x1 $ch3($rn)

    set xs {}
    foreach x {15.5 18.0 20.5 23.0} { lappend xs [expr {$side eq "a" ? $x : [mirror $x]}] }
    lassign [rb 21.25 $xs] x0 y0 x1 y1
    set gp [expr {$side eq "a" ? "gpa" : "gpb"}]
    set xp [expr {$side eq "a" ? 3.3 : [mirror 3.3]}]
    vias 2 3 $x0 $y0
    hwire metal3 $y0 $x0 $xp
    via 3 $xp $y0
    vwire metal4 $xp $y0 71.0
    via 3 $xp $ch1($gp)
    land $gp $xp $ch1($gp)

    set xc [expr {$side eq "a" ? 11.0 : [mirror 11.0]}]
    mim 8.9 $xc 57.0
    mim 10 $xc 71.0
    hwire metal5 57.0 $xg $xc 0.6
    via 4 $xg 57.0
    hwire metal5 71.0 $xp $xc 0.6
    via 4 $xp 71.0
    set xt [expr {$side eq "a" ? 13.0 : [mirror 13.0]}]
    set in [expr {$side eq "a" ? "sn" : "sp"}]
    rect metal6 [expr {$xt - 0.82}] 61.0 [expr {$xt + 0.82}] $top($in)
    land6 $in $xt
}

# SUPPLIES
rect metal1 0 0 $width 1.5
rect metal1 0 77.5 $width 79.0
rect metal2 0 0 1.5 [expr {$ya + 1.5}]
via 1 0.75 0.75
rect metal5 0 $ya $xa [expr {$ya + 1.5}]
vias 2 5 0.75 [expr {$ya + 0.75}]
rect metal2 [expr {$width - 3.5}] [expr {$tgy + 7.2}] [expr {$width - 2.0}] 79.0
rect metal2 [expr {$width - 1.5}] 0 $width [expr {$tgy - 1.95}]
rect metal1 [expr {$tgx1 + 0.7}] [expr {$tgy + 7.2}] [expr {$width - 2.0}] [expr {$tgy + 7.9}]
rect metal1 [expr {$tgx1 + 0.7}] [expr {$tgy - 2.6}] $width [expr {$tgy - 1.95}]
via 1 [expr {$width - 2.75}] [expr {$tgy + 7.55}]
via 1 [expr {$width - 2.75}] 78.25
via 1 [expr {$width - 0.75}] [expr {$tgy - 2.27}]
via 1 [expr {$width - 0.75}] 0.75

# Metal5 plane on vss between the top-plate buses and everything below them, joined to the ring.
# It is painted last and then opened around the drops, whose stacks are painted again.
rect metal5 0 77.3 $width $ya
rect metal5 [expr {[colx 8] + $half}] $ya $width [expr {$bus(outn) + 1.0}]
foreach hole $holes {
    lassign $hole x y
    rect metal5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    erase metal5
    via 4 $x $y
    via 5 $x $y
}

# TRACKS AND PORTS
set edge [expr {$width - 4.5}]
foreach net {inp inn refp refn vcmi vcmo vcmfb p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb} {
    land $net $edge
    land $net [expr {$edge - 3.0}]
}
foreach net [array names span] {
    lassign [split $net @] name y
    lassign $span($net) a b
    hwire metal3 [track [expr {$y eq "" ? $name : $y}]] [expr {$a - 0.15}] [expr {$b + 0.15}]
}
foreach net {inp inn refp refn vcmi vcmo vcmfb p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb} {
    pin $net metal3 $edge [track $net]
}
foreach net [array names span6] {
    lassign $span6($net) a b
    hwire metal6 $top($net) [expr {$a - 0.95}] [expr {$b + 0.95}] 1.9
}
# Port labels sit on bus stubs past the last via, so that each lies on metal
foreach net {sp sn} {
    set b [lindex $span6($net) 1]
    hwire metal6 $top($net) $b [expr {$b + 3.0}] 1.9
    pin $net metal6 [expr {$b + 2.5}] $top($net)
}
foreach net {outp outn} {
    set b [lindex $span($net) 1]
    hwire metal3 $bus($net) $b [expr {$b + 1.5}]
    pin $net metal3 [expr {$b + 1.2}] $bus($net)
}
pin ib metal3 30.0 $ch1(ib)
pin rfb metal3 30.0 $ch1(rfb)
pin rf metal3 30.0 $ch2(rf)
pin oan metal2 36.0 45.0
pin oap metal2 [mirror 36.0] 45.0
pin vdda metal1 10.0 78.25
pin vss metal1 10.0 0.75

# Net labels, not ports, on CS1's plates: the extraction for simulation keeps the schematic's
# names for them, which the budget bench reads
foreach net {tp tn lp ln} {
    set x [lindex $span($net) 0]
    box values ${x}um [track $net]um ${x}um [track $net]um
    label $net c metal3
}

select top cell
puts "integ1 [box values]"
gds write $out
quit -noprompt

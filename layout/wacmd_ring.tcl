# wacmd_ring layout

snap internal
set GDS build/gds/wacmd_ring.gds

# um to Magic's internal grid of 5 nm
proc i {v} {return [expr {int(round($v * 200.0))}]}
proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}
# metal1 stub, 0.26 wide
proc m1v {x y1 y2} {rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]}
proc v1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc v2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
}
proc v3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# tracks: T(channel,net) is the track's y; X(channel,net) collects the x of what lands on it
proc chan {ch y0 nets} {
    global T
    set y $y0
    foreach n $nets {set T($ch,$n) $y; set y [expr {$y + 0.7}]}
}
proc land {ch net x} {
    global T X
    if {![info exists T($ch,$net)]} {error "no track for $net in channel $ch"}
    lappend X($ch,$net) $x
    return $T($ch,$net)
}
# a stub from (x, y0) on metal1 to the net's track, with its via
proc stub {ch net x y0} {
    set y [land $ch $net $x]
    if {$y > $y0} {m1v $x $y0 [expr {$y + 0.17}]} else {m1v $x [expr {$y - 0.17}] $y0}
    v1 $x $y
}
# paint every track of this cell from its first to its last landing, and forget them
proc tracks {} {
    global T X
    foreach key [array names X] {
        set xs [lsort -real $X($key)]
        set y $T($key)
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }
    array unset X
    array unset T
}
# a strip (centre yc) onto the net's track in channel ch, laid across the row (RCH names it while
# a row is drawn): a via on the strip itself or a short jog from it
set RCH ""
proc inrow {ch net x yc} {
    set y [land $ch $net $x]
    m1v $x [expr {min($y - 0.2, $yc)}] [expr {max($y + 0.2, $yc)}]
    v1 $x $y
}
# a metal3 riser at x joining the net's tracks in the channels named
proc riser {x net chans {ylo ""} {yhi ""}} {
    global T
    set ys {}
    foreach ch $chans {set y [land $ch $net $x]; v2 $x $y; lappend ys $y}
    if {$ylo ne ""} {lappend ys $ylo}
    if {$yhi ne ""} {lappend ys $yhi}
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.2}]
}
# a metal4 wire at y from x1 to x2, with vias to the risers at both ends
proc m4h {y x1 x2} {
    rect metal4 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.17}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.17}]
    v3 $x1 $y
    v3 $x2 $y
}
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    label $name c $layer
    port make
}

# One device from the kit's generator, its bounding box's left edge at xl and its centre at
# height yc; flip 0: strips up to channel sd, gates down to channel g; flip 1: the other way.
# strips: the net of each source/drain strip from the left; body: the net its guard ring ties to.
# Returns the right edge.
set NDEV 0
# GUARD 0: no guard ring of its own (a row in a shared well with its own tap)
set GUARD 1
proc dev {type w l nf xl yc flip sd g strips gate body} {
    global NDEV T RCH GUARD
    set nm d[incr NDEV]
    if {[llength $strips] != $nf + 1} {error "device $nm: $nf fingers need [expr {$nf + 1}] strips"}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $nm w $w l $l nf $nf m 1 guard $GUARD topc 0 botc 1 \
        viagl 100 full_metal 1
    select cell $nm
    if {$flip} {upsidedown; select clear; select cell $nm}
    place_at $xl $yc
    set b [box values]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]
    set xc [expr {$xl + $hw}]
    set s [expr {$flip ? -1 : 1}]
    set p [expr {$l + 0.29}]
    set k 0
    foreach n $strips {
        set xk [expr {$xc + ($k - $nf / 2.0) * $p}]
        if {$RCH ne "" && [info exists T($RCH,$n)]} {inrow $RCH $n $xk $yc} else {stub $sd $n $xk [expr {$yc + $s * $w / 2.0}]}
        incr k
    }
    for {set j 0} {$j < $nf} {incr j} {
        stub $g $gate [expr {$xc + ($j + 0.5 - $nf / 2.0) * $p}] [expr {$yc - $s * ($w / 2.0 + 0.13)}]
    }
    # guard ring: its left side's metal1 to the body's track on the strips' side
    if {$GUARD} {stub $sd $body [expr {$xc - $hw + 0.265}] [expr {$yc + $s * ($hh - 0.45)}]}
    select clear
    return [expr {$xl + 2 * $hw}]
}
# move the selection so that its box's left edge is at xl and its centre at yc
proc place_at {xl yc} {
    set b [box values]
    set dx [expr {[i $xl] - [lindex $b 0]}]
    set dy [expr {[i $yc] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}
# a row's shared n-well from x1 to x2 and y1 up to its n-tap, a strip at height yt under the
# VRING track (the pMOS sources' stubs end on its metal1)
proc ntaprow {x1 x2 y1 yt} {
    rect nwell $x1 $y1 $x2 [expr {$yt + 0.5}]
    rect nsubdiff [expr {$x1 + 0.3}] [expr {$yt - 0.25}] [expr {$x2 - 0.3}] [expr {$yt + 0.25}]
    rect nsubdiffcont [expr {$x1 + 0.45}] [expr {$yt - 0.085}] [expr {$x2 - 0.45}] [expr {$yt + 0.085}]
    rect locali [expr {$x1 + 0.37}] [expr {$yt - 0.17}] [expr {$x2 - 0.37}] [expr {$yt + 0.17}]
    rect viali [expr {$x1 + 0.45}] [expr {$yt - 0.085}] [expr {$x2 - 0.45}] [expr {$yt + 0.085}]
    rect metal1 [expr {$x1 + 0.37}] [expr {$yt - 0.2}] [expr {$x2 - 0.37}] [expr {$yt + 0.2}]
}
# a resistor, vertical: top terminal to channel up, bottom to channel dn; head: the distance
# from the body's end to its contact's centre
proc res {type w l xl yc up dn top bot body head} {
    global NDEV
    set nm d[incr NDEV]
    box 0 0 0 0
    if {$type eq "res_high_po_0p35"} {
        magic::gencell sky130::sky130_fd_pr__$type $nm l $l guard 1 viagl 100
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $nm w $w l $l guard 1 viagl 100
    }
    select cell $nm
    place_at $xl $yc
    set b [box values]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]
    set xc [expr {$xl + $hw}]
    stub $up $top $xc [expr {$yc + $l / 2.0 + $head}]
    stub $dn $bot $xc [expr {$yc - $l / 2.0 - $head}]
    stub $dn $body [expr {$xc - $hw + 0.265}] [expr {$yc - $hh + 0.45}]
    select clear
    return [expr {$xl + 2 * $hw}]
}
# move the selection so that its box's lower-left corner is at (x, y)
proc place_ll {x y} {
    set b [box values]
    set dx [expr {[i $x] - [lindex $b 0]}]
    set dy [expr {[i $y] - [lindex $b 1]}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
}
proc newcell {name} {
    cellname create $name
    load $name
    box 0 0 0 0
}
proc endcell {name} {
    global BB
    tracks
    select top cell
    set BB($name) [box values]
    select clear

}
# an instance of a finished cell with its origin at (x, y)
proc inst {cell x y} {
    global BB
    box 0 0 0 0
    getcell $cell
    place_ll [expr {$x + [lindex $BB($cell) 0] / 200.0}] [expr {$y + [lindex $BB($cell) 1] / 200.0}]
    select clear
}

# ------------------------------------------------------------------------------------------
# ring_stage: one latch delay cell with its legs, foot and injection switch (gate SG).
# Rows from the bottom: the foot (gates down to the NF rail in G, strips up to E), the small
# nMOS (flipped: strips down to D, gates up to C), the pMOS in one n-well with one n-tap under
# the VRING track (gates down to B, the latch pMOS's to L just under the row, sources up to A).
# The outputs' drains take a via onto a track laid across their row (Q for the nMOS, R for the
# pMOS), not a stub to a channel.
# VRING, VSS, NF, BIAS, TBIAS and the band gates run through every stage as rails. The OP side
# stands left of the centre, the ON side right of it, kept apart by a rail or FT in the
# channels; their risers stand 4 um apart. The foot has its own row so that the outputs' rows
# and risers stay short.
set SW 21.0
set XIN1 12.5
set XOP 14.5
set XIN2 16.5
set XON 18.5
# metal4 heights of Ok -> stage k+1 (OkP at YP, OkN at YN), just beside the inputs' tracks in
# C, so that the inputs' risers stay short; O4's return (O4N at YR1, O4P at YR2) 5 um from them,
# which only stage 1's and the shadow's risers reach
set YP 26.0
set YN 29.0
set YR1 21.0
set YR2 34.0
set XSG 20.5
set yF 7.5
set yN 21.5
set yP 36.6
newcell ring_stage
chan G 0.5  {NF}
chan E 14.5 {VSS FT}
chan D 15.9 {VSS - FT}
chan C 24.9 {OP SG ON IN1 IN2}
chan B 28.4 {BG2 BG1 BG0 TBIAS - BIAS -}
# the latch pMOS's gates on tracks just under their row
set T(L,OP) [expr {$yP - 1.2}]
set T(L,ON) [expr {$yP - 1.8}]
chan A 40.5 {VRING}
# the pMOS drains' track across their row, above the small latch pMOS's gate contact
set T(R,OP) [expr {$yP + 0.3}]
set T(R,ON) $T(R,OP)
array set STY [array get T]
set pl pfet_01v8_lvt
set RCH R
set GUARD 0
set xP 8.06
set x $xP
set x [dev $pl 3.44 0.5 1 $x $yP 0 A B {VRING OP} BG2 VRING]
set x [dev $pl 1.72 0.5 1 $x $yP 0 A B {VRING OP} BG1 VRING]
set x [dev $pl 0.86 0.5 1 $x $yP 0 A B {VRING OP} BG0 VRING]
set x [dev $pl 2 0.5 1 $x $yP 0 A B {VRING OP} TBIAS VRING]
set x [dev $pl 5 0.5 1 $x $yP 0 A B {VRING OP} BIAS VRING]
set x [dev pfet_01v8 0.42 0.3 1 $x $yP 0 A L {VRING OP} ON VRING]
set x [dev pfet_01v8 0.42 0.3 1 $x $yP 0 A L {ON VRING} OP VRING]
set x [dev $pl 5 0.5 1 $x $yP 0 A B {ON VRING} BIAS VRING]
set x [dev $pl 2 0.5 1 $x $yP 0 A B {ON VRING} TBIAS VRING]
set x [dev $pl 0.86 0.5 1 $x $yP 0 A B {ON VRING} BG0 VRING]
set x [dev $pl 1.72 0.5 1 $x $yP 0 A B {ON VRING} BG1 VRING]
set x [dev $pl 3.44 0.5 1 $x $yP 0 A B {ON VRING} BG2 VRING]
set GUARD 1
ntaprow $xP $x [expr {$yP - 3.5}] $T(A,VRING)
# the nMOS drains' tracks across their row, below the small latch nMOS's gate contacts; ON's
# lower, as the switch has a drain on each
set T(Q,OP) [expr {$yN - 0.3}]
set T(Q,ON) [expr {$yN - 0.9}]
set RCH Q
set x 11.4
set x [dev nfet_01v8 4 0.3 1 $x $yN 1 D C {FT OP} IN2 VSS]
set x [dev nfet_01v8 0.42 0.3 1 $x $yN 1 D C {VSS OP} ON VSS]
# injection switch (SG: INJ on stage 1, VSS elsewhere)
set x [dev nfet_01v8 2 0.15 1 $x $yN 1 D C {OP ON} SG VSS]
set x [dev nfet_01v8 0.42 0.3 1 $x $yN 1 D C {ON VSS} OP VSS]
set x [dev nfet_01v8 4 0.3 1 $x $yN 1 D C {ON FT} IN1 VSS]
set RCH ""
# foot: W 88 as 8 fingers of 11
set x [dev nfet_01v8 11 2 8 7.0 $yF 0 E G {VSS FT VSS FT VSS FT VSS FT VSS} NF VSS]
riser $XIN1 IN1 C $YP
riser $XIN2 IN2 C $YN
riser $XSG SG C 15.4
riser $XOP OP {Q C L R}
riser $XON ON {Q C L R}
riser 22.5 FT {E D}
riser 24.5 VSS {E D}
# the rails, through the cell; RY keeps their heights for the top level
foreach {ch n} {A VRING D VSS E VSS G NF B BIAS B TBIAS B BG0 B BG1 B BG2} {
    land $ch $n 0
    land $ch $n $SW
    set RY($n) $T($ch,$n)
}
set RY(VSS) $T(D,VSS)
endcell ring_stage

# ------------------------------------------------------------------------------------------
# ring_dum: two dummy cell inputs (gates on a stage's outputs, drains and sources at VSS), in
# the stage's frame beside its small nMOS, on the stage's tracks (placed on stages 1, 2 and the
# shadow)
newcell ring_dum
foreach key {D,VSS C,OP C,ON} {set T($key) $STY($key)}
set x 23.2
set x [dev nfet_01v8 4 0.3 1 $x $yN 1 D C {VSS VSS} OP VSS]
set x [dev nfet_01v8 4 0.3 1 [expr {$x + 0.3}] $yN 1 D C {VSS VSS} ON VSS]
land C OP $XOP
land C ON $XON
endcell ring_dum

# ------------------------------------------------------------------------------------------
# ring_buf: the shadow's buffer, in the stage's frame (VRING and VSS rails at the same heights)
# BX: the offset of its pMOS and its risers, which clears the shadow's dummies at the stage pitch
set BX 5.5
set BW [expr {24.0 + $BX}]
newcell ring_buf
chan D [expr {$STY(D,VSS) - 2.8}] {SHP SHN BGP BGN VSS BFN BFP}
chan C [expr {$STY(C,OP) - 0.7}] {BFN BFP BGN BGP O5P O5N}
chan B $STY(B,BG2) {VSS BFN BFP BGN BGP}
chan A $STY(A,VRING) {VRING BFN BFP BGN BGP SHN SHP}
# the input devices where a stage's stand (O5N's where IN2's, O5P's where IN1's), their gates
# on the heights of IN2's and IN1's tracks, so that the shadow's outputs carry a stage's wire
set x [dev nfet_01v8 4 0.3 1 11.4 $yN 1 D C {BFP VSS} O5N VSS]
set x [dev nfet_01v8 0.75 0.15 1 $x $yN 1 D C {BGP VSS} BFP VSS]
set x [dev nfet_01v8 1.5 0.15 1 $x $yN 1 D C {SHP VSS} BGP VSS]
set x [dev nfet_01v8 1.5 0.15 1 $x $yN 1 D C {VSS SHN} BGN VSS]
set x [dev nfet_01v8 4 0.3 1 20.29 $yN 1 D C {VSS BFN} O5P VSS]
set x [dev nfet_01v8 0.75 0.15 1 $x $yN 1 D C {VSS BGN} BFN VSS]
set x [expr {3.0 + $BX}]
set x [dev pfet_01v8 2 0.15 1 $x $yP 0 A B {VRING BFN} VSS VRING]
set x [dev pfet_01v8 1.5 0.15 1 $x $yP 0 A B {VRING BGN} BFN VRING]
set x [dev pfet_01v8 3 0.15 1 $x $yP 0 A B {VRING SHN} BGN VRING]
set x [dev pfet_01v8 3 0.15 1 $x $yP 0 A B {SHP VRING} BGP VRING]
set x [dev pfet_01v8 1.5 0.15 1 $x $yP 0 A B {BGP VRING} BFP VRING]
set x [dev pfet_01v8 2 0.15 1 $x $yP 0 A B {BFP VRING} VSS VRING]
# the shadow's outputs come in where a stage's inputs do, so that they carry a stage's wire
riser $XIN1 O5P C $YP
riser $XIN2 O5N C $YN
set x [expr {17.5 + $BX}]
foreach n {BFN BFP BGN BGP} {riser $x $n {D C B A}; set x [expr {$x + 1}]}
riser $x SHN {D A}; set x [expr {$x + 1}]
riser $x SHP {D A}; set x [expr {$x + 1}]
riser $x VSS {D B}
foreach {ch n} {A VRING D VSS} {land $ch $n 0; land $ch $n $BW}
endcell ring_buf

# ------------------------------------------------------------------------------------------
# ring_bias: the constant-gm reference, its copies, the two shifters and the band steering.
# Rows from the bottom: N2 (flipped; with the resistors), N1, P2 (flipped; the shifters' pMOS
# in their own wells), P1 (the reference's pMOS). Channels: e | N2 | f g | N1 | h i | P2 | j k
# | P1 | l.
newcell ring_bias
chan e 0.5 {VSS SU PB NB NF BIAS TBIAS PBL BG0 BG1 BG2 LSS TSS}
chan f 38.8 {NB SU NF B0 B1 B2 CGS VRING}
chan g 45.1 {NB}
chan h 56.8 {VSS NB X2 CGS PB PBL}
chan i 64.5 {VRING PBL NF SU BIAS TBIAS BG0 BG1 BG2 LSS TSS}
chan j 82.7 {PBL VSS BIAS TBIAS B0 B1 B2 CTRL VTRK}
chan k 89.0 {PB}
chan l 100.2 {VRING PB NB}
set n nfet_01v8
set x 19.0
set y 24.9
# N2: start-up switches, the feet's diode, the shifters' sinks, band passes, resistors
set x [dev $n 1 0.5 1 $x $y 1 e f {SU VSS} NB VSS]
set x [dev $n 0.42 0.5 1 $x $y 1 e f {PB NB} SU VSS]
# XFMD: m = 4 units of W 4, drawn as 4 fingers
set x [dev $n 4 2 4 $x $y 1 e f {NF VSS NF VSS NF} NF VSS]
# XLSI: W 20 as 4 fingers of 5
set x [dev $n 5 2 4 $x $y 1 e f {BIAS VSS BIAS VSS BIAS} NB VSS]
# XTSI: W 12 as 2 fingers of 6
set x [dev $n 6 2 2 $x $y 1 e f {TBIAS VSS TBIAS} NB VSS]
set x [dev $n 1 0.15 1 $x $y 1 e f {PBL BG0} B0 VSS]
set x [dev $n 1 0.15 1 $x $y 1 e f {PBL BG1} B1 VSS]
set x [dev $n 1 0.15 1 $x $y 1 e f {PBL BG2} B2 VSS]
set x [res res_high_po_0p35 0.35 4.03 [expr {$x + 0.5}] $y f e CGS VSS VSS 1.0]
set x [res res_high_po_0p35 0.35 6.45 $x $y f e VRING LSS VSS 1.0]
set x [res res_high_po_0p35 0.35 12.9 $x $y f e VRING TSS VSS 1.0]
set BIASW $x
# N1: the reference's nMOS and cascode, PBL's copy
set x 19.0
set y 51.3
set x [dev $n 4 2 1 $x $y 0 h g {NB VSS} NB VSS]
# XCM2: W 16 as 2 fingers of 8
set x [dev $n 8 2 2 $x $y 0 h g {X2 CGS X2} NB VSS]
set x [dev nfet_01v8_lvt 4 0.5 2 $x $y 0 h g {PB X2 PB} NB VSS]
# XBMN: m = 4 units of W 4, drawn as 4 fingers
set x [dev $n 4 2 4 $x $y 0 h g {PBL VSS PBL VSS PBL} NB VSS]
set BIASW [expr {max($BIASW, $x)}]
# P2: PBL's and NF's pMOS, start-up pull-up, the shifters' diodes, band pull-ups; the V-to-I
# pMOS each in its own well (body on its source)
set p pfet_01v8_lvt
set x 19.0
set y 77.1
# XBMD, XFMP: m = 4 units of W 8, drawn as 4 fingers
set x [dev $p 8 2 4 $x $y 1 i j {VRING PBL VRING PBL VRING} PBL VRING]
set x [dev $p 8 2 4 $x $y 1 i j {VRING NF VRING NF VRING} PBL VRING]
set x [dev pfet_01v8 0.42 8 1 $x $y 1 i j {VRING SU} VSS VRING]
set x [dev $p 4 0.5 2 $x $y 1 i j {VRING BIAS VRING} BIAS VRING]
set x [dev $p 4 0.5 1 $x $y 1 i j {VRING TBIAS} TBIAS VRING]
set x [dev pfet_01v8 1 0.15 1 $x $y 1 i j {VRING BG0} B0 VRING]
set x [dev pfet_01v8 1 0.15 1 $x $y 1 i j {VRING BG1} B1 VRING]
set x [dev pfet_01v8 1 0.15 1 $x $y 1 i j {VRING BG2} B2 VRING]
set x [dev $p 4 0.5 4 [expr {$x + 1.5}] $y 1 i j {LSS BIAS LSS BIAS LSS} CTRL LSS]
set x [dev $p 4 0.5 4 [expr {$x + 1.5}] $y 1 i j {TSS TBIAS TSS TBIAS TSS} VTRK TSS]
set BIASW [expr {max($BIASW, $x)}]
# P1: the reference's pMOS (W 32 as 4 fingers of 8, the height of P2's)
set x 19.0
set y 94.6
set x [dev $p 8 2 4 $x $y 0 l k {VRING PB VRING PB VRING} PB VRING]
set x [dev $p 8 2 4 $x $y 0 l k {VRING NB VRING NB VRING} PB VRING]
set BIASW [expr {max($BIASW, $x) + 0.7}]
# risers, one net a column
set x 1.0
foreach {net chans} {
    VRING {l i f} VSS {e h j} PB {l k h e} NB {l h g f e} CGS {h f}
    PBL {i j h e} NF {i e f} SU {i e f} BIAS {i j e} TBIAS {i j e} BG0 {i e} BG1 {i e}
    BG2 {i e} LSS {i e} TSS {i e} B0 {j f} B1 {j f} B2 {j f} CTRL {j} VTRK {j}} {
    set RX($net) $x
    riser $x $net $chans 85.0
    set x [expr {$x + 0.8}]
}
endcell ring_bias

# ------------------------------------------------------------------------------------------
# wacmd_ring: the bias cell at the left (its bottom at y = -10), a gap where its outputs come
# down to the stages' rails, stages 1-4 and the shadow at pitch SW, the buffer at the right.
newcell wacmd_ring
set YB -10.0
inst ring_bias 0 $YB
set X0 [expr {ceil($BIASW) + 9.0}]
for {set k 1} {$k <= 5} {incr k} {
    set XS($k) [expr {$X0 + ($k - 1) * $SW}]
    inst ring_stage $XS($k) 0
}
set XB [expr {$X0 + 5 * $SW}]
inst ring_buf $XB 0
foreach k {1 2 5} {inst ring_dum $XS($k) 0}
# the bias cell's outputs: metal4 from its risers to one riser each in the gap, metal2 from
# there along the rail's height into stage 1
set xg [expr {ceil($BIASW) + 1.0}]
set ym 44.0
foreach net {VRING VSS NF BIAS TBIAS BG0 BG1 BG2} {
    set yr $RY($net)
    m4h $ym $RX($net) $xg
    rect metal3 [expr {$xg - 0.17}] [expr {$yr - 0.2}] [expr {$xg + 0.17}] [expr {$ym + 0.2}]
    v2 $xg $yr
    rect metal2 [expr {$xg - 0.2}] [expr {$yr - 0.15}] [expr {$X0 + 0.2}] [expr {$yr + 0.15}]
    set ym [expr {$ym + 1.0}]
    set xg [expr {$xg + 0.8}]
}
pin VRING metal2 [expr {$X0 - 0.5}] $RY(VRING)
pin VSS metal2 [expr {$X0 - 0.5}] $RY(VSS)
foreach net {CTRL VTRK B0 B1 B2} {pin $net metal3 $RX($net) [expr {$YB + 85.5}]}
# injection switch gates: INJ on stage 1, VSS on the others and the shadow
pin INJ metal3 [expr {$XS(1) + $XSG}] 20.0
for {set k 2} {$k <= 5} {incr k} {v2 [expr {$XS($k) + $XSG}] $RY(VSS)}
# the ring on metal4 over the small nMOS: Ok -> stage k+1 at heights YP (OkP -> IN1) and YN
# (OkN -> IN2), each about one stage pitch long; O4 back to stage 1 and on to the shadow,
# crossed (O4N -> IN1 at YR1, O4P -> IN2 at YR2), one wire each from stage 1 to the shadow
for {set k 1} {$k <= 3} {incr k} {
    set b $XS([expr {$k + 1}])
    m4h $YP [expr {$XS($k) + $XOP}] [expr {$b + $XIN1}]
    m4h $YN [expr {$XS($k) + $XON}] [expr {$b + $XIN2}]
    pin O${k}P metal4 $b $YP
    pin O${k}N metal4 $b $YN
}
m4h $YR1 [expr {$XS(1) + $XIN1}] [expr {$XS(5) + $XIN1}]
v3 [expr {$XS(4) + $XON}] $YR1
m4h $YR2 [expr {$XS(1) + $XIN2}] [expr {$XS(5) + $XIN2}]
v3 [expr {$XS(4) + $XOP}] $YR2
# the inputs' risers of stage 1 and the shadow down (IN1) and up (IN2) to the return wires
foreach k {1 5} {
    rect metal3 [expr {$XS($k) + $XIN1 - 0.17}] [expr {$YR1 - 0.2}] [expr {$XS($k) + $XIN1 + 0.17}] $YP
    rect metal3 [expr {$XS($k) + $XIN2 - 0.17}] $YN [expr {$XS($k) + $XIN2 + 0.17}] [expr {$YR2 + 0.2}]
}
pin O4N metal4 $XS(5) $YR1
pin O4P metal4 $XS(5) $YR2
# the shadow's outputs to its buffer
m4h $YP [expr {$XS(5) + $XOP}] [expr {$XB + $XIN1}]
m4h $YN [expr {$XS(5) + $XON}] [expr {$XB + $XIN2}]
pin SHN metal3 [expr {$XB + $BX + 21.5}] 30.0
pin SHP metal3 [expr {$XB + $BX + 22.5}] 30.0
select top cell
file mkdir [file dirname $GDS]
gds write $GDS
puts "wrote $GDS"
# batch run (make layout) ends here; a session that sets KEEP stays open
if {![info exists KEEP]} {quit -noprompt}

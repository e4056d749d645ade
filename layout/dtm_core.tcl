# dtm_core: the DTMOST Banba core of Inigap (spice/dtm_core.spice), drawn from the kit's Magic
# device generators and wired by hand-placed paint. Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dtm_core.tcl
# It writes build/gds/dtm_core.gds and quits.
#
# Floor plan, top to bottom:
#   n-tap stripe (VDDA) over one n-well that holds every VDDA PMOS
#   P1: Dm R1 G1 A1 B1 K B2 A2 G2 R2 Dm | MBS MIBN   gate contacts on top, joined by the VG bus (Metal2)
#   channel A: Metal2 tracks VDDA, ng/nbias, na, nb, nk, VA/IBN, VB, VBG, CAN; Metal1 stubs come
#     down from P1, up from P2
#   P2: Dc Dc CG CA CB CK Dc Dc Dc Dc Dc | MPB MPC   gate contacts below, each cascode under one
#     unit of its output
#   channel B: Metal2 tracks VCAS, IBP, VG, VSS
#   3x3 DTMOST array (Q1 in the middle) in a substrate-tie mesh  |  N row: MDRV MNB MNP MNC over a p-tap
# The mirror row: each side (R reference, G, A, B) is two equal units, nested common-centroid about
# the row's centre, so a linear gradient along the row gives no error between any two sides. A's
# and B's errors reach Vref about sevenfold, G's one to one, so A and B take the middle (A B | B A,
# as the OTA's input pair), where a curved gradient differs least between their places; G and R
# flank them, a dummy at each end. K, the supply-good detector's canary (one unit), sits at the
# centre itself: the one place where a single unit shares the others' centroid, so a linear
# gradient gives no error between K and G either, and K against G sets the detector's spread.
# Metal1 runs vertical (stubs), Metal2 horizontal (tracks), Metal3 vertical (jumps between channels);
# in the DTMOST array the anodes come up to Metal2 stripes and join on horizontal Metal3 lines.

# ---- device sizes, as in spice/dtm_core.spice (um); a size change there changes only these ----
set Q_W   4.0 ;  set Q_L   4.0    ;# XQ1, XQ2_1..8: DTMOST unit
set MIR_W 2.5 ;  set MIR_L 10.0   ;# XMREF1/2, XMG1/2, XMA1/2, XMB1/2, XMK: the mirror's unit (and its dummies)
set CAS_W 4.0 ;  set CAS_L 2.0    ;# XCA, XCB, XCG: cascodes (and their dummies XDCn)
set CK_W  2.0                     ;# XCK: the canary's cascode, half of XCG, CAS_L long
set DRV_W 1.0 ;  set DRV_L 2.0    ;# XMDRV: NMOS driver
set BS_W  1.0 ;  set BS_L 10.0    ;# XMBS, XMIBN: bias branch PMOS
set NB_W  1.0 ;  set NB_L  4.0    ;# XMNB, XMNP, XMNC: bias branch NMOS
set PB_W  2.0 ;  set PB_L  4.0    ;# XMPB: OTA tail reference diode
set PC_W  0.5 ;  set PC_L 15.0    ;# XMPC: cascode bias diode

# ---- drawing pitches (um) ----
set TW  0.30   ;# Metal2/Metal3 track width: at most 0.39, so the narrow-line spacing rules apply
set TP  0.60   ;# track pitch: 0.3 of space, above every wide-line spacing rule (0.22 to 0.24)
set SW  0.26   ;# Metal1 stub width, as the generator's source/drain contact metal
set SGAP 0.22  ;# least Metal1 space between stubs of two nets (M1.e)
set CH  0.50   ;# from a device's last stripe end to its channel's first track
set QG  1.20   ;# gap between DTMOST n-wells, holding a 0.4 um substrate tie 0.4 um from each well
set TAP 0.40   ;# tie diffusion width (contacts in one column)
set NGAP 0.50  ;# gap between NMOS units (their contact metal is 0.04 um inside the box)

set out build/gds/dtm_core.gds
file mkdir [file dirname $out]
file delete -force $out

# kit rules the device generators draw with (ihp-sg13g2.tcl)
set gdc [dict get $sg13g2::ruleset gate_to_diffcont]   ;# gate edge to S/D contact centre
set gpc [dict get $sg13g2::ruleset gate_to_polycont]   ;# gate edge to poly contact centre
set sur [dict get $sg13g2::ruleset sub_surround]       ;# n-well around p+ diffusion
set gex [dict get $sg13g2::ruleset gate_extension]     ;# poly end cap
set cs  [dict get $sg13g2::ruleset contact_size]
set psr [dict get $sg13g2::ruleset poly_surround]

units microns
snap internal
drc off
load dtm_core
box values 0 0 0 0

# ---- helpers ----
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc rect {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0,$x1)}]] [g [expr {min($y0,$y1)}]] \
               [g [expr {max($x0,$x1)}]] [g [expr {max($y0,$y1)}]]
    paint $layer
}
proc bb {inst} {select cell $inst; set b [box values]; select clear; return $b}
# place an instance so that its bounding box's lower-left corner is at (x, y)
proc place {inst x y} {
    select cell $inst
    move to [g $x] [g $y]
    select clear
}
# a device from the kit's generator; gate contact on top (top=1) or below (top=0), no vias,
# no port labels, no guard ring unless asked
set NEWX 1000
proc dev {inst type w l top {extra {}}} {
    # each new instance lands apart from the others (Magic refuses a copy on a copy)
    box values $::NEWX 1000 $::NEWX 1000; set ::NEWX [expr {$::NEWX + 50}]
    magic::gencell sg13g2::$type $inst w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0 {*}$extra
    set ::D($inst,type) $type; set ::D($inst,w) $w; set ::D($inst,l) $l; set ::D($inst,top) $top
}
# where a placed device's terminals are, from its bounding box: gate centre x, diffusion bottom
# and top, drain (west) and source (east) stripe x, gate-contact centre y and half length
proc geo {inst} {
    global gdc gpc sur gex cs psr D
    lassign [bb $inst] x0 y0 x1 y1
    set w $D($inst,w); set l $D($inst,l); set pmos [string match *pmos $D($inst,type)]
    set padh [expr {$gpc + $cs / 2.0 + $psr}]        ;# diffusion edge to poly end over the contact
    if {$D($inst,top)} {
        set yd0 [expr {$y0 + ($pmos ? $sur : $gex)}]
        set yd1 [expr {$yd0 + $w}]
        set yp  [expr {$yd1 + $gpc}]
    } else {
        set yd0 [expr {$y0 + $padh}]
        set yd1 [expr {$yd0 + $w}]
        set yp  [expr {$yd0 - $gpc}]
    }
    set xc [expr {($x0 + $x1) / 2.0}]
    return [dict create xc $xc yd0 $yd0 yd1 $yd1 xd [expr {$xc - $l / 2.0 - $gdc}] \
        xs [expr {$xc + $l / 2.0 + $gdc}] yp $yp ph [expr {$l / 2.0 - 0.02}] x0 $x0 x1 $x1 y0 $y0 y1 $y1]
}
# Metal1 stub on a device stripe, from the stripe's end to track y; every stub is checked against
# the others so that no two nets come closer than SGAP
set STUBS {}
proc stub {x ya yb net} {
    global SW SGAP STUBS
    set lo [expr {min($ya,$yb)}]; set hi [expr {max($ya,$yb)}]
    foreach s $STUBS {
        lassign $s x2 lo2 hi2 net2
        if {$net2 ne $net && abs($x - $x2) < $SW + $SGAP && $lo < $hi2 + $SGAP && $lo2 < $hi + $SGAP} {
            error "stub $net at x=$x meets stub $net2 at x=$x2"
        }
    }
    lappend STUBS [list $x $lo $hi $net]
    rect m1 [expr {$x - $SW / 2}] $lo [expr {$x + $SW / 2}] $hi
}
proc free {x lo hi net} {
    global SW SGAP STUBS
    foreach s $STUBS {
        lassign $s x2 lo2 hi2 net2
        if {$net2 ne $net && abs($x - $x2) < $SW + $SGAP && $lo < $hi2 + $SGAP && $lo2 < $hi + $SGAP} {return 0}
    }
    return 1
}
# vias: the cut area is 0.2 um (Magic cuts a 0.19 um via in it); the metals around it reach
# 0.055 um past the cut on the line's ends and at least 0.035 um at its sides
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
# horizontal Metal2 track from x a to x b at y (ends 0.15 past the outermost via centre)
proc track {y a b {layer m2}} {
    global TW
    rect $layer [expr {min($a,$b) - 0.15}] [expr {$y - $TW / 2}] [expr {max($a,$b) + 0.15}] [expr {$y + $TW / 2}]
}
proc vline {x a b {layer m3}} {
    global TW
    rect $layer [expr {$x - $TW / 2}] [expr {min($a,$b) - 0.15}] [expr {$x + $TW / 2}] [expr {max($a,$b) + 0.15}]
}
# a device stripe taken to a track: stub plus via
proc tostub {x yend ytrack net} {stub $x $yend $ytrack $net; via1 $x $ytrack}
# gate contact joined to the drain (west) or source (east) stripe: an L of Metal1
proc tie_gate {inst side} {
    global SW cs
    set p [geo $inst]
    set xs [dict get $p [expr {$side eq "west" ? "xd" : "xs"}]]
    set yp [dict get $p yp]
    set ye [expr {$::D($inst,top) ? [dict get $p yd1] - 0.1 : [dict get $p yd0] + 0.1}]
    set xe [expr {[dict get $p xc] + ($side eq "west" ? -1 : 1) * [dict get $p ph]}]
    set xo [expr {$xs + ($side eq "west" ? -1 : 1) * $SW / 2}]
    rect m1 [expr {$xs - $SW / 2}] $ye [expr {$xs + $SW / 2}] $yp
    rect m1 $xo [expr {$yp - $cs / 2}] $xe [expr {$yp + $cs / 2}]
}
# substrate or n-well tie: diffusion TAP wide with one column of contacts and Metal1 over them
proc tie {kind x0 y0 x1 y1} {
    global cs
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]; set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set ym [expr {($y0 + $y1) / 2.0}]
        rect $c [expr {$x0 + 0.12}] [expr {$ym - $cs / 2}] [expr {$x1 - 0.12}] [expr {$ym + $cs / 2}]
        rect m1 [expr {$x0 + 0.07}] [expr {$ym - 0.15}] [expr {$x1 - 0.07}] [expr {$ym + 0.15}]
    } else {
        set xm [expr {($x0 + $x1) / 2.0}]
        rect $c [expr {$xm - $cs / 2}] [expr {$y0 + 0.12}] [expr {$xm + $cs / 2}] [expr {$y1 - 0.12}]
        rect m1 [expr {$xm - 0.15}] [expr {$y0 + 0.07}] [expr {$xm + 0.15}] [expr {$y1 - 0.07}]
    }
}
proc pin {name layer x y idx} {
    box values [g [expr {$x - 0.05}]] [g [expr {$y - 0.05}]] [g [expr {$x + 0.05}]] [g [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make $idx
    select clear
}

# =====================================================================================
# P1: the matched mirror row (see the floor plan above), then MBS and MIBN (gate VG too).
# Boxes abut (n-wells merge, diffusions 0.62 um apart); tops aligned, so the gate contacts line up.
# One line a place, west to east, each the one MIR_W/MIR_L unit: instance, role, drain net. Roles:
# dummy (off, gate on its source, VDDA), diode (gate on the drain: VG), out (the drain is a mirror
# output's net, which gets its own track in channel A). One more matched output is two more lines
# here (a pair about the centre) and one in CAS. XMK is the canary's one unit, at the centre.
# =====================================================================================
set MIR {
    XDM1   dummy VDDA
    XMREF1 diode VG
    XMG1   out   ng
    XMA1   out   na
    XMB1   out   nb
    XMK    out   nk
    XMB2   out   nb
    XMA2   out   na
    XMG2   out   ng
    XMREF2 diode VG
    XDM2   dummy VDDA
}
set MROW {}; set MOUT {}; set MDUM {}; set MGATE {}; set MDIODE {}
foreach {i role net} $MIR {
    dev $i sg13_lv_pmos $MIR_W $MIR_L 1
    lappend MROW $i
    set DRAIN($i) $net
    if {$role eq "dummy"} {lappend MDUM $i} else {lappend MGATE $i}
    if {$role eq "diode"} {lappend MDIODE $i}
    if {$role eq "out" && $net ni $MOUT} {lappend MOUT $net}
}
foreach i {XMBS XMIBN} {dev $i sg13_lv_pmos $BS_W $BS_L 1}
set DRAIN(XMBS) nbias; set DRAIN(XMIBN) IBN
set P1 [concat $MROW XMBS XMIBN]
set x 0
foreach i $P1 {
    lassign [bb $i] x0 y0 x1 y1
    place $i $x [expr {-($y1 - $y0)}]
    set x [expr {$x + $x1 - $x0}]
}
set p1bot 0; foreach i $P1 {set p1bot [expr {min($p1bot, [dict get [geo $i] yd0])}]}
set yPad1 [dict get [geo [lindex $MGATE 0]] yp]

# =====================================================================================
# P2: the cascode row, gate contacts below. One line an output: cascode, the mirror unit it sits
# centred under (its output's westmost unit, so the output tracks run west short), output net,
# width; its source is that unit's drain net. XCK sits under XMK, beside XCB. A cascode's VT error
# moves its output's current gm/gds (about 50) times less than a mirror unit's does, so the
# cascodes need no common centroid. Every other place of the mirror row gets a dummy (XDCn), so
# the row has a dummy at each end and no gaps. MPB and MPC (diodes, gate tied to drain) follow,
# moved right until their source stubs clear P1's drain stubs.
# =====================================================================================
set CAS [list \
    XCA XMA1 VA  $CAS_W \
    XCB XMB1 VB  $CAS_W \
    XCG XMG1 VBG $CAS_W \
    XCK XMK  CAN $CK_W]
set P2pairs {}; set CROW {}; set COUT {}
foreach {c m net w} $CAS {set UNDER($m) [list $c $net]; set CW($c) $w; lappend COUT $net}
set k 0
foreach m $MROW {
    if {[info exists UNDER($m)]} {
        lassign $UNDER($m) c net
        lappend CROW $c
        set CNET($c) [list $net $DRAIN($m)]
    } else {
        set c XDC[incr k]
        set CNET($c) {VDDA VDDA}
        set CW($c) $CAS_W
    }
    lappend P2pairs $c $m
}
set CDUM {}; foreach {c m} $P2pairs {if {$c ni $CROW} {lappend CDUM $c}}

# channel A tracks, top to bottom; the nets on one track lie side by side along it
set CHA [list VDDA [concat [lindex $MOUT 0] nbias] {*}[lrange $MOUT 1 end] \
             [concat [lindex $COUT 0] IBN] {*}[lrange $COUT 1 end]]
set k 0
foreach t $CHA {
    foreach net $t {set TY($net) [expr {$p1bot - $CH - $k * $TP}]}
    incr k
}
set yVDDA $TY(VDDA); set yN $TY(nbias); set yVA $TY(VA); set ylast [expr {$p1bot - $CH - ($k - 1) * $TP}]

foreach {i m} $P2pairs {dev $i sg13_lv_pmos $CW($i) $CAS_L 0}
dev XMPB sg13_lv_pmos $PB_W $PB_L 0
dev XMPC sg13_lv_pmos $PC_W $PC_L 0
set p2top [expr {$ylast - $CH}]
set wmax [expr {max($CAS_W, $PB_W, $PC_W)}]
# bottom-aligned so that the gate contacts line up: place by the tallest unit's top
set padh [expr {$gpc + $cs / 2.0 + $psr}]
set p2y0 [expr {$p2top - $wmax - $padh}]

# P1's stubs first (they set where P2's may go): drain to its net's track (none for the diode),
# source to VDDA
foreach i $P1 {
    set p [geo $i]
    foreach {side net} [list xd $DRAIN($i) xs VDDA] {
        if {$net eq "VG"} continue
        tostub [dict get $p $side] [expr {[dict get $p yd0] + 0.1}] $TY($net) $net
    }
}
foreach i $MDIODE {tie_gate $i west}   ;# the reference is the mirror's diode: VG on its drain
foreach i $MDUM {tie_gate $i east}     ;# dummies off: gate on the source, VDDA

foreach {i m} $P2pairs {
    lassign [bb $i] x0 y0 x1 y1
    set xc [dict get [geo $m] xc]
    place $i [expr {$xc - ($x1 - $x0) / 2.0}] $p2y0
}
# right part: MPB then MPC, each moved right in 0.05 um steps until its source stub is clear
set x [lindex [bb [lindex $P2pairs end-1]] 2]
foreach i {XMPB XMPC} {
    lassign [bb $i] x0 y0 x1 y1
    while 1 {
        place $i $x $p2y0
        set p [geo $i]
        if {[free [dict get $p xs] [dict get $p yd1] $yVDDA VDDA]} break
        set x [expr {$x + 0.05}]
    }
    set x [expr {$x + $x1 - $x0}]
}
set p2right [lindex [bb XMPC] 2]
set yPad2 [dict get [geo [lindex $CROW 0]] yp]
set CNET(XMPB) {- VDDA}; set CNET(XMPC) {- VDDA}
foreach i [concat [lmap {c m} $P2pairs {set c}] XMPB XMPC] {
    set p [geo $i]
    foreach {side net} [list xd [lindex $CNET($i) 0] xs [lindex $CNET($i) 1]] {
        if {$net eq "-"} continue
        tostub [dict get $p $side] [expr {[dict get $p yd1] - 0.1}] $TY($net) $net
    }
}
foreach i $CDUM {tie_gate $i east}
tie_gate XMPB west     ;# IBP diode
tie_gate XMPC west     ;# VCAS diode

# channel A: tracks (Metal2) between the stubs of each net
proc span {net} {
    set xs {}
    foreach s $::STUBS {if {[lindex $s 3] eq $net} {lappend xs [lindex $s 0]}}
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
# each output's net joins its mirror units' drains to its cascode's source, on its own track
foreach net $MOUT {lassign [span $net] a b; track $TY($net) $a $b}

# =====================================================================================
# channel B and the N row: MDRV, then MNB MNP MNC (their gates one nbias bar below them)
# =====================================================================================
set tB {}
for {set k 0} {$k < 4} {incr k} {lappend tB [expr {$yPad2 - $cs / 2 - $CH - $k * $TP}]}
lassign $tB yVCAS yIBP yVG yVSS
# the DTMOST units are made here, as the N row sits east of their array (drawn further down)
set QN {XQ2_1 XQ2_2 XQ2_3 XQ2_4 XQ1 XQ2_5 XQ2_6 XQ2_7 XQ2_8}
foreach i $QN {
    box values $NEWX 1000 $NEWX 1000; set NEWX [expr {$NEWX + 50}]
    magic::gencell sg13g2::sg13_lv_pmos $i w $Q_W l $Q_L nf 1 m 1 guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
}
lassign [bb XQ1] x0 y0 x1 y1
set arrayw [expr {3 * ($x1 - $x0 + $QG)}]
set NR {XMDRV XMNB XMNP XMNC}
dev XMDRV sg13_lv_nmos $DRV_W $DRV_L 0
foreach i {XMNB XMNP XMNC} {dev $i sg13_lv_nmos $NB_W $NB_L 0}
set nwmax [expr {max($DRV_W, $NB_W)}]
set nry0 [expr {$yVSS - $CH - $nwmax - $padh}]
# east of the cascode row's last dummy, and at least 1.5 um east of the array's tie mesh
set x [expr {max([lindex [bb [lindex $P2pairs end-1]] 2], $arrayw + $TAP / 2 + 1.5)}]
foreach i $NR {
    lassign [bb $i] x0 y0 x1 y1
    place $i $x $nry0
    set x [expr {$x + $x1 - $x0 + $NGAP}]
}
set nrright [expr {$x - $NGAP}]
foreach {i net_d net_s} {XMDRV VG VSS XMNB - VSS XMNP IBP VSS XMNC VCAS VSS} {
    set p [geo $i]
    foreach {side net} [list xd $net_d xs $net_s] {
        if {$net eq "-"} continue
        set yt [dict get {VCAS 0 IBP 1 VG 2 VSS 3} $net]
        tostub [dict get $p $side] [expr {[dict get $p yd1] - 0.1}] [lindex $tB $yt] $net
    }
}
tie_gate XMNB west     ;# nbias diode
# gate-contact stubs from P2 down to channel B: cascodes to VCAS, MPB to IBP, MPC to VCAS,
# each at the first free place along its gate contact
foreach {i net} [concat {*}[lmap c $CROW {list $c VCAS}] XMPB IBP XMPC VCAS] {
    set p [geo $i]
    set yt [lindex $tB [dict get {VCAS 0 IBP 1} $net]]
    set xc [dict get $p xc]; set ph [expr {[dict get $p ph] - 0.15}]
    set done 0
    for {set d 0} {$d <= $ph && !$done} {set d [expr {$d + 0.05}]} {
        foreach xx [list [expr {$xc + $d}] [expr {$xc - $d}]] {
            if {[free $xx $yt [dict get $p yp] $net]} {tostub $xx [dict get $p yp] $yt $net; set done 1; break}
        }
    }
    if {!$done} {error "no room for the gate stub of $i"}
}
foreach net {VCAS IBP} {lassign [span $net] a b; track [lindex $tB [dict get {VCAS 0 IBP 1} $net]] $a $b}

# nbias bar: Metal1 under MNB, MNP and MNC, joining their gate contacts, grown 0.14 um
# downward only (its top stays 0.21 um from the stripes) so that it takes a via
set pb [geo XMNB]; set pc [geo XMNC]
set yPadN [dict get $pb yp]
rect m1 [expr {[dict get $pb xd] - $SW / 2}] [expr {$yPadN - $cs / 2 - 0.14}] \
        [expr {[dict get $pc xc] + [dict get $pc ph]}] [expr {$yPadN + $cs / 2}]
set yBar [expr {$yPadN + $cs / 2 - 0.15}]

# =====================================================================================
# DTMOST array: 3x3, Q1 in the middle; each unit its own n-well with the generator's n-tap
# ring, tied with gate and drain to VSS; a substrate-tie mesh between and around the wells
# =====================================================================================
lassign [bb XQ1] x0 y0 x1 y1
set qw [expr {$x1 - $x0}]; set qh [expr {$y1 - $y0}]
set qpx [expr {$qw + $QG}]; set qpy [expr {$qh + $QG}]
# the array's top tie row lies under the VSS track
set ax0 0.0
set aytop [expr {$yVSS}]
set ay0 [expr {$aytop - 3 * $qpy}]         ;# centre line of the bottom tie row
set k 0
for {set r 2} {$r >= 0} {incr r -1} {
    for {set c 0} {$c < 3} {incr c} {
        set i [lindex $QN $k]; incr k
        place $i [expr {$ax0 + $QG / 2 + $c * $qpx}] [expr {$ay0 + $QG / 2 + $r * $qpy}]
    }
}
set axr [expr {$ax0 + 3 * $qpx}]
# tie mesh: 4 columns and 4 rows of substrate ties (VSS)
set h [expr {$TAP / 2}]
for {set c 0} {$c <= 3} {incr c} {
    set xm [expr {$ax0 + $c * $qpx}]
    tie p [expr {$xm - $h}] [expr {$ay0 - $h}] [expr {$xm + $h}] [expr {$aytop + $h}]
}
for {set r 0} {$r <= 3} {incr r} {
    set ym [expr {$ay0 + $r * $qpy}]
    tie p [expr {$ax0 - $h}] [expr {$ym - $h}] [expr {$axr + $h}] [expr {$ym + $h}]
}
# each unit: gate contacts and drain onto its ring (VSS), ring bridged to the mesh,
# source (anode) stripe up to Metal2 through a column of vias
foreach i $QN {
    lassign [bb $i] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]; set yc [expr {($y0 + $y1) / 2.0}]
    set hl [expr {$Q_L / 2.0}]; set hw [expr {$Q_W / 2.0}]
    set ri [expr {$sur + 0.07 + 0.16}]          ;# box edge to the ring metal's inner edge
    # gate contacts (top and bottom) to the ring
    rect m1 [expr {$xc - $hl + 0.02}] [expr {$yc + $hw + $gpc}] [expr {$xc + $hl - 0.02}] [expr {$y1 - $ri + 0.01}]
    rect m1 [expr {$xc - $hl + 0.02}] [expr {$yc - $hw - $gpc}] [expr {$xc + $hl - 0.02}] [expr {$y0 + $ri - 0.01}]
    # drain (west) stripe to the ring
    set xdr [expr {$xc - $hl - $gdc}]
    rect m1 [expr {$x0 + $ri - 0.01}] [expr {$yc - $hw + 0.07}] [expr {$xdr + $SW / 2}] [expr {$yc + $hw - 0.07}]
    # ring to mesh, one bridge at the middle of each side
    rect m1 [expr {$x0 - $QG / 2}] [expr {$yc - 0.15}] [expr {$x0 + $ri}] [expr {$yc + 0.15}]
    rect m1 [expr {$x1 - $ri}] [expr {$yc - 0.15}] [expr {$x1 + $QG / 2}] [expr {$yc + 0.15}]
    rect m1 [expr {$xc - 0.15}] [expr {$y0 - $QG / 2}] [expr {$xc + 0.15}] [expr {$y0 + $ri}]
    rect m1 [expr {$xc - 0.15}] [expr {$y1 - $ri}] [expr {$xc + 0.15}] [expr {$y1 + $QG / 2}]
    # source stripe: vias up to a Metal2 stripe
    set xsr [expr {$xc + $hl + $gdc}]
    rect via1 [expr {$xsr - 0.1}] [expr {$yc - $hw + 0.12}] [expr {$xsr + 0.1}] [expr {$yc + $hw - 0.12}]
    rect m2 [expr {$xsr - 0.15}] [expr {$yc - $hw + 0.07}] [expr {$xsr + 0.15}] [expr {$yc + $hw - 0.07}]
    set ::Q($i,xs) $xsr; set ::Q($i,yc) $yc
}
# anode lines (Metal3): QB 1 um above each row's centre, VA 1 um below the middle row's
set xqb [expr {$axr}]                      ;# QB spine over the east tie column
set xva [expr {$ax0}]                      ;# VA climbs over the west tie column
foreach r {0 1 2} {
    set row [lrange $QN [expr {3 * $r}] [expr {3 * $r + 2}]]
    set y [expr {$Q([lindex $row 0],yc) + 1.0}]
    foreach i $row {if {$i ne "XQ1"} {via2 $Q($i,xs) $y}}
    track $y $Q([lindex $row 0],xs) $xqb m3
    set yqb($r) $y
}
vline $xqb $yqb(0) $yqb(2)
set yva [expr {$Q(XQ1,yc) - 1.0}]
via2 $Q(XQ1,xs) $yva
track $yva $xva $Q(XQ1,xs) m3

# ---- channel A long tracks ----
set xl [expr {$ax0}]                           ;# VA/VB/VBG/CAN end over the west tie column
lassign [span VDDA] a b
set xL [expr {$ax0 - 1.0}]                     ;# VDDA riser, west of everything
set xR [expr {max($p2right, $nrright, $b) + 1.0}]  ;# VDDA riser, east of everything
track $yVDDA $xL $xR
foreach net $COUT {lassign [span $net] a b; track $TY($net) $xl $b}
# VA: Metal3 from the array's VA line up to its track
via2 $xva $yVA
vline $xva $yva $yVA
# IBN: its track runs east to the block's edge
lassign [span IBN] a b; track $yVA $a [expr {$xR - 0.6}]
# nbias: from MBS's drain along track N to a Metal3 jump down to the nbias bar
lassign [span nbias] a b
set xnb [expr {[dict get $pb xc]}]
track $yN $a $xnb
via2 $xnb $yN
vline $xnb $yN $yBar
via2 $xnb $yBar
via1 $xnb $yBar
rect m2 [expr {$xnb - 0.15}] [expr {$yBar - 0.25}] [expr {$xnb + 0.15}] [expr {$yBar + 0.25}]  ;# M2.d: 0.144 um^2
if {abs($xnb - [lindex [span VG] 0] - 0.6) < $TP} {error "the nbias and VG jumps are too close"}
# VG: from MDRV's drain along track VG to a Metal3 jump up to the VG bus over P1's gates
lassign [span VG] a b
set xvg [expr {$a + 0.6}]
track $yVG $a $xvg
via2 $xvg $yVG
vline $xvg $yVG $yPad1
via2 $xvg $yPad1
# VG bus over P1's gate contacts (not the dummies')
set pa [geo [lindex $MGATE 0]]; set pi [geo XMIBN]
track $yPad1 [expr {min([dict get $pa xc], $xvg)}] [expr {max([dict get $pi xc], $xvg)}]
foreach i [concat $MGATE XMBS XMIBN] {
    set xc [dict get [geo $i] xc]
    rect via1 [expr {$xc - 0.1}] [expr {$yPad1 - 0.1}] [expr {$xc + 0.1}] [expr {$yPad1 + 0.1}]
    rect m1 [expr {$xc - 0.15}] [expr {$yPad1 - 0.11}] [expr {$xc + 0.15}] [expr {$yPad1 + 0.11}]
}
# IBP: east to the block's edge
lassign [span IBP] a b; track $yIBP $a [expr {$xR - 0.6}]
# VSS: from the array's top tie row to the N row's sources
lassign [span VSS] a b
set xvs [expr {$axr - 2.0}]
track $yVSS $xvs $b
foreach xx [list $xvs [expr {$xvs + 0.8}] [expr {$xvs + 1.6}]] {via1 $xx $yVSS}

# ---- n-well for every VDDA PMOS, and its tie stripe along the top ----
set ytap [expr {$yPad1 + $cs / 2 + 0.6}]
set nwb [expr {$yPad2 - $cs / 2 - 0.2}]
rect nwell [expr {$xL - 0.6}] $nwb [expr {$xR + 0.6}] [expr {$ytap + $TAP / 2 + 0.35}]
tie n [expr {$xL - 0.3}] [expr {$ytap - $h}] [expr {$xR + 0.3}] [expr {$ytap + $h}]
# LU.a: every p+ diffusion of this well lies within 20 um of the tie stripe
if {$ytap - ($yPad2 + $gpc) > 19.5} {error "P2 is too far from the n-well tie (LU.a)"}
# VDDA risers (Metal2) from the VDDA track up to the tie stripe, at both ends
foreach xx [list $xL $xR] {
    vline $xx $yVDDA $ytap m2
    via1 $xx $ytap
}

# ---- substrate tie under the N row (VSS), joined to the array's east tie column ----
set yptap [expr {$yBar - 0.15 - 0.22 - 0.15}]
tie p [expr {$axr - $h}] [expr {$yptap - $h}] [expr {$nrright + 0.3}] [expr {$yptap + $h}]

# ---- ports, on metal, in the order of the .subckt ----
set k 1
foreach {name layer x y} [list \
    VDDA m1 [expr {$xL + 1.0}] $ytap \
    VSS  m1 [expr {$ax0}] [expr {$ay0}] \
    VC   m1 [dict get [geo XMDRV] xc] [dict get [geo XMDRV] yp] \
    VA   m2 [expr {$xl}] $yVA \
    VB   m2 [expr {$xl}] $TY(VB) \
    QB   m3 $xqb $yqb(1) \
    VBG  m2 [expr {$xl}] $TY(VBG) \
    IBP  m2 [expr {$xR - 0.7}] $yIBP \
    IBN  m2 [expr {$xR - 0.7}] $yVA \
    VG   m2 [dict get $pa xc] $yPad1 \
    CAN  m2 [expr {$xl}] $TY(CAN)] {
    pin $name $layer $x $y $k
    incr k
}

select top cell
puts "dtm_core: [box values]"
gds write $out
quit -noprompt

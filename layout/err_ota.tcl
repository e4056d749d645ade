# err_ota: the core loop's error amplifier (spice/err_ota.spice), drawn in Magic from the kit's
# device generators and wired by hand-placed paint. Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/err_ota.tcl
# It writes build/gds/err_ota.gds and quits.
#
# Floorplan, bottom to top: a substrate-tie rail (VSS), the NMOS load mirror, channel C1 with the
# second substrate rail, the NMOS cascodes and the cascode-bias diode, channel C2, the PMOS input
# pair in its own n-well (ntail), channel C3 with that well's tie, the PMOS tail and cascode-bias
# source in the VDDA n-well, and channel C4 with its tie. Every device terminal goes by a
# vertical Metal2 stub to a horizontal Metal3 track of its net in the channel next to it; tracks
# of one net in two channels are joined by vertical Metal4. In each channel the stubs from the
# row below end on the lower tracks and those from the row above on the upper ones, so no two
# stubs of different rows meet. The 8 pF Cc (cap_cmim, Metal5 bottom plate on nz, TopMetal1
# top plate on OUT) sits centred over the rows; nz goes to VSS through the zero resistor RZ, two
# rppd bars east of the rows (scripts/gds_post.py adds their EXTBlock). The bottom plate is nz,
# not VSS, so it does not shield the wiring under it: the extraction couples nz to ntail (7.6 fF),
# nc1 (5.6 fF) and the inputs (about 1.4 fF each), which every extracted run includes (review of
# the core-loop change, RC-9).

# ---- device sizes, from spice/err_ota.spice (change them here only) ----
set W_IN 14.0 ; set L_IN 5.6   ;# XM1, XM2 input pair, each drawn as two halves (ABBA)
set W_LD 3.0  ; set L_LD 15.0  ;# XM3, XM4 load mirror, each two halves (ABBA), dummies at the ends
set W_CS 4.0  ; set L_CS 0.5   ;# XM5, XM6 cascodes, side by side between dummies
set W_T 2.0   ; set L_T 4.0    ;# XMT tail, one finger
set M_T 6                      ;# XMT: m fingers on one diffusion (parallel devices for LVS)
set W_CP 2.0  ; set L_CP 4.0   ;# XMCP cascode-bias source (an IBP copy)
set W_CD 0.6  ; set L_CD 20.0  ;# XMCD cascode-bias diode
set CC_W 73.0 ; set CC_L 73.0  ;# XCC cap_cmim (5329 um^2, under the 5625 um^2 of MIM.g)
set W_RZ 0.5  ; set L_RZ 33.0  ;# XRZ1, XRZ2 rppd, in series from Cc's bottom plate (nz) to VSS

# ---- spacings used by hand (IHP SG13G2 rule names in brackets) ----
set GAP 1.0      ;# between device boxes in a row (poly, Activ and Metal spacing with room)
set GAP_CD 2.0   ;# cascodes to the bias diode: a different matched group
set PITCH 0.6    ;# Metal3 tracks 0.3 wide at 0.3 space [M3.b 0.21; M3.e applies above 0.39]
set EDGE 0.6     ;# device box to the nearest track or rail centre
set WELL 0.55    ;# n-well past a tie rail's centre [NW.e 0.24 beyond its 0.3 Activ]
set NWSEP 2.0    ;# between the two n-wells, ntail and VDDA [NW.b1 1.8]

set gdsfile build/gds/err_ota.gds
file mkdir build/gds

# ---- helpers ----
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# on the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# place a generated device with its box's lower left at x y; returns its box
proc dev {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    move to [q $x]um [q $y]um
    set b [box values]
    select clear
    return $b
}
proc bbox {name} { select cell $name; set b [box values]; select clear; return $b }
proc shift {name dx dy} {
    set b [bbox $name]
    select cell $name
    move to [q [expr {[lindex $b 0] + $dx}]]um [q [expr {[lindex $b 1] + $dy}]]um
    select clear
}
proc pin {name term} { goto $name/$term; return [lrange [box values] 0 1] }

# A row: devices {name gen params} left to right, GAP apart, diffusion centres on one line,
# centred on x = 0, its lowest box edge at ybot. Returns {x1 y1 x2 y2}.
proc row {ybot devs {gaps {}}} {
    global GAP
    set x 0.0
    set i 0
    foreach d $devs {
        lassign $d name gen params
        set b [dev $name $gen $x 0 {*}$params]
        set yc [lindex [pin $name [expr {[string match *nf* $params] ? "D0" : "D"}]] 1]
        shift $name 0 [expr {-$yc}]
        set g [expr {[llength $gaps] > $i ? [lindex $gaps $i] : $GAP}]
        set x [expr {[lindex $b 2] + $g}]
        incr i
    }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach d $devs {
        lassign [bbox [lindex $d 0]] a b c e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$e)}]
    }
    set dx [expr {-($x1 + $x2) / 2.0}]
    set dy [expr {$ybot - $y1}]
    foreach d $devs { shift [lindex $d 0] $dx $dy }
    return [list [q [expr {$x1 + $dx}]] [q $ybot] [q [expr {$x2 + $dx}]] [q [expr {$y2 + $dy}]]]
}

# tracks: name -> y, and the x's that reach it; drawn at the end over their whole span
array set TY {}
array set TX {}
proc track {name y} { global TY TX; set TY($name) [q $y]; set TX($name) {} }
proc reach {name x} { global TX; lappend TX($name) [q $x] }
proc via2at {x y} { rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
proc via3at {x y} {
    rect m4 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a source or drain (Metal2 already over its contacts) to a track: a 0.2 um Metal2 stub, Via2
proc sd {inst term tr} {
    global TY
    lassign [pin $inst $term] x y
    set yt $TY($tr)
    if {$yt > $y} { rect m2 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$yt+0.15}]
    } else { rect m2 [expr {$x-0.1}] [expr {$yt-0.15}] [expr {$x+0.1}] $y }
    via2at $x $yt
    reach $tr $x
}
# a gate (a 0.16 um Metal1 strip over its poly contact) to a track: a Metal1 pad grown away
# from the channel, so that Via1 has its 0.01 um [V1.c] and the pad its area [M1.d], then a
# stub as sd. A short gate (side w or e) takes its pad out to the middle of the gap beside the
# device, clear of its own source and drain stubs [M2.b, V2.b]
proc gate {inst term tr {side ""}} {
    global TY GAP
    lassign [pin $inst $term] xg y
    set x $xg
    if {$side ne ""} {
        lassign [bbox $inst] x1 _ x2 _
        set x [expr {$side eq "w" ? $x1 - $GAP / 2.0 : $x2 + $GAP / 2.0}]
    }
    set s [expr {$TY($tr) > $y ? 1 : -1}]
    set yv [expr {$y + $s * 0.025}]
    rect m1 [expr {min($x,$xg)-0.25}] [expr {$y - $s * 0.08}] [expr {max($x,$xg)+0.25}] [expr {$y + $s * 0.18}]
    rect via1 [expr {$x-0.1}] [expr {$yv-0.1}] [expr {$x+0.1}] [expr {$yv+0.1}]
    if {$s > 0} { rect m2 [expr {$x-0.1}] [expr {$yv-0.15}] [expr {$x+0.1}] [expr {$TY($tr)+0.15}]
    } else { rect m2 [expr {$x-0.1}] [expr {$TY($tr)-0.15}] [expr {$x+0.1}] [expr {$yv+0.15}] }
    via2at $x $TY($tr)
    reach $tr $x
}
# Metal4 between tracks at x (Via3 on each)
proc jump {x args} {
    global TY
    set ys {}
    foreach tr $args { lappend ys $TY($tr); via3at $x $TY($tr); reach $tr $x }
    set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x-0.15}] [expr {$lo-0.15}] [expr {$x+0.15}] [expr {$hi+0.15}]
}
# a tie rail: tap Activ (p or n) x1..x2 with one row of contacts, Metal1 over it and 0.8 um
# past each end, where Via1 and Via2 take it up to its Metal3 track
proc rail {kind tr x1 x2} {
    global TY
    set y $TY($tr)
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect m1 [expr {$x1-0.8}] [expr {$y-0.15}] [expr {$x2+0.8}] [expr {$y+0.15}]
    rect $d $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    rect $c [expr {$x1+0.07}] [expr {$y-0.08}] [expr {$x2-0.07}] [expr {$y+0.08}]
    foreach x [list [expr {$x1-0.45}] [expr {$x2+0.45}]] {
        rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
        via2at $x $y
        reach $tr $x
    }
}

cellname create err_ota
load err_ota
box values 0 0 0 0

set hin [expr {$W_IN / 2.0}] ;# pair halves
set hld [expr {$W_LD / 2.0}] ;# mirror halves
set pmos sg13_lv_pmos
set nmos sg13_lv_nmos
# every device: no guard ring (the rails tie the wells and the substrate), gate Metal1 only
set up   {guard 0 topc 1 botc 0 viagate 0}
set down {guard 0 topc 0 botc 1 viagate 0}

# a matched pair's row in common centroid: dummy, A, B, B, A, dummy (halves a and b of each
# device; dopt and opt are the dummies' and the devices' generator options)
proc abba {dum a b type w l dopt opt} {
    set p [list w $w l $l]
    return [list [list ${dum}L $type [concat $p $dopt]] [list ${a}a $type [concat $p $opt]] \
                 [list ${b}a $type [concat $p $opt]] [list ${b}b $type [concat $p $opt]] \
                 [list ${a}b $type [concat $p $opt]] [list ${dum}R $type [concat $p $dopt]]]
}

# ---- C0: the lower substrate rail ----
set y [q 0.0]
track vss0 $y

# ---- row M: load mirror, DUMMY XM3 XM4 XM4 XM3 DUMMY (common centroid; dummies shorted to VSS)
set rM [row [expr {$y + $EDGE}] [abba DM XM3 XM4 $nmos $hld $L_LD $down $up]]

# ---- C1: from below nc1, nd1, nd2; from above the upper substrate rail, nd1, nd2 ----
set y [expr {[lindex $rM 3] + $EDGE}]
foreach t {nc1_m nd1_m nd2_m vss1 nd1_c nd2_c} { track $t $y; set y [expr {$y + $PITCH}] }

# ---- row C: cascodes DUMMY XM5 XM6 DUMMY, whole (two w/2 halves lost 1.2 to 1.9 dB of gain
# in simulation: the narrower device's output conductance), then the bias diode XMCD ----
set rC [row [expr {$TY(nd2_c) + $EDGE}] [list \
    [list DCL $nmos [list w $W_CS l $L_CS {*}$down]] \
    [list XM5 $nmos [list w $W_CS l $L_CS {*}$up]] \
    [list XM6 $nmos [list w $W_CS l $L_CS {*}$up]] \
    [list DCR $nmos [list w $W_CS l $L_CS {*}$down]] \
    [list XMCD $nmos [list w $W_CD l $L_CD {*}$up]]] [list $GAP $GAP $GAP $GAP_CD]]

# ---- C2: from below VNC, nc1, OUT; from above OUT, nc1 (the two OUT tracks side by side, so
# OUT runs beside nc1 once) ----
set y [expr {[lindex $rC 3] + $EDGE}]
foreach t {vnc_c nc1_c out_c out_p nc1_p} { track $t $y; set y [expr {$y + $PITCH}] }

# ---- row P: input pair, DUMMY XM1 XM2 XM2 XM1 DUMMY in the ntail well ----
set rP [row [expr {$TY(nc1_p) + $EDGE}] [abba DP XM1 XM2 $pmos $hin $L_IN $up $up]]

# ---- C3: from below the ntail well's tie, INP, INM; from above ntail, VNC (INP and INM each
# run beside one ntail track and each other) ----
set y [expr {[lindex $rP 3] + $EDGE}]
foreach t {ntail_p inp inm ntail_t vnc_t} { track $t $y; set y [expr {$y + $PITCH}] }

# ---- row T: tail (six fingers) and the cascode-bias source, in the VDDA well ----
set yT [expr {max($TY(vnc_t) + $EDGE, $TY(ntail_p) + $WELL + $NWSEP)}]
set rT [row $yT [list \
    [list XMT $pmos [list w $W_T l $L_T nf $M_T {*}$up]] \
    [list XMCP $pmos [list w $W_CP l $L_CP {*}$up]]]]

# ---- C4: the VDDA well's tie, IBP ----
set y [expr {[lindex $rT 3] + $EDGE}]
foreach t {vdda ibp} { track $t $y; set y [expr {$y + $PITCH}] }

# ---- wiring: each terminal to its track ----
foreach d {DML DMR} { foreach t {D S G} { if {$t eq "G"} { gate $d G vss0 } else { sd $d $t vss0 } } }
foreach d {XM3a XM3b} { sd $d S vss0; sd $d D nd1_m; gate $d G nc1_m }
foreach d {XM4a XM4b} { sd $d S vss0; sd $d D nd2_m; gate $d G nc1_m }
# the cascodes' short gates leave sideways, outward, so the pair stays mirror-symmetric
sd XM5 S nd1_c; sd XM5 D nc1_c; gate XM5 G vnc_c w
sd XM6 S nd2_c; sd XM6 D out_c; gate XM6 G vnc_c e
foreach {d side} {DCL w DCR e} { sd $d S vss1; sd $d D vss1; gate $d G vss1 $side }
sd XMCD S vss1; sd XMCD D vnc_c; gate XMCD G vnc_c
foreach d {XM1a XM1b} { sd $d S ntail_p; sd $d D nc1_p; gate $d G inp }
foreach d {XM2a XM2b} { sd $d S ntail_p; sd $d D out_p; gate $d G inm }
foreach d {DPL DPR} { sd $d S ntail_p; sd $d D ntail_p; gate $d G ntail_p }
# XMT: its diffusions alternate drain (ntail) and source (VDDA), one column pitch apart
lassign [pin XMT D0] xd0 yd0
set pt [expr {[lindex [pin XMT S1] 0] - $xd0}]
for {set k 0} {$k <= $M_T} {incr k} {
    set x [q [expr {$xd0 + $k * $pt}]]
    if {$k % 2 == 0} {
        rect m2 [expr {$x-0.1}] [expr {$TY(ntail_t)-0.15}] [expr {$x+0.1}] $yd0
        via2at $x $TY(ntail_t); reach ntail_t $x
    } else {
        rect m2 [expr {$x-0.1}] $yd0 [expr {$x+0.1}] [expr {$TY(vdda)+0.15}]
        via2at $x $TY(vdda); reach vdda $x
    }
}
for {set k 0} {$k < $M_T} {incr k} { gate XMT G$k ibp }
sd XMCP S vdda; sd XMCP D vnc_t; gate XMCP G ibp

# ---- tie rails, over the rows they serve ----
set xa [expr {min([lindex $rM 0],[lindex $rC 0]) - 0.3}]
set xb [expr {max([lindex $rM 2],[lindex $rC 2]) + 0.3}]
rail p vss0 [expr {[lindex $rM 0] - 0.3}] [expr {[lindex $rM 2] + 0.3}]
rail p vss1 $xa $xb
set pa [expr {[lindex $rP 0] - 0.3}]; set pb [expr {[lindex $rP 2] + 0.3}]
rail n ntail_p $pa $pb
set ta [expr {[lindex $rT 0] - 0.3}]; set tb [expr {[lindex $rT 2] + 0.3}]
rail n vdda $ta $tb
# the n-wells: one for the pair and its tie (ntail), one for the tail, XMCP and their tie
rect nwell [expr {$pa - 0.8}] [lindex $rP 1] [expr {$pb + 0.8}] [expr {$TY(ntail_p) + $WELL}]
rect nwell [expr {$ta - 0.8}] [lindex $rT 1] [expr {$tb + 0.8}] [expr {$TY(vdda) + $WELL}]

# ---- Metal4 between channels: at the centre (nc1), left of the rows (VSS, nd1, ntail),
# right of them (nd2, OUT, VNC) ----
set xl [expr {min($xa, $pa, $ta) - 1.6}]
set xr [expr {max($xb, $pb, $tb) + 1.6}]
jump 0.0 nc1_m nc1_c nc1_p
jump [expr {$xl - 0.8}] vss0 vss1
jump $xl nd1_m nd1_c
jump $xl ntail_p ntail_t
jump $xr nd2_m nd2_c
jump $xr out_c out_p
jump [expr {$xr + 0.8}] vnc_c vnc_t

# ---- Cc: cap_cmim over the whole block, centred on it ----
set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
foreach i [lsort [array names TX]] {
    foreach x $TX($i) { set x1 [expr {min($x1,$x)}]; set x2 [expr {max($x2,$x)}] }
}
set y1 [expr {$TY(vss0) - 0.5}]; set y2 [expr {$TY(ibp) + 0.5}]
set cb [dev XCC cap_cmim 0 0 w $CC_W l $CC_L wmax $CC_W lmax $CC_L]
set cw [expr {[lindex $cb 2] - [lindex $cb 0]}]; set ch [expr {[lindex $cb 3] - [lindex $cb 1]}]
set cx [expr {($x1 + $x2 - $cw) / 2.0}]; set cy [expr {($y1 + $y2 - $ch) / 2.0}]
shift XCC [expr {$cx - [lindex $cb 0]}] [expr {$cy - [lindex $cb 1]}]
lassign [bbox XCC] cx1 cy1 cx2 cy2
# the kit's cmim: bottom plate (Metal5) 0.6 um past the MIM, top plate (TopMetal1) 0.2 inside
set tp [expr {$cx2 - 0.8}]
# the bottom plate is nz: it goes to VSS through XRZ1 and XRZ2 (drawn east of the block below)
set xv [expr {$xl - 0.8}]
# OUT up to the top plate, outside the bottom plate: Via3, Via4, TopVia1 side by side, then
# TopMetal1 (1.64 um, TM1.a) back over the plate
set xs [expr {$cx2 + 1.6}]
set yo $TY(out_p)
via3at $xs $yo; reach out_p $xs
rect m4 [expr {$xs-0.15}] [expr {$yo-0.15}] [expr {$xs+0.75}] [expr {$yo+0.15}]
rect m5 [expr {$xs+0.45}] [expr {$yo-0.31}] [expr {$xs+1.91}] [expr {$yo+0.31}]
rect via4 [expr {$xs+0.5}] [expr {$yo-0.1}] [expr {$xs+0.7}] [expr {$yo+0.1}]
rect m6 [expr {$tp - 2.0}] [expr {$yo-0.82}] [expr {$xs+1.6+0.82}] [expr {$yo+0.82}]
rect via5 [expr {$xs+1.29}] [expr {$yo-0.31}] [expr {$xs+1.91}] [expr {$yo+0.31}]

# ---- RZ: two vertical rppd bars east of the OUT stack, in series: XRZ1's lower head takes nz
# up to Metal5 and west into the bottom plate, the upper heads are joined in Metal1, and XRZ2's
# lower head goes up a Metal2 riser to the VSS Metal3 track (vss0), which is drawn out to it ----
set rzopt {bar 0 guard 0 vias 0 doports 0}
set xrz [expr {max($xs + 4.0, $xr + 3.0)}]
set yrz [expr {$cy1 + 1.0}]
foreach i {1 2} {
    set b [dev XRZ$i rppd 0 0 w $W_RZ l $L_RZ {*}$rzopt]
    set bw [expr {[lindex $b 2] - [lindex $b 0]}]
    shift XRZ$i [expr {$xrz - [lindex $b 0]}] [expr {$yrz - [lindex $b 1]}]
    set xrz [expr {$xrz + $bw + 0.48}]
}
# a head's Metal1: the Metal1 of the bar's lower or upper fifth
proc head {inst side} {
    lassign [bbox $inst] x1 y1 x2 y2
    set h [expr {($y2 - $y1) / 5.0}]
    if {$side eq "bot"} { box values [q $x1]um [q $y1]um [q $x2]um [q [expr {$y1 + $h}]]um
    } else { box values [q $x1]um [q [expr {$y2 - $h}]]um [q $x2]um [q $y2]um }
    select clear
    select area m1
    lassign [select bbox] a b c d
    select clear
    return [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
}
lassign [head XRZ1 bot] xa ya
lassign [head XRZ1 top] xb yb
lassign [head XRZ2 top] xc yc
lassign [head XRZ2 bot] xd yd
puts "err_ota: RZ heads $xa $ya / $xb $yb / $xc $yc / $xd $yd"
# upper heads joined
rect m1 [expr {$xb - 0.15}] [expr {$yb - 0.15}] [expr {$xc + 0.15}] [expr {$yb + 0.15}]
# nz: Via1..Via4 on XRZ1's lower head, then Metal5 west into the bottom plate
rect via1 [expr {$xa-0.1}] [expr {$ya-0.1}] [expr {$xa+0.1}] [expr {$ya+0.1}]
rect m1 [expr {$xa-0.15}] [expr {$ya-0.15}] [expr {$xa+0.15}] [expr {$ya+0.15}]
# each pad 0.4 um square for the least metal area [M2.d, M3.d, M4.d 0.144 um^2]
foreach l {m2 m3 m4} { rect $l [expr {$xa-0.2}] [expr {$ya-0.2}] [expr {$xa+0.2}] [expr {$ya+0.2}] }
via2at $xa $ya
via3at $xa $ya
rect via4 [expr {$xa-0.1}] [expr {$ya-0.1}] [expr {$xa+0.1}] [expr {$ya+0.1}]
rect m5 [expr {$cx2 - 1.0}] [expr {$ya-0.31}] [expr {$xa+0.31}] [expr {$ya+0.31}]
# VSS: Via1 on XRZ2's lower head, a Metal2 riser up to vss0, Via2 onto the track
rect via1 [expr {$xd-0.1}] [expr {$yd-0.1}] [expr {$xd+0.1}] [expr {$yd+0.1}]
rect m1 [expr {$xd-0.15}] [expr {$yd-0.15}] [expr {$xd+0.15}] [expr {$yd+0.15}]
rect m2 [expr {$xd-0.15}] [expr {$yd-0.15}] [expr {$xd+0.15}] [expr {$TY(vss0)+0.15}]
via2at $xd $TY(vss0)
reach vss0 $xd

# ---- the Metal3 tracks, then the ports on them (in the .subckt's order): the left-hand ones
# at the block's left edge, OUT at its right, each label on bare Metal3 ----
set xe [expr {min($cx1, $xv - 0.6)}]
foreach t {vss0 inp inm vdda ibp} { reach $t $xe }
set xo [expr {$xs + 0.6}]
reach out_p $xo
foreach t [lsort [array names TY]] {
    set xt [lsort -real $TX($t)]
    rect m3 [expr {[lindex $xt 0] - 0.3}] [expr {$TY($t)-0.15}] [expr {[lindex $xt end] + 0.3}] [expr {$TY($t)+0.15}]
}
set i 0
foreach {name t x} [list VDDA vdda $xe VSS vss0 $xe INP inp $xe INM inm $xe OUT out_p $xo IBP ibp $xe] {
    rect m3 [expr {$x-0.3}] [expr {$TY($t)-0.15}] [expr {$x+0.3}] [expr {$TY($t)+0.15}]
    label $name c m3
    select area label
    port make [incr i]
    select clear
}
# inner nets named as in the schematic, for probes one level up (0.2 um past a track's last via)
foreach {name t} {nc1 nc1_c nd1 nd1_m nd2 nd2_m ntail ntail_p VNC vnc_c} {
    set x [expr {[lindex [lsort -real $TX($t)] 0] - 0.2}]
    box values [q $x]um [q $TY($t)]um [q $x]um [q $TY($t)]um
    label $name c m3
}

select top cell
puts "err_ota: block [box values] um"
gds write $gdsfile
quit -noprompt

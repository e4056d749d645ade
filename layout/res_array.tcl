# res_array: the Banba core's rppd strings (spice/res_array.spice), drawn in Magic on IHP SG13G2.
# Run from the project's root (make layout): writes build/gds/res_array.gds and quits.
#
# One row of identical units, interdigitated so that a gradient along the row hits every string
# alike: each string is mirror-symmetric about the row's centre on its own (common centroid in one
# dimension), and R2A and R2B alternate through the row so that they match each other best.
# One dummy unit at each end, both terminals and body on VSS, so netgen drops it. Series links
# run as Metal1 stubs from each terminal into a Metal2 track of their string in the channel above
# or below the row; VSS ends and dummies run straight into the substrate tie ring.

# ---- sizes, from spice/res_array.spice (scripts/gen_res_array.py) ----
set unit_w   0.5     ;# rppd w of every unit
set unit_l   20      ;# rppd l of a whole unit (about 10.3 kOhm typical)
set n_r1     23      ;# R1,  VB..QB:  whole units
set n_r2     34      ;# R2A, VA..VSS and R2B, VB..VSS: whole units each
set n_r3     45      ;# R3,  VBG..VSS: whole units
set r3_tail  10.0    ;# l of R3's last, shorter unit (0 = none): R3 = 45 + 10/20 units
set n_dummy  1       ;# dummy units at each end of the row

# ---- drawing rules (um) ----
set res_space 0.48   ;# poly to poly between units: the generator's own array spacing for rppd
set stub_w    0.20   ;# Metal1 stub, terminal to track (M1.a 0.16)
set trk_w     0.30   ;# Metal2 track: not over 0.39 um, so the wide-line rule (M2.e) never applies
set trk_pitch 0.60   ;# track to track: 0.30 um of space (M2.b 0.21)
set via_w     0.20   ;# Via1 region: Magic cuts one 0.19 um via in it
set pad_w     0.30   ;# Metal1 and Metal2 around a via: 0.05 um on every side (V1.c1, M2.c1)
set ch_gap    0.60   ;# unit bounding box to its first track
set bar_gap   1.20   ;# end dummy to the first port bar
set bar_pitch 0.80   ;# port bar to port bar (Metal1, 0.30 wide: not over 0.30, so no M1.e)
set ring_gap  1.00   ;# last track or bar to the tie ring: its pSD stays off EXTBlock (EXTB.c 0.31)
set ring_w    0.50   ;# substrate tie ring (Activ), contacts in a 0.16 um line along its middle
set ring_m1   0.36   ;# Metal1 on the ring: over 0.30, so M1.e asks 0.22 um beside it (0.82 drawn)

# the strings: name, net at the start (left) end, net at the far (right) end
set strings {R1 VB QB  R2A VA VSS  R2B VB VSS  R3 VBG VSS}
set ports   {VA VB QB VBG VSS}

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {x0 y0 x1 y1 layers} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    foreach l $layers { paint $l }
}
# a rectangle w wide and h high, centred at x y
proc around {x y w h layers} {
    rect [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}] $layers
}
# a Via1 with its Metal1 and Metal2 pads, centred at x y
proc via {x y} {
    global via_w pad_w
    around $x $y $pad_w $pad_w {m1 m2}
    around $x $y $via_w $via_w via1
}

# ---- the row's order ----
# Each string's half count is spread evenly over the left half of the row (largest shortfall from
# its even share goes next), the right half mirrors it, and the odd units sit in the middle, R2A's
# and R2B's either side of R1's and R3's. R3's short unit closes the row before the right dummy.
set half {}
foreach {s n} [list R2A $n_r2 R1 $n_r1 R2B $n_r2 R3 $n_r3] {
    dict set half $s [expr {$n / 2}]
    dict set odd  $s [expr {$n % 2}]
    dict set done $s 0
}
set nhalf [tcl::mathop::+ {*}[dict values $half]]
set left {}
for {set j 0} {$j < $nhalf} {incr j} {
    set best ""
    foreach s {R2A R1 R2B R3} {
        set lack [expr {[dict get $half $s] * ($j + 0.5) / $nhalf - [dict get $done $s]}]
        if {[dict get $done $s] >= [dict get $half $s]} continue
        if {$best eq "" || $lack > $bestlack + 1e-9} {
            set best $s
            set bestlack $lack
        }
    }
    lappend left $best
    dict incr done $best
}
set middle {}
foreach s {R2A R1 R3 R2B} { if {[dict get $odd $s]} { lappend middle $s } }
set order [concat [lrepeat $n_dummy D] $left $middle [lreverse $left]]
if {$r3_tail > 0} { lappend order R3 }
set order [concat $order [lrepeat $n_dummy D]]
puts "res_array row, left to right: $order"

# ---- the two unit cells, from the kit's rppd generator ----
# bar 0: one square contact at each terminal, no bar contact (CntB.h1); no guard ring (the ring
# below ties the row); no Via1 over the terminals (the stubs take Metal1); no labels in the unit.
set opts {bar 0 guard 0 vias 0 doports 0}
set unit [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l {*}$opts]
set tail ""
if {$r3_tail > 0} {
    set tail [magic::gencell_makecell sg13g2::rppd w $unit_w l $r3_tail {*}$opts]
}

# a cell's bounding box, and its terminals' Metal1 (bottom, top) relative to the box's lower edge
proc measure {cell} {
    load $cell
    select top cell
    set bb [box values]
    lassign $bb x0 y0 x1 y1
    set ym [expr {($y0 + $y1) / 2.0}]
    set t {}
    foreach {a b} [list $y0 $ym $ym $y1] {
        box values $x0 $a $x1 $b
        select clear
        select area m1
        lassign [select bbox] p0 q0 p1 q1
        lappend t [expr {($q0 + $q1) / 2.0 - $y0}]
    }
    select clear
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] {*}$t]
}
lassign [measure $unit] cw ch ubot utop
if {$tail ne ""} { lassign [measure $tail] tw th tbot ttop }

load res_array
drc off
set pitch [expr {$cw + $res_space}]

# ---- place the row: column c at x = c * pitch, every unit's lower edge at y = 0 ----
set col 0
foreach s $order {
    set x [expr {$col * $pitch}]
    set cell $unit
    set bot $ubot
    set top $utop
    if {$s eq "R3" && $tail ne "" && $col == [llength $order] - $n_dummy - 1} {
        set cell $tail
        set bot $tbot
        set top $ttop
    }
    box values [snap $x] 0 [snap $x] 0
    getcell $cell
    dict incr count $s
    identify ${s}_[dict get $count $s]
    # terminal centres, used by the wiring below
    lappend units [list $s [expr {$x + $cw / 2.0}] $bot $top]
    incr col
}
set row_w [expr {($col - 1) * $pitch + $cw}]

# ---- channels: one Metal2 track for each string above the row and one below ----
set names {R2A R2B R1 R3}
set k 0
foreach s $names {
    dict set ytop $s [expr {$ch + $ch_gap + $k * $trk_pitch}]
    dict set ybot $s [expr {-$ch_gap - $k * $trk_pitch}]
    incr k
}
set ytop_out [expr {$ch + $ch_gap + ($k - 1) * $trk_pitch + $pad_w / 2}]
set ybot_out [expr {-$ch_gap - ($k - 1) * $trk_pitch - $pad_w / 2}]

# ---- the tie ring's inner edge, and the port bars' places ----
set bar_l [expr {-$bar_gap}]
set bar_r [expr {$row_w + $bar_gap}]
set nl 0
set nr 0
foreach {s a b} $strings {
    if {$a ne "VSS"} { dict set lnets $a 1 }
    if {$b ne "VSS"} { dict set rnets $b 1 }
}
if {[info exists lnets]} { set nl [dict size $lnets] }
if {[info exists rnets]} { set nr [dict size $rnets] }
set ring_x0 [expr {$bar_l - ($nl - 1) * $bar_pitch - 0.15 - $ring_gap}]
set ring_x1 [expr {$bar_r + ($nr - 1) * $bar_pitch + 0.15 + $ring_gap}]
set ring_y0 [expr {$ybot_out - $ring_gap}]
set ring_y1 [expr {$ytop_out + $ring_gap}]

proc stub {x y0 y1} {
    global stub_w
    around $x [expr {($y0 + $y1) / 2.0}] $stub_w [expr {abs($y1 - $y0)}] m1
}
proc track {x0 x1 y} {
    global trk_w pad_w
    around [expr {($x0 + $x1) / 2.0}] $y [expr {abs($x1 - $x0) + $pad_w}] $trk_w m2
}
# terminal of unit u on side (top or bot): x, y of its Metal1, and the track's y of its string
proc term {u side} {
    global ytop ybot
    lassign $u s x bot top
    set yt {}
    if {$side eq "top"} {
        if {[dict exists $ytop $s]} { set yt [dict get $ytop $s] }
        return [list $x $top $yt]
    }
    if {[dict exists $ybot $s]} { set yt [dict get $ybot $s] }
    return [list $x $bot $yt]
}
# the middle of the ring's Metal1 on a side, where VSS stubs end
proc ring_edge {side} {
    global ring_y0 ring_y1
    return [expr {$side eq "top" ? $ring_y1 : $ring_y0}]
}
# a port: a label on the Metal1 under the box, made the subcircuit's port of its name
proc port_label {net} {
    global ports
    label $net c m1
    select clear
    select area label
    port make [expr {[lsearch $ports $net] + 1}]
    select clear
}

# ---- dummies: both terminals straight into the ring (VSS) ----
foreach u $units {
    if {[lindex $u 0] ne "D"} continue
    foreach side {top bot} {
        lassign [term $u $side] x y
        stub $x $y [ring_edge $side]
    }
}

# ---- each string: units in order along the row, links alternating top and bottom ----
set bars {}
foreach {s net0 net1} $strings {
    set us [lmap u $units {expr {[lindex $u 0] eq $s ? $u : [continue]}}]
    set side top
    set first [lindex $us 0]
    set last  [lindex $us end]
    # the start: a stub to the string's top track, which runs left to the port's bar
    lassign [term $first top] x y yt
    stub $x $y $yt
    via $x $yt
    lappend bars [list $net0 l $x $yt]
    for {set i 0} {$i < [llength $us] - 1} {incr i} {
        set side [expr {$side eq "top" ? "bot" : "top"}]
        lassign [term [lindex $us $i] $side] xa ya yt
        lassign [term [lindex $us $i+1] $side] xb yb
        stub $xa $ya $yt
        stub $xb $yb $yt
        via $xa $yt
        via $xb $yt
        track $xa $xb $yt
    }
    # the far end leaves on the side opposite the last link
    set side [expr {$side eq "top" ? "bot" : "top"}]
    lassign [term $last $side] x y yt
    if {$net1 eq "VSS"} {
        stub $x $y [ring_edge $side]
    } else {
        stub $x $y $yt
        via $x $yt
        lappend bars [list $net1 r $x $yt]
    }
    if {$net0 eq "VSS"} { error "a string's start end on VSS is not drawn" }
}

# ---- port bars: Metal1 columns beyond the dummies; each start or end track runs out to its
#      net's bar, and the bar joins the pieces of a net (VB: R1 and R2B) ----
set placed {}
foreach b $bars {
    lassign $b net side x y
    if {![dict exists $placed $side$net]} {
        set k [llength [dict keys [dict filter $placed key $side*]]]
        set bx [expr {$side eq "l" ? $bar_l - $k * $bar_pitch : $bar_r + $k * $bar_pitch}]
        dict set placed $side$net [list $bx $y $y]
    }
    lassign [dict get $placed $side$net] bx lo hi
    dict set placed $side$net [list $bx [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    track $x $bx $y
    via $bx $y
}
dict for {key v} $placed {
    lassign $v bx lo hi
    set net [string range $key 1 end]
    rect [expr {$bx - 0.15}] [expr {$lo - $pad_w/2}] [expr {$bx + 0.15}] [expr {$hi + $pad_w/2}] m1
    port_label $net
}

# ---- substrate tie ring (VSS): the rppd bodies' terminal; there is no N+ Activ in the block,
#      so LU.b has nothing to measure, and the ring is the one substrate ground ----
set h [expr {$ring_w / 2}]
set m [expr {$ring_m1 / 2}]
set c 0.08
set sides [list \
        $ring_x0 $ring_y0 $ring_x1 $ring_y0 \
        $ring_x0 $ring_y1 $ring_x1 $ring_y1 \
        $ring_x0 $ring_y0 $ring_x0 $ring_y1 \
        $ring_x1 $ring_y0 $ring_x1 $ring_y1]
foreach {x0 y0 x1 y1} $sides {
    rect [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}] ptap
    rect [expr {$x0 - $m}] [expr {$y0 - $m}] [expr {$x1 + $m}] [expr {$y1 + $m}] m1
}
# the contact lines after all four sides' diffusion is painted
foreach {x0 y0 x1 y1} $sides {
    rect [expr {$x0 - $c}] [expr {$y0 - $c}] [expr {$x1 + $c}] [expr {$y1 + $c}] ptapc
}
rect [expr {$ring_x0 - $m}] [expr {$ring_y0 + 1}] [expr {$ring_x0 + $m}] [expr {$ring_y1 - 1}] {}
port_label VSS

file mkdir build/gds
gds write build/gds/res_array.gds
quit -noprompt

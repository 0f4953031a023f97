# x = 0 is the axis between lo_p and lo_n

# sizes that follow xschem/vco.sch
set unit_cap 7.9           ;# CA0..CA3, CB0..CB3 w = l
set unit_count {1 2 4 8}   ;# their m, bit 0 to bit 3
set fixed_cap 4.4          ;# CF
set coupling_cap 16        ;# CC1, CC2
set switch_width 4         ;# MS0..MS3 finger width
set switch_fingers {1 2 4 8}
set pair_p_fingers 20      ;# MP1, MP2 at 2 um a finger
set pair_n_fingers 15      ;# MN1, MN2 at 2 um a finger
set tail_fingers 150       ;# MT units, 2 um by 1 um
set varactor {w 9.74 l 0.8 nx 10}
set varactor_count 14      ;# CV0..CV13
set gate_feed 20           ;# RG1, RG2 length
set bias_top 6             ;# RD1
set bias_bottom 34         ;# RD2
set pull 5.5               ;# RA0..RB3

set out [expr {[info exists ::env(VCO_GDS)] ? $::env(VCO_GDS) : "build/layout/vco_magic.gds"}]

# magic's own SVaricap fails the kit's klayout deck, so the varactor is the kit's klayout pcell, read as is
set ::env(KLAYOUT_PATH) $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
exec klayout -zz -r layout/pcells.py -rd w=[dict get $varactor w] -rd l=[dict get $varactor l] \
    -rd nx=[dict get $varactor nx] -rd out=build/layout/svaricap
source build/layout/svaricap.tcl

# drawing helpers, all in um
proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [r2 [expr {min($x1,$x2)}]]um [r2 [expr {min($y1,$y2)}]]um \
        [r2 [expr {max($x1,$x2)}]]um [r2 [expr {max($y1,$y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc spot {layer x y sx sy} {
    if {$layer in {via3 via4}} {
        set level [string index $layer end]
        spot metal$level $x $y [expr {$sx + 0.2}] [expr {$sy + 0.2}]
        spot metal[expr {$level + 1}] $x $y [expr {$sx + 0.2}] [expr {$sy + 0.2}]
    }
    rect $layer [expr {$x - $sx/2.0}] [expr {$y - $sy/2.0}] [expr {$x + $sx/2.0}] [expr {$y + $sy/2.0}]
}

# via stack from metal level a up to level b (1 to 5) with landing pads
proc stack {x y a b} {
    for {set level $a} {$level < $b} {incr level} {
        spot metal$level $x $y 0.5 0.5
        spot metal[expr {$level + 1}] $x $y 0.5 0.5
        spot via$level $x $y 0.3 0.3
    }
}

# metal5 at (xv, y) up through topmetal1 to the topmetal2 lo bus at xbus
proc to_bus {xv y xbus} {
    set s [expr {$xbus > $xv ? 1.0 : -1.0}]
    spot metal5 $xv $y 1.0 1.0
    rect metal6 [expr {$xv - $s * 0.82}] [expr {$y - 1.0}] [expr {$xbus + $s * 1.0}] [expr {$y + 1.0}]
    spot via5 $xv $y 1.0 1.0
    spot via6 $xbus $y 2.0 2.0
}

proc place {kind name x y params {orient 0}} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$params]
    select top cell
    box position 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# mos columns: k = 0 .. nf, left to right, finger pitch l + 0.38
proc column {x nf l k} { return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}] }

proc mos {kind name x y w l nf {more {}}} {
    place $kind $name $x $y [concat [list w $w l $l nf $nf conn_gates 1] $more]
}

# metal3 strap over a device row with via2 on the chosen columns
proc strap {x nf l y cols x1 x2 {height 0.4}} {
    if {$x1 != $x2} { hwire metal3 $y [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $height }
    foreach k $cols { spot via2 [column $x $nf $l $k] $y 0.2 0.3 }
}

proc odd {nf} { set list {}; for {set k 1} {$k <= $nf} {incr k 2} { lappend list $k }; return $list }
proc even {nf} { set list {}; for {set k 0} {$k <= $nf} {incr k 2} { lappend list $k }; return $list }
proc all {nf} { set list {}; for {set k 0} {$k <= $nf} {incr k} { lappend list $k }; return $list }

# gate bar of a conn_gates device at yg, strapped on metal3 over [x1, x2]
proc gate {yg x1 x2} {
    hwire metal3 $yg $x1 $x2 0.3
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 1.02}]} { spot via2 $x $yg 0.3 0.2 }
}

proc riser {x y1 y2} {
    vwire metal4 $x $y1 $y2 0.4
    spot metal4 $x $y1 0.4 0.8
    spot metal4 $x $y2 0.4 0.8
    spot via3 $x $y1 0.3 0.3
    spot via4 $x $y2 0.3 0.3
    spot metal5 $x $y2 0.6 0.6
}

proc label_at {text layer x y} {
    box values [r2 $x]um [r2 $y]um [r2 $x]um [r2 $y]um
    label $text c $layer
    port make
}

proc ptap {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc $x1 $y1 $x2 $y2
}

proc ntap {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
}

proc source_tie {tap x y1 y2} {
    vwire metal2 $x $y1 $y2 0.2
    spot via2 $x $y2 0.2 0.3
    $tap [expr {$x - 0.15}] [expr {$y2 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    spot metal1 $x $y2 0.4 0.4
    spot via1 $x $y2 0.3 0.3
    spot metal2 $x $y2 0.3 0.5
}

gds readonly true
gds read build/layout/svaricap.gds
cellname create vco
load vco
units microns
snap internal
drc off

set l 0.13
set bus 14.0

# pmos pair, ABBA with a dummy at each end, y = 0
set yp 0.0
set half_p [expr {$pair_p_fingers / 2}]
set span_p [expr {$half_p * 0.51 + 0.92}]
set xb [expr {0.5 + $span_p / 2}]
set xa [expr {$xb + $span_p + 1.0}]
set xd [expr {$xa + $span_p / 2 + 2.0}]
foreach {name x} [list MP1L [expr {-$xa}] MP2L [expr {-$xb}] MP2R $xb MP1R $xa] {
    mos sg13_lv_pmos $name $x $yp 2 $l $half_p
}
mos sg13_lv_pmos DPL [expr {-$xd}] $yp 2 $l 2
mos sg13_lv_pmos DPR $xd $yp 2 $l 2
rect nwell [expr {-$xd - 1.5}] [expr {$yp - 1.6}] [expr {$xd + 1.5}] [expr {$yp + 3.0}]
ntap [expr {-$xd - 1.1}] [expr {$yp + 2.25}] [expr {$xd + 1.1}] [expr {$yp + 2.55}]
rect metal1 [expr {-$xd - 1.2}] [expr {$yp + 2.15}] [expr {$xd + 1.2}] [expr {$yp + 2.65}]

set edge [expr {$xd + 1.2}]
strap 0 0 $l [expr {$yp + 0.45}] {} [expr {-$edge}] $edge
set gate_half [expr {($half_p - 1) / 2.0 * 0.51 + 0.255}]
foreach x [list [expr {-$xa}] [expr {-$xb}] $xb $xa] {
    strap $x $half_p $l [expr {$yp + 0.45}] [even $half_p] $x $x
    strap $x $half_p $l [expr {$yp - 0.45}] [odd $half_p] [expr {$x - $gate_half}] [expr {$x + $gate_half}]
    gate [expr {$yp + 1.22}] [expr {$x - $gate_half}] [expr {$x + $gate_half}]
}
# the two middle halves share lo_n drains and lo_p gates
hwire metal3 [expr {$yp - 0.45}] [expr {-$xb}] $xb 0.4
hwire metal3 [expr {$yp + 1.22}] [expr {-$xb}] $xb 0.3
foreach x [list [expr {-$xd}] $xd] {
    strap $x 2 $l [expr {$yp + 0.45}] [all 2] $x $x
    rect metal3 [expr {$x - 0.8}] [expr {$yp + 0.25}] [expr {$x + 0.8}] [expr {$yp + 1.37}]
    spot via2 $x [expr {$yp + 1.22}] 0.3 0.2
    set xt [expr {$x + ($x > 0 ? 0.9 : -0.9)}]
    stack $xt [expr {$yp + 2.4}] 1 3
    vwire metal3 $xt [expr {$yp + 0.45}] [expr {$yp + 2.4}] 0.4
}

# lo tracks on metal5 either side of the pmos row
set lo_n_top [expr {$yp + 3.5}]
set lo_p_mid [expr {$yp - 3.5}]
riser [expr {-$xa - 1.0}] [expr {$yp - 0.45}] $lo_p_mid
riser [expr {$xa + 1.0}] [expr {$yp - 0.45}] $lo_p_mid
riser [expr {-$xb + 1.2}] [expr {$yp + 1.22}] $lo_p_mid
riser [expr {$xb - 1.2}] [expr {$yp + 1.22}] $lo_p_mid
riser [expr {-$xa + 1.0}] [expr {$yp + 1.22}] $lo_n_top
riser [expr {$xa - 1.0}] [expr {$yp + 1.22}] $lo_n_top
riser [expr {-$xb - 1.2}] [expr {$yp - 0.45}] $lo_n_top
riser [expr {$xb + 1.2}] [expr {$yp - 0.45}] $lo_n_top
hwire metal5 $lo_n_top [expr {-$xa + 0.5}] [expr {$bus + 2.5}] 1.0
to_bus [expr {$bus - 2.0}] $lo_n_top $bus

# nmos pair: halves of 8 and 7 fingers, ABBA with dummies
set yn -7.0
set n_big [expr {($pair_n_fingers + 1) / 2}]
set n_small [expr {$pair_n_fingers - $n_big}]
set span_big [expr {$n_big * 0.51 + 0.92}]
set span_small [expr {$n_small * 0.51 + 0.92}]
set n_edge 11.5
set nmos_list [list \
    MN1L [expr {-$n_edge + $span_big / 2}] $n_big gate_p \
    MN2L [expr {-0.5 - $span_big / 2}] $n_big gate_n \
    MN2R [expr {0.5 + $span_small / 2}] $n_small gate_n \
    MN1R [expr {$n_edge - $span_small / 2}] $n_small gate_p]
foreach {name x nf net} $nmos_list {
    mos sg13_lv_nmos $name $x $yn 2 $l $nf
    set half [expr {($nf - 1) / 2.0 * 0.51 + 0.255}]
    strap $x $nf $l [expr {$yn + 0.45}] [odd $nf] [expr {$x - $half}] [expr {$x + $half}]
    strap $x $nf $l [expr {$yn - 0.45}] [even $nf] $x $x
    gate [expr {$yn - 1.22}] [expr {$x - $half}] [expr {$x + $half}]
    set nx($name) $x
}
hwire metal3 [expr {$yn - 0.45}] [expr {-$n_edge}] $n_edge 0.4
hwire metal3 [expr {$yn + 0.45}] $nx(MN2L) $nx(MN2R) 0.4
hwire metal3 [expr {$yn - 1.22}] $nx(MN2L) $nx(MN2R) 0.3

set xdn [expr {$n_edge + 2.0}]
set ring 64.5
foreach x [list [expr {-$xdn}] $xdn] sign {-1 1} {
    mos sg13_lv_nmos [expr {$sign < 0 ? "DNL" : "DNR"}] $x $yn 2 $l 2
    strap $x 2 $l [expr {$yn - 0.45}] [all 2] [expr {$x - 0.8}] [expr {$x + 0.8}]
    rect metal3 [expr {$x - 0.8}] [expr {$yn - 2.6}] [expr {$x + 0.8}] [expr {$yn - 0.25}]
    stack $x [expr {$yn - 2.3}] 1 3
    spot via2 $x [expr {$yn - 1.22}] 0.3 0.2
    hwire metal3 [expr {$yn - 0.8}] $x [expr {$sign * ($ring + 0.5)}] 0.6
}

ptap [expr {-$xdn}] [expr {$yn - 2.45}] $xdn [expr {$yn - 2.15}]
rect metal1 [expr {-$xdn - 0.3}] [expr {$yn - 2.55}] [expr {$xdn + 0.3}] [expr {$yn - 2.05}]
set lo_n_low [expr {$yn - 3.5}]
set gate_p_track [expr {$yn - 5.0}]
set gate_n_track [expr {$yn - 6.5}]
riser [expr {$nx(MN1L) - 1.0}] [expr {$yn + 0.45}] $lo_p_mid
riser [expr {$nx(MN1R) + 1.0}] [expr {$yn + 0.45}] $lo_p_mid
hwire metal5 $lo_p_mid [expr {-$bus - 2.5}] [expr {$xa + 1.5}] 1.0
to_bus [expr {-$bus + 2.0}] $lo_p_mid [expr {-$bus}]
riser [expr {$nx(MN2L) - 1.2}] [expr {$yn + 0.45}] $lo_n_low
riser [expr {$nx(MN2R) + 1.2}] [expr {$yn + 0.45}] $lo_n_low
hwire metal5 $lo_n_low [expr {$nx(MN2L) - 1.7}] [expr {$bus + 2.5}] 1.0
to_bus [expr {$bus - 2.0}] $lo_n_low $bus
riser [expr {$nx(MN1L) + 1.0}] [expr {$yn - 1.22}] $gate_p_track
riser [expr {$nx(MN1R) - 1.0}] [expr {$yn - 1.22}] $gate_p_track
riser [expr {$nx(MN2L) + 1.2}] [expr {$yn - 1.22}] $gate_n_track
riser [expr {$nx(MN2R) - 1.2}] [expr {$yn - 1.22}] $gate_n_track
set gate_x 22.0
hwire metal5 $gate_p_track [expr {$nx(MN1L) + 0.5}] [expr {$gate_x + 0.5}] 1.0
hwire metal5 $gate_n_track [expr {-$gate_x - 0.5}] [expr {$nx(MN2R) - 0.7}] 1.0

# tail: 150 units as 5 rows of 30 fingers
set tail_rows 5
set tail_nf [expr {$tail_fingers / $tail_rows}]
set ym -22.75
set tail_pitch 3.2
set tail_half [expr {$tail_nf / 2.0 * 1.38}]
for {set row 0} {$row < $tail_rows} {incr row} {
    set y [expr {$ym + ($row - ($tail_rows - 1) / 2.0) * $tail_pitch}]
    # full via coverage leaves the kit's long-gate strips 0.1 um from the gate bar
    mos sg13_lv_nmos MT$row 0 $y 2 1 $tail_nf {viasrc 70 viadrn 70}
    strap 0 $tail_nf 1 [expr {$y + 0.45}] [odd $tail_nf] [expr {-$tail_half + 1.23}] [expr {$tail_half - 1.23}]
    strap 0 $tail_nf 1 [expr {$y - 0.45}] [even $tail_nf] [expr {-$ring - 0.5}] [expr {$ring + 0.5}]
    foreach side {-1.22 1.22} {
        rect metal2 [expr {-$tail_half - 1.05}] [expr {$y + $side - 0.19}] [expr {-$tail_half + 1.7}] [expr {$y + $side + 0.19}]
    }
    foreach x {-6.0 0.0 6.0} { spot via3 $x [expr {$y + 0.45}] 0.3 0.3 }
}
set tail_low [expr {$ym - ($tail_rows - 1) / 2.0 * $tail_pitch}]
set tail_high [expr {$ym + ($tail_rows - 1) / 2.0 * $tail_pitch}]
vwire metal2 [expr {-$tail_half - 0.9}] [expr {$tail_low - 1.365}] [expr {$tail_high + 1.365}] 0.3
foreach x {-6.0 0.0 6.0} {
    vwire metal4 $x [expr {$tail_low + 0.25}] [expr {$yn - 0.25}] 0.4
    spot via3 $x [expr {$yn - 0.45}] 0.3 0.3
}
ptap -21.0 [expr {$ym - 8.75}] 21.0 [expr {$ym - 8.45}]
rect metal1 -21.3 [expr {$ym - 8.85}] 21.3 [expr {$ym - 8.35}]
foreach x {-20.0 20.0} {
    stack $x [expr {$ym - 8.6}] 1 3
    vwire metal3 $x [expr {$ym - 8.6}] [expr {$tail_low - 0.45}] 0.4
}
label_at vbn metal2 [expr {-$tail_half - 0.9}] $ym

# coupling and fixed capacitors
set cf_half [expr {$fixed_cap / 2 + 0.6}]
set cc_half [expr {$coupling_cap / 2 + 0.6}]
set row_half [expr {max($cf_half, $cc_half)}]
set yc [expr {$tail_low - 1.4 - 2.0 - 2.0 - $row_half}]
set xcc [expr {$bus + 1.5 + 1.0 + $cc_half}]
place cap_cmim CF 0 $yc [list w $fixed_cap l $fixed_cap]
place cap_cmim CC2 [expr {-$xcc}] $yc [list w $coupling_cap l $coupling_cap]
place cap_cmim CC1 $xcc $yc [list w $coupling_cap l $coupling_cap]
rect metal6 [expr {-$xcc + $coupling_cap / 2 - 0.5}] [expr {$yc - 1.5}] [expr {-$fixed_cap / 2 + 0.5}] [expr {$yc + 1.5}]
spot via6 [expr {-$bus}] $yc 2.0 2.0
rect metal5 [expr {$cf_half - 0.5}] [expr {$yc - 0.75}] [expr {$bus - 1.5}] [expr {$yc + 0.75}]
to_bus [expr {$bus - 2.0}] $yc $bus
rect metal6 [expr {$bus - 2.0}] [expr {$yc - 1.5}] [expr {$xcc - $coupling_cap / 2 + 0.5}] [expr {$yc + 1.5}]
vwire metal5 $gate_x $gate_p_track [expr {$yc + $cc_half - 0.5}] 1.0
vwire metal5 [expr {-$gate_x}] $gate_n_track [expr {$yc + $cc_half - 0.5}] 1.0

# gate bias divider and gate feeds
set yr [expr {$yc - $row_half - 2.5}]
set rg_end [expr {$gate_feed / 2 + 0.24}]
set rg_x [expr {5.76 + $rg_end}]
set rparams [list w 0.5 guard 0 bar 0]
place rhigh RG2 [expr {-$rg_x}] $yr [concat $rparams [list l $gate_feed]] 90
place rhigh RG1 $rg_x $yr [concat $rparams [list l $gate_feed]] 90
set feed_x [expr {$rg_x + $rg_end}]
foreach x [list [expr {-$feed_x}] $feed_x] {
    vwire metal5 $x [expr {$yc - $cc_half + 0.5}] $yr 1.0
    spot metal2 $x $yr 0.6 0.6
    stack $x $yr 2 5
}
hwire metal2 $yr -5.76 5.76 0.4
set yr2 [expr {$yr - 3.0}]
set rd2_end [expr {$bias_bottom / 2 + 0.24}]
set rd1_end [expr {$bias_top / 2 + 0.24}]
set rd2_x [expr {-5.76 + $rd2_end}]
set rd1_x [expr {-7.26 - $rd1_end}]
place rhigh RD2 $rd2_x $yr2 [concat $rparams [list l $bias_bottom]] 90
place rhigh RD1 $rd1_x $yr2 [concat $rparams [list l $bias_top]] 90
hwire metal2 $yr2 -7.26 -5.76 0.4
vwire metal2 -5.76 $yr2 $yr 0.4
set x [expr {$rd2_x + $rd2_end}]
spot metal2 $x $yr2 0.6 0.6
stack $x $yr2 2 3
hwire metal3 $yr2 $x [expr {$ring + 0.5}] 0.5
set x [expr {$rd1_x - $rd1_end}]
spot metal2 $x $yr2 0.6 0.6
stack $x $yr2 2 4
set vdd_ring [expr {$ring + 3.0}]
hwire metal4 $yr2 [expr {-$vdd_ring - 0.5}] $x 0.5
spot via3 [expr {-$vdd_ring}] $yr2 0.3 0.3

# varactors, half a side in two columns, lo_p on the lower gate bars and lo_n on the upper
set vpitch 13.6
set vx_inner 11.8
set vx_outer [expr {$vx_inner + 23.2}]
set yv0 [expr {$yr2 - 2.5 - 6.2}]
set per_side [expr {$varactor_count / 2}]
set vrows [expr {($per_side + 1) / 2}]
set n 0
for {set row 0} {$row < $vrows} {incr row} {
    set y [expr {$yv0 - $row * $vpitch}]
    set reach $vx_inner
    foreach x [list [expr {-$vx_outer}] [expr {-$vx_inner}] $vx_inner $vx_outer] {
        if {$row * 2 + (abs($x) > $vx_inner) >= $per_side} { continue }
        set reach [expr {max($reach, abs($x))}]
        select top cell
        box position 0 0
        getcell svaricap [expr {$x < 0 ? 0 : "h"}] child [lindex $var_ref 0]um [lindex $var_ref 1]um parent ${x}um ${y}um
        identify CV$n
        select clear
        incr n
        foreach bar [list -$var_bar $var_bar] {
            foreach dx {-8 -4 0 4 8} {
                spot via1 [expr {$x + $dx}] [expr {$y + $bar}] 0.2 0.2
                stack [expr {$x + $dx}] [expr {$y + $bar}] 2 5
                spot metal2 [expr {$x + $dx}] [expr {$y + $bar}] 0.5 0.4
            }
        }
        set xw [expr {$x < 0 ? $x + $var_well : $x - $var_well}]
        spot metal1 $xw $y 0.3 0.6
        spot via1 $xw $y 0.2 0.3
        spot metal2 $xw $y 0.3 0.5
        spot via2 $xw $y 0.2 0.3
    }
    hwire metal5 [expr {$y - $var_bar}] [expr {-$reach - 10.0}] [expr {$reach + 10.0}] 1.0
    hwire metal5 [expr {$y + $var_bar}] [expr {-$reach - 10.0}] [expr {$reach + 10.0}] 1.0
    to_bus [expr {-$bus + 2.0}] [expr {$y - $var_bar}] [expr {-$bus}]
    to_bus [expr {$bus - 2.0}] [expr {$y + $var_bar}] $bus
    hwire metal3 $y [expr {-$ring - 0.5}] [expr {$ring + 0.5}] 0.5
}
set yv_low [expr {$yv0 - ($vrows - 1) * $vpitch}]

# capacitor array: bits in columns from the axis out, msb nearest, switches on the axis
set plate [expr {$unit_cap + 1.2}]
set pitch [expr {max($plate + 1.0, 11.2)}]
set ya [expr {$yv_low - 6.2 - 5.5}]
set column_inner 7.0
set columns {}
foreach bit {3 3 2 1 0} { lappend columns $bit }
set ydrive 6.0
for {set bit 0} {$bit < 4} {incr bit} { set yb($bit) [expr {$ya - 2.5 - $pitch / 2 - $bit * $pitch}] }

foreach side {-1 1} prefix {CA CB} {
    set count {0 0 0 0}
    set block_lo {}
    for {set c 0} {$c < 5} {incr c} {
        set bit [lindex $columns $c]
        set units [lindex $unit_count $bit]
        set rows [expr {min($units, 4)}]
        set x [expr {$side * ($column_inner + $pitch / 2 + $c * $pitch)}]
        for {set row 0} {$row < $rows} {incr row} {
            set index [lindex $count $bit]
            lset count $bit [expr {$index + 1}]
            place cap_cmim ${prefix}${bit}_$index $x $yb($row) [list w $unit_cap l $unit_cap]
        }
        set ylow [expr {$yb([expr {$rows - 1}]) - $plate / 2}]
        rect metal5 [expr {$x - $plate / 2}] $ylow [expr {$x + $plate / 2}] [expr {$yb(0) + $plate / 2}]
        vwire metal6 $x [expr {$yb([expr {$rows - 1}])}] [expr {$ya + 2.5}] 3.0
        if {$c == 1} {
            rect metal5 [expr {$side * ($column_inner + $pitch / 2)}] $ylow $x [expr {$yb(0) + $plate / 2}]
        }
        if {$c == 0 || $bit != [lindex $columns [expr {$c - 1}]]} {
            set inner [expr {$x - $side * ($plate / 2 + 0.6)}]
            set y [expr {$yb($bit) - $side * 0.8}]
            rect metal5 [expr {$x - $side * $plate / 2}] [expr {$y - 0.6}] [expr {$inner - $side * 0.6}] [expr {$y + 0.6}]
            hwire metal4 $y [expr {$side * 3.75}] $inner 0.5
            spot via4 $inner $y 0.3 0.3
        }
    }
    set outer [expr {$side * ($column_inner + $pitch / 2 + 4 * $pitch)}]
    hwire metal6 [expr {$ya + 1.0}] [expr {$side * ($column_inner + $pitch / 2)}] $outer 3.0
}
spot via6 [expr {-$bus}] [expr {$ya + 1.0}] 2.0 2.0
spot via6 $bus [expr {$ya + 1.0}] 2.0 2.0

for {set bit 0} {$bit < 4} {incr bit} {
    set y $yb($bit)
    set nf [lindex $switch_fingers $bit]
    mos sg13_lv_nmos MS$bit 0 $y $switch_width $l $nf
    set d [even $nf]
    set s [odd $nf]
    strap 0 $nf $l [expr {$y + 0.8}] $d -6.75 [expr {[column 0 $nf $l [lindex $d end]] + 0.15}] 0.5
    strap 0 $nf $l [expr {$y - 0.8}] $s [expr {[column 0 $nf $l [lindex $s 0]] - 0.15}] 6.75 0.5
    foreach sign {-1 1} {
        spot via3 [expr {$sign * 3.75}] [expr {$y - $sign * 0.8}] 0.3 0.3
        spot via2 [expr {$sign * 6.6}] [expr {$y - $sign * 0.8}] 0.3 0.3
        spot metal2 [expr {$sign * 6.6}] [expr {$y - $sign * 0.8}] 0.5 0.5
        vwire metal2 [expr {$sign * 6.6}] [expr {$y - 3.6}] [expr {$y - $sign * 0.8}] 0.3
    }

    # pull resistors to the complement
    set rend [expr {$pull / 2 + 0.24}]
    place rhigh RA$bit [expr {-6.6 + $rend}] [expr {$y - 3.6}] [concat $rparams [list l $pull]] 90
    place rhigh RB$bit [expr {6.6 - $rend}] [expr {$y - 3.6}] [concat $rparams [list l $pull]] 90
    set inner [expr {6.6 - 2 * $rend}]
    hwire metal2 [expr {$y - 3.6}] [expr {-$inner}] $inner 0.4

    # code inverter (MA) on the left, switch driver (MB) on the right
    set yd [expr {$y - $ydrive}]
    set small {topc 1 botc 0 viasrc 0 viadrn 0}
    mos sg13_lv_nmos MA${bit}N -1.5 $yd 0.5 $l 1 $small
    mos sg13_lv_pmos MA${bit}P -3.5 $yd 1 $l 1 $small
    mos sg13_lv_nmos MB${bit}N 1.5 $yd 0.5 $l 1 $small
    mos sg13_lv_pmos MB${bit}P 3.5 $yd 1 $l 1 $small
    foreach sign {-1 1} {
        rect nwell [expr {$sign * 2.6}] [expr {$yd - 2.6}] [expr {$sign * 4.4}] [expr {$yd + 1.0}]
        hwire metal2 [expr {$y - 4.75}] [expr {$sign > 0 ? 0 : -3.6}] [expr {$sign > 0 ? 3.6 : -1.4}] 0.3
        vwire metal2 [expr {$sign * 1.5}] [expr {$yd + 0.47}] [expr {$y - 4.75}] 0.2
        vwire metal2 [expr {$sign * 3.5}] [expr {$yd + 0.72}] [expr {$y - 4.75}] 0.2
        # own pads on the contact columns, because the kit's metal2 on a one-sided 0.5 um finger breaks M2.b
        foreach xc [list 1.245 1.755 3.245 3.755] {
            set xc [expr {$sign * $xc}]
            spot via1 $xc [expr {$yd - 0.1}] 0.2 0.2
            rect metal2 [expr {$xc - 0.15}] [expr {$yd - 0.5}] [expr {$xc + 0.15}] [expr {$yd + 0.0}]
        }
        # sources: nmos to vss, pmos to vdd, each with its tie under the via
        source_tie ptap [expr {$sign * 1.755}] [expr {$yd - 0.3}] [expr {$yd - 1.3}]
        source_tie ntap [expr {$sign * 3.755}] [expr {$yd - 0.3}] [expr {$yd - 2.1}]
        spot via2 [expr {$sign * 1.245}] [expr {$yd - 0.3}] 0.2 0.2
        spot via2 [expr {$sign * 3.245}] [expr {$yd - 0.3}] 0.2 0.2
    }
    label_at code$bit metal2 -2.5 [expr {$y - 4.75}]
    vwire metal2 0 [expr {$yd - 0.45}] [expr {$y - 3.6}] 0.3
    hwire metal3 [expr {$yd - 0.3}] -3.5 0.25 0.3
    spot via2 0 [expr {$yd - 0.3}] 0.3 0.2
    hwire metal3 [expr {$yd - 0.3}] 0.75 3.5 0.3
    vwire metal3 0.9 [expr {$yd - 0.3}] [expr {$y - 2.22}] 0.3
    hwire metal3 [expr {$y - 2.22}] -0.15 1.05 0.3
    spot metal2 0 [expr {$y - 2.22}] 0.6 0.29
    spot metal2 0 [expr {$y + 2.22}] 0.6 0.29
    spot via2 0 [expr {$y - 2.22}] 0.2 0.2

    # driver rails
    hwire metal3 [expr {$yd - 1.3}] [expr {-$ring - 0.5}] [expr {$ring + 0.5}] 0.4
    hwire metal3 [expr {$yd - 2.1}] -8.0 8.0 0.4
    spot via3 -7.8 [expr {$yd - 2.1}] 0.3 0.3
    hwire metal4 [expr {$yd - 2.1}] [expr {-$vdd_ring - 0.5}] -7.6 0.5
    spot via3 [expr {-$vdd_ring}] [expr {$yd - 2.1}] 0.3 0.3
}

# rings: vss on substrate taps inside, vdd_vco on well taps outside
set top [expr {$lo_n_top + 3.0}]
set bottom [expr {$yb(3) - $ydrive - 3.5}]
foreach {r net} [list $ring vss $vdd_ring vdd_vco] {
    set t [expr {$top + $r - $ring}]
    set b [expr {$bottom - $r + $ring}]
    foreach {x1 y1 x2 y2} [list [expr {-$r - 0.5}] [expr {$b - 0.5}] [expr {$r + 0.5}] [expr {$b + 0.5}] \
                               [expr {-$r - 0.5}] [expr {$t - 0.5}] [expr {$r + 0.5}] [expr {$t + 0.5}] \
                               [expr {-$r - 0.5}] [expr {$b - 0.5}] [expr {-$r + 0.5}] [expr {$t + 0.5}] \
                               [expr {$r - 0.5}] [expr {$b - 0.5}] [expr {$r + 0.5}] [expr {$t + 0.5}]] {
        if {$net eq "vss"} {
            ptap [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        } else {
            rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
            ntap [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
        foreach metal {metal1 metal2 metal3} { rect $metal $x1 $y1 $x2 $y2 }
        rect via1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        rect via2 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
    label_at $net metal3 0 $t
}
foreach sign {-1 1} {
    hwire metal4 [expr {$yp + 0.45}] [expr {$sign * ($edge - 0.3)}] [expr {$sign * ($vdd_ring + 0.5)}] 0.5
    spot via3 [expr {$sign * ($edge - 0.3)}] [expr {$yp + 0.45}] 0.3 0.3
    spot via3 [expr {$sign * $vdd_ring}] [expr {$yp + 0.45}] 0.3 0.3
}

# lo pair on topmetal2 to the coil pins at the top edge
set pin [expr {$top + 3.0 + 2.0}]
foreach sign {-1 1} net {lo_p lo_n} {
    vwire metal7 [expr {$sign * $bus}] [expr {$ya - 0.5}] $pin 3.0
    label_at $net metal7 [expr {$sign * $bus}] [expr {$pin - 1.5}]
}

select top cell
gds write $out
puts "wrote $out"
quit -noprompt

# run by make layout; coordinates in um, with the core's symmetry axis at x = 0

set out [file normalize build/layout]
file mkdir $out

# npn13G2 comes from the kit's cell library, whose GDS the DRC deck accepts
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load tripler_core -silent
snap internal

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wire of a given width between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# via stack from metal $low up to metal $high, centred on one point
proc stack {low high x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    set m [expr {$h + 0.1}]
    for {set level $low} {$level < $high} {incr level} {
        rect metal$level [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect metal[expr {$level + 1}] [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit devices, each parameter set generated once
proc device {kind args} {
    global devices
    set key [list $kind {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return $devices($key)
}

proc place {cell x y {orient 0}} {
    load tripler_core
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
}

# multi-finger MOS: drain vias in the upper part of each strip and source
# vias in the lower part, so a Metal3 bar can gather each of them. With
# under set, the gate row lies below the device instead of above it.
proc mos {kind w l nf x y {flip 0} {under 0}} {
    if {$under} {
        set cell [device $kind w $w l $l nf $nf m 1 conn_gates 1 topc 1 botc 0 \
                      viadrn +40 viasrc -40]
        place $cell $x $y [expr {$flip ? "180" : "v"}]
        set mid [expr {$y + 0.095}]
        set gate [expr {$y - $w / 2.0 - 0.125}]
    } else {
        set cell [device $kind w $w l $l nf $nf m 1 conn_gates 1 topc 1 botc 0 \
                      viadrn -40 viasrc +40]
        place $cell $x $y [expr {$flip ? "h" : "0"}]
        set mid [expr {$y - 0.095}]
        set gate [expr {$y + $w / 2.0 + 0.125}]
    }
    set pitch [expr {$l + 0.38}]
    set sign [expr {$flip ? -1 : 1}]
    set dlow [expr {$mid + 0.35}]
    set dhigh [expr {$mid + 0.35 * $w}]
    set slow [expr {$mid - 0.35 * $w}]
    set shigh [expr {$mid - 0.35}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $sign * ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            lappend drains $sx
            rect via2 [expr {$sx - 0.1}] $dlow [expr {$sx + 0.1}] $dhigh
        } else {
            lappend sources $sx
            rect via2 [expr {$sx - 0.1}] $slow [expr {$sx + 0.1}] $shigh
        }
    }
    set left [expr {$x - $nf / 2.0 * $pitch - 0.16}]
    set right [expr {$x + $nf / 2.0 * $pitch + 0.16}]
    rect metal3 $left $dlow $right $dhigh
    rect metal3 $left $slow $right $shigh
    return [dict create drains $drains sources $sources \
                drain [expr {($dlow + $dhigh) / 2.0}] source [expr {($slow + $shigh) / 2.0}] \
                gate $gate left $left right $right]
}

# rppd without guard ring, upright; returns the y of its upper and lower heads
proc rppd {w l x y} {
    place [device rppd w $w l $l guard 0 bar 0] $x $y
    set head [expr {$l / 2.0 + 0.28}]
    foreach dy [list $head -$head] {
        rect metal2 [expr {$x - 0.25}] [expr {$y + $dy - 0.25}] [expr {$x + 0.25}] [expr {$y + $dy + 0.25}]
    }
    return [list [expr {$y + $head}] [expr {$y - $head}]]
}

# head of an rppd up to Metal3
proc headvia {x y} {
    rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# MIM capacitor: top plate on TopMetal1, bottom plate on Metal5
proc mim {side x y} {
    place [device cap_cmim w $side l $side] $x $y
}

# TopMetal1 strap from a MIM top plate to a TopVia1 landing, then down to Metal3 (or Metal4)
proc topplate {x1 y1 x2 y2 {low 3}} {
    if {$x1 == $x2} {
        set ext [expr {$y2 > $y1 ? 0.82 : -0.82}]
        wire metal6 $x1 $y1 $x2 [expr {$y2 + $ext}] 1.64
    } else {
        set ext [expr {$x2 > $x1 ? 0.82 : -0.82}]
        wire metal6 $x1 $y1 [expr {$x2 + $ext}] $y2 1.64
    }
    rect metal5 [expr {$x2 - 0.6}] [expr {$y2 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect via5 [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    stack $low 5 $x2 $y2
}

# substrate tie
proc ptap {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# vertical Metal4 stub between two horizontal Metal3 pieces, which cover its vias;
# from a Metal5 plate instead, it starts on Via4
proc stub {x from to {start via3} {width 0.26}} {
    set ext [expr {$to > $from ? 0.23 : -0.23}]
    set h [expr {$width / 2.0}]
    rect $start [expr {$x - $h}] [expr {$from - 0.13}] [expr {$x + $h}] [expr {$from + 0.13}]
    rect via3 [expr {$x - $h}] [expr {$to - 0.13}] [expr {$x + $h}] [expr {$to + 0.13}]
    wire metal4 $x [expr {$from - $ext}] $x [expr {$to + $ext}] $width
}

# from the gate row of a MOS up or down to a Metal3 track
proc gatestub {x ygate to} {
    set dir [expr {$to > $ygate ? 1 : -1}]
    rect via2 [expr {$x - 0.15}] [expr {$ygate - 0.1}] [expr {$x + 0.15}] [expr {$ygate + 0.1}]
    rect metal3 [expr {$x - 0.3}] [expr {$ygate - 0.15}] [expr {$x + 0.3}] [expr {$ygate + 0.15}]
    rect via3 [expr {$x - 0.13}] [expr {$ygate - 0.1}] [expr {$x + 0.13}] [expr {$ygate + 0.1}]
    rect via3 [expr {$x - 0.13}] [expr {$to - 0.13}] [expr {$x + 0.13}] [expr {$to + 0.13}]
    wire metal4 $x [expr {$ygate - $dir * 0.2}] $x [expr {$to + $dir * 0.23}] 0.26
}

# substrate tie row on Metal1, with Metal3 legs up to the source bars above it
proc ptaprow {x1 x2 y legs top} {
    box $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    sg13g2::subconn_draw
    foreach x $legs {
        stack 1 3 $x $y
        wire metal3 $x $y $x $top
    }
}

# common-centroid pair A B B A on one row: A is the left device of the pair
proc pairrow {w l nf x y gap {under 0}} {
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set inner [expr {($width + $gap) / 2.0}]
    set outer [expr {$inner + $width + $gap}]
    set rows {}
    lappend rows a [mos sg13_lv_nmos $w $l $nf [expr {$x - $outer}] $y 0 $under]
    lappend rows b [mos sg13_lv_nmos $w $l $nf [expr {$x - $inner}] $y 1 $under]
    lappend rows bm [mos sg13_lv_nmos $w $l $nf [expr {$x + $inner}] $y 0 $under]
    lappend rows am [mos sg13_lv_nmos $w $l $nf [expr {$x + $outer}] $y 1 $under]
    return $rows
}

# bias: a PMOS row over a channel of Metal4 tracks, one a net, over a mirrored NMOS row.
# PMOS stubs sit on even 0.6 um slots and NMOS stubs on odd ones, so stubs from the two
# rows never meet; the slot at $reserved is left free for a wire from above.
# The table follows build/xschem/tripler_bias.spice: name, type, drain, gate, source, w, l, ng.
proc bias {x0 ytop reserved} {
    global btrack bspan
    set devices {
        M2  p en_n en vdd 8 0.13 2        M4  p en_d en_n vdd 12 0.13 3
        M6  p kick en_d vdd 24 0.13 6     M8  p hold_d en_n vdd 1 1 1
        M10 p hold hold_d vdd 1 1 1       M12 p hold_n hold vdd 1 0.13 1
        M17 p diode_sw vss vdd 4 0.13 1   M18 p pmirror pmirror diode_sw 10 0.25 2
        M20 p pmirror hold_n pmirror_kick 2 0.13 1
        M21 p pmirror_kick hold vdd 0.5 0.13 1
        M22 p osc_sw en_n vdd 16 0.13 4   M23 p vb_osc pmirror osc_sw 36 0.25 8
        M26 p buf_sw en_n vdd 8 0.13 2    M27 p vb_buf pmirror buf_sw 18 0.25 4
        M34 p amp_mirror amp_mirror vdd 4 0.13 2
        M35 p amp_out amp_mirror vdd 4 0.13 2
        M36 p amp_out en_d vdd 4 0.13 1   M38 p amp_out hold_n amp_kick 2 0.13 1
        M39 p amp_kick hold vdd 0.5 0.13 1
        M40 p vb_hg amp_out vdd 12 0.13 6
        M1  n en_n en vss 4 0.13 2        M3  n en_d en_n vss 6 0.13 3
        M5  n kick en_d vss 12 0.13 3     M7  n hold_d en_n vss 0.5 1 1
        M9  n hold hold_d vss 0.5 1 1     M11 n hold_n hold vss 0.5 0.13 1
        M13 n ibias ibias vss 10 0.5 2    M14 n mirror_sw ibias vss 5 0.5 1
        M15 n pmirror en_d mirror_sw 4 0.13 1
        M16 n pmirror ibias vss 0.3 1 1
        M19 n pmirror hold pmirror_kick 2 0.13 1
        M24 n vb_osc vb_osc vss 20 0.5 4  M25 n vb_osc en_n vss 2 0.13 1
        M28 n vb_buf vb_buf vss 10 0.5 2  M29 n vb_buf en_n vss 2 0.13 1
        M30 n amp_d1 vb_hg vss 24 0.13 6  M31 n amp_d2 ibias vss 1.8 0.5 1
        M32 n amp_mirror en_d amp_d1 4 0.13 1
        M33 n amp_out en_d amp_d2 4 0.13 1
        M37 n amp_out hold amp_kick 2 0.13 1
        M41 n sink_sw ibias vss 5.4 0.5 3 M42 n vb_hg en_d sink_sw 12 0.13 3
        M43 n vb_hg en_n vss 2 0.13 1
    }
    set capacitors {pmirror_kick kick 5.2 amp_kick kick 10 miller amp_out 3.5}
    set nets {vdd en en_n en_d pmirror_kick amp_kick miller kick amp_out hold_d hold hold_n
              ibias mirror_sw pmirror diode_sw osc_sw buf_sw vb_buf amp_mirror amp_d1 amp_d2
              sink_sw vb_hg vb_osc vss}

    # y of the poly edge that faces the channel, for each row
    set prow [expr {$ytop - 8.0}]
    set pitch 0.7
    set i 0
    foreach net $nets {
        set btrack($net) [expr {$prow - 1.6 - $i * $pitch}]
        set bspan($net) {}
        incr i
    }
    set nrow [expr {$prow - 1.6 - $i * $pitch - 1.0}]
    set right $x0

    foreach {kind dir edge parity} [list p -1 $prow 0 n 1 $nrow 1] {
        set tieslot [expr {$x0 + $parity * 0.6}]
        set slot [expr {$parity * 0.6 + 1.2}]
        foreach {name type drain gate source w l nf} $devices {
            if {$type ne $kind} continue
            set pitchf [expr {$l + 0.38}]
            set half [expr {$nf / 2.0 * $pitchf}]
            set wf [expr {double($w) / $nf}]
            while {abs($x0 + $slot - $reserved) < 0.7} { set slot [expr {$slot + 1.2}] }
            set xd [expr {$x0 + $slot}]
            set x [expr {$xd + 0.6 + $half}]
            set yc [expr {$edge - $dir * ($wf / 2.0 + 0.275)}]
            set cell [device sg13_lv_${kind}mos w $wf l $l nf $nf m 1 conn_gates 1 topc 1 botc 0 \
                          viadrn 0 viasrc 0]
            place $cell $x $yc [expr {$dir > 0 ? "v" : "0"}]
            set ygate [expr {$yc - $dir * ($wf / 2.0 + 0.125)}]
            set ydrain [expr {$edge + $dir * 0.5}]
            set ysource [expr {$edge + $dir * 1.2}]
            set mid [expr {$yc + $dir * 0.095}]

            # gate slot near the middle, source slot past the last strip
            set slot [expr {$slot + 1.2 * max(1, round(($x - $xd) / 1.2))}]
            while {abs($x0 + $slot - $reserved) < 0.7} { set slot [expr {$slot + 1.2}] }
            set xg [expr {$x0 + $slot}]
            set slot [expr {$slot + 1.2 * max(1, ceil(($x + $half + 0.55 - $xg) / 1.2))}]
            while {abs($x0 + $slot - $reserved) < 0.7} { set slot [expr {$slot + 1.2}] }
            set xs [expr {$x0 + $slot}]
            set slot [expr {$slot + 1.2}]

            # strips out to their bars
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$x + ($k - $nf / 2.0) * $pitchf}]
                if {$k % 2 == 0} {
                    wire metal1 $sx $mid $sx $ydrain 0.2
                    rect metal1 [expr {$sx - 0.15}] [expr {$ydrain - 0.18}] [expr {$sx + 0.15}] [expr {$ydrain + 0.18}]
                    rect via1 [expr {$sx - 0.1}] [expr {$ydrain - 0.1}] [expr {$sx + 0.1}] [expr {$ydrain + 0.1}]
                } else {
                    wire metal1 $sx $mid $sx $ysource 0.2
                }
            }
            wire metal2 [expr {$xd - 0.15}] $ydrain [expr {$x + $half + 0.15}] $ydrain 0.3
            wire metal1 [expr {$x - $half + $pitchf - 0.1}] $ysource [expr {$xs + 0.15}] $ysource 0.3
            wire metal2 [expr {min($x - $half, $xg) - 0.2}] $ygate [expr {max($x + $half, $xg) + 0.2}] $ygate 0.3

            # stubs into the channel
            rect via2 [expr {$xd - 0.13}] [expr {$ydrain - 0.13}] [expr {$xd + 0.13}] [expr {$ydrain + 0.13}]
            rect via1 [expr {$xs - 0.1}] [expr {$ysource - 0.1}] [expr {$xs + 0.1}] [expr {$ysource + 0.1}]
            rect metal2 [expr {$xs - 0.2}] [expr {$ysource - 0.2}] [expr {$xs + 0.2}] [expr {$ysource + 0.2}]
            rect via2 [expr {$xs - 0.13}] [expr {$ysource - 0.13}] [expr {$xs + 0.13}] [expr {$ysource + 0.13}]
            rect via2 [expr {$xg - 0.13}] [expr {$ygate - 0.1}] [expr {$xg + 0.13}] [expr {$ygate + 0.1}]
            foreach {sx sy net} [list $xd $ydrain $drain $xg $ygate $gate $xs $ysource $source] {
                set ty $btrack($net)
                rect via3 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
                wire metal3 $sx [expr {$sy - $dir * 0.2}] $sx [expr {$ty + $dir * 0.2}]
                lappend bspan($net) $sx
            }
        }
        set last [expr {$x0 + $slot}]
        set right [expr {max($right, $last)}]

        # well ties along the outer edge of each row, joined to their tracks at the left
        if {$kind eq "p"} {
            set yt [expr {$prow + 6.5}]
            set net vdd
            rect nwell [expr {$tieslot - 1.0}] [expr {$prow - 0.4}] [expr {$last + 0.5}] [expr {$yt + 0.9}]
            rect nsd [expr {$tieslot - 0.5}] [expr {$yt - 0.5}] $last [expr {$yt + 0.5}]
            rect nsc [expr {$tieslot - 0.43}] [expr {$yt - 0.2}] [expr {$last - 0.07}] [expr {$yt + 0.2}]
            rect metal1 [expr {$tieslot - 0.48}] [expr {$yt - 0.25}] [expr {$last - 0.02}] [expr {$yt + 0.25}]
        } else {
            set yt [expr {$nrow - 6.4}]
            set net vss
            ptap [expr {$tieslot - 0.5}] [expr {$yt - 0.2}] $last [expr {$yt + 0.2}]
        }
        stack 1 2 $tieslot $yt
        rect via2 [expr {$tieslot - 0.13}] [expr {$yt - 0.13}] [expr {$tieslot + 0.13}] [expr {$yt + 0.13}]
        rect via3 [expr {$tieslot - 0.13}] [expr {$btrack($net) - 0.13}] [expr {$tieslot + 0.13}] [expr {$btrack($net) + 0.13}]
        wire metal3 $tieslot [expr {$yt - $dir * 0.2}] $tieslot [expr {$btrack($net) + $dir * 0.2}]
        lappend bspan($net) $tieslot
        set btrack(tie_$kind) $yt
    }

    # capacitors over the channel: each bottom plate drops onto its track through Via4
    set xc [expr {$x0 + 30.0}]
    foreach {top bottom side} $capacitors {
        set plate [expr {$side / 2.0 + 0.6}]
        set xc [expr {$xc + $plate}]
        set yc [expr {$btrack($top) - $side / 2.0 - 1.5}]
        mim $side $xc $yc
        set xv [expr {$xc - $plate + 0.3}]
        rect via4 [expr {$xv - 0.13}] [expr {$btrack($bottom) - 0.13}] [expr {$xv + 0.13}] [expr {$btrack($bottom) + 0.13}]
        lappend bspan($bottom) $xv
        topplate $xc $yc $xc $btrack($top) 4
        lappend bspan($top) $xc
        set xc [expr {$xc + $plate + 0.8}]
    }

    # miller resistor, upright across the channel
    set xr [expr {max($xc, $right) + 1.0}]
    lassign [rppd 0.5 22 $xr [expr {($btrack(vdd) + $btrack(vss)) / 2.0}]] top bottom
    headvia $xr $top
    wire metal3 $xr $top $xr [expr {$btrack(miller) - 0.2}]
    rect via3 [expr {$xr - 0.13}] [expr {$btrack(miller) - 0.13}] [expr {$xr + 0.13}] [expr {$btrack(miller) + 0.13}]
    wire metal2 $xr $bottom [expr {$xr + 1.05}] $bottom 0.5
    headvia [expr {$xr + 0.8}] $bottom
    wire metal3 [expr {$xr + 0.8}] $bottom [expr {$xr + 0.8}] [expr {$btrack(vb_hg) + 0.2}]
    rect via3 [expr {$xr + 0.67}] [expr {$btrack(vb_hg) - 0.13}] [expr {$xr + 0.93}] [expr {$btrack(vb_hg) + 0.13}]
    lappend bspan(miller) $xr
    lappend bspan(vb_hg) [expr {$xr + 0.8}]
    set btrack(right) [expr {$xr + 1.5}]
}

# Metal4 track of each bias net, over the stubs it serves
proc biastracks {} {
    global btrack bspan
    foreach net [array names bspan] {
        if {[llength $bspan($net)] == 0} continue
        set xs [lsort -real $bspan($net)]
        wire metal4 [expr {[lindex $xs 0] - 0.2}] $btrack($net) [expr {[lindex $xs end] + 0.2}] $btrack($net) 0.4
    }
}

# channel between the generator and the cascode
# The order reads the same from either end with p and n swapped, and an n track
# spans the mirror image of its p twin unless it is given a span of its own.
set order {xp gp gcp gcn gn xn}
foreach net $order { set track($net) [expr {6.7 + 1.06 * [lsearch $order $net]}] }
set span(gp) {-10.05 10.05}; set span(xp) {-12.9 20.05}; set span(gcp) {-20.75 7.2}

# gn's stubs climb further than gp's, so its track is cut back to keep the pair level
set span(gn) {-8.2 8.2}
set track(vb_osc) 35.8; set track(trim0) 36.6; set track(trim1) 37.4
set edge -33.0

# generator pair M3 and M4, two halves each, on a common centroid
set gen [pairrow 4 0.13 15 0 3.0 1.0]
set legs {}
foreach {name row} $gen {
    lappend legs {*}[lmap i {0 2 4 6} {lindex [dict get $row sources] $i}]
}
ptaprow -18 18 0 $legs 2.0
wire metal1 $edge 0 -18 0 0.4

# cascode pair M5 and M6, gate row below so that nothing but the tank lies above the drains
set cas [pairrow 4 0.13 5 0 15.425 1.0 1]
set genbar [dict get [lindex $gen 1] drain]
set gengate [dict get [lindex $gen 1] gate]
set casbar [dict get [lindex $cas 1] source]
set tankbar [dict get [lindex $cas 1] drain]
set casgate [dict get [lindex $cas 1] gate]

# one wide stub a half for each x node; xn runs straight from the generator drains
# to the cascode sources and is tapped on its track on the way
foreach s {-1 1} {
    stub [expr {$s * 12.6}] $genbar $track(xp) via3 0.6
    stub [expr {$s * 5.0}] $casbar $track(xp) via3 0.6
    stub [expr {$s * 1.3}] $genbar $casbar via3 0.6
    rect via3 [expr {$s * 1.3 - 0.3}] [expr {$track(xn) - 0.13}] [expr {$s * 1.3 + 0.3}] [expr {$track(xn) + 0.13}]
    gatestub [expr {$s * 9.85}] $gengate $track(gp)
    gatestub [expr {$s * 8.0}] $gengate $track(gn)
    gatestub [expr {$s * 6.9}] $casgate $track(gcp)
    gatestub [expr {$s * 3.0}] $casgate $track(gcn)
}
foreach net {gp xp gcp} {
    set twin [string map {p n} $net]
    if {![info exists span($twin)]} { set span($twin) [lmap x [lreverse $span($net)] {expr {-$x}}] }
}
foreach net [array names span] {
    lassign $span($net) x1 x2
    wire metal3 $x1 $track($net) $x2 $track($net)
}

# tank bridges on Metal5
# tn's drain bars meet at the axis and could be joined there, but tp would then carry
# the only bridge and the two sides would differ by about 0.5 fF.
set bridge(tp) 18.0
set bridge(tn) 21.0
set tankx(tp) 5.0
set tankx(tn) 2.4
wire metal5 [expr {-$tankx(tp) - 0.3}] $bridge(tp) [expr {$tankx(tp) + 0.3}] $bridge(tp) 0.3
wire metal5 [expr {-$tankx(tn) - 0.3}] $bridge(tn) [expr {$tankx(tn) + 0.3}] $bridge(tn) 0.5

# oscillator tail M7 under the symmetry axis
set tail [mos sg13_lv_nmos 5.7 0.5 20 0 32.0]
foreach i {3 6} { gatestub [lindex [dict get $tail sources] $i] [dict get $tail gate] $track(vb_osc) }
set legs [dict get $tail sources]

foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    set other [expr {$s < 0 ? "n" : "p"}]
    set flip [expr {$s > 0}]

    # cascode gate capacitor, crossed to the other drain, and its bias resistor from vdd
    mim 11.2 [expr {$s * 25}] 11.8
    stack 3 5 [expr {$s * 19.8}] $track(x$other)
    topplate [expr {$s * 25}] $track(gc$side) [expr {$s * 17.3}] $track(gc$side)
    lassign [rppd 0.5 2.06 [expr {$s * 20.6}] 16.31] top bottom
    headvia [expr {$s * 20.6}] $bottom
    wire metal3 [expr {$s * 20.6}] $bottom [expr {$s * 20.6}] [expr {$track(gc$side) - 0.15}]
    wire metal2 [expr {$s * 20.6}] $top [expr {$s * 22.2}] $top 0.5
    wire metal2 [expr {$s * 22.0}] [expr {$top - 0.25}] [expr {$s * 22.0}] 38.8 0.4

    # oscillator HBT over its own side's drains: collector to its own tank node, base to the other
    set q [expr {$s * 3.85}]
    set yq 22.0
    place npn13G2 $q $yq [expr {$flip ? "h" : "0"}]
    foreach {dx dy net} [list -0.6 1.14 t$side 0.6 -1.14 t$other] {
        set x [expr {$q + $dx}]
        set y [expr {$yq + $dy}]
        set riser [expr {$s * $tankx($net)}]
        rect via1 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.12}] [expr {$x + 0.4}] [expr {$y + 0.12}]
        rect via2 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        rect metal3 [expr {min($x, $riser) - 0.4}] [expr {$y - 0.12}] [expr {max($x, $riser) + 0.4}] [expr {$y + 0.12}]
        rect via3 [expr {$riser - 0.13}] [expr {$y - 0.1}] [expr {$riser + 0.13}] [expr {$y + 0.1}]
        rect via3 [expr {$riser - 0.13}] [expr {$tankbar - 0.13}] [expr {$riser + 0.13}] [expr {$tankbar + 0.13}]
        wire metal4 $riser [expr {max($y + 0.2, $bridge($net) + 0.25)}] $riser [expr {$tankbar - 0.23}] 0.26
    }
    foreach net {tp tn} {
        set x [expr {$s * $tankx($net)}]
        rect via4 [expr {$x - 0.13}] [expr {$bridge($net) - 0.13}] [expr {$x + 0.13}] [expr {$bridge($net) + 0.13}]
    }
    set emitter [expr {$q + 0.6}]
    stack 2 3 $emitter $yq
    stub $emitter $yq [dict get $tail drain]

    # trim: switches beside the tail, capacitors beside the HBTs, holding resistors between them
    # Each capacitor sits nearer the axis than its switch, and the switch's stub still lands on its bottom plate.
    foreach {code fingers column cap plate res} {0 3 10.5 2.6 9.4 13.0 1 6 16.0 3.85 14.6 19.0} {
        set x [expr {$s * $column}]
        set switch [mos sg13_lv_nmos 2 0.13 $fingers $x 31.5 $flip]
        lappend legs {*}[dict get $switch sources]
        gatestub [lindex [dict get $switch sources] $code] [dict get $switch gate] $track(trim$code)
        mim $cap [expr {$s * $plate}] 24.0
        stub $x [expr {24.0 + $cap / 2.0 + 0.3}] [dict get $switch drain] via4
        set xr [expr {$s * $res}]
        lassign [rppd 0.5 19.2 $xr 23.7] top bottom
        headvia $xr $top
        wire metal3 $xr $top $xr [dict get $switch drain]
        wire metal3 $xr [dict get $switch drain] [dict get $switch [expr {$s < 0 ? "left" : "right"}]] [dict get $switch drain]
        ptap [expr {$xr + 0.9}] [expr {$bottom - 0.2}] [expr {$xr + 1.3}] [expr {$bottom + 0.2}]
        wire metal1 $xr $bottom [expr {$xr + 1.3}] $bottom
    }

    # trim capacitor plates strapped on TopMetal1 to the collector riser
    set landing [expr {$s * $tankx(t$side)}]
    wire metal4 $landing [expr {$yq + 1.14}] $landing 24.23 0.26
    topplate [expr {$s * 14.6}] 24.0 $landing 24.0 4
}
ptaprow -11.8 11.8 28.2 $legs 30.9
ptap -18.0 28.0 -13.9 28.4
ptap 13.9 28.0 18.0 28.4
wire metal1 $edge 28.2 22.8 28.2 0.4

wire metal3 $edge $track(vb_osc) 4.0 $track(vb_osc) 0.5
wire metal3 $edge $track(trim0) 11.1 $track(trim0) 0.5
wire metal3 $edge $track(trim1) 16.3 $track(trim1) 0.5

# vdd around the top, vss rails joining the substrate ties
wire metal1 $edge 13.82 -13.0 13.82
wire metal1 13.0 13.82 22.8 13.82
wire metal1 18.0 0 22.8 0 0.4
foreach {x y} [list -32.5 0 -32.5 13.82 -32.5 28.2 22.8 0 22.8 13.82 22.8 28.2] { stack 1 2 $x $y }
wire metal2 -32.5 -0.25 -32.5 28.45 0.5
wire metal2 22.8 -0.25 22.8 28.45 0.5
wire metal2 $edge 38.6 22.0 38.6 0.4

# input capacitors and generator gate resistors
foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    mim 25.5 [expr {$s * 15}] -18.0
    lassign [rppd 1 1.66 [expr {$s * 0.9}] -3.0] top bottom
    wire metal2 [expr {$s * 0.9}] $bottom [expr {$s * 1.95}] $bottom 0.37
    wire metal2 [expr {$s * 1.95}] $bottom [expr {$s * 1.95}] -4.95 0.37
    stack 2 5 [expr {$s * 1.95}] -4.95
    pin in$side metal6 [expr {$s * 15 - 1}] -19 [expr {$s * 15 + 1}] -17
    pin c$side metal5 [expr {$s * 15 - 1}] -5.2 [expr {$s * 15 + 1}] -4.7
}
wire metal2 -1.33 -1.89 1.33 -1.89 0.37

# bias under the input capacitors, with vb_hg rising between them
bias -31.0 -32.0 0.0
rect via2 -0.13 -2.02 0.13 -1.76
wire metal3 0 -1.6 0 [expr {$btrack(vb_hg) - 0.2}]
rect via3 -0.13 [expr {$btrack(vb_hg) - 0.13}] 0.13 [expr {$btrack(vb_hg) + 0.13}]
lappend bspan(vb_hg) 0.0

# vb_osc up the left side, vss and vdd joined to the core's rails
foreach {net x} {vb_osc -34.0 vss -32.5} {
    rect via3 [expr {$x - 0.13}] [expr {$btrack($net) - 0.13}] [expr {$x + 0.13}] [expr {$btrack($net) + 0.13}]
    lappend bspan($net) $x
}
wire metal3 -34.0 [expr {$btrack(vb_osc) - 0.2}] -34.0 $track(vb_osc)
wire metal3 -34.15 $track(vb_osc) $edge $track(vb_osc) 0.5
rect via2 -32.63 -0.13 -32.37 0.13
wire metal3 -32.5 0.2 -32.5 [expr {$btrack(vss) - 0.2}]
wire metal2 -35.0 $btrack(tie_p) -35.0 38.8 0.4
wire metal2 -35.2 38.6 $edge 38.6 0.4
wire metal2 -35.0 $btrack(tie_p) -31.0 $btrack(tie_p) 0.4
foreach net {ibias en vb_buf} {
    set x [lindex [lsort -real $bspan($net)] 0]
    pin $net metal4 [expr {$x - 0.2}] [expr {$btrack($net) - 0.2}] [expr {$x + 0.6}] [expr {$btrack($net) + 0.2}]
}
biastracks

# ports
foreach net {gp gn xp xn} {
    set x [lindex $span($net) 1]
    pin $net metal3 [expr {$x - 1.0}] [expr {$track($net) - 0.15}] $x [expr {$track($net) + 0.15}]
}
pin tp metal6 -8.4 23.5 -7.4 24.5
pin tn metal6 7.4 23.5 8.4 24.5
pin vss metal1 $edge -0.2 [expr {$edge + 1}] 0.2
pin trim0 metal3 $edge [expr {$track(trim0)-0.25}] [expr {$edge + 1}] [expr {$track(trim0)+0.25}]
pin trim1 metal3 $edge [expr {$track(trim1)-0.25}] [expr {$edge + 1}] [expr {$track(trim1)+0.25}]
pin vdd metal2 $edge 38.4 [expr {$edge + 1}] 38.8

# outputs
select top cell
set size [box size]
puts "tripler_core: [lindex $size 0] x [lindex $size 1] um"
cd $out
catch {cellname delete (UNNAMED)}
writeall force
gds write tripler_core.gds
quit -noprompt

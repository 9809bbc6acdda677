# run by make layout; coordinates in um, with the core's symmetry axis at x = 0

set out [file normalize build/layout]
file mkdir $out

# npn13G2 comes from the kit's cell library, whose GDS the DRC deck accepts
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load tripler_core -silent
snap internal

# device sizes, all in one place; they follow build/xschem/tripler_{hg,cascode,osc}.spice
# (the bias's own table is in proc bias). Finger width w and finger count nf are per half
# where a device is split in two halves about the axis.
array set size {
    gen_w 4      gen_l 0.13   gen_nf 15
    cas_w 4      cas_l 0.13   cas_nf 5
    tail_w 5.7   tail_l 0.5   tail_nf 20
    trim0_cap 2.6   trim0_w 2  trim0_nf 3
    trim1_cap 3.85  trim1_w 2  trim1_nf 6
    trimres_w 0.5   trimres_l 19.2
    casres_w 0.5    casres_l 2.06
    cascap 11.2
    incap 25.5
    genres_w 1      genres_l 1.66
}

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

# via stack from metal $low up to metal $high, centred on one point (single cuts: control nets only)
proc stack {low high x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    set m [expr {$h + 0.1}]
    for {set level $low} {$level < $high} {incr level} {
        rect metal$level [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect metal[expr {$level + 1}] [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# ports are collected while drawing and made at the end in the order of spice/tripler_core.spice
set portorder {inp inn cp cn gp gn xp xn tp tn vb_buf ibias en trim1 trim0 vdd vss}
proc pin {name layer x1 y1 x2 y2} {
    global pins
    rect $layer $x1 $y1 $x2 $y2
    lappend pins($name) [list $layer $x1 $y1 $x2 $y2]
}
proc makeports {} {
    global pins portorder
    set i 0
    foreach name $portorder {
        if {![info exists pins($name)]} continue
        foreach r $pins($name) {
            lassign $r layer x1 y1 x2 y2
            box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
            label $name c $layer
            select area label
            port make [incr i]
        }
    }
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

# ---------------------------------------------------------------------------------------
# wiring accounting
#
# Every via array of a current path is drawn by proc via, which paints both metals over
# the given overlap and the cut rectangle inset by the enclosure rules, and records it.
# Every strap is drawn by proc strap, which records its rectangle. A path is a nested list:
# {s ITEM ...} in series, {p ITEM ...} in parallel, {v ID} a via array, {q ID A B} the
# squares of a strap between positions A and B along its length, {q2 ID1 ID2 A B} two
# stacked straps in parallel, {f OHMS WHY} a fixed term. At the end, proc countcuts asks
# Magic's own CIF generator (cif see) how many cuts it makes of each recorded via
# rectangle, and proc ohms works out each path from those cuts and squares.
set nvia 0
set nstrap 0
array set cutohm {1 9.0 2 9.0 3 9.0 4 9.0 5 2.2 6 1.1}
array set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
array set inset {1 0.05 2 0.05 3 0.05 4 0.05 5 0.32 6 0.05}
array set ciflayer {1 VIA1 2 VIA2 3 VIA3 4 VIA4 5 VIA5 6 VIA6}

proc via {level x1 y1 x2 y2 {dy {}}} {
    global nvia viarec inset
    set lo [expr {min($x1, $x2)}]; set hi [expr {max($x1, $x2)}]
    set bo [expr {min($y1, $y2)}]; set to [expr {max($y1, $y2)}]
    rect metal$level $lo $bo $hi $to
    rect metal[expr {$level + 1}] $lo $bo $hi $to
    set d $inset($level)
    # a single column of cuts needs the endcap enclosure on its sides only
    if {$dy eq {}} { set dy $d }
    set r [list [expr {$lo + $d}] [expr {$bo + $dy}] [expr {$hi - $d}] [expr {$to - $dy}]]
    rect via$level {*}$r
    set id v[incr nvia]
    set viarec($id) [list $level {*}$r]
    return $id
}

# a via rectangle drawn by someone else (a device generator), counted the same way
proc viaseen {level x1 y1 x2 y2} {
    global nvia viarec
    set id v[incr nvia]
    set viarec($id) [list $level [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    return $id
}

# stack of via arrays over one rectangle from metal $low to metal $high; returns {s {v ..} ...}
proc vstack {low high x1 y1 x2 y2} {
    set items [list s]
    for {set level $low} {$level < $high} {incr level} {
        lappend items [list v [via $level $x1 $y1 $x2 $y2]]
    }
    return $items
}

proc strap {layer x1 y1 x2 y2} {
    global nstrap straprec
    rect $layer $x1 $y1 $x2 $y2
    set id q[incr nstrap]
    set straprec($id) [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    return $id
}

proc countcuts {} {
    global viarec cuts ciflayer
    foreach id [array names viarec] {
        lassign $viarec($id) level x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        feedback clear
        cif see $ciflayer($level)
        set cuts($id) [feedback count]
        feedback clear
    }
}

# squares of a strap between positions a and b along its longer side
proc squares {id a b} {
    global straprec
    lassign $straprec($id) layer x1 y1 x2 y2
    set w [expr {min($x2 - $x1, $y2 - $y1)}]
    return [expr {abs($b - $a) / $w}]
}

proc ohms {item} {
    global cuts cutohm viarec straprec sheet
    set kind [lindex $item 0]
    switch $kind {
        s { set r 0.0; foreach i [lrange $item 1 end] { set r [expr {$r + [ohms $i]}] }; return $r }
        p { set g 0.0; foreach i [lrange $item 1 end] { set g [expr {$g + 1.0 / [ohms $i]}] }; return [expr {1.0 / $g}] }
        v {
            set id [lindex $item 1]
            set n $cuts($id)
            if {$n == 0} { error "via array $id has no cut: $viarec($id)" }
            return [expr {$cutohm([lindex $viarec($id) 0]) / $n}]
        }
        q {
            lassign $item - id a b
            return [expr {[squares $id $a $b] * $sheet([lindex $straprec($id) 0])}]
        }
        q2 {
            lassign $item - id1 id2 a b
            set r1 [expr {[squares $id1 $a $b] * $sheet([lindex $straprec($id1) 0])}]
            set r2 [expr {[squares $id2 $a $b] * $sheet([lindex $straprec($id2) 0])}]
            return [expr {$r1 * $r2 / ($r1 + $r2)}]
        }
        f { return [lindex $item 1] }
    }
    error "unknown path item $item"
}

# the DC current a path may carry by the tech LEF's limits (mA): 0.4 mA a cut on Via1 to
# Via4, 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1 (TopVia1,
# TopVia2 and TopMetal2, which the brief gives no limit for, count as unlimited); cuts and
# widths add up in parallel, and a series path takes its weakest item
array set jmax {metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0 metal5 2.0 metal6 15.0 metal7 1e9}
proc amps {item} {
    global cuts viarec straprec jmax
    set kind [lindex $item 0]
    switch $kind {
        s { set a 1e9; foreach i [lrange $item 1 end] { set a [expr {min($a, [amps $i])}] }; return $a }
        p { set a 0.0; foreach i [lrange $item 1 end] { set a [expr {$a + [amps $i]}] }; return $a }
        v {
            set id [lindex $item 1]
            return [expr {[lindex $viarec($id) 0] <= 4 ? 0.4 * $cuts($id) : 1e9}]
        }
        q - q2 {
            set a 0.0
            foreach id [lrange $item 1 end-2] {
                lassign $straprec($id) layer x1 y1 x2 y2
                set a [expr {$a + $jmax($layer) * min($x2 - $x1, $y2 - $y1)}]
            }
            return $a
        }
        f { return 1e9 }
    }
}

# ---------------------------------------------------------------------------------------
# devices

# multi-finger MOS: drain Via1 and Via2 in the upper part of each strip and source Via1 and
# Via2 in the lower part, so a Metal3 bar can gather each of them and the drain and source
# strips' Metal2 do not run side by side; with dlo 1 the other way round. With under set, the gate row lies below the device instead of above it.
proc mos {kind w l nf x y {flip 0} {under 0} {dlo 0} {cov 45}} {
    # the generator anchors "+" vias at the cell's bottom and "-" vias at its top; turned
    # over ("v", "180") the cell puts "+" at the top
    set up [expr {$under ? "+" : "-"}]
    set down [expr {$under ? "-" : "+"}]
    set vd [expr {$dlo ? "$down$cov" : "$up$cov"}]
    set vs [expr {$dlo ? "$up$cov" : "$down$cov"}]
    set cell [device $kind w $w l $l nf $nf m 1 conn_gates 1 topc 1 botc 0 viadrn $vd viasrc $vs]
    if {$under} {
        place $cell $x $y [expr {$flip ? "180" : "v"}]
        set mid [expr {$y + 0.095}]
        set gate [expr {$y - $w / 2.0 - 0.125}]
    } else {
        place $cell $x $y [expr {$flip ? "h" : "0"}]
        set mid [expr {$y - 0.095}]
        set gate [expr {$y + $w / 2.0 + 0.125}]
    }
    set pitch [expr {$l + 0.38}]
    set sign [expr {$flip ? -1 : 1}]
    set reach [expr {$w / 2.0 - 0.2}]
    set up [list [expr {$mid + 0.3}] [expr {$mid + $reach}]]
    set down [list [expr {$mid - $reach}] [expr {$mid - 0.3}]]
    lassign [expr {$dlo ? $down : $up}] dlow dhigh
    lassign [expr {$dlo ? $up : $down}] slow shigh
    set drains {}
    set sources {}
    set dvias {}
    set svias {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $sign * ($k - $nf / 2.0) * $pitch}]
        # the generator's own Via1 cuts of this strip, counted as Magic cuts them
        set v1 [viaseen 1 [expr {$sx - 0.12}] [expr {$mid - $w / 2.0}] [expr {$sx + 0.12}] [expr {$mid + $w / 2.0}]]
        if {$k % 2 == 0} {
            lappend drains $sx
            lappend dvias [list s [list v $v1] [list v [via 2 [expr {$sx - 0.15}] $dlow [expr {$sx + 0.15}] $dhigh 0.0]]]
        } else {
            lappend sources $sx
            lappend svias [list s [list v $v1] [list v [via 2 [expr {$sx - 0.15}] $slow [expr {$sx + 0.15}] $shigh 0.0]]]
        }
    }
    set left [expr {$x - $nf / 2.0 * $pitch - 0.16}]
    set right [expr {$x + $nf / 2.0 * $pitch + 0.16}]
    rect metal3 $left $dlow $right $dhigh
    rect metal3 $left $slow $right $shigh
    return [dict create drains $drains sources $sources \
                drain [expr {($dlow + $dhigh) / 2.0}] source [expr {($slow + $shigh) / 2.0}] \
                dbar [list $dlow $dhigh] sbar [list $slow $shigh] \
                dpath [list p {*}$dvias] spath [list p {*}$svias] \
                gate $gate left $left right $right mid $mid]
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

# contacted substrate ring (Metal1 over p+ ties) of width w around a rectangle, with gaps
# left open where {x1 x2} ranges cross its top or bottom side
proc ring {x1 y1 x2 y2 {w 0.4} {gapstop {}} {gapsbot {}}} {
    foreach {y gaps} [list $y2 $gapstop $y1 $gapsbot] {
        set from $x1
        foreach g [lsort -real -index 0 $gaps] {
            lassign $g a b
            if {$a - $from > 0.5} { ptap $from [expr {$y - $w / 2.0}] $a [expr {$y + $w / 2.0}] }
            set from $b
        }
        if {$x2 - $from > 0.5} { ptap $from [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
    }
    foreach x [list $x1 $x2] {
        ptap [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
    }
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

# =======================================================================================
# floorplan, from the bottom: the bias, the input capacitors, the generator pair, the
# channel of gate and x tracks, the cascode pair, the two tank crossbars, the HBT pair
# with the trim capacitors and switches beside it, the oscillator tail, and the vdd bar.
# The tank coils sit above the core, the notch legs and gate coils at its sides.

# channel between the generator and the cascode
# The order reads the same from either end with p and n swapped, and an n track
# spans the mirror image of its p twin unless it is given a span of its own.
set order {xp gp gcp gcn gn xn}
foreach net $order { set track($net) [expr {6.7 + 1.06 * [lsearch $order $net]}] }
array set twidth {xp 0.72 xn 0.72 gp 0.3 gn 0.3 gcp 0.3 gcn 0.3}
set span(gp) {-16.65 10.05}; set span(xp) {-14.3 20.05}; set span(gcp) {-20.75 8.7}
set span(gn) {-8.2 16.65}

# generator pair M3 and M4, two halves each, on a common centroid: xp outer, xn inner
set gen [pairrow $size(gen_w) $size(gen_l) $size(gen_nf) 0 3.0 1.0]
set legs {}
foreach {name row} $gen {
    lappend legs {*}[dict get $row sources]
}
ptaprow -18 18 0 $legs [dict get [lindex $gen 1] source]

# cascode pair M5 and M6, gate row below so that nothing but the tank lies above the drains:
# tp outer, tn inner
# the halves stand 2 um apart, which keeps tp's outer drains and tn's inner drains apart
set cas [pairrow $size(cas_w) $size(cas_l) $size(cas_nf) 0 15.425 2.0 1]
set gengate [dict get [lindex $gen 1] gate]
set casgate [dict get [lindex $cas 1] gate]

# x nodes: each device half's bar is covered by a Metal4 pad on a via array, and a 1.6 um
# Metal4 stub joins it to its track; xn runs straight from the generator's inner drains to
# the cascode's inner sources and meets its track on the way. The hub of xp is its track
# halfway between the generator and cascode stubs of a side, the hub of xn its stub at its track.
proc xpad {row which} {
    lassign [dict get $row $which] b t
    set id [via 3 [dict get $row left] $b [dict get $row right] $t]
    return [list v $id]
}
proc bar {row which} {
    # a bar drained at its middle and fed evenly along its length: R = sheet L / (12 h)
    lassign [dict get $row $which] b t
    set len [expr {[dict get $row right] - [dict get $row left]}]
    return [list f [expr {0.088 * $len / (12.0 * ($t - $b))}] bar]
}
foreach s {-1 1} {
    set gouter [lindex $gen [expr {$s < 0 ? 1 : 7}]]
    set ginner [lindex $gen [expr {$s < 0 ? 3 : 5}]]
    set couter [lindex $cas [expr {$s < 0 ? 1 : 7}]]
    set cinner [lindex $cas [expr {$s < 0 ? 3 : 5}]]
    set side [expr {$s < 0 ? "l" : "r"}]
    set hw 0.8
    set tw [expr {$twidth(xp) / 2.0}]

    # xp from the generator's outer drains
    set x [expr {$s * 13.4}]
    set pad [xpad $gouter dbar]
    set ybar [dict get $gouter drain]
    set st [strap metal4 [expr {$x - $hw}] $ybar [expr {$x + $hw}] [expr {$track(xp) + $tw}]]
    set tv [via 3 [expr {$x - $hw}] [expr {$track(xp) - $tw}] [expr {$x + $hw}] [expr {$track(xp) + $tw}]]
    set xtrack($side) [strap metal3 [expr {$s * 14.3}] [expr {$track(xp) - $tw}] [expr {$s * 4.9}] [expr {$track(xp) + $tw}]]
    set path(xdrain_p,$side) [list s [dict get $gouter dpath] [bar $gouter dbar] $pad [list q $st $ybar $track(xp)] [list v $tv] \
                                  [list q $xtrack($side) [expr {$s * 13.4}] [expr {$s * 10.34}]]]

    # xp into the cascode's outer sources
    set x [expr {([dict get $couter left] + [dict get $couter right]) / 2.0}]
    set xhub [expr {($s * 13.4 + $x) / 2.0}]
    set pad [xpad $couter sbar]
    set ybar [dict get $couter source]
    set st [strap metal4 [expr {$x - $hw}] [expr {$track(xp) - $tw}] [expr {$x + $hw}] $ybar]
    set tv [via 3 [expr {$x - $hw}] [expr {$track(xp) - $tw}] [expr {$x + $hw}] [expr {$track(xp) + $tw}]]
    set path(xsource_p,$side) [list s [dict get $couter spath] [bar $couter sbar] $pad [list q $st $ybar $track(xp)] [list v $tv] \
                                   [list q $xtrack($side) $x $xhub]]

    # xn straight up the inner halves
    set x [expr {$s * 1.3}]
    set gpad [xpad $ginner dbar]
    set cpad [xpad $cinner sbar]
    set yg [dict get $ginner drain]
    set yc [dict get $cinner source]
    set st [strap metal4 [expr {$x - $hw}] $yg [expr {$x + $hw}] $yc]
    via 3 [expr {$x - $hw}] [expr {$track(xn) - $tw}] [expr {$x + $hw}] [expr {$track(xn) + $tw}]
    set path(xdrain_n,$side) [list s [dict get $ginner dpath] [bar $ginner dbar] $gpad [list q $st $yg $track(xn)]]
    set path(xsource_n,$side) [list s [dict get $cinner spath] [bar $cinner sbar] $cpad [list q $st $yc $track(xn)]]

    gatestub [expr {$s * 9.85}] $gengate $track(gp)
    gatestub [expr {$s * 4.2}] $gengate $track(gn)
    gatestub [expr {$s * 8.45}] $casgate $track(gcp)
    gatestub [expr {$s * 3.0}] $casgate $track(gcn)
}
foreach net {gp xp gcp} {
    set twin [string map {p n} $net]
    if {![info exists span($twin)]} { set span($twin) [lmap x [lreverse $span($net)] {expr {-$x}}] }
}
foreach net [array names span] {
    lassign $span($net) x1 x2
    wire metal3 $x1 $track($net) $x2 $track($net) $twidth($net)
}
# the two halves of each device in parallel
foreach p {xdrain_p xsource_p xdrain_n xsource_n} {
    set path($p) [list p $path($p,l) $path($p,r)]
}

# =======================================================================================
# tank: two TopMetal1 crossbars of the same shape, mirrored, over the cascode, tn's nearer the
# drains, each joined by TopVia2 to its own TopMetal2 strap; the straps rise mirrored on
# either side of the axis to the tp and tn pins on the top edge. Each cascode half rises on Metal5 to its
# crossbar; each HBT's base drops on Metal5 to the other side's crossbar.
set cross(tn) {16.2 20.2}
set cross(tp) {24.3 28.3}
# each bar reaches from its own strap across the axis only as far as the other side's outer
# cascode riser, so neither bar runs under the other net's strap; the two are mirror images
set crossin 8.8
set crossx 13.2
set strapx {9.2 13.2}
set yq 32.5
set xq 5.0
set plate {30.0 35.0}
# the plate is a 2.4 um bar along the HBT and the trim capacitors' top plates, widened to
# the full 5 um only where TopVia2 lands on it
set pbar {31.3 33.7}
set ytop 49.5

# the bars themselves are 2 um tall (TopMetal1 is cheap in ohms), which keeps their overlap
# with the other net's Metal5 small; the TopVia1 and TopVia2 landings on them are 4 um
foreach {net s} {tp -1 tn 1} {
    lassign $cross($net) b t
    set c [expr {($b + $t) / 2.0}]
    set bar6($net) [strap metal6 [expr {$s * $crossx}] [expr {$c - 1.0}] [expr {-$s * $crossin}] [expr {$c + 1.0}]]
}
foreach s {-1 1} {
    set own [expr {$s < 0 ? "tp" : "tn"}]
    lassign $strapx a b
    # 2 um wide between its landings, which are 4 um for two by two TopVia2 cuts
    set strap7($own) [strap metal7 [expr {$s * $a}] [lindex $cross($own) 0] [expr {$s * ($a + 2.0)}] $ytop]
    # full width across a gap narrower than TopMetal2's spacing between two landings
    if {[lindex $plate 0] - [lindex $cross($own) 1] < 2.0} {
        rect metal7 [expr {$s * $a}] [lindex $cross($own) 1] [expr {$s * $b}] [lindex $plate 0]
    }
    # the crossbar's landing under its own strap
    lassign $cross($own) cb ct
    set land($own) [via 6 [expr {$s * $a}] $cb [expr {$s * $b}] $ct]
}

# cascode drains: Via3 and Via4 arrays over each drain bar, Metal5 up to the crossbar
foreach {i net} {1 tp 3 tn 5 tn 7 tp} {
    set row [lindex $cas $i]
    lassign [dict get $row dbar] b t
    set l [dict get $row left]
    set r [dict get $row right]
    set v34 [vstack 3 5 $l $b $r $t]
    lassign $cross($net) cb ct
    set m5 [strap metal5 $l $b $r $ct]
    set v5 [via 5 $l $cb $r $ct]
    set xm [expr {($l + $r) / 2.0}]
    set s [expr {$xm < 0 ? -1 : 1}]
    set hub [expr {($net eq "tp" ? -1 : 1) * ([lindex $strapx 0] + [lindex $strapx 1]) / 2.0}]
    lappend dpaths($net) [list s [dict get $row dpath] [bar $row dbar] $v34 \
                              [list q $m5 [expr {($b + $t) / 2.0}] [expr {($cb + $ct) / 2.0}]] [list v $v5] \
                              [list q $bar6($net) $xm $hub]]
}
# the two halves meet on the crossbar; the landing and the strap up to the hub carry both
foreach {net side} {tp p tn n} {
    lassign $cross($net) cb ct
    set path(drain_$side) [list s [list p {*}$dpaths($net)] [list v $land($net)] \
                               [list q $strap7($net) [expr {($cb + $ct) / 2.0}] $yq]]
}
# TopMetal1 between landings of one net that lie closer than TopMetal1's spacing
foreach {net x1 x2} {tp -9.2 -8.71} {
    lassign $cross($net) cb ct
    rect metal6 $x1 $cb $x2 $ct
}

# =======================================================================================
# one side of the oscillator, drawn for s = -1 (p, left) and s = 1 (n, right) by the same
# code: the HBT turned so that its collector faces outwards and its base faces the axis,
# its emitter lead straight up to the tail, the trim capacitors beside it under the tank
# plate, their switches below them and their holding resistors outboard.
# In the npn13G2 cell the collector lies at +y (cy) and the base at -y; placed at "90" or
# "270", a cell point (cx, cy) lands at (xq + s cy, yq -/+ cx), and every pad below is
# symmetric in cx, so one set of offsets in cy serves both sides.
proc hbtrect {s cy1 cx1 cy2 cx2} {
    global xq yq
    set xa [expr {$s * $xq + $s * $cy1}]
    set xb [expr {$s * $xq + $s * $cy2}]
    return [list [expr {min($xa, $xb)}] [expr {$yq + $cx1}] [expr {max($xa, $xb)}] [expr {$yq + $cx2}]]
}

# trim switch: drain vias over the whole strip and none on the sources, so that one Metal2
# pad can gather the drains over the sources' Metal1; the sources leave on Metal1 through
# the side that has no gate contacts. The gate row lies below.
proc trimsw {w nf x y flip} {
    set cell [device sg13_lv_nmos w $w l 0.13 nf $nf m 1 conn_gates 1 topc 1 botc 0 viadrn 100 viasrc 0]
    place $cell $x $y [expr {$flip ? "180" : "v"}]
    set mid [expr {$y + 0.095}]
    set sign [expr {$flip ? -1 : 1}]
    set drains {}
    set sources {}
    set dv1 {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $sign * ($k - $nf / 2.0) * 0.51}]
        if {$k % 2 == 0} {
            lappend drains $sx
            lappend dv1 [list v [viaseen 1 [expr {$sx - 0.12}] [expr {$mid - $w / 2.0}] [expr {$sx + 0.12}] [expr {$mid + $w / 2.0}]]]
        } else {
            lappend sources $sx
        }
    }
    set left [expr {$x - $nf / 2.0 * 0.51 - 0.16}]
    set right [expr {$x + $nf / 2.0 * 0.51 + 0.16}]
    return [dict create drains $drains sources $sources mid $mid left $left right $right \
                gate [expr {$y - $w / 2.0 - 0.125}] dv1 [list p {*}$dv1]]
}

set track(trim1) 23.2
set track(trim0) 24.0
# the collector and base pads keep 0.68 um from the emitter's Metal2 to Metal4 lead
set padin 1.45
# and reach 1.5 um either side of the cell's axis: wider pads cost more in capacitance than
# they save in ohms
set padw 1.5
set tail_y 40.0
set tailrow [mos sg13_lv_nmos $size(tail_w) $size(tail_l) $size(tail_nf) 0 $tail_y 0 0 1]
lassign [dict get $tailrow dbar] tdb tdt
lassign [dict get $tailrow sbar] tsb tst

foreach s {-1 1} {
    set own [expr {$s < 0 ? "tp" : "tn"}]
    set other [expr {$s < 0 ? "tn" : "tp"}]
    set side [expr {$s < 0 ? "p" : "n"}]
    place npn13G2 [expr {$s * $xq}] $yq [expr {$s < 0 ? "270" : "90"}]

    # collector: Metal1 widened outwards inside the cell's ring, a Via1 array on it,
    # Via2 to Via4 arrays on wider pads, TopVia1 up to the tank plate
    rect metal1 {*}[hbtrect $s 1.01 -0.925 2.9 0.925]
    set c1 [via 1 {*}[hbtrect $s $padin -0.925 2.9 0.925]]
    set c24 [vstack 2 5 {*}[hbtrect $s $padin -$padw 4.2 $padw]]
    set c5 [via 5 {*}[hbtrect $s $padin -$padw 4.2 $padw]]
    lassign $plate pb pt
    set plate6($own) [strap metal6 [expr {$s * 5.6}] [lindex $pbar 0] [expr {$s * 19.6}] [lindex $pbar 1]]
    set pland($own) [via 6 [expr {$s * [lindex $strapx 0]}] $pb [expr {$s * [lindex $strapx 1]}] $pt]
    set xc [expr {$s * ($xq + 2.6)}]
    set xl [expr {$s * ([lindex $strapx 0] + [lindex $strapx 1]) / 2.0}]
    set path(collector_$side) [list s [list v $c1] $c24 [list v $c5] [list q $plate6($own) $xc $xl] [list v $pland($own)]]

    # base: the same towards the axis, then Metal5 down to the other side's crossbar
    rect metal1 {*}[hbtrect $s -2.9 -0.975 -1.02 0.975]
    set b1 [via 1 {*}[hbtrect $s -2.9 -0.975 -$padin 0.975]]
    set b24 [vstack 2 5 {*}[hbtrect $s -4.2 -$padw -$padin $padw]]
    lassign [hbtrect $s -4.2 -$padw -$padin $padw] bx1 - bx2 -
    lassign $cross($other) cb ct
    # the drop keeps 0.9 um from the outer cascode riser beside it
    set bx1 [expr {$s < 0 ? $bx1 + 0.6 : $bx1}]
    set bx2 [expr {$s < 0 ? $bx2 : $bx2 - 0.6}]
    set bm5 [strap metal5 $bx1 $cb $bx2 $yq]
    set b5 [via 5 $bx1 $cb $bx2 $ct]
    set hub [expr {($other eq "tp" ? -1 : 1) * ([lindex $strapx 0] + [lindex $strapx 1]) / 2.0}]
    set path(base_$side) [list s [list v $b1] $b24 [list q $bm5 $yq [expr {($cb + $ct) / 2.0}]] [list v $b5] \
                              [list q $bar6($other) [expr {($bx1 + $bx2) / 2.0}] $hub] [list v $land($other)] \
                              [list q $strap7($other) [expr {($cb + $ct) / 2.0}] $yq]]

    # emitter: the cell's own Via1 cuts, then Metal2 and Metal3 straight up to the tail's
    # drain bar, with a Via2 array all along (no Metal4, which would face the collector and
    # base pads for little gain in ohms)
    set e1 [viaseen 1 {*}[hbtrect $s -0.785 -0.925 0.77 0.925]]
    lassign [hbtrect $s -0.785 -0.925 0.77 0.925] ex1 ey1 ex2 ey2
    set ym2 [expr {$tail_y - $size(tail_w) / 2.0 - 0.35}]
    set e2 [via 2 $ex1 $ey1 $ex2 $ym2]
    set em2 [strap metal2 $ex1 $ey1 $ex2 $ym2]
    set em3 [strap metal3 $ex1 $ey1 $ex2 $tdt]
    set path(emitter_$side) [list s [list v $e1] [list v $e2] [list q2 $em2 $em3 $yq $ym2] \
                                 [list q $em3 $ym2 [expr {($tdb + $tdt) / 2.0}]]]

    # trim capacitors beside the HBT under the tank plate; switches below them with their
    # drains under a Metal2 pad and Via2 to Via4 arrays, Metal5 up to the bottom plate
    foreach {code xcap} {1 12.5 0 17.3} {
        set cap $size(trim${code}_cap)
        set x [expr {$s * $xcap}]
        mim $cap $x $yq
        set path(trim${code}_top_$side) [list s [list q $plate6($own) $x $xl] [list v $pland($own)]]

        set sw [trimsw $size(trim${code}_w) $size(trim${code}_nf) $x 26.0 [expr {$s > 0}]]
        set half [expr {$size(trim${code}_nf) / 2.0 * 0.51 + 0.16}]
        set mid [dict get $sw mid]
        set pw 2.0
        set d2 [via 2 [expr {$x - $pw}] [expr {$mid - 0.75}] [expr {$x + $pw}] [expr {$mid + 0.9}]]
        set d34 [vstack 3 5 [expr {$x - $pw}] [expr {$mid - 0.75}] [expr {$x + $pw}] [expr {$mid + 0.9}]]
        set sm5 [strap metal5 [expr {$x - $pw}] [expr {$mid - 0.75}] [expr {$x + $pw}] [expr {$yq - $cap / 2.0}]]
        set path(trim${code}_bot_$side) [list s [dict get $sw dv1] [list v $d2] $d34 \
                                             [list q $sm5 $mid $yq]]
        gatestub [lindex [dict get $sw drains] 0] [dict get $sw gate] $track(trim$code)
        set trimx($code,$side) [lindex [dict get $sw drains] 0]
        # sources up on Metal1 to a tie bar above the switch
        foreach sx [dict get $sw sources] {
            rect metal1 [expr {$sx - 0.08}] $mid [expr {$sx + 0.08}] 28.1
        }
        ptap [expr {$x - $half}] 27.9 [expr {$x + $half}] 28.3
    }
    rect metal1 [expr {$s * 10.3}] 27.9 [expr {$s * 26.25}] 28.3

    # holding resistors, with their lower heads on a vss bar and their upper heads reached on
    # Metal5 from the bottom plates
    foreach {code xr ybend} {1 20.4 38.5 0 22.0 36.5} {
        set x [expr {$s * $xr}]
        lassign [rppd $size(trimres_w) $size(trimres_l) $x 35.0] top bottom
        stack 2 5 $x $top
        set xcap [expr {$s * ($code ? 12.5 : 17.3)}]
        set cap $size(trim${code}_cap)
        wire metal5 $xcap [expr {$yq + $cap / 2.0}] $xcap [expr {$ybend + 0.5}] 1.0
        wire metal5 $xcap $ybend [expr {$x + $s * 0.5}] $ybend 1.0
        wire metal5 $x [expr {$ybend - 0.5}] $x [expr {$top + 0.3}] 1.0
        rect metal1 [expr {$x - $s * 0.3}] [expr {$bottom - 0.3}] [expr {$s * 26.25}] [expr {$bottom + 0.3}]
    }
}

# contacted substrate rings (Metal1 on p+ ties) around the HBT pair and around the cascode,
# each joined on Metal1 to the vss ties beside it
# (the HBT ring is open at the top, where the tail's gate ends come too close for p+)
set hr [list -9.65 [expr {$yq - 4.25}] 9.65 [expr {$yq + 3.6}]]
lassign $hr a b c d
ptap $a [expr {$b - 0.2}] $c [expr {$b + 0.2}]
ptap [expr {$a - 0.2}] $b [expr {$a + 0.2}] $d
ptap [expr {$c - 0.2}] $b [expr {$c + 0.2}] $d
foreach s {-1 1} {
    rect metal1 [expr {$s * 9.45}] 27.9 [expr {$s * 10.5}] [expr {$b + 0.2}]
}
ring -9.4 12.6 9.4 18.3
foreach s {-1 1} {
    rect metal1 [expr {$s * 9.4}] 12.4 [expr {$s * 26.25}] 12.8
}

# the tail: drains towards the HBTs, sources up into a Metal4 and Metal5 vss bar
set tl [dict get $tailrow left]
set tr [dict get $tailrow right]
set tv34 [vstack 3 5 $tl $tsb $tr $tst]
set path(tail_source) [list s [dict get $tailrow spath] [bar $tailrow sbar] $tv34]
foreach i {2 7} { gatestub [lindex [dict get $tailrow sources] $i] [dict get $tailrow gate] 44.0 }
set track(vb_osc) 44.0

# =======================================================================================
# cascode gate capacitors, crossed to the other drain, and their bias resistors from vdd
foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    set other [expr {$s < 0 ? "n" : "p"}]
    mim $size(cascap) [expr {$s * 25}] 11.8
    stack 3 5 [expr {$s * 19.8}] $track(x$other)
    topplate [expr {$s * 25}] $track(gc$side) [expr {$s * 17.3}] $track(gc$side)
    lassign [rppd $size(casres_w) $size(casres_l) [expr {$s * 20.6}] 16.31] top bottom
    headvia [expr {$s * 20.6}] $bottom
    wire metal3 [expr {$s * 20.6}] $bottom [expr {$s * 20.6}] [expr {$track(gc$side) - 0.15}]
    wire metal2 [expr {$s * 20.6}] $top [expr {$s * 23.75}] $top 0.5
    wire metal2 [expr {$s * 23.5}] [expr {$top - 0.25}] [expr {$s * 23.5}] 47.5 1.0
}

# =======================================================================================
# input capacitors and generator gate resistors
foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    mim $size(incap) [expr {$s * 15}] -18.0
    lassign [rppd $size(genres_w) $size(genres_l) [expr {$s * 0.9}] -3.0] top bottom
    wire metal2 [expr {$s * 0.9}] $bottom [expr {$s * 1.95}] $bottom 0.37
    wire metal2 [expr {$s * 1.95}] $bottom [expr {$s * 1.95}] -4.95 0.37
    stack 2 5 [expr {$s * 1.95}] -4.95
}
wire metal2 -1.33 -1.89 1.33 -1.89 0.37

# bias under the input capacitors, centred on the axis, with vb_hg rising between them
set x0 -53.0
bias $x0 -32.0 0.0
rect via2 -0.13 -2.02 0.13 -1.76
wire metal3 0 -1.6 0 [expr {$btrack(vb_hg) - 0.2}]
rect via3 -0.13 [expr {$btrack(vb_hg) - 0.13}] 0.13 [expr {$btrack(vb_hg) + 0.13}]
lappend bspan(vb_hg) 0.0

# left column beside the bias, from the bias outwards: vdd (Metal2), vb_buf and vb_osc
# (Metal3 past the bias tracks, Metal5 above), then the left vss trunk
set edge [expr {-($x0 - 7.0)}]
if {$btrack(right) > $edge - 3.5} { error "the bias reaches x = $btrack(right), past the right vss trunk" }
set xvdd [expr {$x0 - 1.5}]
set xbuf [expr {$x0 - 2.5}]
set xosc [expr {$x0 - 3.5}]
set trunk [list [expr {$x0 - 6.0}] [expr {$x0 - 4.5}]]
set ybiastop -30.0
foreach {net x} [list vb_buf $xbuf vb_osc $xosc] {
    rect via3 [expr {$x - 0.13}] [expr {$btrack($net) - 0.13}] [expr {$x + 0.13}] [expr {$btrack($net) + 0.13}]
    lappend bspan($net) $x
    wire metal3 $x [expr {$btrack($net) - 0.2}] $x [expr {$ybiastop + 0.2}]
    stack 3 5 $x $ybiastop
}
wire metal5 $xosc $ybiastop $xosc [expr {$track(vb_osc) + 0.25}] 0.4
stack 3 5 $xosc $track(vb_osc)
wire metal3 [expr {$xosc - 0.25}] $track(vb_osc) 4.7 $track(vb_osc) 0.5
wire metal5 $xbuf $ybiastop $xbuf $ytop 0.4
pin vb_buf metal5 [expr {$xbuf - 1.0}] [expr {$ytop - 1.0}] [expr {$xbuf + 1.0}] $ytop

# vdd: the PMOS tie row out to the riser, up to the top bar, and the pin on the axis
wire metal2 $xvdd $btrack(tie_p) [expr {$x0 + 0.2}] $btrack(tie_p) 0.4
wire metal2 $xvdd [expr {$btrack(tie_p) - 0.2}] $xvdd 47.5 0.6
set vbar2 [strap metal2 [expr {$xvdd - 0.3}] 46.0 24.0 47.5]
via 2 [expr {$xvdd - 0.3}] 46.0 24.0 47.5
via 2 -3.0 45.5 3.0 49.5
via 3 -3.0 45.5 3.0 49.5
via 4 -3.0 45.5 3.0 49.5
via 5 -3.0 45.5 3.0 49.5
via 6 -3.0 45.5 3.0 49.5
pin vdd metal7 -3.0 [expr {$ytop - 2.0}] 3.0 $ytop

# =======================================================================================
# vss: the tail's Metal4 bar out to two inner trunks (beside the trim resistors) and two
# outer trunks (outside the bias), Metal1 and Metal2 each with Via1 arrays all along, down to
# a bar under the bias that joins its NMOS tie row; the generator's tie row joins the trunks
# on Metal1 at y = 0.
lassign [list [lindex $trunk 0] [expr {-[lindex $trunk 0]}]] xl xr
rect metal4 $xl $tsb $xr $tst
set ybot [expr {$btrack(tie_n) - 2.6}]
foreach t [list [list [lindex $trunk 0] [lindex $trunk 1]] [list [expr {-[lindex $trunk 1]}] [expr {-[lindex $trunk 0]}]] \
               {-26.25 -24.75} {24.75 26.25}] {
    lassign $t a b
    set lo [expr {abs($a) > 30 ? $ybot + 2.5 : -0.2}]
    if {abs($a) > 30} {
        rect metal1 $a $ybot $b $lo
        rect metal2 $a $ybot $b $lo
    }
    via 1 $a $lo $b $tsb
    vstack 2 4 $a $tsb $b $tst
}
# the generator's ties, the inner trunks and the outer trunks
rect metal1 $xl -0.5 $xr 0.5
via 1 -26.25 -0.5 26.25 0.5
# bar under the bias, which holds the vss pin; the bias's own ground is not joined to it
via 1 $xl $ybot $xr [expr {$ybot + 2.0}]
pin vss metal2 -20.0 $ybot 20.0 [expr {$ybot + 2.0}]

# the bias's ground is taken beside the tail: its vss track rises on its own line (Metal3
# past the bias's tracks, Metal5 above) to the Metal5 over the tail's source bar, so the
# tail current's drop along the vss trunks stays out of vb_osc's reference
set xgnd [expr {$x0 - 1.0}]
set ygnd 46.2
via 3 [expr {$xgnd - 0.4}] [expr {$btrack(vss) - 0.7}] [expr {$xgnd + 0.4}] [expr {$btrack(vss) + 0.2}]
lappend bspan(vss) $xgnd
wire metal3 $xgnd [expr {$btrack(vss) - 0.7}] $xgnd [expr {$ybiastop + 0.4}] 0.8
rect metal3 [expr {$xgnd - 0.4}] [expr {$ybiastop - 0.4}] [expr {$xgnd + 0.4}] [expr {$ybiastop + 0.4}]
via 3 [expr {$xgnd - 0.4}] [expr {$ybiastop - 0.4}] [expr {$xgnd + 0.4}] [expr {$ybiastop + 0.4}]
via 4 [expr {$xgnd - 0.4}] [expr {$ybiastop - 0.4}] [expr {$xgnd + 0.4}] [expr {$ybiastop + 0.4}]
wire metal5 $xgnd [expr {$ybiastop - 0.4}] $xgnd [expr {$ygnd + 0.4}] 0.8
wire metal5 [expr {$xgnd - 0.4}] $ygnd -7.6 $ygnd 0.8
wire metal5 -8.0 [expr {$ygnd + 0.4}] -8.0 [expr {$tst - 0.1}] 0.8

# =======================================================================================
# ports on the edges
foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    set e [expr {$s * $edge}]
    # tank: the TopMetal2 straps end on the top edge
    set own [expr {$s < 0 ? "tp" : "tn"}]
    pin $own metal7 [expr {$s * [lindex $strapx 0]}] [expr {$ytop - 2.0}] [expr {$s * ([lindex $strapx 0] + 2.0)}] $ytop
    # input: TopVia2 on the input capacitor's top plate, TopMetal2 down to the bottom edge
    via 6 [expr {$s * 15 - 2.0}] -29.0 [expr {$s * 15 + 2.0}] -25.0
    rect metal7 [expr {$s * 15 - 1.5}] $ybot [expr {$s * 15 + 1.5}] -25.0
    pin in$side metal7 [expr {$s * 15 - 1.5}] $ybot [expr {$s * 15 + 1.5}] [expr {$ybot + 2.0}]
    # gate coil side: the input capacitor's bottom plate out on Metal5, up to TopMetal1
    rect metal5 [expr {$s * 28.0}] -19.0 [expr {$s * 32.5}] -17.0
    via 5 [expr {$s * 29.5}] -19.5 [expr {$s * 32.5}] -16.5
    rect metal6 [expr {$s * 29.5}] -19.0 $e -17.0
    pin c$side metal6 [expr {$e - $s * 2.0}] -19.0 $e -17.0
    # generator gate: its track on Metal3, then Metal4 to the edge
    set y $track(g$side)
    rect via3 [expr {$s * 16.5 - 0.13}] [expr {$y - 0.1}] [expr {$s * 16.5 + 0.13}] [expr {$y + 0.1}]
    wire metal4 [expr {$s * 16.35}] $y $e $y 0.3
    pin g$side metal4 [expr {$e - $s * 2.0}] [expr {$y - 1.0}] $e [expr {$y + 1.0}]
}
# x nodes: a stack from each x track up to TopMetal2, and TopMetal2 to the side edges at one height
foreach {s net} {-1 xp 1 xn} {
    set e [expr {$s * $edge}]
    set y $track($net)
    set tw [expr {$twidth($net) / 2.0}]
    set a [expr {$s * 11.2}]
    set b [expr {$s * 14.8}]
    via 3 $a [expr {$y - $tw}] $b [expr {$y + $tw}]
    set lo [expr {$net eq "xp" ? 4.2 : 10.2}]
    set hi [expr {$lo + 4.0}]
    rect metal4 $a $lo $b $hi
    via 4 $a $lo $b $hi
    via 5 $a $lo $b $hi
    via 6 $a $lo $b $hi
    rect metal7 $a [expr {min($lo, 8.2)}] $b [expr {max($hi, 10.2)}]
    rect metal7 $a 8.2 $e 10.2
    pin $net metal7 [expr {$e - $s * 2.0}] 8.2 $e 10.2
}
# control inputs on the left edge
foreach net {trim1 trim0} {
    wire metal3 -$edge $track($net) [expr {$trimx(0,n) + 0.3}] $track($net) 0.3
    pin $net metal3 -$edge [expr {$track($net) - 0.15}] [expr {1.0 - $edge}] [expr {$track($net) + 0.15}]
}
foreach net {ibias en} {
    lappend bspan($net) [expr {0.2 - $edge}]
    pin $net metal4 -$edge [expr {$btrack($net) - 0.2}] [expr {1.0 - $edge}] [expr {$btrack($net) + 0.2}]
}
biastracks

# =======================================================================================
# wiring table
countcuts
# Each path names its hub net, the element by its other connections and the pin that the
# lumping step (layout/lump_wiring.py) moves behind the path's resistance. The lumping
# step reads the netlist as extracted, where Magic lists the generator, the tail and the
# trim switches with drain and source the other way round from the schematics (the MOS is
# symmetric), so those paths name the pin as extracted: the tail's vss end is its d, the
# generator's x end its s.
set table {
    emitter_p   xosc_tail  npn13g2[c=tp]                e
    emitter_n   xosc_tail  npn13g2[c=tn]                e
    base_p      tn         npn13g2[c=tp]                b
    base_n      tp         npn13g2[c=tn]                b
    collector_p tp         npn13g2[b=tn]                c
    collector_n tn         npn13g2[b=tp]                c
    drain_p     tp         sg13_lv_nmos[g=xcascode_gp]  d
    drain_n     tn         sg13_lv_nmos[g=xcascode_gn]  d
    trim0_top_p tp         cap_cmim[bot=xosc_a0p]       top
    trim0_top_n tn         cap_cmim[bot=xosc_a0n]       top
    trim1_top_p tp         cap_cmim[bot=xosc_a1p]       top
    trim1_top_n tn         cap_cmim[bot=xosc_a1n]       top
    trim0_bot_p xosc_a0p   cap_cmim[top=tp,bot=xosc_a0p] bot
    trim0_bot_n xosc_a0n   cap_cmim[top=tn,bot=xosc_a0n] bot
    trim1_bot_p xosc_a1p   cap_cmim[top=tp,bot=xosc_a1p] bot
    trim1_bot_n xosc_a1n   cap_cmim[top=tn,bot=xosc_a1n] bot
    tail_source vss        sg13_lv_nmos[g=vb_osc,s=xosc_tail] d
    xdrain_p    xp         sg13_lv_nmos[g=gp]           s
    xdrain_n    xn         sg13_lv_nmos[g=gn]           s
    xsource_p   xp         sg13_lv_nmos[g=xcascode_gp]  s
    xsource_n   xn         sg13_lv_nmos[g=xcascode_gn]  s
}
# budgets (ohms) and the DC current each path carries at the fast corner (mA)
array set budget {emitter 2.0 base 3.0 collector 3.0 drain 2.0 trim0_top 1.0 trim1_top 1.0
                  trim0_bot 3.0 trim1_bot 3.0 tail_source 2.0 xdrain 3.0 xsource 3.0}
array set dc {emitter 0.8 base 0.02 collector 0.81 drain 0.81 trim0_top 0 trim1_top 0
              trim0_bot 0 trim1_bot 0 tail_source 1.6 xdrain 0.81 xsource 0.81}
set f [open $out/tripler_core_wiring.txt w]
puts $f "# generated by layout/tripler_core.tcl from its own drawn cuts and squares; do not edit"
puts $f "# path net element pin ohms"
set report {}
foreach {name net element pin} $table {
    set r [ohms $path($name)]
    puts $f [format "%-12s %-10s %-36s %-4s %.3f" $name $net $element $pin $r]
    regsub {_[pn]$} $name {} kind
    set ok [expr {$r <= $budget($kind) ? "within" : "OVER"}]
    set cap [amps $path($name)]
    set margin [expr {$dc($kind) > 0 ? [format %.1f [expr {$cap / $dc($kind)}]] : "-"}]
    lappend report [format "%-12s %.3f ohm (budget %.1f, %s); LEF capacity %.1f mA for %.2f mA (x%s)" \
                        $name $r $budget($kind) $ok $cap $dc($kind) $margin]
}
close $f
# each term of a path, for the log
proc explain {item {depth 2}} {
    set kind [lindex $item 0]
    set pad [string repeat " " $depth]
    if {$kind in {s p}} {
        puts "$pad$kind [format %.3f [ohms $item]]"
        foreach i [lrange $item 1 end] { explain $i [expr {$depth + 2}] }
    } else {
        global cuts
        set extra [expr {$kind eq "v" ? "$cuts([lindex $item 1]) cuts" : ""}]
        puts "$pad[lrange $item 0 1] [format %.3f [ohms $item]] $extra"
    }
}
if {[info exists env(WIRING_EXPLAIN)]} {
    foreach name $env(WIRING_EXPLAIN) { puts $name; explain $path($name) }
}
puts "wiring paths:"
foreach line $report { puts "  $line" }

# every counted via array with its cut count, for a check against the GDS
set f [open $out/tripler_core_cuts.txt w]
puts $f "# generated by layout/tripler_core.tcl: id level x1 y1 x2 y2 cuts (um)"
foreach id [lsort -dictionary [array names viarec]] {
    puts $f "$id $viarec($id) $cuts($id)"
}
close $f

# the HBT cell's own floor: its emitter Via1 cuts, counted as Magic cuts them
puts "npn13G2 emitter Via1 cuts: $cuts([lindex $path(emitter_p) 1 1])"

# =======================================================================================
makeports
select top cell
set bbox [box size]
puts "tripler_core: [lindex $bbox 0] x [lindex $bbox 1] um"
cd $out
catch {cellname delete (UNNAMED)}
writeall force
gds write tripler_core.gds
quit -noprompt

# tripler_core layout: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc layout/tripler_core.tcl
# every coordinate is in um, with the symmetry axis of the differential core at x = 0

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
        if {$level > 1 || $low == 1} {
            rect metal$level [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        }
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
# vias in the lower part, so a Metal3 bar can gather each of them
proc mos {kind w l nf x y {flip 0}} {
    set cell [device $kind w $w l $l nf $nf m 1 conn_gates 1 topc 1 botc 0 \
                  viadrn -40 viasrc +40]
    place $cell $x $y [expr {$flip ? "h" : "0"}]
    set pitch [expr {$l + 0.38}]
    set sign [expr {$flip ? -1 : 1}]
    set mid [expr {$y - 0.095}]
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
                gate [expr {$y + $w / 2.0 + 0.125}] \
                top [expr {$y + $w / 2.0 + 0.375}] bottom [expr {$mid - $w / 2.0 - 0.18}] \
                left $left right $right]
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

# TopMetal1 strap from a MIM top plate to a TopVia1 landing, then down to Metal3
proc topplate {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        set ext [expr {$y2 > $y1 ? 0.82 : -0.82}]
        wire metal6 $x1 $y1 $x2 [expr {$y2 + $ext}] 1.64
    } else {
        set ext [expr {$x2 > $x1 ? 0.82 : -0.82}]
        wire metal6 $x1 $y1 [expr {$x2 + $ext}] $y2 1.64
    }
    rect metal5 [expr {$x2 - 0.6}] [expr {$y2 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect via5 [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    stack 3 5 $x2 $y2
}

# substrate tie
proc ptap {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# vertical Metal4 stub between two horizontal Metal3 pieces, which cover its vias;
# from a Metal5 plate instead, it starts on Via4
proc stub {x from to {start via3}} {
    set ext [expr {$to > $from ? 0.23 : -0.23}]
    rect $start [expr {$x - 0.13}] [expr {$from - 0.13}] [expr {$x + 0.13}] [expr {$from + 0.13}]
    rect via3 [expr {$x - 0.13}] [expr {$to - 0.13}] [expr {$x + 0.13}] [expr {$to + 0.13}]
    wire metal4 $x [expr {$from - $ext}] $x [expr {$to + $ext}] 0.26
}

# from the gate row of a MOS up to Metal3
proc gatevia {x ygate} {
    rect via2 [expr {$x - 0.15}] [expr {$ygate - 0.1}] [expr {$x + 0.15}] [expr {$ygate + 0.1}]
    rect metal3 [expr {$x - 0.3}] [expr {$ygate - 0.15}] [expr {$x + 0.3}] [expr {$ygate + 0.15}]
}

proc gatestub {x ygate to} {
    gatevia $x $ygate
    rect via3 [expr {$x - 0.13}] [expr {$ygate - 0.1}] [expr {$x + 0.13}] [expr {$ygate + 0.1}]
    rect via3 [expr {$x - 0.13}] [expr {$to - 0.13}] [expr {$x + 0.13}] [expr {$to + 0.13}]
    wire metal4 $x [expr {$ygate - 0.2}] $x [expr {$to + 0.23}] 0.26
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
proc pairrow {w l nf x y gap} {
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set inner [expr {($width + $gap) / 2.0}]
    set outer [expr {$inner + $width + $gap}]
    set rows {}
    lappend rows a [mos sg13_lv_nmos $w $l $nf [expr {$x - $outer}] $y 0]
    lappend rows b [mos sg13_lv_nmos $w $l $nf [expr {$x - $inner}] $y 1]
    lappend rows bm [mos sg13_lv_nmos $w $l $nf [expr {$x + $inner}] $y 0]
    lappend rows am [mos sg13_lv_nmos $w $l $nf [expr {$x + $outer}] $y 1]
    return $rows
}


set track(gp) 6.2; set track(gn) 7.0; set track(xp) 7.8; set track(xn) 8.6
set track(gcp) 15.0; set track(gcn) 15.8; set track(tp) 16.6; set track(tn) 17.4
set track(vb_osc) 35.4; set track(trim0) 36.2; set track(trim1) 37.0
set edge -33.0

# generator pair M3 and M4, two halves each, on a common centroid
set gen [pairrow 4 0.13 15 0 3.0 1.0]
set legs {}
foreach {name row} $gen {
    lappend legs {*}[lmap i {0 2 4 6} {lindex [dict get $row sources] $i}]
    set side [expr {$name in {a am} ? "p" : "n"}]
    foreach i {1 4 7} { stub [lindex [dict get $row drains] $i] [dict get $row drain] $track(x$side) }
    foreach i {1 5} { gatestub [lindex [dict get $row sources] $i] [dict get $row gate] $track(g$side) }
}
ptaprow -18 18 0 $legs 2.0
wire metal1 $edge 0 -18 0 0.4

# cascode pair M5 and M6
set cas [pairrow 4 0.13 5 0 11.8 1.0]
foreach {name row} $cas {
    set side [expr {$name in {a am} ? "p" : "n"}]
    foreach i {0 1} { stub [lindex [dict get $row sources] $i] [dict get $row source] $track(x$side) }
    foreach i {0 2} { stub [lindex [dict get $row drains] $i] [dict get $row drain] $track(t$side) }
    gatestub [lindex [dict get $row sources] 1] [dict get $row gate] $track(gc$side)
}

# oscillator tail M7 under the symmetry axis
set tail [mos sg13_lv_nmos 5 0.5 18 0 31.5]
foreach i {2 6} { gatestub [lindex [dict get $tail sources] $i] [dict get $tail gate] $track(vb_osc) }
set legs [dict get $tail sources]

foreach s {-1 1} {
    set side [expr {$s < 0 ? "p" : "n"}]
    set other [expr {$s < 0 ? "n" : "p"}]
    set flip [expr {$s > 0}]

    # cascode gate capacitor, crossed to the other drain, and its bias resistor from vdd
    mim 11.2 [expr {$s * 25}] 11.8
    stack 3 5 [expr {$s * 20}] $track(x$other)
    topplate [expr {$s * 25}] $track(gc$side) [expr {$s * 17.3}] $track(gc$side)
    lassign [rppd 0.5 2.06 [expr {$s * 20.6}] [expr {$track(gc$side) + 1.31}]] top bottom
    headvia [expr {$s * 20.6}] $bottom
    wire metal2 [expr {$s * 20.6}] $top [expr {$s * 22.2}] $top 0.5
    wire metal2 [expr {$s * 22.0}] [expr {$top - 0.25}] [expr {$s * 22.0}] 38.8 0.4

    # oscillator HBT: collector to its own tank node, base to the other
    set q [expr {$s * 4}]
    place npn13G2 $q 23.5 [expr {$flip ? "h" : "0"}]
    foreach {dx dy net} [list 0.5 1.14 t$side -0.5 -1.13 t$other] {
        set x [expr {$q + $s * $dx}]
        set y [expr {23.5 + $dy}]
        rect via1 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.12}] [expr {$x + 0.4}] [expr {$y + 0.12}]
        rect via2 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
        rect metal3 [expr {$x - 0.4}] [expr {$y - 0.12}] [expr {$x + 0.4}] [expr {$y + 0.12}]
        rect via3 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.1}]
        rect via3 [expr {$x - 0.13}] [expr {$track($net) - 0.13}] [expr {$x + 0.13}] [expr {$track($net) + 0.13}]
        wire metal4 $x [expr {$y + 0.2}] $x [expr {$track($net) - 0.23}] 0.26
    }
    stack 2 3 $q 23.5
    stub $q 23.5 [dict get $tail drain]

    # trim: switches beside the tail, capacitors beside the HBTs, holding resistors between them
    foreach {code fingers column cap res} {0 3 10.5 2.6 13.0 1 6 16.0 3.7 19.0} {
        set x [expr {$s * $column}]
        set switch [mos sg13_lv_nmos 2 0.13 $fingers $x 31.5 $flip]
        lappend legs {*}[dict get $switch sources]
        gatestub [lindex [dict get $switch sources] $code] [dict get $switch gate] $track(trim$code)
        mim $cap $x 24.0
        stub $x [expr {24.0 + $cap / 2.0 + 0.3}] [dict get $switch drain] via4
        topplate $x 24.0 $x 20.0
        stub $x 20.0 $track(t$side)
        set xr [expr {$s * $res}]
        lassign [rppd 0.5 19.2 $xr 23.7] top bottom
        headvia $xr $top
        wire metal3 $xr $top $xr [dict get $switch drain]
        wire metal3 $xr [dict get $switch drain] [dict get $switch [expr {$s < 0 ? "left" : "right"}]] [dict get $switch drain]
        ptap [expr {$xr + 0.9}] [expr {$bottom - 0.2}] [expr {$xr + 1.3}] [expr {$bottom + 0.2}]
        wire metal1 $xr $bottom [expr {$xr + 1.3}] $bottom
    }
}
ptaprow -11.8 11.8 28.2 $legs 30.9
ptap -18.0 28.0 -13.9 28.4
ptap 13.9 28.0 18.0 28.4
wire metal1 $edge 28.2 22.8 28.2 0.4

foreach net {gp gn xp xn gcp gcn tp tn} { wire metal3 -20.9 $track($net) 20.9 $track($net) 0.5 }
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
wire metal2 $edge -1.89 1.33 -1.89 0.37

# ports
foreach net {gp gn xp xn tp tn} { pin $net metal3 19.9 [expr {$track($net)-0.25}] 20.9 [expr {$track($net)+0.25}] }
pin vss metal1 $edge -0.2 [expr {$edge + 1}] 0.2
pin trim0 metal3 $edge [expr {$track(trim0)-0.25}] [expr {$edge + 1}] [expr {$track(trim0)+0.25}]
pin trim1 metal3 $edge [expr {$track(trim1)-0.25}] [expr {$edge + 1}] [expr {$track(trim1)+0.25}]
pin vdd metal2 $edge 38.4 [expr {$edge + 1}] 38.8
pin vb_osc metal3 $edge [expr {$track(vb_osc)-0.25}] [expr {$edge + 1}] [expr {$track(vb_osc)+0.25}]
pin vb_hg metal2 $edge -2.06 [expr {$edge + 1}] -1.72

# outputs
select top cell
set size [box size]
puts "tripler_core: [lindex $size 0] x [lindex $size 1] um"
cd $out
writeall force
gds write tripler_core.gds
quit -noprompt

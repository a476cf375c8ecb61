#!/usr/bin/env tclsh
# rules.tcl: measure two of the kit's rules on a drawn layout, from its Magic .mag files.
#   tclsh layout/rules.tcl TOP.mag [NETLIST]   (subcells are read from the same folder)
# With a netlist (or $SIGNOFF_NETLIST, as signoff runs it) the layout's MOS gates are counted against
# the netlist's transistors of the same cell: the figures are then those of the circuit simulated.
# Prints `name = value` figures and exits 1 if one misses the kit's bound, 2 if the layout cannot
# be read. The bounds are typed in from the kit's layout rules ("SG13G2 Layout Rules", the
# rule table that the kit's KLayout deck implements; rule names as there):
#   LU.b   20 um: largest distance from an N+ MOS diffusion to a substrate (pSD) tie; held here
#          also for P+ MOS diffusion to an N-well (nSD) tie
#   M1.e   0.22 um beside a Metal1 line wider than 0.3 um, parallel run over 1.0 um
#   Mn.e   0.24 um beside a Metal2..Metal5 line wider than 0.39 um, parallel run over 1.0 um
#   TM1.b  1.64 um between TopMetal1 lines (the deck has no wider-line rule for TopMetal1)
#   TM2.bR 5.0 um beside a TopMetal2 line wider than 5.0 um, parallel run over 50 um
# Figures: lu_nmos_um, lu_pmos_um (largest distance; an MOS diffusion with no tie at all prints
# 1000), and per metal layer <m>_wide_lines (lines over the width threshold) and <m>_wide_space_um
# (the least spacing beside them; 1000 where the layer has no such line, so the rule holds there).
#
# Geometry: the layout is flattened to rectangles, each metal's union cut into maximal horizontal
# strips. A "line" over the threshold is a strip whose width and height exceed it; its spacing is measured to every rectangle of another piece of the layer (pieces:
# rectangles joined by touching) that faces it over more than the run length (a notch within one
# piece is not measured). LU distances are taken from nine points
# of each diffusion rectangle (corners, edge middles, centre) to the nearest tie rectangle.

# Magic types that carry each layer (contacts and vias carry the metals on both sides)
set LAYERS {
    m1   {metal1 rmetal1 via1 polycont ndiffc pdiffc psubdiffcont nsubdiffcont ptapdiffcont ntapdiffcont}
    m2   {metal2 rmetal2 via1 via2}
    m3   {metal3 rmetal3 via2 via3}
    m4   {metal4 rmetal4 via3 via4}
    m5   {metal5 rmetal5 via4 via5}
    tm1  {metal6 rmetal6 via5 via6}
    tm2  {metal7 rmetal7 via6}
    nact {ndiff ndiffc nmos}
    pact {pdiff pdiffc pmos}
    ptie {psubdiff psubdiffcont ptapdiff ptapdiffcont}
    ntie {nsubdiff nsubdiffcont ntapdiff ntapdiffcont}
}
# layer, width threshold (um, exceeded), parallel run (um, exceeded), least spacing (um), rule
set WIDE {
    m1  0.30 1.0  0.22 M1.e
    m2  0.39 1.0  0.24 M2.e
    m3  0.39 1.0  0.24 M3.e
    m4  0.39 1.0  0.24 M4.e
    m5  0.39 1.0  0.24 M5.e
    tm1 0.0  0.0  1.64 TM1.b
    tm2 5.0  50.0 5.0  TM2.bR
}
set LU_B 20.0
set NONE 1000.0

proc fail_read {msg} { puts stderr "rules.tcl: $msg"; exit 2 }

# read one .mag file: its unit (um) and its rectangles and instances
proc read_mag {path} {
    if {![file readable $path]} { fail_read "cannot read $path" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    if {[lindex $lines 0] ne "magic"} { fail_read "$path is not a Magic layout" }
    set unit 0.01; set layer ""; set rects {}; set uses {}; set cur ""; set seen_end 0
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            magscale {
                if {[llength $w] != 3 || ![string is integer -strict [lindex $w 1]] ||
                    ![string is integer -strict [lindex $w 2]]} { fail_read "$path: bad magscale" }
                set unit [expr {0.01 * [lindex $w 1] / double([lindex $w 2])}]
            }
            << { set layer [lindex $w 1]; if {$layer eq "end"} { set seen_end 1 } }
            rect {
                if {[llength $w] != 5} { fail_read "$path: bad line '$line'" }
                foreach v [lrange $w 1 4] {
                    if {![string is integer -strict $v]} { fail_read "$path: bad line '$line'" }
                }
                lappend rects $layer [lrange $w 1 4]
            }
            use { set cur [lindex $w 1]; set layer "" }
            transform {
                if {[llength $w] != 7} { fail_read "$path: bad line '$line'" }
                lappend uses $cur [lrange $w 1 6]
            }
        }
    }
    if {!$seen_end} { fail_read "$path: no '<< end >>' (truncated?)" }
    return [list $unit $rects $uses]
}

# flatten: rectangles in um, by Magic type; t = {a b c d e f} maps (x, y) to (a x + b y + c, d x + e y + f)
proc flatten {dir cell t depth} {
    global FLAT MAGS
    if {$depth > 20} { fail_read "instances nested too deep at $cell" }
    if {![dict exists $MAGS $cell]} { dict set MAGS $cell [read_mag [file join $dir $cell.mag]] }
    lassign [dict get $MAGS $cell] u rects uses
    lassign $t a b c d e f
    foreach {type r} $rects {
        if {$type in {checkpaint labels properties}} continue
        lassign $r x1 y1 x2 y2
        set xa [expr {$a*$x1*$u + $b*$y1*$u + $c}]; set ya [expr {$d*$x1*$u + $e*$y1*$u + $f}]
        set xb [expr {$a*$x2*$u + $b*$y2*$u + $c}]; set yb [expr {$d*$x2*$u + $e*$y2*$u + $f}]
        lappend FLAT($type) [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] \
                                 [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
    }
    foreach {child ct} $uses {
        lassign $ct ca cb cc cd ce cf
        # child translation is in this cell's units; compose with the parent's transform
        set cc [expr {$cc * $u}]; set cf [expr {$cf * $u}]
        set nt [list [expr {$a*$ca + $b*$cd}] [expr {$a*$cb + $b*$ce}] [expr {$a*$cc + $b*$cf + $c}] \
                     [expr {$d*$ca + $e*$cd}] [expr {$d*$cb + $e*$ce}] [expr {$d*$cc + $e*$cf + $f}]]
        flatten $dir $child $nt [expr {$depth + 1}]
    }
}

proc layer_rects {name} {
    global LAYERS FLAT
    set l {}
    foreach type [dict get $LAYERS $name] {
        if {[info exists FLAT($type)]} { set l [concat $l $FLAT($type)] }
    }
    return $l
}

# distance from a point to a rectangle (0 inside)
proc pdist {x y r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}
# largest distance from the diffusion to its nearest tie (ties binned by 2 um columns of x)
proc lu_worst {acts ties} {
    global NONE
    if {![llength $acts]} { return 0.0 }
    if {![llength $ties]} { return $NONE }
    set bins [dict create]
    foreach t $ties {
        for {set i [expr {int(floor([lindex $t 0]/2.0))}]} {$i <= int(floor([lindex $t 2]/2.0))} {incr i} {
            dict lappend bins $i $t
        }
    }
    set keys [dict keys $bins]
    set imin [tcl::mathfunc::min {*}$keys]; set imax [tcl::mathfunc::max {*}$keys]
    set worst 0.0
    foreach r $acts {
        lassign $r x1 y1 x2 y2
        set xm [expr {($x1+$x2)/2}]; set ym [expr {($y1+$y2)/2}]
        foreach x [list $x1 $xm $x2] {
            foreach y [list $y1 $ym $y2] {
                set best $NONE
                set i0 [expr {int(floor($x/2.0))}]
                # search columns outward while they can still hold a nearer tie
                for {set k 0} {$i0 - $k >= $imin || $i0 + $k <= $imax} {incr k} {
                    if {($k - 1) * 2.0 > $best} break
                    foreach i [lsort -unique [list [expr {$i0 - $k}] [expr {$i0 + $k}]]] {
                        if {![dict exists $bins $i]} continue
                        foreach t [dict get $bins $i] { set best [expr {min($best, [pdist $x $y $t])}] }
                    }
                }
                set worst [expr {max($worst, $best)}]
            }
        }
    }
    return $worst
}
# connected pieces of a layer: touching or overlapping rectangles share a group (rectangles
# binned by 2 um squares, union-find)
proc groups {rects} {
    global PARENT
    array unset PARENT
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set PARENT($i) $i }
    set bins [dict create]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] x1 y1 x2 y2
        for {set bx [expr {int(floor($x1/2.0))}]} {$bx <= int(floor($x2/2.0))} {incr bx} {
            for {set by [expr {int(floor($y1/2.0))}]} {$by <= int(floor($y2/2.0))} {incr by} {
                dict lappend bins "$bx,$by" $i
            }
        }
    }
    dict for {k l} $bins {
        set m [llength $l]
        for {set a 0} {$a < $m} {incr a} {
            set i [lindex $l $a]
            lassign [lindex $rects $i] x1 y1 x2 y2
            for {set b [expr {$a + 1}]} {$b < $m} {incr b} {
                set j [lindex $l $b]
                lassign [lindex $rects $j] u1 v1 u2 v2
                if {$u1 <= $x2 && $u2 >= $x1 && $v1 <= $y2 && $v2 >= $y1} {
                    set PARENT([find $i]) [find $j]
                }
            }
        }
    }
    set g {}
    for {set i 0} {$i < $n} {incr i} { lappend g [find $i] }
    return $g
}
proc find {i} {
    global PARENT
    while {$PARENT($i) != $i} { set PARENT($i) $PARENT($PARENT($i)); set i $PARENT($i) }
    return $i
}
# the union of a layer's rectangles as maximal horizontal strips (a sweep over y): Magic stores a
# wire under a via as several types, so widths are taken on the union, not on the stored tiles
proc strips {rects} {
    set ys {}
    foreach r $rects { lappend ys [lindex $r 1] [lindex $r 3] }
    set ys [lsort -real -unique $ys]
    set rects [lsort -real -index 1 $rects]
    set n [llength $rects]; set next 0; set active {}; set open [dict create]; set out {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set ya [lindex $ys $k]; set yb [lindex $ys [expr {$k + 1}]]
        while {$next < $n && [lindex $rects $next 1] <= $ya} { lappend active [lindex $rects $next]; incr next }
        set keep {}; set iv {}
        foreach r $active {
            if {[lindex $r 3] > $ya} { lappend keep $r; lappend iv [list [lindex $r 0] [lindex $r 2]] }
        }
        set active $keep
        set merged {}
        foreach i [lsort -real -index 0 $iv] {
            if {[llength $merged] && [lindex $i 0] <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max([lindex $merged end 1], [lindex $i 1])}]
            } else { lappend merged $i }
        }
        # an interval open from the slab below with the same ends continues; others close
        set now [dict create]
        foreach i $merged {
            if {[dict exists $open $i]} { dict set now $i [dict get $open $i] } else { dict set now $i $ya }
        }
        dict for {i y0} $open {
            if {![dict exists $now $i]} { lappend out [list [lindex $i 0] $y0 [lindex $i 1] $ya] }
        }
        set open $now
    }
    dict for {i y0} $open { lappend out [list [lindex $i 0] $y0 [lindex $i 1] [lindex $ys end]] }
    return $out
}
# least spacing beside rectangles wider than wmin, to other pieces facing them over more than run
proc wide_space {rects wmin run} {
    global NONE
    set n 0; set least $NONE
    set rects [strips $rects]
    set g [groups $rects]
    set i 0
    foreach w $rects {
        lassign $w x1 y1 x2 y2
        set gw [lindex $g $i]; incr i
        if {min($x2-$x1, $y2-$y1) <= $wmin + 1e-9} continue
        incr n
        set j 0
        foreach o $rects {
            if {[lindex $g $j] == $gw} { incr j; continue }
            incr j
            lassign $o u1 v1 u2 v2
            set px [expr {min($x2,$u2) - max($x1,$u1)}]
            set py [expr {min($y2,$v2) - max($y1,$v1)}]
            if {$px > $run} { set least [expr {min($least, max($v1 - $y2, $y1 - $v2))}] }
            if {$py > $run} { set least [expr {min($least, max($u1 - $x2, $x1 - $u2))}] }
        }
    }
    return [list $n $least]
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh layout/rules.tcl TOP.mag \[NETLIST\]"; exit 2
}
set top [lindex $argv 0]
set MAGS [dict create]
flatten [file dirname $top] [file rootname [file tail $top]] {1 0 0 0 1 0} 0
set nact [layer_rects nact]; set pact [layer_rects pact]
if {![llength $nact] && ![llength $pact]} { fail_read "$top holds no MOS diffusion" }

set bad 0
# the layout measured is the circuit simulated: its MOS gates (one rectangle a finger in the
# generated devices) against the transistors of the extracted netlist ($SIGNOFF_NETLIST under
# signoff, or a second argument)
set netlist [expr {[llength $argv] > 1 ? [lindex $argv 1] : ([info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : "")}]
if {$netlist ne ""} {
    if {![file readable $netlist]} { fail_read "cannot read $netlist" }
    set f [open $netlist]; set text [read $f]; close $f
    set cell [file rootname [file tail $top]]
    set i [string first "\n.subckt $cell " "\n$text"]
    set j [expr {$i < 0 ? -1 : [string first "\n.ends" "\n$text" $i]}]
    if {$j < 0} { fail_read "$netlist holds no subcircuit $cell" }
    set body [string range "\n$text" $i $j]
    set nnet [regexp -all -line {^[XxMm]\S*\s.*\ysg13_lv_[np]mos\y} $body]
    set nlay 0
    foreach type {nmos pmos} { if {[info exists FLAT($type)]} { incr nlay [llength $FLAT($type)] } }
    puts "mos_layout = $nlay"
    puts "mos_netlist = $nnet"
    if {$nlay != $nnet} { puts "rules: the layout holds $nlay MOS gates, the netlist $nnet transistors"; set bad 1 }
}
foreach {name acts ties} [list lu_nmos_um $nact [layer_rects ptie] lu_pmos_um $pact [layer_rects ntie]] {
    set v [lu_worst $acts $ties]
    puts [format "%s = %.3f" $name $v]
    if {$v > $LU_B} { puts "rules: $name misses LU.b ($LU_B um)"; set bad 1 }
}
foreach {m wmin run bound rule} $WIDE {
    lassign [wide_space [layer_rects $m] $wmin $run] n s
    puts [format "%s_wide_lines = %d" $m $n]
    puts [format "%s_wide_space_um = %.3f" $m $s]
    if {$s < $bound - 1e-6} { puts "rules: $m misses $rule ($bound um)"; set bad 1 }
}
exit $bad

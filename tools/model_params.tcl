# model_params.tcl: the sram16x16 model's parameter table of one corner, from block simulations.
#
#   tclsh tools/model_params.tcl [-out FILE.svh] [-dir DIR]
#
# Run inside a `signoff` command bench (tools/model_bench.tcl sources it), which sets
# SIGNOFF_CORNER, SIGNOFF_HEADER (models, options, temperature, vdd of the corner), SIGNOFF_NETLIST
# (the cells; with the extracted array) and SIGNOFF_DIR. For each supply point of the table, at 0
# and at 85 C, it runs benches/model_read.sp (the macro with its array reduced to rows 14 and 15,
# each line's extracted wire capacitance read from the netlist's array) and times the read terms
# from its waveforms; then benches/model_leak.sp (the array's retention leakage, DC) and
# benches/model_periph.sp (the periphery's, DC, on the top's own cells) over supply and temperature. It
# writes model/params-style SystemVerilog (function p_<corner>) and prints `name = value` lines.
# Any simulation that fails, a waveform that is missing, garbled or cut short, or a figure that is
# not found stops it with an error (exit 1). A read that goes wrong on a whole waveform (an edge of
# the read path or a Q that does not move within its cycle, the path's edges out of order, a Q on
# the wrong side of VDD/2 at the cycle's end) is the circuit's failure, not the script's: it is
# thrown with the error code {MODEL WRONG_READ}, and tools/model_bench.tcl prints it as a failing
# figure.
#
# The measurement procedures are tested by tests/test_model_params.tcl.

package require md5

namespace eval model {
    # this file, read into the key of the block runs' results (model::cache_key)
    variable SELF [file normalize [info script]]
    # the table's points: the read terms at VDD = VDDA, the leakage over supply and temperature
    variable VPOINTS {0.9 1.0 1.1 1.2 1.32}
    # the read terms' temperature points (C): the operating range's ends
    variable TPOINTS {0 85}
    variable LVPOINTS {0.7 0.8 0.9 1.0 1.1 1.2 1.32}
    # the leak bench's sweep: supply 0.7 to 1.32 V by 0.02 V (inner), temperature 0 to 85 C in thirds (outer)
    variable LTPOINTS {0 28.33 56.67 85}
    variable LSWEEP {0.7 1.32 0.02}
    # the periphery bench's sweep: the same from 0.66 V (at each temperature the sweep's first point
    # is solved afresh and came out off its neighbours, 372 against 3.4 nA with the hold resistors at
    # 100 and 10 kOhm, tt 0 C; the points after it agree to 4 digits: two lead-in points, not read)
    variable PSWEEP {0.66 1.32 0.02}
    # quantity numbers of the table (model/sram16x16.sv, P_*)
    variable Q
    array set Q {vdd 0 t_reg 1 t_dec 2 t_bl 3 t_sq_rise 4 t_sq_fall 5 e_read 6 lv 7 lt 8 i_bit 9 i_macro 10 rt 11 i_periph 12}
    # the rows the read bench times: read 2 (row 14, every Q rises) and read 3 (row 15, every Q falls)
    variable READS {{2 rwl14 rise} {3 rwl15 fall}}
    variable NBITS 16
}

# ---- waveform files -----------------------------------------------------------------------

# Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict name -> list, names
# in lower case. A missing file, a header without time, a row of the wrong width, a field that is
# not a number, or fewer than two rows is an error.
proc model::read_wrdata {path {scale time}} {
    if {![file isfile $path]} { error "no waveform file $path" }
    set f [open $path r]
    set header [gets $f]
    set names [string tolower [regexp -all -inline {\S+} $header]]
    if {[llength $names] == 0 || [lindex $names 0] ne $scale} {
        close $f
        error "$path: first line is not a wrdata header with $scale"
    }
    set n [llength $names]
    foreach name $names { set col($name) {} }
    set lineno 1
    while {[gets $f line] >= 0} {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != $n} {
            close $f
            error "$path:$lineno: [llength $fields] fields, the header has $n"
        }
        foreach name $names v $fields {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                close $f
                error "$path:$lineno: '$v' is not a number"
            }
            lappend col($name) $v
        }
    }
    close $f
    if {[llength $col($scale)] < 2} { error "$path: fewer than two samples" }
    set cols [dict create]
    foreach name $names { dict set cols $name $col($name) }
    return $cols
}

proc model::column {cols name} {
    set key [string tolower $name]
    if {![dict exists $cols $key]} { error "no column $name" }
    return [dict get $cols $key]
}

# First time after `after` (and not past `before`, if given) at which y crosses level in the
# direction dir (rise or fall), linearly interpolated; "" if it does not.
proc model::crossing {t y level dir after {before ""}} {
    if {$dir ni {rise fall}} { error "crossing direction '$dir' is neither rise nor fall" }
    set n [llength $t]
    for {set k 1} {$k < $n} {incr k} {
        set tk [lindex $t $k]
        if {$tk <= $after} { continue }
        set tp [lindex $t [expr {$k - 1}]]
        if {$before ne "" && $tp > $before} { break }
        set a [lindex $y [expr {$k - 1}]]
        set b [lindex $y $k]
        if {($dir eq "rise" && $a < $level && $level <= $b) || ($dir eq "fall" && $a > $level && $level >= $b)} {
            set tc [expr {$tp + ($tk - $tp) * ($level - $a) / double($b - $a)}]
            if {$tc <= $after} { continue }
            if {$before ne "" && $tc > $before} { return "" }
            return $tc
        }
    }
    return ""
}

# Integral of y over [t0, t1], trapezoids on the samples (both ends interpolated); the interval
# must lie inside the run.
proc model::integral {t y t0 t1} {
    if {$t1 <= $t0} { error "integral over an empty interval $t0 .. $t1" }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} { error "integral over $t0 .. $t1 leaves the run" }
    set sum 0.0
    set n [llength $t]
    for {set k 1} {$k < $n} {incr k} {
        set ta [lindex $t [expr {$k - 1}]]
        set tb [lindex $t $k]
        if {$tb <= $t0 || $ta >= $t1} { continue }
        set ya [lindex $y [expr {$k - 1}]]
        set yb [lindex $y $k]
        if {$tb == $ta} { continue }
        set lo [expr {max($ta, $t0)}]
        set hi [expr {min($tb, $t1)}]
        set ylo [expr {$ya + ($yb - $ya) * ($lo - $ta) / ($tb - $ta)}]
        set yhi [expr {$ya + ($yb - $ya) * ($hi - $ta) / ($tb - $ta)}]
        set sum [expr {$sum + 0.5 * ($ylo + $yhi) * ($hi - $lo)}]
    }
    return $sum
}

# Linear interpolation of y at time tx (inside the run).
proc model::value_at {t y tx} {
    set n [llength $t]
    if {$tx < [lindex $t 0] || $tx > [lindex $t end]} { error "time $tx s is outside the run" }
    for {set k 1} {$k < $n} {incr k} {
        set tb [lindex $t $k]
        if {$tb < $tx} { continue }
        set ta [lindex $t [expr {$k - 1}]]
        set ya [lindex $y [expr {$k - 1}]]
        set yb [lindex $y $k]
        if {$tb == $ta} { return $yb }
        return [expr {$ya + ($yb - $ya) * ($tx - $ta) / double($tb - $ta)}]
    }
    return [lindex $y end]
}

# ---- the read terms from the read bench's waveforms -------------------------------------------

# A read that went wrong: the circuit's failure on a whole waveform, told apart from a missing or
# garbled input (a plain error) by its error code.
proc model::wrong_read {msg} {
    return -code error -errorcode {MODEL WRONG_READ} $msg
}

proc model::is_wrong_read {opts} {
    return [expr {[dict exists $opts -errorcode] && [lrange [dict get $opts -errorcode] 0 1] eq {MODEL WRONG_READ}}]
}

# One read: CLK rise of cycle n (near t0 + n tcyc), the read register, the row's RWL, SAE, and
# every Q crossing VDD/2 in the read's direction within the cycle. Returns a dict of times (s):
# clk rd rwl sae q (the last Q) qbit (its number), and each term (s).
# Errors: a missing column, a bad time base, no CLK rise where the schedule puts it, or a run that
# ends before the read's cycle does are the input's (plain errors); on a whole waveform, an edge of
# the read path or a Q that does not move within the cycle, edges out of order, or a Q that ends
# the cycle on the wrong side of VDD/2 (a wrong bit) are a read gone wrong (model::wrong_read).
proc model::one_read {cols n rwl dir} {
    variable NBITS
    set t [column $cols time]
    set vdd [lindex [column $cols v(vdd)] end]
    set t0 [expr {[lindex [column $cols v(t0_ns)] 0] * 1e-9}]
    set tcyc [expr {[lindex [column $cols v(tcyc_ns)] 0] * 1e-9}]
    if {!($t0 > 0 && $tcyc > 0 && $vdd > 0)} { error "bad time base: t0 $t0 s, tcyc $tcyc s, vdd $vdd V" }
    set h [expr {$vdd / 2.0}]
    set guess [expr {$t0 + $n * $tcyc}]
    set tclk [crossing $t [column $cols v(clk)] $h rise [expr {$guess - 1e-9}] [expr {$guess + 1e-9}]]
    if {$tclk eq ""} { error "no CLK rise near [format %.4g $guess] s (read $n)" }
    set end [expr {$tclk + $tcyc}]
    if {[lindex $t end] < $end} {
        error "the run ends at [format %.4g [lindex $t end]] s, before read $n's cycle does ([format %.4g $end] s)"
    }
    # every column first: a missing one is the input's error, whatever the read did
    set ys [dict create]
    foreach name [list v(xdut.xctrl.rd) v(xdut.$rwl) v(xdut.sae)] { dict set ys $name [column $cols $name] }
    for {set i 0} {$i < $NBITS} {incr i} { dict set ys v(q$i) [column $cols v(q$i)] }
    set idd [column $cols i(vdd)]
    set idda [column $cols i(vdda)]
    set r [dict create clk $tclk]
    foreach {key name} [list rd v(xdut.xctrl.rd) rwl v(xdut.$rwl) sae v(xdut.sae)] {
        set tx [crossing $t [dict get $ys $name] $h rise $tclk $end]
        if {$tx eq ""} { wrong_read "$name does not rise after the CLK rise at [format %.4g $tclk] s (read $n)" }
        dict set r $key $tx
    }
    set worst ""
    for {set i 0} {$i < $NBITS} {incr i} {
        set y [dict get $ys v(q$i)]
        set tq [crossing $t $y $h $dir $tclk $end]
        if {$tq eq ""} { wrong_read "Q$i does not $dir after the CLK rise at [format %.4g $tclk] s (read $n)" }
        # the bit read: Q at the end of the cycle, on the read's side of VDD/2
        set qend [value_at $t $y $end]
        if {($dir eq "rise" && !($qend > $h)) || ($dir eq "fall" && !($qend < $h))} {
            wrong_read [format "Q%d ends the cycle of read %d at %.3f V, the wrong side of VDD/2 (it should %s; the CLK rise at %.4g s)" $i $n $qend $dir $tclk]
        }
        if {$worst eq "" || $tq > $worst} {
            set worst $tq
            dict set r qbit $i
        }
    }
    dict set r q $worst
    foreach {term a b} {t_reg clk rd t_dec rd rwl t_bl rwl sae t_sq sae q t_access clk q} {
        set d [expr {[dict get $r $b] - [dict get $r $a]}]
        if {$d <= 0} { wrong_read "read $n: $b comes before $a ([format %.4g $d] s)" }
        dict set r $term $d
    }
    # energy of the read cycle from the macro's supply pins (VDD, VDDA), CLK rise to CLK rise
    set p {}
    foreach a $idd b $idda { lappend p [expr {-($a + $b) * $vdd}] }
    dict set r e_read [integral $t $p $tclk $end]
    return $r
}

# The read terms of the table: t_reg, t_dec, t_bl the larger of the two reads, t_sq of the rising
# read and of the falling read, e_read their mean; and each read's own access for the record.
proc model::read_terms {cols} {
    variable READS
    set out [dict create]
    foreach spec $READS {
        lassign $spec n rwl dir
        set r [one_read $cols $n $rwl $dir]
        foreach term {t_reg t_dec t_bl} {
            if {![dict exists $out $term] || [dict get $r $term] > [dict get $out $term]} { dict set out $term [dict get $r $term] }
        }
        dict set out t_sq_$dir [dict get $r t_sq]
        dict set out t_access_$dir [dict get $r t_access]
        dict set out qbit_$dir [dict get $r qbit]
        dict lappend out e_reads [dict get $r e_read]
    }
    set es [dict get $out e_reads]
    dict set out e_read [expr {([lindex $es 0] + [lindex $es 1]) / 2.0}]
    dict unset out e_reads
    return $out
}

# ---- printed figures -----------------------------------------------------------------------

# Every `name = number` line of a log as a dict; a named figure whose value is not a number is an
# error (a garbled print is never read as missing).
proc model::figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "figure $name = '$value' is not a number"
            }
            dict set out $name $value
        }
    }
    return $out
}

# the name of a supply point in a folder: 0.9 -> v0p9
proc model::pname {v} { return [string map {. p} $v] }

# A DC sweep over the table's temperatures: {v0 dv nv sweep} for a sweep {v0 v1 dv} of WHAT, whose
# v-sweep column must hold nv supplies at each temperature of LTPOINTS, in order; else an error.
proc model::sweep_points {cols def what} {
    variable LTPOINTS
    lassign $def v0 v1 dv
    set nv [expr {int(round(($v1 - $v0) / $dv)) + 1}]
    set sweep [column $cols v-sweep]
    if {[llength $sweep] != $nv * [llength $LTPOINTS]} {
        error "$what: [llength $sweep] points, want $nv supplies x [llength $LTPOINTS] temperatures"
    }
    return [list $v0 $dv $nv $sweep]
}

# The index in such a sweep of supply v at the kt-th temperature; the point must sit at v.
proc model::sweep_at {v0 dv nv sweep kt v what} {
    set k [expr {$kt * $nv + int(round(($v - $v0) / $dv))}]
    set s [lindex $sweep $k]
    if {abs($s - $v) > 1e-6} { error "$what: point $k is at $s V, want $v V" }
    return $k
}

# The leakage table from the leak bench's sweep (leak.txt): at every supply and temperature point,
# {i_bit i_vdda}: i_bit (pA) the worst of the three stored patterns' (I(VDDA) + I(write drivers)) / 256
# (as benches/retention.sp counts a bit) and i_vdda (nA) the worst pattern's VDDA current alone (cells,
# replica column, precharge: the macro's VDDA pin; the write drivers are on VDD, counted with the
# periphery, model::macro_table). The sweep must have every point in its order, and the array must be
# in its retention bias at each (gates at their rails, every array source lifted but under half the supply).
proc model::leak_table {cols} {
    variable LVPOINTS
    variable LTPOINTS
    variable LSWEEP
    lassign [sweep_points $cols $LSWEEP "leak sweep"] v0 dv nv sweep
    set c [dict create]
    foreach name {i(va0) i(vw0) i(va1) i(vw1) i(vac) i(vwc) v(xa0.vssa) v(xa1.vssa) v(xac.vssa) v(hi) v(lo)} {
        dict set c $name [column $cols $name]
    }
    set out [dict create]
    set kt 0
    foreach tc $LTPOINTS {
        foreach v $LVPOINTS {
            set k [sweep_at $v0 $dv $nv $sweep $kt $v "leak sweep"]
            set worst ""
            set worsta ""
            foreach {a w} {i(va0) i(vw0) i(va1) i(vw1) i(vac) i(vwc)} {
                set ia [lindex [dict get $c $a] $k]
                set i [expr {$ia + [lindex [dict get $c $w] $k]}]
                if {$worst eq "" || $i > $worst} { set worst $i }
                if {$worsta eq "" || $ia > $worsta} { set worsta $ia }
            }
            set ib [expr {$worst / 256.0 * 1e12}]
            set im [expr {$worsta * 1e9}]
            if {!($ib > 0 && $im > 0)} { error "leak sweep: leakage not positive at $v V, $tc C ($ib pA a bit, $im nA on VDDA)" }
            set held [expr {[lindex [dict get $c v(hi)] $k] > 0.9 * $v && [lindex [dict get $c v(lo)] $k] < 0.1 * $v}]
            foreach node {v(xa0.vssa) v(xa1.vssa) v(xac.vssa)} {
                set vs [lindex [dict get $c $node] $k]
                if {!($vs > 0.0 && $vs < 0.5 * $v)} { set held 0 }
            }
            if {!$held} { error "leak sweep: the array is not in its retention bias at $v V, $tc C" }
            dict set out $v,$tc [list $ib $im]
        }
        incr kt
    }
    return $out
}

# The periphery's held latches in a netlist text: the node of each input-register slave (subckt
# dff, node s) and each output latch (subckt outlatch, node qi) under the top's instance xdut, as
# hierarchical ngspice names in the netlist's order (xdut.xreg.xa0.s, xdut.xol0.qi, ...). A cell
# without its node, or a top without either cell, is an error (the bench could not set their states).
proc model::held_latches {text} {
    # each .subckt's lines (continuations joined, comments dropped), by its name in lower case
    set subs [dict create]
    set cur ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [regsub {\$.*$} $line ""]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cur [string tolower $name]
            dict set subs $cur [list $line]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cur ""
        } elseif {$cur ne "" && ![regexp {^\s*\*} $line]} {
            dict lappend subs $cur $line
        }
    }
    foreach {cell node} {dff s outlatch qi} {
        if {![dict exists $subs $cell]} { error "the netlist has no .subckt $cell" }
        if {![regexp -nocase "\\s$node\\s" " [join [dict get $subs $cell] { }] "]} { error "the $cell cell has no node $node" }
    }
    set out {}
    set walk [list [list sram16x16 xdut]]
    while {[llength $walk]} {
        set walk [lassign $walk item]
        lassign $item sub path
        if {![dict exists $subs $sub]} { continue }
        foreach line [lrange [dict get $subs $sub] 1 end] {
            if {![regexp -nocase {^\s*(x\S+)\s} $line -> inst]} { continue }
            set words [regexp -all -inline {\S+} $line]
            set cell ""
            foreach w [lrange $words 1 end] { if {![string match *=* $w]} { set cell [string tolower $w] } }
            set ipath "$path.[string tolower $inst]"
            switch -- $cell {
                dff { lappend out "$ipath.s" }
                outlatch { lappend out "$ipath.qi" }
                default { lappend walk [list $cell $ipath] }
            }
        }
    }
    set kinds [lsort -unique [lmap n $out { file extension $n }]]
    if {$kinds ne {.qi .s}} { error "the top has no input-register slave or no output latch (found: [join $out { }])" }
    return $out
}

# The periphery's sweep (periph.txt of benches/model_periph.sp) at every supply and temperature
# point of the leakage table: i_periph (nA), the VDD pin's current. At each point the macro must be
# in its retention state (RET_N low, SAE low) and every held latch node (model::held_latches) at a
# rail (under 0.1 or over 0.9 of the supply) and on the side its .nodeset put it (states, a list of
# 0 and 1); a latch at its balance point or flipped is an error, as is a missing point.
proc model::periph_table {cols latches states} {
    variable LVPOINTS
    variable LTPOINTS
    variable PSWEEP
    lassign [sweep_points $cols $PSWEEP "periphery sweep"] v0 dv nv sweep
    set ipd [column $cols i(vpd)]
    set retn [column $cols v(xdut.ret_n)]
    set sae [column $cols v(xdut.sae)]
    set lc {}
    foreach n $latches { lappend lc [column $cols v($n)] }
    # the state at every point of the sweep (a latch that left its state between the table's points
    # would not come back to it on its own)
    set k 0
    foreach tc $LTPOINTS {
        for {set kv 0} {$kv < $nv} {incr kv} {
            set v [lindex $sweep $k]
            if {!([lindex $retn $k] < 0.1 * $v && [lindex $sae $k] < 0.1 * $v)} {
                error [format "periphery sweep: the macro is not in retention at %.2f V, %s C (RET_N %.3g V, SAE %.3g V)" $v $tc [lindex $retn $k] [lindex $sae $k]]
            }
            foreach n $latches col $lc st $states {
                set x [expr {[lindex $col $k] / $v}]
                if {!(($st && $x > 0.9) || (!$st && $x < 0.1))} {
                    error [format "periphery sweep: latch %s at %.3f of the supply at %.2f V, %s C (set to %d)" $n $x $v $tc $st]
                }
            }
            incr k
        }
    }
    set out [dict create]
    set kt 0
    foreach tc $LTPOINTS {
        foreach v $LVPOINTS {
            set k [sweep_at $v0 $dv $nv $sweep $kt $v "periphery sweep"]
            set i [expr {[lindex $ipd $k] * 1e9}]
            if {!($i > 0)} { error "periphery sweep: VDD current not positive at $v V, $tc C ($i nA)" }
            dict set out $v,$tc $i
        }
        incr kt
    }
    return $out
}

# The periphery bench's deck at the corner: benches/model_periph.sp with each held latch of the top
# (model::held_latches on the cells and the top the deck includes) given a state, alternating 0 and 1
# along the list (the first 0), and named in its wrdata line (@LATCHES@). A state is set by a
# 10 kOhm resistor from the latch node to the rail it holds (the macro's own VDD net, or ground),
# not by .nodeset: ngspice's first Newton solve of the whole macro fails, and the gmin and source
# stepping after it drop the nodesets and landed every output latch at its balance point (0.34 V at
# 0.7 V, tt 0 C: 846 nA on VDD; the deck at tt run by hand, 2026-12-25). At the held state the node
# sits at its rail, so the resistor carries only the node's offset from it, and that current comes
# from the same VDD pin and ends in the same ground as the leakage it replaces (10 and 100 kOhm gave
# the same pin current to 4 digits at every point but the sweep's first, tt, 2026-12-25); the balance
# point is no solution with it (at 1 MOhm it still was: every latch went there at 28, 57 and 85 C,
# 10 to 200 uA).
# Returns {deck latches states}.
proc model::periph_deck {header_text cells_path cells_text} {
    set f [open cells/sram16x16.sp r]
    set top [read $f]
    close $f
    set latches [held_latches "$cells_text\n$top"]
    set states {}
    set extra {}
    set k 0
    lassign $::model::PSWEEP v0
    foreach n $latches {
        set st [expr {$k % 2}]
        lappend states $st
        lappend extra "RHOLD$k $n [expr {$st ? {vdd} : {0}}] 10k"
        incr k
    }
    set text [compose benches/model_periph.sp $header_text $cells_path $v0 $extra]
    if {[string first @LATCHES@ $text] < 0} { error "benches/model_periph.sp has no @LATCHES@ in its wrdata line" }
    set text [string map [list @LATCHES@ [join [lmap n $latches { string cat v( $n ) }] { }]] $text]
    return [list $text $latches $states]
}

# The whole macro's retention current (nA) at each leakage point: the array side's VDDA pin (the leak
# table's i_vdda, worst pattern) and the periphery's VDD pin. Returns a dict point -> {i_bit i_macro i_periph}.
proc model::macro_table {leak periph} {
    set out [dict create]
    dict for {p li} $leak {
        lassign $li ib ia
        if {![dict exists $periph $p]} { error "no periphery figure at $p" }
        set ip [dict get $periph $p]
        dict set out $p [list $ib [expr {$ia + $ip}] $ip]
    }
    return $out
}

# ---- the extracted array's line loads -------------------------------------------------------

# The `.subckt array ... .ends` block of a netlist text and the text without it.
proc model::split_array {text} {
    if {![regexp -nocase -indices {(?:^|\n)\.subckt\s+array\s} $text m]} { error "the netlist has no .subckt array" }
    set start [lindex $m 0]
    if {[string index $text $start] eq "\n"} { incr start }
    if {![regexp -nocase -indices -start $start {\n\.ends(\s+array)?[^\n]*} $text e]} { error "the netlist's .subckt array has no .ends" }
    set stop [lindex $e 1]
    return [list [string range $text $start $stop] [string cat [string range $text 0 [expr {$start - 1}]] [string range $text [expr {$stop + 1}] end]]]
}

# Each named net's wire capacitance (F): the sum of every capacitor of the array with a terminal
# on it (a capacitance-only extraction: the net is one node). A net with no capacitor, or a value
# that is not a number, is an error. Values may carry SPICE suffixes (f, p, n, u, m).
proc model::line_caps {array_text nets} {
    set want [dict create]
    foreach n $nets { dict set want [string tolower $n] 0.0 }
    set found [dict create]
    foreach line [split $array_text \n] {
        if {![regexp -nocase {^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name a b v]} { continue }
        set val [spice_number $v]
        foreach node [list [string tolower $a] [string tolower $b]] {
            if {[dict exists $want $node]} {
                dict set want $node [expr {[dict get $want $node] + $val}]
                dict set found $node 1
            }
        }
    }
    set out [dict create]
    foreach n $nets {
        set k [string tolower $n]
        if {![dict exists $found $k]} { error "the array has no capacitor on $n" }
        dict set out $n [dict get $want $k]
    }
    return $out
}

proc model::spice_number {s} {
    set s [string tolower $s]
    if {[string is double -strict $s]} { return [expr {double($s)}] }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|f|p|n|u|m|k|g|t)[a-z]*$} $s -> num suf]} {
        set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $suf]
        if {[string is double -strict $num]} { return [expr {$num * $scale}] }
    }
    error "'$s' is not a SPICE number"
}

# ---- decks and runs ------------------------------------------------------------------------

# A runnable deck: the bench's title line, the corner's header with vdd set to the point (and its
# .temp to temp, if given), the cells, then the bench's lines (its .include paths made absolute from
# the project root, an .include of cells/array.sp dropped: the netlist has the array), `extra`
# lines before .end.
proc model::compose {deck_path header_text netlist_path vdd {extra {}} {temp ""}} {
    set f [open $deck_path r]
    set lines [split [read $f] \n]
    close $f
    set root [pwd]
    if {![regsub -line {^\.param\s+vdd\s*=.*$} $header_text ".param vdd=$vdd" header]} {
        error "the header has no .param vdd line"
    }
    if {$temp ne "" && ![regsub -line {^\.temp\s.*$} $header ".temp $temp" header]} {
        error "the header has no .temp line"
    }
    set out [list [lindex $lines 0] $header ".include $netlist_path"]
    set ended 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> inc]} {
            if {$inc eq "cells/array.sp"} { continue }
            if {[file pathtype $inc] ne "absolute"} { set inc [file join $root $inc] }
            lappend out ".include $inc"
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            foreach x $extra { lappend out $x }
            set ended 1
        }
        lappend out $line
    }
    if {!$ended} { error "$deck_path has no .end line" }
    return [join $out \n]
}

# How many block runs model::run_decks keeps going at once: MODEL_JOBS (a whole number from 1),
# 1 when it is not set. One ngspice thread a run; the Makefile sets it where cores are free.
proc model::jobs {} {
    if {![info exists ::env(MODEL_JOBS)]} { return 1 }
    set n $::env(MODEL_JOBS)
    if {![string is integer -strict $n] || $n < 1} { error "MODEL_JOBS must be a whole number from 1, not '$n'" }
    return $n
}

# Runs the decks of RUNS, a list of {key dir text}, at most JOBS at once, and returns a dict
# key -> {code result}: code 0 with the log, or 1 with the error of that run. A pool: the next
# run starts as soon as any run ends, so one long run (a whole-macro access) holds one place
# and the short block runs go on beside it. Every run started is waited for, whatever the
# others did.
proc model::run_decks {runs jobs} {
    variable ended
    # the keys in the order of RUNS, whatever order the runs end in
    set out [dict create]
    foreach r $runs { dict set out [lindex $r 0] {} }
    set ended {}
    set running 0
    set queue $runs
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue r]
            lassign $r key dir text
            if {[catch {spawn_deck $key $dir $text} err]} {
                dict set out $key [list 1 $err]
            } else {
                incr running
            }
        }
        if {!$running} { break }
        while {![llength $ended]} { vwait ::model::ended }
        foreach {key dir ch logf copied copy_err} $ended {
            set code [catch {reap_deck $dir $ch $logf $copy_err} res]
            dict set out $key [list $code $res]
            incr running -1
        }
        set ended {}
    }
    return $out
}

# ngspice on DIR/run.sp (TEXT), started in DIR and left running, for model::run_decks: its output
# (stderr with stdout) is copied to DIR/run.log in the background; at its end,
# {key dir channel log-channel bytes error} is added to model::ended. ngspice's input is empty.
proc model::spawn_deck {key dir text} {
    file mkdir $dir
    set f [open [file join $dir run.sp] w]
    puts $f $text
    close $f
    set logf [open [file join $dir run.log] w]
    set cwd [pwd]
    cd $dir
    set code [catch {open "|ngspice -b run.sp 2>@1" r+} ch opts]
    cd $cwd
    if {$code} { close $logf; return -options $opts $ch }
    close $ch write
    fconfigure $ch -translation binary
    fconfigure $logf -translation binary
    fcopy $ch $logf -command [list model::deck_ended $key $dir $ch $logf]
    return $ch
}

proc model::deck_ended {key dir ch logf copied {err {}}} {
    variable ended
    lappend ended $key $dir $ch $logf $copied $err
}

# Closes a run of model::spawn_deck (its exit status) and its log; fails on a copy error, a
# non-zero exit, or a step-control stop, an error or fatal line or an aborted simulation in
# DIR/run.log. Returns the log.
proc model::reap_deck {dir ch logf copy_err} {
    set code [catch {close $ch} msg]
    close $logf
    if {$copy_err ne ""} { error "copying ngspice's output to run.log failed: $copy_err" }
    set f [open [file join $dir run.log] r]
    set log [read $f]
    close $f
    foreach pat {{(?i)timestep too small[^\n]*} {(?in)^\s*error\M[^\n]*} {(?i)simulation\(s\) aborted} {(?in)^\s*fatal[^\n]*}} {
        if {[regexp $pat $log m]} { error "ngspice: '[string trim $m]' (run.log)" }
    }
    if {$code} { error "ngspice exited with an error ($msg; run.log)" }
    return $log
}

# ---- the table file --------------------------------------------------------------------------

proc model::fmt {x {digits 4}} { return [format %.${digits}g $x] }

# The SystemVerilog table of a corner: function p_<corner>(index), index = quantity * 32 + point.
# reads: "vdd,temp" -> terms (model::measure); leak: point -> {i_bit i_macro i_periph}
# (model::macro_table). A read term's point is temperature point * 5 + supply point.
proc model::svh {corner process temp reads leak} {
    variable VPOINTS
    variable TPOINTS
    variable LVPOINTS
    variable LTPOINTS
    variable Q
    set o {}
    lappend o "// sram16x16 model parameters, corner $corner (process $process; its sign-off temperature $temp C)."
    lappend o "// GENERATED by tools/model_params.tcl from block simulations: benches/model_read.sp (read terms,"
    lappend o "// read energy; the macro with the extracted array's line loads on rows 14 and 15) and"
    lappend o "// benches/model_leak.sp and benches/model_periph.sp (retention leakage of the array and of the"
    lappend o "// periphery, DC). Do not edit: `make model` remakes it."
    lappend o "// Index = quantity * 32 + point (model/sram16x16.sv, P_*); times in ns and energy in pJ at the supply"
    lappend o "// (V) and temperature (rt, C) points, point = temperature point * 5 + supply point; leakage a bit"
    lappend o "// in pA, of the whole macro (VDDA + VDD pins) and of the periphery (VDD pin) in nA, at the leakage's"
    lappend o "// supply (lv, V) and temperature (lt, C) points, point = supply point * 4 + temperature point."
    lappend o "function automatic real p_${corner}(input int i);"
    lappend o "  case (i)"
    set rows [list vdd $VPOINTS]
    foreach term {t_reg t_dec t_bl t_sq_rise t_sq_fall e_read} {
        set scale [expr {$term eq "e_read" ? 1e12 : 1e9}]
        set vals {}
        foreach tc $TPOINTS {
            foreach v $VPOINTS { lappend vals [expr {[dict get $reads $v,$tc $term] * $scale}] }
        }
        lappend rows $term $vals
    }
    lappend rows lv $LVPOINTS lt $LTPOINTS
    set ib {}
    set im {}
    set ip {}
    foreach v $LVPOINTS {
        foreach tc $LTPOINTS {
            lassign [dict get $leak $v,$tc] b m p
            lappend ib $b
            lappend im $m
            lappend ip $p
        }
    }
    lappend rows i_bit $ib i_macro $im rt $TPOINTS i_periph $ip
    foreach {name vals} $rows {
        set items {}
        set k 0
        # the macro and the periphery to 6 digits: the array's share of the macro (nA) must not be lost
        # in the rounding where the periphery draws uA (tt 1.32 V 0 C: 13963 of 13966 nA)
        set digits [expr {$name in {i_macro i_periph} ? 6 : 4}]
        foreach x $vals {
            lappend items "[expr {$Q($name) * 32 + $k}]: return [fmt $x $digits];"
            incr k
        }
        lappend o "    // $name"
        for {set s 0} {$s < [llength $items]} {incr s 6} {
            lappend o "    [join [lrange $items $s [expr {$s + 5}]] { }]"
        }
    }
    lappend o "    default: return -1.0;"
    lappend o "  endcase"
    lappend o "endfunction"
    return "[join $o \n]\n"
}

# ---- the whole procedure ---------------------------------------------------------------------

# The read terms of one point (where: its supply and temperature, as printed) from its read bench's
# waveforms (path): {1 terms}, or {0 why} where the read went wrong (printed on log); a missing, cut
# or garbled waveform is an error.
proc model::read_point {where path log} {
    if {[catch {read_terms [read_wrdata $path]} terms opts]} {
        if {![is_wrong_read $opts]} { return -options $opts $terms }
        puts $log "model: read bench at $where read wrong: $terms (waveforms $path)"
        return [list 0 $terms]
    }
    return [list 1 $terms]
}

# The wrong reads of the points (a list of 'at V, T: why'), thrown together; none: nothing.
proc model::wrong_reads {wrong} {
    if {[llength $wrong]} { wrong_read "the block read bench read wrong [join $wrong {; }]" }
}

proc model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set (run through signoff)" }
    return $::env($name)
}

# ---- the block runs' results, reused within a CI run ------------------------------------------

# The key of a set of block runs: an MD5 over what decides their results. Each run's key and deck
# text (its run folder and the project root written as @DIR@ and @ROOT@, so that the same decks in
# another folder give the same key), the text of every project file those decks .include (read
# now; the run folder's own cells file is a part of the netlist), the whole netlist and this
# measurement code. The kit's files are named by path only.
proc model::cache_key {runs dir netlist_text} {
    set root [pwd]
    variable SELF
    set blob [list $netlist_text]
    set f [open $SELF r]
    lappend blob [read $f]
    close $f
    set incs {}
    foreach r $runs {
        lassign $r key rdir text
        lappend blob $key [string map [list $dir @DIR@ $root @ROOT@] $text]
        foreach {- inc} [regexp -all -inline -line {^\s*\.include\s+(\S+)} $text] {
            # the run folder's own files (cells_no_array.spice) are cut from the netlist, hashed whole
            if {[string first $dir/ $inc] == 0} { continue }
            if {[string first $root/ $inc] == 0 && [lsearch -exact $incs $inc] < 0} { lappend incs $inc }
        }
    }
    foreach inc [lsort $incs] {
        set f [open $inc r]
        lappend blob [string map [list $root @ROOT@] $inc] [read $f]
        close $f
    }
    return [string tolower [md5::md5 -hex [encoding convertto utf-8 [join $blob \x00]]]]
}

# The block runs' results {reads table caps} beside their key, in DIR: block_runs.key and
# block_runs.tcl (a Tcl list), written once every block run has given its figures.
proc model::write_results {dir key results} {
    set f [open [file join $dir block_runs.tcl] w]
    puts $f $results
    close $f
    set f [open [file join $dir block_runs.key] w]
    puts $f $key
    close $f
}

# The results of block runs whose key is KEY, from the folder MODEL_TABLE_CACHE names (the Makefile
# names make model-table's run folder for the sign-off): {reads table caps}, or {} where the
# variable is unset, the folder holds no results or their key is another (other decks, netlist or
# code: the runs are then made). Results under the same key that are not three dicts with every
# read point, or a table without the 0.7 V point at 0 and 85 C, are an error.
proc model::cached_results {key log} {
    variable VPOINTS
    variable TPOINTS
    if {![info exists ::env(MODEL_TABLE_CACHE)] || $::env(MODEL_TABLE_CACHE) eq ""} { return {} }
    set cdir $::env(MODEL_TABLE_CACHE)
    set kpath [file join $cdir block_runs.key]
    if {![file exists $kpath]} {
        puts $log "model: no block-run results in $cdir: the block runs are made"
        return {}
    }
    set f [open $kpath r]
    set ckey [string trim [read $f]]
    close $f
    if {$ckey ne $key} {
        puts $log "model: the block-run results in $cdir are of other decks, netlist or code (key $ckey, here $key): the block runs are made"
        return {}
    }
    set f [open [file join $cdir block_runs.tcl] r]
    set results [string trim [read $f]]
    close $f
    if {[catch {llength $results} n] || $n != 3} { error "block-run results in $cdir are garbled (not three parts)" }
    lassign $results reads table caps
    foreach d [list $reads $table $caps] {
        if {[catch {dict size $d}]} { error "block-run results in $cdir are garbled (not a dict)" }
    }
    foreach tc $TPOINTS {
        foreach v $VPOINTS {
            if {![dict exists $reads $v,$tc]} { error "block-run results in $cdir have no read at $v V, $tc C" }
        }
        if {![dict exists $table 0.7,$tc]} { error "block-run results in $cdir have no retention point at 0.7 V, $tc C" }
    }
    puts $log "model: block runs of this netlist already made in this run: their results from $cdir (key $key)"
    return $results
}

# Runs the block benches of the corner in dir and returns {reads leak caps more}: reads a dict
# "vdd,temp" -> terms (every supply point at each of TPOINTS), leak the retention table
# (model::macro_table: point -> {i_bit i_macro i_periph}), caps the line loads, more the outcome of
# the runs `more` (a list of {key dir text} run ahead of the block benches in the same queue, as
# model::run_decks returns them: the model bench's whole-macro access runs). Where a read goes
# wrong at a point (model::wrong_read), the other points still run and each wrong one is printed;
# then the wrong reads are thrown together (error code {MODEL WRONG_READ}) and the leakage is not read.
# Where MODEL_TABLE_CACHE holds results under these block runs' key (model::cached_results), only
# the runs `more` are made; otherwise every run is made and the results are kept beside their key.
proc model::measure {dir header_path netlist_path {log stdout} {more {}}} {
    variable VPOINTS
    variable TPOINTS
    set f [open $header_path r]
    set header [read $f]
    close $f
    set f [open $netlist_path r]
    set netlist [read $f]
    close $f
    lassign [split_array $netlist] array_text rest
    set nets {RBLR VSSA RWL14 RWL15 CS14 CS15 WWL14 WWL15}
    for {set c 0} {$c < 16} {incr c} { lappend nets RBL$c }
    set caps [line_caps $array_text $nets]
    set cells [file join $dir cells_no_array.spice]
    set f [open $cells w]
    puts $f $rest
    close $f
    set extra {}
    dict for {n c} $caps { lappend extra ".param c_[string tolower $n]=[format %.5g $c]" }
    puts $log "model: extracted line loads (fF): [join [lmap {n c} $caps {format %s=%.2f $n [expr {$c * 1e15}]}] {, }]"
    # the whole-macro runs first (the longest), then the read benches at every supply and
    # temperature point, the leak bench and the periphery bench, MODEL_JOBS at once (model::jobs)
    set blocks {}
    set dirs [dict create]
    foreach tc $TPOINTS {
        foreach v $VPOINTS {
            dict set dirs $v,$tc [file join $dir model_read_v[pname $v]_t$tc]
            lappend blocks [list $v,$tc [dict get $dirs $v,$tc] [compose benches/model_read.sp $header $cells $v $extra $tc]]
        }
    }
    dict set dirs leak [file join $dir model_leak]
    lappend blocks [list leak [dict get $dirs leak] [compose benches/model_leak.sp $header $cells 0.7]]
    lassign [periph_deck $header $cells $rest] ptext latches states
    dict set dirs periph [file join $dir model_periph]
    lappend blocks [list periph [dict get $dirs periph] $ptext]
    # the same block runs already made in this CI run (make model-table): their results, not a rerun
    set key [cache_key $blocks $dir $netlist]
    set cached [cached_results $key $log]
    set t0 [clock milliseconds]
    set done [run_decks [expr {[llength $cached] ? $more : [concat $more $blocks]}] [jobs]]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set outmore [dict create]
    foreach r $more {
        set k [lindex $r 0]
        dict set outmore $k [dict get $done $k]
    }
    if {[llength $cached]} {
        lassign $cached reads table caps
        return [list $reads $table $caps $outmore]
    }
    set reads [dict create]
    set wrong {}
    foreach tc $TPOINTS {
        foreach v $VPOINTS {
            set d [dict get $dirs $v,$tc]
            # one run at the configuration's step control; a stop ('timestep too small') is an error
            lassign [dict get $done $v,$tc] code msg
            if {$code} { error "read bench at $v V, $tc C: $msg (logs in $d)" }
            # a read gone wrong at this point is kept and the other points are read on (each is
            # printed); anything else stops the measure here
            lassign [read_point "$v V, $tc C" [file join $d read.txt] $log] right terms
            if {!$right} {
                lappend wrong "at $v V, $tc C: $terms"
                continue
            }
            dict set reads $v,$tc $terms
            puts $log [format "model: read bench at %s V, %s C (runs of this step: %.0f s): t_reg %.4f, t_dec %.4f, t_bl %.4f, t_sq rise %.4f / fall %.4f ns; access rise %.4f / fall %.4f ns; e_read %.4f pJ" \
                $v $tc $secs \
                [expr {[dict get $terms t_reg] * 1e9}] [expr {[dict get $terms t_dec] * 1e9}] [expr {[dict get $terms t_bl] * 1e9}] \
                [expr {[dict get $terms t_sq_rise] * 1e9}] [expr {[dict get $terms t_sq_fall] * 1e9}] \
                [expr {[dict get $terms t_access_rise] * 1e9}] [expr {[dict get $terms t_access_fall] * 1e9}] \
                [expr {[dict get $terms e_read] * 1e12}]]
        }
    }
    # no table without every point's read: the leakage benches' figures are not read then
    wrong_reads $wrong
    set d [dict get $dirs leak]
    lassign [dict get $done leak] code msg
    if {$code} { error "leak bench: $msg (logs in $d)" }
    set leak [leak_table [read_wrdata [file join $d leak.txt] v-sweep]]
    set d [dict get $dirs periph]
    lassign [dict get $done periph] code msg
    if {$code} { error "periphery bench: $msg (logs in $d)" }
    set periph [periph_table [read_wrdata [file join $d periph.txt] v-sweep] $latches $states]
    set table [macro_table $leak $periph]
    puts $log [format "model: leak and periphery benches (runs of this step: %.0f s): i_bit %.2f pA at 0.7 V 85 C, %.2f pA at 0.7 V 0 C; macro %.3f nA at 0.7 V 85 C (array VDDA %.3f, periphery VDD %.3f), %.3f nA at 0.7 V 0 C (periphery %.3f)" \
        $secs [lindex [dict get $table 0.7,85] 0] [lindex [dict get $table 0.7,0] 0] [lindex [dict get $table 0.7,85] 1] \
        [lindex [dict get $leak 0.7,85] 1] [lindex [dict get $table 0.7,85] 2] [lindex [dict get $table 0.7,0] 1] [lindex [dict get $table 0.7,0] 2]]
    write_results $dir $key [list $reads $table $caps]
    return [list $reads $table $caps $outmore]
}

proc model::main {argv} {
    set out ""
    set dir ""
    foreach {k v} $argv {
        switch -- $k {
            -out { set out $v }
            -dir { set dir $v }
            default { error "unknown option $k (use -out FILE -dir DIR)" }
        }
    }
    set corner [env SIGNOFF_CORNER]
    if {$dir eq ""} { set dir [env SIGNOFF_DIR] }
    if {$out eq ""} { set out [file join $dir sram16x16_$corner.svh] }
    lassign [measure $dir [env SIGNOFF_HEADER] [env SIGNOFF_NETLIST]] reads leak
    set f [open $out w]
    puts -nonewline $f [svh $corner [env SIGNOFF_PROCESS] [env SIGNOFF_TEMP] $reads $leak]
    close $f
    puts "model: table written to $out"
}

if {[info exists argv0] && [file tail $argv0] eq "model_params.tcl"} {
    if {[catch {model::main $argv} msg]} {
        puts stderr "model_params: $msg"
        exit 1
    }
}

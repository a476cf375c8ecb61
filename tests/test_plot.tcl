#!/usr/bin/env tclsh
# test_plot.tcl: known-answer tests of tools/plot.tcl (the datasheet's plots).
#   tclsh tests/test_plot.tcl     prints test_plot_failed = N and exits 1 if N > 0
# Inputs are tests/cases/plot_*: a CSV with two lines and a failed point, whose axis range, point
# counts and one point's pixel position are known (a factor of 2, swapped axes or a flipped y
# shows); a wrdata file; sorted samples given out of order; a row of the wrong length, a garbled
# number, no data, nothing but failed points, an unknown column and a missing file must fail
# (exit 1, a message and no picture), and so must a missing ImageMagick.
package require tcltest
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]

set TCLSH [info nameofexecutable]
set CASES tests/cases
set TMP [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_plot_[pid]]
file mkdir $TMP

# runs plot.tcl; returns {exit-code output}
proc plot {args} {
    set rc [catch {exec $::TCLSH tools/plot.tcl {*}$args 2>@1} out opts]
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1}]
    }
    list $rc $out
}

proc readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# the axis ranges of an SVG: {xmin xmax ymin ymax}
proc ranges {svg} {
    set t [readfile $svg]
    foreach k {xmin xmax ymin ymax} {
        if {![regexp "data-$k=\"(\[^\"\]+)\"" $t -> v]} { return "no data-$k" }
        lappend out $v
    }
    return $out
}

# the point counts of the SVG's polylines, in order
proc polyline_points {svg} {
    set out {}
    foreach {-> pts} [regexp -all -inline {<polyline[^>]* points="([^"]*)"} [readfile $svg]] {
        lappend out [llength $pts]
    }
    return $out
}

proc polyline {svg k} {
    lindex [regexp -all -inline {<polyline[^>]* points="([^"]*)"} [readfile $svg]] [expr {2 * $k + 1}]
}

test known-ranges {two lines by corner, limit at 8: x 0.9..1.4, y 0..8} -body {
    set svg $TMP/known.svg
    lassign [plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -by corner -hline 8=limit -svg $svg] rc out
    list $rc [ranges $svg]
} -result {0 {0.9 1.4 0 8}}

test known-points {3 ss points (the failed one left out), 4 tt points, one failed marker} -body {
    set svg $TMP/known.svg
    plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -by corner -hline 8=limit -svg $svg
    list [polyline_points $svg] [regexp -all {class="failed"} [readfile $svg]] \
        [regexp -all {class="limit"} [readfile $svg]]
} -result {{3 4} 1 1}

test known-pixel {(1.0 V, 4.0 ns) at x = 74 + 0.2 * 336, y = 38 + 274 - 0.5 * 274} -body {
    set svg $TMP/known.svg
    plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -by corner -hline 8=limit -svg $svg
    lindex [polyline $svg 0] 1
} -result {141.20,175.00}

test failed-counted {the failed point is reported on stderr, exit 0} -body {
    plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -by corner -svg $TMP/f.svg
} -result {0 {plot.tcl: tests/cases/plot_known.csv: 1 failed point(s) marked}}

test where-filter {-where corner=tt keeps the tt line alone: 4 points, x 0.9..1.4, y 1..5} -body {
    set svg $TMP/where.svg
    plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -where corner=tt -svg $svg
    list [polyline_points $svg] [ranges $svg]
} -result {4 {0.9 1.4 1 5}}

test wrdata {a wrdata file with vecnames: 5 points, x 0.1..0.7 on 0.2 ticks (0..0.8), y 0.1..0.6 on 0.1 ticks} -body {
    set svg $TMP/wr.svg
    lassign [plot $CASES/plot_wrdata.txt -x q_a -y qb_a -svg $svg] rc out
    list $rc [polyline_points $svg] [ranges $svg]
} -result {0 5 {0 0.8 0.1 0.6}}

test wrdata-index {columns by index: x 1 (the scale, -1..1), y 2 (0.1..0.7 on 0.2 ticks)} -body {
    set svg $TMP/wri.svg
    lassign [plot $CASES/plot_wrdata.txt -x 1 -y 2 -svg $svg] rc out
    list $rc [polyline_points $svg] [ranges $svg]
} -result {0 5 {-1 1 0 0.8}}

test scales {-xscale 10 -yscale 1000: x -10..10, y 100..700 (V to mV)} -body {
    set svg $TMP/scale.svg
    lassign [plot $CASES/plot_wrdata.txt -x 1 -y 2 -xscale 10 -yscale 1000 -svg $svg] rc out
    list $rc [ranges $svg]
} -result {0 {-10 10 0 800}}

test fixed-range-clips {-xrange 0:0.5 leaves the two points at x 0.65 and 0.7 out} -body {
    set svg $TMP/clip.svg
    lassign [plot $CASES/plot_wrdata.txt -x q_a -y qb_a -xrange 0:0.5 -svg $svg] rc out
    list $rc [polyline_points $svg] [string match *2*outside* $out]
} -result {0 3 1}

test also-markers {-also: 2 hollow tt markers (no line), 1 ff point, 3 failed x; y 1..1000 (10.9 clear of the frame)} -body {
    set svg $TMP/also.svg
    lassign [plot $CASES/plot_also.csv -x temp_c -y i_bit_pa -by corner -also "i_bit_unsettled_pa=bound" -logy -svg $svg] rc out
    set t [readfile $svg]
    list $rc [polyline_points $svg] [regexp -all {class="also"} $t] [regexp -all {class="failed"} $t] \
        [regexp -all {data-name="tt bound"} $t] [string match "*>tt bound<*" $t] [ranges $svg]
} -result {0 1 2 3 0 1 {0 100 1 1000}}

test fixed-range-ticks {-yrange 0:9 ticks 0 to 8 on 2, none past the frame} -body {
    set svg $TMP/ticks.svg
    plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -by corner -yrange 0:9 -svg $svg
    set labels {}
    foreach {-> v} [regexp -all -inline {text-anchor="end">([^<]*)<} [readfile $svg]] { lappend labels $v }
    list $labels [ranges $svg]
} -result {{0 2 4 6 8} {0.9 1.4 0 9}}

test rank-sorted {samples 0.30, 0.10, 0.20 drawn sorted: y pixels fall left to right} -body {
    set svg $TMP/rank.svg
    plot $CASES/plot_rank.csv -x rank -y wm_v -svg $svg
    set ys [lmap p [polyline $svg 0] { lindex [split $p ,] 1 }]
    list [llength $ys] [expr {[lindex $ys 0] > [lindex $ys 1] && [lindex $ys 1] > [lindex $ys 2]}] [ranges $svg]
} -result {3 1 {1 3 0.1 0.3}}

test rank-both-orders {the same samples in the reverse order give the same line} -body {
    set rev $TMP/rank_rev.csv
    set f [open $rev w]
    puts $f "sample,wm_v,status\n3,0.20,ok\n2,0.10,ok\n1,0.30,ok"
    close $f
    plot $CASES/plot_rank.csv -x rank -y wm_v -svg $TMP/r1.svg
    plot $rev -x rank -y wm_v -svg $TMP/r2.svg
    expr {[polyline $TMP/r1.svg 0] eq [polyline $TMP/r2.svg 0]}
} -result 1

test logy {-logy: y on the decades around the data, a decade more below a value on a decade (0.1..0.6 gives 0.01..1)} -body {
    set svg $TMP/log.svg
    plot $CASES/plot_wrdata.txt -x q_a -y qb_a -logy -svg $svg
    ranges $svg
} -result {0 0.8 0.01 1}

test png {a PNG is written by ImageMagick, 560 pixels wide} -body {
    set png $TMP/known.png
    lassign [plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -by corner -o $png] rc out
    set f [open $png rb]
    set head [read $f 8]
    close $f
    set size [exec magick identify -format %w $png]
    list $rc [string equal $head "\x89PNG\r\n\x1a\n"] $size [file exists [file rootname $png].tmp[pid].svg]
} -result {0 1 560 0}

test no-imagemagick {neither magick nor convert on PATH: exit 1, no PNG} -body {
    set png $TMP/nomagick.png
    set keep $::env(PATH)
    file mkdir $TMP/emptybin
    set ::env(PATH) $TMP/emptybin
    try {
        lassign [plot $CASES/plot_known.csv -x vdd_v -y t_access_ns -o $png] rc out
    } finally {
        set ::env(PATH) $keep
    }
    list $rc [string match *ImageMagick* $out] [file exists $png]
} -result {1 1 0}

foreach {name file args want} {
    missing-file plot_nonexistent.csv {-x vdd_v -y t_access_ns} "no file"
    wrong-fields plot_fields.csv {-x vdd_v -y t_access_ns} "2 fields, the header has 3"
    garbled-number plot_badnum.csv {-x vdd_v -y t_access_ns} "neither a number nor a failure"
    no-data plot_nodata.csv {-x vdd_v -y t_access_ns} "a header and no data"
    all-failed plot_allfailed.csv {-x vdd_v -y t_access_ns} "no point to draw"
    unknown-column plot_known.csv {-x vdd_v -y t_read_ns} "no column 't_read_ns'"
    short-wrdata plot_wrdata_short.txt {-x 1 -y 2} "2 fields, the header has 3"
    non-numeric-x plot_known.csv {-x corner -y t_access_ns} "is not a number"
} {
    test fails-$name "$file must fail: exit 1, '$want', no SVG" -body {
        set svg $TMP/$name.svg
        lassign [plot $CASES/$file {*}$args -svg $svg] rc out
        list $rc [string match "*$want*" $out] [file exists $svg]
    } -result {1 1 0}
}

# --- tools/sweeps.tcl collect: a known run tree (tests/cases/plot_sweeps) --------------------------
# ss 0.9 V right in both places (6.0966 ns); 1.0 V printed the bench's failure figures (1e9, -1);
# 1.1 V stopped in ngspice; 1.2 V has no folder; 1.32 V has 1.7748 in values.csv and 1.7000 in its
# log (values.csv wins, the difference is noted); tt and ff were never run. Every point is a row.

set SWEEPS_LIBRARY 1
set BUILD $CASES/plot_sweeps
set DOCDIR $TMP/sweeps
source tools/sweeps.tcl
cd [file dirname [file dirname [file normalize [info script]]]]

proc sweep_rows {name} {
    set rows {}
    foreach line [split [string trim [readfile $::DOCDIR/$name.csv]] \n] {
        if {[string index $line 0] ne "#"} { lappend rows [csv::split $line] }
    }
    return $rows
}

test sweep-access-rows {15 points, one row each, in the sweep's order} -body {
    set ::BUILD $CASES/plot_sweeps
    collect_sweep access [dict get $SWEEPS access]
    set rows [sweep_rows access]
    list [lindex $rows 0] [llength $rows] [lmap r [lrange $rows 1 end] { lindex $r 5 }]
} -output {*} -match glob -result {{corner temp_c vdd_v t_access_ns hold_bits_ok status note} 16 {ok failed failed {not run} ok {not run} {not run} {not run} {not run} {not run} {not run} {not run} {not run} {not run} {not run}}}

test sweep-access-known {ss 0.9 V: 6.0966 ns, 192 bits; 1.32 V: values.csv's 1.7748 with the difference noted} -body {
    set rows [sweep_rows access]
    list [lrange [lindex $rows 1] 0 5] [lindex $rows 5 3] [string match "*1.7748*1.7000*differ*" [lindex $rows 5 6]]
} -result {{ss 0 0.9 6.0966 192 ok} 1.7748 1}

test sweep-access-failures {a failure figure, an ngspice stop and a missing folder each say why, with no figure} -body {
    set rows [sweep_rows access]
    list [lrange [lindex $rows 2] 3 4] [string match "*t_access_ns = 1e9*hold_bits_ok = -1*never crossed*" [lindex $rows 2 6]] \
        [lrange [lindex $rows 3] 3 4] [string match "*Timestep too small*" [lindex $rows 3 6]] \
        [string match "*no run folder*" [lindex $rows 4 6]]
} -result {{{} {}} 1 {{} {}} 1 1}

test sweep-access-header {first line: the command, the run's time and tree, the extracted array} -body {
    set first [lindex [split [readfile $DOCDIR/access.csv] \n] 0]
    list [string match "# made by `make sweeps`*signoff sim signoff/sram16x16.toml access --corner ss --at temp=0 --at vdd=0.9,1.0,1.1,1.2,1.32*access_ss run 2026-01-02 03:04 UTC, commit abc1234*access_tt not run*extracted array*" $first]
} -result 1

test sweep-wm-samples {50 samples: one right (0.25 V), one failed (-1: no flip), 48 not run; values.csv's rows noted} -body {
    collect_sweep wm [dict get $SWEEPS wm]
    set rows [sweep_rows wm]
    set st [lmap r [lrange $rows 1 end] { lindex $r 7 }]
    list [llength $st] [lrange [lindex $rows 1] 3 7] [lrange [lindex $rows 2] 4 7] \
        [llength [lsearch -all $st "not run"]] \
        [string match "*wm_mean 0.25*wm_sigma 0.01*" [lindex [split [readfile $DOCDIR/wm.csv] \n] 1]]
} -output {*} -match glob -result {50 {1 0.31 0.25 0.25 ok} {{} 0.28 {} failed} 48 1}

test sweep-retention {a stopped run keeps no figure; an unsettled one (fast, or slow under the lowest lift) gives the worst pattern as a bound, wherever it stands; a falling pattern gives none; a settled one its figure} -body {
    set ::BUILD $CASES/plot_sweeps
    collect_sweep retention [dict get $SWEEPS retention]
    set rows [sweep_rows retention]
    set tt [lrange $rows 5 8]
    list [lindex $rows 0 8] [lmap r $tt { lindex $r 8 }] [lmap r $tt { lindex $r 9 }] \
        [lrange [lindex $tt 0] 3 7] [lindex $tt 1 5] \
        [string match "*Timestep too small*" [lindex $tt 0 10]] [string match "*rising*9 pA*" [lindex $tt 1 10]] \
        [string match "*not rising in every pattern: no bound*" [lindex $tt 3 10]] \
        [lmap r [lrange $rows 1 4] { lindex $r 9 }] [lmap r [lrange $rows 1 4] { lindex $r 8 }] [string match "*VSSA -0.001 V, under the lowest lift 0.05 V*4 pA*" [lindex $rows 1 10]]
} -output {*} -match glob -result {i_bit_unsettled_pa {{} 9 9 {}} {failed failed failed failed} {{} {} {} {} {}} 0.02 1 1 1 {failed {not run} {not run} ok} {4 {} {} {}} 1}

test sweep-garbled-values {a values.csv without signoff's header fails} -body {
    set ::BUILD $CASES/plot_sweeps_bad
    catch {collect_sweep access [dict get $SWEEPS access]} msg
    set msg
} -result {sweeps.tcl: tests/cases/plot_sweeps_bad/access_ss/spec/values.csv: not a signoff values.csv header}

test sweep-garbled-folder {a run folder not named CORNER_NAME_VALUE... fails} -body {
    set ::BUILD $CASES/plot_sweeps_bad
    catch {collect_sweep wm [dict get $SWEEPS wm]} msg
    string match "*ss_temp_0.0_vdd: a run folder name that is not CORNER_NAME_VALUE*" $msg
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $TMP
puts "test_plot_failed = $failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# sweeps.tcl: the datasheet's sweeps of sram16x16 (make sweeps), recorded in doc/sweeps/NAME.csv.
#
#   tclsh tools/sweeps.tcl [-n] [-j N] [run|collect|all] [NAME ...]
#
# run: each sweep's `signoff sim` runs (at most N cores, default 2; one after another), its output
# in build/sweeps/RUN and its log in build/sweeps/RUN.log. collect: each sweep's recorded CSV,
# made from those folders. all (the default): run, then collect. NAMEs pick sweeps (default all),
# or single runs of a sweep by their output name (access_tt: run that one; collect the whole sweep).
# -n prints the commands of a run and runs nothing (no log is touched).
#
# A CSV's first line is a comment saying by what command, when, from which tree and on which
# netlist it was made; its further comment lines give the rows' summaries. Every point of the sweep
# is a row: one that failed or did not run says so in `status` (failed, not run) and `note` (the
# reason found in its logs), with empty figures; none is dropped. Figures come from the run's
# spec/values.csv where a row of the configuration reads them, else from the run's own logs
# (`name = value` lines of run.log and post.log); the per-sample figures of a mismatch sweep are
# in the logs only (values.csv holds the rows' mean and sigma).
# The butterfly bench (benches/butterfly.sp) is not in signoff/sram16x16.toml: it runs through
# build/sweeps/butterfly.toml, written here, which includes that configuration and adds it.
# Exit 1 when a run's files cannot be read (a values.csv without signoff's header, a run folder
# not named CORNER_NAME_VALUE..., a butterfly file without its columns); failed points and sweeps
# not run do not fail the command (they are recorded as such).

set ROOT [file dirname [file dirname [file normalize [info script]]]]
cd $ROOT
set CONFIG signoff/sram16x16.toml
set SIGNOFF [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
# where the runs go and the CSVs are written (tests/test_plot.tcl points them elsewhere)
if {![info exists BUILD]} { set BUILD build/sweeps }
if {![info exists DOCDIR]} { set DOCDIR doc/sweeps }

# --- the sweep list --------------------------------------------------------------------------------
# Each sweep: its bench; `about`, words for the CSV's first line; its runs, {out corner at
# samples} (`at` a dict of --at names and value lists); `row`, the configuration's row whose
# values.csv figure fills the first column; the figures (columns) read from the logs; `failed`,
# the values a bench prints for a figure it could not measure; `extra`, columns derived from a
# run's figures when the bench refused its own (value and note); and how the points are
# collected (kind: points, samples, butterfly).
set SWEEPS {
    access {
        bench access
        about "read access from CLK rise against VDD, ss, tt and ff at 0 C (the slow corner's temperature: the access is longest cold, README t_access)"
        runs {
            {access_ss ss {vdd {0.9 1.0 1.1 1.2 1.32} temp 0} 0}
            {access_tt tt {vdd {0.9 1.0 1.1 1.2 1.32} temp 0} 0}
            {access_ff ff {vdd {0.9 1.0 1.1 1.2 1.32} temp 0} 0}
        }
        row t_access
        figures {t_access_ns hold_bits_ok}
        failed {t_access_ns {>= 1e8} hold_bits_ok {< 0}}
        kind points
    }
    retention {
        bench retention
        about "retention leakage a bit (read port included, worst of all-0, all-1, checkerboard) against temperature at 0.7 V, ff and tt"
        runs {
            {retention_ff ff {vdd 0.7 temp {0 27 55 85}} 0}
            {retention_tt tt {vdd 0.7 temp {0 27 55 85}} 0}
        }
        row i_retention
        figures {i_bit_pa i_macro_na vssa_v vssa_slope_mv_us ret_hold_ok}
        failed {i_bit_pa {>= 1e8} i_macro_na {>= 1e8} ret_hold_ok {< 1}}
        extra {
            i_bit_unsettled_pa {{lf} {
                # the bench refuses i_bit_pa while VSSA moves more than 1 mV/us over its last
                # microsecond, or stands under the lowest lift of any corner (0.05 V: at cold
                # corners VSSA builds from VSS slower than the slope bound; review N7); rising in
                # every pattern, the lift is still growing (the leakage still falling) and VSSA's
                # charging current is in the supply current, so the worst pattern's current at
                # the end is an upper bound of the settled figure
                set ps {all0 all1 checker}
                foreach p $ps {
                    if {![dict exists $lf i_bit_${p}_pa] || ![dict exists $lf vssa_slope_${p}_mv_us]} { return {"" ""} }
                }
                if {![dict exists $lf vssa_slope_mv_us]} { return {"" ""} }
                set s [dict get $lf vssa_slope_mv_us]
                set low [expr {[dict exists $lf vssa_low_v] ? [dict get $lf vssa_low_v] : ""}]
                set under [expr {$low ne "" && $low < 0.05}]
                if {abs($s) <= 1 && !$under} { return {"" ""} }
                set why [expr {abs($s) > 1 ? "$s mV/us, limit 1" : "VSSA $low V, under the lowest lift 0.05 V"}]
                set worst [tcl::mathfunc::max {*}[lmap p $ps { dict get $lf i_bit_${p}_pa }]]
                if {[tcl::mathfunc::min {*}[lmap p $ps { dict get $lf vssa_slope_${p}_mv_us }]] <= 0} {
                    return [list "" "VSSA still moving at the end ($why), not rising in every pattern: no bound"]
                }
                list $worst "VSSA still rising at the end ($why): the worst pattern's $worst pA at 20 us bounds the settled leakage from above"
            }}
        }
        kind points
    }
    butterfly {
        bench butterfly
        about "hold butterfly at 0.7 V, tt 27 C, bitcell without mismatch, VSSA at the footer's bound 0.15 V and at 0; curve a is INV1 (QB to Q), curve b INV2 (Q to QB), both as (Q, QB)"
        runs {
            {butterfly tt {vdd 0.7} 0}
        }
        row ""
        figures {hsnm_lift_v hsnm_nolift_v}
        failed {}
        kind butterfly
    }
    wm {
        bench wm
        about "write margin (VDD minus the wordline write-trip) at 0.9 V, 50 fixed-seed mismatch samples at ss 0 C (the corner of the worst mean, README)"
        runs {
            {wm_ss ss {vdd 0.9 temp 0} 50}
        }
        row wm
        figures {wm_write1_v wm_write0_v wm_v}
        failed {wm_write1_v {< 0} wm_write0_v {< 0} wm_v {< 0}}
        kind samples
    }
}

# --- helpers -------------------------------------------------------------------------------------

proc fail {msg} {
    if {[info exists ::SWEEPS_LIBRARY]} { throw {SWEEPS FAIL} "sweeps.tcl: $msg" }
    puts stderr "sweeps.tcl: $msg"
    exit 1
}

proc readfile {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# a finite number (Tcl also reads nan and inf as doubles)
proc finite {s} {
    expr {[string is double -strict $s] && ![regexp -nocase {nan|inf} $s]}
}

# numbers are compared as numbers: 0 and 0.0, 1 and 1.0 are one point
proc same {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] ? abs($a - $b) < 1e-9 : $a eq $b}
}

# every combination of a run's --at values, as a list of dicts (names in sorted order)
proc points_of {at} {
    set out [list [dict create]]
    foreach name [lsort [dict keys $at]] {
        set next {}
        foreach p $out {
            foreach v [dict get $at $name] { lappend next [dict merge $p [dict create $name $v]] }
        }
        set out $next
    }
    return $out
}

proc command_of {sweep run cores} {
    global CONFIG SIGNOFF
    lassign $run out corner at samples
    set config [expr {[dict get $sweep bench] eq "butterfly" ? "$::BUILD/butterfly.toml" : $CONFIG}]
    set cmd [list $SIGNOFF sim $config [dict get $sweep bench] --corner $corner]
    foreach name [lsort [dict keys $at]] { lappend cmd --at $name=[join [dict get $at $name] ,] }
    if {$samples} { lappend cmd --samples $samples }
    lappend cmd --out $::BUILD/$out -j $cores
}

# the configuration that adds the butterfly bench to the macro's (a build product, not a sign-off)
proc write_butterfly_config {} {
    global CONFIG
    file mkdir $::BUILD
    set f [open $::BUILD/butterfly.toml w]
    puts $f "# written by tools/sweeps.tcl: $CONFIG with the datasheet's butterfly bench (no row reads it)"
    puts $f "include = \"$CONFIG\""
    puts $f ""
    puts $f {[[bench]]}
    puts $f {name = "butterfly"}
    puts $f {deck = "benches/butterfly.sp"}
    close $f
}

# `name = value` lines of a run folder's logs, as a dict (the last value of a name wins)
proc log_figures {dir} {
    set figs [dict create]
    foreach log {run.log post.log} {
        set p [file join $dir $log]
        if {![file isfile $p]} continue
        foreach line [split [readfile $p] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> n v] && [string is double -strict $v]
                    && ![regexp -nocase {nan|inf} $v]} {
                dict set figs $n $v
            }
        }
    }
    return $figs
}

# why a run folder gave no figure: the first error-like line of run.log (else post.log), else
# the first line of post.log that is not a figure, else what is missing
proc failure_reason {dir} {
    if {![file isdir $dir]} { return "no run folder (the point was not run)" }
    set other ""
    foreach log {run.log post.log} {
        set p [file join $dir $log]
        if {![file isfile $p]} continue
        foreach line [split [readfile $p] \n] {
            set line [string trim $line]
            if {[regexp -nocase {error|timestep too small|stopped|aborted|killed|time-out|timed out|not finished} $line]} {
                return [string map {, ;} $line]
            }
            if {$log eq "post.log" && $other eq "" && $line ne "" && ![regexp {^\S+\s*=} $line]} {
                set other $line
            }
        }
    }
    if {$other ne ""} { return [string map {, ;} $other] }
    if {![file isfile [file join $dir run.log]]} { return "no run.log" }
    return "no figure in run.log"
}

# run folders of an output folder: a dict from folder to {corner point sample} parsed from
# signoff's names, CORNER[_NAME_VALUE...][_sample_N]
proc run_folders {out bench} {
    set base [file join $::BUILD $out spec $bench]
    set res [dict create]
    if {![file isdir $base]} { return $res }
    foreach d [glob -nocomplain -directory $base -type d *] {
        set parts [split [file tail $d] _]
        set corner [lindex $parts 0]
        set point [dict create]
        set sample 0
        set rest [lrange $parts 1 end]
        while {[llength $rest] >= 2} {
            set rest [lassign $rest n v]
            if {$n eq "sample"} { set sample $v } else { dict set point $n $v }
        }
        if {[llength $rest]} { fail "$d: a run folder name that is not CORNER_NAME_VALUE..." }
        dict set res $d [list $corner $point $sample]
    }
    return $res
}

proc find_run {folders corner point sample} {
    dict for {d key} $folders {
        lassign $key c p s
        if {$c ne $corner || $s != $sample || [dict size $p] != [dict size $point]} continue
        set ok 1
        dict for {n v} $point {
            if {![dict exists $p $n] || ![same [dict get $p $n] $v]} { set ok 0 }
        }
        if {$ok} { return $d }
    }
    return ""
}

# values.csv of a run folder: a list of {row where value}
proc values_csv {out} {
    package require csv
    set p [file join $::BUILD $out spec values.csv]
    if {![file isfile $p]} { return {} }
    set rows {}
    set first 1
    foreach line [split [readfile $p] \n] {
        if {[string trim $line] eq ""} continue
        set f [csv::split $line]
        if {$first} {
            if {[lrange $f 0 2] ne {row where value}} { fail "$p: not a signoff values.csv header" }
            set first 0
            continue
        }
        lappend rows [lrange $f 0 2]
    }
    return $rows
}

# the value of row ROW at CORNER and POINT in values.csv ("CORNER NAME=VALUE ..."), or {}
proc value_at {vals row corner point} {
    foreach v $vals {
        lassign $v r where value
        if {$r ne $row} continue
        set words [split [lindex [split $where ,] 0] " "]
        if {[lindex $words 0] ne $corner} continue
        set p [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $w -> n x]} { dict set p $n $x }
        }
        set ok [expr {[dict size $p] == [dict size $point]}]
        dict for {n x} $point {
            if {![dict exists $p $n] || ![same [dict get $p $n] $x]} { set ok 0 }
        }
        if {$ok} { return $value }
    }
    return {}
}

# is a figure a failure sentinel of its bench ({op bound})?
proc sentinel {sweep name value} {
    set f [dict get $sweep failed]
    if {![dict exists $f $name]} { return 0 }
    lassign [dict get $f $name] op bound
    expr "\$value $op \$bound"
}

proc tree_state {} {
    if {[catch {exec git rev-parse --short HEAD} head]} { return "no git commit" }
    set dirty [llength [split [string trim [exec git status --porcelain --untracked-files=no]] \n]]
    if {[string trim [exec git status --porcelain --untracked-files=no]] eq ""} { set dirty 0 }
    if {$dirty} { return "commit $head with $dirty changed tracked files" }
    return "commit $head"
}

proc netlist_words {sweep out} {
    if {[dict get $sweep bench] in {access retention}} {
        if {[file isdir [file join $::BUILD $out cells array]]} {
            return "extracted array (Magic; capacitance only), periphery schematic"
        }
        return "schematic array (no extraction found in $::BUILD/$out)"
    }
    return "bitcell schematic"
}

proc csvline {fields} {
    join [lmap x $fields {
        expr {[regexp {[,"]} $x] ? "\"[string map {\" \"\"} $x]\"" : $x}
    }] ,
}

# --- run -----------------------------------------------------------------------------------------

proc run_sweep {name sweep cores} {
    if {[dict get $sweep bench] eq "butterfly"} { write_butterfly_config }
    foreach run [dict get $sweep runs] {
        set out [lindex $run 0]
        if {[dict exists $::ONLY $name] && $out ni [dict get $::ONLY $name]} continue
        set cmd [command_of $sweep $run $cores]
        puts "== $name: [join $cmd]"
        if {$::DRYRUN} continue
        file mkdir $::BUILD
        set log $::BUILD/$out.log
        set t0 [clock seconds]
        set f [open $log w]
        puts $f "sweeps.tcl: run started [clock format $t0 -format {%Y-%m-%d %H:%M UTC} -gmt 1], [tree_state]"
        close $f
        set rc [catch {exec {*}$cmd >>& $log} msg opts]
        set f [open $log a]
        puts $f "sweeps.tcl: [join $cmd] ended [expr {$rc ? "with an error ($msg)" : "with exit 0"}] after [expr {[clock seconds] - $t0}] s"
        close $f
        puts "   [expr {$rc ? "signoff sim did not end cleanly (recorded points only)" : "done"}]: $log"
    }
}

# --- collect -------------------------------------------------------------------------------------

# when and from which tree a run was started (the first line of its log), or why that is unknown
proc run_stamp {out} {
    set log $::BUILD/$out.log
    if {![file isfile $log]} { return "not run" }
    set f [open $log r]
    set first [gets $f]
    close $f
    if {[regexp {^sweeps.tcl: run started (.*)$} $first -> s]} { return "run $s" }
    return "run time and tree not recorded in $log"
}

proc header_line {name sweep} {
    set cmds [lmap run [dict get $sweep runs] { join [command_of $sweep $run 2] }]
    set outs [lmap run [dict get $sweep runs] { lindex $run 0 }]
    set nets [lsort -unique [lmap o $outs {
        expr {[file isdir $::BUILD/$o] ? [netlist_words $sweep $o] : [continue]}
    }]]
    if {![llength $nets]} { set nets {"none (not run)"} }
    set stamps [lmap o $outs { string cat "$o " [run_stamp $o] }]
    set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "# made by `make sweeps` (tclsh tools/sweeps.tcl), collected $when; commands: [join $cmds {; }]; runs: [join $stamps {; }]; netlist: [join $nets {; }]; [dict get $sweep about]"
}

proc collect_points {name sweep} {
    set figs [dict get $sweep figures]
    set atnames {}
    foreach run [dict get $sweep runs] { lappend atnames {*}[dict keys [lindex $run 2]] }
    set atnames [lsort -unique $atnames]
    set units {temp temp_c vdd vdd_v}
    set extra [expr {[dict exists $sweep extra] ? [dict get $sweep extra] : {}}]
    set lines [list [csvline [list corner {*}[lmap n $atnames { expr {[dict exists $units $n] ? [dict get $units $n] : $n}}] {*}$figs {*}[dict keys $extra] status note]]]
    set any 0
    foreach run [dict get $sweep runs] {
        lassign $run out corner at samples
        set folders [run_folders $out [dict get $sweep bench]]
        if {[dict size $folders]} { set any 1 }
        set vals [values_csv $out]
        foreach p [points_of $at] {
            set dir [find_run $folders $corner $p 0]
            set lf [expr {$dir ne "" ? [log_figures $dir] : [dict create]}]
            set row [list $corner {*}[lmap n $atnames { expr {[dict exists $p $n] ? [dict get $p $n] : ""}}]]
            set status ok
            set note ""
            set bad {}
            foreach f $figs {
                set v ""
                if {$f eq [lindex $figs 0] && [dict get $sweep row] ne ""} {
                    set v [value_at $vals [dict get $sweep row] $corner $p]
                    if {[finite $v] && [dict exists $lf $f] && ![same $v [dict get $lf $f]]
                        && abs($v - [dict get $lf $f]) > 1e-6 * max(abs($v), 1e-30)} {
                        set note "values.csv $v and the log [dict get $lf $f] differ; "
                    }
                }
                if {$v eq "" && [dict exists $lf $f]} { set v [dict get $lf $f] }
                if {$v ne "" && (![finite $v] || [sentinel $sweep $f $v])} { lappend bad "$f = $v" ; set v "" }
                if {$v eq ""} { set status failed }
                lappend row $v
            }
            set more {}
            if {$dir eq ""} {
                set status "not run"
                append note "no run folder: the signoff sim run ended before this point ($::BUILD/$out.log)"
            } elseif {$status ne "ok"} {
                if {[llength $bad]} { append note "failure figure [join $bad {, }]; " }
                set why [failure_reason $dir]
                # a run that stopped leaves the deck's defaults in its other figures: none is kept
                if {[regexp -nocase {timestep too small|stopped|aborted} $why]} {
                    set row [lrange $row 0 [llength $atnames]]
                    foreach f $figs { lappend row "" }
                } else {
                    # a run that ended but whose figure the bench refused: what its own checks say
                    dict for {col how} $extra {
                        lassign [apply $how $lf] v text
                        lappend more $v
                        if {$text ne ""} { set why $text }
                    }
                }
                append note $why
            }
            while {[llength $more] < [dict size $extra]} { lappend more "" }
            lappend lines [csvline [list {*}$row {*}$more $status [string trim $note {; }]]]
        }
    }
    if {!$any} { puts stderr "sweeps.tcl: $name: no run folder under $::BUILD (run first); every point recorded as not run" }
    return $lines
}

proc collect_samples {name sweep} {
    set figs [dict get $sweep figures]
    set lines [list [csvline [list corner temp_c vdd_v sample {*}$figs status note]]]
    set summary {}
    foreach run [dict get $sweep runs] {
        lassign $run out corner at samples
        set folders [run_folders $out [dict get $sweep bench]]
        set vals [values_csv $out]
        foreach v $vals {
            lassign $v r where value
            if {[string match [dict get $sweep row]_* $r]} { lappend summary "$r $value ($where)" }
        }
        foreach p [points_of $at] {
            for {set s 1} {$s <= $samples} {incr s} {
                set dir [find_run $folders $corner $p $s]
                set lf [expr {$dir ne "" ? [log_figures $dir] : [dict create]}]
                set row [list $corner [dict get $p temp] [dict get $p vdd] $s]
                set status ok
                set bad {}
                foreach f $figs {
                    set v [expr {[dict exists $lf $f] ? [dict get $lf $f] : ""}]
                    if {$v ne "" && (![finite $v] || [sentinel $sweep $f $v])} { lappend bad "$f = $v"; set v "" }
                    if {$v eq ""} { set status failed }
                    lappend row $v
                }
                set note ""
                if {$dir eq ""} {
                    set status "not run"
                    set note "no run folder ($::BUILD/$out.log)"
                } elseif {$status ne "ok"} {
                    set note [string trim "[expr {[llength $bad] ? "failure figure [join $bad {, }]; " : ""}][failure_reason $dir]"]
                }
                lappend lines [csvline [list {*}$row $status $note]]
            }
        }
    }
    if {[llength $summary]} { set lines [linsert $lines 0 "# rows in values.csv: [join $summary {; }]"] }
    return $lines
}

# the butterfly's two curves at each VSSA, every 10th point of the 0.002 step (s 0.02 apart)
proc collect_butterfly {name sweep} {
    set lines [list [csvline {vssa_v curve label s q_v qb_v status note}]]
    set labels {a INV1 b INV2}
    set comment {}
    foreach run [dict get $sweep runs] {
        lassign $run out corner at samples
        set folders [run_folders $out butterfly]
        set dir [find_run $folders $corner [dict map {k v} $at { lindex $v 0 }] 0]
        set wave [file join $dir butterfly.txt]
        if {$dir eq "" || ![file isfile $wave]} {
            set why [expr {$dir eq "" ? "no run folder ($::BUILD/$out.log)" : [failure_reason $dir]}]
            foreach vs {0.15 0} { foreach c {a b} {
                lappend lines [csvline [list $vs $c "VSSA $vs V, [dict get $labels $c]" "" "" "" failed $why]]
            } }
            continue
        }
        set lf [log_figures $dir]
        foreach f {hsnm_lift_v hsnm_nolift_v} {
            if {[dict exists $lf $f]} { lappend comment "$f = [dict get $lf $f]" }
        }
        set text [split [string trim [readfile $wave]] \n]
        set head [regexp -all -inline {\S+} [lindex $text 0]]
        set want {q_a_lift qb_a_lift q_b_lift qb_b_lift q_a_nolift qb_a_nolift q_b_nolift qb_b_nolift}
        foreach w $want {
            set k [lsearch -exact $head $w]
            if {$k < 0} { fail "$wave: no column $w (header: $head)" }
            set col($w) $k
        }
        set n 0
        foreach vs {0.15 0} tag {lift nolift} {
            foreach c {a b} {
                set n 0
                foreach line [lrange $text 1 end] {
                    set f [regexp -all -inline {\S+} $line]
                    if {[llength $f] != [llength $head]} { fail "$wave: a line of [llength $f] fields: $line" }
                    if {$n % 10 == 0} {
                        set s [format %.3f [lindex $f 0]]
                        set q [format %.5f [lindex $f $col(q_${c}_$tag)]]
                        set qb [format %.5f [lindex $f $col(qb_${c}_$tag)]]
                        lappend lines [csvline [list $vs $c "VSSA $vs V, [dict get $labels $c]" $s $q $qb ok ""]]
                    }
                    incr n
                }
            }
        }
        if {$n < 100} { fail "$wave: only $n points a curve" }
    }
    if {[llength $comment]} { set lines [linsert $lines 0 "# figures of the run: [join $comment {, }] (smaller lobe's largest square, as the hsnm bench)"] }
    return $lines
}

proc collect_sweep {name sweep} {
    switch -- [dict get $sweep kind] {
        points { set lines [collect_points $name $sweep] }
        samples { set lines [collect_samples $name $sweep] }
        butterfly { set lines [collect_butterfly $name $sweep] }
    }
    file mkdir $::DOCDIR
    set f [open $::DOCDIR/$name.csv w]
    puts $f [header_line $name $sweep]
    puts $f [join $lines \n]
    close $f
    set nrows 0; set nbad 0
    foreach l $lines {
        if {[string index $l 0] eq "#"} continue
        incr nrows
        if {[regexp {,(failed|not run),[^,]*$|,(failed|not run),"} $l]} { incr nbad }
    }
    puts "$::DOCDIR/$name.csv: [expr {$nrows - 1}] rows, $nbad failed or not run"
}

# --- main ----------------------------------------------------------------------------------------

# the sweep that a run (its --out name) belongs to, or {}
proc run_owner {out} {
    dict for {n s} $::SWEEPS {
        foreach run [dict get $s runs] { if {[lindex $run 0] eq $out} { return $n } }
    }
    return ""
}

# Sourced with SWEEPS_LIBRARY set (tests/test_plot.tcl), it only defines the procedures.
if {![info exists SWEEPS_LIBRARY]} {
    set cores 2
    set DRYRUN 0
    set action all
    set names {}
    # sweep -> the runs named alone; a sweep named whole, or not here, runs all its runs
    set ONLY [dict create]
    set whole {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-n"} {
            set DRYRUN 1
        } elseif {$a eq "-j"} {
            set cores [lindex $argv [incr i]]
            if {![string is integer -strict $cores] || $cores < 1 || $cores > 2} { fail "-j takes 1 or 2 (cores)" }
        } elseif {$a in {run collect all}} {
            set action $a
        } elseif {[dict exists $SWEEPS $a]} {
            lappend names $a
            lappend whole $a
        } elseif {[set s [run_owner $a]] ne ""} {
            lappend names $s
            dict lappend ONLY $s $a
        } else {
            fail "unknown sweep or word '$a' (sweeps: [join [dict keys $SWEEPS] {, }]; actions: run collect all)"
        }
    }
    foreach w $whole { dict unset ONLY $w }
    if {![llength $names]} { set names [dict keys $SWEEPS] }
    set names [lsort -unique -command {apply {{a b} {expr {[lsearch [dict keys $::SWEEPS] $a] - [lsearch [dict keys $::SWEEPS] $b]}}}} $names]
    if {$action in {run all}} {
        if {[auto_execok $SIGNOFF] eq ""} { fail "no $SIGNOFF command" }
        foreach n $names { run_sweep $n [dict get $SWEEPS $n] $cores }
    }
    if {$action in {collect all}} {
        foreach n $names { collect_sweep $n [dict get $SWEEPS $n] }
    }
}

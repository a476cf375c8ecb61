#!/usr/bin/env tclsh
# robust.tcl: do the whole-macro figures hang on the step? (make robust; outside CI)
#
#   tclsh tools/robust.tcl [-n] [-j N] [run|collect|all] [NAME ...]
#
# Runs pattern and access at tt (1.2 V, 27 C), ss (0.9 V, 0 C) and ff (0.9 V, 85 C), each with the configuration's
# step control as it stands (`chosen`) and three variants beside it: TMAX halved (--at tmaxdiv=100),
# TMAX doubled (--at tmaxdiv=25) and reltol 5e-4 (a copy of the configuration, written here to
# build/robust/reltol.toml, whose [spice] options line gains reltol=5e-4; nothing else differs).
# Each run is a `signoff sim` in build/robust/NAME (log NAME.log, CPU seconds NAME.time from
# /usr/bin/time). collect reads the runs and writes build/robust/summary.md: every run's end,
# figures and CPU minutes, and each variant's verdict against `chosen` at the same point:
#   pattern: bits_ok equal to chosen's and to 512 (every run ends: a run that stops reads -1);
#   access:  t_access_ns within 1 % of chosen's, hold_bits_ok equal to chosen's.
# A run folder or log that is missing, or a bench line that cannot be read, is an error (exit 1);
# a verdict that fails is written as FAIL and the command exits 1 after writing the summary.
# NAMEs pick runs (default all); -n prints the commands and runs nothing. -j N: runs at once (2).

namespace eval robust {
    variable CONFIG signoff/sram16x16.toml
    variable BUILD build/robust
    # every point pinned in supply and temperature: `signoff sim` runs every point of a bench's
    # rows at the corner along any dimension that --at leaves open
    variable POINTS {tt {vdd 1.2 temp 27} ss {vdd 0.9 temp 0} ff {vdd 0.9 temp 85}}
    variable BENCHES {pattern access}
    # variant -> {--at additions} {configuration}
    variable VARIANTS {
        chosen      {{} main}
        tmax_half   {{tmaxdiv 100} main}
        tmax_double {{tmaxdiv 25} main}
        reltol_5e-4 {{} reltol}
    }
    # access within this fraction of chosen's
    variable ACCESS_TOL 0.01
}

# The runs: a list of dicts {name bench corner at variant config}.
proc robust::runs {} {
    variable POINTS
    variable BENCHES
    variable VARIANTS
    set out {}
    foreach bench $BENCHES {
        foreach {corner at} $POINTS {
            foreach {variant spec} $VARIANTS {
                lassign $spec extra cfg
                set all [dict merge $at $extra]
                set tag ${corner}_[dict get $at vdd]V
                lappend out [dict create name ${bench}_${tag}_$variant bench $bench corner $corner \
                    at $all variant $variant point $tag config $cfg]
            }
        }
    }
    return $out
}

# The options line of the configuration with reltol=5e-4 added; an error when the file has no
# single `options = "..."` line or already sets reltol.
proc robust::reltol_config {text} {
    set n [regexp -all -line {^options = "[^"]*"$} $text]
    if {$n != 1} { error "robust: the configuration has $n options lines (one expected)" }
    regexp -line {^options = "([^"]*)"$} $text -> opts
    if {[regexp -nocase {reltol} $opts]} { error "robust: the options '$opts' already set reltol" }
    regsub -line {^options = "[^"]*"$} $text "options = \"$opts reltol=5e-4\"" text
    return $text
}

# The figures of BENCH's result line in a `signoff sim` log: the line "BENCH CORNER ...: a=1, b=2".
# An error when no such line, more than one, or an unreadable value.
proc robust::figures {log bench} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^$bench \[a-z\]+\[^:\]*: (.*)\$" $line -> rest]} { lappend found $rest }
    }
    if {[llength $found] != 1} { error "robust: [llength $found] result lines of $bench in the log (one expected)" }
    set figs [dict create]
    foreach item [split [lindex $found 0] ,] {
        if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $item -> k v] || ![string is double -strict $v]} {
            error "robust: unreadable figure '$item' in the $bench line"
        }
        dict set figs $k $v
    }
    return $figs
}

# One variant against chosen at the same point: {verdict words}. pattern: bits_ok of both 512
# and equal; access: t_access_ns within ACCESS_TOL of chosen's and hold_bits_ok equal. A figure
# missing from either is an error.
proc robust::judge {bench chosen variant} {
    variable ACCESS_TOL
    foreach d [list $chosen $variant] {
        foreach k [expr {$bench eq "pattern" ? {bits_ok} : {t_access_ns hold_bits_ok}}] {
            if {![dict exists $d $k]} { error "robust: $bench figures lack $k" }
        }
    }
    if {$bench eq "pattern"} {
        set a [dict get $chosen bits_ok]
        set b [dict get $variant bits_ok]
        set ok [expr {$a == 512 && $b == 512}]
        return [list [expr {$ok ? "pass" : "FAIL"}] "bits_ok $b (chosen $a)"]
    }
    set a [dict get $chosen t_access_ns]
    set b [dict get $variant t_access_ns]
    if {$a <= 0} { error "robust: chosen access $a ns is not a time" }
    set dev [expr {($b - $a) / $a}]
    set ok [expr {abs($dev) <= $ACCESS_TOL && [dict get $chosen hold_bits_ok] == [dict get $variant hold_bits_ok]}]
    return [list [expr {$ok ? "pass" : "FAIL"}] [format "t_access %.4f ns (chosen %.4f, %+.2f %%), hold_bits_ok %s (chosen %s)" \
        $b $a [expr {$dev * 100}] [dict get $variant hold_bits_ok] [dict get $chosen hold_bits_ok]]]
}

proc robust::readfile {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# CPU minutes from /usr/bin/time's "cpu_s USER SYS" line.
proc robust::cpu_min {path} {
    if {![regexp {cpu_s ([0-9.]+) ([0-9.]+)} [readfile $path] -> u s]} { error "robust: no cpu_s line in $path" }
    return [expr {($u + $s) / 60.0}]
}

proc robust::command {r} {
    variable CONFIG
    variable BUILD
    set cfg [expr {[dict get $r config] eq "main" ? $CONFIG : "$BUILD/reltol.toml"}]
    set cmd [list signoff sim $cfg [dict get $r bench] --corner [dict get $r corner]]
    dict for {k v} [dict get $r at] { lappend cmd --at $k=$v }
    lappend cmd --out $BUILD/[dict get $r name]
    return $cmd
}

proc robust::run_all {runs jobs dry} {
    variable CONFIG
    variable BUILD
    file mkdir $BUILD
    if {!$dry} {
        set f [open $BUILD/reltol.toml w]
        puts -nonewline $f "# written by tools/robust.tcl: $CONFIG with reltol=5e-4 added to its options\n"
        puts -nonewline $f [reltol_config [readfile $CONFIG]]
        close $f
    }
    set queue $runs
    set running 0
    set ::robust::done 0
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set r [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set name [dict get $r name]
            set cmd [concat [list /usr/bin/time -f "cpu_s %U %S" -o $BUILD/$name.time] [command $r]]
            puts "robust: $cmd"
            if {$dry} { continue }
            set ch [open |[concat $cmd [list 2>@1]] r]
            set lf [open $BUILD/$name.log w]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list robust::finished $ch $lf $name]
            incr running
        }
        if {$running} {
            vwait ::robust::done
            incr running -1
        }
    }
}

proc robust::finished {ch lf name} {
    puts -nonewline $lf [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    # a non-zero exit (a row the run did not meet, or a crash) is printed; the verdict is collect's,
    # from the run's log and folder, where a run that gave no bench line is an error
    set code [catch {close $ch} msg]
    close $lf
    puts "robust: $name ended[expr {$code ? " with a non-zero exit ([string trim $msg]); collect reads its log" : ""}]"
    incr ::robust::done
}

proc robust::collect {runs} {
    variable BUILD
    set rows {}
    set res [dict create]
    set fails 0
    foreach r $runs {
        set name [dict get $r name]
        set log $BUILD/$name.log
        if {![file exists $log]} { error "robust: $log is missing (run it first)" }
        set figs [figures [readfile $log] [dict get $r bench]]
        dict set res $name $figs
        dict set res $name,cpu [cpu_min $BUILD/$name.time]
    }
    lappend rows "| run | point | variant | figures | CPU min | against chosen |" "|---|---|---|---|---|---|"
    foreach r $runs {
        set name [dict get $r name]
        set figs [dict get $res $name]
        set chosen [string map [list _[dict get $r variant] _chosen] $name]
        set key [expr {[dict get $r bench] eq "pattern" ? {bits_ok} : {t_access_ns hold_bits_ok}}]
        set shown [join [lmap k $key { if {[dict exists $figs $k]} { format %s=%s $k [dict get $figs $k] } else { format "%s missing" $k } }] {, }]
        if {[dict get $r variant] eq "chosen"} {
            set verdict "-"
            if {[dict get $r bench] eq "pattern" && [dict get $figs bits_ok] != 512} { set verdict "FAIL (bits_ok [dict get $figs bits_ok])"; incr fails }
        } else {
            lassign [judge [dict get $r bench] [dict get $res $chosen] $figs] v words
            if {$v ne "pass"} { incr fails }
            set verdict "$v: $words"
        }
        lappend rows [format "| %s | %s %s | %s | %s | %.1f | %s |" $name [dict get $r bench] [dict get $r point] \
            [dict get $r variant] $shown [dict get $res $name,cpu] $verdict]
    }
    set f [open $BUILD/summary.md w]
    puts $f [join $rows \n]
    close $f
    puts [join $rows \n]
    return $fails
}

proc robust::main {argv} {
    set jobs 2
    set dry 0
    set what all
    set names {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            -n { set dry 1 }
            -j { set argv [lassign $argv jobs] }
            run - collect - all { set what $a }
            default { lappend names $a }
        }
    }
    set runs [runs]
    if {[llength $names]} {
        set runs [lmap r $runs { expr {[dict get $r name] in $names ? $r : [continue]} }]
        if {![llength $runs]} { error "robust: no run named $names" }
    }
    if {$what in {run all}} { run_all $runs $jobs $dry }
    if {$dry || $what eq "run"} { return 0 }
    return [collect $runs]
}

if {[info exists argv0] && [file tail $argv0] eq "robust.tcl"} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {robust::main $argv} fails]} {
        puts stderr $fails
        exit 1
    }
    exit [expr {$fails ? 1 : 0}]
}

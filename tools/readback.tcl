#!/usr/bin/env tclsh
# readback.tcl: read-back and access measurements of the whole-macro benches of sram16x16.
#
# A bench deck writes its waveforms with ngspice's `wrdata` (wr_singlescale, wr_vecnames) to
# `q.txt` in its run folder; this script reads them and prints the figures as `name = value`:
#
#     tclsh tools/readback.tcl SCHEDULE [FILE]   SCHEDULE: checker | words | shortclk | w1r0 | rettrip | listed
#     tclsh tools/readback.tcl access [FILE]     read access from CLK rise, worst bit and edge
#
# FILE defaults to $SIGNOFF_DIR/q.txt (./q.txt without SIGNOFF_DIR). The schedule of each bench
# (which cycle reads which word) is written here once, as the deck's sources make it: one table
# of check builders (readback::BUILDERS), each taking (columns, t0, tcyc). A Q column, a time or
# a sample that is missing or unreadable fails the run: exit 1 and bits_ok = -1 (access:
# t_access_ns = 1e9, hold_bits_ok = -1); a file that is not UTF-8 text fails with exit 1 and no
# figure. Sourced (tests/test_readback.tcl), it only defines the namespace readback.

namespace eval readback {
    variable NBITS 16
    variable NS 1e-9
    # Q is sampled this long before the next CLK rise
    variable EARLY [expr {0.2 * 1e-9}]
    variable USAGE "usage: tclsh tools/readback.tcl SCHEDULE \[FILE\]   SCHEDULE: checker | words | shortclk | w1r0 | rettrip | listed
       tclsh tools/readback.tcl access \[FILE\]     read access from CLK rise, worst bit and edge
FILE defaults to \$SIGNOFF_DIR/q.txt."
    # a field is what Python's str.split() leaves between its whitespace characters
    variable FIELD "\[^\t\n\v\f\r\x1c-\x1f \x85\xa0\u1680\u2000-\u200a\u2028\u2029\u202f\u205f\u3000\]+"
    # the numbers that Python's float() reads (ASCII digits): digits with single underscores
    # between them, a point, an exponent; inf, infinity and nan in any case
    variable DIGITS {[0-9](?:_?[0-9])*}
    variable NUMBER "^\[+-\]?(?:(?:(?:(?:$DIGITS)?\\.$DIGITS|$DIGITS\\.?)(?:\[eE\]\[+-\]?$DIGITS)?)|inf|infinity|nan)\$"
    # UTF-8 as Python's strict decoder takes it (no overlong forms, surrogates or > U+10FFFF)
    variable UTF8 {^(?:[\x00-\x7f]|[\xc2-\xdf][\x80-\xbf]|\xe0[\xa0-\xbf][\x80-\xbf]|[\xe1-\xec\xee\xef][\x80-\xbf]{2}|\xed[\x80-\x9f][\x80-\xbf]|\xf0[\x90-\xbf][\x80-\xbf]{2}|[\xf1-\xf3][\x80-\xbf]{3}|\xf4[\x80-\x8f][\x80-\xbf]{2})*$}
}

# The waveform file cannot give the figure: the run fails with the -1 figures.
proc readback::fail {msg} {
    throw {READBACK MEASURE} $msg
}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: a dict from
# the lower-cased header names to their lists of samples.
proc readback::read_wrdata {path} {
    variable FIELD
    variable NUMBER
    variable UTF8
    if {![file isfile $path]} { fail "no waveform file $path" }
    set f [open $path rb]
    set bytes [read $f]
    close $f
    if {[regexp {[\x80-\xff]} $bytes] && ![regexp $UTF8 $bytes]} {
        # Python's open() stops here with a UnicodeDecodeError: no figure, exit 1
        error "$path is not UTF-8 text" {} {READBACK ENCODING}
    }
    set lines [split [string map {\r\n \n \r \n} [encoding convertfrom utf-8 $bytes]] \n]
    set header [regexp -all -inline $FIELD [lindex $lines 0]]
    if {[llength $header] == 0 || [lindex $header 0] ne "time"} {
        fail "$path: first line is not a wrdata header with time"
    }
    set names [lmap h $header { string tolower $h }]
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    set nnames [llength $names]
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set parts [regexp -all -inline $FIELD $line]
        if {[llength $parts] == 0} { continue }
        if {[llength $parts] != $nnames} {
            fail "$path:$lineno: [llength $parts] fields, header has $nnames"
        }
        set vals {}
        set nan 0
        foreach p $parts {
            if {![regexp -nocase $NUMBER $p]} { fail "$path:$lineno: unreadable number" }
            if {[string match -nocase *nan $p]} {
                set nan 1
                lappend vals 0.0
            } else {
                lappend vals [scan [string map {_ {}} $p] %f]
            }
        }
        if {$nan} { fail "$path:$lineno: nan" }
        foreach n $names v $vals { dict lappend cols $n $v }
    }
    if {[llength [dict get $cols time]] < 2} { fail "$path: fewer than two samples" }
    return $cols
}

proc readback::column {cols name} {
    set key [string tolower $name]
    if {![dict exists $cols $key]} { fail "no column $name" }
    return [dict get $cols $key]
}

# Linear interpolation of y at time `when`; outside the run it is an error.
proc readback::value_at {t y when} {
    if {$when < [lindex $t 0] || $when > [lindex $t end]} {
        fail [format "sample at %.4g s lies outside the run (%.4g..%.4g s)" \
            $when [lindex $t 0] [lindex $t end]]
    }
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $when} { set lo $mid } else { set hi $mid }
    }
    set tlo [lindex $t $lo]
    set thi [lindex $t $hi]
    if {$thi == $tlo} { return [lindex $y $hi] }
    set ylo [lindex $y $lo]
    try {
        expr {$ylo + ([lindex $y $hi] - $ylo) * ($when - $tlo) / ($thi - $tlo)}
    } trap {ARITH DOMAIN} {} {
        # inf samples: Python's interpolation gives nan, above no threshold; so is -Inf
        return -Inf
    }
}

# First time after `after` at which y crosses `level` in the given direction (before `before`,
# when given), or "" when it does not.
proc readback::crossing {t y level rising after {before ""}} {
    set n [llength $t]
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $t $k] <= $after} { continue }
        set tp [lindex $t [expr {$k - 1}]]
        if {$before ne "" && $tp > $before} { break }
        set a [lindex $y [expr {$k - 1}]]
        set b [lindex $y $k]
        if {$rising ? ($a < $level && $level <= $b) : ($a > $level && $level >= $b)} {
            return [expr {$tp + ([lindex $t $k] - $tp) * ($level - $a) / ($b - $a)}]
        }
    }
    return ""
}

# --- schedules: {sample time, expected word, label} for every checked read ------------------
# Each deck sets its first cycle's CLK rise t0 and its cycle tcyc (the cycle follows the
# corner's supply) and writes them as the columns v(t0_ns) and v(tcyc_ns) of its q.txt; the
# schedules below count in cycles, so the deck and this script share one definition of time.

# {t0 tcyc} in seconds from the deck's v(t0_ns) and v(tcyc_ns) columns.
proc readback::timebase {cols} {
    variable NS
    set t0 [expr {[lindex [column $cols v(t0_ns)] 0] * $NS}]
    set tcyc [expr {[lindex [column $cols v(tcyc_ns)] 0] * $NS}]
    if {!($t0 > 0 && $tcyc > 0)} { fail [format "bad time base t0 %.4g s, tcyc %.4g s" $t0 $tcyc] }
    list $t0 $tcyc
}

proc readback::checker_word {a inverse} {
    set w [expr {$a % 2 == 0 ? 0xAAAA : 0x5555}]
    expr {$inverse ? $w ^ 0xFFFF : $w}
}

# Sixteen different words, each address bit in four data bits, true and complement.
proc readback::distinct_word {a inverse} {
    set nib [expr {$a & 0xF}]
    set w [expr {$nib | ((~$nib & 0xF) << 4) | ($nib << 8) | ((~$nib & 0xF) << 12)}]
    expr {$inverse ? $w ^ 0xFFFF : $w}
}

# Cycles 2..17 write, 18..33 read, 34..49 write the inverse, 50..65 read it.
proc readback::four_phase {word t0 tcyc} {
    variable EARLY
    set checks {}
    for {set n 18} {$n < 66} {incr n} {
        if {$n >= 34 && $n < 50} { continue }
        set inverse [expr {$n >= 50}]
        set a [expr {$n - 18 - ($inverse ? 32 : 0)}]
        lappend checks [list [expr {$t0 + ($n + 1) * $tcyc - $EARLY}] [$word $a $inverse] "cycle $n addr $a"]
    }
    return $checks
}

# The access bench: cycles 4..9 read addresses 15, 14, 15, ... holding 0x0000 / 0xFFFF.
# Returns {timed holds}: the timed reads {clk rise, word, previous word}, reads 2..6, and the
# hold checks: Q just before CLK falls and just before the next rise, every read.
proc readback::access_reads {t0 tcyc} {
    variable EARLY
    set timed {}
    set holds {}
    set prev ""
    for {set n 4} {$n < 10} {incr n} {
        set word [expr {$n % 2 == 0 ? 0x0000 : 0xFFFF}]
        set rise [expr {$t0 + $n * $tcyc}]
        if {$prev ne ""} { lappend timed [list $rise $word $prev] }
        lappend holds [list [expr {$rise + $tcyc / 2 - $EARLY}] $word "cycle $n before CLK fall"]
        lappend holds [list [expr {$rise + $tcyc - $EARLY}] $word "cycle $n before next rise"]
        set prev $word
    }
    list $timed $holds
}

# Checks for reads in cycles n with expected words: {{n word} ...}.
proc readback::reads_at {pairs t0 tcyc} {
    variable EARLY
    lmap p $pairs {
        lassign $p n w
        list [expr {$t0 + ($n + 1) * $tcyc - $EARLY}] $w "cycle $n"
    }
}

# Retention round trip: writes in cycles 2..17, idle cycle 18, the clock stops; RET and 0.7 V;
# the clock resumes for two idle cycles, then reads addresses 0..15 from cycle rd0 on, which the
# deck chooses (the stopped clock spans whole cycles) and writes as the column v(rd0_cyc).
proc readback::first_read_cycle {cols} {
    set rd0 [lindex [column $cols v(rd0_cyc)] 0]
    if {$rd0 != floor($rd0) || $rd0 < 21 || fmod($rd0 - 2, 16) != 0} {
        fail "first read cycle $rd0 is not a cycle at address 0 after the excursion"
    }
    expr {entier($rd0)}
}

# A schedule that carries its expectations (tests/cases/schedule20.sp, tests/cases/gen_schedule.tcl):
# bench-only columns v(exp_rd) (above 0.5 in a read cycle), v(exp_word) (the word it must read, as
# a number) and v(exp_bits) (16 x the reads). Every cycle whose sample point lies inside the run is
# looked at; a run that holds fewer reads than v(exp_bits) says, or a word that is no whole number
# of 0..65535, fails.
proc readback::listed_reads {cols t0 tcyc} {
    variable EARLY
    variable NBITS
    set t [column $cols time]
    set rd [column $cols v(exp_rd)]
    set w [column $cols v(exp_word)]
    set nb [lindex [column $cols v(exp_bits)] 0]
    if {!($nb > 0) || $nb != floor($nb) || fmod($nb, $NBITS) != 0} {
        fail "v(exp_bits) $nb is not a positive multiple of $NBITS"
    }
    set want [expr {entier($nb) / $NBITS}]
    set tend [lindex $t end]
    set checks {}
    for {set n 0} {$t0 + ($n + 1) * $tcyc - $EARLY <= $tend} {incr n} {
        set when [expr {$t0 + ($n + 1) * $tcyc - $EARLY}]
        if {!([value_at $t $rd $when] > 0.5)} { continue }
        set x [value_at $t $w $when]
        set word [expr {round($x)}]
        if {abs($x - $word) > 0.01 || $word < 0 || $word > 0xFFFF} {
            fail [format "cycle %d: expected word %s is no 16-bit number" $n $x]
        }
        lappend checks [list $when $word "cycle $n"]
    }
    if {[llength $checks] != $want} { fail "the run holds [llength $checks] of its $want reads" }
    return $checks
}

# The one table of check builders: schedule -> lambda (columns, t0, tcyc) -> checks.
namespace eval readback {
    variable BUILDERS [dict create \
        checker {{cols t0 tcyc} { four_phase checker_word $t0 $tcyc } ::readback} \
        words {{cols t0 tcyc} { four_phase distinct_word $t0 $tcyc } ::readback} \
        shortclk {{cols t0 tcyc} {
            # F6: cycles 4..9 read 15, 14, ... (0x0000 / 0xFFFF) with a short CLK-high phase
            reads_at [lmap n {4 5 6 7 8 9} { list $n [expr {$n % 2 == 0 ? 0x0000 : 0xFFFF}] }] $t0 $tcyc
        } ::readback} \
        w1r0 {{cols t0 tcyc} {
            # F7: row 5 written 1 -> 0 (cycle 3), read in cycle 4; 0 -> 1 (5), read (6); 1 -> 0 (7), read (8)
            reads_at {{4 0x0000} {6 0xFFFF} {8 0x0000}} $t0 $tcyc
        } ::readback} \
        listed {{cols t0 tcyc} { listed_reads $cols $t0 $tcyc } ::readback} \
        rettrip {{cols t0 tcyc} {
            # addresses 0..15 holding the checkerboard, from the deck's first read cycle on
            set rd0 [first_read_cycle $cols]
            set pairs {}
            for {set a 0} {$a < 16} {incr a} { lappend pairs [list [expr {$rd0 + $a}] [checker_word $a 0]] }
            reads_at $pairs $t0 $tcyc
        } ::readback}]
}

proc readback::checks {what cols t0 tcyc} {
    variable BUILDERS
    apply [dict get $BUILDERS $what] $cols $t0 $tcyc
}

# Bits read back right, and the misses as {label bit wanted got}: {ok misses}.
proc readback::count_bits {cols checks {vth ""}} {
    variable NBITS
    set t [column $cols time]
    if {$vth eq ""} { set vth [expr {[lindex [column $cols v(vdd)] end] / 2}] }
    set q {}
    for {set i 0} {$i < $NBITS} {incr i} { lappend q [column $cols v(q$i)] }
    set ok 0
    set misses {}
    foreach c $checks {
        lassign $c when word label
        for {set i 0} {$i < $NBITS} {incr i} {
            set want [expr {($word >> $i) & 1}]
            set got [expr {[value_at $t [lindex $q $i] $when] > $vth ? 1 : 0}]
            if {$got == $want} { incr ok } else { lappend misses [list $label $i $want $got] }
        }
    }
    list $ok $misses
}

# Worst CLK-rise-to-Q time over `reads` = {{clk rise time, expected word, previous word} ...}:
# {time {bit edge tclk}}. Only bits that change are timed (a bit that holds has no edge); each
# must cross VDD/2 in its own direction before the next CLK rise, or the read fails.
proc readback::access {cols reads tcyc} {
    variable NBITS
    variable NS
    set t [column $cols time]
    set vdd [lindex [column $cols v(vdd)] end]
    set clk [column $cols v(clk)]
    set q {}
    for {set i 0} {$i < $NBITS} {incr i} { lappend q [column $cols v(q$i)] }
    set worst -1.0
    set where ""
    set level [expr {$vdd / 2}]
    foreach r $reads {
        lassign $r rise_guess word prev
        set tclk [crossing $t $clk $level 1 [expr {$rise_guess - 1 * $NS}] [expr {$rise_guess + 1 * $NS}]]
        if {$tclk eq ""} { fail [format "no CLK rise near %.4g s" $rise_guess] }
        for {set i 0} {$i < $NBITS} {incr i} {
            set want [expr {($word >> $i) & 1}]
            set was [expr {($prev >> $i) & 1}]
            if {$want == $was} { continue }
            set tq [crossing $t [lindex $q $i] $level [expr {$want == 1}] $tclk [expr {$tclk + $tcyc}]]
            if {$tq eq ""} {
                fail [format "Q%d never %s after CLK at %.4g s" $i [expr {$want ? "rose" : "fell"}] $tclk]
            }
            if {$tq - $tclk > $worst} {
                set worst [expr {$tq - $tclk}]
                set where [list $i [expr {$want ? "rise" : "fall"}] $tclk]
            }
        }
    }
    if {$where eq ""} { fail "no bit changed in the timed reads" }
    list $worst $where
}

proc readback::main {argv} {
    variable NS
    variable USAGE
    variable BUILDERS
    if {[llength $argv] < 1} {
        puts stderr $USAGE
        return 2
    }
    set what [lindex $argv 0]
    if {[llength $argv] > 1} {
        set path [lindex $argv 1]
    } else {
        set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
        set path [file join $dir q.txt]
    }
    try {
        set cols [read_wrdata $path]
        lassign [timebase $cols] t0 tcyc
        if {$what eq "access"} {
            lassign [access_reads $t0 $tcyc] timed holds
            lassign [access $cols $timed $tcyc] tacc where
            lassign $where bit edge tclk
            lassign [count_bits $cols $holds] ok misses
            puts [format "t_access_ns = %.4f" [expr {$tacc / $NS}]]
            puts [format "# worst: Q%d %s after the CLK rise at %.2f ns" $bit $edge [expr {$tclk / $NS}]]
            puts "hold_bits_ok = $ok"
            foreach m [lrange $misses 0 7] {
                lassign $m label b want got
                puts "# miss: $label bit $b wanted $want read $got"
            }
        } elseif {[dict exists $BUILDERS $what]} {
            lassign [count_bits $cols [checks $what $cols $t0 $tcyc]] ok misses
            puts "bits_ok = $ok"
            if {$what eq "shortclk"} {
                lassign [access $cols [lindex [access_reads $t0 $tcyc] 0] $tcyc] tacc
                puts [format "t_access_ns = %.4f" [expr {$tacc / $NS}]]
            }
            puts "bits_missed = [llength $misses]"
            foreach m [lrange $misses 0 7] {
                lassign $m label bit want got
                puts "# miss: $label bit $bit wanted $want read $got"
            }
        } else {
            fail "unknown schedule $what"
        }
    } trap {READBACK MEASURE} msg {
        puts stderr "readback: $msg"
        if {$what eq "access"} {
            puts "t_access_ns = 1e9"
            puts "hold_bits_ok = -1"
        } else {
            puts "bits_ok = -1"
        }
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [readback::main $::argv]
}

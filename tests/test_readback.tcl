#!/usr/bin/env tclsh
# test_readback.tcl: known-answer tests of tools/readback.tcl (the read-back and access
# measurements of the whole-macro benches).
#   tclsh tests/test_readback.tcl     prints test_readback_failed = N and exits 1 if N > 0
# Waves are drawn here with known answers: every bit right (512), one flipped or late bit (511,
# naming its cycle and bit), a read-access time of 2.345 ns on one bit and edge (printed to
# 1e-4 ns, so a factor of 2, a swapped edge or a sign shows), the worst bit, edge and read with
# unequal values in both orders; missing, truncated and garbled files must fail (exit 1 and a
# failing figure; a file that is not UTF-8 text, exit 1 and no figure, as the Python script did).
package require tcltest
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]
source tools/readback.tcl

set NS 1e-9
set T0 [expr {300 * $NS}]
set TCYC [expr {20 * $NS}]
set TMP [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_readback_[pid]]
file mkdir $TMP
set WAVE [file join $TMP q.txt]

# --- helpers ------------------------------------------------------------------------------

# A wrdata file: header "time NAMES", one row a sample; cols is an ordered dict name -> samples.
proc write_wave {path t cols {fmt %.6e}} {
    set f [open $path w]
    puts $f "time [dict keys $cols]"
    for {set k 0} {$k < [llength $t]} {incr k} {
        set row [list [format $fmt [lindex $t $k]]]
        dict for {n v} $cols { lappend row [format $fmt [lindex $v $k]] }
        puts $f [join $row " "]
    }
    close $f
}

# Q waveforms that show each expected word from 5 ns after its cycle's rise (the Python tests'
# macro_wave). -flip {check bit} reads that bit wrong; -late {check bit} makes that bit settle
# 0.1 ns after its sample point (an edge on the wrong side of the sample); -extra adds columns
# held at one value.
proc macro_wave {checks args} {
    set o [dict merge [dict create -vdd 1.2 -flip {} -late {} -tcyc $::TCYC -t0 $::T0 -extra {}] $args]
    set vdd [dict get $o -vdd]
    set tcyc [dict get $o -tcyc]
    set flip [dict get $o -flip]
    set late [dict get $o -late]
    set t {0.0}
    set q [lrepeat 16 {0.0}]
    set step {{when levels} {
        upvar 1 t t q q
        lappend t $when [expr {$when + 0.05e-9}]
        for {set b 0} {$b < 16} {incr b} {
            set qb [lindex $q $b]
            lappend qb [lindex $qb end] [lindex $levels $b]
            lset q $b $qb
        }
    }}
    set idx 0
    foreach c $checks {
        lassign $c when word
        set levels {}
        for {set b 0} {$b < 16} {incr b} { lappend levels [expr {(($word >> $b) & 1) * $vdd}] }
        if {$flip ne "" && [lindex $flip 0] == $idx} {
            set b [lindex $flip 1]
            lset levels $b [expr {$vdd - [lindex $levels $b]}]
        }
        set right $levels
        set islate [expr {$late ne "" && [lindex $late 0] == $idx}]
        if {$islate} { lset levels [lindex $late 1] [lindex $q [lindex $late 1] end] }
        apply $step [expr {$when + $::readback::EARLY - $tcyc + 5e-9}] $levels
        if {$islate} { apply $step [expr {$when + 0.1e-9}] $right }
        incr idx
    }
    lappend t [expr {[lindex $checks end 0] + 10e-9}]
    for {set b 0} {$b < 16} {incr b} { lset q $b [concat [lindex $q $b] [lindex $q $b end]] }
    set n [llength $t]
    set cols [dict create v(vdd) [lrepeat $n $vdd] \
        v(t0_ns) [lrepeat $n [expr {[dict get $o -t0] / 1e-9}]] v(tcyc_ns) [lrepeat $n [expr {$tcyc / 1e-9}]]]
    dict for {name v} [dict get $o -extra] { dict set cols $name [lrepeat $n $v] }
    for {set b 0} {$b < 16} {incr b} { dict set cols v(q$b) [lindex $q $b] }
    list $t $cols
}

# The columns of a written wave as the script reads them (time included).
proc readcols {t cols} {
    dict merge [dict create time $t] $cols
}

# A whole access bench as its deck runs it: CLK rises every cycle 0..10 with its 50 % point
# exactly at t0 + n tcyc (0.1 ns edges), CE reads cycles 4..9 alternating 0x0000 / 0xFFFF, and
# each changing bit crosses VDD/2 exactly `delay` after its read's CLK rise (0.1 ns edge centred
# there): delays is a dict {cycle bit} -> ns, default 1.2 ns. Q holds 0x0000 before cycle 4.
proc bench_wave {path delays {t0 150e-9} {tcyc 10e-9} {vdd 1.2}} {
    set h 0.05e-9
    set pts [dict create v(clk) {}]
    for {set b 0} {$b < 16} {incr b} { dict set pts v(q$b) [list 0.0 0.0] }
    dict set pts v(clk) [list 0.0 0.0]
    for {set n 0} {$n <= 10} {incr n} {
        set rise [expr {$t0 + $n * $tcyc}]
        set fall [expr {$rise + $tcyc / 2}]
        dict lappend pts v(clk) [expr {$rise - $h}] 0.0 [expr {$rise + $h}] $vdd \
            [expr {$fall - $h}] $vdd [expr {$fall + $h}] 0.0
    }
    set prev 0
    for {set n 4} {$n <= 9} {incr n} {
        set word [expr {$n % 2 == 0 ? 0x0000 : 0xFFFF}]
        set rise [expr {$t0 + $n * $tcyc}]
        for {set b 0} {$b < 16} {incr b} {
            set was [expr {($prev >> $b) & 1}]
            set want [expr {($word >> $b) & 1}]
            if {$was == $want} { continue }
            set d [expr {[dict exists $delays [list $n $b]] ? [dict get $delays [list $n $b]] : 1.2}]
            set c [expr {$rise + $d * 1e-9}]
            dict lappend pts v(q$b) [expr {$c - $h}] [expr {$was * $vdd}] [expr {$c + $h}] [expr {$want * $vdd}]
        }
        set prev $word
    }
    set tend [expr {$t0 + 11 * $tcyc}]
    # one time axis: the union of every signal's corners, each signal linear between its own
    set times [list $tend]
    dict for {name p} $pts { foreach {tt v} $p { lappend times $tt } }
    set times [lsort -real -unique $times]
    set cols [dict create v(vdd) [lrepeat [llength $times] $vdd] \
        v(t0_ns) [lrepeat [llength $times] [expr {$t0 / 1e-9}]] \
        v(tcyc_ns) [lrepeat [llength $times] [expr {$tcyc / 1e-9}]]]
    set names v(clk)
    for {set b 0} {$b < 16} {incr b} { lappend names v(q$b) }
    foreach name $names {
        set p [dict get $pts $name]
        lappend p $tend [lindex $p end]
        set ts {}
        set ys {}
        foreach {tt v} $p { lappend ts $tt; lappend ys $v }
        dict set cols $name [lmap tt $times { readback::value_at $ts $ys $tt }]
    }
    write_wave $path $times $cols %.12e
}

# Run the script as signoff does: {exit code, output (stdout and stderr)}.
proc run {args} {
    set code 0
    if {[catch {exec tclsh tools/readback.tcl {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    list $code $out
}
# every value printed under a name, in order
proc figures {out name} {
    lmap {- v} [regexp -all -line -inline "^[string map {( \\( ) \\)} $name] = (\\S+)\$" $out] { set v }
}
proc misslines {out} { regexp -all -line -inline {^# miss: .*$} $out }
# the error of a script body: its error code, READBACK MEASURE for a refused measurement
proc refused {body} {
    if {![catch {uplevel 1 $body} msg opts]} { return "no error" }
    lrange [dict get $opts -errorcode] 0 1
}
proc near {v want tol} { expr {[string is double -strict $v] && abs($v - $want) <= $tol} }

# --- the cases of the first (Python) test file, carried over -------------------------

proc run_checker {args} {
    set checks [readback::checks checker {} $::T0 $::TCYC]
    lassign [macro_wave $checks {*}$args] t cols
    write_wave $::WAVE $t $cols
    readback::count_bits [readback::read_wrdata $::WAVE] $checks
}

test all-right-is-512 "every bit read right counts 512, no miss" -body {
    run_checker
} -result {512 {}}

test one-wrong-bit-is-511 "one flipped bit counts 511 and names its check, bit and levels" -body {
    lassign [run_checker -flip {20 7}] ok misses
    list $ok $misses
} -result {511 {{{cycle 54 addr 4} 7 0 1}}}

test bit-settling-after-the-sample-is-a-miss "a bit that settles 0.1 ns after its sample is a miss" -body {
    lassign [run_checker -late {3 0}] ok misses
    list $ok $misses
} -result {511 {{{cycle 21 addr 3} 0 1 0}}}

test schedules-differ-and-cover-both-values "words: 16 different words; checker: AAAA, 5555, inverse" -body {
    set words [lmap c [lrange [readback::checks words {} $T0 $TCYC] 0 15] { lindex $c 1 }]
    set checker [lmap c [readback::checks checker {} $T0 $TCYC] { lindex $c 1 }]
    list [llength [lsort -unique $words]] [format %04X [lindex $checker 0]] \
        [format %04X [lindex $checker 1]] [format %04X [lindex $checker 16]]
} -result {16 AAAA 5555 5555}

test missing-file-fails "a missing file is refused and the run fails with bits_ok = -1" -body {
    set none [file join $TMP none.txt]
    lassign [run checker $none] code out
    list [refused { readback::read_wrdata $none }] $code [figures $out bits_ok]
} -result {{READBACK MEASURE} 1 -1}

test garbled-and-short-rows-fail "tests/cases garbled_q.txt and short_row_q.txt are refused" -body {
    lmap name {garbled_q.txt short_row_q.txt} { refused { readback::read_wrdata tests/cases/$name } }
} -result {{READBACK MEASURE} {READBACK MEASURE}}

test time-base-from-the-file "a 10 ns deck reads 512 on its own time base; a 20 ns schedule runs past it" -body {
    set checks10 [readback::checks checker {} $T0 10e-9]
    lassign [macro_wave $checks10 -tcyc 10e-9] t cols
    write_wave $WAVE $t $cols
    set got [readback::read_wrdata $WAVE]
    lassign [readback::timebase $got] t0 tcyc
    list [expr {$t0 == $T0}] [expr {$tcyc == 10e-9}] \
        [lindex [readback::count_bits $got [readback::checks checker $got $t0 $tcyc]] 0] \
        [refused { readback::count_bits $got [readback::checks checker $got $T0 $TCYC] }]
} -result {1 1 512 {READBACK MEASURE}}

test missing-time-base-fails "a file without v(t0_ns) and v(tcyc_ns) is refused; the run fails" -body {
    write_wave $WAVE {0 1e-9} [dict create v(vdd) {1.2 1.2} v(q0) {0 0}]
    lassign [run checker $WAVE] code out
    list [refused { readback::timebase [readback::read_wrdata $WAVE] }] $code [figures $out bits_ok]
} -result {{READBACK MEASURE} 1 -1}

test retention-first-read-cycle "rettrip reads from the file's rd0: 50 reads at 50..65, 45 and 18 refused" -body {
    set res {}
    foreach rd0 {50 45 18} {
        set cols [dict create time {0.0 1e-6} v(rd0_cyc) [list $rd0 $rd0]]
        if {$rd0 == 50} {
            set checks [readback::checks rettrip $cols $T0 $TCYC]
            lappend res [llength $checks] \
                [near [lindex $checks 0 0] [expr {$T0 + 51 * $TCYC - $readback::EARLY}] 1e-20] \
                [format %04X [lindex $checks 0 1]] [format %04X [lindex $checks 1 1]] \
                [lindex $checks 0 2] [lindex $checks 15 2]
        } else {
            lappend res [refused { readback::checks rettrip $cols $T0 $TCYC }]
        }
    }
    lappend res [refused { readback::checks rettrip [dict create time {0.0 1e-6}] $T0 $TCYC }]
} -result {16 1 AAAA 5555 {cycle 50} {cycle 65} {READBACK MEASURE} {READBACK MEASURE} {READBACK MEASURE}}

test run-that-stopped-short-fails "a run cut at half its samples is refused, and the run reads -1" -body {
    set checks [readback::checks checker {} $T0 $TCYC]
    lassign [macro_wave $checks] t cols
    set cut [expr {[llength $t] / 2 - 1}]
    write_wave $WAVE [lrange $t 0 $cut] [dict map {k v} $cols { lrange $v 0 $cut }]
    lassign [run checker $WAVE] code out
    list [refused { readback::count_bits [readback::read_wrdata $WAVE] $checks }] $code [figures $out bits_ok]
} -result {{READBACK MEASURE} 1 -1}

test missing-q-column-fails "a file that lost its Q columns is refused" -body {
    write_wave $WAVE {0 1e-9} [dict create v(vdd) {1.2 1.2} v(q0) {0 0}]
    refused { readback::count_bits [readback::read_wrdata $WAVE] [readback::checks checker {} $T0 $TCYC] }
} -result {READBACK MEASURE}

# AccessTest.wave: CLK rises at 10 ns (0.1 ns edge); bit i moves delays(i) ns after CLK's 50 %
# point; the columns as read (time included)
proc access_wave {delays} {
    set vdd 1.0
    set t {0 10e-9 10.1e-9}
    set clk [list 0 0 $vdd]
    set q [lrepeat 16 {0.0 0.0 0.0}]
    set events [lsort -real -unique [lmap d [dict values $delays] { expr {10.05e-9 + $d * 1e-9} }]]
    foreach e $events {
        lappend t [expr {$e - 0.05e-9}] [expr {$e + 0.05e-9}]
        lappend clk $vdd $vdd
        for {set i 0} {$i < 16} {incr i} {
            set hit [expr {[dict exists $delays $i] && abs(10.05e-9 + [dict get $delays $i] * 1e-9 - $e) < 1e-15}]
            set before [lindex $q $i end]
            lset q $i [concat [lindex $q $i] $before [expr {$hit ? $vdd : $before}]]
        }
    }
    lappend t 40e-9
    lappend clk $vdd
    for {set i 0} {$i < 16} {incr i} { lset q $i [concat [lindex $q $i] [lindex $q $i end]] }
    set cols [dict create time $t v(vdd) [lrepeat [llength $t] $vdd] v(clk) $clk]
    for {set i 0} {$i < 16} {incr i} { dict set cols v(q$i) [lindex $q $i] }
    return $cols
}
proc all_bits {d} { set r {}; for {set i 0} {$i < 16} {incr i} { dict set r $i $d }; return $r }

test known-access "all bits 2.0 ns after CLK: 2.0 ns, a rise" -body {
    lassign [readback::access [access_wave [all_bits 2.0]] {{10.05e-9 0xFFFF 0x0000}} $TCYC] tacc where
    list [near [expr {$tacc / $NS}] 2.0 0.005] [lindex $where 1]
} -result {1 rise}

test worst-bit-in-both-orders "the slow bit (3.5 ns) is found first or last" -body {
    lmap slow {0 15} {
        set delays [all_bits 2.0]
        dict set delays $slow 3.5
        lassign [readback::access [access_wave $delays] {{10.05e-9 0xFFFF 0x0000}} $TCYC] tacc where
        list [near [expr {$tacc / $NS}] 3.5 0.005] [lindex $where 0]
    }
} -result {{1 0} {1 15}}

test wrong-edge-direction-fails "bits that rose where falls are expected: refused" -body {
    refused { readback::access [access_wave [all_bits 2.0]] {{10.05e-9 0x0000 0xFFFF}} $TCYC }
} -result {READBACK MEASURE}

# --- known answers through the command line, as signoff runs the script --------------------

test cli-access-known "access: Q9 rises 2.345 ns after the cycle 7 CLK rise: the figure to 1e-4 ns" -body {
    bench_wave $WAVE {{7 9} 2.345}
    lassign [run access $WAVE] code out
    list $code [figures $out t_access_ns] [figures $out hold_bits_ok] \
        [regexp -line -inline {^# worst: .*$} $out]
} -result {0 2.3450 192 {{# worst: Q9 rise after the CLK rise at 220.00 ns}}}

test cli-access-fall "access: Q4 falls 1.875 ns after the cycle 8 CLK rise: a fall, not a rise" -body {
    bench_wave $WAVE {{8 4} 1.875}
    lassign [run access $WAVE] code out
    list $code [figures $out t_access_ns] [regexp -line -inline {^# worst: .*$} $out]
} -result {0 1.8750 {{# worst: Q4 fall after the CLK rise at 230.00 ns}}}

# unequal values in both orders, wherever the script picks a worst: bit, edge and read
foreach {name delays want} {
    bit-low-first   {{5 0} 2.2 {5 15} 1.9}   {2.2000 Q0 rise 200.00}
    bit-high-first  {{5 0} 1.9 {5 15} 2.2}   {2.2000 Q15 rise 200.00}
    rise-over-fall  {{5 3} 2.6 {6 3} 2.4}    {2.6000 Q3 rise 200.00}
    fall-over-rise  {{5 3} 2.4 {6 3} 2.6}    {2.6000 Q3 fall 210.00}
    first-read      {{5 11} 3.1 {9 11} 2.7}  {3.1000 Q11 rise 200.00}
    last-read       {{5 11} 2.7 {9 11} 3.1}  {3.1000 Q11 rise 240.00}
} {
    test cli-access-worst-$name "access picks the worst of unequal values: $name" -body {
        bench_wave $WAVE $delays
        lassign [run access $WAVE] code out
        regexp -line {^# worst: (Q\d+) (\w+) after the CLK rise at (\S+) ns$} $out -> q edge at
        list $code [figures $out t_access_ns] $q $edge $at
    } -result [list 0 {*}$want]
}

test cli-access-hold-miss "access: a bit that settles 0.1 ns after the hold sample loses it, named" -body {
    # Q2 of cycle 6 (0xFFFF -> 0x0000) crosses 4.9 ns after the rise, its edge ending at 4.95 ns:
    # after the hold sample 0.2 ns before CLK falls (4.8 ns), before CLK falls (5.0 ns)
    bench_wave $WAVE {{6 2} 4.9}
    lassign [run access $WAVE] code out
    list $code [figures $out hold_bits_ok] [misslines $out] [figures $out t_access_ns]
} -result {0 191 {{# miss: cycle 6 before CLK fall bit 2 wanted 0 read 1}} 4.9000}

test cli-shortclk-known "shortclk: 96 bits and the access of its reads, 1.6 ns" -body {
    bench_wave $WAVE [dict create {7 5} 1.6]
    lassign [run shortclk $WAVE] code out
    list $code [figures $out bits_ok] [figures $out t_access_ns] [figures $out bits_missed]
} -result {0 96 1.6000 0}

test cli-shortclk-no-clk "shortclk without a CLK column: bits_ok printed, then -1, exit 1, no access" -body {
    lassign [macro_wave [readback::checks shortclk {} $T0 $TCYC]] t cols
    write_wave $WAVE $t $cols
    lassign [run shortclk $WAVE] code out
    list $code [figures $out bits_ok] [figures $out t_access_ns]
} -result {1 {96 -1} {}}

foreach {what total} {checker 512 words 512 w1r0 48 rettrip 256} {
    test cli-$what-known "$what: every bit right reads $total; one flipped bit reads [expr {$total - 1}], named" -body {
        set extra [dict create v(rd0_cyc) 82]
        set checks [readback::checks $what [dict create v(rd0_cyc) {82}] $T0 $TCYC]
        lassign [macro_wave $checks -extra $extra] t cols
        write_wave $WAVE $t $cols
        lassign [run $what $WAVE] code1 out1
        lassign [macro_wave $checks -extra $extra -flip {2 13}] t cols
        write_wave $WAVE $t $cols
        lassign [run $what $WAVE] code2 out2
        list $code1 [figures $out1 bits_ok] [figures $out1 bits_missed] \
            $code2 [figures $out2 bits_ok] [figures $out2 bits_missed] [misslines $out2]
    } -result [list 0 $total 0 0 [expr {$total - 1}] 1 [list [dict get {
        checker {# miss: cycle 20 addr 2 bit 13 wanted 1 read 0}
        words   {# miss: cycle 20 addr 2 bit 13 wanted 0 read 1}
        w1r0    {# miss: cycle 8 bit 13 wanted 0 read 1}
        rettrip {# miss: cycle 84 bit 13 wanted 1 read 0}
    } $what]]]
}

test cli-misses-cut-at-8 "the words schedule on a checker wave: all misses counted, eight named" -body {
    lassign [macro_wave [readback::checks checker {} $T0 $TCYC]] t cols
    write_wave $WAVE $t $cols
    lassign [run words $WAVE] code out
    set ok [lindex [figures $out bits_ok] 0]
    set missed [lindex [figures $out bits_missed] 0]
    list $code [expr {$ok + $missed}] [expr {$missed > 8}] [llength [misslines $out]] [lindex [misslines $out] 0]
} -result {0 512 1 8 {# miss: cycle 18 addr 0 bit 1 wanted 0 read 1}}

test known-words "the words schedule's words: 0xF0F0 at address 0, 0xA5A5 at 5, 0x5A5A inverted" -body {
    set c [readback::checks words {} $T0 $TCYC]
    list [format %04X [lindex $c 0 1]] [format %04X [lindex $c 5 1]] [format %04X [lindex $c 21 1]] \
        [lindex $c 21 2]
} -result {F0F0 A5A5 5A5A {cycle 55 addr 5}}

test known-schedule-times "sample times: 0.2 ns before the next rise, t0 + (n + 1) tcyc" -body {
    set res {}
    foreach {what idx n} {checker 0 18 checker 16 50 shortclk 0 4 shortclk 5 9 w1r0 1 6} {
        set c [lindex [readback::checks $what {} $T0 $TCYC] $idx]
        lappend res [near [lindex $c 0] [expr {$T0 + ($n + 1) * $TCYC - 0.2e-9}] 1e-20]
    }
    lappend res [lmap c [readback::checks w1r0 {} $T0 $TCYC] { format %04X [lindex $c 1] }]
    lappend res [lmap c [readback::checks shortclk {} $T0 $TCYC] { format %04X [lindex $c 1] }]
} -result {1 1 1 1 1 {0000 FFFF 0000} {0000 FFFF 0000 FFFF 0000 FFFF}}

test one-table-of-builders "one table serves every schedule, rettrip included" -body {
    lsort [dict keys $readback::BUILDERS]
} -result {checker listed rettrip shortclk w1r0 words}

test signoff-dir "without FILE the script reads \$SIGNOFF_DIR/q.txt" -body {
    lassign [macro_wave [readback::checks w1r0 {} $T0 $TCYC]] t cols
    write_wave $WAVE $t $cols
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $TMP
    lassign [run w1r0] code out
    unset env(SIGNOFF_DIR)
    array set env $saved
    list $code [figures $out bits_ok]
} -result {0 48}

# --- missing, truncated and garbled inputs: each must fail ---------------------------------

proc write_bytes {path data} {
    set f [open $path wb]
    puts -nonewline $f $data
    close $f
}
# a wave that reads right on `what` (the access bench's for access and shortclk), as bytes
proc wave_bytes {{what w1r0}} {
    if {$what in {access shortclk}} {
        bench_wave $::WAVE {}
    } else {
        set rd0 [dict create v(rd0_cyc) 82]
        lassign [macro_wave [readback::checks $what $rd0 $::T0 $::TCYC] -extra $rd0] t cols
        write_wave $::WAVE $t $cols
    }
    set f [open $::WAVE rb]
    set data [read $f]
    close $f
    return $data
}

foreach what {checker words shortclk w1r0 rettrip access} {
    test good-$what "the unbroken wave that the next tests break reads right on $what" -body {
        write_bytes $WAVE [wave_bytes $what]
        lassign [run $what $WAVE] code out
        list $code [figures $out bits_missed] [figures $out hold_bits_ok]
    } -result [list 0 {*}[expr {$what eq "access" ? {{} 192} : {0 {}}}]]
}

foreach {name make} {
    missing         { file delete -force $WAVE }
    empty           { write_bytes $WAVE "" }
    cut-mid-row     { write_bytes $WAVE [string range [wave_bytes $what] 0 end-20] }
    cut-at-row      { set d [wave_bytes $what]; write_bytes $WAVE [string range $d 0 [string last \n $d [expr {[string length $d] / 2}]]] }
    lost-column     { write_bytes $WAVE [regsub -all -line {\s+\S+$} [wave_bytes $what] ""] }
    renamed-q       { write_bytes $WAVE [string map {v(q7) v(q77)} [wave_bytes $what]] }
    garbled         { file copy -force tests/cases/garbled_q.txt $WAVE }
    short-row       { file copy -force tests/cases/short_row_q.txt $WAVE }
    nan             { file copy -force tests/cases/readback_nan_q.txt $WAVE }
    hex             { file copy -force tests/cases/readback_hex_q.txt $WAVE }
    no-header       { file copy -force tests/cases/readback_no_header_q.txt $WAVE }
    header-only     { file copy -force tests/cases/readback_header_only_q.txt $WAVE }
} {
    foreach what {checker words shortclk w1r0 rettrip access} {
        test bad-$name-$what "$what on a $name file fails: exit 1 and a failing figure" -setup $make -body {
            lassign [run $what $WAVE] code out
            if {$what eq "access"} {
                list $code [figures $out t_access_ns] [figures $out hold_bits_ok]
            } else {
                list $code [lindex [figures $out bits_ok] end]
            }
        } -result [expr {$what eq "access" ? {1 1e9 -1} : {1 -1}}]
    }
}

test bad-not-utf8 "a file that is not UTF-8 text: exit 1 and no figure (the Python script's crash)" -body {
    lassign [run checker tests/cases/readback_not_utf8_q.txt] code out
    list $code [figures $out bits_ok]
} -result {1 {}}

test bad-usage "no schedule: usage, exit 2; an unknown one: exit 1, bits_ok = -1" -body {
    lassign [macro_wave [readback::checks w1r0 {} $T0 $TCYC]] t cols
    write_wave $WAVE $t $cols
    lassign [run] code1 out1
    lassign [run nosuch $WAVE] code2 out2
    list $code1 [string match *usage* $out1] $code2 [figures $out2 bits_ok]
} -result {2 1 1 -1}

test numbers-as-python-reads-them "010 is ten (not octal eight), 1_0 ten, 5. five, +Inf read; 1__0, 0x1 refused" -body {
    set res {}
    foreach tok {010 1_0 5. .5e1 +Inf} {
        write_bytes $WAVE "time v(a)\n0 $tok\n1 $tok\n"
        lappend res [lindex [dict get [readback::read_wrdata $WAVE] v(a)] 0]
    }
    foreach tok {1__0 0x1 1_ _1 . e5 nan} {
        write_bytes $WAVE "time v(a)\n0 1\n1 $tok\n"
        lappend res [refused { readback::read_wrdata $WAVE }]
    }
    set res
} -result {10.0 10.0 5.0 5.0 Inf {READBACK MEASURE} {READBACK MEASURE} {READBACK MEASURE} {READBACK MEASURE} {READBACK MEASURE} {READBACK MEASURE} {READBACK MEASURE}}

test line-ends "CRLF and CR line ends and blank lines read as LF (Python's universal newlines)" -body {
    set d [wave_bytes]
    lmap m [list [list \n \r\n] [list \n \r] [list \n \n\n]] {
        write_bytes $WAVE [string map $m $d]
        lassign [run w1r0 $WAVE] code out
        list $code [figures $out bits_ok]
    }
} -result {{0 48} {0 48} {0 48}}

test inf-sample "an inf sample reads as no level (Python's nan), not as a crash" -body {
    readback::value_at {0.0 1.0} {Inf 0.0} 0.5
} -result -Inf

# --- listed: a schedule that carries its expectations (tests/cases/schedule20.sp) -----------

# A wave of ncyc cycles (t0 150 ns, 20 ns cycle, 1.2 V): reads {{n word} ...} drive v(exp_rd) and
# v(exp_word) from the CLK rise of cycle n to the next, Q shows the word from 5 ns after its rise (a
# flipped bit with -flip {n bit}); v(exp_bits) is nb; -drop NAME leaves a column out; the wave
# ends at -tend (default: the end of the last cycle).
proc listed_wave {path reads nb args} {
    set o [dict merge [dict create -flip {} -drop {} -ncyc 6 -tend {} -word {}] $args]
    set t0 150e-9
    set tcyc 20e-9
    set vdd 1.2
    set ncyc [dict get $o -ncyc]
    set tend [expr {[dict get $o -tend] eq "" ? $t0 + $ncyc * $tcyc : [dict get $o -tend]}]
    set rd {}
    set wd {}
    set q [lrepeat 16 {}]
    set times {}
    set word 0
    for {set n 0} {$n < $ncyc} {incr n} {
        set isrd 0
        set w 0
        foreach r $reads { if {[lindex $r 0] == $n} { set isrd 1; set w [lindex $r 1] } }
        set ta [expr {$t0 + $n * $tcyc + 0.05e-9}]
        set tq [expr {$t0 + $n * $tcyc + 5e-9}]
        foreach tt [list $ta $tq] { if {$tt > 0.1e-9} { lappend times [expr {$tt - 0.1e-9}] $tt } }
        lappend rd $ta $isrd
        lappend wd $ta [expr {[dict get $o -word] ne "" && $isrd ? [dict get $o -word] : $w}]
        if {$isrd} {
            set word $w
            if {[lindex [dict get $o -flip] 0] == $n} { set word [expr {$word ^ (1 << [lindex [dict get $o -flip] 1])}] }
            for {set b 0} {$b < 16} {incr b} { lset q $b [concat [lindex $q $b] $tq [expr {(($word >> $b) & 1) * $vdd}]] }
        }
    }
    set times [lsort -real -unique [concat 0.0 $times $tend]]
    set times [lmap tt $times { if {$tt > $tend} continue; set tt }]
    # a step signal: the value of the last point at or before tt
    set stepval {{pts tt} { set v 0; foreach {a y} $pts { if {$a <= $tt} { set v $y } }; set v }}
    set n [llength $times]
    set cols [dict create v(vdd) [lrepeat $n $vdd] v(t0_ns) [lrepeat $n 150.0] v(tcyc_ns) [lrepeat $n 20.0] \
        v(exp_rd) [lmap tt $times { apply $stepval $rd $tt }] \
        v(exp_word) [lmap tt $times { apply $stepval $wd $tt }] v(exp_bits) [lrepeat $n $nb]]
    for {set b 0} {$b < 16} {incr b} { dict set cols v(q$b) [lmap tt $times { apply $stepval [lindex $q $b] $tt }] }
    foreach d [dict get $o -drop] { dict unset cols $d }
    write_wave $path $times $cols %.12e
}

test listed-known-answer "two listed reads (cycles 2 and 4) read right: 32 bits, cycles named" -body {
    listed_wave $WAVE {{2 0x1234} {4 0xBEEF}} 32
    lassign [run listed $WAVE] code out
    set checks [readback::listed_reads [readback::read_wrdata $WAVE] 150e-9 20e-9]
    list $code [figures $out bits_ok] [lmap c $checks { format "%s %04X" [lindex $c 2] [lindex $c 1] }]
} -result {0 32 {{cycle 2 1234} {cycle 4 BEEF}}}

test listed-wrong-bit "a flipped bit in the second read counts 31 and is named" -body {
    listed_wave $WAVE {{2 0x1234} {4 0xBEEF}} 32 -flip {4 3}
    lassign [run listed $WAVE] code out
    list $code [figures $out bits_ok] [misslines $out]
} -result {0 31 {{# miss: cycle 4 bit 3 wanted 1 read 0}}}

test listed-words-swapped "expectations in the other order than Q shows: every differing bit is a miss" -body {
    listed_wave $WAVE {{2 0x1234} {4 0xBEEF}} 32
    set cols [readback::read_wrdata $WAVE]
    set checks [readback::listed_reads $cols 150e-9 20e-9]
    set swapped [list [lreplace [lindex $checks 0] 1 1 0xBEEF] [lreplace [lindex $checks 1] 1 1 0x1234]]
    lindex [readback::count_bits $cols $swapped] 0
} -result [expr {32 - 2 * [llength [lsearch -all [split [format %016b [expr {0x1234 ^ 0xBEEF}]] {}] 1]]}]

test listed-run-stopped-short "a run that ends before its last listed read fails: exit 1, bits_ok = -1" -body {
    listed_wave $WAVE {{2 0x1234} {4 0xBEEF}} 32 -tend [expr {150e-9 + 4.5 * 20e-9}]
    lassign [run listed $WAVE] code out
    list $code [figures $out bits_ok] [string match "*holds 1 of its 2 reads*" $out]
} -result {1 -1 1}

test listed-garbled-expectations "exp_bits not a multiple of 16, a word over 16 bits, a missing column: each fails" -body {
    set res {}
    listed_wave $WAVE {{2 0x1234} {4 0xBEEF}} 40
    lappend res [lindex [run listed $WAVE] 0] [figures [lindex [run listed $WAVE] 1] bits_ok]
    listed_wave $WAVE {{2 0x1234}} 16 -word 70000
    lappend res [lindex [run listed $WAVE] 0]
    listed_wave $WAVE {{2 0x1234}} 16 -drop v(exp_word)
    lappend res [lindex [run listed $WAVE] 0]
    set res
} -result {1 -1 1 1}

file delete -force $TMP
set failed $::tcltest::numTests(Failed)
set total $::tcltest::numTests(Total)
cleanupTests
puts "test_readback_failed = $failed (of $total)"
exit [expr {$failed > 0}]

# Tests of the model's measurement code (tools/model_params.tcl, tools/model_bench.tcl):
#   tclsh tests/test_model_params.tcl        (make check runs it; exit 1 on any failure)
# Known answers are built here as piecewise-linear waveforms written in ngspice's wrdata form
# (every breakpoint a row, so linear interpolation is exact); garbled and short inputs are the
# files tests/cases/model_*.
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_bench.tcl]
set cases [file join $root tests cases]
set tmp [file join $root build tests model]
file mkdir $tmp

# ---- synthetic waveforms --------------------------------------------------------------------
# A signal is a list of {time value} breakpoints; the file has one row at every breakpoint of
# any signal, each column interpolated there.
proc pwl_at {pts t} {
    set prev [lindex $pts 0]
    if {$t <= [lindex $prev 0]} { return [lindex $prev 1] }
    foreach p [lrange $pts 1 end] {
        lassign $prev t0 y0
        lassign $p t1 y1
        if {$t <= $t1} { return [expr {$t1 == $t0 ? $y1 : $y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}] }
        set prev $p
    }
    return [lindex $prev 1]
}

proc write_wave {path scale signals} {
    set times {}
    foreach {name pts} $signals { foreach p $pts { lappend times [lindex $p 0] } }
    set times [lsort -real -unique $times]
    set f [open $path w]
    puts $f [join [concat [list $scale] [dict keys $signals]] "  "]
    foreach t $times {
        set row [list [format %.12e $t]]
        foreach {name pts} $signals { lappend row [format %.12e [pwl_at $pts $t]] }
        puts $f [join $row "  "]
    }
    close $f
}

# an edge from a to b through its 50 % point at tm, 100 ps long
proc edge {tm a b} { return [list [list [expr {$tm - 50e-12}] $a] [list [expr {$tm + 50e-12}] $b]] }

# The read bench's waveforms at VDD = 1 V, t0 = 10 ns, tcyc = 10 ns (CLK rises at 10, 20, 30,
# 40 ns); read 2 (CLK at 30 ns, row 14) and read 3 (40 ns, row 15) have the given delays (ns)
# after their CLK rise: {rd rwl sae {q of each bit}}; read 2's Q rise, read 3's fall; VDD and
# VDDA draw constant currents (A).
proc read_wave {path d2 d3 {idd 1e-3} {idda 0.5e-3} {skip ""}} {
    set ns 1e-9
    set end 52e-9
    set clk [list {0 0}]
    foreach tr {10 20 30 40 50} {
        lappend clk {*}[edge [expr {$tr * $ns}] 0 1] {*}[edge [expr {($tr + 5) * $ns}] 1 0]
    }
    lappend clk [list $end 0]
    set sig [dict create v(vdd) [list {0 1.0} [list $end 1.0]] v(t0_ns) [list {0 10} [list $end 10]] \
        v(tcyc_ns) [list {0 10} [list $end 10]] v(clk) $clk]
    lassign $d2 rd2 rwl2 sae2 q2
    lassign $d3 rd3 rwl3 sae3 q3
    set t2 30.0
    set t3 40.0
    # rd rises in each read and falls (SAE resets it) 3 ns later
    dict set sig v(xdut.xctrl.rd) [list {0 0} {*}[edge [expr {($t2 + $rd2) * $ns}] 0 1] {*}[edge [expr {($t2 + 3.5) * $ns}] 1 0] \
        {*}[edge [expr {($t3 + $rd3) * $ns}] 0 1] {*}[edge [expr {($t3 + 3.5) * $ns}] 1 0] [list $end 0]]
    dict set sig v(xdut.rwl14) [list {0 0} {*}[edge [expr {($t2 + $rwl2) * $ns}] 0 1] {*}[edge [expr {($t2 + 4) * $ns}] 1 0] [list $end 0]]
    dict set sig v(xdut.rwl15) [list {0 0} {*}[edge [expr {($t3 + $rwl3) * $ns}] 0 1] {*}[edge [expr {($t3 + 4) * $ns}] 1 0] [list $end 0]]
    dict set sig v(xdut.sae) [list {0 0} {*}[edge [expr {($t2 + $sae2) * $ns}] 0 1] {*}[edge [expr {($t2 + 4.5) * $ns}] 1 0] \
        {*}[edge [expr {($t3 + $sae3) * $ns}] 0 1] {*}[edge [expr {($t3 + 4.5) * $ns}] 1 0] [list $end 0]]
    dict set sig i(vdd) [list [list 0 [expr {-$idd}]] [list $end [expr {-$idd}]]]
    dict set sig i(vdda) [list [list 0 [expr {-$idda}]] [list $end [expr {-$idda}]]]
    for {set i 0} {$i < 16} {incr i} {
        if {"v(q$i)" eq $skip} { continue }
        dict set sig v(q$i) [list {0 0} {*}[edge [expr {($t2 + [lindex $q2 $i]) * $ns}] 0 1] \
            {*}[edge [expr {($t3 + [lindex $q3 $i]) * $ns}] 1 0] [list $end 0]]
    }
    write_wave $path time $sig
}

proc flat {n v} { return [lrepeat $n $v] }
proc near {a b {tol 1e-6}} { return [expr {abs($a - $b) <= $tol * max(abs($a), abs($b), 1e-30)}] }

# ---- crossing and integral ------------------------------------------------------------------
test crossing-1.1 {a rising ramp crosses its level at the known time} -body {
    model::crossing {0 1 2 3} {0 0 1 1} 0.5 rise 0
} -result 1.5

test crossing-1.2 {a swapped edge is not found: the ramp never falls} -body {
    model::crossing {0 1 2 3} {0 0 1 1} 0.5 fall 0
} -result {}

test crossing-1.3 {only crossings after `after` and before `before` count} -body {
    list [model::crossing {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 rise 1] [model::crossing {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 rise 1 3]
} -result {3.5 {}}

test crossing-1.4 {an unknown direction is an error} -body {
    model::crossing {0 1} {0 1} 0.5 up 0
} -returnCodes error -match glob -result {*neither rise nor fall*}

test integral-1.1 {a constant over part of the run} -body {
    near [model::integral {0 1 2 3 4} {2 2 2 2 2} 1.5 3.5] 4.0
} -result 1

test integral-1.2 {a ramp: the area of a triangle, ends interpolated} -body {
    near [model::integral {0 4} {0 4} 0 2] 2.0
} -result 1

test integral-1.3 {an interval outside the run is an error} -body {
    model::integral {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*leaves the run*}

# ---- the read terms -------------------------------------------------------------------------
# read 2: rd 0.20, rwl 0.80, sae 1.50 ns, Q rises at 2.00 except bit 5 at 2.30;
# read 3: rd 0.25, rwl 0.90, sae 1.60 ns, Q falls at 1.90 except bit 9 at 2.20
set qa2 [lreplace [flat 16 2.0] 5 5 2.3]
set qa3 [lreplace [flat 16 1.9] 9 9 2.2]
read_wave [file join $tmp read_a.txt] [list 0.20 0.80 1.50 $qa2] [list 0.25 0.90 1.60 $qa3]
# the other order: read 2 slower in every shared term; the worst bits first (0) and last (15)
set qb2 [lreplace [flat 16 2.1] 0 0 2.6]
set qb3 [lreplace [flat 16 2.0] 15 15 2.4]
read_wave [file join $tmp read_b.txt] [list 0.30 1.00 1.70 $qb2] [list 0.22 0.85 1.55 $qb3] 2e-3 0

proc terms_ns {path} {
    set r [model::read_terms [model::read_wrdata $path]]
    set out {}
    foreach k {t_reg t_dec t_bl t_sq_rise t_sq_fall t_access_rise t_access_fall} { lappend out [format %.4f [expr {[dict get $r $k] * 1e9}]] }
    lappend out [dict get $r qbit_rise] [dict get $r qbit_fall] [format %.4f [expr {[dict get $r e_read] * 1e12}]]
    return $out
}

test read-1.1 {known terms: read 3 the slower in the shared terms; worst bits 5 (rise) and 9 (fall)} -body {
    terms_ns [file join $tmp read_a.txt]
} -result {0.2500 0.6500 0.7000 0.8000 0.6000 2.3000 2.2000 5 9 15.0000}

test read-1.2 {the other order: read 2 the slower; worst bits 0 and 15; energy from VDD alone} -body {
    terms_ns [file join $tmp read_b.txt]
} -result {0.3000 0.7000 0.7000 0.9000 0.8500 2.6000 2.4000 0 15 20.0000}

test read-1.3 {the terms add up to each read's access (rise: t_reg + t_dec + t_bl + t_sq of the same read)} -body {
    set r [model::one_read [model::read_wrdata [file join $tmp read_a.txt]] 2 rwl14 rise]
    near [expr {[dict get $r t_reg] + [dict get $r t_dec] + [dict get $r t_bl] + [dict get $r t_sq]}] [dict get $r t_access]
} -result 1

test read-2.1 {a Q bit that never rises fails the read} -setup {
    set q [lreplace [flat 16 2.0] 7 7 30.0]
    read_wave [file join $tmp read_late.txt] [list 0.2 0.8 1.5 $q] [list 0.25 0.9 1.6 [flat 16 1.9]]
} -body {
    model::read_terms [model::read_wrdata [file join $tmp read_late.txt]]
} -returnCodes error -match glob -result {Q7 does not rise*}

test read-2.2 {a missing Q column is an error} -setup {
    read_wave [file join $tmp read_noq.txt] [list 0.2 0.8 1.5 [flat 16 2.0]] [list 0.25 0.9 1.6 [flat 16 1.9]] 1e-3 0.5e-3 v(q12)
} -body {
    model::read_terms [model::read_wrdata [file join $tmp read_noq.txt]]
} -returnCodes error -result {no column v(q12)}

test read-2.3 {SAE before RWL (a swapped edge) is an error, not a negative term} -setup {
    read_wave [file join $tmp read_swap.txt] [list 0.2 1.6 1.5 [flat 16 2.0]] [list 0.25 0.9 1.6 [flat 16 1.9]]
} -body {
    model::read_terms [model::read_wrdata [file join $tmp read_swap.txt]]
} -returnCodes error -match glob -result {read 2: sae comes before rwl*}

test wrdata-1.1 {a garbled number fails} -body {
    model::read_wrdata [file join $cases model_read_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test wrdata-1.2 {a short row fails} -body {
    model::read_wrdata [file join $cases model_read_short_row.txt]
} -returnCodes error -match glob -result {*fields, the header has*}

test wrdata-1.3 {a header without time fails} -body {
    model::read_wrdata [file join $cases model_read_no_header.txt]
} -returnCodes error -match glob -result {*not a wrdata header with time}

test wrdata-1.4 {a missing file fails} -body {
    model::read_wrdata [file join $cases model_no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

# ---- the leakage table ----------------------------------------------------------------------
# A sweep with known currents: at supply v and temperature index kt, pattern p draws
# base(p) x (1 + v) x 10^kt nA on VDDA and 0.1 of that on its write drivers; the worst pattern is
# all-1 (index 1) in one file and checkerboard (index 2) in the other.
proc leak_wave {path bases {drop ""} {lo 0.0}} {
    lassign $::model::LSWEEP v0 v1 dv
    set nv [expr {int(round(($v1 - $v0) / $dv)) + 1}]
    set f [open $path w]
    puts $f "v-sweep i(VA0) i(VW0) i(VA1) i(VW1) i(VAC) i(VWC) v(xa0.vssa) v(xa1.vssa) v(xac.vssa) v(hi) v(lo)"
    set kt 0
    foreach tc $::model::LTPOINTS {
        for {set k 0} {$k < $nv} {incr k} {
            set v [expr {$v0 + $k * $dv}]
            if {$drop ne "" && $kt == 1 && $k == $drop} { continue }
            set row [list [format %.10e $v]]
            foreach b $bases {
                set ia [expr {$b * (1 + $v) * pow(10, $kt) * 1e-9}]
                lappend row [format %.10e $ia] [format %.10e [expr {0.1 * $ia}]]
            }
            lappend row 0.1 0.1 0.1 [format %.6e $v] $lo
            puts $f [join $row " "]
        }
        incr kt
    }
    close $f
}

test leak-1.1 {known answer at 0.7 V, 0 C: the worst pattern all-1, bit = 1.1 x 3 x 1.7 nA / 256} -body {
    leak_wave [file join $tmp leak_a.txt] {1.0 3.0 2.0}
    set t [model::leak_table [model::read_wrdata [file join $tmp leak_a.txt] v-sweep]]
    lassign [dict get $t 0.7,0] ib im
    list [near $ib [expr {1.1 * 3.0 * 1.7 / 256 * 1e3}]] [near $im [expr {1.1 * 3.0 * 1.7}]] [format %.4f [lindex [dict get $t 1.32,85] 1]]
} -result {1 1 7656.0000}

test leak-1.2 {the other order: the worst pattern checkerboard} -body {
    leak_wave [file join $tmp leak_b.txt] {1.0 2.0 3.0}
    set t [model::leak_table [model::read_wrdata [file join $tmp leak_b.txt] v-sweep]]
    near [lindex [dict get $t 1.0,28.33] 0] [expr {1.1 * 3.0 * 2.0 * 10 / 256 * 1e3}]
} -result 1

test leak-2.1 {a missing point fails} -body {
    leak_wave [file join $tmp leak_short.txt] {1.0 3.0 2.0} 5
    model::leak_table [model::read_wrdata [file join $tmp leak_short.txt] v-sweep]
} -returnCodes error -match glob -result {leak sweep: 127 points*}

test leak-2.2 {an array out of its retention bias (a gate not low) fails} -body {
    leak_wave [file join $tmp leak_bias.txt] {1.0 3.0 2.0} "" 0.5
    model::leak_table [model::read_wrdata [file join $tmp leak_bias.txt] v-sweep]
} -returnCodes error -match glob -result {*not in its retention bias*}

# ---- printed figures, line loads, decks -----------------------------------------------------
test figures-1.1 {name = value lines are read, other lines ignored} -body {
    model::figures "title\nt_access_ns = 1.8183\n# worst: Q0 rise\nhold_bits_ok = 192\n"
} -result {t_access_ns 1.8183 hold_bits_ok 192}

test figures-1.2 {a garbled figure fails rather than counting as missing} -body {
    model::figures "t_access_ns = 1.8x\n"
} -returnCodes error -match glob -result {*is not a number}

test caps-1.1 {each line's capacitance is the sum of every capacitor on it, suffixes read} -body {
    set f [open [file join $cases model_array_caps.sp]]
    set text [read $f]
    close $f
    lassign [model::split_array $text] arr rest
    set c [model::line_caps $arr {RBL15 RWL15}]
    list [format %.3f [expr {[dict get $c RBL15] * 1e15}]] [format %.3f [expr {[dict get $c RWL15] * 1e15}]] [string match *array* $rest]
} -result {12.500 3.000 0}

test caps-1.2 {a line with no capacitor fails} -body {
    set f [open [file join $cases model_array_caps.sp]]
    set text [read $f]
    close $f
    model::line_caps [lindex [model::split_array $text] 0] {RBL3}
} -returnCodes error -result {the array has no capacitor on RBL3}

test caps-1.3 {a netlist without the array fails} -body {
    model::split_array ".subckt ctrl A B\n.ends\n"
} -returnCodes error -result {the netlist has no .subckt array}

test compose-1.1 {the deck gets the corner's header at the point's supply, the array include dropped} -body {
    set d [file join $tmp deck.sp]
    set f [open $d w]
    puts $f "title line\n.include cells/array.sp\n.include cells/sram16x16.sp\nV1 a 0 {vdd}\n.end"
    close $f
    set text [model::compose $d "* tt\n.temp 27\n.param vdd=1.2\n" /x/cells.spice 0.9 [list {.param c_x=1f}]]
    list [regexp {\.param vdd=0\.9} $text] [regexp {vdd=1\.2} $text] [regexp {cells/array\.sp} $text] \
        [regexp {\n\.include /\S+/cells/sram16x16\.sp} $text] [regexp {\.param c_x=1f\n\.end} $text] [lindex [split $text \n] 0]
} -result {1 0 0 1 1 {title line}}

test compose-1.2 {a header without vdd fails} -body {
    model::compose [file join $tmp deck.sp] "* tt\n.temp 27\n" /x/cells.spice 0.9
} -returnCodes error -result {the header has no .param vdd line}

# ---- the model bench's own arithmetic ---------------------------------------------------------
test error-1.1 {access error: |model - transistors| / transistors x 100, both orders} -body {
    list [format %.6f [modelbench::error_pct 1.9 2.0]] [format %.6f [modelbench::error_pct 2.1 2.0]]
} -result {5.000000 5.000000}

test error-1.2 {a factor of 2 is 100 %, not 50 %} -body {
    modelbench::error_pct 4.0 2.0
} -result 100.0

test error-1.3 {a missing or non-positive time fails} -body {
    modelbench::error_pct "" 2.0
} -returnCodes error -match glob -result {access times must be positive*}

test post-1.1 {the access bench's post command is read from the configuration} -body {
    set f [open [file join $cases model_config.toml]]
    set text [read $f]
    close $f
    list [modelbench::bench_post $text access] [modelbench::bench_post $text pattern]
} -result {{tclsh tools/readback.tcl access} {tclsh tools/readback.tcl checker}}

test post-1.2 {a bench without a post, or no such bench, fails} -body {
    set f [open [file join $cases model_config.toml]]
    set text [read $f]
    close $f
    list [catch {modelbench::bench_post $text hsnm} m1] $m1 [catch {modelbench::bench_post $text nosuch} m2] $m2
} -result {1 {bench hsnm has no post command} 1 {no [[bench]] named nosuch}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed} { exit 1 }

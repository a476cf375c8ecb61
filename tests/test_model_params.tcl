# Tests of the model's measurement code (tools/model_params.tcl, tools/model_bench.tcl):
#   tclsh tests/test_model_params.tcl        (make check runs it; exit 1 on any failure)
# Known answers are built here as piecewise-linear waveforms written in ngspice's wrdata form
# (every breakpoint a row, so linear interpolation is exact), and typed in as the read logs
# tests/cases/model_read_*.txt (a good one, reads gone wrong, garbled and short ones) and the
# model's access log tests/cases/model_bench_access*.log. A read gone wrong must give the failing
# figure (exit 0); a missing, cut or garbled input must give an error (exit 1) and no figure.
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

# the outcome of reading a waveform file: {ok terms}, {wrong why} (a read gone wrong) or {error why}
proc read_outcome {path} {
    set code [catch {model::read_terms [model::read_wrdata $path]} r opts]
    if {!$code} { return [list ok $r] }
    return [list [expr {[model::is_wrong_read $opts] ? "wrong" : "error"}] $r]
}

test read-2.1 {a Q bit that never rises is a read gone wrong} -setup {
    set q [lreplace [flat 16 2.0] 7 7 30.0]
    read_wave [file join $tmp read_late.txt] [list 0.2 0.8 1.5 $q] [list 0.25 0.9 1.6 [flat 16 1.9]]
} -body {
    read_outcome [file join $tmp read_late.txt]
} -match glob -result {wrong {Q7 does not rise*(read 2)}}

test read-2.2 {a missing Q column is an error of the input, not a wrong read} -setup {
    read_wave [file join $tmp read_noq.txt] [list 0.2 0.8 1.5 [flat 16 2.0]] [list 0.25 0.9 1.6 [flat 16 1.9]] 1e-3 0.5e-3 v(q12)
} -body {
    read_outcome [file join $tmp read_noq.txt]
} -result {error {no column v(q12)}}

test read-2.3 {SAE before RWL (a swapped edge) is a read gone wrong, not a negative term} -setup {
    read_wave [file join $tmp read_swap.txt] [list 0.2 1.6 1.5 [flat 16 2.0]] [list 0.25 0.9 1.6 [flat 16 1.9]]
} -body {
    read_outcome [file join $tmp read_swap.txt]
} -match glob -result {wrong {read 2: sae comes before rwl*}}

test value-1.1 {the value between samples is interpolated; outside the run is an error} -body {
    list [model::value_at {0 1 3} {0 2 0} 2.5] [catch {model::value_at {0 1} {0 1} 1.5}]
} -result {0.5 1}

# ---- the typed-in read logs (tests/cases/model_read_*.txt): 1.2 V, t0 20 ns, tcyc 10 ns ----------
# good: read 2 (CLK rise 40 ns, row 14, Q rise) rd 0.30, rwl14 1.00, sae 1.90, Q at 2.40 but Q12 at
# 2.55 ns; read 3 (50 ns, row 15, Q fall) rd 0.32, rwl15 1.05, sae 1.85, Q at 2.30 but Q3 at 2.45 ns;
# VDD draws 1 mA, VDDA 0.25 mA throughout: e_read = 1.25 mA x 1.2 V x 10 ns = 15 pJ. q_stuck: Q0
# rises in read 2 and never falls (the replica fault's symptom); wrong_bit: Q7 falls in read 3 at
# 2.30 ns and is back at 1.2 V by 3.0 ns; no_sae: SAE does not fire in read 2; cut: the good log
# ending at 54.95 ns, inside read 3; garbled_q: the good log with Q5 = '1.2O' in one row.
test case-1.1 {known-good log: the known terms, worst bits 12 (rise) and 3 (fall), 15 pJ} -body {
    terms_ns [file join $cases model_read_good.txt]
} -result {0.3200 0.7300 0.9000 0.6500 0.6000 2.5500 2.4500 12 3 15.0000}

test case-1.2 {a Q that does not fall is a read gone wrong} -body {
    read_outcome [file join $cases model_read_q_stuck.txt]
} -result {wrong {Q0 does not fall after the CLK rise at 5e-08 s (read 3)}}

test case-1.3 {a Q that falls and comes back (a wrong bit at the cycle's end) is a read gone wrong} -body {
    read_outcome [file join $cases model_read_wrong_bit.txt]
} -match glob -result {wrong {Q7 ends the cycle of read 3 at 1.200 V, the wrong side of VDD/2*}}

test case-1.4 {SAE that does not fire is a read gone wrong} -body {
    read_outcome [file join $cases model_read_no_sae.txt]
} -result {wrong {v(xdut.sae) does not rise after the CLK rise at 4e-08 s (read 2)}}

test case-2.1 {a log cut inside a read is an error, not a wrong read} -body {
    read_outcome [file join $cases model_read_cut.txt]
} -result {error {the run ends at 5.495e-08 s, before read 3's cycle does (6e-08 s)}}

test case-2.2 {a garbled Q value is an error, not a wrong read} -body {
    read_outcome [file join $cases model_read_garbled_q.txt]
} -match glob -result {error {*'1.2O' is not a number}}

# ---- from the supply points' reads to what the model bench prints -------------------------------
# The bench's end: model::read_point on each point's log, model::wrong_reads over the points, then
# modelbench::verdict on the outcome ({exit lines}).
proc bench_outcome {paths {table_only 0}} {
    set log [open [file join $::tmp points.log] w]
    set code [catch {
        set wrong {}
        set reads [dict create]
        foreach {v path} $paths {
            lassign [model::read_point "$v V" $path $log] right terms
            if {$right} { dict set reads $v $terms } else { lappend wrong "at $v V: $terms" }
        }
        model::wrong_reads $wrong
        set reads
    } r opts]
    close $log
    return [modelbench::verdict $code $r $opts $table_only]
}

test bench-1.1 {every point right: exit 0, nothing more printed by the verdict} -body {
    bench_outcome [list 1.2 [file join $cases model_read_good.txt] 1.32 [file join $cases model_read_good.txt]]
} -result {0 {}}

test bench-1.2 {a wrong read at one point: which one, and the failing figures 999 (on and off the table), exit 0} -body {
    lassign [bench_outcome [list 1.2 [file join $cases model_read_good.txt] 1.32 [file join $cases model_read_q_stuck.txt]]] code lines
    set f [open [file join $tmp points.log]]
    set printed [read $f]
    close $f
    set figs [model::figures [join $lines \n]]
    list $code [llength $lines] [string match "*at 1.32 V: Q0 does not fall after the CLK rise at 5e-08 s (read 3)*" [lindex $lines 0]] \
        [string match "*at 1.2 V*" [lindex $lines 0]] $figs [expr {[dict get $figs access_error_pct] > 10}] \
        [regexp {read bench at 1.32 V read wrong: Q0 does not fall} $printed]
} -result {0 3 1 0 {access_error_pct 999 access_error_off_pct 999} 1 1}

test bench-1.3 {wrong reads at two points are both named} -body {
    lassign [bench_outcome [list 1.2 [file join $cases model_read_wrong_bit.txt] 1.32 [file join $cases model_read_q_stuck.txt]]] code lines
    list $code [regexp {at 1.2 V: Q7 ends the cycle.*; at 1.32 V: Q0 does not fall} [lindex $lines 0]] [lrange $lines 1 end]
} -result {0 1 {{access_error_pct = 999} {access_error_off_pct = 999}}}

test bench-1.4 {the table alone asked: a wrong read has no table to give, exit 1, no figure} -body {
    lassign [bench_outcome [list 1.32 [file join $cases model_read_q_stuck.txt]] 1] code lines
    list $code [llength $lines] [string match "model_bench: failed: no table: *Q0 does not fall*" [lindex $lines 0]]
} -result {1 1 1}

test bench-2.1 {a garbled read log: exit 1, the reason, no figure} -body {
    lassign [bench_outcome [list 1.2 [file join $cases model_read_good.txt] 1.32 [file join $cases model_read_garbled_q.txt]]] code lines
    list $code [llength $lines] [string match "model_bench: failed: *'1.2O' is not a number" [lindex $lines 0]]
} -result {1 1 1}

test bench-2.2 {a log cut short, or missing, is an error even after a wrong read at another point} -body {
    set a [bench_outcome [list 1.2 [file join $cases model_read_q_stuck.txt] 1.32 [file join $cases model_read_cut.txt]]]
    set b [bench_outcome [list 1.2 [file join $cases model_read_good.txt] 1.32 [file join $cases model_no_such_read.txt]]]
    list [lindex $a 0] [string match "*the run ends at*" [lindex $a 1 0]] [lindex $b 0] [string match "*no waveform file*" [lindex $b 1 0]]
} -result {1 1 1 1}

test bench-2.3 {any other failure of the bench (a simulation that stopped): exit 1 with the reason} -body {
    modelbench::verdict 1 {read bench at 1.32 V: ngspice exited with an error} {-code 1 -errorcode NONE} 0
} -result {1 {{model_bench: failed: read bench at 1.32 V: ngspice exited with an error}}}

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
proc leak_wave {path bases {drop ""} {lo 0.0} {wfrac {0.1 0.1 0.1}}} {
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
            foreach b $bases w $wfrac {
                set ia [expr {$b * (1 + $v) * pow(10, $kt) * 1e-9}]
                lappend row [format %.10e $ia] [format %.10e [expr {$w * $ia}]]
            }
            lappend row 0.1 0.1 0.1 [format %.6e $v] $lo
            puts $f [join $row " "]
        }
        incr kt
    }
    close $f
}

test leak-1.1 {known answer at 0.7 V, 0 C: the worst pattern all-1, bit = 1.1 x 3 x 1.7 nA / 256, VDDA 3 x 1.7 nA} -body {
    leak_wave [file join $tmp leak_a.txt] {1.0 3.0 2.0}
    set t [model::leak_table [model::read_wrdata [file join $tmp leak_a.txt] v-sweep]]
    lassign [dict get $t 0.7,0] ib im
    list [near $ib [expr {1.1 * 3.0 * 1.7 / 256 * 1e3}]] [near $im [expr {3.0 * 1.7}]] [format %.4f [lindex [dict get $t 1.32,85] 1]]
} -result {1 1 6960.0000}

test leak-1.3 {the worst VDDA current is picked alone: the bit's worst pattern (with its write drivers) may be another} -body {
    # all-0 has the most VDDA (3.0) but write drivers of 0.1 of it; checkerboard less VDDA (2.9) but
    # write drivers of 0.5: the bit's worst is checkerboard (2.9 x 1.5), the VDDA worst all-0 (3.0)
    leak_wave [file join $tmp leak_c.txt] {3.0 1.0 2.9} "" 0.0 {0.1 0.1 0.5}
    set t [model::leak_table [model::read_wrdata [file join $tmp leak_c.txt] v-sweep]]
    lassign [dict get $t 0.7,0] ib im
    list [near $ib [expr {2.9 * 1.5 * 1.7 / 256 * 1e3}]] [near $im [expr {3.0 * 1.7}]]
} -result {1 1}

test leak-1.4 {the other order: checkerboard the most VDDA, all-0 the worst bit} -body {
    leak_wave [file join $tmp leak_d.txt] {2.9 1.0 3.0} "" 0.0 {0.5 0.1 0.1}
    set t [model::leak_table [model::read_wrdata [file join $tmp leak_d.txt] v-sweep]]
    lassign [dict get $t 0.7,0] ib im
    list [near $ib [expr {2.9 * 1.5 * 1.7 / 256 * 1e3}]] [near $im [expr {3.0 * 1.7}]]
} -result {1 1}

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

# ---- the periphery and the whole macro in retention -------------------------------------------
# A periphery sweep with known currents: at supply v and temperature index kt the VDD pin draws
# (base + v) x 10^kt nA; RET_N and SAE low; latches at the rails of their states {0 1 0}, unless a
# point's latch 1 is put at `mid` (a fraction of the supply) at the point `bad` (sweep index).
proc periph_wave {path base {drop ""} {bad ""} {mid 0.5} {retn 0.0}} {
    lassign $::model::PSWEEP v0 v1 dv
    set nv [expr {int(round(($v1 - $v0) / $dv)) + 1}]
    set f [open $path w]
    puts $f "v-sweep i(VPD) i(VPA) v(xdut.ret_n) v(xdut.sae) v(xdut.xol0.qi) v(xdut.xol1.qi) v(xdut.xreg.xa0.s)"
    set kt 0
    set k 0
    foreach tc $::model::LTPOINTS {
        for {set j 0} {$j < $nv} {incr j} {
            set v [expr {$v0 + $j * $dv}]
            if {$drop ne "" && $kt == 2 && $j == $drop} { incr k; continue }
            set i [expr {($base + $v) * pow(10, $kt) * 1e-9}]
            set l1 [expr {$k eq $bad ? $mid * $v : $v}]
            puts $f [join [list [format %.10e $v] [format %.10e $i] 1e-9 $retn 1e-7 0.0 [format %.6e $l1] 1e-6] " "]
            incr k
        }
        incr kt
    }
    close $f
}
set platches {xdut.xol0.qi xdut.xol1.qi xdut.xreg.xa0.s}

test periph-1.1 {known answer: the VDD pin's current at 0.7 V 0 C and 1.32 V 85 C (nA)} -body {
    periph_wave [file join $tmp periph_a.txt] 2.0
    set t [model::periph_table [model::read_wrdata [file join $tmp periph_a.txt] v-sweep] $platches {0 1 0}]
    list [format %.4f [dict get $t 0.7,0]] [format %.4f [dict get $t 1.32,85]] [dict size $t]
} -result {2.7000 3320.0000 28}

test periph-1.2 {a latch at its balance point fails, naming it and the point (a lead-in point too)} -body {
    periph_wave [file join $tmp periph_mid.txt] 2.0 "" 40
    model::periph_table [model::read_wrdata [file join $tmp periph_mid.txt] v-sweep] $platches {0 1 0}
} -returnCodes error -match glob -result {periphery sweep: latch xdut.xol1.qi at 0.500 of the supply at 0.78 V, 28.33 C (set to 1)}

test periph-1.3 {a latch flipped to the other rail fails (states given the other way round)} -body {
    periph_wave [file join $tmp periph_a.txt] 2.0
    model::periph_table [model::read_wrdata [file join $tmp periph_a.txt] v-sweep] $platches {1 0 1}
} -returnCodes error -match glob -result {periphery sweep: latch xdut.xol0.qi at 0.000 of the supply at 0.66 V, 0 C (set to 1)}

test periph-2.1 {a missing point, a missing latch column, or a macro out of retention fails} -body {
    periph_wave [file join $tmp periph_short.txt] 2.0 7
    periph_wave [file join $tmp periph_ret.txt] 2.0 "" "" 0.5 0.6
    periph_wave [file join $tmp periph_a.txt] 2.0
    list [catch {model::periph_table [model::read_wrdata [file join $tmp periph_short.txt] v-sweep] $platches {0 1 0}} m1] $m1 \
        [catch {model::periph_table [model::read_wrdata [file join $tmp periph_a.txt] v-sweep] [concat $platches xdut.xol2.qi] {0 1 0 1}} m2] $m2 \
        [catch {model::periph_table [model::read_wrdata [file join $tmp periph_ret.txt] v-sweep] $platches {0 1 0}} m3] [string match {*not in retention at 0.66 V, 0 C*} $m3]
} -result {1 {periphery sweep: 135 points, want 34 supplies x 4 temperatures} 1 {no column v(xdut.xol2.qi)} 1 1}

test macro-1.1 {the whole macro: the array's VDDA (worst pattern) plus the periphery's VDD; the bit as the leak bench gives it} -body {
    model::macro_table [dict create 0.7,0 {1.5 4.0} 0.7,85 {40.0 12.0}] [dict create 0.7,0 2.5 0.7,85 100.0]
} -result {0.7,0 {1.5 6.5 2.5} 0.7,85 {40.0 112.0 100.0}}

test macro-1.2 {a point without its periphery figure fails} -body {
    model::macro_table [dict create 0.7,0 {1.5 4.0} 0.8,0 {1.6 4.2}] [dict create 0.7,0 2.5]
} -returnCodes error -result {no periphery figure at 0.8,0}

# held latches: a top with two output latches, a register bank of two flip-flops one level down
set latch_net {* a small top
.subckt dff D EN CP CN Q VDD VSS
XNS1 mb CP  s   VSS sg13_lv_nmos w=0.3u l=0.13u  $ s here
XPSI sb s   VDD VDD sg13_lv_pmos w=0.45u l=0.13u
.ends dff
.subckt outlatch OUT OUTB Q VDD VSS
XPA2 QI  QBI  VDD VDD sg13_lv_pmos w=0.2u l=0.13u
.ends outlatch
.subckt inreg A0 A1 AR0 AR1 VDD VSS
XA0 A0 en cp cn AR0 VDD VSS dff
XA1 A1 en cp cn AR1
+ VDD VSS dff
.ends inreg
.subckt sram16x16 A0 A1 Q0 Q1 VDD VSS
XREG A0 A1 AR0 AR1 VDD VSS inreg
* XOLX a comment, not an instance
XOL0 OUT0 OUTB0 Q0 VDD VSS outlatch
XOL1 OUT1 OUTB1 Q1 VDD VSS outlatch
.ends sram16x16
}

test latches-1.1 {every held latch of the top, by hierarchical name, a continued line read} -body {
    model::held_latches $latch_net
} -result {xdut.xol0.qi xdut.xol1.qi xdut.xreg.xa0.s xdut.xreg.xa1.s}

test latches-1.2 {a cell without its held node, or a top without the latches, fails} -body {
    list [catch {model::held_latches [string map {{ s   VSS} { t   VSS} { s   VDD} { t   VDD}} $latch_net]} m1] $m1 \
        [catch {model::held_latches [regsub -all {\nXOL\d[^\n]*} $latch_net ""]} m2] [string match {*no input-register slave or no output latch*} $m2]
} -result {1 {the dff cell has no node s} 1 1}

test compose-1.3 {a temperature sets the header's .temp; a header without one fails when one is asked} -body {
    set d [file join $tmp deck_temp.sp]
    set f [open $d w]
    puts $f "title line\n.include cells/sram16x16.sp\nV1 a 0 {vdd}\n.end"
    close $f
    set text [model::compose $d "* tt\n.temp 27\n.param vdd=1.2\n" /x/cells.spice 1.05 {} 85]
    list [regexp {\n\.temp 85\n} $text] [regexp {\.temp 27} $text] [regexp {\.param vdd=1\.05} $text] \
        [catch {model::compose $d "* tt\n.param vdd=1.2\n" /x/cells.spice 0.9 {} 0} m] $m
} -result {1 0 1 1 {the header has no .temp line}}

# the table's layout: read terms at point = temperature point * 5 + supply point, known values
# t_reg = 0.1 x (supply index + 1) + temperature index (ns); leakage i_bit = supply index + 1 (pA)
test svh-1.1 {the table's layout: read terms at both temperatures, the temperature points, the periphery} -body {
    set reads [dict create]
    set kt 0
    foreach tc $::model::TPOINTS {
        set kv 0
        foreach v $::model::VPOINTS {
            set r [dict create]
            foreach term {t_reg t_dec t_bl t_sq_rise t_sq_fall} { dict set r $term [expr {(0.1 * ($kv + 1) + $kt) * 1e-9}] }
            dict set r e_read [expr {(1 + $kt) * 1e-12}]
            dict set reads $v,$tc $r
            incr kv
        }
        incr kt
    }
    set leak [dict create]
    set kv 0
    foreach v $::model::LVPOINTS {
        foreach tc $::model::LTPOINTS { dict set leak $v,$tc [list [expr {$kv + 1.0}] [expr {10.0 * ($kv + 1)}] 2.0] }
        incr kv
    }
    set t [model::svh tt tt 27 $reads $leak]
    list [regexp {\m32: return 0\.1;} $t] [regexp {\m36: return 0\.5;} $t] [regexp {\m37: return 1\.1;} $t] [regexp {\m41: return 1\.5;} $t] \
        [regexp {\m201: return 2;} $t] [regexp {\m352: return 0; 353: return 85;} $t] [regexp {\m384: return 2;} $t] \
        [regexp {\m411: return 2;} $t] [regexp {\m412:} $t] [regexp {\m347: return 70;} $t] [regexp {\m42:} $t]
} -result {1 1 1 1 1 1 1 1 0 1 0}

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

test report-1.1 {known figures: the good log's block terms at 1.2 V, the typed-in Icarus log, 1.8837 ns on transistors} -body {
    set reads [dict create 1.2,0 [model::read_terms [model::read_wrdata [file join $cases model_read_good.txt]]]]
    set f [open [file join $cases model_bench_access.log]]
    set out [read $f]
    close $f
    set figs [model::figures [join [modelbench::report $reads 1.2 0 $out 1.8837] \n]]
    lmap k {t_bl_block_ns t_access_rise_block_ns e_read_block_pj t_access_model_ns t_access_ns access_error_pct} { dict get $figs $k }
} -result {0.9000 2.5500 15.0000 1.8920 1.8837 0.441}

test report-1.2 {no block terms where the table has no point at the corner's supply and temperature} -body {
    set f [open [file join $cases model_bench_access.log]]
    set out [read $f]
    close $f
    set reads [dict create 1.2,0 [model::read_terms [model::read_wrdata [file join $cases model_read_good.txt]]]]
    list {*}[modelbench::report [dict create] 0.95 0 $out 1.8837] [llength [modelbench::report $reads 1.2 27 $out 1.8837]]
} -result {{t_access_model_rise_ns = 1.8921} {t_access_model_fall_ns = 1.8146} {e_read_model_pj = 1.9980} {t_access_model_ns = 1.8920} {t_access_ns = 1.8837} {access_error_pct = 0.441} 6}

test report-1.3 {the off-table point: where, both times, the error; a factor of 2 is 100 %} -body {
    set f [open [file join $cases model_bench_access.log]]
    set out [read $f]
    close $f
    list {*}[modelbench::report_off 1.05 85 $out 1.8920] [lindex [modelbench::report_off 1.05 85 $out 0.946] end]
} -result {{off_table_vdd_v = 1.05} {off_table_temp_c = 85} {t_access_model_off_ns = 1.8920} {t_access_off_ns = 1.8920} {access_error_off_pct = 0.000} {access_error_off_pct = 100.000}}

test report-1.4 {the off-table point of each corner: 1.05 V at the temperature end away from its own} -body {
    list [modelbench::off_point 27] [modelbench::off_point 0] [modelbench::off_point 85] [catch {modelbench::off_point x}]
} -result {{1.05 85} {1.05 85} {1.05 0} 1}

test report-2.1 {a garbled model log fails, with no figure} -body {
    set f [open [file join $cases model_bench_access_garbled.log]]
    set out [read $f]
    close $f
    modelbench::report [dict create] 1.2 27 $out 1.8837
} -returnCodes error -result {figure t_access_model_ns = '1.8g20' is not a number}

test report-2.2 {a garbled model log fails off the table too} -body {
    set f [open [file join $cases model_bench_access_garbled.log]]
    set out [read $f]
    close $f
    modelbench::report_off 1.05 85 $out 1.8837
} -returnCodes error -result {figure t_access_model_ns = '1.8g20' is not a number}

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


# ---- block runs side by side (model::run_decks, model::jobs) ---------------------------------
# A stand-in `ngspice` (a Tcl script first on PATH) copies its deck's first line to run.log, after
# a pause read from the deck's second line; a deck whose first line says 'stop' logs a step-control
# stop, one that says 'crash' exits 1. Each result must come back under its own key. Each run also
# adds 'start FIRST' and 'end FIRST' to order.txt beside the run folders.
set fakebin [file join $tmp fakebin]
file mkdir $fakebin
set f [open [file join $fakebin ngspice] w]
puts $f {#!/usr/bin/env tclsh
set f [open run.sp]
set first [gets $f]
set pause [gets $f]
close $f
set o [open ../order.txt a]; puts $o "start $first"; close $o
after $pause
set o [open ../order.txt a]; puts $o "end $first"; close $o
puts $first
if {$first eq "stop"} { puts "doAnalyses: TRAN:  Timestep too small; time = 1e-07" }
if {$first eq "crash"} { exit 1 }}
close $f
file attributes [file join $fakebin ngspice] -permissions 0755

proc fake_runs {jobs decks} {
    set old $::env(PATH)
    set ::env(PATH) "$::fakebin:$old"
    set runs {}
    set k 0
    foreach {first pause} $decks {
        lappend runs [list key$k [file join $::tmp runs d$k] "$first\n$pause"]
        incr k
    }
    set code [catch {model::run_decks $runs $jobs} res]
    set ::env(PATH) $old
    if {$code} { error $res }
    set out {}
    dict for {key r} $res {
        lassign $r c log
        lappend out $key $c [string trim [lindex [split $log \n] 0]]
    }
    return $out
}

test jobs-1.1 {three decks, two at once, the slow one first: each log under its own key} -body {
    fake_runs 2 {alpha 300 beta 0 gamma 100}
} -result {key0 0 alpha key1 0 beta key2 0 gamma}

test jobs-1.4 {a pool: while one long run holds a place, the short ones go on in the other} -body {
    file delete [file join $::tmp runs order.txt]
    set r [fake_runs 2 {long 2000 s1 0 s2 0 s3 0}]
    set f [open [file join $::tmp runs order.txt]]
    set order [split [string trim [read $f]] \n]
    close $f
    # the long run and the first short one start together, in either order (two processes)
    list $r [expr {[lsearch -exact [lrange $order 0 1] {start long}] >= 0}] [lindex $order end] [llength $order]
} -result {{key0 0 long key1 0 s1 key2 0 s2 key3 0 s3} 1 {end long} 8}

test jobs-1.2 {a stop and a crash are errors of their own run only} -body {
    set r [fake_runs 3 {stop 0 fine 0 crash 0}]
    lassign $r k0 c0 m0 k1 c1 m1 k2 c2 m2
    list $k0 $c0 [string match "*Timestep too small*" $m0] $k1 $c1 $m1 $k2 $c2 [string match "*exited with an error*" $m2]
} -result {key0 1 1 key1 0 fine key2 1 1}

test jobs-1.3 {MODEL_JOBS: unset is 1; a number is taken; garbled, zero or negative fail} -body {
    set r {}
    set had [info exists ::env(MODEL_JOBS)]
    if {$had} { set keep $::env(MODEL_JOBS) }
    unset -nocomplain ::env(MODEL_JOBS)
    lappend r [model::jobs]
    set ::env(MODEL_JOBS) 6
    lappend r [model::jobs]
    foreach v {x 0 -2 2.5} {
        set ::env(MODEL_JOBS) $v
        lappend r [catch {model::jobs} m]
    }
    if {$had} { set ::env(MODEL_JOBS) $keep } else { unset ::env(MODEL_JOBS) }
    set r
} -result {1 6 1 1 1 1}

# ---- the block runs' results, reused within a CI run (model::cache_key, model::cached_results)
# two block runs in run folder DIR, one including the project file ::inc
proc runs_in {dir} {
    return [list [list 0.9,0 [file join $dir r1] "title\n.include $dir/cells_no_array.spice\n.include $::inc\nV1 a 0 1\n.end"] \
        [list leak [file join $dir leak] "title\n.include $dir/cells_no_array.spice\nV2 b 0 1\n.end"]]
}
test cache-1.1 {the key: the same decks in another folder give the same key; another netlist or an included file's change another} -body {
    set inc [file join $tmp cache_inc.sp]
    set f [open $inc w]
    puts $f "R1 a 0 1k"
    close $f
    set ::inc $inc
    # run folders inside the project, as signoff makes them (their own cells file is the netlist's)
    set one [file join $tmp cache_one]
    set two [file join $tmp cache_two three]
    foreach d [list $one $two] {
        file mkdir $d
        set f [open [file join $d cells_no_array.spice] w]
        puts $f "netlist A, cut"
        close $f
    }
    set a [model::cache_key [runs_in $one] $one "netlist A"]
    set b [model::cache_key [runs_in $two] $two "netlist A"]
    set c [model::cache_key [runs_in $one] $one "netlist B"]
    set f [open $inc w]
    puts $f "R1 a 0 2k"
    close $f
    set d [model::cache_key [runs_in $one] $one "netlist A"]
    list [regexp {^[0-9a-f]{32}$} $a] [expr {$a eq $b}] [expr {$a ne $c}] [expr {$a ne $d}]
} -result {1 1 1 1}

proc cache_dir {name key results} {
    set d [file join $::tmp $name]
    file delete -force $d
    file mkdir $d
    if {$key ne ""} { model::write_results $d $key $results }
    return $d
}
proc cache_results {} {
    set reads [dict create]
    foreach tc $::model::TPOINTS { foreach v $::model::VPOINTS { dict set reads $v,$tc [dict create t_reg 1e-10] } }
    set table [dict create 0.7,0 {1 2 3} 0.7,85 {4 5 6}]
    return [list $reads $table [dict create RBLR 1.5e-14]]
}

test cache-1.2 {the results: none without the variable, the folder's files or the same key; the same key gives them back} -body {
    set had [info exists ::env(MODEL_TABLE_CACHE)]
    if {$had} { set keep $::env(MODEL_TABLE_CACHE) }
    set log [open [file join $tmp cache.log] w]
    set r {}
    unset -nocomplain ::env(MODEL_TABLE_CACHE)
    lappend r [llength [model::cached_results k1 $log]]
    set ::env(MODEL_TABLE_CACHE) [cache_dir cache_none "" {}]
    lappend r [llength [model::cached_results k1 $log]]
    set ::env(MODEL_TABLE_CACHE) [cache_dir cache_other k2 [cache_results]]
    lappend r [llength [model::cached_results k1 $log]]
    set ::env(MODEL_TABLE_CACHE) [cache_dir cache_same k1 [cache_results]]
    set got [model::cached_results k1 $log]
    lappend r [expr {$got eq [cache_results]}] [dict get [lindex $got 1] 0.7,85]
    close $log
    if {$had} { set ::env(MODEL_TABLE_CACHE) $keep } else { unset ::env(MODEL_TABLE_CACHE) }
    set r
} -result {0 0 0 1 {4 5 6}}

test cache-1.3 {results under the same key that are garbled, or miss a read or retention point, fail} -body {
    set had [info exists ::env(MODEL_TABLE_CACHE)]
    if {$had} { set keep $::env(MODEL_TABLE_CACHE) }
    set log [open [file join $tmp cache.log] w]
    set r {}
    lassign [cache_results] reads table caps
    foreach {name results} [list two [list $reads $table] notdict [list $reads {a b c} $caps] \
            noread [list [dict remove $reads 1.32,85] $table $caps] noret [list $reads [dict remove $table 0.7,0] $caps]] {
        set ::env(MODEL_TABLE_CACHE) [cache_dir cache_$name k1 $results]
        lappend r [catch {model::cached_results k1 $log} m] [string match "block-run results in *" $m]
    }
    close $log
    if {$had} { set ::env(MODEL_TABLE_CACHE) $keep } else { unset ::env(MODEL_TABLE_CACHE) }
    set r
} -result {1 1 1 1 1 1 1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed} { exit 1 }

#!/usr/bin/env tclsh
# test_rules.tcl: tests of layout/rules.tcl on small drawn cases (tests/cases/rule_*.mag).
#   tclsh tests/test_rules.tcl        prints test_rules_failed = N and exits 1 if N > 0
# Each rule_<rule>_*.mag case breaks one rule and must make the script fail naming that rule;
# rule_known_a/b hold a known answer (12.0 um to the tie, 0.35 um beside a wide Metal1 line) with
# their rectangles and instances in opposite orders; rule_count.mag against rule_count.sp counts
# one gate against two transistors and must fail; garbled, truncated and missing inputs must fail.
package require tcltest
namespace import ::tcltest::*
cd [file dirname [file dirname [file normalize [info script]]]]

# run the script on a case: {exit code} {output}
proc rules {case {netlist ""}} {
    set code 0
    set args [list tests/cases/$case]
    if {$netlist ne ""} { lappend args tests/cases/$netlist }
    if {[catch {exec tclsh layout/rules.tcl {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out]
}
proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { return "" }
    return $v
}
proc near {v want} { expr {[string is double -strict $v] && abs($v - $want) <= 0.01 * $want} }

foreach {case rule} {
    rule_lu_nmos_far.mag  {lu_nmos_um misses LU.b}
    rule_lu_pmos_far.mag  {lu_pmos_um misses LU.b}
    rule_m1_wide.mag      {m1 misses M1.e}
    rule_m2_wide.mag      {m2 misses M2.e}
    rule_tm1_space.mag    {tm1 misses TM1.b}
} {
    test break-$case "$case breaks $rule and the script fails" -body {
        lassign [rules $case] code out
        list $code [string match "*$rule*" $out]
    } -result {1 1}
}

test count-mismatch "rule_count.mag draws one MOS gate, rule_count.sp holds two: the script fails" -body {
    lassign [rules rule_count.mag rule_count.sp] code out
    list $code [figure $out mos_layout] [figure $out mos_netlist]
} -result {1 1 2}

foreach case {rule_known_a.mag rule_known_b.mag} {
    test known-$case "$case: 12.0 um to the tie, 0.35 um beside the wide line, both within 1 %" -body {
        lassign [rules $case] code out
        list $code [near [figure $out lu_nmos_um] 12.0] [near [figure $out m1_wide_space_um] 0.35] \
            [figure $out m1_wide_lines]
    } -result {0 1 1 1}
}

foreach case {rule_garbled.mag rule_truncated.mag rule_missing.mag} {
    test bad-$case "$case cannot be read and the script fails" -body {
        lindex [rules $case] 0
    } -result 2
}

set failed $::tcltest::numTests(Failed)
cleanupTests
puts "test_rules_failed = $failed"
exit [expr {$failed > 0}]

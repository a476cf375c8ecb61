# Tests of tools/robust.tcl (make robust): the configuration copy with reltol, the result line of a
# `signoff sim` log and the verdict of a variant against the chosen step control.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools robust.tcl]

set cfg "include = \"x.toml\"\n\[spice\]\n# a comment\noptions = \"method=trap klu trtol=1\"\n\n\[\[bench\]\]\nname = \"pattern\"\n"

test reltol-known "reltol=5e-4 is appended to the options, the rest unchanged" -body {
    robust::reltol_config $cfg
} -result "include = \"x.toml\"\n\[spice\]\n# a comment\noptions = \"method=trap klu trtol=1 reltol=5e-4\"\n\n\[\[bench\]\]\nname = \"pattern\"\n"

test reltol-none "a configuration without an options line is an error" -body {
    robust::reltol_config "include = \"x.toml\"\n"
} -returnCodes error -match glob -result "*0 options lines*"

test reltol-set "options that already set reltol are an error" -body {
    robust::reltol_config "options = \"method=trap reltol=1e-4\"\n"
} -returnCodes error -match glob -result "*already set reltol*"

set log "Schematic of ...\npattern ff temp=85 vdd=0.9: vdd_v=0.9, bits_ok=512\nrow pattern_0v9, met: 512 bits\n"

test figures-known "the bench's result line gives its figures" -body {
    robust::figures $log pattern
} -result {vdd_v 0.9 bits_ok 512}

test figures-access "an access line with three figures" -body {
    dict get [robust::figures "access tt: t_access_ns=6.4123, hold_bits_ok=192, x=-1e-3\n" access] t_access_ns
} -result 6.4123

test figures-missing "a log without the bench's line is an error" -body {
    robust::figures "row pattern_0v9, met\n" pattern
} -returnCodes error -match glob -result "*0 result lines*"

test figures-two "two result lines are an error" -body {
    robust::figures "$log$log" pattern
} -returnCodes error -match glob -result "*2 result lines*"

test figures-garbled "a value that is not a number is an error" -body {
    robust::figures "pattern tt: bits_ok=5l2\n" pattern
} -returnCodes error -match glob -result "*unreadable figure*"

test judge-pattern-pass "512 and 512 pass" -body {
    lindex [robust::judge pattern {bits_ok 512} {bits_ok 512}] 0
} -result pass

test judge-pattern-short "a variant that stopped (-1) fails" -body {
    lindex [robust::judge pattern {bits_ok 512} {bits_ok -1}] 0
} -result FAIL

test judge-pattern-chosen-short "chosen short and the variant whole fails too" -body {
    lindex [robust::judge pattern {bits_ok 511} {bits_ok 512}] 0
} -result FAIL

test judge-access-pass "0.5 % apart passes, with the signed deviation" -body {
    robust::judge access {t_access_ns 6.0 hold_bits_ok 192} {t_access_ns 6.03 hold_bits_ok 192}
} -result {pass {t_access 6.0300 ns (chosen 6.0000, +0.50 %), hold_bits_ok 192 (chosen 192)}}

test judge-access-over "1.5 % over fails" -body {
    lindex [robust::judge access {t_access_ns 6.0 hold_bits_ok 192} {t_access_ns 6.09 hold_bits_ok 192}] 0
} -result FAIL

test judge-access-under "1.5 % under fails (the other order)" -body {
    lindex [robust::judge access {t_access_ns 6.09 hold_bits_ok 192} {t_access_ns 6.0 hold_bits_ok 192}] 0
} -result FAIL

test judge-access-double "a factor of 2 fails" -body {
    lindex [robust::judge access {t_access_ns 3.0 hold_bits_ok 192} {t_access_ns 6.0 hold_bits_ok 192}] 0
} -result FAIL

test judge-access-bits "equal access with fewer hold bits fails" -body {
    lindex [robust::judge access {t_access_ns 6.0 hold_bits_ok 192} {t_access_ns 6.0 hold_bits_ok 190}] 0
} -result FAIL

test judge-access-missing "a figure missing is an error" -body {
    robust::judge access {t_access_ns 6.0} {t_access_ns 6.0 hold_bits_ok 192}
} -returnCodes error -match glob -result "*lack hold_bits_ok*"

test runs-list "24 runs: 2 benches x 3 points x 4 variants, each pinned in supply and temperature" -body {
    set r [robust::runs]
    list [llength $r] [dict get [lindex $r 8] name] [dict get [lindex $r 9] at] [dict get [lindex $r 10] at]
} -result {24 pattern_ff_0.9V_chosen {vdd 0.9 temp 85 tmaxdiv 100} {vdd 0.9 temp 85 tmaxdiv 25}}

set failed [expr {$::tcltest::numTests(Failed)}]
cleanupTests
puts "test_robust_failed = $failed (of 18)"
exit [expr {$failed ? 1 : 0}]

# model_bench.tcl: the `model` bench of signoff/sram16x16.toml (command form, one run a corner).
#
#   tclsh tools/model_bench.tcl
#
# In the corner's run folder ($SIGNOFF_DIR):
#   1. the block benches at the table's supply and temperature points (tools/model_params.tcl:
#      benches/model_read.sp at 0 and 85 C, benches/model_leak.sp, benches/model_periph.sp) -> the
#      corner's table sram16x16_<corner>.svh (what `make model` commits as
#      model/params/sram16x16_<corner>.svh);
#   2. the model's own access bench (model/bench_access.sv) in Icarus with that table, at the
#      corner's supply and temperature -> t_access_model_ns, and at the corner's off-table point
#      (modelbench::off_point: 1.05 V, between the table's 1.0 and 1.1 V, at the temperature end
#      away from the corner's own) -> t_access_model_off_ns;
#   3. the whole-macro access on transistors at both: benches/access.sp with the corner's header
#      (its supply and .temp set to the point) and cells (the extracted array), measured by the
#      access bench's own `post` command from the configuration -> t_access_ns, t_access_off_ns;
#      these two runs go first in the block benches' queue (a pool of MODEL_JOBS, model::run_decks);
#   4. access_error_pct and access_error_off_pct = |model - transistors| / transistors x 100,
#      beside the times.
# With MODEL_TABLE_ONLY=1 in the environment it stops after step 1 (make model-table).
# Exits 1 when a simulation fails, an input is missing, cut short or garbled, or a figure is
# missing: signoff counts that as an error of the row (a check that could not run).
# A block read that goes wrong in step 1 (tools/model_params.tcl: an edge or a Q that does not
# move, a wrong bit) is the circuit's measured failure, not an error: the bench prints which read
# went wrong and access_error_pct = access_error_off_pct = 999 (a value no bound passes), runs no
# later step, and exits 0,
# so that the row fails on its figure. signoff judges a planted [[fault]] caught only when an item
# goes from pass to fail; a bench that exits non-zero makes the item an error, which is no catch.
# With MODEL_TABLE_ONLY=1 a wrong read has no table to give and exits 1.

source [file join [file dirname [info script]] model_params.tcl]

namespace eval modelbench {
    variable CONFIG signoff/sram16x16.toml
    variable CORNERS {tt ss ff sf fs}
    # the figure printed when a block read goes wrong: no bound of the model_access row passes it
    variable WRONG_READ_PCT 999
}

# The `post` command of bench NAME in a signoff configuration: the value of `post = "..."` in
# the [[bench]] table whose name is NAME. A bench without one, or none of that name, is an error.
proc modelbench::bench_post {toml_text name} {
    set tables [regexp -all -inline -indices {(?n)^\s*\[\[?[^\]\n]*\]\]?\s*$} $toml_text]
    lappend tables [list [string length $toml_text] [string length $toml_text]]
    for {set k 0} {$k < [llength $tables] - 1} {incr k} {
        lassign [lindex $tables $k] s e
        set head [string trim [string range $toml_text $s $e]]
        if {$head ne {[[bench]]}} { continue }
        set body [string range $toml_text [expr {$e + 1}] [expr {[lindex [lindex $tables [expr {$k + 1}]] 0] - 1}]]
        if {![regexp {(?n)^\s*name\s*=\s*"([^"]*)"\s*$} $body -> bname] || $bname ne $name} { continue }
        if {![regexp {(?n)^\s*post\s*=\s*"([^"]*)"\s*$} $body -> post]} { error "bench $name has no post command" }
        return $post
    }
    error "no \[\[bench\]\] named $name"
}

# |model - transistors| / transistors x 100; both must be positive times
proc modelbench::error_pct {model trans} {
    if {![string is double -strict $model] || ![string is double -strict $trans] || !($model > 0) || !($trans > 0)} {
        error "access times must be positive numbers (model '$model', transistors '$trans')"
    }
    return [expr {abs($model - $trans) / $trans * 100.0}]
}

# The one figure NAME from a log of `name = value` lines; missing is an error.
proc modelbench::figure {text name} {
    set figs [model::figures $text]
    if {![dict exists $figs $name]} { error "no figure $name" }
    return [dict get $figs $name]
}

# An include folder for the model: the fresh table of this corner, the committed ones of the others
# (a stub that fails the model's table check, where none is committed yet).
proc modelbench::params_dir {dir corner table} {
    variable CORNERS
    set pdir [file join $dir params]
    file mkdir $pdir
    foreach c $CORNERS {
        set dst [file join $pdir sram16x16_$c.svh]
        if {$c eq $corner} {
            file copy -force $table $dst
        } elseif {[file exists model/params/sram16x16_$c.svh]} {
            file copy -force model/params/sram16x16_$c.svh $dst
        } else {
            set f [open $dst w]
            puts $f "// stub: no table of corner $c is committed yet\nfunction automatic real p_${c}(input int i);\n  return -1.0;\nendfunction"
            close $f
        }
    }
    return $pdir
}

# The off-table point of a corner whose own temperature is temp: {vdd temp}, 1.05 V (inside every
# corner's supply range, between the table's 1.0 and 1.1 V points) at the table's temperature end
# away from temp (85 C for a corner at 0 or 27 C, 0 C for one at 85 C).
proc modelbench::off_point {temp} {
    if {![string is double -strict $temp]} { error "corner temperature '$temp' is not a number" }
    return [list 1.05 [expr {$temp > 42.5 ? 0 : 85}]]
}

# The model's access bench in Icarus at one supply and temperature; name: the log's name (NAME.log).
proc modelbench::model_access {dir pdir corner vdd temp {name bench_access}} {
    set vvp [file join $dir $name.vvp]
    if {[catch {exec iverilog -g2012 -I $pdir -DBENCH_CORNER="$corner" -DBENCH_VDD=$vdd -DBENCH_TEMP=$temp \
            -s bench_access -o $vvp model/sram16x16.sv model/bench_access.sv 2>@1} msg]} {
        error "iverilog: $msg"
    }
    set code [catch {exec vvp -n $vvp 2>@1} out]
    set f [open [file join $dir $name.log] w]
    puts $f $out
    close $f
    if {$code || [regexp {(?i)fatal|error} $out]} { error "the model's access bench failed: see $name.log" }
    return $out
}

# The whole-macro access deck at one supply and temperature as a run of model::run_decks: {key dir text}.
proc modelbench::access_run {key dir header_text netlist vdd temp} {
    return [list $key [file join $dir $key] [model::compose benches/access.sp $header_text $netlist $vdd {} $temp]]
}

# Measures a finished access run (folder adir, its outcome {code result} from model::run_decks) with
# the access bench's own `post` command from the configuration; returns its t_access_ns.
proc modelbench::finish_access {adir outcome} {
    variable CONFIG
    lassign $outcome code msg
    if {$code} { error "whole-macro access ($adir): $msg" }
    set f [open $CONFIG r]
    set post [bench_post [read $f] access]
    close $f
    set old [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) [file normalize $adir]
    set code [catch {exec {*}$post 2>@1} out]
    set ::env(SIGNOFF_DIR) $old
    set f [open [file join $adir post.log] w]
    puts $f $out
    close $f
    if {$code} { error "the access bench's post ($post) failed: $out" }
    return [figure $out t_access_ns]
}

proc modelbench::main {} {
    set corner [model::env SIGNOFF_CORNER]
    set dir [model::env SIGNOFF_DIR]
    set vdd [model::env SIGNOFF_VDD]
    set temp [model::env SIGNOFF_TEMP]
    set header_path [model::env SIGNOFF_HEADER]
    set netlist [model::env SIGNOFF_NETLIST]
    set f [open $header_path r]
    set header [read $f]
    close $f
    lassign [off_point $temp] voff toff

    set table_only [expr {[info exists ::env(MODEL_TABLE_ONLY)] && $::env(MODEL_TABLE_ONLY) eq "1"}]
    # the whole-macro access runs (step 3) need no table: they go first in the block benches' queue
    set more {}
    if {!$table_only} {
        lappend more [access_run access $dir $header $netlist $vdd $temp] [access_run access_off $dir $header $netlist $voff $toff]
    }
    set t0 [clock milliseconds]
    # 1. block benches -> the table
    lassign [model::measure $dir $header_path $netlist stdout $more] reads leak caps done
    set table [file join $dir sram16x16_$corner.svh]
    set f [open $table w]
    puts -nonewline $f [model::svh $corner [model::env SIGNOFF_PROCESS] $temp $reads $leak]
    close $f
    puts "model: table written to $table"
    # `make model-table` wants the table alone (signoff's [[rebuilt]] compares it before any bench
    # runs); the model's access and the whole-macro access are then left to the `model` row's run
    if {$table_only} {
        puts "model: MODEL_TABLE_ONLY=1: the table alone; no access figures (steps 2 to 4 not run)"
        return
    }
    # 2. the model's access in Icarus with that table, at the corner's point and the off-table one
    set pdir [params_dir $dir $corner $table]
    set out [model_access $dir $pdir $corner $vdd $temp]
    set out_off [model_access $dir $pdir $corner $voff $toff bench_access_off]
    # 3. the transistors' whole-macro access at both points
    set tt [finish_access [file join $dir access] [dict get $done access]]
    set tt_off [finish_access [file join $dir access_off] [dict get $done access_off]]
    puts [format "model: whole-macro access benches at %s V, %s C and (off the table) %s V, %s C (ended %.0f s after step 1 began)" \
        $vdd $temp $voff $toff [expr {([clock milliseconds] - $t0) / 1000.0}]]

    # 4. the figures
    puts [join [report $reads $vdd $temp $out $tt] \n]
    puts [join [report_off $voff $toff $out_off $tt_off] \n]
}

# The figure lines of step 4: the block terms at the corner's supply and temperature (where the
# table has that point), the model's figures from its access bench's output (model_out), both
# access times and access_error_pct. A figure missing from model_out is an error.
proc modelbench::report {reads vdd temp model_out trans} {
    set lines {}
    if {[dict exists $reads $vdd,$temp]} {
        set r [dict get $reads $vdd,$temp]
        foreach term {t_reg t_dec t_bl t_sq_rise t_sq_fall t_access_rise t_access_fall} {
            lappend lines [format "%s_block_ns = %.4f" $term [expr {[dict get $r $term] * 1e9}]]
        }
        lappend lines [format "e_read_block_pj = %.4f" [expr {[dict get $r e_read] * 1e12}]]
    }
    set tm [figure $model_out t_access_model_ns]
    foreach name {t_access_model_rise_ns t_access_model_fall_ns e_read_model_pj} { lappend lines "$name = [figure $model_out $name]" }
    lappend lines "t_access_model_ns = $tm" "t_access_ns = $trans"
    lappend lines [format "access_error_pct = %.3f" [error_pct $tm $trans]]
    return $lines
}

# The figure lines of the off-table point: where it is, both access times, access_error_off_pct.
proc modelbench::report_off {vdd temp model_out trans} {
    set tm [figure $model_out t_access_model_ns]
    return [list "off_table_vdd_v = $vdd" "off_table_temp_c = $temp" "t_access_model_off_ns = $tm" "t_access_off_ns = $trans" \
        [format "access_error_off_pct = %.3f" [error_pct $tm $trans]]]
}

# What the bench prints last and its exit code, from main's outcome (catch code, result, options):
# {exit lines}. Done: 0 and nothing more. A block read gone wrong (error code {MODEL WRONG_READ}):
# which read, and the failing figure, exit 0; with the table alone asked (table_only), exit 1, since
# no table can be written. Anything else: exit 1 with the reason, and no figure.
proc modelbench::verdict {code result opts table_only} {
    variable WRONG_READ_PCT
    if {$code == 0} { return [list 0 {}] }
    if {$code == 1 && [model::is_wrong_read $opts]} {
        if {$table_only} { return [list 1 [list "model_bench: failed: no table: $result"]] }
        return [list 0 [list "model: a block read went wrong, so the model has no table and the access is not compared: $result" \
            "access_error_pct = $WRONG_READ_PCT" "access_error_off_pct = $WRONG_READ_PCT"]]
    }
    return [list 1 [list "model_bench: failed: $result"]]
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    set code [catch {modelbench::main} msg opts]
    set only [expr {[info exists ::env(MODEL_TABLE_ONLY)] && $::env(MODEL_TABLE_ONLY) eq "1"}]
    lassign [modelbench::verdict $code $msg $opts $only] status lines
    foreach line $lines { puts $line }
    if {$status} {
        puts stderr "model_bench: $msg"
        exit 1
    }
}

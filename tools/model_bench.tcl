# model_bench.tcl: the `model` bench of signoff/sram16x16.toml (command form, one run a corner).
#
#   tclsh tools/model_bench.tcl
#
# In the corner's run folder ($SIGNOFF_DIR):
#   1. the block benches at the table's supply points (tools/model_params.tcl: benches/model_read.sp,
#      benches/model_leak.sp) -> the corner's table sram16x16_<corner>.svh (what `make model` commits
#      as model/params/sram16x16_<corner>.svh);
#   2. the model's own access bench (model/bench_access.sv) in Icarus with that table, at the
#      corner's supply -> t_access_model_ns;
#   3. the whole-macro access on transistors at the same corner: benches/access.sp with the
#      corner's header and cells (the extracted array), measured by the access bench's own `post`
#      command from the configuration -> t_access_ns;
#   4. access_error_pct = |model - transistors| / transistors x 100, beside both times.
# With MODEL_TABLE_ONLY=1 in the environment it stops after step 1 (make model-table).
# Exits 1 when a simulation fails or a figure is missing.

source [file join [file dirname [info script]] model_params.tcl]

namespace eval modelbench {
    variable CONFIG signoff/sram16x16.toml
    variable CORNERS {tt ss ff sf fs}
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

proc modelbench::model_access {dir pdir corner vdd} {
    set vvp [file join $dir bench_access.vvp]
    if {[catch {exec iverilog -g2012 -I $pdir -DBENCH_CORNER="$corner" -DBENCH_VDD=$vdd \
            -s bench_access -o $vvp model/sram16x16.sv model/bench_access.sv 2>@1} msg]} {
        error "iverilog: $msg"
    }
    set code [catch {exec vvp -n $vvp 2>@1} out]
    set f [open [file join $dir bench_access.log] w]
    puts $f $out
    close $f
    if {$code || [regexp {(?i)fatal|error} $out]} { error "the model's access bench failed: see bench_access.log" }
    return $out
}

proc modelbench::transistor_access {dir header_text netlist vdd} {
    variable CONFIG
    set adir [file join $dir access]
    model::run_deck $adir [model::compose benches/access.sp $header_text $netlist $vdd]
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
    set header_path [model::env SIGNOFF_HEADER]
    set netlist [model::env SIGNOFF_NETLIST]
    set f [open $header_path r]
    set header [read $f]
    close $f

    # 1. block benches -> the table
    lassign [model::measure $dir $header_path $netlist] reads leak caps
    set table [file join $dir sram16x16_$corner.svh]
    set f [open $table w]
    puts -nonewline $f [model::svh $corner [model::env SIGNOFF_PROCESS] [model::env SIGNOFF_TEMP] $reads $leak]
    close $f
    puts "model: table written to $table"
    # `make model-table` wants the table alone (signoff's [[rebuilt]] compares it before any bench
    # runs); the model's access and the whole-macro access are then left to the `model` row's run
    if {[info exists ::env(MODEL_TABLE_ONLY)] && $::env(MODEL_TABLE_ONLY) eq "1"} {
        puts "model: MODEL_TABLE_ONLY=1: the table alone; no access figures (steps 2 to 4 not run)"
        return
    }

    # 2. the model's access in Icarus with that table
    set pdir [params_dir $dir $corner $table]
    set out [model_access $dir $pdir $corner $vdd]
    set tm [figure $out t_access_model_ns]

    # 3. the transistors' whole-macro access at the same corner
    set t0 [clock milliseconds]
    set tt [transistor_access $dir $header $netlist $vdd]
    puts [format "model: whole-macro access bench (%.0f s)" [expr {([clock milliseconds] - $t0) / 1000.0}]]

    # 4. the figures
    if {[dict exists $reads $vdd]} {
        set r [dict get $reads $vdd]
        foreach term {t_reg t_dec t_bl t_sq_rise t_sq_fall t_access_rise t_access_fall} {
            puts [format "%s_block_ns = %.4f" $term [expr {[dict get $r $term] * 1e9}]]
        }
        puts [format "e_read_block_pj = %.4f" [expr {[dict get $r e_read] * 1e12}]]
    }
    foreach name {t_access_model_rise_ns t_access_model_fall_ns e_read_model_pj} { puts "$name = [figure $out $name]" }
    puts "t_access_model_ns = $tm"
    puts "t_access_ns = $tt"
    puts [format "access_error_pct = %.3f" [error_pct $tm $tt]]
}

if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    if {[catch {modelbench::main} msg]} {
        puts stderr "model_bench: $msg"
        puts "model_bench: failed: $msg"
        exit 1
    }
}

# Short case of a whole-macro run's step control (doc/failures.md, step control): cuts the run deck of
# one `signoff sim` run (RUNDIR/run.sp) to TSTOP_NS, sets TMAX (ns; 0 keeps the deck's own) and the
# ngspice options (replacing the deck's `.option` line whole), and writes RUNDIR/cut_TAG.sp. The cut
# deck prints cut_end_s (where the transient ended), cut_points (accepted time points) and writes
# q_TAG.txt with the deck's own wrdata vectors.
#   tclsh tests/cases/step_cut.tcl RUNDIR TAG TSTOP_NS TMAX_NS "OPTIONS"
#   cd RUNDIR && HOME=OUT/spice ngspice -b cut_TAG.sp      (OUT: the run's --out folder, with .spiceinit)
if {[llength $argv] != 5} {
    puts stderr {usage: tclsh tests/cases/step_cut.tcl RUNDIR TAG TSTOP_NS TMAX_NS "OPTIONS"}
    exit 2
}
lassign $argv rundir tag tstop tmax opts
foreach {v what} [list $tstop TSTOP_NS $tmax TMAX_NS] {
    if {![string is double -strict $v] || $v < 0} { puts stderr "step_cut: $what '$v' is not a number >= 0"; exit 2 }
}
set f [open [file join $rundir run.sp]]
set deck [read $f]
close $f
set out {}
set nopt 0
set ntran 0
set wr {}
set incontrol 0
foreach line [split $deck \n] {
    if {[string match -nocase ".option*" $line]} {
        set line ".option seed=1 $opts"
        incr nopt
    } elseif {[string match -nocase ".tran *" $line]} {
        # .tran TSTEP TSTOP TSTART TMAX (fields as written, braces kept)
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} { puts stderr "step_cut: '$line' is not .tran TSTEP TSTOP TSTART TMAX"; exit 1 }
        set tm [expr {$tmax > 0 ? "${tmax}n" : [lindex $fields 4]}]
        set line ".tran [lindex $fields 1] ${tstop}n [lindex $fields 3] $tm"
        incr ntran
    } elseif {[string match -nocase ".control*" $line]} {
        set incontrol 1
    } elseif {$incontrol && [string match -nocase "wrdata *" $line]} {
        set wr [lrange $line 2 end]
        continue
    } elseif {[string match -nocase ".endc*" $line]} {
        lappend out "let tend = time\[length(time)-1\]" "let npts = length(time)" \
            {echo "cut_end_s = $&tend"} {echo "cut_points = $&npts"}
        if {$wr ne {}} { lappend out "wrdata q_$tag.txt $wr" }
        set incontrol 0
    }
    lappend out $line
}
if {$nopt != 1 || $ntran != 1} {
    puts stderr "step_cut: $rundir/run.sp has $nopt .option and $ntran .tran lines (one of each expected)"
    exit 1
}
set f [open [file join $rundir cut_$tag.sp] w]
puts $f [join $out \n]
close $f
puts "wrote [file join $rundir cut_$tag.sp] (to $tstop ns, TMAX [expr {$tmax > 0 ? "$tmax ns" : "the deck's"}], options '$opts')"

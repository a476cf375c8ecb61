# Short case of the power-up stops of vssa_lift and retention on the extracted array (doc/failures.md N4).
# Cuts the run deck of one `signoff sim` run of either bench to one pattern (all-0 unless EV OD) and sets the
# bench's step pacer: a 0 pacer step takes the pacers out (BPACE, BPACE2 at 0 V), as the benches were before.
#   tclsh tests/cases/powerup_cut.tcl RUNDIR TPACE_NS TSTOP_US [EV OD]
#   cd RUNDIR && HOME=OUT/spice ngspice -b cut.sp       (OUT: the run's --out folder, which holds .spiceinit)
# RUNDIR is the folder of run.sp (OUT/spec/BENCH/POINT). The deck prints powerup_end_s (where the transient
# ended) and powerup_points; about 30 s a run to 1.3 us.
if {[llength $argv] ni {3 5}} {
    puts stderr "usage: tclsh tests/cases/powerup_cut.tcl RUNDIR TPACE_NS TSTOP_US \[EV OD\]"
    exit 2
}
lassign $argv rundir tpace tstop ev od
if {$ev eq ""} { set ev 0; set od 0 }
set f [open [file join $rundir run.sp]]
set deck [read $f]
close $f
set out {}
set pacer 0
foreach line [split $deck \n] {
    if {[string match -nocase ".control*" $line]} break
    if {[string match ".param vw=*" $line]} {
        regsub {ev=[^ ]+ od=[^ ]+} $line "ev=$ev od=$od" line
    }
    if {[string match ".param tpace=*" $line]} {
        set line [expr {$tpace > 0 ? ".param tpace=${tpace}n fpace={1/(7*tpace)}" : ".param tpace=1n fpace=1e8"}]
        incr pacer
    }
    if {[string match "BPACE*" $line] && $tpace <= 0} {
        set line "[lindex $line 0] [lindex $line 1] 0 V = 0"
    }
    lappend out $line
}
if {$pacer != 1} {
    puts stderr "powerup_cut: $rundir/run.sp has no step pacer (.param tpace=...)"
    exit 1
}
lappend out ".control" "set num_threads=1" "tran 1n ${tstop}u 0 50n" \
    "let tend = time\[length(time)-1\]" "let npts = length(time)" \
    {echo "powerup_end_s = $&tend"} {echo "powerup_points = $&npts"} ".endc" ".end"
set f [open [file join $rundir cut.sp] w]
puts $f [join $out \n]
close $f
puts "wrote [file join $rundir cut.sp] (tpace $tpace ns, to $tstop us, ev $ev od $od)"

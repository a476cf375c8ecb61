#!/usr/bin/env tclsh
# crossings.tcl: run each block's shortest bench at the crossings of crossings/crossings.toml
# (slow and cold; fast and hot at low supply; both retention extremes; light wires with slow
# devices and heavy wires with fast ones), once, outside CI, and write every figure the runs
# print, with the runs that failed, to build/crossings/summary.md (recorded in doc/crossings.md).
#
#   tclsh tools/crossings.tcl [-j CORES]
#
# A run that prints no figure, or whose signoff call fails, is written down as failed, never
# dropped.

set cores 2
foreach {k v} $argv {
    switch -- $k {
        -j { set cores $v }
        default { puts stderr "crossings.tcl: unknown option $k"; exit 2 }
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# block -> bench, and the crossings at which its shortest bench runs
set plan {
    bitcell     hsnm          {ss_ret ff_ret}
    bitcell     wm            {ss_cold ff_hot_low}
    sense       sense         {ss_cold ff_hot_low}
    rowdec      rowdec        {ss_cold ff_hot_low ss_light_wires ff_heavy_wires}
    footer      footer_bounce {ff_hot_low ff_heavy_wires}
    footer      vssa_lift     {ss_ret ff_ret}
    read        read_margin   {ss_cold ff_hot_low ss_light_wires ff_heavy_wires}
    macro       access        {ss_cold ff_hot_low ss_light_wires ff_heavy_wires}
}

file mkdir build/crossings
set out [open build/crossings/summary.md w]
puts $out "# Crossings of sram16x16 (schematic; tools/crossings.tcl, [clock format [clock seconds] -format %Y-%m-%d])\n"
puts $out "| block | bench | crossing | figures | status |"
puts $out "|---|---|---|---|---|"
set failed 0
foreach {block bench corners} $plan {
    foreach c $corners {
        set dir build/crossings/${bench}_$c
        set status ok
        if {[catch {exec signoff sim crossings/crossings.toml $bench --corner $c --samples 0 \
                        -j $cores --out $dir 2>@1} log]} {
            set status "signoff sim failed"
        }
        set figs {}
        # signoff sim prints one line a run: "BENCH CORNER [at]: name=value, name=value"
        foreach line [split $log \n] {
            if {[regexp "^$bench \[^:\]*: (.*=.*)\$" $line -> f]} {
                lappend figs [string trim $f]
            }
        }
        if {![llength $figs]} {
            set status "no figure printed"
        }
        if {$status ne "ok"} { incr failed }
        puts $out "| $block | $bench | $c | [join $figs {, }] | $status |"
        flush $out
    }
}
close $out
puts "crossings: build/crossings/summary.md, $failed run(s) without figures"
exit [expr {$failed ? 1 : 0}]

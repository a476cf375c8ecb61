#!/usr/bin/env tclsh
# png.tcl: pictures of the drawn bitcell and array for the docs (doc/img/bitcell.png, array.png).
#   tclsh layout/png.tcl          (after make layout)
# KLayout renders build/layout/array.gds in batch mode (klayout -zz) with the kit's layer colours;
# the few lines of KLayout script it runs are written here and passed to it.
set ROOT [file dirname [file dirname [file normalize [info script]]]]
set GDS  [file join $ROOT build layout array.gds]
set LYP  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set IMG  [file join $ROOT doc img]
if {![file exists $GDS]} { puts stderr "png.tcl: no $GDS (run make layout)"; exit 1 }
file mkdir $IMG

set rb [file join $ROOT build layout png.rb]
set f [open $rb w]
puts $f {
lv = RBA::LayoutView::new
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.load_layout($gds, 0)
lv.load_layer_props($lyp)
lv.cellview(0).cell_name = $cell
lv.max_hier
lv.zoom_fit
lv.save_image($png, $w.to_i, $h.to_i)
}
close $f

# cell, picture, width and height in pixels (the array at about 8 pixels a micron)
foreach {cell png w h} {bitcell bitcell.png 420 450  array array.png 600 520} {
    exec klayout -zz -rd gds=$GDS -rd lyp=$LYP -rd cell=$cell -rd png=[file join $IMG $png] \
        -rd w=$w -rd h=$h -r $rb
    puts "wrote doc/img/$png ([file size [file join $IMG $png]] bytes)"
}

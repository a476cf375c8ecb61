# wirecap.tcl: capacitance a um of a routed line, for the project's estimated wire loads (sourced by
# tools/gen_array.tcl and tools/gen_top.tcl). From the kit's Magic extraction rules
# (libs.tech/magic/ihp-sg13g2-extract.tech, nominal):
#   C/um = area * W + 2 * perimeter + 2 * sidewall / (spacing + offset)   (aF/um)
# with the sidewall coupling to both neighbouring lines counted to ground.

namespace eval wirecap {
    # layer -> area (aF/um2), perimeter (aF/um), sidewall (aF/um), spacing offset (um)
    variable RULES {
        Metal2 {18.180 34.798 40.981 -0.033}
        Metal3 {11.994 31.352 37.679 -0.045}
    }
}

# aF/um of a line on LAYER, width w, at spacing s from each neighbour (um)
proc wirecap::af_per_um {layer {w 0.2} {s 0.5}} {
    variable RULES
    if {![dict exists $RULES $layer]} { error "wirecap: no rule for layer '$layer'" }
    lassign [dict get $RULES $layer] area perim side offset
    expr {$area * $w + 2 * $perim + 2 * $side / ($s + $offset)}
}

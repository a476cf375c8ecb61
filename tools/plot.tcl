#!/usr/bin/env tclsh
# plot.tcl: the datasheet's plots of sram16x16 (doc/img), drawn as SVG and converted to a small
# PNG with ImageMagick (`magick`, else `convert`; neither found is an error).
#
#   tclsh tools/plot.tcl FILE -x COL -y COL[,COL...] -o OUT.png [options]
#
# FILE is a CSV file (lines starting with '#' are comments, the first other line is the header)
# or an ngspice wrdata file (whitespace between fields; a header of names under wr_vecnames,
# else the columns are named 1, 2, ...). A column is named by its header or its 1-based index.
#   -x COL            the x column; `-x rank` sorts the y values and plots them against 1..N
#   -y COL[,COL...]   the y columns, one line each
#   -by COL           one line for each distinct value of COL (in order of appearance)
#   -where COL=VALUE  keeps the rows whose COL is VALUE (repeatable)
#   -title, -xlabel, -ylabel TEXT
#   -hline VALUE[=LABEL]   a dashed limit line across the plot (repeatable)
#   -logy             logarithmic y axis (every drawn y must be positive)
#   -points           a marker at each point; -nolines: markers only
#   -xrange A:B, -yrange A:B   fixed axis ranges (default: the data and the limit lines)
#   -xscale K, -yscale K  multiply x or y by K before drawing (-xscale 1e9: seconds to ns)
#   -size WxH         picture size in pixels (default 560x360)
#   -svg PATH         keeps the SVG there; without -o only the SVG is written
#   -note TEXT        a small grey line at the bottom left (the run that made the data)
#   -also COL=LABEL   hollow markers of a further column (one series for each -by value, named
#                     "VALUE LABEL"), where it holds a number; its empty cells are not failures
# With a fixed range, points outside it are left out of their line (counted on stderr).
# A y cell that is empty or reads failed, error or nan is a failed point: it is left out of the
# line, drawn as a red x on the bottom axis ("failed / not run") and counted on stderr. A missing
# or unreadable file, an unknown column, a row whose field count differs from the header's, a
# non-numeric x, any other non-numeric y, or nothing to draw: a message on stderr and exit 1.
# The SVG's <g id="plot"> carries the axis ranges (data-xmin, data-xmax, data-ymin, data-ymax)
# and each line is one <polyline> (tests/test_plot.tcl reads both).
# Sourced with ::plot::LIBRARY set, it only defines the namespace plot.
package require csv

namespace eval plot {
    variable FAILWORDS {failed error nan}
    variable COLOURS {#1f4e9c #2e8b57 #d68910 #8e44ad #17a2b8 #6d4c41 #555555 #000000}
}

proc plot::die {msg} { throw {PLOT INPUT} $msg }

# --- reading -----------------------------------------------------------------------------------

# {header rows}: header a list of names, rows a list of lists of strings (as many as the header)
proc plot::read_table {path} {
    if {![file isfile $path]} { die "no file $path" }
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    set lines {}
    set n 0
    foreach line [split [string map {\r\n \n} $text] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        lappend lines [list $n $t]
    }
    if {[llength $lines] == 0} { die "$path: no data" }
    set first [lindex $lines 0 1]
    set iscsv [expr {[string first , $first] >= 0 || [string match -nocase *.csv $path]}]
    set rows {}
    foreach l $lines {
        lassign $l n t
        if {$iscsv} {
            if {[catch {csv::split $t} fields]} { die "$path line $n: not CSV" }
            set fields [lmap x $fields { string trim $x }]
        } else {
            set fields [regexp -all -inline {\S+} $t]
        }
        lappend rows [list $n $fields]
    }
    # a header is a first line with a field that is not a number
    set head [lindex $rows 0 1]
    set numeric 1
    foreach h $head { if {![string is double -strict $h]} { set numeric 0 } }
    if {$numeric && !$iscsv} {
        set header {}
        for {set k 1} {$k <= [llength $head]} {incr k} { lappend header $k }
    } elseif {$numeric} {
        die "$path: no header line"
    } else {
        set header $head
        set rows [lrange $rows 1 end]
    }
    set out {}
    foreach r $rows {
        lassign $r n fields
        if {[llength $fields] != [llength $header]} {
            die "$path line $n: [llength $fields] fields, the header has [llength $header]"
        }
        lappend out $fields
    }
    if {[llength $out] == 0} { die "$path: a header and no data" }
    list $header $out
}

# index of a column given by name (exact, then case-insensitive) or 1-based number
proc plot::column {header name path} {
    set k [lsearch -exact $header $name]
    if {$k < 0} { set k [lsearch -exact [lmap h $header { string tolower $h }] [string tolower $name]] }
    if {$k < 0 && [string is integer -strict $name] && $name >= 1 && $name <= [llength $header]} {
        set k [expr {$name - 1}]
    }
    if {$k < 0} { die "$path: no column '$name' (columns: [join $header {, }])" }
    return $k
}

# a finite number (Tcl also reads nan and inf as doubles)
proc plot::isnum {s} {
    expr {[string is double -strict $s] && ![regexp -nocase {nan|inf} $s]}
}

# a y cell: a number, or {} for a failed point; anything else is garbled
proc plot::yvalue {cell where} {
    variable FAILWORDS
    if {[isnum $cell]} { return [expr {double($cell)}] }
    if {$cell eq "" || [string tolower $cell] in $FAILWORDS} { return {} }
    die "$where: '$cell' is neither a number nor a failure"
}

# --- axes ----------------------------------------------------------------------------------------

# 1, 2, 2.5, 5 or 10 times a power of ten, the least at or above span/n
proc plot::nice_step {span n} {
    set raw [expr {$span / double($n)}]
    set p [expr {10.0 ** floor(log10($raw))}]
    foreach m {1 2 2.5 5 10} {
        if {$m * $p >= $raw * 0.999} { return [expr {$m * $p}] }
    }
    return [expr {10 * $p}]
}

# {lo hi step} of a linear axis holding lo..hi, its ends on ticks
proc plot::linear_axis {lo hi} {
    if {$hi - $lo < 1e-12 * max(abs($lo), abs($hi), 1e-30)} {
        set d [expr {$lo == 0 ? 1.0 : abs($lo) * 0.1}]
        set lo [expr {$lo - $d}]
        set hi [expr {$hi + $d}]
    }
    set step [nice_step [expr {$hi - $lo}] 5]
    set a [expr {floor($lo / $step + 1e-9) * $step}]
    set b [expr {ceil($hi / $step - 1e-9) * $step}]
    list $a $b $step
}

proc plot::ticks {lo hi step} {
    set out {}
    set n [expr {int(floor(($hi - $lo) / $step + 1e-6))}]
    for {set k 0} {$k <= $n} {incr k} {
        set v [expr {$lo + $k * $step}]
        if {abs($v) < $step * 1e-9} { set v 0.0 }
        lappend out $v
    }
    return $out
}

proc plot::label {v step} {
    set d [expr {max(0, int(-floor(log10($step) + 1e-9)))}]
    if {abs($step * 10 ** $d - round($step * 10 ** $d)) > 1e-6} { incr d }
    if {abs($v) >= 1e5 || (abs($v) > 0 && abs($v) < 1e-3)} { return [format %.3g $v] }
    format %.${d}f $v
}

proc plot::esc {s} { string map {& &amp; < &lt; > &gt; \" &quot;} $s }

proc plot::parse_range {s opt} {
    if {![regexp {^\s*([^:]+):([^:]+)\s*$} $s -> a b] || ![string is double -strict $a]
        || ![string is double -strict $b] || $b <= $a} { die "$opt '$s': want A:B with A < B" }
    list [expr {double($a)}] [expr {double($b)}]
}

# is v inside a range {a b} (none: always)
proc plot::inside {v range} {
    if {$range eq ""} { return 1 }
    lassign $range a b
    set tol [expr {($b - $a) * 1e-9}]
    expr {$v >= $a - $tol && $v <= $b + $tol}
}

# --- drawing -------------------------------------------------------------------------------------

# series: list of {name xs ys}; fails: list of x of failed points; returns the SVG text
proc plot::svg {series fails opts} {
    variable COLOURS
    lassign [split [dict get $opts -size] x] W H
    set logy [dict get $opts -logy]
    set legend [expr {[llength $series] > 1 || [llength $fails]}]
    set L 74; set T 38
    # room under the frame for the tick labels and the x label, and the note's line below them
    set B [expr {[dict get $opts -note] ne "" ? 62 : 48}]
    # the legend, right of the frame: 7 pixels a character of its longest entry
    set longest [tcl::mathfunc::max 12 {*}[lmap s $series { string length [lindex $s 0] }]]
    set R [expr {$legend ? max(150, 52 + 7 * $longest) : 24}]
    set pw [expr {$W - $L - $R}]
    set ph [expr {$H - $T - $B}]
    if {$pw < 60 || $ph < 60} { die "-size $W x $H leaves no room for the plot" }
    # ranges
    set xs {}; set ys {}
    foreach s $series { lappend xs {*}[lindex $s 1]; lappend ys {*}[lindex $s 2] }
    lappend xs {*}$fails
    foreach h [dict get $opts -hline] { lappend ys [lindex $h 0] }
    if {$logy} {
        foreach y $ys { if {$y <= 0} { die "-logy: a y value $y is not positive" } }
    }
    if {[dict get $opts -xrange] ne ""} {
        lassign [dict get $opts -xrange] x0 x1
        set xstep [nice_step [expr {$x1 - $x0}] 5]
    } else {
        lassign [linear_axis [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] x0 x1 xstep
    }
    if {[dict get $opts -yrange] ne ""} {
        lassign [dict get $opts -yrange] y0 y1
        set ystep [nice_step [expr {$y1 - $y0}] 5]
    } elseif {$logy} {
        # a decade below the least value when it lies within 12 % (log) of a decade, so that it
        # stands clear of the failed marks on the frame
        set y0 [expr {10.0 ** floor(log10([tcl::mathfunc::min {*}$ys]) - 0.05)}]
        set y1 [expr {10.0 ** ceil(log10([tcl::mathfunc::max {*}$ys]) - 1e-9)}]
        if {$y1 <= $y0} { set y1 [expr {$y0 * 10}] }
    } else {
        lassign [linear_axis [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]] y0 y1 ystep
    }
    if {$logy && $y0 <= 0} { die "-logy with a y range that is not positive" }
    set sx [expr {$pw / ($x1 - $x0)}]
    set px [list apply {{L sx x0 x} { format %.2f [expr {$L + ($x - $x0) * $sx}] }} $L $sx $x0]
    if {$logy} {
        set sy [expr {$ph / (log10($y1) - log10($y0))}]
        set py [list apply {{T ph sy y0 y} { format %.2f [expr {$T + $ph - (log10($y) - log10($y0)) * $sy}] }} $T $ph $sy $y0]
    } else {
        set sy [expr {$ph / ($y1 - $y0)}]
        set py [list apply {{T ph sy y0 y} { format %.2f [expr {$T + $ph - ($y - $y0) * $sy}] }} $T $ph $sy $y0]
    }
    set font {font-family="DejaVu Sans" font-size="12"}
    set o {}
    lappend o "<?xml version=\"1.0\" encoding=\"UTF-8\"?>"
    lappend o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\">"
    lappend o "<rect x=\"0\" y=\"0\" width=\"$W\" height=\"$H\" fill=\"white\"/>"
    lappend o "<g id=\"plot\" data-xmin=\"[format %.10g $x0]\" data-xmax=\"[format %.10g $x1]\" data-ymin=\"[format %.10g $y0]\" data-ymax=\"[format %.10g $y1]\" data-logy=\"$logy\">"
    # grid and ticks
    set xb [expr {$T + $ph}]
    foreach v [ticks $x0 $x1 $xstep] {
        # grid lines on pixel centres, so that every one is drawn alike
        set X [format %.1f [expr {floor([{*}$px $v]) + 0.5}]]
        lappend o "<line x1=\"$X\" y1=\"$T\" x2=\"$X\" y2=\"$xb\" stroke=\"#e4e4e4\"/>"
        lappend o "<line x1=\"$X\" y1=\"$xb\" x2=\"$X\" y2=\"[expr {$xb + 5}]\" stroke=\"black\"/>"
        lappend o "<text x=\"$X\" y=\"[expr {$xb + 18}]\" $font text-anchor=\"middle\">[label $v $xstep]</text>"
    }
    if {$logy} {
        set yt {}
        for {set e [expr {int(round(log10($y0)))}]} {$e <= int(round(log10($y1)))} {incr e} {
            lappend yt [expr {10.0 ** $e}]
        }
    } else {
        set yt [ticks $y0 $y1 $ystep]
    }
    foreach v $yt {
        set Y [format %.1f [expr {floor([{*}$py $v]) + 0.5}]]
        lappend o "<line x1=\"$L\" y1=\"$Y\" x2=\"[expr {$L + $pw}]\" y2=\"$Y\" stroke=\"#e4e4e4\"/>"
        lappend o "<line x1=\"[expr {$L - 5}]\" y1=\"$Y\" x2=\"$L\" y2=\"$Y\" stroke=\"black\"/>"
        set txt [expr {$logy ? [format %g $v] : [label $v $ystep]}]
        lappend o "<text x=\"[expr {$L - 8}]\" y=\"[expr {$Y + 4}]\" $font text-anchor=\"end\">$txt</text>"
    }
    lappend o "<rect x=\"$L\" y=\"$T\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>"
    # limit lines
    foreach h [dict get $opts -hline] {
        lassign $h v text
        if {$v < $y0 || $v > $y1} continue
        set Y [{*}$py $v]
        lappend o "<line class=\"limit\" x1=\"$L\" y1=\"$Y\" x2=\"[expr {$L + $pw}]\" y2=\"$Y\" stroke=\"#c0392b\" stroke-width=\"1.5\" stroke-dasharray=\"6,4\"/>"
        if {$text ne ""} {
            lappend o "<text x=\"[expr {$L + $pw - 4}]\" y=\"[expr {$Y - 5}]\" $font fill=\"#c0392b\" text-anchor=\"end\">[esc $text]</text>"
        }
    }
    # lines and markers
    set k 0
    foreach s $series {
        lassign $s name xs ys hollow
        set c [lindex $COLOURS [expr {$k % [llength $COLOURS]}]]
        set pts {}
        foreach x $xs y $ys { lappend pts "[{*}$px $x],[{*}$py $y]" }
        if {$hollow} {
            foreach p $pts {
                lassign [split $p ,] X Y
                lappend o "<circle class=\"also\" cx=\"$X\" cy=\"$Y\" r=\"4\" fill=\"white\" stroke=\"$c\" stroke-width=\"1.5\"/>"
            }
        } elseif {[dict get $opts -lines]} {
            lappend o "<polyline class=\"series\" data-name=\"[esc $name]\" fill=\"none\" stroke=\"$c\" stroke-width=\"1.8\" points=\"[join $pts { }]\"/>"
        }
        if {!$hollow && [dict get $opts -points]} {
            foreach p $pts {
                lassign [split $p ,] X Y
                lappend o "<circle class=\"point\" cx=\"$X\" cy=\"$Y\" r=\"3\" fill=\"$c\"/>"
            }
        }
        if {$legend} {
            set ly [expr {$T + 8 + 18 * $k}]
            set lx [expr {$L + $pw + 12}]
            if {$hollow} {
                lappend o "<circle cx=\"[expr {$lx + 10}]\" cy=\"$ly\" r=\"4\" fill=\"white\" stroke=\"$c\" stroke-width=\"1.5\"/>"
            } else {
                lappend o "<line x1=\"$lx\" y1=\"$ly\" x2=\"[expr {$lx + 20}]\" y2=\"$ly\" stroke=\"$c\" stroke-width=\"2\"/>"
            }
            lappend o "<text x=\"[expr {$lx + 26}]\" y=\"[expr {$ly + 4}]\" $font>[esc $name]</text>"
        }
        incr k
    }
    foreach x $fails {
        if {![inside $x [list $x0 $x1]]} continue
        set X [{*}$px $x]
        set Y [expr {$xb - 6}]
        lappend o "<path class=\"failed\" d=\"M[expr {$X - 5}],[expr {$Y - 5}] L[expr {$X + 5}],[expr {$Y + 5}] M[expr {$X - 5}],[expr {$Y + 5}] L[expr {$X + 5}],[expr {$Y - 5}]\" stroke=\"#c0392b\" stroke-width=\"2\"/>"
    }
    if {[llength $fails]} {
        set ly [expr {$T + 8 + 18 * $k}]
        set lx [expr {$L + $pw + 12}]
        lappend o "<text x=\"$lx\" y=\"[expr {$ly + 4}]\" $font fill=\"#c0392b\">x failed / not run</text>"
    }
    lappend o "</g>"
    # title and labels
    lappend o "<text x=\"[expr {$L + $pw / 2.0}]\" y=\"22\" font-family=\"DejaVu Sans\" font-size=\"14\" text-anchor=\"middle\">[esc [dict get $opts -title]]</text>"
    lappend o "<text x=\"[expr {$L + $pw / 2.0}]\" y=\"[expr {$T + $ph + 38}]\" $font text-anchor=\"middle\">[esc [dict get $opts -xlabel]]</text>"
    set yx 16; set yy [expr {$T + $ph / 2.0}]
    lappend o "<text x=\"$yx\" y=\"$yy\" $font text-anchor=\"middle\" transform=\"rotate(-90 $yx $yy)\">[esc [dict get $opts -ylabel]]</text>"
    if {[dict get $opts -note] ne ""} {
        lappend o "<text x=\"6\" y=\"[expr {$H - 6}]\" font-family=\"DejaVu Sans\" font-size=\"9\" fill=\"#777777\">[esc [dict get $opts -note]]</text>"
    }
    lappend o "</svg>"
    # ImageMagick's own SVG renderer starts from stroke-opacity 0, and a stroke colour set
    # after the opacity resets it: every stroked element sets stroke-opacity last
    join [lmap l $o {
        expr {[string match {* stroke="*/>} $l] ? "[string range $l 0 end-2] stroke-opacity=\"1\"/>" : $l}
    }] \n
}

# --- converting ----------------------------------------------------------------------------------

proc plot::converter {} {
    foreach c {magick convert} {
        set p [auto_execok $c]
        if {$p ne ""} { return [list {*}$p $c] }
    }
    die "ImageMagick not found (neither magick nor convert on PATH): no PNG can be made"
}

proc plot::to_png {svgpath png} {
    set cmd [converter]
    set tool [lindex $cmd end]
    set cmd [lrange $cmd 0 end-1]
    # `magick` is ImageMagick 7's entry; `convert` is 6's (or 7's legacy name)
    if {[catch {exec {*}$cmd -density 96 $svgpath -background white -flatten -strip \
            -colors 64 PNG8:$png 2>@1} msg]} {
        die "$tool failed on $svgpath: $msg"
    }
    if {![file isfile $png] || [file size $png] == 0} { die "$tool wrote no $png" }
}

# --- main ----------------------------------------------------------------------------------------

proc plot::main {argv} {
    set opts [dict create -x "" -y "" -by "" -o "" -svg "" -title "" -xlabel "" -ylabel "" \
        -hline {} -where {} -logy 0 -points 0 -lines 1 -xrange "" -yrange "" -size 560x360 -note "" -xscale 1 -yscale 1 -also ""]
    set file ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -logy { dict set opts -logy 1 }
            -points { dict set opts -points 1 }
            -nolines { dict set opts -lines 0; dict set opts -points 1 }
            -x - -y - -by - -o - -svg - -title - -xlabel - -ylabel - -xrange - -yrange - -size - -note - -xscale - -yscale - -also -
            -hline - -where {
                if {$i + 1 >= [llength $argv]} { die "$a wants a value" }
                set v [lindex $argv [incr i]]
                switch -- $a {
                    -hline {
                        set p [string first = $v]
                        set num [expr {$p < 0 ? $v : [string range $v 0 $p-1]}]
                        set txt [expr {$p < 0 ? "" : [string range $v $p+1 end]}]
                        if {![string is double -strict $num]} { die "-hline '$v': not a number" }
                        dict lappend opts -hline [list [expr {double($num)}] $txt]
                    }
                    -also {
                        if {![regexp {^([^=]+)=(.+)$} $v -> ac al]} { die "-also '$v': want COL=LABEL" }
                        dict set opts -also [list $ac $al]
                    }
                    -where {
                        if {![regexp {^([^=]+)=(.*)$} $v -> wc wv]} { die "-where '$v': want COL=VALUE" }
                        dict lappend opts -where [list $wc $wv]
                    }
                    -xrange - -yrange { dict set opts $a [parse_range $v $a] }
                    -size {
                        if {![regexp {^([0-9]+)x([0-9]+)$} $v]} { die "-size '$v': want WxH" }
                        dict set opts -size $v
                    }
                    -xscale - -yscale {
                        if {![isnum $v] || $v == 0} { die "$a '$v': want a number other than 0" }
                        dict set opts $a [expr {double($v)}]
                    }
                    default { dict set opts $a $v }
                }
            }
            default {
                if {[string index $a 0] eq "-"} { die "unknown option $a" }
                if {$file ne ""} { die "one input file only ($file, $a)" }
                set file $a
            }
        }
    }
    if {$file eq ""} { die "no input file" }
    if {[dict get $opts -x] eq "" || [dict get $opts -y] eq ""} { die "-x and -y are needed" }
    if {[dict get $opts -o] eq "" && [dict get $opts -svg] eq ""} { die "-o or -svg is needed" }
    lassign [read_table $file] header rows
    foreach w [dict get $opts -where] {
        lassign $w wc wv
        set k [column $header $wc $file]
        set rows [lsearch -all -inline -exact -index $k $rows $wv]
    }
    if {[llength $rows] == 0} { die "$file: no row left by -where" }
    set rank [expr {[dict get $opts -x] eq "rank"}]
    set xk [dict get $opts -xscale]
    set yk [dict get $opts -yscale]
    if {!$rank} { set kx [column $header [dict get $opts -x] $file] }
    set kys [lmap c [split [dict get $opts -y] ,] { column $header $c $file }]
    set by [dict get $opts -by]
    if {$by ne "" && [llength $kys] > 1} { die "-by takes one -y column" }
    if {$by ne ""} { set kb [column $header $by $file] }
    set also [dict get $opts -also]
    if {$also ne ""} {
        if {$rank} { die "-also needs an x column, not rank" }
        set ka [column $header [lindex $also 0] $file]
    }
    set hollow {}
    # series, in order of appearance
    set names {}
    set data [dict create]
    set fails {}
    set nfail 0
    set r 0
    foreach row $rows {
        incr r
        if {!$rank} {
            set xc [lindex $row $kx]
            if {![isnum $xc]} {
                die "$file data row $r: x '$xc' is not a number"
            }
        }
        foreach ky $kys {
            set name [expr {$by ne "" ? [lindex $row $kb] : [lindex $header $ky]}]
            set y [yvalue [lindex $row $ky] "$file data row $r, [lindex $header $ky]"]
            if {$y eq ""} {
                incr nfail
                if {!$rank} { lappend fails [expr {double($xc) * $xk}] }
                continue
            }
            if {$name ni $names} { lappend names $name; dict set data $name {} }
            dict lappend data $name [list [expr {$rank ? 0 : double($xc) * $xk}] [expr {$y * $yk}]]
        }
        # the -also column: markers where it holds a number, nothing where it is empty
        if {$also ne ""} {
            set y [yvalue [lindex $row $ka] "$file data row $r, [lindex $header $ka]"]
            if {$y eq ""} continue
            set name [string trim "[expr {$by ne "" ? [lindex $row $kb] : ""}] [lindex $also 1]"]
            if {$name ni $names} { lappend names $name; lappend hollow $name; dict set data $name {} }
            dict lappend data $name [list [expr {double($xc) * $xk}] [expr {$y * $yk}]]
        }
    }
    if {[llength $names] == 0} { die "$file: no point to draw ($nfail failed)" }
    set series {}
    set nout 0
    foreach n $names {
        set pts [dict get $data $n]
        if {$rank} {
            set ys [lsort -real [lmap p $pts { lindex $p 1 }]]
            set xs {}
            for {set k 1} {$k <= [llength $ys]} {incr k} { lappend xs $k }
        } else {
            set xs [lmap p $pts { lindex $p 0 }]
            set ys [lmap p $pts { lindex $p 1 }]
        }
        # with a fixed range, the points outside it are left out (a curve runs to the frame)
        set keepx {}
        set keepy {}
        foreach x $xs y $ys {
            if {[inside $x [dict get $opts -xrange]] && [inside $y [dict get $opts -yrange]]} {
                lappend keepx $x
                lappend keepy $y
            } else {
                incr nout
            }
        }
        if {[llength $keepx] == 0} { die "$file: no point of '$n' inside the fixed ranges" }
        lappend series [list $n $keepx $keepy [expr {$n in $hollow}]]
    }
    if {$nout} { puts stderr "plot.tcl: $file: $nout point(s) outside the fixed ranges left out" }
    if {$nfail} { puts stderr "plot.tcl: $file: $nfail failed point(s) marked" }
    set text [svg $series $fails $opts]
    set svgpath [dict get $opts -svg]
    set tmp 0
    if {$svgpath eq ""} {
        set svgpath [file rootname [dict get $opts -o]].tmp[pid].svg
        set tmp 1
    }
    file mkdir [file dirname [file normalize $svgpath]]
    set f [open $svgpath w]
    fconfigure $f -encoding utf-8
    puts $f $text
    close $f
    if {[dict get $opts -o] ne ""} {
        set png [dict get $opts -o]
        file mkdir [file dirname [file normalize $png]]
        try {
            to_png $svgpath $png
        } finally {
            if {$tmp} { file delete $svgpath }
        }
    }
}

if {![info exists ::plot::LIBRARY]} {
    try {
        plot::main $argv
    } trap {PLOT INPUT} msg {
        puts stderr "plot.tcl: $msg"
        exit 1
    }
}

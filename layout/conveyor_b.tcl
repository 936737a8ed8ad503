# Conveyor B layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# Layout parameters, um
set row_width 170.0
set finger_max 8.0
set device_gap 1.2
set track_pitch 0.8
set trunk_pitch 0.8
set track_space 1.0
set row_gap 1.5
set cap_gap 3.0
set well_gap 1.4
set tap_reach 14.0

# Read the schematic decks
proc read_deck {path} {
    global ports body
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set cut [string first "\$" $line]
        if {$cut >= 0} {
            set line [string trim [string range $line 0 [expr {$cut - 1}]]]
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set cell [lindex $words 1]
            set ports($cell) [lrange $words 2 end]
            set body($cell) {}
        } elseif {$keyword eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $keyword 0] eq "x"} {
            lappend body($cell) $words
        }
    }
}

# Flatten a subcircuit into device records
proc flatten {cell prefix map} {
    global ports body devices
    foreach words $body($cell) {
        set name [lindex $words 0]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word "="] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {[info exists ports($model)]} {
            set child [dict create]
            foreach port $ports($model) net $nets {
                dict set child $port $net
            }
            flatten $model "$prefix$name/" $child
            continue
        }
        set record [dict create name $prefix$name base $name prefix $prefix model $model nets $nets]
        dict set record w [dict get $params w]
        dict set record l [dict get $params l]
        if {[string match *cap_mim* $model]} {
            dict set record kind c
        } elseif {[string match *nfet* $model]} {
            dict set record kind n
        } elseif {[string match *pfet* $model]} {
            dict set record kind p
        } else {
            error "no layout for $model ($prefix$name)"
        }
        set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        for {set copy 0} {$copy < $copies} {incr copy} {
            if {$copies > 1} {
                dict set record name "$prefix$name.m$copy"
            }
            lappend devices $record
        }
    }
}

foreach deck {conveyor_b follower zmirror} {
    read_deck [file join $root circuits $deck.spice]
}
set devices {}
set topmap [dict create]
foreach port $ports(conveyor_b) {
    dict set topmap $port $port
}
flatten conveyor_b "" $topmap
puts "conveyor_b: [llength $devices] devices from the schematic"

proc rail {kind} {
    return [expr {$kind eq "n" ? "VSS" : "VDDA"}]
}

proc body {device} {
    return [lindex [dict get $device nets] 3]
}

# Check the NMOS bodies against the substrate
# A PMOS whose body is not VDDA gets an n-well of its own, but the substrate is one net.
foreach device $devices {
    if {[dict get $device kind] eq "n" && [body $device] ne "VSS"} {
        error "[dict get $device name]: body on [body $device], the substrate taps only VSS"
    }
}

# Split wide devices into parallel fingers
proc fingers {device} {
    global finger_max
    set w [dict get $device w]
    if {[dict get $device kind] eq "c" || $w <= $finger_max} {
        return [list $device]
    }
    set count [expr {int(ceil($w / $finger_max))}]
    set parts {}
    for {set i 0} {$i < $count} {incr i} {
        set part $device
        dict set part w [expr {double($w) / $count}]
        dict set part name "[dict get $device name].$i"
        lappend parts $part
    }
    return $parts
}

# Make a shorted dummy like a unit
proc dummy {unit} {
    set rail [rail [dict get $unit kind]]
    set record $unit
    dict set record name "dummy"
    dict set record nets [list $rail $rail $rail $rail]
    return $record
}

# Order legs in a common centroid
# Pairs of units of every leg are dealt out from the centre, the larger legs first, and the odd
# units sit in the middle with the first leg listed at the centre.
proc centroid {legs} {
    set middle {}
    set pairs {}
    foreach {leg units} $legs {
        set count [llength $units]
        set taken 0
        if {$count % 2} {
            set single [lindex $units 0]
            if {[llength $middle] % 2} {
                set middle [linsert $middle 0 $single]
            } else {
                lappend middle $single
            }
            set taken 1
        }
        lappend pairs [lrange $units $taken end]
    }
    set left {}
    set right {}
    set sorted [lsort -command {apply {{a b} {expr {[llength $b] - [llength $a]}}}} $pairs]
    set more 1
    while {$more} {
        set more 0
        set next {}
        foreach units $sorted {
            if {[llength $units] >= 2} {
                lappend left [lindex $units 0]
                lappend right [lindex $units 1]
                set units [lrange $units 2 end]
                set more 1
            }
            lappend next $units
        }
        set sorted $next
    }
    return [concat [lreverse $left] $middle $right]
}

# Interleave copies between halves of the output units
proc interleave {outer inner} {
    set count [llength $outer]
    set split [expr {$count / 2}]
    return [concat [lrange $outer 0 [expr {$split - 1}]] $inner [lrange $outer $split end]]
}

# Drop the copy suffix of an m= instance
proc plain {name} {
    regsub {\.m[0-9]+$} $name "" name
    return $name
}

proc pick {pattern} {
    global devices placed
    set found {}
    foreach device $devices {
        set name [dict get $device name]
        if {[regexp $pattern [plain $name]] && ![info exists placed($name)]} {
            lappend found $device
            set placed($name) 1
        }
    }
    return [lsort -dictionary -index 1 $found]
}

proc with_dummies {units} {
    return [concat [list [dummy [lindex $units 0]]] $units [list [dummy [lindex $units end]]]]
}

# Z mirror legs in common-centroid rows
proc leg_array {prefix side} {
    set legs {}
    set units [pick "^[string map {/ \\/} $prefix]X${side}(L\[U0-9\]+|)D\[0-9\]+\$"]
    if {![llength $units]} {
        return {}
    }
    set keys {}
    foreach unit $units {
        regexp "X${side}(L(\[U0-9\]+)|)D\[0-9\]+\$" [plain [dict get $unit name]] -> -> leg
        if {$leg eq ""} {
            set leg in
        }
        dict lappend byleg $leg $unit
    }
    # unit leg at the centre, then the input unit, then the binary legs
    foreach leg [concat U in [lsort -integer [lsearch -all -inline -regexp [dict keys $byleg] {^[0-9]+$}]]] {
        if {[dict exists $byleg $leg]} {
            lappend legs $leg [dict get $byleg $leg]
        }
    }
    return [with_dummies [centroid $legs]]
}

# Pairs as ABBA, each side in two fingers
proc pair_array {first second} {
    set a [pick $first]
    set b [pick $second]
    if {![llength $a] || ![llength $b]} {
        return [concat $a $b]
    }
    # Take the two fingers of each side from the schematic, or split a lone device in two
    set parts {}
    foreach side [list $a $b] {
        if {[llength $side] == 2} {
            lappend parts {*}$side
            continue
        }
        set device [lindex $side 0]
        set half $device
        dict set half w [expr {[dict get $device w] / 2.0}]
        set one $half
        dict set one name "[dict get $device name].0"
        dict set half name "[dict get $device name].1"
        lappend parts $one $half
    }
    lassign $parts a0 a1 b0 b1
    return [with_dummies [list $a0 $b0 $b1 $a1]]
}

# Output units around their copies
proc copy_array {outer inner} {
    set units [pick $outer]
    set copies [pick $inner]
    if {![llength $units]} {
        return $copies
    }
    return [with_dummies [interleave $units $copies]]
}

# Quarter mirrors, feeds in the middle
proc quarter_array {units feeds} {
    return [copy_array $units $feeds]
}

# Devices with a body of their own go ahead of the others, so one well gap splits the row.
proc rest {prefix kind} {
    global devices placed
    set own [dict create]
    set found {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict get $device prefix] eq $prefix && [dict get $device kind] eq $kind && ![info exists placed($name)]} {
            set placed($name) 1
            foreach part [fingers $device] {
                if {[body $part] ne [rail $kind]} {
                    dict lappend own [body $part] $part
                } else {
                    lappend found $part
                }
            }
        }
    }
    return [concat {*}[dict values $own] $found]
}

# Placement groups in order, matched groups first
set groups {}
foreach side {P N} kind {p n} {
    lappend groups [list XF/ $kind 1 [pair_array "^XF/X${side}1\[AB\]?\$" "^XF/X${side}2\[AB\]?\$"]]
    lappend groups [list XF/ $kind 1 [copy_array "^XF/XO${side}\[0-9\]+\$" "^XF/XC${side}\[0-9\]+\$"]]
    lappend groups [list XF/ $kind 0 [rest XF/ $kind]]
    lappend groups [list "" $kind 1 [quarter_array "^XR${side}D\[0-9\]+\$" "^XR${side}\[OQ\]\$"]]
    if {$kind eq "n"} {
        set tail {}
        set units [pick {^XT(U|[0-9]+)D[0-9]+$}]
        foreach unit $units {
            regexp {^XT(U|[0-9]+)D} [plain [dict get $unit name]] -> leg
            dict lappend tails $leg $unit
        }
        foreach leg {U 1 2 4} {
            if {[dict exists $tails $leg]} {
                lappend tail $leg [dict get $tails $leg]
            }
        }
        lappend groups [list "" n 1 [with_dummies [centroid $tail]]]
    }
    lappend groups [list "" $kind 0 [rest "" $kind]]
    foreach mirror {XZ2/ XZ3/} {
        lappend groups [list $mirror $kind 1 [leg_array $mirror $side]]
        lappend groups [list $mirror $kind 0 [rest $mirror $kind]]
    }
}
set capacitors {}
foreach device $devices {
    if {[dict get $device kind] eq "c"} {
        lappend capacitors $device
        set placed([dict get $device name]) 1
    }
}
foreach device $devices {
    if {![info exists placed([dict get $device name])]} {
        error "[dict get $device name] has no place"
    }
}

# Drawing helpers
proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_stack {x y} {
    square metal1 $x $y 0.19
    square via1 $x $y 0.13
    square metal2 $x $y 0.19
}

proc via2_pad {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}

# Device outline along x
proc mos_width {device} {
    set l [dict get $device l]
    set reach [expr {max(0.15, 0.575 - $l / 2.0)}]
    return [expr {$l + 2 * ($reach + 0.145)}]
}

proc cap_width {device} {
    return [expr {[dict get $device w] + 0.6}]
}

# Draw one transistor, return its terminals as {net x y}
proc draw_mos {device left base} {
    set kind [dict get $device kind]
    set w [dict get $device w]
    set l [dict get $device l]
    lassign [dict get $device nets] drain gate source
    set reach [expr {max(0.15, 0.575 - $l / 2.0)}]
    set xg [expr {$left + $reach + 0.145 + $l / 2.0}]
    set xs [expr {$xg - $l / 2.0 - $reach}]
    set xd [expr {$xg + $l / 2.0 + $reach}]
    set right [expr {$xd + 0.145}]
    set top [expr {$base + $w}]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]

    # channel and gate
    rect $diff $left $base $right $top
    # Long gates reach their contact through a narrow neck, to keep poly of the gate net off the field
    if {$l > 0.5} {
        rect poly [expr {$xg - $l / 2.0}] [expr {$base - 0.13}] [expr {$xg + $l / 2.0}] [expr {$top + 0.13}]
        rect poly [expr {$xg - 0.165}] [expr {$base - 0.6}] [expr {$xg + 0.165}] [expr {$base - 0.13}]
    } else {
        rect poly [expr {$xg - $l / 2.0}] [expr {$base - 0.6}] [expr {$xg + $l / 2.0}] [expr {$top + 0.13}]
    }
    if {[string match *lvt* [dict get $device model]]} {
        rect [expr {$kind eq "n" ? "nfetlvt" : "pfetlvt"}] [expr {$xg - $l / 2.0}] $base [expr {$xg + $l / 2.0}] $top
    }

    # gate contact below the channel
    rect poly [expr {$xg - 0.165}] [expr {$base - 0.6}] [expr {$xg + 0.165}] [expr {$base - 0.27}]
    rect pc [expr {$xg - 0.085}] [expr {$base - 0.52}] [expr {$xg + 0.085}] [expr {$base - 0.35}]
    rect locali [expr {$xg - 0.165}] [expr {$base - 0.6}] [expr {$xg + 0.165}] [expr {$base - 0.27}]
    rect mcon [expr {$xg - 0.085}] [expr {$base - 0.52}] [expr {$xg + 0.085}] [expr {$base - 0.35}]
    via1_stack $xg [expr {$base - 0.435}]

    # source and drain columns
    foreach x [list $xs $xd] {
        rect $contact [expr {$x - 0.085}] [expr {$base + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        rect locali [expr {$x - 0.085}] [expr {$base - 0.02}] [expr {$x + 0.085}] [expr {$top + 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$base + 0.06}] [expr {$x + 0.085}] [expr {$base + 0.23}]
        via1_stack $x [expr {$base + 0.145}]
    }
    return [list [list $source $xs [expr {$base + 0.145}]] [list $gate $xg [expr {$base - 0.435}]] \
        [list $drain $xd [expr {$base + 0.145}]]]
}

# Draw one MIM capacitor, top plate on metal4, both plates brought down to metal2
proc draw_cap {device left base} {
    set w [dict get $device w]
    set l [dict get $device l]
    lassign [dict get $device nets] plate bottom
    set x0 [expr {$left + 0.3}]
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$base + $l}]

    # bottom plate and its tab
    rect metal3 [expr {$x0 - 0.3}] [expr {$base - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    rect metal3 [expr {$x0 - 0.3}] [expr {$base - 3.2}] [expr {$x0 + 0.6}] [expr {$base - 0.3}]
    set xb [expr {$x0 + 0.15}]
    via2_pad $xb [expr {$base - 2.9}]

    # top plate, contact and tab
    # Contact the top plate along one edge only. Magic extracts metal4 over the plate as a
    # capacitance in parallel with the MIM, about 4 % of its value when metal4 covers it.
    rect mimcap $x0 $base $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$base + 0.2}] [expr {$x1 - 0.2}] [expr {$base + 1.0}]
    rect metal4 [expr {$x0 + 0.1}] [expr {$base + 0.1}] [expr {$x1 - 0.1}] [expr {$base + 1.1}]
    rect metal4 [expr {$x1 - 1.0}] [expr {$base - 2.6}] [expr {$x1 - 0.1}] [expr {$base + 0.1}]
    rect metal3 [expr {$x1 - 1.0}] [expr {$base - 3.2}] [expr {$x1 - 0.1}] [expr {$base - 1.6}]
    rect via3 [expr {$x1 - 0.71}] [expr {$base - 2.26}] [expr {$x1 - 0.39}] [expr {$base - 1.94}]
    set xt [expr {$x1 - 0.55}]
    via2_pad $xt [expr {$base - 2.9}]
    return [list [list $plate $xt [expr {$base - 2.9}]] [list $bottom $xb [expr {$base - 2.9}]]]
}

# Give each capacitor to the block with most of its nets
set blocks {XF/ XZ2/ "" XZ3/}
set cap_block [dict create]
foreach device $capacitors {
    set votes [dict create]
    foreach net [dict get $device nets] {
        if {$net eq "VSS"} continue
        foreach other $devices {
            if {[dict get $other kind] ne "c" && [lsearch -exact [dict get $other nets] $net] >= 0} {
                dict incr votes [dict get $other prefix]
            }
        }
    }
    set best [dict get $device prefix]
    set most 0
    dict for {block count} $votes {
        if {$count > $most} {
            set best $block
            set most $count
        }
    }
    dict lappend cap_block $best $device
}

# Pack the groups into rows in signal-flow order
# Plain devices go ahead of the arrays, so the signal devices of every block sit near the left
# edge and their nets meet in short trunks. Each block's capacitors get a row below it.
# Row width, with a well gap wherever the body net changes
proc row_span {members} {
    global device_gap well_gap
    set span 0.0
    set last ""
    foreach device $members {
        if {$last ne "" && [body $device] ne $last} {
            set span [expr {$span + 0.3 + 0.5 + $well_gap + 0.5 + 1.0 - $device_gap}]
        }
        set span [expr {$span + [mos_width $device] + $device_gap}]
        set last [body $device]
    }
    return $span
}

set rows {}
foreach block $blocks {
    foreach kind {p n} {
        set row {}
        set ordered [concat [lsearch -all -inline -index 2 $groups 0] [lsearch -all -inline -index 2 $groups 1]]
        foreach group $ordered {
            lassign $group gblock gkind matched members
            if {$gblock ne $block || $gkind ne $kind || ![llength $members]} continue
            if {$matched} {
                puts "conveyor_b: array [join [lmap device $members {dict get $device name}]]"
            }
            if {$matched && [llength $row] && [row_span [concat $row $members]] > $row_width} {
                lappend rows [list $kind $row]
                set row {}
            }
            foreach device $members {
                if {!$matched && [llength $row] && [row_span [concat $row [list $device]]] > $row_width} {
                    lappend rows [list $kind $row]
                    set row {}
                }
                lappend row $device
            }
        }
        if {[llength $row]} {
            lappend rows [list $kind $row]
        }
    }
    if {[dict exists $cap_block $block]} {
        lappend rows [list c [dict get $cap_block $block]]
    }
}

# Draw one row below y
proc draw_row {kind members y} {
    global device_gap cap_gap cap_left well_gap tap_reach
    set terminals {}
    set outlines {}
    set x 1.0
    if {$kind eq "c"} {
        set height 0.0
        foreach device $members {
            set height [expr {max($height, [dict get $device l])}]
        }
        set base [expr {$y - $height - 1.0}]
        foreach device [lsort -real -command {apply {{a b} {
            global cap_left
            expr {[dict get $cap_left [dict get $a name]] < [dict get $cap_left [dict get $b name]] ? -1 : 1}
        }}} $members] {
            set x [expr {max($x, [dict get $cap_left [dict get $device name]])}]
            set terminals [concat $terminals [draw_cap $device $x $base]]
            lappend outlines [list $x [expr {$x + [cap_width $device]}]]
            set x [expr {$x + [cap_width $device] + $cap_gap}]
        }
        set bottom [expr {$base - 3.5}]
    } else {
        set height 0.0
        foreach device $members {
            set height [expr {max($height, [dict get $device w])}]
        }
        set tap_top [expr {$y - 0.6}]
        set tap_bottom [expr {$tap_top - 0.5}]
        set base [expr {$tap_top - 0.5 - 0.6 - $height}]
        set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
        set tapc [expr {$kind eq "n" ? "psc" : "nsc"}]

        # Add a second tap strip below the gate contacts of a tall row, because the kit's
        # latch-up rules want every diffusion within 15 um of a tap.
        set strips [list $tap_bottom]
        if {$height + 0.6 > $tap_reach} {
            lappend strips [expr {$base - 1.45}]
        }
        set low [lindex $strips end]

        # split the row where the body net changes
        set segments {}
        set last ""
        foreach device $members {
            if {[body $device] ne $last} {
                lappend segments [body $device] {}
                set last [body $device]
            }
            lset segments end [concat [lindex $segments end] [list $device]]
        }

        # Give every segment its own tap strip above it, strapped down its left end. A PMOS
        # segment gets its own n-well, kept well_gap from the next one because the wells may
        # sit at different potentials.
        set left 0.0
        foreach {net segment} $segments {
            set x [expr {$left + 1.0}]
            foreach device $segment {
                set terminals [concat $terminals [draw_mos $device $x $base]]
                set x [expr {$x + [mos_width $device] + $device_gap}]
            }
            set right [expr {$x - $device_gap + 0.3}]
            foreach strip $strips {
                set top [expr {$strip + 0.5}]
                rect $tap $left $strip $right $top
                rect $tapc [expr {$left + 0.15}] [expr {$strip + 0.165}] [expr {$right - 0.15}] [expr {$top - 0.165}]
                rect locali [expr {$left + 0.15}] [expr {$strip + 0.085}] [expr {$right - 0.15}] [expr {$top - 0.085}]
                rect mcon [expr {$left + 0.15}] [expr {$strip + 0.165}] [expr {$right - 0.15}] [expr {$top - 0.165}]
                rect metal1 $left [expr {$strip + 0.05}] $right [expr {$top - 0.05}]
            }
            rect metal1 $left [expr {min($base - 0.625, $low + 0.05)}] [expr {$left + 0.4}] [expr {$tap_top - 0.05}]
            via1_stack [expr {$left + 0.2}] [expr {$base - 0.435}]
            lappend terminals [list $net [expr {$left + 0.2}] [expr {$base - 0.435}]]
            if {$kind eq "p"} {
                rect nwell [expr {$left - 0.5}] [expr {min($base - 0.35, $low - 0.5)}] [expr {$right + 0.5}] [expr {$tap_top + 0.5}]
            }
            set left [expr {$right + 0.5 + $well_gap + 0.5}]
        }
        set bottom [expr {min($base - 0.9, $low - 1.05)}]
    }
    return [list $terminals $outlines $bottom]
}

# Find the terminals of every row without drawing
set drawing 0
set found [dict create]
foreach entry $rows {
    lassign $entry kind members
    if {$kind eq "c"} continue
    foreach terminal [lindex [draw_row {*}$entry 0.0] 0] {
        lassign $terminal net x
        dict lappend found $net $x
    }
}

# Centre each capacitor under the devices on its nets
set cap_left [dict create]
foreach device $capacitors {
    set places {}
    foreach net [dict get $device nets] {
        if {$net ne "VSS" && [dict exists $found $net]} {
            lappend places {*}[dict get $found $net]
        }
    }
    set centre [expr {[llength $places] ? [tcl::mathop::+ {*}$places] / [llength $places] : 0.0}]
    dict set cap_left [dict get $device name] [expr {max(1.0, $centre - [cap_width $device] / 2.0)}]
}

set row_terminals {}
set row_outlines {}
foreach entry $rows {
    lassign [draw_row {*}$entry 0.0] terminals outlines
    lappend row_terminals $terminals
    lappend row_outlines $outlines
}

# Measure each net along each channel
set spans [dict create]
set index 0
foreach terminals $row_terminals {
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $spans $net $index]} {
            lassign [dict get $spans $net $index] low high
            dict set spans $net $index [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net $index [list $x $x]
        }
    }
    incr index
}

# Place metal4 trunks
# A trunk stands where its net's tracks need the least extension and keeps clear of the other
# trunks and of any capacitor it crosses. Nets that span fewest rows are placed first.
proc extension {channels x} {
    set total 0.0
    dict for {index span} $channels {
        lassign $span low high
        set total [expr {$total + max(0.0, $low - $x) + max(0.0, $x - $high)}]
    }
    return $total
}

proc trunk_free {x first last} {
    global trunks trunk_pitch row_outlines
    dict for {net trunk} $trunks {
        lassign $trunk tx tfirst tlast
        if {abs($x - $tx) < $trunk_pitch && $first <= $tlast && $tfirst <= $last} {
            return 0
        }
    }
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        foreach outline [lindex $row_outlines $index] {
            lassign $outline left right
            if {$x > $left - 1.0 && $x < $right + 1.0} {
                return 0
            }
        }
    }
    return 1
}

set order {}
dict for {net channels} $spans {
    if {[dict size $channels] < 2} continue
    set indices [lsort -integer [dict keys $channels]]
    set reach [expr {[lindex $indices end] - [lindex $indices 0]}]
    lappend order [list $net $reach $indices]
}
set trunks [dict create]
foreach item [lsort -integer -index 1 $order] {
    lassign $item net reach indices
    set channels [dict get $spans $net]
    set first [lindex $indices 0]
    set last [lindex $indices end]
    set candidates {}
    dict for {index span} $channels {
        foreach x $span {
            foreach shift {0.0 -0.6 0.6 -1.2 1.2 -2.4 2.4} {
                set candidate [expr {$x + $shift}]
                lappend candidates [list $candidate [extension $channels $candidate]]
            }
        }
    }
    set chosen ""
    foreach candidate [lsort -real -index 1 $candidates] {
        set x [lindex $candidate 0]
        if {$x > 0.8 && [trunk_free $x $first $last]} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        set x [lindex [lsort -real -index 1 $candidates] 0 0]
        for {set step 1} {$chosen eq ""} {incr step} {
            foreach candidate [list [expr {$x + $step * $trunk_pitch}] [expr {$x - $step * $trunk_pitch}]] {
                if {$candidate > 0.8 && [trunk_free $candidate $first $last]} {
                    set chosen $candidate
                    break
                }
            }
        }
    }
    dict set trunks $net [list $chosen $first $last]
    dict for {index span} $channels {
        lassign $span low high
        dict set spans $net $index [list [expr {min($low, $chosen)}] [expr {max($high, $chosen)}]]
    }
}

# Share tracks between nets that do not overlap
set channel_tracks {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    set items {}
    dict for {net channels} $spans {
        if {[dict exists $channels $index]} {
            lassign [dict get $channels $index] low high
            if {$high - $low < 0.6} {
                set high [expr {$low + 0.6}]
                dict set spans $net $index [list $low $high]
            }
            lappend items [list $net $low $high]
        }
    }
    set ends {}
    set track_of [dict create]
    foreach item [lsort -real -index 1 $items] {
        lassign $item net low high
        set track -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $track_space <= $low} {
                set track $k
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set track_of $net $track
    }
    lappend channel_tracks [list $track_of [llength $ends]]
}

# Draw rows from the top down, each with its routing channel below
drc off
load conveyor_b
set drawing 1
set channels {}
set y 0.0
set index 0
foreach entry $rows {
    lassign [draw_row {*}$entry $y] terminals outlines bottom
    lassign [lindex $channel_tracks $index] track_of count
    set track_y [dict create]
    dict for {net track} $track_of {
        dict set track_y $net [expr {$bottom - 0.5 - $track * $track_pitch}]
    }

    # stubs down to the tracks
    foreach terminal $terminals {
        lassign $terminal net xp yp
        set yn [dict get $track_y $net]
        rect metal2 [expr {$xp - 0.1}] $yn [expr {$xp + 0.1}] $yp
        via2_pad $xp $yn
    }

    # tracks on metal3
    dict for {net yt} $track_y {
        lassign [dict get $spans $net $index] x1 x2
        rect metal3 [expr {$x1 - 0.2}] [expr {$yt - 0.2}] [expr {$x2 + 0.2}] [expr {$yt + 0.2}]
    }
    lappend channels $track_y
    set yt [expr {$bottom - 0.5 - ($count - 1) * $track_pitch}]
    set y [expr {$yt - 0.4 - ([lindex $entry 0] eq "c" ? $cap_gap : $row_gap)}]
    incr index
}

# Draw the trunks
proc via3_pad {x y} {
    square metal3 $x $y 0.2
    square via3 $x $y 0.16
    square metal4 $x $y 0.2
}

dict for {net trunk} $trunks {
    lassign $trunk x first last
    set top ""
    for {set index $first} {$index <= $last} {incr index} {
        set track_y [lindex $channels $index]
        if {[dict exists $track_y $net]} {
            set yt [dict get $track_y $net]
            via3_pad $x $yt
            if {$top eq ""} {
                set top $yt
            }
            set bottom $yt
        }
    }
    rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
}

# Label the ports on their first track
foreach port $ports(conveyor_b) {
    set index 0
    foreach track_y $channels {
        if {[dict exists $track_y $port]} {
            set yt [dict get $track_y $port]
            set x1 [lindex [dict get $spans $port $index] 0]
            rect metal3 [expr {$x1 - 0.2}] [expr {$yt - 0.2}] [expr {$x1 + 0.4}] [expr {$yt + 0.2}]
            label $port center metal3
            break
        }
        incr index
    }
}

# Write the layout
puts "conveyor_b: [llength $rows] rows, [dict size $trunks] trunks"
gds write [file join $out conveyor_b.gds]
puts "conveyor_b: wrote [file join $out conveyor_b.gds]"
quit -noprompt

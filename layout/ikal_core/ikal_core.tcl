# ==============================================================================
#  ikal_core.tcl  --  IKAL core layout, placed and routed in Magic
# ==============================================================================

# Devices, sizes and terminals come from devices.py, which reads the LVS netlist.
# Row A stands above the channel and drops on Metal4, row B hangs below it and
# rises on Metal2, and each net runs on a Metal3 track in the channel. A device
# missing from the rows goes to the end of row A, or of row B for a cap wider
# than 40 um. A name in the rows that the netlist lacks is skipped.
source build/layout/devices/devices.tcl

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

set rows(A) {
    tap x1_xqr1 x1_xq1 x1_xcf x1_xrl1 x1_xcl1 x1_xc1
    x2_xcc12 x2_xrb2 tap x2_xrer2 x2_xqr2 x2_xq2 x2_xre2 x2_xce2 x2_xrl2
    x3_xcc23 x3_xrb3 x3_xcr3 tap x3_xrer3 x3_xqr3 x3_xq3 x3_xre3 x3_xce3 x3_xrl3 x3_xco
}
set rows(B) {
    x1_xcb x1_xcd1 x1_xcd2 x1_xcd3 x1_xcd4 xcd1 xcd2 xcd3 xcd4
}

# Exits in terminal order: side, and for up or down the part of the terminal
set exits(npn13G2,A)  {{right -} {down left} {left -}}
set exits(npn13G2,B)  {{up right} {right -} {left -}}
set exits(rppd,A)     {{down center} {right -}}
set exits(rppd,B)     {{right -} {up center}}
set exits(cap_cmim,A) {{down right} {down left}}
set exits(cap_cmim,B) {{up right} {up left}}
set exits(ptap1,A)    {{down center}}
set exits(ptap1,B)    {{up center}}
set drop_layer(A) m4
set drop_layer(B) m2

# ------------------------------------------------------------------------------
#  Dimensions (um)
# ------------------------------------------------------------------------------

set supplies      {vcc gnd}
set drop_width    0.6
set supply_width  2.0
set top_width     2.0
set clearance     1.0
set device_space  2.0
set track_width   0.8
set supply_track  3.0
set track_space   1.0
set channel_edge  1.5
set label_room    2.0

# ------------------------------------------------------------------------------
#  Drawing helpers
# ------------------------------------------------------------------------------

proc snap {x} { return [expr {round($x / 0.005) * 0.005}] }

proc put_box {x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    put_box $x1 $y1 $x2 $y2
    paint $layer
}

proc shift {rectangle dx dy} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Via stack between two metals over one box
proc stack {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    if {$i > $j} { lassign [list $i $j] j i }
    if {$i == $j} { rect $from $x1 $y1 $x2 $y2 }
    # Magic draws a TopVia1 0.37 um inside its area, and TV1.d asks for 0.42 of TopMetal1.
    if {$j == 5} { rect m6 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] }
    put_box $x1 $y1 $x2 $y2
    for {set k $i} {$k < $j} {incr k} { paint [lindex $vias $k] }
}

# Stub and via stack of one terminal, in the device's own coordinates
proc exit_of {pin outline side part} {
    global supplies drop_width supply_width top_width clearance
    lassign $pin net layer terminal
    lassign $terminal tx1 ty1 tx2 ty2
    lassign $outline bx1 by1 bx2 by2
    set w [expr {[lsearch $supplies $net] >= 0 ? $supply_width : $drop_width}]
    if {$layer eq "m6"} { set w [expr {max($w, $top_width)}] }
    if {$side eq "down" || $side eq "up"} {
        # A TopMetal1 stack sits 0.1 inside the plate, and its stub is as wide as
        # the TopMetal1 around the TopVia1, to avoid a notch (TM1.b).
        set inset [expr {$layer eq "m6" ? 0.1 : 0.0}]
        set w [expr {min($w, $tx2 - $tx1 - 2 * $inset)}]
        switch $part {
            left   { set sx1 [expr {$tx1 + $inset}] }
            right  { set sx1 [expr {$tx2 - $inset - $w}] }
            center { set sx1 [expr {($tx1 + $tx2 - $w) / 2}] }
        }
        set sx2 [expr {$sx1 + $w}]
        set into [expr {min(1.0, $ty2 - $ty1)}]
        if {$side eq "down"} {
            set via_stack [list $sx1 [expr {$by1 - $clearance - $w}] $sx2 [expr {$by1 - $clearance}]]
            set stub [list [expr {$sx1 - $inset}] [expr {[lindex $via_stack 1] - $inset}] \
                           [expr {$sx2 + $inset}] [expr {$ty1 + $into}]]
        } else {
            set via_stack [list $sx1 [expr {$by2 + $clearance}] $sx2 [expr {$by2 + $clearance + $w}]]
            set stub [list [expr {$sx1 - $inset}] [expr {$ty2 - $into}] \
                           [expr {$sx2 + $inset}] [expr {[lindex $via_stack 3] + $inset}]]
        }
    } else {
        set cy [expr {($ty1 + $ty2) / 2}]
        set sy1 [expr {$cy - $w / 2}]
        set sy2 [expr {$cy + $w / 2}]
        if {$side eq "right"} {
            set via_stack [list [expr {$bx2 + $clearance}] $sy1 [expr {$bx2 + $clearance + $w}] $sy2]
            set stub [list $tx1 [expr {max($ty1, $sy1)}] [lindex $via_stack 2] [expr {min($ty2, $sy2)}]]
        } else {
            set via_stack [list [expr {$bx1 - $clearance - $w}] $sy1 [expr {$bx1 - $clearance}] $sy2]
            set stub [list [lindex $via_stack 0] [expr {max($ty1, $sy1)}] $tx2 [expr {min($ty2, $sy2)}]]
        }
    }
    return [list $net $layer $stub $via_stack]
}

# ------------------------------------------------------------------------------
#  Device cells
# ------------------------------------------------------------------------------

gds readonly true
set cells {}
foreach device [concat [dict values $dev] [list $tap]] {
    set cell [dict get $device cell]
    if {[lsearch $cells $cell] < 0} {
        gds read [dict get $device file]
        lappend cells $cell
    }
}
load ikal_core
select top cell
erase *

# ------------------------------------------------------------------------------
#  Rows
# ------------------------------------------------------------------------------

set planned {}
foreach row {A B} {
    set members($row) {}
    foreach name $rows($row) {
        if {$name eq "tap"} {
            lappend members($row) tap
        } elseif {[dict exists $dev $name]} {
            lappend members($row) $name
            lappend planned $name
        } else {
            puts "not in the netlist, skipped: $name"
        }
    }
}
foreach name [dict keys $dev] {
    if {[lsearch $planned $name] >= 0} continue
    set device [dict get $dev $name]
    set wide [expr {[dict get $device model] eq "cap_cmim" && [lindex [dict get $device bbox] 2] > 40}]
    set row [expr {$wide ? "B" : "A"}]
    puts "not in the rows, added to row $row: $name"
    lappend members($row) $name
}

# Footprints, exits and the x span of each net
set nets {}
foreach row {A B} {
    set x 0.0
    set items($row) {}
    foreach name $members($row) {
        set device [expr {$name eq "tap" ? $tap : [dict get $dev $name]}]
        set model [dict get $device model]
        set outline [dict get $device bbox]
        if {![info exists exits($model,$row)]} { error "no exits for $model in row $row" }
        set device_exits {}
        lassign $outline f1 f2 f3 f4
        foreach pin [dict get $device pins] way $exits($model,$row) {
            set one [exit_of $pin $outline {*}$way]
            lappend device_exits $one
            lassign [lindex $one 3] a b c d
            set f1 [expr {min($f1, $a)}]
            set f2 [expr {min($f2, $b)}]
            set f3 [expr {max($f3, $c)}]
            set f4 [expr {max($f4, $d)}]
        }
        set dx [snap [expr {$x - $f1}]]
        foreach one $device_exits {
            lassign $one net layer stub via_stack
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            lappend span($net) [expr {[lindex $via_stack 0] + $dx}] [expr {[lindex $via_stack 2] + $dx}]
        }
        lappend items($row) [list $name $device $device_exits $dx $f2 $f4]
        set x [expr {$x + ($f3 - $f1) + $device_space}]
    }
    set row_width($row) [expr {$x - $device_space}]
}

# ------------------------------------------------------------------------------
#  Channel
# ------------------------------------------------------------------------------

# Each supply gets a wide track of its own. Signal segments share tracks where
# they do not overlap, taken from the left.
foreach net $nets {
    set xs [lsort -real $span($net)]
    set segment($net) [list [expr {[lindex $xs 0] - $label_room}] [lindex $xs end]]
}
proc by_left {a b} {
    global segment
    return [expr {[lindex $segment($a) 0] < [lindex $segment($b) 0] ? -1 : 1}]
}
set lanes {}
foreach net [lsort -command by_left $nets] {
    lassign $segment($net) left right
    set supply [expr {[lsearch $supplies $net] >= 0}]
    set found -1
    if {!$supply} {
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            lassign [lindex $lanes $i] width end
            if {$width == $track_width && $end + $track_space < $left} { set found $i; break }
        }
    }
    if {$found < 0} {
        lappend lanes [list [expr {$supply ? $supply_track : $track_width}] $right [list $net]]
    } else {
        lassign [lindex $lanes $found] width end lane_nets
        lset lanes $found [list $width $right [concat $lane_nets $net]]
    }
}
set y [expr {-$channel_edge}]
foreach lane $lanes {
    lassign $lane width end lane_nets
    foreach net $lane_nets { set track($net) [list [expr {$y - $width}] $y] }
    set y [expr {$y - $width - $track_space}]
}
set row_b_top [expr {$y + $track_space - $channel_edge}]

# ------------------------------------------------------------------------------
#  Placement and drops
# ------------------------------------------------------------------------------

set taps 0
foreach row {A B} {
    foreach item $items($row) {
        lassign $item name device device_exits dx f2 f4
        set dy [snap [expr {$row eq "A" ? -$f2 : $row_b_top - $f4}]]
        box 0 0 0 0
        getcell [dict get $device cell] child 0 0 parent ${dx}um ${dy}um
        identify [expr {$name eq "tap" ? "tap[incr taps]" : $name}]
        foreach one $device_exits {
            lassign $one net layer stub via_stack
            rect $layer {*}[shift $stub $dx $dy]
            lassign [shift $via_stack $dx $dy] s1 s2 s3 s4
            stack $layer $drop_layer($row) $s1 $s2 $s3 $s4
            lassign $track($net) t1 t2
            if {$row eq "A"} {
                rect m4 $s1 $t1 $s3 $s2
                stack m3 m4 $s1 $t1 $s3 $t2
            } else {
                rect m2 $s1 $s4 $s3 $t2
                stack m2 m3 $s1 $t1 $s3 $t2
            }
        }
    }
}
foreach net $nets {
    lassign $track($net) t1 t2
    rect m3 [lindex $segment($net) 0] $t1 [lindex $segment($net) 1] $t2
}

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

set index 0
foreach port $ports {
    if {![info exists track($port)]} { error "port $port has no track" }
    lassign $track($port) t1 t2
    set x1 [lindex $segment($port) 0]
    put_box $x1 $t1 [expr {$x1 + 1.0}] $t2
    label $port c m3
    port make [incr index]
}

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
puts [format "ikal_core: row A %.1f um, row B %.1f um, %d nets on %d tracks" \
          $row_width(A) $row_width(B) [llength $nets] [llength $lanes]]
file mkdir build/layout
gds write build/layout/ikal_core.gds
quit -noprompt

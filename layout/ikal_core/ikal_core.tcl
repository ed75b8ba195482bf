# ==============================================================================
#  ikal_core.tcl  --  IKAL core layout, placed and routed in Magic
# ==============================================================================

# Devices, sizes and terminals come from devices.py, which reads the LVS netlist.
# Rows and Metal3 channels alternate down the cell. A row whose side is down
# drops on Metal4 into the channel below it, and a row whose side is up rises
# on Metal2 into the channel above it. A "|" in rows A and B starts the next
# stage in both at the same x, so each stage keeps its nets local. Every supply,
# and any net that reaches more than one channel, gets a Metal4 vertical at the
# left edge that joins its tracks. Each stage (x1, x2, x3 of the netlist; a
# device without one takes the stage of its group) has a track of its own for
# each supply. A device missing from the rows goes to the end of the row that
# holds a device of the same model on the same nets, or else of row A, or of
# row B for a cap wider than 40 um. A name in the rows that the netlist lacks
# is skipped.
source build/layout/devices/devices.tcl

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

# The replica string of stage 1's bias loop sits beside RL1, in its
# orientation. The rest of the loop carries no RF, so it has row L to itself
# and adds no length to the stages' returns. The vb1 bypass CD1 hangs under Q1
# on row B with a tap of its own, and the damped part of the bank (RDMP, CD2
# to CD4) fills row D. CE2 and CE3 sit under their HBT beside the emitter
# resistor, and the core's vcc decoupling caps sit beside the load resistors
# in row A, one in each stage and two in stage 3.
set stack {L channel A channel B channel D}

set rows(L) {
    x1_xm1 x1_xm2 x1_xmt x1_xmtd x1_xmp1 x1_xmp2 x1_xmn3 x1_xrss tap x1_xrlo x1_xrd x1_xrs
    x1_xcc1 x1_xcc2 x1_xcc3 x1_xcc4
}
set rows(A) {
    x1_xc1 x1_xcl1 tap x1_xq1 x1_xcf x1_xrl1 xcd1
    x1_xrrep1 x1_xrrep2 x1_xrrep3 x1_xrrep4 x1_xrrep5 x1_xrrep6 x1_xrrep7 x1_xrrep8 x1_xrrep9 x1_xrrep10 x1_xrrep11
    x1_xrrep12 |
    x2_xrb2 tap x2_xrer2 x2_xqr2 x2_xq2 x2_xrl2 x3_xcc23 xcd2 |
    x3_xrb3 tap x3_xrer3 x3_xqr3 x3_xq3a x3_xq3b x3_xrl3 xcd3 xcd4
}
set rows(B) {
    x1_xcd1 tap x1_xcb x1_xrsn x2_xcc12 |
    x2_xce2 x2_xre2 |
    x3_xce3 x3_xre3 x3_xcr3 x3_xco
}
set rows(D) {x1_xrdmp x1_xcd2 x1_xcd3 x1_xcd4}

# Caps whose top plate leaves on the right, so that the bottom plate of CR3
# lands near CE3's and the second decoupling cap of stage 3 shares the first
# one's gnd pin
set flipped {x3_xcr3 xcd4}

# The emitter resistors' gnd ends leave on the left, beside the bottom plate
# of CE2 or CE3, because RE3 carries RF beside CE3: 54 pH at its gnd end, 60 um
# of track from CE3's, took 0.5 dB off the gain at 6.5 GHz (tools/returns.py
# variant, tt, code 0).
set leaning {x2_xre2 left x3_xre3 left}

# internal nets that the benches probe
set probes {x1_sns x1_amp x1_d1 x1_tail x1_drv x1_ss x1_vbd}

set side(L) down
set side(A) down
set side(B) up
set side(D) up

# Exits in terminal order: side, and for up or down the part of the terminal.
# A cap's top plate leaves on the left, since every coupling cap takes its
# signal on the top plate from the stage to its left. A MOS device leaves its
# drain bar on the right and its gate pad on the left, so those drops pass
# beside it, and its source and body tap below.
set exits(npn13G2,down)       {{right -} {down left} {left -}}
set exits(npn13G2,up)         {{up right} {right -} {left -}}
set exits(rppd,down)          {{down center} {right -}}
set exits(rppd,up)            {{right -} {up center}}
set exits(cap_cmim,down)      {{down left} {down right}}
set exits(cap_cmim,up)        {{up left} {up right}}
set exits(sg13_hv_nmos,down)  {{right -} {left -} {down center} {down center}}
set exits(sg13_hv_pmos,down)  {{right -} {left -} {down center} {down center}}
set exits(ptap1,down)         {{down center}}
set exits(ptap1,up)           {{up center}}
set drop_layer(down)          m4
set drop_layer(up)            m2

# ------------------------------------------------------------------------------
#  Dimensions (um)
# ------------------------------------------------------------------------------

set supplies      {vcc gnd}
set wide_nets     {vb1}
set drop_width    0.6
set supply_width  2.0
set top_width     2.0
set clearance     1.0
set device_space  2.0
set cap_space     5.0
set track_width   0.6
set supply_track  3.0
set track_space   2.0
set channel_edge  1.5
set label_room    2.0

# A supply's port sits on the vertical at the stage-1 track of the channel
# below row A, where the gain stages' returns meet. On the vb1 channel the gnd
# port left 40 um of vertical common to Q1's emitter and stages 2 and 3, and
# with the drawn return inductance (tools/returns.py) K fell below 1. The vb1
# port sits at the track of its bypass cap beside Q1.
set port_track(gnd) {1 gnd/x1}
set port_track(vcc) {1 vcc/x1}
set port_track(vb1) {1 vb1}

# Stage pins. The gnd and vcc ports get more Metal4 pins (the same net and
# port) on each stage's own tracks, where the supply planes of the macro will
# land by via stacks. A pin sits over the drop of the device named with its
# track, so each stage's emitter bypass, emitter, load resistor and vcc
# decoupling caps, the vb1 bypass bank and the loop's sources reach a pin
# within a few um of track. The one pin at the left edge left CE3, some 350 um
# away, 400 pH from gnd, and its series resonance lifted the gain at 6.5 GHz
# by up to 1.5 dB. The edge verticals still join every track.
set stage_pins {
    gnd/x1 x1_xmt  gnd/x1 x1_xcc4 vcc/x1 x1_xmp1 vcc/x1 x1_xcc2
    gnd/x1 x1_xq1  gnd/x1 x1_xcd1 gnd/x1 x1_xcd2 gnd/x1 xcd1    vcc/x1 x1_xrl1
    gnd/x2 x2_xce2 gnd/x2 xcd2    vcc/x2 x2_xrl2
    gnd/x3 x3_xce3 gnd/x3 xcd3    vcc/x3 x3_xrl3 vcc/x3 xcd4
}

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

# A supply's track of one stage is named supply/stage, and base gives the net
proc base {net} { return [lindex [split $net /] 0] }

proc is_supply {net} {
    global supplies
    return [expr {[lsearch $supplies [base $net]] >= 0}]
}

proc is_wide {net} {
    global wide_nets
    return [expr {[is_supply $net] || [lsearch $wide_nets $net] >= 0}]
}

# Stage from the first netlist name that carries one; a tap or a core device
# takes the stage of the next device in its group, or else of the group
proc stage_of {names} {
    foreach name $names {
        if {[regexp {^(x[0-9]+)_} $name -> stage]} { return $stage }
    }
    return core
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
    global drop_width supply_width top_width clearance
    lassign $pin net layer terminal
    lassign $terminal tx1 ty1 tx2 ty2
    lassign $outline bx1 by1 bx2 by2
    set w [expr {[is_wide $net] ? $supply_width : $drop_width}]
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

set row_names {}
set channels 0
foreach level $stack {
    if {$level eq "channel"} {
        incr channels
    } else {
        lappend row_names $level
        set channel($level) [expr {$side($level) eq "down" ? $channels : $channels - 1}]
    }
}

# Stages of each row, as lists of names
proc signature {device} {
    set nets {}
    foreach pin [dict get $device pins] { lappend nets [lindex $pin 0] }
    return "[dict get $device model] $nets"
}
set planned {}
foreach row $row_names {
    set stages($row) {{}}
    foreach name $rows($row) {
        if {$name eq "|"} {
            lappend stages($row) {}
        } elseif {$name eq "tap" || [dict exists $dev $name]} {
            lset stages($row) end [concat [lindex $stages($row) end] $name]
            if {$name ne "tap"} {
                lappend planned $name
                set row_of([signature [dict get $dev $name]]) $row
            }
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
    if {[info exists row_of([signature $device])]} { set row $row_of([signature $device]) }
    puts "not in the rows, added to row $row: $name"
    lset stages($row) end [concat [lindex $stages($row) end] $name]
}

# Footprints and exits, each stage starting where the longest row left off.
# Two plates side by side couple about 40 aF per um of edge at the device
# space, so neighbouring caps stand further apart.
proc gap {before after} {
    global device_space cap_space
    if {$before eq ""} { return 0.0 }
    return [expr {$before eq "cap_cmim" && $after eq "cap_cmim" ? $cap_space : $device_space}]
}
foreach row $row_names {
    set x($row) 0.0
    set previous($row) ""
    set items($row) {}
    set height($row) 0.0
}
set stage_count 0
foreach row $row_names { set stage_count [expr {max($stage_count, [llength $stages($row)])}] }
for {set k 0} {$k < $stage_count} {incr k} {
    set start 0.0
    foreach row $row_names {
        if {$k < [llength $stages($row)]} { set start [expr {max($start, $x($row))}] }
    }
    foreach row $row_names {
        if {$k >= [llength $stages($row)]} continue
        set x($row) $start
        set group [lindex $stages($row) $k]
        set position 0
        foreach name $group {
            set device [expr {$name eq "tap" ? $tap : [dict get $dev $name]}]
            set stage [stage_of [concat [lrange $group $position end] $group]]
            incr position
            set model [dict get $device model]
            set outline [dict get $device bbox]
            if {![info exists exits($model,$side($row))]} { error "no exits for $model in row $row" }
            set ways $exits($model,$side($row))
            if {[lsearch $flipped $name] >= 0} {
                if {$model ne "cap_cmim"} { error "$name: only a cap can be flipped" }
                set ways [string map {left right right left} $ways]
            }
            if {[dict exists $leaning $name]} { set ways [string map [list center [dict get $leaning $name]] $ways] }
            set device_exits {}
            lassign $outline f1 f2 f3 f4
            foreach pin [dict get $device pins] way $ways {
                set one [exit_of $pin $outline {*}$way]
                if {[is_supply [lindex $one 0]]} { lset one 0 "[lindex $one 0]/$stage" }
                lappend device_exits $one
                lassign [lindex $one 3] a b c d
                set f1 [expr {min($f1, $a)}]
                set f2 [expr {min($f2, $b)}]
                set f3 [expr {max($f3, $c)}]
                set f4 [expr {max($f4, $d)}]
            }
            set x($row) [expr {$x($row) + [gap $previous($row) $model]}]
            set dx [snap [expr {$x($row) - $f1}]]
            lappend items($row) [list $name $device $device_exits $dx $f2 $f4]
            set height($row) [expr {max($height($row), $f4 - $f2)}]
            set x($row) [expr {$x($row) + ($f3 - $f1)}]
            set previous($row) $model
        }
    }
}
set width 0.0
foreach row $row_names { set width [expr {max($width, $x($row))}] }

# ------------------------------------------------------------------------------
#  Channels
# ------------------------------------------------------------------------------

# x span of each net in each channel
set nets {}
foreach row $row_names {
    set c $channel($row)
    foreach item $items($row) {
        lassign $item name device device_exits dx
        foreach one $device_exits {
            lassign $one net layer stub via_stack
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            if {![info exists span($c,$net)]} { lappend in_channels($net) $c }
            lappend span($c,$net) [expr {[lindex $via_stack 0] + $dx}] [expr {[lindex $via_stack 2] + $dx}]
        }
    }
}

# Edge verticals on the left for every supply and any other net that reaches
# more than one channel; the stage tracks of a supply join its one vertical
set edge_left  [expr {-$label_room - $track_space}]
foreach net $nets {
    set supply [is_supply $net]
    set net_width($net) [expr {[is_wide $net] ? $supply_track : $track_width}]
    if {$supply || [llength $in_channels($net)] > 1} {
        set joins($net) [base $net]
        if {![info exists vertical([base $net])]} {
            set vertical([base $net]) [list [expr {$edge_left - $net_width($net)}] $edge_left]
            set edge_left [expr {$edge_left - $net_width($net) - $track_space}]
        }
    }
}

# Segments, with room for a port label on the side nearer the edge
foreach key [array names span] {
    lassign [split $key ,] c net
    set xs [lsort -real $span($key)]
    set left [lindex $xs 0]
    set right [lindex $xs end]
    if {[lsearch $ports $net] >= 0} {
        if {$left + $right < $width} {
            set left [expr {$left - $label_room}]
        } else {
            set right [expr {$right + $label_room}]
        }
    }
    if {[info exists joins($net)]} { set left [lindex $vertical($joins($net)) 0] }
    set segment($key) [list $left $right]
}

# Each supply gets a wide track of its own for each stage, below the signal
# tracks so that the drops from row A stay short. A wide signal (vb1) goes
# lowest, so the bypass cap on row B reaches it on a short strap. Signal
# segments share tracks where they do not overlap, taken from the left.
proc lane_rank {net} {
    if {[is_supply $net]} { return 1 }
    return [expr {[is_wide $net] ? 2 : 0}]
}

proc by_left {a b} {
    global segment
    set net_a [lindex [split $a ,] 1]
    set net_b [lindex [split $b ,] 1]
    set rank_a [lane_rank $net_a]
    set rank_b [lane_rank $net_b]
    if {$rank_a != $rank_b} { return [expr {$rank_a - $rank_b}] }
    set left_a [lindex $segment($a) 0]
    set left_b [lindex $segment($b) 0]
    if {$left_a != $left_b} { return [expr {$left_a < $left_b ? -1 : 1}] }
    return [string compare $net_a $net_b]
}
for {set c 0} {$c < $channels} {incr c} {
    set lanes($c) {}
    foreach key [lsort -command by_left [array names segment $c,*]] {
        set net [lindex [split $key ,] 1]
        lassign $segment($key) left right
        set supply [is_supply $net]
        set found -1
        if {!$supply} {
            for {set i 0} {$i < [llength $lanes($c)]} {incr i} {
                lassign [lindex $lanes($c) $i] lane_width end
                if {$lane_width == $track_width && $end + $track_space < $left} { set found $i; break }
            }
        }
        if {$found < 0} {
            lappend lanes($c) [list $net_width($net) $right [list $net]]
        } else {
            lassign [lindex $lanes($c) $found] lane_width end lane_nets
            lset lanes($c) $found [list $lane_width $right [concat $lane_nets $net]]
        }
    }
}

# ------------------------------------------------------------------------------
#  Heights
# ------------------------------------------------------------------------------

set y 0.0
set c 0
foreach level $stack {
    if {$level eq "channel"} {
        set y [expr {$y - $channel_edge}]
        foreach lane $lanes($c) {
            lassign $lane lane_width end lane_nets
            foreach net $lane_nets { set track($c,$net) [list [expr {$y - $lane_width}] $y] }
            set y [expr {$y - $lane_width - $track_space}]
        }
        set y [expr {$y + $track_space - $channel_edge}]
        incr c
    } elseif {$side($level) eq "down"} {
        set y [expr {$y - $height($level)}]
        set base($level) $y
    } else {
        set base($level) $y
        set y [expr {$y - $height($level)}]
    }
}
set bottom $y

# ------------------------------------------------------------------------------
#  Placement and drops
# ------------------------------------------------------------------------------

set taps 0
foreach row $row_names {
    set c $channel($row)
    foreach item $items($row) {
        lassign $item name device device_exits dx f2 f4
        set dy [snap [expr {$side($row) eq "down" ? $base($row) - $f2 : $base($row) - $f4}]]
        box 0 0 0 0
        getcell [dict get $device cell] child 0 0 parent ${dx}um ${dy}um
        identify [expr {$name eq "tap" ? "tap[incr taps]" : $name}]
        foreach one $device_exits {
            lassign $one net layer stub via_stack
            rect $layer {*}[shift $stub $dx $dy]
            lassign [shift $via_stack $dx $dy] s1 s2 s3 s4
            stack $layer $drop_layer($side($row)) $s1 $s2 $s3 $s4
            lassign $track($c,$net) t1 t2
            if {![info exists drop_of($name,$net)]} { set drop_of($name,$net) [list $s1 $s3 $c $side($row)] }
            if {$side($row) eq "down"} {
                rect m4 $s1 $t1 $s3 $s2
                stack m3 m4 $s1 $t1 $s3 $t2
            } else {
                rect m2 $s1 $s4 $s3 $t2
                stack m2 m3 $s1 $t1 $s3 $t2
            }
        }
    }
}
foreach key [array names segment] {
    lassign $track($key) t1 t2
    rect m3 [lindex $segment($key) 0] $t1 [lindex $segment($key) 1] $t2
}

# Edge verticals from the first track of the net to its last
foreach net [array names vertical] {
    set joined {}
    foreach route [array names joins] {
        if {$joins($route) ne $net} continue
        foreach c $in_channels($route) { lappend joined $track($c,$route) }
    }
    set ys [lsort -real [concat {*}$joined]]
    lassign $vertical($net) v1 v2
    rect m4 $v1 [lindex $ys 0] $v2 [lindex $ys end]
    foreach lane $joined {
        lassign $lane t1 t2
        stack m3 m4 $v1 $t1 $v2 $t2
    }
}

# ------------------------------------------------------------------------------
#  Ports
# ------------------------------------------------------------------------------

set index 0
foreach port $ports {
    if {[info exists vertical($port)]} {
        lassign $vertical($port) v1 v2
        if {[info exists port_track($port)]} {
            lassign $port_track($port) c route
        } else {
            set route $port
            set c [lindex $in_channels($port) 0]
        }
        if {![info exists track($c,$route)]} { error "port $port has no track $route in channel $c" }
        lassign $track($c,$route) t1 t2
        put_box $v1 $t1 $v2 $t2
        label $port c m4
    } elseif {[info exists in_channels($port)]} {
        set key [lindex $in_channels($port) 0],$port
        lassign $segment($key) x1 x2
        lassign $track($key) t1 t2
        if {$x1 + $x2 < $width} {
            put_box $x1 $t1 [expr {$x1 + 1.0}] $t2
        } else {
            put_box [expr {$x2 - 1.0}] $t1 $x2 $t2
        }
        label $port c m3
    } else {
        error "port $port has no track"
    }
    port make [incr index]
    set port_index($port) $index
}

# Stage pins. A Metal4 drop from a row above already meets its track through
# a Via3; a Metal2 drop from a row below gets a Metal4 pad and a Via3 there.
foreach {route name} $stage_pins {
    if {![info exists drop_of($name,$route)]} {
        puts "no drop of $name on $route, pin skipped"
        continue
    }
    lassign $drop_of($name,$route) s1 s3 c way
    lassign $track($c,$route) t1 t2
    if {$way eq "up"} { stack m3 m4 $s1 $t1 $s3 $t2 }
    put_box $s1 $t1 $s3 $t2
    label [base $route] c m4
    port make $port_index([base $route])
}

# Probed nets, labelled so that the extraction keeps their names
foreach net $probes {
    if {![info exists in_channels($net)]} { error "probed net $net has no track" }
    set key [lindex $in_channels($net) 0],$net
    lassign $segment($key) x1 x2
    lassign $track($key) t1 t2
    put_box $x1 $t1 [expr {$x1 + 1.0}] $t2
    label $net c m3
}

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

select top cell
set lane_count 0
for {set c 0} {$c < $channels} {incr c} { incr lane_count [llength $lanes($c)] }
puts [format "ikal_core: %.1f x %.1f um of rows, %d nets on %d tracks in %d channels" \
          $width [expr {-$bottom}] [llength $nets] $lane_count $channels]
file mkdir build/layout
gds write build/layout/ikal_core.gds
quit -noprompt

# ==============================================================================
#  ikal_core.tcl  --  layout of the IKAL core (three RF gain stages), Magic batch
# ==============================================================================
#  magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/ikal_core/ikal_core.tcl      (from the project's root; make layout)
#
#  Every device and its size comes from build/layout/devices/devices.tcl, which
#  devices.py writes from the LVS netlist with the kit's KLayout PCells. This
#  script only places and routes:
#    - row A (above the channel): transistors, resistors and the stage caps;
#      every terminal is brought out beside or below its device, and drops on
#      Metal4 to its net's track.
#    - the channel: one horizontal Metal3 track for each net.
#    - row B (below the channel): the large caps; their terminals rise on
#      Metal2 to the tracks.
#  A device in the netlist but not in the rows below is added at the end of
#  row A (row B for a cap wider than 40 um); one in the rows but not in the
#  netlist is left out. A size change needs nothing here.
# ==============================================================================

set rows(A) {
    tap x1_xqr1 x1_xq1 x1_xcf x1_xrl1 x1_xcl1 x1_xc1
    x2_xcc12 x2_xrb2 tap x2_xrer2 x2_xqr2 x2_xq2 x2_xre2 x2_xce2 x2_xrl2
    x3_xcc23 x3_xrb3 x3_xcr3 tap x3_xrer3 x3_xqr3 x3_xq3 x3_xre3 x3_xce3 x3_xrl3 x3_xco
}
set rows(B) {
    x1_xcb x1_xcd1 x1_xcd2 x1_xcd3 x1_xcd4 xcd1 xcd2 xcd3 xcd4
}

# How each terminal leaves its device, by model and row: side (down, up, left,
# right) and, below or above the device, which part of the terminal.
set exits(npn13G2,A)  {{right -} {down left} {left -}}
set exits(npn13G2,B)  {{up right} {right -} {left -}}
set exits(rppd,A)     {{down center} {right -}}
set exits(rppd,B)     {{right -} {up center}}
set exits(cap_cmim,A) {{down right} {down left}}
set exits(cap_cmim,B) {{up right} {up left}}
set exits(ptap1,A)    {{down center}}
set exits(ptap1,B)    {{up center}}
set droplayer(A) m4
set droplayer(B) m2

set power   {vcc gnd}
set wdrop   0.6          ;# signal drop and via stack width (um)
set wpower  2.0          ;# supply drop and via stack width
set wtop    2.0          ;# least stack width on TopMetal1 (TopVia1)
set gap     1.0          ;# device outline to its via stacks
set space   2.0          ;# between neighbours' footprints
set wtrack  0.8          ;# signal track width
set wptrack 3.0          ;# supply track width
set stsp    1.0          ;# track to track
set margin  1.5          ;# stacks to the channel

source build/layout/devices/devices.tcl

# ------------------------------------------------------------------------------
proc snap {x} { return [expr {round($x / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
set order {m1 m2 m3 m4 m5 m6}
set vias  {via1 via2 via3 via4 via5}
# vias from layer a to layer b over one box
proc stack {a b x1 y1 x2 y2} {
    global order vias
    set i [lsearch $order $a]; set j [lsearch $order $b]
    if {$i > $j} { lassign [list $i $j] j i }
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    if {$i == $j} { paint $a }
    # Magic sets a TopVia1 0.37 um inside its area; TV1.d asks 0.42 of TopMetal1
    if {$j == 5} {
        box [snap [expr {$x1 - 0.1}]]um [snap [expr {$y1 - 0.1}]]um [snap [expr {$x2 + 0.1}]]um [snap [expr {$y2 + 0.1}]]um
        paint m6
        box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    }
    for {set k $i} {$k < $j} {incr k} { paint [lindex $vias $k] }
}
proc shift {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}

# Exit of one terminal in the device's own coordinates:
# {net layer stub stack} with stub on the terminal's layer, stack down/up to the drop layer.
proc exit_of {pin bb side part} {
    global power wdrop wpower wtop gap
    lassign $pin net layer t
    lassign $t tx1 ty1 tx2 ty2
    lassign $bb bx1 by1 bx2 by2
    set w [expr {[lsearch $power $net] >= 0 ? $wpower : $wdrop}]
    if {$layer eq "m6" && $w < $wtop} { set w $wtop }
    if {$side eq "down" || $side eq "up"} {
        # on TopMetal1 the stack is 0.1 inside the plate and its stub as wide as
        # the TopMetal1 around the TopVia1 (TM1.b: no notch)
        set in [expr {$layer eq "m6" ? 0.1 : 0.0}]
        set w [expr {min($w, $tx2 - $tx1 - 2 * $in)}]
        switch $part {
            left   { set sx1 [expr {$tx1 + $in}] }
            right  { set sx1 [expr {$tx2 - $in - $w}] }
            center { set sx1 [expr {($tx1 + $tx2 - $w) / 2}] }
        }
        set sx2 [expr {$sx1 + $w}]
        set ux1 [expr {$sx1 - $in}]; set ux2 [expr {$sx2 + $in}]
        set h [expr {max($w, $layer eq "m6" ? $wtop : 0)}]
        set into [expr {min(1.0, $ty2 - $ty1)}]
        if {$side eq "down"} {
            set stack [list $sx1 [expr {$by1 - $gap - $h}] $sx2 [expr {$by1 - $gap}]]
            set stub [list $ux1 [expr {[lindex $stack 1] - $in}] $ux2 [expr {$ty1 + $into}]]
        } else {
            set stack [list $sx1 [expr {$by2 + $gap}] $sx2 [expr {$by2 + $gap + $h}]]
            set stub [list $ux1 [expr {$ty2 - $into}] $ux2 [expr {[lindex $stack 3] + $in}]]
        }
    } else {
        set cy [expr {($ty1 + $ty2) / 2}]
        set sy1 [expr {$cy - $w / 2}]; set sy2 [expr {$cy + $w / 2}]
        if {$side eq "right"} {
            set stack [list [expr {$bx2 + $gap}] $sy1 [expr {$bx2 + $gap + $w}] $sy2]
            set stub [list $tx1 [expr {max($ty1, $sy1)}] [lindex $stack 2] [expr {min($ty2, $sy2)}]]
        } else {
            set stack [list [expr {$bx1 - $gap - $w}] $sy1 [expr {$bx1 - $gap}] $sy2]
            set stub [list [lindex $stack 0] [expr {max($ty1, $sy1)}] $tx2 [expr {min($ty2, $sy2)}]]
        }
    }
    return [list $net $layer $stub $stack]
}

# ------------------------------------------------------------------------------
#  Read the devices and lay out the rows
# ------------------------------------------------------------------------------
gds readonly true
set cells {}
foreach d [concat [dict values $dev] [list $tap]] {
    set c [dict get $d cell]
    if {[lsearch $cells $c] < 0} { gds read [dict get $d file]; lappend cells $c }
}
load ikal_core
select top cell
erase *

# rows: devices in the plan that exist, then the unplanned ones
set placed {}
foreach r {A B} {
    set list($r) {}
    foreach n $rows($r) {
        if {$n eq "tap"} { lappend list($r) tap; continue }
        if {[dict exists $dev $n]} { lappend list($r) $n; lappend placed $n } else { puts "not in the netlist, left out: $n" }
    }
}
foreach n [dict keys $dev] {
    if {[lsearch $placed $n] >= 0} continue
    set d [dict get $dev $n]
    set r [expr {[dict get $d model] eq "cap_cmim" && [lindex [dict get $d bbox] 2] > 40 ? "B" : "A"}]
    puts "not in the rows, added to row $r: $n"
    lappend list($r) $n
}

# First pass: each device's exits and footprint, and the nets of the channel
set nets {}
foreach r {A B} {
    set x 0.0
    set items($r) {}
    foreach n $list($r) {
        set d [expr {$n eq "tap" ? $tap : [dict get $dev $n]}]
        set model [dict get $d model]
        set bb [dict get $d bbox]
        if {![info exists exits($model,$r)]} { error "no exits for $model in row $r" }
        set ex {}
        lassign $bb f1 f2 f3 f4
        foreach pin [dict get $d pins] e $exits($model,$r) {
            set one [exit_of $pin $bb {*}$e]
            lappend ex $one
            lassign [lindex $one 3] a b c e2
            set f1 [expr {min($f1,$a)}]; set f2 [expr {min($f2,$b)}]
            set f3 [expr {max($f3,$c)}]; set f4 [expr {max($f4,$e2)}]
        }
        set dx [snap [expr {$x - $f1}]]
        foreach one $ex {
            lassign $one net layer stub st
            if {[lsearch $nets $net] < 0} { lappend nets $net }
            lappend span($net) [expr {[lindex $st 0] + $dx}] [expr {[lindex $st 2] + $dx}]
        }
        lappend items($r) [list $n $d $ex $dx $f2 $f4]
        set x [expr {$x + ($f3 - $f1) + $space}]
    }
    set width($r) [expr {$x - $space}]
}

# The channel under row A: each net's Metal3 segment runs from 2 um left of
# its first drop (room for its label) to its last. Supplies get a wide track
# each; signal segments share tracks where they do not overlap (left edge first).
foreach nt $nets {
    set xs [lsort -real $span($nt)]
    set seg($nt) [list [expr {[lindex $xs 0] - 2.0}] [lindex $xs end]]
}
set lanes {}   ;# {width right-end nets}
foreach nt [lsort -command {apply {{a b} {
        global seg; expr {[lindex $seg($a) 0] < [lindex $seg($b) 0] ? -1 : 1}}}} $nets] {
    lassign $seg($nt) l r
    set k -1
    if {[lsearch $power $nt] < 0} {
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            lassign [lindex $lanes $i] w end members
            if {$w == $wtrack && $end + $stsp < $l} { set k $i; break }
        }
    }
    if {$k < 0} {
        lappend lanes [list [expr {[lsearch $power $nt] >= 0 ? $wptrack : $wtrack}] $r [list $nt]]
    } else {
        lassign [lindex $lanes $k] w end members
        lset lanes $k [list $w $r [concat $members $nt]]
    }
}
set y [expr {-$margin}]
foreach lane $lanes {
    lassign $lane w end members
    foreach nt $members { set track($nt) [list [expr {$y - $w}] $y] }
    set y [expr {$y - $w - $stsp}]
}
set ytopB [expr {$y + $stsp - $margin}]

# Second pass: place, bring every terminal out and drop it to its track
set taps 0
foreach r {A B} {
    foreach it $items($r) {
        lassign $it n d ex dx f2 f4
        # row A stands on y = 0, row B hangs from the channel's bottom
        set dy [snap [expr {$r eq "A" ? -$f2 : $ytopB - $f4}]]
        box 0 0 0 0
        getcell [dict get $d cell] child 0 0 parent ${dx}um ${dy}um
        identify [expr {$n eq "tap" ? "tap[incr taps]" : $n}]
        foreach one $ex {
            lassign $one net layer stub st
            lassign [shift $stub $dx $dy] a b c e
            rect $layer $a $b $c $e
            lassign [shift $st $dx $dy] s1 s2 s3 s4
            stack $layer $droplayer($r) $s1 $s2 $s3 $s4
            lassign $track($net) t1 t2
            if {$r eq "A"} {
                rect m4 $s1 $t1 $s3 $s2
                stack m3 m4 $s1 $t1 $s3 $t2
            } else {
                rect m2 $s1 $s4 $s3 $t2
                stack m2 m3 $s1 $t1 $s3 $t2
            }
        }
    }
}
foreach nt $nets {
    lassign $track($nt) t1 t2
    rect m3 [lindex $seg($nt) 0] $t1 [lindex $seg($nt) 1] $t2
}

# ------------------------------------------------------------------------------
#  Ports: a label on each port's track, at its left end
# ------------------------------------------------------------------------------
set k 0
foreach p $ports {
    if {![info exists track($p)]} { error "port $p has no track" }
    lassign $track($p) t1 t2
    set x1 [lindex $seg($p) 0]
    box [snap $x1]um [snap $t1]um [snap [expr {$x1 + 1.0}]]um [snap $t2]um
    label $p c m3
    port make [incr k]
}

select top cell
puts "ikal_core: row A [format %.1f $width(A)] um, row B [format %.1f $width(B)] um, [llength $nets] nets on [llength $lanes] tracks"
file mkdir build/layout
gds write build/layout/ikal_core.gds
quit -noprompt

# stage1 layout

drc off
units microns
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file delete -force $out/stage1.gds
cellname rename (UNNAMED) stage1

# drawing helpers
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc via {cut lower upper x y pad half} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} { via via1 m1 m2 $x $y 0.2 0.15 }
proc via2 {x y} { via via2 m2 m3 $x $y 0.25 0.2 }
proc via3 {x y} { via via3 m3 m4 $x $y 0.3 0.2 }
proc mcon {x y} { via mcon li m1 $x $y 0.17 0.085 }

# keep the farthest x that a track must reach
proc extend {var key x} {
    upvar $var end
    if {![info exists end($key)] || $end($key) < $x} { set end($key) $x }
}

# place a generated device with its lower-left corner at x y and return its bounding box
set count 0
proc device {kind x y args} {
    global count
    incr count
    set name d$count
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    set placed [box values]
    select clear
    return [concat $name $placed]
}

# spines and tracks
# Every net gets one metal3 spine, drawn at the end from the lowest to the highest of
# the tracks and bars that land on it.
set spines {}
set spine_x 0.0
proc spine {net {width 0.5}} {
    global spines spine_x spine_w reach
    set spine_x [expr {$spine_x + $width / 2.0 + 0.7}]
    dict set spines $net $spine_x
    set spine_w($net) $width
    set reach($net) {}
    set spine_x [expr {$spine_x + $width / 2.0}]
}
proc track {net y x2} {
    global spines reach
    set x [dict get $spines $net]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    via2 $x $y
    lappend reach($net) $y
}
proc bar {net y x2} {
    global spines reach
    set x [dict get $spines $net]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    via3 $x $y
    lappend reach($net) $y
}

# one row of transistors
# units: {kind l w nf drain gate source}, groups: lists of units that share a well and tap
set pitch 1.0
proc row {base kind groups sd gates {tapnets {}}} {
    global pitch block_x
    set well [string match pfet* $kind]
    set pad_gap [expr {$well ? 0.205 : 0.16}]
    set tap_y [expr {$base + [llength $sd] * $pitch + 0.5}]
    set dev_y [expr {$tap_y + 1.2}]
    set wmax 0
    foreach group $groups { foreach unit $group { set wmax [expr {max($wmax, [lindex $unit 1])}] } }
    set gate_y [expr {$dev_y + $wmax + 2.2}]
    set x $block_x
    set taps {}
    foreach group $groups {
        set gx1 $x
        set top 0
        foreach unit $group {
            lassign $unit l w nf drain gate source
            # the cell's box sits 0.18 (n) or 0.31 (p) below the diffusion
            set below [expr {$well ? 0.31 : 0.18}]
            lassign [device $kind $x [expr {$dev_y - $below}] w $w l $l nf $nf guard 0 botc 0] name x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2.0}]
            set diff_lo [expr {$y2 - 0.3 - $pad_gap - $w}]
            set finger [expr {$l + 0.29}]
            # sources and drains down to their tracks
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$cx + ($k - $nf / 2.0) * $finger}]
                set net [expr {$k % 2 ? $drain : $source}]
                set ty [expr {$base + 0.4 + [lsearch $sd $net] * $pitch}]
                if {[lsearch $sd $net] < 0} { error "no track for $net" }
                rect m1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {$diff_lo + 0.5}]
                via1 $sx $ty
                extend end sd,$net [expr {$sx + 0.3}]
            }
            # gates strapped above the fingers and up to their track
            set gy [expr {$gate_y + [lsearch $gates $gate] * $pitch}]
            if {[lsearch $gates $gate] < 0} { error "no gate track for $gate" }
            if {$nf > 1} {
                set gx_lo [expr {$cx - $nf * $finger / 2.0}]
                set gx_hi [expr {$cx + $nf * $finger / 2.0}]
                rect m1 $gx_lo [expr {$y2 - 0.2}] $gx_hi [expr {$y2 + 0.15}]
            }
            rect m1 [expr {$cx - 0.115}] [expr {$y2 - 0.2}] [expr {$cx + 0.115}] $gy
            via1 $cx $gy
            extend end gate,$gate [expr {$cx + 0.3}]
            set x [expr {$x2 + 0.6}]
            set top [expr {max($top, $y2)}]
        }
        set gx2 [expr {$x + 0.8}]
        lappend taps [list $gx1 $gx2 $top]
        set x [expr {$gx2 + ($well ? 3.0 : 1.0)}]
    }

    # taps and wells
    # Each group gets a tap strip below and above its devices, tied at its right end to the
    # net given, so a separate well can follow another net than the supply.
    set i 0
    foreach tap $taps {
        lassign $tap tx1 tx2 ty2
        set net [expr {[llength $tapnets] ? [lindex $tapnets $i] : ($well ? "vdd" : "vss")}]
        set upper [expr {$ty2 + 0.6}]
        foreach strip [list $tap_y $upper] {
            rect [expr {$well ? "nsc" : "psc"}] [expr {$tx1 - 0.3}] [expr {$strip - 0.205}] $tx2 [expr {$strip + 0.205}]
            mcon [expr {$tx2 - 0.25}] $strip
        }
        if {$well} {
            rect nwell [expr {$tx1 - 0.8}] [expr {$tap_y - 0.6}] [expr {$tx2 + 0.5}] [expr {$upper + 0.6}]
        }
        set ty [expr {$base + 0.4 + [lsearch $sd $net] * $pitch}]
        rect m1 [expr {$tx2 - 0.365}] $ty [expr {$tx2 - 0.135}] $upper
        via1 [expr {$tx2 - 0.25}] $ty
        extend end sd,$net [expr {$tx2 + 0.05}]
        incr i
    }

    # tracks
    foreach net $sd {
        track $net [expr {$base + 0.4 + [lsearch $sd $net] * $pitch}] $end(sd,$net)
    }
    foreach net $gates {
        track $net [expr {$gate_y + [lsearch $gates $net] * $pitch}] $end(gate,$net)
    }
    return [expr {$gate_y + [llength $gates] * $pitch + 1.0}]
}

# one row of poly resistors, each a list of segments joined in series
# resistors: {width length segments first last dummies}; a resistor with an odd count
# ends at the top, on the tracks above the row
proc resistors {base list below above} {
    global pitch block_x
    set res_y [expr {$base + [llength $below] * $pitch + 1.5}]
    set high 0
    foreach res $list { set high [expr {max($high, [lindex $res 1])}] }
    set top_y [expr {$res_y + $high + 6.0}]
    set x $block_x
    foreach res $list {
        lassign $res width length segments first last dummies
        set total [expr {$segments + 2 * $dummies}]
        set cell [string map {. p} [format "res_high_po_%.2f" $width]]
        lassign [device $cell $x $res_y l $length nx $total guard 0] name x1 y1 x2 y2
        set step [expr {$width + 0.48}]
        set cx [expr {($x1 + $x2) / 2.0}]
        set pad_hi [expr {$y2 - 1.3}]
        set pad_lo [expr {$y1 + 1.3}]
        for {set k 0} {$k < $total} {incr k} {
            set sx [expr {$cx + ($k - ($total - 1) / 2.0) * $step}]
            set active [expr {$k - $dummies}]
            set ends {}
            if {$active < 0 || $active >= $segments} {
                # a dummy, both ends tied to the substrate net
                rect m1 [expr {$sx - 0.115}] $pad_lo [expr {$sx + 0.115}] $pad_hi
                lappend ends vss bottom
            } else {
                if {$active == 0} { lappend ends $first bottom }
                if {$active == $segments - 1} { lappend ends $last [expr {$segments % 2 ? "top" : "bottom"}] }
            }
            # joins alternate between the top and bottom ends
            if {$active >= 0 && $active < $segments - 1} {
                set pad [expr {$active % 2 ? $pad_lo : $pad_hi}]
                rect m1 [expr {$sx - 0.115}] [expr {$pad - 0.115}] [expr {$sx + $step + 0.115}] [expr {$pad + 0.115}]
            }
            foreach {net side} $ends {
                set tracks [expr {$side eq "top" ? $above : $below}]
                if {[lsearch $tracks $net] < 0} { error "no $side track for $net" }
                if {$side eq "top"} {
                    set ty [expr {$top_y + [lsearch $above $net] * $pitch}]
                    rect m1 [expr {$sx - 0.115}] $pad_hi [expr {$sx + 0.115}] $ty
                } else {
                    set ty [expr {$base + 0.4 + [lsearch $below $net] * $pitch}]
                    rect m1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] $pad_lo
                }
                via1 $sx $ty
                extend end $side,$net [expr {$sx + 0.3}]
            }
        }
        set x [expr {$x2 + 1.5}]
    }
    foreach net $below {
        track $net [expr {$base + 0.4 + [lsearch $below $net] * $pitch}] $end(bottom,$net)
    }
    foreach net $above {
        track $net [expr {$top_y + [lsearch $above $net] * $pitch}] $end(top,$net)
    }
    return [expr {$top_y + [llength $above] * $pitch + 1.0}]
}

# one row of MIM units, with top-plate bars above and bottom-plate bars below
# units: {size top bottom}; a unit whose top is "-" is a dummy shorted to its bottom plate.
# The bar of the leftmost net lies nearest the row, so no stub crosses another net's bar.
proc capacitors {base list} {
    global block_x
    set high 0
    set top_nets {}
    set bottom_nets {}
    foreach unit $list {
        lassign $unit size top bottom
        set high [expr {max($high, $size)}]
        if {$top ne "-" && $top ni $top_nets} { lappend top_nets $top }
        if {$bottom ni $bottom_nets} { lappend bottom_nets $bottom }
    }
    set cap_y [expr {$base + [llength $bottom_nets] * 1.4 + 0.8}]
    set top_y [expr {$cap_y + $high + 1.6}]
    set x $block_x
    foreach unit $list {
        lassign $unit size top bottom
        lassign [device cap_mim_m3_1 $x $cap_y w $size l $size] name x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set h [expr {$size / 2.0}]
        set sx [expr {$cx + $h + 0.67}]
        set by [expr {$cap_y - 1.0 - [lsearch $bottom_nets $bottom] * 1.4}]
        rect m4 [expr {$sx - 0.24}] [expr {$by - 0.4}] [expr {$sx + 0.24}] [expr {$cy + $h}]
        set right($bottom,bottom) [expr {$sx + 0.5}]
        if {$top eq "-"} {
            rect m4 [expr {$cx + $h - 1.5}] [expr {$cy - 1.0}] [expr {$sx + 0.24}] [expr {$cy + 1.0}]
        } else {
            set tx [expr {$cx - 0.3}]
            set ty [expr {$top_y + [lsearch $top_nets $top] * 1.4}]
            rect m4 [expr {$tx - 0.5}] [expr {$cy + $h - 1.0}] [expr {$tx + 0.5}] [expr {$ty + 0.4}]
            set right($top,top) [expr {$tx + 0.6}]
        }
        set x [expr {$x2 + 1.2}]
    }
    foreach net $bottom_nets {
        bar $net [expr {$cap_y - 1.0 - [lsearch $bottom_nets $net] * 1.4}] $right($net,bottom)
    }
    foreach net $top_nets {
        bar $net [expr {$top_y + [lsearch $top_nets $net] * 1.4}] $right($net,top)
    }
    return [expr {$top_y + [llength $top_nets] * 1.4 + 0.6}]
}

# spines, vdd and vss widest and bp, x and the follower gate nearest the block
foreach net {vdd vss} { spine $net 2.0 }
foreach net {vbpd vbp vsnd vsn vbqd vbq sq pa pb zs vpd ng nsd ns ibo ibo3 ibo2 ibo1 ibo0 to to3 to2 to1 to0 po lp vcm vcmo ibx t1 t2 vcn vcp vcg ma sa sb na nb y1 vr xs xp d gf x bp} {
    spine $net
}
set block_x [expr {$spine_x + 3.0}]

# capacitors: C1 as 7 by 3 units inside a ring of dummies, then the reference filters, the lead and the supply shares
set y 0.0
set ring [lrepeat 9 {30 - vss}]
set c1_row [concat {{30 - vss}} [lrepeat 7 {30 bp vss}] {{30 - vss}}]
set y [capacitors $y $ring]
for {set i 0} {$i < 3} {incr i} { set y [capacitors $y $c1_row] }
set y [capacitors $y $ring]
set cfp {30 vbp vdd}
set cfs {30 vsn vss}
set cfq {30 vbq vdd}
set y [capacitors $y [lrepeat 9 $cfp]]
set y [capacitors $y [concat [lrepeat 2 $cfp] [lrepeat 7 $cfs]]]
set y [capacitors $y [concat [lrepeat 4 $cfs] [lrepeat 5 $cfq]]]
set cfv {30 vcmo vss}
set y [capacitors $y [concat [list $cfq {21 xp vr}] [lrepeat 7 $cfv]]]
set y [capacitors $y [concat [lrepeat 4 $cfv] {{16.7 vcmo vdd} {13 vsn vdd}}]]

# reference and degeneration resistors, one segment each where the contacts would add to a short one
set y [resistors $y {
    {1.41 3.036 1 pa vdd 0}
    {1.41 3.036 1 pb vdd 0}
    {1.41 3.585 1 zs vdd 0}
    {1.41 5.842 1 ns vss 0}
    {1.41 72.2 1 sq vdd 0}
    {1.41 36.1 1 vpd vdd 0}
    {1.41 109.885 2 ng vss 0}
    {1.41 109.885 2 nsd vss 0}
    {0.35 50.2425 4 vbpd vbp 0}
    {0.35 50.2425 4 vsnd vsn 0}
    {0.35 50.2425 4 vbqd vbq 0}
    {0.35 50.2425 4 vcm vcmo 0}
} {vss pa pb zs ns sq vpd ng nsd vbpd vbp vsnd vsn vbqd vbq vcm vcmo} {vdd vss}]

# ibx mirror family: XMNB, XMNC, XMNQ, XMNVP and the two tails, interleaved, L = 2
set t1 {2 2 1 t1 ibx vss}
set t2 {2 2 1 t2 ibx vss}
set dn {2 2 1 vss vss vss}
set pairs {}
for {set i 0} {$i < 7} {incr i} { lappend pairs $t1 $t2 }
set references {{2 2 1 ibx ibx vss} {2 2 1 vbpd ibx vss} {2 2 1 vcp ibx vss} {2 2 1 vbqd ibx vss} {2 2 1 ibx ibx vss}}
set mirror [concat [list $dn] $pairs $references [lreverse $pairs] [list $t1 $t2 $dn]]
set y [row $y nfet_01v8_lvt [list $mirror] {vss t1 t2 ibx vbpd vbqd vcp} {ibx vss}]

# input pairs, common centroid, and the OTA slices
set m1 {1 5.75 1 na bp t1}
set m2 {1 5.75 1 nb y1 t1}
set m3 {1 5.75 1 nb xs t2}
set m4 {1 5.75 1 na vr t2}
set dp {1 5.75 1 vss vss vss}
set dm {2.4 2.4 1 vss vss vss}

# interleave each group's slices, fixed group first
set slices [list $dm]
foreach {tail nf} {to 7 to3 4 to2 2 to1 1} {
    set o1 [list 2.4 2.4 $nf po bp $tail]
    set o2 [list 2.4 2.4 $nf lp vcmo $tail]
    lappend slices $o1 $o2 $o2 $o1
}
lappend slices {2.4 2.4 1 po bp to0} {2.4 2.4 1 lp vcmo to0} $dm
set y [row $y nfet_01v8_lvt [list \
    [list $dp $m1 $m2 $m3 $m4 $m4 $m3 $m2 $m1 $dp] \
    $slices] \
    {na nb vss t1 t2 po lp to to3 to2 to1 to0} {bp y1 xs vr vcmo vss}]

# folding sources, interleaved, and their cascodes
set pa_ {4 15.5 1 na vbq pa}
set pb_ {4 15.5 1 nb vbq pb}
set dq {4 15.5 1 vdd vdd vdd}
set folding [list $dq]
for {set i 0} {$i < 7} {incr i} { lappend folding $pa_ $pb_ $pb_ $pa_ }
lappend folding $dq
set ca {0.5 10 1 ma vcp na}
set cb {0.5 10 1 gf vcp nb}
set dc {0.5 10 1 vdd vdd vdd}
set y [row $y pfet_01v8_lvt [list [list $dc $ca $cb $cb $ca $dc] $folding] {na nb vdd ma gf pa pb} {vcp vbq vdd}]

# the X follower in its own well at x, OTA load and the vcp diode
set l1 {2 15 1 po po vdd}
set l2 {2 15 1 lp po vdd}
set dl {2 15 1 vdd vdd vdd}
set load [list $dl]
for {set i 0} {$i < 4} {incr i} { lappend load $l1 $l2 $l2 $l1 }
lappend load $dl
set y [row $y pfet_01v8_lvt [list \
    {{0.5 20 5 d gf x}} \
    $load \
    {{2 1 1 vcp vcp vpd}}] \
    {x d vdd po lp vcp vpd} {gf po vcp vdd} {x vdd vdd}]

# X-loop compensation between the follower and the output mirror
set y [capacitors $y {{20 gf vss}}]

# output mirror and cascodes, Z sink and common gate, OTA tails and bias diodes
set dn {2 2 1 vss vss vss}
set ca {0.5 6 1 ma vcn sa}
set cb {0.5 6 1 gf vcn sb}
set dc {0.5 6 1 vss vss vss}
set na_ {1 3 1 sa ma vss}
set nb_ {1 3 1 sb ma vss}
set dl {1 3 1 vss vss vss}

# split each group's tail units around its diode
set tails [list $dn]
foreach {bit units} {{} 7 3 4 2 2 1 1} {
    set unit [list 2 2 1 to$bit ibo$bit vss]
    lappend tails {*}[lrepeat $units $unit] [list 2 1 1 ibo$bit ibo$bit vss] {*}[lrepeat $units $unit]
}
lappend tails {2 1 1 ibo0 ibo0 vss} {2 2 1 to0 ibo0 vss} $dn
set y [row $y nfet_01v8_lvt [list \
    [list $dc $ca $cb $dc] \
    [list $dl $na_ $nb_ $dl] \
    {{2 16 8 d vsn ns} {0.5 20 4 bp vcg d}} \
    $tails \
    {{5 1 1 vcn vcn vss} {3 1 1 vcg vcg ng} {2 4 1 vsnd vsnd nsd}}] \
    {vss ma gf sa sb d ns bp to to3 to2 to1 to0 ibo ibo3 ibo2 ibo1 ibo0 vcn vcg ng vsnd nsd} \
    {ma vcn vsn vcg ibo ibo3 ibo2 ibo1 ibo0 vsnd vss}]

# vbp family and the Z source, L = 4
set xb {4 12 1 x vbp vdd}
set zs {4 12 1 bp vbq zs}
set dq {4 12 1 vdd vdd vdd}
set vbp_refs {{4 12.5 1 vbpd vbpd vdd} {4 12 1 vcn vbp vdd} {4 12 1 vcg vbp vdd} {4 12 1 vsnd vbp vdd}}
set y [row $y pfet_01v8_lvt [list \
    [concat [list $dq] [lrepeat 8 $xb] $vbp_refs [lrepeat 8 $xb] [list $dq]] \
    [concat [list $dq] [lrepeat 8 $zs] {{4 12.5 1 vbqd vbqd sq}} [lrepeat 8 $zs] [list $dq]]] \
    {vdd x vbpd vcn vcg vsnd bp zs vbqd sq} {vbp vbpd vbq vbqd vdd}]

# R1 in unit segments with a dummy at each end, and the lead resistor, beside the X node's devices
set y [resistors $y {
    {2.85 7.512 6 x vr 1}
    {1.41 42.21 1 x xp 0}
} {vss x vr} {xp}]

# spines and port labels
foreach net [dict keys $spines] {
    set x [dict get $spines $net]
    set half [expr {$spine_w($net) / 2.0}]
    set ys [lsort -real $reach($net)]
    rect m3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.3}]
}
foreach port {y1 bp x xs lp vr vcm ibx ibo ibo0 ibo1 ibo2 ibo3 vdd vss} {
    set x [dict get $spines $port]
    set y0 [lindex [lsort -real $reach($port)] 0]
    box [grid [expr {$x - 0.2}]]um [grid $y0]um [grid [expr {$x + 0.2}]]um [grid [expr {$y0 + 0.4}]]um
    label $port c metal3
}

# write
select top cell
file mkdir $out
gds write $out/stage1.gds
puts "stage1: [llength [dict keys $spines]] nets, box [box values]"
quit -noprompt

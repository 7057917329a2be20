# lift_ota drawn with the kit's Magic device generators

# Every placement and wire is computed from these sizes, so a size change is
# an edit here alone. Each entry gives the total width and the length in um
# and the fingers as drawn, one entry for each matched pair or single device.
# The input devices are drawn as nf single-finger units each, so their nf is
# even.
set mos {
    M0        {w 10.4 l 2    nf 2}
    M1a/M2b   {w 4.5  l 1.35 nf 2}
    M3B/M4B   {w 4.5  l 0.3  nf 3}
    M3A/M4A   {w 13.5 l 0.3  nf 9}
    M5/M6     {w 12   l 0.5  nf 3}
    M9/M10    {w 24   l 1    nf 4}
    M7/M8     {w 3    l 1.35 nf 1}
}

# R1 and R2, each cut into an even number of equal segments
set resistor {w 0.5 l 90 segments 10}

set output $env(LIFT_OTA_GDS)

# drawing rules in um
set grid 0.005
set wire 0.3
set pad 0.3
set cut 0.2
set track 0.6
set strip 0.5
set resistor_pitch 1.0
set bus_pitch 1.0

proc snap {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wires of width $wire through a list of points, with square corners
proc path {layer args} {
    set half [expr {$::wire / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

set metals {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 via2 via3 via4}

# a via stack from metal $from up to metal $to, each level padded
proc via {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        set layer [lindex $::metals [expr {$level - 1}]]
        square $layer $x $y $::pad
        if {$level > $from && $level < $to} {
            # a lone pad inside a stack is too small for the minimum area
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $::cuts [expr {$level - 1}]] $x $y $::cut
    }
}

# taps: diffusion, contacts inset by the diffusion enclosure, metal1 over all
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect psubdiff $x1 $y1 $x2 $y2
        set contact psubdiffcont
    } else {
        rect nsubdiff $x1 $y1 $x2 $y2
        set contact nsubdiffcont
    }
    rect $contact [expr {min($x1, $x2) + 0.08}] [expr {min($y1, $y2) + 0.08}] \
        [expr {max($x1, $x2) - 0.08}] [expr {max($y1, $y2) - 0.08}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc label_port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# transistors
#
# The generator draws the fingers centred on the origin with the gate
# contacted on top only, which shifts the diffusion down by 0.095 um. Even
# columns (both ends included) carry via1 and a metal2 pad, odd columns
# metal1 alone. Three straps are added: metal1 over the gate contacts, a
# metal2 bar across the even columns and a metal1 bar below that the odd
# columns reach.

set diffusion_shift 0.095
set gate_contact 0.22
set column_space 0.38

# The generator centres each finger on its origin, so a finger width must be
# a multiple of 10 nm to keep both diffusion edges on the 5 nm grid. A width
# that does not divide evenly is drawn at the nearest step, which LVS accepts
# within its 1% size tolerance. More than 0.5% off is refused.
proc finger_width {w nf} {
    set finger [expr {round(double($w) / $nf / 0.01) * 0.01}]
    set drawn [expr {$finger * $nf}]
    if {abs($drawn - $w) > 0.005 * $w} {
        error "w $w um in $nf fingers cannot be drawn within 0.5%"
    }
    if {abs($drawn - $w) > 1e-6} {
        puts "lift_ota: w $w um drawn as $nf x $finger um"
    }
    return $finger
}

array set generated {}

proc generate {type w l nf} {
    set key "$type $w $l $nf"
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf $nf guard 0 topc 1 botc 0 conn_gates 1 \
            viasrc 0 viadrn 100 viagate 0 doports 0]
    }
    return $::generated($key)
}

# local outline of one device, before mirroring
proc outline {w l nf} {
    set pitch [expr {$l + $::column_space}]
    set bottom [expr {-$w / 2.0 - $::diffusion_shift}]
    set top [expr {$w / 2.0 - $::diffusion_shift}]
    set gate [expr {$top + $::gate_contact}]
    return [dict create pitch $pitch bottom $bottom top $top gate $gate \
        above [expr {$gate + 0.38}] below [expr {$bottom - 0.5}] \
        width [expr {$nf * $pitch + 0.3}]]
}

# place a device with its origin at (x, y); sx = -1 mirrors it left to
# right, sy = -1 turns it upside down
proc place {name type w l nf x y sx sy} {
    set cell [generate $type $w $l $nf]
    set orient [dict get {1,1 {} -1,1 h 1,-1 v -1,-1 180} "$sx,$sy"]
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
    set device [dict merge [outline $w $l $nf] [dict create x $x y $y sx $sx sy $sy nf $nf]]
    set ::device($name) $device
    return $device
}

proc column {name k} {
    set d $::device($name)
    return [expr {[dict get $d x] + [dict get $d sx] * ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

proc level {name local} {
    set d $::device($name)
    return [expr {[dict get $d y] + [dict get $d sy] * $local}]
}

proc edge {name which} {
    return [level $name [dict get $::device($name) $which]]
}

proc span {name first last margin} {
    set a [column $name $first]
    set b [column $name $last]
    return [list [expr {min($a, $b) - $margin}] [expr {max($a, $b) + $margin}]]
}

# y of the three straps
proc gate_y {name} {
    return [level $name [expr {[dict get $::device($name) gate] + 0.15}]]
}
proc even_y {name} {
    set d $::device($name)
    return [level $name [expr {([dict get $d top] + [dict get $d bottom]) / 2.0}]]
}
proc odd_y {name} {
    return [level $name [expr {[dict get $::device($name) bottom] - 0.35}]]
}

proc gate_strap {name} {
    set d $::device($name)
    lassign [span $name 0 [dict get $d nf] 0.15] x1 x2
    rect metal1 $x1 [level $name [expr {[dict get $d gate] - 0.08}]] \
        $x2 [level $name [dict get $d above]]
}

# A metal2 bar across the even columns at mid-height, stretched to a wire
# landing at x = reach. The generator already runs metal2 down each even
# column, and a bar keeps the overlap with the odd columns small.
proc even_strap {name {reach ""}} {
    set d $::device($name)
    set nf [dict get $d nf]
    lassign [span $name 0 [expr {$nf - $nf % 2}] 0.1] x1 x2
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach - 0.15)}]
        set x2 [expr {max($x2, $reach + 0.15)}]
    }
    set y [even_y $name]
    rect metal2 $x1 [expr {$y - $::wire / 2.0}] $x2 [expr {$y + $::wire / 2.0}]
}

proc odd_span {name} {
    set nf [dict get $::device($name) nf]
    return [span $name 1 [expr {$nf - 1 + $nf % 2}] 0.13]
}

proc odd_bar {name} {
    set d $::device($name)
    set contact [level $name [expr {[dict get $d bottom] + 0.07}]]
    for {set k 1} {$k <= [dict get $d nf]} {incr k 2} {
        set x [column $name $k]
        rect metal1 [expr {$x - 0.13}] $contact [expr {$x + 0.13}] [odd_y $name]
    }
    lassign [odd_span $name] x1 x2
    rect metal1 $x1 [level $name [expr {[dict get $d bottom] - 0.2}]] \
        $x2 [level $name [dict get $d below]]
}

# the even (first 0) or odd (first 1) column nearest to x
proc nearest {name first x} {
    set best {}
    for {set k $first} {$k <= [dict get $::device($name) nf]} {incr k 2} {
        set candidate [column $name $k]
        if {$best eq "" || abs($candidate - $x) < abs($best - $x)} {
            set best $candidate
        }
    }
    return $best
}

proc size_of {pair} {
    set entry [dict get $::mos $pair]
    set nf [dict get $entry nf]
    return [list [finger_width [dict get $entry w] $nf] [dict get $entry l] $nf]
}

load lift_ota

lassign [size_of M0] w0 l0 nf0
lassign [size_of M1a/M2b] wi li nfi
lassign [size_of M3B/M4B] wb lb nfb
lassign [size_of M3A/M4A] wa la nfa
lassign [size_of M5/M6] w5 l5 nf5
lassign [size_of M9/M10] w9 l9 nf9
lassign [size_of M7/M8] w7 l7 nf7

if {$nfi % 2} {
    error "the input devices need an even number of units"
}
set segments [dict get $resistor segments]
if {$segments % 4 != 2} {
    error "R1 and R2 need an even number of segments whose half is odd"
}
set segment_length [expr {double([dict get $resistor l]) / $segments}]

# column plan of the left half; the right half is its mirror image
set half_gap 0.5
set pair_gap 1.0

foreach {key w l nf} [list b $wb $lb $nfb a $wa $la $nfa 5 $w5 $l5 $nf5 \
        9 $w9 $l9 $nf9 7 $w7 $l7 $nf7 i $wi $li 1] {
    set width($key) [dict get [outline $w $l $nf] width]
    set pitch($key) [dict get [outline $w $l $nf] pitch]
}

# Each follower sits beside the output device that its drain drives, M3B
# and M3A on the left and M4B and M4A on the right, so DA and DB stay on
# their own side. Each output branch is stacked in one column, so FB, OUT
# and SD drop straight down on the left and FA, NA and SC on the right. The
# cascode sits under the outer drain of the output device, the first drain
# of the mirror cascode under its drain, and the drain of the mirror under
# the source of its cascode.
set x_b [expr {-$half_gap - $width(b) / 2.0}]
set x_a [expr {-$half_gap - $width(b) - $pair_gap - $width(a) / 2.0}]
set x_5 [expr {$x_a - $nfa / 2.0 * $pitch(a)}]
set k_na [expr {$nf5 / 2}]
if {$k_na % 2 == 0} {
    set k_na [expr {max(1, $k_na - 1)}]
}
set x_9 [expr {$x_5 + ($k_na - $nf5 / 2.0) * $pitch(5) + $nf9 / 2.0 * $pitch(9)}]
set x_7 [expr {$x_9 + (1 - $nf9 / 2.0) * $pitch(9) + $nf7 / 2.0 * $pitch(7)}]

# input row: the four devices in mirrored order between two dummies, with
# M1a and M2a innermost to keep DA and DB short
set order {}
for {set i 0} {$i < $nfi} {incr i} {
    if {$i % 2} {
        lappend order M1a M2a M1b M2b
    } else {
        lappend order M2b M1b M2a M1a
    }
}
set order [concat dummy $order dummy]
set unit_pitch [expr {$width(i) + 0.4}]
set units [llength $order]

# resistor row: R1 and R2 segments as ABBA between two dummies
set bars [expr {2 * $segments + 2}]
set bar_kind {}
for {set j 0} {$j < 2 * $segments} {incr j} {
    lappend bar_kind [expr {$j % 4 == 0 || $j % 4 == 3 ? "A" : "B"}]
}
set bar_kind [concat dummy $bar_kind dummy]

set p_half [expr {max(-$x_5 + $width(5) / 2.0, -$x_a + $width(a) / 2.0)}]
set n_half [expr {max(-$x_9 + $width(9) / 2.0, -$x_7 + $width(7) / 2.0)}]
set vss_x [expr {max($units * $unit_pitch, ($bars + 1) * $resistor_pitch) / 2.0 + 0.6}]
set inner [expr {max($n_half + 0.5, $vss_x + 0.6, $p_half + 1.5)}]
set ring_x [expr {$inner + 0.8}]

# rows from the bottom up
set y 0.0
set ring_bottom $y
set y [expr {$y + $strip + 0.6}]

# mirror
set d [outline $w7 $l7 $nf7]
set y_7 [expr {$y - [dict get $d below]}]
place M8 nmos $w7 $l7 $nf7 $x_7 $y_7 1 1
place M7 nmos $w7 $l7 $nf7 [expr {-$x_7}] $y_7 -1 1
set y [expr {$y_7 + [dict get $d above] + 0.8}]

# mirror cascodes
set d [outline $w9 $l9 $nf9]
set y_9 [expr {$y - [dict get $d below]}]
place M10 nmos $w9 $l9 $nf9 $x_9 $y_9 1 1
place M9 nmos $w9 $l9 $nf9 [expr {-$x_9}] $y_9 -1 1
set y [expr {$y_9 + [dict get $d above] + 0.6}]

set vss_rail $y
set y [expr {$y + $strip + 0.4}]

# tail
set d [outline $w0 $l0 $nf0]
set y_0 [expr {$y - [dict get $d below]}]
place M0 nmos $w0 $l0 $nf0 0 $y_0 1 1
set y [expr {$y_0 + [dict get $d above] + 0.9}]

# resistor bars with their wiring levels below and above. The array sits
# half a pitch right of the centre line, which puts the DA and DB ends at
# equal distances from it.
foreach level {4 3 2 1} {
    set below($level) $y
    set y [expr {$y + $track}]
}
set head 0.385
set y_r [expr {$y - $track + 0.35 + $head + $segment_length / 2.0}]
set above(1) [expr {$y_r + $segment_length / 2.0 + $head + 0.35}]
foreach level {2 3 4} {
    set above($level) [expr {$above([expr {$level - 1}]) + $track}]
}
set bar_cell [magic::gencell_makecell sg13g2::rppd w [dict get $resistor w] \
    l $segment_length bar 0 guard 0 vias 0 doports 0]
for {set i 0} {$i < $bars} {incr i} {
    set x [expr {($i - ($bars - 1) / 2.0 + 0.5) * $resistor_pitch}]
    lappend bar_x $x
    box values 0 0 0 0
    getcell $bar_cell child 0 0 parent ${x}um ${y_r}um
    identify R$i
}

# Drain buses over the resistors, then the input row. The buses are spread
# and ordered so that DA and DB, and FA and FB, see like neighbours.
set y $above(4)
foreach net {DA FB FA DB} {
    set y [expr {$y + $bus_pitch}]
    set bus($net) $y
}
set d [outline $wi $li 1]
set y_i [expr {$y + 0.6 - [dict get $d bottom]}]
for {set u 0} {$u < $units} {incr u} {
    set x [expr {($u - ($units - 1) / 2.0) * $unit_pitch}]
    set name [lindex $order $u]
    if {$name eq "dummy"} {
        set name D[expr {$u ? 2 : 1}]
    } else {
        set name ${name}_$u
    }
    lappend input_units $name
    place $name nmos $wi $li 1 $x $y_i [expr {$x < 0 ? 1 : -1}] 1
}
set y [expr {$y_i + [dict get $d above] + 0.5 + $wire / 2.0}]
set bus(INP) $y
set bus(INN) [expr {$y + $track}]
set y [expr {$bus(INN) + 0.9}]

# folded cascodes
set d [outline $w5 $l5 $nf5]
set gate_2 [expr {$y + [dict get $d gate] - [dict get $d below]}]
set y_p [expr {$gate_2 - [dict get $d gate]}]
place M6 pmos $w5 $l5 $nf5 $x_5 $y_p 1 1
place M5 pmos $w5 $l5 $nf5 [expr {-$x_5}] $y_p -1 1
set p_diffusion [expr {$y_p + [dict get $d bottom]}]
set y [expr {$gate_2 + 0.38 + 1.0}]

# followers and outputs, upside down so that their sources face VDD
set gate_1 [expr {$y + 0.38}]
set p_top $gate_1
foreach {name mirror w l nf x} [list M3A M4A $wa $la $nfa $x_a M3B M4B $wb $lb $nfb $x_b] {
    set d [outline $w $l $nf]
    set y_p [expr {$gate_1 + [dict get $d gate]}]
    place $name pmos $w $l $nf $x $y_p 1 -1
    place $mirror pmos $w $l $nf [expr {-$x}] $y_p -1 -1
    set p_top [expr {max($p_top, $y_p - [dict get $d below])}]
}
set vdd_rail [expr {$p_top + 0.4}]
set y [expr {$vdd_rail + $strip}]
set well_top [expr {$y + 0.4}]
set ring_top [expr {$well_top + 1.0}]

# wells and ties
rect nwell [expr {-$p_half - 0.6}] [expr {$p_diffusion - 0.8}] [expr {$p_half + 0.6}] $well_top
tap n [expr {-$p_half - 0.3}] $vdd_rail [expr {$p_half + 0.3}] [expr {$vdd_rail + $strip}]
tap p [expr {-$ring_x - $strip}] $ring_bottom [expr {$ring_x + $strip}] [expr {$ring_bottom + $strip}]
tap p [expr {-$ring_x - $strip}] $ring_top [expr {$ring_x + $strip}] [expr {$ring_top + $strip}]
tap p [expr {-$ring_x - $strip}] $ring_bottom [expr {-$ring_x}] [expr {$ring_top + $strip}]
tap p $ring_x $ring_bottom [expr {$ring_x + $strip}] [expr {$ring_top + $strip}]
tap p [expr {-$ring_x}] $vss_rail $ring_x [expr {$vss_rail + $strip}]

# device straps
foreach name {M0 M3A M3B M4A M4B M5 M6 M7 M8 M9 M10} {
    gate_strap $name
}
foreach name {M0 M3A M3B M4A M4B M5 M6 M9 M10} {
    even_strap $name
}
foreach name {M0 M3A M3B M4A M4B M5 M6 M7 M8 M9 M10} {
    odd_bar $name
}

# supplies: sources of the followers and outputs up to VDD, mirror and
# tail sources down to VSS
foreach name {M3A M3B M4A M4B} {
    lassign [odd_span $name] x1 x2
    rect metal1 $x1 [edge $name below] $x2 [expr {$vdd_rail + 0.1}]
}
foreach name {M7 M8} {
    lassign [odd_span $name] x1 x2
    rect metal1 $x1 [edge $name below] $x2 [expr {$ring_bottom + 0.1}]
}
lassign [odd_span M0] x1 x2
rect metal1 $x1 [edge M0 below] $x2 [expr {$vss_rail + $strip - 0.1}]

# gate lines
foreach {left right} {M8 M7 M10 M9 M3B M4B} {
    set xl [lindex [span $left 0 [dict get $device($left) nf] 0] 1]
    set xr [lindex [span $right 0 [dict get $device($right) nf] 0] 0]
    rect metal1 $xl [expr {[gate_y $left] - 0.15}] $xr [expr {[gate_y $left] + 0.15}]
}
rect metal1 [lindex [span M6 0 $nf5 0.15] 0] [expr {$gate_2 - 0.08}] \
    [lindex [span M5 0 $nf5 0.15] 1] [expr {$gate_2 + 0.38}]

# metal3 tracks, given for the left side
set x_da [column M3B 0]
set x_na [column M6 $k_na]
set x_fa [nearest M3A 0 [expr {-2 * $unit_pitch}]]

# Output drains down to the cascode sources. The drop turns onto the
# nearest source column between the rows, since a wire landing beside a
# column leaves a metal2 notch.
foreach {upper lower} {M4A M5 M3A M6} {
    set x [nearest $upper 0 [dict get $device($lower) x]]
    set x_low [nearest $lower 0 $x]
    set y_turn [expr {$gate_2 + 0.88}]
    path metal2 $x [even_y $upper] $x $y_turn $x_low $y_turn $x_low [even_y $lower]
}

foreach side {1 -1} {
    set da [expr {$side * $x_da}]
    set na [expr {$side * $x_na}]
    set fa [expr {$side * $x_fa}]
    set drain [expr {$side > 0 ? "DA" : "DB"}]
    set fold [expr {$side > 0 ? "FB" : "FA"}]
    set follower [expr {$side > 0 ? "M3B" : "M4B"}]
    set driven [expr {$side > 0 ? "M3A" : "M4A"}]
    set folded [expr {$side > 0 ? "M6" : "M5"}]
    set mirror [expr {$side > 0 ? "M10" : "M9"}]

    # follower drain: resistor end, input bus, follower drain
    path metal3 $da $above(4) $da [even_y $follower]
    via $da $above(4) 2 3
    via $da $bus($drain) 2 3
    via $da [even_y $follower] 2 3

    # the same net on to the gate of the output device beside it
    set x [column $driven $nfa]
    via $x [gate_y $driven] 1 3
    path metal3 $x [gate_y $driven] $da [gate_y $driven]

    # folding node: input bus to the drain of the output device, clear of
    # the cascode drain track
    path metal3 $fa $bus($fold) $fa [even_y $driven]
    via $fa $bus($fold) 2 3
    via $fa [even_y $driven] 2 3

    # folded cascode drain to the mirror
    path metal3 $na [odd_y $folded] $na [even_y $mirror]
    via $na [odd_y $folded] 1 3
    via $na [even_y $mirror] 2 3
}

# NA down to the mirror gates, whose line runs as far on the OUT side
path metal3 [expr {-$x_na}] [even_y M9] [expr {-$x_na}] [gate_y M7]
via [expr {-$x_na}] [gate_y M7] 1 3
rect metal1 [expr {$x_na - 0.15}] [expr {[gate_y M7] - 0.15}] \
    [expr {-$x_na + 0.15}] [expr {[gate_y M7] + 0.15}]

# sources of the mirror cascodes to the mirror drains
foreach {upper lower} {M9 M7 M10 M8} {
    set best [nearest $upper 1 [dict get $device($lower) x]]
    via $best [odd_y $upper] 1 2
    path metal2 $best [odd_y $upper] $best [even_y $lower]
    even_strap $lower $best
}

# input row
set first [lindex $input_units 1]
set last [lindex $input_units end-1]
set y_mid [even_y $first]
rect metal2 [expr {min([column $first 0], [column $last 0]) - 0.1}] [expr {$y_mid - 0.15}] \
    [expr {max([column $first 0], [column $last 0]) + 0.1}] [expr {$y_mid + 0.15}]

# The tail rises on metal5 along the centre line, over CM, and lands on the
# source strap on both sides of it.
set y_tail [expr {$y_mid - 0.6}]
via 0 [even_y M0] 2 5
path metal5 0 [even_y M0] 0 $y_tail
foreach x [list [expr {-$unit_pitch / 2.0}] [expr {$unit_pitch / 2.0}]] {
    path metal5 0 $y_tail $x $y_tail $x $y_mid
    via $x $y_mid 2 5
}

set reach(INP) {}
set reach(INN) {}
lappend reach(DA) $x_da
lappend reach(DB) [expr {-$x_da}]
lappend reach(FB) $x_fa
lappend reach(FA) [expr {-$x_fa}]
foreach name $input_units {
    set d $device($name)
    set x [dict get $d x]
    set contact [level $name [expr {[dict get $d bottom] + 0.07}]]
    if {[string match D? $name]} {
        lassign [span $name 0 1 0.15] x1 x2
        rect metal1 $x1 $contact $x2 [edge $name above]
        path metal1 $x [gate_y $name] [expr {$x < 0 ? -$vss_x : $vss_x}] [gate_y $name]
        continue
    }
    set kind [lindex [split $name _] 0]
    set drain [dict get {M1a DA M2a DB M1b FA M2b FB} $kind]
    set gate [dict get {M1a INP M2a INN M1b INP M2b INN} $kind]
    set xd [column $name 1]
    rect metal1 [expr {$xd - 0.13}] $contact [expr {$xd + 0.13}] $bus($drain)
    via $xd $bus($drain) 1 2
    lappend reach($drain) $xd
    path metal1 $x [gate_y $name] $x $bus($gate)
    via $x $bus($gate) 1 2
    lappend reach($gate) $x
}

# The buses of each pair reach as far on both sides, each to the mirror
# image of the other's ends, so that the two halves are loaded alike.
foreach {left right} {DA DB FB FA} {
    set xs [concat $reach($left) [lmap x $reach($right) {expr {-$x}}]]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    path metal2 $x1 $bus($left) $x2 $bus($left)
    path metal2 [expr {-$x2}] $bus($right) [expr {-$x1}] $bus($right)
}
foreach net {INP INN} {
    set xs [lsort -real $reach($net)]
    path metal2 [lindex $xs 0] $bus($net) [lindex $xs end] $bus($net)
}

# Resistor heads. Each resistor starts at its innermost segment on its own
# side (R1 on the left, R2 on the right), runs outwards, crosses under the
# array to the far end and comes back inwards, so that DA, DB and both CM
# ends lie at the centre on top. R1 (A) is joined on the odd levels, R2 (B)
# on the even ones, and the long crossings below take levels 3 and 4.
proc head_y {end} {
    return [expr {$::y_r + $end * ($::segment_length / 2.0 + 0.24)}]
}
proc bar_wire {i end to} {
    set x [lindex $::bar_x $i]
    set level [expr {$end > 0 ? $::above($to) : $::below($to)}]
    path metal1 $x [head_y $end] $x $level
    via $x $level 1 2
}
foreach kind {A B} side {-1 1} level {1 2} {
    set own {}
    set other {}
    for {set i 0} {$i < $bars} {incr i} {
        if {[lindex $bar_kind $i] ne $kind} continue
        if {[lindex $bar_x $i] * $side > 0} {
            lappend own $i
        } else {
            lappend other $i
        }
    }
    if {$side < 0} {
        set chain [concat [lreverse $own] $other]
    } else {
        set chain [concat $own [lreverse $other]]
    }
    set terminal($kind) [list [lindex $chain 0] [lindex $chain end]]
    for {set m 0} {$m < [llength $chain] - 1} {incr m} {
        set end [expr {$m % 2 ? 1 : -1}]
        set to [expr {$m == [llength $own] - 1 ? $level + 2 : $level}]
        set i [lindex $chain $m]
        set j [lindex $chain [expr {$m + 1}]]
        bar_wire $i $end $to
        bar_wire $j $end $to
        set y [expr {$end > 0 ? $above($to) : $below($to)}]
        path metal2 [lindex $bar_x $i] $y [lindex $bar_x $j] $y
    }
}

# R1 from DA to CM, R2 from DB to CM
lassign $terminal(A) da_bar cm_bar_a
lassign $terminal(B) db_bar cm_bar_b
foreach i [list $da_bar $db_bar] x [list $x_da [expr {-$x_da}]] {
    bar_wire $i 1 4
    path metal2 [lindex $bar_x $i] $above(4) $x $above(4)
}
bar_wire $cm_bar_a 1 3
bar_wire $cm_bar_b 1 3
path metal2 [lindex $bar_x $cm_bar_b] $above(3) [lindex $bar_x $cm_bar_a] $above(3)
via 0 $above(3) 2 3
path metal3 0 $above(3) 0 [gate_y M3B]
via 0 [gate_y M3B] 1 3

# dummy bars and the VSS lines that also take the input dummies
foreach i [list 0 [expr {$bars - 1}]] {
    set x [lindex $bar_x $i]
    set outside [expr {$x < 0 ? -$vss_x : $vss_x}]
    foreach end {1 -1} {
        path metal1 $x [head_y $end] $outside [head_y $end]
    }
    path metal1 $outside [gate_y D1] $outside [expr {$vss_rail + 0.25}]
}

# ports
label_port VDD metal1 [column M3B 1] [expr {([edge M3B below] + $vdd_rail) / 2.0}]
label_port VSS metal1 [column M7 1] [expr {([edge M7 below] + $ring_bottom + $strip) / 2.0}]
label_port INP metal2 0 $bus(INP)
label_port INN metal2 0 $bus(INN)
label_port OUT metal3 $x_na [expr {([even_y M10] + [odd_y M6]) / 2.0}]
label_port VBN metal1 0 [gate_y M0]
label_port VCN metal1 0 [gate_y M9]
label_port VCP metal1 0 [expr {$gate_2 + 0.15}]

select top cell
puts "lift_ota: [box width] x [box height] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt

# Magic layout of ota_gyrator (26 fingers) or ota_resistor (7 fingers), chosen by OTA_CELL

set fingers [dict create ota_gyrator 26 ota_resistor 7]
set cell $env(OTA_CELL)
set nf [dict get $fingers $cell]

# Sizes in um: w and l of one finger (xschem/ota_gyrator.sch, w/ng), and the rppd bar and the
# Cx plate of the 25-finger cell, whose rppd width and Cx length scale with the finger count
set size {
    input   {0.35 2.85}
    triode  {1.3 1.42}
    tail    {26.88 2.0}
    casn    {8.0 1.4}
    mirror  {2.05 0.6}
    casp    {8.0 0.4}
    rp      {3.0 12.0}
    cx      {12.5 12.5}
}

# Half-rows of each row, bottom to top; groups named together share their rows side by side
set folds [dict create \
    ota_gyrator  {tail 2 input 4 casn 1 mirror 1 casp 1} \
    ota_resistor {tail 1 input 2 casn 1 {mirror casp} 1}]

lassign [dict get $size rp] rp_width rp_length
set rp_width [format %.2f [expr {$rp_width * $nf / 25.0}]]
lassign [dict get $size cx] cx_width cx_length
set cx_length [format %.2f [expr {$cx_length * $nf / 25.0}]]

# wiring grid
set gap 0.5
set track_pitch 0.7
set track_width 0.3
set pad 0.38
set spine_width 0.6
set spine_pitch 1.5
set rail_width 2.0

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Cuts of 0.2 um with square pads on both metals
proc via {x y levels} {
    global pad
    set metals {m1 m2 m3 m4 m5}
    set h [expr {$pad / 2.0}]
    foreach level $levels {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        foreach metal [lrange $metals [expr {$level - 1}] $level] {
            rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

# One generated cell for each set of parameters
set made [dict create]
proc device {kind args} {
    global made
    set key [list $kind {*}$args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return [dict get $made $key]
}

# Terminals: net, x, y of the pad, and the channel (down or up) that its strap runs to
set terminals {}
proc terminal {row side net x y} {
    global terminals
    lappend terminals [list $row $side $net $x $y]
}

# A row of single-finger MOS units {kind size left gate right}; the gate origin is on y.
# A flipped row has its gate contacts below and its source and drain channel above.
proc mos_row {row x y units flip} {
    global gap
    if {$flip} {
        set s 1
        set sd_side up
        set gate_side down
        set contacts {topc 0 botc 1}
    } else {
        set s -1
        set sd_side down
        set gate_side up
        set contacts {topc 1 botc 0}
    }
    set bottom $y
    set top $y
    set last 0
    foreach unit $units {
        lassign $unit kind finger left gate right
        lassign $finger w l
        if {$last > 0} {
            set x [expr {$x + ($last + $l) / 2.0 + 0.68 + $gap}]
        }
        set last $l
        set name [device $kind w $w l $l nf 1 m 1 guard 0 {*}$contacts]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $name child 0 0 parent [snap $x]um [snap $y]um
        set sd [expr {$l / 2.0 + 0.19}]
        set centre [expr {$y + $s * 0.095}]
        terminal $row $sd_side $left [expr {$x - $sd}] $centre
        terminal $row $sd_side $right [expr {$x + $sd}] $centre

        # The generator's source and drain Metal1 is under the 0.09 um2 minimum (M1.d) on narrow
        # fingers, so lengthen it away from the gate contact.
        if {$w < 0.5} {
            foreach xp [list [expr {$x - $sd}] [expr {$x + $sd}]] {
                rect m1 [expr {$xp - 0.15}] [expr {$centre + $s * 0.4}] [expr {$xp + 0.15}] [expr {$centre - $s * 0.1}]
            }
        }
        set gy [expr {$centre - $s * ($w / 2.0 + 0.22)}]
        terminal $row $gate_side $gate $x $gy
        set bottom [expr {min($bottom, $centre - $w / 2.0 - 0.18, $gy - 0.145)}]
        set top [expr {max($top, $centre + $w / 2.0 + 0.18, $gy + 0.145)}]
    }
    return [list $bottom $top [expr {$x + $last / 2.0 + 0.34}]]
}

# Track and spine order, outermost track of a channel and innermost spine first. d1 follows vdd,
# so its capacitance to anything else couples the supply into the output: it keeps the outer
# edge of its channels and the spine next to the rows, and out keeps the far side.
set order {d1 vdd vss vtail vcasn vcasp sp1 cp1 dm1 s1 inp mid inn s2 dm2 sp1o cp1o out}

proc by_order {nets} {
    global order
    return [lsort -command {apply {{a b} {
        global order
        expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}
    }}} $nets]
}

# Tracks of a channel, one for each net that does not go straight to the row's tie
proc channel_nets {row side} {
    global terminals rails
    set nets {}
    foreach t $terminals {
        lassign $t r s net
        if {$r eq $row && $s eq $side && $net ne [dict get $rails $row net] && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    return [by_order $nets]
}

# Units of the rows: groups of interdigitated fingers, mirrored every other group so that
# neighbouring pads carry the same net, folded into half-rows with a dummy at either end
proc pattern {nf even odd} {
    set groups {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend groups [expr {$k % 2 == 0 ? $even : $odd}]
    }
    return $groups
}

proc dummy {unit net} {
    return [list [lindex $unit 0] [lindex $unit 1] $net $net $net]
}

proc fold {groups parts rail} {
    set count [llength $groups]
    set rows {}
    set start 0
    for {set i 0} {$i < $parts} {incr i} {
        set end [expr {($count * ($i + 1) + $parts / 2) / $parts}]
        set units [concat {*}[lrange $groups $start [expr {$end - 1}]]]
        lappend rows [list [dummy [lindex $units 0] $rail] {*}$units [dummy [lindex $units end] $rail]]
        set start $end
    }
    return $rows
}

set n sg13_hv_nmos
set p sg13_hv_pmos
foreach name {input triode tail casn mirror casp} {
    set $name [dict get $size $name]
}

set groups [dict create]
dict set groups tail [pattern $nf \
    [list [list $n $tail s1 vtail vss] [list $n $tail vss vtail s2]] \
    [list [list $n $tail s2 vtail vss] [list $n $tail vss vtail s1]]]
dict set groups input [pattern $nf \
    [list [list $n $input dm1 inp s1] [list $n $triode s1 inp mid] \
          [list $n $triode mid inn s2] [list $n $input s2 inn dm2]] \
    [list [list $n $input dm2 inn s2] [list $n $triode s2 inn mid] \
          [list $n $triode mid inp s1] [list $n $input s1 inp dm1]]]
dict set groups casn [pattern $nf \
    [list [list $n $casn d1 vcasn dm1] [list $n $casn dm2 vcasn out]] \
    [list [list $n $casn out vcasn dm2] [list $n $casn dm1 vcasn d1]]]
dict set groups mirror [pattern $nf \
    [list [list $p $mirror cp1 d1 sp1] [list $p $mirror sp1o d1 cp1o]] \
    [list [list $p $mirror cp1o d1 sp1o] [list $p $mirror sp1 d1 cp1]]]
dict set groups casp [pattern $nf \
    [list [list $p $casp d1 vcasp cp1] [list $p $casp cp1o vcasp out]] \
    [list [list $p $casp out vcasp cp1o] [list $p $casp cp1 vcasp d1]]]

# Rows from the bottom. The second tail half-row is flipped so that the two vtail channels meet
# and s1 and s2 face the input rows; the NMOS cascodes are flipped so that their d1 and out
# tracks lie just below the N-well, next to the PMOS cascodes' d1 and out tracks.
set flipped {tail2 casn1}
set rows {}
dict for {names parts} [dict get $folds $cell] {
    set kind [expr {[lindex $names 0] in {mirror casp} ? "pmos" : "nmos"}]
    set rail [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    set pieces [lmap name $names {fold [dict get $groups $name] $parts $rail}]
    for {set i 0} {$i < $parts} {incr i} {
        set units [concat {*}[lmap piece $pieces {lindex $piece $i}]]
        set name [join $names _][expr {$i + 1}]
        lappend rows [list $name $kind [expr {$name in $flipped}] $units]
    }
}

cellname create $cell
load $cell
units microns
box values 0 0 0 0

# Rows with substrate ties between them and an N-well ring round the pmos rows. Every row notes
# the tie or tap on either side, which takes its rail terminals (vss, or vdd in the well)
# without a track.
set x0 4.0
set cursor 0.0
set ties {}
set taps {}
set extent {}
set rails {}
set right 0.0
set previous ""
set waiting ""
set last_boundary 0.0

proc boundary {kind y} {
    global ties taps rails waiting last_boundary
    lappend $kind $y
    if {$waiting ne ""} {
        dict set rails $waiting above $y
        set waiting ""
    }
    set last_boundary $y
}

foreach row $rows {
    lassign $row name kind flip units
    if {$kind eq "pmos" && $previous ne "pmos"} {
        boundary ties [expr {$cursor + 0.5}]
        set well_tie [expr {$cursor + 0.5}]
        set cursor [expr {$cursor + 4.0}]
        set well_bottom $cursor
        boundary taps [expr {$cursor + 1.12}]
        set cursor [expr {$cursor + 1.62}]
    } elseif {$kind ne "pmos"} {
        if {$previous eq "pmos"} {
            set cursor [expr {$cursor + 3.0}]
        }
        boundary ties [expr {$cursor + 0.5}]
        set cursor [expr {$cursor + 1.0}]
    }
    set previous $kind
    set rail [expr {$kind eq "pmos" ? "vdd" : "vss"}]
    dict set rails $name net $rail
    dict set rails $name below $last_boundary

    set sd [lsort -unique [concat [lmap u $units {lindex $u 2}] [lmap u $units {lindex $u 4}]]]
    set gates [lsort -unique [lmap u $units {lindex $u 3}]]
    if {$flip} {
        set lower $gates
        set upper $sd
    } else {
        set lower $sd
        set upper $gates
    }
    set down [llength [lsearch -all -inline -not -exact $lower $rail]]
    set up [llength [lsearch -all -inline -not -exact $upper $rail]]

    # the lowest track sits one pitch above the cursor
    set wmax [tcl::mathfunc::max {*}[lmap u $units {lindex $u 1 0}]]
    set y [expr {$cursor + 0.8 + $down * $track_pitch + $wmax / 2.0 + 0.275}]
    lassign [mos_row $name $x0 $y $units $flip] bottom top end
    set right [expr {max($right, $end)}]
    dict set extent $name [list [expr {$bottom - 0.8 - ($down - 1) * $track_pitch}] $bottom $top [expr {$top + 0.8}]]
    set cursor [expr {$top + 0.8 + ($up - 1) * $track_pitch + 0.8}]
    set waiting $name

    if {$kind eq "pmos"} {
        boundary taps [expr {$cursor + 0.5}]
        set cursor [expr {$cursor + 1.0}]
    }
}
if {$previous ne "pmos"} {
    boundary ties [expr {$cursor + 0.5}]
}
set well_top [expr {[lindex $taps end] + 1.12}]
set top_tap [lindex $taps end]

# Tracks: y of each channel's nets; an up channel's first net is its outermost, the top one
set tracks {}
foreach row $rows {
    set name [lindex $row 0]
    lassign [dict get $extent $name] low bottom top high
    set i 0
    foreach net [channel_nets $name down] {
        dict set tracks $name down $net [expr {$low + $i * $track_pitch}]
        incr i
    }
    set i 0
    foreach net [lreverse [channel_nets $name up]] {
        dict set tracks $name up $net [expr {$high + $i * $track_pitch}]
        incr i
    }
}

# Passives in a column beside the N-well, right of the spines: the rppd bars hang from a vdd
# line on the top tap and their sp1 and sp1o heads drop to two tracks. Cx sits below them, or
# beside them where the N-well is too short. The column's tracks run out to the spines at heights
# that the rows' tracks leave free.
set cx_plate [expr {$cx_width + 1.2}]
set cx_height [expr {$cx_length + 1.2}]
set head [expr {$rp_length / 2.0 + 0.24}]
set rp_y [expr {$top_tap - 1.0 - $head}]

proc clear {y used} {
    foreach u $used {
        if {abs($y - $u) < 0.7} {
            return [clear [expr {$u - 0.7}] $used]
        }
    }
    return $y
}

# heights taken in the spine region
set used [list $well_tie $top_tap]
dict for {name sides} $tracks {
    dict for {side nets} $sides {
        lappend used {*}[dict values $nets]
    }
}
dict set rails resistors net vss
dict set tracks resistors up vdd $top_tap
set y [expr {$rp_y - $head - 0.2}]
foreach net {sp1 sp1o} {
    set y [clear [expr {$y - $track_pitch}] $used]
    dict set tracks resistors down $net $y
}
set cx_y [expr {$y - 0.8 - $cx_height / 2.0}]
set cx_beside [expr {$cx_y - $cx_height / 2.0 < $well_tie + 1.0}]
if {$cx_beside} {
    set cx_y [expr {$well_tie + 1.0 + $cx_height / 2.0}]
}
if {$cx_y + $cx_height / 2.0 > $top_tap} {
    error "Cx of $cx_width by $cx_length um is taller than the N-well beside it"
}

# Spines: vss and vdd rails on the left, other nets that leave their channel on the right.
# Spines whose heights do not overlap share a column, filled in track order.
set ports {inp inn out vtail vcasn vcasp vdd vss}
set count [dict create]
set spans [dict create]
proc extend {net y} {
    global spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}
dict for {name sides} $tracks {
    dict for {side nets} $sides {
        dict for {net y} $nets {
            dict incr count $net
            extend $net $y
        }
    }
}
dict incr count cp1o
extend cp1o $cx_y

set spines [dict create]
set vss_x [expr {$x0 - 9.0}]
set vdd_x [expr {$x0 - 6.0}]
dict set spines vss $vss_x
dict set spines vdd $vdd_x
set columns {}
foreach net [by_order [dict keys $count]] {
    if {$net in {vss vdd}} continue
    if {[dict get $count $net] < 2 && $net ni $ports} continue
    lassign [dict get $spans $net] low high
    set column 0
    foreach taken $columns {
        set free 1
        foreach span $taken {
            lassign $span other_low other_high
            if {$low < $other_high + 1.6 && $high > $other_low - 1.6} {
                set free 0
                break
            }
        }
        if {$free} break
        incr column
    }
    if {$column == [llength $columns]} {
        lappend columns {}
    }
    lset columns $column end+1 [list $low $high]
    dict set spines $net [expr {$right + 3.0 + $column * $spine_pitch}]
}

# Resistors and Cx
set column_left [expr {[tcl::mathfunc::max {*}[dict values $spines]] + 2.5}]
set x [expr {$column_left + $rp_width / 2.0}]
foreach net {sp1 sp1o} {
    getcell [device rppd w $rp_width l $rp_length m 1 nx 1 bar 0 guard 0] child 0 0 parent [snap $x]um [snap $rp_y]um
    terminal resistors up vdd $x [expr {$rp_y + $head}]
    terminal resistors down $net $x [expr {$rp_y - $head}]
    set rp_right [expr {$x + $rp_width / 2.0}]
    set x [expr {$x + $rp_width + 1.36}]
}
set cx_x [expr {$column_left + $cx_plate / 2.0}]
if {$cx_beside} {
    set cx_x [expr {$rp_right + 1.5 + $cx_plate / 2.0}]
}
getcell [device cap_cmim w $cx_width l $cx_length doports 0] child 0 0 parent [snap $cx_x]um [snap $cx_y]um

# Straps from each pad on Metal2: to its track with a Via2, or onto the row's tie
set landings [dict create]
foreach t $terminals {
    lassign $t name side net x y
    if {$net eq [dict get $rails $name net]} {
        set ty [dict get $rails $name [expr {$side eq "down" ? "below" : "above"}]]
        dict lappend landings $ty $x
    } else {
        set ty [dict get $tracks $name $side $net]
        via $x $ty 2
    }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
}

# Straps from the rows on both sides of a tie may land too close for a Via1 each: a Metal2
# bar joins each run of close landings, with a Via1 every 0.6 um along it.
dict for {ty xs} $landings {
    set xs [lsort -real -unique $xs]
    set runs [list [list [lindex $xs 0]]]
    foreach x [lrange $xs 1 end] {
        if {$x - [lindex $runs end end] < 0.8} {
            lset runs end end+1 $x
        } else {
            lappend runs [list $x]
        }
    }
    foreach run $runs {
        set h [expr {$pad / 2.0}]
        rect m2 [expr {[lindex $run 0] - $h}] [expr {$ty - $h}] [expr {[lindex $run end] + $h}] [expr {$ty + $h}]
        set placed ""
        foreach x $run {
            if {$placed eq "" || $x - $placed >= 0.6} {
                via $x $ty 1
                set placed $x
            }
        }
    }
}

# Metal3 tracks, carried to the spine of their net
set low_y [dict create]
set high_y [dict create]
proc reach {net y} {
    global low_y high_y
    if {![dict exists $low_y $net] || $y < [dict get $low_y $net]} {dict set low_y $net $y}
    if {![dict exists $high_y $net] || $y > [dict get $high_y $net]} {dict set high_y $net $y}
}
dict for {name sides} $tracks {
    dict for {side nets} $sides {
        dict for {net ty} $nets {
            set xs {}
            foreach t $terminals {
                lassign $t r s tn x
                if {$r eq $name && $s eq $side && $tn eq $net} {lappend xs $x}
            }
            set xl [tcl::mathfunc::min {*}$xs]
            set xr [tcl::mathfunc::max {*}$xs]
            if {[dict exists $spines $net]} {
                set sx [dict get $spines $net]
                set xl [expr {min($xl, $sx)}]
                set xr [expr {max($xr, $sx)}]
                via $sx $ty 3
                reach $net $ty
            }
            set h [expr {$track_width / 2.0}]
            rect m3 [expr {$xl - 0.19}] [expr {$ty - $h}] [expr {$xr + 0.19}] [expr {$ty + $h}]
        }
    }
}

# Substrate ties and N-well taps: 1 um of diffusion, a contact line, Metal1 run to the rail
proc tie {diffusion contact x1 x2 y rail} {
    rect $diffusion $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.42}] [expr {$y - 0.08}] [expr {$x2 - 0.42}] [expr {$y + 0.08}]
    rect m1 [expr {min($x1, $rail) - 0.19}] [expr {$y - 0.2}] [expr {$x2 - 0.3}] [expr {$y + 0.2}]
    via $rail $y {1 2 3}
}

set tie_left [expr {$x0 - 2.5}]
set tie_right [expr {$right + 1.5}]
foreach y $ties {
    tie hvpsd hvpsc $tie_left $tie_right $y $vss_x
    reach vss $y
}

# N-well ring: taps along the bottom, between the pmos rows and along the top, joined at both ends
foreach y $taps {
    tie hvnsd hvnsc $tie_left $tie_right $y $vdd_x
    reach vdd $y
}
set ring_bottom [lindex $taps 0]
set ring_top [lindex $taps end]
foreach x [list [expr {$tie_left + 0.5}] [expr {$tie_right - 0.5}]] {
    rect hvnsd [expr {$x - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$x + 0.5}] [expr {$ring_top + 0.5}]
    rect hvnsc [expr {$x - 0.08}] [expr {$ring_bottom + 0.42}] [expr {$x + 0.08}] [expr {$ring_top - 0.42}]
    rect m1 [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.2}]
}
rect nwell [expr {$tie_left - 0.62}] [expr {$well_bottom}] [expr {$tie_right + 0.62}] [expr {$well_top}]

# Supplies of the column: a wide vdd line on the top tap for the rppd current, and a vss line on
# the tie below the N-well up to a tab of Cx's bottom plate (Metal5). Via4 keeps 0.81 um off the
# MIM (MIM.i).
rect m3 $vdd_x [expr {$top_tap - 0.4}] [expr {$rp_right - 0.2}] [expr {$top_tap + 0.4}]
rect m3 $vss_x [expr {$well_tie - 0.25}] [expr {$cx_x + 0.19}] [expr {$well_tie + 0.25}]
via $cx_x $well_tie {3 4}
rect m5 [expr {$cx_x - 1.0}] [expr {$well_tie - 0.3}] [expr {$cx_x + 1.0}] [expr {$cx_y - $cx_height / 2.0 + 0.1}]

# Cx's top plate (cp1o) on TopMetal1 to a TopVia1 and Via4 on the cp1o spine, 1.17 um or more
# from the MIM contacts
set sx [dict get $spines cp1o]
reach cp1o $cx_y
via $sx $cx_y 4
rect m5 [expr {$sx - 0.5}] [expr {$cx_y - 0.5}] [expr {$sx + 1.7}] [expr {$cx_y + 0.5}]
rect via5 [expr {$sx + 0.75}] [expr {$cx_y - 0.31}] [expr {$sx + 1.37}] [expr {$cx_y + 0.31}]
rect m6 [expr {$sx + 0.4}] [expr {$cx_y - 0.82}] $cx_x [expr {$cx_y + 0.82}]

# Metal4 spines, with the port labels at their tops
dict for {net sx} $spines {
    set yl [expr {[dict get $low_y $net] - 0.3}]
    set yh [expr {[dict get $high_y $net] + 0.3}]
    if {$net in {vss vdd}} {
        set h [expr {$rail_width / 2.0}]
    } else {
        set h [expr {$spine_width / 2.0}]
    }
    rect m4 [expr {$sx - $h}] $yl [expr {$sx + $h}] $yh
    if {$net in $ports} {
        rect m4 [expr {$sx - $h}] [expr {$yh - 0.6}] [expr {$sx + $h}] $yh
        label $net c metal4
    }
}

gds write $env(OTA_GDS)
quit -noprompt

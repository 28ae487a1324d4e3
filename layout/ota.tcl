# Magic layout of ota_gyrator (25 fingers) or ota_resistor (7 fingers), chosen by OTA_CELL

# finger sizes in um (w/ng and l of xschem/ota_gyrator.sch)
set input   {0.35 2.7}
set triode  {1.3 1.35}
set tail    {5.6 2.0}
set mirror  {1.58 0.6}
set cascode {1.62 0.4}
set casn    {0.61 0.45}
set sink    {0.74 0.9}
# rppd: width per finger, lengths of the pmos and nmos degeneration
set res_width 0.12
set res_load  32
set res_sink  51

set fingers [dict create ota_gyrator 25 ota_resistor 7]
set cell $env(OTA_CELL)
set nf [dict get $fingers $cell]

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
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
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

# A row of single-finger MOS units {kind size left gate right}; the gate origin is on y
proc mos_row {row x y units} {
    global gap
    set bottom $y
    set top $y
    set last 0
    foreach unit $units {
        lassign $unit kind size left gate right
        lassign $size w l
        if {$last > 0} {
            set x [expr {$x + ($last + $l) / 2.0 + 0.68 + $gap}]
        }
        set last $l
        set name [device $kind w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $name child 0 0 parent [snap $x]um [snap $y]um
        set sd [expr {$l / 2.0 + 0.19}]
        set centre [expr {$y - 0.095}]
        terminal $row down $left [expr {$x - $sd}] $centre
        terminal $row down $right [expr {$x + $sd}] $centre

        # The generator's source and drain Metal1 is under the 0.09 um2 minimum (M1.d) on narrow
        # fingers, so lengthen it downwards, away from the gate contact.
        if {$w < 0.5} {
            foreach xp [list [expr {$x - $sd}] [expr {$x + $sd}]] {
                rect m1 [expr {$xp - 0.15}] [expr {$centre - 0.4}] [expr {$xp + 0.15}] [expr {$centre + 0.1}]
            }
        }
        set gy [expr {$centre + $w / 2.0 + 0.22}]
        terminal $row up $gate $x $gy
        set bottom [expr {min($bottom, $centre - $w / 2.0 - 0.18)}]
        set top [expr {max($top, $gy + 0.145)}]
    }
    return [list $bottom $top [expr {$x + $last / 2.0 + 0.34}]]
}

# A row of rppd bars {w l top bottom}, centred on y
proc res_row {row x y units} {
    set bottom $y
    set top $y
    set first 1
    set last 0
    foreach unit $units {
        lassign $unit w l upper lower
        if {!$first} {
            set x [expr {$x + ($last + $w) / 2.0 + 1.36}]
        }
        set first 0
        set last $w
        set name [device rppd w $w l $l m 1 nx 1 bar 0 guard 0]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        getcell $name child 0 0 parent [snap $x]um [snap $y]um
        set end [expr {$l / 2.0 + 0.24}]
        terminal $row up $upper $x [expr {$y + $end}]
        terminal $row down $lower $x [expr {$y - $end}]
        set bottom [expr {min($bottom, $y - $end - 0.37)}]
        set top [expr {max($top, $y + $end + 0.37)}]
    }
    return [list $bottom $top [expr {$x + $last / 2.0 + 0.18}]]
}

# Track and spine order. The mirror nodes d1 and d2 swing in antiphase, as do dn and out, and
# 35 fF between neighbouring d1 and d2 tracks tripled the excess phase at 1 MHz: keep such
# pairs apart, with quiet nets between them.
set order {d1 vss vdd vtail out s1 sp1 cp1 cp1o sp1o vcasn vcasp inp inn mid cn cno sn sno
           cp2o sp2o cp2 sp2 s2 dn d2}

proc by_order {nets} {
    global order
    return [lsort -command {apply {{a b} {
        global order
        expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}
    }}} $nets]
}

# Tracks of a channel, one for each net
proc channel_nets {row side} {
    global terminals
    set nets {}
    foreach t $terminals {
        lassign $t r s net
        if {$r eq $row && $s eq $side && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    return [by_order $nets]
}

# Units of the four rows of MOS and the resistor row
proc dummy {unit net} {
    return [list [lindex $unit 0] [lindex $unit 1] $net $net $net]
}

proc interleave {nf even odd} {
    set units {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$k % 2 == 0} {
            lappend units {*}$even
        } else {
            lappend units {*}$odd
        }
    }
    return [list [dummy [lindex $units 0] vss] {*}$units [dummy [lindex $units end] vss]]
}

set n sg13_hv_nmos
set p sg13_hv_pmos
set rows {}

set units [interleave $nf \
    [list [list $n $input d1 inp s1] [list $n $triode s1 inp mid] \
          [list $n $triode mid inn s2] [list $n $input s2 inn d2]] \
    [list [list $n $input d2 inn s2] [list $n $triode s2 inn mid] \
          [list $n $triode mid inp s1] [list $n $input s1 inp d1]]]
lappend rows [list input mos $units]

set units [interleave $nf \
    [list [list $n $tail s1 vtail vss] [list $n $tail vss vtail s2]] \
    [list [list $n $tail s2 vtail vss] [list $n $tail vss vtail s1]]]
lappend rows [list tail mos $units]

set units [interleave $nf \
    [list [list $n $casn dn vcasn cn] [list $n $sink cn dn sn] \
          [list $n $sink sno dn cno] [list $n $casn cno vcasn out]] \
    [list [list $n $casn out vcasn cno] [list $n $sink cno dn sno] \
          [list $n $sink sn dn cn] [list $n $casn cn vcasn dn]]]
lappend rows [list turnaround mos $units]

set units [interleave $nf \
    [list [list $p $cascode d1 vcasp cp1] [list $p $cascode cp1o vcasp out] \
          [list $p $cascode dn vcasp cp2o] [list $p $cascode cp2 vcasp d2]] \
    [list [list $p $cascode d2 vcasp cp2] [list $p $cascode cp2o vcasp dn] \
          [list $p $cascode out vcasp cp1o] [list $p $cascode cp1 vcasp d1]]]
set units [lmap unit $units {string map {vss vdd} $unit}]
lappend rows [list cascode pmos $units]

set units [interleave $nf \
    [list [list $p $mirror cp1 d1 sp1] [list $p $mirror sp1o d1 cp1o] \
          [list $p $mirror cp2o d2 sp2o] [list $p $mirror sp2 d2 cp2]] \
    [list [list $p $mirror cp2 d2 sp2] [list $p $mirror sp2o d2 cp2o] \
          [list $p $mirror cp1o d1 sp1o] [list $p $mirror sp1 d1 cp1]]]
set units [lmap unit $units {string map {vss vdd} $unit}]
lappend rows [list mirror pmos $units]

set rw [expr {$res_width * $nf}]
lappend rows [list resistors res [list \
    [list $rw $res_load vdd sp1] [list $rw $res_load vdd sp1o] \
    [list $rw $res_sink sn vss] [list $rw $res_sink sno vss] \
    [list $rw $res_load vdd sp2o] [list $rw $res_load vdd sp2]]]

cellname create $cell
load $cell
units microns
box values 0 0 0 0

# Rows from the bottom, with substrate ties between them and an N-well ring round the pmos rows;
# the resistors go on top, next to the pmos sources they feed
set x0 4.0
set cursor 0.0
set ties {}
set taps {}
set extent {}
set right 0.0
set previous ""
foreach row $rows {
    lassign $row name kind units
    if {$kind eq "pmos" && $previous ne "pmos"} {
        lappend ties [expr {$cursor + 0.5}]
        set cursor [expr {$cursor + 4.0}]
        set well_bottom $cursor
        lappend taps [expr {$cursor + 1.12}]
        set cursor [expr {$cursor + 1.62}]
    } elseif {$kind ne "pmos"} {
        if {$previous eq "pmos"} {
            set cursor [expr {$cursor + 3.0}]
        }
        lappend ties [expr {$cursor + 0.5}]
        set cursor [expr {$cursor + 1.0}]
    }
    set previous $kind

    if {$kind eq "res"} {
        set down [llength [lsort -unique [lmap u $units {lindex $u 3}]]]
        set up [llength [lsort -unique [lmap u $units {lindex $u 2}]]]
    } else {
        set down [llength [lsort -unique [concat [lmap u $units {lindex $u 2}] [lmap u $units {lindex $u 4}]]]]
        set up [llength [lsort -unique [lmap u $units {lindex $u 3}]]]
    }

    # the lowest track sits one pitch above the cursor
    if {$kind eq "res"} {
        set span [expr {$res_sink / 2.0 + 0.61}]
        set y [expr {$cursor + 0.8 + $down * $track_pitch + $span}]
        lassign [res_row $name $x0 $y $units] bottom top end
    } else {
        set wmax [tcl::mathfunc::max {*}[lmap u $units {lindex $u 1 0}]]
        set y [expr {$cursor + 0.8 + $down * $track_pitch + $wmax / 2.0 + 0.275}]
        lassign [mos_row $name $x0 $y $units] bottom top end
    }
    set right [expr {max($right, $end)}]
    dict set extent $name [list [expr {$bottom - 0.8 - ($down - 1) * $track_pitch}] $bottom $top [expr {$top + 0.8}]]
    set cursor [expr {$top + 0.8 + ($up - 1) * $track_pitch + 0.8}]

    if {$kind eq "pmos"} {
        lappend taps [expr {$cursor + 0.5}]
        set cursor [expr {$cursor + 1.0}]
    }
}
set well_top [expr {[lindex $taps end] + 1.12}]
lappend ties [expr {$cursor + 0.5}]

# Tracks: y of each channel's nets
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
    foreach net [channel_nets $name up] {
        dict set tracks $name up $net [expr {$high + $i * $track_pitch}]
        incr i
    }
}

# Spines: vss and vdd rails on the left, other nets that leave their channel on the right
set ports {inp inn out vtail vcasn vcasp vdd vss}
set count [dict create]
dict for {name sides} $tracks {
    dict for {side nets} $sides {
        dict for {net y} $nets {
            dict incr count $net
        }
    }
}
set spines [dict create]
set vss_x [expr {$x0 - 9.0}]
set vdd_x [expr {$x0 - 6.0}]
dict set spines vss $vss_x
dict set spines vdd $vdd_x
set i 0
foreach net [by_order [dict keys $count]] {
    if {$net in {vss vdd}} continue
    if {[dict get $count $net] > 1 || $net in $ports} {
        dict set spines $net [expr {$right + 3.0 + $i * $spine_pitch}]
        incr i
    }
}

# Straps from each pad to its track, on Metal2 with a Via2 at the track
foreach t $terminals {
    lassign $t name side net x y
    set ty [dict get $tracks $name $side $net]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
    via $x $ty 2
}

# Metal3 tracks, carried to the spine of their net
set low_y [dict create]
set high_y [dict create]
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
                if {![dict exists $low_y $net] || $ty < [dict get $low_y $net]} {dict set low_y $net $ty}
                if {![dict exists $high_y $net] || $ty > [dict get $high_y $net]} {dict set high_y $net $ty}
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
    dict set low_y vss [expr {min([dict get $low_y vss], $y)}]
    dict set high_y vss [expr {max([dict get $high_y vss], $y)}]
}

# N-well ring: taps along the bottom, between the pmos rows and along the top, joined at both ends
foreach y $taps {
    tie hvnsd hvnsc $tie_left $tie_right $y $vdd_x
    dict set low_y vdd [expr {min([dict get $low_y vdd], $y)}]
    dict set high_y vdd [expr {max([dict get $high_y vdd], $y)}]
}
set ring_bottom [lindex $taps 0]
set ring_top [lindex $taps end]
foreach x [list [expr {$tie_left + 0.5}] [expr {$tie_right - 0.5}]] {
    rect hvnsd [expr {$x - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$x + 0.5}] [expr {$ring_top + 0.5}]
    rect hvnsc [expr {$x - 0.08}] [expr {$ring_bottom + 0.42}] [expr {$x + 0.08}] [expr {$ring_top - 0.42}]
    rect m1 [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.2}]
}
rect nwell [expr {$tie_left - 0.62}] [expr {$well_bottom}] [expr {$tie_right + 0.62}] [expr {$well_top}]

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

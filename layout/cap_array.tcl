# cap_array: C1 (bp, 20 units) and C2 (lpc, 22 units) of cap_cmim, common-centroid, and the lp to lpc rppd

# unit pattern, B on bp and L on lpc; each row and the row order are palindromes
set pattern {
    {L B L B L B L}
    {B L B L B L B}
    {L B L B L B L}
    {L B L B L B L}
    {B L B L B L B}
    {L B L B L B L}
}

# pitch and half sizes of a unit (Metal5 plate, TopMetal1 over the MIM)
set pitch_x 33.2
set pitch_y 36.2
set plate 16.1
set top 15.3
set columns 9
set rows 8
set half_line 1.5

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

set unit [magic::gencell_makecell sg13g2::cap_cmim w 31 l 31 doports 0]
load cap_array
box values 0 0 0 0

# units, the outer ring being dummies
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        getcell $unit child 0 0 parent [expr {$i * $pitch_x}]um [expr {$j * $pitch_y}]um
    }
}

# bottom plates on vss: tabs along each row, and up the two dummy columns
for {set j 0} {$j < $rows} {incr j} {
    set y [expr {$j * $pitch_y}]
    for {set i 0} {$i < $columns - 1} {incr i} {
        set x [expr {$i * $pitch_x}]
        rect m5 [expr {$x + $plate}] [expr {$y - 5}] [expr {$x + $pitch_x - $plate}] [expr {$y + 5}]
    }
    if {$j < $rows - 1} {
        foreach i [list 0 [expr {$columns - 1}]] {
            set x [expr {$i * $pitch_x}]
            rect m5 [expr {$x - 5}] [expr {$y + $plate}] [expr {$x + 5}] [expr {$y + $pitch_y - $plate}]
        }
    }
}

# dummy top plates shorted to their own bottom plate, by TopVia1 just outside the MIM
# The TopVia1 starts 1.3 um past the MIM contact, which Magic wants at least 1.17 um away.
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        if {$i == 0} {
            set direction {-1 0}
        } elseif {$i == $columns - 1} {
            set direction {1 0}
        } elseif {$j == 0} {
            set direction {0 -1}
        } elseif {$j == $rows - 1} {
            set direction {0 1}
        } else {
            continue
        }
        lassign $direction dx dy
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        foreach {layer near far width} [list m6 $top 19.0 5 m5 $plate 19.0 5 via5 16.6 18.6 4.5] {
            if {$dx != 0} {
                set x1 [expr {$x + $dx * $near}]
                set x2 [expr {$x + $dx * $far}]
                rect $layer [expr {min($x1, $x2)}] [expr {$y - $width}] [expr {max($x1, $x2)}] [expr {$y + $width}]
            } else {
                set y1 [expr {$y + $dy * $near}]
                set y2 [expr {$y + $dy * $far}]
                rect $layer [expr {$x - $width}] [expr {min($y1, $y2)}] [expr {$x + $width}] [expr {max($y1, $y2)}]
            }
        }
    }
}

# substrate tie to vss below the corner dummy, so that the plates' substrate capacitance lands on vss
rect m5 -5 -21.5 5 [expr {-$plate}]
rect psd -4.5 -21 -1.5 -18
rect psc -4 -20.5 -2 -18.5
rect m1 -4.5 -21 4 -18
foreach layer {m2 m3 m4} {
    rect $layer 0.5 -21 4 -18
}
foreach layer {via1 via2 via3 via4} {
    rect $layer 1 -20.5 3.5 -18.5
}

# TopMetal2 channels in the row gaps, alternately bp and lpc
# Channels (3 um) and buses (4 um) stay under 5 um wide, so the 5 um spacing of TM2.bR never applies.
set last [expr {$columns - 2}]
set left_bus [expr {-$plate - 9.0}]
set right_bus [expr {($columns - 1) * $pitch_x + $plate + 9.0}]
for {set k 0} {$k < $rows - 1} {incr k} {
    set y [expr {$k * $pitch_y + $pitch_y / 2.0}]
    if {$k % 2 == 0} {
        rect m7 $left_bus [expr {$y - $half_line}] [expr {$last * $pitch_x + 2}] [expr {$y + $half_line}]
    } else {
        rect m7 [expr {$pitch_x - 2}] [expr {$y - $half_line}] $right_bus [expr {$y + $half_line}]
    }
}

# each active top plate to the channel of its net above or below, by two TopVia2
# bp has the even gaps, so a bp unit goes up from an even row and an lpc unit from an odd one.
set row_index 0
foreach row [lreverse $pattern] {
    set j [expr {$row_index + 1}]
    set y [expr {$j * $pitch_y}]
    set column_index 0
    foreach net $row {
        set i [expr {$column_index + 1}]
        set x [expr {$i * $pitch_x}]
        set up [expr {($net eq "B") == ($j % 2 == 0)}]
        set side [expr {$up ? 1 : -1}]
        set near [expr {$y + $side * 13.05}]
        set far [expr {$y + $side * 14.95}]
        set channel [expr {$y + $side * $pitch_y / 2.0}]
        rect via6 [expr {$x - 1.93}] [expr {min($near, $far)}] [expr {$x + 1.93}] [expr {max($near, $far)}]
        rect m7 [expr {$x - 2}] [expr {min($near, $channel)}] [expr {$x + 2}] [expr {max($near, $channel)}]
        incr column_index
    }
    incr row_index
}

# buses and ports
set bus_low [expr {$pitch_y / 2.0 - $half_line}]
set bus_high [expr {($rows - 1.5) * $pitch_y + $half_line}]
rect m7 [expr {$left_bus - 4}] $bus_low $left_bus $bus_high
rect m7 $right_bus [expr {$bus_low + $pitch_y}] [expr {$right_bus + 4}] [expr {$bus_high - $pitch_y}]

# phase-lead rppd below the foot of the lpc bus, lpc on its upper head and lp on its lower
# The generator's heads carry only one row of Via1 each. Every head gets a Metal1 to TopMetal1
# stack as long as the head with a via array at every level, and TopMetal2 stays as wide as the
# bus (4 um). The array's cuts keep 0.6 um off the head metal, so that they do not crowd the
# generator's Via1. The body is 10 um long rather than 5: at 5 um the kit's field-dependent
# resistor model broke Newton's operating point of the filter at some mismatch samples.
set lead_w 45
set lead_l 10
set resistor [magic::gencell_makecell sg13g2::rppd w $lead_w l $lead_l m 1 nx 1 bar 0 guard 0]
set lead_x [expr {$right_bus + 2 + ($lead_w - 10) / 2.0}]
set lead_y [expr {$bus_low + $pitch_y - 3.6 - ($lead_l - 5) / 2.0}]
getcell $resistor child 0 0 parent ${lead_x}um ${lead_y}um

set head [expr {$lead_l / 2.0 + 0.055}]
set stack 5.0
set metal [expr {$lead_w / 2.0 - 0.07}]
set cut [expr {$lead_w / 2.0 - 0.7}]
foreach side {1 -1} {
    set near [expr {$lead_y + $side * $head}]
    set far [expr {$lead_y + $side * ($head + $stack)}]
    set low [expr {min($near, $far)}]
    set high [expr {max($near, $far)}]
    foreach layer {m1 m2 m3 m4 m5 m6} {
        rect $layer [expr {$lead_x - $metal}] $low [expr {$lead_x + $metal}] $high
    }
    rect m7 $right_bus $low [expr {$right_bus + 4}] $high
    set cut_low [expr {$low + 0.6}]
    set cut_high [expr {$high - 0.6}]
    foreach layer {via1 via2 via3 via4 via5} {
        rect $layer [expr {$lead_x - $cut}] $cut_low [expr {$lead_x + $cut}] $cut_high
    }
    rect via6 [expr {$right_bus + 0.07}] [expr {$low + 0.07}] [expr {$right_bus + 3.93}] [expr {$high - 0.07}]
}

set lp_low [expr {$lead_y - $head - $stack}]

set index 1
foreach {name layer x1 y1 x2 y2} [list \
        bp m7 [expr {$left_bus - 4}] $bus_low $left_bus [expr {$bus_low + 4}] \
        lp m7 $right_bus $lp_low [expr {$right_bus + 4}] [expr {$lp_low + 4}] \
        vss m5 -19.0 -5 -$plate 5] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    incr index
}

select top cell
gds write build/gds/cap_array.gds
quit -noprompt

set build [file normalize [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]]
file mkdir $build/mag $build/gds
cd $build/mag
foreach stale [glob -nocomplain octant_*.mag] {
    file delete $stale
}
drc off

proc place_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc net {name layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# FIXED_BBOX is read in lambda (10 nm) by this Magic, not in internal units of 5 nm as box
# values gives them, so it is set from microns here.
proc boundary {width height} {
    property FIXED_BBOX [list 0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]]
}

proc pin {name layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# horizontal gate over a strip of diffusion, source row below and drain row above
proc mos {gate diff contact x1 x2 y} {
    rect $diff $x1 $y $x2 [expr {$y + 0.75}]
    foreach row {0.06 0.52} {
        set bottom [expr {$y + $row}]
        rect li [expr {$x1 - 0.02}] $bottom [expr {$x2 + 0.02}] [expr {$bottom + 0.17}]
        rect $contact [expr {$x1 + 0.06}] $bottom [expr {$x2 - 0.06}] [expr {$bottom + 0.17}]
    }
    rect $gate $x1 [expr {$y + 0.30}] $x2 [expr {$y + 0.45}]
}

# poly pad with its contact and a first-metal landing
proc polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# local interconnect to first metal
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# first metal up to metal top
proc via {x y top} {
    set cuts {via1 via2 via3 via4}
    set metals {m2 m3 m4 m5}
    for {set level 0} {$level < $top - 1} {incr level} {
        set half [expr {$level < 2 ? 0.16 : 0.2}]
        set pad [expr {$half + 0.06}]
        set lower [expr {$level == 0 ? "m1" : [lindex $metals [expr {$level - 1}]]}]
        foreach metal [list $lower [lindex $metals $level]] {
            rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        rect [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# UNIT SLICE
load octant_slice -force
box values 0 0 0 0

# supply rails, shared by abutment along a row
rect m1 0 0.05 8 0.45
rect m1 0 3.05 8 3.50
rect m1 0 7.15 8 7.55
rect nwell 0 1.90 8 4.65
rect nwell 0 6.00 8 7.70

# taps
rect psd 0.30 0.10 7.70 0.40
rect li 0.37 0.165 7.63 0.335
rect psc 0.45 0.165 7.55 0.335
rect mcon 0.45 0.165 7.55 0.335
rect nsd 0.30 3.12 7.70 3.42
rect li 0.37 3.185 7.63 3.355
rect nsc 0.45 3.185 7.55 3.355
rect mcon 0.45 3.185 7.55 3.355
rect nsd 0.30 7.22 7.70 7.52
rect li 0.37 7.285 7.63 7.455
rect nsc 0.45 7.285 7.55 7.455
rect mcon 0.45 7.285 7.55 7.455

# NMOS row with MNS, MNN and MNB
mos nfet ndiff ndc 0.50 2.90 0.70
mos nfet ndiff ndc 3.40 3.82 0.70
mos nfet ndiff ndc 4.20 4.62 0.70
rect poly 0.055 1.00 0.50 1.15
rect poly 2.90 1.00 3.03 1.15
polycontact 0.22 1.075
rect poly 3.27 1.00 3.40 1.15
rect poly 3.82 1.00 4.20 1.15
rect poly 4.62 1.00 4.90 1.15
polycontact 5.06 1.075
foreach x {1.0 2.2 3.46 4.26} {
    rect li $x 0.165 [expr {$x + 0.3}] 0.93
}

# bottom plate node from MNS to MPS
rect li 2.00 1.22 2.40 2.33

# gn
rect m1 0.075 1.55 3.90 1.80
rect m1 0.075 0.93 0.365 1.80
mcon 3.61 1.305
rect m1 3.46 1.16 3.90 1.80
via 3.75 1.50 2
rect m2 3.59 1.34 3.91 6.51
via 3.75 6.35 2
rect m1 1.06 6.20 3.91 6.50
mcon 1.40 6.345

# gp from MNB
rect li 4.26 1.22 4.56 1.80
mcon 4.41 1.60
rect m1 4.26 1.45 6.11 1.80
via 5.95 1.62 2
rect m2 5.79 1.46 6.11 4.73
via 5.95 4.57 2
rect m1 3.45 4.42 6.11 4.72

# GPI from the NMOS gates up to the lane
via 5.15 1.075 2
rect m1 4.87 0.93 5.31 1.23
rect m2 5.08 0.91 5.22 5.31
via 5.15 5.15 2
rect m1 0.30 5.08 5.31 5.22

# MPS and the three MPB devices in the VPA well
mos pfethvt pdiff pdc 1.00 6.00 2.10
rect poly 0.87 2.40 1.00 2.55
rect poly 6.00 2.40 6.33 2.55
polycontact 6.495 2.475
rect m1 5.79 2.33 6.64 2.62
via 5.95 2.475 2
foreach x {1.5 3.0 4.8} {
    rect li $x 2.62 [expr {$x + 0.3}] 3.355
}
mcon 4.40 2.245
via 4.40 2.245 3
foreach x {1.00 2.07 3.14} {
    mos pfethvt pdiff pdc $x [expr {$x + 0.80}] 3.69
    rect li [expr {$x + 0.25}] 3.185 [expr {$x + 0.55}] 3.92
}
rect poly 0.87 3.99 1.00 4.14
rect poly 1.80 3.99 2.07 4.14
rect poly 2.87 3.99 3.14 4.14
rect poly 3.94 3.99 5.00 4.14
polycontact 5.15 4.00
rect li 1.06 4.21 3.88 4.38
mcon 3.65 4.295
rect m1 3.50 4.15 3.80 4.72
via 5.15 4.00 2

# MPN in the upper well, on VPA like the lower one
mos pfethvt pdiff pdc 1.00 1.80 6.20
rect poly 0.68 6.50 1.00 6.65
rect poly 1.80 6.50 1.93 6.65
polycontact 0.515 6.575
rect m1 0.44 5.08 0.58 6.72
rect li 1.25 6.76 1.55 7.455
via 6.70 3.275 2
rect m2 6.57 3.275 6.83 7.35
via 6.70 7.35 2

# MIM unit, bottom plate on the switch drain
rect m3 1.80 1.90 6.20 7.00
rect mimcap 2.00 2.80 6.00 6.80
rect mimcc 2.20 3.00 5.80 6.60
rect m4 2.10 2.90 5.90 6.70
rect m4 0.20 3.50 2.10 5.50

pin GPI m1 0.30 5.08 0.60 5.22
pin TOP m4 3.80 4.60 4.20 5.00
pin VPA m1 0.10 3.05 0.50 3.50
pin VSS m1 0.10 0.05 0.50 0.45
net gn m2 3.59 2.00 3.91 2.30
net gp m2 5.79 3.60 6.11 3.90
net bot li 2.00 1.60 2.40 1.90
boundary 8 8
save octant_slice

# DUMMY SLICE
# GPI and the top plate go to VSS through one stack in the corner, so that its third metal
# stays 1.2 um from every bottom plate (capm.2b_a).
load octant_dummy -force
box values 0 0 0 0
getcell octant_slice
rect m1 5.31 5.00 7.66 5.30
via 7.50 5.15 2
rect m2 7.34 0.09 7.66 5.31
via 7.50 0.25 4
rect m4 5.90 2.90 7.70 3.30
rect m4 7.30 0.03 7.70 3.30
boundary 8 8
save octant_dummy

# DRIVERS
# Poly runs vertically, each device finger on its own diffusion, PMOS above and NMOS below the
# buses. Sources (and the drains of shorted dummies) run in local interconnect to the taps.
set driver_width 9.0
set driver_height 19.3
set bus_y {GPIb 5.8 dummyb 6.4 MUXb 7.0 SLEEP 7.6 MUXa 8.2 dummya 8.8 GPIa 9.4}

proc cut1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc finger {row gate x w gate_bus drain_bus} {
    global bus_y
    if {$row eq "p"} {
        set top 18.40
        set bottom [expr {$top - $w}]
        set pc_y 10.0
        set diff pdiff
        set contact pdc
        set tap_y 18.82
    } else {
        set bottom 0.70
        set top [expr {$bottom + $w}]
        set pc_y 5.2
        set diff ndiff
        set contact ndc
        set tap_y 0.25
    }
    rect $diff $x $bottom [expr {$x + 0.75}] $top
    foreach column {0.06 0.52} {
        set left [expr {$x + $column}]
        rect li $left [expr {$bottom - 0.02}] [expr {$left + 0.17}] [expr {$top + 0.02}]
        rect $contact $left [expr {$bottom + 0.06}] [expr {$left + 0.17}] [expr {$top - 0.06}]
    }
    rect $gate [expr {$x + 0.30}] $bottom [expr {$x + 0.45}] $top

    # endcap at the tap side, poly out to a contact beside the source
    set gate_left [expr {$x + 0.30}]
    set gate_right [expr {$x + 0.45}]
    if {$row eq "p"} {
        rect poly $gate_left $top $gate_right [expr {$top + 0.13}]
        rect poly $gate_left [expr {$pc_y - 0.075}] $gate_right $bottom
    } else {
        rect poly $gate_left [expr {$bottom - 0.13}] $gate_right $bottom
        rect poly $gate_left $top $gate_right [expr {$pc_y + 0.075}]
    }
    set pad_x [expr {$x + 0.145}]
    rect poly $pad_x [expr {$pc_y - 0.075}] $gate_right [expr {$pc_y + 0.075}]
    polycontact $pad_x $pc_y
    set bus [dict get $bus_y $gate_bus]
    rect m1 [expr {$pad_x - 0.145}] [expr {min($pc_y, $bus) - 0.2}] [expr {$pad_x + 0.145}] [expr {max($pc_y, $bus) + 0.2}]
    cut1 $pad_x $bus

    # source to the tap, drain to the tap or to its bus
    rect li [expr {$x + 0.06}] [expr {min($tap_y, $bottom)}] [expr {$x + 0.23}] [expr {max($tap_y, $top)}]
    set drain_x [expr {$x + 0.605}]
    if {$drain_bus eq "rail"} {
        rect li [expr {$x + 0.52}] [expr {min($tap_y, $bottom)}] [expr {$x + 0.69}] [expr {max($tap_y, $top)}]
    } else {
        set contact_y [expr {$row eq "p" ? $bottom + 0.2 : $top - 0.2}]
        mcon $drain_x $contact_y
        set bus [dict get $bus_y $drain_bus]
        rect m1 [expr {$drain_x - 0.145}] [expr {min($contact_y, $bus) - 0.2}] [expr {$drain_x + 0.145}] [expr {max($contact_y, $bus) + 0.2}]
        cut1 $drain_x $bus
    }
}

# Each entry: row, gate type, W, count, gate bus, drain bus
set driver_devices {
    1 {
        p pfet 2.4 1 MUXa GPIa    p pfet 2.4 2 MUXa dummya    p pfet 2.4 2 MUXa rail
        p pfethvt 4.5 1 GPIa rail
        n nfetlvt 1.5 1 MUXb GPIb  n nfetlvt 1.5 2 MUXb dummyb  n nfetlvt 1.5 2 MUXb rail
        n nfet 0.42 1 SLEEP GPIb   n nfet 2.36 1 GPIb rail
    }
    2 {
        p pfet 2.4 1 MUXa GPIa    p pfet 2.4 2 MUXa dummya    p pfet 2.4 2 MUXa rail
        n nfetlvt 1.5 1 MUXb GPIb  n nfetlvt 1.5 2 MUXb dummyb  n nfetlvt 1.5 2 MUXb rail
        n nfet 0.42 1 SLEEP GPIb   n nfet 0.52 1 GPIb rail
    }
    4 {
        p pfet 2.4 2 MUXa GPIa    p pfet 2.4 1 MUXa dummya    p pfet 2.4 2 MUXa rail
        p pfethvt 7.77 1 GPIa rail
        n nfetlvt 1.5 2 MUXb GPIb  n nfetlvt 1.5 1 MUXb dummyb  n nfetlvt 1.5 2 MUXb rail
        n nfet 0.42 1 SLEEP GPIb   n nfet 4.08 1 GPIb rail
    }
    8 {
        p pfet 2.4 3 MUXa GPIa    p pfet 2.4 1 MUXa dummya    p pfet 2.4 1 MUXa rail
        p pfethvt 7.22 1 GPIa rail
        n nfetlvt 1.5 3 MUXb GPIb  n nfetlvt 1.5 1 MUXb dummyb  n nfetlvt 1.5 1 MUXb rail
        n nfet 0.42 1 SLEEP GPIb   n nfet 3.79 1 GPIb rail
    }
    16 {
        p pfet 2.4 5 MUXa GPIa
        n nfetlvt 1.5 5 MUXb GPIb  n nfet 1.0 1 SLEEP GPIb
    }
}

foreach {weight devices} $driver_devices {
    load octant_drv_w$weight -force
    box values 0 0 0 0

    # rails, taps and the VDDV well
    rect m1 0 0.05 $driver_width 0.45
    rect psd 0.30 0.10 [expr {$driver_width - 0.30}] 0.40
    rect li 0.37 0.165 [expr {$driver_width - 0.37}] 0.335
    rect psc 0.45 0.165 [expr {$driver_width - 0.45}] 0.335
    rect mcon 0.45 0.165 [expr {$driver_width - 0.45}] 0.335
    rect nwell 0 9.75 $driver_width 19.20
    rect m1 0 18.60 $driver_width 19.05
    rect nsd 0.30 18.67 [expr {$driver_width - 0.30}] 18.97
    rect li 0.37 18.735 [expr {$driver_width - 0.37}] 18.905
    rect nsc 0.45 18.735 [expr {$driver_width - 0.45}] 18.905
    rect mcon 0.45 18.735 [expr {$driver_width - 0.45}] 18.905

    # buses, the a and b halves joined in third metal
    set has_dummy [expr {[lsearch $devices dummya] >= 0}]
    foreach {name y} $bus_y {
        if {!$has_dummy && [string match dummy* $name]} continue
        set left [expr {$name eq "SLEEP" ? 0 : 0.3}]
        set right [expr {$name eq "SLEEP" ? $driver_width : $driver_width - 0.3}]
        rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    foreach {net x} {dummy 7.0 MUX 7.8 GPI 8.6} {
        if {!$has_dummy && $net eq "dummy"} continue
        set low [dict get $bus_y ${net}b]
        set high [dict get $bus_y ${net}a]
        via $x $low 3
        via $x $high 3
        rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    }

    # fingers, the threshold implants grouped with a wider gap between them
    array set next_x {p 0.35 n 0.35}
    array set last_gate {p "" n ""}
    foreach {row gate w count gate_bus drain_bus} $devices {
        if {$last_gate($row) ne "" && $last_gate($row) ne $gate} {
            set next_x($row) [expr {$next_x($row) + 0.4}]
        }
        for {set index 0} {$index < $count} {incr index} {
            finger $row $gate $next_x($row) $w $gate_bus $drain_bus
            set next_x($row) [expr {$next_x($row) + 1.05}]
        }
        set last_gate($row) $gate
    }

    pin MUX m2 0.3 8.05 1.0 8.35
    pin SLEEP m2 0.3 7.45 1.0 7.75
    pin GPI m2 0.3 9.25 1.0 9.55
    pin VDDV m1 0.1 18.60 0.5 19.05
    pin VSS m1 0.1 0.05 0.5 0.45
    boundary $driver_width $driver_height
    save octant_drv_w$weight
}

# COMMON-CENTROID MAP
# Interior positions (column, row) run 0 to 16 and pair through (8, 8). Cells 0 to 13 take the
# column pairs c and 16 - c, cell 14 and the 8-unit cells share columns 7 and 9, and the
# smaller groups sit in column 8. Everything left over is a dummy.
array set owner {}
for {set c 0} {$c < 7} {incr c} {
    for {set j 0} {$j < 8} {incr j} {
        set owner($c,$j) [expr {2 * $c}]
        set owner([expr {16 - $c}],[expr {16 - $j}]) [expr {2 * $c}]
        set owner($c,[expr {$j + 9}]) [expr {2 * $c + 1}]
        set owner([expr {16 - $c}],[expr {7 - $j}]) [expr {2 * $c + 1}]
    }
}
for {set j 0} {$j < 8} {incr j} {
    set owner(7,$j) 14
    set owner(9,[expr {16 - $j}]) 14
    set owner(7,[expr {9 + $j}]) [expr {$j < 4 ? 18 : 22}]
    set owner(9,[expr {7 - $j}]) [expr {$j < 4 ? 18 : 22}]
}
set owner(8,8) 15
set owner(8,9) 19
foreach {row cell} {6 17 5 17 4 21 3 21 2 16 1 20} {
    set owner(8,$row) $cell
    set owner(8,[expr {16 - $row}]) $cell
}

# one second-metal GPI track in a column for every cell with units there
set pitch 8.0
set array_side [expr {19 * $pitch}]
set track_x0 0.65
set track_step 0.5
array set track {}
array set track_top {}
for {set c 0} {$c < 17} {incr c} {
    set used {}
    for {set j 0} {$j < 17} {incr j} {
        if {![info exists owner($c,$j)]} continue
        set cell $owner($c,$j)
        if {[lsearch $used $cell] < 0} {
            set track($c,$cell) [llength $used]
            lappend used $cell
        }
        set track_top($c,$cell) $j
    }
}

# TOP CELL
load octant_core -force
box values 0 0 0 0
set channel_y0 -1.0
set channel_step 0.8
for {set row 0} {$row < 19} {incr row} {
    for {set column 0} {$column < 19} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        set c [expr {$column - 1}]
        set j [expr {$row - 1}]
        box values ${x}um ${y}um ${x}um ${y}um
        if {[info exists owner($c,$j)]} {
            getcell octant_slice
            identify unit_${c}_${j}
            set cell $owner($c,$j)
            set track_x [expr {$x + $track_x0 + $track_step * $track($c,$cell)}]
            via $track_x [expr {$y + 5.15}] 2
            rect via4 [expr {$x + 0.4}] [expr {$y + 3.85}] [expr {$x + 1.6}] [expr {$y + 5.15}]
        } else {
            getcell octant_dummy
            identify dummy_${column}_${row}
        }
    }
}

# gate tracks down to the channel under the array
foreach key [array names track] {
    lassign [split $key ,] c cell
    set track_x [expr {($c + 1) * $pitch + $track_x0 + $track_step * $track($key)}]
    set top [expr {($track_top($key) + 1) * $pitch + 5.37}]
    set bottom [expr {$channel_y0 - $channel_step * $cell}]
    rect m2 [expr {$track_x - 0.13}] [expr {$bottom - 0.22}] [expr {$track_x + 0.13}] $top
    via $track_x $bottom 3
    lappend channel_x($cell) $track_x
}
set driver_top [expr {$channel_y0 - $channel_step * 22 - 1.5}]
set driver_bottom [expr {$driver_top - $driver_height}]
set driver_x0 [expr {($array_side - 23 * $driver_width) / 2.0}]

# Drivers of the small cells sit in the middle, under column 8 where their units are.
set index 0
foreach cell {0 1 2 3 4 5 6 18 17 16 15 14 19 20 21 22 7 8 9 10 11 12 13} {
    set slot($cell) $index
    incr index
}

# The riser from each driver keeps out of the gate tracks of the columns above it.
proc riser_x {cell} {
    global driver_x0 driver_width pitch slot
    set best ""
    for {set step 5} {$step <= 85} {incr step} {
        set x [expr {$driver_x0 + $slot($cell) * $driver_width + $step * 0.1}]
        set offset [expr {$x - $pitch * floor($x / $pitch)}]
        set clear [expr {$x < $pitch - 0.5 || $x > 18 * $pitch + 0.5 || ($offset > 4.0 && $offset < 7.6)}]
        if {$clear && ($best eq "" || abs($step - 45) < abs($beststep - 45))} {
            set best $x
            set beststep $step
        }
    }
    return $best
}
for {set cell 0} {$cell < 23} {incr cell} {
    set y [expr {$channel_y0 - $channel_step * $cell}]
    set riser [riser_x $cell]
    rect m2 [expr {$riser - 0.13}] [expr {$driver_bottom + 9.25}] [expr {$riser + 0.13}] [expr {$y + 0.22}]
    via $riser $y 3
    lappend channel_x($cell) $riser
    set xs [lsort -real $channel_x($cell)]
    rect m3 [expr {[lindex $xs 0] - 0.22}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.22}] [expr {$y + 0.2}]
    net gpi$cell m3 [expr {$riser - 0.2}] [expr {$y - 0.2}] [expr {$riser + 0.2}] [expr {$y + 0.2}]
}

# RF_TOP strips in fifth metal over every row, joined at both sides
for {set row 1} {$row < 18} {incr row} {
    set y [expr {$row * $pitch}]
    rect m5 0 [expr {$y + 3.0}] $array_side [expr {$y + 6.6}]
}
rect m5 0 11.0 3.6 142.6
rect m5 [expr {$array_side - 3.6}] 11.0 $array_side 142.6

# supply straps in second metal on three sides, fed by the first-metal rails of every row (VPA
# takes two, one for each of its rails)
foreach {name rail_y offset} {VSS 0.25 0 VPA 3.275 1 VPA 7.35 2} {
    set inner [expr {1.0 + 3.0 * $offset}]
    set outer [expr {$inner + 2.0}]
    rect m2 [expr {-$outer}] 0 [expr {-$inner}] [expr {$array_side + $outer}]
    rect m2 [expr {$array_side + $inner}] 0 [expr {$array_side + $outer}] [expr {$array_side + $outer}]
    rect m2 [expr {-$outer}] [expr {$array_side + $inner}] [expr {$array_side + $outer}] [expr {$array_side + $outer}]
    for {set row 0} {$row < 19} {incr row} {
        set y [expr {$row * $pitch + $rail_y}]
        set half [expr {$name eq "VPA" ? 0.225 : 0.2}]
        rect m1 [expr {-$outer}] [expr {$y - $half}] 0 [expr {$y + $half}]
        rect m1 $array_side [expr {$y - $half}] [expr {$array_side + $outer}] [expr {$y + $half}]
        foreach x [list [expr {-$inner - 0.5}] [expr {-$outer + 0.5}] [expr {$array_side + $inner + 0.5}] [expr {$array_side + $outer - 0.5}]] {
            via $x $y 2
        }
    }
}

# driver row under the channel
set weights {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 1 2 4 8 1 2 4 8}
for {set cell 0} {$cell < 23} {incr cell} {
    set x [expr {$driver_x0 + $slot($cell) * $driver_width}]
    box values ${x}um ${driver_bottom}um ${x}um ${driver_bottom}um
    getcell octant_drv_w[lindex $weights $cell]
    identify driver_$cell
}

# driver VSS joined to the array's strap through fourth metal
rect m1 -2.72 0.03 -1.28 0.52
via -2.0 0.3 4
set rail [expr {$driver_bottom + 0.25}]
via -2.0 $rail 4
rect m4 -2.2 $rail -1.8 0.3

# PORTS
for {set cell 0} {$cell < 23} {incr cell} {
    set x [expr {$driver_x0 + $slot($cell) * $driver_width}]
    rect m2 [expr {$x + 0.3}] [expr {$driver_bottom + 8.05}] [expr {$x + 1.0}] [expr {$driver_bottom + 8.35}]
    pin MUX$cell m2 [expr {$x + 0.3}] [expr {$driver_bottom + 8.05}] [expr {$x + 1.0}] [expr {$driver_bottom + 8.35}]
}
set x $driver_x0
rect m2 [expr {$x + 0.3}] [expr {$driver_bottom + 7.45}] [expr {$x + 1.0}] [expr {$driver_bottom + 7.75}]
pin SLEEP m2 [expr {$x + 0.3}] [expr {$driver_bottom + 7.45}] [expr {$x + 1.0}] [expr {$driver_bottom + 7.75}]
pin RF_TOP m5 0 70.0 3.6 74.0
rect m1 [expr {$x + 0.1}] [expr {$driver_bottom + 18.60}] [expr {$x + 0.5}] [expr {$driver_bottom + 19.05}]
pin VDDV m1 [expr {$x + 0.1}] [expr {$driver_bottom + 18.60}] [expr {$x + 0.5}] [expr {$driver_bottom + 19.05}]
rect m2 -12.0 70.0 -10.5 72.0
pin VDD_D m2 -12.0 70.0 -10.5 72.0
pin VPA m2 -6.0 70.0 -4.0 72.0
pin VSS m2 -3.0 70.0 -1.0 72.0

save octant_core
gds write $build/gds/octant_core.gds
quit -noprompt

# Run in Magic batch mode with the sky130A rc file, from the repository root.
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
file mkdir $build/mag $build/gds
cd $build/mag
foreach stale [glob -nocomplain octant_*.mag] {
    file delete $stale
}
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Horizontal gate across a strip of diffusion: source row below, drain row above.
proc mos {gate diff contact x1 x2 y} {
    rect $diff $x1 $y $x2 [expr {$y + 0.75}]
    foreach row {0.06 0.52} {
        set bottom [expr {$y + $row}]
        rect li [expr {$x1 - 0.02}] $bottom [expr {$x2 + 0.02}] [expr {$bottom + 0.17}]
        rect $contact [expr {$x1 + 0.06}] $bottom [expr {$x2 - 0.06}] [expr {$bottom + 0.17}]
    }
    rect $gate $x1 [expr {$y + 0.30}] $x2 [expr {$y + 0.45}]
}

# Poly pad with its contact and a first-metal landing, centred on (x, y)
proc polycontact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Local interconnect to first metal, and first metal up to metal n
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via {x y top} {
    set cuts {m2c m3c m4c m5c}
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

# NMOS row: MNS (bot), MNN (gn), MNB (gp)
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
rect m2 4.99 0.91 5.31 5.31
via 5.15 5.15 2
rect m1 0.30 5.00 5.31 5.30

# VPA well: MPS switch, MPB buffer of three 0.8 um devices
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
rect poly 3.94 3.99 4.27 4.14
polycontact 4.435 4.065
rect li 1.06 4.21 3.88 4.38
mcon 3.65 4.295
rect m1 3.50 4.15 3.80 4.72
rect m1 4.29 3.92 5.31 4.21
via 5.15 4.00 2

# VDD_D well: MPN, gn on the drain row below, VDD_D on the source row above
mos pfethvt pdiff pdc 1.00 1.80 6.20
rect poly 0.68 6.50 1.00 6.65
rect poly 1.80 6.50 1.93 6.65
polycontact 0.515 6.575
rect m1 0.37 5.00 0.66 6.72
rect li 1.25 6.76 1.55 7.455

# MIM unit, bottom plate on the switch drain
rect m3 1.80 1.90 6.20 7.00
rect mimcap 2.00 2.80 6.00 6.80
rect mimcc 2.20 3.00 5.80 6.60
rect m4 2.10 2.90 5.90 6.70

pin GPI m1 0.30 5.00 0.60 5.30
pin TOP m4 3.80 4.60 4.20 5.00
pin VDD_D m1 0.10 7.10 0.50 7.50
pin VPA m1 0.10 3.05 0.50 3.50
pin VSS m1 0.10 0.05 0.50 0.45
net gn m2 3.59 2.00 3.91 2.30
net gp m2 5.79 3.60 6.11 3.90
net bot li 2.00 1.60 2.40 1.90
property FIXED_BBOX "0 0 1600 1600"
save octant_slice

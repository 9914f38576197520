# ------------------------------------------------------------------------------
# presc45.tcl    Magic layout of the E-TSPC 4/5 prescaler
# ------------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/presc45.tcl
# Writes build/layout/presc45.gds and presc45.mag with its device cells.

# ---- floorplan (um) ------------------------------------------------------------
# The pfets stand in one row with their diffusions' lower edges on PROW, the
# nfets in a row below with their upper edges on NROW, and every gate contact
# faces the routing channel between them. The nfet row sits half a pitch to
# the right, so no two channel columns of the two rows share an x.
set pitch      2.6
set nshift     1.3
set prow       5.4
set nrow       0.0
set left      -1.2
set right     48.9
set vdd_rail  {9.9 10.5}
set vss_rail  {-3.4 -2.8}

# Channel tracks in metal2, bottom to top: centre and width. CK is the spine
# of the clock, and QB gets the widest track because it carries the largest
# load of the block.
set tracks {
    0 {0.90 0.40}
    1 {1.43 0.26}
    2 {1.86 0.26}
    3 {2.29 0.26}
    4 {2.72 0.26}
    5 {3.35 0.60}
    6 {3.98 0.26}
    7 {4.44 0.26}
}

# Net of each track. Nets sharing a track do not overlap along it.
set track_of {
    CK   0
    QB_N 1  C_P  1  C_E  1  C_L  1
    A_P  2  A_E  2  QA_N 2  B_E  2  B_Y 2  PO 2
    A_X  3  A_L  3  B_P  3  B_L  3  C_X 3
    A_S  4  A_Y  4  B_X  4  MOD  4
    QB   5
    QC_N 6
    C_S  7  C_Y  7
}

# Ports reaching the block's edge
set edge_ports {CK left MOD right PO right}

# ---- devices ------------------------------------------------------------------
# name  type  w     slot  left  gate  right
set devices {
    PA1  p  1.5   0  VDD   QB_N  A_P
    PA2  p  1.5   1  A_P   QC_N  VDD
    PA3  p  1.5   2  A_P   CK    A_X
    PA4  p  1     3  VDD   CK    A_Y
    PA5  p  1.5   4  VDD   A_Y   QA_N
    NA1  n  1     0  A_X   QB_N  A_S
    NA2  n  1     1  A_S   QC_N  VSS
    NA4  n  1.5   2  VSS   CK    A_E
    NA3  n  1.5   3  A_E   A_X   A_Y
    NA6  n  1.5   4  VSS   CK    A_L
    NA5  n  1.5   5  A_L   A_Y   QA_N

    PB1  p  1.5   6  VDD   QA_N  B_P
    PB2  p  1.5   7  B_P   CK    B_X
    PB4  p  1     9  VDD   CK    B_Y
    PB5  p  3    10  VDD   B_Y   QB
    NB1  n  0.84  6  VSS   QA_N  B_X
    NB4  n  2     7  VSS   CK    B_E
    NB3  n  2     8  B_E   B_X   B_Y
    NB6  n  2.5   9  VSS   CK    B_L
    NB5  n  2.5  10  B_L   B_Y   QB

    PI1  p  2    11  VDD   QB    QB_N
    NI1  n  1    11  VSS   QB    QB_N
    PO1  p  4    12  VDD   QB_N  PO
    NO1  n  2    12  VSS   QB_N  PO

    PC1  p  1.5  13  VDD   QB    C_P
    PC2  p  1.5  14  C_P   MOD   VDD
    PC3  p  1.5  15  C_P   CK    C_X
    PC4  p  1    16  VDD   CK    C_Y
    PC5  p  1.5  17  VDD   C_Y   QC_N
    NC1  n  1    13  C_X   QB    C_S
    NC2  n  1    14  C_S   MOD   VSS
    NC4  n  1.5  15  VSS   CK    C_E
    NC3  n  1.5  16  C_E   C_X   C_Y
    NC6  n  1.5  17  VSS   CK    C_L
    NC5  n  1.5  18  C_L   C_Y   QC_N
}

# ---- drawing helpers ------------------------------------------------------------
# Magic's internal grid is 5 nm.
proc to_grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [to_grid $x0] [to_grid $y0] [to_grid $x1] [to_grid $y1]
    paint $layer
}

proc place {name type w x y} {
    set params [dict merge [sky130::sky130_fd_pr__${type}fet_01v8_defaults] \
        [list w $w l 0.15 nf 1 guard 0]]
    if {$type eq "p"} {
        dict set params topc 0
        dict set params botc 1
    } else {
        dict set params topc 1
        dict set params botc 0
    }
    box values [to_grid $x] [to_grid $y] [to_grid $x] [to_grid $y]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name {*}$params

    # The generator can leave a pfet 0.2 um below the box, so the cell is
    # moved until its bounding box starts exactly at (x, y).
    select cell $name
    move to [to_grid $x] [to_grid $y]
    select clear
}

# metal1 column from y0 down or up to a track, with its via
proc stub {x y0 track} {
    lassign $track centre width
    rect metal1 [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $centre
    rect metal1 [expr {$x - 0.13}] [expr {$centre - $width / 2 - 0.03}] \
        [expr {$x + 0.13}] [expr {$centre + $width / 2 + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$centre - $width / 2}] \
        [expr {$x + 0.13}] [expr {$centre + $width / 2}]
}

# ---- start ------------------------------------------------------------------------
drc off
units internal
snap internal
set out [file normalize build/layout]
file mkdir $out
cd $out

# Magic would load and paint over a cell left by an earlier run.
file delete {*}[glob -nocomplain *.mag] presc45.gds
load presc45 -silent
box values 0 0 0 0

# ---- devices and their terminals ----------------------------------------------
# Generator geometry: a pfet's diffusion starts 0.5 um above its cell's lower
# edge and its gate contact sits 0.32 um below the diffusion. An nfet's
# diffusion starts 0.13 um above its cell's lower edge and its gate contact
# sits 0.275 um above the diffusion. Source and drain strips are centred
# 0.22 um either side of the gate.
set column {}
foreach {name type w slot left_net gate_net right_net} $devices {
    if {$type eq "p"} {
        set centre [expr {$slot * $pitch}]
        place $name p $w [expr {$centre - 0.545}] [expr {$prow - 0.5}]
        set edge $prow
        set far [expr {$prow + $w}]
        set gate_y [expr {$prow - 0.32}]
        set inward -1
    } else {
        set centre [expr {$slot * $pitch + $nshift}]
        place $name n $w [expr {$centre - 0.365}] [expr {$nrow - $w - 0.13}]
        set edge $nrow
        set far [expr {$nrow - $w}]
        set gate_y [expr {$nrow + 0.275}]
        set inward 1
    }
    dict lappend column $gate_net [list $centre $gate_y]

    foreach side {-1 1} net [list $left_net $right_net] {
        set strip [expr {$centre + $side * 0.22}]
        if {$net eq "VDD" || $net eq "VSS"} {
            # strap to the rail
            set rail [expr {$net eq "VDD" ? [lindex $vdd_rail 0] : [lindex $vss_rail 1]}]
            set start [expr {$far + $inward * 0.1}]
            rect metal1 [expr {$strip - 0.115}] [expr {min($start, $rail)}] \
                [expr {$strip + 0.115}] [expr {max($start, $rail)}]
        } else {
            # The strip turns outwards before it enters the channel, because
            # straight down it would run into the gate contact.
            set x [expr {$centre + $side * 0.42}]
            set jog [expr {$edge - $inward * 0.2}]
            dict lappend column $net [list $x $jog]
        }
    }
}

# ---- channel -------------------------------------------------------------------
dict for {net terminals} $column {
    set track [dict get $tracks [dict get $track_of $net]]
    set xs {}
    foreach terminal $terminals {
        lassign $terminal x y
        stub $x $y $track
        lappend xs $x
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[dict exists $edge_ports $net]} {
        if {[dict get $edge_ports $net] eq "left"} {set low $left} else {set high $right}
    }
    lassign $track centre width
    rect metal2 $low [expr {$centre - $width / 2}] $high [expr {$centre + $width / 2}]
}

# ---- rails, taps and well ----------------------------------------------------------
# tap strip under a rail, with one licon and one mcon every 0.5 um
proc rail {bottom top diffusion contact} {
    global left right
    rect $diffusion [expr {$left + 0.4}] [expr {$bottom + 0.05}] [expr {$right - 0.4}] [expr {$top - 0.05}]
    rect locali [expr {$left + 0.4}] [expr {$bottom + 0.1}] [expr {$right - 0.4}] [expr {$top - 0.1}]
    set middle [expr {($bottom + $top) / 2}]
    for {set x [expr {$left + 0.6}]} {$x < $right - 0.7} {set x [expr {$x + 0.5}]} {
        rect $contact $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]
        rect viali $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]
    }
    rect metal1 $left $bottom $right $top
}

rect nwell $left [expr {$prow - 0.5}] $right [expr {[lindex $vdd_rail 1] + 0.2}]
rail {*}$vdd_rail nsubdiff nsubdiffcont
rail {*}$vss_rail psubdiff psubdiffcont

# ---- ports ---------------------------------------------------------------------------
proc pin {name index layer x0 y0 x1 y1} {
    box values [to_grid $x0] [to_grid $y0] [to_grid $x1] [to_grid $y1]
    label $name c $layer
    port make $index
}

set ck [dict get $tracks 0]
set mod [dict get $tracks [dict get $track_of MOD]]
set po [dict get $tracks [dict get $track_of PO]]
pin VDD 1 metal1 $left [lindex $vdd_rail 0] [expr {$left + 0.6}] [lindex $vdd_rail 1]
pin VSS 2 metal1 $left [lindex $vss_rail 0] [expr {$left + 0.6}] [lindex $vss_rail 1]
pin CK  3 metal2 $left [expr {[lindex $ck 0] - [lindex $ck 1] / 2}] \
    [expr {$left + 0.4}] [expr {[lindex $ck 0] + [lindex $ck 1] / 2}]
pin MOD 4 metal2 [expr {$right - 0.4}] [expr {[lindex $mod 0] - [lindex $mod 1] / 2}] \
    $right [expr {[lindex $mod 0] + [lindex $mod 1] / 2}]
pin PO  5 metal2 [expr {$right - 0.4}] [expr {[lindex $po 0] - [lindex $po 1] / 2}] \
    $right [expr {[lindex $po 0] + [lindex $po 1] / 2}]

# ---- write ---------------------------------------------------------------------------
select top cell
writeall force presc45 {*}[cellname list children presc45]
gds write presc45.gds
quit -noprompt

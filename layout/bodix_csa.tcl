drc off
snap internal
units internal
load bodix_csa

set cells {}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::via${level}_draw
}

proc device {name type orient x y args} {
    global cells
    set params [dict merge [sky130::${type}_defaults] {nf 1 guard 0} $args]
    set key [list $type $params]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$type {*}$params]
    }
    # the generator centres the cell on its poly, so one gate contact moves the channel off the origin
    set top [dict get $params topc]
    set bottom [dict get $params botc]
    if {$top && !$bottom} {set y [expr {$y + 0.18}]}
    if {$bottom && !$top} {set y [expr {$y - 0.18}]}
    box values 0 0 0 0
    getcell [dict get $cells $key] $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# tap strip along its long side, contacts down the middle
proc tap {diff contact x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set c [expr {($y0 + $y1) / 2.0}]
        rect $contact [expr {$x0 + 0.2}] [expr {$c - 0.085}] [expr {$x1 - 0.2}] [expr {$c + 0.085}]
        rect li [expr {$x0 + 0.12}] [expr {$c - 0.165}] [expr {$x1 - 0.12}] [expr {$c + 0.165}]
        rect mcon [expr {$x0 + 0.25}] [expr {$c - 0.085}] [expr {$x1 - 0.25}] [expr {$c + 0.085}]
        rect m1 [expr {$x0 + 0.19}] [expr {$c - 0.145}] [expr {$x1 - 0.19}] [expr {$c + 0.145}]
    } else {
        set c [expr {($x0 + $x1) / 2.0}]
        rect $contact [expr {$c - 0.085}] [expr {$y0 + 0.2}] [expr {$c + 0.085}] [expr {$y1 - 0.2}]
        rect li [expr {$c - 0.165}] [expr {$y0 + 0.12}] [expr {$c + 0.165}] [expr {$y1 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y0 + 0.25}] [expr {$c + 0.085}] [expr {$y1 - 0.25}]
        rect m1 [expr {$c - 0.145}] [expr {$y0 + 0.19}] [expr {$c + 0.145}] [expr {$y1 - 0.19}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pitch 2.86

# pmos mirror, three stacks of 1/2 units over 0.6/0.15 self-cascodes
# each stack: name, A row y, U row y, side of U (-1 below), first A x, units
set stacks {
    top    14.15 12.85 -1 5.23 {dummy load ref boost dummy}
    middle 10.31 11.61  1 3.80 {dummy load load load load dummy}
    bottom  8.67  7.37 -1 3.80 {dummy load load load load dummy}
}
foreach {stack ya yu side x0 roles} $stacks {
    set s [expr {-$side}]
    if {$s > 0} {set agate {topc 1 botc 0}; set ugate {topc 0 botc 1}} else {set agate {topc 0 botc 1}; set ugate {topc 1 botc 0}}
    set actives {}
    set loads {}
    set drains {}
    for {set k 0} {$k < [llength $roles]} {incr k} {
        set role [lindex $roles $k]
        set xa [expr {$x0 + $k * $pitch}]
        set xu [expr {$xa + 1.365}]
        device ${stack}_a$k $pfet 0 $xa $ya w 1 l 2 {*}$agate
        device ${stack}_u$k $pfet 0 $xu $yu w 0.6 l 0.15 {*}$ugate

        # A drain down to U source
        rect m1 [expr {$xa + 1.03}] [expr {min($ya - $s*0.5, $yu + $s*0.3)}] [expr {$xa + 1.26}] [expr {max($ya - $s*0.5, $yu + $s*0.3)}]
        via 1 [expr {$xa - 1.145}] $ya

        if {$role eq "dummy"} {
            via 1 [expr {$xa + 1.145}] $ya
            rect m1 [expr {$xa - 1.26}] [expr {min($ya + $s*0.4, $ya + $s*0.935)}] [expr {$xa - 0.9}] [expr {max($ya + $s*0.4, $ya + $s*0.935)}]
            rect m1 [expr {$xu - 0.335}] [expr {min($yu + $s*0.3, $yu + $s*0.53)}] [expr {$xu + 0.335}] [expr {max($yu + $s*0.3, $yu + $s*0.53)}]
            rect m1 [expr {$xu - 0.335}] [expr {min($yu - $s*0.3, $yu - $s*0.735)}] [expr {$xu - 0.04}] [expr {max($yu - $s*0.3, $yu - $s*0.735)}]
            continue
        }
        lappend actives $k
        switch $role {
            load {
                via 1 [expr {$xa + 1.145}] [expr {$ya - $s*0.7}]
                via 1 [expr {$xu + 0.22}] $yu
                lappend loads [expr {$xa + 1.145}]
                lappend drains [expr {$xu + 0.22}]
            }
            ref {
                rect m1 [expr {$xu + 0.04}] [expr {min($yu - $s*0.3, $yu - $s*0.735)}] [expr {$xu + 0.335}] [expr {max($yu - $s*0.3, $yu - $s*0.735)}]
            }
            boost {
                via 1 [expr {$xu + 0.22}] $yu
                rect m2 [expr {$xu + 0.22}] [expr {$yu - 0.13}] 20.3 [expr {$yu + 0.13}]
                via 1 20.3 $yu
            }
        }
    }

    # gate lines, both tied to the ib_csa spine
    set first [expr {$x0 + [lindex $actives 0] * $pitch}]
    set last [expr {$x0 + [lindex $actives end] * $pitch}]
    set ygate [expr {$ya + $s*0.82}]
    rect m1 [expr {$first - 0.98}] [expr {$ygate - 0.115}] [expr {$last + 0.98}] [expr {$ygate + 0.115}]
    via 1 $first $ygate
    rect m2 1.9 [expr {$ygate - 0.13}] $first [expr {$ygate + 0.13}]
    via 1 1.9 $ygate
    set ygate [expr {$yu - $s*0.635}]
    rect m1 [expr {$first + 1.22}] [expr {$ygate - 0.1}] [expr {$last + 1.51}] [expr {$ygate + 0.1}]
    via 1 [expr {$first + 1.365}] $ygate
    rect m2 1.9 [expr {$ygate - 0.13}] [expr {$first + 1.365}] [expr {$ygate + 0.13}]
    via 1 1.9 $ygate

    # vdda over the A row, load_mid between the rows, out over the U row
    rect m2 [expr {$x0 - 1.145}] [expr {$ya - 0.13}] 20.95 [expr {$ya + 0.13}]
    via 1 20.95 $ya
    set ymid [expr {$ya - $s*0.7}]
    rect m2 1.35 [expr {$ymid - 0.13}] [lindex $loads end] [expr {$ymid + 0.13}]
    via 1 1.35 $ymid
    rect m2 0.8 [expr {$yu - 0.13}] [lindex $drains end] [expr {$yu + 0.13}]
    via 1 0.8 $yu
}

# spines: out, load_mid, ib_csa on the left, bst and vdda on the right
rect m1 0.65 2.82 0.95 12.98
rect m1 1.2 7.84 1.5 13.58
rect m1 1.75 6.6 2.05 15.1
rect m1 20.15 1.87 20.45 12.98

# bias diode and tail, ib_fb line on top
set yft 5.6
device fb_diode $pfet 0 4.6 $yft w 0.42 l 4 topc 1 botc 0
device tail $pfet 0 9.46 $yft w 0.42 l 4 topc 1 botc 0
rect m1 2.62 6.045 11.44 6.245
rect m1 6.63 5.7 6.86 6.1
rect m1 6.45 5.85 6.86 6.1
via 1 2.455 $yft
via 1 7.315 $yft
rect m2 2.455 [expr {$yft - 0.13}] 20.95 [expr {$yft + 0.13}]
via 1 20.95 $yft
rect m1 11.49 4.6 11.72 5.5
via 1 11.605 4.75

# discharge pair, common orientation
set yd 3.9
device discharge_a $pfet_lvt 0 6.585 $yd w 0.42 l 6 topc 0 botc 1
device discharge_b $pfet_lvt 0 13.445 $yd w 0.42 l 6 topc 0 botc 1
rect m1 3.325 4.0 3.555 4.9
rect m1 10.185 4.0 10.415 4.9
via 1 3.44 4.75
via 1 10.3 4.75
rect m2 3.44 4.62 11.605 4.88
via 1 9.73 $yd
via 1 16.59 $yd
rect m2 16.46 3.71 17.04 4.09
rect m2 16.59 3.77 22.05 4.03
via 1 22.05 $yd

# input, cascode and booster devices
set yn 1.35
device input $nfet 90 5.44 $yn w 8 l 0.3
device cascode $nfet_lvt 90 5.44 2.45 w 4 l 0.15
device booster $nfet_lvt 90 14.64 $yn w 8 l 0.5

# drain_in from the input drain to the cascode source and the booster gate
rect m1 3.44 1.53 7.44 2.345
rect m1 8.9 1.53 9.44 1.99
rect m1 8.9 1.76 10.45 1.99
rect m1 10.25 1.2 10.45 1.99

# in from the discharge pair down to the input gate
rect m2 9.67 1.35 9.93 3.9
via 1 9.8 $yn

# out from the cascode drain to its spine
rect m1 3.44 2.555 7.44 3.05
rect m1 0.65 2.82 3.6 3.05

# gate contacts too small alone
rect m1 0.8 1.205 1.28 1.495
rect m1 2.7 2.305 3.28 2.595
rect m1 7.6 2.305 8.2 2.595

# bst from the booster drain to its spine
rect m1 17.5 1.63 18.64 2.1
rect m1 17.5 1.87 20.45 2.1

# sources to the ring
rect m1 2.0 0.3 9.0 1.17
rect m1 11.0 0.3 18.0 1.07

# booster capacitor over the booster, bottom plate on vssa
set cap sky130_fd_pr__cap_mim_m3_1
set capm [magic::gencell_makecell sky130::$cap {*}[dict merge [sky130::${cap}_defaults] {w 2.1 l 2.1}]]
box values 0 0 0 0
getcell $capm child 0 0 parent 16.5um 1.5um
identify booster_cap
select clear
rect m4 16.0 2.3 16.6 3.45
rect m4 16.0 3.05 20.5 3.45
rect m3 20.0 2.95 20.6 3.55
via 3 20.3 3.25
via 2 20.3 3.25
via 1 20.3 3.25
rect m1 20.15 3.0 20.45 3.5
via 2 17.3 0.45
via 1 17.3 0.3

# feedback capacitor alone in its vssa guard, which keeps the 1.34 um of capm.11 and opens for fb
set capf [magic::gencell_makecell sky130::$cap {*}[dict merge [sky130::${cap}_defaults] {w 1.58 l 1.58}]]
box values 0 0 0 0
getcell $capf child 0 0 parent 12.5um 9.0um
identify feedback_cap
select clear
rect m3 9.28 6.51 12.05 6.81
rect m3 12.95 6.51 14.82 6.81
rect m3 9.28 11.19 14.82 11.49
rect m3 9.28 6.51 9.58 11.49
rect m3 14.52 6.51 14.82 11.49
rect m3 0.1 6.51 9.58 6.81
via 2 0.25 6.66
via 1 0.25 6.66

# fb down to the discharge gate, in down to the input gate
rect m3 12.35 3.2 12.65 8.1
via 2 12.5 3.355
via 1 12.5 3.355
rect m4 9.5 8.8 11.5 9.2
rect m4 9.5 2.3 10.1 9.2
rect m3 9.5 2.3 10.1 2.9
via 3 9.8 2.6
via 2 9.8 2.6

# substrate ring on vssa
set width 22.3
set height 16.85
tap psd psc 0 0 $width 0.5
tap psd psc 0 [expr {$height - 0.5}] $width $height
tap psd psc 0 0 0.5 $height
tap psd psc [expr {$width - 0.5}] 0 $width $height

# n-well with its vdda taps
rect nwell 2.1 3.2 21.34 15.9
tap nsd nsc 2.5 15.3 21.16 15.72
tap nsd nsc 20.74 3.6 21.16 15.72

# ports
pin in metal2 9.67 2.0 9.93 2.2
pin out metal1 0.65 5.0 0.95 5.2
pin fb metal1 14.0 3.255 14.3 3.455
pin bst metal1 20.15 8.0 20.45 8.2
pin cg metal1 3.05 2.35 3.25 2.55
pin vbl metal1 5.0 3.255 5.3 3.455
pin ib_csa metal1 1.75 10.0 2.05 10.2
pin ib_fb metal1 4.0 6.045 4.3 6.245
pin vdda metal1 20.85 10.0 21.05 10.2
pin vssa metal1 0.2 8.0 0.3 8.2

file mkdir build/layout
gds write build/layout/bodix_csa.gds
quit -noprompt

# hauvra_slice: one comparator (design/spice/hauvra_slice.spice) drawn in Magic (architecture, section 10; R3, R13).
# Run by `make layout` from build/layout; writes hauvra_slice.mag, its device cells and hauvra_slice.gds.
#
# Plan, top to bottom:
#   - the capacitor array: s1's DAC in the left half, s2's in the mirrored right half. Rows of one met3 bottom plate
#     each (one binary group, a half-step unit, Cfix or a dummy row); the groups' rows are placed common-centroid
#     about the centre row (group 0). Each s row's met4 strap runs along its row over its own plate to one spine per
#     half at the inner end; the plate's met2 bus runs under its own plate to the outer end, where one met3 drop
#     per net goes down to the routing channel. The half step's second unit (top on its middle plate) leaves at the
#     outer end through a met3 pad. Dummies (top and plate on vdd) fill each row out to an outer column, and a
#     dummy row closes the array above and below.
#   - the d nodes' integration units, one row a side in the array's style, just above channel A1;
#   - four rows of transistors (stage, latch core, SR latch, DAC drivers; Magic's sky130 generators, one finger
#     each, each with its own guard ring), each symmetric about the axis, each with its own two met2 channels:
#     A above (sources, drains, bulk ties; A1 also the array's drops), B below (gates). Nets with a gate and a
#     drain cross their row in met1 in the gaps; nets on several rows go between them in met3 lines.
#     One long row (380 um) gave the latch's outputs 25 fF, q 34 fF and shift 70 fF (design notes 15); four rows
#     keep each circuit's nets inside its own short row.
# Devices and unit counts are read from the leaf cells (design/xschem/*.cell), so a new Cfix needs no edit here.
# Routing is li/m1/m2, with m3 lines between the rows below the array; m3/m4 above belong to the array.

drc off
snap internal
set ROOT [file normalize [file join [file dirname [info script]] .. ..]]
cellname rename (UNNAMED) hauvra_slice
load hauvra_slice

# ---- parameters -------------------------------------------------------------------------------------------
set NR   16     ;# unit positions a row (group 5's half fills one row)
set PX   1.84   ;# unit pitch along a row: 1.0 um capm + 0.84 um (capm.2a)
set PY   2.48   ;# row pitch: 1.0 um capm + 1.34 um (capm.11) + 0.14 um plate surround (capm.3)
set SG   2.0    ;# centre line to each spine's inner edge: the spines 4 um apart, for little s1-s2 coupling
set XS   1.5    ;# spine's inner edge to the first unit of a row
set GAP  1.4    ;# between device outlines: 1.27 um between n-wells, and room for two met1 crossings
set TP   0.8    ;# channel track pitch: 0.4 um met2 tracks, 0.4 um apart
# DP: the met3 drops at the array's outer ends 2.4 um apart, not 0.9, so that a falling plate kicks its idle
# neighbours less (design notes 18)
set DP   2.4    ;# pitch of the met3 drops at the array's outer ends

# ---- the leaf cells ---------------------------------------------------------------------------------------
# Transistors: {name type w l d g s b}, one entry a finger (nf fingers become nf parallel devices of W/nf, which
# LVS merges). Capacitors: unit counts by instance name, and each one's width in CAPW.
set CAPW [dict create]
proc readcell {name} {
  global ROOT CAPW
  set f [open [file join $ROOT design xschem $name.cell]]
  set mos {}; set caps [dict create]
  foreach line [split [read $f] \n] {
    if {[regexp {^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+W=(\S+)\s+L=(\S+)\s+nf=(\d+)} $line \
           -> n d g s b t w l nf]} {
      for {set k 0} {$k < $nf} {incr k} { lappend mos [list $n:$k $t [expr {double($w) / $nf}] $l $d $g $s $b] }
    } elseif {[regexp {^(C[^\[\s]+)(?:\[(\d+):0\])?\s+(\S+)\s+(\S+)\s+cap_mim_m3_1\s+W=(\S+)\s+L=1\s} $line \
               -> n hi top bot w]} {
      dict set caps $n [expr {$hi eq "" ? 1 : $hi + 1}]
      dict set CAPW $name.$n $w
    }
  }
  close $f
  return [list $mos $caps]
}
lassign [readcell hauvra_dac] DACMOS DACCAP
lassign [readcell hauvra_stage1] STMOS STCAP
lassign [readcell hauvra_latch] LAMOS LACAP
set CFIX [dict get $DACCAP CF]
set NDINT [dict get $STCAP C1]
puts "hauvra_slice: Cfix $CFIX units a DAC, $NDINT integration units a d node"

# ---- drawing helpers (um, on the 5 nm grid) ---------------------------------------------------------------
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
  box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
  paint $layer
}
# via1: 0.26 um; met1 0.03 um beyond it along y, met2 along x (via.5a, met2.5, directional)
proc v1 {x y} {
  rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# via2: 0.28 um; met2 0.045 um beyond it along x (via2.4a), met3 0.03 all round
proc v2 {x y} {
  rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
  rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# via3: 0.32 um; met3 0.03 um beyond it along x (via3.5), met4 0.01 all round
proc v3 {x y} {
  rect m3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
  rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Terminals for the channels, net -> list of x. Each transistor row r has its own two met2 channels: A$r above it
# (sources, drains, bulk ties; channel A1 also takes the array's drops) and B$r below it (gates). Stubs are drawn
# once the tracks and the rows' heights are known: {channel net x kind y0 row}, y0 from the row's origin.
array set TERM {}
set STUBS {}
proc term {ch net x kind y0 {row 0}} {
  global TERM STUBS
  if {![info exists TERM($ch)]} { set TERM($ch) [dict create] }
  dict lappend TERM($ch) $net $x
  lappend STUBS [list $ch $net $x $kind $y0 $row]
}

# ---- the transistor rows ----------------------------------------------------------------------------------
# Four rows, each symmetric about the slice's axis (x = 0), so that the latch's and the stage's halves are mirror
# images. The rows are stacked below the array so that each circuit's nets stay inside one short row:
#   1. the stage: the input pair's common-centroid quad (M1 M2 M2 M1) on the axis, then the cmp inverter (its PMOS
#      left, its NMOS right), the compare switches and the d reset (d's ends meet the integration units' drops,
#      about 23 um out), s precharge;
#   2. the latch's core and the first inverter of each output, out1's and out2's devices next to the axis;
#   3. the SR latch on the axis (q and qb cross there) and the set/clr chains outward;
#   4. the DAC drivers, each side's shift-gated devices inward (shift stays short), the b-gated ones outward.
# Each device is generated with its gate contact below and its guard ring's side in met1 (the bulk tie), then
# moved to its place. From the measured centre (ox, oy) and half outline (fx, fy), the generator's geometry gives:
# source and drain stripes at ox -/+ (l/2 + 0.145), tops at oy + fy - 0.475, w long; the gate contact 0.39 um
# below them; the ring's met1 at ox - fx.
set NAMECOUNT 0
proc gen {dev net flip row} {
  global NAMECOUNT
  set inst "m[incr NAMECOUNT]"
  lassign $dev name type w l
  # each device generated apart from the others (two identical cells may not sit on each other), then moved
  set x0 [expr {0.265 + 20 * $NAMECOUNT}]
  box ${x0}um [expr {-300 * $row}]um ${x0}um [expr {-300 * $row}]um
  # a device right of the axis is the mirror image: drain on the left stripe, ring tie on the right side
  set tie [expr {$flip ? "viagr" : "viagl"}]
  magic::gencell sky130::sky130_fd_pr__$type $inst w $w l $l nf 1 guard 1 topc 0 botc 1 $tie 100 \
    full_metal 1 viasrc 100 viadrn 100 viagate 100
  select cell $inst
  lassign [box values] x1 y1 x2 y2
  select clear
  return [list $inst [expr {($x2 - $x1) / 200.0}] $dev $net $flip $row]
}
proc put {rec left} {
  global ROWINST ROWDEV
  lassign $rec inst wid dev net flip row
  lassign $dev name type w l d gnet s b
  set d [dict get $net $d]; set gnet [dict get $net $gnet]; set s [dict get $net $s]; set b [dict get $net $b]
  select cell $inst
  lassign [box values] x1 y1 x2 y2
  move to [g $left]um [g [expr {$y1 / 200.0}]]um
  select cell $inst
  lassign [box values] x1 y1 x2 y2
  select clear
  set bx [expr {$left + 0.265}]
  set ox [expr {($x1 + $x2) / 400.0}]; set oy [expr {($y1 + $y2) / 400.0}]
  set oy [expr {$oy + 300.0 * $row}]
  set fx [expr {$ox - $bx}]; set fy $oy
  set sdx [expr {$l / 2.0 + 0.145}]
  set ytop [expr {$oy + $fy - 0.475}]
  set m [expr {$flip ? -1 : 1}]
  term A$row $s [expr {$ox - $m * $sdx}] m1 [expr {$ytop - 0.1}] $row
  term A$row $d [expr {$ox + $m * $sdx}] m1 [expr {$ytop - 0.1}] $row
  term A$row $b [expr {$ox - $m * $fx}] m1 [expr {$oy + $fy - 0.2}] $row
  term B$row $gnet $ox m1 [expr {$ytop - $w - 0.3}] $row
  lappend ROWINST($row) $inst
  lappend ROWDEV($row) [list [expr {$x1 / 200.0}] [expr {$x2 / 200.0}]]
  return [expr {$x2 / 200.0}]
}

# Net maps: each cell's own names to the slice's.
proc dacmap {side} {
  set m [dict create s s$side shift shift rst_b rst_b vdd vdd vss vss h [expr {$side == 1 ? "hp" : "hn"}]]
  foreach k {0 1 2 3 4 5} {
    dict set m b\[$k\] [expr {$side == 1 ? "dp$k" : "dn$k"}]
    dict set m bot$k "bot$k.$side"; dict set m x$k "x$k.$side"
  }
  foreach n {hb hm xh} { dict set m $n "$n.$side" }
  return $m
}
set STMAP [dict create]
foreach n {vip vin s1 s2 d1 d2 rst_b cmp_b dres vdd vss x1 x2 cmp} { dict set STMAP $n $n }
set LAMAP [dict create]
foreach n {d1 d2 dres_b q qb vdd vss n1 n2 out1 out2 set0 setb set clr0 clrb clr pq1 pq2} { dict set LAMAP $n "$n" }
foreach n {n1 n2 out1 out2 set0 setb set clr0 clrb clr pq1 pq2} { dict set LAMAP $n "l.$n" }

proc pick {list names} {
  set out {}
  foreach n $names { foreach d $list { if {[regexp "^${n}:\\d+\$" [lindex $d 0]]} { lappend out $d } } }
  return $out
}
# Each row's first (left) side, outer end first, as {cell device}; the second side is its mirror image.
# Row 2: out1 is drained by M5 M3 M7 on the left, next to the axis, and read by M4 M6 and its buffer M13 M14 on
# the right: its gate loads all on one side, so that out1 and out2 overlap only where they cross (channel A2; with
# the buffer beside the drains they overlapped in channel B2 too, next to dres_b, 0.5 fF apart, and every compare
# went to q = 1; design notes 15). The stack node's M9 and M1 outermost, M1 where d1 comes down.
# Row 3: NOR qb (M18 M16 M15 M17) next to the axis, so qb reaches NOR q's gates (M22 M20) over four devices.
set SIDES(1) {{st M5} {st M7} {st M9} {st M3} {st M11}}
set SIDES(2) {{la M1} {la M9} {la M12} {la M11} {la M7} {la M3} {la M5}}
set SIDES(3) {{la M24} {la M23} {la M26} {la M25} {la M17} {la M15} {la M16} {la M18}}
set SIDES(4) {}
foreach k {2 4 6 8 10 12 14 16 18 20 22 24 26 28} { lappend SIDES(4) [list da M$k] }
foreach k {1 3 5 7 9 11 13 15 17 19 21 23 25 27 29} { lappend SIDES(4) [list da M$k] }
set NTROW 4
# the mirror device of the second side (the stage's cmp inverter is split: its PMOS left, its NMOS right)
set MIRDEV [dict create st.M11 st.M12]
foreach {a b} {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M13 M12 M14 M23 M27 M24 M28 M25 M29 M26 M30
               M15 M19 M16 M20 M17 M21 M18 M22} { dict set MIRDEV la.$a la.$b; dict set MIRDEV la.$b la.$a }
foreach {a b} {M3 M4 M5 M6 M7 M8 M9 M10} { dict set MIRDEV st.$a st.$b; dict set MIRDEV st.$b st.$a }
for {set k 1} {$k <= 29} {incr k} { dict set MIRDEV da.M$k da.M$k }
proc sidedevs {list side} {
  global LAMOS STMOS DACMOS LAMAP STMAP
  set out {}
  foreach e $list {
    lassign $e c n
    switch $c {
      la { foreach d [pick $LAMOS $n] { lappend out [list $d $LAMAP] } }
      st { foreach d [pick $STMOS $n] { lappend out [list $d $STMAP] } }
      da { foreach d [pick $DACMOS $n] { lappend out [list $d [dacmap $side]] } }
    }
  }
  return $out
}
set QUAD [list {*}[lrange [pick $STMOS M1] 0 0] {*}[lrange [pick $STMOS M2] 0 0] \
               {*}[lrange [pick $STMOS M2] 1 1] {*}[lrange [pick $STMOS M1] 1 1]]
set XC 0.0   ;# the slice's axis
for {set r 1} {$r <= $NTROW} {incr r} {
  set ROWINST($r) {}; set ROWDEV($r) {}
  set xr [expr {$GAP / 2.0}]
  if {$r == 1} {
    # the quad, centred on the axis
    set recs {}; set tot [expr {-$GAP}]; set i 0
    foreach d $QUAD {
      set rec [gen $d $STMAP [expr {[incr i] > 2}] 1]; lappend recs $rec
      set tot [expr {$tot + [lindex $rec 1] + $GAP}]
    }
    set x [expr {-$tot / 2.0}]
    foreach rec $recs { set x [expr {[put $rec $x] + $GAP}] }
    set xr $x
  }
  set xl [expr {-$xr}]
  foreach e [sidedevs [lreverse $SIDES($r)] 1] {
    set rec [gen {*}$e 0 $r]
    set left [expr {$xl - [lindex $rec 1]}]
    put $rec $left
    set xl [expr {$left - $GAP}]
  }
  set S2 {}
  foreach e $SIDES($r) { lassign $e c n; lappend S2 [list $c [lindex [split [dict get $MIRDEV $c.$n] .] 1]] }
  set x [expr {$r == 1 ? $xr : $GAP / 2.0}]
  foreach e [sidedevs [lreverse $S2] 2] {
    set rec [gen {*}$e 1 $r]
    set x [expr {[put $rec $x] + $GAP}]
  }
}

# The mirror image of each net: the rows are drawn symmetric about the axis, and so are the crossings and tracks.
proc mir {net} {
  foreach {a b} {s1 s2 d1 d2 vip vin x1 x2 q qb hp hn l.out1 l.out2 l.n1 l.n2 l.set0 l.clr0 l.setb l.clrb
                 l.set l.clr l.pq1 l.pq2 dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5} {
    if {$net eq $a} { return $b }; if {$net eq $b} { return $a }
  }
  if {[regexp {^(.*)\.([12])$} $net -> base side]} { return "$base.[expr {3 - $side}]" }
  return $net
}

# ---- the capacitor array ----------------------------------------------------------------------------------
# Rows, bottom to top, the same in both halves: {units plate top}; top s leaves through the spine, any other top
# through the outer pad. Group k's two rows sit at equal distances above and below group 0's row.
set below {}; set above {}
foreach k {4 5 3 2 1} {
  set n [dict get $DACCAP C$k]
  lappend below [list [expr {$n / 2}] bot$k s]; lappend above [list [expr {$n - $n / 2}] bot$k s]
}
set left $CFIX
set i 0
while {$left > 0} {
  set n [expr {min($NR, $left)}]; incr left -$n
  if {$i % 2} { lappend above [list $n vdd s] } else { lappend below [list $n vdd s] }
  incr i
}
# half step: CH1 on s, CH2 on the middle plate, each as wide as its description says (they make up for the
# middle plate's parasitic); a fourth entry of a row is its units' width, 1 um where none is given. Each sits one
# Cfix row beyond group 1's, between two Cfix rows (plates on vdd, straps on s): the middle plate floats while the
# stage integrates, so a falling plate beside it would shift s through CH1 as an extra part of that group (beside
# group 1's rows it made group 1 about 0.12 of a unit heavy, design notes 26).
set above [linsert $above 6 [list 1 hm s [dict get $CAPW hauvra_dac.CH1]]]
set below [linsert $below 6 [list 1 hb hm [dict get $CAPW hauvra_dac.CH2]]]
set ROWS [list [list [expr {$NR + 2}] vdd vdd]]
foreach r [lreverse $below] { lappend ROWS $r }
lappend ROWS [list [dict get $DACCAP C0] bot0 s]
foreach r $above { lappend ROWS $r }
lappend ROWS [list [expr {$NR + 2}] vdd vdd]
set NROWS [llength $ROWS]

# Drop order at each outer end, innermost first, and the x of every drop (the spines' included): their
# terminals in channel A are known before the array's height is. The middle plate's drop is innermost, beside hb's
# alone, with vdd's between hb and the groups' drops: beside group 0's and 1's drops it gave each about 0.5 fF to
# the floating middle plate, 0.2 to 0.3 fF this way (design notes 26).
set DROPS {hm hb vdd bot0 bot1 bot2 bot3 bot4 bot5}
set U0 [expr {$SG + $XS}]
set UEND [expr {$U0 + ($NR + 1) * $PX + 1.0}]   ;# the outer dummy column
set UDROP [expr {$UEND + 0.64 + 1.5 + 0.6 + 1.0}]
# x of a half-coordinate u (distance from the axis) on side 1 (left) or 2 (right)
proc hx {side u} { global XC; return [expr {$side == 1 ? $XC - $u : $XC + $u}] }
proc hrect {side layer u1 y1 u2 y2} { rect $layer [hx $side $u1] $y1 [hx $side $u2] $y2 }
proc netof {side n} {
  if {$n in {vdd vss}} { return $n }
  if {$n eq "s"} { return s$side }
  if {$n eq "d"} { return d$side }
  return "$n.$side"
}
set UD [expr {$U0 + ($NDINT - 1) * $PX + 1.0}]   ;# the d row's last capm edge
set DROPX [dict create]
for {set side 1} {$side <= 2} {incr side} {
  dict set DROPX $side:s$side [hx $side [expr {$SG + 0.42}]]
  # the d row below the array: its top's pad and its plate's end go straight down to channel A
  dict set DROPX $side:d$side [hx $side [expr {$UD + 1.8}]]
  dict set DROPX $side:vss [hx $side [expr {$UD + 0.44}]]
  foreach r $ROWS {
    foreach n [lrange $r 1 2] {
      if {$n eq "s"} continue
      dict set DROPX $side:[netof $side $n] [hx $side [expr {$UDROP + [lsearch $DROPS $n] * $DP}]]
    }
  }
}
dict for {key x} $DROPX { lassign [split $key :] side net; dict lappend TERM(A1) $net $x }

# ---- crossings between rows: met3 lines --------------------------------------------------------------------
# A net on several rows goes from its lowest channel of one row to its highest of the next by a met3 line with a
# via2 at each end, near its terminals' mean and 0.9 um from any other met3 line below the array (drops included).
# The mirror net crosses at the mirror image; a net that is its own mirror crosses twice, at +-x.
# the timing-critical nets, kept clear of others in the channels and between the rows
set PRIO {l.out1 l.out2 q qb d1 d2}
set M3X {}
dict for {key x} $DROPX { lassign [split $key :] side net; lappend M3X [list $x [expr {$net in $PRIO ? 3.0 : 1.6}]] }
# M3X: {x clearance}; the timing-critical nets' lines keep other lines 3 um off
proc freex {x} { global M3X; foreach u $M3X { lassign $u ux ur; if {abs($ux - $x) < $ur} { return 0 } }; return 1 }
proc rowsof {net} {
  global TERM NTROW
  set rows {}
  for {set r 1} {$r <= $NTROW} {incr r} {
    if {[dict exists $TERM(A$r) $net] || [dict exists $TERM(B$r) $net]} { lappend rows $r }
  }
  return $rows
}
for {set r 1} {$r <= $NTROW} {incr r} {
  foreach ch "A$r B$r" { if {![info exists TERM($ch)]} { set TERM($ch) [dict create] } }
}
set ALLNETS {}
foreach ch [array names TERM] { lappend ALLNETS {*}[dict keys $TERM($ch)] }
set M3J {}
set done {}
foreach net [lsort -unique $ALLNETS] {
  if {$net in $done} continue
  set pn [mir $net]; lappend done $net $pn
  set rows [rowsof $net]
  foreach r1 [lrange $rows 0 end-1] r2 [lrange $rows 1 end] {
    set cu [expr {[dict exists $TERM(B$r1) $net] ? "B$r1" : "A$r1"}]
    set cl [expr {[dict exists $TERM(A$r2) $net] ? "A$r2" : "B$r2"}]
    set xs [concat [dict get $TERM($cu) $net] [expr {[dict exists $TERM($cl) $net] ? [dict get $TERM($cl) $net] : {}}]]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    # vdd and vss: at their terminals' mean distance from the axis, off the latch's crossings there; other nets that
    # are their own mirror cross near the axis
    if {$pn eq $net && $net in {vdd vss}} {
      set mean 0.0; foreach x $xs { set mean [expr {$mean + abs($x) / [llength $xs]}] }
      set mean [expr {max($mean, 0.45)}]
    } elseif {$pn eq $net} { set mean [expr {abs($mean) < 0.45 ? 0.45 : abs($mean)}] }
    set dk ""
    foreach side {1 2} { if {$net ni {vdd vss} && [dict exists $DROPX $side:$net]} { set dk $side:$net } }
    if {$dk ne "" && $r1 == 1} {
      # a net that comes down from the array continues its drop's met3 line (hm's crossing 1.6 um from d1's, near
      # the mean, coupled hm into d1 on an earlier drawing)
      set x [dict get $DROPX $dk]
    } else {
      for {set k 0} {1} {incr k} {
        set x [expr {$mean + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * 0.05}]
        if {[freex $x] && [freex [expr {-$x}]] && abs($x) >= 0.45} break
      }
    }
    set cl3 [expr {$net in $PRIO ? 3.0 : 1.6}]
    lappend M3X [list $x $cl3] [list [expr {-$x}] $cl3]
    foreach {n xx} [list $net $x $pn [expr {-$x}]] {
      dict lappend TERM($cu) $n $xx; dict lappend TERM($cl) $n $xx
      lappend M3J [list $n $xx $cu $cl]
    }
  }
}

# ---- crossings of a row: met1 in the gaps ------------------------------------------------------------------
# Nets with terminals above and below a row cross it in met1, in a gap near their terminals' mean; the mirror net
# crosses at the mirror image (slot 0.45 um into a gap mirrors to 0.95 um into the mirror gap), and so does a net
# that is its own mirror.
for {set r 1} {$r <= $NTROW} {incr r} {
  set GAPS {}
  foreach dv [lsort -real -index 0 $ROWDEV($r)] { lappend GAPS [list [lindex $dv 1] {}] }
  set GAPS [lrange $GAPS 0 end-1]
  set NG [llength $GAPS]
  # no crossing between the quad's fingers or beside it: cmp's crossings ran beside x2's drains only (more cmp on
  # x2 than x1, the imbalance that design notes 15 found to fail the slice), or beside s1's outer sources only
  if {$r == 1} { for {set i [expr {$NG / 2 - 2}]} {$i <= $NG / 2 + 2} {incr i} { lset GAPS $i 1 {0.45 0.95} } }
  set done {}
  foreach net [lsort [dict keys $TERM(B$r)]] {
    if {![dict exists $TERM(A$r) $net] || $net in $done} continue
    set pn [mir $net]
    lappend done $net $pn
    set xs [concat [dict get $TERM(A$r) $net] [dict get $TERM(B$r) $net]]
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set best -1; set bd 1e9
    for {set i 0} {$i < $NG} {incr i} {
      lassign [lindex $GAPS $i] gx used
      foreach off {0.45 0.95} {
        set moff [expr {$off == 0.45 ? 0.95 : 0.45}]; set mi [expr {$NG - 1 - $i}]
        if {$off in $used} continue
        if {$moff in [lindex $GAPS $mi 1] || ($mi == $i && $moff == $off)} continue
        if {abs($gx + $off - $mean) < $bd} { set bd [expr {abs($gx + $off - $mean)}]; set best [list $i $off] }
      }
    }
    if {$best == -1} { error "row $r: no gap left for $net" }
    lassign $best i off
    set x [expr {[lindex $GAPS $i 0] + $off}]
    lset GAPS $i 1 [concat [lindex $GAPS $i 1] $off]
    term A$r $net $x jump 0 $r; dict lappend TERM(B$r) $net $x
    # a net that is its own mirror crosses twice, at the mirror images (one crossing by the quad's inner
    # fingers loaded x2 with more cmp than x1)
    if {1} {
      set mi [expr {$NG - 1 - $i}]; set moff [expr {$off == 0.45 ? 0.95 : 0.45}]
      lset GAPS $mi 1 [concat [lindex $GAPS $mi 1] $moff]
      set x [expr {[lindex $GAPS $mi 0] + $moff}]
      term A$r $pn $x jump 0 $r; dict lappend TERM(B$r) $pn $x
    }
  }
}

# ---- channels: left-edge track assignment -----------------------------------------------------------------
# Track indices (drawn once the rows are stacked). Items: a net with its mirror on one track when their spans are
# apart (the track then symmetric), else the two on adjacent tracks; self-mirrored nets alone. Left-edge order,
# first free track.
set SPLIT [dict create]
proc channel {ch} {
  global TERM TP PRIO
  set segs {}
  set span [dict create]
  dict for {net xs} $TERM($ch) { dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] }
  set items {}; set done {}
  foreach net [dict keys $span] {
    if {$net in $done} continue
    set pn [mir $net]; lappend done $net $pn
    lassign [dict get $span $net] lo hi
    if {$pn eq $net || ![dict exists $span $pn]} {
      lappend items [list $lo [list [list [list $net $lo $hi]]]]; continue
    }
    lassign [dict get $span $pn] plo phi
    if {$hi + 1.0 < $plo || $phi + 1.0 < $lo} {
      lappend items [list [expr {min($lo, $plo)}] [list [list [list $net $lo $hi] [list $pn $plo $phi]]]]
    } else {
      lappend items [list [expr {min($lo, $plo)}] [list [list [list $net $lo $hi]] [list [list $pn $plo $phi]]]]
    }
  }
  # Pairs that cross the axis go first, each on two tracks of its own with an empty track after it, so that both
  # nets of a pair see the same neighbours; the rest packs above them.
  set tracks {}; set ty [dict create]
  set cross {}; set rest {}
  foreach it [lsort -real -index 0 $items] {
    if {[llength [lindex $it 1]] == 2} { lappend cross $it } else { lappend rest $it }
  }
  # A pair whose two nets each keep to one side but for a crossing (the latch's out1 and out2: drains on one side,
  # the crossing to the other side's gates) is split: each net's own part, from its outer end to its innermost
  # terminal xt on its own side, shares track k with its mirror; only the crossing parts, from xt on, take tracks
  # k+1 and k+2, then an empty track. The stub at xt reaches both tracks. Other pairs take two whole tracks and an
  # empty one.
  set k 0
  foreach it $cross {
    lassign [lindex $it 1 0 0] net lo hi
    lassign [lindex $it 1 1 0] pn plo phi
    set own [expr {abs($lo) > abs($hi) ? -1 : 1}]
    set xt ""
    foreach x [dict get $TERM($ch) $net] {
      if {$x * $own > 0.5 && ($xt eq "" || abs($x) < abs($xt))} { set xt $x }
    }
    lappend tracks {{-1e9 1e9}} {{-1e9 1e9}} {{-1e9 1e9}}
    # only for a pair drawn as mirror images (not the quad's nets, interleaved about the axis)
    set mx {}; foreach x [dict get $TERM($ch) $pn] { lappend mx [g [expr {-$x}]] }
    set nx {}; foreach x [dict get $TERM($ch) $net] { lappend nx [g $x] }
    if {$xt ne "" && [lsort -real $mx] eq [lsort -real $nx]} {
      global SPLIT
      dict set ty $net $k; dict set ty $pn $k
      foreach {n a b kc x} [list $net $lo $hi [expr {$k + 1}] $xt $pn $plo $phi [expr {$k + 2}] [expr {-$xt}]] {
        if {$own * ($n eq $net ? 1 : -1) < 0} { set o1 $a; set o2 $x; set c1 $x; set c2 $b } \
        else { set o1 $x; set o2 $b; set c1 $a; set c2 $x }
        lappend segs [list $n $o1 $o2 $k] [list $n $c1 $c2 $kc]
        dict set SPLIT $ch $n [list $kc $x [expr {$own * ($n eq $net ? 1 : -1)}]]
      }
      # and an empty track after them: a net next to only one crossing part loaded out2 more than out1
      lappend tracks {{-1e9 1e9}}
      incr k 4
    } else {
      dict set ty $net $k; lappend segs [list $net $lo $hi $k]
      dict set ty $pn [expr {$k + 1}]; lappend segs [list $pn $plo $phi [expr {$k + 1}]]
      incr k 3
    }
  }
  # two free tracks after the last pair: the net beyond (cmp over x1 and x2) is then as far from both
  if {[llength $cross]} { lappend tracks {{-1e9 1e9}} }
  # The timing-critical nets (PRIO) pack first, nearest the row, and keep the track after them free over their
  # span: dres_b next to out1 and out2 in channel B2 loaded both.
  set r1 {}; set r2 {}
  foreach it $rest { if {[lindex $it 1 0 0 0] in $PRIO} { lappend r1 $it } else { lappend r2 $it } }
  set rest [concat $r1 $r2]
  foreach it $rest {
    set layers [lindex $it 1]
    for {set t 0} {1} {incr t} {
      set ok 1
      for {set k 0} {$k < [llength $layers]} {incr k} {
        foreach iv [lindex $layers $k] {
          lassign $iv net lo hi
          foreach used [lindex [concat $tracks [lrepeat [expr {$t + $k + 1}] {}]] [expr {$t + $k}]] {
            lassign $used ulo uhi
            if {!($hi + 1.0 < $ulo || $uhi + 1.0 < $lo)} { set ok 0 }
          }
        }
      }
      if {$ok} break
    }
    for {set k 0} {$k < [llength $layers]} {incr k} {
      while {[llength $tracks] <= $t + $k} { lappend tracks {} }
      foreach iv [lindex $layers $k] {
        lassign $iv net lo hi
        lset tracks [expr {$t + $k}] [concat [lindex $tracks [expr {$t + $k}]] [list [list $lo $hi]]]
        if {$net in $PRIO} {
          while {[llength $tracks] <= $t + $k + 1} { lappend tracks {} }
          lset tracks [expr {$t + $k + 1}] [concat [lindex $tracks [expr {$t + $k + 1}]] [list [list $lo $hi]]]
        }
        dict set ty $net [expr {$t + $k}]
        lappend segs [list $net $lo $hi [expr {$t + $k}]]
      }
    }
  }
  return [list $ty [llength $tracks] $segs]
}
set SEGS [dict create]
for {set r 1} {$r <= $NTROW} {incr r} {
  foreach ch "A$r B$r" { lassign [channel $ch] TK($ch) NT($ch) segs; dict set SEGS $ch $segs }
}
# The rows' heights from their stubs, and the rows stacked downward: each one's channel A 1.2 um below the
# channel B above it.
for {set r 1} {$r <= $NTROW} {incr r} {
  set TOP($r) 0.0; set BOT($r) -0.3
  foreach s $STUBS {
    lassign $s ch net x kind y0 row
    if {$row != $r || $kind ne "m1"} continue
    if {$ch eq "A$r"} {
      set TOP($r) [expr {max($TOP($r), $y0 + 0.3)}]
    } else {
      set BOT($r) [expr {min($BOT($r), $y0 - 0.3)}]
    }
  }
}
set ROWY(1) 0.0
for {set r 2} {$r <= $NTROW} {incr r} {
  set p [expr {$r - 1}]
  set yb [expr {$ROWY($p) + $BOT($p) - 0.6 - max($NT(B$p) - 1, 0) * $TP}]
  set ROWY($r) [expr {$yb - 1.2 - ($TOP($r) + 0.6 + max($NT(A$r) - 1, 0) * $TP)}]
}
for {set r 1} {$r <= $NTROW} {incr r} {
  foreach inst $ROWINST($r) {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$x1 / 200.0}]]um [g [expr {$y1 / 200.0 + 300 * $r + $ROWY($r)}]]um
    select clear
  }
}
for {set r 1} {$r <= $NTROW} {incr r} {
  foreach {ch y0 dir} [list A$r [expr {$ROWY($r) + $TOP($r) + 0.6}] 1 B$r [expr {$ROWY($r) + $BOT($r) - 0.6}] -1] {
    set YT($ch) [dict create]; set CHY($ch) [list $y0 $dir]
    dict for {net k} $TK($ch) { dict set YT($ch) $net [expr {$y0 + $dir * $k * $TP}] }
    foreach sg [dict get $SEGS $ch] {
      lassign $sg net lo hi k
      set y [expr {$y0 + $dir * $k * $TP}]
      rect m2 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
    }
  }
  puts "hauvra_slice: row $r, [llength $ROWINST($r)] devices at y = [g $ROWY($r)],\
    channels A $NT(A$r) and B $NT(B$r) tracks"
}
puts "hauvra_slice: array $NROWS rows a half"

set YD [expr {$TOP(1) + 0.6 + $NT(A1) * $TP + 2.6}]   ;# the d rows, 2.6 um above channel A1
set YA [expr {$YD + $PY}]                          ;# the array's bottom row

set DROPTOP [dict create]
for {set side 1} {$side <= 2} {incr side} {
  set slo 1e9; set shi -1e9
  for {set r 0} {$r < $NROWS} {incr r} {
    lassign [lindex $ROWS $r] n plate top wu
    if {$wu eq ""} { set wu 1.0 }
    set y [expr {$YA + $r * $PY}]
    set ue [expr {$U0 + ($n - 1) * $PX + $wu}]
    hrect $side m3 [expr {$U0 - 0.14}] [expr {$y - 0.14}] [expr {$ue + 0.64}] [expr {$y + 1.14}]   ;# plate (capm.3)
    for {set i 0} {$i < $n} {incr i} {
      set u [expr {$U0 + $i * $PX}]
      hrect $side mimcap $u $y [expr {$u + $wu}] [expr {$y + 1}]
      hrect $side mimcc [expr {$u + 0.08}] [expr {$y + 0.08}] [expr {$u + $wu - 0.08}] [expr {$y + 0.92}]   ;# capm.4
      # via2 to the plate's bus in the gap after each unit, 0.28 um from the capm (capm.8 asks 0.1)
      set uv [expr {$i < $n - 1 ? $u + $wu + 0.42 : $u + $wu + 0.38}]
      hrect $side via2 [expr {$uv - 0.14}] [expr {$y + 0.06}] [expr {$uv + 0.14}] [expr {$y + 0.34}]
    }
    # the plate's met2 bus under its own plate (low band), out to its net's drop
    set ud [expr {$UDROP + [lsearch $DROPS $plate] * $DP}]
    hrect $side m2 [expr {$U0 + 1.0}] [expr {$y + 0.03}] [expr {$ud + 0.19}] [expr {$y + 0.37}]
    set pn [netof $side $plate]
    v2 [hx $side $ud] [expr {$y + 0.2}]
    dict lappend DROPTOP $side:$pn [expr {$y + 0.2}]
    if {$top eq "s"} {
      # strap along the row over its own plate, from the spine
      hrect $side m4 $SG [expr {$y + 0.08}] [expr {$ue - 0.08}] [expr {$y + 0.92}]
      set slo [expr {min($slo, $y)}]; set shi [expr {max($shi, $y + 1.0)}]
      # dummies fill the row out to position NR + 1 (the ring's outer column), one position apart from the group
      # (capm.2b, 1.2 um between plates): their own plate, the top tied to it by a via3 beyond the last dummy, and
      # the plate to vdd by the high band
      set ud0 [expr {$U0 + ($n + 1) * $PX + $wu - 1.0}]   ;# a wider unit (the half step's) pushes them out
      set ude [expr {$U0 + ($NR + 1) * $PX + 1.0}]
      hrect $side m3 [expr {$ud0 - 0.14}] [expr {$y - 0.14}] [expr {$ude + 0.64}] [expr {$y + 1.14}]
      for {set u $ud0} {$u + 1.0 <= $ude + 1e-6} {set u [expr {$u + $PX}]} {
        hrect $side mimcap $u $y [expr {$u + 1}] [expr {$y + 1}]
        hrect $side mimcc [expr {$u + 0.08}] [expr {$y + 0.08}] [expr {$u + 0.92}] [expr {$y + 0.92}]
      }
      hrect $side m4 [expr {$ud0 + 0.08}] [expr {$y + 0.08}] [expr {$ude + 0.56}] [expr {$y + 0.92}]
      v3 [hx $side [expr {$ude + 0.38}]] [expr {$y + 0.3}]
      v2 [hx $side [expr {$ude + 0.38}]] [expr {$y + 0.78}]
      set uv [expr {$UDROP + [lsearch $DROPS vdd] * $DP}]
      hrect $side m2 [expr {$ude + 0.19}] [expr {$y + 0.62}] [expr {$uv + 0.19}] [expr {$y + 0.96}]
      v2 [hx $side $uv] [expr {$y + 0.78}]
      dict lappend DROPTOP $side:vdd [expr {$y + 0.78}]
    } else {
      # strap out at the outer end to a met3 pad 1.5 um beyond the last capm (capm.11), then the high band
      set pu [expr {$ue + 1.5}]
      hrect $side m4 [expr {$U0 + 0.08}] [expr {$y + 0.08}] [expr {$pu + 0.6}] [expr {$y + 0.92}]
      hrect $side m3 $pu [expr {$y + 0.1}] [expr {$pu + 0.6}] [expr {$y + 1.0}]
      v3 [hx $side [expr {$pu + 0.3}]] [expr {$y + 0.32}]
      v2 [hx $side [expr {$pu + 0.3}]] [expr {$y + 0.78}]
      set ut [expr {$UDROP + [lsearch $DROPS $top] * $DP}]
      hrect $side m2 [expr {$pu + 0.1}] [expr {$y + 0.62}] [expr {$ut + 0.19}] [expr {$y + 0.96}]
      v2 [hx $side $ut] [expr {$y + 0.78}]
      dict lappend DROPTOP $side:[netof $side $top] [expr {$y + 0.78}]
    }
  }
  # the spine, down below the array to a via3 and a met3 drop into channel A
  set ysp [expr {$YD - 2.0}]
  hrect $side m4 $SG $ysp [expr {$SG + 0.84}] $shi
  v3 [hx $side [expr {$SG + 0.42}]] $ysp
  dict lappend DROPTOP $side:s$side $ysp
}
# The integration units of d1 (left) and d2 (right), in the array's style, between the array and channel A, so
# that d's wiring stays short: a row of NDINT units on a vss plate, the top strap out to a met3 pad at the outer
# end, the pad and the plate's end each one met3 line down to channel A.
for {set side 1} {$side <= 2} {incr side} {
  set y $YD
  hrect $side m3 [expr {$U0 - 0.14}] [expr {$y - 0.14}] [expr {$UD + 0.64}] [expr {$y + 1.14}]
  for {set i 0} {$i < $NDINT} {incr i} {
    set u [expr {$U0 + $i * $PX}]
    hrect $side mimcap $u $y [expr {$u + 1}] [expr {$y + 1}]
    hrect $side mimcc [expr {$u + 0.08}] [expr {$y + 0.08}] [expr {$u + 0.92}] [expr {$y + 0.92}]
  }
  set pu [expr {$UD + 1.5}]
  hrect $side m4 [expr {$U0 + 0.08}] [expr {$y + 0.08}] [expr {$pu + 0.6}] [expr {$y + 0.92}]
  hrect $side m3 $pu [expr {$y + 0.1}] [expr {$pu + 0.6}] [expr {$y + 1.0}]
  v3 [hx $side [expr {$pu + 0.3}]] [expr {$y + 0.5}]
  dict lappend DROPTOP $side:d$side [expr {$y + 0.5}]
  hrect $side m3 [expr {$UD + 0.24}] [expr {$y + 0.5}] [expr {$UD + 0.64}] $y
  dict lappend DROPTOP $side:vss $y
}

# The tracks a terminal at x reaches: a split net's crossing track beyond xt, both tracks at xt, else its own.
proc ysfor {ch net x} {
  global YT SPLIT CHY TP
  set y [dict get $YT($ch) $net]
  if {![dict exists $SPLIT $ch $net]} { return [list $y] }
  lassign [dict get $SPLIT $ch $net] kc xt side
  lassign $CHY($ch) y0 dir
  set yc [expr {$y0 + $dir * $kc * $TP}]
  if {abs($x - $xt) < 0.01} { return [list $y $yc] }
  if {($x - $xt) * $side < 0} { return [list $yc] }
  return [list $y]
}
proc far {y0 ys} { set b [lindex $ys 0]; foreach y $ys { if {abs($y - $y0) > abs($b - $y0)} { set b $y } }; return $b }

# each drop: one met3 line from its highest row down to its track in channel A
dict for {key ys} $DROPTOP {
  lassign [split $key :] side net
  set x [dict get $DROPX $key]; set y [lindex [ysfor A1 $net $x] 0]
  rect m3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] [tcl::mathfunc::max {*}$ys]
  v2 $x $y
}

foreach s $STUBS {
  lassign $s ch net x kind y0 row
  set ys [ysfor $ch $net $x]
  if {$kind eq "jump"} {
    lappend ys {*}[ysfor B$row $net $x]
    rect m1 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { v1 $x $y }
  } else {
    set yr [expr {$y0 + $ROWY($row)}]
    rect m1 [expr {$x - 0.115}] [far $yr $ys] [expr {$x + 0.115}] $yr
    foreach y $ys { v1 $x $y }
  }
}
foreach j $M3J {
  lassign $j net x cu cl
  set y1 [lindex [ysfor $cu $net $x] 0]; set y2 [lindex [ysfor $cl $net $x] 0]
  rect m3 [expr {$x - 0.17}] $y2 [expr {$x + 0.17}] $y1
  v2 $x $y1; v2 $x $y2
}


# ---- labels: the ports in the schematic's order, then the probe nodes ------------------------------------
set PORTS {vip vin rst_b shift cmp_b dres dres_b dp5 dp4 dp3 dp2 dp1 dp0 dn5 dn4 dn3 dn2 dn1 dn0 hp hn q qb vdd vss}
proc lab {net idx} {
  global YT TERM NTROW SPLIT
  for {set r 1} {$r <= $NTROW} {incr r} {
    foreach ch "A$r B$r" {
      if {[dict exists $YT($ch) $net]} {
        set y [dict get $YT($ch) $net]; set xs [dict get $TERM($ch) $net]
        if {[dict exists $SPLIT $ch $net]} { set xs [list [lindex [dict get $SPLIT $ch $net] 1]] }
        break
      }
    }
    if {[info exists y]} break
  }
  set x [tcl::mathfunc::min {*}$xs]
  box [g [expr {$x - 0.2}]]um [g [expr {$y - 0.2}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.2}]]um
  label $net c metal2
  if {$idx > 0} { port make $idx }
}
set i 0
foreach p $PORTS { lab $p [incr i] }
foreach p {s1 s2 d1 d2} { lab $p 0 }

select top cell
save hauvra_slice
writeall force
gds write hauvra_slice.gds
if {[info exists env(SLICE_DRC)]} {
  drc on; select top cell; drc catchup; drc check; drc catchup
  puts "hauvra_slice: Magic DRC [drc list count total] errors"
  drc listall why
}
quit -noprompt

# dac_tile: a two-row tile of the DAC array, extracted for the schematic's wire loads (architecture, section 10; R13).
# Rows A and B of N units each (N from the environment, default 8), each row one met3 bottom plate (a group of its
# own), 1 x 1 um cap_mim_m3_1 units. Geometry as the slice's array:
#   - 1.84 um pitch along a row: the 1.0 um capm and the 0.84 um that capm.2a asks between units on one plate;
#   - 2.48 um pitch between rows: 1.34 um from a capm to another row's met3 (capm.11) plus its 0.14 um surround;
#   - the top plates joined by a met4 strap along the row over the row's own plate, out at the inner end to one
#     met4 spine; the plate tied by via2s in the gaps to a met2 bus under the plate, out at the outer end.
# `make tile` runs it with N = 4, 8 and 16 and prints the extracted capacitances: the slope over N is the part each
# unit carries (to its own plate, and to the substrate), the rest the spine's.
drc off
snap internal
cellname rename (UNNAMED) dac_tile
proc rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
set N [expr {[info exists env(TILE_UNITS)] ? $env(TILE_UNITS) : 8}]
set PX 1.84
set PY 2.48
proc row {y n plate} {
  global PX
  set xe [expr {($n - 1) * $PX + 1.0}]
  rect m3 -0.14 [expr {$y - 0.14}] [expr {$xe + 0.14}] [expr {$y + 1.14}]   ;# plate: 0.14 around capm (capm.3)
  for {set i 0} {$i < $n} {incr i} {
    set x [expr {$i * $PX}]
    rect mimcap $x $y [expr {$x + 1}] [expr {$y + 1}]
    rect mimcc [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x + 0.92}] [expr {$y + 0.92}]   ;# capm.4
    if {$i < $n - 1} {   ;# via2 in the gap, 0.28 um from each capm (capm.8 asks 0.1)
      set xv [expr {$x + 1.28}]
      rect via2 $xv [expr {$y + 0.36}] [expr {$xv + 0.28}] [expr {$y + 0.64}]
    }
  }
  rect m4 -1.5 [expr {$y + 0.08}] [expr {$xe - 0.08}] [expr {$y + 0.92}]   ;# strap over its own units and plate
  rect m2 0 [expr {$y + 0.3}] [expr {$xe + 3}] [expr {$y + 0.7}]           ;# bus under its own plate
  box [expr {$xe + 2.9}]um [expr {$y + 0.5}]um [expr {$xe + 2.9}]um [expr {$y + 0.5}]um
  label $plate c m2
}
row 0 $N bota
row $PY $N botb
rect m4 -2.3 0.08 -1.5 [expr {$PY + 0.92}]   ;# the spine
box -1.9um 1.5um -1.9um 1.5um
label s c m4
save dac_tile
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt

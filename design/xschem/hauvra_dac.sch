v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hauvra_dac: 6-bit step-down source DAC on one s node (architecture, sections 2 and 3).
63 unit capacitors in binary groups plus Cfix, every one a 1.0 x 1.0 um cap_mim_m3_1 (2.65 fF typical), top
plates (c0) on s. While shift is low every bottom plate sits at vdd
group k to vss, and s steps down by dVs = VDD * Csel / Ctot: never above vdd, step-down only.
Ctot / Cu = 360 k, k the input-referred shift per volt of source shift, so that one code is VDD/360 at tt
(architecture, section 3). The first stage with its pair's source and n-well on s has k = 0.99 (step bench, tt,
design notes 13), so Ctot is 343 units: 63 binary + Cfix 280, with the array's straps (the two-row tile,
extracted by `make tile`: 0.19 fF a unit to its own plate, 0.074 fF a unit and 3 fF of spine to substrate
drawn slice's extraction holds them). Cfix is the same unit, so the ratio follows the cap corners
plates sit at vdd, with the idle groups.
Each unit is its own instance (instance arrays), never m=, so that each draws its own mismatch.
Half step (R12): input h adds about half a unit's step. The start-up search holds it during its magnitude steps,
on the side opposite to the trim's direction, and releases it at done (rtl/hauvra_cal.sv), so that the search
ends with |th(c_off)| <= step/2. It is two units in series, both wider than a unit so that the pair makes half a
unit despite the middle plate's parasitic (two equal units made 0.46 of a step on the schematic, design notes 11,
and the drawn middle plate's wiring took it to 0.31, note 21)
NAND(shift, h) drives it like a group, and rst_b sets its middle plate to vdd each cycle.} -400 -566 0 0 0.3 0.3 {}
T {Typed out by design/xschem/schgen.py from hauvra_dac.cell: edit that description, not this sheet.} -400 -606 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=s}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=b[5:0]}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=h}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=shift}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=rst_b}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vss}
T {drivers: NAND(shift, b[k]), widths scaled with the group: every bottom plate settles within about 0.2 ns of shift} 140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 30 260 30 {lab=bot5}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1 sig_type=std_logic lab=bot5}
N 180 0 140 0 {lab=shift}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=shift}
N 220 -30 260 -30 {lab=vdd}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 220 0 260 0 {lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {group 5, 32 units} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=M2
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 180 260 180 {lab=bot5}
C {devices/lab_pin.sym} 260 180 0 1 {name=l5 sig_type=std_logic lab=bot5}
N 180 150 140 150 {lab=b[5]}
C {devices/lab_pin.sym} 140 150 0 0 {name=l6 sig_type=std_logic lab=b[5]}
N 220 120 260 120 {lab=vdd}
C {devices/lab_pin.sym} 260 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 220 150 260 150 {lab=vdd}
C {devices/lab_pin.sym} 260 150 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {group 5, b-gated 3x: idle plate held at vdd (design notes 18)} 270 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 270 260 270 {lab=x5}
C {devices/lab_pin.sym} 260 270 0 1 {name=l9 sig_type=std_logic lab=x5}
N 180 300 140 300 {lab=shift}
C {devices/lab_pin.sym} 140 300 0 0 {name=l10 sig_type=std_logic lab=shift}
N 220 330 260 330 {lab=vss}
C {devices/lab_pin.sym} 260 330 0 1 {name=l11 sig_type=std_logic lab=vss}
N 220 300 260 300 {lab=vss}
C {devices/lab_pin.sym} 260 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {group 5, series pull-down} 270 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M4
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 420 260 420 {lab=bot5}
C {devices/lab_pin.sym} 260 420 0 1 {name=l13 sig_type=std_logic lab=bot5}
N 180 450 140 450 {lab=b[5]}
C {devices/lab_pin.sym} 140 450 0 0 {name=l14 sig_type=std_logic lab=b[5]}
N 220 480 260 480 {lab=x5}
C {devices/lab_pin.sym} 260 480 0 1 {name=l15 sig_type=std_logic lab=x5}
N 220 450 260 450 {lab=vss}
C {devices/lab_pin.sym} 260 450 0 1 {name=l16 sig_type=std_logic lab=vss}
T {group 5, series pull-down, b-gated: 3x (design notes 18)} 270 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M5
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 630 260 630 {lab=bot4}
C {devices/lab_pin.sym} 260 630 0 1 {name=l17 sig_type=std_logic lab=bot4}
N 180 600 140 600 {lab=shift}
C {devices/lab_pin.sym} 140 600 0 0 {name=l18 sig_type=std_logic lab=shift}
N 220 570 260 570 {lab=vdd}
C {devices/lab_pin.sym} 260 570 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 220 600 260 600 {lab=vdd}
C {devices/lab_pin.sym} 260 600 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {group 4, 16 units} 270 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=M6
L=0.15
W=1.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 780 260 780 {lab=bot4}
C {devices/lab_pin.sym} 260 780 0 1 {name=l21 sig_type=std_logic lab=bot4}
N 180 750 140 750 {lab=b[4]}
C {devices/lab_pin.sym} 140 750 0 0 {name=l22 sig_type=std_logic lab=b[4]}
N 220 720 260 720 {lab=vdd}
C {devices/lab_pin.sym} 260 720 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 220 750 260 750 {lab=vdd}
C {devices/lab_pin.sym} 260 750 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {group 4; b-gated 3x (design notes 18)} 270 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M7
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 870 260 870 {lab=x4}
C {devices/lab_pin.sym} 260 870 0 1 {name=l25 sig_type=std_logic lab=x4}
N 180 900 140 900 {lab=shift}
C {devices/lab_pin.sym} 140 900 0 0 {name=l26 sig_type=std_logic lab=shift}
N 220 930 260 930 {lab=vss}
C {devices/lab_pin.sym} 260 930 0 1 {name=l27 sig_type=std_logic lab=vss}
N 220 900 260 900 {lab=vss}
C {devices/lab_pin.sym} 260 900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {group 4} 270 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=M8
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 1020 260 1020 {lab=bot4}
C {devices/lab_pin.sym} 260 1020 0 1 {name=l29 sig_type=std_logic lab=bot4}
N 180 1050 140 1050 {lab=b[4]}
C {devices/lab_pin.sym} 140 1050 0 0 {name=l30 sig_type=std_logic lab=b[4]}
N 220 1080 260 1080 {lab=x4}
C {devices/lab_pin.sym} 260 1080 0 1 {name=l31 sig_type=std_logic lab=x4}
N 220 1050 260 1050 {lab=vss}
C {devices/lab_pin.sym} 260 1050 0 1 {name=l32 sig_type=std_logic lab=vss}
T {group 4, b-gated 3x} 270 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 1230 260 1230 {lab=bot3}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l33 sig_type=std_logic lab=bot3}
N 180 1200 140 1200 {lab=shift}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l34 sig_type=std_logic lab=shift}
N 220 1170 260 1170 {lab=vdd}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 220 1200 260 1200 {lab=vdd}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {group 3, 8 units} 270 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1350 0 0 {name=M10
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 1380 260 1380 {lab=bot3}
C {devices/lab_pin.sym} 260 1380 0 1 {name=l37 sig_type=std_logic lab=bot3}
N 180 1350 140 1350 {lab=b[3]}
C {devices/lab_pin.sym} 140 1350 0 0 {name=l38 sig_type=std_logic lab=b[3]}
N 220 1320 260 1320 {lab=vdd}
C {devices/lab_pin.sym} 260 1320 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 220 1350 260 1350 {lab=vdd}
C {devices/lab_pin.sym} 260 1350 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {group 3; b-gated 3x} 270 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M11
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 1470 260 1470 {lab=x3}
C {devices/lab_pin.sym} 260 1470 0 1 {name=l41 sig_type=std_logic lab=x3}
N 180 1500 140 1500 {lab=shift}
C {devices/lab_pin.sym} 140 1500 0 0 {name=l42 sig_type=std_logic lab=shift}
N 220 1530 260 1530 {lab=vss}
C {devices/lab_pin.sym} 260 1530 0 1 {name=l43 sig_type=std_logic lab=vss}
N 220 1500 260 1500 {lab=vss}
C {devices/lab_pin.sym} 260 1500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {group 3} 270 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1650 0 0 {name=M12
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 1620 260 1620 {lab=bot3}
C {devices/lab_pin.sym} 260 1620 0 1 {name=l45 sig_type=std_logic lab=bot3}
N 180 1650 140 1650 {lab=b[3]}
C {devices/lab_pin.sym} 140 1650 0 0 {name=l46 sig_type=std_logic lab=b[3]}
N 220 1680 260 1680 {lab=x3}
C {devices/lab_pin.sym} 260 1680 0 1 {name=l47 sig_type=std_logic lab=x3}
N 220 1650 260 1650 {lab=vss}
C {devices/lab_pin.sym} 260 1650 0 1 {name=l48 sig_type=std_logic lab=vss}
T {group 3, b-gated 3x} 270 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 1830 260 1830 {lab=bot2}
C {devices/lab_pin.sym} 260 1830 0 1 {name=l49 sig_type=std_logic lab=bot2}
N 180 1800 140 1800 {lab=shift}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l50 sig_type=std_logic lab=shift}
N 220 1770 260 1770 {lab=vdd}
C {devices/lab_pin.sym} 260 1770 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 220 1800 260 1800 {lab=vdd}
C {devices/lab_pin.sym} 260 1800 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {groups 2 to 0: minimum NANDs} 270 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1950 0 0 {name=M14
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 1980 260 1980 {lab=bot2}
C {devices/lab_pin.sym} 260 1980 0 1 {name=l53 sig_type=std_logic lab=bot2}
N 180 1950 140 1950 {lab=b[2]}
C {devices/lab_pin.sym} 140 1950 0 0 {name=l54 sig_type=std_logic lab=b[2]}
N 220 1920 260 1920 {lab=vdd}
C {devices/lab_pin.sym} 260 1920 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 220 1950 260 1950 {lab=vdd}
C {devices/lab_pin.sym} 260 1950 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {group 2, 4 units; b-gated 3x} 270 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 2070 260 2070 {lab=x2}
C {devices/lab_pin.sym} 260 2070 0 1 {name=l57 sig_type=std_logic lab=x2}
N 180 2100 140 2100 {lab=shift}
C {devices/lab_pin.sym} 140 2100 0 0 {name=l58 sig_type=std_logic lab=shift}
N 220 2130 260 2130 {lab=vss}
C {devices/lab_pin.sym} 260 2130 0 1 {name=l59 sig_type=std_logic lab=vss}
N 220 2100 260 2100 {lab=vss}
C {devices/lab_pin.sym} 260 2100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {group 2} 270 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2250 0 0 {name=M16
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 2220 260 2220 {lab=bot2}
C {devices/lab_pin.sym} 260 2220 0 1 {name=l61 sig_type=std_logic lab=bot2}
N 180 2250 140 2250 {lab=b[2]}
C {devices/lab_pin.sym} 140 2250 0 0 {name=l62 sig_type=std_logic lab=b[2]}
N 220 2280 260 2280 {lab=x2}
C {devices/lab_pin.sym} 260 2280 0 1 {name=l63 sig_type=std_logic lab=x2}
N 220 2250 260 2250 {lab=vss}
C {devices/lab_pin.sym} 260 2250 0 1 {name=l64 sig_type=std_logic lab=vss}
T {group 2, b-gated 3x} 270 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 2430 260 2430 {lab=bot1}
C {devices/lab_pin.sym} 260 2430 0 1 {name=l65 sig_type=std_logic lab=bot1}
N 180 2400 140 2400 {lab=shift}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l66 sig_type=std_logic lab=shift}
N 220 2370 260 2370 {lab=vdd}
C {devices/lab_pin.sym} 260 2370 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 220 2400 260 2400 {lab=vdd}
C {devices/lab_pin.sym} 260 2400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {group 1, 2 units} 270 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2550 0 0 {name=M18
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 2580 260 2580 {lab=bot1}
C {devices/lab_pin.sym} 260 2580 0 1 {name=l69 sig_type=std_logic lab=bot1}
N 180 2550 140 2550 {lab=b[1]}
C {devices/lab_pin.sym} 140 2550 0 0 {name=l70 sig_type=std_logic lab=b[1]}
N 220 2520 260 2520 {lab=vdd}
C {devices/lab_pin.sym} 260 2520 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 220 2550 260 2550 {lab=vdd}
C {devices/lab_pin.sym} 260 2550 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {group 1; b-gated 3x} 270 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 2670 260 2670 {lab=x1}
C {devices/lab_pin.sym} 260 2670 0 1 {name=l73 sig_type=std_logic lab=x1}
N 180 2700 140 2700 {lab=shift}
C {devices/lab_pin.sym} 140 2700 0 0 {name=l74 sig_type=std_logic lab=shift}
N 220 2730 260 2730 {lab=vss}
C {devices/lab_pin.sym} 260 2730 0 1 {name=l75 sig_type=std_logic lab=vss}
N 220 2700 260 2700 {lab=vss}
C {devices/lab_pin.sym} 260 2700 0 1 {name=l76 sig_type=std_logic lab=vss}
T {group 1} 270 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2850 0 0 {name=M20
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 2820 260 2820 {lab=bot1}
C {devices/lab_pin.sym} 260 2820 0 1 {name=l77 sig_type=std_logic lab=bot1}
N 180 2850 140 2850 {lab=b[1]}
C {devices/lab_pin.sym} 140 2850 0 0 {name=l78 sig_type=std_logic lab=b[1]}
N 220 2880 260 2880 {lab=x1}
C {devices/lab_pin.sym} 260 2880 0 1 {name=l79 sig_type=std_logic lab=x1}
N 220 2850 260 2850 {lab=vss}
C {devices/lab_pin.sym} 260 2850 0 1 {name=l80 sig_type=std_logic lab=vss}
T {group 1, b-gated 3x} 270 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3000 0 0 {name=M21
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 3030 260 3030 {lab=bot0}
C {devices/lab_pin.sym} 260 3030 0 1 {name=l81 sig_type=std_logic lab=bot0}
N 180 3000 140 3000 {lab=shift}
C {devices/lab_pin.sym} 140 3000 0 0 {name=l82 sig_type=std_logic lab=shift}
N 220 2970 260 2970 {lab=vdd}
C {devices/lab_pin.sym} 260 2970 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 220 3000 260 3000 {lab=vdd}
C {devices/lab_pin.sym} 260 3000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {group 0, 1 unit} 270 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3150 0 0 {name=M22
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 220 3180 260 3180 {lab=bot0}
C {devices/lab_pin.sym} 260 3180 0 1 {name=l85 sig_type=std_logic lab=bot0}
N 180 3150 140 3150 {lab=b[0]}
C {devices/lab_pin.sym} 140 3150 0 0 {name=l86 sig_type=std_logic lab=b[0]}
N 220 3120 260 3120 {lab=vdd}
C {devices/lab_pin.sym} 260 3120 0 1 {name=l87 sig_type=std_logic lab=vdd}
N 220 3150 260 3150 {lab=vdd}
C {devices/lab_pin.sym} 260 3150 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {group 0; b-gated 3x} 270 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3300 0 0 {name=M23
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 3270 260 3270 {lab=x0}
C {devices/lab_pin.sym} 260 3270 0 1 {name=l89 sig_type=std_logic lab=x0}
N 180 3300 140 3300 {lab=shift}
C {devices/lab_pin.sym} 140 3300 0 0 {name=l90 sig_type=std_logic lab=shift}
N 220 3330 260 3330 {lab=vss}
C {devices/lab_pin.sym} 260 3330 0 1 {name=l91 sig_type=std_logic lab=vss}
N 220 3300 260 3300 {lab=vss}
C {devices/lab_pin.sym} 260 3300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {group 0} 270 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3450 0 0 {name=M24
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 220 3420 260 3420 {lab=bot0}
C {devices/lab_pin.sym} 260 3420 0 1 {name=l93 sig_type=std_logic lab=bot0}
N 180 3450 140 3450 {lab=b[0]}
C {devices/lab_pin.sym} 140 3450 0 0 {name=l94 sig_type=std_logic lab=b[0]}
N 220 3480 260 3480 {lab=x0}
C {devices/lab_pin.sym} 260 3480 0 1 {name=l95 sig_type=std_logic lab=x0}
N 220 3450 260 3450 {lab=vss}
C {devices/lab_pin.sym} 260 3450 0 1 {name=l96 sig_type=std_logic lab=vss}
T {group 0, b-gated 3x} 270 3400 0 0 0.2 0.2 {}
T {binary groups: 1.0 x 1.0 um units, the smallest capm allows} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 720 -30 760 -30 {lab=s}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l97 sig_type=std_logic lab=s}
N 720 30 760 30 {lab=bot5}
C {devices/lab_pin.sym} 760 30 0 1 {name=l98 sig_type=std_logic lab=bot5}
T {32 units} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 150 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 720 120 760 120 {lab=s}
C {devices/lab_pin.sym} 760 120 0 1 {name=l99 sig_type=std_logic lab=s}
N 720 180 760 180 {lab=bot4}
C {devices/lab_pin.sym} 760 180 0 1 {name=l100 sig_type=std_logic lab=bot4}
T {16 units} 790 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 720 270 760 270 {lab=s}
C {devices/lab_pin.sym} 760 270 0 1 {name=l101 sig_type=std_logic lab=s}
N 720 330 760 330 {lab=bot3}
C {devices/lab_pin.sym} 760 330 0 1 {name=l102 sig_type=std_logic lab=bot3}
T {8 units} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 450 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 720 420 760 420 {lab=s}
C {devices/lab_pin.sym} 760 420 0 1 {name=l103 sig_type=std_logic lab=s}
N 720 480 760 480 {lab=bot2}
C {devices/lab_pin.sym} 760 480 0 1 {name=l104 sig_type=std_logic lab=bot2}
T {4 units} 790 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 720 570 760 570 {lab=s}
C {devices/lab_pin.sym} 760 570 0 1 {name=l105 sig_type=std_logic lab=s}
N 720 630 760 630 {lab=bot1}
C {devices/lab_pin.sym} 760 630 0 1 {name=l106 sig_type=std_logic lab=bot1}
T {2 units} 790 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 750 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 720 720 760 720 {lab=s}
C {devices/lab_pin.sym} 760 720 0 1 {name=l107 sig_type=std_logic lab=s}
N 720 780 760 780 {lab=bot0}
C {devices/lab_pin.sym} 760 780 0 1 {name=l108 sig_type=std_logic lab=bot0}
T {1 unit} 790 700 0 0 0.2 0.2 {}
T {half step (R12): two units in series on s, both empty at the start of every cycle (R9)} 1180 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M25
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1260 30 1300 30 {lab=hb}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l109 sig_type=std_logic lab=hb}
N 1220 0 1180 0 {lab=shift}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l110 sig_type=std_logic lab=shift}
N 1260 -30 1300 -30 {lab=vdd}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 1260 0 1300 0 {lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {NAND(shift, h), minimum: two units in series, about 1.3 fF} 1310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 150 0 0 {name=M26
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1260 180 1300 180 {lab=hb}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l113 sig_type=std_logic lab=hb}
N 1220 150 1180 150 {lab=h}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l114 sig_type=std_logic lab=h}
N 1260 120 1300 120 {lab=vdd}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l115 sig_type=std_logic lab=vdd}
N 1260 150 1300 150 {lab=vdd}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {NAND(shift, h)} 1310 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M27
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1260 270 1300 270 {lab=xh}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l117 sig_type=std_logic lab=xh}
N 1220 300 1180 300 {lab=shift}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l118 sig_type=std_logic lab=shift}
N 1260 330 1300 330 {lab=vss}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l119 sig_type=std_logic lab=vss}
N 1260 300 1300 300 {lab=vss}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l120 sig_type=std_logic lab=vss}
T {NAND(shift, h), series pull-down} 1310 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 450 0 0 {name=M28
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1260 420 1300 420 {lab=hb}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l121 sig_type=std_logic lab=hb}
N 1220 450 1180 450 {lab=h}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l122 sig_type=std_logic lab=h}
N 1260 480 1300 480 {lab=xh}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l123 sig_type=std_logic lab=xh}
N 1260 450 1300 450 {lab=vss}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l124 sig_type=std_logic lab=vss}
T {NAND(shift, h), series pull-down} 1310 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M29
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1260 630 1300 630 {lab=hm}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l125 sig_type=std_logic lab=hm}
N 1220 600 1180 600 {lab=rst_b}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l126 sig_type=std_logic lab=rst_b}
N 1260 570 1300 570 {lab=vdd}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l127 sig_type=std_logic lab=vdd}
N 1260 600 1300 600 {lab=vdd}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {middle plate to vdd in reset; minimum (see below)} 1310 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 750 0 0 {name=CH1 model=cap_mim_m3_1 W=2.1 L=1 MF=1 spiceprefix=X}
N 1240 720 1280 720 {lab=s}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l129 sig_type=std_logic lab=s}
N 1240 780 1280 780 {lab=hm}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l130 sig_type=std_logic lab=hm}
T {first unit, 2.1 x 1 um: makes Ch = Cu/2 with the drawn wiring (design notes 21)} 1310 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 900 0 0 {name=CH2 model=cap_mim_m3_1 W=1.2 L=1 MF=1 spiceprefix=X}
N 1240 870 1280 870 {lab=hm}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l131 sig_type=std_logic lab=hm}
N 1240 930 1280 930 {lab=hb}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l132 sig_type=std_logic lab=hb}
T {second unit, 1.2 x 1 um: 17 % over a unit for Cp (design notes 11)} 1310 850 0 0 0.2 0.2 {}
T {Cfix: 280 units, Ctot = 343 (with the straps about 0.98 pF typical, 0.74 pF at cap low, 1.25 pF at cap high)} 1700 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=CF[279:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 1760 -30 1800 -30 {lab=s}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l133 sig_type=std_logic lab=s}
N 1760 30 1800 30 {lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {narrows the span to 63 steps of VDD/360 for k = 0.99 (design notes 13)} 1830 -50 0 0 0.2 0.2 {}

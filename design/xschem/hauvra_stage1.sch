v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hauvra_stage1: PMOS-input first stage of one comparator (architecture, sections 2 to 4).
s1, s2 are the DAC top plates: precharged to vdd while rst_b is low, shifted down by the DACs when shift rises.
Each input device has its source and its n-well on its own s node, so no switch sits in the source path and there
is no body effect. The compare switch is on the drain side, a transmission gate between the device's drain x and
the d node, closed while cmp_b is low (cmp, its inverse, is made here by one inverter). With the switch open, x is
pulled up to s by the device's own channel (gate at 0.3 V, source near vdd), so x is a driven node every cycle
(R9) and no current flows in the reset half. d1, d2 are held at vss while dres is high, so the pair conducts into
grounded drains while the input kick of the seven slices settles (R2), and integration starts when dres falls.
The side with the lower gate (or the higher source) charges its d node first.
Threshold: th = k * (v(s1) - v(s2)). k = 1 + gds/gm of the input device, averaged over the integration: 1.015 to
1.018 at d = 0 at every corner, rising as d nears the latch's trip (0.9 V) and the device nears triode, most at
the hot and typical corners (vdsat 0.76 to 0.83 V) and least at ss_cold (0.55 V). The step bench read k = 0.99 at
tt (norm_step 0.713 over +-30 codes with the Cfix of then)
R8 (design notes 13).} -400 -512 0 0 0.3 0.3 {}
T {Typed out by design/xschem/schgen.py from hauvra_stage1.cell: edit that description, not this sheet.} -400 -552 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=vip}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=vin}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=s1}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=s2}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=d1}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=d2}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=rst_b}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=cmp_b}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=dres}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=vss}
T {input pair, pfet_01v8_lvt (R4), source and n-well on s: sigma(offset) 7.7 mV, under the 15 mV budget} 140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1
L=1
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 220 30 260 30 {lab=x1}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1 sig_type=std_logic lab=x1}
N 180 0 140 0 {lab=vip}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=vip}
N 220 -30 260 -30 {lab=s1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=s1}
N 220 0 260 0 {lab=s1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=s1}
T {4/1: the variant chosen in design notes 13 (see below)} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=M2
L=1
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 220 180 260 180 {lab=x2}
C {devices/lab_pin.sym} 260 180 0 1 {name=l5 sig_type=std_logic lab=x2}
N 180 150 140 150 {lab=vin}
C {devices/lab_pin.sym} 140 150 0 0 {name=l6 sig_type=std_logic lab=vin}
N 220 120 260 120 {lab=s2}
C {devices/lab_pin.sym} 260 120 0 1 {name=l7 sig_type=std_logic lab=s2}
N 220 150 260 150 {lab=s2}
C {devices/lab_pin.sym} 260 150 0 1 {name=l8 sig_type=std_logic lab=s2}
T {the mirror of M1} 270 100 0 0 0.2 0.2 {}
T {compare switches on the drain side: transmission gates of lvt devices (NMOS on cmp, PMOS on cmp_b)} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M3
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
model=nfet_01v8_lvt
spiceprefix=X}
N 740 -30 780 -30 {lab=x1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l9 sig_type=std_logic lab=x1}
N 700 0 660 0 {lab=cmp}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=cmp}
N 740 30 780 30 {lab=d1}
C {devices/lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=d1}
N 740 0 780 0 {lab=vss}
C {devices/lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2/0.15: passes d while low; small junction on x (s sees it)} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 150 0 0 {name=M4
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
model=nfet_01v8_lvt
spiceprefix=X}
N 740 120 780 120 {lab=x2}
C {devices/lab_pin.sym} 780 120 0 1 {name=l13 sig_type=std_logic lab=x2}
N 700 150 660 150 {lab=cmp}
C {devices/lab_pin.sym} 660 150 0 0 {name=l14 sig_type=std_logic lab=cmp}
N 740 180 780 180 {lab=d2}
C {devices/lab_pin.sym} 780 180 0 1 {name=l15 sig_type=std_logic lab=d2}
N 740 150 780 150 {lab=vss}
C {devices/lab_pin.sym} 780 150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {the mirror of M3} 790 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=M9
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 740 330 780 330 {lab=x1}
C {devices/lab_pin.sym} 780 330 0 1 {name=l17 sig_type=std_logic lab=x1}
N 700 300 660 300 {lab=cmp_b}
C {devices/lab_pin.sym} 660 300 0 0 {name=l18 sig_type=std_logic lab=cmp_b}
N 740 270 780 270 {lab=d1}
C {devices/lab_pin.sym} 780 270 0 1 {name=l19 sig_type=std_logic lab=d1}
N 740 300 780 300 {lab=vdd}
C {devices/lab_pin.sym} 780 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {4/0.35 (lvt minimum L): passes as d rises toward the trip} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 450 0 0 {name=M10
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 740 480 780 480 {lab=x2}
C {devices/lab_pin.sym} 780 480 0 1 {name=l21 sig_type=std_logic lab=x2}
N 700 450 660 450 {lab=cmp_b}
C {devices/lab_pin.sym} 660 450 0 0 {name=l22 sig_type=std_logic lab=cmp_b}
N 740 420 780 420 {lab=d2}
C {devices/lab_pin.sym} 780 420 0 1 {name=l23 sig_type=std_logic lab=d2}
N 740 450 780 450 {lab=vdd}
C {devices/lab_pin.sym} 780 450 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {the mirror of M9} 790 400 0 0 0.2 0.2 {}
T {cmp, the inverse of cmp_b, for the NMOS switches: one small inverter, so the phase generator is unchanged.} 1180 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M11
L=0.15
W=0.84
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
N 1260 30 1300 30 {lab=cmp}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l25 sig_type=std_logic lab=cmp}
N 1220 0 1180 0 {lab=cmp_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=cmp_b}
N 1260 -30 1300 -30 {lab=vdd}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1260 0 1300 0 {lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {0.84/0.15: drives two switch gates in tens of ps} 1310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 150 0 0 {name=M12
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
N 1260 120 1300 120 {lab=cmp}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l29 sig_type=std_logic lab=cmp}
N 1220 150 1180 150 {lab=cmp_b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l30 sig_type=std_logic lab=cmp_b}
N 1260 180 1300 180 {lab=vss}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1260 150 1300 150 {lab=vss}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.42/0.15: minimum width} 1310 100 0 0 0.2 0.2 {}
T {precharge of s to vdd while rst_b is low: only the droop of one compare is left to restore} 1700 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=M5
L=0.15
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1780 30 1820 30 {lab=s1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l33 sig_type=std_logic lab=s1}
N 1740 0 1700 0 {lab=rst_b}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l34 sig_type=std_logic lab=rst_b}
N 1780 -30 1820 -30 {lab=vdd}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1780 0 1820 0 {lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {16/0.15, about 150 ohm: s back within 0.1 mV (see below)} 1830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 150 0 0 {name=M6
L=0.15
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
N 1780 180 1820 180 {lab=s2}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l37 sig_type=std_logic lab=s2}
N 1740 150 1700 150 {lab=rst_b}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l38 sig_type=std_logic lab=rst_b}
N 1780 120 1820 120 {lab=vdd}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1780 150 1820 150 {lab=vdd}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {the mirror of M5} 1830 100 0 0 0.2 0.2 {}
T {d-node reset: d1, d2 held at vss while the pair conducts during the kick, released to start integration} 2220 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 0 {name=M7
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
N 2300 -30 2340 -30 {lab=d1}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=l41 sig_type=std_logic lab=d1}
N 2260 0 2220 0 {lab=dres}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l42 sig_type=std_logic lab=dres}
N 2300 30 2340 30 {lab=vss}
C {devices/lab_pin.sym} 2340 30 0 1 {name=l43 sig_type=std_logic lab=vss}
N 2300 0 2340 0 {lab=vss}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {1/0.15: d under 0.1 V with the pair's current; small junction on d} 2350 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 150 0 0 {name=M8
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
N 2300 120 2340 120 {lab=d2}
C {devices/lab_pin.sym} 2340 120 0 1 {name=l45 sig_type=std_logic lab=d2}
N 2260 150 2220 150 {lab=dres}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l46 sig_type=std_logic lab=dres}
N 2300 180 2340 180 {lab=vss}
C {devices/lab_pin.sym} 2340 180 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2300 150 2340 150 {lab=vss}
C {devices/lab_pin.sym} 2340 150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {the mirror of M7} 2350 100 0 0 0.2 0.2 {}
T {integration capacitance on d1, d2: 5 units and the wiring set the window, the noise and the delay} 2740 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C1[4:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2800 -30 2840 -30 {lab=d1}
C {devices/lab_pin.sym} 2840 -30 0 1 {name=l49 sig_type=std_logic lab=d1}
N 2800 30 2840 30 {lab=vss}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l50 sig_type=std_logic lab=vss}
T {5 units on d1: with the drawn 16 fF of wiring, what 10 units held (see below)} 2870 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 150 0 0 {name=C2[4:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2800 120 2840 120 {lab=d2}
C {devices/lab_pin.sym} 2840 120 0 1 {name=l51 sig_type=std_logic lab=d2}
N 2800 180 2840 180 {lab=vss}
C {devices/lab_pin.sym} 2840 180 0 1 {name=l52 sig_type=std_logic lab=vss}
T {5 units on d2} 2870 100 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hauvra_mux: input transmission gates and the calibration tie (architecture, section 2
cal = 0: the pass gates join inp to vip and inn to vin. cal = 1: break-before-make, the pass gates open first
and then the tie gates join vip and vin to vcm, so the input held on inp, inn during calibration can't reach
the comparators. The order comes from two cross-coupled NOR gates: each enable waits for the other to fall.
The input common mode is 0.3 V: the NMOS carries the signal} -400 -350 0 0 0.3 0.3 {}
T {Typed out by design/xschem/schgen.py from hauvra_mux.cell: edit that description, not this sheet.} -400 -390 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=cal}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=vip}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {cal_b, made here} 140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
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
N 220 30 260 30 {lab=cal_b}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1 sig_type=std_logic lab=cal_b}
N 180 0 140 0 {lab=cal}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=cal}
N 220 -30 260 -30 {lab=vdd}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 220 0 260 0 {lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M2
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
N 220 120 260 120 {lab=cal_b}
C {devices/lab_pin.sym} 260 120 0 1 {name=l5 sig_type=std_logic lab=cal_b}
N 180 150 140 150 {lab=cal}
C {devices/lab_pin.sym} 140 150 0 0 {name=l6 sig_type=std_logic lab=cal}
N 220 180 260 180 {lab=vss}
C {devices/lab_pin.sym} 260 180 0 1 {name=l7 sig_type=std_logic lab=vss}
N 220 150 260 150 {lab=vss}
C {devices/lab_pin.sym} 260 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 270 100 0 0 0.2 0.2 {}
T {break-before-make: pass = NOR(cal, tie), tie = NOR(cal_b, pass)} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3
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
N 740 30 780 30 {lab=pn1}
C {devices/lab_pin.sym} 780 30 0 1 {name=l9 sig_type=std_logic lab=pn1}
N 700 0 660 0 {lab=cal}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=cal}
N 740 -30 780 -30 {lab=vdd}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 740 0 780 0 {lab=vdd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {NOR pass: series PMOS} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 150 0 0 {name=M4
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
N 740 180 780 180 {lab=pass}
C {devices/lab_pin.sym} 780 180 0 1 {name=l13 sig_type=std_logic lab=pass}
N 700 150 660 150 {lab=tie}
C {devices/lab_pin.sym} 660 150 0 0 {name=l14 sig_type=std_logic lab=tie}
N 740 120 780 120 {lab=pn1}
C {devices/lab_pin.sym} 780 120 0 1 {name=l15 sig_type=std_logic lab=pn1}
N 740 150 780 150 {lab=vdd}
C {devices/lab_pin.sym} 780 150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {NOR pass} 790 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=M5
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
N 740 270 780 270 {lab=pass}
C {devices/lab_pin.sym} 780 270 0 1 {name=l17 sig_type=std_logic lab=pass}
N 700 300 660 300 {lab=cal}
C {devices/lab_pin.sym} 660 300 0 0 {name=l18 sig_type=std_logic lab=cal}
N 740 330 780 330 {lab=vss}
C {devices/lab_pin.sym} 780 330 0 1 {name=l19 sig_type=std_logic lab=vss}
N 740 300 780 300 {lab=vss}
C {devices/lab_pin.sym} 780 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NOR pass} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 450 0 0 {name=M6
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
N 740 420 780 420 {lab=pass}
C {devices/lab_pin.sym} 780 420 0 1 {name=l21 sig_type=std_logic lab=pass}
N 700 450 660 450 {lab=tie}
C {devices/lab_pin.sym} 660 450 0 0 {name=l22 sig_type=std_logic lab=tie}
N 740 480 780 480 {lab=vss}
C {devices/lab_pin.sym} 780 480 0 1 {name=l23 sig_type=std_logic lab=vss}
N 740 450 780 450 {lab=vss}
C {devices/lab_pin.sym} 780 450 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NOR pass} 790 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M7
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
N 740 630 780 630 {lab=tn1}
C {devices/lab_pin.sym} 780 630 0 1 {name=l25 sig_type=std_logic lab=tn1}
N 700 600 660 600 {lab=cal_b}
C {devices/lab_pin.sym} 660 600 0 0 {name=l26 sig_type=std_logic lab=cal_b}
N 740 570 780 570 {lab=vdd}
C {devices/lab_pin.sym} 780 570 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 740 600 780 600 {lab=vdd}
C {devices/lab_pin.sym} 780 600 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {NOR tie: series PMOS} 790 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 750 0 0 {name=M8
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
N 740 780 780 780 {lab=tie}
C {devices/lab_pin.sym} 780 780 0 1 {name=l29 sig_type=std_logic lab=tie}
N 700 750 660 750 {lab=pass}
C {devices/lab_pin.sym} 660 750 0 0 {name=l30 sig_type=std_logic lab=pass}
N 740 720 780 720 {lab=tn1}
C {devices/lab_pin.sym} 780 720 0 1 {name=l31 sig_type=std_logic lab=tn1}
N 740 750 780 750 {lab=vdd}
C {devices/lab_pin.sym} 780 750 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {NOR tie} 790 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=M9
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
N 740 870 780 870 {lab=tie}
C {devices/lab_pin.sym} 780 870 0 1 {name=l33 sig_type=std_logic lab=tie}
N 700 900 660 900 {lab=cal_b}
C {devices/lab_pin.sym} 660 900 0 0 {name=l34 sig_type=std_logic lab=cal_b}
N 740 930 780 930 {lab=vss}
C {devices/lab_pin.sym} 780 930 0 1 {name=l35 sig_type=std_logic lab=vss}
N 740 900 780 900 {lab=vss}
C {devices/lab_pin.sym} 780 900 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NOR tie} 790 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1050 0 0 {name=M10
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
N 740 1020 780 1020 {lab=tie}
C {devices/lab_pin.sym} 780 1020 0 1 {name=l37 sig_type=std_logic lab=tie}
N 700 1050 660 1050 {lab=pass}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l38 sig_type=std_logic lab=pass}
N 740 1080 780 1080 {lab=vss}
C {devices/lab_pin.sym} 780 1080 0 1 {name=l39 sig_type=std_logic lab=vss}
N 740 1050 780 1050 {lab=vss}
C {devices/lab_pin.sym} 780 1050 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NOR tie} 790 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M11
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
N 740 1230 780 1230 {lab=pass_b}
C {devices/lab_pin.sym} 780 1230 0 1 {name=l41 sig_type=std_logic lab=pass_b}
N 700 1200 660 1200 {lab=pass}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l42 sig_type=std_logic lab=pass}
N 740 1170 780 1170 {lab=vdd}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 740 1200 780 1200 {lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {complement of pass} 790 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1350 0 0 {name=M12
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
N 740 1320 780 1320 {lab=pass_b}
C {devices/lab_pin.sym} 780 1320 0 1 {name=l45 sig_type=std_logic lab=pass_b}
N 700 1350 660 1350 {lab=pass}
C {devices/lab_pin.sym} 660 1350 0 0 {name=l46 sig_type=std_logic lab=pass}
N 740 1380 780 1380 {lab=vss}
C {devices/lab_pin.sym} 780 1380 0 1 {name=l47 sig_type=std_logic lab=vss}
N 740 1350 780 1350 {lab=vss}
C {devices/lab_pin.sym} 780 1350 0 1 {name=l48 sig_type=std_logic lab=vss}
T {complement of pass} 790 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=M13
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
N 740 1530 780 1530 {lab=tie_b}
C {devices/lab_pin.sym} 780 1530 0 1 {name=l49 sig_type=std_logic lab=tie_b}
N 700 1500 660 1500 {lab=tie}
C {devices/lab_pin.sym} 660 1500 0 0 {name=l50 sig_type=std_logic lab=tie}
N 740 1470 780 1470 {lab=vdd}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 740 1500 780 1500 {lab=vdd}
C {devices/lab_pin.sym} 780 1500 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {complement of tie} 790 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1650 0 0 {name=M14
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
N 740 1620 780 1620 {lab=tie_b}
C {devices/lab_pin.sym} 780 1620 0 1 {name=l53 sig_type=std_logic lab=tie_b}
N 700 1650 660 1650 {lab=tie}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l54 sig_type=std_logic lab=tie}
N 740 1680 780 1680 {lab=vss}
C {devices/lab_pin.sym} 780 1680 0 1 {name=l55 sig_type=std_logic lab=vss}
N 740 1650 780 1650 {lab=vss}
C {devices/lab_pin.sym} 780 1650 0 1 {name=l56 sig_type=std_logic lab=vss}
T {complement of tie} 790 1600 0 0 0.2 0.2 {}
T {pass gates: NMOS 4/0.15, about 150 ohm at 0.3 V against the 1 kOhm source} 1180 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M15
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1260 -30 1300 -30 {lab=vip}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l57 sig_type=std_logic lab=vip}
N 1220 0 1180 0 {lab=pass}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=pass}
N 1260 30 1300 30 {lab=inp}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l59 sig_type=std_logic lab=inp}
N 1260 0 1300 0 {lab=vss}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {inp to vip} 1310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 150 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X}
N 1260 180 1300 180 {lab=vip}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l61 sig_type=std_logic lab=vip}
N 1220 150 1180 150 {lab=pass_b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l62 sig_type=std_logic lab=pass_b}
N 1260 120 1300 120 {lab=inp}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l63 sig_type=std_logic lab=inp}
N 1260 150 1300 150 {lab=vdd}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {inp to vip} 1310 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M17
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1260 270 1300 270 {lab=vin}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l65 sig_type=std_logic lab=vin}
N 1220 300 1180 300 {lab=pass}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l66 sig_type=std_logic lab=pass}
N 1260 330 1300 330 {lab=inn}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l67 sig_type=std_logic lab=inn}
N 1260 300 1300 300 {lab=vss}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l68 sig_type=std_logic lab=vss}
T {inn to vin} 1310 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 450 0 0 {name=M18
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
model=pfet_01v8
spiceprefix=X}
N 1260 480 1300 480 {lab=vin}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l69 sig_type=std_logic lab=vin}
N 1220 450 1180 450 {lab=pass_b}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l70 sig_type=std_logic lab=pass_b}
N 1260 420 1300 420 {lab=inn}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l71 sig_type=std_logic lab=inn}
N 1260 450 1300 450 {lab=vdd}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {inn to vin} 1310 400 0 0 0.2 0.2 {}
T {tie gates: vip, vin to vcm during calibration} 1700 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M19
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
N 1780 -30 1820 -30 {lab=vip}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l73 sig_type=std_logic lab=vip}
N 1740 0 1700 0 {lab=tie}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l74 sig_type=std_logic lab=tie}
N 1780 30 1820 30 {lab=vcm}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l75 sig_type=std_logic lab=vcm}
N 1780 0 1820 0 {lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {vip to vcm} 1830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 150 0 0 {name=M20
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
N 1780 180 1820 180 {lab=vip}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l77 sig_type=std_logic lab=vip}
N 1740 150 1700 150 {lab=tie_b}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l78 sig_type=std_logic lab=tie_b}
N 1780 120 1820 120 {lab=vcm}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l79 sig_type=std_logic lab=vcm}
N 1780 150 1820 150 {lab=vdd}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {vip to vcm} 1830 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=M21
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
N 1780 270 1820 270 {lab=vin}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l81 sig_type=std_logic lab=vin}
N 1740 300 1700 300 {lab=tie}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l82 sig_type=std_logic lab=tie}
N 1780 330 1820 330 {lab=vcm}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l83 sig_type=std_logic lab=vcm}
N 1780 300 1820 300 {lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {vin to vcm} 1830 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 450 0 0 {name=M22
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
N 1780 480 1820 480 {lab=vin}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l85 sig_type=std_logic lab=vin}
N 1740 450 1700 450 {lab=tie_b}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l86 sig_type=std_logic lab=tie_b}
N 1780 420 1820 420 {lab=vcm}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l87 sig_type=std_logic lab=vcm}
N 1780 450 1820 450 {lab=vdd}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {vin to vcm} 1830 400 0 0 0.2 0.2 {}
T {estimated wire loads (not devices)} 2220 -220 0 0 0.25 0.25 {}
C {devices/capa.sym} 2280 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="estimated wire load"}
N 2280 -30 2320 -30 {lab=pass}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l89 sig_type=std_logic lab=pass}
N 2280 30 2320 30 {lab=vss}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l90 sig_type=std_logic lab=vss}
T {gate route} 2350 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2280 150 0 0 {name=CW2 m=1 value=2f footprint=1206 device="estimated wire load"}
N 2280 120 2320 120 {lab=tie}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l91 sig_type=std_logic lab=tie}
N 2280 180 2320 180 {lab=vss}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l92 sig_type=std_logic lab=vss}
T {gate route} 2350 100 0 0 0.2 0.2 {}

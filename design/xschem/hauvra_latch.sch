v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hauvra_latch: NMOS-input regenerative latch and SR output latch (architecture, sections 2 and 4).
While dres_b is low (reset) out1, out2 and the stack nodes n1, n2 are precharged to vdd and the inputs d1, d2 sit
at vss. At integration d1 and d2 rise
and the cross-coupled pair completes the decision. out2 low is q = 1 (v(vip) - v(vin) above the threshold).
Three inverters a side and a NOR SR latch hold q through the reset half, so the logic samples it at the next
clock rise.} -400 -368 0 0 0.3 0.3 {}
T {Typed out by design/xschem/schgen.py from hauvra_latch.cell: edit that description, not this sheet.} -400 -408 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=d1}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=d2}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=dres_b}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vss}
T {inputs: W L = 1.5 um2 a device, sigma = 1.41 * 3.36 mV um / 1.22 um = 3.9 mV (kit mismatch), within 4 mV (R3)} 140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=0.5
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
N 220 -30 260 -30 {lab=n1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
N 180 0 140 0 {lab=d1}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=d1}
N 220 30 260 30 {lab=vss}
C {devices/lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=vss}
N 220 0 260 0 {lab=vss}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3/0.5: d1 input} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M2
L=0.5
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
N 220 120 260 120 {lab=n2}
C {devices/lab_pin.sym} 260 120 0 1 {name=l5 sig_type=std_logic lab=n2}
N 180 150 140 150 {lab=d2}
C {devices/lab_pin.sym} 140 150 0 0 {name=l6 sig_type=std_logic lab=d2}
N 220 180 260 180 {lab=vss}
C {devices/lab_pin.sym} 260 180 0 1 {name=l7 sig_type=std_logic lab=vss}
N 220 150 260 150 {lab=vss}
C {devices/lab_pin.sym} 260 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {the mirror of M1} 270 100 0 0 0.2 0.2 {}
T {cross-coupled inverters: minimum length for speed, small widths for little load on the outputs} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3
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
N 740 -30 780 -30 {lab=out1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l9 sig_type=std_logic lab=out1}
N 700 0 660 0 {lab=out2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=out2}
N 740 30 780 30 {lab=n1}
C {devices/lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=n1}
N 740 0 780 0 {lab=vss}
C {devices/lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1/0.15} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 150 0 0 {name=M4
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
N 740 120 780 120 {lab=out2}
C {devices/lab_pin.sym} 780 120 0 1 {name=l13 sig_type=std_logic lab=out2}
N 700 150 660 150 {lab=out1}
C {devices/lab_pin.sym} 660 150 0 0 {name=l14 sig_type=std_logic lab=out1}
N 740 180 780 180 {lab=n2}
C {devices/lab_pin.sym} 780 180 0 1 {name=l15 sig_type=std_logic lab=n2}
N 740 150 780 150 {lab=vss}
C {devices/lab_pin.sym} 780 150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {the mirror of M3} 790 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M5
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
N 740 330 780 330 {lab=out1}
C {devices/lab_pin.sym} 780 330 0 1 {name=l17 sig_type=std_logic lab=out1}
N 700 300 660 300 {lab=out2}
C {devices/lab_pin.sym} 660 300 0 0 {name=l18 sig_type=std_logic lab=out2}
N 740 270 780 270 {lab=vdd}
C {devices/lab_pin.sym} 780 270 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 740 300 780 300 {lab=vdd}
C {devices/lab_pin.sym} 780 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {1/0.15: restores the winning side's high output} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 450 0 0 {name=M6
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
N 740 480 780 480 {lab=out2}
C {devices/lab_pin.sym} 780 480 0 1 {name=l21 sig_type=std_logic lab=out2}
N 700 450 660 450 {lab=out1}
C {devices/lab_pin.sym} 660 450 0 0 {name=l22 sig_type=std_logic lab=out1}
N 740 420 780 420 {lab=vdd}
C {devices/lab_pin.sym} 780 420 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 740 450 780 450 {lab=vdd}
C {devices/lab_pin.sym} 780 450 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {the mirror of M5} 790 400 0 0 0.2 0.2 {}
T {precharge during reset: outputs and stack nodes to vdd, so no charge is kept from the last decision (R9)} 1180 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M7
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
N 1260 30 1300 30 {lab=out1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l25 sig_type=std_logic lab=out1}
N 1220 0 1180 0 {lab=dres_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=dres_b}
N 1260 -30 1300 -30 {lab=vdd}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1260 0 1300 0 {lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1/0.15: outputs back to vdd well within the reset half} 1310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 150 0 0 {name=M8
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
N 1260 180 1300 180 {lab=out2}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l29 sig_type=std_logic lab=out2}
N 1220 150 1180 150 {lab=dres_b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l30 sig_type=std_logic lab=dres_b}
N 1260 120 1300 120 {lab=vdd}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1260 150 1300 150 {lab=vdd}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {the mirror of M7} 1310 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=M9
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
N 1260 330 1300 330 {lab=n1}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l33 sig_type=std_logic lab=n1}
N 1220 300 1180 300 {lab=dres_b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=dres_b}
N 1260 270 1300 270 {lab=vdd}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1260 300 1300 300 {lab=vdd}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum: the stack node only} 1310 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 450 0 0 {name=M10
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
N 1260 480 1300 480 {lab=n2}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l37 sig_type=std_logic lab=n2}
N 1220 450 1180 450 {lab=dres_b}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l38 sig_type=std_logic lab=dres_b}
N 1260 420 1300 420 {lab=vdd}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1260 450 1300 450 {lab=vdd}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {the mirror of M9} 1310 400 0 0 0.2 0.2 {}
T {output buffers, three inverters a side: out1 and out2 see the same static load whatever q holds} 1700 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=M11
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
N 1780 30 1820 30 {lab=set0}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l41 sig_type=std_logic lab=set0}
N 1740 0 1700 0 {lab=out2}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l42 sig_type=std_logic lab=out2}
N 1780 -30 1820 -30 {lab=vdd}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1780 0 1820 0 {lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum inverter on out2} 1830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 150 0 0 {name=M12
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
N 1780 120 1820 120 {lab=set0}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l45 sig_type=std_logic lab=set0}
N 1740 150 1700 150 {lab=out2}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l46 sig_type=std_logic lab=out2}
N 1780 180 1820 180 {lab=vss}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1780 150 1820 150 {lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum inverter on out2} 1830 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=M23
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
N 1780 330 1820 330 {lab=setb}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l49 sig_type=std_logic lab=setb}
N 1740 300 1700 300 {lab=set0}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l50 sig_type=std_logic lab=set0}
N 1780 270 1820 270 {lab=vdd}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 1780 300 1820 300 {lab=vdd}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {isolates out2 from the SR state} 1830 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 450 0 0 {name=M24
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
N 1780 420 1820 420 {lab=setb}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l53 sig_type=std_logic lab=setb}
N 1740 450 1700 450 {lab=set0}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l54 sig_type=std_logic lab=set0}
N 1780 480 1820 480 {lab=vss}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l55 sig_type=std_logic lab=vss}
N 1780 450 1820 450 {lab=vss}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum inverter} 1830 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 600 0 0 {name=M25
L=0.15
W=1.68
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
N 1780 630 1820 630 {lab=set}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l57 sig_type=std_logic lab=set}
N 1740 600 1700 600 {lab=setb}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l58 sig_type=std_logic lab=setb}
N 1780 570 1820 570 {lab=vdd}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1780 600 1820 600 {lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {set rises when out2 falls} 1830 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 750 0 0 {name=M26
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
model=nfet_01v8
spiceprefix=X}
N 1780 720 1820 720 {lab=set}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l61 sig_type=std_logic lab=set}
N 1740 750 1700 750 {lab=setb}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l62 sig_type=std_logic lab=setb}
N 1780 780 1820 780 {lab=vss}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1780 750 1820 750 {lab=vss}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l64 sig_type=std_logic lab=vss}
T {twice the minimum, with its PMOS} 1830 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 900 0 0 {name=M13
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
N 1780 930 1820 930 {lab=clr0}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l65 sig_type=std_logic lab=clr0}
N 1740 900 1700 900 {lab=out1}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l66 sig_type=std_logic lab=out1}
N 1780 870 1820 870 {lab=vdd}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1780 900 1820 900 {lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {the mirror of M11} 1830 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1050 0 0 {name=M14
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
N 1780 1020 1820 1020 {lab=clr0}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l69 sig_type=std_logic lab=clr0}
N 1740 1050 1700 1050 {lab=out1}
C {devices/lab_pin.sym} 1700 1050 0 0 {name=l70 sig_type=std_logic lab=out1}
N 1780 1080 1820 1080 {lab=vss}
C {devices/lab_pin.sym} 1820 1080 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1780 1050 1820 1050 {lab=vss}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l72 sig_type=std_logic lab=vss}
T {the mirror of M12} 1830 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1200 0 0 {name=M27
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
N 1780 1230 1820 1230 {lab=clrb}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l73 sig_type=std_logic lab=clrb}
N 1740 1200 1700 1200 {lab=clr0}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l74 sig_type=std_logic lab=clr0}
N 1780 1170 1820 1170 {lab=vdd}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1780 1200 1820 1200 {lab=vdd}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {the mirror of M23} 1830 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1350 0 0 {name=M28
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
N 1780 1320 1820 1320 {lab=clrb}
C {devices/lab_pin.sym} 1820 1320 0 1 {name=l77 sig_type=std_logic lab=clrb}
N 1740 1350 1700 1350 {lab=clr0}
C {devices/lab_pin.sym} 1700 1350 0 0 {name=l78 sig_type=std_logic lab=clr0}
N 1780 1380 1820 1380 {lab=vss}
C {devices/lab_pin.sym} 1820 1380 0 1 {name=l79 sig_type=std_logic lab=vss}
N 1780 1350 1820 1350 {lab=vss}
C {devices/lab_pin.sym} 1820 1350 0 1 {name=l80 sig_type=std_logic lab=vss}
T {the mirror of M24} 1830 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1500 0 0 {name=M29
L=0.15
W=1.68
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
N 1780 1530 1820 1530 {lab=clr}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l81 sig_type=std_logic lab=clr}
N 1740 1500 1700 1500 {lab=clrb}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l82 sig_type=std_logic lab=clrb}
N 1780 1470 1820 1470 {lab=vdd}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1780 1500 1820 1500 {lab=vdd}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {the mirror of M25} 1830 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1650 0 0 {name=M30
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
model=nfet_01v8
spiceprefix=X}
N 1780 1620 1820 1620 {lab=clr}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l85 sig_type=std_logic lab=clr}
N 1740 1650 1700 1650 {lab=clrb}
C {devices/lab_pin.sym} 1700 1650 0 0 {name=l86 sig_type=std_logic lab=clrb}
N 1780 1680 1820 1680 {lab=vss}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l87 sig_type=std_logic lab=vss}
N 1780 1650 1820 1650 {lab=vss}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l88 sig_type=std_logic lab=vss}
T {the mirror of M26} 1830 1600 0 0 0.2 0.2 {}
T {SR latch, NOR: qb = NOR(set, q), q = NOR(clr, qb)} 2220 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=M15
L=0.15
W=3.36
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
N 2300 30 2340 30 {lab=qb}
C {devices/lab_pin.sym} 2340 30 0 1 {name=l89 sig_type=std_logic lab=qb}
N 2260 0 2220 0 {lab=set}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l90 sig_type=std_logic lab=set}
N 2300 -30 2340 -30 {lab=pq1}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=l91 sig_type=std_logic lab=pq1}
N 2300 0 2340 0 {lab=vdd}
C {devices/lab_pin.sym} 2340 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {NOR qb, series PMOS (twice the width)} 2350 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 150 0 0 {name=M16
L=0.15
W=3.36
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
N 2300 180 2340 180 {lab=pq1}
C {devices/lab_pin.sym} 2340 180 0 1 {name=l93 sig_type=std_logic lab=pq1}
N 2260 150 2220 150 {lab=q}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l94 sig_type=std_logic lab=q}
N 2300 120 2340 120 {lab=vdd}
C {devices/lab_pin.sym} 2340 120 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 2300 150 2340 150 {lab=vdd}
C {devices/lab_pin.sym} 2340 150 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {NOR qb, series PMOS} 2350 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 300 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X}
N 2300 270 2340 270 {lab=qb}
C {devices/lab_pin.sym} 2340 270 0 1 {name=l97 sig_type=std_logic lab=qb}
N 2260 300 2220 300 {lab=set}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l98 sig_type=std_logic lab=set}
N 2300 330 2340 330 {lab=vss}
C {devices/lab_pin.sym} 2340 330 0 1 {name=l99 sig_type=std_logic lab=vss}
N 2300 300 2340 300 {lab=vss}
C {devices/lab_pin.sym} 2340 300 0 1 {name=l100 sig_type=std_logic lab=vss}
T {NOR qb} 2350 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 450 0 0 {name=M18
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
model=nfet_01v8
spiceprefix=X}
N 2300 420 2340 420 {lab=qb}
C {devices/lab_pin.sym} 2340 420 0 1 {name=l101 sig_type=std_logic lab=qb}
N 2260 450 2220 450 {lab=q}
C {devices/lab_pin.sym} 2220 450 0 0 {name=l102 sig_type=std_logic lab=q}
N 2300 480 2340 480 {lab=vss}
C {devices/lab_pin.sym} 2340 480 0 1 {name=l103 sig_type=std_logic lab=vss}
N 2300 450 2340 450 {lab=vss}
C {devices/lab_pin.sym} 2340 450 0 1 {name=l104 sig_type=std_logic lab=vss}
T {NOR qb} 2350 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 600 0 0 {name=M19
L=0.15
W=3.36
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
N 2300 630 2340 630 {lab=q}
C {devices/lab_pin.sym} 2340 630 0 1 {name=l105 sig_type=std_logic lab=q}
N 2260 600 2220 600 {lab=clr}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l106 sig_type=std_logic lab=clr}
N 2300 570 2340 570 {lab=pq2}
C {devices/lab_pin.sym} 2340 570 0 1 {name=l107 sig_type=std_logic lab=pq2}
N 2300 600 2340 600 {lab=vdd}
C {devices/lab_pin.sym} 2340 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {NOR q, series PMOS} 2350 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 750 0 0 {name=M20
L=0.15
W=3.36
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
N 2300 780 2340 780 {lab=pq2}
C {devices/lab_pin.sym} 2340 780 0 1 {name=l109 sig_type=std_logic lab=pq2}
N 2260 750 2220 750 {lab=qb}
C {devices/lab_pin.sym} 2220 750 0 0 {name=l110 sig_type=std_logic lab=qb}
N 2300 720 2340 720 {lab=vdd}
C {devices/lab_pin.sym} 2340 720 0 1 {name=l111 sig_type=std_logic lab=vdd}
N 2300 750 2340 750 {lab=vdd}
C {devices/lab_pin.sym} 2340 750 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {NOR q, series PMOS} 2350 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 900 0 0 {name=M21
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
model=nfet_01v8
spiceprefix=X}
N 2300 870 2340 870 {lab=q}
C {devices/lab_pin.sym} 2340 870 0 1 {name=l113 sig_type=std_logic lab=q}
N 2260 900 2220 900 {lab=clr}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l114 sig_type=std_logic lab=clr}
N 2300 930 2340 930 {lab=vss}
C {devices/lab_pin.sym} 2340 930 0 1 {name=l115 sig_type=std_logic lab=vss}
N 2300 900 2340 900 {lab=vss}
C {devices/lab_pin.sym} 2340 900 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NOR q} 2350 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1050 0 0 {name=M22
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
model=nfet_01v8
spiceprefix=X}
N 2300 1020 2340 1020 {lab=q}
C {devices/lab_pin.sym} 2340 1020 0 1 {name=l117 sig_type=std_logic lab=q}
N 2260 1050 2220 1050 {lab=qb}
C {devices/lab_pin.sym} 2220 1050 0 0 {name=l118 sig_type=std_logic lab=qb}
N 2300 1080 2340 1080 {lab=vss}
C {devices/lab_pin.sym} 2340 1080 0 1 {name=l119 sig_type=std_logic lab=vss}
N 2300 1050 2340 1050 {lab=vss}
C {devices/lab_pin.sym} 2340 1050 0 1 {name=l120 sig_type=std_logic lab=vss}
T {NOR q} 2350 1000 0 0 0.2 0.2 {}

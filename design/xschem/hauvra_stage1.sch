v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hauvra_stage1: PMOS-input first stage of one comparator (architecture, sections 2 to 4).
s1, s2 are the DAC top plates: precharged to vdd while rst_b is low, shifted down by the DACs when shift rises.
cmp_b low joins each source node to its input device
conducts into grounded drains while the input kick of the seven slices settles (R2), and integration starts
when dres falls. The side with the lower gate (or the higher source) charges its d node first.
Threshold: th = k * (v(s1) - v(s2)) with k > 1 from the body effect, the pair's n-well being at vdd.} -400 -368 0 0 0.3 0.3 {}
T {Typed out by design/xschem/schgen.py from hauvra_stage1.cell: edit that description, not this sheet.} -400 -408 0 0 0.3 0.3 {}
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
T {input pair, pfet_01v8_lvt (R4): at code -63, ss_cold the source is near 1.41 V and the gate near 0.23 V} 140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1
L=0.5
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
N 220 30 260 30 {lab=d1}
C {devices/lab_pin.sym} 260 30 0 1 {name=l1 sig_type=std_logic lab=d1}
N 180 0 140 0 {lab=vip}
C {devices/lab_pin.sym} 140 0 0 0 {name=l2 sig_type=std_logic lab=vip}
N 220 -30 260 -30 {lab=ps1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=ps1}
N 220 0 260 0 {lab=vdd}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W/L 4/0.5, two fingers: about 0.1 mA a side while the d nodes are low} 270 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=M2
L=0.5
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
N 220 180 260 180 {lab=d2}
C {devices/lab_pin.sym} 260 180 0 1 {name=l5 sig_type=std_logic lab=d2}
N 180 150 140 150 {lab=vin}
C {devices/lab_pin.sym} 140 150 0 0 {name=l6 sig_type=std_logic lab=vin}
N 220 120 260 120 {lab=ps2}
C {devices/lab_pin.sym} 260 120 0 1 {name=l7 sig_type=std_logic lab=ps2}
N 220 150 260 150 {lab=vdd}
C {devices/lab_pin.sym} 260 150 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {the mirror of M1} 270 100 0 0 0.2 0.2 {}
T {compare switches: the source of each switch is as low as 1.41 V at code -63, ss_cold, so they are lvt too (R4). 4/0.35: at 2/0.35 the switch dropped 0.3 V and halved the pair's gm, adding as much noise as the pair} 660 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M3
L=0.35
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
N 740 30 780 30 {lab=ps1}
C {devices/lab_pin.sym} 780 30 0 1 {name=l9 sig_type=std_logic lab=ps1}
N 700 0 660 0 {lab=cmp_b}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=cmp_b}
N 740 -30 780 -30 {lab=s1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l11 sig_type=std_logic lab=s1}
N 740 0 780 0 {lab=vdd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {4/0.35, two fingers: about 1.4 kOhm in series with the pair} 790 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 150 0 0 {name=M4
L=0.35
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
N 740 180 780 180 {lab=ps2}
C {devices/lab_pin.sym} 780 180 0 1 {name=l13 sig_type=std_logic lab=ps2}
N 700 150 660 150 {lab=cmp_b}
C {devices/lab_pin.sym} 660 150 0 0 {name=l14 sig_type=std_logic lab=cmp_b}
N 740 120 780 120 {lab=s2}
C {devices/lab_pin.sym} 780 120 0 1 {name=l15 sig_type=std_logic lab=s2}
N 740 150 780 150 {lab=vdd}
C {devices/lab_pin.sym} 780 150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {the mirror of M3} 790 100 0 0 0.2 0.2 {}
T {precharge of s to vdd while rst_b is low: only the droop of one compare (under 50 mV) is left to restore, since the DAC's return to vdd lifts s back by its shift (R3).} 1180 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M5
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
N 1260 30 1300 30 {lab=s1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=s1}
N 1220 0 1180 0 {lab=rst_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=rst_b}
N 1260 -30 1300 -30 {lab=vdd}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1260 0 1300 0 {lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {16/0.15: about 150 ohm; 2.14 pF at cap high settles 100 mV to 0.1 mV (6.9 tau) in 2.2 ns; about 6 fF of junction on s1} 1310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 150 0 0 {name=M6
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
N 1260 180 1300 180 {lab=s2}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l21 sig_type=std_logic lab=s2}
N 1220 150 1180 150 {lab=rst_b}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l22 sig_type=std_logic lab=rst_b}
N 1260 120 1300 120 {lab=vdd}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1260 150 1300 150 {lab=vdd}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {the mirror of M5} 1310 100 0 0 0.2 0.2 {}
T {d-node reset: holds d1, d2 at vss while the pair already conducts (about 0.1 mA a side) during the kick, and releases them to start integration.} 1700 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=M7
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
N 1780 -30 1820 -30 {lab=d1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=d1}
N 1740 0 1700 0 {lab=dres}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l26 sig_type=std_logic lab=dres}
N 1780 30 1820 30 {lab=vss}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1780 0 1820 0 {lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {1/0.15: holds d under 0.1 V with 0.1 mA flowing; small junction on d} 1830 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 150 0 0 {name=M8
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
N 1780 120 1820 120 {lab=d2}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l29 sig_type=std_logic lab=d2}
N 1740 150 1700 150 {lab=dres}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l30 sig_type=std_logic lab=dres}
N 1780 180 1820 180 {lab=vss}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1780 150 1820 150 {lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {the mirror of M7} 1830 100 0 0 0.2 0.2 {}
T {integration capacitance on d1, d2: with the latch gates alone, integration lasted about 0.12 ns and the noise estimate was 1.9 mV at tt} 2220 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 0 0 0 {name=C1[9:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2280 -30 2320 -30 {lab=d1}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l33 sig_type=std_logic lab=d1}
N 2280 30 2320 30 {lab=vss}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l34 sig_type=std_logic lab=vss}
T {10 units on d1} 2350 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 150 0 0 {name=C2[9:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 2280 120 2320 120 {lab=d2}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l35 sig_type=std_logic lab=d2}
N 2280 180 2320 180 {lab=vss}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l36 sig_type=std_logic lab=vss}
T {10 units on d2} 2350 100 0 0 0.2 0.2 {}
T {estimated wire loads (not devices): straps of s to the DAC array, and of d to the latch} 2740 -220 0 0 0.25 0.25 {}
C {devices/capa.sym} 2800 0 0 0 {name=CW1 m=1 value=4f footprint=1206 device="estimated wire load"}
N 2800 -30 2840 -30 {lab=s1}
C {devices/lab_pin.sym} 2840 -30 0 1 {name=l37 sig_type=std_logic lab=s1}
N 2800 30 2840 30 {lab=vss}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l38 sig_type=std_logic lab=vss}
T {s1 strap, over its own DAC units only (R3)} 2870 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 150 0 0 {name=CW2 m=1 value=4f footprint=1206 device="estimated wire load"}
N 2800 120 2840 120 {lab=s2}
C {devices/lab_pin.sym} 2840 120 0 1 {name=l39 sig_type=std_logic lab=s2}
N 2800 180 2840 180 {lab=vss}
C {devices/lab_pin.sym} 2840 180 0 1 {name=l40 sig_type=std_logic lab=vss}
T {s2 strap} 2870 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 300 0 0 {name=CW3 m=1 value=2f footprint=1206 device="estimated wire load"}
N 2800 270 2840 270 {lab=d1}
C {devices/lab_pin.sym} 2840 270 0 1 {name=l41 sig_type=std_logic lab=d1}
N 2800 330 2840 330 {lab=vss}
C {devices/lab_pin.sym} 2840 330 0 1 {name=l42 sig_type=std_logic lab=vss}
T {d1 to the latch input} 2870 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 450 0 0 {name=CW4 m=1 value=2f footprint=1206 device="estimated wire load"}
N 2800 420 2840 420 {lab=d2}
C {devices/lab_pin.sym} 2840 420 0 1 {name=l43 sig_type=std_logic lab=d2}
N 2800 480 2840 480 {lab=vss}
C {devices/lab_pin.sym} 2840 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {d2 to the latch input} 2870 400 0 0 0.2 0.2 {}

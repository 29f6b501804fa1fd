# Hauvra: design memo

## From 16 nm at 0.8 V to SKY130 at 1.8 V

The technique comes from "Wide-tuning range programmable threshold comparator using capacitive source-voltage
shifting" (Electronics Letters, 2018). That comparator was simulated in a 16 nm process at 0.8 V:
- 8-bit step-down DACs;
- input devices twice the minimum size;
- a tuning range of +-568 mV;
- decision delay of 46 ps at the mid code and 185 ps at the extreme code, both at 1 mV;
- noise of 1.5 and 1.6 mV.

This memo records what changed in moving it to SKY130 at 1.8 V, and why. Every figure names its source, as
follows:
- **kit figure:** read from the kit's model files;
- **schematic run:** from a bench on the leaf cells' schematics, with their estimated wire loads. The run is named
  in place; "sign-off run" means `signoff run signoff/hauvra.toml`, whose table is the README's.
- **hand estimate:** computed by hand here.

None of these figures comes from an extracted layout.

### 1. Devices sized for matching
At 16 nm the input pair was made small for speed, and its offset was left to the trim. Here the trim has 63 steps
of 5 mV on each side, and 30 of those steps are spent on the nominal thresholds. The offset must therefore stay
well inside the remaining 33 steps: 3.5 sigma + 157 mV < 250 mV (architecture, section 3).

**Input pair:**
- It is pfet_01v8_lvt, W/L = 4/0.5 um in two fingers, which is 2 um^2 a device.
- The kit's mismatch coefficient for this device is 10.9 mV um (kit figure). That gives sigma(dVt) of the pair as
  1.41 x 10.9 / sqrt(2) = 10.9 mV (hand estimate), so 3.5 sigma is 38 mV, or 8 trim steps.

**Latch inputs:**
- They are nfet_01v8, 3/0.5 um, with the kit's 3.36 mV um.
- That gives sigma = 3.9 mV at the latch (hand estimate). Referred through the stage's gain at the trip, this is
  about a third of what the pair contributes.

**DAC units:**
- Each unit is a 1 x 1 um cap_mim_m3_1, 2.65 fF at typical (kit figure).
- The kit's mismatch of 0.47 % um / sqrt(area) gives about 0.3 % for a unit.
- Each unit is its own instance, never m=, so that every unit draws its own mismatch.

### 2. Input common mode against the PMOS threshold (R4)
The input sits at 0.3 V common mode, and the pair's sources start at vdd less the DAC's shift.

**Worst case:** ss_cold (1.71 V, -40 C) at code -63. Here:
- s1 starts 1.71 x 63/500 = 0.215 V below vdd, at about 1.50 V (hand estimate);
- it droops by about 0.08 V before integration (schematic run: slice transient of the noise bench);
- the gate sits at 0.3 - 0.16 V.

That leaves about 1.2 V of source-gate voltage.

**Why the lvt pair:**
- The design review gives |Vt| of pfet_01v8 as 0.96 V at tt and 1.08 V at ss, -40 C. A standard pair would keep only
  about 0.15 V of overdrive there.
- The same review gives |Vt| of pfet_01v8_lvt as 0.50 to 0.63 V, which keeps 0.6 V.

The compare switches see the same source voltage, so they are pfet_01v8_lvt too.

**The price:** the pair runs at a large overdrive, so its gm/I is low. Its noise is held down by integration
capacitance on the d nodes (section 6).

### 3. A fixed capacitor narrows each DAC's span
At 16 nm the DAC reached from vdd down to where the pair stops conducting, with 8 bits.

Here 6 bits must cover +-250 mV or more in steps of 6 mV or less. The threshold shift per code is
k x VDD / Ctot, in units of Cu:
- k is the input-referred shift per volt of source shift.
- Ctot = 63 units plus Cfix.
- A step of VDD/360 (5 mV at 1.8 V) needs Ctot = 360 k.

**How k was found:**
- **Plan:** k = 1.15.
- **First run:** the bisection of thresholds on the whole quantizer, in runs outside signoff of the tuning bench's bisection
  (hauvra/qbench.py) at tt, nominal, found k = 1.72 with the latch gates alone on the d nodes. The body effect of the pair is larger than planned,
  with its n-well at vdd.
- **After the integration capacitors:** adding them for noise (section 6) lowered k to 1.39. The source now droops
  more during the longer integration, and both sides droop alike.
- **Cfix:** now 437 units, so Ctot = 500 units. Runs of the same kind gave 4.98 to 5.03 mV a code at codes +-10,
  +-30 and +-63, and +-316 mV at +-63.

Cfix is built from the same unit as the switched groups, so the ratio tracks the cap corners. What does not track
is the non-MIM capacitance on s, which must stay at or below 2 % of Ctot (R3):
- the precharge switch junction, about 6 fF;
- the compare switch, about 3 fF;
- the estimated straps, 7 fF;
- together about 16 fF of 1.32 pF, or 1.2 % (hand estimate).

The tuning bench's gain_error_mv is that figure in the results table.

### 4. No boosting above the supply
The published comparator also steps part of its DAC up, so that a source can start up to 150 mV above the supply.
This shortens the delay at the extreme code.

Hauvra does not. Every bottom plate rests at vdd and steps down only. So s never exceeds vdd, and the precharge and
compare switches' junctions on s never forward-bias. The cost is a lower source at the extreme code, and so more
delay there. Boosting waits for a characterised deep n-well bias, as the specification says.

### 5. One-sided code, not common-mode-invariant
With 6-bit DACs a common-mode-invariant code (dp + dn constant) halves either the resolution or the range, so it
cannot give +-250 mV in steps of 6 mV or less (architecture, section 2).

The one-sided code keeps 63 steps of 5 mV on each side:
- code c > 0 steps s2 down (dn = c);
- code c < 0 steps s1 down (dp = |c|).

The price is a lower source common mode at the extreme codes. The delay and noise there are the stretch rows
delay_ratio and noise_ratio in the results table. In these schematic runs the noise at the extreme codes came out
lower than at the mid code, because the slower integration at a lower source narrows the noise bandwidth.

### 6. Integration starts after the kick (R2)
When the compare switches close, seven input pairs draw channel charge through the 1 kOhm sources.

**The phase generator:**
- cmp_b falls about 0.55 ns after shift, once s has settled.
- The d-node reset is released about 0.6 ns after that, so the kick settles (5 tau of about 1.2 kOhm and the pairs'
  input capacitance) before integration begins.

**Cost:**
- The pair already conducts into the grounded d nodes during that gap, which adds to the droop of s and to the
  supply current.
- The supply current at 100 MS/s is 477 uA at tt. This is from the quantizer bench, in the schematic run of this
  change, against the 550 uA limit.

**Integration capacitance:**
- With the latch gates alone on the d nodes, integration lasted about 0.12 ns, and the stage's gain at the latch
  trip was about 0.55. The noise estimate was then 1.9 mV at tt, over the 1.5 mV limit.
- Ten MIM units on each d node (26 fF typical) stretch the window to about 0.3 ns. The estimate is now 0.93 mV at tt
  and at most 0.93 mV at the four corners (noise bench, schematic run of this change).
- Since the slice was drawn, five units and the drawn wiring on d (16 fF, extracted) hold about what the ten units
  held; with ten the extracted slice was slow at ss_cold (design notes, 16).

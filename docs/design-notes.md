# Hauvra: design notes

Each design failure met while building the quantizer, with its cause and its fix. Figures are from the schematic
(the leaf cells' xschem netlists with estimated wire loads), at tt unless a corner is named.

## 1. The SR latch on the latch outputs gave the last answer again
- **Seen:** on one slice with ideal phases, a +1 mV input gave q = 0 right after a q = 0 decision.
- **Cause:** the NAND SR latch was driven straight from out1 and out2. Each NAND's input capacitance depends on the
  state that it holds: the gate whose output is low has its series NMOS channel formed. So the side that set the
  last decision was loaded more, fell more slowly, and lost. That is memory of a few mV.
- **Fix:** two inverters, then a NOR SR latch. Both latch outputs now see the same static load whatever q holds, and
  a 1 mV input resolves the right way in both directions.

## 2. The first phase generator was too slow and left s short of vdd
- **Seen:** the phase generator's first cut took 3.4 ns from the clk fall to the start of integration. Precharge
  began 2 ns after the clk rise, and s1 was still 10 to 12 mV under vdd when the next compare began.
- **Cause:** its delay taps were four to five L = 0.5 um inverters each. The precharge switches (3/0.15) were sized
  for a 50 mV droop, but the droop was 160 mV: the pair conducts into the grounded d nodes for the whole compare
  switch to d release gap.
- **Fix:**
  - The delay taps are now two minimum inverters (rst_b, shift) and two or three long-channel inverters (cmp_b,
    dres). The clk fall to dres time is now 1.95 ns.
  - Precharge starts 0.8 ns after the clk rise.
  - The precharge switches are 16/0.15.
  - The droop is now about 80 mV, and s reaches vdd to within 0.1 mV.

## 3. The trim step was 7.4 mV, not 5 mV
- **Seen:** with Ctot = 414 units (the first cut, for k = 1.15), thresholds at codes +-10, +-30 and +-63 came out
  at 7.44 to 7.47 mV a code. That gives +-469 mV of range and a 7.4 mV step, over the 6 mV limit.
- **Cause:** k, the input-referred shift per volt of source shift, is 1.72 and not 1.15. The body effect of the
  pfet_01v8_lvt pair, with its n-well at vdd, is larger than planned at 1.4 to 1.8 V of source.
- **Fix:**
  - Ctot = 360 k units. Cfix was set for the mean step over |c| <= 40 (architecture, section 3).
  - With 618 units, the step was 5.01 mV at +-10 and 5.06 mV at +-30 (it grows slowly with |c|), so the DAC now
    has 624 units: 63 + Cfix 561.
  - The precharge switch was checked again for the larger Ctot (2.16 pF at cap high).

## 4. A forced decision came out wrong under the trapezoidal method
- **Seen:** in the decision bench, a cycle forced with 20 mV of overdrive gave the wrong answer under ngspice's
  default integration. Under gear it gave the right one, and so did every other setting tried.
- **Cause:** the trapezoidal method rings on the stiff edges of the phase lines and of the regenerating latch.
- **Fix:** every bench that runs a transient of the quantizer uses `method=gear`.

## 5. Re-parsing the netlist for each decision
- **Seen:** a decision by `alterparam` and `reset` took about 7 s, of which about 4 s was ngspice expanding the
  netlist again (the 8,700 unit capacitors).
- **Fix:** the stimuli are PWL sources that `alter @source[pwl]` sets directly. This needs no new parse and keeps the
  mismatch sample of the run, and a decision now takes about 2 to 3 s (architecture, R5).

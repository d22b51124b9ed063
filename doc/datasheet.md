# Homir thermistor readout

Homir reads an external battery thermistor of 50 to 400 kOhm for a power-management chip in SKY130. The thermistor forms the sensor arm of a Wheatstone bridge, and that arm is duty-cycled inside a pulse-width locked loop. At balance the duty D of the on-chip switch equals the thermistor's resistance over a 500 kOhm reference resistor on the board, so D = R_sen / R_ref, and D runs from 0.1 at 50 kOhm to 0.8 at 400 kOhm. A counter clocked at 50 MHz reads D over 50 triangle periods, and the host turns the counts into Ohm with a two-point trim taken at 27 C. It is designed to read within 0.5 % of reading after that trim over 50 to 400 kOhm, 1.62 to 1.98 V and -40 to 105 C.

The IP has two parts. The analog core (homir) is built from the kit's 1.8 V devices and runs from the supply that it shares with the charger's switching logic. The counter (homir_counter) is synthesized logic on the same chip, fed from the core's PWM and TRI outputs.

## Block diagram

```
  VDD ──────┬─────────────────────────────┬─────────────────────────┐
            │                             │                         │
          R_ref 500 kOhm             ratio arms                diode divider
          (board)                    2 x 500 kOhm              VHI, VLO
            │                             │                         │
  SNS ──────┼──────────┬────────┐   VA ───┼─── 20 pF                ▼
            │          │        │         │                   triangle 5 kHz ──── TRI ────► tri_dir
          C_L        R_sen      │         ▼                         │ TRIV
          10 nF      thermistor └───► error amplifier               ▼
          (board)    (board)          (integrator) ─── VCTRL ───► comparator
            │          │                                            │
  VSS ──────┘          │                                            ▼
                       │                                          driver ──────── PWM ────► pwm
                       │                                            │ PH
  SW ──────────────────┴─────── switch to VSS ◄─────────────────────┘                   homir_counter
                                precharge gate ◄── buffer of SNS                         on_count, total_count
                                                                                         valid, overflow
  IBIAS ──── 100 nA ────► bias of every block
```

The error amplifier integrates the difference between SNS and the ratio node VA, which the two matched arms hold at VDD/2. Its output VCTRL is compared with a 5 kHz triangle, and the comparator's output closes the switch from SW to VSS for a fraction D of each period. While the switch conducts, the thermistor pulls SNS down, and while it is open, R_ref charges SNS and C_L. The loop moves D until the mean current into SNS is zero, which holds when D = R_sen / R_ref. The triangle's thresholds come from a divider of diode-connected PMOS devices at a quarter and three quarters of the supply, and its charging current follows VDD, so its frequency changes by less than 3 % across the supply range.

Each time the switch opens, the capacitance of the SW pin and the thermistor's wiring must charge up to V(SNS). A buffer of SNS supplies that charge through a precharge gate, which closes on SW a gate delay after the switch opens and opens again about 1 us later. The thermistor therefore draws little of that charge from SNS, and a change of wiring capacitance after trim moves the reading by the figure given in the characteristics below.

## Pins

The analog core, as instantiated by the chip (spice/homir.spice):

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | shared with the charger's switching logic |
| VSS | ground | |
| IBIAS | input | bias current of 100 nA, sunk to VSS by a diode-connected nfet |
| SNS | analog | sensor node, with R_ref to VDD, C_L to VSS and the top of the thermistor |
| SW | analog | bottom of the thermistor, switched to VSS on chip |
| PWM | output | high while the switch conducts |
| TRI | output | high while the triangle rises |

The counter (rtl/homir_counter.sv):

| Port | Direction | Description |
|---|---|---|
| clk | input | counting clock, 50 MHz |
| rst_n | input | reset, asserted low asynchronously, released through a two-flop synchronizer |
| pwm | input | from PWM, sampled through a two-flop synchronizer |
| tri_dir | input | from TRI, sampled through a two-flop synchronizer |
| on_count[19:0] | output | clocks with PWM high in the last conversion |
| total_count[19:0] | output | clocks in the last conversion |
| valid | output | high for one clock when new counts are latched |
| overflow | output | the last conversion ended on a full total count, latched with the counts |

The counter has two parameters, PERIODS (50) and WIDTH (20). The figures below hold for those values.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Die temperature | -40 | 27 | 105 | C |
| Thermistor R_sen | 50 | | 400 | kOhm |
| Bias current into IBIAS | | 100 | | nA |
| Counting clock | | 50 | | MHz |
| Capacitance at SW, pin and wiring | 3 | | 15 | pF |
| Change of SW capacitance after trim | | | 10 | pF |

## Application circuit

| Part | Value | Connected between |
|---|---|---|
| R_ref | 500 kOhm, 0.1 %, 10 ppm/C | VDD and SNS |
| C_L | 10 nF | SNS and VSS |
| Thermistor R_sen | 50 to 400 kOhm | SNS and SW |
| Bias source | 100 nA | VDD and IBIAS |
| Trim resistors (during trim only) | 50 kOhm and 400 kOhm, 0.01 % | SNS and SW, in place of the thermistor |

The thermistor sits on a cable in the battery pack, so SW carries the pin's and the wiring's capacitance, 3 to 15 pF. Up to 10 pF of it may change between trim and use. The reading's sensitivity to it is listed under Electrical characteristics.

R_ref sets the gain of the readout. Its 0.1 % tolerance is removed by trim, but its temperature coefficient is not, because trim is done at 27 C. A coefficient of 10 ppm/C costs up to 0.08 % of reading at -40 C or 105 C, and the model's error after trim includes it.

Any leakage at SNS, from C_L or from the board, draws current that the loop reads as sensor current. At balance a leakage I_leak shifts the reading by I_leak R_ref / (VDD/2), which is 0.06 % of reading for 1 nA at 1.8 V. Trim removes it only as it was at 27 C, so C_L should be a low-leakage part.

We characterized the core with VDD fed through 1 Ohm, the bias source with 100 MOhm and 1 pF across it, 3 pF on each of SNS and SW, and 20 fF on PWM and TRI.

## Counter interface and timing

A conversion starts at a falling edge of TRI, which marks the top turn of the triangle, and lasts exactly 50 triangle periods. Every clock of the window adds one to the total count, and every clock with the synchronized PWM high adds one to the on count. At the 50th falling edge both counts are latched, valid is high for one clock, and the next conversion starts on that same edge, so consecutive conversions leave no period uncounted.

| Event | Timing |
|---|---|
| Conversion | 50 triangle periods, 10 ms at 5 kHz |
| valid rises | on the third rising edge of clk after the 50th falling edge of TRI |
| valid width | one clock |
| on_count, total_count, overflow | change on the edge where valid rises, held until the next valid |
| Overflow | total_count reaches 2^20 - 1 (20.97 ms at 50 MHz) before the 50th falling edge |
| Reset release | on the second rising edge of clk after rst_n rises |
| First conversion after reset | starts at the first falling edge of TRI after release |

The host reads the counts on the clock edge after valid rises, or at any time before the next valid. The reading is D = on_count / total_count. Since D is a ratio of counts of the same clock, the clock's exact frequency does not enter the reading. Twenty bits hold 50 periods of a triangle down to 2.4 kHz at 50 MHz.

A total that would pass 2^20 - 1 ends the conversion at once. Both counts are latched as they stand and valid is pulsed with overflow set. The next conversion then waits for the next falling edge of TRI. A stopped triangle therefore gives one flagged reading within 21 ms of its last falling edge, and the host must discard any reading with overflow set.

An open sensor drives D to 1 and reads on_count = total_count. A shorted sensor drives D to 0 and reads on_count = 0. Neither case sets overflow or latches the loop, and the reading returns once the sensor does (see Power-up and recovery).

Each PWM pulse is counted to within one clock, so a conversion can be off by up to one clock per triangle period. That is 0.0001 in D, or R_ref f_TRI / f_clk in resistance (50 Ohm at 5 kHz and 50 MHz). The triangle runs free of the counting clock and may lock to a multiple of it, and in that case the errors of the 50 periods add instead of averaging. The error figures below therefore carry this bound in full.

The counter is checked by its self-checking testbench at 50 MHz (benches/counter_tb.sv) and by a reset test in Icarus that fails on any unknown output bit. In the sign-off run of commit 6f7c6b7, whose counter RTL is the present one, the testbench passed 88 checks and the reset test 21, with no failure and no unknown output bit.

## Trim procedure

The trim is taken once per part, at 27 C and 1.8 V, with the thermistor's wiring in place. Two trim resistors of 0.01 % stand in for the thermistor, 50 kOhm for the low point and 400 kOhm for the high point. Each trim reading is the mean duty of 16 conversions, one at each counting clock of a plan that spans about 1 % of the clock. Stepping the clock moves the PWM edges against the clock from one conversion to the next, which cuts the quantization of a free-running triangle to 1/16 of a clock per period. A triangle locked to the clock would follow it through the plan and keep the full bound of one clock per period, and the error figures assume that case.

1. Power up with the 50 kOhm trim resistor connected and let the loop settle. The loop must be settled to better than 0.01 % for a trim reading, which takes longer than the times to 0.1 % given under Power-up and recovery, so the host takes conversions until two in a row agree within 0.01 %.
2. Take one conversion at 50 MHz and note its total_count T.
3. Compute the clock plan. With c = T / 50 clocks per triangle period, k = round(0.01 c / 15) and s = (k + 1/16) / c, the 16 clocks are f_i = 50 MHz (1 + s (i - 7.5)) for i = 0 to 15. At 5 kHz this gives c = 10 000, k = 7 and a span of 1.06 %.
4. For each clock of the plan, set the clock, let the conversion in progress end at the next valid, and take the conversion that ends at the valid after it. Reject the point if any of them has overflow set.
5. The low reading D_50 is the mean of the 16 duties on_count / total_count.
6. Connect the 400 kOhm trim resistor, wait in the same way, and repeat steps 2 to 5 for the high reading D_400.
7. Compute and store the trim line, gain = (400 kOhm - 50 kOhm) / (D_400 - D_50) and offset = 50 kOhm - gain D_50. Where the trim resistors' measured values are known, they replace 50 and 400 kOhm.

In use, the host converts every conversion whose overflow flag is clear:

| Step | Formula |
|---|---|
| Duty | D = on_count / total_count |
| Resistance | R_sen = gain D + offset |

A single conversion carries the quantization bound above, one clock per period, whatever the clock. Readings outside 50 to 400 kOhm lie outside the trimmed range, and D = 1 or D = 0 marks an open or shorted sensor.

The procedure and the host's conversion are implemented in homir/trim.py, with the counter's behaviour modelled clock by clock for its tests.

## Electrical characteristics

Every figure comes from simulation with the kit's models in ngspice, from the error and noise model built on those simulations, or from the counter's flow. The analog figures are taken at three corners:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 105 C | low |

Typ is the value at tt. Min and Max run over the corners and, where the row was run with mismatch, over the eight fixed-seed mismatch samples at ss_cold and at ff_hot. Rows that sweep the supply themselves (code change, triangle frequency) do so at every corner's temperature and process. The Source column says what produced each figure, and at which corners and how many samples:

- model is the Python error and noise model, with its parameters from the block benches run at the same corner.
- schematic is a transistor netlist with estimated wire loads.
- extracted core is the whole readout on transistors, with the ratio arms, the amplifier's input pair and the switch taken from their capacitance-only extraction and every other cell from its schematic.
- routed counter is the counter after the kit's OpenROAD flow, timed at its own slow and fast corners.

Noise is estimated from ngspice .noise at the loop's operating point, because ngspice has no periodic noise analysis and its devices are silent in transient. The error after trim is the model's, since its full linearity over corners and supply is too long a record for transistor runs.

<!-- characteristics: written by doc/datasheet.py -->
From `signoff run signoff/homir.toml` at commit ee1ecc3 (bash .ci/run on a clean clone with an empty HOME, 8 cores alone), which ended in SIGNOFF OPEN.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Error after trim | 50 to 400 kOhm, 1.62 to 1.98 V, quantization bound included |  | 0.319 | 0.499 | % of reading | <= 0.5 %, stretch <= 0.25 % | model (tt, ss_cold, ff_hot, 16 samples) |
| Error before trim (not binding) | reading D R_ref at 50 kOhm | -0.197 | 0.0216 | 0.256 | % of reading |  | model (tt, ss_cold, ff_hot, 16 samples) |
| Error before trim (not binding) | reading D R_ref at 400 kOhm | -0.242 | -0.0084 | 0.232 | % of reading |  | model (tt, ss_cold, ff_hot, 16 samples) |
| Reading before trim at 200 kOhm | D R_ref / R_sen, settled loop | 1.00010 | 1.00010 | 1.00134 |  |  | extracted core (tt, ss_cold, ff_hot) |
| RMS code noise | 200 kOhm, one conversion, quantization excluded |  | 21.4 | 24.7 | Ohm | <= 150 Ohm, stretch <= 60 Ohm | model, estimated from .noise (tt, ss_cold, ff_hot) |
| Code change with supply | 200 kOhm, 1.62 to 1.98 V |  | 0.067 | 0.067 | % of reading | <= 0.3 % | extracted core (tt, ss_cold, ff_hot) |
| Code shift under supply ripple | 200 kOhm, 100 mV peak-to-peak 1 MHz square, first two periods after the ripple starts from a settled loop |  | 0.0176 | 0.0176 | % of reading | <= 0.2 % | extracted core (tt, ss_cold) |
| Reading change with SW capacitance | 3 to 15 pF, worst of 50 and 400 kOhm |  | 0.0095 | 0.0099 | % of reading per pF |  | schematic (tt, ss_cold, ff_hot) |
| Loop phase margin | 50 to 400 kOhm | 57.4 | 58.6 |  | deg | >= 45 deg | model, loop gain from transistor AC (tt, ss_cold, ff_hot) |
| Triangle frequency | 1.62 to 1.98 V | 4.13 | 4.98 | 6.08 | kHz |  | schematic (tt, ss_cold, ff_hot) |
| Conversion time | 50 triangle periods | 8.23 | 10 | 12.1 | ms |  | schematic (tt, ss_cold, ff_hot) |
| Supply current | 200 kOhm, bridge and IBIAS included, at the corner's supply | 5.53 | 6.29 | 9.81 | uA |  | extracted core (tt, ss_cold, ff_hot) |
| Power | 1.8 V, 27 C, 200 kOhm, counter excluded |  | 11.3 |  | uW | <= 40 uW | extracted core (tt) |
| Counter setup slack | 50 MHz, slow and fast corners, 5 % derate | 7.4 |  |  | ns | >= 0 ns | routed counter |
| Counter hold slack | slow and fast corners, 5 % derate | 0.104 |  |  | ns | >= 0 ns | routed counter |
| Counter area | standard cells without taps |  | 5659 |  | um2 |  | routed counter |

Rows of this table that the run did not pass:

- error_after_trim_stretch: stretch missed, on the schematic: 0.4633 % (at most 0.25) at ff_hot; 3 values from 0.3189 to 0.4633, 3 outside
<!-- end of characteristics -->

Over every two-period window of the 17 ms after the ripple starts, the shift read at most 0.0248 % at tt and 0.0252 % at ss_cold (make ripple-windows on the extracted core at commit c2a243b).

The table and the three plots below are written by `doc/datasheet.py` from the report of one sign-off run. The error after trim against resistance shows the corners as thick lines and the mismatch samples as thin ones.

![Error after trim](error_after_trim.png)

![RMS code noise by part](code_noise.png)

![Code change across the supply](supply_change.png)

The loop gain and phase margin at tt come from `doc/plots.py`, which names its own run under the plot.

![Loop gain and phase margin](loop_margin.png)

## Power-up and recovery

After power-up, or after an open or shorted sensor is reconnected, the loop has to wind VCTRL back into the triangle's span and then settle. The counter flags nothing during that time, so the host must discard readings until the loop has settled. The table gives the time from the event (the start of a 10 us supply ramp, with the bias current ramped alongside, or the sensor's reconnection) to the start of the first ten-period window from which every later window stays within 0.1 % of the settled duty.

| Event | Sensor | Corner | Time to a valid reading |
|---|---|---|---|
| power-up | 50 kOhm | tt | 36.5 ms |
| power-up | 200 kOhm | tt | 80.8 ms |
| power-up | 400 kOhm | tt | 94.9 ms |
| shorted sensor (held at duty 0.003) reconnected | 50 kOhm | tt | 34.2 ms |
| open sensor (held at duty 1) reconnected | 400 kOhm | tt | 169.0 ms |

These are from `make recovery` on the circuit of commit 7013cea, whose switch had no precharge buffer in the top and whose triangle thresholds came from a poly divider. They were not repeated at tt on the present circuit. No case latched. The same cases at ss_cold and ff_hot (power-up at 50 and 400 kOhm, the shorted sensor at 50 kOhm and the open sensor at 400 kOhm) run with `make recovery-corners`, and no case of that set has ended yet (see doc/recovery.md). The VCTRL clamps have since moved further outside the triangle, which the tt figures above do not include. The full records are in doc/recovery.md.

## Area

The three drawn cells of the analog core, from the bounding boxes of their GDS (`make layout` at commit 8d3aed0, read with KLayout's Python module):

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| homir_arms | 62.73 | 404.61 | 25 379 |
| homir_pair | 101.93 | 46.65 | 4 755 |
| homir_switch | 18.22 | 15.73 | 287 |
| total | | | 30 421 |

The rest of the core is not drawn yet. Its netlist holds 0.205 mm2 of MIM capacitor plates, 0.032 mm2 of resistor bodies and 0.014 mm2 of gate area, so we expect the whole analog core near 0.3 mm2, dominated by the MIM capacitors. The counter's standard-cell area is given in the table above from the flow's run.

![homir_arms](homir_arms.png) ![homir_pair](homir_pair.png) ![homir_switch](homir_switch.png)

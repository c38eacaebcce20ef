# saker-sar: 10-bit 10 MS/s SAR ADC for SKY130

saker-sar is a fully differential 10-bit successive-approximation ADC hard macro for a SKY130
microcontroller, on 1.8 V devices and `sky130_fd_sc_hd` logic. Bootstrapped switches sample the
input on the top plates of two MIM capacitor arrays, the bottom plates use VCM-based switching,
and a sub-radix-2 array (160, 128, 96, 64, 32, 16, 8, 4, 2 and 1 units and a 1-unit
termination) with eleven comparisons and digital correction gives each code. A self-timed clock
generator paces the comparisons from the comparator's VALID, so CLKS is the only clock.

Every figure below names its view: **model** (the real-number model with its parameters from
block simulations at the corner), **schematic** (transistor-level blocks with the extracted
capacitor array) or **logic** (Icarus or OpenSTA). Unless a line says otherwise, figures come from
the `signoff run signoff/sar_adc.toml` of the clean-clone CI run recorded in the README (the run of
`make check`). The converter's benches simulate the capacitor array and the kit's logic cells from
their layouts (the cells inside the clock generator and the comparator in the converter and
model benches only); the comparator, bootstrap switch and switch bank are drawn and judged alone
(Drawn blocks), and no figure comes from an extracted layout of the whole macro.

## Features

- 10 bits, 10 MS/s, one CLKS clock: high tracks, the falling edge samples and starts the conversion
- 2.4 Vpp differential input range at a 0.6 V common mode, 1 LSB = 2.34 mV; the codes span about
  +-1.17 V (gain 1.029, from the top plate's parasitic), one code about 2.28 mV, and inputs beyond
  give 0 or 1023
- VREF = 1.2 V and VCM = 0.6 V from outside buffers
- one supply of 1.62 to 1.98 V, -40 to 85 C
- SNDR near Nyquist 59.7 dB at the worst corner (model)
- 546 uW at tt and 10 MS/s, with the charge from VREF and VCM (schematic), over the specification's 400 uW (open)
- D[9:0] settled ahead of DONE's rising edge; asynchronous reset RST_N

## Block diagram

```
VINP -50 ohm-> [sar_bootstrap]--TOPP--+--[sar_cdac P]--B--[sar_dac_switches P]--VREF VCM VSS
                                      |                            ^
                               [sar_comparator]--OUTP OUTN VALID   | UP[9:0] DN[9:0], swapped on N
                                      |              |             |
VINN -50 ohm-> [sar_bootstrap]--TOPN--+      [sar_clockgen]--STEP--[sar_logic]--D[9:0] DONE
                                      |        ^       |CLKC          ^
                                      +--[sar_cdac N]  CLKS DONE      CLKS RST_N
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0 to 1.2 V each, 0.6 V common mode | differential input |
| VREF | analog in | 1.2 V | reference, from an outside buffer |
| VCM | analog in | 0.6 V | bottom-plate common mode, from an outside buffer |
| CLKS | in | VDD logic | high tracks the input, the falling edge samples and starts a conversion |
| RST_N | in | VDD logic | asynchronous reset while low: D = 0, DONE = 0, DAC at VCM, loop stopped |
| D[9:0] | out | VDD logic | corrected code, offset binary, valid from DONE rising until the next DONE rising |
| DONE | out | VDD logic | rises when D is loaded, falls at the next CLKS rising edge |
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |

The code is D = 320 r1 + 256 r2 + 192 r3 + 128 r4 + 64 r5 + 32 r6 + 16 r7 + 8 r8 + 4 r9 + 2 r10
+ r11 from the eleven raw decisions, 0 to 1023, with 512 just above zero input.

## Electrical characteristics

Corners: tt 1.80 V 25 C, ss 1.62 V -40 C, ss 1.62 V 85 C (high resistance and capacitance), ff
1.98 V 85 C (low). Min and max are over the four corners unless a line names one.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | View, run |
|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bits | |
| Sample rate | CLKS 25 ns high | | 10 | | MS/s | schematic, converter |
| Input range, differential | VINP - VINN; codes 0 to 1023 span about -1.17 to 1.17 V, one code about 2.28 mV, and inputs beyond give 0 or 1023 | -1.2 | | 1.2 | V | schematic, converter (gain 1.029) |
| SNDR | 4.97 MHz, -0.5 dBFS, 4096 points | 59.7 | 60.6 | 61.3 | dB | model, converter |
| SFDR | same | 81.0 | 81.0 | 83.4 | dB | model, converter |
| SNR | same | 59.7 | 60.6 | 61.3 | dB | model, converter log |
| THD | same | -81.1 | -78.8 | -78.8 | dBc | model, converter log |
| DNL | 1/16-LSB ramp, noise off | -0.22 | -0.16 to 0.03 | 0.10 | LSB | model, make linearity |
| INL, end points | same | -0.19 | -0.15 to 0.15 | 0.19 | LSB | model, make linearity |
| DC codes from a best-fit line | 16 inputs across +-95% of full scale | 0.42 | 0.42 | 0.49 | LSB | schematic, converter |
| same, eight mismatch samples at tt | | 0.39 | | 0.56 | LSB | schematic, converter |
| Gain, code against input | DC set | | 1.029 | | | schematic, converter |
| Model against transistor codes | DC set, model noise off | 0 | 1 | 1 | LSB | model and schematic, converter |
| same, eight mismatch samples at tt | | 0 | | 1 | LSB | model and schematic, converter |
| Comparator input-referred noise | .noise estimate at evaluation start | 0.21 | 0.36 | 0.49 | mV rms | schematic, comparator |
| Sampled-value error | full-scale step, 25 ns tracking | 0.007 | 0.010 | 0.063 | LSB | schematic, sampler |
| Conversion end before the next CLKS rise | DC set | 10.8 | 37.1 | 45.9 | ns | schematic, converter |
| same, zero input | warm-up conversion, no timeout | 10.24 | 37.7 | 46.5 | ns | schematic, converter |
| Conversion, CLKS falling to DONE | DC set, longest | 29.1 | 37.9 | 64.1 | ns | schematic, converter |
| D settled before DONE rises | DC set, least | 0.20 | 0.29 | 0.63 | ns | schematic, converter |
| 20 MS/s, CLKS 12.5 ns high | DC set at tt | | 0 errors, 0.42 LSB fit, 2.85 ns to spare | | | schematic, converter_20m |
| Power, VDD with VREF and VCM charge | 10 MS/s, four conversions | 449 | 546 | 715 | uW | schematic, power |
| Supply | | 1.62 | 1.80 | 1.98 | V | |
| Temperature | | -40 | 25 | 85 | C | |

SNR and THD come from the converter bench's log. The model's sampler is fitted on small steps and
leaves out part of the switch's distortion on a full-scale input, so the SFDR and THD rows are the
model's and not a transistor figure. The comparator's noise is an estimate from `.noise`
at the evaluation-start bias point, because ngspice has no periodic noise analysis and its devices
are silent in transient, and the model draws it as a seeded normal value at each decision.

![DC codes and their distance from the best-fit line](dc_codes.png)

![Spectrum of the model near Nyquist](model_spectrum.png)

## Linearity

`make linearity` runs the model with its noise off on a ramp in 1/16-LSB steps at each corner,
with the parameters of the CI run's converter bench, and gives the transition levels, DNL and
end-point INL. It is outside CI.

| make linearity, model | tt | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| DNL | -0.16 to 0.03 LSB | -0.17 to 0.02 LSB | -0.17 to 0.09 LSB | -0.22 to 0.10 LSB |
| INL, end points | -0.15 to 0.15 LSB | -0.14 to 0.14 LSB | -0.18 to 0.18 LSB | -0.19 to 0.19 LSB |
| missing codes | 0 | 0 | 0 | 0 |
| code reversals | 0 | 0 | 0 | 1, 1/16 LSB wide |

The model takes the top plates' unsettled part at each comparison from its whole-converter run,
read against the value that the plates settle to in the window, and the comparator's reset kick
from a block deck of its own. At ff the 1/16-LSB ramp finds one code falling from 512 to 511 at
mid-scale, 1/16 LSB wide, where the two paths of the first decision meet; the 1/8-LSB ramp of the
row ramp_reversals finds none at any corner.

![DNL and INL of the model](linearity.png)

The array is drawn with B9 slightly under its correction weight of 320 LSB (two of its 160 units
are 1.9 um square), so the mid-scale transition gives a wider code and never a falling one. The
largest DNL sits at that transition. Bit weights of the extracted array stay within 0.5 LSB of
their nominal values at every corner (`signoff run signoff/sar_cdac.toml`).

## Timing

```
CLKS   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________/‾‾‾‾‾‾
              tracking 25 ns  | start |cmp 1|cmp 2| ... |cmp 11| D, DONE   |
CLKC   _______________________|_____/‾\___/‾\_____ ... __/‾\____________________
VALID  _________________________________/‾\___/‾\ ... ____/‾\___________________
STEP   ___________________________________/\____/\ ... ______/\_________________
D      ==========================================================X=== code =====
DONE   ___________________________________________________________/‾‾‾‾‾‾‾\_____
```

CLKC rises a start delay after CLKS falls, falls when VALID rises, and rises again a settling
window after the decision's bit has switched. The window is timed through a copy of the logic's
path to the switch drivers (its set gate and set latch with their loads, and one loaded gate more,
two on the path from STEP after a timeout), a copy of the switch bank's own break-before-make
driver, and copies of the VREF and VSS switches into MIM units, the slower of which sets CLKC, so
it follows the corner. The copies start as soon as the copy of the logic path has switched, while
VALID is still high, and STEP is given as VALID falls. The VREF copy runs from its own filtered
node, so its charge does not disturb the array's reference. A comparison that reaches the timeout
counts as r = 0 and its bit goes to the r = 0 position when STEP moves on. D is loaded after the eleventh comparison and DONE rises after
it, so D can be taken on DONE's rising edge.

Cycle timing from the converter bench over the DC set (schematic, ns):

| Timing | tt 1.80 V 25 C | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V 85 C |
|---|---|---|---|---|
| CLKS falling to the first CLKC rise | 1.09 | 2.03 | 1.68 | 0.77 |
| comparator decision, median and worst | 0.98, 1.27 | 1.78, 3.51 | 1.49, 2.13 | 0.70, 0.88 |
| timeout, CLKC high with no decision (the model's clock deck) | 2.61 | 4.62 | 4.25 | 1.86 |
| VALID to UP or DN at the logic's output | 0.44 to 0.48 | 0.87 to 0.92 | 0.84 to 0.89 | 0.31 to 0.34 |
| settling window after the 96C bit, least | 1.81 | 2.73 | 2.55 | 1.47 |
| settling window after a timeout, least (timeout_residue, kit's plain netlists inside) | 1.76 | 2.45 | 2.20 | 1.51 |
| one cycle, median | 3.27 | 5.40 | 4.94 | 2.51 |
| conversion, CLKS falling to DONE, longest | 37.9 | 64.1 | 57.8 | 29.1 |
| end of conversion before the next CLKS rise | 37.1 | 10.8 | 17.1 | 45.9 |

![Cycle timing per corner](cycle_timing.png)

## Power by block

From the power bench, with the logic's routed netlist as extracted kit cells and each net's routed capacitance, four conversions at
-75, -25, 25 and 75% of full scale at 10 MS/s (schematic, uW):

| Block | tt | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| sampling switches | 2.0 | 1.6 | 1.7 | 2.9 |
| DAC switches and drivers | 50.6 | 37.7 | 41.5 | 68.1 |
| comparator with its output stages | 92.6 | 71.5 | 76.5 | 121.0 |
| clock generator with its copies | 165.5 | 128.7 | 132.8 | 249.3 |
| logic, routed | 135.1 | 106.4 | 109.4 | 175.3 |
| charge from VREF and VCM | 100.3 | 103.1 | 104.8 | 98.7 |
| total (the specification's limit is 400 uW at tt) | 546.2 | 448.9 | 466.8 | 715.2 |

The logic drives the switch drivers directly, and the routed wires of VALID, OUTP and OUTN and the
estimated wires between the blocks are counted, so the total at tt is over the specification's
limit; it stands open in `signoff/pending`.

## What changed from the reference design, and why

The technique comes from "A 10-bit 100 MS/s VCM-based Switching Analog-to-Digital Converter for
PNN systems" (sections II-A to II-D): VCM-based switching, the sub-radix-2 array of 160C, 128C,
96C, 64C down to 1C with a 1C termination, eleven comparisons with digital error correction, a
dynamic comparator, a shift register with latched switch control and a clock generator. Three
things differ.

**Sample rate.** The reference converts at 100 MS/s from a 1 V supply in a 40 nm process. Here
the devices are SKY130's 1.8 V transistors and `sky130_fd_sc_hd` cells, and the converter must
work from 1.62 V at ss and -40 C. One comparison there takes about 5.4 ns (a decision of 1.8 ns,
0.9 ns from VALID through the set gate and latch to the switch, and a settling window of about
2.7 ns), so eleven comparisons and the return to VCM take about 64 ns. At 10 MS/s with 25 ns of
tracking the conversion has 75 ns, which leaves the specification's 10 ns of margin at that corner. The clock generator is self-timed, where the reference's is
synchronous, so each comparison takes only as long as its corner needs and CLKS is the only clock.

**Unit capacitor.** The reference draws a custom metal capacitor of about 0.4 fF (section II-A-2),
with the top plate enclosed by the bottom plate's metal for a small top-plate parasitic. This
design uses the kit's `cap_mim_m3_1` in units of 2 by 2 um, about 9.2 fF each (9.7 fF with the
array's wiring) and about 5 pF a side.
The MIM's density (2 fF/um2) gives a compact array with a published matching figure (0.47% um per
square root of area, about 0.24% a unit), which the kit's models carry into every mismatch sample.
Its 2kT/C noise is negligible (0.03 mV rms a side), and the top plate's other load, mostly the
array's own wiring with the comparator pair and the switch junctions, stays near 2.4% of the side
(143 fF at tt from `benches/model_charge_sharing.sp`, with the estimated wire to the sampler and comparator). The larger units cost input
bandwidth and reference charge: the bootstrapped switch is sized for a 1.5 ns tracking time
constant, and the reference charge is about 99 uW at tt. The drawn array's B9 carries two units
drawn 1.9 um square, so its weight stays just under its correction weight (see Linearity).

**Supply and corner range.** The reference was simulated at 0.9 to 1.1 V and -40 to 85 C. This
macro is specified from 1.62 to 1.98 V and -40 to 85 C with the kit's ss and ff corners and their
high and low resistance and capacitance, because it sits on a microcontroller's 1.8 V domain. The
VREF switch is a low-threshold PMOS with its well at VREF, so its overdrive is set by VREF and
not the supply, and the settling window is timed by a replica of the logic path and of the
switches, so that it follows the corner.

## Capacitor array

![sar_cdac layout](sar_cdac_layout.png)

One side's array is 151.5 by 137.7 um: 512 units of 2 by 2 um `cap_mim_m3_1` in common centroid
with a ring of dummy units on VSS, TOP on met4 and met5, and each bit's bottom plates on its own
met2 track under met3 VSS shields. Its DRC (Magic and KLayout), LVS (netgen) and bit-weight row
pass in `signoff run signoff/sar_cdac.toml`.

## Drawn blocks

Besides the array, three blocks are drawn and judged alone, each by its own configuration in
`make check` (extracted, capacitance only). The converter's benches do not run these extractions
yet.

| Block | Size | Row on the block alone | Worst figure | Verdict |
|---|---|---|---|---|
| comparator | 23.6 x 30.6 um | offset, each input on 5.9 pF (at most 1 mV) | 0.80 mV at ff | SIGNOFF PASS |
| bootstrap switch | 24.9 x 16.0 um | gate drive over VDD while tracking 1.2 V (at least 0.80) | 0.852 at ff | SIGNOFF PASS |
| switch bank, one side | 149.6 x 50.6 um | slowest bit's turn-on against the clock generator's copy (at most 0 ns) | -0.25 ns at ff | open (its planted fault is not caught) |

![sar_comparator layout](sar_comparator_layout.png)

![sar_bootstrap layout](sar_bootstrap_layout.png)

![sar_dac_switches layout](sar_dac_switches_layout.png)

## Open items

The items not yet met are listed in `signoff/pending` with their best figures:
- power at tt, 546 uW against 400 (row `power`), with the routed logic as extracted kit cells and every wire counted
- the flow's timing of the set gates' qualifiers against VALID
- a whole-converter run takes about 18 to 20 CPU minutes on the reference machine against its aim of 5, and CI about 380 CPU minutes against 200
- the window after a timeout is measured with the clock generator's kit cells from the kit's plain netlists, and the extracted timeout line is about twice its budget
- one code falling by 1/16 LSB at mid-scale on the model's 1/16-LSB ramp at ff (`make linearity`)
- the 96C step settles in 1.501 to 1.510 ns at ss -40 C against the stretch row's 1.5 ns
- the switch bank's planted fault is not caught by its row
- the drawn comparator, bootstrap switch and switch bank are not yet simulated in the converter's benches, and the clock generator and the macro as a whole are not drawn

# saker-sar: 10-bit 10 MS/s SAR ADC macro for SKY130

saker-sar is a 10-bit, 10 MS/s fully differential SAR ADC hard macro for a SKY130 microcontroller,
on 1.8 V devices and `sky130_fd_sc_hd` logic. It converts a 2.4 Vpp differential input (an LSB of
2.34 mV) at a 0.6 V common mode with VCM-based switching on a sub-radix-2 array of MIM capacitors
(160, 128, 96, 64, 32, 16, 8, 4, 2 and 1 units and a 1-unit termination, 512 units a side), so
eleven comparisons with digital correction give each 10-bit code. Bootstrapped switches sample
the input, a StrongARM latch on a PMOS pair compares, and a self-timed clock generator paces the
comparisons, so CLKS is the only clock that the macro needs. This is a first cut: every block is
transistors or synthesised logic and the whole converter converts at every corner, while the CDAC
layout, the real-number model and the logic's place and route are not built yet (see
`signoff/pending`).

## Block diagram

```
VINP -50 ohm-> [sar_bootstrap]--TOPP--+--[sar_cdac P]--[sar_dac_switches P]--VREF VCM VSS
                                      |                        ^
                               [sar_comparator]--OUTP OUTN     | UP[9:0] DN[9:0]
                                      |    VALID |             | (swapped on the N side)
VINN -50 ohm-> [sar_bootstrap]--TOPN--+          v             |
                                      |    [sar_clockgen]--STEP--[sar_logic]--D[9:0] DONE
                                      |      ^  CLKC to the        ^
                                      |      |  comparator         |
                                      +--[sar_cdac N]   CLKS DONE RST_N
```

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0 to 1.2 V each, 0.6 V common mode |
| VREF, VCM | analog in | 1.2 V reference and 0.6 V bottom-plate common mode, from outside buffers |
| CLKS | in | high tracks the input (25 ns at 10 MHz), the falling edge samples and starts a conversion |
| RST_N | in | asynchronous reset while low: D = 0, DONE = 0, DAC at VCM, loop stopped |
| D[9:0] | out | corrected code, offset binary, loaded on the edge that raises DONE (see timing below) |
| DONE | out | rises when the conversion ends, falls at the next CLKS rising edge |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |

## Results

Every figure below comes from `signoff run signoff/sar_adc.toml` on this tree (the run that `make
check` makes), on the schematic view: the analog blocks are transistors, the CDAC is the schematic
array with a wire load standing in for its routing, and no mismatch sample is drawn unless a row
says so. The converter benches co-simulate the logic through `d_cosim` with path delays from static
timing of the synthesised netlist; the power bench runs the synthesised netlist as kit transistors.
No figure comes from an extracted layout yet, and the real-number model is not built.

| Row (specification's limit) | tt 1.80 V 25 C | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| function_typical, function: conversions with a missed DONE, a DAC move while CLKS is high or a falling code (0) | 0 | 0 | 0 | 0 | converter |
| conversion_margin: end of conversion before the next CLKS rise (at least 10 ns) | 44.0 ns | 22.3 ns | 27.1 ns | 52.3 ns | converter |
| dc_linearity: 16 DC inputs from a best-fit line (at most 2 LSB) | 0.45 LSB | 0.46 LSB | 0.46 LSB | 0.44 LSB | converter |
| dc_linearity_mismatch: the same, worst of eight fixed-seed samples (at most 2 LSB) | worst 0.81 LSB (samples 0.00 to 0.81) | | | | converter |
| sampled_error: after a full-scale step tracked for 25 ns (at most 0.5 LSB at ss -40 C) | 0.010 LSB | 0.007 LSB | 0.040 LSB | 0.017 LSB | sampler |
| comparator_noise: input-referred, .noise at the evaluation start (at most 0.7 mV) | 0.36 mV | 0.21 mV | 0.36 mV | 0.49 mV | comparator |
| power at 10 MS/s with VREF and VCM charge (at most 400 uW at tt) | 299 uW | 244 uW | 259 uW | 378 uW | power |
| rate_20msps (stretch): function errors at 20 MS/s | 0 errors, fit 0.45 LSB, end margin 6.5 ns | | | | converter_20m |
| sndr_nyquist, model_agreement, sfdr_nyquist | not built | | | | model |
| logic_route, logic setup and hold | not built | | | | flow |

The codes of the DC set run from 16 to 1007 at tt (ideal 25 to 998): the gain is about 1.9% high
and the fit error is what the row judges. The project's own rows (`signoff/sar_adc.toml`) add:

| Project row | tt | ss -40 C | ss 85 C | ff 85 C | Bench |
|---|---|---|---|---|---|
| VCM switches' share of the tracking time constant (printed) | 5.6% | 9.5% | 8.3% | -1.7% | sampler |
| valid_sets_latches: bits left at VCM or set both ways, logic as kit transistors (0) | 0 | 0 | 0 | 0 | power |
| narrowest VALID pulse (printed) | 0.81 ns | 0.65 ns | 1.17 ns | 0.67 ns | power |
| timeout_single_step: comparisons not ending in one STEP with VALID low (0) | 0 | 0 | 0 | 0 | clock_timeout |
| timeout_sweep_reached: decisions within 1 ns of the timeout (at least 1) | 47 | 15 | 36 | 102 | clock_timeout |
| switch_overdrive (stretch): 96C step settled to 0.5 LSB at ss -40 C, 1.62 and 1.98 V (at most 1.5 ns) | | 1.44 ns at 1.62 V, 1.05 ns at 1.98 V | | | dac_settle |
| logic_bench, logic_reset: failed checks and unknown outputs in Icarus, RTL and gates (0) | 0, 0 | | | | logic |

The rate_20msps figure is at tt (its corner in the configuration). The VCM switches' share at ff,
-1.7%, rests on a late residue of a few microvolts, near the simulator's resolution: it says the
share is small, not that it is negative. Of the eight mismatch samples, the eighth gave codes exactly
66 apart from each input to the next, so its best-fit error is 0.00 LSB. The dac_settle figures at
tt, ss 85 C and ff in the timing table below come from `signoff sim signoff/sar_adc.toml dac_settle
--corner CORNER --at vdd=V` at each corner's own supply (1.8, 1.62 and 1.98 V), since the row
switch_overdrive runs only at ss -40 C.

Power at tt by block (power bench, tt): sampling switches 2.0 uW, DAC switches and drivers 55.9 uW,
comparator 51.2 uW, clock generator with its replica 64.7 uW, logic 55.9 uW, and charge from VREF
and VCM 69.0 uW, 298.8 uW in all.

## Conversion timing

From the converter's log at each corner, over the sixteen conversions of the DC set (`signoff run`,
schematic). Decision is CLKC rising to VALID rising; VALID to switch is VALID rising to the UP or DN
that the decision sets, at the logic's output; the window is the time from that switch change to
the next CLKC rise, in which the DAC settles; settling is what `dac_settle` needs for the 96C step
to reach 0.5 LSB.

| Timing (ns) | tt 1.80 V 25 C | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V 85 C |
|---|---|---|---|---|
| comparator decision, median and worst | 0.69, 1.04 | 1.26, 2.46 | 1.07, 1.50 | 0.49, 0.64 |
| comparator decision at 1 LSB (comparator bench) | 0.77 | 1.41 | 1.19 | 0.53 |
| timeout, CLKC rise to fall (clock_timeout bench) | 1.35 | 2.25 | 2.13 | 1.02 |
| VALID to switch | 0.81 to 0.84 | 1.76 to 1.82 | 1.53 to 1.58 | 0.53 to 0.56 |
| settling window after comparison 3 (the 96C bit), least | 1.17 | 1.47 | 1.50 | 0.94 |
| 96C step settled to 0.5 LSB (dac_settle) | 0.94 | 1.44 | 1.62 | 0.73 |
| conversion, CLKS falling to DONE, longest | 30.4 | 51.5 | 46.8 | 22.3 |
| D settled after DONE rises, longest | 0.48 | 1.07 | 0.99 | 0.31 |

The window after comparison 3 exceeds the 96C step's settling by 24% at tt and 29% at ff,
against the architecture's 20% margin; at ss -40 C it exceeds it by 2% only, and at ss 85 C it
falls 7% short (see `signoff/pending`). The DC set still converts with no function error at both.
D is loaded on the edge that raises DONE and settles up to 1.07 ns after it, so a reader should take D no sooner than that after DONE rises; loading D before
DONE rises is open work.

## Run time

`.ci/run` on a clean clone of this tree took 27 minutes of wall time on 8 cores, against an aim of
30, of which `signoff run` took 26.6. Its 31 ngspice runs took 189 minutes between them, each on one
thread (from the times of the files in each run folder): the twelve converter runs (four corners and
eight mismatch samples) 132 minutes, 10 to 12 minutes each with eight runs at once, the four power
runs 32, and the rest 25. The converter bench at one corner took 9.3 CPU minutes with two other
runs beside it, against an aim of 5. What it costs is the transistor-level transient of the whole
macro with a largest step of 50 ps, which the comparator's decisions need; KLU and the switch
drivers written as fingered transistors brought it down from 13 minutes alone and 20 under load
to these figures, and a looser step
control of the logic's `d_cosim` device, which would save another 30%, moved the end of conversion
by up to 1.2 ns and was not taken (`doc/failures.rst`).

## Layout of the repository

| Folder | What it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, each size's reason beside the device; `sar_cdac.spice` is generated by `cells/gen_cdac.py`; `sar_adc_core.spice` connects the blocks |
| `rtl/` | `sar_logic.sv`: one-hot sequencer, set-only UP and DN latches, correction and output register |
| `logic/` | synthesis (Yosys), static timing of the path delays (OpenSTA) and the two views of the logic that the benches use, a timed `d_cosim` wrapper and the synthesised netlist as kit cells |
| `sizing/` | Python that sizes the comparator and switches from gm/ID and delay tables made in ngspice on the kit |
| `benches/` | ngspice decks (converter, power and their generator, sampler, comparator, dac_settle, clock_timeout) and their post scripts |
| `sar/` | the project's measurements: code decoding, best-fit error, function errors, end margin, cycle timing, decisions and STEP faults |
| `signoff/` | `sar_adc.toml` (benches and the project's own rows), `sar_adc.limits.toml` (the specification's limits, a copy of the locked file) and `pending` |
| `tests/` | pytest for the measurements, and the self-checking logic bench with its reset test |
| `doc/` | the design review (`design_review.rst`) and the design failures met (`failures.rst`) |

## Use

The project needs ngspice 45 with `d_cosim`, Icarus Verilog, Yosys with `read_slang`, OpenSTA
(`sta`), Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`) and
`signoff`, the project's sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed
off; today it ends in SIGNOFF OPEN, with every open item in `signoff/pending`.

    make          # builds the logic views and runs the converter at tt, printing codes and figures
    make check    # the test command: pytest, the logic bench, signoff run signoff/sar_adc.toml, and the pending list

`.ci/run` installs what these use and runs `make check` from a clean build.

# saker-sar: 10-bit 10 MS/s SAR ADC macro for SKY130

saker-sar is a 10-bit, 10 MS/s fully differential SAR ADC hard macro for a SKY130 microcontroller,
on 1.8 V devices and `sky130_fd_sc_hd` logic. It converts a 2.4 Vpp differential input (an LSB of
2.34 mV) at a 0.6 V common mode with VCM-based switching on a sub-radix-2 array of MIM capacitors
(160, 128, 96, 64, 32, 16, 8, 4, 2 and 1 units and a 1-unit termination, 512 units a side), so
eleven comparisons with digital correction give each 10-bit code. Bootstrapped switches sample
the input, a StrongARM latch on a PMOS pair compares, and a self-timed clock generator paces the
comparisons, so CLKS is the only clock that the macro needs. Every block is transistors or
synthesised logic, the capacitor array is drawn and its extraction is what every bench simulates,
and the whole converter converts at every corner. A real-number SystemVerilog model around the same
logic takes its parameters from block simulations at each corner and gives the dynamic figures, and
the logic goes through the kit's OpenROAD flow. The blocks other than the array are not drawn (see
`signoff/pending`). The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
VINP -50 ohm-> [sar_bootstrap]--TOPP--+--[sar_cdac P]--[sar_dac_switches P]--VREF VCM VSS
                                      |                        ^
                               [sar_comparator]--OUTP OUTN     | UP[9:0] DN[9:0]
                                      |    VALID |             | (swapped on the N side)
VINN -50 ohm-> [sar_bootstrap]--TOPN--+          v             |
                                      |    [sar_clockgen]--STEP--[sar_logic]--D[9:0] DONE
                                      |      ^  CLKC to the        |
                                      |      |  comparator         | LAST
                                      +--[sar_cdac N]   CLKS LAST RST_N
```

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0 to 1.2 V each, 0.6 V common mode |
| VREF, VCM | analog in | 1.2 V reference and 0.6 V bottom-plate common mode, from outside buffers |
| CLKS | in | high tracks the input (25 ns at 10 MHz), the falling edge samples and starts a conversion |
| RST_N | in | asynchronous reset while low: D = 0, DONE = 0, DAC at VCM, loop stopped |
| D[9:0] | out | corrected code, offset binary, settled before DONE rises, so it can be taken on DONE's rising edge |
| DONE | out | rises when the conversion ends, falls at the next CLKS rising edge |
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |

## Results

Every figure below comes from the `signoff run signoff/sar_adc.toml` that `.ci/run` made on a clean
clone of this tree (the run of `make check`), unless a line names another run. The capacitor array
is its extraction from `layout/sar_cdac.py` (capacitance only); every other block is its schematic,
the wires between blocks not yet drawn carry no load (see `signoff/pending`), and no mismatch sample
is drawn unless a row says so. The converter benches co-simulate the logic
through `d_cosim` with path delays from static timing of the synthesised netlist; the power bench
runs the synthesised netlist as kit transistors. The model's figures are the real-number model's,
which the converter bench runs after its transistor run at the same corner and sample, with every
parameter from block decks on the same views and the residues, loop timing and codes of that run.

| Row (specification's limit) | tt 1.80 V 25 C | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| function_typical, function: conversions with a missed DONE, a DAC move while CLKS is high or a falling code (0) | 0 | 0 | 0 | 0 | converter |
| conversion_margin: end of conversion before the next CLKS rise (at least 10 ns) | 38.5 ns | 11.3 ns | 17.1 ns | 48.7 ns | converter |
| dc_linearity: 16 DC inputs from a best-fit line (at most 2 LSB) | 0.29 LSB | 0.44 LSB | 0.44 LSB | 0.45 LSB | converter |
| dc_linearity_mismatch: the same, worst of eight fixed-seed samples (at most 2 LSB) | worst 0.60 LSB (samples 0.29 to 0.60) | | | | converter |
| sampled_error: after a full-scale step tracked for 25 ns (at most 0.5 LSB at ss -40 C) | 0.010 LSB | 0.007 LSB | 0.062 LSB | 0.016 LSB | sampler |
| comparator_noise: input-referred, .noise at the evaluation start (at most 0.7 mV) | 0.36 mV | 0.21 mV | 0.36 mV | 0.49 mV | comparator |
| power at 10 MS/s with VREF and VCM charge (at most 400 uW at tt) | 391 uW | 325 uW | 341 uW | 491 uW | power |
| rate_20msps (stretch): function errors at 20 MS/s | 0 errors, fit 0.29 LSB, end margin 1.01 ns | | | | converter_20m |
| sndr_nyquist: SNDR near Nyquist, -0.5 dBFS, 4096 points (at least 55 dB, model) | 60.40 dB | 61.17 dB | 60.37 dB | 59.52 dB | converter |
| model_agreement: model against transistor codes of the DC set, noise off (at most 1 LSB) | 0 LSB | 0 LSB | 0 LSB | 1 LSB | converter |
| sfdr_nyquist (stretch): SFDR near Nyquist (at least 68 dB, model) | 82.6 dB | 81.3 dB | 80.3 dB | 83.6 dB | converter |
| logic_route: violations after routing (0) | 0 | | | | flow |
| logic setup slack with a 5% derate, slow and fast Liberty corners (at least 0) | -0.98 ns slow, -0.31 ns fast, missed | | | | flow |
| logic hold slack with a 5% derate, slow and fast Liberty corners (at least 0) | 0.70 ns slow, 0.22 ns fast | | | | flow |

The views are the extracted array with schematic blocks for the converter, converter_20m, power,
sampler, dac_settle and timeout_residue benches, and schematics alone for comparator and
clock_timeout. The codes of the DC set run from 13 to 1010 at tt (ideal 25 to 998): the gain is
about 2.5% high, and the fit error is what the row judges. The power row holds at tt only; at ff the
converter takes 491 uW. At ss -40 C a conversion that meets a timeout takes about 1.4 ns longer,
which would leave about 9.9 ns of end margin; the DC set meets none (`signoff/pending`).

Under each of the eight mismatch samples at tt the converter bench runs the model on that sample's
transistor run, with the array weights and the comparator offset from block decks that draw the
same devices as the converter deck (the arrays, the comparator and the clock generator come first
in both):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| fit_error_lsb (dc_linearity_mismatch) | 0.29 | 0.56 | 0.50 | 0.49 | 0.57 | 0.60 | 0.50 | 0.57 |
| comparator offset, model's deck (mV) | -0.23 | -6.25 | 4.84 | -3.09 | -1.29 | 11.88 | -3.28 | -12.85 |
| agreement_lsb, model against transistor codes | 1 | 0 | 1 | 1 | 1 | 1 | 0 | 1 |
| sndr_db, model | 60.44 | 60.54 | 60.51 | 60.48 | 60.54 | 60.52 | 60.42 | 60.34 |
| sfdr_db, model | 79.6 | 82.9 | 84.7 | 81.3 | 84.3 | 82.9 | 82.5 | 78.5 |
| residue_lsb, from comparison 4 | 0.30 | 0.30 | 0.36 | 0.30 | 0.32 | 0.33 | 0.46 | 0.33 |

model_agreement is the specification's row at the corners alone; under the samples it is printed,
and no row judges it there. The project's own rows (`signoff/sar_adc.toml`) add:

| Project row | tt | ss -40 C | ss 85 C | ff 85 C | Bench |
|---|---|---|---|---|---|
| settled_residue: top plates' residue at a CLKC rise from comparison 4 (at most 0.5 LSB) | 0.33 LSB | 0.15 LSB | 0.37 LSB | 0.85 LSB, missed | converter |
| code_before_done: time by which D settles ahead of DONE (at least 0.1 ns) | 0.27 ns | 0.62 ns | 0.54 ns | 0.18 ns | converter |
| timeout_settled_residue: residue after a timeout, from comparison 4 (at most 0.5 LSB) | 0.35 LSB | 0.29 LSB | 0.27 LSB | 1.11 LSB, missed | timeout_residue |
| VCM switches' share of the tracking time constant (printed) | 5.7% | 9.4% | 8.3% | 0.9% | sampler |
| valid_sets_latches: bits left at VCM or set both ways before the last step, logic as kit transistors (0) | 0 | 0 | 0 | 0 | power |
| narrowest VALID pulse (printed) | 0.87 ns | 0.71 ns | 1.09 ns | 0.70 ns | power |
| timeout_single_step: comparisons not ending in one STEP with VALID low (0) | 0 | 0 | 0 | 0, and 0 at 1.62 V | clock_timeout |
| timeout_sweep_reached: decisions within 1 ns of the timeout (at least 1) | 33 | 10 | 25 | 73 | clock_timeout |
| switch_overdrive (stretch): 96C step settled to 0.5 LSB at ss -40 C, 1.62 and 1.98 V (at most 1.5 ns) | | 1.504 ns at 1.62 V, 1.505 ns at 1.98 V, missed | | | dac_settle |
| ramp_reversals: code reversals on the model's noiseless ramp in eighth-LSB steps (0) | 0 | 0 | 0 | 0 | converter |
| ramp_reversals_mismatch: the same on each of eight mismatch samples at tt (0) | 0 in every sample | | | | model_mismatch |
| sfdr_from_block_decks: SFDR of the model from the block decks alone, settled DAC (at least 68 dB) | 81.6 dB | | | | model_mismatch |
| logic_bench, logic_reset: failed checks and unknown outputs in Icarus, RTL and gates (0) | 0, 0 | | | | logic |

The four planted faults, each a patch that `signoff` applies to a copy, are caught in the same run:
`bootstrap_well_on_drain` fails sampled_error, `bootstrap_cap_undersized` fails
sfdr_from_block_decks (the model from the block decks), `logic_weight_one_place_off` fails
logic_bench, and `cdac_unit_on_wrong_bit` fails the array's weight row in `signoff/sar_cdac.toml`.

The two residue rows miss at ff, where the comparator's reset kickback is still on the top plates
when the next switch changes and the windows are short of what the array needs; three and more
attempts are recorded in `doc/failures.rst`, and both rows stand in `signoff/pending`. The
settling deck now switches both sides with the two largest bits decided, so its 96C step takes
1.50 ns at ss -40 C at either supply, 4 to 5 ps over the budget of the stretch row. At 20 MS/s the
DC set converts with 1.01 ns to spare at tt.

Power at tt by block (power bench, tt): sampling switches 2.0 uW, DAC switches and drivers 55.9 uW,
comparator 52.0 uW, clock generator with its replica 126.8 uW, logic 56.9 uW, and charge from VREF
and VCM 97.3 uW, 390.9 uW in all. The replica's copies of the logic path take about 62 uW, and the
drawn array's bottom-plate tracks and shields (356 fF on B9 to VSS, where 100 fF was estimated)
add 28 uW of reference charge.

## Real-number model

`model/sar_adc_model.sv` models the analog blocks in real numbers around the unchanged
`rtl/sar_logic.sv` and runs in Icarus: the held input with the switch's tracking lag and pedestal
and 2kT/C noise, the top-plate charge of each side with its extracted bit capacitances and its
other top-plate load, VCM-based switching with the part of each step still unsettled at the next
comparison, a comparator with offset, noise and a regeneration time, the self-timed loop with its
timeout, and the logic's own correction. It runs inside the `converter` command bench
(`benches/converter_bench.py`), after that bench's transistor run, so one whole-converter transient
a corner and a mismatch sample serves both. The bench runs `benches/converter.sp` through the
corner's header and netlist and prints the converter's figures from its waveforms, then runs the
model's block decks through the same header (`model/params.py` reads them): the weights of the
extracted array (`benches/model_weights.sp`), charge sharing of one whole side for the
DAC-to-input gain and top-plate load (`benches/model_charge_sharing.sp`), the sampler's tracking
over the input range (`benches/model_sampler.sp`), the comparator's offset, decision time and
`.noise` estimate (`benches/model_comparator.sp`) and the clock generator's start and timeout
(`benches/model_clock.sp`). Each is a plain deck that runs on its own through a corner's header.
The residue fractions, loop timing and DC codes come from the transistor run just made, and the
log lists every parameter with the deck that gave it. The model then converts a coherent sine near
Nyquist (4096 points, bin 2037, 4.97 MHz, -0.5 dBFS, noise on, fixed seed), a noiseless ramp in
eighth-LSB steps and the DC set. `model_mismatch` does the same at tt for each of the eight
mismatch samples from the block decks alone, with a settled DAC. `model/spectrum.py` gives SNDR,
SFDR, SNR and THD, and `model/linearity.py` DNL, INL and code reversals; both have pytest tests on
signals of known answer.

| Model in the converter bench, clean-clone run | tt | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| SNDR near Nyquist | 60.40 dB | 61.17 dB | 60.37 dB | 59.52 dB |
| SFDR | 82.6 dB | 81.3 dB | 80.3 dB | 83.6 dB |
| SNR, THD (log) | 60.43 dB, -81.9 dBc | 61.20 dB, -82.0 dBc | 60.44 dB, -78.1 dBc | 59.56 dB, -80.2 dBc |
| DAC-to-input gain (charge sharing, P side) | 0.9739 | 0.9779 | 0.9779 | 0.9688 |
| codes against transistors, DC set | 0 LSB | 0 LSB | 0 LSB | 1 LSB |
| reversals on the eighth-LSB ramp | 0 | 0 | 0 | 0 |

`model_mismatch` gave SNDR 60.43 to 60.60 dB, SFDR 78.7 to 85.1 dB and no reversal in any sample,
with comparator offsets of -12.9 to 11.9 mV between samples, which move the codes but not the
linearity. The first model runs
found a code falling by one at mid-scale, because B9 came out 0.12 LSB over its correction weight;
two B9 units are now drawn 1.9 um square (`doc/failures.rst`). `make linearity` (outside CI) runs
the model's full-code DNL and INL on a 1/16-LSB ramp with the parameters of the last signoff run:

| make linearity, model, noise off | tt | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| DNL | -0.10 to 0.15 LSB | -0.11 to 0.08 LSB | -0.17 to 0.08 LSB | -0.23 to 0.29 LSB |
| INL (end points) | -0.22 to 0.22 LSB | -0.17 to 0.17 LSB | -0.20 to 0.20 LSB | -0.28 to 0.26 LSB |
| missing codes, reversals | 0, 0 | 0, 0 | 0, 0 | 0, 1 |

At ff the 1/16-LSB ramp finds one code falling from 512 to 511, from the unsettled top plates that
also miss settled_residue there; the row's eighth-LSB ramp passes between the two points
(`signoff/pending`).

The planted circuit fault `bootstrap_cap_undersized` (a 5 um bootstrap capacitor in place of 9 um)
takes the SFDR of `model_mismatch` at tt to 65.7 dB and fails the row sfdr_from_block_decks, in one
short run.

## Logic place and route

`flow/run.sh` runs the kit's stock OpenROAD flow (ORFS, `$FLOW_HOME`) on the netlist of
`logic/synth.tcl` for sky130hd with CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95), a 5%
derate and a 60 by 60 um die; `make build` runs it once into `build/flow` (2.0 CPU minutes). The
SDC (`flow/sar_logic.sdc`) is written from the conversion-timing table: STEP and VALID are clocks
related by their least spacing at each corner, so the gating checks ask the pointer to settle
before VALID rises and to move only after it falls; VALID to UP and DN has a `set_max_delay` equal
to the delay of the clock generator's copy of that path (`flow/replica_copy.v`, timed by
`flow/replica.tcl`, less 5%); D is checked 0.1 ns ahead of DONE; and DONE's delay chain is
`dont_touch`. The `flow` bench times the routed netlist with its parasitics in OpenSTA, one corner
loaded at a time, and lists every path end behind each slack.

Routing is clean and hold is met (0.70 ns slow, 0.22 ns fast). Setup misses by 0.98 ns slow and
0.31 ns fast, on VALID to the DN outputs: the flow buffers VALID for its fan-out of 21 gates and
buffers the outputs, which the clock generator's copy of the path does not hold. Three attempts are
recorded in `doc/failures.rst`. The logic bench also runs on the routed netlist in `make
logic-test`. The converter's `d_cosim` wrapper still takes its delays from the synthesised netlist
(`signoff/pending`).

## Capacitor array layout

![sar_cdac layout](doc/sar_cdac_layout.png)

`layout/sar_cdac.py` (gdstk) draws one side's array, 151.5 by 137.7 um: 512 units of 2 by 2 um in
common centroid (each bit's units spread symmetrically about the centre, B0 and the termination unit
BT at the centre; two B9 units of a pair about the centre are 1.9 um square, which keeps B9 just
under its correction weight), a ring of 100 dummy units on VSS, TOP on met4, each bit's bottom plates led to its
own met2 track under met3 VSS shields where TOP passes over, and ports labelled on metal in the top
cell. `make gds` writes `build/gds/sar_cdac.gds` and prints each track's resistance against its
switch's on-resistance: from 1.05% (B2) to 2.36% (B7), under the 3% limit. `make png` draws the
figure above.

`signoff run signoff/sar_cdac.toml` (in `make check`) judges the array alone: DRC clean in Magic and
KLayout, LVS matched in netgen, and the row weight_error, each bit's extracted weight against the
array's total, 2 LSB a unit. Its largest error is 0.112 LSB at tt, 0.126 LSB at ss -40 C with high
rc and 0.093 LSB at ff with low rc (at most 0.5 LSB), and the top plate's parasitic is 2.27% of its
capacitance at tt. The planted fault, one B9 unit joined to the B8 track, passes LVS and fails the
row at 1.9 LSB. The run ended in SIGNOFF PASS.

## Conversion timing

From the converter's log at each corner, over the sixteen conversions of the DC set. Decision is
CLKC rising to VALID rising; VALID to switch is VALID rising to the UP or DN that the decision sets,
at the logic's output; the window is the time from that switch change to the next CLKC rise, in
which the DAC settles. The clock generator times it through copies of the logic's latch and bit
buffer and scaled copies of the VSS and VREF switches into MIM units, and after a timeout through a
copy of the path from STEP by which the timed-out bit switches.

| Timing (ns) | tt 1.80 V 25 C | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V 85 C |
|---|---|---|---|---|
| comparator decision, median and worst | 0.70, 0.92 | 1.27, 1.96 | 1.08, 1.48 | 0.50, 0.69 |
| comparator decision at 1 LSB (comparator bench) | 0.77 | 1.41 | 1.19 | 0.53 |
| timeout, CLKC rise to fall (clock_timeout bench) | 1.40 | 2.33 | 2.20 | 1.06 |
| VALID to switch | 0.81 to 0.84 | 1.75 to 1.81 | 1.53 to 1.58 | 0.53 to 0.56 |
| settling window after comparison 3 (the 96C bit), least | 1.69 | 2.49 | 2.43 | 1.24 |
| settling window after a timeout (timeout_residue bench) | 1.57 to 1.63 | 2.07 to 2.14 | 2.00 to 2.07 | 1.11 to 1.14 |
| conversion, CLKS falling to DONE, longest | 36.5 | 63.6 | 57.8 | 26.2 |
| D settled before DONE rises, least | 0.27 | 0.62 | 0.54 | 0.18 |

Worst residue at each comparison over the DC set, in LSB, from the same logs (comparisons 1 to 3
have redundancy, the row judges 4 to 11):

| Comparison | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.20 | 0.43 | 0.27 | 0.30 | 0.33 | 0.15 | 0.18 | 0.19 | 0.24 | 0.26 | 0.05 |
| ss -40 C | 0.08 | 0.06 | 0.07 | 0.12 | 0.15 | 0.13 | 0.12 | 0.10 | 0.05 | 0.06 | 0.02 |
| ss 85 C | 0.09 | 0.07 | 0.11 | 0.27 | 0.37 | 0.30 | 0.22 | 0.12 | 0.09 | 0.06 | 0.02 |
| ff | 0.57 | 1.88 | 1.00 | 0.74 | 0.85 | 0.44 | 0.24 | 0.69 | 0.62 | 0.79 | 0.06 |

DONE rises from a flop on the last step through kept buffers, after the code register, so D can be
taken on DONE's rising edge. The clock generator is stopped by the logic's LAST output, which rises
with the last step.

## Crossings

`make crossings` (outside CI) runs each block's shortest bench once at the architecture's crossings:
ss -40 C at 1.98 V with high rc and ff 85 C at 1.62 V, as the configuration's corners with `--at
vdd=`, and ss with low rc and ff with high rc from `crossings/sar_adc_crossings.toml`. Its last run
on this tree's circuits gave (schematic blocks, extracted array where the bench holds it):

| Bench: figure (bound) | ss -40 C 1.98 V high rc | ff 85 C 1.62 V | ss -40 C low rc | ff 85 C high rc |
|---|---|---|---|---|
| sampler: error_lsb (at most 0.5) | 0.007 | 0.015 | 0.011 | 0.010 |
| comparator: noise_mv (at most 0.7) | 0.25 | 0.46 | 0.23 | 0.44 |
| comparator: decision_ns at 1 LSB (printed) | 0.78 | 0.77 | 1.31 | 0.57 |
| dac_settle: settle_ns (stretch, at most 1.5) | 1.505, missed | 1.22 | 1.34 | 1.35 |
| clock_timeout: step_faults (0) | 0 | 0 | 0 | 0 |
| clock_timeout: decisions_near_timeout (at least 1) | 9 | 63 | 13 | 59 |
| timeout_residue: residue_lsb (at most 0.5) | 0.15 | 1.57, missed | 0.67, missed | 0.90, missed |

At ff 85 C and 1.62 V the first sweep of clock_timeout never reached the timeout, so the sweep now
ends 0.3 V below the supply and the case is kept as the row timeout_single_step_fast_low_supply. The
residue after a timeout misses at three crossings and stands in `signoff/pending`.

## Run time

`.ci/run` on a clean clone of this tree, beside a copy of the project's shared folder (so the lock
was compared), took 46.6 minutes of wall time on 8 cores and 349.5 CPU minutes (user and system
time of the whole run, from the shell's `time`). Two more clean-clone runs, of the tree with these
figures in its documents and of the last code change, gave every figure the same in 47.0 and 47.2
minutes and 350.3 and 351.3 CPU minutes. All three runs are over the project's limits of 30 minutes and 200 CPU minutes (`signoff/pending`,
converter-run-time). `make check` runs as many benches at
once as the machine has cores (`JOBS` in the Makefile), and the array's configuration runs beside
the converter's. Per bench, from the times of the files in each run folder (wall minutes, each run
on one thread), against the architecture's CPU budget:

| Bench | Runs | Minutes, all runs | Architecture's CPU budget |
|---|---|---|---|
| converter with the model (4 corners, 8 mismatch samples) | 12 | 243.2 (19.2 to 22.0 each; the deck 17.9 to 20.8 CPU minutes, the model's block decks 0.8) | 70 |
| converter_20m (tt) | 1 | 18.6 | 5 |
| power (4 corners) | 4 | 38.2 (6.9 to 12.8 each) | 16 |
| sampler, comparator, dac_settle, clock_timeout, timeout_residue | 19 | 37.1 | 15 |
| model_mismatch (tt and eight samples) | 9 | 9.3 | 5 |
| planted faults (model_mismatch at tt, sampler at ss -40 C, logic bench) | 3 | 0.9 wall, run side by side | 8 |
| logic bench, flow bench (the flow itself runs in `make build`, 2.0 CPU minutes) | 2 | under 0.1 | |
| array: extraction, DRC, LVS, weight deck, layout fault (beside the converter runs) | | 0.3 wall | 3 |

The run-folder minutes are wall time, so they add up to a little more than the CPU total. The
first eight converter runs share the eight cores for about 21 minutes, and the last four run beside
converter_20m and power for as long again. On this machine eight decks at once take 1.3 to 1.5
times the CPU time of three (14.0 to 14.3 CPU minutes a converter run at tt with three at once),
and a converter run takes about 1.6 times what the runs recorded before took (7.7 to 9.9 minutes), so
the deck's own cost is what keeps CI over both limits (`doc/failures.rst`). The converter and power
decks hold a 40 ps step from the last 5 ns of tracking until DONE and up to 0.5 ns elsewhere,
through a pacer of sources isolated from the circuit (`benches/gen_converter.py`). Against a run at
a 10 ps largest step (`make compare`) its codes and fit error are the same at tt and ss -40 C, and
its ends of conversion agree within 0.14 ns at tt and come up to 0.30 ns late at ss -40 C, over the
0.2 ns bound.

## Layout of the repository

| Folder | What it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, each size's reason beside the device; `sar_cdac.spice` is generated by `cells/gen_cdac.py`; `sar_adc_core.spice` connects the blocks |
| `rtl/` | `sar_logic.sv`: one-hot sequencer, set-only UP and DN latches, correction and output register |
| `logic/` | synthesis (Yosys), static timing of the path delays (OpenSTA) and the two views of the logic that the benches use, a timed `d_cosim` wrapper and the synthesised netlist as kit cells |
| `flow/` | the OpenROAD flow of the logic (`run.sh`, `config.mk` and hooks), its SDC, the clock generator's copy of the logic path with its timing script, and the flow bench |
| `model/` | the real-number model (`sar_adc_model.sv`) with its testbench and Icarus runner, the reading of its block decks (`params.py`), the model's part of the converter bench and `model_mismatch` (`bench.py`), the spectrum and linearity measures and `make linearity` |
| `sizing/` | Python that sizes the comparator and switches from gm/ID and delay tables made in ngspice on the kit |
| `benches/` | ngspice decks (converter, power, timeout_residue and their generator, sampler, comparator, dac_settle, clock_timeout, the array's weight deck, the model's five block decks), the converter's command bench, the post scripts and the comparison of a converter run with its 10 ps reference |
| `layout/` | `sar_cdac.py`, the gdstk script that draws the array, and the script that draws its PNG |
| `crossings/` | the crossing runs of `make crossings`, their configuration and table |
| `sar/` | the project's measurements: code decoding, best-fit error, function errors, end margin, cycle timing, residues, time by which D settles ahead of DONE, decisions and STEP faults, agreement with a reference run |
| `signoff/` | `sar_adc.toml` (benches and the project's own rows), `sar_adc.limits.toml` (the specification's limits, a copy of the locked file), `sar_cdac.toml` (the drawn array alone, the project's limits) and `pending` |
| `tests/` | pytest for the measurements, the self-checking logic bench around the model with its reset test, test inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.md`) with its plots and their script (`plots.py`), the design review (`design_review.rst`) and the design failures met (`failures.rst`) |

## Use

The project needs ngspice 45 with `d_cosim`, Icarus Verilog, Yosys with `read_slang`, OpenSTA
(`sta`), OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`), Magic,
netgen and KLayout, Python 3 with numpy, gdstk and pytest (matplotlib for `make plots` only), the SKY130 kit under
`$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off command. Only a `signoff run`
that ends in SIGNOFF PASS is signed off; today `signoff/sar_cdac.toml` ends in SIGNOFF PASS and
`signoff/sar_adc.toml` in SIGNOFF OPEN, with every open item in `signoff/pending`.

    make          # builds the logic views and runs the converter bench at tt: codes, figures and the model's
    make check    # the test command: pytest, the logic bench, signoff run of both configurations, and the pending list

`make linearity` and `make plots` (outside CI) write the model's DNL and INL and the datasheet's
plots from the last signoff run.

`.ci/run` installs what these use and runs `make check` from a clean build.

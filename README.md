# saker-sar: 10-bit 10 MS/s SAR ADC macro for SKY130

saker-sar is a 10-bit, 10 MS/s fully differential SAR ADC hard macro for a SKY130 microcontroller,
on 1.8 V devices and `sky130_fd_sc_hd` logic. It converts a 2.4 Vpp differential input (an LSB of
2.34 mV) at a 0.6 V common mode with VCM-based switching on a sub-radix-2 array of MIM capacitors
(160, 128, 96, 64, 32, 16, 8, 4, 2 and 1 units and a 1-unit termination, 512 units a side), so
eleven comparisons with digital correction give each 10-bit code. Bootstrapped switches sample
the input, a StrongARM latch on a PMOS pair compares, and a self-timed clock generator paces the
comparisons, so CLKS is the only clock that the macro needs. Every block is transistors or
routed logic, the capacitor array is drawn and its extraction is what every bench simulates,
and the whole converter converts at every corner. A real-number SystemVerilog model around the same
logic takes its parameters from block simulations at each corner and gives the dynamic figures, and
the logic goes through the kit's OpenROAD flow. The comparator, the
sampling switch and the switch bank are drawn and judged alone, and the converter's benches still
run their schematics (see `signoff/pending`). The datasheet is [doc/datasheet.md](doc/datasheet.md).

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

## Use

The project needs ngspice 45 with `d_cosim`, Icarus Verilog, Yosys with `read_slang`, OpenSTA
(`sta`), OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`), Magic,
netgen and KLayout, Python 3 with numpy, gdstk and pytest (matplotlib for `make plots` only), the SKY130 kit under
`$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off command. Only a `signoff run`
that ends in SIGNOFF PASS is signed off; today `signoff/sar_cdac.toml`, `signoff/sar_comparator.toml`
and `signoff/sar_bootstrap.toml` end in SIGNOFF PASS, and `signoff/sar_adc.toml` (power) and
`signoff/sar_dac_switches.toml` (its planted fault) in SIGNOFF OPEN, with every open item in `signoff/pending`.

    make          # builds the logic views and runs the converter bench at tt: codes, figures and the model's
    make check    # the test command: pytest, the logic bench, signoff run of every configuration, and the pending list

On a machine whose reference deck (`host-speed`) takes 17 s, `make check` takes about 52 minutes on
8 cores (54.1 minutes at 20.8 s in the last run, Run time), and `make` the logic's flow and one converter run at tt,
whose ngspice took 19.7 CPU minutes in that run under CI's load. `make sim BENCH=comparator
CORNER=ss_1v62_m40c` runs any one bench at any corner.

`make linearity` and `make plots` (outside CI) write the model's DNL and INL and the datasheet's
plots from the last signoff run.

`.ci/run` installs what these use and runs `make check` from a clean build.

## Results

Every figure below comes from the `signoff run signoff/sar_adc.toml` that `.ci/run` made on a clean
clone of this tree (the run of `make check`), unless a line names another run. The capacitor array
is its extraction from `layout/sar_cdac.py` (capacitance only); every other block is its schematic,
the wires between blocks not yet drawn carry their estimated loads (`cells/sar_adc_core.spice`), and no mismatch sample
is drawn unless a row says so. Every `sky130_fd_sc_hd` cell of the converter and model_mismatch
benches, and every kit cell that a deck names itself, is its own layout extracted with its
capacitance (`parasitics = "c"` in `signoff/sar_adc.toml`), since the kit's netlists carry no
junction areas; inside the clock generator and the comparator the other decks still run the kit's
plain netlists, which signoff gives a listed block (`signoff/pending`, kit-cells-in-deck-benches). The converter benches co-simulate the logic
through `d_cosim` with path delays from static timing of the routed netlist with its parasitics;
the power bench runs the routed netlist as extracted kit cells with each net's routed capacitance. The model's figures are the real-number model's,
which the converter bench runs after its transistor run at the same corner and sample, with every
parameter from block decks on the same views and the residues, loop timing and codes of that run.

| Row (specification's limit) | tt 1.80 V 25 C | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V 85 C | Bench |
|---|---|---|---|---|---|
| function_typical, function: conversions with a missed DONE, a DAC move while CLKS is high or a falling code (0) | 0 | 0 | 0 | 0 | converter |
| conversion_margin: end of conversion before the next CLKS rise (at least 10 ns) | 37.1 ns | 10.8 ns | 17.1 ns | 45.9 ns | converter |
| dc_linearity: 16 DC inputs from a best-fit line (at most 2 LSB) | 0.42 LSB | 0.46 LSB | 0.43 LSB | 0.49 LSB | converter |
| dc_linearity_mismatch: the same, worst of eight fixed-seed samples (at most 2 LSB) | worst 0.56 LSB (samples 0.39 to 0.56) | | | | converter |
| sampled_error: after a full-scale step tracked for 25 ns (at most 0.5 LSB at ss -40 C) | 0.010 LSB | 0.007 LSB | 0.063 LSB | 0.016 LSB | sampler |
| comparator_noise: input-referred, .noise at the evaluation start (at most 0.7 mV) | 0.36 mV | 0.21 mV | 0.36 mV | 0.49 mV | comparator |
| power at 10 MS/s with VREF and VCM charge (at most 400 uW at tt) | 546 uW, missed | 449 uW | 467 uW | 715 uW | power |
| rate_20msps (stretch): function errors at 20 MS/s | 0 errors, fit 0.42 LSB, end margin 2.85 ns | | | | converter_20m |
| sndr_nyquist: SNDR near Nyquist, -0.5 dBFS, 4096 points (at least 55 dB, model) | 60.55 dB | 61.28 dB | 60.52 dB | 59.71 dB | converter |
| model_agreement: model against transistor codes of the DC set, noise off (at most 1 LSB) | 1 LSB | 1 LSB | 0 LSB | 0 LSB | converter |
| sfdr_nyquist (stretch): SFDR near Nyquist (at least 68 dB, model) | 81.0 dB | 81.4 dB | 82.8 dB | 83.4 dB | converter |
| logic_route: violations after routing (0) | 0 | | | | flow |
| logic setup slack with a 5% derate, slow and fast Liberty corners (at least 0) | 0.12 ns slow, 0.05 ns fast | | | | flow |
| logic hold slack with a 5% derate, slow and fast Liberty corners (at least 0) | 0.77 ns slow, 0.25 ns fast | | | | flow |

The views are the extracted array with schematic blocks for the converter, converter_20m, power,
sampler, dac_settle and timeout_residue benches, and schematics alone for comparator and
clock_timeout. The codes of the DC set run from 11 to 1012 at tt (ideal 25 to 998): the gain is
about 2.9% high, and the fit error is what the row judges. The power row holds at tt only, and is
missed there (`signoff/pending`): with the routed wires, the core's estimated wires and the routed
logic as extracted kit cells the converter takes 546 uW, against 465 uW with the kit's plain
netlists and 391 uW on the landing before the re-timed loop, which left out the wires.

Under each of the eight mismatch samples at tt the converter bench runs the model on that sample's
transistor run, with the array weights and the comparator offset from block decks that draw the
same devices as the converter deck (the arrays, the comparator and the clock generator come first
in both):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| fit_error_lsb (dc_linearity_mismatch) | 0.42 | 0.39 | 0.49 | 0.52 | 0.44 | 0.56 | 0.44 | 0.51 |
| comparator offset, model's deck (mV) | -0.23 | -6.29 | 4.84 | -3.28 | -1.33 | 11.99 | -3.48 | -12.93 |
| agreement_lsb, model against transistor codes | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sndr_db, model | 60.52 | 60.56 | 60.59 | 60.49 | 60.45 | 60.44 | 60.45 | 60.50 |
| sfdr_db, model | 80.7 | 82.9 | 85.0 | 81.7 | 81.9 | 79.9 | 82.0 | 80.5 |
| residue_lsb, from comparison 4 | 0.19 | 0.15 | 0.20 | 0.15 | 0.15 | 0.18 | 0.21 | 0.24 |

model_agreement is the specification's row at the corners alone; under the samples it is printed,
and no row judges it there. The project's own rows (`signoff/sar_adc.toml`) add:

| Project row | tt | ss -40 C | ss 85 C | ff 85 C | Bench |
|---|---|---|---|---|---|
| settled_residue: top plates' residue at a CLKC rise from comparison 4, against the value extrapolated from the window's tail (at most 0.5 LSB) | 0.19 LSB | 0.03 LSB | 0.18 LSB | 0.35 LSB | converter |
| zero_input_margin: end of the zero-input warm-up conversion before the next CLKS rise (at least 10 ns) | 37.7 ns, no timeout | 10.24 ns, no timeout | 17.8 ns, no timeout | 46.5 ns, no timeout | converter |
| code_before_done: time by which D settles ahead of DONE (at least 0.1 ns) | 0.29 ns | 0.63 ns | 0.55 ns | 0.20 ns | converter |
| timeout_settled_residue: residue after a timeout, from comparison 4 (at most 0.5 LSB), kit's plain netlists inside the clock generator | 0.11 LSB | 0.04 LSB | 0.12 LSB | 0.08 LSB | timeout_residue |
| VCM switches' share of the tracking time constant (printed) | 5.6% | 9.4% | 8.2% | 1.1% | sampler |
| valid_sets_latches: bits left at VCM or set both ways before the last step, logic as kit transistors (0) | 0 | 0 | 0 | 0 | power |
| narrowest VALID pulse (printed) | 0.58 ns | 0.88 ns | 0.86 ns | 0.47 ns | power |
| timeout_single_step: comparisons not ending in one STEP with VALID low (0) | 0 | 0 | 0 | 0, and 0 at 1.62 V | clock_timeout |
| timeout_sweep_reached: decisions within 1 ns of the timeout (at least 1) | 29 | 8 | 25 | 62 | clock_timeout |
| timeout_copy_slow, timeout_copy_fast: 0.95 of the copy of STEP to a timed-out bit's UP, less that routed path with the derate (at least 0) | 0.75 ns slow, 0.19 ns fast | | | | flow |
| switch_overdrive (stretch): 96C step settled to 0.5 LSB at ss -40 C, 1.62 and 1.98 V (at most 1.5 ns) | | 1.506 ns at 1.62 V, 1.512 ns at 1.98 V, missed | | | dac_settle |
| ramp_reversals: code reversals on the model's noiseless ramp in eighth-LSB steps (0) | 0 | 0 | 0 | 0 | converter |
| ramp_reversals_mismatch: the same on each of eight mismatch samples at tt (0) | 0 in every sample | | | | model_mismatch |
| sfdr_from_block_decks: SFDR of the model from the block decks alone, settled DAC (at least 68 dB) | 81.1 dB | | | | model_mismatch |
| logic_bench, logic_reset: failed checks and unknown outputs in Icarus, RTL and gates (0) | 0, 0 | | | | logic |

The four planted faults, each a patch that `signoff` applies to a copy, are caught in the same run:
`bootstrap_well_on_drain` fails sampled_error, `bootstrap_cap_undersized` fails
sfdr_from_block_decks (the model from the block decks), `logic_weight_one_place_off` fails
logic_bench, and `cdac_unit_on_wrong_bit` fails the array's weight row in `signoff/sar_cdac.toml`.

The residue rows read each comparison's residue against the value that the top plates settle to,
extrapolated from the last half of the window before its CLKC rise, after the comparator's reset
(`sar/measure.py`), or, where a bit's step arrives after the rise, against where the plates stand
once the comparator has reset. On that read both rows are met at every corner. Two mends brought
them there from 0.59 and 0.96 LSB at tt and ff: the clock generator's settling replica now draws its
VREF copy's charge through its own 500 ohm and 5 pF filter, where it had dipped the array's
reference by about 1 mV as each comparison started, and the VREF and VSS switches of the bits below
the 96C bit are widened for the bottom-plate load that the extracted array gives them (B6 1.10 to
B0 2.47 times). With the kit cells extracted and the clock generator re-timed for them, the worst
residue is 0.35 LSB at ff and 0.18 LSB at ss 85 C, where the VSS switch copy sets the window. The
residue after a timeout is read by a deck that runs the clock generator's kit cells from the kit's
plain netlists (`signoff/pending`). The settling deck's 96C step takes 1.51 ns at ss -40 C at 1.62
and 1.98 V, 6 to 12 ps over the budget of the stretch row. The attempts are in `doc/failures.rst`.

Power at tt by block (power bench, tt), against the architecture's budget: sampling switches 2.0
uW (5), DAC switches and drivers 50.6 uW (55), comparator with its output stages 92.6 uW (60),
clock generator with its copies 165.5 uW (90), logic 135.1 uW (65), and charge from VREF and VCM
100.3 uW (100), 546.2 uW in all (375). The routed logic now runs as extracted kit cells, which
added 57 uW to its 78 uW on the kit's plain netlists, and the comparator's kit output stages 8 uW;
inside the clock generator the power deck still runs the kit's plain netlists
(`signoff/pending`). The comparator's stages drive the routed VALID, OUTP and OUTN nets and their
estimated wires (VALID alone switches about 85 fF a comparison), and a deck of the timeout line
alone gave 18 uW for its fourteen `and2_0` and 10 uW for the CLKC buffer that drives them. Three
attempts are recorded in `doc/failures.rst`.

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
`.noise` estimate (`benches/model_comparator.sp`), the comparator's reset kick on the arrays'
top plates (`benches/model_kick.sp`) and the clock generator's start and timeout
(`benches/model_clock.sp`). Each is a plain deck that runs on its own through a corner's header.
The residue fractions (from the same extrapolated settled values as the residue rows, read from
steps of 4 LSB or more, and carried to the smaller steps of the last comparisons), loop timing and
DC codes come from the transistor run just made, and the log lists every parameter with the deck
that gave it. The reset kick is a term of its own: what the reset leaves on the top plates 1 ns
after CLKC falls, toward the last decision, is added to the next comparison. The model then converts a coherent sine near
Nyquist (4096 points, bin 2037, 4.97 MHz, -0.5 dBFS, noise on, fixed seed), a noiseless ramp in
eighth-LSB steps and the DC set. `model_mismatch` does the same at tt for each of the eight
mismatch samples from the block decks alone, with a settled DAC. `model/spectrum.py` gives SNDR,
SFDR, SNR and THD, and `model/linearity.py` DNL, INL and code reversals; both have pytest tests on
signals of known answer.

| Model in the converter bench, clean-clone run | tt | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| SNDR near Nyquist | 60.55 dB | 61.28 dB | 60.52 dB | 59.71 dB |
| SFDR | 81.0 dB | 81.4 dB | 82.8 dB | 83.4 dB |
| SNR, THD (log) | 60.61 dB, -78.8 dBc | 61.34 dB, -80.2 dBc | 60.57 dB, -80.1 dBc | 59.74 dB, -81.1 dBc |
| reset kick left 1 ns after CLKC falls, toward the decision (kick deck) | 0.001 LSB | 0.003 LSB | 0.001 LSB | -0.002 LSB |
| DAC-to-input gain (charge sharing, P side) | 0.9701 | 0.9747 | 0.9747 | 0.9642 |
| codes against transistors, DC set | 1 LSB | 1 LSB | 0 LSB | 0 LSB |
| reversals on the eighth-LSB ramp | 0 | 0 | 0 | 0 |

`model_mismatch` gave SNDR 60.44 to 60.61 dB, SFDR 79.7 to 84.9 dB and no reversal in any sample,
with comparator offsets of -12.9 to 12.0 mV between samples, which move the codes but not the
linearity. The first model runs found a code falling by one at mid-scale, because B9 came out 0.12
LSB over its correction weight; two B9 units are now drawn 1.9 um square (`doc/failures.rst`).
`make linearity` (outside CI) runs the model's full-code DNL and INL on a 1/16-LSB ramp with the
parameters of a signoff run; run on the clean-clone CI run's folder it gave:

| make linearity, model, noise off | tt | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| DNL | -0.16 to 0.03 LSB | -0.17 to 0.02 LSB | -0.17 to 0.09 LSB | -0.22 to 0.10 LSB |
| INL (end points) | -0.15 to 0.15 LSB | -0.14 to 0.14 LSB | -0.18 to 0.18 LSB | -0.19 to 0.19 LSB |
| missing codes, reversals | 0, 0 | 0, 0 | 0, 0 | 0, 1 |

The DNL and INL are a third of what they were before the two mends of the residue, when the model
took the top plates' drift at tt and the unsettled steps at ff into its residue fractions. At ff the
1/16-LSB ramp finds one code falling from 512 to 511 at mid-scale, 1/16 LSB wide, where the two
paths of the first decision meet (`signoff/pending`); the row's 1/8-LSB ramp finds none at any
corner.

The planted circuit fault `bootstrap_cap_undersized` (a 5 um bootstrap capacitor in place of 9 um)
takes the SFDR of `model_mismatch` at tt to 65.7 dB and fails the row sfdr_from_block_decks, in one
short run.

## Logic place and route

`flow/run.sh` runs the kit's stock OpenROAD flow (ORFS, `$FLOW_HOME`) on the netlist of
`logic/synth.tcl` for sky130hd with CORNERS = slow fast (ss_n40C_1v60 and ff_100C_1v95), a 5%
derate and a 60 by 60 um die; `make build` runs it once into `build/flow`. The path from a decision
to the switch drivers holds as few cells as the function allows: VALID, the comparator output and
the pointer's qualifier meet in one `a31oi_1`, which sets a latch of two cross-coupled `nand2` (the
set side a `nand2_4` that drives both sides' switch drivers), and no buffer goes on VALID, STEP,
LAST, UP, DN, the set gates' outputs or the clear net (`set_dont_touch`). STEP gets no clock tree:
its clock is created only after the tree builder has run. LAST comes from a flop of its own beside
pointer[11], which also starts the clear, so that the clock generator stops before the window after
the last comparison ends.

The SDC (`flow/sar_logic.sdc`) is written from the conversion-timing table: STEP and VALID are
clocks related by their least spacing at each corner, VALID to UP and DN has a `set_max_delay` of
0.95 of the clock generator's copy of that path (`flow/replica_copy.v`, timed by
`flow/replica.tcl`), STEP to LAST is bounded by the window, D is checked 0.1 ns ahead of DONE, and
DONE's delay chain is kept. The latch's loop is timed from its set side. The copy holds the same
set gate, latch and loads as the logic, and one loaded `buf_1` more, so that 0.95 of the copy covers
1.05 of the path; `tests/test_replica.py` holds the copy in `cells/sar_clockgen.spice`, the copy in
`flow/replica_copy.v` and the RTL's kit cells equal, and the flow bench checks that the routed
netlist keeps them, each set gate driving its latch directly. The path from STEP through a pointer
flop and a timeout gate to a timed-out bit's UP enters its latch at the set input from a register,
which the SDC's clocks do not time, so the flow bench times it against 0.95 of the copy of that path
(rows `timeout_copy_slow` and `timeout_copy_fast`). The `flow` bench times the routed netlist with
its parasitics in OpenSTA, one corner loaded at a time, and lists every path end behind each slack.

Routing is clean, setup is met (0.12 ns slow, 0.05 ns fast) and so is hold (0.77 ns slow, 0.25 ns
fast). Routed, VALID to DN takes 0.84 ns at ss_n40C_1v60 and 0.28 ns at ff_100C_1v95 (static
timing without the derate, `logic/timing.tcl`), against 2.03 ns and 0.64 ns through the first
flow's buffers and kit latch, and STEP to a timed-out bit's UP leaves 0.75 ns slow and 0.19 ns fast
under its copy. The converter's `d_cosim` wrapper takes every path delay from the routed netlist
with its parasitics at the nearest Liberty corner, and the power bench runs the routed netlist as
extracted kit cells with each net's routed capacitance. The tool infers no gating check at the set
gates, so the comparator outputs' and the pointer's arrival ahead of VALID there is covered by the
logic bench and the converter runs, not by the flow bench (`signoff/pending`). The logic bench also
runs on the routed netlist in `make logic-test`.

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

## Drawn comparator, sampling switch and switch bank

Each of the three blocks is drawn by a short script of its own, places the kit's devices at the
schematic's sizes and is judged alone by its own configuration in `make check`, against the
schematic without its estimated wire loads (`cells/lvs_schematic.py`). The converter's benches do
not run their extractions yet: they still use the schematics with the estimated wires
(`signoff/pending`).

| Block | Script | Size | Row on the block alone (limit) | tt | ss -40 C | ss 85 C | ff 85 C | Planted fault | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| sar_comparator | `layout/sar_comparator.tcl` (Magic) | 23.6 x 30.6 um | extracted offset, bisection with each input on 5.9 pF (at most 1 mV) | 0.35 mV | 0.05 mV | | 0.80 mV | about 0.4 fF of met3 on one latch node: 2.7 to 11.9 mV, caught | SIGNOFF PASS |
| sar_bootstrap | `layout/sar_bootstrap.tcl` (Magic) | 24.9 x 16.0 um | gate-to-source voltage over VDD halfway through tracking 1.2 V (at least 0.80) | 0.865 | 0.875 | 0.873 | 0.852 | about 20 fF of detour on GATE: 0.72 to 0.75, caught | SIGNOFF PASS |
| sar_dac_switches | `layout/sar_dac_switches.py` (gdstk) | 149.6 x 50.6 um | slowest bit's turn-on against the clock generator's copy of the bit driver (at most 0 ns) | -0.35 ns | -0.50 ns | | -0.25 ns | about 11 fF on B1's VREF gate line: B1 0.08 to 0.13 ns later, not caught | SIGNOFF OPEN |

The comparator is drawn about one vertical axis with its input pair as a cross-coupled quad
(A B over B A) with dummies, in an n-well of its own on the tail; its two latch nodes cross the axis
on met3 at two heights, and a small stub on latchn balances the crossings' coupling to the reset net
(`doc/failures.rst`). The bootstrap capacitor sits over the switch's gate, and each PMOS whose well
rides on the capacitor's top plate has an n-well of its own. The switch bank has one column a bit
on the array's track pitch, its bit lines on met3 and met4 at most 2.65% of their switch's
on-resistance, the VREF switches in one n-well on VREF and the drivers from kit cells. Its row
is met now that the clock generator's copy of the bit driver holds the bank's own driver gates:
every bit turns on 0.25 to 0.50 ns ahead of the copy, and 0.07 to 0.11 ns ahead of it from the
copy's margin gate. The planted fault turns B1 on 0.08 to 0.13 ns later and is no longer caught
(`signoff/pending`).

![sar_comparator layout](doc/sar_comparator_layout.png)
![sar_bootstrap layout](doc/sar_bootstrap_layout.png)
![sar_dac_switches layout](doc/sar_dac_switches_layout.png)

## Conversion timing

From the waveforms of the clean-clone CI run's converter bench at each corner, over the sixteen
conversions of the DC set, against the architecture's budget in parentheses. Decision is CLKC
rising to VALID rising; VALID to switch is VALID rising to the UP or DN that the decision sets, at
the logic's output (the routed path's static-timing delay in `d_cosim`); VALID high covers CLKC
falling and the comparator's reset; the window is the time from the switch change to the next CLKC
rise, in which the DAC settles. The clock generator starts its settling replicas as soon as its
copy of the logic path has switched, with VALID still high, through a copy of the switch bank's
own driver of B3, and after a timeout through its copy of the path from STEP. CLKC rises once both
the VREF switch copy (three units, sensed a little over half of VDD) and the VSS switch copy (three
units through a long switch) have settled: the first sets the window at tt, ss -40 C and ff, the
second at ss 85 C.

| Timing (ns) | tt 1.80 V 25 C | ss 1.62 V -40 C | ss 1.62 V 85 C | ff 1.98 V 85 C |
|---|---|---|---|---|
| CLKS falling to the first CLKC rise | 1.09 (0.7) | 2.03 (1.0) | 1.68 (1.0) | 0.77 (0.5) |
| comparator decision, median (worst) | 0.98 (1.27), budget 0.7 | 1.78 (3.51), budget 1.3 | 1.49 (2.13), budget 1.1 | 0.70 (0.88), budget 0.5 |
| comparator decision at 1 LSB (comparator bench, kit's plain netlists inside) | 0.79 | 1.44 | 1.22 | 0.54 |
| timeout, CLKC high with no decision: model's clock deck; clock_timeout bench (kit's plain netlists inside) | 2.61; 1.27 | 4.62; 2.13 | 4.25; 2.02 | 1.86; 0.95 |
| VALID to switch | 0.44 to 0.48 (0.65) | 0.87 to 0.92 (1.35) | 0.84 to 0.89 (1.2) | 0.31 to 0.34 (0.45) |
| VALID high, median | 0.65 (0.2) | 1.02 (0.3) | 0.98 (0.3) | 0.52 (0.15) |
| window, least from comparison 3 on; after the 96C bit | 1.81; 1.81 (1.4) | 2.70; 2.73 (2.0) | 2.55; 2.55 (2.0) | 1.46; 1.47 |
| window after a timeout, least (timeout_residue bench, kit's plain netlists inside) | 1.76 | 2.45 | 2.20 | 1.51 |
| one cycle, CLKC rise to CLKC rise, median | 3.27 (2.95) | 5.40 (4.95) | 4.94 (4.6) | 2.51 (2.6) |
| conversion, CLKS falling to DONE, longest | 37.9 (35) | 64.1 (59) | 57.8 (55) | 29.1 (31) |
| end of conversion before the next CLKS rise, DC set | 37.1 (40) | 10.8 (16) | 17.1 (20) | 45.9 (44) |
| zero input: timeouts, end margin | 0, 37.7 | 0, 10.24 | 0, 17.8 | 0, 46.5 |
| D settled before DONE rises, least | 0.29 | 0.63 | 0.55 | 0.20 |

With every kit cell extracted, the comparator's decision is about 0.2 ns longer at ss -40 C than on
the kit's plain netlists, and the start delay 0.7 ns. The clock generator starts its replicas while
VALID is still high, so VALID's fall is no longer part of the window, and VALID drops CLKC itself,
so VALID stays high about 1.0 ns at ss -40 C, where the budget gives 0.3. The window at ss -40 C is
still 0.7 ns longer than its budget, since the replica's kit gates slow 2.3 times from ff to
ss -40 C and the array hardly at all, and the end margin there is 10.8 ns against the budget's 16.
The windows at ff and ss 85 C are what the array needs with some margin, 0.35 and 0.18 LSB left.
Extracted, the timeout line takes about twice as long as on the plain netlists (`signoff/pending`).

Worst residue at each comparison over the DC set, in LSB, against the value extrapolated from the
window's tail (comparisons 1 to 3 have redundancy, the row judges 4 to 11):

| Comparison | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.01 | 0.10 | 0.06 | 0.13 | 0.19 | 0.12 | 0.06 | 0.03 | 0.02 | 0.01 | 0.02 |
| ss -40 C | 0.00 | 0.07 | 0.01 | 0.02 | 0.03 | 0.03 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| ss 85 C | 0.00 | 0.01 | 0.09 | 0.10 | 0.18 | 0.10 | 0.04 | 0.03 | 0.03 | 0.04 | 0.01 |
| ff | 0.01 | 0.19 | 0.12 | 0.24 | 0.35 | 0.21 | 0.14 | 0.06 | 0.03 | 0.02 | 0.02 |

DONE rises from a flop on the last step through kept buffers, after the code register, so D can be
taken on DONE's rising edge. The clock generator is stopped by the logic's LAST output, which comes
from a flop of its own on the last step.

## Crossings

`make crossings` (outside CI) runs each block's shortest bench once at the architecture's crossings:
ss -40 C at 1.98 V with high rc and ff 85 C at 1.62 V, as the configuration's corners with `--at
vdd=`, and ss with low rc and ff with high rc from `crossings/sar_adc_crossings.toml`. Its run on
the circuits and benches of the clean-clone CI run gave (schematic blocks, extracted array where
the bench holds it; these decks run the kit's plain netlists inside the clock generator and the
comparator, and the two rc crossings run every kit cell from them, `signoff/pending`):

| Bench: figure (bound) | ss -40 C 1.98 V high rc | ff 85 C 1.62 V | ss -40 C low rc | ff 85 C high rc |
|---|---|---|---|---|
| sampler: error_lsb (at most 0.5) | 0.007 | 0.014 | 0.011 | 0.009 |
| comparator: noise_mv (at most 0.7) | 0.25 | 0.46 | 0.23 | 0.44 |
| comparator: decision_ns at 1 LSB (printed) | 0.79 | 0.78 | 1.31 | 0.57 |
| dac_settle: settle_ns (stretch, at most 1.5) | 1.512, missed | 1.22 | 1.34 | 1.35 |
| clock_timeout: step_faults (0) | 0 | 0 | 0 | 0 |
| clock_timeout: decisions_near_timeout (at least 1) | 5 | 60 | 11 | 48 |
| timeout_residue: residue_lsb (at most 0.5) | 0.05 | 0.06 | 0.06 | 0.10 |

At ff 85 C and 1.62 V the first sweep of clock_timeout never reached the timeout, so the sweep now
ends 0.3 V below the supply and the case is kept as the row timeout_single_step_fast_low_supply. The
co-simulated logic takes its Liberty corner from the kit header's process as well as from the supply
and temperature, so ff at 1.62 V runs the `ff_100C_1v65` delays and ss at 1.98 V the `ss_n40C_1v76`
delays; with the supply alone, ff at 1.62 V had run the ss delays, and its timed-out bits switched
after the next CLKC rise (`doc/failures.rst`).

## Run time

`.ci/run` on a clean clone of this tree, beside a copy of the project's shared folder (so the lock
was compared) and with every core in use, took 54.9 minutes of wall time on 8 cores and 398.7 CPU
minutes (user and system time of the whole run, from `/usr/bin/time`), on a machine whose
reference deck (`host-speed`, run alone just before) took 17.9 s. Scaled to the 17 s machine that
the project's limits are set for, that is about 52 minutes and 379 CPU minutes, over both limits of
30 minutes and 200 CPU minutes (`signoff/pending`, converter-run-time). On a machine of 2 cores it
would take about 190 minutes, over the 120 that CI allows. A second clean-clone run, of the final
tree with this section's first figures, gave every figure the same in 54.1 minutes and 391.5 CPU
minutes, with the reference deck at 20.8 s run alone just before (about 44 minutes and 320 CPU
minutes at 17 s) and 970 to 1423 CPU seconds a converter run: this machine's speed moved by a
sixth between the two runs. The clean-clone runs of the tree before
the kit cells were extracted took 24.4 to 28.3 minutes and 174.2 to 209.7 CPU minutes with the
reference deck at 11.9 to 12.6 s, about 35 to 39 minutes and 249 to 293 CPU minutes at 17 s.

`make check` runs as many benches at once as the machine has cores (`JOBS` in the Makefile), and
the drawn blocks' configurations run beside the converter's. The twelve converter runs (four
corners and eight mismatch samples) each took 1141 to 1274 CPU seconds of ngspice
(`converter_cpu_s`, with eight runs at once), about 237 CPU minutes in all, against 612 to 757 CPU
seconds on the kit's plain netlists: the extracted kit cells carry junction areas and their
wiring's capacitance, which ngspice evaluates at every time point, and the converter deck holds
74 kit cells. Converter_20m, the power bench at four corners (the routed logic as extracted
kit cells), the short benches, model_mismatch, the planted faults, the flow, synthesis and pytest
take the rest. The converter deck, at about 18 to 20 CPU minutes a run on the 17 s machine against
the architecture's 5, is what keeps CI over its limits.

The converter and power decks hold a 40 ps step from the last 5 ns of tracking until DONE and up to
0.2 ns elsewhere (0.5 ns in the power deck, which has no `d_cosim`), through a pacer of sources
isolated from the circuit (`benches/gen_converter.py`); the idle step stays under the 0.22 ns that
`d_cosim` adds to each logic output. Against a run at a 10 ps largest step (`make compare`, run on
the circuits of the clean-clone CI run outside CI) its codes and fit error are the same at tt and ss
-40 C, and its ends of conversion come up to 0.23 ns late at tt and 0.44 ns late at ss -40 C, over
the 0.2 ns bound (0.32 and 0.38 ns before the residue's mends).

## Layout of the repository

| Folder | What it holds |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, each size's reason beside the device; `sar_cdac.spice` is generated by `cells/gen_cdac.py`; `sar_adc_core.spice` connects the blocks; `lvs_schematic.py` writes the drawn blocks' schematics without their wire loads for LVS |
| `rtl/` | `sar_logic.sv`: one-hot sequencer, set-only UP and DN latches, correction and output register |
| `logic/` | synthesis (Yosys), static timing of the routed path delays (OpenSTA) and the two views of the logic that the benches use, a timed `d_cosim` wrapper and the routed netlist as kit cells with its routed capacitance |
| `flow/` | the OpenROAD flow of the logic (`run.sh`, `config.mk` and hooks), its SDC, the clock generator's copy of the logic path with its timing script, and the flow bench |
| `model/` | the real-number model (`sar_adc_model.sv`) with its testbench and Icarus runner, the reading of its block decks (`params.py`), the model's part of the converter bench and `model_mismatch` (`bench.py`), the spectrum and linearity measures and `make linearity` |
| `sizing/` | Python that sizes the comparator and switches from gm/ID and delay tables made in ngspice on the kit |
| `benches/` | ngspice decks (converter, power, timeout_residue and their generator, sampler, comparator, dac_settle, clock_timeout, the array's weight deck, the model's six block decks), the converter's command bench, the post scripts and the comparison of a converter run with its 10 ps reference |
| `layout/` | one script a drawn block: `sar_cdac.py` and `sar_dac_switches.py` (gdstk), `sar_comparator.tcl` and `sar_bootstrap.tcl` (Magic), and `layout_png.py`, which draws their pictures |
| `crossings/` | the crossing runs of `make crossings`, their configuration and table |
| `sar/` | the project's measurements: code decoding, best-fit error, function errors, end margin, cycle timing, residues, time by which D settles ahead of DONE, decisions and STEP faults, agreement with a reference run |
| `signoff/` | `sar_adc.toml` (benches and the project's own rows), `sar_adc.limits.toml` (the specification's limits, a copy of the locked file), `sar_cdac.toml`, `sar_comparator.toml`, `sar_bootstrap.toml` and `sar_dac_switches.toml` (each drawn block alone, the project's limits) and `pending` |
| `tests/` | pytest for the measurements, the self-checking logic bench around the model with its reset test, test inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.md`) with its plots and their script (`plots.py`), the design review (`design_review.rst`) and the design failures met (`failures.rst`) |


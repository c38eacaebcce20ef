Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and a second set of cases was read against it later. Each finding has its failing case, its severity, the fix in the design and the run that covers it. A covering run marked as later work has not been run yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - settle-hot
     - The settling delay was budgeted at ss and -40 C only, while the NMOS switch to VSS is about 1.3 times slower at ss and 85 C, leaving about 2 LSB of the 96C step unsettled at comparison 4, where there is no redundancy.
     - serious
     - The settling delay of ``sar_clockgen`` is a copy of the logic's path to the switch drivers, then scaled copies of the driver and both switch types into MIM units, so it slows down with the switches.
     - ``converter`` at every corner, whose log tabulates decision time, VALID to switch and settling window per conversion and the top plates' residue at each comparison (README, cycle timing); row ``settled_residue``, met at tt and both ss corners and open at ff (``signoff/pending``).
   * - vref-high-vdd
     - No corner combines slow devices with a high supply, where the logic and comparator are fast and the VREF switch is not, so the window can shrink to about 1.2 ns against 1.5 ns needed.
     - serious
     - Replica timing, a ``pfet_01v8_lvt`` VREF switch with its well at VREF.
     - ``make crossings``: sampler, comparator, dac_settle, clock_timeout and timeout_residue at ss -40 C 1.98 V with high rc, ff 85 C 1.62 V, ss with low rc and ff with high rc (README, crossings), and row ``switch_overdrive`` at ss -40 C and 1.98 V in ``signoff run``.
   * - sampler-switches
     - Holding the bottom plates at an ideal VCM hides the VCM switches' share of the tracking resistance, 0.4 to 2.5 LSB at ss and -40 C.
     - serious
     - ``sampler`` holds the bottom plates through ``sar_dac_switches`` with VREF and VCM through 20 ohm, and prints the VCM switches' share of the tracking time constant.
     - ``sampler`` at ss_1v62_m40c (row ``sampled_error``).
   * - logic-power
     - A register per step clocks about 34 flops on each of eleven steps, about 210 uW for the logic alone.
     - serious
     - A one-hot sequencer is the only part clocked on every step, and the decisions sit in set-only latches.
     - ``power`` at tt with the synthesised netlist as kit transistors, printing each block's share beside the total.
   * - step-path
     - Capturing decisions on STEP puts about 2.1 ns between STEP and the switch at ss_n40C_1v60, and a fixed delay long enough for that leaves 7 to 9 ns of margin.
     - serious
     - UP and DN latches open on VALID, so a decision reaches the switch through one latch and a buffer.
     - ``converter`` end_margin_ns at every corner and its VALID to switch column. The flow's slacks are later work.
   * - switch-overdrive
     - At ss and -40 C a regular-threshold VREF switch has about 0.18 V of overdrive and an ``nfet_01v8`` VCM switch about 0.12 V, so the 96C step needs about 2.3 ns against 1.5 ns.
     - serious
     - Low-threshold VREF and VCM switches sized for the 96C step at ss and -40 C.
     - ``dac_settle`` at ss_1v62_m40c (recorded in the README) and ``converter`` at every corner.
   * - reversal-blind
     - 16 DC codes about 65 LSB apart cannot show a sub-LSB code reversal from a layout weight error.
     - serious
     - A noiseless ramp in eighth-LSB steps in the model, run by the converter bench, and a bound on each extracted bit weight in ``signoff/sar_cdac.toml``.
     - ``signoff run signoff/sar_cdac.toml``: row ``weight_error`` on the extracted array at tt, ss -40 C with high rc and ff with low rc, and the planted fault of one unit on the wrong bit, which LVS passes and the row fails. The model's ramp in the converter bench at every corner and ``model_mismatch`` on eight samples (rows ``ramp_reversals`` and ``ramp_reversals_mismatch``): the first runs found a fall of one code at mid-scale, mended by two smaller B9 units (``doc/failures.rst``), and the clean-clone run shows none.
   * - loop-start
     - What starts and stops the loop was unstated, so a CLKS rising edge in mid conversion could move the DAC while tracking.
     - minor
     - A conversion starts only at a CLKS falling edge seen with RST_N high. A late conversion freezes while CLKS is high and is cleared at the next falling edge.
     - Directed cases in the logic testbench (late conversion, RST_N in mid conversion).
   * - hd3-budget
     - A -64 dBc distortion budget cannot meet the 68 dB SFDR stretch row.
     - minor
     - Distortion budget of -70 dBc for the bootstrap switch and the DAC together.
     - Model ``sfdr_db`` at every corner (stretch row ``sfdr_nyquist``, 80 to 84 dB in the clean-clone run), and ``model_mismatch`` at tt (row ``sfdr_from_block_decks``), which the planted fault ``bootstrap_cap_undersized`` fails. No separate bootstrap distortion run was made: the model's sampler deck (``benches/model_sampler.sp``) gives the tracking time constant over the input range.
   * - margin-estimate
     - The first margin estimate of 20 ns at ss and -40 C was 10 to 14 ns with the first timing.
     - minor
     - Per-corner timing budget with latches and replica.
     - ``converter`` end_margin_ns at every corner.
   * - side-cap
     - The tracking budget used the nominal array, while a side is about 5.9 pF at the high cap corner.
     - minor
     - Tracking resistance budget of 530 ohm at 5.9 pF.
     - ``sampler`` at ss_1v62_m40c.
   * - pmos-pair-overdrive
     - A regular-threshold PMOS pair at 0.6 V common mode has about 0.09 V of overdrive at ss and -40 C.
     - minor
     - ``pfet_01v8_lvt`` input pair.
     - ``comparator`` decision time at 1 LSB at every corner.

Second review
-------------

A second set of cases was read against the plan and the specification, with nothing simulated.
Each case below held for the plan as written; the last column says what answers it now.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - timeout-weight
     - A comparison that times out left its bit at VCM while the correction counted it as r = 0, so
       the code moved by the bit's whole weight (up to 160 LSB) instead of 1 LSB; mid-scale, a
       common idle input, is where comparisons time out.
     - serious
     - A timeout sets that bit's UP latch when the sequencer moves on, a real r = 0 that the later
       comparisons correct.
     - Logic bench (``logic`` under ``signoff``): a timeout forced at each bit with the residue
       near zero, every code within 1 LSB of the ideal.
   * - timeout-race
     - A decision arriving as the timeout expires could give a STEP with VALID still high, so the
       next bit's latch took the same decision and a second STEP skipped a comparison: a code 64
       LSB off at comparison 4.
     - serious
     - Already in the clock generator: STEP is given while the loop is busy with neither VALID nor
       the timeout high, so there is one STEP, and only once VALID has fallen, whichever ends the
       comparison.
     - ``clock_timeout``: the comparator and clock generator with the decision time swept across
       the timeout by the input common mode; rows ``timeout_single_step`` and
       ``timeout_sweep_reached`` at every corner.
   * - valid-width
     - The VALID pulse lasts only the comparator's reset after CLKC falls, which may be too short
       for the latches of real cells at ss and -40 C, and the converter bench's co-simulated
       latches take any pulse.
     - serious
     - VALID drops CLKC through one inverter and the clock gate, so VALID lasts that long plus the
       comparator's reset (0.52 to 1.03 ns in the converter bench).
     - ``power`` runs the logic as kit transistors at every corner and counts bits left at VCM or
       set both ways (row ``valid_sets_latches``), and prints the narrowest VALID pulse.
   * - reversal-row
     - Codes can fall as the input rises over a 2 LSB range with bit weights inside the 0.5 LSB
       weight bound, and no row limits the reversals that the model's ramp prints.
     - serious
     - A binding row on the model's noiseless ramp: no code reversal at any corner, with the
       extracted weights and for each mismatch sample.
     - Rows ``ramp_reversals`` (converter bench, every corner) and ``ramp_reversals_mismatch``
       (``model_mismatch``, eight samples at tt), met in the clean-clone run after the B9 trim
       (``doc/failures.rst``).

Review after the whole converter
--------------------------------

A third review read the plan against the converter as built, a clean-clone run and converter runs
with the top plates written out.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - settle-proxy
     - The settling deck switched the 96C bit alone, while the converter left up to 1.30 LSB at
       comparison 5 (ss 85 C) and 0.69 LSB even at tt, where no redundancy is left.
     - serious
     - The converter bench prints the residue at each CLKC rise against the settled value before
       the next switch change. The replica is timed through copies of the logic's latch and bit
       buffer, and the settling deck switches both sides with the earlier bits decided.
     - ``converter`` at every corner, row ``settled_residue``: met at tt, ss -40 C and ss 85 C,
       open at ff, where the comparator's reset kickback is still on the top plates when the next
       switch changes (``doc/failures.rst``, ``signoff/pending``).
   * - timeout-path
     - A timed-out bit switches from STEP, later than a decided bit, so its window was shorter by
       the logic's path from STEP.
     - serious
     - After a timeout the replica is started by a copy of STEP through a flop and delay cells, so
       the window follows the path by which that bit switches.
     - ``timeout_residue``: a zero input at a common mode where comparisons time out, printing the
       residue at the comparison after each timeout at every corner (README). The model's loop
       follows the logic's rule, and its residue after a timeout comes from its own whole-converter
       run.
   * - done-before-code
     - D was loaded on the edge that raised DONE and settled up to 1.07 ns after it.
     - serious
     - DONE is raised by a flop on the last step through kept buffers, after the code register.
     - ``converter`` at every corner, row ``code_before_done`` (the time by which D settles ahead of DONE, at
       least 0.1 ns).
   * - converter-cost, ci-overrun
     - The converter took 11 to 13 CPU minutes a corner, 145 of CI's 197, and with every part
       built CI would exceed 200 CPU minutes.
     - serious
     - The converter and power decks are to come down to 5 and 4 CPU minutes a run, judged
       against a 10 ps reference run, and every fault aims at a short bench.
     - README, run time: CPU minutes per bench from the clean-clone run; what is still over stays
       in ``signoff/pending``.
   * - code-equality
     - A DC input within the solver's error of a decision level can flip one code between runs
       of different step.
     - minor
     - A faster converter run is judged against its 10 ps reference by codes within 1 LSB, fit
       error within 0.05 LSB and end of conversion within 0.2 ns.
     - ``make compare`` and ``benches/compare_reference.py``, with tests in
       ``tests/test_reference.py``; its figures at tt and ss -40 C are in ``doc/failures.rst``
       (converter run time). The deck in the tree misses the 0.2 ns bound at ss -40 C
       (``signoff/pending``).
   * - shield-stack
     - Bottom plates (met3) and TOP (met4) are adjacent layers, so no shield fits where a TOP
       strap crosses a met3 bit track.
     - minor
     - Bit tracks on met2 under met3 VSS shields where TOP passes over.
     - ``signoff run signoff/sar_cdac.toml``: DRC, LVS and row ``weight_error`` on the extracted
       array, which also prints the top plate's parasitic share.
   * - track-resistance
     - The extraction is capacitance only, so the bottom-plate tracks' resistance is in neither
       the simulation nor the replica.
     - minor
     - ``layout/sar_cdac.py`` prints each track's resistance against its switch's on-resistance,
       held under 3%.
     - ``make gds``: every track from 1.05% (B2) to 2.36% (B7) of its switch (README, layout).
   * - parasitic-source
     - The transistor gain is 1.9% high, from the array's wiring and the comparator and sampler
       junctions, which a model built from the array alone misses.
     - serious
     - The model takes the top-plate load and the DAC-to-input gain from a charge-sharing deck of
       one whole side at each corner.
     - Converter bench at every corner: the charge-sharing deck's gain (0.974 at tt) and row
       ``model_agreement``, 0 LSB at tt and both ss corners and 1 LSB at ff in the clean-clone run,
       and 0 to 1 LSB under each of the eight mismatch samples at tt, where no row judges it.
   * - async-sdc
     - The flow's slacks would come from an SDC that times none of the self-timed paths.
     - serious
     - The SDC is written from the timing table: STEP and VALID related by their least spacing,
       a maximum delay from VALID to UP and DN, D against DONE, delay chains kept.
     - Flow bench slacks at the slow and fast corners, each listed with the paths it times; setup
       and hold are met since the loop was re-timed (below). The set gates' qualifiers are not
       timed against VALID, since the tool infers no gating check at an and-or-invert gate
       (``signoff/pending``).

Review of the re-timed loop
---------------------------

A fourth review read the plan for a short decision path, a copy that holds the routed path,
windows sized for the array and a zero input with 10 ns to spare, against the converter's tt
waveform, the kit's Liberty tables and the flow's reports. Its covering runs are those of the
clean-clone CI run recorded in the README unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - zero-input-margin
     - The warm-up conversion, a zero input, met two timeouts at ss -40 C and ended 9.88 ns before
       CLKS rose.
     - serious
     - The converter bench prints the zero input's end margin and timeouts, and the project row
       ``zero_input_margin`` holds it at 10 ns.
     - ``converter`` at every corner, row ``zero_input_margin``: met at tt, ss 85 C and ff, missed
       at ss -40 C (``signoff/pending``).
   * - copy-short-of-route
     - The routed VALID to DN took 2.03 ns at ss_n40C_1v60 through a buffer, the latch and an output
       buffer, against a copy of 1.04 ns.
     - serious
     - VALID, STEP, LAST, UP and DN, the set gates' outputs and the clear net are kept from the
       resizer; each decision latch is two ``nand2`` set through an ``a31oi_1``; the clock
       generator's copy holds the same cells and loads and one loaded ``buf_1`` more, and
       ``tests/test_replica.py`` holds the copy, its timing netlist and the RTL's cells equal.
     - Flow bench: setup and hold slacks at the slow and fast corners (met), the routed cells
       checked against the copy, the converter on the routed delays.
   * - wires-left-out
     - The estimated loads between the undrawn blocks were left out of the core.
     - serious
     - They are back in ``cells/sar_adc_core.spice`` (TOP, bit lines, the comparator's outputs and
       STEP to the logic, UP and DN to the switch drivers), and the block decks that stand for part
       of the core carry the same TOP and bit-line wires (``tests/test_wires.py``).
     - ``converter`` and ``power`` at every corner on the core with the wires.
   * - residue-read-in-comparator-reset
     - The settled value was read just before the next switch change, inside the comparator's
       reset kick at ff.
     - serious
     - The settled value is extrapolated from the last half of the window before each CLKC rise,
       after the later of the switch change and the reset, or taken after the reset where the step
       arrived after the rise, with tests on known tails; the model takes its residue fractions
       from it, from steps of 4 LSB or more. The kick is measured on the arrays' load by its own
       block deck and is a term of the model. The drift that remained at tt came from the clock
       generator's draw on VREF and the middle bits' switches, both mended (``doc/failures.rst``).
     - ``converter`` and ``timeout_residue`` at every corner, rows ``settled_residue`` and
       ``timeout_settled_residue``; the kick in each converter run's model log.
   * - timeout-path-unbounded
     - A timed-out bit switched through a clock tree on STEP that the copy lacked, and no
       constraint timed the path.
     - serious
     - STEP has no tree (its clock is created after the tree builder has run) and is kept; the
       copy holds the sequencer flop, the timeout gate, the set gate and the latch with two loaded
       ``buf_1`` more, which a timed-out bit's window at ff needs. The SDC's clocks cannot time a path that enters the latch at its set input from a
       register, so the flow bench times it against 0.95 of the copy.
     - Flow bench, rows ``timeout_copy_slow`` and ``timeout_copy_fast``; ``timeout_residue`` at ss
       -40 C and ff.
   * - decision-path-below-kit-latch
     - Every kit latch takes at least 0.71 ns from GATE to Q at ss_n40C_1v60.
     - serious
     - The ``nand2`` set latch, its loop broken for static timing at the clear side, checked by the
       logic bench; VALID to DN takes 0.84 ns at ss_n40C_1v60 routed.
     - Flow bench setup slacks; ``logic`` bench on the RTL and the synthesised netlist.
   * - power-budget-without-clock-tree
     - With the wires and the routed logic the estimate came to about 402 uW.
     - serious
     - No tree on STEP; the copy's step flop takes the latched timeout so that it switches only
       after one; three attempts are recorded.
     - ``power`` at tt with the routed netlist and its routed capacitance: missed
       (``doc/failures.rst``, ``signoff/pending``).

Review of the drawn blocks and the macro
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 24 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - abba-row-breaks-mirror
     - An input pair drawn as one ABBA row on the comparator's axis mirrors A onto A, so the two
       integration nodes' wiring differs, and tenths of a femtofarad give 1 to 2 mV of offset.
     - serious
     - The pair is a cross-coupled quad (A B over B A) with dummies, on the axis, in an n-well of
       its own on the tail, and every other device and net pair is placed as mirror images; a stub
       on latchn balances the latch crossings' coupling to reset.
     - ``signoff run signoff/sar_comparator.toml``: extracted offset 0.35, 0.05 and 0.80 mV at tt,
       ss -40 C and ff against 1 mV, and the planted fault (about 0.4 fF on one latch node) caught.
   * - switch-fault-unseen
     - A long gate wire on one VREF switch slows it through its resistance, which no settling row
       would see through capacitance alone.
     - serious
     - The bank's row is each bit's turn-on delay against the clock generator's copy of the bit
       driver, with a planted gate-line fault.
     - ``signoff run signoff/sar_dac_switches.toml``: the row fails on the clean bank by 0.05 to
       0.14 ns, since the drivers are slower than the copy (``doc/failures.rst``), so the fault
       cannot be judged yet (``signoff/pending``).
   * - bootstrap-fault-below-margin
     - A sampled-error row is 36 times under its limit at ss -40 C and would never see a layout
       slip on GATE.
     - serious
     - The bootstrap's row is the switch's gate drive over VDD while tracking 1.2 V, at least 0.80,
       at tt, both ss corners and ff.
     - ``signoff run signoff/sar_bootstrap.toml``: 0.852 to 0.875 drawn, and 0.720 to 0.752 with
       the planted 20 fF detour on GATE, caught at every corner.
   * - macro-extraction-swallows-logic
     - A flat extraction with the routed logic inside would hide the nets that ``d_cosim`` drives.
     - serious
     - The macro is to be drawn at two levels, with the logic outside the analog macro.
     - Later work: the analog macro is not drawn (``signoff/pending``).
   * - ci-budget-understated
     - Magic writes one MOSFET a finger, so a drawn bank raises the converter's device count and
       time by more than its capacitors would.
     - serious
     - The converter's CPU time is to be measured under CI's load before and after the drawn blocks
       enter its benches, with merged fingers where it rises by more than 20%.
     - Later work: the drawn blocks do not yet enter the converter's benches
       (``signoff/pending``).
   * - bank-fan-out
     - Ten switch columns do not fit the array's narrow track exit.
     - minor
     - The bank's columns sit on the array's track pitch and its bit lines fan out on met3 and met4;
       the script prints each bit line at most 2.65% of its switch's on-resistance.
     - ``python3 layout/sar_dac_switches.py`` (in ``make gds``).
   * - schematic-rows-extracted
     - With the layout keys set, the specification's schematic rows run on extracted blocks.
     - minor
     - The results are to say which view each row ran on.
     - Later work, with the drawn blocks in the converter's benches.
   * - clockgen-undrawn-in-macro
     - The macro placed a clock generator with no layout, configuration, row or fault.
     - minor
     - The clock generator is to be drawn with the macro.
     - Later work (``signoff/pending``).
   * - datasheet-span-and-distortion
     - The datasheet gave -1.2 to 1.2 V as the coded span and model SFDR and THD as the converter's.
     - minor
     - It states the coded span of about +-1.17 V (gain 1.029) and that the model's sampler leaves
       out part of the switch's distortion.
     - Documents only.

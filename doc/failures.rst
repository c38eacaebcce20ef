Design failures
===============

Each failure met while building the macro, with its cause and its fix. Figures name the run that
gave them; all come from simulations under ``signoff sim`` with no mismatch sample, on the blocks'
schematics and, from the section on converter run time on, on the extracted array.

Comparator decision time over budget
------------------------------------

The budgets of the comparator decision at 1 LSB are 0.8 ns at tt, 1.5 ns at ss and -40 C, 1.3 ns
at ss and 85 C and 0.5 ns at ff. Three attempts were run with ``signoff sim signoff/sar_adc.toml
comparator`` at the four corners:

1. MIM integration capacitors of 4.5 um a side on the X nodes, input pair of 10 um, tail of 5 um:
   decision 0.87, 1.64, 1.35 and 0.59 ns (tt, ss -40 C, ss 85 C, ff), over every budget.
   Cause: the integration capacitors, added to bring the noise under 0.7 mV, set the time to reach
   the latch's trip point.
2. Capacitors of 3.5 um, pair 8 um, tail 4 um: 0.83, 1.54, 1.28 and 0.56 ns, noise at most 0.44 mV.
3. Capacitors of 3 um (about 20 fF a side), pair 8 um, tail 4 um: 0.77, 1.41, 1.19 and 0.53 ns;
   reset 0.21, 0.31, 0.32 and 0.17 ns; noise 0.36, 0.21, 0.36 and 0.49 mV; 40.8 uW at tt; no sign
   error at any corner.

The third attempt stands. It meets the tt and both ss budgets and the specification's noise row
with room, and stays 6% over the 0.5 ns budget at ff. That budget is a share of the cycle, not a
row of the specification: at ff the cycle has the most room of all corners, and the converter's
end margin at ff is what is judged.

A decision latched twice in one comparison
------------------------------------------

The gate-level logic bench found UP9 and DN9 both set after a conversion frozen by CLKS rising.
Cause: a DN latch set by a VALID that arrived 0.1 ns before CLKS rose was not seen by the stale
flag, which looked at the latch outputs before they had changed; the low phase that followed then
ran on top of a set latch. Fix: the stale flag is taken from the conversion's own state, ``armed``
and not DONE at the CLKS rising edge, so every conversion that had not finished marks the next low
phase as stale.

A timeout that left its bit at VCM
----------------------------------

The first logic left a timed-out bit at VCM and counted it as r = 0. The residue then stays where
it was while the correction subtracts the bit's whole weight, up to 160 LSB. Fix: a timeout sets
that bit's UP latch, a real r = 0, so that the later comparisons correct it; the logic bench forces
a timeout at each bit with the residue near zero and finds every code within 1 LSB of the ideal
(worst 0.98 LSB).

The compiled logic named by a lowered path
-------------------------------------------

ngspice lowers the case of the ``sim_args`` string of ``d_cosim``, so a deck that named the
compiled logic by its full path would miss it wherever the project's root holds a capital letter,
as a CI checkout may. Fix: the deck links ``build/logic/sar_logic_cosim.vvp`` under a lower-case
name in its own run folder before the run, and ``d_cosim`` names only that.

Every logic output a nanosecond late
------------------------------------

The first whole-converter run at tt (``signoff sim signoff/sar_adc.toml converter``) gave codes
far from the inputs, 0 for the zero-input warm-up conversion, and a time from VALID to a switch
change of 1.82 ns against the 0.78 ns that static timing gives the path. The settling window left
before the next comparison was 0.14 to 0.19 ns. Cause: ``d_cosim`` delays every output by its own
``delay`` parameter, 1 ns unless set, on top of the path delays of the timed wrapper; inside Icarus
UP9 changed 0.78 ns after VALID, in ngspice 1.8 ns after. A short deck of the logic alone with
sources on its inputs showed it. Fix: the ``d_cosim`` model sets ``delay=1e-12``, so the wrapper's
static-timing delays are the only ones, and the same short deck then gave 0.81 ns from VALID to
UP9 (the wrapper's 0.78 ns and the output bridge's edge).

Comparator decisions lost to a coarse time step
-----------------------------------------------

With the largest time step of the converter decks raised from 20 ps to 0.2 ns to save time, the
power bench at tt (``signoff sim signoff/sar_adc.toml power``) gave codes 51, 372, 567 and 903
where the 20 ps run had given 121, 381, 642 and 903, with VALID pulses as narrow as 14 ps. A deck
of the comparator alone with small inputs of alternating sign showed the cause: at 0.2 ns the
regeneration, which grows from a differential far smaller than the common mode that ngspice's
error control watches, was lost, and decisions came only when CLKC fell; at 10, 20 and 50 ps the
decision times agreed within 15 ps and at 0.1 ns within 70 ps. This was a fault of the
simulation, not of the circuit. Fix: the converter and power decks keep a largest step that the
comparator resolves (MAX_STEP_NS in ``benches/gen_converter.py``).

Converter bench over its run-time aim
-------------------------------------

The converter bench took 13 to 20 CPU minutes at one corner, against an aim of 5, and the whole
``signoff run`` 59 minutes against 30. Cause, from ngspice's ``rusage`` on the first 160 ns at
tt: 1173 MOSFETs, of which the switch drivers were 772, since every finger of a library gate
(``nand2_8`` has 32 devices) is a device of its own; the device load took 74% of the time.
Trials on the first 310 ns at tt, each against a run with a 10 ps largest step:

- ``.options klu``: 15% less time, the same codes, decision times within 0.03 ns of the sparse
  solver's. Taken for the converter, 20 MS/s and power decks.
- the driver gates as transistors with fingers (one device of n fingers where the library writes n):
  1.7 times faster, the same codes, ends of conversion within 0.03 ns. Taken; the driver gates of
  ``sar_dac_switches`` are now written in the cell.
- a looser time-step control of the ``d_cosim`` device (``xtrtol`` 3 and 7, where ngspice sets 1):
  1.4 times faster, but the end of conversion moved 0.8 and 1.2 ns against the 10 ps run, where
  the 50 ps step is 0.15 ns off. Not taken: the end margin is a figure of the specification.

With the fingered gates the 96C bit settled in 1.51 ns at ss -40 C 1.62 V (``signoff sim
signoff/sar_adc.toml dac_settle --corner ss_1v62_m40c``), 20 ps slower than with the library
cells, whose netlists give no junction areas: over its 1.5 ns budget. Fix: MOFF, which drives the
GP nand2 and the GN nand2, at half the nand2 strength in place of a quarter; the same run then
gave 1.44 ns (1.05 ns at 1.98 V).

Converter run time
------------------

The converter bench took 15.3 CPU minutes at tt and 15.4 at ss -40 C, and the power bench 8.4 at
tt, against aims of 5 and 4. These and the other figures of this section come from ``signoff sim
signoff/sar_adc.toml BENCH --corner CORNER --samples 0 -j 1``, one ngspice run on one thread with up
to seven others on the 8 cores, unless they name another run. The deck then held a 50 ps largest
step throughout.

On the deck of the tt run cut at 330 ns, ngspice's ``rusage`` gave 5722 circuit equations, 10,110 time points
accepted and 2,219 rejected, 50,152 Newton iterations, and 89 s of the 122 s in device load, 14 s in
factoring and 4 s in solving. The whole run at tt accepted 53,824 points. Of these, 30,456 fall in
the conversions (CLKS falling to DONE, 594 of the 1710 ns), where the truncation error holds the step
to a median of 19 ps and only 2% of the steps reach 50 ps. The other 23,368 fall in tracking and
after DONE, 92% of them at 50 ps.

ngspice 45 has no largest step that follows the phase. A resumed transient takes the largest step
of its ``.tran`` line again, and a small deck stopped at 50 ns, given new options and resumed, kept
its 50 ps. A PWL source with a corner every 50 ps caps the step, but ngspice cuts the step after each
breakpoint to a tenth, so a 27 ns window took 2,403 points (median 8 ps) where 540 would do. A pacer
works instead: sources isolated from the circuit, whose own truncation error sets the step. One sine
on a capacitor let the step lock onto a multiple of its period and reach the 1 ns limit. Four phases
of one frequency, 45 degrees apart, held every step of a small deck between 46.7 and 48.8 ps, with
33 points rejected of 6,738. The step is a third of the period at trtol 7 and near a seventh at
trtol 1, which XSPICE sets in any deck with A devices.

A fast deck is judged against a reference run at a 10 ps largest step, which ``benches/gen_converter.py
--reference`` writes and ``signoff sim build/reference/reference.toml converter_reference`` runs
(``make compare`` runs both decks and ``benches/compare_reference.py`` on their folders). Every code
must agree within 1 LSB, the fit error within 0.05 LSB and every DONE rise within 0.2 ns. The first reference runs stopped with
"timestep too small" at 805 ns at tt and 482 ns at ss -40 C, where a CLKS edge and an input corner
set for the same instant stood as two breakpoints a rounding apart, so the reference decks merge
breakpoints within 1e-18 s (``minbreak``). The reference runs then took 23.5 CPU minutes at tt and
24.8 at ss -40 C. Against them the 50 ps deck met every bound at tt (DONE 0.11 to 0.14 ns late, codes
and fit error equal) and missed the DONE bound at ss -40 C, where every DONE came 0.22 to 0.38 ns late.
The end of conversion comes later with the square of the step, and a conversion at ss -40 C lasts
60 ns.

Trials on the tt deck cut at 240 ns were compared with the reference's first two DONE rises:

- ``.options bypass=1`` took 40% off the device load for the same points.
- ``chgtol=1e-13`` took a third of the points and made DONE 1.0 ns later.
- ``reltol=2e-3``, or trtol 2 (``set xtrtol=2``), made DONE 0.5 ns later.
- ``abstol=1e-10`` and ``vntol=1e-5`` changed little, and ``method=gear`` took a third more points.

Three attempts were run at tt and ss -40 C:

1. A pacer at 40 ps from 5 ns before each CLKS falling edge until DONE rises, a 0.5 ns largest step
   elsewhere, and device bypass.
2. As 1, with trtol set back to 7 (``set xtrtol=7``) and the pacer at an even 17 ps.
3. As 1, with the conversion paced at 22 ps from the CLKS falling edge, the last 5 ns of tracking at
   40 ps, and no device bypass.

========  ==========  =========  ==========================================  ==========  =========  ======================================================
Deck      tt minutes  tt points  tt agreement                                ss minutes  ss points  ss -40 C agreement
========  ==========  =========  ==========================================  ==========  =========  ======================================================
50 ps     15.3        53,824     met, DONE within 0.144 ns                   15.4        48,411     DONE 0.380 ns late
1         7.1         37,151     met, DONE within 0.142 ns                   6.9         40,656     DONE 0.304 ns late
2         8.0         43,912     met, DONE within 0.114 ns                   12.4        68,385     code 544 for 545 in conversion 9, fit error 0.101 LSB off
3         10.2        39,717     met, DONE within 0.129 ns                   11.4        53,763     met, DONE within 0.145 ns
========  ==========  =========  ==========================================  ==========  =========  ======================================================

Attempt 3 first ran with device bypass and gave code 544 in conversion 9 at ss -40 C as well. That
input leaves 37 uV on the top plates at the last comparison of the reference run. Bypass keeps a
device's last charges while its voltages move less than the tolerances. On the ss -40 C deck cut at
240 ns it moved the residue at the later comparisons by up to 54 uV, where the same deck without it
stayed within 10 uV of the reference, so the converter decks run without bypass.

Attempt 1 is the deck in the tree. Attempt 3 agrees with the reference at both corners, but at 10.2
and 11.4 CPU minutes a run, the twelve converter runs of ``signoff run`` (four corners and eight
mismatch samples) would take ``.ci/run`` past its 200 CPU minutes, so it is not taken. Attempt 1
takes 7.1 and 6.9 minutes, gives the same codes and fit error as the reference at both corners, and
leaves the end of conversion at ss -40 C up to 0.30 ns late, closer than the 50 ps deck's 0.38 ns
and over the 0.2 ns bound. What remains is the conversion itself, 33,017 points at tt and 48,064 at
ss -40 C at the 19 to 22 ps that the end of conversion needs with attempt 3, each with about four
Newton iterations on all 5,722 equations. The converter stays over its aim of 5 minutes
(``signoff/pending``).

The power deck keeps trtol 7, since it has no A devices, and is paced at 40 ps from 5 ns before each
CLKS falling edge until DONE, with a 0.5 ns largest step elsewhere and device bypass. It took 3.9 CPU
minutes at tt (6.3 without bypass), within its aim of 4. Against a 10 ps reference at tt (29.5 CPU
minutes):

==================  =========  =========  ============  ================
Figure              10 ps      50 ps      paced         paced, no bypass
==================  =========  =========  ============  ================
power_uw            382.58     385.02     385.27        384.21
valid_min_ns        0.758      0.887      0.864         0.867
lost_decisions      7          20         22            23
==================  =========  =========  ============  ================

Power agrees within 0.7% in every deck, and the codes (118, 380, 643 and 905) are equal in all four
runs. DONE rises 0.7 to 1.3 ns later than in the reference, which the power does not depend on. The
VALID width and lost_decisions follow the step, and no deck here agrees with the reference on them.
The logic starts to clear its
latches 37 to 67 ps before DONE rises, inside the 50 ps before DONE at which lost_decisions read the
bits, so that figure counted a race at the step's resolution. 200 ps before DONE every bit is set in
all four runs. lost_decisions is now read 50 ps before the last step, which starts that clear, and
gives 0 at tt and ss -40 C on the same decks.

D loaded on the edge that raised DONE
-------------------------------------

The code register and DONE were both loaded by the last sequencer step, so D settled up to 1.07 ns
after DONE rose (converter, ss -40 C), and a reader could not take D on DONE's rising edge. Fix:
DONE now comes from a flop clocked by the same step through four kept ``buf_1``, so that it rises
after the code register's outputs have settled. Static timing from the step gives D at 1.03, 2.15,
1.99 and 0.69 ns and DONE at 1.33, 2.79, 2.55 and 0.89 ns (tt, ss -40 C, ss 85 C, ff), and the
converter bench prints the time by which D settles ahead of DONE (row ``code_before_done``). The loop is now
stopped by a separate output, LAST, which rises with the last step, so the later DONE costs no
comparison.

OpenSTA crash on a search through the latches
---------------------------------------------

Timing the clear that the last step starts, from the sequencer through the latch reset pins to UP
and DN, crashed ``sta`` with a segmentation fault whenever ``find_timing_paths`` was given a
``-through`` list. Workaround: the path is taken from the step clock to a falling UP or DN
(``-fall_to``), which only that clear can make, and no search in ``logic/timing.tcl`` uses
``-through``.

The residue after a timeout in a bench of its own
-------------------------------------------------

The residue after a timeout was first written into ``clock_timeout``, as a whole core converting
beside the two comparator loops. That deck took 8.0 CPU minutes at tt, and with a 50 ps largest
step it was still running after 6.7 when it was stopped (``signoff sim signoff/sar_adc.toml
clock_timeout --corner tt_1v80_25c``), where the core alone took 1.6 and the loops alone take about
2.5: the loops' sweep holds the step near 10 ps over all 120 ns, and every step then solves the
whole core. Fix: the zero-input conversion is the bench
``timeout_residue``, and ``clock_timeout`` keeps the two loops.

A zero input decided
--------------------

The first deck for the residue after a timeout converted a zero differential at 0.6 V, expecting
the first comparison to time out. It decided in 0.6 to 0.9 ns instead (``signoff sim
signoff/sar_adc.toml timeout_residue --corner ff_1v98_85c``): the two sides are not exact mirrors,
since the comparator's output latch and VALID gate load its latch nodes unequally and the n side's
switches are driven with UP and DN swapped. Fix: the deck samples the zero input at a common mode
0.3 V below the supply, where the pmos pair is nearly off, as ``clock_timeout`` does, so that
comparisons time out at every corner.

Settling window timed from the falling request
----------------------------------------------

The first clock generator started its settling replica when the request fell, while the bit's
switch moves 0.8 to 1.8 ns after VALID rises, through the logic's latch and bit buffer. Converter
runs with the top plates written out left up to 1.17 LSB at comparison 4 and 1.30 LSB at
comparison 5 (ss 85 C), where no redundancy is left. Fix: the replica now starts from a copy of the
logic's path, a latch cell of the logic's kind set by VALID (or, after a timeout, by a copy of
STEP through a flop and delay cells, as the timed-out bit is set), loaded as the logic's latch and
followed by its bit buffer, and only then releases the scaled VSS and VREF switch copies into MIM
units. The converter bench now prints the residue at each CLKC rise against the settled value just
before the next switch change, and the row ``settled_residue`` bounds it from comparison 4.

Three attempts, each ``signoff sim signoff/sar_adc.toml converter`` at the four corners on the
extracted array (worst residue from comparison 4 in LSB, least window after comparison 3 in ns):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss -40 C
     - ss 85 C
     - ff
   * - 1: copy of the logic path, sink of 3 units
     - 0.60, 1.55
     - 0.30, 2.24
     - 0.67, 2.16
     - 1.24, 1.16
   * - 2: VREF copy at 0.42 um into 6 units, kickback capacitors on the comparator inputs
     - 0.21, 3.47
     - no DONE
     - no DONE
     - 0.79, 2.29
   * - 3: attempt 1 with a sink of 5 units
     - 0.36, 1.68
     - 0.15, 2.49
     - 0.36, 2.41
     - 0.86, 1.24
   * - 4: attempt 3 with the VSS copy last and the comparator's reset switches twice as wide
     - 0.24, 1.77
     - 0.14, 2.66
     - 0.27, 2.53
     - 0.97, 1.29

The second attempt's VREF copy took 2.9 ns to cross half of VREF at ss -40 C, so conversions there
ran out of time, and it was dropped. The fourth left 9.7 ns of end margin at ss -40 C, under the
specification's 10 ns, and was dropped too. The third stands: it meets the row at tt and both ss
corners, with the end margin at ss -40 C down from 13.8 to 11.2 ns. At ff the residue stays near 0.6 to
0.8 LSB even at comparisons 8 to 10, whose steps are a few LSB, and even with the second attempt's
2.3 ns window, so it is not settling. There the next switch change comes 0.17 ns after CLKC falls,
while the comparator's reset still pulls the top plates' common mode, and that common-mode charge
returns through the 20 ohm of VREF and VCM as a differential, since the two sides hold their
decided bits at VREF and VSS in opposite places. A deck of the comparator on such loads showed
4 to 5 mV of common-mode kickback at ff. Capacitors from the comparator's reset node to its inputs
(12 fF, attempt 2) cancelled the common mode in the mean but left a spike at the reset edge, and
the ff residue was no better. A deck of one conversion of the whole converter at ff, with the top
plates, bottom plates, references and comparator nodes written out, showed the common mode of the
top plates falling by about 10 mV as the comparator's integration nodes are reset, VREF dipping by
2.7 mV, and the differential moving by 0.3 to 0.5 LSB within 0.15 ns of CLKC falling, which is
where the settled value is read. Further trials on that deck, none of which moved comparisons 7 to
10 (0.27 to 0.35 LSB) by more than 0.1 LSB: the replica's VREF copy fed through a 2 kohm and 2 pF
filter, and the comparator's reset switches of the integration nodes at a third, twice and four
times their width. The row stays open at ff, and so does ``timeout_settled_residue`` there (1.12
LSB at comparison 4, after a timeout at comparison 3, with a 1.1 ns window), both in
``signoff/pending``.

What the settling deck left out
-------------------------------

``dac_settle`` switched the 96C bit of one side from VCM, with every other bit at VCM, so VREF's
and VCM's 20 ohm carried one side's current and none of the other bits' switches were at VREF or
VSS. In a conversion both sides switch at once and the two largest bits are already at VREF and
VSS when the 96C bit moves, and the window differs from bit to bit. The deck now switches both
sides, B9 and B8 first, then B7 (96C) and B6 (64C) the other way, and times the differential to
0.5 LSB. At ss -40 C it gives 1.50 ns for the 96C step at both 1.62 and 1.98 V, where the one-side
deck gave 1.44 and 1.05 ns (``signoff sim signoff/sar_adc.toml dac_settle --corner ss_1v62_m40c``),
since the VREF switch's overdrive is set by VREF and not by the supply. The residue printed by the
converter remains the judge of each bit's window.

A timeout at ss -40 C against the end margin
--------------------------------------------

With estimated loads for the wires between the blocks not yet drawn (20 fF on each TOP, 4 fF on
each bit line) added to ``cells/sar_adc_core.spice``, the clean-clone ``signoff run`` gave an end
margin of 9.9 ns at ss -40 C, under the specification's 10 ns. Two conversions of the DC set
(inputs -380 and 380 mV) met a comparison that timed out, and each took 1.4 ns longer than the
others, with a least window of 2.05 ns after the timeout against 2.5 ns after decisions. Without
those loads no conversion of the set times out and the margin is 11.2 ns. The loads are left out
until the margin covers a timeout at ss -40 C (``signoff/pending``).

The code fell by one at mid-scale
---------------------------------

The first runs of the model bench printed one code reversal on the noiseless ramp at tt and ff
(``signoff sim signoff/sar_adc.toml model --corner CORNER``), and ``model_mismatch`` printed one in
six of its eight samples, each where the code passes from 512 to 511 next to the first comparison's
threshold. The weights deck put B9 of the extracted array at 320.12 LSB against its correction
weight of 320, and the samples at 320.08 to 320.15. A redundant bit whose weight is above its
correction weight makes the code fall where its comparison changes sign, by the excess, so the
ramp in eighth-LSB steps finds a place where the two paths round to codes one apart.

Two B9 units of a pair about the centre are now drawn 1.9 um square (``layout/sar_cdac.py``,
``cells/gen_cdac.py``), which takes about 1.7 fF from B9 and leaves it 0.2 to 0.3 LSB under 320,
so the mid-scale step is a wider code and never a fall. With the same model parameters but B9
lowered by that much, every one of the nine ramps above ran without a reversal, and the redrawn
array gave none in the eight samples of ``signoff sim signoff/sar_adc.toml model_mismatch --corner
tt_1v80_25c --samples 8``. The array's weight row stays met (0.11 LSB worst at tt, ``signoff run
signoff/sar_cdac.toml``).

The logic's path from VALID to UP and DN
----------------------------------------

The flow bench times the routed logic at ss_n40C_1v60 and ff_100C_1v95 with a 5% derate. Its
setup slack is set by the paths from VALID through a decision latch to UP and DN, which the SDC
bounds by what the settling window allows. Three attempts, each a full flow and the flow bench
(``make build``, ``signoff sim signoff/sar_adc.toml flow --corner tt_1v80_25c``):

#. ORFS's own synthesis of the RTL, with the bound taken from the timing table (the cycle less
   the decision, the 96C settling and the drive from the logic's output to the switch gate, 0.57
   ns slow and 0.15 ns fast): -1.75 ns slow, -0.54 ns fast. That synthesis put VALID two or three
   gates ahead of the latches, where ``logic/synth.tcl`` puts one, and its routed netlist was a
   different circuit from the one the power bench runs as transistors.
#. The flow given the netlist of ``logic/synth.tcl`` (``SYNTH_NETLIST_FILES``), same bound:
   -1.46 and -0.47 ns. The table's share for the logic is shorter than any latch, so no edit of
   the logic could meet it.
#. The bound from the clock generator's own copy of the path (``flow/replica_copy.v``: the set
   gate, the latch and the adder's load, timed by ``flow/replica.tcl`` at each corner, less 5%
   for a fast copy), which is where the settling window really starts: 1.04 ns slow and 0.31 ns
   fast. Slack -0.98 and -0.31 ns.

In the third, VALID to DN[0] takes 2.03 ns at the slow corner: 0.47 ns in the buffer that the
flow puts on VALID for its fan-out of 21 gates, 0.33 ns in the latch's gate, 0.82 ns in the
latch and 0.21 ns in an output buffer. The copy in the clock generator has neither the fan-out
nor the output buffer, so the window starts up to a nanosecond before the bits switch at ss -40
C. The converter runs with the co-simulated logic (path delays from the synthesised netlist)
still meet the residue rows at tt and both ss corners, since the settling replica carries its own
margin. Closing the slack needs the copy to carry VALID's buffer and the output buffer, at about
0.7 ns a comparison at ss -40 C against an end margin of 11.2 ns, or a logic that drives the
latches' gates from VALID through one strong gate. Both rows stay in ``signoff/pending``.

Path delays from the routed netlist
-----------------------------------

With the routed netlist of ORFS's own synthesis the wrapper's path delays grew by 20 to 40%
(VALID to UP or DN 0.78 to 1.01 ns at tt, 1.73 to 2.21 ns at ss -40 C). At tt the codes were
unchanged, but the least window fell from 1.69 to 1.45 ns and ``settled_residue`` rose to 0.99
LSB, and ``timeout_settled_residue`` was missed at every corner. At both ss corners DONE's fall,
now 2.2 to 2.4 ns after CLKS rose, came inside an idle step of 0.5 ns, longer than the 0.3 ns
latency that ``logic/cosim.py`` gives d_cosim, so Icarus was asked to go back in time at ss -40 C
and DONE stayed high through CLKS at ss 85 C. The wrapper keeps the synthesised netlist's delays,
and the flow now routes that netlist; putting its routed delays into the wrapper needs the idle
step under the latency first (``signoff/pending``, cosim-routed-delays).

CI over its CPU limit with the model bench
------------------------------------------

The model bench runs the converter bench's deck once at each corner, so the clean-clone CI run
holds 16 whole-converter runs. With four runs at once it took 211 CPU minutes, over the limit of
200: the converter 109.5 (7.7 to 9.9 a run), the model 34.8, power 21.5, the sampler 9.6 and
clock_timeout 9.0 (run-folder minutes). A deck for the model paced at 40 ps only while CLKC is
high, and at 200 ps elsewhere in a conversion, took 6% fewer time points and no less CPU time: the
circuit's own error control sets the step, and ngspice rejected 27% of its time points and spent
two thirds of its time loading devices (``rusage all`` on the first 230 ns), so it was dropped.
Raising trtol changed nothing, since XSPICE lowers it, and Gear integration took 1.3 times as
long. The sampler and settling decks had their largest step bound by their print step (10 and 5
ps); bounds of 100 and 20 ps give the same figures (error_lsb 0.0072533 LSB at ss -40 C either
way, settle_ns 1.50398 against 1.50376 ns) in 38% and 33% of the time. CI now runs three benches
at once, where a whole-converter run took about 7.8 CPU minutes against 9.6 with eight at once.

A fall at mid-scale left at ff
------------------------------

``make linearity`` on the parameters of the clean-clone CI run (a ramp in 1/16-LSB steps, noise
off) found no reversal at tt and at both ss corners and one at ff, where the code goes from 512 to
511 between -0.0625 and 0 LSB as the first comparison changes sign. The model at ff takes from its
whole-converter run residue fractions of 0.027, 0.019, -0.054 and 0.018 of the step at comparisons
8 to 11, the unsettled top plates that also miss ``settled_residue`` there, so the last decisions
move by up to 0.2 LSB with the direction of the step before them, and the two paths at mid-scale
end 0.2 LSB further apart than B9's trim allows for. The row's ramp in eighth-LSB steps passes
between the two points. It stays listed in ``signoff/pending`` with the ff settling; a third
smaller B9 unit would widen the margin at the cost of a wider mid-scale code.

With the residue mended (fractions of -0.002 of the step at comparisons 8 to 11 at ff) the same
fall came back once at ff on the parameters of the clean-clone CI run after those mends, at the
same place and 1/16 LSB wide, while the DNL and INL fell to a third. The two paths at mid-scale
now end within 1/16 LSB of each other, so it is B9's margin and not the settling; it stays in
``signoff/pending``.

The model's comparator offset had its sign swapped
--------------------------------------------------

With the model inside the converter bench, each mismatch sample compares the model with the
transistor run of that same sample. The first clean-clone run of this bench agreed within 1 LSB at
every corner and missed by 1 to 9 LSB under the samples, with every code of a sample shifted by the
same amount. Two faults added up. ngspice draws mismatch in instance order, and the converter deck
placed the clock and reset buffers, the samplers and the arrays ahead of the comparator, while the
comparator deck held the comparator alone, so the model's offset came from another draw than the
converter's. The core, the converter deck and the comparator and clock decks now place the arrays,
the comparator with its buffers and the clock generator first and in the same order, and the input
pair's threshold shifts printed from the converter deck and the comparator deck under sample 2 are
equal (-1.287 and 6.542 mV). The model then still missed by 5 to 6 LSB at sample 2, twice its
offset of -6.25 mV: it added the offset to the comparator's input, where the offset is the input at
which the comparator turns and must be taken off. The sign is mended and ``tests/test_model.py``
moves the offset both ways and checks the input at which the mid-scale code turns. Sample 2 then
agrees within 0 LSB and sample 1 within 1 LSB on the same transistor runs. The nominal corners were
never affected, since their offset is zero.

CI run time with every core in use
----------------------------------

The model's own whole-converter run is gone, so CI holds twelve whole-converter runs (four corners
and eight samples) where it held sixteen, and ``make check`` runs as many benches at once as the
machine has cores. The first clean-clone run of this tree (with the sign fault above) still took
51.6 minutes of wall time and 384.4 CPU minutes on 8 cores, against the project's 30 and 200, and
the run after the mend 46.6 minutes and 349.5 CPU minutes (17.9 to 20.8 CPU minutes a deck). On
this machine the converter deck takes 14.0 to 14.3 CPU minutes a run at tt with three runs at once
(``converter_cpu_s`` of ``signoff sim`` with two samples) and 20.5 to 24.1 with eight at once in
the first CI run, against 7.7 to 9.9 in the runs recorded before, so eight decks at once cost 1.3
to 1.5 times the CPU time of three. ``signoff run`` starts the rows' runs in the order of
the rows, so the first eight converter runs take the eight cores, and the last four run beside
converter_20m and power for a second 22 minutes. At this deck's cost no choice of the number of
runs at once meets both limits: fewer at once lowers the CPU time and lengthens the wall time. The
leaner loop, with a whole-converter run at 5 CPU minutes, is what brings CI within both
(``signoff/pending``, converter-run-time).

The decision path through a kit latch
-------------------------------------

The first re-timed logic set each decision into a ``dlrtp_4`` latch through one ``a31o_1`` gate
that VALID, the comparator output and the pointer's qualifier meet, with no buffer on VALID, STEP,
UP or DN (``set_dont_touch`` on those nets) and no tree on STEP (its clock is created only after
the tree builder has run). The flow's setup slacks were met, 0.075 ns slow and 0.011 ns fast,
against a copy of the path that carries the same gate and latch, the latch's loads and one loaded
``buf_1`` more. Converter runs at the four corners (``signoff sim signoff/sar_adc.toml converter
--corner CORNER --samples 0``) with the routed delays and the wire loads gave an end margin of 7.7
ns at ss -40 C against the specification's 10 ns: the routed path took 1.51 ns at ss_n40C_1v60,
so the copy, the window and the cycle grew together. Kept cells (``set_dont_touch`` on the gates
and latches) stopped the flow in global placement, since the resizer cannot buffer a net with a
kept load (the latches' clear net).

Fix: each decision latch is two cross-coupled ``nand2`` (the set side a ``nand2_4`` that drives the
switch drivers), set through an ``a31oi_1``; the arc from Q back into the clear side is disabled for
static timing and the logic bench checks the latch. VALID to DN then takes 0.84 ns at
ss_n40C_1v60 and 0.28 ns at ff_100C_1v95 (routed, no derate). Three more faults were met on the way
and mended:

- the placement's resizer put a ``buf_4`` between a set gate and its latch; the nets from the set
  gates to the latches are now kept, and the flow bench checks that each set gate drives its latch
  directly;
- with the loop disabled, static timing saw a path from OUTP through the last decision's latch to
  the code register (-0.28 ns) and paths through a latch's set input rising; both are false paths,
  since the set gates only let VALID through and a set latch holds;
- the repair after the tree tried to change a kept net and stopped the flow (ODB-0372) while the
  decision paths stood at zero slack at the slow corner with both corners loaded, so the copy's
  extra gate is loaded by an ``inv_4`` where an ``inv_2`` was.

OpenSTA infers no clock-gating check at an and-or-invert gate, so the arrival of OUTP, OUTN and
the pointer's qualifier ahead of VALID at the set gates is not timed by the flow bench. A
``set_data_check`` pairs the wrong edges of the two related clocks (-3.3 ns), and was dropped; the
logic bench and the converter runs cover the ordering (``signoff/pending``).

The end margin at ss -40 C
--------------------------

With the wires back in the core, the routed delays and the ``dlrtp_4`` latches, the converter at ss
-40 C ended its DC set 7.7 ns and its zero input (one timeout) 6.3 ns before CLKS rose, against the
specification's 10 ns and the project row's 10 ns. The cycle there is the comparator's decision,
the time VALID stays high, the settling replica and the gates that raise CLKC; the logic's path runs
beside the copy and sets only where in the window the bit switches. Five runs of the converter at
the four corners (``signoff sim signoff/sar_adc.toml converter --corner CORNER --samples 0``), end
margin of the DC set and of the zero input at ss -40 C:

#. ``dlrtp_4`` latches: 7.7 and 6.3 ns.
#. ``nand2`` latches: 7.1 and 6.0 ns; the windows grew at every corner (2.4 to 3.0 ns at ss -40 C)
   as the routed path shortened, and the cycle did not change.
#. A settling replica of three MIM units in place of five, one request-hold buffer in place of two
   and a start delay of three ``buf_1`` in place of four: 10.7 and 9.5 ns, and twelve CLKC pulses
   at both ss corners (below).
#. LAST from a flop of its own: 10.8 and 9.6 ns. The last latch clear, from pointer[11] through
   a buffered net, came 0.6 ns after DONE and set the end.
#. The clear from LAST's flop through one ``nor3b_4`` on a kept net: 11.6 and 10.4 ns, also in the
   clean-clone CI run. The windows at tt and ff shrank with the replica (1.78 and 1.32 ns least),
   where the residue rows are missed.

OpenSTA breaks each ``nand2`` latch's loop at the set side's input from the clear side whatever
arc the SDC disables, so the clear to UP and DN is timed only to the latch; the wrapper's delay
for the clear adds the set side's arc from the decision path (``logic/timing.tcl``). Before that,
the wrapper took a false path through a set and a timeout (3.99 ns at ss_n40C_1v60) for the clear.

The loop that did not stop at the last comparison
-------------------------------------------------

With the routed delays, a shorter settling replica (three MIM units in place of five) and one
request-hold buffer in place of two, the converter at both ss corners gave twelve CLKC pulses in
a conversion: LAST, taken from pointer[11], reached the clock generator 1.73 ns after the last
STEP at ss_n40C_1v60 (that flop also clocks the code register and DONE and clears the latches, so
the flow buffers it), after the window that follows. The bench failed the run, since every
conversion must hold eleven comparisons. Fix: LAST comes from a kit flop of its own beside
pointer[11] (``sar_stop_flop``), which also starts the clear, and the SDC bounds STEP to LAST by
the 96C step's settling share of the timing table.

The residue read inside the comparator's reset
----------------------------------------------

The residue rows read the settled value just before the next switch change, which at ff lies
inside the comparator's reset kick. The converter bench now extrapolates the value that the top
plates settle to from the window before each CLKC rise, after the later of the last switch change
and 0.1 ns after VALID falls (``sar/measure.py``, ``settled_value``). Three forms were run on the
same waveforms (timeout_residue at ss -40 C and ff, converter at the four corners):

#. A single exponential through three points spread over the whole tail. At ss -40 C it read
   1.65 LSB after a timeout where the old read gave 0.45: the tail starts at the logic's switch
   change, and the bottom plates only move about 0.4 ns later, through the switch drivers, so the
   first point stood before the step.
#. The same through the last half of the tail: 0.27 LSB there, but up to 9 LSB where the tail
   drifts slowly (a ratio of successive quarters near or above 1).
#. The last half, with the ratio of the last quarter to the one before held to at most 0.6 (a
   time constant of twice the quarter); a slower tail is counted as settling at that rate.

The third stands, with tests on a known exponential, a turning and a drifting tail, a kick that has
not died out at the next switch change and a reset that reaches the clock. On it the tt run shows
what the old read hid: from comparison 5 to 11 the top plates still drift by 0.2 to 0.35 LSB in the
last 0.4 ns before each CLKC rise, in the direction of the input's sign, with windows of 1.6 to
2.0 ns, so the row reads 0.52 to 0.61 LSB at tt over five converter runs (0.59 in the clean-clone
CI run, 0.33 with the old read) and does not fall with a longer window as a settling step would.
A deck of two conversions at tt (input -988 mV, not committed) with the bottom plates, VREF and
VCM written out shows the source. In the window before comparison 7 the 16-unit bit B4 moves to
VREF and VSS with a time constant of about 0.37 and 0.30 ns, where its switches were sized for
0.57 um and 0.075 um a unit into the unit's 9.2 fF: 0.4 ns after the window's 1.94 ns it is still
13 mV short of VREF on the P side, and VREF after its 20 ohm is 0.7 mV low. The extracted array
gives B4's bottom plate 81 fF to VSS and 71, 37 and 16 fF to the bottom plates of B5, B3 and B2,
against 147 fF of its own units, and B5 109 fF to VSS and 71 and 89 fF to B4 and B6 against 294 fF;
the switch sizing allowed 4 fF and 0.6 fF a unit of wire. So the middle bits settle two to three
times slower than the 96C bit that the replica and the settling deck stand for, and each step also
kicks the neighbouring bits held at VCM (27 mV on B3), which relax through their VCM switches.

One attempt was run and taken back. ``sizing/size_switches.py`` was given each bit's extracted
bottom-plate load and widened the VREF and VSS switches of every bit below the 96C bit by its load
over its units, against the 96C bit's (B6 1.10, B5 1.32, B4 1.65, B3 and B2 1.73, B1 2.36 and B0
2.47 times, the VCM switches kept for the 3% track bound, B4's track then at 2.78%). In its
clean-clone CI run (20.9 minutes, 150.9 CPU minutes, reference deck 14.5 s) the residue from
comparison 4 fell from 0.59 to 0.38 LSB at tt, to 0.24 and 0.27 LSB at the ss corners and from 0.96
to 0.71 LSB at ff, and after a timeout from 0.61 to 0.43 LSB at tt and to 0.04 at ss 85 C; power at
tt rose to 463.5 uW. But the model's noiseless ramp at ff then held one code reversal, 1 LSB wide,
and failed the row ``ramp_reversals``: the fraction of the last comparison's step still unsettled,
read from steps of 1 to 2 LSB, came out at -0.21, where a tenth of an LSB of error in the settled
value is a tenth of the step, and the model applies that fraction to every last comparison. The
widths went back. Sizing the middle bits for their load stands as the mend, together with a model
that takes no residue fraction from steps too small to read one.

The clock generator's draw on VREF
----------------------------------

The drift at tt had a second source, which the widening alone left. A deck of two conversions at tt
(input -1140 mV, not committed) with VREF written out showed VREF after its 20 ohm 1.3 mV low 0.6 ns
before each CLKC rise and 0.25 mV low at the rise, in every window, whatever the step. The clock
generator's settling replica charged its VREF copy's MIM units (about 30 fC a comparison) straight
from VREF in the last half nanosecond of each window, and the array's bits held at VREF on one side
and at VSS on the other turned that common dip into a differential of about 0.3 LSB near full
scale. That is the drift in the direction of the input's sign, and also the -0.15 to -0.21 fractions
that the model had read off the last comparisons' 1 LSB steps. Fix: the replica's VREF switch and
its sense inverter now run from their own node, fed from VREF through a ``res_high_po`` of about
500 ohm and held by about 5 pF of gate (``cells/sar_clockgen.spice``). On the same deck VREF then
sits 0.3 to 0.6 mV low through the conversion and moves by under 0.1 mV in a window's last 0.6 ns,
and the top plates' last 0.6 ns before comparison 11 moved by 0.01 LSB where they had moved by
0.26. With the filter alone, ``signoff sim signoff/sar_adc.toml converter`` gave a residue from
comparison 4 of 0.17 LSB at tt and 0.48 at ff (0.59 and 0.96 before), and ``timeout_residue`` 0.54
at tt and 0.64 at ff. An earlier trial had filtered the copy through 2 kohm and 2 pF at ff without
effect, but it was read with the old residue, inside the comparator's reset.

With the filter and the widening together, and the model taking residue fractions only from steps of
4 LSB or more (a comparison with none takes the fraction before it), the converter runs at the four
corners (``--samples 0``) gave residues of 0.12 LSB at tt, 0.03 at ss -40 C, 0.06 at ss 85 C and
0.45 at ff, with no reversal on any model ramp, and ``timeout_residue`` gave 0.29, 0.07, 0.01 and
0.48 LSB. The last was reached only with the next change. The clean-clone CI run gave the same
figures. Both mends cost simulation time: the tt converter deck alone took 610 CPU s, against 570 s
with the switches before their widening and 559 s with the clock generator before its filter, and
power at tt rose from 460 to 465 uW.

The window after a timeout at ff
--------------------------------

A timed-out bit starts to switch from STEP, later than a decided one, and at ff its window was
0.96 ns from the logic's switch change to the next CLKC rise, against 1.43 ns after a decision. The
96C bit then moves about 0.2 ns after the switch change with a time constant of about 0.11 ns, and
0.64 LSB of its step was left after a timeout at comparison 3. The clock generator's copy of the path
from STEP now carries a second loaded ``buf_1`` (and ``flow/replica_copy.v`` with it), which gives
1.03 ns and 0.48 LSB at ff; at ss -40 C it costs the zero input's one timeout about 0.35 ns, and the
zero input's end margin there fell from 10.4 to 10.05 ns. The window at ff is what the step needs,
with no 20% over it (``signoff/pending``), since the digital copy slows twice as much as the array
from ff to ss -40 C.

A step read before it arrived
-----------------------------

``make crossings`` at ff 85 C 1.62 V gave a residue after a timeout of 9.1 LSB on this tree and
0.13 LSB with the copy of the timeout path one gate shorter. In both the timed-out bit switched
1.83 ns after STEP and only 0.24 to 0.34 ns before the next CLKC rise, so its step had not begun at
the rise. The window's tail was flat, the extrapolated settled value was the value before the step,
and the shorter copy's run read almost nothing. Two faults lay behind it:

* The residue read took the tail before the rise as the settled value even when the step came
  after the rise. ``sar/measure.py`` now compares that value with where the plates stand once the
  comparator has reset after the rise and before the next switch change; more than 1 LSB apart,
  the step had not arrived, and the later value is taken. On the CI corners' runs no figure moved,
  and both variants of the crossing read 9 to 16 LSB.
* The co-simulated logic chose its Liberty corner from supply and temperature alone, so ff devices
  at 1.62 V ran the ss 1.60 V delays, 1.83 ns from STEP to UP against 0.8 ns in the transistor copy
  that times it. ``logic/cosim.py`` now also reads the process from the thin-oxide thickness that
  the kit's header sets, and takes ``ff_100C_1v65`` for ff below 1.9 V and ``ss_n40C_1v76`` for ss
  above 1.7 V. The crossing then gave 0.20 LSB at ff 1.62 V, and 0.36 LSB at ss -40 C 1.98 V, where
  the logic had run the ff delays.

The model's gain without the core's wires
-----------------------------------------

With the estimated wires between blocks back in the core (20 fF on each TOP), the model's DC codes
were 2 to 3 LSB off the transistors' at the ends of the range at every corner: the charge-sharing
deck that gives the model its DAC-to-input gain held the arrays, switches and comparator without
those wires. The block decks that stand for part of the core (sampler, dac_settle, the charge-sharing
and sampler decks of the model) now carry the core's wire capacitors, and ``tests/test_wires.py``
holds them equal to the core's; agreement came back to 0 to 1 LSB.

Power with the routed logic and the wires
-----------------------------------------

The power bench now runs the routed netlist as kit transistors with each net's routed capacitance
(408 fF over 177 nets) and the core's estimated wires, and the logic drives the switch drivers with
no bit buffer. Three attempts at tt (``signoff sim signoff/sar_adc.toml power --corner
tt_1v80_25c``):

==========================================================  =========  =======  ========  ======  ======  ==========
Attempt                                                     total uW   compare  clock     logic   switch  references
==========================================================  =========  =======  ========  ======  ======  ==========
1: ``dlrtp_4`` latches, VALID on a ``buf_8``                463.3      84.5     153.1     75.9    49.1    98.6
2: ``nand2`` latches, the copy's step flop takes the         464.7      84.1     156.2     74.3    49.1    98.9
timeout so that it switches only after one
3: as 2, a settling replica of three MIM units, one hold     456.5      84.1     147.5     74.8    49.1    99.0
buffer
==========================================================  =========  =======  ========  ======  ======  ==========

The tree as it landed, with LAST on a flop of its own and the clear from one ``nor3b_4``, gave
460.2 uW in the clean-clone CI run. Against the 391 uW of the last landing, VALID, OUTP and OUTN now carry their routed wires (23, 21
and 20 fF) and the core's estimates, and VALID alone switches about 85 fF every comparison (about
30 uW). The clock generator's copy of the path carries the latch's 45 fF of loads (about 15 uW), and
a deck of the timeout line alone gave 18 uW for its fourteen ``and2_0`` and 10 uW for the CLKC
buffer that drives them (``build/char``, not committed). A timeout from a long PMOS charging a MIM
unit, a shorter chain with each stage loaded by MIM and a chain of delay cells were each run alone
at the four corners: the first two slow down 2.2 to 2.3 times from tt to ss -40 C, against 1.7 for
the chain and 1.8 for the comparator's decision, which would lengthen a timeout at ss -40 C by
about 0.5 ns, and the delay cells came out faster at ss -40 C than at tt. The chain stays, and the
power row is open (``signoff/pending``).

The 10 ps reference on the re-timed loop
----------------------------------------

``make compare`` on the tree of the clean-clone CI run, at tt and ss -40 C: every code and the fit
error agree with the 10 ps reference, and DONE rises up to 0.32 ns later than in the reference at
tt and up to 0.38 ns later at ss -40 C, against the bound of 0.2 ns (0.14 and 0.30 ns on the last
landing). The deck's idle step is now 0.2 ns, under the 0.22 ns that ``d_cosim`` adds to each logic
output, and its paced step is unchanged at 40 ps; the conversion's end comes later with the step,
as before, and the deck stays as it is until a leaner loop leaves CPU time for a finer step
(``signoff/pending``, converter-run-time). After the residue's mends (the clock generator's VREF
filter, the widened middle bits and the longer copy of the timeout path) the same comparison gave
equal codes and fit error again, with DONE up to 0.23 ns late at tt and 0.44 ns at ss -40 C.

The comparator's reset kick in the model
----------------------------------------

The model took the comparator's reset kick inside its residue fractions. A block deck now measures
it on its own (``benches/model_kick.sp``): the arrays sampled through the bootstrap switches with
every bit held at VCM by its switch bank, one comparison of 16 LSB each way, and the top plates'
shift from just before CLKC rises to 1 ns after it falls. At tt the differential kick is 0.05 LSB
against the decision while the latch holds, a 0.05 LSB spike 0.2 ns after CLKC falls, and 0.003
LSB toward the decision 1 ns after it; the common mode moves by 4 mV during the evaluation and 0.6
mV stays. ``model/params.py`` reads it and the model adds the differential, toward the last
decision, to the next comparison.

The drawn comparator's offset
-----------------------------

The first drawing of ``sar_comparator`` (``layout/sar_comparator.tcl``) passed DRC and LVS and
gave an extracted offset of 1.25 mV at tt, 0.65 mV at ss -40 C and 1.95 mV at ff, against the
row's 1 mV. The twins' total capacitances matched (XP 8.256 and XN 8.262 fF, each latch node
4.174 fF), but not their coupling to the nets that move as the evaluation starts: the two latch
nodes cross the axis on met3 at two heights, and latchp's crossing coupled 0.311 fF to the reset
net against latchn's 0.284 fF. A met3 stub on latchn beside its via to the crossing, sized in four
runs of the offset deck (0.127, 0.095 and 0.028 fF more to reset gave -6.05, -4.0 and -0.55 mV at
tt), brings the two to 0.309 fF each and the offset to 0.35, 0.05 and 0.80 mV
(``signoff run signoff/sar_comparator.toml``, SIGNOFF PASS). The remaining offset at ff comes from
smaller asymmetries (CLKC, the outputs' risers and the tail), which a drawing with the latch nodes
crossed on the axis would remove.

The bank's bits against the clock generator's copy
--------------------------------------------------

The drawn switch bank (``layout/sar_dac_switches.py``) passes DRC and LVS, but its row
``switch_turn_on`` fails at every corner: from its UP or DN pin to the bit line 10% into its step, the
slowest bit takes 0.54 ns at tt, 0.84 ns at ss -40 C and 0.45 ns at ff, against 0.44, 0.79 and
0.31 ns for the clock generator's copy of the bit driver from its latch output through its margin
gate into its VSS switch copy. The schematic is 0.09 ns late at tt as well, so the cause is the
circuit: the break-before-make driver (``nor4``, ``inv`` and ``nand2`` before the switch) is slower
than the copy's two ``nor2_1``. Every window has been that much shorter than its replica meant,
unseen by any row until now. The copy or the drivers are to change (``signoff/pending``).

The drawn comparator in the converter
-------------------------------------

With the layout keys of the drawn comparator and bootstrap switch in ``signoff/sar_adc.toml`` (not
committed), ``signoff sim signoff/sar_adc.toml converter`` at three corners gave conversion margins of
35.8 ns at tt and 6.6 ns at ss -40 C (5.6 ns for the zero input, against 10), and at ff a residue of
0.74 LSB and one reversal on the model's ramp; ``timeout_residue`` and ``sampler`` stayed met. The
extracted comparator decides about a third slower than its schematic (median 2.02 against 1.51 ns
at ss -40 C, 0.79 against 0.61 ns at ff). Its extraction puts 8.3 fF of wire on each integration
node and 4.2 to 4.3 fF on each latch node, against the schematic's estimates of 1 and 1.5 fF, and
19.1 fF on the tail, which the schematic leaves without an estimate (9.4 fF of it to VSS, where the
input pair's n-well rides on the tail, and about 2 fF each to the inputs and the integration
nodes). The keys went
back; the comparator's drawing or sizing (smaller integration capacitors for the drawn wire, a tail
switch for the well) is to be mended before it enters the converter's benches
(``signoff/pending``).

The loop with the kit cells' layout capacitance
-----------------------------------------------

Every bench had simulated the ``sky130_fd_sc_hd`` cells from the kit's netlists, which carry no
junction areas and no wiring. With each kit cell extracted from its own layout (capacitance only,
``parasitics = "c"`` in ``signoff/sar_adc.toml``), a deck of four conversions
(``signoff sim`` at ss -40 C) raised no DONE: one comparison took 6.6 to 7.3 ns against 5.55 ns,
since the clock generator's window from the bit's switch change to the next CLKC rise grew from
3.2 to 4.3 ns and its start delay from 1.33 to 1.85 ns. Three kit inverters in a row took 152 ps
extracted against 108 ps plain at ss -40 C. The window at ss -40 C was already 2.3 times the one at
ff while the array's settling hardly moves between the two, because the replica waited for the
request to fall, that is for the comparator's reset and VALID's fall through kit gates, and then
ran a VSS switch copy, two kit inverters and a VREF switch copy in series.

Attempts, each on the comparator and clock generator alone (a free-running loop deck with the
cells extracted, least window after a decision, in ns) and then, where named, with
``signoff sim signoff/sar_adc.toml converter --corner CORNER --samples 0`` at the four corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss -40 C
     - ss 85 C
     - ff
     - Converter
   * - 0: as it was, cells extracted
     - 2.53
     - 4.22
     - 3.85
     - 1.81
     - no DONE at ss -40 C
   * - 1: replica from the copy of the logic path with VALID still high, VREF copy sensed at half of
       VDD, three gates from the replica to CLKC
     - not run
     - 2.64
     - not run
     - 1.24
     - twelve comparisons a conversion at every corner
   * - 2: attempt 1 with VALID dropping CLKC and STEP given as VALID falls
     - 1.66
     - 2.69
     - 2.40
     - 1.26
     - end margin 11.8 ns at ss -40 C, residue 1.19 LSB at ff, a reversal on the model's ramp at
       ss 85 C
   * - 3: attempt 2 with the VREF copy alone, from a copy of the bank's B3 driver
     - 1.78
     - 2.72
     - 2.45
     - 1.41
     - residue 0.56 LSB at ff, a reversal at ss 85 C
   * - 4: attempt 3 with a VSS copy beside it and the VREF copy sensed by a wider pmos
     - 1.82
     - 2.76
     - 2.59
     - 1.48
     - every row met

In attempt 1 LAST, which the logic raises a flop after STEP, came after the next CLKC rise, since
STEP still waited for the request to fall while the window had shortened. More units on the VREF
copy lengthen the window 2.3 times as much at ss -40 C as at ff, so they could not restore ff
without costing the end margin at ss -40 C. The copy of the bit driver had been two ``nor2_1``;
the bank's own gates in their place, with B3's switch gates as their load, lengthen the window at
ff by 0.15 ns and at ss -40 C by 0.03 ns. A VSS switch copy in series, as before, added as much at
ss -40 C as at ss 85 C; beside the VREF copy, through the hold gate, it sets CLKC only where it is the
slower one, at ss 85 C. Sensed by a pmos of 2 um in place of 1 um, the VREF copy charges closer to
VREF at high supply, which adds 0.06 ns at ff and 0.03 ns at ss -40 C. The fourth attempt stands: end
margins of 37.1, 10.8, 17.1 and 45.9 ns (zero input 37.7, 10.2, 17.8 and 46.5 ns) and residues of
0.19, 0.03, 0.18 and 0.35 LSB at tt, ss -40 C, ss 85 C and ff. With the copy holding the bank's
driver, the drawn bank's row ``switch_turn_on`` is met too (every bit 0.25 to 0.50 ns ahead of the
copy), and its planted fault is no longer caught (``signoff/pending``).

The same extraction raised the power bench's figure at tt from 465 to 546 uW, most of it the
routed logic (78 to 135 uW), and a converter run's CPU time under CI's load from 612 to 757 s to
1141 to 1274 s. The timeout line of fourteen ``and2_0`` now holds CLKC high 4.6 ns at ss -40 C in
the model's clock deck, twice its budget; no comparison of the converter's runs reaches it.

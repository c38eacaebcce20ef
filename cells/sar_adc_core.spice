.subckt sar_adc_core VINP VINN VREF VCM CLKS RST_N LAST UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 STEP VALID OUTP OUTN VDD_SAMPLE VDD_SWITCH VDD_COMPARE VDD_CLOCK VSS

* separate supply pins per block, so a bench can read each share; the macro ties them to VDD

* ngspice draws mismatch in instance order, so the arrays, the comparator and the clock generator
* come first, in the order that the model's block decks place them, and a sample draws the same
* devices in both

* arrays, termination unit held at vcm
xdac_p topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 VCM VSS sar_cdac
xdac_n topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 VCM VSS sar_cdac

* comparator and its output stages, which drive the logic's set gates with no buffer between: VALID
* fans out to 21 gates and the clock generator, OUTP and OUTN to 11 each
xcompare topp topn clkc outp_raw outn_raw valid_raw VDD_COMPARE VSS sar_comparator
xoutp outp_raw VSS VSS VDD_COMPARE VDD_COMPARE OUTP sky130_fd_sc_hd__buf_4
xoutn outn_raw VSS VSS VDD_COMPARE VDD_COMPARE OUTN sky130_fd_sc_hd__buf_4
xvalid valid_raw VSS VSS VDD_COMPARE VDD_COMPARE VALID sky130_fd_sc_hd__buf_8

* self-timed loop, stopped by the logic's last step
xclock CLKS VALID LAST RST_N VREF clkc STEP VDD_CLOCK VSS sar_clockgen

* sampling
xsample_p VINP topp CLKS VDD_SAMPLE VSS sar_bootstrap
xsample_n VINN topn CLKS VDD_SAMPLE VSS sar_bootstrap

* estimated wires between the blocks not yet drawn: TOP to the sampler and comparator, about 100 um
* of shielded met4 a side; each bit line from its switch to the array's edge, about 40 um of met2;
* the comparator's outputs and STEP across to the logic, about 50 um of met2 each; UP and DN from the
* logic to both sides' switch drivers, about 30 um each. The array's own wiring comes with its extraction
CWTOPP topp VSS 20f
CWTOPN topn VSS 20f
CWBP9 bp9 VSS 4f
CWBP8 bp8 VSS 4f
CWBP7 bp7 VSS 4f
CWBP6 bp6 VSS 4f
CWBP5 bp5 VSS 4f
CWBP4 bp4 VSS 4f
CWBP3 bp3 VSS 4f
CWBP2 bp2 VSS 4f
CWBP1 bp1 VSS 4f
CWBP0 bp0 VSS 4f
CWBN9 bn9 VSS 4f
CWBN8 bn8 VSS 4f
CWBN7 bn7 VSS 4f
CWBN6 bn6 VSS 4f
CWBN5 bn5 VSS 4f
CWBN4 bn4 VSS 4f
CWBN3 bn3 VSS 4f
CWBN2 bn2 VSS 4f
CWBN1 bn1 VSS 4f
CWBN0 bn0 VSS 4f
CWVALID VALID VSS 8f
CWOUTP OUTP VSS 8f
CWOUTN OUTN VSS 8f
CWSTEP STEP VSS 8f
CWUP9 UP9 VSS 6f
CWUP8 UP8 VSS 6f
CWUP7 UP7 VSS 6f
CWUP6 UP6 VSS 6f
CWUP5 UP5 VSS 6f
CWUP4 UP4 VSS 6f
CWUP3 UP3 VSS 6f
CWUP2 UP2 VSS 6f
CWUP1 UP1 VSS 6f
CWUP0 UP0 VSS 6f
CWDN9 DN9 VSS 6f
CWDN8 DN8 VSS 6f
CWDN7 DN7 VSS 6f
CWDN6 DN6 VSS 6f
CWDN5 DN5 VSS 6f
CWDN4 DN4 VSS 6f
CWDN3 DN3 VSS 6f
CWDN2 DN2 VSS 6f
CWDN1 DN1 VSS 6f
CWDN0 DN0 VSS 6f

* bottom-plate switches, driven by the logic's latches with no buffer between, up and down swapped on the n side
xswitch_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF VCM VDD_SWITCH VSS sar_dac_switches
xswitch_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 VREF VCM VDD_SWITCH VSS sar_dac_switches

.ends sar_adc_core

.subckt sar_adc_core VINP VINN VREF VCM CLKS RST_N LAST UP9 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 STEP VALID OUTP OUTN VDD_SAMPLE VDD_SWITCH VDD_COMPARE VDD_CLOCK VSS

* separate supply pins per block, so a bench can read each share; the macro ties them to VDD

* ngspice draws mismatch in instance order, so the arrays, the comparator and the clock generator
* come first, in the order that the model's block decks place them, and a sample draws the same
* devices in both

* arrays, termination unit held at vcm
xdac_p topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 VCM VSS sar_cdac
xdac_n topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 VCM VSS sar_cdac

* comparator and its output buffers
xcompare topp topn clkc outp_raw outn_raw valid_raw VDD_COMPARE VSS sar_comparator
xoutp outp_raw VSS VSS VDD_COMPARE VDD_COMPARE OUTP sky130_fd_sc_hd__buf_2
xoutn outn_raw VSS VSS VDD_COMPARE VDD_COMPARE OUTN sky130_fd_sc_hd__buf_2
xvalid valid_raw VSS VSS VDD_COMPARE VDD_COMPARE VALID sky130_fd_sc_hd__buf_2

* self-timed loop, stopped by the logic's last step
xclock CLKS VALID LAST RST_N VREF clkc STEP VDD_CLOCK VSS sar_clockgen

* sampling
xsample_p VINP topp CLKS VDD_SAMPLE VSS sar_bootstrap
xsample_n VINN topn CLKS VDD_SAMPLE VSS sar_bootstrap

* bit controls from the logic
xup9 UP9 VSS VSS VDD_SWITCH VDD_SWITCH up_gate9 sky130_fd_sc_hd__buf_2
xup8 UP8 VSS VSS VDD_SWITCH VDD_SWITCH up_gate8 sky130_fd_sc_hd__buf_2
xup7 UP7 VSS VSS VDD_SWITCH VDD_SWITCH up_gate7 sky130_fd_sc_hd__buf_2
xup6 UP6 VSS VSS VDD_SWITCH VDD_SWITCH up_gate6 sky130_fd_sc_hd__buf_2
xup5 UP5 VSS VSS VDD_SWITCH VDD_SWITCH up_gate5 sky130_fd_sc_hd__buf_2
xup4 UP4 VSS VSS VDD_SWITCH VDD_SWITCH up_gate4 sky130_fd_sc_hd__buf_2
xup3 UP3 VSS VSS VDD_SWITCH VDD_SWITCH up_gate3 sky130_fd_sc_hd__buf_2
xup2 UP2 VSS VSS VDD_SWITCH VDD_SWITCH up_gate2 sky130_fd_sc_hd__buf_2
xup1 UP1 VSS VSS VDD_SWITCH VDD_SWITCH up_gate1 sky130_fd_sc_hd__buf_2
xup0 UP0 VSS VSS VDD_SWITCH VDD_SWITCH up_gate0 sky130_fd_sc_hd__buf_2
xdn9 DN9 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate9 sky130_fd_sc_hd__buf_2
xdn8 DN8 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate8 sky130_fd_sc_hd__buf_2
xdn7 DN7 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate7 sky130_fd_sc_hd__buf_2
xdn6 DN6 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate6 sky130_fd_sc_hd__buf_2
xdn5 DN5 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate5 sky130_fd_sc_hd__buf_2
xdn4 DN4 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate4 sky130_fd_sc_hd__buf_2
xdn3 DN3 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate3 sky130_fd_sc_hd__buf_2
xdn2 DN2 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate2 sky130_fd_sc_hd__buf_2
xdn1 DN1 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate1 sky130_fd_sc_hd__buf_2
xdn0 DN0 VSS VSS VDD_SWITCH VDD_SWITCH dn_gate0 sky130_fd_sc_hd__buf_2

* bottom-plate switches, up and down swapped on the n side
xswitch_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 up_gate9 up_gate8 up_gate7 up_gate6 up_gate5 up_gate4 up_gate3 up_gate2 up_gate1 up_gate0 dn_gate9 dn_gate8 dn_gate7 dn_gate6 dn_gate5 dn_gate4 dn_gate3 dn_gate2 dn_gate1 dn_gate0 VREF VCM VDD_SWITCH VSS sar_dac_switches
xswitch_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dn_gate9 dn_gate8 dn_gate7 dn_gate6 dn_gate5 dn_gate4 dn_gate3 dn_gate2 dn_gate1 dn_gate0 up_gate9 up_gate8 up_gate7 up_gate6 up_gate5 up_gate4 up_gate3 up_gate2 up_gate1 up_gate0 VREF VCM VDD_SWITCH VSS sar_dac_switches

.ends sar_adc_core

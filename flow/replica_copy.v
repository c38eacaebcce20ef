// the clock generator's copy of the logic's paths from VALID and from STEP to a decision latch, cell for
// cell and load for load as cells/sar_clockgen.spice holds it (tests/test_replica.py compares the two)
module replica_copy (input VALID, STEP, ENABLE, TIMED, RESTART_N, output MARGIN);
  wire stepped, pointer1, pointer2, step_margin_out, step_margin_loaded, step_margin2_out, step_margin2_loaded, timed_set, set_n, held, decided, adder1, adder2, adder3, driver1, driver2, go_n, margin_out;
  sky130_fd_sc_hd__dfrtp_1 stepped_flop (.CLK(STEP), .D(TIMED), .RESET_B(RESTART_N), .Q(stepped));
  sky130_fd_sc_hd__inv_2 pointer_load1 (.A(stepped), .Y(pointer1));
  sky130_fd_sc_hd__inv_2 pointer_load2 (.A(stepped), .Y(pointer2));
  sky130_fd_sc_hd__buf_1 step_margin (.A(stepped), .X(step_margin_out));
  sky130_fd_sc_hd__inv_2 step_margin_load (.A(step_margin_out), .Y(step_margin_loaded));
  sky130_fd_sc_hd__buf_1 step_margin2 (.A(step_margin_out), .X(step_margin2_out));
  sky130_fd_sc_hd__inv_2 step_margin2_load (.A(step_margin2_out), .Y(step_margin2_loaded));
  sky130_fd_sc_hd__and3b_1 timeout_gate (.A_N(1'b0), .B(TIMED), .C(step_margin2_out), .X(timed_set));
  sky130_fd_sc_hd__a31oi_1 set_gate (.A1(ENABLE), .A2(ENABLE), .A3(VALID), .B1(timed_set), .Y(set_n));
  sky130_fd_sc_hd__nand2_4 set_side (.A(set_n), .B(held), .Y(decided));
  sky130_fd_sc_hd__nand2_1 clear_side (.A(decided), .B(RESTART_N), .Y(held));
  sky130_fd_sc_hd__inv_2 adder_load1 (.A(decided), .Y(adder1));
  sky130_fd_sc_hd__inv_2 adder_load2 (.A(decided), .Y(adder2));
  sky130_fd_sc_hd__inv_2 adder_load3 (.A(decided), .Y(adder3));
  sky130_fd_sc_hd__inv_8 driver_load1 (.A(decided), .Y(driver1));
  sky130_fd_sc_hd__inv_6 driver_load2 (.A(decided), .Y(driver2));
  // one loaded gate more than the logic's path, so that 0.95 of the copy covers 1.05 of that path
  sky130_fd_sc_hd__buf_1 margin (.A(decided), .X(MARGIN));
  sky130_fd_sc_hd__inv_4 margin_load (.A(MARGIN), .Y(margin_out));
  sky130_fd_sc_hd__nor2_1 bit_driver (.A(MARGIN), .B(1'b0), .Y(go_n));
endmodule

// the copy of the logic's path from VALID to a decision latch inside sar_clockgen, with the
// adder's load on the latch output, as cells/sar_clockgen.spice has it
module replica_copy (input VALID, ENABLE, TIMED, RESTART_N, output DECIDED);
  wire set, adder1, adder2, adder3, bit_out;
  sky130_fd_sc_hd__a21o_1 set_gate (.A1(VALID), .A2(ENABLE), .B1(TIMED), .X(set));
  sky130_fd_sc_hd__dlrtp_1 latch (.D(1'b1), .GATE(set), .RESET_B(RESTART_N), .Q(DECIDED));
  sky130_fd_sc_hd__inv_2 adder_load1 (.A(DECIDED), .Y(adder1));
  sky130_fd_sc_hd__inv_2 adder_load2 (.A(DECIDED), .Y(adder2));
  sky130_fd_sc_hd__inv_2 adder_load3 (.A(DECIDED), .Y(adder3));
  sky130_fd_sc_hd__buf_2 bit_buffer (.A(DECIDED), .X(bit_out));
endmodule

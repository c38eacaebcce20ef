`timescale 1ns / 1ps

module sar_logic (input CLKS, RST_N, STEP, VALID, OUTP, OUTN,
                  output [9:0] UP, DN, D, output DONE, LAST);

  logic armed, stale;
  logic [11:0] pointer;
  logic [9:0] code, corrected;
  logic last_decision;
  wire [9:0] up_state, dn_state;

  // start and abort
  always_ff @(negedge CLKS or negedge RST_N)
    if (!RST_N) armed <= 1'b0;
    else armed <= 1'b1;

  // a conversion frozen by CLKS rising can still set a latch just after the edge, so any conversion
  // that had not reached DONE marks the low phase that follows as stale, and that phase is held clear
  always_ff @(posedge CLKS or negedge RST_N)
    if (!RST_N) stale <= 1'b0;
    else stale <= armed & ~stale & ~pointer[11];

  wire hold = CLKS | ~armed | stale;
  wire active = ~hold;
  wire clear = ~RST_N | pointer[11] | (stale & ~CLKS);

  // one-hot sequencer
  always_ff @(posedge STEP or posedge hold)
    if (hold) pointer <= 12'd1;
    else pointer <= {pointer[11] | pointer[10], pointer[9:0], 1'b0};

  // decision latches
  for (genvar k = 1; k <= 10; k++) begin : decision
    localparam int BIT = 10 - k;
    // keep the qualifiers so that VALID meets them in the last gate before the latch
    (* keep *) wire ready_up = active & pointer[k - 1] & OUTN & ~OUTP;
    (* keep *) wire ready_dn = active & pointer[k - 1] & OUTP & ~OUTN;
    (* keep *) wire timed_out = active & pointer[k] & ~dn_state[BIT];
    sar_set_latch up_latch (.SET(VALID & ready_up | timed_out), .CLEAR(clear), .Q(up_state[BIT]));
    sar_set_latch dn_latch (.SET(VALID & ready_dn), .CLEAR(clear), .Q(dn_state[BIT]));
  end

  (* keep *) wire ready_last = active & pointer[10] & OUTP & ~OUTN;
  sar_set_latch last_latch (.SET(VALID & ready_last), .CLEAR(clear), .Q(last_decision));

  // correction
  function automatic logic [9:0] weight(int index);
    case (index)
      9: return 10'd320;
      8: return 10'd256;
      7: return 10'd192;
      default: return 10'd2 << index;
    endcase
  endfunction

  always_comb begin
    corrected = {9'd0, last_decision};
    for (int index = 0; index < 10; index++)
      if (dn_state[index]) corrected = corrected + weight(index);
  end

  // the clear that the last step starts reaches the adder through the latch resets, after this register has sampled
  always_ff @(posedge pointer[11] or negedge RST_N)
    if (!RST_N) code <= '0;
    else code <= corrected;

  // DONE is loaded with the code and then delayed, so D has settled when DONE rises. LAST stops
  // the clock generator, which must not wait for that delay
  sar_done_delay done_delay (.LOAD(pointer[11]), .CLEAR(hold), .DONE(DONE));

  assign UP = up_state;
  assign DN = dn_state;
  assign D = code;
  assign LAST = pointer[11];

endmodule

module sar_set_latch (input SET, CLEAR, output Q);
`ifdef SYNTHESIS
  // yosys folds the clear into the gate of a plain latch, which can then set as the clear releases
  sky130_fd_sc_hd__dlrtp_1 latch (.D(1'b1), .GATE(SET), .RESET_B(~CLEAR), .Q(Q));
`else
  logic state;

  always_latch
    if (CLEAR) state <= 1'b0;
    else if (SET) state <= 1'b1;

  assign Q = state;
`endif
endmodule

module sar_done_delay (input LOAD, CLEAR, output DONE);
`ifdef SYNTHESIS
  // a flop of the code register's kind, then a kept chain that lets D settle ahead of DONE at every corner
  wire loaded, delayed1, delayed2, delayed3;
  sky130_fd_sc_hd__dfrtp_1 flop (.D(1'b1), .CLK(LOAD), .RESET_B(~CLEAR), .Q(loaded));
  (* keep *) sky130_fd_sc_hd__buf_1 delay1 (.A(loaded), .X(delayed1));
  (* keep *) sky130_fd_sc_hd__buf_1 delay2 (.A(delayed1), .X(delayed2));
  (* keep *) sky130_fd_sc_hd__buf_1 delay3 (.A(delayed2), .X(delayed3));
  (* keep *) sky130_fd_sc_hd__buf_1 delay4 (.A(delayed3), .X(DONE));
`else
  logic state;

  always_ff @(posedge LOAD or posedge CLEAR)
    if (CLEAR) state <= 1'b0;
    else state <= 1'b1;

  assign DONE = state;
`endif
endmodule

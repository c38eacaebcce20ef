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

  // one-hot sequencer
  always_ff @(posedge STEP or posedge hold)
    if (hold) pointer <= 12'd1;
    else pointer <= {pointer[11] | pointer[10], pointer[9:0], 1'b0};

  // LAST comes from a register of its own beside pointer[11], which also clocks the code register
  // and DONE, so that it reaches the clock generator before its next window
  wire stop;
  sar_stop_flop stop_flop (.STEP(STEP), .HOLD(hold), .NEXT(pointer[11] | pointer[10]), .Q(stop));

  // the last step clears every latch from the same light register through one strong gate, so that
  // the DAC returns to VCM before DONE rises; the code register, clocked by pointer[11], has sampled
  // by then
  wire clear_n;
  sar_clear_gate clear_drive (.STOP(stop), .STALE(stale & ~CLKS), .RST_N(RST_N), .CLEAR_N(clear_n));

  // decision latches
  for (genvar k = 1; k <= 10; k++) begin : decision
    localparam int BIT = 10 - k;
    wire up_set_n, dn_set_n;
    // the pointer's qualifier settles a step ahead, and the comparator outputs settle ahead of VALID, so
    // VALID meets both in the one gate before each latch
    (* keep *) wire selected = active & pointer[k - 1];
    wire timed_out;
    sar_timeout_gate timeout_gate (.ACTIVE(active), .POINTER(pointer[k]), .DECIDED_DOWN(dn_state[BIT]), .TIMED_OUT(timed_out));
    sar_set_gate up_gate (.VALID(VALID), .DECISION(OUTN), .SELECTED(selected), .TIMED_OUT(timed_out), .SET_N(up_set_n));
    sar_set_gate dn_gate (.VALID(VALID), .DECISION(OUTP), .SELECTED(selected), .TIMED_OUT(1'b0), .SET_N(dn_set_n));
    sar_set_latch up_latch (.SET_N(up_set_n), .CLEAR_N(clear_n), .Q(up_state[BIT]));
    sar_set_latch dn_latch (.SET_N(dn_set_n), .CLEAR_N(clear_n), .Q(dn_state[BIT]));
  end

  wire last_set_n;
  (* keep *) wire selected_last = active & pointer[10];
  sar_set_gate last_gate (.VALID(VALID), .DECISION(OUTP), .SELECTED(selected_last), .TIMED_OUT(1'b0), .SET_N(last_set_n));
  sar_set_latch last_latch (.SET_N(last_set_n), .CLEAR_N(clear_n), .Q(last_decision));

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
  assign LAST = stop;

endmodule

// the set gate and the latch are the kit cells that the clock generator's copy of this path holds
// (cells/sar_clockgen.spice, flow/replica_copy.v)
module sar_set_gate (input VALID, DECISION, SELECTED, TIMED_OUT, output SET_N);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__a31oi_1 gate (.A1(SELECTED), .A2(DECISION), .A3(VALID), .B1(TIMED_OUT), .Y(SET_N));
`else
  assign SET_N = ~(VALID & DECISION & SELECTED | TIMED_OUT);
`endif
endmodule

// a bit whose comparison timed out goes to its r = 0 position as the pointer passes it
module sar_timeout_gate (input ACTIVE, POINTER, DECIDED_DOWN, output TIMED_OUT);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__and3b_1 gate (.A_N(DECIDED_DOWN), .B(ACTIVE), .C(POINTER), .X(TIMED_OUT));
`else
  assign TIMED_OUT = ACTIVE & POINTER & ~DECIDED_DOWN;
`endif
endmodule

// two cross-coupled nand2, the set side strong enough to drive the bit's switch drivers. A set
// outweighs a clear, as the cells do; the two never meet but for a gate's delay at the last step
module sar_set_latch (input SET_N, CLEAR_N, output Q);
`ifdef SYNTHESIS
  // static timing disables the arc from Q back through the clear side (flow/sar_logic.sdc)
  wire held;
  sky130_fd_sc_hd__nand2_4 set_side (.A(SET_N), .B(held), .Y(Q));
  sky130_fd_sc_hd__nand2_1 clear_side (.A(Q), .B(CLEAR_N), .Y(held));
`else
  logic state;

  always_latch
    if (!SET_N) state <= 1'b1;
    else if (!CLEAR_N) state <= 1'b0;

  assign Q = state;
`endif
endmodule

module sar_clear_gate (input STOP, STALE, RST_N, output CLEAR_N);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__nor3b_4 gate (.A(STOP), .B(STALE), .C_N(RST_N), .Y(CLEAR_N));
`else
  assign CLEAR_N = ~(STOP | STALE | ~RST_N);
`endif
endmodule

module sar_stop_flop (input STEP, HOLD, NEXT, output Q);
`ifdef SYNTHESIS
  // a kit flop, which synthesis cannot merge with pointer[11]
  sky130_fd_sc_hd__dfrtp_1 flop (.D(NEXT), .CLK(STEP), .RESET_B(~HOLD), .Q(Q));
`else
  logic state;

  always_ff @(posedge STEP or posedge HOLD)
    if (HOLD) state <= 1'b0;
    else state <= NEXT;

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

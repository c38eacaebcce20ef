`timescale 1ns / 1ps

module tb_sar_logic;

  localparam real CLKS_HIGH = 25.0;
  localparam real CLKS_LOW = 75.0;
  localparam real START_DELAY = 1.0;
  localparam real DECISION_DELAY = 0.8;
  localparam real OUTPUT_AHEAD = 0.1;
  localparam real VALID_WIDTH = 0.3;
  localparam real STEP_GAP = 1.0;
  localparam real STEP_WIDTH = 0.3;
  localparam real SETTLE_DELAY = 1.0;
  localparam real TIMEOUT = 2.5;
  localparam real FREEZE_AHEAD = 0.4;
  localparam real RESET_WIDTH = 5.0;
  localparam real OUTPUT_DELAY = 2.0;
  localparam int RANDOM_CONVERSIONS = 300;
  localparam int SEED = 12345;

  logic CLKS, RST_N, STEP, VALID, OUTP, OUTN;
  wire [9:0] UP, DN, D;
  wire DONE, LAST;

  sar_logic dut (.CLKS(CLKS), .RST_N(RST_N), .STEP(STEP), .VALID(VALID), .OUTP(OUTP), .OUTN(OUTN),
                 .UP(UP), .DN(DN), .D(D), .DONE(DONE), .LAST(LAST));

  // reset test instances
  logic reset_low_clks, reset_high_clks, reset_test_n;
  wire [9:0] reset_low_up, reset_low_dn, reset_low_d, reset_high_up, reset_high_dn, reset_high_d;
  wire reset_low_done, reset_high_done, reset_low_last, reset_high_last;

  sar_logic reset_low (.CLKS(reset_low_clks), .RST_N(reset_test_n), .STEP(1'b0), .VALID(1'b0),
                       .OUTP(1'bx), .OUTN(1'bx), .UP(reset_low_up), .DN(reset_low_dn),
                       .D(reset_low_d), .DONE(reset_low_done), .LAST(reset_low_last));
  sar_logic reset_high (.CLKS(reset_high_clks), .RST_N(reset_test_n), .STEP(1'b0), .VALID(1'b0),
                        .OUTP(1'bx), .OUTN(1'bx), .UP(reset_high_up), .DN(reset_high_dn),
                        .D(reset_high_d), .DONE(reset_high_done), .LAST(reset_high_last));

  string case_name = "power-up";
  int failures = 0;
  int unknown_outputs = 0;
  int done_rises = 0;
  real done_time = -1.0e9;
  real valid_time = -1.0e9;
  real landing_until = -1.0e9;
  real phase_start = 0.0;
  bit monitors_on = 0;
  bit quiet = 0;
  string quiet_reason;

  task automatic fail(string message);
    failures++;
    $display("FAIL [%s] %s at %0.3f ns", case_name, message, $realtime);
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // array and reference model
  function automatic real dac_weight(int index);
    case (index)
      9: return 160.0;
      8: return 128.0;
      7: return 96.0;
      default: return 1.0 * (1 << index);
    endcase
  endfunction

  function automatic real residue(real x, logic [9:0] up, logic [9:0] dn);
    real value;
    value = x;
    for (int index = 0; index < 10; index++) begin
      if (up[index]) value += dac_weight(index);
      if (dn[index]) value -= dac_weight(index);
    end
    return value;
  endfunction

  // a timed-out comparison counts as r = 0 and its capacitor moves up
  function automatic int reference_code(real x, int timed_out);
    real value;
    int code;
    bit decision;
    value = x;
    code = 0;
    for (int n = 1; n <= 11; n++) begin
      decision = n != timed_out && value > 0.0;
      if (n == 11) code += decision;
      else begin
        code += decision * 2 * int'(dac_weight(10 - n));
        value += decision ? -dac_weight(10 - n) : dac_weight(10 - n);
      end
    end
    return code;
  endfunction

  function automatic real ideal_residue(real x, int comparison);
    real value;
    value = x;
    for (int n = 1; n < comparison; n++)
      value += value > 0.0 ? -dac_weight(10 - n) : dac_weight(10 - n);
    return value;
  endfunction

  function automatic real input_for_residue(int comparison, real target);
    real x;
    for (int count = 0; count <= 1024; count++) begin
      x = (count % 2 ? (count + 1) / 2 : -(count / 2)) + target;
      if (magnitude(ideal_residue(x, comparison) - target) < 1.0e-6) return x;
    end
    return 1.0e9;
  endfunction

  // comparator and clock generator
  real x_input = 0.0;
  real x_sampled = 0.0;
  int timeout_at = 0;
  int comparison = 0;
  logic CLKC = 1'b0;

  always @(negedge CLKS) x_sampled = x_input;

  function automatic bit loop_enabled();
    return CLKS === 1'b0 && RST_N === 1'b1 && DONE !== 1'b1;
  endfunction

  task automatic decide();
    real value;
    if ((^{UP, DN}) === 1'bx) begin
      fail($sformatf("UP or DN unknown at comparison %0d (UP = %b, DN = %b)", comparison, UP, DN));
      value = 0.0;
    end
    else value = residue(x_sampled, UP, DN);
    OUTP = value > 0.0;
    OUTN = !(value > 0.0);
  endtask

  task automatic pulse_step();
    STEP = 1'b1;
    #(STEP_WIDTH) STEP = 1'b0;
  endtask

  // a decision already started completes even if CLKS rises or RST_N falls
  task automatic run_loop();
    comparison = 0;
    #(START_DELAY);
    while (loop_enabled()) begin
      comparison++;
      CLKC = 1'b1;
      if (comparison == timeout_at) begin
        #(TIMEOUT) CLKC = 1'b0;
        if (!loop_enabled()) break;
        pulse_step();
      end
      else begin
        #(DECISION_DELAY - OUTPUT_AHEAD) decide();
        #(OUTPUT_AHEAD) VALID = 1'b1;
        CLKC = 1'b0;
        #(VALID_WIDTH) VALID = 1'b0;
        #(STEP_GAP);
        if (!loop_enabled()) break;
        pulse_step();
      end
      #(SETTLE_DELAY);
    end
  endtask

  // the loop also restarts when RST_N is released with CLKS low, and the logic must ignore it
  initial forever begin
    @(negedge CLKS or posedge RST_N);
    if (CLKS === 1'b0 && RST_N === 1'b1) run_loop();
  end

  // monitors
  always @(UP or DN)
    if (monitors_on) begin
      if (CLKS === 1'b1 && RST_N !== 1'b0 && $realtime > landing_until)
        fail($sformatf("UP or DN changed while CLKS was high (UP = %b, DN = %b)", UP, DN));
      if ((UP & DN) !== 10'd0)
        fail($sformatf("UP and DN set together (UP = %b, DN = %b)", UP, DN));
      if (quiet && RST_N === 1'b1)
        fail($sformatf("UP or DN moved %s (UP = %b, DN = %b)", quiet_reason, UP, DN));
    end

  always @(posedge DONE)
    if (monitors_on) begin
      done_rises++;
      done_time = $realtime;
      if (CLKS !== 1'b0) fail("DONE rose while CLKS was high");
    end

  // D loads first and DONE follows within the output delay; the RTL gives both in the same step
  task automatic expect_done(real change_time, int value);
    #(OUTPUT_DELAY);
    if (done_time < change_time)
      fail($sformatf("D changed to %0d without DONE rising", value));
  endtask

  // DONE a picosecond late, so that a D change in the step that raises DONE is not taken for a later one
  wire #0.001 done_before = DONE;

  always @(D)
    if (monitors_on && RST_N !== 1'b0) begin
      if (done_before === 1'b1)
        fail($sformatf("D changed to %0d after DONE rose", D));
      else if (DONE !== 1'b1)
        fork
          expect_done($realtime, D);
        join_none
    end

  // a decision whose VALID rose before CLKS can still reach UP or DN just after the edge
  always @(posedge VALID) valid_time = $realtime;

  always @(posedge CLKS) begin
    if ($realtime - valid_time < OUTPUT_DELAY) landing_until = valid_time + OUTPUT_DELAY;
    #(OUTPUT_DELAY);
    if (monitors_on && DONE !== 1'b0) fail("DONE still high after CLKS rose");
  end

  // phases
  task automatic start_low_phase();
    CLKS = 1'b0;
    done_rises = 0;
    phase_start = $realtime;
  endtask

  task automatic high_phase(real x, int timed_out, string name);
    CLKS = 1'b1;
    quiet = 0;
    x_input = x;
    timeout_at = timed_out;
    #(CLKS_HIGH);
    case_name = name;
    start_low_phase();
  endtask

  task automatic finish_low_phase();
    if ($realtime < phase_start + CLKS_LOW) #(phase_start + CLKS_LOW - $realtime);
  endtask

  task automatic check_code(real x, int timed_out, bit bounded);
    int expected;
    expected = reference_code(x, timed_out);
    if (done_rises != 1) fail($sformatf("DONE rose %0d times", done_rises));
    if (D !== expected) fail($sformatf("D = %0d, expected %0d", D, expected));
    else if (bounded && magnitude(D - (x + 511.5)) > 1.0)
      fail($sformatf("D = %0d is more than 1 from x + 511.5", D));
  endtask

  task automatic convert(real x, int timed_out, bit bounded, string name);
    high_phase(x, timed_out, name);
    finish_low_phase();
    check_code(x, timed_out, bounded);
  endtask

  // point 0 waits for CLKC, 1 for VALID rising and 2 for VALID falling
  task automatic wait_comparison(int n, int point);
    fork
      if (n > 11) @(posedge DONE);
      else if (point == 0) do @(posedge CLKC); while (comparison != n);
      else if (point == 1) do @(posedge VALID); while (comparison != n);
      else do @(negedge VALID); while (comparison != n);
      #(CLKS_LOW);
    join_any
    disable fork;
    if (n > 11 ? DONE !== 1'b1 : comparison != n) fail($sformatf("comparison %0d never reached", n));
  endtask

  task automatic freeze(int n, int point);
    string name;
    if (point == 0) name = $sformatf("freeze before VALID of comparison %0d", n);
    else if (point == 1) name = $sformatf("freeze while VALID of comparison %0d is high", n);
    else name = $sformatf("freeze after VALID of comparison %0d", n);
    high_phase(300.3, 0, name);
    wait_comparison(n, point);
    if (point == 0) #(FREEZE_AHEAD);
    else if (point == 1) #(VALID_WIDTH / 3);
    else #(STEP_GAP / 2);
    CLKS = 1'b1;
    x_input = -150.6;
    #(CLKS_HIGH);
    if (done_rises != 0) fail("DONE rose in a frozen conversion");
    case_name = {name, ", next phase"};
    start_low_phase();
    // with nothing latched yet, the next phase may either convert or be held clear
    if (n == 1 && point == 0) begin
      finish_low_phase();
      if (done_rises != 0) check_code(-150.6, 0, 1);
      else if (UP !== 10'd0 || DN !== 10'd0) fail($sformatf("UP = %b, DN = %b not cleared", UP, DN));
    end
    else begin
      #(OUTPUT_DELAY);
      if (UP !== 10'd0 || DN !== 10'd0) fail($sformatf("UP = %b, DN = %b not cleared", UP, DN));
      quiet = 1;
      quiet_reason = "in the phase after a frozen conversion";
      finish_low_phase();
      if (done_rises != 0) fail("DONE rose in the phase after a frozen conversion");
    end
    convert(-150.6, 0, 1, {name, ", recovery"});
  endtask

  task automatic reset_during(int n);
    string name;
    if (n > 11) name = "reset after DONE";
    else name = $sformatf("reset at comparison %0d", n);
    high_phase(-300.3, 0, name);
    wait_comparison(n, 0);
    #(FREEZE_AHEAD) RST_N = 1'b0;
    #(OUTPUT_DELAY);
    if (UP !== 10'd0 || DN !== 10'd0 || DONE !== 1'b0 || D !== 10'd0)
      fail($sformatf("outputs not cleared by RST_N (UP = %b, DN = %b, D = %b, DONE = %b)", UP, DN, D, DONE));
    #(RESET_WIDTH - OUTPUT_DELAY) RST_N = 1'b1;
    done_rises = 0;
    quiet = 1;
    quiet_reason = "after RST_N was released with CLKS low";
    finish_low_phase();
    if (done_rises != 0) fail("DONE rose after RST_N was released with CLKS low");
    convert(200.7, 0, 1, {name, ", recovery"});
  endtask

  function automatic int unknown_bits(logic [31:0] outputs);
    int count;
    count = 0;
    for (int index = 0; index < 32; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
    return count;
  endfunction

  // reset test
  initial begin
    #1;
    reset_low_clks = 1'b0;
    reset_high_clks = 1'b1;
    #1 reset_test_n = 1'b0;
    #8;
    unknown_outputs = unknown_bits({reset_low_up, reset_low_dn, reset_low_d, reset_low_done, reset_low_last})
                    + unknown_bits({reset_high_up, reset_high_dn, reset_high_d, reset_high_done, reset_high_last});
  end

  // watchdog
  initial begin
    #(1000 * (CLKS_HIGH + CLKS_LOW));
    fail("simulation did not finish");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // sequence
  initial begin
    int seed;
    real x;
    real target;

    STEP = 1'b0;
    VALID = 1'b0;
    #1 CLKS = 1'b1;
    #1 RST_N = 1'b0;
    #8 RST_N = 1'b1;
    #10 monitors_on = 1;

    case_name = "reference model";
    if (reference_code(0.0, 0) != 511) fail("x = 0 should give 511");
    if (reference_code(0.4, 0) != 512) fail("x = 0.4 should give 512");
    if (reference_code(300.3, 0) != 812) fail("x = 300.3 should give 812");
    if (reference_code(-100.2, 0) != 411) fail("x = -100.2 should give 411");
    if (reference_code(-511.6, 0) != 0) fail("x = -511.6 should give 0");
    if (reference_code(511.6, 0) != 1023) fail("x = 511.6 should give 1023");

    convert(0.0, 0, 1, "first after reset");
    convert(-512.0, 0, 1, "x = -512");
    convert(-511.6, 0, 1, "x = -511.6");
    convert(-0.4, 0, 1, "x = -0.4");
    convert(0.4, 0, 1, "x = 0.4");
    convert(511.6, 0, 1, "x = 511.6");
    convert(512.0, 0, 1, "x = 512");

    seed = SEED;
    for (int count = 0; count < RANDOM_CONVERSIONS; count++) begin
      x = (int'($unsigned($random(seed)) % 1024001) - 512000) / 1000.0;
      convert(x, 0, 1, $sformatf("random %0d, x = %0.3f", count, x));
    end

    // forced timeouts
    // A real timeout only happens with the residue below the comparator's resolution, so the bound
    // on the code is skipped where the timed-out residue at zero input is far from zero.
    for (int n = 1; n <= 11; n++)
      for (int sign = -1; sign <= 1; sign++) begin
        target = 0.4 * sign;
        convert(target, n, magnitude(ideal_residue(target, n)) < 0.5,
                $sformatf("timeout at comparison %0d, x = %0.1f", n, target));
        x = input_for_residue(n, target);
        convert(x, n, 1, $sformatf("timeout at comparison %0d, residue %0.1f, x = %0.1f", n, target, x));
      end

    for (int n = 1; n <= 11; n++) begin
      freeze(n, 0);
      freeze(n, 1);
      freeze(n, 2);
    end

    for (int n = 1; n <= 12; n++) reset_during(n);

    case_name = "end";
    CLKS = 1'b1;
    #(CLKS_HIGH);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

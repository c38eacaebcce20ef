`timescale 1ns / 1ps

module tb_sar_logic;

  localparam real LSB = 2.4 / 1024.0;
  localparam real VCM = 0.6;
  localparam real CLKS_HIGH = 25.0;
  localparam real CLKS_LOW = 75.0;
  localparam real FREEZE_AHEAD = 0.2;
  localparam real RESET_WIDTH = 5.0;
  localparam real OUTPUT_DELAY = 2.0;
  // the comparator of tests/cases/logic_bench_params.json regenerates slowly (0.22 ns), so a comparison
  // times out below about 0.03 LSB of residue and the fastest decision (512 LSB) still takes 0.43 ns
  localparam real NEAR_ZERO = 0.03;
  localparam int RANDOM_CONVERSIONS = 300;
  localparam int SEED = 12345;

  real near_zero_targets [5] = '{-0.1, -0.01, 0.0, 0.01, 0.1};

  logic CLKS, RST_N;
  logic [63:0] vinp, vinn, slope;
  wire STEP, VALID, OUTP, OUTN;
  wire [10:0] RAW, TIMED_OUT;
  wire [9:0] UP, DN, D;
  wire DONE, LAST;

  sar_analog_model analog (.CLKS(CLKS), .RST_N(RST_N), .VINP(vinp), .VINN(vinn), .SLOPEP(slope),
                           .SLOPEN(slope), .UP(UP), .DN(DN), .DONE(DONE), .LAST(LAST), .STEP(STEP),
                           .VALID(VALID), .OUTP(OUTP), .OUTN(OUTN), .RAW(RAW), .TIMED_OUT(TIMED_OUT));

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
  real clock_time = -1.0e9;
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

  // differential input in LSB about VCM
  task automatic set_input(real x);
    vinp = $realtobits(VCM + x * LSB / 2.0);
    vinn = $realtobits(VCM - x * LSB / 2.0);
  endtask

  // correction
  function automatic int code_weight(int comparison);
    case (comparison)
      1: return 320;
      2: return 256;
      3: return 192;
      default: return 1 << (11 - comparison);
    endcase
  endfunction

  // a comparison that timed out counts as r = 0
  function automatic int expected_code(logic [10:0] raw, logic [10:0] timed_out);
    int code;
    code = 0;
    for (int n = 1; n <= 11; n++)
      if (raw[11 - n] === 1'b1 && timed_out[11 - n] !== 1'b1) code += code_weight(n);
    return code;
  endfunction

  // ideal array, in LSB
  function automatic real dac_weight(int index);
    case (index)
      9: return 160.0;
      8: return 128.0;
      7: return 96.0;
      default: return 1.0 * (1 << index);
    endcase
  endfunction

  function automatic real ideal_residue(real x, int comparison);
    real value;
    value = x;
    for (int n = 1; n < comparison; n++)
      value += value > 0.0 ? -dac_weight(10 - n) : dac_weight(10 - n);
    return value;
  endfunction

  // the residue must not pass near the target earlier, so that the comparison aimed at is the first
  function automatic real input_for_residue(int comparison, real target);
    real x;
    bit earlier;
    for (int count = 0; count <= 1024; count++) begin
      x = (count % 2 ? (count + 1) / 2 : -(count / 2)) + target;
      earlier = 0;
      for (int n = 1; n < comparison; n++)
        if (magnitude(ideal_residue(x, n) - target) < 0.5) earlier = 1;
      if (!earlier && magnitude(ideal_residue(x, comparison) - target) < 1.0e-6) return x;
    end
    return 1.0e9;
  endfunction

  // a timed-out bit moves up, and the residue can come back to zero further on
  function automatic logic [10:0] ideal_timeouts(real x);
    real value;
    logic [10:0] timeouts;
    value = x;
    timeouts = '0;
    for (int n = 1; n <= 11; n++) begin
      timeouts[11 - n] = magnitude(value) < NEAR_ZERO;
      if (n < 11)
        value += value > 0.0 && !timeouts[11 - n] ? -dac_weight(10 - n) : dac_weight(10 - n);
    end
    return timeouts;
  endfunction

  // monitors
  always @(posedge analog.CLKC) begin
    clock_time = $realtime;
    if (monitors_on && (^{UP, DN}) === 1'bx)
      fail($sformatf("UP or DN unknown at comparison %0d (UP = %b, DN = %b)", analog.comparison, UP, DN));
  end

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

  task automatic high_phase(real x, string name);
    CLKS = 1'b1;
    quiet = 0;
    set_input(x);
    #(CLKS_HIGH);
    case_name = name;
    start_low_phase();
  endtask

  task automatic finish_low_phase();
    if ($realtime < phase_start + CLKS_LOW) #(phase_start + CLKS_LOW - $realtime);
  endtask

  task automatic check_code(real x);
    int expected;
    if (done_rises != 1) fail($sformatf("DONE rose %0d times", done_rises));
    if ((^{RAW, TIMED_OUT}) === 1'bx) fail($sformatf("RAW = %b, TIMED_OUT = %b unknown", RAW, TIMED_OUT));
    expected = expected_code(RAW, TIMED_OUT);
    if (D !== expected)
      fail($sformatf("D = %0d, expected %0d (RAW = %b, TIMED_OUT = %b)", D, expected, RAW, TIMED_OUT));
    else if (magnitude(D - (x + 511.5)) > 1.0)
      fail($sformatf("D = %0d is more than 1 from x + 511.5", D));
  endtask

  task automatic convert(real x, string name);
    high_phase(x, name);
    finish_low_phase();
    check_code(x);
  endtask

  task automatic convert_near_zero(int n, real target);
    real x;
    logic [10:0] expected;
    x = input_for_residue(n, target);
    expected = ideal_timeouts(x);
    convert(x, $sformatf("residue %0.2f at comparison %0d, x = %0.2f", target, n, x));
    if (expected[11 - n] !== (magnitude(target) < NEAR_ZERO))
      fail("the bench's ideal residue misses the comparison aimed at");
    if (TIMED_OUT !== expected) fail($sformatf("TIMED_OUT = %b, expected %b", TIMED_OUT, expected));
  endtask

  // point 0 waits for CLKC, 1 for VALID rising and 2 for VALID falling
  task automatic wait_comparison(int n, int point);
    fork
      if (n > 11) @(posedge DONE);
      else if (point == 0) do @(posedge analog.CLKC); while (analog.comparison != n);
      else if (point == 1) do @(posedge VALID); while (analog.comparison != n);
      else do @(negedge VALID); while (analog.comparison != n);
      #(CLKS_LOW);
    join_any
    disable fork;
    if (n > 11 ? DONE !== 1'b1 : analog.comparison != n) fail($sformatf("comparison %0d never reached", n));
  endtask

  task automatic freeze(int n, int point);
    string name;
    if (point == 0) name = $sformatf("freeze before VALID of comparison %0d", n);
    else if (point == 1) name = $sformatf("freeze while VALID of comparison %0d is high", n);
    else name = $sformatf("freeze after VALID of comparison %0d", n);
    high_phase(300.3, name);
    wait_comparison(n, point);
    if (point == 0) begin
      #(FREEZE_AHEAD);
      if (valid_time > clock_time) fail("VALID rose ahead of the freeze");
    end
    else if (point == 1) #(analog.valid_width / 3.0);
    else #((analog.valid_to_step - analog.valid_width) / 2.0);
    CLKS = 1'b1;
    set_input(-150.6);
    #(CLKS_HIGH);
    if (done_rises != 0) fail("DONE rose in a frozen conversion");
    case_name = {name, ", next phase"};
    start_low_phase();
    // with nothing latched yet, the next phase may either convert or be held clear
    if (n == 1 && point == 0) begin
      finish_low_phase();
      if (done_rises != 0) check_code(-150.6);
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
    convert(-150.6, {name, ", recovery"});
  endtask

  task automatic reset_during(int n);
    string name;
    if (n > 11) name = "reset after DONE";
    else name = $sformatf("reset at comparison %0d", n);
    high_phase(-300.3, name);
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
    convert(200.7, {name, ", recovery"});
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

    slope = $realtobits(0.0);
    set_input(0.0);
    #1 CLKS = 1'b1;
    #1 RST_N = 1'b0;
    #8 RST_N = 1'b1;
    #10 monitors_on = 1;

    case_name = "correction";
    if (expected_code('0, '0) != 0) fail("no decisions should give 0");
    if (expected_code('1, '0) != 1023) fail("every decision should give 1023");
    if (expected_code(11'b10000000000, '0) != 320) fail("r1 alone should give 320");
    if (expected_code(11'b00010000000, '0) != 128) fail("r4 alone should give 128");
    if (expected_code('1, 11'b01000000001) != 766) fail("timeouts at comparisons 2 and 11 should give 766");

    convert(0.0, "first after reset");
    convert(-512.0, "x = -512");
    convert(-511.6, "x = -511.6");
    convert(-0.4, "x = -0.4");
    convert(0.4, "x = 0.4");
    convert(511.6, "x = 511.6");
    convert(512.0, "x = 512");

    seed = SEED;
    for (int count = 0; count < RANDOM_CONVERSIONS; count++) begin
      x = (int'($unsigned($random(seed)) % 1024001) - 512000) / 1000.0;
      convert(x, $sformatf("random %0d, x = %0.3f", count, x));
    end

    // timeouts where the residue is near zero, and none a tenth of an LSB away
    for (int n = 1; n <= 11; n++)
      foreach (near_zero_targets[index]) convert_near_zero(n, near_zero_targets[index]);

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

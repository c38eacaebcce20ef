`timescale 1ns / 1ps

// Real-number model of the converter's analog blocks around the unchanged rtl/sar_logic.sv.
// Voltages in V, times in ns, capacitances in fF. Inputs are reals passed as $realtobits.

module sar_adc_model (input CLKS, RST_N,
                      input [63:0] VINP, VINN, SLOPEP, SLOPEN,
                      output [9:0] D, output DONE,
                      output [10:0] RAW, output [10:0] TIMED_OUT);

  wire STEP, VALID, OUTP, OUTN, LAST;
  wire [9:0] UP, DN;

  sar_analog_model analog (.CLKS(CLKS), .RST_N(RST_N), .VINP(VINP), .VINN(VINN), .SLOPEP(SLOPEP),
                           .SLOPEN(SLOPEN), .UP(UP), .DN(DN), .DONE(DONE), .LAST(LAST), .STEP(STEP),
                           .VALID(VALID), .OUTP(OUTP), .OUTN(OUTN), .RAW(RAW), .TIMED_OUT(TIMED_OUT));

  sar_logic logic_core (.CLKS(CLKS), .RST_N(RST_N), .STEP(STEP), .VALID(VALID), .OUTP(OUTP), .OUTN(OUTN),
                        .UP(UP), .DN(DN), .D(D), .DONE(DONE), .LAST(LAST));

endmodule

module sar_analog_model (input CLKS, RST_N,
                         input [63:0] VINP, VINN, SLOPEP, SLOPEN,
                         input [9:0] UP, DN, input DONE, LAST,
                         output logic STEP, VALID, OUTP, OUTN,
                         output logic [10:0] RAW, TIMED_OUT);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real LSB = 2.4 / 1024.0;
  localparam real STEP_WIDTH = 0.3;
  localparam real OUTPUT_AHEAD = 0.05;

  // parameters from the block simulations and the transistor run, in the order the file gives them
  real vref, vcm, temp_c;
  real cap_p [0:9];
  real cap_n [0:9];
  real termination_p, termination_n, load_p, load_n;
  real offset, noise_rms, decision_1lsb, regeneration_tau, timeout;
  real kick;
  real tau [0:2];
  real pedestal [0:2];
  real start_delay, valid_width, valid_to_step, step_to_clock;
  real residue_fraction [1:11];
  real residue_after_timeout;

  real total_p, total_n;
  real held_p, held_n;
  bit noise_on;
  integer seed;
  logic CLKC;
  int comparison;

  // parameter file
  task automatic read_value(integer file, string expected, output real value);
    string name;
    if ($fscanf(file, "%s %f\n", name, value) != 2 || name != expected)
      $fatal(1, "parameter file: expected %s, read '%s'", expected, name);
  endtask

  initial begin
    string path;
    integer file;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N");
    noise_on = !$test$plusargs("noiseless");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    read_value(file, "vref", vref);
    read_value(file, "vcm", vcm);
    read_value(file, "temp_c", temp_c);
    for (int k = 9; k >= 0; k--) read_value(file, $sformatf("cap_p%0d", k), cap_p[k]);
    read_value(file, "termination_p", termination_p);
    read_value(file, "load_p", load_p);
    for (int k = 9; k >= 0; k--) read_value(file, $sformatf("cap_n%0d", k), cap_n[k]);
    read_value(file, "termination_n", termination_n);
    read_value(file, "load_n", load_n);
    read_value(file, "offset", offset);
    read_value(file, "noise_rms", noise_rms);
    read_value(file, "decision_1lsb", decision_1lsb);
    read_value(file, "regeneration_tau", regeneration_tau);
    read_value(file, "kick", kick);
    read_value(file, "timeout", timeout);
    for (int k = 0; k < 3; k++) read_value(file, $sformatf("tau%0d", k), tau[k]);
    for (int k = 0; k < 3; k++) read_value(file, $sformatf("pedestal%0d", k), pedestal[k]);
    read_value(file, "start_delay", start_delay);
    read_value(file, "valid_width", valid_width);
    read_value(file, "valid_to_step", valid_to_step);
    read_value(file, "step_to_clock", step_to_clock);
    for (int n = 1; n <= 11; n++) read_value(file, $sformatf("residue%0d", n), residue_fraction[n]);
    read_value(file, "residue_after_timeout", residue_after_timeout);
    $fclose(file);

    total_p = termination_p + load_p;
    total_n = termination_n + load_n;
    for (int k = 0; k < 10; k++) begin
      total_p += cap_p[k];
      total_n += cap_n[k];
    end
  end

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // sampler: tracking lag, pedestal and kT/C
  function automatic real held(real vin, real slope, real total_ff);
    real x, lag, step;
    x = vin - vcm;
    lag = tau[0] + tau[1] * x + tau[2] * x * x;
    step = (pedestal[0] + pedestal[1] * x + pedestal[2] * x * x) * 1.0e-3;
    return vin - lag * slope + step
           + (noise_on ? normal() * $sqrt(BOLTZMANN * (temp_c + 273.15) / (total_ff * 1.0e-15)) : 0.0);
  endfunction

  always @(negedge CLKS)
    if (RST_N === 1'b1) begin
      held_p = held($bitstoreal(VINP), $bitstoreal(SLOPEP), total_p);
      held_n = held($bitstoreal(VINN), $bitstoreal(SLOPEN), total_n);
    end

  // charge redistribution, the N side's switches swapped
  function automatic real bottom(logic to_vref, logic to_vss);
    return to_vref ? vref : to_vss ? 0.0 : vcm;
  endfunction

  function automatic real differential();
    real top_p, top_n;
    top_p = held_p;
    top_n = held_n;
    for (int k = 0; k < 10; k++) begin
      top_p += cap_p[k] * (bottom(UP[k], DN[k]) - vcm) / total_p;
      top_n += cap_n[k] * (bottom(DN[k], UP[k]) - vcm) / total_n;
    end
    return top_p - top_n;
  endfunction

  // comparator: offset, noise and regeneration time
  function automatic real decision_time(real input_v);
    real magnitude, delay;
    magnitude = input_v < 0.0 ? -input_v : input_v;
    if (magnitude < 1.0e-9) magnitude = 1.0e-9;
    delay = decision_1lsb + regeneration_tau * $ln(LSB / magnitude);
    // the two-point fit runs below zero far above 16 LSB, where the latch is fastest anyway
    return delay < 2 * OUTPUT_AHEAD ? 2 * OUTPUT_AHEAD : delay;
  endfunction

  function automatic bit loop_enabled();
    return CLKS === 1'b0 && RST_N === 1'b1 && LAST !== 1'b1 && DONE !== 1'b1;
  endfunction

  // clock generator
  task automatic run_loop();
    real settled, previous, compared, delay, kicked;
    bit after_timeout;
    comparison = 0;
    after_timeout = 0;
    kicked = 0.0;
    previous = held_p - held_n;
    RAW = '0;
    TIMED_OUT = '0;
    #(start_delay);
    while (loop_enabled() && comparison < 11) begin
      comparison++;
      CLKC = 1'b1;

      // the top plates still carry part of the last step when the comparison starts
      settled = differential();
      compared = settled - (after_timeout ? residue_after_timeout : residue_fraction[comparison])
                           * (settled - previous);
      previous = settled;
      // what the comparator's reset left on the top plates, toward its last decision
      compared += kicked;
      // the offset is the input at which the comparator turns, so it is taken off the input
      compared += -offset * 1.0e-3 + (noise_on ? normal() * noise_rms * 1.0e-3 : 0.0);
      delay = decision_time(compared);

      if (delay >= timeout) begin
        #(timeout) CLKC = 1'b0;
        TIMED_OUT[11 - comparison] = 1'b1;
        after_timeout = 1;
        kicked = 0.0;
        if (!loop_enabled()) break;
        STEP = 1'b1;
        #(STEP_WIDTH) STEP = 1'b0;
        #(step_to_clock - STEP_WIDTH);
      end
      else begin
        // the latch outputs settle ahead of VALID
        #(delay - OUTPUT_AHEAD);
        OUTP = compared > 0.0;
        OUTN = !(compared > 0.0);
        RAW[11 - comparison] = compared > 0.0;
        after_timeout = 0;
        kicked = (compared > 0.0 ? kick : -kick) * LSB;
        #(OUTPUT_AHEAD) VALID = 1'b1;
        CLKC = 1'b0;
        #(valid_width) VALID = 1'b0;
        #(valid_to_step - valid_width);
        if (!loop_enabled()) break;
        STEP = 1'b1;
        #(STEP_WIDTH) STEP = 1'b0;
        #(step_to_clock - STEP_WIDTH);
      end
    end
  endtask

  initial begin
    STEP = 1'b0;
    VALID = 1'b0;
    OUTP = 1'b0;
    OUTN = 1'b0;
    CLKC = 1'b0;
    RAW = '0;
    TIMED_OUT = '0;
    held_p = 0.0;
    held_n = 0.0;
    forever begin
      @(negedge CLKS or posedge RST_N);
      #0 if (CLKS === 1'b0 && RST_N === 1'b1) run_loop();
    end
  end

endmodule

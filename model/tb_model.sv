`timescale 1ns / 1ps

// Converts the inputs of +inputs=FILE (vinp vinn slopep slopen a line, in V and V/ns) at 10 MS/s
// after one warm-up conversion, and writes a line per conversion to +codes=FILE: the code (-1
// where DONE did not rise), the raw decisions r1..r11 and the comparisons that timed out.

module tb_model;

  localparam real HIGH = 25.0;
  localparam real LOW = 75.0;

  logic CLKS, RST_N;
  logic [63:0] vinp, vinn, slopep, slopen;
  wire [9:0] D;
  wire DONE;
  wire [10:0] RAW, TIMED_OUT;

  sar_adc_model converter (.CLKS(CLKS), .RST_N(RST_N), .VINP(vinp), .VINN(vinn), .SLOPEP(slopep),
                           .SLOPEN(slopen), .D(D), .DONE(DONE), .RAW(RAW), .TIMED_OUT(TIMED_OUT));

  task automatic apply(real p, real n, real dp, real dn);
    vinp = $realtobits(p);
    vinn = $realtobits(n);
    slopep = $realtobits(dp);
    slopen = $realtobits(dn);
  endtask

  initial begin
    string input_path, code_path;
    integer inputs, codes, count;
    real p, n, dp, dn;
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "no +inputs=FILE");
    if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "no +codes=FILE");
    inputs = $fopen(input_path, "r");
    if (inputs == 0) $fatal(1, "cannot open %s", input_path);
    codes = $fopen(code_path, "w");
    if (codes == 0) $fatal(1, "cannot write %s", code_path);

    apply(0.6, 0.6, 0.0, 0.0);
    CLKS = 1'b1;
    RST_N = 1'b0;
    #(HIGH) RST_N = 1'b1;
    #(HIGH) CLKS = 1'b0;
    #(LOW);

    count = 0;
    while ($fscanf(inputs, "%f %f %f %f\n", p, n, dp, dn) == 4) begin
      CLKS = 1'b1;
      apply(p, n, dp, dn);
      #(HIGH) CLKS = 1'b0;
      #(LOW);
      $fdisplay(codes, "%0d %b %b", DONE === 1'b1 ? $signed({1'b0, D}) : -1, RAW, TIMED_OUT);
      count++;
    end
    if (!$feof(inputs)) $fatal(1, "unreadable line %0d in %s", count + 1, input_path);
    $fclose(codes);
    $display("conversions = %0d", count);
    $finish;
  end

endmodule

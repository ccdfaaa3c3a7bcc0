`timescale 1ns/1ps

// Reset, X propagation and code 2'b11 in the correction logic
module correction_reset_tb;

  localparam int STAGES = 8;
  localparam int LATENCY = STAGES + 1;
  localparam int SAMPLES = 400;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic [15:0] stage_codes = 'x;
  logic [1:0] flash_code = 'x;
  logic [9:0] dout;
  logic dout_valid;

  always #25 clk = ~clk;

  gadres_correction dut (
    .clk(clk), .rst_n(rst_n), .stage_codes(stage_codes), .flash_code(flash_code),
    .dout(dout), .dout_valid(dout_valid)
  );

  // Sample codes
  logic [1:0] codes [0:SAMPLES-1][1:STAGES];
  logic [1:0] flashes [0:SAMPLES-1];
  integer seed = 5;

  // A few fixed words first, then random codes with about one 2'b11 in eight.
  task automatic make_samples();
    for (int s = 0; s < SAMPLES; s++) begin
      for (int k = 1; k <= STAGES; k++) begin
        case (s)
          0: codes[s][k] = 2'b00;
          1: codes[s][k] = 2'b10;
          2: codes[s][k] = 2'b11;
          3: codes[s][k] = k[0] ? 2'b10 : 2'b00;
          default: codes[s][k] = ($random(seed) & 7) == 0 ? 2'b11 : 2'(($random(seed) & 32'h7fff) % 3);
        endcase
      end
      case (s)
        0: flashes[s] = 2'b00;
        1, 2: flashes[s] = 2'b11;
        default: flashes[s] = 2'($random(seed));
      endcase
    end
  endtask

  function automatic int rebuild(input int s);
    int total;
    total = flashes[s];
    for (int k = 1; k <= STAGES; k++)
      total += (codes[s][k] == 2'b11 ? 2 : int'(codes[s][k])) * (2 ** (STAGES + 1 - k));
    return total;
  endfunction

  // Checks
  int failures = 0;
  int reported = 0;
  logic [10:0] ever_unknown = '0;

  task automatic fail(input string message);
    failures++;
    if (reported < 20) $display("FAIL at %0t: %s", $time, message);
    reported++;
  endtask

  task automatic look_for_unknowns();
    for (int b = 0; b < 10; b++)
      if (dout[b] !== 1'b0 && dout[b] !== 1'b1) ever_unknown[b] = 1'b1;
    if (dout_valid !== 1'b0 && dout_valid !== 1'b1) ever_unknown[10] = 1'b1;
  endtask

  task automatic expect_cleared(input string when);
    look_for_unknowns();
    if (dout !== 10'd0 || dout_valid !== 1'b0)
      fail($sformatf("%s: dout %b, dout_valid %b", when, dout, dout_valid));
  endtask

  task automatic random_inputs(input bit with_unknowns);
    stage_codes = 16'($random(seed));
    flash_code = 2'($random(seed));
    if (with_unknowns) begin
      stage_codes = stage_codes ^ (16'($random(seed)) & 16'bx);
      flash_code = flash_code ^ (2'($random(seed)) & 2'bx);
    end
  endtask

  // Drive the samples skewed as the pipeline delivers them, stage k one edge
  // behind stage k-1. Slots that belong to samples taken before the release
  // get X when early_unknown is set.
  task automatic run_samples(input bit early_unknown);
    int sample, expected;

    for (int e = 0; e < SAMPLES + LATENCY; e++) begin
      for (int k = 1; k <= STAGES; k++) begin
        sample = e - (k - 1);
        if (sample >= 0 && sample < SAMPLES) stage_codes[2*k-1 -: 2] = codes[sample][k];
        else if (sample < 0 && early_unknown) stage_codes[2*k-1 -: 2] = 2'bxx;
        else stage_codes[2*k-1 -: 2] = 2'($random(seed));
      end
      sample = e - STAGES;
      if (sample >= 0 && sample < SAMPLES) flash_code = flashes[sample];
      else if (sample < 0 && early_unknown) flash_code = 2'bxx;
      else flash_code = 2'($random(seed));

      @(negedge clk);
      look_for_unknowns();
      if (dout_valid !== (e >= LATENCY))
        fail($sformatf("edge %0d after release: dout_valid %b", e, dout_valid));
      else if (!dout_valid && dout !== 10'd0)
        fail($sformatf("edge %0d after release: dout %b while not valid", e, dout));
      else if (dout_valid && !$isunknown(dout)) begin
        expected = rebuild(e - LATENCY);
        if (dout != expected)
          fail($sformatf("sample %0d: dout %0d, rebuilt %0d", e - LATENCY, dout, expected));
      end
    end
  endtask

  initial begin
    make_samples();

    // Power-up with reset unknown and the codes toggling
    repeat (3) begin
      @(negedge clk);
      random_inputs(1);
    end

    // Reset asserted between edges must clear the outputs at once.
    @(posedge clk);
    $display("correction_reset_tb: before reset dout %b, dout_valid %b", dout, dout_valid);
    #10 rst_n = 1'b0;
    #1 expect_cleared("just after reset");

    repeat (5) begin
      @(negedge clk);
      expect_cleared("in reset");
      random_inputs(1);
    end
    @(negedge clk);
    expect_cleared("in reset");

    // First release, with X in the slots of earlier samples
    rst_n = 1'b1;
    run_samples(1);

    // Reset again while running
    @(posedge clk);
    #15 rst_n = 1'b0;
    random_inputs(1);
    #1 expect_cleared("just after second reset");
    repeat (2) begin
      @(negedge clk);
      expect_cleared("in second reset");
      random_inputs(1);
    end
    @(negedge clk);
    rst_n = 1'b1;
    run_samples(0);

    $display("correction_reset_tb: output bits ever unknown after reset %b (dout_valid, dout[9:0])", ever_unknown);
    $display("RESULT correction_reset_tb failures %0d", failures);
    $display("RESULT correction_reset_tb unknown_outputs %0d", $countones(ever_unknown));
    $finish;
  end

  // Watchdog by cycle count
  initial begin
    repeat (2 * (SAMPLES + LATENCY) + 40) @(posedge clk);
    $display("FAIL: watchdog");
    $fatal(1);
  end

endmodule

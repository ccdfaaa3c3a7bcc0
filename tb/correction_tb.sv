`timescale 1ns/1ps

// Correction logic against its own reconstruction of the pipeline model's codes
module correction_tb;

  localparam real VREF = 0.4;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam real PI = 3.14159265358979;
  localparam int STAGES = 8;
  localparam int MAX_EDGES = 16384;
  localparam int SAMPLES_MAX = MAX_EDGES - 64;

  // The model registers its codes on the edge that samples vin, and the logic
  // registers them one edge later, so dout trails the sampling edge by 10.
  localparam int LATENCY = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
  logic [15:0] stage_codes;
  logic [1:0] flash_code;
  logic [9:0] dout;
  logic dout_valid;

  always #25 clk = ~clk;

  gadres_pipeline #(.NOISE_ON(1), .SEED(7)) pipeline (
    .clk(clk), .vin(vin), .stage_codes(stage_codes), .flash_code(flash_code)
  );

  gadres_correction dut (
    .clk(clk), .rst_n(rst_n), .stage_codes(stage_codes), .flash_code(flash_code),
    .dout(dout), .dout_valid(dout_valid)
  );

  // Stimulus
  real stimulus [0:SAMPLES_MAX-1];
  int stimulus_count = 0;

  task automatic add(input real value);
    if (stimulus_count < SAMPLES_MAX) stimulus[stimulus_count] = value;
    stimulus_count++;
  endtask

  integer random_seed = 11;

  task automatic build_stimulus();
    int i;
    real value;

    // slow ramp past full scale both ways
    for (i = 0; i <= 4400; i++) add(-1.1 * VREF + 2.2 * VREF * i / 4400.0);

    // edges of full scale
    for (i = -8; i <= 8; i++) begin
      add(VREF + i * LSB / 4.0);
      add(-VREF + i * LSB / 4.0);
    end
    add(1.5 * VREF);
    add(-1.5 * VREF);

    // coherent sine, 127 cycles in 4096 samples
    for (i = 0; i < 4096; i++) add(0.98 * VREF * $sin(2.0 * PI * 127.0 * i / 4096.0));

    // uniform random inside full scale
    for (i = 0; i < 2000; i++) begin
      value = ($random(random_seed) & 32'hffff) / 65535.0;
      add(-VREF + 2.0 * VREF * value);
    end
  endtask

  // Code history
  logic [15:0] stage_history [0:MAX_EDGES-1];
  logic [1:0] flash_history [0:MAX_EDGES-1];
  real vin_history [0:MAX_EDGES-1];
  int edge_count = 0;
  int first_edge = -1;

  always @(posedge clk) begin
    edge_count++;
    vin_history[edge_count] = vin;
    if (rst_n && first_edge < 0) first_edge = edge_count;
  end

  function automatic int code_value(input logic [1:0] code);
    return code == 2'b11 ? 2 : int'(code);
  endfunction

  function automatic int rebuild(input int sample);
    int total;
    total = flash_history[sample + STAGES];
    for (int k = 1; k <= STAGES; k++)
      total += code_value(stage_history[sample + k - 1][2*k-2 +: 2]) * (2 ** (STAGES + 1 - k));
    return total;
  endfunction

  function automatic int ideal_code(input real value);
    real scaled;
    scaled = 512.0 * (value / VREF + 1.0);
    if (scaled < 0.0) return 0;
    if (scaled >= 1023.0) return 1023;
    return $rtoi(scaled);
  endfunction

  // Checks
  int failures = 0;
  int compared = 0;
  int reported = 0;
  int illegal_codes = 0;
  int ideal_mismatches = 0;
  int ideal_worst = 0;
  int hits [1:STAGES][0:2];
  int flash_hits [0:3];
  int bottom_hits = 0;
  int top_hits = 0;

  task automatic fail(input string message);
    failures++;
    if (reported < 20) $display("FAIL at edge %0d: %s", edge_count, message);
    reported++;
  endtask

  always @(negedge clk) begin
    int sample, expected, difference;
    logic want_valid;

    stage_history[edge_count] = stage_codes;
    flash_history[edge_count] = flash_code;

    sample = edge_count - LATENCY;
    want_valid = first_edge > 0 && edge_count >= first_edge + STAGES + 1;

    if ($isunknown(dout_valid)) fail("dout_valid unknown");
    else if (dout_valid !== want_valid) fail($sformatf("dout_valid %b, expected %b", dout_valid, want_valid));
    else if (!dout_valid && dout !== 10'd0) fail($sformatf("dout %b while not valid", dout));
    else if (dout_valid) begin
      if ($isunknown(dout)) fail($sformatf("dout %b while valid", dout));
      else begin
        expected = rebuild(sample);
        compared++;
        if (dout != expected) fail($sformatf("sample %0d: dout %0d, rebuilt %0d", sample, dout, expected));

        for (int k = 1; k <= STAGES; k++) begin
          if (stage_history[sample + k - 1][2*k-2 +: 2] == 2'b11) illegal_codes++;
          else hits[k][stage_history[sample + k - 1][2*k-2 +: 2]]++;
        end
        flash_hits[flash_history[sample + STAGES]]++;
        if (expected == 0) bottom_hits++;
        if (expected == 1023) top_hits++;

        difference = int'(dout) - ideal_code(vin_history[sample]);
        if (difference < 0) difference = -difference;
        if (difference != 0) ideal_mismatches++;
        if (difference > ideal_worst) ideal_worst = difference;
      end
    end
  end

  // Run
  initial begin
    build_stimulus();
    if (stimulus_count > SAMPLES_MAX) begin
      $display("FAIL: %0d stimulus samples, room for %0d", stimulus_count, SAMPLES_MAX);
      $fatal(1);
    end

    // Reset is released on a falling edge, with the model already running.
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    for (int i = 0; i < stimulus_count; i++) begin
      vin = stimulus[i];
      @(negedge clk);
    end
    vin = 0.0;
    repeat (LATENCY + 2) @(negedge clk);

    // Coverage
    for (int k = 1; k <= STAGES; k++)
      for (int c = 0; c <= 2; c++)
        if (hits[k][c] == 0) fail($sformatf("stage %0d never gave code %0d", k, c));
    for (int c = 0; c <= 3; c++)
      if (flash_hits[c] == 0) fail($sformatf("flash never gave code %0d", c));
    if (bottom_hits == 0) fail("dout never reached 0");
    if (top_hits == 0) fail("dout never reached 1023");
    if (compared < stimulus_count) fail($sformatf("only %0d of %0d samples compared", compared, stimulus_count));

    $display("correction_tb: %0d samples compared, %0d at 0, %0d at 1023, %0d codes of 2'b11 from the model",
             compared, bottom_hits, top_hits, illegal_codes);
    $display("correction_tb: for information, %0d samples differ from an ideal quantiser, the largest by %0d",
             ideal_mismatches, ideal_worst);
    $display("RESULT correction_tb failures %0d", failures);
    $finish;
  end

  // Watchdog by cycle count
  initial begin
    repeat (MAX_EDGES - 8) @(posedge clk);
    $display("FAIL: watchdog after %0d cycles", MAX_EDGES - 8);
    $fatal(1);
  end

endmodule

`timescale 1ns/1ps

// Digital alignment and correction of the gadres pipelined ADC: eight 1.5-bit
// stage codes and the 2-bit flash code are combined into one 10-bit word.
// The stages hand over their codes one clock apart, so we delay each stage's
// code until all nine codes of a sample meet, then add them with one bit of
// overlap. A sample whose first-stage code is registered on edge n reaches
// dout on edge n+9 (9 cycles), and dout is held at zero while dout_valid is low.
module gadres_correction (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] stage_codes,
  input  logic [1:0]  flash_code,
  output logic [9:0]  dout,
  output logic        dout_valid
);

  localparam int STAGES  = 8;
  localparam int LATENCY = STAGES + 1;

  // Code 2'b11 can only appear when the upper comparator of a stage is
  // unresolved while the lower one is high, so the decision was 1 or 2. We read
  // it as 2, which also keeps the sum within 0 to 1023.
  function automatic logic [1:0] legal_code(input logic [1:0] code);
    return code[1] ? 2'b10 : code;
  endfunction

  // Input registers
  logic [1:0] stage_in [1:STAGES];
  logic [1:0] flash_in;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 1; k <= STAGES; k++) stage_in[k] <= 2'b00;
      flash_in <= 2'b00;
    end else begin
      for (int k = 1; k <= STAGES; k++) stage_in[k] <= stage_codes[2*k-1 -: 2];
      flash_in <= flash_code;
    end
  end

  // Alignment delays
  logic [1:0] aligned [1:STAGES];

  for (genvar k = 1; k <= STAGES; k++) begin : g_align
    localparam int DEPTH = LATENCY - k;
    logic [1:0] line [1:DEPTH];

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        for (int i = 1; i <= DEPTH; i++) line[i] <= 2'b00;
      end else begin
        line[1] <= stage_in[k];
        for (int i = 2; i <= DEPTH; i++) line[i] <= line[i-1];
      end
    end

    assign aligned[k] = legal_code(line[DEPTH]);
  end

  // Overlap addition
  logic [9:0] sum;

  always_comb begin
    sum = {8'd0, flash_in};
    for (int k = 1; k <= STAGES; k++) sum = sum + ({8'd0, aligned[k]} << (STAGES + 1 - k));
  end

  // Fill counter
  logic [3:0] filled;
  logic       ready;

  assign ready = (filled == 4'(LATENCY));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) filled <= 4'd0;
    else if (!ready) filled <= filled + 4'd1;
  end

  // Output register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout       <= 10'd0;
      dout_valid <= 1'b0;
    end else begin
      dout       <= ready ? sum : 10'd0;
      dout_valid <= ready;
    end
  end

endmodule

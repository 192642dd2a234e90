// Reset test of the correction logic: no unknown output bit once RST_N has been asserted.
`timescale 1ns / 1ps
module tb_logic_reset;
  import eldra_model_pkg::*;

  localparam int RESET_PERIODS = 4;
  localparam int RUN_PERIODS = 12;    // after the release
  localparam real ASSERT_AT = 0.01;   // ns, before the first clock edge

  real    period, gap, phase_high;
  integer seed;
  logic   hold_reset;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tb_logic_reset: no +seed=N");
    hold_reset = !$test$plusargs("no_reset");
    period = parameter_value(parameter_path(), "period_ns");
    gap = parameter_value(parameter_path(), "nonoverlap_ns");
    phase_high = period / 2.0 - gap - 0.2;
  end

  // CLOCKS
  logic PHI1 = 1'b0, PHI2 = 1'b0;
  initial begin
    #0.6;
    forever begin
      PHI1 = 1'b1;
      #(phase_high) PHI1 = 1'b0;
      #(period / 2.0 - phase_high) PHI2 = 1'b1;
      #(phase_high) PHI2 = 1'b0;
      #(period / 2.0 - phase_high);
    end
  end

  // RESET
  // RST_N starts unknown and falls shortly after time zero, so that the asynchronous reset
  // sees an edge whatever the order of the initial blocks. With +no_reset it rises instead,
  // which must show unknown bits and proves that the count works.
  logic RST_N;
  initial begin
    #(ASSERT_AT) RST_N = !hold_reset;
    #(RESET_PERIODS * period) RST_N = 1'b1;
  end

  // INPUT
  real VIN = 0.0, SLOPE = 0.0;
  initial begin
    forever begin
      @(posedge PHI1);
      #1.0 VIN = -0.6 + 1.2 * ($urandom(seed) % 1000000) / 1.0e6;
    end
  end

  // DEVICE UNDER TEST
  logic [5:0] DOUT;
  logic DVALID;
  eldra_adc dut (.PHI1(PHI1), .PHI2(PHI2), .RST_N(RST_N), .VIN(VIN), .SLOPE(SLOPE),
                 .DOUT(DOUT), .DVALID(DVALID));

  // UNKNOWN BITS
  // Outputs are read 1 ps after the assertion, on every change, after every CLKD edge, at the
  // release and just before the first capture after it.
  integer unknowns, observations;
  logic   counting, captured;

  initial begin
    unknowns = 0;
    observations = 0;
    counting = 1'b0;
    captured = 1'b0;
  end

  task automatic observe(input string where);
    integer found;
    found = 0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (DOUT[bit_index] !== 1'b0 && DOUT[bit_index] !== 1'b1) found = found + 1;
    if (DVALID !== 1'b0 && DVALID !== 1'b1) found = found + 1;
    if (found > 0 && unknowns < 20)
      $display("UNKNOWN %t: %s, DOUT %b, DVALID %b", $realtime, where, DOUT, DVALID);
    unknowns = unknowns + found;
    observations = observations + 1;
  endtask

  initial begin
    #(ASSERT_AT + 0.001);
    counting = 1'b1;
    observe("after the assertion");
  end

  always @(DOUT or DVALID) begin
    #0.001;
    if (counting) observe("change");
  end

  always @(posedge dut.CLKD) begin
    if (counting && RST_N === 1'b1 && !captured) begin
      observe("before the first capture");
      captured = 1'b1;
    end
    #0.01;
    if (counting) observe("rising edge of CLKD");
  end

  always @(negedge dut.CLKD) begin
    #0.01;
    if (counting) observe("falling edge of CLKD");
  end

  always @(posedge RST_N) begin
    #0.001;
    if (counting) observe("release");
  end

  // END
  initial begin
    #(ASSERT_AT);
    repeat (RESET_PERIODS + RUN_PERIODS) @(posedge PHI1);
    #1.0;
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_observations = %0d", observations);
    $finish;
  end

endmodule

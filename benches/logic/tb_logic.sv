// Self-checking testbench of the correction logic, driven by the converter model.
`timescale 1ns / 1ps
module tb_logic;
  import eldra_model_pkg::*;

  localparam int MAX_SAMPLES = 4096;
  localparam real READ_DELAY = 5.0;    // ns after a decision edge
  localparam real FORCE_HOLD = 25.0;   // ns a bubble is held after its decision edge

  real    period, gap, phase_high;
  integer samples, seed;

  initial begin
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "tb_logic: no +samples=N");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tb_logic: no +seed=N");
    if (samples + 8 > MAX_SAMPLES) $fatal(1, "tb_logic: at most %0d samples", MAX_SAMPLES - 8);
    period = parameter_value(parameter_path(), "period_ns");
    gap = parameter_value(parameter_path(), "nonoverlap_ns");
    phase_high = period / 2.0 - gap - 0.2;
  end

  // CLOCKS
  logic PHI1 = 1'b0, PHI2 = 1'b0, RST_N = 1'b0;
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

  // DEVICE UNDER TEST
  real VIN = 0.0, SLOPE = 0.0;
  logic [5:0] DOUT;
  logic DVALID;
  eldra_adc dut (.PHI1(PHI1), .PHI2(PHI2), .RST_N(RST_N), .VIN(VIN), .SLOPE(SLOPE),
                 .DOUT(DOUT), .DVALID(DVALID));

  // DECISIONS
  // Each decision net is read a fixed time after its edge, and the digits are filed by sample.
  logic [1:0] stage_digit [1:4][0:MAX_SAMPLES-1];
  logic [1:0] flash_count [0:MAX_SAMPLES-1];
  real        sample_input [0:MAX_SAMPLES-1];
  real        sample_time [0:MAX_SAMPLES-1];
  integer     sample_bubble [0:MAX_SAMPLES-1];
  integer     taken;

  // SCHEDULE
  // Sample n is the one that stage 1 takes at the n-th fall of P1E, counted from 0.
  localparam int RESET_PERIODS = 3;

  function automatic real over_range_input(input integer index);
    case (index % 8)
      0: return 0.51;
      1: return -0.51;
      2: return 0.6;
      3: return -0.6;
      4: return 0.8;
      5: return -0.8;
      6: return 1.0;
      default: return -1.0;
    endcase
  endfunction

  function automatic logic over_range_sample(input integer n);
    return n % 16 == 5;
  endfunction

  function automatic integer bubble_stage(input integer n);
    return (n % 7 == 3) ? (n / 7) % 5 + 1 : 0;  // 5 is the flash
  endfunction

  // INPUT
  // Held over each sample (no slope), and changed while stage 1 tracks.
  integer drawn;
  initial begin
    drawn = 0;
    @(posedge PHI1);
    forever begin
      #1.0;
      if (over_range_sample(drawn)) VIN = over_range_input(drawn / 16);
      else VIN = -0.6 + 1.2 * ($urandom(seed) % 1000000) / 1.0e6;
      drawn = drawn + 1;
      @(posedge PHI1);
    end
  end

  // RESET
  // Each reset in the run lasts a whole number of periods. The first release falls while
  // PHI1 is high, the second just after a fall of P1E, before CLKD captures that sample.
  real    released_at, last_clkd_rise, valid_from;
  integer resets;

  initial begin
    released_at = 0.0;
    last_clkd_rise = 0.0;
    valid_from = 0.0;
    resets = 0;
    #(4.0 * period + 2.0) RST_N = 1'b1;
    released_at = $realtime;
    valid_from = last_clkd_rise;
    for (int index = 0; index < 2; index++) begin
      wait (taken == 500 * (index + 1));
      if (index == 0) #(0.75 * period);
      else #(0.05 * period);
      RST_N = 1'b0;
      #(RESET_PERIODS * period) RST_N = 1'b1;
      released_at = $realtime;
      valid_from = last_clkd_rise;
      resets = resets + 1;
    end
  end

  always @(posedge dut.CLKD) last_clkd_rise = $realtime;

  function automatic logic [1:0] digit(input logic high, input logic low);
    if (high === 1'b1 && low === 1'b1) return 2'd2;
    if (high === 1'b1 && low === 1'b0) return 2'd2;  // bubble
    if (high === 1'b0 && low === 1'b1) return 2'd1;
    if (high === 1'b0 && low === 1'b0) return 2'd0;
    return 2'bxx;
  endfunction

  initial taken = 0;

  integer n, m;  // samples of the latest P1E and P2E falls

  always @(negedge dut.P1E) begin
    n = taken;
    sample_input[n] = VIN;
    sample_time[n] = $realtime;
    sample_bubble[n] = bubble_stage(n);
    taken = taken + 1;
    if (sample_bubble[n] == 1) begin
      force dut.D1H = 1'b1;
      force dut.D1L = 1'b0;
    end
    if (n >= 1 && sample_bubble[n - 1] == 3) begin
      force dut.D3H = 1'b1;
      force dut.D3L = 1'b0;
    end
    if (n >= 2 && sample_bubble[n - 2] == 5) begin
      force dut.T0 = 1'b0;
      force dut.T1 = 1'b1;
      force dut.T2 = 1'b0;
    end

    #(READ_DELAY);
    stage_digit[1][n] = digit(dut.D1H, dut.D1L);
    if (n >= 1) stage_digit[3][n - 1] = digit(dut.D3H, dut.D3L);
    if (n >= 2) flash_count[n - 2] = dut.T0 + dut.T1 + dut.T2;

    #(FORCE_HOLD - READ_DELAY);
    release dut.D1H;
    release dut.D1L;
    release dut.D3H;
    release dut.D3L;
    release dut.T0;
    release dut.T1;
    release dut.T2;
  end

  always @(negedge dut.P2E) begin
    m = taken - 1;
    if (m >= 0 && sample_bubble[m] == 2) begin
      force dut.D2H = 1'b1;
      force dut.D2L = 1'b0;
    end
    if (m >= 1 && sample_bubble[m - 1] == 4) begin
      force dut.D4H = 1'b1;
      force dut.D4L = 1'b0;
    end

    #(READ_DELAY);
    if (m >= 0) stage_digit[2][m] = digit(dut.D2H, dut.D2L);
    if (m >= 1) stage_digit[4][m - 1] = digit(dut.D4H, dut.D4L);

    #(FORCE_HOLD - READ_DELAY);
    release dut.D2H;
    release dut.D2L;
    release dut.D4H;
    release dut.D4L;
  end

  // EXPECTED CODE
  function automatic logic [5:0] expected_code(input integer n);
    integer sum;
    if (^{stage_digit[1][n], stage_digit[2][n], stage_digit[3][n], stage_digit[4][n],
          flash_count[n]} === 1'bx)
      return 6'bxxxxxx;
    sum = 16 * stage_digit[1][n] + 8 * stage_digit[2][n] + 4 * stage_digit[3][n]
        + 2 * stage_digit[4][n] + flash_count[n];
    return sum[5:0];
  endfunction

  // Without a bubble, and with every comparator offset inside the redundancy, the code is
  // the input quantised to 1/64 of full scale.
  function automatic integer ideal_code(input real vin);
    real scaled;
    scaled = 64.0 * vin + 32.0;
    if (scaled < 0.0) return 0;
    if (scaled >= 64.0) return 63;
    return $rtoi($floor(scaled));
  endfunction

  // CHECKER
  // DOUT changes on a rising edge of CLKD and holds the sample whose flash decision came
  // last before that edge, which is two falls of P1E after stage 1 took it.
  // The release of RST_N is asynchronous, so the first sample that may be valid is the one
  // whose stage 1 decision CLKD first captures after the release. When RST_N rises between a
  // fall of P1E and the next rise of CLKD, stage 1 took that sample while RST_N was still low.
  // Such samples are counted apart.
  integer errors, checks, transfer_checks, over_range_checks, bubble_checks, reset_checks;
  integer valid_before_release, expected;
  logic   code_error, transfer_error;

  initial begin
    errors = 0;
    checks = 0;
    transfer_checks = 0;
    over_range_checks = 0;
    bubble_checks = 0;
    reset_checks = 0;
    valid_before_release = 0;
  end

  task automatic report_error(input string what);
    errors = errors + 1;
    if (errors <= 20)
      $display("ERROR %t: %s (sample %0d, DOUT %b, DVALID %b)", $realtime, what, expected, DOUT, DVALID);
  endtask

  always @(posedge dut.CLKD) begin
    #1.0;
    expected = taken - 3;
    if (RST_N !== 1'b1) begin
      reset_checks = reset_checks + 1;
      if (DOUT !== 6'd0 || DVALID !== 1'b0) report_error("output not cleared in reset");
    end else if (DVALID === 1'b1) begin
      checks = checks + 1;
      if (expected < 0 || sample_time[expected] < valid_from) begin
        report_error("DVALID high for a sample taken before the reset");
      end else begin
        if (sample_time[expected] < released_at) valid_before_release = valid_before_release + 1;
        code_error = (^DOUT === 1'bx) || (DOUT !== expected_code(expected));
        transfer_error = 1'b0;
        if (sample_bubble[expected] != 0) bubble_checks = bubble_checks + 1;
        else begin
          transfer_checks = transfer_checks + 1;
          transfer_error = DOUT !== ideal_code(sample_input[expected]);
          if (sample_input[expected] > 0.5 || sample_input[expected] < -0.5)
            over_range_checks = over_range_checks + 1;
        end
        if (code_error || transfer_error)
          report_error($sformatf("expected code %0d, input %f, ideal code %0d, bubble in %0d",
                                 expected_code(expected), sample_input[expected],
                                 ideal_code(sample_input[expected]), sample_bubble[expected]));
      end
    end else if (DVALID !== 1'b0) begin
      report_error("DVALID unknown");
    end else if (expected >= 0 && sample_time[expected] > valid_from) begin
      report_error("DVALID low for a sample taken after the reset release");
    end
  end

  always @(negedge RST_N) begin
    #0.5;
    reset_checks = reset_checks + 1;
    if (DOUT !== 6'd0 || DVALID !== 1'b0) report_error("output not cleared when reset is asserted");
  end

  always @(negedge dut.CLKD) begin
    #1.0;
    if (RST_N !== 1'b1) begin
      reset_checks = reset_checks + 1;
      if (DOUT !== 6'd0 || DVALID !== 1'b0) report_error("output not cleared in reset");
    end
  end

  // END
  integer clkd_rises = 0;
  always @(posedge dut.CLKD) begin
    clkd_rises = clkd_rises + 1;
    if (clkd_rises > samples + 64) $fatal(1, "tb_logic: %0d samples not reached", samples);
  end

  initial begin
    wait (taken == samples + 3);
    @(posedge dut.CLKD);
    #2.0;
    $display("errors = %0d", errors);
    $display("checks = %0d", checks);
    $display("bubble_checks = %0d", bubble_checks);
    $display("over_range_checks = %0d", over_range_checks);
    $display("transfer_checks = %0d", transfer_checks);
    $display("reset_checks = %0d", reset_checks);
    $display("resets = %0d", resets);
    $display("valid_before_release = %0d", valid_before_release);
    $finish;
  end

endmodule

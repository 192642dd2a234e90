// Testbench of the converter model: a coherent sine or a slow ramp, one code a line.
`timescale 1ns / 1ps
module tb_converter;
  import eldra_model_pkg::*;

  real    period, gap, amplitude, frequency, phase_high, ramp_start;
  integer samples, bin, file, written;
  string  mode, path;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_converter: no +mode=sine|ramp");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "tb_converter: no +samples=N");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_converter: no +out=FILE");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_converter: no +amplitude=V");
    if (mode == "sine" && !$value$plusargs("bin=%d", bin)) $fatal(1, "tb_converter: no +bin=N");
    if (mode != "sine" && mode != "ramp") $fatal(1, "tb_converter: unknown mode %s", mode);
    period = parameter_value(parameter_path(), "period_ns");
    gap = parameter_value(parameter_path(), "nonoverlap_ns");
    phase_high = period / 2.0 - gap - 0.2;
    frequency = (mode == "sine") ? bin / (samples * period * 1.0e-9) : 0.0;
    ramp_start = 6.0 * period;
  end

  // CLOCKS
  // 50% points of the transistor benches' pulses, which have 200 ps edges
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

  initial #(4.0 * 40.0) RST_N = 1'b1;

  // INPUT
  // Updated every 0.25 ns; the stage extrapolates with SLOPE between updates.
  localparam real TWO_PI = 6.283185307179586;
  real VIN = 0.0, SLOPE = 0.0, t;
  initial begin
    forever begin
      t = $realtime * 1.0e-9;
      if (mode == "sine") begin
        VIN = amplitude * $sin(TWO_PI * frequency * t);
        SLOPE = amplitude * TWO_PI * frequency * $cos(TWO_PI * frequency * t);
      end else if ($realtime < ramp_start) begin
        VIN = -amplitude;
        SLOPE = 0.0;
      end else if ($realtime < ramp_start + samples * period) begin
        SLOPE = 2.0 * amplitude / (samples * period * 1.0e-9);
        VIN = -amplitude + SLOPE * ($realtime - ramp_start) * 1.0e-9;
      end else begin
        VIN = amplitude;
        SLOPE = 0.0;
      end
      #0.25;
    end
  end

  logic [5:0] DOUT;
  logic DVALID;
  eldra_adc dut (.PHI1(PHI1), .PHI2(PHI2), .RST_N(RST_N), .VIN(VIN), .SLOPE(SLOPE),
                 .DOUT(DOUT), .DVALID(DVALID));

  // SAMPLED INPUTS
  // With +inputs=FILE, stage 1's input at its sampling instants, its slope and the value sampled,
  // as many as the codes, from the first valid code on. They are not the samples of those codes, but a coherent sine's record
  // holds the same phases from any start, which is all that an ideal quantiser's SNDR needs.
  integer input_file = 0, inputs_written = 0;
  string  input_path;
  initial begin
    if ($value$plusargs("inputs=%s", input_path)) begin
      input_file = $fopen(input_path, "w");
      if (input_file == 0) $fatal(1, "tb_converter: cannot write %s", input_path);
    end
  end

  always @(negedge dut.P1E) begin
    if (input_file != 0 && DVALID === 1'b1 && inputs_written < samples) begin
      #0.002;
      $fdisplay(input_file, "%.9f %.6e %.9f", dut.stage1.now_input, dut.stage1.SLOPE, dut.stage1.sampled);
      inputs_written = inputs_written + 1;
    end
  end

  // OUTPUT
  // A ramp's record starts with the first sample taken on the ramp, three periods of
  // latency after it; a sine's with the first valid code.
  initial begin
    written = 0;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_converter: cannot write %s", path);
    wait (DVALID === 1'b1);
    if (mode == "ramp" && $realtime < ramp_start + 3.0 * period) #(ramp_start + 3.0 * period - $realtime);
    while (written < samples) begin
      @(negedge dut.CLKD);
      if (DVALID !== 1'b1 || ^DOUT === 1'bx) $fatal(1, "tb_converter: no valid code at %t", $realtime);
      $fdisplay(file, "%0d", DOUT);
      written = written + 1;
    end
    $fclose(file);
    if (input_file != 0) begin
      wait (inputs_written == samples);
      $fclose(input_file);
    end
    $finish;
  end

endmodule

// Testbench of the stage model: held input levels, one stage-1 residue a line.
`timescale 1ns / 1ps
module tb_residue;
  import eldra_model_pkg::*;

  real    period, gap, phase_high, level_start;
  real    levels [0:255];
  integer decisions [0:255];
  integer count, file, status;
  logic   forced;
  string  level_path, decision_path, path;

  initial begin
    real value;
    if (!$value$plusargs("levels=%s", level_path)) $fatal(1, "tb_residue: no +levels=FILE");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_residue: no +out=FILE");
    if (!$value$plusargs("start=%f", level_start)) $fatal(1, "tb_residue: no +start=NS");
    period = parameter_value(parameter_path(), "period_ns");
    gap = parameter_value(parameter_path(), "nonoverlap_ns");
    phase_high = period / 2.0 - gap - 0.2;
    file = $fopen(level_path, "r");
    if (file == 0) $fatal(1, "tb_residue: cannot open %s", level_path);
    count = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%f\n", value);
      if (status != 1) $fatal(1, "tb_residue: unreadable level in %s", level_path);
      levels[count] = value;
      count = count + 1;
    end
    $fclose(file);
    if (count < 1) $fatal(1, "tb_residue: no levels in %s", level_path);

    // Decisions to hold, one a level, where the residues are compared with a run whose
    // comparators decided otherwise near a threshold
    forced = $value$plusargs("decisions=%s", decision_path);
    if (forced) begin
      integer decision;
      file = $fopen(decision_path, "r");
      if (file == 0) $fatal(1, "tb_residue: cannot open %s", decision_path);
      for (int k = 0; k < count; k++) begin
        status = $fscanf(file, "%d\n", decision);
        if (status != 1 || decision < -1 || decision > 1)
          $fatal(1, "tb_residue: decision %0d of %s is not -1, 0 or 1", k, decision_path);
        decisions[k] = decision;
      end
      $fclose(file);
    end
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

  // INPUT
  // Level k holds from the rise of PHI2 in conversion k - 1, as in the transistor bench.
  real VIN = 0.0;
  initial begin
    #1;
    VIN = levels[0];
    #(level_start + period / 2.0 + 0.6 - 1.0);
    for (int k = 1; k < count; k++) begin
      VIN = levels[k];
      #(period);
    end
  end

  real early;
  logic P1E = 1'b0, P2E = 1'b0;
  initial early = parameter_value(parameter_path(), "early_delay_ns");
  always @(PHI1) P1E <= #(early) PHI1;
  always @(PHI2) P2E <= #(early) PHI2;

  real residue;
  logic high, low;
  eldra_stage #(.INDEX(1)) stage1 (
      .SAMPLE_EARLY(P1E), .AMPLIFY(PHI2), .AMPLIFY_EARLY(P2E),
      .VIN(VIN), .SLOPE(0.0), .VOUT(residue), .H(high), .L(low));

  // OUTPUT
  // Conversion k samples at the k-th fall of P1E from level_start and is read at the next
  // fall of P2E.
  initial begin
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_residue: cannot write %s", path);
    #(level_start);
    for (int k = 0; k < count; k++) begin
      @(negedge P1E);
      if (forced) begin
        #(1.0);
        force stage1.H = decisions[k] == 1;
        force stage1.L = decisions[k] >= 0;
      end
      @(negedge P2E);
      #0.01;
      $fdisplay(file, "%0d %.9f %0d %0d %.9f", k, stage1.now_input, high, low, residue);
    end
    $fclose(file);
    $finish;
  end

endmodule

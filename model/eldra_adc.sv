// Real-number model of the converter: four MDAC stages, the 2-bit flash and the correction RTL.
`timescale 1ns / 1ps
module eldra_adc (
    input  logic       PHI1,
    input  logic       PHI2,
    input  logic       RST_N,
    input  real        VIN,    // differential input (V)
    input  real        SLOPE,  // its time derivative (V/s)
    output logic [5:0] DOUT,
    output logic       DVALID
);
  import eldra_model_pkg::*;

  // CLOCK DELAYS
  real early_delay, clkd_delay, vref, comparator_delay;
  real flash_offset [0:2];

  initial begin
    string path;
    path = parameter_path();
    early_delay      = parameter_value(path, "early_delay_ns");
    clkd_delay       = parameter_value(path, "clkd_delay_ns");
    vref             = parameter_value(path, "vref");
    comparator_delay = parameter_value(path, "comparator_delay_ns");
    flash_offset[0]  = parameter_value(path, "flash_offset0");
    flash_offset[1]  = parameter_value(path, "flash_offset1");
    flash_offset[2]  = parameter_value(path, "flash_offset2");
  end

  logic P1E = 1'b0, P2E = 1'b0, CLKD = 1'b0;
  always @(PHI1) P1E <= #(early_delay) PHI1;
  always @(PHI2) P2E <= #(early_delay) PHI2;
  always @(PHI1) CLKD <= #(clkd_delay) PHI1;

  // STAGES
  real residue1, residue2, residue3, residue4;
  logic D1H, D1L, D2H, D2L, D3H, D3L, D4H, D4L;

  eldra_stage #(.INDEX(1)) stage1 (
      .SAMPLE_EARLY(P1E), .AMPLIFY(PHI2), .AMPLIFY_EARLY(P2E),
      .VIN(VIN), .SLOPE(SLOPE), .VOUT(residue1), .H(D1H), .L(D1L));
  eldra_stage #(.INDEX(2)) stage2 (
      .SAMPLE_EARLY(P2E), .AMPLIFY(PHI1), .AMPLIFY_EARLY(P1E),
      .VIN(residue1), .SLOPE(0.0), .VOUT(residue2), .H(D2H), .L(D2L));
  eldra_stage #(.INDEX(3)) stage3 (
      .SAMPLE_EARLY(P1E), .AMPLIFY(PHI2), .AMPLIFY_EARLY(P2E),
      .VIN(residue2), .SLOPE(0.0), .VOUT(residue3), .H(D3H), .L(D3L));
  eldra_stage #(.INDEX(4)) stage4 (
      .SAMPLE_EARLY(P2E), .AMPLIFY(PHI1), .AMPLIFY_EARLY(P1E),
      .VIN(residue3), .SLOPE(0.0), .VOUT(residue4), .H(D4H), .L(D4L));

  // FLASH
  // T0 trips at -Vref/2, T1 at 0 and T2 at +Vref/2 of stage 4's residue.
  logic T0 = 1'b0, T1 = 1'b0, T2 = 1'b0;
  always @(negedge P1E) begin
    #0.001;
    T0 <= #(comparator_delay) residue4 > -vref / 2.0 + flash_offset[0];
    T1 <= #(comparator_delay) residue4 > flash_offset[1];
    T2 <= #(comparator_delay) residue4 > vref / 2.0 + flash_offset[2];
  end

  // CORRECTION
  eldra_correction correction (
      .CLKD(CLKD), .RST_N(RST_N),
      .D1H(D1H), .D1L(D1L), .D2H(D2H), .D2L(D2L), .D3H(D3H), .D3L(D3L), .D4H(D4H), .D4L(D4L),
      .T0(T0), .T1(T1), .T2(T2),
      .DOUT(DOUT), .DVALID(DVALID));

endmodule

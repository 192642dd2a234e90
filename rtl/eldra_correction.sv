// Aligns the stage and flash decisions of each sample and adds them into the output code.
module eldra_correction (
    input  logic       CLKD,
    input  logic       RST_N,
    input  logic       D1H,
    input  logic       D1L,
    input  logic       D2H,
    input  logic       D2L,
    input  logic       D3H,
    input  logic       D3L,
    input  logic       D4H,
    input  logic       D4L,
    input  logic       T0,
    input  logic       T1,
    input  logic       T2,
    output logic [5:0] DOUT,
    output logic       DVALID
);

  // A bubble (H without L) counts as 2, as the switch decoder of the stage takes it.
  function automatic logic [1:0] digit(input logic high, input logic low);
    return high ? 2'd2 : {1'b0, low};
  endfunction

  logic [1:0] stage1_capture, stage1_delay;  // rising edge
  logic [1:0] stage2_capture;                // falling edge
  logic [1:0] stage2_delay;                  // rising edge
  logic [1:0] stage3_capture;                // rising edge
  logic [1:0] stage4_capture;                // falling edge
  logic [1:0] flash;
  logic [5:0] code;
  logic [1:0] valid_pipe;

  // ALIGNMENT AND SUM
  assign flash = {1'b0, T0} + {1'b0, T1} + {1'b0, T2};

  assign code = {stage1_delay, 4'b0000}
              + {1'b0, stage2_delay, 3'b000}
              + {2'b00, stage3_capture, 2'b00}
              + {3'b000, stage4_capture, 1'b0}
              + {4'b0000, flash};

  // RISING EDGE OF CLKD
  always_ff @(posedge CLKD or negedge RST_N) begin
    if (!RST_N) begin
      stage1_capture <= 2'd0;
      stage1_delay   <= 2'd0;
      stage2_delay   <= 2'd0;
      stage3_capture <= 2'd0;
      valid_pipe     <= 2'd0;
      DOUT           <= 6'd0;
      DVALID         <= 1'b0;
    end else begin
      stage1_capture <= digit(D1H, D1L);
      stage1_delay   <= stage1_capture;
      stage2_delay   <= stage2_capture;
      stage3_capture <= digit(D3H, D3L);
      valid_pipe     <= {valid_pipe[0], 1'b1};
      DOUT           <= code;
      DVALID         <= valid_pipe[1];
    end
  end

  // FALLING EDGE OF CLKD
  // These registers feed rising-edge ones, so their paths are half a period long.
  always_ff @(negedge CLKD or negedge RST_N) begin
    if (!RST_N) begin
      stage2_capture <= 2'd0;
      stage4_capture <= 2'd0;
    end else begin
      stage2_capture <= digit(D2H, D2L);
      stage4_capture <= digit(D4H, D4L);
    end
  end

endmodule

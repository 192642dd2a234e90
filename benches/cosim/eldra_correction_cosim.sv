// Packs the correction logic's ports into the one input and one output vector that d_cosim takes.
`timescale 1ns/1ns
// ngspice rejects an analog step now and then after Icarus has moved on, and the
// shim reports any step back longer than one Icarus tick as an error. A 1 ns tick
// covers those steps (under 10 ps seen, never above the 1 ns maximum step), and the
// logic has no delays of its own to lose.

// ivlng maps the first node of an XSPICE vector to the most significant bit of the port.
// The ranges ascend so that bit k is the k-th node of the instance.
module eldra_correction_cosim (
    input  wire [0:12] PINS_IN,   // CLKD RST_N D1H D1L D2H D2L D3H D3L D4H D4L T0 T1 T2
    output wire [0:6]  PINS_OUT   // DOUT0 .. DOUT5 DVALID
);

  wire [5:0] dout;
  wire       dvalid;

  eldra_correction correction (
      .CLKD  (PINS_IN[0]),
      .RST_N (PINS_IN[1]),
      .D1H   (PINS_IN[2]),
      .D1L   (PINS_IN[3]),
      .D2H   (PINS_IN[4]),
      .D2L   (PINS_IN[5]),
      .D3H   (PINS_IN[6]),
      .D3L   (PINS_IN[7]),
      .D4H   (PINS_IN[8]),
      .D4L   (PINS_IN[9]),
      .T0    (PINS_IN[10]),
      .T1    (PINS_IN[11]),
      .T2    (PINS_IN[12]),
      .DOUT  (dout),
      .DVALID(dvalid)
  );

  assign PINS_OUT = {dout[0], dout[1], dout[2], dout[3], dout[4], dout[5], dvalid};

endmodule

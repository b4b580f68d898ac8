// Single-vector wrapper of the trim logic for d_cosim.

module sanderling_logic_cosim (
    input  logic [16:0] inputs,   // CLKDIV REFCLK RST_N EN TRACK RCCLK N11 .. N1
    output logic [9:0]  outputs   // B5 .. B0 DONE RC_ON GATE CLR_N
);

  // vlnggen maps d_cosim port index 0 to the most significant bit, so the
  // vectors run in the order of the instance's port lists.
  sanderling_logic logic_top (
      .clk   (inputs[16]),
      .refclk(inputs[15]),
      .rst_n (inputs[14]),
      .en    (inputs[13]),
      .track (inputs[12]),
      .rcclk (inputs[11]),
      .count (inputs[10:0]),
      .code  (outputs[9:4]),
      .done  (outputs[3]),
      .rc_on (outputs[2]),
      .gate  (outputs[1]),
      .clr_n (outputs[0])
  );

endmodule

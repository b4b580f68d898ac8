// Single-vector wrapper of the trim logic for d_cosim.

module sanderling_cal_cosim (
    input  logic [3:0] inputs,   // CLKDIV REFCLK RST_N EN
    output logic [6:0] outputs   // B5 B4 B3 B2 B1 B0 DONE
);

  // vlnggen maps d_cosim port index 0 to the most significant bit, so the
  // vectors run in the order of the instance's port lists.
  sanderling_cal cal (
      .clk   (inputs[3]),
      .refclk(inputs[2]),
      .rst_n (inputs[1]),
      .en    (inputs[0]),
      .code  (outputs[6:1]),
      .done  (outputs[0])
  );

endmodule

// Trim logic: the binary search against REFCLK, then the drift tracker on RCCLK.

module sanderling_logic (
    input  logic        clk,     // divided ring clock, stopped from DONE on
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        track,
    input  logic        rcclk,
    input  logic [10:0] count,   // the tracker's ripple counter, whole count modulo 2048
    output logic [5:0]  code,
    output logic        done,
    output logic        rc_on,
    output logic        gate,
    output logic        clr_n
);

  logic [5:0] search_code;

  sanderling_cal search (
      .clk,
      .refclk,
      .rst_n,
      .en,
      .code(search_code),
      .done
  );

  sanderling_track tracker (
      .rcclk,
      .rst_n,
      .en,
      .track,
      .done,
      .search_code,
      .count,
      .code,
      .rc_on,
      .gate,
      .clr_n
  );

endmodule

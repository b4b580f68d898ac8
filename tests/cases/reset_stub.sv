// Reset-test stub: two code bits unknown throughout, DONE unknown while RST_N is low.

module sanderling_cal (
    input  logic       clk,
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       en,
    output logic [5:0] code,
    output logic       done
);
  assign code = {4'b0101, 1'bz, 1'bx};
  assign done = rst_n ? 1'b1 : 1'bx;
endmodule

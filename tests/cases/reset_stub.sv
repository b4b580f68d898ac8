// Reset-test stub: two code bits unknown throughout, DONE and GATE unknown while RST_N is low.

module sanderling_logic (
    input  logic       clk,
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       track,
    input  logic       rcclk,
    input  logic [10:0] count,
    output logic [5:0] code,
    output logic       done,
    output logic       rc_on,
    output logic       gate,
    output logic       clr_n
);
  assign code = {4'b0101, 1'bz, 1'bx};
  assign done = rst_n ? 1'b1 : 1'bx;
  assign rc_on = 1'b0;
  assign gate = rst_n ? 1'b0 : 1'bx;
  assign clr_n = 1'b0;
endmodule

// Unknown outputs of the trim logic from power-up through one calibration.

`timescale 1ps / 1fs

module cal_reset_tb;

  localparam realtime REF_HALF = 10000.0;   // 50 MHz
  localparam realtime RING_HALF = 1250.0;   // 800 MHz ring, divided by two
  localparam realtime RELEASE = 200000.0;
  localparam realtime TIMEOUT = 4.0e6;

  wire [5:0] code;
  wire       done;
  int        unknown = 0;

  // Every input is known from time 0, with RST_N low.
  logic clk = 1'b0;
  logic refclk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b1;

  sanderling_cal dut (.clk, .refclk, .rst_n, .en, .code, .done);

  // CLOCKS
  // The ring speeds up 2% a code and the search ends on code 20. An unknown
  // code keeps the nominal rate, because a delay of X would be taken as zero.
  initial forever begin
    #($isunknown(code) ? RING_HALF : RING_HALF * 1.02 ** (20.5 - real'(code)));
    clk = ~clk;
  end

  initial forever begin
    #(REF_HALF);
    refclk = ~refclk;
  end

  // CHECKPOINTS
  task automatic checkpoint(string name);
    int found;

    found = $isunknown(done);
    for (int index = 0; index < 6; index++) found += $isunknown(code[index]);
    $display("checkpoint %s: code %b, done %b, %0d unknown", name, code, done, found);
    unknown += found;
  endtask

  // The first checkpoint follows a few divided-clock edges. Icarus sees no
  // negedge on a reset that is low from time 0, so every output stays X until
  // the first clock edge applies the reset.
  initial begin
    #(10000.0);
    checkpoint("asserted");
    #(RELEASE / 2.0);
    checkpoint("reset");
    #(RELEASE / 2.0);
    rst_n = 1'b1;
    #(50000.0);
    checkpoint("released");

    fork
      wait (done === 1'b1);
      #(TIMEOUT);
    join_any
    disable fork;
    #(10000.0);
    if (done === 1'b1) checkpoint("calibrated");
    else $display("no DONE %0.1f us after the release", TIMEOUT / 1.0e6);
    $display("cal_reset_tb: %0d unknown outputs", unknown);
    $finish;
  end

endmodule

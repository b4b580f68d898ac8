// Unknown outputs of the trim logic from power-up through one calibration, tracking, a TRACK drop and its return.

`timescale 1ps / 1fs

module cal_reset_tb;

  localparam realtime REF_HALF = 10000.0;       // 50 MHz
  localparam realtime RING_HALF = 1250.0;       // 800 MHz ring, divided by two
  localparam realtime OSCILLATOR_HALF = 5.0e5;  // 1 MHz
  localparam realtime FIRST_EDGE = 300000.0;    // oscillator start after RC_ON
  localparam realtime RELEASE = 200000.0;
  localparam realtime TIMEOUT = 4.0e6;
  localparam realtime TRACKING = 14.0e6;        // two windows after N0
  localparam realtime DROPPED = 3.0e6;          // TRACK low, N0 kept

  wire [5:0] code;
  wire       done;
  wire       rc_on;
  wire       gate;
  wire       clr_n;
  int        unknown = 0;

  // Every input is known from time 0, with RST_N low and TRACK high, so the
  // tracker starts at DONE.
  logic       clk = 1'b0;
  logic       refclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic       track = 1'b1;
  logic       rcclk = 1'b0;
  logic [10:0] count = '0;

  sanderling_logic dut (.clk, .refclk, .rst_n, .en, .track, .rcclk, .count, .code, .done, .rc_on, .gate, .clr_n);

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

  // The oscillator runs only while RC_ON is high.
  initial forever begin
    wait (rc_on === 1'b1);
    #(FIRST_EDGE);
    while (rc_on === 1'b1) begin
      rcclk = 1'b1;
      #(OSCILLATOR_HALF);
      rcclk = 1'b0;
      #(OSCILLATOR_HALF);
    end
  end

  // COUNTER
  // An unknown GATE or CLR_N makes the count unknown, so that it shows in
  // the code.
  always @(posedge clk or negedge clr_n) begin
    if (clr_n !== 1'b1) count <= (clr_n === 1'b0) ? 11'd0 : 11'bx;
    else if (gate === 1'b1) count <= count + 11'd1;
    else if (gate !== 1'b0) count <= 11'bx;
  end

  // CHECKPOINTS
  task automatic checkpoint(string name);
    int found;

    found = $isunknown(done) + $isunknown(rc_on) + $isunknown(gate) + $isunknown(clr_n);
    for (int index = 0; index < 6; index++) found += $isunknown(code[index]);
    $display("checkpoint %s: code %b, done %b, rc_on %b, gate %b, clr_n %b, %0d unknown",
             name, code, done, rc_on, gate, clr_n, found);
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
    if (done === 1'b1) begin
      checkpoint("calibrated");
      #(TRACKING);
      checkpoint("tracking");
      track = 1'b0;
      #(DROPPED);
      checkpoint("dropped");
      track = 1'b1;
      #(TRACKING);
      checkpoint("resumed");
    end else begin
      $display("no DONE %0.1f us after the release", TIMEOUT / 1.0e6);
    end
    $display("cal_reset_tb: %0d unknown outputs", unknown);
    $finish;
  end

endmodule

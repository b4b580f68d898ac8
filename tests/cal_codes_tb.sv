// Every final code of the trim search, with the code held before DONE rises.

`timescale 1ps / 1fs

module cal_codes_tb;

  localparam real REF_HALF_PS = 10000.0;  // 50 MHz
  localparam real TARGET_HZ = 800.0e6;
  localparam real RATIO = 1.02;           // 2% a code, so no trial lies within a count of 128
  localparam real TIMEOUT_PS = 4.0e6;

  logic       clk = 1'b0;
  logic       refclk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       ref_on = 1'b0;
  logic [5:0] code;
  logic       done;

  int   landing;
  int   failures = 0;

  sanderling_cal dut (.clk, .refclk, .rst_n, .en, .code, .done);

  // RING MODEL
  // f = 800 MHz * RATIO ** (code - landing - 0.5), divided by two. Counts at
  // the landing code and the one above it sit 1.3 counts either side of 128.
  function automatic real ring_hz(int trial, int target);
    return TARGET_HZ * (RATIO ** (real'(trial - target) - 0.5));
  endfunction

  always begin
    #(1.0e12 / ring_hz(int'(code), landing));
    clk = ~clk;
  end

  always begin
    #(REF_HALF_PS);
    refclk = ref_on ? ~refclk : 1'b0;
  end

  // HOLD BEFORE DONE
  // The logic moves only on clock edges, so each edge is looked at 1 ps later.
  realtime    last_change;
  realtime    last_clock;
  realtime    period;
  logic [5:0] previous = '0;

  always @(posedge clk) begin
    if (last_clock > 0) period = $realtime - last_clock;
    last_clock = $realtime;
    #(1.0);
    if (code !== previous) last_change = last_clock;
    previous = code;
  end

  task automatic calibrate(int target);
    realtime start;
    realtime rise;
    int rises;

    landing = target;
    en = 1'b0;
    ref_on = 1'b0;
    #(1000.0 + 37.0 * target);  // a different reference phase for every code
    en = 1'b1;
    rst_n = 1'b1;
    #(2000.0);
    rst_n = 1'b0;
    #(2000.0);
    rst_n = 1'b1;
    ref_on = 1'b1;
    start = $realtime;

    wait (done === 1'b1 || $realtime - start > TIMEOUT_PS);
    if (done !== 1'b1) begin
      $display("code %0d: DONE never rose", target);
      failures++;
      return;
    end
    rise = $realtime;
    #(1.0);  // let a code change on the same edge be seen

    if (code !== 6'(target)) begin
      $display("code %0d: landed on %0d", target, code);
      failures++;
    end
    if (rise - last_change < 0.99 * period) begin
      $display("code %0d: code moved %0.1f ps before DONE, one divided cycle is %0.1f ps",
               target, rise - last_change, period);
      failures++;
    end

    // FROZEN AFTER DONE
    ref_on = 1'b0;
    rises = 0;
    fork
      begin
        #(500000.0);
      end
      begin
        forever @(posedge done or code) rises++;
      end
    join_any
    disable fork;
    if (rises != 0 || done !== 1'b1) begin
      $display("code %0d: %0d changes of code or DONE after DONE", target, rises);
      failures++;
    end
  endtask

  initial begin
    for (int target = 0; target < 64; target++) calibrate(target);
    $display("cal_codes failures = %0d", failures);
    $finish;
  end

endmodule

// Self-checking bench of the search, with laws and codes from the Python model.

`timescale 1ps / 1fs

module cal_tb;

  localparam realtime REF_HALF = 10000.0;           // 50 MHz
  localparam realtime REF_PERIOD = 2.0 * REF_HALF;
  localparam int SEARCH_EDGES = 8 + 6 * 17;         // settle wait, then an opening and 16 edges a bit
  localparam realtime SHORTEST = (SEARCH_EDGES - 1) * REF_PERIOD;
  localparam realtime TIMEOUT = 4.0e6;
  localparam realtime START = 5123.0;               // release after the reference starts
  localparam realtime DISTURB = 1.01e6;             // middle of the third window
  localparam realtime GLITCH = 2000.0;
  localparam realtime RUNNING = 1.0e6;              // held with the reference on, then off
  localparam realtime STOPPED = 0.5e6;
  localparam realtime STALL = 10.0e6;

  // RST_N is low and EN high from time 0, so the logic sees no reset edge.
  logic       clk = 1'b0;
  logic       refclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic [5:0] code;
  logic       done;
  logic       rc_on;
  logic       gate;
  logic       clr_n;

  logic       ref_on = 1'b0;
  logic       loaded = 1'b0;
  real        law [64];                             // ring frequency at each code, Hz

  // TRACK stays low and the oscillator absent, so the search alone drives the pins.
  sanderling_logic dut (.clk, .refclk, .rst_n, .en, .track(1'b0), .rcclk(1'b0), .count(11'd0), .code, .done, .rc_on,
                        .gate, .clr_n);

  // RING AND REFERENCE
  initial begin
    wait (loaded);
    forever begin
      #(1.0e12 / law[code]);
      clk = ~clk;
    end
  end

  initial forever begin
    wait (ref_on);
    refclk = 1'b1;
    #(REF_HALF);
    refclk = 1'b0;
    #(REF_HALF);
  end

  // MONITORS
  int      rises;           // DONE rises in the case
  int      moves;           // changes of CODE or DONE while watched
  logic    watching = 1'b0;
  realtime released;
  realtime risen;
  realtime last_change;
  realtime last_edge;
  realtime period;          // divided period before the latest edge

  // Each monitor waits in its own loop. An always block with a bare @(code)
  // is taken by Verilator for combinational logic and misses the changes.
  initial forever begin
    @(posedge clk);
    if (last_edge > 0) period = $realtime - last_edge;
    last_edge = $realtime;
  end

  initial forever begin
    @(code);
    last_change = $realtime;
  end

  initial forever begin
    @(posedge done);
    rises++;
    risen = $realtime;
  end

  initial forever begin
    @(code or done);
    if (watching) moves++;
  end

  // CASE FILE
  int    file;
  int    index = 0;
  int    failures = 0;
  string kind;
  int    expected;
  int    tolerance;
  real   phase;

  function automatic bit read_case();
    int fields;
    fields = $fscanf(file, "%s %d %d %f", kind, expected, tolerance, phase);
    if (fields <= 0) return 1'b0;
    if (fields != 4) $fatal(1, "case %0d: header reads %0d fields", index, fields);
    for (int at = 0; at < 64; at++) begin
      if ($fscanf(file, "%f", law[at]) != 1 || law[at] <= 0.0)
        $fatal(1, "case %0d: frequency of code %0d does not read", index, at);
    end
    return 1'b1;
  endfunction

  function automatic void fail(string text);
    $display("FAIL case %0d %s: %s", index, kind, text);
    failures++;
  endfunction

  // STEPS
  task automatic quiet();
    ref_on = 1'b0;
    en = 1'b0;
    rst_n = 1'b1;
    #(2.0 * REF_PERIOD);
  endtask

  // The reference starts a fixed fraction of a divided period after a ring
  // edge, which sets the phase of every window that follows.
  task automatic release_at_phase();
    @(posedge clk);
    #(phase);
    ref_on = 1'b1;
    #(START);
    rises = 0;
    released = $realtime;
    en = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic await_done(output bit seen);
    fork
      wait (done);
      #(TIMEOUT);
    join_any
    disable fork;
    seen = done;
  endtask

  task automatic disturb(bit by_enable);
    #(DISTURB);
    if (by_enable) en = 1'b0;
    else rst_n = 1'b0;
    #(1.0);
    if (code != 0 || done) fail($sformatf("code %0d and DONE %0d held through the reset", code, done));
    if (by_enable) #(50000.0);
    else #(GLITCH - 1.0);
    released = $realtime;
    en = 1'b1;
    rst_n = 1'b1;
  endtask

  // CHECKS
  task automatic check_landing();
    bit seen;
    realtime lead;

    await_done(seen);
    if (!seen) begin
      fail($sformatf("no DONE %0.2f us after the release", TIMEOUT / 1.0e6));
      return;
    end
    #(1.0);

    if (int'(code) > expected + tolerance || int'(code) < expected - tolerance)
      fail($sformatf("landed on %0d, the model's code is %0d", code, expected));
    else if (int'(code) != expected)
      $display("note case %0d %s: landed on %0d, one code from the model's %0d", index, kind, code, expected);
    if (risen - released < SHORTEST)
      fail($sformatf("DONE %0.3f us after the release, a whole search takes %0.3f us",
                     (risen - released) / 1.0e6, SHORTEST / 1.0e6));
    lead = risen - last_change;
    if (lead < 0.99 * period)
      fail($sformatf("code moved %0.1f ps before DONE, one divided period is %0.1f ps", lead, period));

    moves = 0;
    watching = 1'b1;
    #(RUNNING);
    ref_on = 1'b0;
    #(STOPPED);
    watching = 1'b0;
    if (moves != 0) fail($sformatf("%0d changes of CODE or DONE after DONE", moves));
    if (rises != 1) fail($sformatf("DONE rose %0d times", rises));
    if (rc_on || gate || clr_n) fail($sformatf("RC_ON %0d, GATE %0d, CLR_N %0d with TRACK low", rc_on, gate, clr_n));
  endtask

  task automatic check_stall(realtime hold);
    logic [5:0] held;

    #(hold);
    held = code;
    moves = 0;
    watching = 1'b1;
    #(STALL);
    watching = 1'b0;
    if (int'(held) != expected) fail($sformatf("code stalled at %0d, expected %0d", held, expected));
    if (moves != 0 || done) fail($sformatf("%0d changes of CODE or DONE without a reference", moves));
  endtask

  // CASES
  initial begin
    string path;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no case file, give +cases=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    while (read_case()) begin
      if (kind == "held") begin
        if (index != 0) fail("reset is held from time 0 only in the first case");
      end else begin
        quiet();
      end
      loaded = 1'b1;

      case (kind)
        "held", "code", "realistic": begin
          release_at_phase();
          check_landing();
        end
        "enable", "glitch": begin
          release_at_phase();
          disturb(kind == "enable");
          check_landing();
        end
        "noref": begin
          en = 1'b1;
          check_stall(100000.0);
        end
        "refstop": begin
          release_at_phase();
          #(DISTURB);
          ref_on = 1'b0;
          check_stall(100000.0);
        end
        default: fail("unknown kind of case");
      endcase
      index++;
    end

    $fclose(file);
    $display("cal_tb: %0d cases, %0d failures", index, failures);
    $finish;
  end

endmodule

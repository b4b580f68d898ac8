// Self-checking bench of the drift tracker, with steps and codes from the Python model.

`timescale 1ps / 1fs

module track_tb;

  localparam realtime REF_HALF = 10000.0;           // 50 MHz
  localparam realtime TIMEOUT = 4.0e6;
  localparam realtime QUIET = 40000.0;
  localparam real     FIRST_EDGE_PERIODS = 1.0;     // oscillator's first rise after RC_ON, as the model's
  localparam real     PULSE_GAP_PERIODS = 3.0;      // TRACK low after a pulse, with the code watched
  localparam realtime HOLD = 1.0e6;                 // EN or RST_N held low
  localparam int      MAX_STEPS = 32;
  localparam int      RELEASE_EDGES = 3;            // two synchroniser edges, then CLR_N

  // RST_N is low and EN high from time 0, so the logic sees no reset edge.
  logic       clk;
  logic       divided = 1'b0;
  logic       refclk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic       track = 1'b0;
  logic       rcclk = 1'b0;
  logic [10:0] count;
  logic [5:0] code;
  logic       done;
  logic       rc_on;
  logic       gate;
  logic       clr_n;

  logic       loaded = 1'b0;
  logic       present = 1'b1;                       // oscillator fitted
  real        law [64];                             // ring frequency at each code, Hz
  real        ring_drift = 1.0;
  real        oscillator_drift = 1.0;
  real        oscillator_hz;
  int         counted = 0;                          // behavioural counter

  sanderling_logic dut (.clk, .refclk, .rst_n, .en, .track, .rcclk, .count, .code, .done, .rc_on, .gate,
                        .clr_n);

  // RING, DIVIDER AND COUNTER
  // The search's divider is reset by EN AND NOT DONE, so its clock stops at
  // DONE, while the counter keeps counting the divided ring behind GATE.
  assign clk = divided & en & ~done;
  assign count = counted[10:0];

  initial begin
    wait (loaded);
    forever begin
      #(1.0e12 / (law[code] * ring_drift));
      divided = ~divided;
    end
  end

  initial forever begin
    @(posedge divided or negedge clr_n);
    if (!clr_n) counted = 0;
    else if (gate) counted++;
  end

  // REFERENCE AND OSCILLATOR
  initial forever begin
    #(REF_HALF);
    refclk = ~refclk;
  end

  function automatic realtime oscillator_half();
    return 0.5e12 / (oscillator_hz * oscillator_drift);
  endfunction

  // The oscillator's first rising edge comes one period after RC_ON, while
  // its bias line settles, and it stops at once when RC_ON falls.
  initial forever begin
    wait (rc_on && present);
    fork
      begin
        #(2.0 * FIRST_EDGE_PERIODS * oscillator_half());
        forever begin
          rcclk = 1'b1;
          #(oscillator_half());
          rcclk = 1'b0;
          #(oscillator_half());
        end
      end
      wait (!(rc_on && present));
    join_any
    disable fork;
    rcclk = 1'b0;
  end

  // MONITORS
  int         rises;            // DONE rises since the release
  int         moves;            // code changes while watched
  int         jumps;            // changes by more than one code
  int         reversals;        // changes against the one before
  int         direction;
  int         schedule_errors;  // rcclk edges with GATE or CLR_N off the schedule
  int         absent_edges;     // GATE or CLR_N rises without an oscillator
  int         oscillator_edges; // rcclk edges since RC_ON rose
  int         position;         // rcclk edges since CLR_N rose
  logic       watching = 1'b0;
  logic [5:0] previous = '0;

  // Each monitor waits in its own loop. An always block with a bare @(code)
  // is taken by Verilator for combinational logic and misses the changes.
  initial forever begin
    @(code);
    if (watching) begin
      moves++;
      if (int'(code) - int'(previous) != 1 && int'(previous) - int'(code) != 1) jumps++;
      else if (direction != 0 && int'(code) - int'(previous) != direction) reversals++;
      direction = int'(code) - int'(previous);
    end
    previous = code;
  end

  initial forever begin
    @(posedge done);
    rises++;
  end

  initial forever begin
    @(posedge gate or posedge clr_n);
    if (!present) absent_edges++;
  end

  // GATE and CLR_N are read just after each rcclk edge, once the logic has
  // settled. CLR_N rises on the third edge after RC_ON, GATE two edges later,
  // and then GATE is high for two edges and low for one.
  initial forever begin
    @(posedge rcclk);
    #(1.0);
    if (!rc_on) begin
      oscillator_edges = 0;
    end else begin
      oscillator_edges++;
      if (!clr_n) begin
        if (gate || oscillator_edges >= RELEASE_EDGES) schedule_errors++;
        position = -1;
      end else begin
        position++;
        if (position == 0 && oscillator_edges != RELEASE_EDGES) schedule_errors++;
        if (gate != (position >= 2 && (position - 2) % 3 != 2)) schedule_errors++;
      end
    end
  end

  initial forever begin
    wait (!rc_on);
    oscillator_edges = 0;
    wait (rc_on);
  end

  // CASE FILE
  int    file;
  int    index = 0;
  int    failures = 0;
  string kind;
  int    steps;
  string names [MAX_STEPS];
  real   first [MAX_STEPS];
  real   second [MAX_STEPS];
  real   third [MAX_STEPS];

  function automatic bit read_case();
    int fields;
    fields = $fscanf(file, "%s %f %d", kind, oscillator_hz, steps);
    if (fields <= 0) return 1'b0;
    if (fields != 3) $fatal(1, "case %0d: header reads %0d fields", index, fields);
    if (oscillator_hz <= 0.0 || steps <= 0 || steps > MAX_STEPS)
      $fatal(1, "case %0d: oscillator %f Hz and %0d steps", index, oscillator_hz, steps);
    for (int at = 0; at < 64; at++) begin
      if ($fscanf(file, "%f", law[at]) != 1 || law[at] <= 0.0)
        $fatal(1, "case %0d: frequency of code %0d does not read", index, at);
    end
    for (int at = 0; at < steps; at++) begin
      if ($fscanf(file, "%s %f %f %f", names[at], first[at], second[at], third[at]) != 4)
        $fatal(1, "case %0d: step %0d does not read", index, at);
    end
    return 1'b1;
  endfunction

  function automatic void fail(int step, string text);
    $display("FAIL case %0d %s: step %0d %s: %s", index, kind, step, names[step], text);
    failures++;
  endfunction

  function automatic void check_enable(int step);
    if (rc_on != (en & rst_n & done & track))
      fail(step, $sformatf("RC_ON %0d with EN %0d, RST_N %0d, DONE %0d, TRACK %0d", rc_on, en, rst_n, done, track));
  endfunction

  function automatic void check_schedule(int step);
    if (schedule_errors != 0) fail(step, $sformatf("%0d oscillator edges with GATE or CLR_N off the schedule",
                                                   schedule_errors));
    if (absent_edges != 0) fail(step, $sformatf("GATE or CLR_N rose %0d times without an oscillator",
                                                absent_edges));
    schedule_errors = 0;
    absent_edges = 0;
  endfunction

  function automatic void watch();
    moves = 0;
    jumps = 0;
    reversals = 0;
    direction = 0;
    watching = 1'b1;
  endfunction

  // STEPS
  task automatic quiet();
    en = 1'b0;
    rst_n = 1'b1;
    track = 1'b0;
    present = 1'b1;
    ring_drift = 1.0;
    oscillator_drift = 1.0;
    #(QUIET);
  endtask

  task automatic release_logic(int step, bit tracking, int expected);
    track = tracking;
    rises = 0;
    en = 1'b1;
    rst_n = 1'b1;
    fork
      wait (done);
      #(TIMEOUT);
    join_any
    disable fork;
    #(1.0);
    if (!done) begin
      fail(step, $sformatf("no DONE %0.2f us after the release", TIMEOUT / 1.0e6));
      return;
    end
    if (int'(code) != expected) fail(step, $sformatf("landed on %0d, the model's code is %0d", code, expected));
    check_enable(step);
  endtask

  function automatic void check_walk(int step, int expected, int expected_moves);
    if (int'(code) != expected) fail(step, $sformatf("code %0d, the model's code is %0d", code, expected));
    if (moves != expected_moves) fail(step, $sformatf("%0d code changes, the model walks %0d", moves, expected_moves));
    if (jumps != 0 || reversals != 0) fail(step, $sformatf("%0d jumps and %0d reversals of the code", jumps, reversals));
    if (!done || rises != 1) fail(step, $sformatf("DONE %0d after %0d rises", done, rises));
    check_enable(step);
    check_schedule(step);
  endfunction

  task automatic run_windows(int step, int windows, int expected, int expected_moves);
    watch();
    #(6.0 * windows * oscillator_half());
    watching = 1'b0;
    check_walk(step, expected, expected_moves);
  endtask

  task automatic set_track(int step, bit tracking);
    logic [5:0] held;

    held = code;
    track = tracking;
    #(1.0);
    check_enable(step);
    if (!tracking && (gate || clr_n)) fail(step, $sformatf("GATE %0d and CLR_N %0d after TRACK fell", gate, clr_n));
    if (code != held) fail(step, $sformatf("code moved from %0d to %0d with TRACK", held, code));
  endtask

  // TRACK high for a number of oscillator periods, then low for the gap, with
  // the code watched throughout.
  task automatic pulse(int step, real periods, int expected, int expected_moves);
    if (track) begin
      fail(step, "TRACK is already high");
      return;
    end
    watch();
    track = 1'b1;
    #(2.0 * periods * oscillator_half());
    track = 1'b0;
    #(1.0);
    if (rc_on || gate || clr_n) fail(step, $sformatf("RC_ON %0d, GATE %0d and CLR_N %0d after TRACK fell",
                                                     rc_on, gate, clr_n));
    #(2.0 * PULSE_GAP_PERIODS * oscillator_half());
    watching = 1'b0;
    check_walk(step, expected, expected_moves);
  endtask

  task automatic drop(int step, bit by_enable);
    if (by_enable) en = 1'b0;
    else rst_n = 1'b0;
    #(1.0);
    if (code != 0 || done || rc_on || gate || clr_n)
      fail(step, $sformatf("code %0d, DONE %0d, RC_ON %0d, GATE %0d, CLR_N %0d held through the reset",
                           code, done, rc_on, gate, clr_n));
    watch();
    #(HOLD);
    watching = 1'b0;
    if (moves != 0 || done || rc_on || gate || clr_n)
      fail(step, $sformatf("%0d code changes, DONE %0d, RC_ON %0d, GATE %0d with %s low",
                           moves, done, rc_on, gate, by_enable ? "EN" : "RST_N"));
    check_schedule(step);
  endtask

  // CASES
  initial begin
    string path;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no case file, give +cases=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    while (read_case()) begin
      if (index != 0) quiet();
      loaded = 1'b1;
      schedule_errors = 0;
      absent_edges = 0;

      for (int step = 0; step < steps; step++) begin
        case (names[step])
          "release":    release_logic(step, first[step] != 0.0, int'(second[step]));
          "windows":    run_windows(step, int'(first[step]), int'(second[step]), int'(third[step]));
          "drift": begin
            ring_drift = first[step];
            oscillator_drift = second[step];
          end
          "track":      set_track(step, first[step] != 0.0);
          "pulse":      pulse(step, first[step], int'(second[step]), int'(third[step]));
          "enable":     drop(step, 1'b1);
          "reset":      drop(step, 1'b0);
          "oscillator": present = first[step] != 0.0;
          default:      fail(step, "unknown step");
        endcase
      end
      index++;
    end

    $fclose(file);
    $display("track_tb: %0d cases, %0d failures", index, failures);
    $finish;
  end

endmodule

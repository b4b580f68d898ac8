// Drift tracker that holds the divided ring's count over two reference-oscillator periods.

module sanderling_track (
    input  logic        rcclk,       // reference oscillator, running while rc_on is high
    input  logic        rst_n,
    input  logic        en,
    input  logic        track,
    input  logic        done,
    input  logic [5:0]  search_code, // frozen from DONE on
    input  logic [10:0] count,       // divided cycles modulo 2048, still while the gate is low
    output logic [5:0]  code,
    output logic        rc_on,
    output logic        gate,
    output logic        clr_n
);

  // H = (N0 >> 7) + 2 follows N0, so that it stays above half the largest
  // count step, about 1.6% of N0, at every N0 from about 640 to 1,100.
  localparam int unsigned HYSTERESIS_SHIFT = 7;
  localparam int unsigned HYSTERESIS_BASE = 2;

  // Every state below must be all zero in reset, and the zero state keeps
  // the gate low and the counter cleared.
  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    SETTLE  = 3'd1,
    SETTLED = 3'd2,
    OPEN    = 3'd3,
    OPENED  = 3'd4,
    CLOSED  = 3'd5
  } state_t;

  // OSCILLATOR ENABLE
  // Combinational, because the oscillator must run before the tracker has a clock.
  assign rc_on = rst_n & en & done & track;

  // RELEASE SYNCHRONISER
  // The sequencer is cleared by DONE AND TRACK, so TRACK falling stops the
  // windows at once, and a window cut short makes no decision. N0 and the
  // tracked code are cleared through DONE alone, which the search's reset
  // synchroniser clears as soon as EN or RST_N falls. DONE is a flop, so a
  // reset held from power-up reaches them in a four-state simulation too,
  // where a reset pin low from time 0 shows no edge.
  logic       release_n;
  logic [1:0] release_pipe;
  logic       running;

  assign release_n = done & track;

  always_ff @(posedge rcclk or negedge release_n) begin
    if (!release_n) release_pipe <= 2'b00;
    else            release_pipe <= {release_pipe[0], 1'b1};
  end

  assign running = release_pipe[1];

  // COUNT READING
  // The count is taken on the falling edge in the middle of the closed
  // period, when it has been still for half a period. The arithmetic then
  // works from this register, because the count lines move at the divided
  // ring's rate through every window and would keep the whole cone switching.
  state_t      state;
  logic [10:0] held_count;

  always_ff @(negedge rcclk or negedge running) begin
    if (!running)             held_count <= '0;
    else if (state == CLOSED) held_count <= count;
  end

  // WINDOW ARITHMETIC
  // The counter holds the whole count modulo 2048, and a window is about 640
  // to 1,100 counts, so the difference of two readings modulo 2048 is the
  // window's count exactly. N - N0 is taken unwrapped, one bit wider than
  // the count, so that a ring that moved by the whole frozen swing while
  // TRACK was low still reads with its sign.
  logic               learned;
  logic [10:0]        learned_count;  // N0
  logic [10:0]        last_count;     // count at the previous reading
  logic [10:0]        window_count;   // N
  logic signed [11:0] offset;         // N - N0
  logic signed [11:0] hysteresis;     // H
  logic               sample;
  logic               fast;
  logic               slow;

  assign window_count = held_count - last_count;
  assign offset       = $signed({1'b0, window_count}) - $signed({1'b0, learned_count});
  assign hysteresis   = $signed(12'(learned_count >> HYSTERESIS_SHIFT) + 12'(HYSTERESIS_BASE));
  assign sample       = state == CLOSED;
  assign fast         = sample & learned & (offset >= hysteresis);
  assign slow         = sample & learned & (offset <= -hysteresis);

  // SEQUENCER
  // Each window is decided at the edge that ends the closed period, and the
  // gate opens again at that edge, so the next window runs wholly at the new
  // code.
  always_ff @(posedge rcclk or negedge running) begin
    if (!running) begin
      state      <= IDLE;
      gate       <= 1'b0;
      clr_n      <= 1'b0;
      last_count <= '0;
    end else begin
      clr_n <= 1'b1;

      unique case (state)
        IDLE:    state <= SETTLE;
        SETTLE:  state <= SETTLED;
        SETTLED: begin
          gate  <= 1'b1;
          state <= OPEN;
        end
        OPEN:    state <= OPENED;
        OPENED:  begin
          gate  <= 1'b0;
          state <= CLOSED;
        end
        CLOSED:  begin
          last_count <= held_count;
          gate       <= 1'b1;
          state      <= OPEN;
        end
        default: state <= IDLE;
      endcase
    end
  end

  // LEARNED COUNT
  // N0 is the first whole window after TRACK is first high with DONE. It is
  // kept while TRACK is low, so each later rise of TRACK resumes the windows
  // against it, and it is cleared only through DONE, with the tracked code.
  always_ff @(posedge rcclk or negedge done) begin
    if (!done) begin
      learned       <= 1'b0;
      learned_count <= '0;
    end else if (sample && !learned) begin
      learned_count <= window_count;
      learned       <= 1'b1;
    end
  end

  // TRACKED CODE
  // Only EN and RST_N clear the code, through DONE, so it holds while TRACK
  // is low. The search's code is taken at the first edge after the
  // sequencer leaves IDLE, which only a released sequencer does.
  logic       taken_over;
  logic [5:0] tracked;

  always_ff @(posedge rcclk or negedge done) begin
    if (!done) begin
      taken_over <= 1'b0;
      tracked    <= '0;
    end else if (!taken_over) begin
      if (state == SETTLE) begin
        tracked    <= search_code;
        taken_over <= 1'b1;
      end
    end else if (fast && tracked != 6'd0) begin
      tracked <= tracked - 6'd1;
    end else if (slow && tracked != 6'd63) begin
      tracked <= tracked + 6'd1;
    end
  end

  assign code = taken_over ? tracked : search_code;

endmodule

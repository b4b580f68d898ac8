// Binary-search trim of the ring against the reference clock.

module sanderling_cal (
    input  logic       clk,     // divided ring clock
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       en,
    output logic [5:0] code,
    output logic       done
);

  localparam int unsigned SETTLE_CYCLES = 8;
  localparam int unsigned WINDOW_CYCLES = 16;
  localparam logic [7:0] TARGET = 8'd128;

  // Every state below must be all zero in reset, because Verilator starts
  // every variable at 0 and never sees an edge on a reset low from time 0.
  typedef enum logic [1:0] {
    WAIT   = 2'd0,
    SETTLE = 2'd1,
    COUNT  = 2'd2,
    FINISH = 2'd3
  } state_t;

  // RESET SYNCHRONISER
  logic       reset_in_n;
  logic [1:0] reset_pipe;
  logic       reset_n;

  assign reset_in_n = rst_n & en;

  always_ff @(posedge clk or negedge reset_in_n) begin
    if (!reset_in_n) reset_pipe <= 2'b00;
    else             reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // REFERENCE SYNCHRONISER
  logic [1:0] ref_pipe;
  logic       ref_last;
  logic       ref_rise;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ref_pipe <= 2'b00;
      ref_last <= 1'b0;
    end else begin
      ref_pipe <= {ref_pipe[0], refclk};
      ref_last <= ref_pipe[1];
    end
  end

  assign ref_rise = ref_pipe[1] & ~ref_last;

  // SEARCH
  state_t     state;
  logic [3:0] edges;       // reference edges seen in this phase
  logic [2:0] position;    // bit under trial
  logic [7:0] cycles;      // divided cycles in the window, saturating

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= WAIT;
      edges    <= '0;
      position <= '0;
      cycles   <= '0;
      code     <= '0;
      done     <= 1'b0;
    end else begin
      if (cycles != 8'hff) cycles <= cycles + 8'd1;

      unique case (state)
        WAIT: if (ref_rise) begin
          if (edges == 4'(SETTLE_CYCLES - 1)) begin
            edges    <= '0;
            position <= 3'd5;
            code     <= 6'b100000;
            state    <= SETTLE;
          end else begin
            edges <= edges + 4'd1;
          end
        end

        // Load 1 on the opening edge, so the count at the closing edge is
        // the number of divided periods between the two edges.
        SETTLE: if (ref_rise) begin
          cycles <= 8'd1;
          state  <= COUNT;
        end

        COUNT: if (ref_rise) begin
          if (edges == 4'(WINDOW_CYCLES - 1)) begin
            edges <= '0;
            if (cycles > TARGET) code[position] <= 1'b0;
            if (position == 3'd0) begin
              state <= FINISH;
            end else begin
              code[position - 3'd1] <= 1'b1;
              position              <= position - 3'd1;
              state                 <= SETTLE;
            end
          end else begin
            edges <= edges + 4'd1;
          end
        end

        // DONE rises one divided cycle after the last code write, so a host
        // that latches the code on DONE never sees bit 0 still moving.
        FINISH: done <= 1'b1;
      endcase
    end
  end

endmodule

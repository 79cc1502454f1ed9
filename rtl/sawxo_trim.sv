// sawxo_trim: production load-code search of the SAWXO oscillator.
//
// One clock, clk_ref (10 MHz tester reference). xo_clk is CLK_OUT of the
// oscillator: asynchronous to clk_ref, synchronised by two flops and counted
// by its rising edges. load_code drives LOAD[7:0] of the oscillator.
//
// Procedure (a rising edge of start begins it, and restarts one under way):
//   1. code 128; wait N_SETTLE crystal cycles for the amplitude to settle.
//   2. for each bit from 7 down to 0: set it, wait N_WAIT crystal cycles,
//      count clk_ref cycles over N_COUNT crystal cycles; keep the bit if the
//      count is below NOMINAL (the crystal runs fast: more load).
//   3. count again at the final code c and at its neighbours c-1 and c+1
//      (inside 0..255), each after N_WAIT; keep the code whose count is
//      closest to NOMINAL (the earlier one of equal distance: c first).
//   4. done = 1; load_code held until the next start.
// A crystal outside the bank's range ends at code 0 (too slow at every code)
// or 255 (too fast at every code), with done.
// Dead or stopped xo_clk: each phase has a clk_ref time-out; when one runs
// out the search ends with done = 1 and load_code = 128 (the middle of the
// bank, the code after reset).
// Time at the defaults, from the first crystal edge: 2.0 s settling, 11
// counts of 0.25 s and 10 waits of 0.125 s: 6.0 s.
//
// Reset: rst_n, asynchronous, active low: load_code = 128, done = 0.

module sawxo_trim #(
  // 65,536 crystal cycles = 2.0 s at 32.768 kHz: the amplitude (and so the
  // frequency's pull through the gm) settles before the first count (second
  // review of the plan, S2)
  parameter int unsigned N_SETTLE = 65536,
  // 4,096 crystal cycles = 125 ms after every code change: the codestep row
  // bounds the recovery after the MSB switches at 100 ms; its worst figure is
  // 66.0 ms at ss_cold (sign-off run of commit bdb430f) (L5)
  parameter int unsigned N_WAIT = 4096,
  // 8,192 crystal cycles = 0.25 s counted: 0.4 ppm a clk_ref count
  parameter int unsigned N_COUNT = 8192,
  // clk_ref cycles over N_COUNT crystal cycles at 32,768.000 Hz:
  // 10 MHz x 8192 / 32768 Hz
  parameter int unsigned NOMINAL = 2500000,
  // time-out of the settle phase, clk_ref cycles: 6.0 s, twice the 2.0 s
  // settle plus a start-up of up to 1 s before CLK_OUT toggles (envelope time
  // constant 2 L1 / (|Rneg| - R1) ~ 80 ms, ~12 of them from noise to 100 mV)
  parameter int unsigned TO_SETTLE = 60000000,
  // time-out of a wait or count phase: clk_ref cycles a crystal cycle may
  // take, twice the nominal 305.2
  parameter int unsigned TO_PER_XO = 611
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  input  logic       xo_clk,
  output logic [7:0] load_code,
  output logic       done
);

  localparam int unsigned TO_WAIT  = N_WAIT * TO_PER_XO;
  localparam int unsigned TO_COUNT = N_COUNT * TO_PER_XO;
  localparam int unsigned TO_MAX   = (TO_SETTLE > TO_WAIT)
                                     ? ((TO_SETTLE > TO_COUNT) ? TO_SETTLE : TO_COUNT)
                                     : ((TO_WAIT > TO_COUNT) ? TO_WAIT : TO_COUNT);
  localparam int unsigned N_MAX    = (N_SETTLE > N_WAIT)
                                     ? ((N_SETTLE > N_COUNT) ? N_SETTLE : N_COUNT)
                                     : ((N_WAIT > N_COUNT) ? N_WAIT : N_COUNT);
  localparam int TW = $clog2(TO_MAX + 1);   // timer and count width
  localparam int EW = $clog2(N_MAX + 1);    // crystal edge counter width

  localparam logic [7:0] CODE_MID = 8'd128;

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_WAIT, S_COUNT, S_DONE} state_t;

  // step: 0..7 decide bit 7-step; 8, 9, 10 count codes c, c-1, c+1
  // (step 9 is STEP_C + 1)
  localparam logic [3:0] STEP_C  = 4'd8;
  localparam logic [3:0] STEP_CP = 4'd10;

  state_t      state;
  logic [3:0]  step;
  logic [7:0]  code;       // the code on load_code
  logic [7:0]  code_c;     // the binary search's result
  logic [7:0]  best_code;
  logic [TW-1:0] best_err;
  logic [TW-1:0] tmr;      // clk_ref cycles since the phase began
  logic [EW-1:0] edges;    // crystal rising edges in the phase
  logic        start_q;
  logic [2:0]  xo_s;       // two synchroniser flops and the edge detector's

  assign load_code = code;

  // ---- xo_clk: two-flop synchroniser, rising-edge detect ----
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) xo_s <= 3'b000;
    else        xo_s <= {xo_s[1:0], xo_clk};
  end
  wire xo_rise = xo_s[1] & ~xo_s[2];

  wire start_rise = start & ~start_q;

  // Phase limits
  logic [TW-1:0] to_limit;
  logic [EW-1:0] n_last;   // edge index that ends the phase (N - 1)
  always_comb begin
    case (state)
      S_SETTLE: begin to_limit = TW'(TO_SETTLE); n_last = EW'(N_SETTLE - 1); end
      S_WAIT:   begin to_limit = TW'(TO_WAIT);   n_last = EW'(N_WAIT - 1);   end
      default:  begin to_limit = TW'(TO_COUNT);  n_last = EW'(N_COUNT - 1);  end
    endcase
  end
  wire timeout  = (tmr >= to_limit);
  wire last_edge = xo_rise && (edges == n_last);

  // The count ends at the N_COUNT-th edge after the one that ended the wait;
  // tmr starts at 1 in the cycle after that edge, so it holds the number of
  // clk_ref cycles between the two edges.
  wire [TW-1:0] count = tmr;
  wire          fast  = (count < TW'(NOMINAL));
  wire [TW-1:0] err   = fast ? (TW'(NOMINAL) - count) : (count - TW'(NOMINAL));

  // Next code to count after step s has been decided, and the step it is
  // for. Steps that would leave 0..255 are skipped.
  logic [3:0] next_step;
  logic [7:0] next_code;
  logic [7:0] kept;        // code after the keep decision of a bit step
  wire  [2:0] bit_now  = 3'd7 - step[2:0];   // bit decided at this step
  wire  [2:0] bit_next = 3'd6 - step[2:0];   // bit set for the next one
  always_comb begin
    kept = code;
    if (step < STEP_C && !fast) kept[bit_now] = 1'b0;
    next_step = step + 4'd1;
    next_code = kept;
    if (step < 4'd7) begin
      next_code = kept | (8'd1 << bit_next);
    end else if (step == 4'd7) begin
      next_code = kept;                 // count the final code itself
    end else if (step == STEP_C) begin
      if (code_c != 8'd0) next_code = code_c - 8'd1;
      else begin next_step = STEP_CP; next_code = code_c + 8'd1; end
    end else begin                      // after c-1: c+1
      next_code = code_c + 8'd1;
    end
    if (next_step == STEP_CP && code_c == 8'd255) next_step = 4'd11;  // no c+1
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      step      <= 4'd0;
      code      <= CODE_MID;
      code_c    <= CODE_MID;
      best_code <= CODE_MID;
      best_err  <= '0;
      tmr       <= '0;
      edges     <= '0;
      start_q   <= 1'b0;
      done      <= 1'b0;
    end else begin
      start_q <= start;
      if (state != S_IDLE && state != S_DONE) begin
        tmr <= tmr + TW'(1);
        if (xo_rise) edges <= edges + EW'(1);
      end

      if (start_rise) begin
        state <= S_SETTLE;
        step  <= 4'd0;
        code  <= CODE_MID;
        done  <= 1'b0;
        tmr   <= '0;
        edges <= '0;
      end else begin
        case (state)
          S_SETTLE, S_WAIT: begin
            if (timeout) begin
              state <= S_DONE; code <= CODE_MID; done <= 1'b1;
            end else if (last_edge) begin
              state <= S_COUNT;
              tmr   <= TW'(1);
              edges <= '0;
            end
          end
          S_COUNT: begin
            if (timeout) begin
              state <= S_DONE; code <= CODE_MID; done <= 1'b1;
            end else if (last_edge) begin
              tmr   <= '0;
              edges <= '0;
              if (step == 4'd7) code_c <= kept;
              // best of c, c-1, c+1: c first, then only a strictly closer one
              if (step == STEP_C || (step > STEP_C && err < best_err)) begin
                best_code <= code;
                best_err  <= err;
              end
              if (next_step > STEP_CP) begin
                state <= S_DONE;
                done  <= 1'b1;
                code  <= (step > STEP_C && err < best_err) ? code : best_code;
              end else begin
                state <= S_WAIT;
                step  <= next_step;
                code  <= next_code;
              end
            end
          end
          default: ;                    // S_IDLE, S_DONE: hold
        endcase
      end
    end
  end

endmodule

// KADRIX conversion control

module kadrix_ctrl #(
  parameter int WARMUP = 32,
  parameter int MIN_COUNT = 64
) (
  input  logic        clk_ref,
  input  logic        clk_sen,
  input  logic        en,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] ncount,
  input  logic        test,
  output logic [19:0] code,
  output logic        done,
  output logic        ref_test
);

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    HOLD,
    DRAIN
  } window_state_t;

  // Combine the asynchronous clears
  logic clear_n;
  assign clear_n = en & rst_n;

  // Synchronise reset release per domain
  logic [1:0] ref_reset_sync;
  logic [1:0] sen_reset_sync;
  logic       ref_rst_n;
  logic       sen_rst_n;

  always_ff @(posedge clk_ref or negedge clear_n)
    if (!clear_n) ref_reset_sync <= '0;
    else          ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_sen or negedge clear_n)
    if (!clear_n) sen_reset_sync <= '0;
    else          sen_reset_sync <= {sen_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign sen_rst_n = sen_reset_sync[1];

  // Capture start edges and ncount on start itself
  // The request is a two-bit Gray count of start edges, so two edges that
  // fall between reference samples can not cancel each other out as a single
  // toggle would.
  logic [1:0]  request_gray;
  logic [15:0] ncount_held;

  always_ff @(posedge start or negedge clear_n)
    if (!clear_n) begin
      request_gray <= '0;
      ncount_held  <= '0;
    end else begin
      request_gray <= {request_gray[0], ~request_gray[1]};
      ncount_held  <= ncount;
    end

  // Synchronise the request into the reference domain
  logic [1:0] request_meta;
  logic [1:0] request_sync;
  logic [1:0] accepted_gray;
  logic       pending;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      request_meta <= '0;
      request_sync <= '0;
    end else begin
      request_meta <= request_gray;
      request_sync <= request_meta;
    end

  // An unaccepted start edge holds done low without waiting for a clock.
  // Only one Gray bit changes per edge on either side, and the flag only
  // clears done, so a glitch while it settles does no harm.
  assign pending = request_gray != accepted_gray;

  // Count warm-up cycles
  logic [$clog2(WARMUP+1)-1:0] warmup_count;
  logic                        ready;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      warmup_count <= '0;
      ready        <= 1'b0;
    end else if (!ready) begin
      warmup_count <= warmup_count + 1'b1;
      ready        <= warmup_count == WARMUP - 1;
    end

  // Return the sensor window to the reference domain
  logic window;
  logic sen_window;
  logic [1:0] returned_sync;
  logic       returned;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) returned_sync <= '0;
    else            returned_sync <= {returned_sync[0], sen_window};

  assign returned = returned_sync[1];

  // Accept requests and run the window
  window_state_t state;
  logic          accept;
  logic          zero_request;
  logic          queued;
  logic          valid;
  logic          seen;
  logic          empty;
  logic          finish;
  logic          finish_zero;
  logic [15:0]   length;
  logic [15:0]   remaining;

  assign accept       = ready && (request_sync != accepted_gray);
  assign zero_request = ncount_held == '0;
  assign finish       = (state == DRAIN) && seen && !returned && valid;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      accepted_gray <= '0;
      state         <= IDLE;
      window        <= 1'b0;
      queued        <= 1'b0;
      valid         <= 1'b0;
      seen          <= 1'b0;
      empty         <= 1'b0;
      finish_zero   <= 1'b0;
      length        <= '0;
      remaining     <= '0;
    end else begin
      finish_zero <= 1'b0;

      if (accept) begin
        accepted_gray <= request_sync;
        valid         <= 1'b0;
        empty         <= zero_request;
        finish_zero   <= zero_request;
        queued        <= !zero_request;
        length        <= (ncount_held < MIN_COUNT) ? 16'(MIN_COUNT) : ncount_held;
      end

      case (state)
        IDLE:
          if (queued && !accept && !returned) begin
            window    <= 1'b1;
            remaining <= length - 1'b1;
            queued    <= 1'b0;
            valid     <= 1'b1;
            seen      <= 1'b0;
            state     <= OPEN;
          end

        OPEN: begin
          if (returned) seen <= 1'b1;

          // Abandon the window on restart, but keep it up until the sensor
          // domain has seen it, or that domain could miss the gap and count
          // on into the next window.
          if (accept) begin
            if (seen || returned) begin
              window <= 1'b0;
              state  <= DRAIN;
            end else begin
              state  <= HOLD;
            end
          end else if (remaining == '0) begin
            window <= 1'b0;
            state  <= DRAIN;
          end else begin
            remaining <= remaining - 1'b1;
          end
        end

        HOLD:
          if (returned) begin
            seen   <= 1'b1;
            window <= 1'b0;
            state  <= DRAIN;
          end

        DRAIN: begin
          if (returned) seen <= 1'b1;
          if (seen && !returned) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

  // Raise done after the returned window has fallen
  logic done_clear_n;

  assign done_clear_n = ref_rst_n & ~pending;

  always_ff @(posedge clk_ref or negedge done_clear_n)
    if (!done_clear_n)                          done <= 1'b0;
    else if ((finish || finish_zero) && !accept) done <= 1'b1;

  // Synchronise the window into the sensor domain
  logic [1:0] window_sync;
  logic       counting;
  logic [19:0] count;

  always_ff @(posedge clk_sen or negedge sen_rst_n)
    if (!sen_rst_n) begin
      window_sync <= '0;
      counting    <= 1'b0;
      count       <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      counting    <= window_sync[1];
      if (window_sync[1] && !counting) count <= 20'd1;
      else if (window_sync[1] && !(&count)) count <= count + 1'b1;
    end

  assign sen_window = window_sync[1];

  // Show zero for an empty conversion
  assign code = empty ? '0 : count;

  // Divide the reference clock for trim
  // The divider runs on to its next wrap after test falls, so ref_test
  // never ends in a short pulse.
  logic [1:0] test_sync;
  logic [3:0] divider;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      test_sync <= '0;
      divider   <= '0;
    end else begin
      test_sync <= {test_sync[0], test};
      if (test_sync[1] || divider != '0) divider <= divider + 1'b1;
    end

  assign ref_test = divider[3];

endmodule

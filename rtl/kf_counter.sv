// Test-mode frequency counter: counts div_clk edges while a window of exactly 100 ref_clk
// cycles (4 us) is open, so that f_LO = count x 32 MHz. The window is opened by ref_clk and
// passed into the div_clk domain through two flops. Once its close has come back through
// two more flops, the held count is copied across and valid rises. If the div_clk side
// never answers, valid rises with count 0.
module kf_counter (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       start,
  output logic [9:0] count,
  output logic       valid
);

  localparam int WINDOW_CYCLES = 100;
  localparam int ANSWER_CYCLES = 16;

  typedef enum logic [1:0] {IDLE, ARM, OPEN, CLOSE} state_t;

  // reset: asserted at once, released on each domain's own clock
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic       ref_rst_n;
  logic       div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  // With div_clk stopped the div_clk side stays in reset after rst_n rises; it leaves
  // reset within two edges once div_clk runs again.
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // start synchroniser and rising-edge detect
  logic [2:0] start_sync;
  logic       start_rise;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) start_sync <= '0;
    else            start_sync <= {start_sync[1:0], start};

  assign start_rise = start_sync[1] & ~start_sync[2];

  // window back from the div_clk side
  logic       div_window;
  logic [1:0] answer_sync;
  logic       answer, answer_last;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      answer_sync <= '0;
      answer_last <= 1'b0;
    end else begin
      answer_sync <= {answer_sync[0], div_window};
      answer_last <= answer;
    end

  assign answer = answer_sync[1];

  // window, time-out and result
  state_t     state;
  logic [6:0] ticks;
  logic       window;
  logic       answered;
  logic [9:0] div_count;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state    <= IDLE;
      ticks    <= '0;
      window   <= 1'b0;
      answered <= 1'b0;
      count    <= '0;
      valid    <= 1'b0;
    end else if (start_rise) begin
      state    <= ARM;
      ticks    <= '0;
      window   <= 1'b0;
      answered <= 1'b0;
      count    <= '0;
      valid    <= 1'b0;
    end else begin
      case (state)
        // the previous window must be closed on the div_clk side before a new one opens
        ARM:
          if (!answer || ticks == ANSWER_CYCLES - 1) begin
            state  <= OPEN;
            ticks  <= '0;
            window <= 1'b1;
          end else begin
            ticks <= ticks + 1'b1;
          end

        OPEN: begin
          if (answer & ~answer_last) answered <= 1'b1;
          if (ticks == WINDOW_CYCLES - 1) begin
            state  <= CLOSE;
            ticks  <= '0;
            window <= 1'b0;
          end else begin
            ticks <= ticks + 1'b1;
          end
        end

        // div_count is still by the time the window's close has come back
        CLOSE:
          if (answered && !answer) begin
            state <= IDLE;
            count <= div_count;
            valid <= 1'b1;
          end else if (ticks == ANSWER_CYCLES - 1) begin
            state <= IDLE;
            count <= '0;
            valid <= 1'b1;
          end else begin
            ticks <= ticks + 1'b1;
          end

        default: ;
      endcase
    end

  // div_clk side: window synchroniser and saturating edge count
  logic [1:0] window_sync;
  logic       window_last;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      window_sync <= '0;
      window_last <= 1'b0;
      div_count   <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      window_last <= window_sync[1];
      if (window_sync[1] && !window_last) div_count <= 10'd1;
      else if (window_sync[1] && div_count != 10'h3ff) div_count <= div_count + 1'b1;
    end

  assign div_window = window_sync[1];

endmodule

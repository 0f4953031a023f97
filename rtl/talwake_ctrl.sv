module talwake_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       lo_div4,
  input  logic [7:0] target,
  input  logic       decision,
  output logic [3:0] code,
  output logic       comp_clk,
  output logic       ready,
  output logic       mark
);

  localparam int WaitCycles     = 8;
  localparam int SettleCycles   = 1;
  localparam int CountCycles    = 16;
  localparam int TransferCycles = 2;
  localparam int FinalCycles    = 9;

  typedef enum logic [2:0] {
    Idle, Wait, Settle, Count, Transfer, Final, Listen
  } state_t;

  // reset release, synchronised to the reference
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // edge counter in the lo_div4 domain
  logic       window;
  logic [1:0] window_sync;
  logic       window_last;
  logic [8:0] edges;

  always_ff @(posedge lo_div4 or negedge run_n)
    if (!run_n) begin
      window_sync <= '0;
      window_last <= 1'b0;
      edges       <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      window_last <= window_sync[1];
      if (window_sync[1] && !window_last) edges <= 9'd1;
      else if (window_sync[1])            edges <= edges + 9'd1;
    end

  // search
  state_t     state;
  logic [4:0] timer;
  logic [1:0] bit_index;
  logic [3:0] trial;
  logic [3:0] above_code, below_code;
  logic [8:0] above_count, below_count;
  logic       above_seen, below_seen;
  logic [8:0] count;
  logic       high;
  logic [3:0] decided, next_trial;
  logic [8:0] above_error, below_error;
  logic [3:0] nearest;

  assign count       = edges;
  assign high        = count > {1'b0, target};
  assign decided     = high ? trial : (trial & ~(4'b1000 >> bit_index));
  assign next_trial  = decided | (4'b0100 >> bit_index);
  assign above_error = above_count - {1'b0, target};
  assign below_error = {1'b0, target} - below_count;

  always_comb begin
    if (!below_seen)                     nearest = 4'd15;
    else if (!above_seen)                nearest = 4'd0;
    else if (above_error < below_error)  nearest = above_code;
    else                                 nearest = below_code;
  end

  always_ff @(posedge ref_clk or negedge run_n)
    if (!run_n) begin
      state       <= Idle;
      timer       <= '0;
      bit_index   <= '0;
      trial       <= '0;
      code        <= '0;
      window      <= 1'b0;
      ready       <= 1'b0;
      above_seen  <= 1'b0;
      below_seen  <= 1'b0;
      above_code  <= '0;
      below_code  <= '0;
      above_count <= '0;
      below_count <= '0;
    end else begin
      timer <= timer + 5'd1;
      case (state)
        Idle: begin
          trial <= 4'b1000;
          code  <= 4'b1000;
          timer <= '0;
          state <= Wait;
        end

        Wait:
          if (timer == 5'(WaitCycles - 2)) begin
            timer <= '0;
            state <= Settle;
          end

        Settle:
          if (timer == 5'(SettleCycles - 1)) begin
            timer  <= '0;
            window <= 1'b1;
            state  <= Count;
          end

        Count:
          if (timer == 5'(CountCycles - 1)) begin
            timer  <= '0;
            window <= 1'b0;
            state  <= Transfer;
          end

        Transfer:
          if (timer == 5'(TransferCycles - 1)) begin
            timer <= '0;
            if (high) begin
              above_seen  <= 1'b1;
              above_code  <= trial;
              above_count <= count;
            end else begin
              below_seen  <= 1'b1;
              below_code  <= trial;
              below_count <= count;
            end
            if (bit_index == 2'd3) begin
              state <= Final;
            end else begin
              bit_index <= bit_index + 2'd1;
              trial     <= next_trial;
              code      <= next_trial;
              state     <= Settle;
            end
          end

        Final: begin
          if (timer == 5'd0) code <= nearest;
          if (timer == 5'(FinalCycles - 1)) begin
            ready <= 1'b1;
            state <= Listen;
          end
        end

        Listen: timer <= '0;

        default: state <= Idle;
      endcase
    end

  // comparator clock and mark
  logic [3:0] phase;
  logic       clock_on;
  logic       compared;

  always_ff @(posedge ref_clk or negedge run_n)
    if (!run_n) begin
      phase    <= '0;
      clock_on <= 1'b0;
      comp_clk <= 1'b0;
      compared <= 1'b0;
      mark     <= 1'b0;
    end else begin
      phase <= phase + 4'd1;
      if (state == Settle && bit_index == 2'd3) clock_on <= 1'b1;
      comp_clk <= clock_on && (phase == 4'd15 || phase < 4'd7);
      if (phase == 4'd15 && ready) compared <= 1'b1;
      if (phase == 4'd7 && compared) mark <= decision;
    end

endmodule

// Offset-trim controller of DROSA: successive approximation at four clocks a bit, then follow.

module sar_ctrl #(
  parameter int SETTLE_CLOCKS = 8
) (
  input  logic       clk,
  input  logic       en,        // asynchronous, low resets
  input  logic       trim_en,   // low forces code 32 while following
  input  logic       cmp,       // high: ota_out above vref at the last compare
  output logic       en_bias,
  output logic       cal,
  output logic       rst,
  output logic       lclk,
  output logic       half,
  output logic       done,
  output logic [5:0] code
);

  typedef enum logic [1:0] {
    SYNC,
    SETTLE,
    SEARCH,
    FOLLOW
  } state_t;

  localparam logic [5:0] MID_CODE = 6'd32;

  // PHASES OF ONE BIT
  localparam logic [1:0] TRIAL     = 2'd0;
  localparam logic [1:0] INTEGRATE = 2'd1;
  localparam logic [1:0] COMPARE   = 2'd2;
  localparam logic [1:0] DECIDE    = 2'd3;

  logic       en_sync;           // first stage; the state register is the second
  state_t     state, state_next;
  logic [3:0] settle_count, settle_count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [1:0] phase, phase_next;
  logic [5:0] code_reg, code_next;

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 1'b0;
    else     en_sync <= 1'b1;
  end

  // SEQUENCE
  always_comb begin
    state_next        = state;
    settle_count_next = settle_count;
    bit_index_next    = bit_index;
    phase_next        = phase;
    code_next         = code_reg;

    unique case (state)
      SYNC: begin
        if (en_sync) state_next = SETTLE;
      end

      SETTLE: begin
        settle_count_next = settle_count + 4'd1;
        if (settle_count == 4'(SETTLE_CLOCKS - 1)) state_next = SEARCH;
      end

      SEARCH: begin
        phase_next = phase + 2'd1;
        unique case (phase)
          TRIAL: ;
          INTEGRATE: ;
          COMPARE: begin
            if (cmp) code_next[bit_index] = 1'b0;
          end
          DECIDE: begin
            if (bit_index == 3'd0) begin
              state_next = FOLLOW;
            end else begin
              bit_index_next            = bit_index - 3'd1;
              code_next[bit_index - 3'd1] = 1'b1;
            end
          end
        endcase
      end

      FOLLOW: ;
    endcase
  end

  // REGISTERS AND REGISTERED OUTPUTS
  // rst, lclk, cal and done come straight from flops, because a decoded glitch on lclk or
  // rst would fire the latch or the reset switch.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state        <= SYNC;
      settle_count <= '0;
      bit_index    <= 3'd5;
      phase        <= TRIAL;
      code_reg     <= MID_CODE;
      cal          <= 1'b1;
      done         <= 1'b0;
      rst          <= 1'b0;
      lclk         <= 1'b0;
    end else begin
      state        <= state_next;
      settle_count <= settle_count_next;
      bit_index    <= bit_index_next;
      phase        <= phase_next;
      code_reg     <= code_next;
      cal          <= (state_next != FOLLOW);
      done         <= (state_next == FOLLOW);
      rst          <= (state_next == SYNC) || (state_next == SETTLE)
                      || ((state_next == SEARCH) && (phase_next == TRIAL || phase_next == DECIDE));
      lclk         <= (state_next == SEARCH) && (phase_next == COMPARE);
    end
  end

  assign en_bias = en_sync;
  assign half    = cal;
  assign code    = (done && !trim_en) ? MID_CODE : code_reg;

endmodule

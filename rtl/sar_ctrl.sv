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
  state_t     state;
  logic [3:0] settle_count;
  logic [2:0] bit_index;
  logic [1:0] phase;
  logic [5:0] code_reg;

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 1'b0;
    else     en_sync <= 1'b1;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state        <= SYNC;
      settle_count <= '0;
      bit_index    <= 3'd5;
      phase        <= TRIAL;
      code_reg     <= MID_CODE;
    end else begin
      unique case (state)
        SYNC: begin
          if (en_sync) state <= SETTLE;
        end

        SETTLE: begin
          settle_count <= settle_count + 4'd1;
          if (settle_count == 4'(SETTLE_CLOCKS - 1)) state <= SEARCH;
        end

        SEARCH: begin
          phase <= phase + 2'd1;
          unique case (phase)
            TRIAL: ;
            INTEGRATE: ;
            COMPARE: begin
              if (cmp) code_reg[bit_index] <= 1'b0;
            end
            DECIDE: begin
              if (bit_index == 3'd0) begin
                state <= FOLLOW;
              end else begin
                bit_index                   <= bit_index - 3'd1;
                code_reg[bit_index - 3'd1]  <= 1'b1;
              end
            end
          endcase
        end

        FOLLOW: ;
      endcase
    end
  end

  // OUTPUTS
  assign en_bias = en_sync;
  assign cal     = (state != FOLLOW);
  assign half    = cal;
  assign done    = (state == FOLLOW);
  assign lclk    = (state == SEARCH) && (phase == COMPARE);
  assign rst     = en_sync && ((state == SYNC) || (state == SETTLE)
                               || ((state == SEARCH) && (phase == TRIAL || phase == DECIDE)));
  assign code    = (done && !trim_en) ? MID_CODE : code_reg;

endmodule

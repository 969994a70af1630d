module selftest_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       st,
  input  logic       data,
  input  logic       above,
  output logic [2:0] inj,
  output logic       en_hi,
  output logic       st_done,
  output logic       st_pass
);

  typedef enum logic [1:0] {
    IDLE,
    RUN,
    DONE
  } state_t;

  localparam logic [2:0] CODE_DARK = 3'd0;
  localparam logic [2:0] CODE_MID  = 3'd4;
  localparam logic [2:0] CODE_HIGH = 3'd7;

  localparam logic [4:0] SETTLE_CYCLES = 5'd16;
  localparam logic [4:0] SAMPLE_CYCLES = 5'd4;
  localparam logic [4:0] LAST_CYCLE    = SETTLE_CYCLES + SAMPLE_CYCLES - 5'd1;

  state_t     state;
  logic [1:0] st_sync;
  logic [4:0] count;
  logic       match;
  logic [1:0] expected;
  logic       sample_ok;

  // expected {data, above} per code
  always_comb begin
    case (inj)
      CODE_DARK: expected = 2'b00;
      CODE_MID:  expected = 2'b10;
      CODE_HIGH: expected = 2'b11;
      default:   expected = 2'b00;
    endcase
  end

  assign sample_ok = ({data, above} == expected);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st_sync <= 2'b00;
      state   <= IDLE;
      count   <= '0;
      match   <= 1'b0;
      inj     <= CODE_DARK;
      en_hi   <= 1'b0;
      st_done <= 1'b0;
      st_pass <= 1'b0;
    end else begin
      st_sync <= {st_sync[0], st};

      if (!st_sync[1]) begin
        state   <= IDLE;
        count   <= '0;
        match   <= 1'b0;
        inj     <= CODE_DARK;
        en_hi   <= 1'b0;
        st_done <= 1'b0;
        st_pass <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            state <= RUN;
            count <= '0;
            match <= 1'b1;
            inj   <= CODE_DARK;
            en_hi <= 1'b1;
          end

          RUN: begin
            // above is latched on the falling edge, so it is stable here too
            if (count >= SETTLE_CYCLES && !sample_ok)
              match <= 1'b0;

            if (count == LAST_CYCLE) begin
              count <= '0;
              case (inj)
                CODE_DARK: inj <= CODE_MID;
                CODE_MID:  inj <= CODE_HIGH;
                default: begin
                  state   <= DONE;
                  inj     <= CODE_DARK;
                  en_hi   <= 1'b0;
                  st_done <= 1'b1;
                  st_pass <= match && sample_ok;
                end
              endcase
            end else begin
              count <= count + 5'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule

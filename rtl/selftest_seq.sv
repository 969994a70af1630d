module selftest_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       st,
  input  logic       mon_en,
  input  logic       data,
  input  logic       above,
  output logic [2:0] inj,
  output logic       en_hi,
  output logic       st_done,
  output logic       st_pass
);

  // Keep this order. HOLD to IDLE and RUN to DONE then change one bit each, so the routed decode of st_done
  // can't pass through DONE while the state flops switch at different clock arrivals.
  typedef enum logic [1:0] {
    IDLE,
    RUN,
    HOLD,
    DONE
  } state_t;

  typedef struct packed {
    state_t     state;
    logic [4:0] count;
    logic       match;
    logic [2:0] inj;
    logic       st_pass;
  } regs_t;

  // code 2 weighs bit 1 on latch B, code 4 weighs bit 2 on latch A
  localparam logic [2:0] CODE_DARK = 3'd0;
  localparam logic [2:0] CODE_LOW  = 3'd2;
  localparam logic [2:0] CODE_MID  = 3'd4;

  localparam logic [4:0] SETTLE_CYCLES = 5'd16;
  localparam logic [4:0] SAMPLE_CYCLES = 5'd4;
  localparam logic [4:0] LAST_CYCLE    = SETTLE_CYCLES + SAMPLE_CYCLES - 5'd1;

  // state, count, match, inj, st_pass
  localparam regs_t CLEAR = {IDLE, 5'd0, 1'b0, CODE_DARK, 1'b0};

  logic [1:0] st_sync;
  regs_t      regs, next;
  logic [1:0] expected;
  logic [1:0] compared;
  logic       sample_ok;

  // expected {data, above} per code, and the latches read
  // At code 2 out lies within the budget of vthm for some good parts, so data is not read there.
  always_comb begin
    case (regs.inj)
      CODE_DARK: begin expected = 2'b00; compared = 2'b11; end
      CODE_LOW:  begin expected = 2'b01; compared = 2'b01; end
      CODE_MID:  begin expected = 2'b11; compared = 2'b11; end
      default:   begin expected = 2'b00; compared = 2'b11; end
    endcase
  end

  assign sample_ok = ((({data, above} ^ expected) & compared) == 2'b00);

  always_comb begin
    next = regs;
    case (regs.state)
      // With mon_en high the tester holds code 4 for its dc reading through mon. mon_en is a static pin, as the
      // trim pins are, and is set two cycles or more before st rises, so it is read without a synchroniser.
      IDLE: begin
        next.count = '0;
        next.match = 1'b1;
        if (mon_en) begin
          next.state = HOLD;
          next.inj   = CODE_MID;
        end else begin
          next.state = RUN;
          next.inj   = CODE_DARK;
        end
      end

      RUN: begin
        // above is latched on the falling edge, so it is stable here too
        if (regs.count >= SETTLE_CYCLES && !sample_ok)
          next.match = 1'b0;

        if (regs.count == LAST_CYCLE) begin
          next.count = '0;
          case (regs.inj)
            CODE_DARK: next.inj = CODE_LOW;
            CODE_LOW:  next.inj = CODE_MID;
            default: begin
              next.state   = DONE;
              next.inj     = CODE_DARK;
              next.st_pass = regs.match && sample_ok;
            end
          endcase
        end else begin
          next.count = regs.count + 5'd1;
        end
      end

      default: ;
    endcase
  end

  // lowering st returns to idle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st_sync <= 2'b00;
      regs    <= CLEAR;
    end else begin
      st_sync <= {st_sync[0], st};
      regs    <= st_sync[1] ? next : CLEAR;
    end
  end

  // en_hi and st_done decode the state. en_hi gates latch B's clock only while clk is low, so a glitch after
  // the rising edge does not reach latch B.
  assign inj     = regs.inj;
  assign en_hi   = (regs.state == RUN);
  assign st_done = (regs.state == DONE);
  assign st_pass = regs.st_pass;

endmodule

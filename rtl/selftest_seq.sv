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

  typedef struct packed {
    state_t     state;
    logic [4:0] count;
    logic       match;
    logic [2:0] inj;
    logic       en_hi;
    logic       st_done;
    logic       st_pass;
  } regs_t;

  localparam logic [2:0] CODE_DARK = 3'd0;
  localparam logic [2:0] CODE_MID  = 3'd4;
  localparam logic [2:0] CODE_HIGH = 3'd7;

  localparam logic [4:0] SETTLE_CYCLES = 5'd16;
  localparam logic [4:0] SAMPLE_CYCLES = 5'd4;
  localparam logic [4:0] LAST_CYCLE    = SETTLE_CYCLES + SAMPLE_CYCLES - 5'd1;

  // state, count, match, inj, en_hi, st_done, st_pass
  localparam regs_t CLEAR = {IDLE, 5'd0, 1'b0, CODE_DARK, 1'b0, 1'b0, 1'b0};

  logic [1:0] st_sync;
  regs_t      regs, next;
  logic [1:0] expected;
  logic       sample_ok;

  // expected {data, above} per code
  always_comb begin
    case (regs.inj)
      CODE_DARK: expected = 2'b00;
      CODE_MID:  expected = 2'b10;
      CODE_HIGH: expected = 2'b11;
      default:   expected = 2'b00;
    endcase
  end

  assign sample_ok = ({data, above} == expected);

  always_comb begin
    next = regs;
    case (regs.state)
      IDLE: begin
        next.state = RUN;
        next.count = '0;
        next.match = 1'b1;
        next.inj   = CODE_DARK;
        next.en_hi = 1'b1;
      end

      RUN: begin
        // above is latched on the falling edge, so it is stable here too
        if (regs.count >= SETTLE_CYCLES && !sample_ok)
          next.match = 1'b0;

        if (regs.count == LAST_CYCLE) begin
          next.count = '0;
          case (regs.inj)
            CODE_DARK: next.inj = CODE_MID;
            CODE_MID:  next.inj = CODE_HIGH;
            default: begin
              next.state   = DONE;
              next.inj     = CODE_DARK;
              next.en_hi   = 1'b0;
              next.st_done = 1'b1;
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

  assign inj     = regs.inj;
  assign en_hi   = regs.en_hi;
  assign st_done = regs.st_done;
  assign st_pass = regs.st_pass;

endmodule

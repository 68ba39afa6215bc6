// Conversion control and counter for one Tomtick channel. A start pulse
// flushes the integration node for 2 cycles and soft-resets it for 6, then the
// counter runs until the two-flop synchronised comparator output is seen high or
// the count reaches 255, and the code is held with done while the comparator
// sleeps. Taking E0 as the clock edge on which reset_gate falls, a crossing
// between edges E0+k and E0+k+1 gives code min(k + 2, 255), and a frame with no
// crossing raises done exactly 255 edges after E0.
module tomtick_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       crossing,
  output logic       reset_gate,
  output logic       reset_drain,
  output logic       pd,
  output logic [7:0] code,
  output logic       done
);

  // The comparator's cross output arrives as crossing, since cross is a
  // SystemVerilog keyword.

  typedef enum logic [2:0] {
    IDLE,
    FLUSH,
    RESET,
    INTEGRATE,
    HOLD
  } phase_t;

  localparam logic [2:0] FLUSH_CYCLES = 3'd2;
  localparam logic [2:0] RESET_CYCLES = 3'd6;
  localparam logic [7:0] FULL_SCALE   = 8'd255;

  phase_t     phase;
  phase_t     phase_next;
  logic [2:0] cycles;
  logic [2:0] cycles_next;
  logic [7:0] code_next;
  logic       cross_sampled;
  logic       cross_synced;

  // Comparator synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cross_sampled <= 1'b0;
      cross_synced  <= 1'b0;
    end else begin
      cross_sampled <= crossing;
      cross_synced  <= cross_sampled;
    end
  end

  // Phase sequence and counter
  always_comb begin
    phase_next  = phase;
    cycles_next = cycles;
    code_next   = code;

    case (phase)
      IDLE, HOLD: begin
        if (start) begin
          phase_next  = FLUSH;
          cycles_next = 3'd0;
          code_next   = 8'd0;
        end
      end

      FLUSH: begin
        code_next   = 8'd0;
        cycles_next = cycles + 3'd1;
        if (cycles == FLUSH_CYCLES - 3'd1) begin
          phase_next  = RESET;
          cycles_next = 3'd0;
        end
      end

      RESET: begin
        code_next   = 8'd0;
        cycles_next = cycles + 3'd1;
        if (cycles == RESET_CYCLES - 3'd1) begin
          phase_next  = INTEGRATE;
          cycles_next = 3'd0;
        end
      end

      INTEGRATE: begin
        if (cross_synced) begin
          phase_next = HOLD;
        end else begin
          code_next = code + 8'd1;
          if (code_next == FULL_SCALE) begin
            phase_next = HOLD;
          end
        end
      end

      default: begin
        phase_next = IDLE;
      end
    endcase
  end

  // Registered outputs
  // The pins are decoded from the next phase into flops to keep decode
  // glitches off the reset switch and the comparator.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      cycles      <= 3'd0;
      code        <= 8'd0;
      reset_gate  <= 1'b0;
      reset_drain <= 1'b1;
      pd          <= 1'b1;
      done        <= 1'b0;
    end else begin
      phase       <= phase_next;
      cycles      <= cycles_next;
      code        <= code_next;
      reset_gate  <= phase_next == FLUSH || phase_next == RESET;
      reset_drain <= phase_next != FLUSH;
      pd          <= phase_next == IDLE || phase_next == HOLD;
      done        <= phase_next == HOLD;
    end
  end

endmodule

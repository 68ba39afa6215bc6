// Conversion control and counter for one Tomtick channel. A start pulse
// flushes the integration node for 2 cycles and soft-resets it for 6, then the
// counter runs until the two-flop synchronised comparator output is seen high or
// the count reaches 255, and the code is held with done while the comparator
// sleeps. In the specified mode (az_mode low), taking E0 as the clock edge on
// which reset_gate falls, a crossing between edges E0+k and E0+k+1 gives code
// min(k + 2, 255), a frame with no crossing raises done exactly 255 edges after
// E0, and az and ref_phase stay low. In the auto-zero mode, az and ref_phase are
// high through the flush and reset, az falls on the falling edge at E0+0.5 and
// ref_phase on the edge E0+1, and crossings are ignored until the count reaches
// 3, so the code is min(max(k, 1) + 2, 255).
module tomtick_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       crossing,
  input  logic       az_mode,
  output logic       reset_gate,
  output logic       reset_drain,
  output logic       pd,
  output logic       az,
  output logic       ref_phase,
  output logic [7:0] code,
  output logic       done
);

  // The comparator's cross output arrives as crossing and the channel's ref
  // leaves as ref_phase, since cross and ref are SystemVerilog keywords.

  typedef enum logic [2:0] {
    IDLE,
    FLUSH,
    RESET,
    INTEGRATE,
    HOLD
  } phase_t;

  localparam logic [2:0] FLUSH_CYCLES  = 3'd2;
  localparam logic [2:0] RESET_CYCLES  = 3'd6;
  localparam logic [7:0] FULL_SCALE    = 8'd255;
  localparam logic [7:0] AZ_FIRST_CODE = 8'd3;

  phase_t     phase;
  phase_t     phase_next;
  logic [2:0] cycles;
  logic [2:0] cycles_next;
  logic [7:0] code_next;
  logic       cross_sampled;
  logic       cross_synced;
  logic       cross_seen;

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

  // In az mode the comparator can toggle on the az and ref steps, so its output
  // is ignored until the ref step at E0+1 has passed the synchroniser (the
  // edges E0+1 to E0+3, where the count is 2 or less).
  assign cross_seen = cross_synced && (!az_mode || code >= AZ_FIRST_CODE);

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
        if (cross_seen) begin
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
      ref_phase   <= 1'b0;
      done        <= 1'b0;
    end else begin
      phase       <= phase_next;
      cycles      <= cycles_next;
      code        <= code_next;
      reset_gate  <= phase_next == FLUSH || phase_next == RESET;
      reset_drain <= phase_next != FLUSH;
      pd          <= phase_next == IDLE || phase_next == HOLD;
      ref_phase   <= az_mode && (phase_next == FLUSH || phase_next == RESET || phase == RESET);
      done        <= phase_next == HOLD;
    end
  end

  // Auto-zero switch
  // az is clocked on the falling edge, so it falls half a cycle after
  // reset_gate and half a cycle before ref_phase.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      az <= 1'b0;
    end else begin
      az <= az_mode && reset_gate;
    end
  end

endmodule

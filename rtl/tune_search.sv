// Hill-climb search of the tuning code on held rail samples.

module tune_search #(
    parameter int INIT_WAIT = 4,  // cycles for the rail to settle after reset release
    parameter int SETTLE = 3      // settle cycles after each code change
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // high when hold_b is above hold_a
    output logic [4:0] code,
    output logic       track_a,
    output logic       track_b,
    output logic       strobe,
    output logic       done
);

  // Keep INIT_WAIT at 3 or more. The first edge after release then moves
  // only count[0], so rst_n needs no synchronizer. At 1 the first A sample
  // would be lost, because track_a is decoded a cycle ahead.
  if (INIT_WAIT < 3 || SETTLE < 1) begin : parameter_check
    $error("tune_search needs INIT_WAIT >= 3 and SETTLE >= 1");
  end

  localparam logic [4:0] MID_CODE = 5'd16;
  localparam int COUNT_MAX = (INIT_WAIT > SETTLE) ? INIT_WAIT : SETTLE;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

  typedef enum logic [1:0] {
    WAIT,
    STEP,
    DECIDE,
    HOLD
  } state_t;

  state_t                  state, state_next;
  logic [COUNT_BITS-1:0]   count, count_next;
  logic [4:0]              code_next;
  logic [4:0]              reference_code, reference_code_next;  // code of the held reference
  logic                    reference_on_b, reference_on_b_next;
  logic                    going_up, going_up_next;
  logic                    first_step, first_step_next;         // up trial not decided yet
  logic                    track_a_next, track_b_next, strobe_next, done_next;
  logic                    gain;
  logic                    at_end;

  // DECISION
  // The comparator always answers hold_b > hold_a, so a gain reads as a
  // low cmp whenever the newer sample sits on A.
  assign gain   = reference_on_b ? ~cmp : cmp;
  assign at_end = going_up ? (code == 5'd31) : (code == 5'd0);

  // NEXT STATE
  always_comb begin
    state_next          = state;
    count_next          = count;
    code_next           = code;
    reference_code_next = reference_code;
    reference_on_b_next = reference_on_b;
    going_up_next       = going_up;
    first_step_next     = first_step;

    case (state)
      WAIT: begin
        if (count == COUNT_BITS'(INIT_WAIT - 1)) begin
          state_next = STEP;
          count_next = '0;
          code_next  = code + 5'd1;
        end else begin
          count_next = count + 1'b1;
        end
      end

      STEP: begin
        if (count == COUNT_BITS'(SETTLE)) begin
          state_next = DECIDE;
          count_next = '0;
        end else begin
          count_next = count + 1'b1;
        end
      end

      DECIDE: begin
        first_step_next = 1'b0;
        if (gain) begin
          reference_code_next = code;
          reference_on_b_next = ~reference_on_b;
          if (at_end) begin
            state_next = HOLD;
          end else begin
            state_next = STEP;
            code_next  = going_up ? code + 5'd1 : code - 5'd1;
          end
        end else if (first_step) begin
          // Revert and take the first step down in the same code change. The
          // reference still holds the rail at the start code, so it is not
          // tracked again.
          state_next    = STEP;
          going_up_next = 1'b0;
          code_next     = reference_code - 5'd1;
        end else begin
          state_next = HOLD;
          code_next  = reference_code;
        end
      end

      default: ;
    endcase
  end

  // OUTPUT DECODE
  // Outputs are decoded from the next state and registered, so the bridges
  // see clean edges one clock-to-output delay after each rising clock.
  always_comb begin
    track_a_next = 1'b0;
    track_b_next = 1'b0;
    strobe_next  = 1'b0;
    done_next    = (state_next == HOLD);

    case (state_next)
      WAIT:   track_a_next = (count_next == COUNT_BITS'(INIT_WAIT - 1));
      STEP: begin
        if (count_next == COUNT_BITS'(SETTLE)) begin
          track_a_next = reference_on_b_next;
          track_b_next = ~reference_on_b_next;
        end
      end
      DECIDE: strobe_next = 1'b1;
      default: ;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= WAIT;
      count          <= '0;
      code           <= MID_CODE;
      reference_code <= MID_CODE;
      reference_on_b <= 1'b0;
      going_up       <= 1'b1;
      first_step     <= 1'b1;
      track_a        <= 1'b0;
      track_b        <= 1'b0;
      strobe         <= 1'b0;
      done           <= 1'b0;
    end else begin
      state          <= state_next;
      count          <= count_next;
      code           <= code_next;
      reference_code <= reference_code_next;
      reference_on_b <= reference_on_b_next;
      going_up       <= going_up_next;
      first_step     <= first_step_next;
      track_a        <= track_a_next;
      track_b        <= track_b_next;
      strobe         <= strobe_next;
      done           <= done_next;
    end
  end

endmodule

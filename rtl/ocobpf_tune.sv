// Tuning-loop controller of ocobpf, which locks f0 to a reference divided from the clock (clk/32 or
// clk/16 by range). While tune_mode is high the front end drives the filter with ref, and a comparator
// latched on each rising edge of ref tells whether OUT lies above its own mean, which it does when f0 lies
// above the reference. After a start-up wait with ref held low and the comparator's mean precharged, the
// code walks up from 0 in coarse steps until a vote of strobes turns positive, then one code at a time
// inside that step, and the last code that voted negative is held (done). The search fails when code 0
// already votes positive or code 63 never does, and en rising, a range change, start or reset starts it
// again (en low parks it).

// The start-up wait covers the core's start-up (6.2 us at worst) with the filter's input held at the low
// level of the reference, and the comparator's mean follows OUT's DC meanwhile.
module ocobpf_tune #(
  parameter int WAIT_CYCLES    = 1280,  // 32 us at 40 MHz
  parameter int SETTLE_STROBES = 8,
  parameter int VOTE_STROBES   = 5,
  parameter int COARSE_STEP    = 8,
  parameter int READ_CYCLES    = 8   // sign read this many cycles after ref rises
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       range,
  input  logic       sign,
  output logic       \ref ,  // escaped because ref is a SystemVerilog keyword
  output logic       tune_mode,
  output logic       precharge,
  output logic [5:0] code,
  output logic       done,
  output logic       fail
);

  localparam logic [2:0] PARK   = 3'd0;
  localparam logic [2:0] WAIT   = 3'd1;
  localparam logic [2:0] SETTLE = 3'd2;
  localparam logic [2:0] VOTE   = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] FAILED = 3'd5;

  localparam logic [5:0] TOP_CODE = 6'd63;
  localparam logic [5:0] STEP     = 6'(COARSE_STEP);
  localparam logic [3:0] MAJORITY = 4'(VOTE_STROBES / 2 + 1);
  localparam int WAIT_BITS = $clog2(WAIT_CYCLES);

  // input synchronisers
  logic [1:0] en_sync, range_sync, start_sync, sign_sync;
  logic       en_last, range_last, start_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync    <= 2'b00;
      range_sync <= 2'b00;
      start_sync <= 2'b00;
      sign_sync  <= 2'b00;
      en_last    <= 1'b0;
      range_last <= 1'b0;
      start_last <= 1'b0;
    end else begin
      en_sync    <= {en_sync[0], en};
      range_sync <= {range_sync[0], range};
      start_sync <= {start_sync[0], start};
      sign_sync  <= {sign_sync[0], sign};
      en_last    <= en_sync[1];
      range_last <= range_sync[1];
      start_last <= start_sync[1];
    end
  end

  logic enabled, fast_range, restart;
  assign enabled    = en_sync[1];
  assign fast_range = range_sync[1];
  assign restart    = enabled && ((!en_last) || (fast_range != range_last) ||
                                  (start_sync[1] && !start_last));

  logic [2:0] state;

  // reference divider
  // The analog comparator latches on ref itself. Its decision is sampled READ_CYCLES after the clock edge
  // at which ref rises, through the synchroniser's two flops, so the strobe is delayed by two more. The
  // divider idles at its last count, so that ref's first high half is whole and its first edge strobes.
  localparam int STROBE_DELAY = READ_CYCLES + 2;

  logic [4:0] divider;
  logic [4:0] divider_next;
  logic       strobe_edge;
  logic [STROBE_DELAY-1:0] strobe_delay;
  logic       strobe;
  logic       reference_on;

  assign divider_next = divider + 5'd1;
  assign strobe_edge  = reference_on && (fast_range ? (divider[3:0] == 4'hf) : (divider == 5'h1f));
  assign strobe       = strobe_delay[STROBE_DELAY-1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divider      <= 5'h1f;
      \ref         <= 1'b0;
      strobe_delay <= '0;
    end else if (restart || !reference_on) begin
      divider      <= 5'h1f;
      \ref         <= 1'b0;
      strobe_delay <= '0;
    end else begin
      divider      <= divider_next;
      \ref         <= !(fast_range ? divider_next[3] : divider_next[4]);
      strobe_delay <= {strobe_delay[STROBE_DELAY-2:0], strobe_edge};
    end
  end

  // search
  logic [WAIT_BITS-1:0] wait_count;
  logic [3:0]           strobe_count;
  logic [3:0]           positives;
  logic [5:0]           low_code, high_code;
  logic                 first_vote, fine;

  logic [3:0] positives_next;
  logic       vote_positive;
  logic [5:0] coarse_next;

  assign positives_next = positives + {3'd0, sign_sync[1]};
  assign vote_positive  = positives_next >= MAJORITY;
  assign coarse_next    = (code > TOP_CODE - STEP) ? TOP_CODE : code + STEP;

  // ref runs once the wait is over; the mean is precharged during the wait
  assign reference_on = tune_mode && (state != WAIT);
  assign precharge    = tune_mode && (state == WAIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= PARK;
      wait_count   <= '0;
      strobe_count <= 4'd0;
      positives    <= 4'd0;
      low_code     <= 6'd0;
      high_code    <= 6'd0;
      first_vote   <= 1'b0;
      fine         <= 1'b0;
      code         <= 6'd0;
      tune_mode    <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (!enabled) begin
      state     <= PARK;
      code      <= 6'd0;
      tune_mode <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (restart) begin
      state        <= WAIT;
      wait_count   <= '0;
      strobe_count <= 4'd0;
      positives    <= 4'd0;
      low_code     <= 6'd0;
      high_code    <= 6'd0;
      first_vote   <= 1'b1;
      fine         <= 1'b0;
      code         <= 6'd0;
      tune_mode    <= 1'b1;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == WAIT_BITS'(WAIT_CYCLES - 1)) begin
            state        <= SETTLE;
            strobe_count <= 4'd0;
          end
        end

        SETTLE: begin
          if (strobe) begin
            strobe_count <= strobe_count + 4'd1;
            if (strobe_count == 4'(SETTLE_STROBES - 1)) begin
              state        <= VOTE;
              strobe_count <= 4'd0;
              positives    <= 4'd0;
            end
          end
        end

        VOTE: begin
          if (strobe) begin
            strobe_count <= strobe_count + 4'd1;
            positives    <= positives_next;
            if (strobe_count == 4'(VOTE_STROBES - 1)) begin
              state        <= SETTLE;
              strobe_count <= 4'd0;
              first_vote   <= 1'b0;

              // bottom code
              if (first_vote && vote_positive) begin
                state     <= FAILED;
                tune_mode <= 1'b0;
                fail      <= 1'b1;

              // coarse steps
              end else if (!fine && !vote_positive) begin
                if (code == TOP_CODE) begin
                  state     <= FAILED;
                  tune_mode <= 1'b0;
                  fail      <= 1'b1;
                end else begin
                  low_code <= code;
                  code     <= coarse_next;
                end
              end else if (!fine) begin
                high_code <= code;
                if (code == low_code + 6'd1) begin
                  code      <= low_code;
                  state     <= LOCKED;
                  tune_mode <= 1'b0;
                  done      <= 1'b1;
                end else begin
                  fine <= 1'b1;
                  code <= low_code + 6'd1;
                end

              // code by code inside the last coarse step, keeping the last negative code
              end else if (vote_positive) begin
                code      <= code - 6'd1;
                state     <= LOCKED;
                tune_mode <= 1'b0;
                done      <= 1'b1;
              end else if (code + 6'd1 == high_code) begin
                state     <= LOCKED;
                tune_mode <= 1'b0;
                done      <= 1'b1;
              end else begin
                code <= code + 6'd1;
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule

module jasfab_seq #(
  parameter int BIAS_CYCLES  = 25,
  parameter int KICK_CYCLE   = 20,
  parameter int QUIET_CYCLES = 32,
  parameter int LOCK_TIMEOUT = 4096,
  parameter int RECAL_LIMIT  = 3,
  parameter int RECAL_CLEAR  = 65536
) (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       enable,
  input  logic       start,
  input  logic       auto_recal,
  input  logic [4:0] n,
  input  logic [3:0] trim_base,
  input  logic [3:0] trim_slope,
  input  logic       cp_override,
  input  logic [4:0] band_setting,
  input  logic       band_override,
  input  logic [1:0] dz_acquire,
  input  logic [1:0] dz_hold,

  output logic       search_start,
  output logic       search_abort,
  input  logic [4:0] search_band,
  input  logic       search_done,
  input  logic       search_fail,
  output logic [4:0] search_n,

  input  logic       helper_pulse,
  output logic       tracking,
  input  logic       lock,
  input  logic       loss,

  output logic       cal_done,
  output logic       cal_error,
  output logic       timeout,
  output logic [1:0] recals,
  output logic [2:0] state_code,

  output logic [4:0] b,
  output logic [3:0] t,
  output logic [1:0] dz,
  output logic [3:0] p,
  output logic       ext,
  output logic       en_bias,
  output logic       en_sspd,
  output logic       en_fll,
  output logic       pre,
  output logic       kick
);

  typedef enum logic [2:0] {IDLE, BIAS, SEARCH, TRIM, ACQUIRE, TRACK, STOPPED} state_t;

  state_t      state;
  logic [4:0]  timer;
  logic [11:0] waited;
  logic [15:0] held;
  logic        locked_once;
  logic        expired;
  logic        retry;
  logic [4:0]  n_run;
  logic [4:0]  band;
  logic [3:0]  cp_trim;
  logic        restart;

  logic [4:0] b_next;
  logic [1:0] dz_next;
  logic [3:0] p_next;
  logic       ext_next;
  logic       en_bias_next;
  logic       en_sspd_next;
  logic       en_fll_next;
  logic       pre_next;
  logic       kick_next;

  // CP_TRIM = clamp(TRIM_BASE + ((TRIM_SLOPE * (band - 16)) >>> 3), 0, 15)
  function automatic logic [3:0] band_trim(input logic [3:0] base, input logic [3:0] slope,
                                           input logic [4:0] chosen);
    logic signed [9:0] offset;
    logic signed [9:0] product;
    logic signed [9:0] sum;
    offset  = $signed({5'd0, chosen}) - 10'sd16;
    product = $signed({{6{slope[3]}}, slope}) * offset;
    sum     = $signed({6'd0, base}) + (product >>> 3);
    if (sum < 0)        band_trim = 4'd0;
    else if (sum > 15)  band_trim = 4'd15;
    else                band_trim = sum[3:0];
  endfunction

  assign restart      = enable && start;
  assign search_start = state == BIAS && timer == 5'(BIAS_CYCLES - 1) && !band_override && !restart;
  assign search_abort = restart || !enable;
  assign search_n     = n_run;
  assign tracking     = state == TRACK;
  assign state_code   = state;

  // lock budget from the end of TRIM to the first LOCK
  assign expired = (state == ACQUIRE || (state == TRACK && !locked_once)) &&
                   waited == 12'(LOCK_TIMEOUT - 1);
  assign timeout = expired;
  assign retry   = auto_recal && recals != 2'(RECAL_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      waited      <= '0;
      held        <= '0;
      locked_once <= 1'b0;
      recals      <= '0;
      n_run       <= 5'd16;
      cal_done    <= 1'b0;
      cal_error   <= 1'b0;
      band        <= 5'd16;
      cp_trim     <= 4'd8;
    end else if (!enable) begin
      state <= IDLE;
    end else if (restart) begin
      state     <= BIAS;
      timer     <= '0;
      recals    <= '0;
      n_run     <= n;
      cal_done  <= 1'b0;
      cal_error <= 1'b0;
    end else begin
      case (state)
        IDLE: ;

        // bias start and preset
        BIAS: begin
          timer <= timer + 1'b1;
          if (timer == 5'(BIAS_CYCLES - 1)) begin
            if (band_override) begin
              band  <= band_setting;
              state <= TRIM;
            end else begin
              state <= SEARCH;
            end
          end
        end

        SEARCH: begin
          if (search_done) begin
            if (search_fail) begin
              band      <= 5'd16;
              cp_trim   <= band_trim(trim_base, trim_slope, 5'd16);
              cal_done  <= 1'b1;
              cal_error <= 1'b1;
              state     <= STOPPED;
            end else begin
              band  <= search_band;
              state <= TRIM;
            end
          end
        end

        TRIM: begin
          cp_trim     <= cp_override ? trim_base : band_trim(trim_base, trim_slope, band);
          cal_done    <= 1'b1;
          timer       <= '0;
          waited      <= '0;
          held        <= '0;
          locked_once <= 1'b0;
          state       <= ACQUIRE;
        end

        // helper acquisition with the narrow zone
        ACQUIRE: begin
          waited <= waited + 1'b1;
          if (helper_pulse) begin
            timer <= '0;
          end else if (timer == 5'(QUIET_CYCLES - 1)) begin
            state <= TRACK;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // a lock held for RECAL_CLEAR cycles ends the run of failed attempts
        TRACK: begin
          waited <= waited + 1'b1;
          if (lock) locked_once <= 1'b1;
          held <= lock ? held + 1'b1 : '0;
          if (lock && held == 16'(RECAL_CLEAR - 1)) recals <= '0;
        end

        STOPPED: ;
        default: state <= IDLE;
      endcase

      // time-out and loss: a counted restart with AUTO_RECAL, else a stop
      if (expired || (state == TRACK && loss && auto_recal)) begin
        if (retry) begin
          state     <= BIAS;
          timer     <= '0;
          recals    <= recals + 1'b1;
          cal_done  <= 1'b0;
          cal_error <= 1'b0;
        end else begin
          band      <= 5'd16;
          cp_trim   <= band_trim(trim_base, trim_slope, 5'd16);
          cal_error <= auto_recal;
          state     <= STOPPED;
        end
      end
    end
  end

  // outputs by state
  always_comb begin
    b_next       = band;
    dz_next      = dz_acquire;
    p_next       = (n_run < 5'd16) ? 4'(n_run - 5'd8) : 4'(n_run - 5'd16);
    ext_next     = n_run < 5'd16;
    en_bias_next = 1'b1;
    en_sspd_next = 1'b0;
    en_fll_next  = 1'b0;
    pre_next     = 1'b1;
    kick_next    = 1'b0;
    case (state)
      IDLE: begin
        en_bias_next = 1'b0;
        pre_next     = 1'b0;
      end
      BIAS: begin
        b_next    = 5'd16;
        kick_next = timer == 5'(KICK_CYCLE);
      end
      SEARCH: b_next = search_band;
      ACQUIRE: begin
        pre_next    = 1'b0;
        en_fll_next = 1'b1;
      end
      TRACK: begin
        pre_next     = 1'b0;
        en_fll_next  = 1'b1;
        en_sspd_next = 1'b1;
        dz_next      = dz_hold;
      end
      default: ;
    endcase

    // the counter's clock is exactly fvco/4 only with p = 0 and ext = 0
    if (state == BIAS || state == SEARCH) begin
      p_next   = 4'd0;
      ext_next = 1'b0;
    end
  end

  // registered so that every analog control changes on one edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      b       <= 5'd16;
      t       <= 4'd8;
      dz      <= 2'b00;
      p       <= 4'd0;
      ext     <= 1'b0;
      en_bias <= 1'b0;
      en_sspd <= 1'b0;
      en_fll  <= 1'b0;
      pre     <= 1'b0;
      kick    <= 1'b0;
    end else begin
      b       <= b_next;
      t       <= cp_trim;
      dz      <= dz_next;
      p       <= p_next;
      ext     <= ext_next;
      en_bias <= en_bias_next;
      en_sspd <= en_sspd_next;
      en_fll  <= en_fll_next;
      pre     <= pre_next;
      kick    <= kick_next;
    end
  end

endmodule

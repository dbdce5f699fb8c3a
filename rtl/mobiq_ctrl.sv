module mobiq_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       cm_hi,
  input  logic       late,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       pd,
  output logic       cp_en,
  output logic [2:0] band,
  output logic [4:0] cm_code,
  output logic [3:0] icp,
  output logic       sel_lo,
  output logic       sel_mid,
  output logic       sel_hi,
  output logic       lock,
  output logic       lol
);

  // register map
  localparam logic [2:0] ADDR_CTRL    = 3'd0;
  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_CMCODE  = 3'd2;
  localparam logic [2:0] ADDR_ICP     = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;
  localparam logic [2:0] ADDR_LOCKCFG = 3'd5;
  localparam logic [2:0] ADDR_WINDOWS = 3'd6;
  localparam logic [2:0] ADDR_ID      = 3'd7;

  localparam logic [7:0] ID_VALUE         = 8'h51;
  localparam logic [7:0] CMCODE_DEFAULT   = 8'h50;  // code 16, step wait 128
  localparam logic [7:0] ICP_DEFAULT      = 8'h25;  // code 5, preset wait 1024
  localparam logic [7:0] LOCKCFG_DEFAULT  = 8'hAE;  // 16 windows, gain target 46
  localparam logic [7:0] WINDOWS_DEFAULT  = 8'hAA;  // 256, 2048, 1024, 64

  // fixed timing, in reference cycles
  localparam int START_CYCLES   = 256;   // bias and oscillator start, 1.64 us at 156 MHz
  localparam int START_MIN_EDGES = 32;   // divider edges seen in the last 64 start cycles
  localparam int GUARD_CYCLES   = 16;    // band or preset change to first count
  localparam int BAND_START     = 3;
  // the start step runs at the top cm code: the tank's common mode then sits above the trim's target,
  // or 2 mV under it at ss and -40 C, where the DC-coupled divide-by-2 conducts; at code 16 it sits
  // 60 mV under it there, and the divider does not divide
  localparam int CM_START       = 31;
  localparam int LOCK_TIMEOUT   = 256;   // windows without lock before the time-out flag
  // twice the longest step that the largest window fields allow
  localparam int STEP_TIMEOUT   = 16383;

  typedef enum logic [3:0] {
    S_IDLE, S_START, S_CM, S_CM_HALF, S_CM_CONFIRM, S_PRESET, S_BAND_SA, S_BAND_PAIR,
    S_FINE, S_GAIN, S_GAIN_COUNT, S_GAIN_PICK, S_RETURN, S_LOCK, S_STOP
  } state_t;

  // divider count, fb_clk domain
  logic [3:0] fb_binary, fb_gray;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 4'd1;
      fb_gray   <= (fb_binary + 4'd1) ^ ((fb_binary + 4'd1) >> 1);
    end
  end

  // crossing into clk_ref
  logic [3:0] gray_meta, gray_sync, fb_seen;
  logic [3:0] fb_now;
  logic [1:0] fb_delta;

  assign fb_now = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};

  // at most two divider edges fit in one reference cycle over the VCO's range
  assign fb_delta = 2'(fb_now - fb_seen);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      fb_seen   <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      fb_seen   <= fb_now;
    end
  end

  // registers
  logic       enable, auto_recal, band_manual, cm_manual, icp_manual, start_request;
  logic [2:0] band_reg;
  logic [6:0] cmcode_reg;
  logic [5:0] icp_reg;
  logic [7:0] lockcfg_reg, windows_reg;
  logic       busy, done, band_fail, cm_fail, gain_fail, timeout;
  logic       cm_hi_q;
  logic       lol_clear;

  assign lol_clear = reg_we && reg_addr == ADDR_STATUS && reg_wdata[3];

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      auto_recal    <= 1'b0;
      band_manual   <= 1'b0;
      cm_manual     <= 1'b0;
      icp_manual    <= 1'b0;
      start_request <= 1'b0;
      band_reg      <= 3'(BAND_START);
      cmcode_reg    <= CMCODE_DEFAULT[6:0];
      icp_reg       <= ICP_DEFAULT[5:0];
      lockcfg_reg   <= LOCKCFG_DEFAULT;
      windows_reg   <= WINDOWS_DEFAULT;
    end else begin
      start_request <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable        <= reg_wdata[0];
            start_request <= reg_wdata[1] && reg_wdata[0];
            auto_recal    <= reg_wdata[2];
            band_manual   <= reg_wdata[3];
            cm_manual     <= reg_wdata[4];
            icp_manual    <= reg_wdata[5];
          end
          ADDR_BAND:    band_reg    <= reg_wdata[2:0];
          ADDR_CMCODE:  cmcode_reg  <= reg_wdata[6:0];
          ADDR_ICP:     icp_reg     <= reg_wdata[5:0];
          ADDR_LOCKCFG: lockcfg_reg <= reg_wdata;
          ADDR_WINDOWS: windows_reg <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {2'b00, icp_manual, cm_manual, band_manual, auto_recal, 1'b0, enable};
      ADDR_BAND:    reg_rdata = {5'd0, band};
      ADDR_CMCODE:  reg_rdata = {1'b0, cmcode_reg[6:5], cm_code};
      ADDR_ICP:     reg_rdata = {2'b00, icp_reg[5:4], icp};
      ADDR_STATUS:  reg_rdata = {timeout, gain_fail, cm_fail, band_fail, lol, lock, done, busy};
      ADDR_LOCKCFG: reg_rdata = lockcfg_reg;
      ADDR_WINDOWS: reg_rdata = windows_reg;
      ADDR_ID:      reg_rdata = ID_VALUE;
      default:      reg_rdata = '0;
    endcase
  end

  // field decoding
  logic [13:0] band_window, pair_window, gain_window, preset_wait;
  logic [8:0]  lock_window;
  logic [8:0]  cm_wait;
  logic [6:0]  qualify_windows;
  logic [13:0] gain_target;

  assign band_window     = 14'd64  << windows_reg[1:0];
  assign pair_window     = 14'd512 << windows_reg[3:2];
  assign gain_window     = 14'd256 << windows_reg[5:4];
  assign lock_window     = 9'd16   << windows_reg[7:6];
  assign qualify_windows = 7'd4    << lockcfg_reg[7:6];
  assign cm_wait         = 9'd32   << cmcode_reg[6:5];
  assign preset_wait     = 14'd256 << icp_reg[5:4];
  // the target is set for the default 1024-cycle gain window and scales with it
  assign gain_target     = {8'd0, lockcfg_reg[5:0]} << ({1'b0, windows_reg[5:4]} + 3'd1);

  // sequencer
  state_t      state;
  logic [13:0] timer;
  logic [13:0] count;
  logic [2:0]  bit_index;
  logic        cm_fine;
  logic [4:0]  cm_result;
  logic [4:0]  cm_final;
  logic        confirm_upper;
  logic [3:0]  confirm_highs;
  logic        pair_second;
  logic [13:0] first_count;
  logic        gain_second;
  logic [13:0] count_lo;
  logic [13:0] difference;
  logic [4:0]  icp_try;
  logic [13:0] product;
  logic [13:0] best_error;
  logic signed [7:0] slip;
  logic signed [7:0] drift;
  logic [8:0]  window_timer;
  logic        window_good;
  logic        late_seen;
  logic [6:0]  qualified;
  logic [8:0]  lock_windows;
  state_t      last_state;
  logic [13:0] step_cycles;

  logic [13:0] pair_error, first_error, band_step, nearer_error, gain_error;
  logic [4:0]  cm_decided, cm_kept;
  logic [13:0] settled, confirm_end, trim_entry;
  logic        confirm_fails;
  logic [2:0]  band_decided;
  logic [13:0] half_wait;
  logic signed [7:0] slip_next, drift_next;
  logic        drift_wide, slip_lost, late_twice;

  assign pair_error   = (count >= pair_window) ? count - pair_window : pair_window - count;
  assign first_error  = (first_count >= pair_window) ? first_count - pair_window : pair_window - first_count;
  assign band_step    = (first_count >= count) ? first_count - count : count - first_count;
  assign nearer_error = (first_error <= pair_error) ? first_error : pair_error;
  assign gain_error   = (product >= gain_target) ? product - gain_target : gain_target - product;
  assign cm_decided   = cm_hi_q ? cm_code & ~(5'd1 << bit_index) : cm_code;
  assign band_decided = (count >= band_window) ? band : band & ~(3'd1 << bit_index);
  assign half_wait    = {5'd0, (cm_wait >> 3) + (cm_wait >> 6)};
  assign cm_kept      = cm_hi_q ? cm_result : cm_result + 5'd1;
  assign settled      = {5'd0, cm_wait};
  // timer on entering the trim: the move to code 16 can be twice a trial's largest, so the first
  // reading comes two step waits later
  assign trim_entry   = 14'd0 - settled;
  assign confirm_end  = settled + 14'd8;
  assign confirm_fails = confirm_upper ? confirm_highs < 4'd5 : confirm_highs > 4'd3;
  assign slip_next    = slip + $signed({6'd0, fb_delta}) - 8'sd1;
  assign drift_next   = drift + $signed({6'd0, fb_delta}) - 8'sd1;
  assign drift_wide   = drift_next > 8'sd1 || drift_next < -8'sd1;
  assign slip_lost    = slip_next >= 8'sd3 || slip_next <= -8'sd3;
  assign late_twice   = late && late_seen;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_IDLE;
      timer        <= '0;
      count        <= '0;
      bit_index    <= '0;
      cm_fine      <= 1'b0;
      cm_result    <= '0;
      cm_final     <= '0;
      confirm_upper <= 1'b0;
      confirm_highs <= '0;
      pair_second  <= 1'b0;
      first_count  <= '0;
      gain_second  <= 1'b0;
      count_lo     <= '0;
      difference   <= '0;
      icp_try      <= '0;
      product      <= '0;
      best_error   <= '0;
      slip         <= '0;
      drift        <= '0;
      window_timer <= '0;
      window_good  <= 1'b0;
      late_seen    <= 1'b0;
      qualified    <= '0;
      lock_windows <= '0;
      last_state   <= S_IDLE;
      step_cycles  <= '0;
      cm_hi_q      <= 1'b0;
      pd           <= 1'b1;
      cp_en        <= 1'b0;
      band         <= 3'(BAND_START);
      cm_code      <= 5'd16;
      icp          <= ICP_DEFAULT[3:0];
      sel_lo       <= 1'b0;
      sel_mid      <= 1'b0;
      sel_hi       <= 1'b0;
      lock         <= 1'b0;
      lol          <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      band_fail    <= 1'b0;
      cm_fail      <= 1'b0;
      gain_fail    <= 1'b0;
      timeout      <= 1'b0;
    end else begin
      cm_hi_q     <= cm_hi;
      timer       <= timer + 14'd1;
      last_state  <= state;
      step_cycles <= (state == last_state && step_cycles != 14'(STEP_TIMEOUT)) ? step_cycles + 14'd1 : '0;
      count       <= count + {12'd0, fb_delta};
      if (lol_clear)
        lol <= 1'b0;

      if (start_request) begin
        state     <= S_START;
        timer     <= '0;
        pd        <= 1'b0;
        cp_en     <= 1'b0;
        lock      <= 1'b0;
        busy      <= 1'b1;
        done      <= 1'b0;
        band_fail <= 1'b0;
        cm_fail   <= 1'b0;
        gain_fail <= 1'b0;
        timeout   <= 1'b0;
        band      <= band_manual ? band_reg : 3'(BAND_START);
        cm_code   <= cm_manual ? cmcode_reg[4:0] : 5'(CM_START);
        icp       <= icp_reg[3:0];
        {sel_lo, sel_mid, sel_hi} <= 3'b010;
      end else if (!enable) begin
        state <= S_IDLE;
        pd    <= 1'b1;
        cp_en <= 1'b0;
        lock  <= 1'b0;
        busy  <= 1'b0;
        {sel_lo, sel_mid, sel_hi} <= 3'b000;
      end else if (step_cycles == 14'(STEP_TIMEOUT) && state != S_IDLE && state != S_LOCK && state != S_STOP) begin
        // step watchdog, which the step's own flag and the time-out flag report
        timeout <= 1'b1;
        case (state)
          S_CM, S_CM_HALF, S_CM_CONFIRM:    cm_fail   <= 1'b1;
          S_BAND_SA, S_BAND_PAIR:           band_fail <= 1'b1;
          S_GAIN, S_GAIN_COUNT, S_GAIN_PICK: gain_fail <= 1'b1;
          default: ;
        endcase
        state <= S_STOP;
      end else begin
        case (state)
          S_IDLE: ;

          // bias up and oscillator start
          S_START: begin
            if (timer == 14'(START_CYCLES - 64))
              count <= '0;
            if (timer == 14'(START_CYCLES)) begin
              timer <= '0;
              if (count < 14'(START_MIN_EDGES)) begin
                timeout <= 1'b1;
                state   <= S_STOP;
              end else if (cm_manual) begin
                state <= S_PRESET;
              end else begin
                timer     <= trim_entry;
                cm_fine   <= 1'b0;
                bit_index <= 3'd4;
                cm_code   <= 5'd16;
                state     <= S_CM;
              end
            end
          end

          // common-mode successive approximation, a high decision clears the trial bit
          S_CM: begin
            if (timer == settled) begin
              timer <= '0;
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
                cm_code   <= cm_decided | (5'd1 << (bit_index - 3'd1));
              end else begin
                cm_result <= cm_decided;
                if (cm_decided == 5'd0 || cm_decided == 5'd31) begin
                  cm_code <= cm_decided;
                  cm_fail <= 1'b1;
                  state   <= S_STOP;
                end else if (cm_fine) begin
                  // move to the other code of the pair, from the one that has settled
                  cm_code <= cm_hi_q ? cm_decided : cm_decided + 5'd1;
                  state   <= S_CM_HALF;
                end else begin
                  cm_code <= cm_decided;
                  state   <= S_PRESET;
                end
              end
            end
          end

          // half-LSB step: the comparator is read about 0.7 time constants of the vset filter
          // after moving between the two codes, near the half-way point in either direction,
          // and the nearer code is kept
          S_CM_HALF: begin
            if (timer == half_wait) begin
              timer         <= '0;
              cm_final      <= cm_kept;
              confirm_upper <= 1'b0;
              confirm_highs <= '0;
              if (cm_kept == 5'd31) begin
                // the top code has no neighbour above to confirm it; the steps have already failed code 0
                cm_code <= cm_kept;
                cm_fail <= 1'b1;
                state   <= S_STOP;
              end else begin
                cm_code <= cm_kept - 5'd1;
                state   <= S_CM_CONFIRM;
              end
            end
          end

          // the code below the kept one must read low and the one above high, each by at least
          // five of eight reads once it has settled, so that ripple on the sense can't fail a good code
          S_CM_CONFIRM: begin
            if (timer >= settled && timer < confirm_end)
              confirm_highs <= confirm_highs + {3'd0, cm_hi_q};
            if (timer == confirm_end) begin
              timer         <= '0;
              confirm_highs <= '0;
              if (confirm_fails) begin
                cm_code <= cm_final;
                cm_fail <= 1'b1;
                state   <= S_STOP;
              end else if (!confirm_upper) begin
                confirm_upper <= 1'b1;
                cm_code       <= cm_final + 5'd1;
              end else begin
                cm_code <= cm_final;
                state   <= S_GAIN;
              end
            end
          end

          // preset at sel_mid settles onto the loop filter before the band is counted
          S_PRESET: begin
            if (timer == preset_wait) begin
              timer <= '0;
              if (band_manual) begin
                band  <= band_reg;
                state <= S_FINE;
              end else begin
                band      <= 3'd4;
                bit_index <= 3'd2;
                state     <= S_BAND_SA;
              end
            end
          end

          // band successive approximation, band 0 is the highest
          S_BAND_SA: begin
            if (timer == 14'(GUARD_CYCLES))
              count <= '0;
            if (timer == 14'(GUARD_CYCLES) + band_window) begin
              timer <= '0;
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
                band      <= band_decided | (3'd1 << (bit_index - 3'd1));
              end else begin
                band        <= (band_decided == 3'd7) ? 3'd6 : band_decided;
                pair_second <= 1'b0;
                state       <= S_BAND_PAIR;
              end
            end
          end

          // the two bands either side of the target, the nearer is kept; the pair's own count
          // difference is the band step, and one count is allowed for quantisation
          S_BAND_PAIR: begin
            if (timer == 14'(GUARD_CYCLES))
              count <= '0;
            if (timer == 14'(GUARD_CYCLES) + pair_window) begin
              timer <= '0;
              if (!pair_second) begin
                first_count <= count;
                band        <= band + 3'd1;
                pair_second <= 1'b1;
              end else begin
                if (first_error <= pair_error)
                  band <= band - 3'd1;
                if (nearer_error > (band_step >> 1) + 14'd1) begin
                  band_fail <= 1'b1;
                  state     <= S_STOP;
                end else begin
                  state <= S_FINE;
                end
              end
            end
          end

          S_FINE: begin
            timer <= '0;
            if (cm_manual) begin
              state <= S_GAIN;
            end else begin
              timer     <= trim_entry;
              cm_fine   <= 1'b1;
              bit_index <= 3'd4;
              cm_code   <= 5'd16;
              state     <= S_CM;
            end
          end

          // loop-gain trim, counts at sel_lo and then sel_hi
          S_GAIN: begin
            timer       <= '0;
            gain_second <= 1'b0;
            if (icp_manual) begin
              icp   <= icp_reg[3:0];
              state <= S_RETURN;
            end else begin
              {sel_lo, sel_mid, sel_hi} <= 3'b100;
              state <= S_GAIN_COUNT;
            end
          end

          S_GAIN_COUNT: begin
            if (timer == preset_wait)
              count <= '0;
            if (timer == preset_wait + gain_window) begin
              timer <= '0;
              if (!gain_second) begin
                count_lo    <= count;
                gain_second <= 1'b1;
                {sel_lo, sel_mid, sel_hi} <= 3'b001;
              end else begin
                difference <= count_lo - count;
                {sel_lo, sel_mid, sel_hi} <= 3'b010;
                if (count_lo <= count) begin
                  gain_fail <= 1'b1;
                  state     <= S_STOP;
                end else begin
                  icp_try    <= '0;
                  product    <= ((count_lo - count) << 3) + ((count_lo - count) << 1);
                  best_error <= '1;
                  state      <= S_GAIN_PICK;
                end
              end
            end
          end

          // (code + 10) x difference nearest the target, one code a cycle
          S_GAIN_PICK: begin
            timer <= '0;
            if (icp_try[4]) begin
              if (best_error > (gain_target >> 3)) begin
                gain_fail <= 1'b1;
                state     <= S_STOP;
              end else begin
                state <= S_RETURN;
              end
            end else begin
              if (gain_error < best_error) begin
                best_error <= gain_error;
                icp        <= icp_try[3:0];
              end
              product <= product + difference;
              icp_try <= icp_try + 5'd1;
            end
          end

          // back to sel_mid, then close the loop
          S_RETURN: begin
            if (timer == preset_wait) begin
              {sel_lo, sel_mid, sel_hi} <= 3'b000;
              cp_en        <= 1'b1;
              slip         <= '0;
              drift        <= '0;
              window_timer <= '0;
              window_good  <= 1'b1;
              late_seen    <= 1'b0;
              qualified    <= '0;
              lock_windows <= '0;
              state        <= S_LOCK;
            end
          end

          // lock detect on the divider slip and the pfd's late cycles
          // slip counts from closing or the last lol, drift from the start of the qualifying windows
          S_LOCK: begin
            slip  <= slip_next;
            drift <= drift_next;
            if ((lock && (drift_wide || late_twice)) || (!lock && slip_lost)) begin
              lol          <= 1'b1;
              lock         <= 1'b0;
              slip         <= '0;
              drift        <= '0;
              window_timer <= '0;
              window_good  <= 1'b1;
              late_seen    <= 1'b0;
              qualified    <= '0;
              if (auto_recal) begin
                cp_en <= 1'b0;
                busy  <= 1'b1;
                done  <= 1'b0;
                timer <= '0;
                {sel_lo, sel_mid, sel_hi} <= 3'b010;
                state <= S_PRESET;
              end
            end else if (window_timer == lock_window - 9'd1) begin
              window_timer <= '0;
              window_good  <= 1'b1;
              late_seen    <= 1'b0;
              if (window_good && !drift_wide && !late) begin
                if (!lock && qualified + 7'd1 >= qualify_windows) begin
                  lock <= 1'b1;
                  busy <= 1'b0;
                  done <= 1'b1;
                end
                if (qualified != 7'h7f)
                  qualified <= qualified + 7'd1;
              end else begin
                qualified <= '0;
                // re-centre for the next try, since a drift parked at two by an earlier slip
                // would otherwise keep lock out for good
                if (!lock)
                  drift <= '0;
              end
              if (!lock) begin
                lock_windows <= lock_windows + 9'd1;
                if (lock_windows == 9'(LOCK_TIMEOUT - 1))
                  timeout <= 1'b1;
              end
            end else begin
              window_timer <= window_timer + 9'd1;
              if (drift_wide || late)
                window_good <= 1'b0;
              if (late)
                late_seen <= 1'b1;
            end
          end

          // a failed step stops with the preset at sel_mid and the pump off
          S_STOP: begin
            busy  <= 1'b0;
            done  <= 1'b1;
            cp_en <= 1'b0;
            {sel_lo, sel_mid, sel_hi} <= 3'b010;
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

endmodule

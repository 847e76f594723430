// Training sequencer on clk_ref.
// It counts clk2g through the Gray count to find a ring, climbs the bands from
// the slowest at DAC code 0 and then descends at code 1023, keeping the band
// whose DAC estimate lies nearest mid-range. A frequency loop then closes on the
// DAC in three windows of growing length, the trim runs unless a restart kept
// an earlier passed one, and the CDR takes over. Every state ends in a fault if
// it does not finish within its time-out, and while the CDR runs we keep
// measuring the ring against clk_ref to bound its integral and watch the lock.

module rx_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] count_gray,
  input  logic        hold,
  input  logic        restart,
  input  logic        full_retrain,

  output logic [2:0]  command_band,
  output logic [9:0]  command_dac,
  output logic        command_trim,
  output logic        command_cdr,
  output logic        command_send,
  input  logic        command_busy,
  output logic        flush,
  output logic        ring_fast,
  output logic        ring_slow,
  output logic        at_ceiling,
  output logic        at_floor,
  output logic        codes_steady,

  input  logic        status_fresh,
  input  logic        trim_done,
  input  logic        rail_any,
  input  logic        check_any,
  input  logic        prbs_synced,
  input  logic        prbs_stable,
  input  logic [9:0]  integral_code,
  input  logic        adapt_fault,

  output logic        locked,
  output logic        fault,
  output logic [3:0]  fault_code,
  output logic [3:0]  state,
  output logic [2:0]  band_visited,
  output logic [7:0]  ring_error
);

  // states
  localparam logic [3:0] IDLE = 4'd0, RESTART = 4'd1, RING = 4'd2, BAND_LOW = 4'd3,
                         BAND_HIGH = 4'd4, BAND_ESTIMATE = 4'd5, DAC = 4'd6,
                         DAC_UPDATE = 4'd7, TRIM = 4'd8, CDR = 4'd9, LOCKED = 4'd10,
                         FAULT = 4'd11;

  // fault codes
  localparam logic [3:0] FAULT_RING = 4'd1, FAULT_BAND = 4'd2, FAULT_DAC_LOW = 4'd3,
                         FAULT_DAC_HIGH = 4'd4, FAULT_DAC_TIMEOUT = 4'd5,
                         FAULT_WORD_CLOCK = 4'd6, FAULT_TRIM_RAIL = 4'd7,
                         FAULT_TRIM_TIMEOUT = 4'd8, FAULT_TRIM_CHECK = 4'd9,
                         FAULT_CDR = 4'd10, FAULT_SNAPSHOT = 4'd11, FAULT_FREQUENCY = 4'd12,
                         FAULT_ADAPT = 4'd13;

  // windows and time-outs in clk_ref cycles (2 ns)
  localparam logic [10:0] SETTLE = 11'd16;
  localparam logic [10:0] RING_WINDOW = 11'd128;
  localparam logic [13:0] RING_LEAST = 14'd32;
  localparam logic [10:0] BAND_WINDOW = 11'd112;
  localparam logic [7:0]  WATCH_LIMIT = 8'd250;
  localparam logic [13:0] RING_LIMIT = 14'd500;
  localparam logic [13:0] BAND_LIMIT = 14'd2500;
  localparam logic [13:0] DAC_LIMIT = 14'd4000;
  localparam logic [13:0] TRIM_LIMIT = 14'd3000;
  localparam logic [13:0] CDR_LIMIT = 14'd16000;
  localparam logic [10:0] FLUSH_CYCLES = 11'd16;

  // A lock lost after fewer than seven monitor windows (14.3 us) does not
  // restart the CDR's time-out, so a loop that locks and slips in turn still
  // ends in fault 10.
  localparam logic [2:0]  LOCK_HOLD = 3'd7;

  // Ring monitor: two windows of 1024 cycles make 8192 counts of clk2g, so
  // one count is 122 ppm. Six counts (732 ppm) bound the integral and 17
  // (2075 ppm) drop the lock. Each window's error is clamped to 63 counts.
  localparam logic [10:0] MONITOR_WINDOW = 11'd1024;
  localparam logic signed [7:0] BOUND_COUNTS = 8'sd6;
  localparam logic signed [7:0] WANDER_COUNTS = 8'sd17;

  // The integral stays within seven codes (about 700 ppm) of an anchor that
  // starts at the frequency loop's code and moves one code a monitor window:
  // against the ring while it is out of bound, or after the integral while
  // locked. Only a locked loop leads the anchor, because a loop that slips
  // votes mostly one way, so its proportional step biases what the monitor
  // measures.
  localparam logic signed [10:0] OPEN_CODES = 11'sd7;

  localparam logic [1:0] MEASURE_SEND = 2'd0, MEASURE_WAIT = 2'd1, MEASURE_SETTLE = 2'd2,
                         MEASURE_COUNT = 2'd3;

  logic [15:0] gray_sync;
  logic [3:0]  count_low;
  logic [3:0]  count_low_q;
  logic [3:0]  increment;
  logic [10:0] window;
  logic [13:0] measured;
  logic [1:0]  measure_phase;
  logic        measuring;
  logic [10:0] timer;
  logic [13:0] state_time;
  logic [13:0] state_limit;
  logic [2:0]  band_index;
  logic        candidate;
  logic [2:0]  best_band;
  logic [9:0]  best_code;
  logic [9:0]  best_distance;
  logic [9:0]  best_span;
  logic [8:0]  low_last;
  logic [8:0]  low_before;
  logic [1:0]  lows_held;
  logic [9:0]  span;
  logic [13:0] target;
  logic [1:0]  iteration;
  logic        slower;
  logic        above;
  logic        below;
  logic [14:0] error_wide;
  logic [13:0] error_size;
  logic [9:0]  estimate;
  logic [9:0]  distance;
  logic [10:0] rounded;
  logic [10:0] code_up;
  logic [10:0] code_down;
  logic        divide_start;
  logic [22:0] numerator;
  logic [9:0]  denominator;
  logic [22:0] quotient;
  logic        divide_busy;
  logic        divide_wait;
  logic        fll_started;
  logic [9:0]  next_code;
  logic        timed;
  logic [1:0]  status_skip;
  logic        status_ready;
  logic        handshake_wait;
  logic        snapshot_wait;
  logic [7:0]  watch_time;
  logic        watch_late;
  logic        trim_kept;
  logic        monitoring;
  logic        monitor_primed;
  logic signed [6:0] monitor_count;
  logic signed [6:0] monitor_next;
  logic signed [6:0] monitor_last;
  logic signed [7:0] monitor_sum;
  logic        wandering;
  logic [7:0]  monitor_step;
  logic        monitor_update;
  logic [2:0]  lock_windows;
  logic [9:0]  anchor;
  logic signed [10:0] integral_lead;

  // clk2g count in this domain
  sync_bits #(.WIDTH(16)) gray_in (.clk, .rst_n, .async_in(count_gray), .sync_out(gray_sync));

  // Low bits of the count, enough for its increment in one clk_ref cycle,
  // which is four at 4 GHz and never reaches sixteen
  always_comb
    for (int i = 0; i < 4; i++)
      count_low[i] = ^(gray_sync >> i);

  assign increment = count_low - count_low_q;

  serial_divider #(.NUMERATOR(23), .DENOMINATOR(10)) divider (
    .clk, .rst_n, .start(divide_start), .numerator, .denominator, .quotient, .busy(divide_busy)
  );

  // target count of a window, four clk2g cycles a clk_ref cycle
  assign target = {1'b0, window, 2'b00};
  assign error_wide = {1'b0, target} - {1'b0, measured};
  assign slower = !error_wide[14];
  assign above = error_wide[14];
  assign below = !error_wide[14] && error_wide != '0;
  assign error_size = slower ? error_wide[13:0] : 14'(-error_wide[13:0]);
  assign estimate = quotient[22:10] != '0 ? 10'd1023 : quotient[9:0];
  assign distance = estimate[9] ? {1'b0, estimate[8:0]} : 10'd512 - estimate;
  assign rounded = quotient[22:12] != '0 ? 11'd1023 : 11'(quotient[11:1]) + 11'(quotient[0]);

  // Divider operands, held steady by the state while it divides. A band
  // estimate takes the low count of the band descended to (low_last).
  assign span = measured[9:0] - {1'b0, low_last};
  assign numerator = state == DAC_UPDATE ? 23'({error_size, 10'd0} >> (iteration + 2'd1))
                                         : 23'({target[8:0] - low_last, 10'd0});
  assign denominator = state == DAC_UPDATE ? best_span : span;
  assign code_up = {1'b0, command_dac} + rounded;
  assign code_down = {1'b0, command_dac} - rounded;
  assign next_code = slower ? (code_up[10] ? 10'd1023 : code_up[9:0])
                            : (code_down[10] ? 10'd0 : code_down[9:0]);
  assign timed = state >= RING && state <= LOCKED;
  assign status_ready = status_fresh && status_skip == '0;

  always_comb
    case (state)
      RING: state_limit = RING_LIMIT;
      BAND_LOW, BAND_HIGH, BAND_ESTIMATE: state_limit = BAND_LIMIT;
      DAC, DAC_UPDATE: state_limit = DAC_LIMIT;
      TRIM: state_limit = TRIM_LIMIT;
      CDR: state_limit = CDR_LIMIT;
      default: state_limit = CDR_LIMIT;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count_low_q <= '0;
    else
      count_low_q <= count_low;

  // One watchdog for both: a command handshake must finish, and in trim, CDR
  // and lock a fresh status snapshot must arrive, within 0.5 us.
  assign handshake_wait = measuring && (measure_phase == MEASURE_SEND || measure_phase == MEASURE_WAIT);
  assign snapshot_wait = state == TRIM || state == CDR || state == LOCKED;
  assign watch_late = watch_time == WATCH_LIMIT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      watch_time <= '0;
    else if (flush || !handshake_wait && (status_fresh || !snapshot_wait))
      watch_time <= '0;
    else if (!watch_late)
      watch_time <= watch_time + 8'd1;

  // Ring monitor while the CDR runs, on after a fault too, so that the
  // integral stays bounded. Each window adds the count's increment less four
  // every cycle, clamped to 63 counts either way, and shares the timer with
  // the measurements, which are idle by then.
  assign monitoring = command_cdr && !measuring;
  assign monitor_step = 8'(monitor_count) + {4'd0, increment} - 8'd4;
  assign monitor_next = monitor_step[7] == monitor_step[6] ? monitor_step[6:0]
                                                           : monitor_step[7] ? -7'sd64 : 7'sd63;
  assign monitor_sum = 8'(monitor_last) + 8'(monitor_next);
  assign monitor_update = monitoring && timer == '0 && monitor_primed;
  assign integral_lead = $signed({1'b0, integral_code}) - $signed({1'b0, anchor});

  // registered, since they cross into the word domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      at_ceiling <= 1'b0;
      at_floor <= 1'b0;
    end else begin
      at_ceiling <= monitoring && integral_lead >= OPEN_CODES;
      at_floor <= monitoring && integral_lead <= -OPEN_CODES;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      monitor_primed <= 1'b0;
      monitor_count <= '0;
      monitor_last <= '0;
      ring_error <= '0;
      ring_fast <= 1'b0;
      ring_slow <= 1'b0;
      wandering <= 1'b0;
      anchor <= '0;
    end else if (!monitoring) begin
      monitor_primed <= 1'b0;
      monitor_count <= '0;
      if (!command_cdr) begin
        monitor_last <= '0;
        ring_fast <= 1'b0;
        ring_slow <= 1'b0;
        wandering <= 1'b0;
        anchor <= command_dac;
      end
    end else if (timer != '0) begin
      monitor_count <= monitor_next;
    end else begin
      monitor_primed <= 1'b1;
      monitor_count <= '0;
      if (monitor_primed) begin
        monitor_last <= monitor_next;
        ring_error <= monitor_sum;
        ring_fast <= monitor_sum >= BOUND_COUNTS;
        ring_slow <= monitor_sum <= -BOUND_COUNTS;
        wandering <= monitor_sum >= WANDER_COUNTS || monitor_sum <= -WANDER_COUNTS;

        // anchor of the integral's window
        if (ring_fast || locked && at_floor) begin
          if (anchor != 10'd0)
            anchor <= anchor - 10'd1;
        end else if (ring_slow || locked && at_ceiling) begin
          if (anchor != 10'd1023)
            anchor <= anchor + 10'd1;
        end
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      command_band <= '0;
      command_dac <= '0;
      command_trim <= 1'b0;
      command_cdr <= 1'b0;
      command_send <= 1'b0;
      flush <= 1'b0;
      codes_steady <= 1'b0;
      trim_kept <= 1'b0;
      locked <= 1'b0;
      fault <= 1'b0;
      fault_code <= '0;
      measuring <= 1'b0;
      measure_phase <= MEASURE_SEND;
      window <= '0;
      measured <= '0;
      timer <= '0;
      state_time <= '0;
      band_index <= '0;
      band_visited <= '0;
      candidate <= 1'b0;
      best_band <= '0;
      best_code <= '0;
      best_distance <= '0;
      best_span <= '0;
      low_last <= '0;
      low_before <= '0;
      lows_held <= '0;
      iteration <= '0;
      divide_start <= 1'b0;
      divide_wait <= 1'b0;
      fll_started <= 1'b0;
      status_skip <= '0;
      lock_windows <= '0;
    end else begin
      command_send <= 1'b0;
      divide_start <= 1'b0;
      if (status_fresh && status_skip != '0 && !measuring)
        status_skip <= status_skip - 2'd1;
      if (timed && !(state == LOCKED && state_time == CDR_LIMIT))
        state_time <= state_time + 14'd1;
      if (state != LOCKED)
        lock_windows <= '0;
      else if (monitor_update && lock_windows != LOCK_HOLD)
        lock_windows <= lock_windows + 3'd1;

      // one window of the clk2g count, after a command and its settling time
      if (measuring)
        case (measure_phase)
          MEASURE_SEND:
            if (!command_busy) begin
              command_send <= 1'b1;
              measure_phase <= MEASURE_WAIT;
            end
          MEASURE_WAIT:
            if (!command_busy && !command_send) begin
              measure_phase <= MEASURE_SETTLE;
              timer <= SETTLE;
            end
          MEASURE_SETTLE:
            if (timer == '0) begin
              measure_phase <= MEASURE_COUNT;
              measured <= '0;
              timer <= window - 11'd1;
            end else
              timer <= timer - 11'd1;
          MEASURE_COUNT: begin
            measured <= measured + {10'd0, increment};
            if (timer == '0)
              measuring <= 1'b0;
            else
              timer <= timer - 11'd1;
          end
        endcase

      // monitor windows back to back
      if (monitoring)
        timer <= timer == '0 ? MONITOR_WINDOW - 11'd1 : timer - 11'd1;

      // The word domain is held in reset while we flush, and both sides of
      // each crossing start again from their reset state.
      if (restart) begin
        state <= RESTART;
        state_time <= '0;
        timer <= FLUSH_CYCLES;
        flush <= 1'b1;
        command_band <= '0;
        command_dac <= '0;
        command_trim <= 1'b0;
        command_cdr <= 1'b0;
        locked <= 1'b0;
        fault <= 1'b0;
        fault_code <= '0;
        measuring <= 1'b0;
        band_visited <= '0;
        candidate <= 1'b0;
        fll_started <= 1'b0;
        status_skip <= '0;
        if (full_retrain)
          trim_kept <= 1'b0;
      end else if (timed && state != LOCKED && state_time == state_limit) begin
        state <= FAULT;
        fault <= 1'b1;
        locked <= 1'b0;
        measuring <= 1'b0;
        case (state)
          RING: fault_code <= FAULT_RING;
          BAND_LOW, BAND_HIGH, BAND_ESTIMATE: fault_code <= FAULT_BAND;
          DAC, DAC_UPDATE: fault_code <= FAULT_DAC_TIMEOUT;
          TRIM: fault_code <= FAULT_TRIM_TIMEOUT;
          default: fault_code <= FAULT_CDR;
        endcase
      end else if (watch_late) begin
        state <= FAULT;
        fault <= 1'b1;
        fault_code <= handshake_wait ? FAULT_WORD_CLOCK : FAULT_SNAPSHOT;
        locked <= 1'b0;
        measuring <= 1'b0;
      end else if ((state == CDR || state == LOCKED) && wandering) begin
        state <= FAULT;
        fault <= 1'b1;
        fault_code <= FAULT_FREQUENCY;
        locked <= 1'b0;
      end else if ((state == CDR || state == LOCKED) && status_ready && adapt_fault) begin
        state <= FAULT;
        fault <= 1'b1;
        fault_code <= FAULT_ADAPT;
        locked <= 1'b0;
      end else
        case (state)
          IDLE:
            if (!hold) begin
              state <= RING;
              state_time <= '0;
              measuring <= 1'b1;
              measure_phase <= MEASURE_SETTLE;
              timer <= SETTLE;
              window <= RING_WINDOW;
            end

          RESTART:
            if (timer == '0) begin
              state <= IDLE;
              flush <= 1'b0;
            end else
              timer <= timer - 11'd1;

          RING:
            if (!measuring) begin
              if (measured < RING_LEAST) begin
                state <= FAULT;
                fault <= 1'b1;
                fault_code <= FAULT_RING;
              end else begin
                state <= BAND_LOW;
                state_time <= '0;
                lows_held <= '0;
                band_index <= '0;
                command_band <= '0;
                command_dac <= '0;
                measuring <= 1'b1;
                measure_phase <= MEASURE_SEND;
                window <= BAND_WINDOW;
              end
            end

          // climb at code 0 until a band starts above the target
          BAND_LOW:
            if (!measuring) begin
              if (!above) begin
                low_before <= low_last;
                low_last <= measured[8:0];
                if (lows_held != 2'd2)
                  lows_held <= lows_held + 2'd1;
              end
              if (above && band_index == 3'd0) begin
                state <= FAULT;
                fault <= 1'b1;
                fault_code <= FAULT_BAND;
              end else if (above || band_index == 3'd7) begin
                state <= BAND_HIGH;
                if (above) begin
                  band_index <= band_index - 3'd1;
                  command_band <= band_index - 3'd1;
                end
                command_dac <= 10'd1023;
                measuring <= 1'b1;
                measure_phase <= MEASURE_SEND;
              end else begin
                band_index <= band_index + 3'd1;
                command_band <= band_index + 3'd1;
                band_visited <= band_index + 3'd1;
                measuring <= 1'b1;
                measure_phase <= MEASURE_SEND;
              end
            end

          // Descend at code 1023 while the bands still reach the target. We
          // keep the low counts of the last two bands climbed, and a third
          // band down would only move the estimate further from mid-range.
          BAND_HIGH:
            if (!measuring) begin
              if (below || lows_held == 2'd0) begin
                if (candidate) begin
                  state <= DAC;
                  state_time <= '0;
                end else begin
                  state <= FAULT;
                  fault <= 1'b1;
                  fault_code <= FAULT_BAND;
                end
              end else begin
                state <= BAND_ESTIMATE;
                divide_start <= 1'b1;
                divide_wait <= 1'b1;
              end
            end

          // a lower band only moves the estimate further up
          BAND_ESTIMATE:
            if (divide_wait)
              divide_wait <= 1'b0;
            else if (!divide_busy) begin
              if (!candidate || distance < best_distance) begin
                candidate <= 1'b1;
                best_band <= band_index;
                best_code <= estimate;
                best_distance <= distance;
                best_span <= span;
              end
              low_last <= low_before;
              lows_held <= lows_held - 2'd1;
              if (estimate >= 10'd512 || band_index == 3'd0) begin
                state <= DAC;
                state_time <= '0;
              end else begin
                state <= BAND_HIGH;
                band_index <= band_index - 3'd1;
                command_band <= band_index - 3'd1;
                measuring <= 1'b1;
                measure_phase <= MEASURE_SEND;
              end
            end

          // frequency loop, windows of 4, 8 and 16 band windows
          DAC:
            if (!fll_started) begin
              fll_started <= 1'b1;
              command_band <= best_band;
              command_dac <= best_code;
              iteration <= '0;
              window <= BAND_WINDOW << 2;
              measuring <= 1'b1;
              measure_phase <= MEASURE_SEND;
            end else if (!measuring) begin
              state <= DAC_UPDATE;
              divide_start <= 1'b1;
            end

          // A restart that follows a passed trim keeps its codes and goes
          // straight to the CDR, since the far end may be sending by then.
          DAC_UPDATE:
            if (!divide_start && !divide_busy) begin
              command_dac <= next_code;
              if (iteration == 2'd2) begin
                if (next_code == 10'd1023 || next_code == 10'd0) begin
                  state <= FAULT;
                  fault <= 1'b1;
                  fault_code <= next_code == 10'd0 ? FAULT_DAC_LOW : FAULT_DAC_HIGH;
                end else if (trim_kept) begin
                  state <= CDR;
                  state_time <= '0;
                  command_cdr <= 1'b1;
                  measuring <= 1'b1;
                  measure_phase <= MEASURE_SEND;
                  window <= 11'd1;
                  status_skip <= 2'd2;
                end else begin
                  state <= TRIM;
                  state_time <= '0;
                  command_trim <= 1'b1;
                  codes_steady <= 1'b0;
                  trim_kept <= 1'b0;
                  measuring <= 1'b1;
                  measure_phase <= MEASURE_SEND;
                  window <= 11'd1;
                  status_skip <= 2'd2;
                end
              end else begin
                state <= DAC;
                iteration <= iteration + 2'd1;
                window <= window << 1;
                measuring <= 1'b1;
                measure_phase <= MEASURE_SEND;
              end
            end

          // trim in the word domain, polled through the status snapshot
          TRIM:
            if (!measuring && status_ready && trim_done) begin
              codes_steady <= 1'b1;
              if (rail_any) begin
                state <= FAULT;
                fault <= 1'b1;
                fault_code <= FAULT_TRIM_RAIL;
              end else if (check_any) begin
                state <= FAULT;
                fault <= 1'b1;
                fault_code <= FAULT_TRIM_CHECK;
              end else begin
                state <= CDR;
                state_time <= '0;
                trim_kept <= 1'b1;
                command_cdr <= 1'b1;
                measuring <= 1'b1;
                measure_phase <= MEASURE_SEND;
                status_skip <= 2'd2;
              end
            end

          CDR:
            if (!measuring && status_ready && prbs_stable) begin
              state <= LOCKED;
              locked <= 1'b1;
            end

          LOCKED:
            if (status_ready && !prbs_synced) begin
              state <= CDR;
              if (lock_windows == LOCK_HOLD)
                state_time <= '0;
              locked <= 1'b0;
            end

          default: ;
        endcase
    end

endmodule

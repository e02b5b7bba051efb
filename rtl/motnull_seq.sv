// The sequencer runs the 20-cycle frame of both stages, the start-up and
// CAL_START calibrations, and the digital correction of DOUT.
// After BIAS_OK it runs two idle frames, three frames of comp1 trim search
// (two steps a frame) and five offset conversion frames before it converts;
// codes forced by TRIM_LOAD skip the search and the offset frames, and a BIAS_OK
// that falls sends it back to wait, with DVALID and both codes held.
// Every switch phase is registered. A phase that moves on both clock edges is the
// XOR of a rising-edge and a falling-edge flop, which keeps it glitch-free, and one
// that moves on one edge only leaves its flop directly.
// Each comparator decision is captured once, by the phase flop that switches its
// group, and later read back from the phase outputs.
module motnull_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp1,
  input  logic        comp2,
  input  logic        bias_ok,
  input  logic        cal_start,
  input  logic        trim_load,
  input  logic [11:0] trim_in,

  output logic        samp,
  output logic        cal,
  output logic [1:5]  s1_up,
  output logic [1:5]  s1_dn,
  output logic [1:5]  s1_mid,
  output logic        cf_amp,
  output logic        cf_vcm,
  output logic        en1,
  output logic        amp,
  output logic        rstin,
  output logic        rst,
  output logic        s2_top,
  output logic        s2_trk,
  output logic [1:5]  s2_up,
  output logic [1:5]  s2_dn,
  output logic [1:5]  s2_mid,
  output logic        s2_rest,
  output logic        s2_cal,
  output logic        s2_calmid,
  output logic        en2,
  output logic [5:0]  trim,
  output logic [9:0]  dout,
  output logic        dvalid,
  output logic [11:0] status,
  output logic        trim_flag
);

  localparam logic [4:0] LAST_CYCLE = 5'd19;
  localparam logic [4:0] TRIM_SETTLE = 5'd4;
  localparam logic [4:0] TRIM_VOTES = 5'd3;

  // Two search steps share a frame, so settling and votes must fit in 10 cycles.
  // en1 rises at the falling edge before the first vote.
  localparam int VOTE_T = 2 * int'(TRIM_SETTLE) - 1;

  // Frame modes
  typedef enum logic [2:0] {
    BIAS_WAIT,  // reset state until BIAS_OK
    IDLE,       // CMFB settling, VCM sampled, stage 1 at mid
    SEARCH,     // comp1 trim search, resamp held in reset
    OFFSET,     // offset conversions, stage 1 at mid
    RUN         // normal conversion
  } mode_t;

  // What stage 2 resolves in cycles 0 to 5
  typedef enum logic [1:0] {
    NONE,     // nothing was amplified
    NORMAL,   // an input sample, gives DOUT
    DISCARD,  // a calibration sample that is not counted
    COUNT     // an offset conversion that feeds OFFSET
  } residue_t;

  typedef struct packed {
    logic       samp;
    logic       cal;
    logic [1:5] s1_up;
    logic [1:5] s1_dn;
    logic [1:5] s1_mid;
    logic       cf_amp;
    logic       cf_vcm;
    logic       en1;
    logic       amp;
    logic       rstin;
    logic       rst;
    logic       s2_top;
    logic       s2_trk;
    logic [1:5] s2_up;
    logic [1:5] s2_dn;
    logic [1:5] s2_mid;
    logic       s2_rest;
    logic       s2_cal;
    logic       s2_calmid;
    logic       en2;
  } phases_t;

  // Phase outputs of half-cycle t of a frame. t = 2n follows Rn and t = 2n + 1
  // follows Fn.
  function automatic phases_t frame_phases(input int t, input mode_t mode,
                                           input logic [2:0] index,
                                           input residue_t residue,
                                           input logic [1:5] d1,
                                           input logic [1:6] d2);
    phases_t p;
    logic amplifying, converting, counted, amp_window, s1_released, s2_resolving;
    logic [1:5] up1, dn1, mid1, up2, dn2, mid2;

    amplifying = (mode == IDLE) || (mode == OFFSET) || (mode == RUN);
    converting = residue != NONE;
    counted = (mode == OFFSET) && (index <= 3);
    amp_window = amplifying && (t >= 20) && (t <= 38);

    // Stage 1
    p.samp = (mode == RUN) && (t < 8);
    p.cal = (mode == BIAS_WAIT) || (mode == SEARCH) || (amplifying && (mode != RUN) && (t < 8));
    for (int k = 1; k <= 5; k++) begin
      s1_released = (mode == RUN) && (t >= 9 + 2 * k) && (t <= 38);
      mid1[k] = !s1_released;
      dn1[k] = s1_released && d1[k];
      up1[k] = s1_released && !d1[k];
    end
    p.s1_up = up1;
    p.s1_dn = dn1;
    p.s1_mid = mid1;
    p.en1 = ((mode == RUN) && (t >= 9) && (t <= 18)) ||
            ((mode == SEARCH) && (((t >= VOTE_T) && (t < VOTE_T + 2 * int'(TRIM_VOTES))) ||
                                  ((t >= VOTE_T + 20) && (t < VOTE_T + 20 + 2 * int'(TRIM_VOTES)))));

    // Residue amplifier
    p.rstin = !(amplifying && (t >= 19) && (t <= 38));
    p.amp = amp_window;
    p.cf_amp = amp_window;
    p.cf_vcm = !amp_window;
    p.rst = !amp_window;

    // Stage 2
    p.s2_top = !((converting && (t <= 10)) || (amplifying && (t >= 38)));
    p.s2_trk = amp_window;
    for (int k = 1; k <= 5; k++) begin
      s2_resolving = converting && (t >= 2 * k - 1) && (t <= 10);
      mid2[k] = !(amp_window || s2_resolving);
      dn2[k] = s2_resolving && d2[k];
      up2[k] = s2_resolving && !d2[k];
    end
    p.s2_up = up2;
    p.s2_dn = dn2;
    p.s2_mid = mid2;
    p.s2_rest = !amp_window;
    p.s2_cal = ((residue == COUNT) && (t <= 10)) || (counted && (t == 39));
    p.s2_calmid = !amp_window && !p.s2_cal;
    p.en2 = (converting && (t <= 10)) || (amplifying && (t == 39));
    return p;
  endfunction

  // Phases that only move at falling edges (the decided groups, which switch from an odd
  // half-cycle up to t = 39 or 11, en1 and rstin) and only at rising edges (samp and cal).
  // A phase listed here must never change on the other edge in any mode, or it will lag.
  function automatic phases_t fall_only_mask();
    phases_t p;
    p = '0;
    p.s1_up = '1;
    p.s1_dn = '1;
    p.s1_mid = '1;
    p.en1 = 1'b1;
    p.rstin = 1'b1;
    p.s2_up = '1;
    p.s2_dn = '1;
    return p;
  endfunction

  function automatic phases_t rise_only_mask();
    phases_t p;
    p = '0;
    p.samp = 1'b1;
    p.cal = 1'b1;
    return p;
  endfunction

  logic [4:0] cycle, cycle_next;
  mode_t mode, mode_next;
  logic [2:0] index, index_next;
  residue_t residue, residue_next;
  logic boundary;

  logic bias_meta, bias_sync;
  logic cal_meta, cal_sync, cal_last, cal_rise, cal_pending, cal_request;
  logic loaded;
  logic bias_dropped, residue_good;
  logic load_meta, load_sync, load_pending, load_request;
  logic [11:0] load_value;
  logic [5:0] load_trim, load_offset;

  logic [1:5] d1_held, d1_live, d1_prev;
  logic [1:6] d2, d2_held, d2_live;
  logic [2:0] votes, votes_next;
  logic [5:0] trial, trial_next, trim_next;
  logic signed [5:0] offset, offset_next;
  logic signed [7:0] offset_sum, offset_sum_next, offset_total, offset_rounded;
  logic signed [11:0] dout_base, dout_base_up, total_base, total_base_up;
  logic signed [11:0] rounded_base, rounded_base_up;

  phases_t phase_rise, phase_fall, phase;

  // Frame counter and mode
  assign boundary = cycle == LAST_CYCLE;
  assign cycle_next = boundary ? 5'd0 : cycle + 5'd1;
  assign cal_rise = cal_sync && !cal_last;
  assign cal_request = cal_pending || (cal_rise && (mode == RUN));
  assign load_request = load_pending || load_sync;
  assign {load_trim, load_offset} = load_sync ? trim_in : load_value;

  always_comb begin
    mode_next = mode;
    index_next = index;
    residue_next = residue;
    if (boundary) begin
      index_next = index + 3'd1;
      case (mode)
        BIAS_WAIT:
          if (bias_sync) begin
            mode_next = IDLE;
            index_next = 0;
          end else begin
            index_next = 0;
          end
        IDLE:
          if (index == 1) begin
            if (loaded) mode_next = RUN;
            else mode_next = SEARCH;
            index_next = 0;
          end
        SEARCH:
          if (index == 2) begin
            mode_next = OFFSET;
            index_next = 0;
          end
        OFFSET:
          if (index == 4) begin
            mode_next = RUN;
            index_next = 0;
          end
        default: begin
          index_next = 0;
          if (cal_request) mode_next = SEARCH;
        end
      endcase

      // A tester load skips or stops any calibration
      if (load_request) begin
        mode_next = RUN;
        index_next = 0;
      end

      // Without bias every residue is saturated, so nothing converts or calibrates
      if (!bias_sync) begin
        mode_next = BIAS_WAIT;
        index_next = 0;
      end

      case (mode)
        RUN: residue_next = NORMAL;
        IDLE: residue_next = DISCARD;
        OFFSET: if (index <= 3) residue_next = COUNT;
                else residue_next = DISCARD;
        default: residue_next = NONE;
      endcase
    end
  end

  // Decisions, taken at falling edges. A decided group's up or down phase holds
  // its bit, so only the bit of the group switching now comes from the comparator.
  assign d1_held = phase.s1_dn;
  assign d2_held = {phase.s2_dn, 1'b0};

  always_comb begin
    d1_live = d1_held;
    d2_live = d2_held;
    votes_next = votes;

    if ((mode == RUN) && (cycle >= 5) && (cycle <= 9)) d1_live[cycle - 4] = comp1;
    if ((residue != NONE) && (cycle <= 5)) d2_live[cycle + 1] = comp2;

    if (mode == SEARCH) begin
      if (cycle == TRIM_SETTLE - 5'd1 || cycle == TRIM_SETTLE + 5'd9) votes_next = 0;
      else if ((cycle >= TRIM_SETTLE && cycle < TRIM_SETTLE + TRIM_VOTES) ||
               (cycle >= TRIM_SETTLE + 5'd10 && cycle < TRIM_SETTLE + 5'd10 + TRIM_VOTES))
        votes_next = votes + {2'd0, comp1};
    end
  end

  // D2 arrives at F5, half a period before R6 uses it. Every sum with D2 is therefore
  // split at bit 6, and the high part comes from one of two registered bases, so only a
  // 6-bit addition and a select are left after F5.
  function automatic logic signed [11:0] late_sum(input logic signed [11:0] base,
                                                   input logic signed [11:0] base_up,
                                                   input logic [5:0] fine);
    logic [6:0] low;
    low = {1'b0, base[5:0]} + {1'b0, fine};
    return {low[6] ? base_up[11:6] : base[11:6], low[5:0]};
  endfunction

  // Trim search and offset codes, updated at rising edges
  assign offset_total = 8'(late_sum(total_base, total_base_up, d2));
  assign offset_rounded = 8'(late_sum(rounded_base, rounded_base_up, d2));

  always_comb begin
    trim_next = trim;
    trial_next = trial;
    offset_next = offset;
    offset_sum_next = offset_sum;

    // Each step sets its trial bit at R0 or R10 and comp1 votes 4 cycles later.
    // A majority of ones means the code is too high, so the bit is cleared.
    if (boundary && (mode_next == SEARCH) && (mode != SEARCH)) begin
      trim_next = 6'b100000;
      trial_next = 6'b100000;
    end else if ((mode == SEARCH) && bias_sync && (cycle == 9 || cycle == 19)) begin
      trim_next = (({2'd0, votes} > TRIM_VOTES / 5'd2) ? (trim & ~trial) : trim) | (trial >> 1);
      trial_next = trial >> 1;
    end

    // D2 - 32 of the four counted conversions, mean rounded half up
    if (boundary && (mode_next == OFFSET) && (mode != OFFSET)) offset_sum_next = 0;
    if ((mode == OFFSET) && bias_sync && (cycle_next == 6) && (residue == COUNT)) begin
      offset_sum_next = offset_total;
      if (index == 4) offset_next = 6'(offset_rounded >>> 2);
    end

    if (boundary && load_request) begin
      trim_next = load_trim;
      offset_next = load_offset;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= LAST_CYCLE;
      mode <= BIAS_WAIT;
      index <= 0;
      residue <= NONE;
      {bias_meta, bias_sync} <= 2'b00;
      {cal_meta, cal_sync, cal_last} <= 3'b000;
      loaded <= 1'b0;
      bias_dropped <= 1'b0;
      residue_good <= 1'b0;
      {load_meta, load_sync} <= 2'b00;
      cal_pending <= 1'b0;
      load_pending <= 1'b0;
      load_value <= 12'd0;
      trim <= 6'd32;
      trial <= 6'd32;
      offset <= 6'sd0;
      offset_sum <= 8'sd0;
      dout_base <= -12'sd16;
      dout_base_up <= 12'sd48;
      total_base <= -12'sd32;
      total_base_up <= 12'sd32;
      rounded_base <= -12'sd30;
      rounded_base_up <= 12'sd34;
      trim_flag <= 1'b0;
      d1_prev <= 5'd0;
      dout <= 10'd0;
      dvalid <= 1'b0;
    end else begin
      cycle <= cycle_next;
      mode <= mode_next;
      index <= index_next;
      residue <= residue_next;

      // Synchronisers
      {bias_meta, bias_sync} <= {bias_ok, bias_meta};
      {cal_meta, cal_sync, cal_last} <= {cal_start, cal_meta, cal_sync};
      {load_meta, load_sync} <= {trim_load, load_meta};

      cal_pending <= !boundary && cal_request;
      load_pending <= !boundary && load_request;
      if (load_sync) load_value <= trim_in;
      if (boundary && load_request) loaded <= 1'b1;
      else if (cal_rise) loaded <= 1'b0;

      trim <= trim_next;
      trial <= trial_next;
      offset <= offset_next;
      offset_sum <= offset_sum_next;
      trim_flag <= (trim_next == 6'd0) || (trim_next == 6'd63) ||
                   (offset_next == -6'sd32) || (offset_next == 6'sd31);

      // Correction
      // R19, the last edge at which the stage-1 groups still hold the code
      if (cycle == LAST_CYCLE - 5'd1) d1_prev <= d1_held;
      // Bases of the sums with D2, with 64 added for a carry out of the low bits. They
      // follow D1, OFFSET and the sum a cycle late, which is exact at R6, because those
      // only change at R19, R0 and R6.
      dout_base <= $signed({2'b00, d1_prev, 5'd0}) - 12'sd16 - 12'(offset);
      dout_base_up <= $signed({2'b00, d1_prev, 5'd0}) + 12'sd48 - 12'(offset);
      total_base <= 12'(offset_sum) - 12'sd32;
      total_base_up <= 12'(offset_sum) + 12'sd32;
      rounded_base <= 12'(offset_sum) - 12'sd30;
      rounded_base_up <= 12'(offset_sum) + 12'sd34;
      // A residue amplified while the bias was down, even for a moment, gives no DVALID
      if (boundary) begin
        residue_good <= bias_sync && !bias_dropped;
        bias_dropped <= 1'b0;
      end else if (!bias_sync) begin
        bias_dropped <= 1'b1;
      end
      dvalid <= (cycle_next == 6) && (residue == NORMAL) && residue_good && bias_sync;
      if ((cycle_next == 6) && (residue == NORMAL))
        dout <= corrected(late_sum(dout_base, dout_base_up, d2));
    end
  end

  // 32 D1 + D2 - 16 - OFFSET, clamped to the code range
  function automatic logic [9:0] corrected(input logic signed [11:0] code);
    if (code < 0) return 10'd0;
    if (code > 1023) return 10'd1023;
    return code[9:0];
  endfunction

  // Stage-2 code for the correction, read back at F5 while the groups still hold it
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d2 <= 6'd0;
      votes <= 3'd0;
    end else begin
      if ((residue != NONE) && (cycle == 5)) d2 <= d2_live;
      votes <= votes_next;
    end
  end

  // Dual-edge phase registers. Each edge toggles only its own flop, and the
  // flop takes the wanted level XOR the other one, so phase = rise ^ fall.
  // A single-edge phase keeps the other edge's flop at zero, so synthesis drops that
  // flop and the XOR.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      phase_rise <= frame_phases(39, BIAS_WAIT, 3'd0, NONE, 5'd0, 6'd0) & ~fall_only_mask();
    else phase_rise <= (frame_phases(2 * cycle_next, mode_next, index_next, residue_next,
                                     d1_held, d2_held) ^ phase_fall) & ~fall_only_mask();
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      phase_fall <= frame_phases(39, BIAS_WAIT, 3'd0, NONE, 5'd0, 6'd0) & fall_only_mask();
    else phase_fall <= (frame_phases(2 * cycle + 1, mode, index, residue, d1_live, d2_live)
                        ^ phase_rise) & ~rise_only_mask();
  end

  assign phase = phase_rise ^ phase_fall;

  assign samp = phase.samp;
  assign cal = phase.cal;
  assign s1_up = phase.s1_up;
  assign s1_dn = phase.s1_dn;
  assign s1_mid = phase.s1_mid;
  assign cf_amp = phase.cf_amp;
  assign cf_vcm = phase.cf_vcm;
  assign en1 = phase.en1;
  assign amp = phase.amp;
  assign rstin = phase.rstin;
  assign rst = phase.rst;
  assign s2_top = phase.s2_top;
  assign s2_trk = phase.s2_trk;
  assign s2_up = phase.s2_up;
  assign s2_dn = phase.s2_dn;
  assign s2_mid = phase.s2_mid;
  assign s2_rest = phase.s2_rest;
  assign s2_cal = phase.s2_cal;
  assign s2_calmid = phase.s2_calmid;
  assign en2 = phase.en2;
  assign status = {trim, offset};

endmodule

`timescale 1ns / 1ps
// Behavioural model of the analog blocks, driven by the sequencer's switch phases
module motnull_model (
  input  logic        clk,
  input  logic [0:74] pins,
  input  logic        bias_ok,
  output logic        comp1,
  output logic        comp2
);
  import motnull_pins::*;

  localparam real FS = 1.6;
  localparam real LSB = FS / 1024.0;
  localparam real LSB2 = 4.0 * LSB;
  localparam real REF1 = FS / 1.5;
  localparam real REF2 = REF1 / 4.0;
  localparam real BETA = 0.23;
  localparam real TRIM_STEP = 1.3e-3;
  localparam real SATURATED = 0.35;

  // The OTA output is half way to its final value before this much amplify time
  localparam real SETTLE_TIME = 80.0;

  // A CDAC2 still in its last DAC state when tracking starts kicks the OTA,
  // which then misses the end of amplify
  localparam real KICK_TIME = 15.0;

  // The first two amplify phases after BIAS_OK carry a common-mode start error
  localparam real CMFB_ERROR = 0.1;
  localparam int CMFB_FRAMES = 2;

  // Trim DAC settling, seen as a transport delay after the code changes
  localparam real TRIM_DELAY = 35.0;

  // Comparator regeneration plus the 1.5 ns input bridge
  localparam real COMP_DELAY = 2.5;

  // Set by the testbench
  real vin = 0.0;
  real comp1_offset = 0.0;
  real ota_offset = 0.0;
  real comp2_offset = 0.0;
  real cal_dither [0:3];
  bit  flip_votes = 1'b0;

  int faults = 0;
  string last_fault = "";

  // Differential voltages in volts. We track the charge of each array, so a
  // phase at the wrong edge corrupts the conversion instead of being ignored.

  // Stage 1
  int  level1 [1:5];
  real top_charge = 0.0;
  bit  top_from_input = 1'b0;
  int  drive_before = 2;          // 1 input, 2 VCM, 0 floating
  int  trim_code = 32;
  int  vote_index = 0;
  int  vote_pulse = 0;

  // Residue amplifier
  bit  amplifying = 1'b0;
  real amp_start = 0.0;
  bit  residue_from_input = 1'b0;
  int  amp_count = 0;
  bit  kicked = 1'b0;

  // Stage 2, classes 1 to 5 are the groups, 6 the 32 rest units, 7 the split units
  real bottom [1:7];
  real bottom_open [1:7];
  bit  top2_before = 1'b1;
  bit  tracking = 1'b0;
  bit  held_from_input = 1'b0;
  real dither_now = 0.0;
  int  dither_count = 0;

  initial begin
    for (int k = 1; k <= 5; k++) level1[k] = 0;
    for (int c = 1; c <= 7; c++) begin
      bottom[c] = 0.0;
      bottom_open[c] = 0.0;
    end
    for (int i = 0; i < 4; i++) cal_dither[i] = 0.0;
    comp1 = 1'b0;
    comp2 = 1'b0;
  end

  function automatic real units(input int c);
    if (c <= 5) return real'(48 >> (c - 1));
    if (c == 6) return 32.0;
    return 3.0;
  endfunction

  function automatic real dac1();
    real sum = 0.0;
    for (int k = 1; k <= 5; k++) sum += units(k) / 128.0 * REF1 * level1[k];
    return sum;
  endfunction

  task automatic fault(input string text);
    faults++;
    last_fault = $sformatf("%0t ns: %s", $time, text);
  endtask

  function automatic real residue();
    real settled;
    if (!bias_ok) return SATURATED;
    if (pins[RST]) return 0.0;
    if (!amplifying) return SATURATED;
    settled = 4.0 * (top_charge + dac1()) + ota_offset / BETA;
    if (amp_count < CMFB_FRAMES) settled += CMFB_ERROR;
    if ($realtime - amp_start < SETTLE_TIME + (kicked ? KICK_TIME : 0.0)) return settled / 2.0;
    return settled;
  endfunction

  // Switch states
  always @(pins) begin
    int on, drive, source;
    bit now_amplifying;

    // Stage-1 bottoms
    for (int k = 1; k <= 5; k++) begin
      on = pins[S1_UP + k - 1] + pins[S1_DN + k - 1] + pins[S1_MID + k - 1];
      if (on > 1) fault($sformatf("stage-1 group %0d driven twice", k));
      else if (pins[S1_UP + k - 1]) level1[k] = 1;
      else if (pins[S1_DN + k - 1]) level1[k] = -1;
      else if (pins[S1_MID + k - 1]) level1[k] = 0;
    end
    if (pins[SAMP] && pins[CAL]) fault("input and VCM sampled together");
    if (pins[CF_AMP] == pins[CF_VCM]) fault("Cf bottoms not on exactly one side");
    if (pins[AMP] && pins[RST]) fault("OTA reset during amplify");
    if (pins[AMP] && (pins[SAMP] || pins[CAL])) fault("top plates driven during amplify");

    // Stage-1 tops. A top released at this edge is taken to open after the
    // bottoms moved, which is the worst order.
    drive = pins[SAMP] ? 1 : pins[CAL] ? 2 : 0;
    source = (drive != 0) ? drive : drive_before;
    if (source == 1) begin
      top_charge = vin - dac1();
      top_from_input = 1'b1;
    end else if (source == 2) begin
      top_charge = -dac1();
      top_from_input = 1'b0;
    end
    if (pins[AMP] && pins[RSTIN]) top_charge = -dac1();
    drive_before = drive;

    // Residue amplifier
    now_amplifying = pins[AMP] && !pins[RST] && !pins[RSTIN] && pins[CF_AMP];
    if (now_amplifying && !amplifying) begin
      amp_start = $realtime;
      residue_from_input = top_from_input;
    end
    if (!now_amplifying && amplifying && bias_ok) amp_count++;
    amplifying = now_amplifying;

    // Stage-2 bottoms
    if (pins[S2_TRK] && !tracking) begin
      kicked = !top2_before;
      for (int c = 1; c <= 7; c++) if (bottom[c] != 0.0) kicked = 1'b1;
    end
    tracking = pins[S2_TRK];
    for (int c = 1; c <= 7; c++) begin
      bit up, dn, mid, track;
      track = pins[S2_TRK];
      up = (c <= 5) ? pins[S2_UP + c - 1] : (c == 7) ? pins[S2_CAL] : 1'b0;
      dn = (c <= 5) ? pins[S2_DN + c - 1] : 1'b0;
      mid = (c <= 5) ? pins[S2_MID + c - 1] : (c == 6) ? pins[S2_REST] : pins[S2_CALMID];
      on = track + up + dn + mid;
      if (on > 1) fault($sformatf("stage-2 class %0d driven twice", c));
      else if (track) bottom[c] = -residue();
      else if (up) bottom[c] = (c == 7) ? REF2 / 2.0 : REF2;
      else if (dn) bottom[c] = -REF2;
      else if (mid) bottom[c] = 0.0;
    end

    // Stage-2 top. Bottom-plate sampling: the charge is frozen when the top
    // switch opens, and again the worst order is taken within one edge.
    if (top2_before) begin
      for (int c = 1; c <= 7; c++) bottom_open[c] = bottom[c];
      if (!pins[S2_TOP]) begin
        held_from_input = residue_from_input;
        dither_now = 0.0;
        if (!residue_from_input) begin
          dither_now = cal_dither[dither_count % 4] * LSB2;
          dither_count++;
        end
      end
    end
    top2_before = pins[S2_TOP];
  end

  always @(bias_ok) if (!bias_ok) amp_count = 0;

  always @(pins[TRIM +: 6]) trim_code <= #(TRIM_DELAY) int'(pins[TRIM +: 6]);

  always @(posedge pins[EN1]) begin
    vote_index = 0;
    if (pins[CAL]) vote_pulse++;
  end

  // Comparators fire on rising edges while enabled
  always @(posedge clk) begin
    real v;
    bit decision;
    if (pins[EN1]) begin
      if (pins[AMP]) fault("comp1 fired while amplifying");
      if (pins[SAMP]) v = vin;
      else if (pins[CAL]) v = 0.0;
      else v = top_charge + dac1();
      decision = v + comp1_offset + (trim_code - 31.5) * TRIM_STEP > 0.0;
      if (flip_votes && pins[CAL] && (vote_index == vote_pulse % 3)) decision = !decision;
      vote_index++;
      comp1 <= #(COMP_DELAY) decision;
    end
    if (pins[EN2]) begin
      v = 0.0;
      if (!pins[S2_TOP])
        for (int c = 1; c <= 7; c++) v += units(c) / 128.0 * (bottom[c] - bottom_open[c]);
      decision = v + comp2_offset + dither_now > 0.0;
      comp2 <= #(COMP_DELAY) decision;
    end
  end

endmodule

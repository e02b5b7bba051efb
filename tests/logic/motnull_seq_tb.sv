`timescale 1ns / 1ps
// Self-checking testbench of the sequencer around the analog model
module motnull_seq_tb;
  import motnull_pins::*;

  localparam real LSB = 1.6 / 1024.0;
  localparam real LSB2 = 4.0 * LSB;
  localparam real BETA = 0.23;
  localparam real TRIM_STEP = 1.3e-3;

  // Every wait gives up after this many frames, and the whole run after this many cycles
  localparam int WAIT_FRAMES = 40;
  localparam int RUN_CYCLES = 400000;

  // Fewer checks than this means the bench did not really run
  localparam int MIN_DOUT_CHECKS = 1500;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bias_ok = 1'b0;
  logic cal_start = 1'b0;
  logic trim_load = 1'b0;
  logic [11:0] trim_in = 12'd0;
  logic comp1, comp2;
  logic [24:0] out_a, out_b, out_c;
  logic [0:74] pins, seen;

  motnull_cosim dut (
    .in_vec ({clk, rst_n, comp1, comp2, bias_ok, cal_start, trim_load, trim_in}),
    .out_a, .out_b, .out_c
  );

  assign pins = {out_a, out_b, out_c};

  // The analog side sees every phase 1.5 ns after its clock edge, as in d_cosim
  always @(clk) begin
    #1.5;
    seen = pins;
  end

  motnull_model model (.clk, .pins(seen), .bias_ok, .comp1, .comp2);

  always #5 clk = !clk;

  // Results
  int failures = 0;
  int screen_failures = 0;
  int dout_checks = 0;
  int table_checks = 0;
  int order_checks = 0;
  int return_checks = 0;
  int screen_checks = 0;
  int cal_checks = 0;
  int log_fd;
  int log_lines = 0;

  task automatic note(input string text);
    if (log_lines < 400) $fdisplay(log_fd, "%0t ns %s", $time, text);
    log_lines++;
  endtask

  task automatic fail(input string text);
    failures++;
    note({"FAIL ", text});
  endtask

  task automatic screen_fail(input string text);
    screen_failures++;
    note({"SCREEN FAIL ", text});
  endtask

  // Expected codes
  real expected_offset = 0.0;
  real y_now = 512.5;
  bit  check_now = 1'b0;
  real queue_y [$];
  bit  queue_check [$];
  int  queue_slot [$];

  function automatic real model_offset_lsb();
    return (model.ota_offset / BETA + model.comp2_offset) / LSB2;
  endfunction

  function automatic int clamp_code(input int code);
    if (code < 0) return 0;
    if (code > 1023) return 1023;
    return code;
  endfunction

  task automatic check_code(input real y, input int code);
    real x;
    int low, high;
    x = y + model_offset_lsb() - expected_offset;
    high = int'($floor(x));
    low = high;
    // Exactly on a code edge either code is right
    if (x - $floor(x) < 1e-6) low = high - 1;
    low = clamp_code(low);
    high = clamp_code(high);
    dout_checks++;
    if (code < low || code > high)
      fail($sformatf("DOUT %0d for input %.3f LSB, expected %0d", code, y, high));
  endtask

  function automatic int expected_trim(input real offset);
    real code;
    code = $floor(31.5 - offset / TRIM_STEP);
    if (code < 0.0) return 0;
    if (code > 63.0) return 63;
    return int'(code);
  endfunction

  // Round half up of the mean of the four D2 - 32 codes
  function automatic int expected_cal_offset();
    int sum = 0;
    int code;
    for (int i = 0; i < 4; i++) begin
      code = int'($floor(model_offset_lsb() + model.cal_dither[i] + 0.5));
      if (code < -32) code = -32;
      if (code > 31) code = 31;
      sum += code;
    end
    return int'($floor(sum / 4.0 + 0.5));
  endfunction

  // Codes the bench expects in store, known after each checked calibration or load
  bit status_known = 1'b0;
  int known_trim, known_offset;

  // Trim searches started, a new one after 40 quiet cycles
  int searches = 0;
  int quiet_cycles = 1000;

  function automatic bit flag_of(input int trim, input int offset);
    return trim == 0 || trim == 63 || offset == -32 || offset == 31;
  endfunction

  function automatic int status_trim();
    return int'(pins[STATUS +: 6]);
  endfunction

  function automatic int status_offset();
    return int'($signed(pins[STATUS + 6 +: 6]));
  endfunction

  // Phases of a normal frame that follows a normal frame, straight from the
  // frame timing table. h is the half cycle, 2n after Rn and 2n + 1 after Fn.
  function automatic logic [0:43] table_phases(input int h, input logic [1:5] d1,
                                               input logic [1:6] d2);
    logic [0:43] p;
    bit amp_on, released, resolving;
    p = '0;
    amp_on = h >= 20 && h <= 38;
    p[SAMP] = h <= 7;
    p[CAL] = 1'b0;
    for (int k = 1; k <= 5; k++) begin
      released = h >= 2 * (4 + k) + 1 && h <= 38;
      p[S1_MID + k - 1] = !released;
      p[S1_DN + k - 1] = released && d1[k];
      p[S1_UP + k - 1] = released && !d1[k];
    end
    p[EN1] = h >= 9 && h <= 18;
    p[RSTIN] = !(h >= 19 && h <= 38);
    p[AMP] = amp_on;
    p[CF_AMP] = amp_on;
    p[CF_VCM] = !amp_on;
    p[RST] = !amp_on;
    p[S2_TOP] = h >= 11 && h <= 37;
    p[S2_TRK] = amp_on;
    for (int k = 1; k <= 5; k++) begin
      resolving = h >= 2 * (k - 1) + 1 && h <= 10;
      p[S2_MID + k - 1] = !(amp_on || resolving);
      p[S2_DN + k - 1] = resolving && d2[k];
      p[S2_UP + k - 1] = resolving && !d2[k];
    end
    p[S2_REST] = !amp_on;
    p[S2_CAL] = 1'b0;
    p[S2_CALMID] = !amp_on;
    p[EN2] = h <= 10 || h == 39;
    return p;
  endfunction

  // Half-cycle monitor, 2.5 ns after every clock edge
  int slot = 0;
  logic [0:74] last;
  int frame_h = -1;
  bit run_before = 1'b0;
  logic [1:5] d1;
  logic [1:6] d2;
  int dvalid_slot = -100;
  bit monitor_on = 1'b0;

  always @(clk) begin
    bit rising;
    rising = clk;
    #2.5;
    if (monitor_on) on_slot(rising);
    last = pins;
  end

  always @(posedge clk) begin
    #1;
    if (pins[EN1] && pins[CAL]) begin
      if (quiet_cycles >= 40) searches++;
      quiet_cycles = 0;
    end else begin
      quiet_cycles++;
    end
  end

  task automatic on_slot(input bit rising);
    logic [0:43] want;
    int code;
    slot++;

    // Calibration starts at a frame boundary
    if (pins[CAL] && !last[CAL] && frame_h >= 0 && frame_h != 39)
      fail($sformatf("calibration entered at half cycle %0d of a frame", frame_h + 1));

    // Normal frames, found by the rise of samp
    if (pins[SAMP] && !last[SAMP]) begin
      if (!rising) fail("samp rose at a falling edge");
      run_before = frame_h == 39;
      frame_h = 0;
    end else if (frame_h >= 0) begin
      frame_h++;
      if (frame_h > 39) begin
        frame_h = -1;
        run_before = 1'b0;
      end
    end

    if (frame_h >= 0) begin
      for (int k = 1; k <= 5; k++) if (frame_h == 2 * (4 + k) + 1) d1[k] = comp1;
      for (int k = 1; k <= 6; k++) if (frame_h == 2 * (k - 1) + 1) d2[k] = comp2;

      if (run_before) begin
        want = table_phases(frame_h, d1, d2);
        table_checks++;
        for (int i = 0; i <= EN2; i++)
          if (pins[i] !== want[i])
            fail($sformatf("output %0d is %b at half cycle %0d, table gives %b",
                           i, pins[i], frame_h, want[i]));
      end

      // Cycle 19: the stage-2 top opens at R19, strictly before the F19 changes
      if (frame_h == 37 && pins[S2_TOP] !== 1'b1) fail("s2_top opened before R19");
      if (frame_h == 38) begin
        order_checks++;
        if (pins[S2_TOP] !== 1'b0) fail("s2_top still closed after R19");
        if (pins[AMP] !== 1'b1 || pins[CF_AMP] !== 1'b1 || pins[RST] !== 1'b0 ||
            pins[RSTIN] !== 1'b0 || pins[S2_TRK] !== 1'b1 || pins[S2_REST] !== 1'b0 ||
            pins[S1_MID + 4] !== 1'b0)
          fail("an F19 change came at R19 or earlier");
      end
      if (frame_h == 39) begin
        order_checks++;
        if (pins[AMP] !== 1'b0 || pins[CF_AMP] !== 1'b0 || pins[RST] !== 1'b1 ||
            pins[RSTIN] !== 1'b1 || pins[S2_TRK] !== 1'b0 || pins[S2_REST] !== 1'b1 ||
            pins[S1_MID +: 5] !== 5'b11111 || pins[S2_MID +: 5] !== 5'b11111)
          fail("stage-1 release, resets or stage-2 bottoms missed F19");
      end
    end

    // Stage 2 back to VCM at F5, in every frame that converts
    if (!pins[EN2] && last[EN2]) begin
      return_checks++;
      if (rising) fail("en2 fell at a rising edge");
      if (last[S2_TOP] !== 1'b0 || last[S2_MID + 4] !== 1'b0)
        fail("stage 2 left its last DAC state before F5");
      if (pins[S2_TOP] !== 1'b1 || pins[S2_MID +: 5] !== 5'b11111 ||
          pins[S2_UP +: 5] !== 5'b00000 || pins[S2_DN +: 5] !== 5'b00000 ||
          pins[S2_REST] !== 1'b1 || pins[S2_CAL] !== 1'b0 || pins[S2_CALMID] !== 1'b1)
        fail("CDAC2 tops and bottoms not at VCM from F5");
    end
    if (pins[S2_CAL] && pins[S2_CALMID]) fail("s2_cal and s2_calmid both on");

    // Samples and results
    if (!pins[SAMP] && last[SAMP]) begin
      if (!rising) fail("samp fell at a falling edge");
      queue_y.push_back(y_now);
      queue_check.push_back(check_now);
      queue_slot.push_back(slot);
    end
    if (pins[DVALID] && !last[DVALID]) begin
      if (!rising) fail("DVALID rose at a falling edge");
      if (queue_y.size() == 0) begin
        fail("DVALID without a sampled input");
      end else begin
        // R4 of one frame to R6 of the next is 22 cycles
        if (slot - queue_slot[0] != 44)
          fail($sformatf("DOUT came %0d half cycles after its sample", slot - queue_slot[0]));
        code = int'(pins[DOUT +: 10]);
        if (queue_check[0]) check_code(queue_y[0], code);
        void'(queue_y.pop_front());
        void'(queue_check.pop_front());
        void'(queue_slot.pop_front());
      end
      dvalid_slot = slot;
    end
    if (!pins[DVALID] && last[DVALID] && slot - dvalid_slot != 2)
      fail("DVALID not high for exactly one cycle");

    // Status bus, trim DAC code and flag against the codes the bench expects in store
    screen_checks++;
    if (status_known && (status_trim() != known_trim || status_offset() != known_offset ||
                         int'(pins[TRIM +: 6]) != known_trim))
      screen_fail($sformatf("STATUS %0d/%0d and trim DAC code %0d, stored codes %0d/%0d",
                            status_trim(), status_offset(), int'(pins[TRIM +: 6]),
                            known_trim, known_offset));
    if (pins[TRIM_FLAG] !== flag_of(status_trim(), status_offset()))
      screen_fail($sformatf("TRIM_FLAG %b with STATUS %h", pins[TRIM_FLAG], pins[STATUS +: 12]));
    if (pins[SPARE] !== 1'b0) fail("spare output not 0");
  endtask

  // Stimulus helpers
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic next_frame(output bit ok);
    logic was_high;
    ok = 1'b0;
    for (int i = 0; i < 20 * WAIT_FRAMES; i++) begin
      was_high = pins[SAMP];
      @(posedge clk);
      #1;
      if (pins[SAMP] && !was_high) begin
        ok = 1'b1;
        return;
      end
    end
  endtask

  // Gives the next normal frame the input y, in LSB from the bottom of the range
  task automatic convert(input real y);
    bit ok;
    next_frame(ok);
    if (!ok) begin
      fail("no normal frame");
      return;
    end
    model.vin = (y - 512.0) * LSB;
    y_now = y;
    check_now = 1'b1;
  endtask

  // Stops checking and lets the results in flight come out
  task automatic settle();
    bit ok;
    next_frame(ok);
    check_now = 1'b0;
    cycles(10);
  endtask

  task automatic set_offsets(input real ota_lsb, input real comp2_lsb);
    model.ota_offset = ota_lsb * LSB2 * BETA;
    model.comp2_offset = comp2_lsb * LSB2;
  endtask

  task automatic set_dither(input real a, input real b, input real c, input real d);
    model.cal_dither[0] = a;
    model.cal_dither[1] = b;
    model.cal_dither[2] = c;
    model.cal_dither[3] = d;
  endtask

  task automatic pulse_cal_start();
    @(negedge clk);
    status_known = 1'b0;
    cal_start = 1'b1;
    cycles(3);
    @(negedge clk);
    cal_start = 1'b0;
  endtask

  task automatic wait_trim_search(output bit started);
    started = 1'b0;
    for (int i = 0; i < 20 * WAIT_FRAMES && !started; i++) begin
      @(posedge clk);
      #1;
      started = pins[EN1] && pins[CAL];
    end
    if (!started) fail("trim search never started");
  endtask

  task automatic pulse_trim_load();
    @(negedge clk);
    status_known = 1'b0;
    trim_load = 1'b1;
    cycles(3);
    @(negedge clk);
    trim_load = 1'b0;
  endtask

  // Waits for the trim search and then for the first normal frame
  task automatic wait_calibration(output bit ok);
    bit started;
    ok = 1'b0;
    wait_trim_search(started);
    if (!started) return;
    next_frame(ok);
    if (!ok) fail("calibration never finished");
  endtask

  task automatic check_calibration(input string what);
    int trim, offset;
    trim = expected_trim(model.comp1_offset);
    offset = expected_cal_offset();
    cal_checks++;
    if (int'(pins[TRIM +: 6]) != trim)
      fail($sformatf("%s: trim %0d, expected %0d", what, int'(pins[TRIM +: 6]), trim));
    if (status_offset() != offset)
      fail($sformatf("%s: OFFSET %0d, expected %0d", what, status_offset(), offset));
    check_status(trim, offset, what);
    expected_offset = offset;
  endtask

  task automatic check_status(input int trim, input int offset, input string what);
    screen_checks++;
    if (status_trim() != trim || status_offset() != offset)
      screen_fail($sformatf("%s: STATUS %0d/%0d, stored codes %0d/%0d", what,
                            status_trim(), status_offset(), trim, offset));
    if (int'(pins[TRIM +: 6]) != trim)
      screen_fail($sformatf("%s: trim DAC code %0d, expected %0d", what, int'(pins[TRIM +: 6]), trim));
    if (pins[TRIM_FLAG] !== flag_of(trim, offset))
      screen_fail($sformatf("%s: TRIM_FLAG %b", what, pins[TRIM_FLAG]));
    status_known = 1'b1;
    known_trim = trim;
    known_offset = offset;
  endtask

  task automatic calibrate(input real ota_lsb, input real comp2_lsb, input string what);
    bit ok;
    settle();
    set_offsets(ota_lsb, comp2_lsb);
    pulse_cal_start();
    wait_calibration(ok);
    if (ok) check_calibration(what);
  endtask

  task automatic load_codes(input int trim, input int offset);
    settle();
    @(negedge clk);
    trim_in = {6'(trim), 6'(offset)};
    pulse_trim_load();
    cycles(45);
    check_status(trim, offset, $sformatf("load %0d/%0d", trim, offset));
    expected_offset = offset;
  endtask

  // Inputs at and around every stage-1 code edge (multiples of 32 LSB)
  task automatic edge_sweep(input int first, input int last_edge);
    real steps [0:11];
    steps = '{-15.5, -8.5, -2.5, -1.5, -0.5, -0.2, 0.2, 0.5, 1.5, 2.5, 8.5, 15.5};
    for (int k = first; k <= last_edge; k++)
      for (int i = 0; i < 12; i++) convert(32.0 * k + steps[i]);
  endtask

  task automatic reset_state_check();
    logic [0:74] want;
    want = '0;
    want[CAL] = 1'b1;
    want[S1_MID +: 5] = 5'b11111;
    want[CF_VCM] = 1'b1;
    want[RSTIN] = 1'b1;
    want[RST] = 1'b1;
    want[S2_TOP] = 1'b1;
    want[S2_MID +: 5] = 5'b11111;
    want[S2_REST] = 1'b1;
    want[S2_CALMID] = 1'b1;
    want[TRIM +: 6] = 6'd32;
    want[STATUS +: 12] = {6'd32, 6'd0};
    if (pins !== want) fail($sformatf("reset state %h, expected %h", pins, want));
  endtask

  // Samples whose DOUT was dropped on purpose never come out
  task automatic forget_samples();
    queue_y.delete();
    queue_check.delete();
    queue_slot.delete();
    frame_h = -1;
    run_before = 1'b0;
  endtask

  task automatic hold_reset(input bit bias_high);
    monitor_on = 1'b0;
    status_known = 1'b0;
    rst_n = 1'b0;
    bias_ok = 1'b0;
    cycles(3);
    reset_state_check();
    forget_samples();
    bias_ok = bias_high;
    cycles(20);
    @(negedge clk);
    rst_n = 1'b1;
    monitor_on = 1'b1;
  endtask

  task automatic count_dvalid(input int n, output int count);
    count = 0;
    for (int i = 0; i < n; i++) begin
      @(posedge clk);
      #1;
      if (pins[DVALID]) count++;
    end
  endtask

  // BIAS_OK low for n cycles: no DVALID, no trim search, and the codes in store stay
  task automatic bias_dropout(input int n, input string what);
    int valid, searches_then;
    searches_then = searches;
    @(negedge clk);
    bias_ok = 1'b0;
    cycles(4);
    status_known = 1'b1;
    known_trim = status_trim();
    known_offset = status_offset();
    count_dvalid(n, valid);
    if (valid != 0) fail($sformatf("%s: %0d DVALID cycles with BIAS_OK low", what, valid));
    if (searches != searches_then) fail($sformatf("%s: trim search with BIAS_OK low", what));
  endtask

  // BIAS_OK back: a whole calibration follows
  task automatic bias_return(input string what);
    bit ok;
    forget_samples();
    status_known = 1'b0;
    #3.3;
    bias_ok = 1'b1;
    wait_calibration(ok);
    if (ok) check_calibration(what);
  endtask

  task automatic power_up(input int bias_delay, input bit check_idle);
    int t_release, amps, quiet_bad;
    bit ok, voted;
    hold_reset(bias_delay < 0);

    // Nothing may move before BIAS_OK
    quiet_bad = 0;
    for (int i = 0; i < bias_delay; i++) begin
      @(posedge clk);
      #1;
      if (pins[AMP] || pins[EN1] || pins[EN2] || pins[SAMP] || !pins[CAL] || !pins[RST]) quiet_bad++;
    end
    if (quiet_bad != 0) fail($sformatf("%0d active cycles before BIAS_OK", quiet_bad));
    if (bias_delay >= 0) begin
      #3.3;
      bias_ok = 1'b1;
    end

    // The CMFB needs two amplify phases before the trim search
    amps = 0;
    voted = 1'b0;
    for (int i = 0; i < 20 * WAIT_FRAMES && !voted; i++) begin
      @(posedge clk);
      #1;
      if (pins[AMP] && !last[AMP]) amps++;
      voted = pins[EN1] && pins[CAL];
    end
    if (!voted) fail("trim search never started after BIAS_OK");
    if (check_idle && amps < 2) fail($sformatf("only %0d idle amplify phases before trim", amps));
    next_frame(ok);
    if (!ok) fail("calibration never finished");
    else check_calibration("power-up");
  endtask

  initial begin
    string log_name;
    bit ok;
    if (!$value$plusargs("log=%s", log_name)) log_name = "logic.log";
    log_fd = $fopen(log_name, "w");
    if (log_fd == 0) $fatal(1, "cannot open %s", log_name);

    // Power-up with BIAS_OK already high, residual offset +0.3 LSB
    model.comp1_offset = 6.1e-3;
    set_offsets(0.2, 0.1);
    power_up(-1, 1'b1);
    note("power-up done");
    edge_sweep(1, 31);
    begin
      real ends [0:7];
      ends = '{-6.5, -0.5, 0.5, 1.5, 1022.5, 1023.5, 1024.5, 1030.5};
      for (int i = 0; i < 8; i++) convert(ends[i]);
    end
    begin
      int seed;
      seed = 20250611;
      for (int i = 0; i < 300; i++) convert(-10.0 + 1044.0 * (($random(seed) & 32'hffff) / 65536.0));
    end

    // Correction with comp1 far off, through forced trim codes
    note("correction");
    load_codes(38, 0);
    edge_sweep(1, 31);
    load_codes(14, 0);
    edge_sweep(1, 31);
    load_codes(26, 3);
    edge_sweep(14, 18);

    // Rounding of the offset code, with one of three votes flipped per step
    note("rounding");
    model.flip_votes = 1'b1;
    calibrate(-0.1, -0.2, "offset -0.3 LSB");
    edge_sweep(15, 17);
    calibrate(0.5, 0.2, "offset +0.7 LSB");
    edge_sweep(15, 17);
    calibrate(-0.4, -0.3, "offset -0.7 LSB");
    edge_sweep(15, 17);
    calibrate(0.2, 0.1, "offset +0.3 LSB");
    edge_sweep(15, 17);
    calibrate(8.0, 2.3, "offset +10.3 LSB");
    calibrate(-15.0, -5.7, "offset -20.7 LSB");

    // Mean of four different codes, halves round up
    set_dither(0.6, -0.6, 0.0, 0.25);
    calibrate(0.2, 0.1, "mean +0.5 LSB");
    edge_sweep(15, 17);
    set_dither(0.6, -0.6, 0.0, -0.55);
    calibrate(-0.2, -0.1, "mean -0.5 LSB");
    edge_sweep(15, 17);
    set_dither(0.0, 0.0, 0.0, 0.0);
    model.flip_votes = 1'b0;

    // Late BIAS_OK, 3 us after reset
    note("late BIAS_OK");
    settle();
    model.comp1_offset = -9.7e-3;
    set_offsets(-0.4, -0.3);
    expected_offset = -1;
    power_up(300, 1'b1);
    edge_sweep(1, 31);

    // Screening: forced codes at and near the ends of their ranges
    note("screening");
    settle();
    model.comp1_offset = 0.4e-3;
    set_offsets(0.0, 0.2);
    load_codes(0, 0);
    load_codes(63, 0);
    load_codes(32, -32);
    load_codes(32, 31);
    load_codes(1, -31);
    load_codes(62, 30);
    load_codes(31, -5);
    edge_sweep(15, 17);

    // A load stops a trim search in progress
    settle();
    pulse_cal_start();
    begin
      bit started;
      int late_votes;
      late_votes = 0;
      wait_trim_search(started);
      cycles(15);
      trim_in = {6'd20, 6'd5};
      pulse_trim_load();
      cycles(25);
      for (int i = 0; i < 240; i++) begin
        @(posedge clk);
        #1;
        if (pins[EN1] && pins[CAL]) late_votes++;
      end
      if (late_votes != 0) screen_fail("trim search went on after TRIM_LOAD");
      check_status(20, 5, "load during trim search");
      next_frame(ok);
      if (!ok) screen_fail("no conversion after TRIM_LOAD");
    end

    // A load during the offset conversions wins over their result
    settle();
    pulse_cal_start();
    begin
      bit started;
      wait_trim_search(started);
      cycles(85);
      trim_in = {6'd40, -6'sd7};
      pulse_trim_load();
      cycles(300);
      check_status(40, -7, "load during offset conversions");
      next_frame(ok);
      if (!ok) screen_fail("no conversion after TRIM_LOAD");
    end
    expected_offset = -7;

    // Calibration that ends at the ends of both ranges
    settle();
    model.comp1_offset = 50e-3;
    calibrate(30.0, 3.0, "ends trim 0, OFFSET +31");
    model.comp1_offset = -50e-3;
    calibrate(-30.0, -3.0, "ends trim 63, OFFSET -32");
    model.comp1_offset = 0.4e-3;
    calibrate(0.1, 0.1, "back inside both ranges");
    edge_sweep(15, 17);

    // Mode changes: CAL_START acts on its rising edge only
    note("CAL_START held high");
    settle();
    begin
      int searches_then;
      bit started;
      searches_then = searches;
      @(negedge clk);
      status_known = 1'b0;
      cal_start = 1'b1;
      cycles(800);
      @(negedge clk);
      cal_start = 1'b0;
      next_frame(ok);
      if (searches - searches_then != 1)
        fail($sformatf("CAL_START high for 40 frames gave %0d calibrations", searches - searches_then));
      if (ok) check_calibration("CAL_START held high");
    end

    note("CAL_START during calibration");
    settle();
    model.comp1_offset = -2.1e-3;
    set_offsets(0.3, -0.2);
    begin
      int searches_then;
      bit started;
      searches_then = searches;
      pulse_cal_start();
      wait_trim_search(started);
      cycles(30);
      pulse_cal_start();
      cycles(60);
      pulse_cal_start();
      next_frame(ok);
      if (searches - searches_then != 1)
        fail($sformatf("CAL_START during calibration gave %0d calibrations", searches - searches_then));
      if (ok) check_calibration("CAL_START during calibration");
    end
    edge_sweep(15, 17);

    note("BIAS_OK falling during conversion");
    settle();
    bias_dropout(400, "BIAS_OK low in conversion");
    begin
      int valid;
      @(negedge clk);
      cal_start = 1'b1;
      cycles(3);
      @(negedge clk);
      cal_start = 1'b0;
      count_dvalid(200, valid);
      if (valid != 0) fail("DVALID after CAL_START with BIAS_OK low");
    end
    bias_return("BIAS_OK back after conversion");
    edge_sweep(15, 17);

    note("BIAS_OK falling during the trim search");
    settle();
    model.comp1_offset = 4.4e-3;
    set_offsets(-0.3, 0.4);
    begin
      bit started;
      pulse_cal_start();
      wait_trim_search(started);
      cycles(25);
      bias_dropout(300, "BIAS_OK low in the trim search");
    end
    bias_return("BIAS_OK back after the trim search");
    edge_sweep(15, 17);

    note("TRIM_LOAD before BIAS_OK");
    settle();
    hold_reset(1'b0);
    begin
      int searches_then, valid;
      searches_then = searches;
      trim_in = {6'd36, -6'sd3};
      pulse_trim_load();
      cycles(45);
      check_status(36, -3, "load before BIAS_OK");
      count_dvalid(200, valid);
      if (valid != 0) fail("DVALID before BIAS_OK");
      #3.3;
      bias_ok = 1'b1;
      next_frame(ok);
      if (!ok) fail("no conversion after BIAS_OK with loaded codes");
      if (searches != searches_then) fail("trim search after a load before BIAS_OK");
      check_status(36, -3, "loaded codes after BIAS_OK");
      expected_offset = -3;
    end
    edge_sweep(15, 17);
    settle();
    cycles(60);
    finish();
  end

  task automatic finish();
    int lost = 0;
    foreach (queue_check[i]) if (queue_check[i]) lost++;
    if (lost != 0) fail($sformatf("%0d checked samples never came out", lost));
    if (model.faults != 0) begin
      failures += model.faults;
      note($sformatf("FAIL %0d analog model faults, last: %s", model.faults, model.last_fault));
    end
    if (dout_checks < MIN_DOUT_CHECKS) fail($sformatf("only %0d DOUT checks", dout_checks));
    $fdisplay(log_fd, "dout_checks = %0d", dout_checks);
    $fdisplay(log_fd, "table_checks = %0d", table_checks);
    $fdisplay(log_fd, "order_checks = %0d", order_checks);
    $fdisplay(log_fd, "return_checks = %0d", return_checks);
    $fdisplay(log_fd, "calibration_checks = %0d", cal_checks);
    $fdisplay(log_fd, "screen_checks = %0d", screen_checks);
    $fdisplay(log_fd, "failures = %0d", failures);
    $fdisplay(log_fd, "screen_failures = %0d", screen_failures);
    $fdisplay(log_fd, "logic bench complete");
    $fclose(log_fd);
    $display("failures = %0d", failures);
    $display("screen_failures = %0d", screen_failures);
    $finish;
  endtask

  initial begin
    cycles(RUN_CYCLES);
    fail("run limit reached");
    finish();
  end

endmodule

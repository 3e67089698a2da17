`timescale 1ns / 1ps

module sequence_tb;

  // BAND BEHAVIOUR
  typedef enum int {FLOOR, ROOM, NO_ROOM, TOO_FAST, TWO_PERIODS, WANDER, EARLY} behaviour_t;

  behaviour_t behaviour [4];

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       present = 1'b1;
  logic       early, late, harm, low, high, inlow, inhigh;
  logic [1:0] band;
  logic       preset, pfd_en, bias_en, lock, cal_fail;
  logic       sel = 1'b0, we = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;

  int cycle = 0;
  int errors = 0;
  int since_release = 0;
  int preset_cycles = 0;
  int settle_cycles = 0;
  int bias_cycles = 0;
  bit drift_high = 1'b0;
  bit drift_low = 1'b0;
  bit clk_running = 1'b1;

  always #10 clk = clk_running ? ~clk : clk;

  dll_ctrl dut (.*);

  function automatic int band_index(input logic [1:0] code);
    return {code[1], code[1] ^ code[0]};
  endfunction

  // LOOP STAND-IN
  // Flags follow the behaviour of the current band, counted from the pfd_en release.
  always @(posedge clk) begin
    cycle <= cycle + 1;
    since_release <= pfd_en ? since_release + 1 : 0;
  end

  always @(negedge clk) begin
    early  = 1'b1;
    late   = 1'b0;
    harm   = 1'b0;
    low    = 1'b0;
    high   = preset;
    inlow  = 1'b0;
    inhigh = 1'b0;
    if (pfd_en) begin
      high = since_release < 2;
      case (behaviour[band_index(band)])
        FLOOR: begin
          early = since_release[0];
          late  = !since_release[0];
          low   = since_release > 6;
        end
        ROOM:        early = since_release < 3;
        NO_ROOM: begin
          early = since_release < 3;
          inlow = since_release > 3;
        end
        TOO_FAST:    high = 1'b1;
        TWO_PERIODS: begin
          early = since_release < 3;
          harm  = since_release >= 3;
        end
        WANDER: begin
          early = since_release[0];
          late  = !since_release[0];
        end
        EARLY:       early = 1'b1;
        default: ;
      endcase
      high = high || drift_high;
      low  = low || drift_low;
    end
  end

  // RULE CHECKS
  logic [1:0] band_before;
  logic [1:0] state_before;
  logic       pfd_en_before;

  always @(posedge clk) begin
    band_before   <= band;
    state_before  <= dut.state_code;
    pfd_en_before <= pfd_en;
    preset_cycles <= preset ? preset_cycles + 1 : 0;
    settle_cycles <= band != band_before || pfd_en ? 0 : settle_cycles + 1;
    bias_cycles   <= bias_en ? bias_cycles + 1 : 0;
  end

  always @(negedge clk) begin
    if (rst_n && band !== band_before) begin
      if (pfd_en_before || pfd_en) begin
        $display("ERROR cycle %0d: band moved with pfd_en high", cycle);
        errors++;
      end
      if ((band ^ band_before) == 2'b11) begin
        $display("ERROR cycle %0d: band stepped %b to %b", cycle, band_before, band);
        errors++;
      end
    end
    if (pfd_en && !pfd_en_before && (preset_cycles < 4 || settle_cycles < 4)) begin
      $display("ERROR cycle %0d: release after %0d preset and %0d settle cycles",
               cycle, preset_cycles, settle_cycles);
      errors++;
    end
    if (state_before == 2'd0 && dut.state_code == 2'd1 && bias_cycles < 16) begin
      $display("ERROR cycle %0d: search after %0d bias cycles", cycle, bias_cycles);
      errors++;
    end
  end

  // TRACE
  logic [5:0] shown;

  always @(negedge clk) begin
    if ({band, preset, pfd_en, lock, cal_fail} !== shown)
      $display("  %5d  state %0d  band %0d  preset %b  pfd_en %b  lock %b  cal_fail %b",
               cycle, dut.state_code, band_index(band), preset, pfd_en, lock, cal_fail);
    shown <= {band, preset, pfd_en, lock, cal_fail};
  end

  // REGISTER ACCESS
  task automatic write_register(input logic [1:0] where, input logic [7:0] value);
    @(negedge clk);
    sel = 1'b1; we = 1'b1; addr = where; wdata = value;
    @(negedge clk);
    sel = 1'b0; we = 1'b0;
  endtask

  task automatic read_register(input logic [1:0] where, output logic [7:0] value);
    @(negedge clk);
    sel = 1'b1; we = 1'b0; addr = where;
    @(negedge clk);
    sel = 1'b0;
    value = rdata;
  endtask

  // SCENARIO
  task automatic run(input string name, input behaviour_t b0, input behaviour_t b1,
                     input behaviour_t b2, input behaviour_t b3,
                     input int want_band, input bit want_lock);
    int errors_before;
    errors_before = errors;
    behaviour[0] = b0; behaviour[1] = b1; behaviour[2] = b2; behaviour[3] = b3;
    $display("# %s", name);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_end(5000);
    check_end(want_band, want_lock);
    $display("# %s: %s", name, errors == errors_before ? "pass" : "FAIL");
  endtask

  task automatic wait_end(input int limit);
    int count;
    count = 0;
    while (!lock && !cal_fail && count < limit) begin
      @(negedge clk);
      count++;
    end
  endtask

  task automatic check_end(input int want_band, input bit want_lock);
    if (want_lock && !(lock && band_index(band) == want_band)) begin
      $display("ERROR: no lock in band %0d", want_band);
      errors++;
    end
    if (!want_lock && !cal_fail) begin
      $display("ERROR: no cal_fail");
      errors++;
    end
  endtask

  task automatic report(input string name, input int errors_before);
    $display("# %s: %s", name, errors == errors_before ? "pass" : "FAIL");
  endtask

  // Band, detector and preset held after a loss of lock
  task automatic expect_tracking(input int want_band);
    if (band_index(band) != want_band || !pfd_en || preset || lock || dut.state_code != 2'd2) begin
      $display("ERROR cycle %0d: not tracking in band %0d", cycle, want_band);
      errors++;
    end
  endtask

  task automatic wait_lock(input bit level, input int limit, output int count);
    count = 0;
    while (lock !== level && count < limit) begin
      @(negedge clk);
      count++;
    end
  endtask

  logic [7:0] value;
  int         errors_before;
  int         limit;
  int         count;

  initial begin
    early = 1'b0; late = 1'b0; harm = 1'b0;
    low = 1'b0; high = 1'b0; inlow = 1'b0; inhigh = 1'b0;

    run("band 0 at floor, band 1 locks with room", FLOOR, ROOM, ROOM, ROOM, 1, 1);
    run("no room in band 1, return from band 3", FLOOR, NO_ROOM, FLOOR, FLOOR, 1, 1);
    run("no room in band 1, band 2 has room", FLOOR, NO_ROOM, ROOM, ROOM, 2, 1);
    run("no room in band 3 alone", FLOOR, FLOOR, FLOOR, NO_ROOM, 3, 1);
    run("reference too slow", FLOOR, FLOOR, FLOOR, FLOOR, 3, 0);
    run("reference too fast", TOO_FAST, ROOM, ROOM, ROOM, 0, 0);
    run("two periods in band 1, band 2 locks", FLOOR, TWO_PERIODS, ROOM, ROOM, 2, 1);
    run("band 0 times out", WANDER, ROOM, ROOM, ROOM, 1, 1);
    run("lock in band 2", FLOOR, FLOOR, ROOM, ROOM, 2, 1);

    // Loss of lock and relock
    $display("# loss of lock");
    errors_before = errors;
    behaviour[2] = TWO_PERIODS;
    wait (!lock);
    repeat (2) @(negedge clk);
    if (!preset) begin
      $display("ERROR: harm after the loss did not restart the search");
      errors++;
    end
    behaviour[2] = ROOM;
    wait_end(5000);
    read_register(2'd1, value);
    if (!(lock && band_index(band) == 2 && value[1])) begin
      $display("ERROR: no relock or lost clear (status %h)", value);
      errors++;
    end
    write_register(2'd1, 8'h02);
    read_register(2'd1, value);
    if (value[1]) begin
      $display("ERROR: lost not cleared");
      errors++;
    end
    report("loss of lock", errors_before);

    // Stopped reference while locked, clk stops with it
    $display("# stopped reference");
    errors_before = errors;
    write_register(2'd1, 8'h02);
    clk_running = 1'b0;
    #50 present = 1'b0;
    #1;
    if (lock || !preset || pfd_en) begin
      $display("ERROR: present low did not reset the sequencer");
      errors++;
    end
    #1000 present = 1'b1;
    clk_running = 1'b1;
    wait_end(5000);
    read_register(2'd1, value);
    if (!(lock && value[1])) begin
      $display("ERROR: no relock or lost after stop (status %h)", value);
      errors++;
    end
    report("stopped reference", errors_before);

    // Forced band, enable, force and restart written together
    $display("# forced band 3");
    errors_before = errors;
    write_register(2'd0, 8'b000_11_1_1_1);
    @(negedge clk);
    wait_end(5000);
    check_end(3, 1);
    report("forced band 3", errors_before);

    $display("# forced band 3 at floor");
    errors_before = errors;
    behaviour[3] = FLOOR;
    write_register(2'd0, 8'b000_11_1_1_1);
    @(negedge clk);
    wait_end(5000);
    check_end(3, 0);
    report("forced band 3 at floor", errors_before);

    // Enable low steps back to band 0
    $display("# enable low");
    errors_before = errors;
    write_register(2'd0, 8'h00);
    repeat (8) @(negedge clk);
    if (bias_en || band !== 2'b00 || !preset || cal_fail) begin
      $display("ERROR: enable low did not reset");
      errors++;
    end
    write_register(2'd0, 8'h01);
    wait_end(5000);
    check_end(2, 1);
    report("enable low", errors_before);

    // vc at the window top while locked
    $display("# window edge while locked");
    errors_before = errors;
    drift_high = 1'b1;
    repeat (6) @(negedge clk);
    drift_high = 1'b0;
    repeat (4) @(negedge clk);
    read_register(2'd1, value);
    if (!(lock && band_index(band) == 2 && value[3])) begin
      $display("ERROR: edge not set, or lock or band moved (status %h)", value);
      errors++;
    end
    write_register(2'd1, 8'h08);
    read_register(2'd1, value);
    if (value[3] || value[7:6] != 2'd2 || value[5:4] != 2'd2) begin
      $display("ERROR: edge not cleared or state wrong (status %h)", value);
      errors++;
    end
    report("window edge while locked", errors_before);

    // Early held for just under TIMEOUT x 8 flagged cycles after LOCK falls, then clear
    $display("# loss of lock, tracking in the band");
    errors_before = errors;
    read_register(2'd3, value);
    limit = 8 * value;
    behaviour[2] = EARLY;
    wait_lock(1'b0, 40, count);
    repeat (limit - 16) begin
      @(negedge clk);
      expect_tracking(2);
    end
    read_register(2'd1, value);
    if (!(value[1] && !value[0] && value[7:6] == 2'd2)) begin
      $display("ERROR: lost not set or state wrong while tracking (status %h)", value);
      errors++;
    end
    behaviour[2] = ROOM;
    wait_lock(1'b1, 40, count);
    if (!lock || count < 16 || count > 20) begin
      $display("ERROR: LOCK back after %0d clear cycles, LOCKCOUNT is 16", count);
      errors++;
    end
    if (band_index(band) != 2 || preset) begin
      $display("ERROR: band or preset moved while tracking");
      errors++;
    end
    report("loss of lock, tracking in the band", errors_before);

    // vc reaches the floor after the loss
    $display("# floor after loss of lock");
    errors_before = errors;
    write_register(2'd1, 8'h0a);
    behaviour[2] = EARLY;
    wait_lock(1'b0, 40, count);
    repeat (10) @(negedge clk);
    expect_tracking(2);
    drift_low = 1'b1;
    repeat (4) @(negedge clk);
    if (!preset || pfd_en || dut.state_code != 2'd1) begin
      $display("ERROR: low after the loss did not restart the search");
      errors++;
    end
    drift_low = 1'b0;
    behaviour[2] = ROOM;
    wait_end(5000);
    check_end(2, 1);
    read_register(2'd1, value);
    if (!(value[1] && value[3])) begin
      $display("ERROR: lost or edge not set (status %h)", value);
      errors++;
    end
    report("floor after loss of lock", errors_before);

    // Early held past the limit
    $display("# loss of lock past the limit");
    errors_before = errors;
    behaviour[2] = EARLY;
    wait_lock(1'b0, 40, count);
    count = 0;
    while (!preset && count < 2 * limit) begin
      @(negedge clk);
      count++;
    end
    if (count < limit || count > limit + 2) begin
      $display("ERROR: search restarted %0d cycles after LOCK fell, limit %0d", count, limit);
      errors++;
    end
    behaviour[2] = ROOM;
    wait_end(5000);
    check_end(2, 1);
    report("loss of lock past the limit", errors_before);

    // Tracking settles in the window with no room left, as after a new reference rate
    $display("# relock without room");
    errors_before = errors;
    behaviour[2] = EARLY;
    wait_lock(1'b0, 40, count);
    behaviour[2] = NO_ROOM;
    behaviour[3] = ROOM;
    count = 0;
    while (!preset && !lock && count < 64) begin
      @(negedge clk);
      count++;
    end
    if (lock || !preset) begin
      $display("ERROR: tracking without room %s", lock ? "took LOCK" : "did not restart the search");
      errors++;
    end
    wait_end(5000);
    check_end(3, 1);
    report("relock without room", errors_before);

    // A band that the search took with no room is taken back the same way
    run("no room in band 3 alone, again", FLOOR, FLOOR, FLOOR, NO_ROOM, 3, 1);
    $display("# relock in a band taken without room");
    errors_before = errors;
    behaviour[3] = EARLY;
    wait_lock(1'b0, 40, count);
    behaviour[3] = NO_ROOM;
    count = 0;
    while (!lock && count < 64) begin
      @(negedge clk);
      if (!lock)
        expect_tracking(3);
      count++;
    end
    if (!lock) begin
      $display("ERROR: no relock in band 3 while tracking");
      errors++;
    end
    report("relock in a band taken without room", errors_before);

    $display("# errors: %0d", errors);
    $finish(0);
  end

endmodule

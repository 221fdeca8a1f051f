`timescale 1ns / 1ps

module lonvet_sar_tb;

  localparam real STEP_MV = 0.5;
  localparam real PERIOD = 100.0;
  localparam real RACE_FIRST_MV = 5.2;
  localparam real RACE_SECOND_MV = -5.2;
  localparam real RACE_THIRD_MV = 2.3;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic cal = 1'b0;
  logic dec = 1'b0;
  logic vok = 1'b0;
  logic [5:0] code;
  logic sel_cal, fb_open, div_en, strobe, ready;

  real offset_mv = 0.0;
  logic supply_ok = 1'b0;
  int failures = 0;
  int checks = 0;
  int wake_entries = 0;
  int strobes = 0;
  real vok_rise_time = 0.0;
  real first_strobe_time = -1.0;
  int ready_rises = 0;
  real fb_open_fall_time = 0.0;

  lonvet_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // comparator on the trial code, with the half-step cell in while sel_cal
  function automatic real residual_mv(input logic [5:0] c, input logic calibrating);
    return offset_mv + (real'(c) - 31.5 - (calibrating ? 0.5 : 0.0)) * STEP_MV;
  endfunction

  always @(posedge strobe) begin
    strobes++;
    if (first_strobe_time < 0.0) first_strobe_time = $realtime;
    #5;
    dec = supply_ok ? (residual_mv(code, sel_cal) > 0.0) : 1'b1;
  end

  always @(posedge sel_cal) wake_entries++;
  always @(posedge ready) ready_rises++;
  always @(negedge fb_open) fb_open_fall_time = $realtime;

  function automatic logic [5:0] ideal_code();
    int c;
    ideal_code = 6'd0;
    for (c = 0; c < 64; c++) if (offset_mv + (real'(c) - 32.0) * STEP_MV <= 0.0) ideal_code = 6'(c);
  endfunction

  task automatic check(input string name, input logic condition);
    checks++;
    if (condition) $display("pass  %s", name);
    else begin
      failures++;
      $display("FAIL  %s (t = %0.1f us, code = %0d, ready = %b)", name, $realtime / 1000.0, code, ready);
    end
  endtask

  task automatic wait_ready(input string name, input real limit_us);
    real start;
    start = $realtime;
    fork
      begin
        @(posedge ready);
      end
      begin
        #(limit_us * 1000.0);
      end
    join_any
    disable fork;
    check({name, ": ready within limit"}, ready === 1'b1);
  endtask

  task automatic expect_code(input string name);
    logic [5:0] want;
    want = ideal_code();
    check($sformatf("%s: code %0d (ideal %0d)", name, code, want), code === want);
    if (want != 6'd0 && want != 6'd63)
      check($sformatf("%s: residual %0.3f mV within half a step", name, residual_mv(code, 1'b0)),
          residual_mv(code, 1'b0) <= STEP_MV / 2 + 1e-9 && residual_mv(code, 1'b0) > -STEP_MV / 2 - 1e-9);
    check({name, ": follower state after ready"}, !sel_cal && !fb_open && !div_en && !strobe);
  endtask

  task automatic recalibrate(input string name, input real new_offset_mv);
    real start;
    offset_mv = new_offset_mv;
    @(negedge clk);
    start = $realtime;
    #(0.3 * PERIOD) cal = 1'b1;
    #(3 * PERIOD) cal = 1'b0;
    @(negedge ready);
    wait_ready(name, 30.0);
    check($sformatf("%s: ready after %0.2f us", name, ($realtime - start) / 1000.0), $realtime - start <= 30000.0);
    expect_code(name);
  endtask

  // reset, ending on a falling clock edge with en low and the supply good
  task automatic reset_dut();
    @(negedge clk);
    rst_n = 1'b0;
    en = 1'b0;
    cal = 1'b0;
    vok = 1'b1;
    supply_ok = 1'b1;
    #(3 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD);
  endtask

  // en falls edge_delay + shift after the falling clock edge that starts the
  // first enable (kind 0) or the cal pulse
  task automatic race_case(input int kind, input string edge_name, input real edge_delay,
                           input real shift, output string outcome);
    string name;
    real origin, start;
    logic [5:0] earlier, held;
    logic ready_before, low, steady;
    int wakes_before, rises_before, wakes, rises;

    if (shift < 0.0) name = $sformatf("en falls %0.2f ns before the %s", -shift, edge_name);
    else name = $sformatf("en falls %0.2f ns after the %s", shift, edge_name);
    reset_dut();

    // first enable, or calibrate once and then pulse cal
    if (kind == 0) begin
      offset_mv = RACE_SECOND_MV;
      earlier = 6'b100000;
      ready_before = 1'b0;
      wakes_before = wake_entries;
      rises_before = ready_rises;
      origin = $realtime;
      fork
        #7 en = 1'b1;
        #(edge_delay + shift) en = 1'b0;
      join
    end else begin
      offset_mv = RACE_FIRST_MV;
      #7 en = 1'b1;
      wait_ready({name, ": first calibration"}, 30.0);
      earlier = code;
      ready_before = ready;
      offset_mv = RACE_SECOND_MV;
      #(5 * PERIOD);
      wakes_before = wake_entries;
      rises_before = ready_rises;
      @(negedge clk);
      origin = $realtime;
      fork
        begin
          #(0.3 * PERIOD) cal = 1'b1;
          #(3 * PERIOD) cal = 1'b0;
        end
        #(edge_delay + shift) en = 1'b0;
      join
    end

    // power-down, once abort has had time to land
    #(4 * PERIOD);
    held = code;
    low = 1'b1;
    steady = 1'b1;
    repeat (30) begin
      @(negedge clk);
      if ({sel_cal, div_en, fb_open, strobe} !== 4'b0000) low = 1'b0;
      if (code !== held) steady = 1'b0;
    end
    wakes = wake_entries - wakes_before;
    rises = ready_rises - rises_before;
    check({name, ": sel_cal, div_en, fb_open and strobe low in power-down"}, low);
    check({name, ": code steady in power-down"}, steady);
    check($sformatf("%s: code %0d is the earlier final code %0d or, if finished, the new one %0d",
                    name, code, earlier, ideal_code()),
          code === earlier || (rises > 0 && code === ideal_code()));
    if (rises > 0)
      check({name, ": ready high after a finished calibration"}, ready === 1'b1);
    else if (wakes > 0)
      check({name, ": ready low after an abandoned calibration"}, ready === 1'b0);
    else
      check({name, ": ready unchanged when nothing started"}, ready === ready_before);
    outcome = $sformatf("code %0d, ready %b, %0d wake waits, %0d ready rises", code, ready, wakes, rises);

    // next enable
    #(3 * PERIOD + 7) en = 1'b1;
    if (rises == 0) begin
      start = $realtime;
      wakes_before = wake_entries;
      wait_ready({name, ": next enable"}, 30.0);
      check($sformatf("%s: next enable runs a full calibration (%0d wake waits, %0.2f us)", name,
                      wake_entries - wakes_before, ($realtime - start) / 1000.0),
            wake_entries - wakes_before == 1 && $realtime - start >= 26000.0);
      expect_code({name, ": next enable"});
    end else begin
      wakes_before = wake_entries;
      #(40 * PERIOD) check({name, ": next enable keeps the finished code"},
                           wake_entries == wakes_before && code === ideal_code() && ready === 1'b1);
      recalibrate({name, ": cal after next enable"}, RACE_THIRD_MV);
    end
  endtask

  // unknown outputs in reset
  task automatic check_known(input string name);
    check(name, (^{code, sel_cal, fb_open, div_en, strobe, ready}) !== 1'bx);
  endtask

  initial begin
    real start, origin;
    logic [5:0] kept;
    int wakes_before;
    real wake_after_reset, wake_on_cal, done_entry, done_exit;
    string edge_names[4];
    real edge_delays[4];
    real shifts[4];
    string outcomes[4];

    // reset
    #0.5 rst_n = 1'b0;
    #1 check_known("reset: outputs known during reset");
    #(5 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD) check_known("reset: outputs known after reset");
    check("reset: mid-scale code and ready low", code === 6'b100000 && ready === 1'b0);

    // first calibration
    supply_ok = 1'b1;
    vok = 1'b1;
    offset_mv = 2.3;
    #(3 * PERIOD + 7) en = 1'b1;
    start = $realtime;
    wait_ready("first calibration", 30.0);
    check($sformatf("first calibration: ready after %0.2f us", ($realtime - start) / 1000.0),
          $realtime - start <= 30000.0 && $realtime - start >= 26000.0);
    expect_code("first calibration");

    // offset moves both ways
    recalibrate("move +1 mV", offset_mv + 1.0);
    recalibrate("move -1 mV", offset_mv - 1.0);
    recalibrate("move +8 mV", offset_mv + 8.0);
    recalibrate("move -8 mV", offset_mv - 8.0);

    // stale lower bits
    recalibrate("start at 011111", 0.25);
    check("start at 011111: code is 31", code === 6'd31);
    recalibrate("from 011111 towards 24", 3.75);
    check("towards 24: code is 24", code === 6'd24);
    recalibrate("start at 011111 again", 0.25);
    recalibrate("from 011111 towards 40", -4.25);
    check("towards 40: code is 40", code === 6'd40);

    // extremes of the range
    recalibrate("offset beyond +range", 20.0);
    check("beyond +range: code 0", code === 6'd0);
    recalibrate("offset beyond -range", -20.0);
    check("beyond -range: code 63", code === 6'd63);
    recalibrate("back to 5.1 mV", 5.1);

    // power-down keeps the code
    kept = code;
    #(7 * PERIOD + 13) en = 1'b0;
    #(20 * PERIOD) check("power-down: code and ready kept", code === kept && ready === 1'b1 && !sel_cal);
    wakes_before = wake_entries;
    en = 1'b1;
    #(40 * PERIOD) check("wake: no calibration, code kept", wake_entries == wakes_before && code === kept && ready === 1'b1);

    // cal raised while disabled is held
    en = 1'b0;
    offset_mv = -3.3;
    #(5 * PERIOD) cal = 1'b1;
    #(3 * PERIOD) cal = 1'b0;
    #(10 * PERIOD) check("cal while disabled: nothing starts", !sel_cal && ready === 1'b1 && code === kept);
    #(10 * PERIOD + 31) en = 1'b1;
    @(negedge ready);
    wait_ready("cal while disabled: runs at enable", 30.0);
    expect_code("cal while disabled");

    // 50 ns en-low pulse during an integration
    kept = code;
    offset_mv = 6.6;
    wakes_before = wake_entries;
    cal = 1'b1;
    #(3 * PERIOD) cal = 1'b0;
    @(posedge fb_open);
    #(1000.0 + 23.0) en = 1'b0;
    #50 en = 1'b1;
    // the flag takes two clocks through its synchroniser before abort
    #(4 * PERIOD) check("en pulse: calibration abandoned, last code back", code === kept && !fb_open && ready === 1'b0);
    wait_ready("en pulse: calibration reruns", 32.0);
    check($sformatf("en pulse: %0d wake waits", wake_entries - wakes_before), wake_entries - wakes_before == 2);
    expect_code("en pulse");

    // supply ramp with en high: vok late
    rst_n = 1'b0;
    en = 1'b0;
    vok = 1'b0;
    supply_ok = 1'b0;
    #(3 * PERIOD) check_known("second reset: outputs known");
    rst_n = 1'b1;
    offset_mv = -1.7;
    #(2 * PERIOD) en = 1'b1;
    first_strobe_time = -1.0;
    #5000 check("ramp: no strobe while vok is low", first_strobe_time < 0.0 && ready === 1'b0);
    supply_ok = 1'b1;
    vok = 1'b1;
    vok_rise_time = $realtime;
    wait_ready("ramp: calibration after vok", 30.0);
    check($sformatf("ramp: first strobe %0.2f us after vok", (first_strobe_time - vok_rise_time) / 1000.0),
          first_strobe_time - vok_rise_time >= 51.0 * PERIOD);
    expect_code("ramp");

    // vok falls during a calibration
    kept = code;
    wakes_before = wake_entries;
    offset_mv = 9.1;
    cal = 1'b1;
    #(3 * PERIOD) cal = 1'b0;
    #(8000) vok = 1'b0;
    supply_ok = 1'b0;
    #(4 * PERIOD) check("vok drop: abandoned, last code back", code === kept && ready === 1'b0 && !fb_open);
    #(3000) supply_ok = 1'b1;
    vok = 1'b1;
    wait_ready("vok drop: calibration reruns", 30.0);
    expect_code("vok drop");

    // edge times of an undisturbed run
    reset_dut();
    offset_mv = RACE_FIRST_MV;
    origin = $realtime;
    #7 en = 1'b1;
    @(posedge sel_cal) wake_after_reset = $realtime - origin;
    wait_ready("edge probe: first calibration", 30.0);
    offset_mv = RACE_SECOND_MV;
    #(5 * PERIOD) @(negedge clk);
    origin = $realtime;
    #(0.3 * PERIOD) cal = 1'b1;
    #(3 * PERIOD) cal = 1'b0;
    @(posedge sel_cal) wake_on_cal = $realtime - origin;
    wait_ready("edge probe: calibration on cal", 30.0);
    done_exit = $realtime - origin;
    done_entry = fb_open_fall_time - origin;
    check($sformatf("edge probe: DONE entered %0.1f ns before ready", done_exit - done_entry),
          done_exit - done_entry > PERIOD - 0.001 && done_exit - done_entry < PERIOD + 0.001);

    // en falls within 1 ns of the edges into WAKE and into and out of DONE
    edge_names = '{"edge into WAKE after reset", "edge into WAKE on cal", "edge into DONE",
                   "edge out of DONE"};
    edge_delays = '{wake_after_reset, wake_on_cal, done_entry, done_exit};
    shifts = '{-1.0, -0.05, 0.05, 1.0};
    foreach (edge_names[kind]) begin
      foreach (shifts[i]) race_case(kind, edge_names[kind], edge_delays[kind], shifts[i], outcomes[i]);
      for (int i = 1; i < $size(shifts); i++)
        check($sformatf("%s: fall at %+0.2f ns gives %s, at %+0.2f ns %s", edge_names[kind], shifts[i],
                        outcomes[i], shifts[0], outcomes[0]), outcomes[i] == outcomes[0]);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("FAIL  time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

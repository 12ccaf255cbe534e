// Control logic testbench

`timescale 1ns / 1ns

module logic_bench;

  localparam int PERIOD = 50000;
  localparam int WAIT_BRIGHT = 40;
  localparam int WAIT_DIM = 600;
  localparam int SETTLE_BRIGHT = 20;
  localparam int SETTLE_DIM = 600;
  localparam int WATCH_LENGTH = 20;
  localparam int SEARCH_LIMIT = 20000;
  localparam bit BRIGHT = 1'b1;
  localparam bit DIM = 1'b0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal = 1'b0;
  logic        stim = 1'b0;
  logic        range = BRIGHT;
  logic [4:0]  code = '0;
  logic [3:0]  trim_in = '0;
  logic        trim_load = 1'b0;
  logic [50:1] edge_in;
  logic [3:0]  trim, trim_out;
  logic        busy, cal_done, cal_fail, en, sign, unsign, short_out;
  logic [4:0]  dac_code;

  int failures = 0;
  int checks = 0;
  int watch_cycles = 0;
  int seed = 20240611;
  longint cycle = 0;

  always #(PERIOD / 2) clk = !clk;

  // Stop a run that hangs, so that it prints no failures line
  initial begin
    #(64'(PERIOD) * 200000);
    $display("logic_bench: no end after 200000 cycles");
    $fatal(1);
  end
  always @(posedge clk) cycle = cycle + 1;

  akeril_ctrl dut (.*);

  row_model row (.clk(clk), .trim(trim), .edge_out(edge_in));

  // Count one check
  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      if (failures <= 40)
        $display("  FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  // Follow the search code on TRIM
  logic [3:0] expected_code = '0;
  bit         was_searching = 1'b0;

  always @(negedge clk) begin
    if (dut.searching) begin
      if (!was_searching) begin
        check(trim === 4'd0, "TRIM starts a search at code 0");
        expected_code = 4'd0;
      end else if (trim !== expected_code) begin
        check(trim === expected_code + 4'd1, "TRIM rises one step at a time");
        expected_code = trim;
      end
      if (dut.state == dut.WATCH) begin
        watch_cycles = watch_cycles + 1;
        check(trim === expected_code && trim === dut.search_code,
              "TRIM equals the search code during a watch");
      end
    end
    was_searching = dut.searching;
  end

  // Hold the pair invariants on every cycle
  always @(negedge clk) begin
    if (rst_n) begin
      check(short_out === !en, "SHORT is low exactly while EN is high");
      check(!(sign && unsign), "SIGN and UNSIGN never overlap");
      check(!((sign || unsign) && !en), "SIGN and UNSIGN only inside EN");
      check(!en || busy, "BUSY covers EN");
    end
  end

  // Measure the last BUSY pulse
  int busy_run = 0;
  int last_busy_run = 0;

  always @(negedge clk)
    if (busy === 1'b1)
      busy_run = busy_run + 1;
    else if (busy_run > 0) begin
      last_busy_run = busy_run;
      busy_run = 0;
    end

  // Wait a number of clock cycles
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Move to a random point of the clock cycle
  task automatic random_offset();
    @(posedge clk);
    #(1 + $unsigned($random(seed)) % (PERIOD - 1));
  endtask

  // Drive the inputs half a cycle after the clock
  task automatic mid_cycle();
    @(negedge clk);
  endtask

  // Reset with every input at rest
  task automatic reset_dut();
    rst_n = 1'b0;
    cal = 1'b0;
    stim = 1'b0;
    trim_load = 1'b0;
    for (int k = 1; k <= 50; k++) begin
      row.ratio[k] = 1.0;
      row.skew[k] = 0;
      row.fire_delay[k] = 1;
      row.release_delay[k] = 1;
      row.settled_at[k] = 0;
    end
    cycles(3);
    mid_cycle();
    rst_n = 1'b1;
    cycles(4);
    mid_cycle();
  endtask

  // Spread the pixel ratios below a chosen highest one
  task automatic spread_row(input int lowest, input int highest);
    int top_pixel, offset;
    for (int k = 1; k <= 50; k++) begin
      offset = lowest + int'($unsigned($random(seed)) % (highest - lowest));
      row.ratio[k] = 1.0 + (offset + 0.5) / 1000.0;
    end
    top_pixel = 1 + int'($unsigned($random(seed)) % 50);
    row.ratio[top_pixel] = 1.0 + (highest + 0.5) / 1000.0;
  endtask

  // Work out what a search over the row must store
  task automatic expected_search(output logic [3:0] stored, output bit failed);
    int  first_quiet;
    bit  quiet;
    first_quiet = -1;
    for (int step = 0; step <= 15; step++) begin
      quiet = 1'b1;
      for (int k = 1; k <= 50; k++)
        if (row.ratio[k] > 1.0 + 0.1 * step)
          quiet = 1'b0;
      if (quiet && first_quiet < 0)
        first_quiet = step;
    end
    failed = first_quiet < 0 || first_quiet == 15;
    stored = failed ? 4'd15 : 4'(first_quiet + 1);
  endtask

  // Set RANGE and let the synchroniser follow
  task automatic set_range(input bit value);
    if (range !== value) begin
      mid_cycle();
      range = value;
      cycles(4);
      mid_cycle();
    end
  endtask

  // Pulse an input for a few cycles
  task automatic pulse_cal();
    mid_cycle();
    cal = 1'b1;
    cycles(4);
    mid_cycle();
    cal = 1'b0;
  endtask

  task automatic pulse_stim();
    mid_cycle();
    stim = 1'b1;
    cycles(4);
    mid_cycle();
    stim = 1'b0;
  endtask

  // Wait for BUSY to rise, then to fall
  task automatic wait_busy(output int busy_cycles, output bit finished);
    int waited;
    waited = 0;
    while (busy !== 1'b1 && waited < 10) begin
      @(negedge clk);
      waited = waited + 1;
    end
    finished = 1'b0;
    busy_cycles = 0;
    if (busy === 1'b1) begin
      waited = 0;
      while (busy === 1'b1 && waited < SEARCH_LIMIT) begin
        @(negedge clk);
        waited = waited + 1;
      end
      #1;
      finished = busy === 1'b0;
      busy_cycles = last_busy_run;
    end
  endtask

  // Wait a bounded time for BUSY to fall
  task automatic idle_within(input int limit, output bit finished);
    int waited;
    waited = 0;
    while (busy === 1'b1 && waited < limit) begin
      @(negedge clk);
      waited = waited + 1;
    end
    finished = busy === 1'b0;
  endtask

  // Run one search and compare it with the row
  task automatic search_case(input string name, input bit search_range);
    logic [3:0] stored, other_before;
    bit         failed, finished;
    int         busy_cycles;
    set_range(!search_range);
    other_before = trim_out;
    set_range(search_range);
    expected_search(stored, failed);
    pulse_cal();
    wait_busy(busy_cycles, finished);
    check(finished, {name, ": the search ends"});
    check(trim_out === stored, $sformatf("%s: stores %0d (got %0d)", name, stored, trim_out));
    check(trim === stored, {name, ": TRIM shows the stored code after the search"});
    check(cal_done === !failed && cal_fail === failed,
          $sformatf("%s: CAL_DONE %0d CAL_FAIL %0d", name, cal_done, cal_fail));
    set_range(!search_range);
    check(trim_out === other_before, {name, ": the other register is kept"});
    set_range(search_range);
    $display("  %s: stored %0d, expected %0d, %0d cycles busy", name, trim_out, stored, busy_cycles);
  endtask

  // Record one pulse pair from EN rising to EN falling
  task automatic record_pair(input logic [4:0] latched, output bit seen,
                             output int lead, output int sign_cycles,
                             output int gap, output int unsign_cycles,
                             output int tail);
    int  step, first_sign, last_sign, first_unsign, last_unsign, en_cycles;
    int  waited;
    waited = 0;
    while (en !== 1'b1 && waited < 10) begin
      @(negedge clk);
      waited = waited + 1;
    end
    seen = en === 1'b1;
    first_sign = -1;
    last_sign = -1;
    first_unsign = -1;
    last_unsign = -1;
    sign_cycles = 0;
    unsign_cycles = 0;
    en_cycles = 0;
    step = 0;
    while (en === 1'b1 && step < 40) begin
      check(dac_code === latched, $sformatf("DAC_CODE holds %0d during the pair", latched));
      if (sign === 1'b1) begin
        if (first_sign < 0) first_sign = step;
        last_sign = step;
        sign_cycles = sign_cycles + 1;
      end
      if (unsign === 1'b1) begin
        if (first_unsign < 0) first_unsign = step;
        last_unsign = step;
        unsign_cycles = unsign_cycles + 1;
      end
      en_cycles = en_cycles + 1;
      step = step + 1;
      @(negedge clk);
    end
    lead = first_sign;
    gap = first_unsign - last_sign - 1;
    tail = en_cycles - last_unsign - 1;
    check(dac_code === latched, "DAC_CODE holds after the pair");
  endtask

  // Run one pair and hold its timing
  task automatic pair_case(input string name, input logic [4:0] latched);
    bit seen;
    int lead, sign_cycles, gap, unsign_cycles, tail;
    record_pair(latched, seen, lead, sign_cycles, gap, unsign_cycles, tail);
    check(seen, {name, ": EN rises"});
    check(lead == 2 && sign_cycles == 3 && gap == 1 && unsign_cycles == 3 && tail == 0,
          $sformatf("%s: lead %0d sign %0d gap %0d unsign %0d tail %0d", name,
                    lead, sign_cycles, gap, unsign_cycles, tail));
    $display("  %s: lead %0d, sign %0d, gap %0d, unsign %0d cycles", name,
             lead, sign_cycles, gap, unsign_cycles);
  endtask

  // Load a register through TRIM_IN and TRIM_LOAD
  task automatic load_trim(input bit load_range, input logic [3:0] value);
    set_range(load_range);
    mid_cycle();
    trim_in = value;
    cycles(1);
    trim_load = 1'b1;
    cycles(4);
    mid_cycle();
    trim_load = 1'b0;
    cycles(4);
    mid_cycle();
  endtask

  // Cases
  logic [3:0] stored;
  bit         failed, finished, seen;
  int         busy_cycles, lead, sign_cycles, gap, unsign_cycles, tail, pairs;

  initial begin
    $display("logic_bench: akeril_ctrl against the row model, seed %0d", seed);

    $display("case reset values");
    reset_dut();
    check(trim === 4'd15 && trim_out === 4'd15, "both registers reset to 15");
    check(busy === 0 && cal_done === 0 && cal_fail === 0, "status resets low");
    check(en === 0 && sign === 0 && unsign === 0 && short_out === 1, "pair outputs at rest");
    check(dac_code === 5'd0, "DAC_CODE resets to 0");

    $display("case quiet row: search length in cycles");
    reset_dut();
    set_range(BRIGHT);
    pulse_cal();
    wait_busy(busy_cycles, finished);
    check(busy_cycles == WAIT_BRIGHT + SETTLE_BRIGHT + WATCH_LENGTH,
          $sformatf("bright quiet search lasts %0d cycles", busy_cycles));
    check(trim_out === 4'd1 && cal_done === 1, "a row quiet at code 0 stores 1");
    $display("  bright: %0d cycles busy", busy_cycles);
    set_range(DIM);
    pulse_cal();
    wait_busy(busy_cycles, finished);
    check(busy_cycles == WAIT_DIM + SETTLE_DIM + WATCH_LENGTH,
          $sformatf("dim quiet search lasts %0d cycles", busy_cycles));
    check(trim_out === 4'd1 && cal_done === 1, "a dim row quiet at code 0 stores 1");
    $display("  dim: %0d cycles busy", busy_cycles);

    $display("case normal search in each range");
    reset_dut();
    spread_row(-80, 230);
    search_case("bright, highest ratio 1.23", BRIGHT);
    spread_row(-60, 140);
    search_case("dim, highest ratio 1.14", DIM);
    spread_row(-90, 50);
    search_case("bright, highest ratio 1.05", BRIGHT);

    $display("case stale fires after a raise");
    reset_dut();
    spread_row(-50, 260);
    for (int k = 1; k <= 50; k++) begin
      row.fire_delay[k] = 2;
      row.release_delay[k] = 5;
    end
    search_case("bright, release after 5 cycles", BRIGHT);
    search_case("dim, release after 5 cycles", DIM);

    $display("case first quiet watch at code 15");
    reset_dut();
    spread_row(0, 1450);
    search_case("bright, highest ratio 2.45", BRIGHT);
    check(trim_out === 4'd15 && cal_fail === 1 && cal_done === 0, "quiet first at 15 stores 15 and fails");

    $display("case row that fires at every code");
    reset_dut();
    spread_row(0, 2000);
    search_case("bright, highest ratio 3.0", BRIGHT);
    check(trim_out === 4'd15 && cal_fail === 1, "firing at 15 stores 15 and fails");
    search_case("dim, highest ratio 3.0", DIM);

    $display("case RANGE toggled while busy");
    reset_dut();
    load_trim(BRIGHT, 4'd7);
    load_trim(DIM, 4'd9);
    spread_row(-50, 350);
    set_range(BRIGHT);
    pulse_cal();
    cycles(WAIT_BRIGHT + 3 * SETTLE_BRIGHT);
    mid_cycle();
    range = DIM;
    idle_within(6, finished);
    check(finished, "the bright search aborts within 6 cycles");
    check(cal_fail === 1 && cal_done === 0, "an aborted search raises CAL_FAIL");
    cycles(4);
    check(trim_out === 4'd9 && trim === 4'd9, "the dim register is kept");
    set_range(BRIGHT);
    check(trim_out === 4'd7, "the bright register is kept");
    set_range(DIM);
    pulse_cal();
    cycles(WAIT_DIM + 2 * SETTLE_DIM + 30);
    check(busy === 1 && trim !== 4'd0, "the dim search has raised its code");
    mid_cycle();
    range = BRIGHT;
    idle_within(6, finished);
    check(finished, "the dim search aborts within 6 cycles");
    check(cal_fail === 1 && cal_done === 0, "the aborted dim search raises CAL_FAIL");
    cycles(4);
    check(trim_out === 4'd7, "the bright register is kept after the dim abort");
    set_range(DIM);
    check(trim_out === 4'd9, "the dim register is kept after its abort");
    $display("  registers after both aborts: dim %0d", trim_out);

    $display("case CAL and STIM while busy");
    reset_dut();
    spread_row(-50, 150);
    search_case("bright, undisturbed", BRIGHT);
    pairs = 0;
    fork
      begin
        cycles(20);
        pulse_stim();
        cycles(30);
        pulse_cal();
        cycles(40);
        pulse_stim();
      end
      begin
        repeat (400) begin
          @(posedge en);
          pairs = pairs + 1;
        end
      end
    join_none
    pulse_cal();
    wait_busy(busy_cycles, finished);
    disable fork;
    cycles(10);
    check(pairs == 0, $sformatf("STIM during a search starts no pair (%0d seen)", pairs));
    check(trim_out === 4'd3 && cal_done === 1, "CAL during a search leaves the search as it was");
    check(busy === 0, "no search follows the extra CAL");
    pairs = 0;
    code = 5'd12;
    fork
      pulse_stim();
      begin
        cycles(4);
        pulse_cal();
        pulse_stim();
      end
      begin
        logic en_before;
        en_before = en;
        repeat (40) begin
          @(negedge clk);
          if (en === 1'b1 && en_before !== 1'b1) pairs = pairs + 1;
          en_before = en;
        end
      end
    join
    check(pairs == 1, $sformatf("one pair only (%0d seen)", pairs));
    check(busy === 0 && cal_done === 1, "CAL during a pair starts no search");

    $display("case CODE changed mid-phase and in the gap");
    reset_dut();
    code = 5'd31;
    fork
      pulse_stim();
      pair_case("CODE 31 changed to 5 and 17", 5'd31);
      begin
        @(posedge sign);
        cycles(1);
        #(PERIOD / 3) code = 5'd5;
        @(negedge sign);
        #(PERIOD / 3) code = 5'd17;
        @(posedge unsign);
        #(PERIOD / 5) code = 5'd2;
      end
    join
    cycles(5);
    check(dac_code === 5'd31, "DAC_CODE holds until the next pair");
    code = 5'd17;
    fork
      pulse_stim();
      pair_case("next pair latches 17", 5'd17);
    join

    $display("case pulse timing in cycles");
    for (int value = 0; value < 32; value = value + 9) begin
      code = 5'(value);
      fork
        pulse_stim();
        pair_case($sformatf("CODE %0d", value), 5'(value));
      join
      cycles(3);
    end

    $display("case TRIM_LOAD and TRIM_OUT in both ranges");
    reset_dut();
    load_trim(BRIGHT, 4'd5);
    check(trim_out === 4'd5 && trim === 4'd5, "bright register loads 5");
    load_trim(DIM, 4'd11);
    check(trim_out === 4'd11 && trim === 4'd11, "dim register loads 11");
    set_range(BRIGHT);
    check(trim_out === 4'd5 && trim === 4'd5, "bright register keeps 5");
    code = 5'd3;
    fork
      pulse_stim();
      begin
        cycles(5);
        mid_cycle();
        trim_in = 4'd2;
        trim_load = 1'b1;
        cycles(3);
        mid_cycle();
        trim_load = 1'b0;
      end
    join
    cycles(10);
    check(trim_out === 4'd5, "TRIM_LOAD is ignored while busy");
    set_range(DIM);
    check(trim_out === 4'd11, "dim register keeps 11");
    $display("  bright 5, dim %0d", trim_out);

    $display("case search started at once after a light and range change");
    reset_dut();
    spread_row(-40, 180);
    for (int k = 1; k <= 50; k++) begin
      row.fire_delay[k] = 2;
      row.release_delay[k] = 3;
    end
    set_range(BRIGHT);
    mid_cycle();
    range = DIM;
    row.change_light(20, 30, 900);
    expected_search(stored, failed);
    pulse_cal();
    wait_busy(busy_cycles, finished);
    check(trim_out === stored && cal_done === 1,
          $sformatf("dim stores %0d for the offsets alone (got %0d)", stored, trim_out));
    $display("  dim: stored %0d, expected %0d", trim_out, stored);
    mid_cycle();
    range = BRIGHT;
    row.change_light(1, 50, 35);
    pulse_cal();
    wait_busy(busy_cycles, finished);
    check(trim_out === stored && cal_done === 1,
          $sformatf("bright stores %0d for the offsets alone (got %0d)", stored, trim_out));
    $display("  bright: stored %0d, expected %0d", trim_out, stored);

    $display("case asynchronous input edges");
    reset_dut();
    for (int round = 0; round < 12; round = round + 1) begin
      logic [4:0] value;
      bit         round_range;
      spread_row(-80, 40 + $unsigned($random(seed)) % 400);
      for (int k = 1; k <= 50; k++) begin
        row.skew[k] = $unsigned($random(seed)) % PERIOD;
        row.fire_delay[k] = 1 + $unsigned($random(seed)) % 4;
        row.release_delay[k] = 1 + $unsigned($random(seed)) % 6;
      end
      round_range = $random(seed);
      expected_search(stored, failed);
      random_offset();
      range = round_range;
      cycles(3);
      random_offset();
      cal = 1'b1;
      random_offset();
      cal = 1'b0;
      wait_busy(busy_cycles, finished);
      check(finished && trim_out === stored && cal_fail === failed,
            $sformatf("round %0d: stores %0d (got %0d)", round, stored, trim_out));
      value = $random(seed);
      random_offset();
      code = value;
      random_offset();
      stim = 1'b1;
      fork
        begin
          random_offset();
          stim = 1'b0;
        end
        record_pair(value, seen, lead, sign_cycles, gap, unsign_cycles, tail);
      join
      check(seen && lead == 2 && sign_cycles == 3 && gap == 1 && unsign_cycles == 3 && tail == 0,
            $sformatf("round %0d: pair timing", round));
      random_offset();
      trim_in = $random(seed);
      random_offset();
      trim_load = 1'b1;
      random_offset();
      trim_load = 1'b0;
      cycles(4);
      check(trim_out === trim_in, $sformatf("round %0d: TRIM_LOAD writes %0d", round, trim_in));
    end
    $display("  12 rounds of searches, pairs and loads at random clock phases");

    $display("%0d checks, %0d of them in watch cycles", checks, watch_cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

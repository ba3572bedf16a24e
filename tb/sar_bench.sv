// Self-checking bench of sar_ctrl around a behavioural OTA and StrongARM latch.

`timescale 1ns / 1ps

module sar_bench;

  localparam realtime PERIOD = 1000.0;    // 1 MHz
  localparam int      DONE_CLOCKS = 34;   // clock edges from en to done
  localparam int      SEARCH_START = 10;  // first clock of bit 5
  localparam int      SEED = 20261;

  // DUT
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       trim_en = 1'b1;
  logic       cmp = 1'b0;
  logic       en_bias, cal, rst, lclk, half, done;
  logic [5:0] code;

  sar_ctrl controller (
    .clk, .en, .trim_en, .cmp,
    .en_bias, .cal, .rst, .lclk, .half, .done, .code
  );

  // Rising edges fall on odd multiples of PERIOD/2.
  always #(PERIOD / 2) clk = ~clk;

  // OTA AND LATCH MODEL
  // Everything is in trim steps. The OTA integrates offset + (code - 32) - half/2 onto
  // ota_out while rst is low, the latch fires on the rising lclk and holds cmp high when
  // ota_out is above vref. The half step makes the search decide half a step away from
  // the held code, so the ideal residual lies within half a step of zero.
  real offset_steps = 0.0;
  real noise_sigma = 0.0;
  real ota_out = 0.0;
  int unsigned noise_state = SEED;

  function automatic real trim_error(input logic [5:0] trial, input logic with_half);
    return offset_steps + real'(int'(trial) - 32) - (with_half ? 0.5 : 0.0);
  endfunction

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return (real'(noise_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  always @(negedge clk) begin
    if (!en_bias || rst) ota_out <= 0.0;
    else                 ota_out <= ota_out + trim_error(code, half);
  end

  always @(posedge lclk) begin
    if (noise_sigma > 0.0) cmp <= (ota_out + noise_sigma * gauss()) > 0.0;
    else                   cmp <= ota_out > 0.0;
  end

  // RESULTS
  int failures = 0;
  int cases = 0;
  int case_misses = 0;
  string case_name = "start";

  function automatic int ideal_code(input real offset);
    real target;
    target = $floor(32.5 - offset);
    if (target < 0.0) return 0;
    if (target > 63.0) return 63;
    return int'(target);
  endfunction

  function automatic void miss(input string check, input string detail);
    failures++;
    case_misses++;
    if (case_misses <= 5) $display("MISS %s: %s, %s", case_name, check, detail);
  endfunction

  // EXPECTED OUTPUTS
  // clock_count is the number of rising edges since en rose.
  function automatic void check_phase(input int clock_count, input logic [5:0] expected_code,
                                      input logic expected_trim);
    logic e_bias, e_cal, e_rst, e_lclk, e_done;
    int   phase;
    logic [5:0] e_code;

    e_bias = clock_count >= 1;
    e_cal  = clock_count < DONE_CLOCKS;
    e_done = clock_count >= DONE_CLOCKS;
    e_lclk = 1'b0;
    if (clock_count == 0) begin
      e_rst = 1'b0;
    end else if (clock_count < SEARCH_START) begin
      e_rst = 1'b1;
    end else if (clock_count < DONE_CLOCKS) begin
      phase  = (clock_count - SEARCH_START) % 4;
      e_rst  = (phase == 0) || (phase == 3);
      e_lclk = (phase == 2);
    end else begin
      e_rst = 1'b0;
    end
    e_code = (e_done && !expected_trim) ? 6'd32 : expected_code;

    if ({en_bias, cal, rst, lclk, half, done} !== {e_bias, e_cal, e_rst, e_lclk, e_cal, e_done})
      miss("phase", $sformatf("clock %0d: en_bias cal rst lclk half done %b%b%b%b%b%b, %s %b%b%b%b%b%b",
           clock_count, en_bias, cal, rst, lclk, half, done, "expected",
           e_bias, e_cal, e_rst, e_lclk, e_cal, e_done));
    if (code !== e_code)
      miss("code", $sformatf("clock %0d: code %0d, expected %0d", clock_count, code, e_code));
  endfunction

  function automatic void check_reset();
    if ({en_bias, cal, rst, lclk, half, done, code} !== {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 6'd32})
      miss("reset", $sformatf("en low: en_bias cal rst lclk half done %b%b%b%b%b%b code %0d",
           en_bias, cal, rst, lclk, half, done, code));
  endfunction

  // ONE CALIBRATION
  // en rises rise_delay after a rising clock edge. The search is followed at every falling
  // edge, with the expected code built from the latch's own decisions, and en falls after
  // abort_clocks rising edges if that is below DONE_CLOCKS.
  task automatic calibrate(input realtime rise_delay, input int abort_clocks,
                           input logic trim_during, output logic [5:0] held);
    logic [5:0] expected;
    logic [2:0] bit_index;
    int         clock_count;
    int         done_clock;

    expected   = 6'd32;
    done_clock = -1;
    trim_en    = trim_during;

    @(posedge clk);
    #(rise_delay) en = 1'b1;
    @(negedge clk);

    // An en edge that meets a clock edge may or may not count that edge.
    if (rise_delay == 0.0) clock_count = en_bias ? 1 : 0;
    else                   clock_count = (rise_delay >= PERIOD / 2) ? 1 : 0;

    forever begin
      if (clock_count >= SEARCH_START && clock_count < DONE_CLOCKS) begin
        bit_index = 3'(5 - (clock_count - SEARCH_START) / 4);
        case ((clock_count - SEARCH_START) % 4)
          0: expected[bit_index] = 1'b1;
          3: if (cmp) expected[bit_index] = 1'b0;
          default: ;
        endcase
      end

      check_phase(clock_count, expected, trim_during);
      if (done && done_clock < 0) done_clock = clock_count;

      if (clock_count == abort_clocks) begin
        #(PERIOD / 4) en = 1'b0;
        #1 check_reset();
        held = code;
        return;
      end
      if (clock_count == DONE_CLOCKS + 4) break;

      @(negedge clk);
      clock_count++;
    end

    if (done_clock != DONE_CLOCKS)
      miss("clocks to done", $sformatf("%0d, expected %0d", done_clock, DONE_CLOCKS));
    trim_en = 1'b1;
    #1 held = code;
  endtask

  task automatic disable_controller();
    #(PERIOD / 3) en = 1'b0;
    #1 check_reset();
    repeat (3) @(posedge clk);
  endtask

  task automatic start_case(input string name, input real offset, input real sigma);
    case_name     = name;
    case_misses   = 0;
    offset_steps  = offset;
    noise_sigma   = sigma;
    cases++;
  endtask

  task automatic check_held(input logic [5:0] held, input real tolerance);
    real residual;
    residual = offset_steps + real'(int'(held) - 32);
    $display("case %0d, %s: held %0d, noise-free %0d", cases, case_name, held,
             ideal_code(offset_steps));
    if (tolerance == 0.0) begin
      if (int'(held) != ideal_code(offset_steps))
        miss("held code", $sformatf("%0d, expected %0d", held, ideal_code(offset_steps)));
    end else if (residual > 0.5 + tolerance || residual < -0.5 - tolerance) begin
      miss("held code", $sformatf("%0d, residual %.3f steps", held, residual));
    end
  endtask

  // CASES
  task automatic plain_case(input string name, input real offset);
    logic [5:0] held;
    start_case(name, offset, 0.0);
    calibrate(300.0, -1, 1'b1, held);
    check_held(held, 0.0);
    disable_controller();
  endtask

  initial begin
    logic [5:0] held;
    real        offset;
    static int      abort_clocks[4] = '{3, 12, 21, 33};
    static realtime rise_delays[3] = '{PERIOD - 0.001, 0.0, 0.001};

    repeat (3) @(posedge clk);
    check_reset();

    // Each code at the centre of its step
    for (int c = 0; c < 64; c++)
      plain_case($sformatf("code %0d", c), 32.0 - real'(c));

    // Both sides of each decision boundary
    for (int c = 1; c < 64; c++) begin
      plain_case($sformatf("boundary %0d/%0d, 0.01 step under", c - 1, c), 32.5 - real'(c) - 0.01);
      plain_case($sformatf("boundary %0d/%0d, 0.01 step over", c - 1, c), 32.5 - real'(c) + 0.01);
    end

    // Offsets beyond the trim range
    plain_case("beyond range, +32.6 steps", 32.6);
    plain_case("beyond range, +100 steps", 100.0);
    plain_case("beyond range, -31.6 steps", -31.6);
    plain_case("beyond range, -100 steps", -100.0);

    // Noisy comparator
    // A wrong early decision cannot be undone, but it is only made when the trial lies
    // within the noise of the threshold, so the residual stays within half a step plus
    // five sigma.
    for (int i = 0; i < 16; i++) begin
      offset = 60.0 * uniform() - 30.0;
      start_case($sformatf("noisy comparator, %.3f steps", offset), offset, 0.2);
      calibrate(300.0, -1, 1'b1, held);
      check_held(held, 5.0 * 0.2);
      disable_controller();
    end

    // en falling during the search, then a full calibration
    foreach (abort_clocks[i]) begin
      int abort_at;
      abort_at = abort_clocks[i];
      start_case($sformatf("en falls at clock %0d", abort_at), -7.3, 0.0);
      calibrate(300.0, abort_at, 1'b1, held);
      repeat (2) @(posedge clk);
      calibrate(300.0, -1, 1'b1, held);
      check_held(held, 0.0);
      disable_controller();
    end

    // en rising near a clock edge
    foreach (rise_delays[i]) begin
      realtime delay;
      delay = rise_delays[i];
      start_case($sformatf("en rises %.3f ns after an edge", delay), 11.2, 0.0);
      calibrate(delay, -1, 1'b1, held);
      check_held(held, 0.0);
      disable_controller();
    end

    // trim_en after done
    start_case("trim_en toggled after done", -18.4, 0.0);
    calibrate(300.0, -1, 1'b1, held);
    check_held(held, 0.0);
    for (int i = 0; i < 3; i++) begin
      #(PERIOD * 2.3) trim_en = 1'b0;
      #1 if (code !== 6'd32 || !done || cal || rst || lclk)
        miss("trim_en low", $sformatf("code %0d done %b cal %b rst %b lclk %b", code, done, cal, rst, lclk));
      #(PERIOD * 1.7) trim_en = 1'b1;
      #1 if (code !== held || !done || cal || rst || lclk)
        miss("trim_en high", $sformatf("code %0d, held %0d, done %b", code, held, done));
    end
    disable_controller();

    start_case("trim_en low through the search", 25.1, 0.0);
    calibrate(300.0, -1, 1'b0, held);
    check_held(held, 0.0);
    disable_controller();

    // FIGURES
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule

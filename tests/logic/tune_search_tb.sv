// Self-checking testbench of tune_search against a scripted comparator.

`timescale 1ns / 1ps

module tune_search_tb;

  localparam int PERIOD = 1000;  // 1 MHz
  localparam int INIT_WAIT = 4;
  localparam int SETTLE = 3;
  localparam int STEP_CYCLES = SETTLE + 2;
  localparam int MAX_CYCLES = 200;
  localparam int HOLD_CYCLES = 30;
  localparam int SLOPE_MV = 30;  // rail change per code away from the optimum

  typedef enum {
    PEAKED,
    STUCK_LOW,
    STUCK_HIGH
  } comparator_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'bx;
  logic [4:0] code;
  logic       track_a;
  logic       track_b;
  logic       strobe;
  logic       done;

  int failures = 0;
  int unknown_outputs = 0;
  string case_name = "power_on_reset";

  tune_search #(
      .INIT_WAIT(INIT_WAIT),
      .SETTLE   (SETTLE)
  ) dut (
      .*
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s (code %0d, time %0t)", case_name, message, code, $time);
    end
  endtask

  // RAIL, HOLD AND COMPARATOR
  comparator_t comparator = PEAKED;
  int optimum = 16;
  int hold_a_mv = 0;
  int hold_b_mv = 0;

  function automatic int rail_mv(input logic [4:0] setting);
    int distance;
    distance = int'(setting) - optimum;
    if (distance < 0) distance = -distance;
    return 1700 - SLOPE_MV * distance;
  endfunction

  function automatic logic decision();
    case (comparator)
      STUCK_LOW:  return 1'b0;
      STUCK_HIGH: return 1'b1;
      default:    return hold_b_mv > hold_a_mv;
    endcase
  endfunction

  // A hold capacitor keeps the rail of the last cycle that it tracked
  always @(posedge clk) begin
    if (track_a === 1'b1) hold_a_mv <= rail_mv(code);
    if (track_b === 1'b1) hold_b_mv <= rail_mv(code);
  end

  // The latch settles well inside the strobe cycle and keeps its answer
  always @(posedge strobe) #50 cmp = decision();

  // PROTOCOL MONITOR
  logic monitoring = 1'b0;
  int cycle;
  int since_change;
  int changes;
  int done_cycle;
  logic [4:0] last_code;
  int visited[$];
  int expected[$];

  function automatic int count_unknown();
    return $countbits({code, track_a, track_b, strobe, done}, 1'bx, 1'bz);
  endfunction

  always @(negedge clk) begin
    if (monitoring && rst_n) begin
      cycle++;
      since_change++;

      if (count_unknown() != 0) begin
        unknown_outputs += count_unknown();
        check(1'b0, "unknown output after reset");
      end

      if (code !== last_code) begin
        changes++;
        visited.push_back(code);
        check(done_cycle < 0 || cycle == done_cycle, "code moved after done");
        check(int'(code) == int'(last_code) + 1 || int'(code) == int'(last_code) - 1 ||
              (changes == 2 && last_code == 5'd17 && code == 5'd15),
              $sformatf("code jumped from %0d", last_code));
        if (changes == 1) check(cycle == INIT_WAIT, "first step out of time");
        else check(since_change == STEP_CYCLES, $sformatf("step of %0d cycles", since_change));
        since_change = 0;
        last_code = code;
      end

      check(!(track_a && track_b), "both hold capacitors tracking");
      check(!(strobe && (track_a || track_b)), "strobe while tracking");
      if (track_a && changes == 0) check(cycle == INIT_WAIT - 1, "reference tracked out of time");
      else if (track_a || track_b) check(since_change == SETTLE, "tracking before the rail settled");
      if (strobe) check(since_change == SETTLE + 1, "strobe out of time");

      if (done_cycle >= 0) begin
        check(done === 1'b1, "done dropped");
        check(!track_a && !track_b && !strobe, "activity after done");
      end else if (done === 1'b1) begin
        done_cycle = cycle;
      end
    end
  end

  // RESET
  task automatic check_reset();
    unknown_outputs += count_unknown();
    check(count_unknown() == 0, "unknown output in reset");
    check(code === 5'd16, "reset code is not 16");
    check({track_a, track_b, strobe, done} === 4'b0000, "phase output asserted in reset");
  endtask

  task automatic apply_reset();
    monitoring = 1'b0;
    #(PERIOD / 3) rst_n = 1'b0;
    #1 check_reset();
    repeat (2) @(negedge clk);
    check_reset();
  endtask

  task automatic release_reset();
    visited = '{16};
    last_code = 5'd16;
    cycle = 0;
    since_change = 0;
    changes = 0;
    done_cycle = -1;
    hold_a_mv = 0;
    hold_b_mv = 0;
    cmp = 1'bx;
    #(PERIOD / 10) rst_n = 1'b1;
    monitoring = 1'b1;
  endtask

  // CASES
  task automatic run_case(input string name, input comparator_t mode, input int best);
    case_name = name;
    comparator = mode;
    optimum = best;
    apply_reset();
    release_reset();

    while (done_cycle < 0 && cycle < MAX_CYCLES) @(negedge clk);
    check(done_cycle >= 0, "search never finished");
    repeat (HOLD_CYCLES) @(negedge clk);

    check(visited.size() == expected.size(), "number of code changes");
    foreach (expected[i]) begin
      if (i < visited.size())
        check(visited[i] == expected[i], $sformatf("code %0d of the sequence", i));
    end

    $write("%-16s codes", name);
    foreach (visited[i]) $write(" %0d", visited[i]);
    $write(", %0d changes, done at cycle %0d\n", visited.size() - 1, done_cycle);
  endtask

  initial begin
    // Power-on reset with the comparator still unknown
    repeat (3) @(negedge clk);
    check_reset();

    expected = '{16, 17, 18, 19, 20, 21, 20};
    run_case("optimum_above", PEAKED, 20);

    expected = '{16, 17, 15, 14, 13, 12, 11, 12};
    run_case("optimum_below", PEAKED, 12);

    expected = '{16, 17, 15, 16};
    run_case("optimum_at_start", PEAKED, 16);

    expected = '{16, 17, 15, 16};
    run_case("cmp_stuck_low", STUCK_LOW, 16);

    expected = '{16, 17, 18, 17};
    run_case("cmp_stuck_high", STUCK_HIGH, 16);

    expected = '{16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31};
    run_case("top_end", PEAKED, 40);

    expected = '{16, 17, 15, 14, 13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0};
    run_case("bottom_end", PEAKED, -8);

    expected = '{16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 30};
    run_case("optimum_30", PEAKED, 30);

    expected = '{16, 17, 15, 14, 13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0, 1};
    run_case("optimum_1", PEAKED, 1);

    // Reset in the middle of a climb returns the code to 16 at once
    case_name = "reset_in_search";
    comparator = PEAKED;
    optimum = 24;
    apply_reset();
    release_reset();
    repeat (3 * STEP_CYCLES) @(negedge clk);
    check(code > 5'd17, "climb did not start");
    apply_reset();

    expected = '{16, 17, 18, 19, 20, 21, 20};
    run_case("after_reset", PEAKED, 20);

    apply_reset();
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule

// Self-checking testbench of tune_search on a behavioural model of the rail against code.

`timescale 1ns / 1ps

module tune_search_tb;

  localparam int PERIOD = 1000;  // 1 MHz
  localparam int INIT_WAIT = 4;
  localparam int SETTLE = 3;
  localparam int STEP_CYCLES = SETTLE + 2;
  localparam int MAX_CYCLES = 200;  // bound on one search
  localparam int DONE_CYCLES = 40;
  localparam int HOLD_CYCLES = 30;
  localparam int RUN_CYCLES = 4000;  // bound on the whole bench
  localparam int RAIL_DELAY = 20;  // ns from a code change to the rail

  localparam real PI = 3.14159265358979;
  localparam real OMEGA = 2.0 * PI * 900e6;
  localparam real COIL = 284e-9;
  localparam real COIL_Q = 30.0;
  localparam real SOURCE_OHMS = 50.0;
  localparam real C_STEP = 1.6e-15;
  localparam real C_FIXED = 110.1e-15 - 16.0 * C_STEP;  // code 16 resonates with the nominal coil
  localparam real EFFICIENCY = 0.5;
  localparam real KNEE = 1.82;
  localparam real KNEE_ORDER = 8.0;

  typedef enum {
    PEAKED,
    STUCK_LOW,
    STUCK_HIGH
  } comparator_t;

  typedef enum {
    CALIBRATION,
    END_STOP,
    STUCK
  } check_t;

  typedef enum {
    ANY,
    UP,
    DOWN
  } direction_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'bx;
  logic [4:0] code;
  logic       track_a;
  logic       track_b;
  logic       strobe;
  logic       done;

  int failures = 0;
  int case_failures = 0;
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
      case_failures++;
      $display("FAIL %s: %s (code %0d, time %0t)", case_name, message, code, $time);
    end
  endtask

  // RAIL AGAINST CODE
  real detune = 0.0;
  real input_dbm = -8.0;
  real input_ohms = 18e3;  // rectifier input, in parallel with the tank
  real load_ohms = 60e3;
  real offset_v = 0.0;  // comparator offset, referred to hold_b

  task automatic set_plant(input real coil_detune, input real dbm, input real rectifier_ohms,
                           input real load, input real offset);
    detune = coil_detune;
    input_dbm = dbm;
    input_ohms = rectifier_ohms;
    load_ohms = load;
    offset_v = offset;
  endtask

  function automatic real rail_v(input int setting);
    real capacitance, inductance, coil_ohms, source_peak;
    real x, parallel_re, parallel_im, loop_re, loop_im;
    real power, rail;

    capacitance = C_FIXED + C_STEP * setting;
    inductance = COIL * (1.0 + detune);
    coil_ohms = OMEGA * inductance / COIL_Q;
    source_peak = $sqrt(8.0 * SOURCE_OHMS * 10.0 ** ((input_dbm - 30.0) / 10.0));

    // rectifier input against the tank
    x = OMEGA * input_ohms * capacitance;
    parallel_re = input_ohms / (1.0 + x * x);
    parallel_im = -input_ohms * x / (1.0 + x * x);
    loop_re = SOURCE_OHMS + coil_ohms + parallel_re;
    loop_im = OMEGA * inductance + parallel_im;
    power = 0.5 * source_peak ** 2 / (loop_re ** 2 + loop_im ** 2) * parallel_re;

    // The limiter is modelled as a smooth clamp of high order, so the rail stays close to the
    // unclamped value below the knee and every code keeps a distinct rail above it.
    rail = $sqrt(EFFICIENCY * power * load_ohms);
    return rail / (1.0 + (rail / KNEE) ** KNEE_ORDER) ** (1.0 / KNEE_ORDER);
  endfunction

  function automatic int swept_optimum();
    int best = 0;
    for (int setting = 1; setting < 32; setting++) if (rail_v(setting) > rail_v(best)) best = setting;
    return best;
  endfunction

  // HOLD AND COMPARATOR
  // The rail answers a code change only after the bank has switched, so a hold that opens on
  // the same clock edge keeps the rail of the code before.
  comparator_t comparator = PEAKED;
  logic [4:0] rail_code;
  real hold_a = 0.0;
  real hold_b = 0.0;

  always @(code) rail_code <= #(RAIL_DELAY) code;

  always @(negedge track_a) hold_a = rail_v(rail_code);
  always @(negedge track_b) hold_b = rail_v(rail_code);

  function automatic logic decision();
    case (comparator)
      STUCK_LOW:  return 1'b0;
      STUCK_HIGH: return 1'b1;
      default:    return hold_b > hold_a + offset_v;
    endcase
  endfunction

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
  task automatic check_reset(input string when);
    unknown_outputs += count_unknown();
    check(count_unknown() == 0, {"unknown output ", when});
    check(code === 5'd16, {"code is not 16 ", when});
    check({track_a, track_b, strobe, done} === 4'b0000, {"phase output asserted ", when});
  endtask

  task automatic apply_reset();
    monitoring = 1'b0;
    #(PERIOD / 3) rst_n = 1'b0;
    #1 check_reset("in reset");
    repeat (2) @(negedge clk);
    check_reset("in reset");
  endtask

  // The comparator is left unknown until the first strobe, to show that the search reads it
  // only while deciding.
  task automatic release_reset();
    visited = '{16};
    last_code = 5'd16;
    cycle = 0;
    since_change = 0;
    changes = 0;
    done_cycle = -1;
    hold_a = 0.0;
    hold_b = 0.0;
    cmp = 1'bx;
    #(PERIOD / 10) rst_n = 1'b1;
    #1 check_reset("after release");
    monitoring = 1'b1;
  endtask

  // CASES
  task automatic run_case(input string name, input comparator_t mode, input check_t kind,
                          input direction_t direction, input int interrupt_cycles = 0);
    int optimum;
    int held;

    case_name = name;
    case_failures = 0;
    comparator = mode;
    optimum = swept_optimum();
    apply_reset();
    release_reset();

    if (interrupt_cycles > 0) begin
      repeat (interrupt_cycles) @(negedge clk);
      check(code != 5'd16 && done !== 1'b1, "search not under way at the reset");
      apply_reset();
      release_reset();
    end

    while (done_cycle < 0 && cycle < MAX_CYCLES) @(negedge clk);
    check(done_cycle >= 0, "search never finished");
    held = code;
    repeat (HOLD_CYCLES) @(negedge clk);
    check(code === 5'(held), "held code changed");

    case (direction)
      UP: begin
        check(visited.size() > 2 && visited[1] == 17 && visited[2] == 18, "no climb up");
        check(held > 16, "held code not above 16");
      end
      DOWN: begin
        check(visited.size() > 2 && visited[1] == 17 && visited[2] == 15,
              "first step not rejected before the climb down");
        check(held < 16, "held code not below 16");
      end
      default: ;
    endcase

    case (kind)
      CALIBRATION: begin
        check(held - optimum <= 1 && optimum - held <= 1,
              $sformatf("held code %0d, swept optimum %0d", held, optimum));
        check(done_cycle >= 0 && done_cycle <= DONE_CYCLES,
              $sformatf("done at cycle %0d", done_cycle));
      end
      END_STOP: begin
        check(optimum == 0 || optimum == 31, $sformatf("swept optimum %0d is not an end", optimum));
        check(held == optimum, $sformatf("held code %0d, swept optimum %0d", held, optimum));
      end
      STUCK: check(held - 16 <= 2 && 16 - held <= 2, $sformatf("held code %0d", held));
    endcase

    $write("%-18s optimum %2d, held %2d, done at cycle %3d, %0d failures, codes", name, optimum,
           held, done_cycle, case_failures);
    foreach (visited[i]) $write(" %0d", visited[i]);
    $write("\n");
  endtask

  initial begin
    #(RUN_CYCLES * PERIOD);
    $display("FAIL bench: still running after %0d cycles", RUN_CYCLES);
    $fatal(1, "bench timed out");
  end

  initial begin
    // Power-on reset with the comparator still unknown
    repeat (3) @(negedge clk);
    check_reset("at power-on");

    // -8 dBm into 60 kOhm
    set_plant(0.05, -8.0, 18e3, 60e3, 0.0);
    run_case("climb_down", PEAKED, CALIBRATION, DOWN);

    set_plant(-0.05, -8.0, 18e3, 60e3, 0.0);
    run_case("climb_up", PEAKED, CALIBRATION, UP);

    set_plant(0.0, -8.0, 18e3, 60e3, 0.0);
    run_case("nominal_coil", PEAKED, CALIBRATION, ANY);

    set_plant(0.05, -8.0, 18e3, 60e3, -6e-3);
    run_case("climb_down_offset", PEAKED, CALIBRATION, DOWN);

    set_plant(-0.05, -8.0, 18e3, 60e3, 6e-3);
    run_case("climb_up_offset", PEAKED, CALIBRATION, UP);

    // -12 dBm into 200 kOhm
    set_plant(0.05, -12.0, 55e3, 200e3, 0.0);
    run_case("climb_down_200k", PEAKED, CALIBRATION, DOWN);

    set_plant(-0.05, -12.0, 55e3, 200e3, 0.0);
    run_case("climb_up_200k", PEAKED, CALIBRATION, UP);

    // ENDS OF THE CODE RANGE
    set_plant(0.4, -8.0, 18e3, 60e3, 0.0);
    run_case("bottom_end", PEAKED, END_STOP, DOWN);

    set_plant(-0.3, -8.0, 18e3, 60e3, 0.0);
    run_case("top_end", PEAKED, END_STOP, UP);

    // STUCK COMPARATOR
    set_plant(0.0, -8.0, 18e3, 60e3, 0.0);
    run_case("cmp_stuck_low", STUCK_LOW, STUCK, ANY);
    run_case("cmp_stuck_high", STUCK_HIGH, STUCK, ANY);

    // RESET IN THE MIDDLE OF A CLIMB
    set_plant(-0.05, -8.0, 18e3, 60e3, 0.0);
    run_case("reset_in_search", PEAKED, CALIBRATION, UP, INIT_WAIT + 2 * STEP_CYCLES + 2);

    case_name = "final_reset";
    apply_reset();
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

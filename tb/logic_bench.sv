// Self-checking bench of rfsw_seq inside rfsw_model: directed, then seeded random pd, sel_tx, arm_ok and rst_n
`timescale 1ns/1ps
module logic_bench;
  parameter int N_DEAD = 1;
  parameter int SEED = 1;
  parameter int CYCLES = 4000;

  localparam real PERIOD = 10.0;
  localparam real INPUT_DELAY = 0.2;
  localparam real SETTLE = 0.1;
  localparam real ON_LEVEL = 0.0;
  localparam int SHOWN = 10;

  localparam int OFF = 0;
  localparam int TX = 1;
  localparam int RX = 2;
  localparam int INVALID = 3;

  // least coverage of a run
  localparam int MIN_CHANGES = 20;
  localparam int MIN_WAKES = 20;
  localparam int MIN_STOPS = 10;
  localparam int MIN_RESETS = 20;
  localparam int MIN_IDLE_RISES = 20;
  localparam int MIN_ARM_HOLDS = 20;
  localparam int MIN_ARM_DROPS = 20;

  logic clk, rst_n, pd, sel_tx, arm_ok;
  logic idle, g_tx, c_tx, g_rx, c_rx;
  real ant, tx, rx, vgc_tx, vgc_rx;

  rfsw_model #(.N_DEAD(N_DEAD)) dut (
      .clk, .rst_n, .pd, .sel_tx, .idle, .g_tx, .c_tx, .g_rx, .c_rx,
      .ant, .tx, .rx, .vgc_tx, .vgc_rx
  );

  // the model ties the sequencer's arm_ok high; the bench drives it
  initial force dut.sequencer.arm_ok = arm_ok;

  int table_errors = 0, dead_time_errors = 0, wake_errors = 0, idle_errors = 0;
  int overlap_errors = 0, unknown_errors = 0, coverage_misses = 0, arm_ok_errors = 0;
  int state_checks = 0, turn_ons = 0, changes = 0, wakes = 0, stops = 0, resets = 0;
  int arm_holds = 0, arm_drops = 0;
  int idle_rises = 0, model_tx_on = 0, model_rx_on = 0;
  int seed_state = SEED;
  bit started = 0;

  function automatic string state_name(int state);
    case (state)
      OFF: return "off";
      TX: return "TX";
      RX: return "RX";
      default: return "no state of the table";
    endcase
  endfunction

  function automatic int lines_state();
    logic [3:0] lines;
    lines = {g_tx, c_tx, g_rx, c_rx};
    if (lines === 4'b1001) return TX;
    if (lines === 4'b0110) return RX;
    if (lines === 4'b0101) return OFF;
    return INVALID;
  endfunction

  task automatic fail(inout int counter, input string what);
    counter++;
    if (counter <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // Stimulus bookkeeping, set by the stimulus before each edge it makes: every sampled edge
  // (rst_n high) gets the next index, and a reset restarts the dead count at the first
  // sampled edge after its release.
  int edge_index = 0;
  real edge_time = -1.0;
  real reset_time = -1.0;
  bit edge_sampled_pd, edge_sampled_sel, edge_sampled;
  bit edge_arm_ready = 0;
  int arm_ok_pending = 0;
  int reset_pending = 0;
  real restart_time = -1.0e9;
  real idle_rise_time = -1.0;

  // arms on by their lines, and when and at which sampled edge both were last seen off
  bit tx_on = 0, rx_on = 0;
  real both_off_time = 0.0;
  int off_edge = 0;
  bit off_edge_pending = 1;
  int last_on = OFF;

  // Reference: the architecture's rules. The arm that is not requested turns off at the edge,
  // the requested one turns on at an edge once both arms have been off for N_DEAD edges (the
  // edge that turned the last one off counted) and arm_ok was high at the two edges before,
  // reset turns both off and restarts the count and the arm_ok stages, and idle is high in
  // power-down once the count is done.
  int expected = OFF;
  int expected_count = 0;
  bit expected_idle = 0;
  bit expected_wake = 0;
  bit arm_stage_1 = 0, arm_stage_2 = 0;

  always @(posedge clk or negedge rst_n) begin : reference
    int requested, next_state;
    bit arm_ready;
    if (!rst_n) begin
      expected = OFF;
      expected_count = 0;
      expected_idle = 0;
      expected_wake = 0;
      arm_stage_1 = 0;
      arm_stage_2 = 0;
    end else begin
      arm_ready = arm_stage_2;
      arm_stage_2 = arm_stage_1;
      arm_stage_1 = arm_ok;
      requested = pd ? OFF : (sel_tx ? TX : RX);
      expected_wake = (requested != OFF) && expected_idle && arm_ready;
      if (expected != OFF && expected != requested) next_state = OFF;
      else if (expected == OFF && requested != OFF && expected_count >= N_DEAD) begin
        next_state = arm_ready ? requested : OFF;
        if (!arm_ready && started) arm_holds++;
      end
      else next_state = expected;
      if (next_state == OFF) expected_count = expected_count < N_DEAD ? expected_count + 1 : N_DEAD;
      else expected_count = 0;
      expected_idle = pd && expected_count >= N_DEAD;
      expected = next_state;
    end
  end

  // Every output known and on the control table
  task automatic check_state(input string when);
    int state;
    if (!started) return;
    state_checks++;
    // reduction, since $isunknown of Icarus 13 flags known vectors too
    if ((^{g_tx, c_tx, g_rx, c_rx, idle}) === 1'bx)
      fail(unknown_errors, $sformatf("%s: unknown output, lines %b%b%b%b idle %b",
                                     when, g_tx, c_tx, g_rx, c_rx, idle));
    state = lines_state();
    if (state != expected)
      fail(table_errors, $sformatf("%s: %s expected, lines g_tx c_tx g_rx c_rx %b%b%b%b (%s)",
                                   when, state_name(expected), g_tx, c_tx, g_rx, c_rx,
                                   state_name(state)));
    if (idle !== expected_idle)
      fail(idle_errors, $sformatf("%s: idle %b, %b expected", when, idle, expected_idle));
  endtask

  // idle risen with the count done, judged just after the edge, before a reset can follow it
  localparam real IDLE_CHECK = 0.01;
  task automatic check_idle_rise();
    if (started && idle_rise_time == edge_time) begin
      idle_rises++;
      if (!(edge_sampled && edge_sampled_pd))
        fail(idle_errors, "idle rose at an edge that did not sample power-down");
      else if (tx_on || rx_on || off_edge_pending || edge_index - off_edge + 1 < N_DEAD)
        fail(idle_errors, $sformatf("idle rose with the dead count at %0d of %0d",
                                    tx_on || rx_on || off_edge_pending ? 0 : edge_index - off_edge + 1,
                                    N_DEAD));
    end
  endtask

  // Wake from a finished power-down served at its first edge
  task automatic check_after_edge();
    check_state("after an edge");
    if (started && expected_wake) begin
      wakes++;
      if (lines_state() != (edge_sampled_sel ? TX : RX))
        fail(wake_errors, $sformatf("wake into %s not served at its first edge",
                                    edge_sampled_sel ? "TX" : "RX"));
    end
  endtask

  always @(negedge rst_n) begin
    #(SETTLE);
    if (!rst_n) check_state("in reset");
  end

  always @(negedge clk) begin
    #(SETTLE);
    check_state("mid-period");
  end

  // Dead time, on the lines themselves: an arm turns on only after both have been off for
  // N_DEAD full periods and N_DEAD sampled edges, counted as the reference counts them
  always @(g_tx or c_tx or g_rx or c_rx) begin : dead_time
    bit tx_now, rx_now;
    // an arm counts as on unless its lines show it off
    tx_now = (g_tx !== 1'b0) && (c_tx !== 1'b1);
    rx_now = (g_rx !== 1'b0) && (c_rx !== 1'b1);
    if (started) begin
      if (!($realtime == edge_time || $realtime == reset_time))
        fail(table_errors, $sformatf("lines moved to %b%b%b%b away from an edge or a reset",
                                     g_tx, c_tx, g_rx, c_rx));
      if (tx_now && rx_now)
        fail(overlap_errors, $sformatf("both arms on in the lines %b%b%b%b", g_tx, c_tx, g_rx, c_rx));
      if ((tx_now && !tx_on) || (rx_now && !rx_on)) begin
        turn_ons++;
        if (last_on != (tx_now && !tx_on ? TX : RX) && last_on != OFF) changes++;
        last_on = tx_now && !tx_on ? TX : RX;
        if (tx_now && !tx_on && rx_on || rx_now && !rx_on && tx_on)
          fail(dead_time_errors, $sformatf("%s on at the instant the other arm went off",
                                           tx_now && !tx_on ? "TX" : "RX"));
        else if (!edge_arm_ready)
          fail(arm_ok_errors, $sformatf("%s on at an edge with the synchronised arm_ok low",
                                        tx_now && !tx_on ? "TX" : "RX"));
        else if (off_edge_pending || edge_index - off_edge < N_DEAD)
          fail(dead_time_errors, $sformatf("%s on %0d sampled edges after both arms were off",
                                           tx_now && !tx_on ? "TX" : "RX",
                                           off_edge_pending ? 0 : edge_index - off_edge));
        if ($realtime - both_off_time < N_DEAD * PERIOD - 1.0e-3)
          fail(dead_time_errors, $sformatf("%s on %0.3f ns after both arms were off",
                                           tx_now && !tx_on ? "TX" : "RX",
                                           $realtime - both_off_time));
      end
      if (!tx_now && !rx_now && (tx_on || rx_on)) begin
        both_off_time = $realtime;
        if (rst_n === 1'b1 && $realtime == edge_time) begin
          off_edge = edge_index;
          off_edge_pending = 0;
        end else off_edge_pending = 1;
      end
    end
    tx_on = tx_now;
    rx_on = rx_now;
  end

  always @(negedge rst_n) off_edge_pending = 1;

  // idle moves only at an edge or a reset; its rises are judged after the edge
  always @(idle) begin
    if (started && idle === 1'b1) idle_rise_time = $realtime;
    if (started && !($realtime == edge_time || $realtime == reset_time))
      fail(idle_errors, $sformatf("idle moved to %b away from an edge or a reset", idle));
  end

  // Never both arms on in the model
  bit overlapping = 0;
  always @(vgc_tx or vgc_rx) begin
    if (vgc_tx > ON_LEVEL) model_tx_on++;
    if (vgc_rx > ON_LEVEL) model_rx_on++;
    if (started && vgc_tx > ON_LEVEL && vgc_rx > ON_LEVEL) begin
      if (!overlapping)
        fail(overlap_errors, $sformatf("both arms on in the model: vgc_tx %0.3f V, vgc_rx %0.3f V",
                                       vgc_tx, vgc_rx));
      overlapping = 1;
    end else overlapping = 0;
  end

  // Stimulus
  function automatic int random_below(int limit);
    int value;
    value = $random(seed_state);
    if (value < 0) value = -value;
    return value % limit;
  endfunction

  function automatic real random_real(real low, real high);
    return low + (high - low) * random_below(1000000) / 1.0e6;
  endfunction

  // Release times stay clear of the edge grid, where rst_n and clk would move together
  function automatic real clear_of_edges(real offset);
    real phase;
    phase = offset - PERIOD * $floor(offset / PERIOD);
    if (phase < 0.03) return offset + 0.03;
    if (phase > PERIOD - 0.03) return offset - 0.03;
    return offset;
  endfunction

  task automatic reset_pulse(input real assert_after, input real width);
    reset_pending++;
    resets++;
    fork
      begin
        #(assert_after);
        reset_time = $realtime;
        rst_n = 1'b0;
        #(width);
        rst_n = 1'b1;
        reset_pending--;
      end
    join_none
  endtask

  // arm_ok moves away from the edges, as a comparator's output would
  task automatic arm_ok_change(input real after, input logic level);
    arm_ok_pending++;
    fork
      begin
        #(after);
        if (started && arm_ok === 1'b1 && level === 1'b0) arm_drops++;
        arm_ok = level;
        arm_ok_pending--;
      end
    join_none
  endtask

  // one period from a rising edge, pd and sel_tx moving INPUT_DELAY after it
  task automatic run_cycle(input logic next_pd, input logic next_sel);
    edge_sampled = (rst_n === 1'b1);
    if (edge_sampled) edge_index++;
    if (edge_sampled && off_edge_pending && !tx_on && !rx_on) begin
      off_edge = edge_index;
      off_edge_pending = 0;
    end
    edge_sampled_pd = pd;
    edge_sampled_sel = sel_tx;
    // the reference's second arm_ok stage before this edge, which the edge uses
    edge_arm_ready = edge_sampled && arm_stage_2;
    edge_time = $realtime;
    clk = 1'b1;
    fork
      begin
        #(IDLE_CHECK);
        check_idle_rise();
        #(SETTLE - IDLE_CHECK);
        check_after_edge();
      end
      begin
        #(INPUT_DELAY);
        pd = next_pd;
        sel_tx = next_sel;
      end
      begin
        #(PERIOD / 2);
        clk = 1'b0;
      end
    join
    #(PERIOD / 2);
  endtask

  task automatic hold(input int count);
    repeat (count) run_cycle(pd, sel_tx);
  endtask

  // Stop the clock low while idle is high, then run it one period before pd may fall
  task automatic stop_clock(input real length);
    if (idle !== 1'b1) begin
      fail(coverage_misses, "clock stop asked for while idle is low");
      return;
    end
    stops++;
    #(length);
    restart_time = $realtime;
    run_cycle(1'b1, sel_tx);
  endtask

  task automatic directed();
    // power-down from reset, wake into TX, change of arm both ways
    pd = 1'b1;
    sel_tx = 1'b1;
    hold(N_DEAD + 2);
    run_cycle(1'b0, 1'b1);
    hold(3);
    run_cycle(1'b0, 1'b0);
    hold(N_DEAD + 2);
    run_cycle(1'b0, 1'b1);
    hold(N_DEAD + 2);

    // short power-down, then a finished one with the clock stopped, wake into RX
    run_cycle(1'b1, 1'b1);
    run_cycle(1'b0, 1'b0);
    hold(N_DEAD + 2);
    run_cycle(1'b1, 1'b0);
    hold(N_DEAD + 1);
    stop_clock(50.0);
    run_cycle(1'b0, 1'b0);
    hold(N_DEAD + 2);

    // reset pulses in RX and TX: 1 ns before an edge, just after an edge, over an edge
    reset_pulse(PERIOD - 1.0, 1.5);
    hold(N_DEAD + 3);
    run_cycle(1'b0, 1'b1);
    hold(N_DEAD + 2);
    reset_pulse(0.05, 0.5);
    hold(N_DEAD + 3);
    reset_pulse(PERIOD - 0.05, 0.1);
    hold(N_DEAD + 3);

    // reset in a stopped power-down: idle falls, so the clock runs again at once
    run_cycle(1'b1, 1'b1);
    hold(N_DEAD + 1);
    if (idle !== 1'b1) fail(idle_errors, "idle low after a finished power-down");
    stops++;
    reset_pulse(3.0, 2.0);
    #(6.0);
    restart_time = $realtime;
    hold(N_DEAD + 2);
    run_cycle(1'b0, 1'b1);
    hold(N_DEAD + 2);

    // arm_ok low: a change of arm and a wake wait for it, one that is on stays on
    arm_ok_change(3.0, 1'b0);
    hold(2);
    run_cycle(1'b0, 1'b0);
    hold(N_DEAD + 3);
    arm_ok_change(4.0, 1'b1);
    hold(N_DEAD + 3);
    arm_ok_change(7.0, 1'b0);
    hold(3);
    run_cycle(1'b1, 1'b0);
    hold(N_DEAD + 1);
    run_cycle(1'b0, 1'b1);
    hold(3);
    arm_ok_change(2.0, 1'b1);
    hold(N_DEAD + 3);
    // a low pulse shorter than a period, between two edges
    arm_ok_change(4.0, 1'b0);
    arm_ok_change(8.0, 1'b1);
    run_cycle(1'b0, 1'b0);
    hold(N_DEAD + 3);

    // a request that moves at every edge
    repeat (3) begin
      run_cycle(1'b0, 1'b0);
      run_cycle(1'b0, 1'b1);
    end
    hold(N_DEAD + 2);
    repeat (3) begin
      run_cycle(1'b1, sel_tx);
      run_cycle(1'b0, sel_tx);
    end
    hold(N_DEAD + 2);
  endtask

  task automatic random_cycles(input int count);
    logic next_pd, next_sel;
    real offset;
    repeat (count) begin
      next_pd = pd;
      next_sel = sel_tx;
      if (random_below(100) < 15) next_pd = !pd;
      if (random_below(100) < 25) next_sel = !sel_tx;
      // pd falls no sooner than one period after a restart
      if (!next_pd && $realtime - restart_time < PERIOD - 1.0e-3) next_pd = pd;

      if (reset_pending == 0 && random_below(100) < 3) begin
        case (random_below(4))
          0: offset = random_real(0.03, 0.3);
          1: offset = PERIOD - random_real(0.03, 0.3);
          2: offset = PERIOD - random_real(0.5, 1.5);
          default: offset = random_real(0.3, PERIOD - 0.3);
        endcase
        reset_pulse(offset, clear_of_edges(offset + random_real(0.3, 3.0 * PERIOD)) - offset);
      end

      // arm_ok falls now and then and stays low for a few periods, away from the edges
      if (arm_ok_pending == 0 && random_below(100) < (arm_ok ? 4 : 30))
        arm_ok_change(random_real(0.3, PERIOD - 0.3), !arm_ok);

      run_cycle(next_pd, next_sel);

      if (reset_pending == 0 && idle === 1'b1 && random_below(100) < 10)
        stop_clock(random_real(0.5, 20.0) * PERIOD);
    end
  endtask

  // Coverage the run must reach, or the checks above judged too little
  task automatic check_coverage();
    if (changes < MIN_CHANGES)
      fail(coverage_misses, $sformatf("%0d changes of arm, %0d needed", changes, MIN_CHANGES));
    if (wakes < MIN_WAKES)
      fail(coverage_misses, $sformatf("%0d wakes from a finished power-down, %0d needed", wakes, MIN_WAKES));
    if (stops < MIN_STOPS)
      fail(coverage_misses, $sformatf("%0d clock stops, %0d needed", stops, MIN_STOPS));
    if (resets < MIN_RESETS)
      fail(coverage_misses, $sformatf("%0d reset pulses, %0d needed", resets, MIN_RESETS));
    if (idle_rises < MIN_IDLE_RISES)
      fail(coverage_misses, $sformatf("%0d rises of idle, %0d needed", idle_rises, MIN_IDLE_RISES));
    if (arm_holds < MIN_ARM_HOLDS)
      fail(coverage_misses, $sformatf("%0d turn-ons held by arm_ok, %0d needed", arm_holds, MIN_ARM_HOLDS));
    if (arm_drops < MIN_ARM_DROPS)
      fail(coverage_misses, $sformatf("%0d falls of arm_ok, %0d needed", arm_drops, MIN_ARM_DROPS));
    if (model_tx_on == 0 || model_rx_on == 0)
      fail(coverage_misses, "an arm never turned on in the model");
  endtask

  initial begin
    ant = 0.1;
    clk = 1'b0;
    pd = 1'b1;
    sel_tx = 1'b1;
    arm_ok = 1'b1;
    // Icarus gives no negedge for a declared initial value, so rst_n is driven low here
    #(1.0);
    reset_time = $realtime;
    rst_n = 1'b0;
    started = 1;
    #(1.0);
    check_state("in reset");
    #(PERIOD - 2.0);
    run_cycle(1'b1, 1'b1);
    #(2.3);
    rst_n = 1'b1;
    #(PERIOD - 2.3);

    directed();

    // No tone in the random cycles: they judge the sequencer and the arms' bias, and with ant at
    // zero the model solves no network at its bias steps, which took most of the bench's time.
    ant = 0.0;
    random_cycles(CYCLES);
    #(PERIOD);
    check_coverage();

    $display("logic bench, N_DEAD %0d, seed %0d: %0d sampled edges, %0d state checks, %0d arm turn-ons,",
             N_DEAD, SEED, edge_index, state_checks, turn_ons);
    $display("  %0d changes of arm, %0d wakes, %0d clock stops, %0d reset pulses, %0d rises of idle,",
             changes, wakes, stops, resets, idle_rises);
    $display("  %0d falls of arm_ok, %0d turn-ons held by arm_ok", arm_drops, arm_holds);
    $display("  misses: table %0d, dead time %0d, arm_ok %0d, wake %0d, idle %0d, both on %0d, unknown %0d, coverage %0d",
             table_errors, dead_time_errors, arm_ok_errors, wake_errors, idle_errors, overlap_errors,
             unknown_errors, coverage_misses);
    $display("failures = %0d", table_errors + dead_time_errors + arm_ok_errors + wake_errors + idle_errors +
             overlap_errors + unknown_errors + coverage_misses);
    $finish;
  end
endmodule

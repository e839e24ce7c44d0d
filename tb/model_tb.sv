`timescale 1ns / 1ps
// Model bench: settled TX, RX and power-down states, wakes as the transistor wake benches run them, a two-tone run
`include "model_parameters.svh"

module model_tb;

  localparam real PERIOD = 10.0;              // ns, 100 MHz
  localparam real SMALL_WAVE = 0.01;          // V peak, -37 dBm
  localparam real WAKE_WAVE = 0.0316;         // V peak, -20 dBm as in the wake benches
  localparam real TONE_WAVE = 0.31623;        // V peak of each tone, 0 dBm
  localparam real TONE_SPACING = 10e6;        // Hz
  localparam int TONE_SAMPLES = 400;          // over one period of the envelope, 2 / TONE_SPACING
  localparam real TONE_STEP = 2e9 / TONE_SPACING / TONE_SAMPLES;  // ns
  localparam real SETTLE = 400.0;             // ns, over 50 of the slower bias time constant

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b1, sel_tx = 1'b0;
  logic idle, g_tx, c_tx, g_rx, c_rx;
  real ant = 0.0;
  real tx, rx, vgc_tx, vgc_rx;
  integer file;
  real origin;

  rfsw_model #(.N_DEAD(1) `RFSW_MODEL_PARAMETERS) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic record_state(input string name);
    ant = SMALL_WAVE;
    #1;
    $fdisplay(file, "%s %.17g %.17g %.17g %.17g %.17g", name, ant, tx, rx, vgc_tx, vgc_rx);
  endtask

  // The wake benches' sequence from a reset at origin: the other arm on from reset, power-down
  // for the cycle after 35 ns, pd falling 0.2 ns after the clock edge at 45 ns; 80 ns recorded.
  task automatic wake(input string name, input logic sel_from, sel_to);
    real edge_time;
    rst_n = 1'b0;
    pd = 1'b0;
    sel_tx = sel_from;
    ant = 0.0;
    #(SETTLE);
    origin = PERIOD * $ceil($realtime / PERIOD);
    #(origin + 2.0 - $realtime) rst_n = 1'b1;
    #(origin + 35.2 - $realtime) begin pd = 1'b1; sel_tx = sel_to; end
    #(origin + 41.2 - $realtime) ant = WAKE_WAVE;
    #(origin + 45.2 - $realtime) pd = 1'b0;
    edge_time = $realtime;
    file = $fopen({"model_wake_", name, ".txt"}, "w");
    $fdisplay(file, "edge_ns %.17g", edge_time);
    $fdisplay(file, "time_ns tx rx vgc_tx vgc_rx");
    // samples fall between the model's 0.1 ns bias steps
    #0.05;
    repeat (800) begin
      #0.1;
      $fdisplay(file, "%.17g %.17g %.17g %.17g %.17g", $realtime, tx, rx, vgc_tx, vgc_rx);
    end
    $fclose(file);
  endtask

  initial begin
    // settled states
    #(SETTLE) rst_n = 1'b1;
    file = $fopen("model_static.txt", "w");
    pd = 1'b0;
    sel_tx = 1'b1;
    #(SETTLE) record_state("tx");
    sel_tx = 1'b0;
    #(SETTLE) record_state("rx");
    pd = 1'b1;
    #(SETTLE) record_state("pd");
    $fclose(file);

    wake("tx", 1'b0, 1'b1);
    wake("rx", 1'b1, 1'b0);

    // two tones of equal level at ANT in the TX state: the envelope is |2 A cos(pi df t)|
    rst_n = 1'b1;
    pd = 1'b0;
    sel_tx = 1'b1;
    ant = 0.0;
    #(SETTLE);
    origin = $realtime;
    file = $fopen("model_two_tone.txt", "w");
    $fdisplay(file, "spacing_hz %.17g", TONE_SPACING);
    $fdisplay(file, "time_ns ant tx");
    for (int k = 0; k < TONE_SAMPLES; k++) begin
      #(origin + (k + 0.5) * TONE_STEP - $realtime);
      ant = 2.0 * TONE_WAVE * $cos(3.141592653589793 * TONE_SPACING * ($realtime - origin) * 1e-9);
      if (ant < 0.0) ant = -ant;
      #0;
      $fdisplay(file, "%.17g %.17g %.17g", $realtime - origin, ant, tx);
    end
    $fclose(file);
    $finish;
  end

endmodule

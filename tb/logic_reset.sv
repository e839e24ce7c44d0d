// Reset test of rfsw_seq from an unknown start: every output known while rst_n is low and after it rises
`timescale 1ns/1ps
module logic_reset;
  localparam real PERIOD = 10.0;
  localparam real INPUT_DELAY = 0.2;
  localparam real STEP = 0.25;
  localparam int SHOWN = 10;

  // every input unknown until driven, every flop unknown until reset
  logic clk, rst_n, pd, sel_tx, arm_ok;
  wire g_tx, c_tx, g_rx, c_rx, idle;

  rfsw_seq dut (.clk, .rst_n, .pd, .sel_tx, .arm_ok, .g_tx, .c_tx, .g_rx, .c_rx, .idle);

  int samples = 0, unknown = 0;
  bit judged = 0;
  bit clock_on = 0;

  // samples half a step off the grid that every stimulus event sits on
  initial begin
    #(STEP / 2);
    forever begin
      #(STEP);
      if (judged) begin
        samples++;
        // reduction, since $isunknown of Icarus 13 flags known vectors too
        if ((^{g_tx, c_tx, g_rx, c_rx, idle}) === 1'bx) begin
          unknown++;
          if (unknown <= SHOWN)
            $display("UNKNOWN at %0.3f ns: rst_n %b, g_tx c_tx g_rx c_rx %b%b%b%b, idle %b",
                     $realtime, rst_n, g_tx, c_tx, g_rx, c_rx, idle);
        end
      end
    end
  end

  // clock unknown, then running with unknown requests while reset holds
  initial begin
    wait (clock_on);
    clk = 1'b0;
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  task automatic request(input logic next_pd, input logic next_sel, input int cycles);
    @(posedge clk);
    #(INPUT_DELAY);
    pd = next_pd;
    sel_tx = next_sel;
    repeat (cycles - 1) @(posedge clk);
  endtask

  initial begin
    #(3.0);
    rst_n = 1'b0;
    judged = 1;
    #(2.0);
    clock_on = 1;
    #(21.3);
    pd = 1'b1;
    sel_tx = 1'b1;
    arm_ok = 1'b1;

    // released 2 ns after an edge, as the frame controller's flop does
    @(posedge clk);
    #(2.0);
    rst_n = 1'b1;
    request(1'b1, 1'b1, 3);
    request(1'b0, 1'b1, 4);
    request(1'b0, 1'b0, 4);
    request(1'b1, 1'b0, 3);
    request(1'b0, 1'b0, 3);

    // a second reset in RX, the requests unknown while it holds
    @(posedge clk);
    #(4.0);
    rst_n = 1'b0;
    pd = 1'bx;
    sel_tx = 1'bx;
    arm_ok = 1'bx;
    repeat (2) @(posedge clk);
    #(INPUT_DELAY);
    pd = 1'b0;
    sel_tx = 1'b1;
    arm_ok = 1'b1;
    #(1.8);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    request(1'b1, 1'b1, 3);
    #(PERIOD);

    $display("reset test: %0d samples from the first reset, %0d with an unknown output", samples, unknown);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule

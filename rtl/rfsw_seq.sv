// Break-before-make and power-down sequencer of the T/R switch.
// Each edge of clk serves the requested state (pd ? off : sel_tx ? TX : RX): an arm that is not
// requested turns off at once, and the requested arm turns on only once both arms have been off
// for N_DEAD full clock periods, so a change of arm takes two edges and a wake from a finished
// power-down one. rst_n turns both arms off asynchronously and restarts the dead-time count.
// idle rises at the edge that ends the dead count in power-down, and only then may the clock stop.
// arm_ok (the negative supply ready, tied high where there is none) reaches the logic through two
// flops cleared by rst_n: an arm turns on only while the synchronised arm_ok is high, and an arm
// that is on stays on when it falls. After a reset the first turn-on waits for the synchroniser.
module rfsw_seq #(
    parameter int N_DEAD = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic sel_tx,
    input  logic arm_ok,
    output logic g_tx,
    output logic c_tx,
    output logic g_rx,
    output logic c_rx,
    output logic idle
);

  localparam int COUNT_WIDTH = N_DEAD > 0 ? $clog2(N_DEAD + 1) : 1;

  logic tx_on, tx_off, rx_on, rx_off;
  logic tx_next, rx_next;
  logic [COUNT_WIDTH-1:0] dead_count, count_next;
  logic dead_done;
  logic arm_ok_meta, arm_ok_sync;

  // arm_ok synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      arm_ok_meta <= 1'b0;
      arm_ok_sync <= 1'b0;
    end else begin
      arm_ok_meta <= arm_ok;
      arm_ok_sync <= arm_ok_meta;
    end
  end

  // request and dead time; a turn-on also needs the synchronised arm_ok
  assign dead_done = (dead_count == COUNT_WIDTH'(N_DEAD));
  assign tx_next = !pd && sel_tx && (tx_on || (dead_done && arm_ok_sync));
  assign rx_next = !pd && !sel_tx && (rx_on || (dead_done && arm_ok_sync));

  // Counts the edges at which both arms stay off, the edge that turns an arm off included.
  always_comb begin
    if (tx_next || rx_next) count_next = '0;
    else if (dead_done) count_next = dead_count;
    else count_next = dead_count + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dead_count <= '0;
    else dead_count <= count_next;
  end

  // idle from the count as it stands after this edge, so it follows N_DEAD
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) idle <= 1'b0;
    else idle <= pd && (count_next == COUNT_WIDTH'(N_DEAD));
  end

  // Arm state flops and drivers are kit cells by name: g and c of an arm must be the Q and Q_N
  // of one flop (synthesis maps a plain flop to a Q-only cell), and each bias line needs a
  // driver under 1 kohm so that the arm's own resistors set its time constants.
  sg13g2_dfrbp_1 tx_state (.CLK(clk), .D(tx_next), .RESET_B(rst_n), .Q(tx_on), .Q_N(tx_off));
  sg13g2_dfrbp_1 rx_state (.CLK(clk), .D(rx_next), .RESET_B(rst_n), .Q(rx_on), .Q_N(rx_off));

  sg13g2_buf_4 g_tx_driver (.A(tx_on), .X(g_tx));
  sg13g2_buf_4 c_tx_driver (.A(tx_off), .X(c_tx));
  sg13g2_buf_4 g_rx_driver (.A(rx_on), .X(g_rx));
  sg13g2_buf_4 c_rx_driver (.A(rx_off), .X(c_rx));

endmodule

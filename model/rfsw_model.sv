`timescale 1ns / 1ps
// Real-number model of the T/R switch at its 28 GHz tone, for chip simulation.
// The sequencer's RTL drives the four bias lines, and each arm's channel and gate-minus-channel
// voltages follow them with the two time constants of the arm's transient bench, while the on
// stack's conductance follows the overdrive above V_T. At every change the whole lumped network
// (coils, blocking capacitors, stacks and their shunts, the other arm as a branch at the junction)
// is cascaded as ABCD matrices at 28 GHz, with the stacks' admittances moving with the square of
// the junction's swing, which gives the model its compression and IIP3.
//
// The defaults are the typical corner, as tb/model.py extracted them from the extracted core with
// `signoff sim signoff/tinyrfswitch.toml model --corner tt_1p20V_27C` at commit 1ad26f3. That run
// also compares the wake with the transistors': the model bench runs the wake benches' sequence
// (one cycle of power-down out of the other arm, pd falling 0.2 ns after a clock edge) and
// measures it as they do, to 0.2 dB of the final transmission. It gives 26.8 ns into TX, where
// the transistor wake bench on the same circuits (signoff sim ... wake_tx, same corner) gives
// 28.8 ns. The transistors lose more at the same mean gate-channel voltage while their floated
// bodies sit below their channels (by 0.2 V 10 ns after turn-on), which two time constants leave out.
module rfsw_model #(
    parameter int N_DEAD = 1,

    // supply
    parameter real VDD = 1.2,                    // V

    // coils (ind_q: L with its series loss at 28 GHz) and lead loads, from rfsw_rf
    parameter real L_ANT = 2.3e-10,              // H
    parameter real R_L_ANT = 2.95356,            // ohm
    parameter real L_TX = 2.33e-10,              // H
    parameter real R_L_TX = 2.99208,             // ohm
    parameter real L_RX = 2.33e-10,              // H
    parameter real R_L_RX = 2.99208,             // ohm
    parameter real L_IE_TX = 3.1e-09,            // H
    parameter real R_L_IE_TX = 39.8088,          // ohm
    parameter real L_IE_RX = 3.1e-09,            // H
    parameter real R_L_IE_RX = 39.8088,          // ohm
    parameter real C_LEAD_ANT = 5e-15,           // F
    parameter real C_LEAD_TX = 5e-15,            // F
    parameter real C_LEAD_RX = 5e-15,            // F
    parameter real C_LEAD_DT = 5e-15,            // F
    parameter real C_LEAD_ST = 5e-15,            // F
    parameter real C_LEAD_DR = 5e-15,            // F
    parameter real C_LEAD_SR = 5e-15,            // F

    // core: junction at the ant pin, both states
    parameter real G_J = -5.28352e-10,           // S
    parameter real C_J = 4.9373e-15,             // F

    // TX arm: blocking capacitors (series R and C), on stack (R_on parallel C_on), off stack
    // (C_eq parallel G_p), shunts to ground at d, s and the port pin in each state. G_p is the
    // off stack's branch between d and s, and slightly negative: its loss sits in the shunts.
    parameter real R_BA_TX = 0.0547381,          // ohm
    parameter real C_BA_TX = 6.04641e-13,        // F
    parameter real R_BB_TX = 0.0545963,          // ohm
    parameter real C_BB_TX = 6.05598e-13,        // F
    parameter real R_ON_TX = 18.6822,            // ohm
    parameter real C_ON_TX = 7.83966e-15,        // F
    parameter real G_P_TX = -2.21452e-05,        // S
    parameter real C_EQ_TX = 6.21503e-15,        // F
    parameter real G_D_ON_TX = 0.000410461,      // S
    parameter real C_D_ON_TX = 3.59592e-14,      // F
    parameter real G_S_ON_TX = 0.000409363,      // S
    parameter real C_S_ON_TX = 3.23839e-14,      // F
    parameter real G_PORT_ON_TX = -7.35562e-07,  // S
    parameter real C_PORT_ON_TX = 8.25205e-15,   // F
    parameter real G_D_OFF_TX = 0.000225294,     // S
    parameter real C_D_OFF_TX = 2.82565e-14,     // F
    parameter real G_S_OFF_TX = 0.000223859,     // S
    parameter real C_S_OFF_TX = 2.46944e-14,     // F
    parameter real G_PORT_OFF_TX = -7.54946e-07, // S
    parameter real C_PORT_OFF_TX = 8.28427e-15,  // F

    // RX arm, the same elements
    parameter real R_BA_RX = 0.0547381,          // ohm
    parameter real C_BA_RX = 6.04641e-13,        // F
    parameter real R_BB_RX = 0.0545963,          // ohm
    parameter real C_BB_RX = 6.05598e-13,        // F
    parameter real R_ON_RX = 18.6822,            // ohm
    parameter real C_ON_RX = 7.83966e-15,        // F
    parameter real G_P_RX = -2.21452e-05,        // S
    parameter real C_EQ_RX = 6.21503e-15,        // F
    parameter real G_D_ON_RX = 0.000410461,      // S
    parameter real C_D_ON_RX = 3.59592e-14,      // F
    parameter real G_S_ON_RX = 0.000409363,      // S
    parameter real C_S_ON_RX = 3.23839e-14,      // F
    parameter real G_PORT_ON_RX = -7.35562e-07,  // S
    parameter real C_PORT_ON_RX = 8.25205e-15,   // F
    parameter real G_D_OFF_RX = 0.000225294,     // S
    parameter real C_D_OFF_RX = 2.82565e-14,     // F
    parameter real G_S_OFF_RX = 0.000223859,     // S
    parameter real C_S_OFF_RX = 2.46944e-14,     // F
    parameter real G_PORT_OFF_RX = -7.54946e-07, // S
    parameter real C_PORT_OFF_RX = 8.28427e-15,  // F

    // bias dynamics and overdrive, from the TX arm (the RX arm is its mirror image)
    parameter real V_T = 0.446118,               // V
    parameter real TAU_G = 2.86713e-09,          // s
    parameter real TAU_CH = 6.66484e-09,         // s

    // stack admittance per square of the junction's peak swing, on and off (S/V^2)
    parameter real Y_SWING_ON_RE = -0.000632252,
    parameter real Y_SWING_ON_IM = 9.74275e-06,
    parameter real Y_SWING_OFF_RE = 1.98097e-07,
    parameter real Y_SWING_OFF_IM = 1.64472e-06
) (
    input  logic clk, rst_n, pd, sel_tx,
    output logic idle,
    output logic g_tx, c_tx, g_rx, c_rx,
    input  real  ant,
    output real  tx, rx,
    output real  vgc_tx, vgc_rx
);

  localparam real PI = 3.141592653589793;
  localparam real FREQUENCY = 28e9;              // Hz
  localparam real OMEGA = 2.0 * PI * FREQUENCY;  // rad/s
  localparam real Z0 = 50.0;                     // ohm
  localparam int SWING_ITERATIONS = 8;
  localparam real SWING_TOLERANCE = 1e-12;       // relative change of the squared swing
  localparam real STEP_NS = 0.1;                 // bias integration step
  localparam real SETTLED_V = 1e-6;              // bias error taken as settled

  rfsw_seq #(.N_DEAD(N_DEAD)) sequencer (
      .clk, .rst_n, .pd, .sel_tx, .arm_ok(1'b1), .g_tx, .c_tx, .g_rx, .c_rx, .idle
  );

  // bias lines; an unknown line biases its arm off
  real gate_line_tx, channel_line_tx, gate_line_rx, channel_line_rx;  // V
  always @* begin
    gate_line_tx = (g_tx === 1'b1) ? VDD : 0.0;
    channel_line_tx = (c_tx === 1'b0) ? 0.0 : VDD;
    gate_line_rx = (g_rx === 1'b1) ? VDD : 0.0;
    channel_line_rx = (c_rx === 1'b0) ? 0.0 : VDD;
  end

  // complex arithmetic on (re, im) pairs: SystemVerilog has no complex type
  task c_mul(input real a_re, a_im, b_re, b_im, output real re, im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task c_div(input real a_re, a_im, b_re, b_im, output real re, im);
    real squared_norm;
    squared_norm = b_re * b_re + b_im * b_im;
    re = (a_re * b_re + a_im * b_im) / squared_norm;
    im = (a_im * b_re - a_re * b_im) / squared_norm;
  endtask

  function real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function real blend(input real fraction, input real on, off);
    return fraction * on + (1.0 - fraction) * off;
  endfunction

  // share of the on stack's conductance: it follows the overdrive above V_T
  function real on_fraction(input real overdrive);
    real fraction;
    fraction = (overdrive - V_T) / (VDD - V_T);
    return fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
  endfunction

  // elements at 28 GHz, index 0 the TX arm and 1 the RX arm
  real z_ant_re, z_ant_im;                      // L_ANT, ohm
  real y_junction_re, y_junction_im;            // junction and its lead to ground, S
  real z_ba_re[2], z_ba_im[2];                  // ANT-side blocking capacitor, ohm
  real y_d_on_re[2], y_d_on_im[2];              // d node and its lead to ground, arm on, S
  real y_d_off_re[2], y_d_off_im[2];            // the same, arm off, S
  real y_on_re[2], y_on_im[2];                  // on stack, R_on parallel C_on, S
  real y_off_re[2], y_off_im[2];                // off stack, G_p parallel C_eq, S
  real y_ie_re[2], y_ie_im[2];                  // L_IE across the stack, S
  real y_s_on_re[2], y_s_on_im[2];              // s node and its lead to ground, arm on, S
  real y_s_off_re[2], y_s_off_im[2];            // the same, arm off, S
  real z_bb_re[2], z_bb_im[2];                  // port-side blocking capacitor, ohm
  real y_port_on_re[2], y_port_on_im[2];        // port pin and its lead to ground, arm on, S
  real y_port_off_re[2], y_port_off_im[2];      // the same, arm off, S
  real z_coil_re[2], z_coil_im[2];              // port coil, ohm

  task set_elements;
    z_ant_re = R_L_ANT;                         z_ant_im = OMEGA * L_ANT;
    y_junction_re = G_J;                        y_junction_im = OMEGA * (C_J + C_LEAD_ANT);

    z_ba_re[0] = R_BA_TX;                       z_ba_im[0] = -1.0 / (OMEGA * C_BA_TX);
    y_d_on_re[0] = G_D_ON_TX;                   y_d_on_im[0] = OMEGA * (C_D_ON_TX + C_LEAD_DT);
    y_d_off_re[0] = G_D_OFF_TX;                 y_d_off_im[0] = OMEGA * (C_D_OFF_TX + C_LEAD_DT);
    y_on_re[0] = 1.0 / R_ON_TX;                 y_on_im[0] = OMEGA * C_ON_TX;
    y_off_re[0] = G_P_TX;                       y_off_im[0] = OMEGA * C_EQ_TX;
    c_div(1.0, 0.0, R_L_IE_TX, OMEGA * L_IE_TX, y_ie_re[0], y_ie_im[0]);
    y_s_on_re[0] = G_S_ON_TX;                   y_s_on_im[0] = OMEGA * (C_S_ON_TX + C_LEAD_ST);
    y_s_off_re[0] = G_S_OFF_TX;                 y_s_off_im[0] = OMEGA * (C_S_OFF_TX + C_LEAD_ST);
    z_bb_re[0] = R_BB_TX;                       z_bb_im[0] = -1.0 / (OMEGA * C_BB_TX);
    y_port_on_re[0] = G_PORT_ON_TX;             y_port_on_im[0] = OMEGA * (C_PORT_ON_TX + C_LEAD_TX);
    y_port_off_re[0] = G_PORT_OFF_TX;           y_port_off_im[0] = OMEGA * (C_PORT_OFF_TX + C_LEAD_TX);
    z_coil_re[0] = R_L_TX;                      z_coil_im[0] = OMEGA * L_TX;

    z_ba_re[1] = R_BA_RX;                       z_ba_im[1] = -1.0 / (OMEGA * C_BA_RX);
    y_d_on_re[1] = G_D_ON_RX;                   y_d_on_im[1] = OMEGA * (C_D_ON_RX + C_LEAD_DR);
    y_d_off_re[1] = G_D_OFF_RX;                 y_d_off_im[1] = OMEGA * (C_D_OFF_RX + C_LEAD_DR);
    y_on_re[1] = 1.0 / R_ON_RX;                 y_on_im[1] = OMEGA * C_ON_RX;
    y_off_re[1] = G_P_RX;                       y_off_im[1] = OMEGA * C_EQ_RX;
    c_div(1.0, 0.0, R_L_IE_RX, OMEGA * L_IE_RX, y_ie_re[1], y_ie_im[1]);
    y_s_on_re[1] = G_S_ON_RX;                   y_s_on_im[1] = OMEGA * (C_S_ON_RX + C_LEAD_SR);
    y_s_off_re[1] = G_S_OFF_RX;                 y_s_off_im[1] = OMEGA * (C_S_OFF_RX + C_LEAD_SR);
    z_bb_re[1] = R_BB_RX;                       z_bb_im[1] = -1.0 / (OMEGA * C_BB_RX);
    y_port_on_re[1] = G_PORT_ON_RX;             y_port_on_im[1] = OMEGA * (C_PORT_ON_RX + C_LEAD_RX);
    y_port_off_re[1] = G_PORT_OFF_RX;           y_port_off_im[1] = OMEGA * (C_PORT_OFF_RX + C_LEAD_RX);
    z_coil_re[1] = R_L_RX;                      z_coil_im[1] = OMEGA * L_RX;
  endtask

  // running ABCD matrix of a cascade
  real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im;

  // [A B; C D] [1 z; 0 1]
  task series(input real z_re, z_im);
    b_re = b_re + a_re * z_re - a_im * z_im;    b_im = b_im + a_re * z_im + a_im * z_re;
    d_re = d_re + c_re * z_re - c_im * z_im;    d_im = d_im + c_re * z_im + c_im * z_re;
  endtask

  // [A B; C D] [1 0; y 1]
  task shunt(input real y_re, y_im);
    a_re = a_re + b_re * y_re - b_im * y_im;    a_im = a_im + b_re * y_im + b_im * y_re;
    c_re = c_re + d_re * y_re - d_im * y_im;    c_im = c_im + d_re * y_im + d_im * y_re;
  endtask

  // ABCD matrix of each arm, ANT side to its port
  real arm_a_re[2], arm_a_im[2], arm_b_re[2], arm_b_im[2];
  real arm_c_re[2], arm_c_im[2], arm_d_re[2], arm_d_im[2];

  task arm_cascade(input int arm, input real fraction, swing_squared);
    real stack_re, stack_im, z_re, z_im;
    a_re = 1.0; a_im = 0.0; b_re = 0.0; b_im = 0.0;
    c_re = 0.0; c_im = 0.0; d_re = 1.0; d_im = 0.0;
    series(z_ba_re[arm], z_ba_im[arm]);
    shunt(blend(fraction, y_d_on_re[arm], y_d_off_re[arm]), blend(fraction, y_d_on_im[arm], y_d_off_im[arm]));
    // stack with its swing term, and L_IE across it
    stack_re = blend(fraction, y_on_re[arm] + Y_SWING_ON_RE * swing_squared,
                     y_off_re[arm] + Y_SWING_OFF_RE * swing_squared) + y_ie_re[arm];
    stack_im = blend(fraction, y_on_im[arm] + Y_SWING_ON_IM * swing_squared,
                     y_off_im[arm] + Y_SWING_OFF_IM * swing_squared) + y_ie_im[arm];
    c_div(1.0, 0.0, stack_re, stack_im, z_re, z_im);
    series(z_re, z_im);
    shunt(blend(fraction, y_s_on_re[arm], y_s_off_re[arm]), blend(fraction, y_s_on_im[arm], y_s_off_im[arm]));
    series(z_bb_re[arm], z_bb_im[arm]);
    shunt(blend(fraction, y_port_on_re[arm], y_port_off_re[arm]), blend(fraction, y_port_on_im[arm], y_port_off_im[arm]));
    series(z_coil_re[arm], z_coil_im[arm]);
    arm_a_re[arm] = a_re; arm_a_im[arm] = a_im; arm_b_re[arm] = b_re; arm_b_im[arm] = b_im;
    arm_c_re[arm] = c_re; arm_c_im[arm] = c_im; arm_d_re[arm] = d_re; arm_d_im[arm] = d_im;
  endtask

  // ANT to one arm's port, the other arm a branch at the junction into its port's 50 ohm:
  // S21, and the junction's voltage per volt delivered at the port
  task transmission(input int arm, output real s21_re, s21_im, junction_re, junction_im);
    int other;
    real branch_re, branch_im, y_re, y_im, denominator_re, denominator_im;
    other = 1 - arm;

    // branch admittance (C Z0 + D) / (A Z0 + B)
    c_div(arm_c_re[other] * Z0 + arm_d_re[other], arm_c_im[other] * Z0 + arm_d_im[other],
          arm_a_re[other] * Z0 + arm_b_re[other], arm_a_im[other] * Z0 + arm_b_im[other], branch_re, branch_im);
    y_re = y_junction_re + branch_re;
    y_im = y_junction_im + branch_im;

    // [1 z_ant; 0 1] [1 0; y 1] [A B; C D] of the arm
    a_re = arm_a_re[arm]; a_im = arm_a_im[arm]; b_re = arm_b_re[arm]; b_im = arm_b_im[arm];
    c_re = arm_c_re[arm] + y_re * a_re - y_im * a_im;   c_im = arm_c_im[arm] + y_re * a_im + y_im * a_re;
    d_re = arm_d_re[arm] + y_re * b_re - y_im * b_im;   d_im = arm_d_im[arm] + y_re * b_im + y_im * b_re;
    junction_re = a_re + b_re / Z0;
    junction_im = a_im + b_im / Z0;
    a_re = a_re + z_ant_re * c_re - z_ant_im * c_im;   a_im = a_im + z_ant_re * c_im + z_ant_im * c_re;
    b_re = b_re + z_ant_re * d_re - z_ant_im * d_im;   b_im = b_im + z_ant_re * d_im + z_ant_im * d_re;

    // S21 = 2 / (A + B / Z0 + C Z0 + D)
    denominator_re = a_re + b_re / Z0 + c_re * Z0 + d_re;
    denominator_im = a_im + b_im / Z0 + c_im * Z0 + d_im;
    c_div(2.0, 0.0, denominator_re, denominator_im, s21_re, s21_im);
  endtask

  // waves delivered at TX and RX; the swing terms are iterated to the junction's swing
  task update_waves;
    real fraction_tx, fraction_rx, swing_squared, swing_next;
    real s21_re, s21_im, junction_re, junction_im, swing_re, swing_im;
    if (ant == 0.0) begin
      tx = 0.0;
      rx = 0.0;
      return;
    end
    fraction_tx = on_fraction(vgc_tx);
    fraction_rx = on_fraction(vgc_rx);
    swing_squared = 0.0;
    for (int pass = 1; pass <= SWING_ITERATIONS; pass++) begin
      arm_cascade(0, fraction_tx, swing_squared);
      arm_cascade(1, fraction_rx, swing_squared);
      transmission(0, s21_re, s21_im, junction_re, junction_im);
      c_mul(junction_re, junction_im, s21_re * ant, s21_im * ant, swing_re, swing_im);
      swing_next = swing_re * swing_re + swing_im * swing_im;
      if (absolute(swing_next - swing_squared) <= SWING_TOLERANCE * swing_next || pass == SWING_ITERATIONS) begin
        tx = $sqrt(s21_re * s21_re + s21_im * s21_im) * ant;
        transmission(1, s21_re, s21_im, junction_re, junction_im);
        rx = $sqrt(s21_re * s21_re + s21_im * s21_im) * ant;
        break;
      end
      swing_squared = swing_next;
    end
  endtask

  // bias of each arm: the channel follows its line with TAU_CH; the gate, dragged by the channel
  // through the gate capacitance, relaxes to its own line with TAU_G
  real channel_tx, channel_rx;  // V
  bit settled;

  task settle_arm(input real gate_line, channel_line, step, inout real channel, vgc);
    real previous, target;
    previous = channel;
    channel = channel_line + (channel - channel_line) * $exp(-step / TAU_CH);
    target = gate_line - 0.5 * (previous + channel);
    vgc = target + (vgc - target) * $exp(-step / TAU_G);
    if (absolute(channel - channel_line) < SETTLED_V && absolute(vgc - (gate_line - channel_line)) < SETTLED_V) begin
      channel = channel_line;
      vgc = gate_line - channel_line;
    end
  endtask

  function bit arm_settled(input real gate_line, channel_line, channel, vgc);
    return channel == channel_line && vgc == gate_line - channel_line;
  endfunction

  initial begin
    set_elements();
    channel_tx = VDD;
    channel_rx = VDD;
    vgc_tx = -VDD;
    vgc_rx = -VDD;
    update_waves();
  end

  always @(ant) update_waves();

  always begin : bias
    settled = arm_settled(gate_line_tx, channel_line_tx, channel_tx, vgc_tx)
              && arm_settled(gate_line_rx, channel_line_rx, channel_rx, vgc_rx);
    if (settled) @(gate_line_tx, channel_line_tx, gate_line_rx, channel_line_rx);
    #(STEP_NS);
    settle_arm(gate_line_tx, channel_line_tx, STEP_NS * 1e-9, channel_tx, vgc_tx);
    settle_arm(gate_line_rx, channel_line_rx, STEP_NS * 1e-9, channel_rx, vgc_rx);
    update_waves();
  end

endmodule

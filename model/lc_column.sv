// Real-number model of one liftcolumn column around its own sequencer and register.

`timescale 1ns / 1ps

module lc_column #(
    parameter real G         = 14.0,  // preamplifier gain, sampled difference to in2p - in2n
    parameter real TAU1_NS   = 18.0,  // preamplifier time constant
    parameter real SHIFT_MV  = 0.0,   // systematic shift of the floating top plates, at the input
    parameter real A2        = 5.0,   // second-stage gain
    parameter real TAU2_NS   = 2.0,   // second-stage time constant
    parameter real OFFSET_MV = 0.0    // residual input offset
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  win_start,
    input  logic [10:0] win_len,
    input  logic        daz,
    input  logic [5:0]  ref_first,
    input  logic [5:0]  ref_len,
    input  real         level_lsb,    // pixel signal below its reset level, in LSB of 0.78125 mV
    output logic        cmp,
    output logic        rs, ss, rr, sr, azp, azn, azo, tx, conv,
    output logic [9:0]  cnt,
    output logic [9:0]  code,
    output logic        valid,
    output logic        flag
);

  localparam real LSB_MV    = 800.0 / 1024.0;
  localparam real LAST_STEP = 15.0;     // rampp - rampn at cnt = 0, LSB

  // SEQUENCER AND REGISTER
  lc_digital digital (.*);

  // SAMPLING
  // The signal is taken as azp opens, with the reset level as reference. In digital
  // auto-zero azp first opens before the transfer, on the reset level itself.
  real signal_lsb;                      // signal minus reset
  real ramp_lsb;                        // rampp minus rampn
  real input_mv;                        // inp - inn

  initial signal_lsb = 0.0;

  always @(negedge azp) signal_lsb = digital.ref_on ? 0.0 : -level_lsb;

  always @* begin
    ramp_lsb = LAST_STEP - real'(cnt);
    if (azp || azn)
      input_mv = 0.0;
    else if (rr && sr)
      input_mv = (ramp_lsb - signal_lsb) * LSB_MV + SHIFT_MV;
    else
      input_mv = SHIFT_MV;
  end

  // PREAMPLIFIER AND SECOND STAGE
  //   tau1 d(in2)/dt = G (input + offset) - in2
  //   tau2 d(o2)/dt  = A2 in2 - o2
  // The input is constant between events, so both are advanced by their exact solution over
  // each interval rather than by fixed steps. Caz and the output storage hold both at zero
  // while azo is closed.
  real in2_mv;                          // in2p - in2n
  real o2_mv;                           // o2p - o2n
  real held_mv;                         // input over the present interval
  bit  stored;                          // azo over the present interval
  real last_ns;

  task automatic advance;
    real dt, target, e1, e2, lag;
    dt = $realtime - last_ns;
    last_ns = $realtime;
    if (stored) begin
      in2_mv = 0.0;
      o2_mv  = 0.0;
    end else if (dt > 0.0) begin
      target = G * (held_mv + OFFSET_MV);
      e1 = $exp(-dt / TAU1_NS);
      e2 = $exp(-dt / TAU2_NS);
      if (TAU1_NS == TAU2_NS)
        lag = dt / TAU1_NS * e1;
      else
        lag = TAU1_NS / (TAU1_NS - TAU2_NS) * (e1 - e2);
      o2_mv  = o2_mv * e2 + A2 * target * (1.0 - e2) + A2 * (in2_mv - target) * lag;
      in2_mv = target + (in2_mv - target) * e1;
    end
  endtask

  initial begin
    in2_mv   = 0.0;
    o2_mv    = 0.0;
    held_mv  = 0.0;
    stored   = 1'b1;
    last_ns  = 0.0;
  end

  always @(input_mv or azo) begin
    advance();
    held_mv  = input_mv;
    stored   = azo;
  end

  // LATCH
  // Evaluates on each falling edge while conv is high and is held in precharge, with cmp
  // cleared, while conv is low. The clear is repeated on every falling edge so that a cmp
  // forced by a testbench does not outlive its release.
  initial cmp = 1'b0;

  always @(negedge clk or negedge conv) begin
    if (!conv) begin
      cmp <= 1'b0;
    end else begin
      advance();
      cmp <= o2_mv > 0.0;
    end
  end

endmodule

// Real-number model of one liftcolumn column around its own sequencer and register.

`timescale 1ns / 1ps

module lc_column #(
    parameter real G            = 14.0,  // preamplifier gain, bottom-plate difference to in2p - in2n
    parameter real TAU1_NS      = 18.0,  // preamplifier time constant
    parameter real SHIFT_MV     = 0.0,   // shift of the floating top plates, at the input
    parameter real REF_SHIFT_MV = 0.0,   // the same with azp and azn opened together
    parameter real A2           = 5.0,   // second-stage gain
    parameter real TAU2_NS      = 2.0,   // second-stage time constant
    parameter real OFFSET_MV    = 0.0,   // residual input offset
    parameter real GAIN         = 1.0,   // ramp's gain, full scale 0.8 V / GAIN
    parameter int  LAST         = 15     // rampp - rampn at cnt = 0, LSB
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [9:0]  win_start,
    input  logic [10:0] win_len,
    input  logic        daz,
    input  logic [5:0]  ref_first,
    input  logic [5:0]  ref_len,
    input  real         level_lsb,    // pixel signal below its reset level, LSB
    output logic        cmp,
    output logic        rs, ss, rr, sr, azp, azn, azo, tx, conv,
    output logic [9:0]  cnt,
    output logic [9:0]  code,
    output logic        valid,
    output logic        flag
);

  localparam real LSB_MV = 800.0 / 1024.0 / GAIN;

  // SEQUENCER AND REGISTER
  lc_digital digital (.*);

  // PIXEL AND RAMPS
  // Levels in LSB from the pixel's reset level. rampn is placed on the reset level, because
  // the ramp switches move both bottom plates together and its own level cancels.
  real col_lsb;                         // column line
  real rampp_lsb, rampn_lsb;

  initial col_lsb = 0.0;

  always @(posedge tx)  col_lsb = -level_lsb;
  always @(posedge azo) col_lsb = 0.0;

  always @* begin
    rampn_lsb = 0.0;
    rampp_lsb = rampn_lsb + real'(LAST) - real'(cnt);
  end

  // SAMPLING CAPACITORS
  // Each bottom plate follows the switch that is closed on it and holds its level while
  // both are open. A top plate moves with its bottom plate from the level that the bottom
  // plate had as the plate's auto-zero switch opened.
  real bottom_p, bottom_n;              // Cs and Cr
  real sampled_p, sampled_n;            // bottom plates as azp and azn opened
  real opened_p_ns, opened_n_ns;
  real top_p, top_n;                    // inp and inn from their auto-zero level
  real shift_mv;
  real input_mv;                        // inp - inn

  initial begin
    bottom_p    = 0.0;
    bottom_n    = 0.0;
    sampled_p   = 0.0;
    sampled_n   = 0.0;
    opened_p_ns = 0.0;
    opened_n_ns = -1.0;
  end

  always @* begin
    if (sr)      bottom_p = rampp_lsb;
    else if (ss) bottom_p = col_lsb;
  end

  always @* begin
    if (rr)      bottom_n = rampn_lsb;
    else if (rs) bottom_n = col_lsb;
  end

  always @(negedge azp) begin
    sampled_p   = bottom_p;
    opened_p_ns = $realtime;
  end

  always @(negedge azn) begin
    sampled_n   = bottom_n;
    opened_n_ns = $realtime;
  end

  // The charge that the auto-zero switches leave on the plates depends on their order:
  // the reference conversion opens both on one clock, the signal conversion opens azp
  // after azn.
  always @* begin
    top_p    = azp ? 0.0 : bottom_p - sampled_p;
    top_n    = azn ? 0.0 : bottom_n - sampled_n;
    shift_mv = opened_p_ns == opened_n_ns ? REF_SHIFT_MV : SHIFT_MV;
    input_mv = (top_p - top_n) * LSB_MV + (azp || azn ? 0.0 : shift_mv);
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

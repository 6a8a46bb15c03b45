`timescale 1ns/1ps

module sespa_model (
  input  real  vin,
  input  logic phi1,
  input  logic phi2,
  input  logic gain4,
  output real  vout
);

  // terms fitted at one corner, written into the run folder
  `include "sespa_model_terms.svh"

  localparam real GAIN_X4 = 4.0;
  localparam real GAIN_X1 = 1.0;
  localparam real STEP = 0.05;

  logic x4;
  logic amplifying;
  real target;
  real held;
  real fast;
  real slow;
  real last;
  real beta, tau, slew, share, delay;

  // open-loop gain at an output level, held at the ends of the fitted range
  function automatic real open_loop_gain(input real level);
    real x, gain_db;
    x = level < -GAIN_SPAN ? -GAIN_SPAN : (level > GAIN_SPAN ? GAIN_SPAN : level);
    gain_db = GAIN_DB_0 + x * (GAIN_DB_1 + x * (GAIN_DB_2 + x * (GAIN_DB_3
              + x * (GAIN_DB_4 + x * (GAIN_DB_5 + x * GAIN_DB_6)))));
    return 10.0 ** (gain_db / 20.0);
  endfunction

  function automatic real limited(input real level);
    return level < SWING_LOW ? SWING_LOW : (level > SWING_HIGH ? SWING_HIGH : level);
  endfunction

  // Slew-limited first order toward the settled level: with
  // d(fast)/dt = slew * tanh((settled - fast) / (slew * tau)),
  // sinh((settled - fast) / (slew * tau)) decays as exp(-t / tau), which is
  // solved exactly over each step.
  function automatic real approach(input real level, input real step);
    real span, settled, error;
    span = slew * tau;
    settled = target / (1.0 + 1.0 / (open_loop_gain(level) * beta));
    error = span * $asinh($sinh((settled - level) / span) * $exp(-step / tau));
    return limited(settled - error);
  endfunction

  initial begin
    amplifying = 1'b0;
    held = 0.0;
    fast = 0.0;
    slow = 0.0;
    vout = 0.0;
  end

  // sampling phase: outputs reset, bottom plates track the input
  always @(posedge phi1) vout = 0.0;

  always @(negedge phi1) begin
    x4 = gain4;
    target = (x4 ? GAIN_X4 : GAIN_X1) * vin;
  end

  // amplifying phase: the adc load joins the reset output and shares its
  // held sample, and the loop acts once the phi2 edge has turned the
  // switches on. A negative delay is a lead, the kick of the new sample
  // through Cf, taken as that much settling at once.
  always @(posedge phi2) begin
    beta  = x4 ? BETA_X4  : BETA_X1;
    tau   = x4 ? TAU_X4   : TAU_X1;
    // a step to a larger output settles more slowly (x4 only), held at the
    // ends of the fitted gain range
    if (x4)
      tau = tau * (1.0 + LEVEL_SLOWING_X4 * (target > GAIN_SPAN ? GAIN_SPAN :
            (target < -GAIN_SPAN ? -GAIN_SPAN : target)) ** 2);
    slew  = x4 ? SLEW_X4  : SLEW_X1;
    share = x4 ? SHARE_X4 : SHARE_X1;
    delay = x4 ? DELAY_X4 : DELAY_X1;

    fast = limited(share * held);
    if (delay < 0.0)
      fast = approach(fast, -delay);
    slow = fast;
    vout = fast;
    last = $realtime + (delay > 0.0 ? delay : 0.0);
    amplifying = 1'b1;
  end

  // the adc load holds the output when phi2 falls
  always @(negedge phi2) begin
    amplifying = 1'b0;
    held = vout;
  end

  // the steps lie on a fixed time grid, and the first of a phase starts
  // where the delay ends
  always #(STEP) begin : integrate
    real step;
    if (amplifying && $realtime > last) begin
      step = $realtime - last;
      last = $realtime;
      fast = approach(fast, step);

      // booster doublet: a share of the step follows its own slow pole
      slow = fast + (slow - fast) * $exp(-step / DOUBLET_TAU);
      vout = (1.0 - DOUBLET_WEIGHT) * fast + DOUBLET_WEIGHT * slow;
    end
  end

endmodule

// Behavioural model of the IF strip, with the ports of the transistor subcircuit ifchain.

`include "constants.vams"
`include "disciplines.vams"

// Every state is an internal node whose voltage is a differential signal, and its equation is
// written as a current through 1 mS.
`define STATE 1.0e-3

module ifchain(inp, inn, iref, en, pre, rel, det, det_ref, vdd, vss);
inout inp, inn, iref, en, pre, rel, det, det_ref, vdd, vss;
electrical inp, inn, iref, en, pre, rel, det, det_ref, vdd, vss;
electrical awake;                         // start-up state, 0 asleep and 1 awake
electrical in1, out1, out2, out3, out4, out5;
electrical cc1, cc2, cc3, cc4;            // coupling capacitor states
electrical in2, in3, in4, in5;
electrical mid, held;                     // hold filter, above det_ref

// INPUT NETWORK, EACH SIDE
parameter real c_in = 3e-12 from (0:inf);
parameter real r_in = 1e5 from (0:inf);
parameter real c_stage = 1e-13 from (0:inf);

// GAIN STAGES, EACH INVERTING
parameter real gain1 = 4 from (0:inf);
parameter real gain2 = 2.5 from (0:inf);
parameter real gain3 = 2.5 from (0:inf);
parameter real gain4 = 2.5 from (0:inf);
parameter real gain5 = 2.5 from (0:inf);
parameter real pole1 = 5e8 from (0:inf);
parameter real pole2 = 5e8 from (0:inf);
parameter real pole3 = 5e8 from (0:inf);
parameter real pole4 = 5e8 from (0:inf);
parameter real pole5 = 5e8 from (0:inf);

// COUPLING HIGH-PASSES
parameter real transmission1 = 0.9 from (0:inf);
parameter real transmission2 = 0.9 from (0:inf);
parameter real transmission3 = 0.9 from (0:inf);
parameter real transmission4 = 0.9 from (0:inf);
parameter real corner1 = 1e6 from (0:inf);
parameter real corner2 = 1e6 from (0:inf);
parameter real corner3 = 1e6 from (0:inf);
parameter real corner4 = 1e6 from (0:inf);

// START-UP AND SWITCHES
parameter real tau_start = 2e-9 from (0:inf);
parameter real tau_precharge = 0.3e-9 from (0:inf);   // precharge gates against the stage nodes
parameter real control_width = 0.03 from (0:inf);     // V, control inputs switch over about this

// RECTIFIER AND HOLD FILTER
parameter real law_gain = 0.3 from (0:inf);
parameter real law_scale = 0.05 from (0:inf);
parameter real tau_a = 3e-9 from (0:inf);
parameter real tau_b = 10e-9 from (0:inf);
parameter real cap_ratio = 0.2 from (0:inf);
parameter real det_level = 0.2;
parameter real r_out = 1e3 from (0:inf);

// BIAS PIN
parameter real r_iref = 3e4 from (0:inf);

real half, enabled, precharge, released, gain_on, start, law, vd;
real sleep_leak;

analog function real log_cosh;
  input x;
  real x;
  begin
    log_cosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
  end
endfunction

analog begin
  // CONTROL INPUTS
  half = 0.5 * V(vdd, vss);
  enabled = 0.5 * (1 + tanh((V(en, vss) - half) / control_width));
  precharge = 0.5 * (1 + tanh((V(pre, vss) - half) / control_width));
  released = 0.5 * (1 + tanh((V(rel, vss) - half) / control_width));

  // START-UP
  I(awake, vss) <+ `STATE * (tau_start * ddt(V(awake, vss)) + V(awake, vss) - enabled);
  start = V(awake, vss);
  gain_on = start * (1 - precharge);

  // A sleeping strip keeps its coupling charge, so its states need a small leak to be defined
  sleep_leak = 1e-6;

  // INPUT NETWORK
  // Cin of each side in series with the first stage input, between the pins. The feedback
  // resistor sets the input resistance while awake, and the precharge gates short the input.
  I(inp, in1) <+ ddt(0.5 * c_in * V(inp, in1));
  I(in1, inn) <+ ddt(0.5 * c_stage * V(in1, inn)) + (start + sleep_leak) * V(in1, inn) / (2 * r_in)
                 + precharge * V(in1, inn) * c_stage / tau_precharge;

  // GAIN STAGES
  I(out1, vss) <+ `STATE * (ddt(V(out1, vss)) / (`M_TWO_PI * pole1) + V(out1, vss) * (1 + precharge * (1 / (`M_TWO_PI * pole1 * tau_precharge)))
                            + gain_on * gain1 * V(in1, inn));
  I(out2, vss) <+ `STATE * (ddt(V(out2, vss)) / (`M_TWO_PI * pole2) + V(out2, vss) * (1 + precharge * (1 / (`M_TWO_PI * pole2 * tau_precharge)))
                            + gain_on * gain2 * V(in2, vss));
  I(out3, vss) <+ `STATE * (ddt(V(out3, vss)) / (`M_TWO_PI * pole3) + V(out3, vss) * (1 + precharge * (1 / (`M_TWO_PI * pole3 * tau_precharge)))
                            + gain_on * gain3 * V(in3, vss));
  I(out4, vss) <+ `STATE * (ddt(V(out4, vss)) / (`M_TWO_PI * pole4) + V(out4, vss) * (1 + precharge * (1 / (`M_TWO_PI * pole4 * tau_precharge)))
                            + gain_on * gain4 * V(in4, vss));
  I(out5, vss) <+ `STATE * (ddt(V(out5, vss)) / (`M_TWO_PI * pole5) + V(out5, vss) * (1 + precharge * (1 / (`M_TWO_PI * pole5 * tau_precharge)))
                            + gain_on * gain5 * V(in5, vss));

  // COUPLING CAPACITORS
  // Each capacitor charges through the next stage's feedback resistor while awake and through
  // the precharge gates while pre is high, and holds its charge asleep.
  I(cc1, vss) <+ `STATE * (ddt(V(cc1, vss)) / (`M_TWO_PI * corner1)
                           - (enabled + sleep_leak + precharge / (`M_TWO_PI * corner1 * tau_precharge)) * V(out1, cc1));
  I(cc2, vss) <+ `STATE * (ddt(V(cc2, vss)) / (`M_TWO_PI * corner2)
                           - (enabled + sleep_leak + precharge / (`M_TWO_PI * corner2 * tau_precharge)) * V(out2, cc2));
  I(cc3, vss) <+ `STATE * (ddt(V(cc3, vss)) / (`M_TWO_PI * corner3)
                           - (enabled + sleep_leak + precharge / (`M_TWO_PI * corner3 * tau_precharge)) * V(out3, cc3));
  I(cc4, vss) <+ `STATE * (ddt(V(cc4, vss)) / (`M_TWO_PI * corner4)
                           - (enabled + sleep_leak + precharge / (`M_TWO_PI * corner4 * tau_precharge)) * V(out4, cc4));
  I(in2, vss) <+ `STATE * (V(in2, vss) - transmission1 * V(out1, cc1));
  I(in3, vss) <+ `STATE * (V(in3, vss) - transmission2 * V(out2, cc2));
  I(in4, vss) <+ `STATE * (V(in4, vss) - transmission3 * V(out3, cc3));
  I(in5, vss) <+ `STATE * (V(in5, vss) - transmission4 * V(out4, cc4));

  // RECTIFIER
  vd = V(out5, vss);
  law = law_gain * law_scale * log_cosh(vd / law_scale);

  // HOLD FILTER
  // rel connects the source to the first capacitor; with rel low the two capacitors still
  // share their charge through R2. pre resets both to det_ref.
  I(mid, vss) <+ `STATE * (tau_a * ddt(V(mid, vss)) - released * (law - V(mid, vss))
                           + cap_ratio * tau_a / tau_b * V(mid, held) + precharge * tau_a / tau_precharge * V(mid, vss));
  I(held, vss) <+ `STATE * (tau_b * ddt(V(held, vss)) - V(mid, held) + precharge * tau_b / tau_precharge * V(held, vss));

  // OUTPUTS
  I(det_ref, vss) <+ (V(det_ref, vss) - det_level) / r_out;
  I(det, vss) <+ (V(det, vss) - det_level - V(held, vss)) / r_out;
  I(iref, vss) <+ V(iref, vss) / r_iref;
end

endmodule

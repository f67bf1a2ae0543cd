// Real-number model of the tulbpsd modulator: two double-delay resonators,
// each with one state a capacitor path, and a one-bit quantizer. Every CLK
// edge ends one phase, in which one path of each resonator delivers its sample
// and DAC charge into its integrating pair and is reconnected with its sides
// exchanged. Ratios, leak, settling, res1's coupling terms, noise, comparator
// and sampling skew are plusargs, so one compiled model serves every corner and
// test. Every coupling term defaults to zero, which leaves the plain loop
// equations.
`timescale 1ns / 1ps

module tulbpsd_model (
    input  wire clk,
    input  wire rst,
    output reg  dout
);

  // input carrier, volts differential
  real amp_v = 0.4;
  real freq_hz = 5.0e6;
  real phase_rad = 0.0;

  // references: full scale VREFP - VREFN
  real vfs_v = 0.8;

  // res1: Cs1/Ci1 of each path; Cs1 takes the input and the DAC
  real k1_a = 0.25;
  real k1_b = 0.25;

  // res1 terms of each path's charge, as weights like k1 (the res1 transfer run
  // fits them): the DAC weight beyond k1, the input at the end of the delivery
  // and as the path's sampling began, the other path's latest decision, the
  // path's own previous decision and the direction of its change (their product)
  real dac1_a = 0.0, dac1_b = 0.0;
  real ahead1_a = 0.0, ahead1_b = 0.0;
  real behind1_a = 0.0, behind1_b = 0.0;
  real other1_a = 0.0, other1_b = 0.0;
  real prior1_a = 0.0, prior1_b = 0.0;
  real turn1_a = 0.0, turn1_b = 0.0;
  // res1 offset of each path, volts at the input
  real offset1_a = 0.0, offset1_b = 0.0;
  // part of u1 before the phase that each path's use keeps, and the weight of a
  // one-pole average (drift_pole1) of u1 three and more phases back
  real carry1_a = 0.0, carry1_b = 0.0;
  real drift1_a = 0.0, drift1_b = 0.0;
  real drift_pole1 = 0.9;
  // res2: Cs2/Ci2 and Cd2/Ci2 of each path
  real c1_a = 0.6;
  real c1_b = 0.6;
  real a2_a = 0.4;
  real a2_b = 0.4;

  // charge kept per use, 1/(1 + 1/(A beta)), and the step left unsettled
  real leak1 = 1.0;
  real leak2 = 1.0;
  real settle1 = 0.0;
  real settle2 = 0.0;

  // input-referred noise per sample, volts rms (an estimate from .noise)
  real noise_v = 0.0;
  integer seed = 1;

  // comparator, volts at w2
  real offset_v = 0.0;
  real hysteresis_v = 0.0;

  // OTA output ranges, volts differential; a state beyond its own OTA's range is
  // clipped. clip_v caps both
  real clip_v = 1.0e6;
  real clip1_v = 1.0e6;
  real clip2_v = 1.0e6;

  // path B samples this much after the nominal instant (P1A to P2A spacing error)
  real skew_s = 0.0;
  real decision_ns = 1.6;

  initial begin
    void'($value$plusargs("amp_v=%f", amp_v));
    void'($value$plusargs("freq_hz=%f", freq_hz));
    void'($value$plusargs("phase_rad=%f", phase_rad));
    void'($value$plusargs("vfs_v=%f", vfs_v));
    void'($value$plusargs("k1_a=%f", k1_a));
    void'($value$plusargs("k1_b=%f", k1_b));
    void'($value$plusargs("dac1_a=%f", dac1_a));
    void'($value$plusargs("dac1_b=%f", dac1_b));
    void'($value$plusargs("ahead1_a=%f", ahead1_a));
    void'($value$plusargs("ahead1_b=%f", ahead1_b));
    void'($value$plusargs("behind1_a=%f", behind1_a));
    void'($value$plusargs("behind1_b=%f", behind1_b));
    void'($value$plusargs("other1_a=%f", other1_a));
    void'($value$plusargs("other1_b=%f", other1_b));
    void'($value$plusargs("prior1_a=%f", prior1_a));
    void'($value$plusargs("prior1_b=%f", prior1_b));
    void'($value$plusargs("turn1_a=%f", turn1_a));
    void'($value$plusargs("turn1_b=%f", turn1_b));
    void'($value$plusargs("offset1_a=%f", offset1_a));
    void'($value$plusargs("offset1_b=%f", offset1_b));
    void'($value$plusargs("carry1_a=%f", carry1_a));
    void'($value$plusargs("carry1_b=%f", carry1_b));
    void'($value$plusargs("drift1_a=%f", drift1_a));
    void'($value$plusargs("drift1_b=%f", drift1_b));
    void'($value$plusargs("drift_pole1=%f", drift_pole1));
    void'($value$plusargs("c1_a=%f", c1_a));
    void'($value$plusargs("c1_b=%f", c1_b));
    void'($value$plusargs("a2_a=%f", a2_a));
    void'($value$plusargs("a2_b=%f", a2_b));
    void'($value$plusargs("leak1=%f", leak1));
    void'($value$plusargs("leak2=%f", leak2));
    void'($value$plusargs("settle1=%f", settle1));
    void'($value$plusargs("settle2=%f", settle2));
    void'($value$plusargs("noise_v=%f", noise_v));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("offset_v=%f", offset_v));
    void'($value$plusargs("hysteresis_v=%f", hysteresis_v));
    void'($value$plusargs("skew_s=%f", skew_s));
    void'($value$plusargs("clip_v=%f", clip_v));
    void'($value$plusargs("clip1_v=%f", clip1_v));
    void'($value$plusargs("clip2_v=%f", clip2_v));
    if (clip_v < clip1_v) clip1_v = clip_v;
    if (clip_v < clip2_v) clip2_v = clip_v;
    void'($value$plusargs("decision_ns=%f", decision_ns));
  end

  // states: integrating pair of each path, in its own frame
  real held1 [0:1];
  real held2 [0:1];
  integer uses [0:1];
  real u1, w2;                // OTA outputs at the end of the phase
  real x_held [0:1];          // input on each path's Cs1
  real u1_held [0:1];         // u1 on each path's Cs2
  // decisions, v[n-1] to v[n-5], +1 or -1
  real v1, v2, v3, v4, v5;
  // u1 at the end of the last three phases, and the average of earlier ones
  real u1_past [1:3];
  real drift;
  reg  decision;
  integer phase_index;

  localparam real PI = 3.14159265358979;

  function automatic real gauss();
    real first, second;
    first = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  function automatic real clip(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  function automatic real carrier(input real at_s);
    return amp_v * $sin(2.0 * PI * freq_hz * at_s + phase_rad);
  endfunction

  initial begin
    held1[0] = 0.0; held1[1] = 0.0;
    held2[0] = 0.0; held2[1] = 0.0;
    uses[0] = 0; uses[1] = 0;
    x_held[0] = 0.0; x_held[1] = 0.0;
    u1_held[0] = 0.0; u1_held[1] = 0.0;
    u1 = 0.0; w2 = 0.0;
    v1 = -1.0; v2 = -1.0; v3 = -1.0; v4 = -1.0; v5 = -1.0;
    u1_past[1] = 0.0; u1_past[2] = 0.0; u1_past[3] = 0.0;
    drift = 0.0;
    decision = 1'b0;
    dout = 1'b0;
    phase_index = 0;
  end

  // one phase ends at every CLK edge
  always @(clk) begin : phase
    integer path, other;
    real frame, charge, target, now_s, x_next;
    if (clk !== 1'bx) begin
      path = phase_index % 2;
      other = 1 - path;
      now_s = $realtime * 1.0e-9;

      // the other path samples at this edge for the next phase
      x_next = carrier(now_s + (other == 1 ? skew_s : 0.0)) + noise_v * gauss();
      drift = drift_pole1 * drift + (1.0 - drift_pole1) * u1_past[3];

      if (rst) begin
        // RST clears the differential state of every integrating pair
        held1[0] = 0.0; held1[1] = 0.0;
        held2[0] = 0.0; held2[1] = 0.0;
        u1 = 0.0;
        w2 = 0.0;
      end else begin
        frame = (uses[path] % 2 == 0) ? 1.0 : -1.0;

        // res1: this path delivers k1 (x[n-1] - v[n-3]) and its coupling terms;
        // the input as it sampled is the other path's last sample, still held
        charge = (path == 0 ? k1_a : k1_b) * (x_held[path] - vfs_v * v3)
               - (path == 0 ? dac1_a : dac1_b) * vfs_v * v3
               + (path == 0 ? ahead1_a : ahead1_b) * x_next
               + (path == 0 ? behind1_a : behind1_b) * x_held[other]
               + vfs_v * ((path == 0 ? other1_a : other1_b) * v4
                          + (path == 0 ? prior1_a : prior1_b) * v5
                          + (path == 0 ? turn1_a : turn1_b) * v3 * v5)
               + (path == 0 ? k1_a * offset1_a : k1_b * offset1_b)
               + (path == 0 ? drift1_a : drift1_b) * drift;
        target = leak1 * (held1[path] + frame * charge);
        target = target + (path == 0 ? carry1_a : carry1_b) * (frame * u1 - target);
        held1[path] = clip(target + settle1 * (frame * u1 - target), clip1_v);

        // res2: c1 u1[n-1] + a2 v[n-2]
        charge = (path == 0 ? c1_a : c1_b) * u1_held[path]
               + (path == 0 ? a2_a : a2_b) * vfs_v * v2;
        target = leak2 * (held2[path] + frame * charge);
        held2[path] = clip(target + settle2 * (frame * w2 - target), clip2_v);

        uses[path] = uses[path] + 1;
        u1 = frame * held1[path];
        w2 = frame * held2[path];
      end

      u1_past[3] = u1_past[2];
      u1_past[2] = u1_past[1];
      u1_past[1] = u1;

      // quantizer: hysteresis keeps the previous decision
      decision = (w2 + offset_v > (v1 > 0.0 ? -0.5 : 0.5) * hysteresis_v);
      v5 = v4;
      v4 = v3;
      v3 = v2;
      v2 = v1;
      v1 = decision ? 1.0 : -1.0;
      dout <= #(decision_ns) decision;

      // the other path samples for the next phase: x at this edge, u1 as it stands
      x_held[other] = x_next;
      u1_held[other] = u1;

      phase_index = phase_index + 1;
    end
  end

endmodule

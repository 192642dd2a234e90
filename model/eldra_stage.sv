// Real-number model of one 1.5-bit flip-around MDAC stage, by charge conservation.
`timescale 1ns / 1ps
module eldra_stage #(
    parameter int INDEX = 1
) (
    input  logic SAMPLE_EARLY,  // fall: top plates open, comparators fire
    input  logic AMPLIFY,       // rise: flip switch closes, reference follows the decision
    input  logic AMPLIFY_EARLY, // fall: the next stage samples this residue
    input  real  VIN,           // differential input (V)
    input  real  SLOPE,         // its time derivative (V/s), zero for a held input
    output real  VOUT,          // differential residue, valid from the fall of AMPLIFY_EARLY
    output logic H,
    output logic L
);
  import eldra_model_pkg::*;

  // PARAMETERS
  real vref, c1, cx;
  real p0, p1, p2, p3, vsat;
  real injection_offset, injection_gain;
  real slew_rate, wt, wn, zeta, tail_gain, tail_tau, memory, start_delay;
  real track_step;
  real track_delay [0:63];  // s, at levels track_step apart, centred on zero
  integer track_points;
  real offset_high, offset_low, comparator_delay, noise_rms;
  integer seed;

  initial begin
    string path, stage;
    path = parameter_path();
    stage = $sformatf("s%0d_", INDEX);
    vref             = parameter_value(path, "vref");
    c1               = parameter_value(path, {stage, "c1"});  // C1/C2
    cx               = parameter_value(path, "cx");           // Cx/C2
    p0               = parameter_value(path, "ota_p0");
    p1               = parameter_value(path, "ota_p1");
    p2               = parameter_value(path, "ota_p2");
    p3               = parameter_value(path, "ota_p3");
    vsat             = parameter_value(path, "ota_vsat");
    injection_offset = parameter_value(path, "injection_offset");
    injection_gain   = parameter_value(path, "injection_gain");
    slew_rate        = parameter_value(path, "slew_rate");
    wt               = parameter_value(path, "loop_wt");
    wn               = parameter_value(path, "settle_wn");
    zeta             = parameter_value(path, "settle_zeta");
    tail_gain        = parameter_value(path, "tail_gain");
    tail_tau         = parameter_value(path, "tail_tau");
    memory           = parameter_value(path, "memory");
    start_delay      = parameter_value(path, "start_delay_ns");
    track_points     = $rtoi(parameter_value(path, "track_points"));
    track_step       = parameter_value(path, "track_step");
    if (track_points < 2 || track_points > 64 || track_step <= 0.0)
      $fatal(1, "model parameters: a tracking table of %0d points %g V apart", track_points, track_step);
    for (int point = 0; point < track_points; point++)
      track_delay[point] = parameter_value(path, $sformatf("track_delay_%0d", point));
    offset_high      = parameter_value(path, {stage, "offset_high"});
    offset_low       = parameter_value(path, {stage, "offset_low"});
    comparator_delay = parameter_value(path, "comparator_delay_ns");
    noise_rms        = (INDEX == 1) ? parameter_value(path, "noise_rms") : 0.0;
    seed             = $rtoi(parameter_value(path, "seed")) + INDEX;
  end

  // INPUT BETWEEN UPDATES
  real input_time;
  always @(VIN or SLOPE) input_time = $realtime;

  function automatic real input_now();
    return VIN + SLOPE * ($realtime - input_time) * 1.0e-9;
  endfunction

  // Delay of the sampled charge behind the input, linear between the table's levels and held
  // at its ends
  function automatic real track(input real level);
    real place;
    integer below;
    place = level / track_step + (track_points - 1) / 2.0;
    if (place <= 0.0) return track_delay[0];
    if (place >= track_points - 1) return track_delay[track_points - 1];
    below = $rtoi(place);
    return track_delay[below] + (place - below) * (track_delay[below + 1] - track_delay[below]);
  endfunction

  // OTA DC TRANSFER
  function automatic real ota(input real x);
    return p0 + x * (p1 + x * (p2 + x * p3));
  endfunction

  function automatic real ota_slope(input real x);
    return p1 + x * (2.0 * p2 + x * 3.0 * p3);
  endfunction

  // SETTLED OUTPUT
  // Charge on the top plates, normalised to C2: the sampled -(1 + c1) vs returns as
  // c1 (x - K vref) + (x - vout) + cx x, with vout = ota(x).
  function automatic real settled(input real sampled, input integer k);
    real x, h, step, drive, output_value;
    x = 0.0;
    drive = (1.0 + c1) * sampled - c1 * k * vref;
    for (int iteration = 0; iteration < 50; iteration++) begin
      h = ota(x) - drive - (1.0 + c1 + cx) * x;
      step = h / (ota_slope(x) - (1.0 + c1 + cx));
      x = x - step;
      if (step < 1.0e-12 && step > -1.0e-12) break;
    end
    output_value = ota(x);
    if (output_value > vsat) output_value = vsat;
    if (output_value < -vsat) output_value = -vsat;
    return output_value * (1.0 + injection_gain) + injection_offset;
  endfunction

  // SAMPLING AND DECISION
  real sampled, now_input, target, start_value, start_time;
  integer k;
  logic high_decision, low_decision;

  initial begin
    VOUT = 0.0;
    H = 1'b0;
    L = 1'b0;
  end

  // The previous stage's residue changes on this same edge, so the sample is taken 1 ps later.
  always @(negedge SAMPLE_EARLY) begin
    #0.001;
    now_input = input_now();
    sampled = now_input - SLOPE * track(now_input);
    if (noise_rms > 0.0) sampled = sampled + noise_rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    high_decision = now_input > vref / 4.0 + offset_high;
    low_decision  = now_input > -vref / 4.0 + offset_low;
    H <= #(comparator_delay) high_decision;
    L <= #(comparator_delay) low_decision;
  end

  // AMPLIFICATION
  // K follows the H and L nets, as the switch decoder does, so a bubble (H without L) is +1.
  always @(posedge AMPLIFY) begin
    #(start_delay);
    k = H ? 1 : (L ? 0 : -1);
    target = settled(sampled, k);
    start_value = memory * VOUT;
    start_time = $realtime;
  end

  // A slow tail that the loop's two poles leave out follows the step with its own time constant.
  always @(negedge AMPLIFY_EARLY) begin
    real elapsed;
    elapsed = ($realtime - start_time) * 1.0e-9;
    VOUT = settle(start_value, target, elapsed, slew_rate, wt, wn, zeta)
         - tail_gain * (target - start_value) * $exp(-elapsed / tail_tau);
  end

endmodule

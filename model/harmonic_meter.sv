// Fourier amplitudes of a sampled real signal at the first five harmonics of one frequency.
`timescale 1ps/1fs

module harmonic_meter #(
  parameter real F0      = 100e6,   // Hz
  parameter real START   = 100e-9,  // s, first sample of the window
  parameter int  PERIODS = 10       // whole periods in the window
);

  real sum_cos[1:5];
  real sum_sin[1:5];
  int  samples;
  real stop;

  initial begin : clear
    int k;
    for (k = 1; k <= 5; k++) begin
      sum_cos[k] = 0.0;
      sum_sin[k] = 0.0;
    end
    samples = 0;
    stop = START + PERIODS / F0;
  end

  // Samples must be evenly spaced and an exact number per period: the sums are then exact for
  // every harmonic below half the sample rate, with no window.
  task automatic add(input real time_s, input real value);
    int k;
    real phase;
    if (time_s < START - 1e-15 || time_s >= stop - 1e-15) return;
    for (k = 1; k <= 5; k++) begin
      phase = 2.0 * 3.14159265358979323846 * k * F0 * (time_s - START);
      sum_cos[k] += value * $cos(phase);
      sum_sin[k] += value * $sin(phase);
    end
    samples++;
  endtask

  function automatic real amplitude(input int k);
    if (samples == 0) $fatal(1, "harmonic_meter: no sample fell in the window");
    amplitude = 2.0 * $sqrt(sum_cos[k] * sum_cos[k] + sum_sin[k] * sum_sin[k]) / samples;
  endfunction

  // Phase of sin(k w t + phase) at the start of the window, in radians
  function automatic real phase(input int k);
    phase = $atan2(sum_cos[k], sum_sin[k]);
  endfunction

  function automatic real level_dbc(input int k);
    level_dbc = 20.0 * $log10(amplitude(k) / amplitude(1));
  endfunction

endmodule

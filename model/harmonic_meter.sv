// Fourier amplitudes of a sampled real signal at the first five harmonics of one frequency.
`timescale 1ps/1fs

module harmonic_meter;

  real sum_cos[1:5];
  real sum_sin[1:5];
  int  samples;
  real f0, start, stop;

  // Window from start_s for a whole number of periods of frequency_hz
  task setup(input real frequency_hz, input real start_s, input int periods);
    int k;
    for (k = 1; k <= 5; k++) begin
      sum_cos[k] = 0.0;
      sum_sin[k] = 0.0;
    end
    samples = 0;
    f0 = frequency_hz;
    start = start_s;
    stop = start_s + periods / frequency_hz;
  endtask

  // Samples must be evenly spaced and an exact number per period: the sums are then exact for
  // every harmonic below half the sample rate, with no window.
  task add(input real time_s, input real value);
    int k;
    real phase;
    if (time_s < start - 1e-15 || time_s >= stop - 1e-15) return;
    for (k = 1; k <= 5; k++) begin
      phase = 2.0 * 3.14159265358979323846 * k * f0 * (time_s - start);
      sum_cos[k] += value * $cos(phase);
      sum_sin[k] += value * $sin(phase);
    end
    samples++;
  endtask

  function real amplitude(input int k);
    if (samples == 0) $fatal(1, "harmonic_meter: no sample fell in the window");
    amplitude = 2.0 * $sqrt(sum_cos[k] * sum_cos[k] + sum_sin[k] * sum_sin[k]) / samples;
  endfunction

  // Phase of sin(k w t + phase) at the start of the window, in radians
  function real phase(input int k);
    phase = $atan2(sum_cos[k], sum_sin[k]);
  endfunction

  function real level_dbc(input int k);
    level_dbc = 20.0 * $log10(amplitude(k) / amplitude(1));
  endfunction

endmodule

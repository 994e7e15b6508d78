// Known signal through the harmonic meter: 0.5 V at 100 MHz, -40 dBc third, -60 dBc fifth.
`timescale 1ps/1fs

module harmonic_meter_known;

  harmonic_meter meter ();

  initial begin : drive
    real omega, time_s, value, sign, step;
    int n;
    if (!$value$plusargs("sign=%f", sign)) sign = 1.0;
    step = 10e-12;
    omega = 2.0 * 3.14159265358979323846 * 100e6;
    meter.setup(100e6, 20e-9, 10);
    for (n = 0; n <= 12000; n++) begin
      time_s = n * step;
      value = 0.5 * $sin(omega * time_s) + sign * 5e-3 * $sin(3.0 * omega * time_s + 0.3)
            + 0.5e-3 * $cos(5.0 * omega * time_s) + 0.2;
      meter.add(time_s, value);
    end
    $display("fundamental = %.9f", meter.amplitude(1));
    $display("second = %.9f", meter.amplitude(2));
    $display("hd3_dbc = %.6f", meter.level_dbc(3));
    $display("hd5_dbc = %.6f", meter.level_dbc(5));
    $display("phase3 = %.6f", meter.phase(3));
    $finish;
  end

endmodule

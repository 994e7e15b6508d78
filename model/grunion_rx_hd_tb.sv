// Sine drive of the front-end model with its node amplitudes and output harmonics.
`timescale 1ps/1fs

module grunion_rx_hd_tb #(
  parameter int STEP_PS = 10
);

  real  iin;
  real  vout;
  logic cmp;
  logic clk = 1'b0;
  logic cmp_en = 1'b0;
  logic [5:0] trim = 6'b100000;

  grunion_rx_model #(.STEP_PS(STEP_PS)) dut (
    .iin(iin), .clk(clk), .cmp_en(cmp_en), .swap(1'b0), .trim(trim), .vout(vout), .cmp(cmp)
  );

  harmonic_meter meter_in ();
  harmonic_meter meter_mid ();
  harmonic_meter meter_out ();

  // DRIVE AND SAMPLE
  // Half a step ahead of the model, the drive takes the value of the next step's end, and the
  // meters read the nodes of the step just taken. The window holds only whole periods and
  // whole steps, so the meters need no window function.
  initial begin : drive
    real f0, amplitude, step, omega, start;
    int settle, periods, n, last;
    if (!$value$plusargs("f0=%f", f0)) f0 = 100e6;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 40e-6;
    if (!$value$plusargs("settle=%d", settle)) settle = 10;
    if (!$value$plusargs("periods=%d", periods)) periods = 10;
    step = STEP_PS * 1e-12;
    if (f0 <= 0.0 || settle < 0 || periods < 1) $fatal(1, "grunion_rx_hd_tb: bad drive settings");
    if ($rtoi(1.0 / f0 / step + 0.5) * step * f0 - 1.0 > 1e-9 ||
        1.0 - $rtoi(1.0 / f0 / step + 0.5) * step * f0 > 1e-9)
      $fatal(1, "grunion_rx_hd_tb: a period of %g Hz is not a whole number of %0d ps steps", f0, STEP_PS);

    omega = 2.0 * 3.14159265358979323846 * f0;
    start = settle / f0;
    meter_in.setup(f0, start, periods);
    meter_mid.setup(f0, start, periods);
    meter_out.setup(f0, start, periods);
    last = $rtoi((settle + periods) / f0 / step + 0.5);

    iin = 0.0;
    #(STEP_PS / 2.0);
    for (n = 0; n <= last; n++) begin
      meter_in.add(n * step, dut.vi);
      meter_mid.add(n * step, dut.vm);
      meter_out.add(n * step, dut.vo);
      iin = amplitude * $sin(omega * (n + 1) * step);
      #(STEP_PS);
    end

    $display("vi_amplitude = %.6e", meter_in.amplitude(1));
    $display("vm_amplitude = %.6e", meter_mid.amplitude(1));
    $display("vo_amplitude = %.6e", meter_out.amplitude(1));
    $display("zt_ohm = %.6e", meter_out.amplitude(1) / amplitude);
    $display("hd3_dbc = %.4f", meter_out.level_dbc(3));
    $display("hd5_dbc = %.4f", meter_out.level_dbc(5));
    $finish;
  end

endmodule

// Sine drive of the front-end model with its node amplitudes and output harmonics.
`timescale 1ps/1fs

module grunion_rx_hd_tb #(
  parameter real F0        = 100e6,  // Hz
  parameter real AMPLITUDE = 40e-6,  // A peak, into inp and out of inn
  parameter int  STEP_PS   = 10,
  parameter int  SETTLE    = 10,     // periods before the window
  parameter int  PERIODS   = 10      // periods in the window
);

  real  iin;
  real  vout;
  logic cmp;
  logic clk = 1'b0;
  logic cmp_en = 1'b0;
  logic [5:0] trim = 6'b100000;

  localparam real START = SETTLE / F0;
  localparam real OMEGA = 2.0 * 3.14159265358979323846 * F0;

  grunion_rx_model #(.STEP_PS(STEP_PS)) dut (
    .iin(iin), .clk(clk), .cmp_en(cmp_en), .trim(trim), .vout(vout), .cmp(cmp)
  );

  harmonic_meter #(.F0(F0), .START(START), .PERIODS(PERIODS)) meter_in ();
  harmonic_meter #(.F0(F0), .START(START), .PERIODS(PERIODS)) meter_mid ();
  harmonic_meter #(.F0(F0), .START(START), .PERIODS(PERIODS)) meter_out ();

  // DRIVE AND SAMPLE
  // Half a step ahead of the model, the drive takes the value of the next step's end, and the
  // meters read the nodes of the step just taken.
  initial begin : drive
    real step, time_s;
    int n, last;
    step = STEP_PS * 1e-12;
    last = $rtoi((SETTLE + PERIODS) / F0 / step + 0.5);
    iin = 0.0;
    #(STEP_PS / 2.0);
    for (n = 0; n <= last; n++) begin
      time_s = n * step;
      meter_in.add(time_s, dut.vi);
      meter_mid.add(time_s, dut.vm);
      meter_out.add(time_s, dut.vo);
      iin = AMPLITUDE * $sin(OMEGA * (n + 1) * step);
      #(STEP_PS);
    end

    $display("vi_amplitude = %.6e", meter_in.amplitude(1));
    $display("vm_amplitude = %.6e", meter_mid.amplitude(1));
    $display("vo_amplitude = %.6e", meter_out.amplitude(1));
    $display("vi_phase = %.6f", meter_in.phase(1));
    $display("vm_phase = %.6f", meter_mid.phase(1));
    $display("vo_phase = %.6f", meter_out.phase(1));
    $display("zt_ohm = %.6e", meter_out.amplitude(1) / AMPLITUDE);
    $display("hd3_dbc = %.4f", meter_out.level_dbc(3));
    $display("hd5_dbc = %.4f", meter_out.level_dbc(5));
    $finish;
  end

endmodule

// Real-number model of the Grunion-RX front end: closed-loop two-stage TIA, trim DAC and comparator.
`timescale 1ps/1fs

module grunion_rx_model #(
  parameter int STEP_PS     = 10,         // fixed integration step
  parameter int KNOWN_BY_PS = 1_000_000   // latest start: every logic input known by then
) (
  // Left unconnected, iin reads NaN and stops the model, where a bare real port would read 0 A
  input  real        iin = $bitstoreal(64'h7ff8_0000_0000_0001),  // A, into inp and out of inn
  input  logic       clk,
  input  logic       cmp_en,
  input  logic       swap,    // comparator inputs crossed
  input  logic [5:0] trim,
  output real        vout,    // V, outp - outn
  output logic       cmp
);

  // COEFFICIENTS
  // Differential quantities throughout: a node's voltage is its p side less its n side, and a
  // current into a node is the current into p less the current into n, so every element keeps
  // the value of one of its halves.
  real rf, c_in, c_mid, c_out, c_comp, r_zero;
  real c_in_mid, c_mid_out;                     // pair gate-drain bridges, each to the opposite side
  real s1_gm1, s1_gm3, s1_gm5, s1_gm7, s1_gm9;  // stage 1 input-related, A/V^n
  real s1_g1, s1_g3, s1_g5, s1_g7, s1_g9;       // stage 1 output-related, A/V^n
  real s2_gm1, s2_gm3, s2_gm5, s2_gm7, s2_gm9;
  real s2_g1, s2_g3, s2_g5, s2_g7, s2_g9;
  real vos;                                     // untrimmed offset at the stage 1 input
  real dac_zero;                                // DAC current into the input node at code 0
  real dac_bit0, dac_bit1, dac_bit2, dac_bit3, dac_bit4, dac_bit5;
  real cmp_offset;                              // comparator trip point on vout, swap low
  real cmp_offset_swap;                         // the same with swap high

  localparam int KEYS = 38;

  // STATE
  real vi, vm, vo, vc;  // input node, stage 1 output, output, voltage across Cc from the vm side
  real i_photo;         // photodiode and DAC current into the input node
  real h;
  bit  running = 0;     // inputs are checked from the operating point on

  // POLYNOMIALS
  // Input-related: the pair's output current against its input, a current into the stage's
  // output node. Output-related: the load's current against the node's own voltage.
  function real odd_poly(input real v, input real a1, input real a3, input real a5,
                                   input real a7, input real a9);
    real v2;
    v2 = v * v;
    odd_poly = v * (a1 + v2 * (a3 + v2 * (a5 + v2 * (a7 + v2 * a9))));
  endfunction

  function real odd_slope(input real v, input real a1, input real a3, input real a5,
                                    input real a7, input real a9);
    real v2;
    v2 = v * v;
    odd_slope = a1 + v2 * (3.0 * a3 + v2 * (5.0 * a5 + v2 * (7.0 * a7 + v2 * 9.0 * a9)));
  endfunction

  // NODE CURRENTS
  // Rf is the crossed branch from each output to the opposite input, so in differential terms
  // it carries (vo + vi)/Rf out of the output and into the input. Cc with Rz runs from each
  // stage 1 output to the opposite output, across the inverting path of stage 2.
  real f_in, f_mid, f_out, f_comp;

  task node_currents;
    real i_rf, i_cc;
    i_rf  = (vo + vi) / rf;
    i_cc  = (vm + vo - vc) / r_zero;
    f_in  = i_photo - i_rf;
    f_mid = odd_poly(vi + vos, s1_gm1, s1_gm3, s1_gm5, s1_gm7, s1_gm9)
          - odd_poly(vm, s1_g1, s1_g3, s1_g5, s1_g7, s1_g9) - i_cc;
    f_out = odd_poly(vm, s2_gm1, s2_gm3, s2_gm5, s2_gm7, s2_gm9)
          - odd_poly(vo, s2_g1, s2_g3, s2_g5, s2_g7, s2_g9) - i_rf - i_cc;
    f_comp = i_cc;
  endtask

  // NEWTON STEP
  // Solves (C/h - w dF/dx) dx = r for the four states, where C is the capacitance matrix, w is
  // 1/2 for the trapezoid and 1 with C/h = 0 for the operating point. The input node and the Cc
  // state each touch only two others, so they are eliminated first and a 2 x 2 system in dvm
  // and dvo is left.
  real d_in, d_mid, d_out, d_comp;

  task newton_step(input real w, input real over_h, input real r_in, input real r_mid,
                   input real r_out, input real r_comp);
    real grf, gz, a00, a01, a02, a10, a11, a12, a13, a20, a21, a22, a23, a31, a32, a33;
    real b11, b12, b21, b22, q1, q2, det;
    grf = 1.0 / rf;
    gz  = 1.0 / r_zero;
    a00 = over_h * (c_in + c_in_mid) + w * grf;
    a01 = over_h * c_in_mid;
    a02 = w * grf;
    a10 = over_h * c_in_mid - w * odd_slope(vi + vos, s1_gm1, s1_gm3, s1_gm5, s1_gm7, s1_gm9);
    a11 = over_h * (c_mid + c_in_mid + c_mid_out) + w * (odd_slope(vm, s1_g1, s1_g3, s1_g5, s1_g7, s1_g9) + gz);
    a12 = over_h * c_mid_out + w * gz;
    a13 = -w * gz;
    a20 = w * grf;
    a21 = over_h * c_mid_out - w * (odd_slope(vm, s2_gm1, s2_gm3, s2_gm5, s2_gm7, s2_gm9) - gz);
    a22 = over_h * (c_out + c_mid_out) + w * (odd_slope(vo, s2_g1, s2_g3, s2_g5, s2_g7, s2_g9) + grf + gz);
    a23 = -w * gz;
    a31 = -w * gz;
    a32 = -w * gz;
    a33 = over_h * c_comp + w * gz;

    // d_in = (r_in - a01 d_mid - a02 d_out) / a00 and d_comp = (r_comp - a31 d_mid - a32 d_out) / a33
    b11 = a11 - a10 * a01 / a00 - a13 * a31 / a33;
    b12 = a12 - a10 * a02 / a00 - a13 * a32 / a33;
    b21 = a21 - a20 * a01 / a00 - a23 * a31 / a33;
    b22 = a22 - a20 * a02 / a00 - a23 * a32 / a33;
    q1  = r_mid - a10 * r_in / a00 - a13 * r_comp / a33;
    q2  = r_out - a20 * r_in / a00 - a23 * r_comp / a33;
    det = b11 * b22 - b12 * b21;
    if (det == 0.0) $fatal(1, "grunion_rx_model: singular Newton step");
    d_mid  = (q1 * b22 - q2 * b12) / det;
    d_out  = (b11 * q2 - b21 * q1) / det;
    d_in   = (r_in - a01 * d_mid - a02 * d_out) / a00;
    d_comp = (r_comp - a31 * d_mid - a32 * d_out) / a33;

    vi = vi + d_in;
    vm = vm + d_mid;
    vo = vo + d_out;
    vc = vc + d_comp;
  endtask

  // NODE CHARGES
  function real charge_in();
    charge_in = c_in * vi + c_in_mid * (vi + vm);
  endfunction

  function real charge_mid();
    charge_mid = c_mid * vm + c_in_mid * (vi + vm) + c_mid_out * (vm + vo);
  endfunction

  function real charge_out();
    charge_out = c_out * vo + c_mid_out * (vm + vo);
  endfunction

  function real largest_change();
    largest_change = 0.0;
    if (abs(d_in) > largest_change)   largest_change = abs(d_in);
    if (abs(d_mid) > largest_change)  largest_change = abs(d_mid);
    if (abs(d_out) > largest_change)  largest_change = abs(d_out);
    if (abs(d_comp) > largest_change) largest_change = abs(d_comp);
  endfunction

  function real abs(input real v);
    abs = v < 0.0 ? -v : v;
  endfunction

  // TRIM DAC
  // Each bit steers its own units, so the bits add.
  function real dac_current(input logic [5:0] code);
    dac_current = dac_zero;
    if (code[0]) dac_current += dac_bit0;
    if (code[1]) dac_current += dac_bit1;
    if (code[2]) dac_current += dac_bit2;
    if (code[3]) dac_current += dac_bit3;
    if (code[4]) dac_current += dac_bit4;
    if (code[5]) dac_current += dac_bit5;
  endfunction

  // COMPARATOR
  // Decides on the rising clock edge and holds through the low phase; disabled, it reads 0.
  // With swap high its pair sees -vout, and its own trip point there is -cmp_offset_swap.
  initial cmp = 1'b0;

  always @(posedge clk or negedge cmp_en) begin
    if (!running || !cmp_en) cmp <= 1'b0;
    else if (!swap)          cmp <= vout > cmp_offset;
    else                     cmp <= -vout > -cmp_offset_swap;
  end

  // UNKNOWN INPUTS
  // An unknown level would otherwise read as 0 (a trim of X counts as code 0), so the model stops.
  // iin - iin is 0 for a finite current and NaN for NaN or infinity.
  task check_logic_inputs;
    if ($isunknown(clk))    $fatal(1, "grunion_rx_model: clk is unknown (%b) at %0d ps", clk, $time);
    if ($isunknown(cmp_en)) $fatal(1, "grunion_rx_model: cmp_en is unknown (%b) at %0d ps", cmp_en, $time);
    if ($isunknown(swap))   $fatal(1, "grunion_rx_model: swap is unknown (%b) at %0d ps", swap, $time);
    if ($isunknown(trim))   $fatal(1, "grunion_rx_model: trim is unknown (%b) at %0d ps", trim, $time);
  endtask

  // Icarus 13 calls a concatenation of 1-bit and 6-bit operands unknown even when it is known,
  // so each input is tested alone.
  function bit logic_unknown();
    logic_unknown = $isunknown(clk) || $isunknown(cmp_en) || $isunknown(swap) || $isunknown(trim);
  endfunction

  task stop_on_iin;
    $fatal(1, "grunion_rx_model: iin is not a finite number (%g) at %0d ps", iin, $time);
  endtask

  always @(clk or cmp_en or swap or trim)
    if (running) check_logic_inputs();

  // A run that ends before the model has started fails as well, rather than leave vout at NaN
  // unnoticed.
  final
    if (!running)
      $fatal(1, "grunion_rx_model: the run ended at %0d ps, before the model started %s",
             $time, $sformatf("(clk %b, cmp_en %b, swap %b, trim %b)", clk, cmp_en, swap, trim));

  // COEFFICIENT FILE
  task read_coefficients;
    string path;
    int fd, count, line_number, k;
    reg [8*256-1:0] line;
    reg [8*32-1:0] key, extra;
    real value;
    bit seen[0:KEYS-1];
    for (k = 0; k < KEYS; k++) seen[k] = 0;
    if (!$value$plusargs("coefficients=%s", path))
      $fatal(1, "grunion_rx_model: no coefficient file, give +coefficients=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "grunion_rx_model: cannot open coefficient file %0s", path);
    line_number = 0;
    while (!$feof(fd)) begin
      line = 0;
      if ($fgets(line, fd) == 0) break;
      line_number++;
      key = 0;
      extra = 0;
      count = $sscanf(line, "%s %e %s", key, value, extra);
      if (count <= 0 || key[7:0] == 0) continue;
      if (key[8*32-1:0] != 0 && is_comment(key)) continue;
      if (count != 2) $fatal(1, "grunion_rx_model: %0s line %0d is not 'key value'", path, line_number);
      case (key)
        "rf":         begin rf = value;         seen[0] = 1; end
        "c_in":       begin c_in = value;       seen[1] = 1; end
        "c_mid":      begin c_mid = value;      seen[2] = 1; end
        "c_out":      begin c_out = value;      seen[3] = 1; end
        "c_comp":     begin c_comp = value;     seen[4] = 1; end
        "r_zero":     begin r_zero = value;     seen[5] = 1; end
        "s1_gm1":     begin s1_gm1 = value;     seen[6] = 1; end
        "s1_gm3":     begin s1_gm3 = value;     seen[7] = 1; end
        "s1_gm5":     begin s1_gm5 = value;     seen[8] = 1; end
        "s1_gm7":     begin s1_gm7 = value;     seen[9] = 1; end
        "s1_gm9":     begin s1_gm9 = value;     seen[10] = 1; end
        "s1_g1":      begin s1_g1 = value;      seen[11] = 1; end
        "s1_g3":      begin s1_g3 = value;      seen[12] = 1; end
        "s1_g5":      begin s1_g5 = value;      seen[13] = 1; end
        "s1_g7":      begin s1_g7 = value;      seen[14] = 1; end
        "s1_g9":      begin s1_g9 = value;      seen[15] = 1; end
        "s2_gm1":     begin s2_gm1 = value;     seen[16] = 1; end
        "s2_gm3":     begin s2_gm3 = value;     seen[17] = 1; end
        "s2_gm5":     begin s2_gm5 = value;     seen[18] = 1; end
        "s2_gm7":     begin s2_gm7 = value;     seen[19] = 1; end
        "s2_gm9":     begin s2_gm9 = value;     seen[20] = 1; end
        "s2_g1":      begin s2_g1 = value;      seen[21] = 1; end
        "s2_g3":      begin s2_g3 = value;      seen[22] = 1; end
        "s2_g5":      begin s2_g5 = value;      seen[23] = 1; end
        "s2_g7":      begin s2_g7 = value;      seen[24] = 1; end
        "s2_g9":      begin s2_g9 = value;      seen[25] = 1; end
        "vos":        begin vos = value;        seen[26] = 1; end
        "dac_zero":   begin dac_zero = value;   seen[27] = 1; end
        "dac_bit0":   begin dac_bit0 = value;   seen[28] = 1; end
        "dac_bit1":   begin dac_bit1 = value;   seen[29] = 1; end
        "dac_bit2":   begin dac_bit2 = value;   seen[30] = 1; end
        "dac_bit3":   begin dac_bit3 = value;   seen[31] = 1; end
        "dac_bit4":   begin dac_bit4 = value;   seen[32] = 1; end
        "dac_bit5":   begin dac_bit5 = value;   seen[33] = 1; end
        "cmp_offset": begin cmp_offset = value; seen[34] = 1; end
        "c_in_mid":   begin c_in_mid = value;   seen[35] = 1; end
        "c_mid_out":  begin c_mid_out = value;  seen[36] = 1; end
        "cmp_offset_swap": begin cmp_offset_swap = value; seen[37] = 1; end
        default: $fatal(1, "grunion_rx_model: %0s line %0d has an unknown key", path, line_number);
      endcase
    end
    $fclose(fd);
    for (k = 0; k < KEYS; k++)
      if (!seen[k]) $fatal(1, "grunion_rx_model: %0s lacks %0s", path, key_name(k));
    if (rf <= 0 || r_zero <= 0 || c_in <= 0 || c_mid <= 0 || c_out <= 0 || c_comp <= 0 ||
        c_in_mid < 0 || c_mid_out < 0)
      $fatal(1, "grunion_rx_model: %0s has a resistance or capacitance below zero, or a node without capacitance", path);
  endtask

  function string key_name(input int k);
    case (k)
      0: key_name = "rf";  1: key_name = "c_in";  2: key_name = "c_mid";
      3: key_name = "c_out";  4: key_name = "c_comp";  5: key_name = "r_zero";
      6: key_name = "s1_gm1";  7: key_name = "s1_gm3";  8: key_name = "s1_gm5";
      9: key_name = "s1_gm7";  10: key_name = "s1_gm9";  11: key_name = "s1_g1";
      12: key_name = "s1_g3";  13: key_name = "s1_g5";  14: key_name = "s1_g7";
      15: key_name = "s1_g9";  16: key_name = "s2_gm1";  17: key_name = "s2_gm3";
      18: key_name = "s2_gm5";  19: key_name = "s2_gm7";  20: key_name = "s2_gm9";
      21: key_name = "s2_g1";  22: key_name = "s2_g3";  23: key_name = "s2_g5";
      24: key_name = "s2_g7";  25: key_name = "s2_g9";  26: key_name = "vos";
      27: key_name = "dac_zero";  28: key_name = "dac_bit0";  29: key_name = "dac_bit1";
      30: key_name = "dac_bit2";  31: key_name = "dac_bit3";  32: key_name = "dac_bit4";
      33: key_name = "dac_bit5";  34: key_name = "cmp_offset";
      35: key_name = "c_in_mid";  36: key_name = "c_mid_out";  37: key_name = "cmp_offset_swap";
      default: key_name = "?";
    endcase
  endfunction

  // A key whose first character is '#' starts a comment line
  function bit is_comment(input reg [8*32-1:0] key);
    int k;
    is_comment = 0;
    for (k = 31; k >= 0; k--)
      if (key[8*k +: 8] != 0) begin
        is_comment = key[8*k +: 8] == "#";
        break;
      end
  endfunction

  // OPERATING POINT AND INTEGRATION
  // Trapezoid on the whole state vector with a Newton step for the polynomials. The photodiode
  // current is read once a step, at the step's end, so a source should change it between steps.
  initial begin : integrate
    real vi_next, vm_next, vo_next, vc_next, q_in_old, q_mid_old, q_out_old;
    real vi_old, vm_old, vo_old, vc_old, f_in_old, f_mid_old, f_out_old, f_comp_old;
    int iteration;

    read_coefficients();
    h = STEP_PS * 1e-12;
    vout = $bitstoreal(64'h7ff8_0000_0000_0001);

    // POWER-UP
    // sar_cal's flops take their reset values late in time 0, or at its first falling clock
    // edge, so the model starts at the first step at which every logic input is known. It
    // stops if one is still unknown at KNOWN_BY_PS, and vout reads NaN until it starts.
    #0;
    while (logic_unknown()) begin
      if ($time >= KNOWN_BY_PS) begin
        $display("grunion_rx_model: a logic input is still unknown at KNOWN_BY_PS");
        check_logic_inputs();
      end
      #(STEP_PS);
    end

    vi = 0.0;  vm = 0.0;  vo = 0.0;  vc = 0.0;
    running = 1;
    check_logic_inputs();
    if (!(iin - iin == 0.0)) stop_on_iin();
    i_photo = 2.0 * iin + dac_current(trim);
    for (iteration = 0; iteration < 50; iteration++) begin
      node_currents();
      newton_step(1.0, 0.0, f_in, f_mid, f_out, f_comp);
      if (largest_change() < 1e-12) break;
    end
    if (largest_change() >= 1e-12) $fatal(1, "grunion_rx_model: no operating point");
    vout = vo;

    vi_old = vi;  vm_old = vm;  vo_old = vo;  vc_old = vc;
    forever begin
      node_currents();
      f_in_old = f_in;  f_mid_old = f_mid;  f_out_old = f_out;  f_comp_old = f_comp;
      q_in_old = charge_in();  q_mid_old = charge_mid();  q_out_old = charge_out();
      #(STEP_PS);

      // linear prediction from the last step saves one Newton iteration in three
      vi_next = 2.0 * vi - vi_old;  vm_next = 2.0 * vm - vm_old;
      vo_next = 2.0 * vo - vo_old;  vc_next = 2.0 * vc - vc_old;
      vi_old = vi;  vm_old = vm;  vo_old = vo;  vc_old = vc;
      vi = vi_next;  vm = vm_next;  vo = vo_next;  vc = vc_next;
      if (!(iin - iin == 0.0)) stop_on_iin();
      i_photo = 2.0 * iin + dac_current(trim);
      for (iteration = 0; iteration < 20; iteration++) begin
        node_currents();
        newton_step(0.5, 1.0 / h,
                    0.5 * (f_in_old + f_in) - (charge_in() - q_in_old) / h,
                    0.5 * (f_mid_old + f_mid) - (charge_mid() - q_mid_old) / h,
                    0.5 * (f_out_old + f_out) - (charge_out() - q_out_old) / h,
                    0.5 * (f_comp_old + f_comp) - c_comp * (vc - vc_old) / h);
        if (largest_change() < 1e-9) break;
      end
      if (largest_change() >= 1e-9) $fatal(1, "grunion_rx_model: Newton step did not converge at %0d ps", $time);
      vout = vo;
    end
  end

endmodule

// Real-number model of the quadrature upconverter. Each of the eight type-A combiners adds
// its baseband pin and its LO to one Z node, each type-B side squares and sums its four Z
// nodes, and the difference of the two sides drives the RF tank, which the buffer copies to
// the load. The model steps through time at a fixed number of samples per LO cycle and
// writes the output and both LO phases, which the spectrum code of the benches measures.
//
// Run: vvp upc_model.vvp +params=PARAMS +out=WAVE

module upc_model;

  localparam real PI = 3.14159265358979;

  // combiner k: baseband pin, LO sign and type-B side, from the pin table
  //   k      1     2     3     4     5     6     7     8
  //   pin    BIP   BIN   BIP   BIN   BQP   BQN   BQP   BQN
  //   LO    +LOI  -LOI  -LOI  +LOI  -LOQ  +LOQ  +LOQ  -LOQ
  //   side   B1    B1    B2    B2    B1    B1    B2    B2
  real pin_sign [1:8];
  real lo_sign [1:8];
  real side_sign [1:8];

  // parameters, in the order of the file
  real f_lo, f_bb, bb_amp, lead_in, record, samples_per_cycle;
  real h3 [1:8];
  real offset [1:8];
  real b [1:8];
  real theta [1:8];
  real b2 [1:8];
  real theta2 [1:8];
  real quad_error;
  real g_lin, g1, g3;
  real tank_g, tank_c, tank_l;
  real buf_gain;
  real trim_i, trim_q;

  // state
  real t, dt, h, w_lo, w_bb, eps;
  real lo_i, lo_q, bb_i, bb_q, lo_k, phase_k;
  real z, i_b1, i_b2, i_tank, i_tank_old;
  real v_tank, v_tank_old, i_l, v_out;
  integer k, n, steps, fd_out;
  reg [8*256:1] out_path;

  // parameter file reader
  integer fd_params, line;
  reg [8*40:1] found_name;
  real found_value;

  task automatic read_param(input reg [8*40:1] expected, output real value);
    integer count;
    begin
      line = line + 1;
      count = $fscanf(fd_params, " %s %f", found_name, found_value);
      if (count != 2)
        $fatal(1, "parameter file: line %0d is not 'name value' (expected %0s)", line, expected);
      if (found_name != expected)
        $fatal(1, "parameter file: line %0d holds %0s where %0s belongs", line, found_name, expected);
      value = found_value;
    end
  endtask

  task automatic read_params;
    reg [8*256:1] path;
    reg [8*40:1] name;
    real value;
    begin
      if (!$value$plusargs("params=%s", path))
        $fatal(1, "no parameter file given (+params=FILE)");
      fd_params = $fopen(path, "r");
      if (fd_params == 0)
        $fatal(1, "can't open the parameter file %0s", path);
      line = 0;
      read_param("f_lo_hz", f_lo);
      read_param("f_bb_hz", f_bb);
      read_param("bb_amp_v", bb_amp);
      read_param("lead_in_s", lead_in);
      read_param("record_s", record);
      read_param("samples_per_cycle", samples_per_cycle);
      for (k = 1; k <= 8; k = k + 1) begin
        $sformat(name, "h3_%0d", k);
        read_param(name, h3[k]);
        $sformat(name, "offset_v_%0d", k);
        read_param(name, offset[k]);
        $sformat(name, "b_v_%0d", k);
        read_param(name, b[k]);
        $sformat(name, "theta_deg_%0d", k);
        read_param(name, theta[k]);
        $sformat(name, "b2_v_%0d", k);
        read_param(name, b2[k]);
        $sformat(name, "theta2_deg_%0d", k);
        read_param(name, theta2[k]);
      end
      read_param("quad_error_deg", quad_error);
      read_param("g_lin_a_per_v", g_lin);
      read_param("g1_a_per_v2", g1);
      read_param("g3_a_per_v3", g3);
      read_param("tank_g_s", tank_g);
      read_param("tank_c_f", tank_c);
      read_param("tank_l_h", tank_l);
      read_param("buf_gain", buf_gain);
      read_param("trim_offset_i_v", trim_i);
      read_param("trim_offset_q_v", trim_q);
      if ($fscanf(fd_params, " %s %f", found_name, found_value) == 2)
        $fatal(1, "parameter file: line %0d holds %0s after the last parameter", line + 1, found_name);
      $fclose(fd_params);
      if (f_lo <= 0 || f_bb <= 0 || samples_per_cycle < 8 || record <= 0 || tank_c <= 0 || tank_l <= 0)
        $fatal(1, "parameter file: a frequency, the sampling, the record or the tank is not positive");
    end
  endtask

  initial begin
    pin_sign  = '{ 1.0, -1.0,  1.0, -1.0,  1.0, -1.0,  1.0, -1.0};
    lo_sign   = '{ 1.0, -1.0, -1.0,  1.0, -1.0,  1.0,  1.0, -1.0};
    side_sign = '{ 1.0,  1.0, -1.0, -1.0,  1.0,  1.0, -1.0, -1.0};
    read_params;
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "no output file given (+out=FILE)");
    fd_out = $fopen(out_path, "w");
    if (fd_out == 0)
      $fatal(1, "can't write the output file %0s", out_path);
    $fdisplay(fd_out, "time v_out lo_i lo_q");

    w_lo = 2.0 * PI * f_lo;
    w_bb = 2.0 * PI * f_bb;
    eps = quad_error * PI / 180.0;
    dt = 1.0 / (f_lo * samples_per_cycle);
    steps = $rtoi((lead_in + record) / dt) + 2;

    // Trapezoidal steps of the tank, pre-warped so that the resonator is exact at the LO
    h = 2.0 * $tan(w_lo * dt / 2.0) / w_lo;

    v_tank = 0.0;
    i_l = 0.0;
    i_tank = 0.0;
    for (n = 0; n < steps; n = n + 1) begin
      t = n * dt;

      // LO with the quadrature error on the Q side, and quadrature baseband. The trim is a
      // differential input offset, so half of it lands on each pin of its channel.
      lo_i = $cos(w_lo * t);
      lo_q = $sin(w_lo * t - eps);
      bb_i = bb_amp * $cos(w_bb * t) + trim_i / 2.0;
      bb_q = bb_amp * $sin(w_bb * t) + trim_q / 2.0;

      // Z nodes and type-B sides
      i_b1 = 0.0;
      i_b2 = 0.0;
      for (k = 1; k <= 8; k = k + 1) begin
        // phase of the combiner's own tank, which its second harmonic follows too
        phase_k = (k <= 4) ? w_lo * t : w_lo * t - eps - PI / 2.0;
        lo_k = lo_sign[k] * b[k] * $cos(phase_k + theta[k] * PI / 180.0)
               + b2[k] * $cos(2.0 * phase_k + theta2[k] * PI / 180.0);
        z = h3[k] * (pin_sign[k] * (k <= 4 ? bb_i : bb_q) + offset[k]) + lo_k;
        if (side_sign[k] > 0)
          i_b1 = i_b1 + g_lin * z + g1 * z * z + g3 * z * z * z;
        else
          i_b2 = i_b2 + g_lin * z + g1 * z * z + g3 * z * z * z;
      end

      // RF tank (G, C and L in parallel) fed by the difference that the type-B sides draw
      i_tank_old = i_tank;
      v_tank_old = v_tank;
      i_tank = -(i_b1 - i_b2) / 2.0;
      if (n > 0) begin
        v_tank = (v_tank_old * (tank_c / h - tank_g / 2.0 - h / (4.0 * tank_l))
                  + (i_tank + i_tank_old) / 2.0 - i_l)
                 / (tank_c / h + tank_g / 2.0 + h / (4.0 * tank_l));
        i_l = i_l + h / (2.0 * tank_l) * (v_tank + v_tank_old);
      end
      v_out = buf_gain * v_tank;

      if (t >= lead_in - dt)
        $fdisplay(fd_out, "%.9e %.9e %.9e %.9e", t, v_out, lo_i, lo_q);
    end
    $fclose(fd_out);
    $finish;
  end

endmodule

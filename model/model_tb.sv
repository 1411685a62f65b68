module model_tb;
  import complex_pkg::*;
  import rf_network_pkg::*;
  import baseband_pkg::*;
  import rx_model_pkg::*;

  localparam int MAX_READS = 256;
  localparam string ORDER[10] = '{"00", "10", "01", "20", "11", "02", "30", "21", "12", "03"};

  real value[string];

  function automatic real get(string name);
    if (!value.exists(name)) $fatal(1, "parameter %s missing", name);
    return value[name];
  endfunction

  function automatic real larger(real high, real sample);
    return sample > high ? sample : high;
  endfunction

  function automatic real smaller(real low, real sample);
    return sample < low ? sample : low;
  endfunction

  function automatic cubic_t get_cubic(string prefix);
    cubic_t c;
    foreach (ORDER[n]) c[n] = get({prefix, "_", ORDER[n]});
    return c;
  endfunction

  // table NAME: NAME_table_u0, _du, _nu, _w0, _dw, _nw and NAME_table_0 ... in rows of w
  function automatic table_t get_table(string prefix);
    table_t t;
    t.u0 = get({prefix, "_table_u0"});
    t.du = get({prefix, "_table_du"});
    t.nu = int'(get({prefix, "_table_nu"}));
    t.w0 = get({prefix, "_table_w0"});
    t.dw = get({prefix, "_table_dw"});
    t.nw = int'(get({prefix, "_table_nw"}));
    if (t.nu < 2 || t.nw < 2 || t.du <= 0.0 || t.dw <= 0.0) $fatal(1, "table %s has no grid", prefix);
    t.value = new[t.nu * t.nw];
    foreach (t.value[n]) t.value[n] = get($sformatf("%s_table_%0d", prefix, n));
    t.origin = 0.0;
    t.origin = baseband_pkg::lookup(t, 0.0, 0.0);
    return t;
  endfunction

  // +params=FILE, one "name = value" a line
  task automatic read_parameters();
    string path, name;
    real number;
    int fd, count;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s = %f\n", name, number);
      if (count == 2) value[name] = number;
      else if (count != -1 && !$feof(fd)) $fatal(1, "%s: unreadable line after %0d values", path, value.num());
    end
    $fclose(fd);
  endtask

  initial begin
    rf_params_t rf;
    phase_params_t bb;
    rx_model rx;
    int reads, steps, settle_steps;
    real dt, t, i_out, q_out, settled_time;
    real read_frequency[MAX_READS];
    complex_t read_i[MAX_READS], read_q[MAX_READS], read_x1[MAX_READS], read_x2[MAX_READS];
    pair_t v_tone, i_tone;
    real high_x1, high_y1, high_z, high_x2, low_x1, low_y1, low_z, low_x2;
    complex_t gamma;

    read_parameters();

    rf.r_port = get("r_port");
    rf.l_primary = get("l_primary");
    rf.coupling = get("coupling");
    rf.q = get("q");
    rf.f_q = get("f_q");
    rf.c_s1 = get("c_s1");
    rf.c_in = get("c_in");
    rf.c_rf_a = get("c_rf_a");
    rf.c_rf_b = get("c_rf_b");
    rf.r_sw_a = get("r_sw_a");
    rf.r_sw_b = get("r_sw_b");
    rf = with_harmonic_shunts(rf, get("f_lo"));

    bb.a1_x = get_cubic("a1_x");
    bb.a1_y = get_cubic("a1_y");
    bb.m3_z = get_cubic("m3_z");
    bb.a2_z = get_cubic("a2_z");
    bb.a2_z_z = get("a2_z_z");
    bb.a2_kc = get("a2_kc");
    bb.c_x1 = get("c_x1");
    bb.c_y1 = get("c_y1");
    bb.c_z = get("c_z");
    bb.c_x2 = get("c_x2");
    bb.large_signal = value.exists("large_signal") && get("large_signal") != 0.0;
    if (bb.large_signal) begin
      bb.a1_x_table = get_table("a1_x");
      bb.a1_y_table = get_table("a1_y");
      bb.m3_z_table = get_table("m3_z");
      bb.a2_z_table = get_table("a2_z");
    end

    rx = new(rf, bb, get("f_lo"), get("f_reference"));
    for (int n = 0; n < int'(get("tones")); n++)
      rx.add_tone(get($sformatf("tone%0d_offset", n)), get($sformatf("tone%0d_emf", n)),
                  get($sformatf("tone%0d_phase", n)));
    if (rx.tones < 1 || rx.tones > MAX_TONES) $fatal(1, "tones must be 1 to %0d", MAX_TONES);
    reads = int'(get("reads"));
    if (reads < 1 || reads > MAX_READS) $fatal(1, "reads must be 1 to %0d", MAX_READS);
    for (int n = 0; n < reads; n++) begin
      read_frequency[n] = get($sformatf("read%0d_frequency", n));
      read_i[n] = cx(0.0);
      read_q[n] = cx(0.0);
      read_x1[n] = cx(0.0);
      read_x2[n] = cx(0.0);
    end

    dt = get("dt");
    settle_steps = int'(get("t_settle") / dt);
    steps = int'(get("t_window") / dt);
    if (steps < 1) $fatal(1, "t_window holds no step");

    for (int n = 0; n < settle_steps; n++) rx.step(dt);
    settled_time = rx.time_s;

    // single-bin transforms over the read window, and the mixer nodes at tone 0
    v_tone = pair(cx(0.0), cx(0.0));
    i_tone = pair(cx(0.0), cx(0.0));
    high_x1 = 0.0;
    high_y1 = 0.0;
    high_z = 0.0;
    high_x2 = 0.0;
    low_x1 = 0.0;
    low_y1 = 0.0;
    low_z = 0.0;
    low_x2 = 0.0;
    for (int n = 0; n < steps; n++) begin
      rx.step(dt);
      t = rx.time_s - settled_time;
      i_out = rx.output_i();
      q_out = rx.output_q();
      for (int b = 0; b < reads; b++) begin
        automatic complex_t turn = expj(-2.0 * PI * read_frequency[b] * t);
        read_i[b] = add(read_i[b], scale(turn, i_out));
        read_q[b] = add(read_q[b], scale(turn, q_out));
        read_x1[b] = add(read_x1[b], scale(turn, rx.state.phase[0].x1));
        read_x2[b] = add(read_x2[b], scale(turn, rx.state.phase[0].x2));
      end
      begin
        automatic complex_t turn = expj(-2.0 * PI * rx.tone_offset[0] * rx.time_s);
        v_tone = pair_add(v_tone, pair_scale(rx.v_mixer, turn));
        i_tone = pair_add(i_tone, pair_scale(rx.i_mixer, turn));
      end
      for (int k = 0; k < PHASES; k++) begin
        high_x1 = larger(high_x1, rx.state.phase[k].x1);
        low_x1 = smaller(low_x1, rx.state.phase[k].x1);
        high_y1 = larger(high_y1, rx.state.phase[k].y1);
        low_y1 = smaller(low_y1, rx.state.phase[k].y1);
        high_z = larger(high_z, rx.state.phase[k].z);
        low_z = smaller(low_z, rx.state.phase[k].z);
        high_x2 = larger(high_x2, rx.state.phase[k].x2);
        low_x2 = smaller(low_x2, rx.state.phase[k].x2);
      end
    end

    for (int b = 0; b < reads; b++) begin
      $display("read%0d_i_amp = %.9e", b, 2.0 * magnitude(read_i[b]) / steps);
      $display("read%0d_q_amp = %.9e", b, 2.0 * magnitude(read_q[b]) / steps);
      $display("read%0d_x1_amp = %.9e", b, 2.0 * magnitude(read_x1[b]) / steps);
      $display("read%0d_x2_amp = %.9e", b, 2.0 * magnitude(read_x2[b]) / steps);
    end

    // per volt of the first tone's EMF
    v_tone = pair_scale(v_tone, inv(scale(rx.tone_emf[0], steps)));
    i_tone = pair_scale(i_tone, inv(scale(rx.tone_emf[0], steps)));
    gamma = reflection(rf, rx.f_lo + rx.tone_offset[0], v_tone, i_tone);
    $display("s11_db = %.6f", 20.0 * $log10(magnitude(gamma)));
    $display("r_sh_a = %.6e", inv(rf.y_sh.aa).re);
    $display("r_sh_b = %.6e", inv(rf.y_sh.bb).re);
    $display("high_x1 = %.6e", high_x1);
    $display("low_x1 = %.6e", low_x1);
    $display("high_y1 = %.6e", high_y1);
    $display("low_y1 = %.6e", low_y1);
    $display("high_z = %.6e", high_z);
    $display("low_z = %.6e", low_z);
    $display("high_x2 = %.6e", high_x2);
    $display("low_x2 = %.6e", low_x2);
    $display("steps = %0d", settle_steps + steps);
    $finish;
  end

endmodule

package rf_network_pkg;
  import complex_pkg::*;

  // port, balun, C_in and RF node capacitances, as phasors around the LO
  typedef struct {
    real r_port;
    real l_primary;
    real coupling;
    real q;
    real f_q;
    real c_s1;
    real c_in;
    real c_rf_a;
    real c_rf_b;
    real r_sw_a;
    real r_sw_b;
    matrix_t y_sh;
  } rf_params_t;

  localparam int HARMONICS = 101;

  // voltages at two ports for one volt of port EMF, and the impedance behind them
  typedef struct {
    pair_t emf;
    matrix_t z;
  } thevenin_t;

  // coupled windings: primary l_primary, each secondary half 2.25 l_primary (1:1.5 a half)
  typedef struct {
    complex_t z_primary;
    complex_t z_half;
    complex_t j_mutual;
    complex_t j_mutual_halves;
  } windings_t;

  function automatic windings_t windings(rf_params_t p, real f);
    windings_t result;
    real omega = 2.0 * PI * f;
    real l_half = 2.25 * p.l_primary;
    real r_primary = 2.0 * PI * p.f_q * p.l_primary / p.q;
    real r_half = 2.0 * PI * p.f_q * l_half / p.q;
    result.z_primary = cx(p.r_port + r_primary, omega * p.l_primary);
    result.z_half = cx(r_half, omega * l_half);
    result.j_mutual = cx(0.0, omega * p.coupling * $sqrt(p.l_primary * l_half));
    result.j_mutual_halves = cx(0.0, omega * p.coupling * l_half);
    return result;
  endfunction

  // secondary ends S1 and S2 (centre tap grounded), loads drawing current out of each end
  function automatic thevenin_t balun(rf_params_t p, real f);
    thevenin_t result;
    windings_t w = windings(p, f);
    complex_t reflected = div(mul(w.j_mutual, w.j_mutual), w.z_primary);

    result.emf = pair(div(w.j_mutual, w.z_primary), scale(div(w.j_mutual, w.z_primary), -1.0));
    result.z.aa = sub(w.z_half, reflected);
    result.z.bb = sub(w.z_half, reflected);
    result.z.ab = sub(reflected, w.j_mutual_halves);
    result.z.ba = result.z.ab;
    return result;
  endfunction

  function automatic thevenin_t shunt(thevenin_t t, complex_t y_a, complex_t y_b);
    thevenin_t result;
    matrix_t y = matrix_inverse(t.z);
    result.z = matrix_inverse(matrix_add(y, diagonal(y_a, y_b)));
    result.emf = apply(result.z, apply(y, t.emf));
    return result;
  endfunction

  function automatic thevenin_t series(thevenin_t t, complex_t z_a, complex_t z_b);
    thevenin_t result;
    result.z = matrix_add(t.z, diagonal(z_a, z_b));
    result.emf = t.emf;
    return result;
  endfunction

  // the network seen from the quads' RF nodes
  function automatic thevenin_t rf_source(rf_params_t p, real f);
    real omega = 2.0 * PI * f;
    thevenin_t t = balun(p, f);
    t = shunt(t, cx(0.0, omega * p.c_s1), cx(0.0, omega * p.c_rf_b));
    t = series(t, cx(0.0, -1.0 / (omega * p.c_in)), cx(0.0));
    return shunt(t, cx(0.0, omega * p.c_rf_a), cx(0.0));
  endfunction

  // the network seen from the mixer nodes, harmonic shunts included
  function automatic thevenin_t mixer_source(rf_params_t p, real f);
    thevenin_t t = series(rf_source(p, f), cx(p.r_sw_a), cx(p.r_sw_b));
    thevenin_t result;
    matrix_t y = matrix_inverse(t.z);
    result.z = matrix_inverse(matrix_add(y, p.y_sh));
    result.emf = apply(result.z, apply(y, t.emf));
    return result;
  endfunction

  // The quads re-radiate the LO harmonics n = -3, 5, -7, 9 ... of their baseband voltages,
  // with a weight 1/n^2 against the fundamental, through their switches into the network,
  // so Y_sh = sum (Z_s(n f_lo) + R_sw)^-1 / n^2, conjugated for negative n. Both quads
  // re-radiate at once and the balun couples them, so Y_sh is a matrix. A resistive
  // source gives the familiar 4.3 (R_s + R_sw) on its diagonal. The tail beyond the last
  // harmonic keeps the last impedance.
  function automatic rf_params_t with_harmonic_shunts(rf_params_t p, real f_lo);
    rf_params_t result = p;
    matrix_t branch;
    real weight, tail = PI * PI / 8.0 - 1.0;
    result.y_sh = diagonal(cx(0.0), cx(0.0));
    for (int n = 3; n <= HARMONICS; n += 2) begin
      thevenin_t t = series(rf_source(p, n * f_lo), cx(p.r_sw_a), cx(p.r_sw_b));
      branch = matrix_inverse(t.z);
      if (n % 4 == 3) branch = matrix_conj(branch);
      weight = 1.0 / (n * n);
      tail -= weight;
      result.y_sh = matrix_add(result.y_sh, matrix_scale(branch, weight));
    end
    result.y_sh = matrix_add(result.y_sh, matrix_scale(branch, tail));
    return result;
  endfunction

  // reflection at the port for one volt of EMF, from the mixer nodes' voltages v_m and the
  // currents i_m into the mixers there, walking back through the network
  function automatic complex_t reflection(rf_params_t p, real f, pair_t v_m, pair_t i_m);
    real omega = 2.0 * PI * f;
    windings_t w = windings(p, f);
    complex_t i_sw_a, i_sw_b, v_rf_a, v_rf_b, i_up_a, v_s1, i_s1, i_s2, i_primary, v_port;

    pair_t i_sh = apply(p.y_sh, v_m);
    i_sw_a = add(i_m.a, i_sh.a);
    i_sw_b = add(i_m.b, i_sh.b);
    v_rf_a = add(v_m.a, scale(i_sw_a, p.r_sw_a));
    v_rf_b = add(v_m.b, scale(i_sw_b, p.r_sw_b));
    i_up_a = add(i_sw_a, mul(cx(0.0, omega * p.c_rf_a), v_rf_a));
    i_s2 = add(i_sw_b, mul(cx(0.0, omega * p.c_rf_b), v_rf_b));
    v_s1 = add(v_rf_a, mul(i_up_a, cx(0.0, -1.0 / (omega * p.c_in))));
    i_s1 = add(i_up_a, mul(cx(0.0, omega * p.c_s1), v_s1));

    i_primary = div(add(cx(1.0), sub(mul(w.j_mutual, i_s1), mul(w.j_mutual, i_s2))), w.z_primary);
    v_port = sub(cx(1.0), scale(i_primary, p.r_port));
    return sub(scale(v_port, 2.0), cx(1.0));
  endfunction

endpackage

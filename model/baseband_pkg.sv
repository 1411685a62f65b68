// one baseband phase: A1 from X1 to Y1, M2 from X1 (AC-coupled gate) and X2 to Z, M3 from
// Y1 to Z; every voltage is the deviation of its node from the quiescent point
package baseband_pkg;

  // port currents of a cell as cubics in two deviations, coefficients in the order
  // 00 10 01 20 11 02 30 21 12 03
  typedef real cubic_t[10];

  typedef struct {
    cubic_t a1_x;
    cubic_t a1_y;
    cubic_t m3_z;
    cubic_t a2_z;
    real a2_z_z;
    real a2_kc;
    real c_x1;
    real c_y1;
    real c_z;
    real c_x2;
  } phase_params_t;

  typedef struct {
    real x1;
    real y1;
    real z;
    real x2;
  } phase_t;

  // the constant term is left out, so the quiescent point is the rest state
  function automatic real cubic(cubic_t c, real u, real w);
    return c[1] * u + c[2] * w
         + c[3] * u * u + c[4] * u * w + c[5] * w * w
         + c[6] * u * u * u + c[7] * u * u * w + c[8] * u * w * w + c[9] * w * w * w;
  endfunction

  // node voltages' rates of change for the mixer currents i_a into X1 and i_b into X2
  function automatic phase_t slope(phase_params_t p, phase_t v, real i_a, real i_b);
    phase_t rate;
    real i_m2 = cubic(p.a2_z, p.a2_kc * v.x1, v.x2) + p.a2_z_z * v.z;

    rate.x1 = (i_a - cubic(p.a1_x, v.x1, v.y1)) / p.c_x1;
    rate.y1 = -cubic(p.a1_y, v.x1, v.y1) / p.c_y1;
    rate.z = (-cubic(p.m3_z, v.y1, v.z) - i_m2) / p.c_z;
    rate.x2 = (i_b + i_m2) / p.c_x2;
    return rate;
  endfunction

endpackage

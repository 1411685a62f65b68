package baseband_pkg;

  // port currents of a cell as cubics in two deviations, coefficients in the order
  // 00 10 01 20 11 02 30 21 12 03
  typedef real cubic_t[10];

  // a port current on an evenly stepped grid of two deviations, read by bilinear
  // interpolation, for the large-signal runs where the cubics no longer hold; beyond the
  // grid it holds its edge, so the runner compares each node's extremes with the grids.
  // M2's table is on its gate and drain against its source, so x2 enters as the source.
  typedef struct {
    real u0;
    real du;
    int nu;
    real w0;
    real dw;
    int nw;
    real origin;
    real value[];
  } table_t;

  typedef struct {
    bit large_signal;
    table_t a1_x_table;
    table_t a1_y_table;
    table_t m3_z_table;
    table_t a2_z_table;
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

  // deviations from the quiescent point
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

  function automatic real lookup(const ref table_t t, input real u, input real w);
    real a = (u - t.u0) / t.du;
    real b = (w - t.w0) / t.dw;
    int i, j;
    a = a < 0.0 ? 0.0 : (a > t.nu - 1.000001 ? t.nu - 1.000001 : a);
    b = b < 0.0 ? 0.0 : (b > t.nw - 1.000001 ? t.nw - 1.000001 : b);
    i = int'($floor(a));
    j = int'($floor(b));
    a -= i;
    b -= j;
    return (1.0 - a) * (1.0 - b) * t.value[i * t.nw + j] + a * (1.0 - b) * t.value[(i + 1) * t.nw + j]
         + (1.0 - a) * b * t.value[i * t.nw + j + 1] + a * b * t.value[(i + 1) * t.nw + j + 1] - t.origin;
  endfunction

  // node voltages' rates of change for the mixer currents i_a into X1 and i_b into X2
  function automatic phase_t slope(const ref phase_params_t p, input phase_t v, input real i_a, input real i_b);
    phase_t rate;
    real i_a1_x, i_a1_y, i_m3, i_m2;

    if (p.large_signal) begin
      i_a1_x = lookup(p.a1_x_table, v.x1, v.y1);
      i_a1_y = lookup(p.a1_y_table, v.x1, v.y1);
      i_m3 = lookup(p.m3_z_table, v.y1, v.z);
      i_m2 = lookup(p.a2_z_table, p.a2_kc * v.x1 - v.x2, v.z - v.x2);
    end else begin
      i_a1_x = cubic(p.a1_x, v.x1, v.y1);
      i_a1_y = cubic(p.a1_y, v.x1, v.y1);
      i_m3 = cubic(p.m3_z, v.y1, v.z);
      i_m2 = cubic(p.a2_z, p.a2_kc * v.x1, v.x2) + p.a2_z_z * v.z;
    end

    rate.x1 = (i_a - i_a1_x) / p.c_x1;
    rate.y1 = -i_a1_y / p.c_y1;
    rate.z = (-i_m3 - i_m2) / p.c_z;
    rate.x2 = (i_b + i_m2) / p.c_x2;
    return rate;
  endfunction

endpackage

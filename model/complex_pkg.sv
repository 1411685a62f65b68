package complex_pkg;

  typedef struct {
    real re;
    real im;
  } complex_t;

  // a pair of phasors, one for each quad (a, b)
  typedef struct {
    complex_t a;
    complex_t b;
  } pair_t;

  typedef struct {
    complex_t aa;
    complex_t ab;
    complex_t ba;
    complex_t bb;
  } matrix_t;

  localparam real PI = 3.14159265358979323846;

  function automatic complex_t cx(real re, real im = 0.0);
    complex_t result;
    result.re = re;
    result.im = im;
    return result;
  endfunction

  function automatic complex_t add(complex_t x, complex_t y);
    return cx(x.re + y.re, x.im + y.im);
  endfunction

  function automatic complex_t sub(complex_t x, complex_t y);
    return cx(x.re - y.re, x.im - y.im);
  endfunction

  function automatic complex_t mul(complex_t x, complex_t y);
    return cx(x.re * y.re - x.im * y.im, x.re * y.im + x.im * y.re);
  endfunction

  function automatic complex_t div(complex_t x, complex_t y);
    real norm = y.re * y.re + y.im * y.im;
    return cx((x.re * y.re + x.im * y.im) / norm, (x.im * y.re - x.re * y.im) / norm);
  endfunction

  function automatic complex_t scale(complex_t x, real factor);
    return cx(factor * x.re, factor * x.im);
  endfunction

  function automatic complex_t expj(real phase);
    return cx($cos(phase), $sin(phase));
  endfunction

  function automatic real magnitude(complex_t x);
    return $sqrt(x.re * x.re + x.im * x.im);
  endfunction

  function automatic complex_t inv(complex_t x);
    return div(cx(1.0), x);
  endfunction

  function automatic pair_t pair(complex_t a, complex_t b);
    pair_t result;
    result.a = a;
    result.b = b;
    return result;
  endfunction

  function automatic pair_t pair_add(pair_t x, pair_t y);
    return pair(add(x.a, y.a), add(x.b, y.b));
  endfunction

  function automatic pair_t pair_scale(pair_t x, complex_t factor);
    return pair(mul(x.a, factor), mul(x.b, factor));
  endfunction

  function automatic matrix_t diagonal(complex_t a, complex_t b);
    matrix_t result;
    result.aa = a;
    result.ab = cx(0.0);
    result.ba = cx(0.0);
    result.bb = b;
    return result;
  endfunction

  function automatic matrix_t matrix_add(matrix_t x, matrix_t y);
    matrix_t result;
    result.aa = add(x.aa, y.aa);
    result.ab = add(x.ab, y.ab);
    result.ba = add(x.ba, y.ba);
    result.bb = add(x.bb, y.bb);
    return result;
  endfunction

  function automatic matrix_t matrix_inverse(matrix_t x);
    matrix_t result;
    complex_t determinant = sub(mul(x.aa, x.bb), mul(x.ab, x.ba));
    result.aa = div(x.bb, determinant);
    result.ab = div(scale(x.ab, -1.0), determinant);
    result.ba = div(scale(x.ba, -1.0), determinant);
    result.bb = div(x.aa, determinant);
    return result;
  endfunction

  function automatic matrix_t matrix_scale(matrix_t x, real factor);
    matrix_t result;
    result.aa = scale(x.aa, factor);
    result.ab = scale(x.ab, factor);
    result.ba = scale(x.ba, factor);
    result.bb = scale(x.bb, factor);
    return result;
  endfunction

  function automatic matrix_t matrix_conj(matrix_t x);
    matrix_t result = x;
    result.aa.im = -x.aa.im;
    result.ab.im = -x.ab.im;
    result.ba.im = -x.ba.im;
    result.bb.im = -x.bb.im;
    return result;
  endfunction

  function automatic pair_t apply(matrix_t x, pair_t v);
    return pair(add(mul(x.aa, v.a), mul(x.ab, v.b)), add(mul(x.ba, v.a), mul(x.bb, v.b)));
  endfunction

endpackage

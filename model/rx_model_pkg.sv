package rx_model_pkg;
  import complex_pkg::*;
  import rf_network_pkg::*;
  import baseband_pkg::*;

  localparam int PHASES = 4;
  localparam int MAX_TONES = 8;

  // Each quad is the ideal four-phase 25% transformer between the complex envelope at
  // its mixer node and its four baseband nodes: v_m = K_V sum x_k e^(-j theta_k) and
  // i_k = K_I Re(i_m e^(j theta_k)), so Z_in = (2 / pi^2) Z_bb.
  localparam real K_V = 1.41421356237309505 / PI;
  localparam real K_I = 1.41421356237309505 / (2.0 * PI);

  typedef struct {
    phase_t phase[PHASES];
  } state_t;

  class rx_model;
    rf_params_t rf;
    phase_params_t bb;
    real f_lo;

    int tones;
    real tone_offset[MAX_TONES];
    complex_t tone_emf[MAX_TONES];
    pair_t tone_norton[MAX_TONES];
    matrix_t y_source;

    state_t state;
    real time_s;
    pair_t v_mixer;
    pair_t i_mixer;

    function new(rf_params_t rf_params, phase_params_t phase_params, real lo, real reference_offset);
      thevenin_t source = mixer_source(rf_params, lo + reference_offset);
      rf = rf_params;
      bb = phase_params;
      f_lo = lo;
      y_source = matrix_inverse(source.z);
      tones = 0;
      time_s = 0.0;
      foreach (state.phase[k]) state.phase[k] = '{default: 0.0};
    endfunction

    // a tone at f_lo + offset, EMF amplitude in volts, with its own short-circuit current
    function void add_tone(real offset, real emf, real phase = 0.0);
      thevenin_t source = mixer_source(rf, f_lo + offset);
      tone_offset[tones] = offset;
      tone_emf[tones] = scale(expj(phase), emf);
      tone_norton[tones] = apply(matrix_inverse(source.z), source.emf);
      tones++;
    endfunction

    function pair_t envelope(state_t s);
      pair_t v = pair(cx(0.0), cx(0.0));
      for (int k = 0; k < PHASES; k++) begin
        complex_t turn = expj(-k * PI / 2.0);
        v.a = add(v.a, scale(turn, K_V * s.phase[k].x1));
        v.b = add(v.b, scale(turn, K_V * s.phase[k].x2));
      end
      return v;
    endfunction

    function pair_t mixer_current(pair_t v, real t);
      pair_t drive = pair(cx(0.0), cx(0.0));
      for (int n = 0; n < tones; n++)
        drive = pair_add(drive, pair_scale(tone_norton[n], mul(tone_emf[n], expj(2.0 * PI * tone_offset[n] * t))));
      return pair_add(drive, pair_scale(apply(y_source, v), cx(-1.0)));
    endfunction

    function state_t slope(state_t s, real t);
      state_t rate;
      pair_t i_m = mixer_current(envelope(s), t);
      for (int k = 0; k < PHASES; k++) begin
        complex_t turn = expj(k * PI / 2.0);
        rate.phase[k] = baseband_pkg::slope(bb, s.phase[k], K_I * mul(i_m.a, turn).re,
                                            K_I * mul(i_m.b, turn).re);
      end
      return rate;
    endfunction

    function state_t advance(state_t s, state_t rate, real dt);
      state_t result;
      for (int k = 0; k < PHASES; k++) begin
        result.phase[k].x1 = s.phase[k].x1 + dt * rate.phase[k].x1;
        result.phase[k].y1 = s.phase[k].y1 + dt * rate.phase[k].y1;
        result.phase[k].z = s.phase[k].z + dt * rate.phase[k].z;
        result.phase[k].x2 = s.phase[k].x2 + dt * rate.phase[k].x2;
      end
      return result;
    endfunction

    // one step of Heun's method
    function void step(real dt);
      state_t first = slope(state, time_s);
      state_t second = slope(advance(state, first, dt), time_s + dt);
      state = advance(advance(state, first, dt / 2.0), second, dt / 2.0);
      time_s += dt;
      v_mixer = envelope(state);
      i_mixer = mixer_current(v_mixer, time_s);
    endfunction

    function real output_i();
      return state.phase[0].z - state.phase[2].z;
    endfunction

    function real output_q();
      return state.phase[1].z - state.phase[3].z;
    endfunction

  endclass

endpackage

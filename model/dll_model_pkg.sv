package dll_model_pkg;

  // 64-bit linear congruential generator (Knuth's MMIX constants)
  function automatic longint unsigned next_state(input longint unsigned state);
    return state * 64'd6364136223846793005 + 64'd1442695040888963407;
  endfunction

  function automatic real uniform(input longint unsigned state);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // standard normal by Box-Muller from two successive states
  function automatic real gauss(input longint unsigned state);
    real u1, u2;
    u1 = uniform(next_state(state));
    u2 = uniform(next_state(next_state(state)));
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real clip(input real x, input real lo, input real hi);
    return (x < lo) ? lo : (x > hi) ? hi : x;
  endfunction

endpackage

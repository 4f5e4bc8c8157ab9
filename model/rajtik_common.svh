// parameter at the present temperature, by quadratic interpolation through -40, 27 and 125 C
`define TQ(name) tq(name``_0, name``_1, name``_2)

function automatic real tq(input real at_m40, input real at_27, input real at_125);
  real t;
  t = tb.env.temp_c;
  tq = at_m40 * (t - 27.0) * (t - 125.0) / (67.0 * 165.0)
     - at_27 * (t + 40.0) * (t - 125.0) / (67.0 * 98.0)
     + at_125 * (t + 40.0) * (t - 27.0) / (165.0 * 98.0);
endfunction

function automatic real seconds_to_ps(input real seconds);
  seconds_to_ps = seconds * 1.0e12;
endfunction

function automatic real clip(input real value, input real low, input real high);
  clip = value < low ? low : (value > high ? high : value);
endfunction

`timescale 1ps/1fs

module rajtik_env;
  real temp_c = 27.0;
  real f_scale = 1.0;
  real kvp_scale = 1.0;
endmodule

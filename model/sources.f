model/rajtik_env.sv
model/bias.sv
model/pfd.sv
model/cpi.sv
model/cpp.sv
model/lpf.sv
model/vctl.sv
model/ring.sv
model/d2s.sv
model/div2.sv
model/cnt.sv
model/cmpl.sv
model/cmph.sv
model/obuf.sv
model/rajtik_pll.sv

window comparators cmpl and cmph, decisions at 5 mV, kick on vint, pulse width, power
.include $ROOT/spice/wl_cmpl.spice
.include $ROOT/spice/wl_cmph.spice

.param vtl={0.34*vdd} vth={0.66*vdd} step=5m
.param period=160n edge=20n

* supplies, the measured pair on its own rails
vdd vdd 0 {vdd}
vdd_lo vdd_lo 0 {vdd}
vdd_hi vdd_hi 0 {vdd}
vhalf half 0 {vdd/2}

* cmpck at ref/8 through a kit buffer
vck ck_src 0 pulse(0 {vdd} {edge} 100p 100p {period/2-100p} {period})
xckbuf ck ck_src vdd 0 sg13g2_buf_2

* vint sources, 10 kohm into 10 pF as the integral node
vint_la vint_la_src 0 {vtl+step}
vint_lb vint_lb_src 0 {vtl-step}
vint_ha vint_ha_src 0 {vth+step}
vint_hb vint_hb_src 0 {vth-step}
rint_la vint_la_src vint_la 10k
rint_lb vint_lb_src vint_lb 10k
rint_ha vint_ha_src vint_ha 10k
rint_hb vint_hb_src vint_hb 10k
cint_la vint_la 0 10p
cint_lb vint_lb 0 10p
cint_ha vint_ha 0 10p
cint_hb vint_hb 0 10p

* ladder taps, 30 kohm with 1 pF
* each tap starts 10 mV on the far side of vint and moves to its value after two clocks,
* so every comparator must flip its latch once; vint itself never moves
vref_la vref_la_src 0 pwl(0 {vtl+2*step} 340n {vtl+2*step} 350n {vtl})
vref_lb vref_lb_src 0 pwl(0 {vtl-2*step} 340n {vtl-2*step} 350n {vtl})
vref_ha vref_ha_src 0 pwl(0 {vth+2*step} 340n {vth+2*step} 350n {vth})
vref_hb vref_hb_src 0 pwl(0 {vth-2*step} 340n {vth-2*step} 350n {vth})
rref_la vref_la_src vref_la 30k
rref_lb vref_lb_src vref_lb 30k
rref_ha vref_ha_src vref_ha 30k
rref_hb vref_hb_src vref_hb 30k
cref_la vref_la 0 1p
cref_lb vref_lb 0 1p
cref_ha vref_ha 0 1p
cref_hb vref_hb 0 1p

* comparators with wire loads
xlo_above vdd_lo 0 ck vref_la vint_la out_la cmpl
xlo_below vdd 0 ck vref_lb vint_lb out_lb cmpl
xhi_above vdd_hi 0 ck vint_ha vref_ha out_ha cmph
xhi_below vdd 0 ck vint_hb vref_hb out_hb cmph
xwl_la ck vref_la vint_la out_la 0 wl_cmpl
xwl_lb ck vref_lb vint_lb out_lb 0 wl_cmpl
xwl_ha ck vint_ha vref_ha out_ha 0 wl_cmph
xwl_hb ck vint_hb vref_hb out_hb 0 wl_cmph

* logic inputs as load
xld_la nc_la out_la vdd 0 sg13g2_inv_1
xld_lb nc_lb out_lb vdd 0 sg13g2_inv_1
xld_ha nc_ha out_ha vdd 0 sg13g2_inv_1
xld_hb nc_hb out_hb vdd 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1
tran 0.5n 1300n
let h = v(half)[0]

* decisions, before and after the taps move
meas tran la_pre find v(out_la) at=330n
meas tran la_1 find v(out_la) at=1130n
meas tran la_2 find v(out_la) at=1290n
meas tran lb_pre find v(out_lb) at=330n
meas tran lb_1 find v(out_lb) at=1130n
meas tran lb_2 find v(out_lb) at=1290n
meas tran ha_pre find v(out_ha) at=330n
meas tran ha_1 find v(out_ha) at=1130n
meas tran ha_2 find v(out_ha) at=1290n
meas tran hb_pre find v(out_hb) at=330n
meas tran hb_1 find v(out_hb) at=1130n
meas tran hb_2 find v(out_hb) at=1290n
let lo_above_ok = (la_pre gt h) and (la_1 lt h) and (la_2 lt h)
let lo_below_ok = (lb_pre lt h) and (lb_1 gt h) and (lb_2 gt h)
let hi_above_ok = (ha_pre lt h) and (ha_1 gt h) and (ha_2 gt h)
let hi_below_ok = (hb_pre gt h) and (hb_1 lt h) and (hb_2 lt h)

* kick over the last full period, against vint before the first clock
let kick_la = abs(v(vint_la) - v(vint_la)[0])
let kick_lb = abs(v(vint_lb) - v(vint_lb)[0])
let kick_ha = abs(v(vint_ha) - v(vint_ha)[0])
let kick_hb = abs(v(vint_hb) - v(vint_hb)[0])
meas tran area_la integ kick_la from=1135n to=1295n
meas tran area_lb integ kick_lb from=1135n to=1295n
meas tran area_ha integ kick_ha from=1135n to=1295n
meas tran area_hb integ kick_hb from=1135n to=1295n
let kick_mv_ns = max(max(area_la, area_lb), max(area_ha, area_hb)) * 1e12

* evaluation pulse of the last clock
meas tran eval_h trig v(xhi_above.eval) val=$&h rise=8 targ v(xhi_above.eval) val=$&h fall=8
meas tran eval_l trig v(xlo_above.evalb) val=$&h fall=8 targ v(xlo_above.evalb) val=$&h rise=8
let t_eval_ns = max(eval_h, eval_l) * 1e9

* one cmpl and one cmph over the last period
meas tran i_lo avg i(vdd_lo) from=1135n to=1295n
meas tran i_hi avg i(vdd_hi) from=1135n to=1295n
let power_uw = -(i_lo + i_hi) * h * 2e6

echo "lo_above_ok = $&lo_above_ok"
echo "lo_below_ok = $&lo_below_ok"
echo "hi_above_ok = $&hi_above_ok"
echo "hi_below_ok = $&hi_below_ok"
echo "kick_mv_ns = $&kick_mv_ns"
echo "t_eval_ns = $&t_eval_ns"
echo "power_uw = $&power_uw"
.endc
.end

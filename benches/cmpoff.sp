comparator offset, vint ramped across the threshold while clocking
.include $ROOT/spice/wl_cmpl.spice
.include $ROOT/spice/wl_cmph.spice

.param vtl={0.34*vdd} vth={0.66*vdd}
.param period=80n edge=20n clocks=32 span=24m
.param tramp={clocks*period}

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* cmpck through a kit buffer
* the clock runs at twice the rate of cmpck to keep a sample short. the gates still settle for
* about three time constants of the input isolation between decisions
* 200 ps edges behind 200 ohm keep trap from stalling inside the buffer at an edge, which
* voided a mismatch sample now and then
vck ck_drv 0 pulse(0 {vdd} {edge} 200p 200p {period/2-200p} {period})
rck ck_drv ck_src 200
xckbuf ck ck_src vdd 0 sg13g2_buf_2

* vint ramps by 1.5 mV a clock toward and past each threshold, 10 kohm into 10 pF as in the cmp bench
vint_l vint_l_src 0 pwl(0 {vtl+span} {edge} {vtl+span} {edge+tramp} {vtl-span})
vint_h vint_h_src 0 pwl(0 {vth-span} {edge} {vth-span} {edge+tramp} {vth+span})
rint_l vint_l_src vint_l 10k
rint_h vint_h_src vint_h 10k
cint_l vint_l 0 10p
cint_h vint_h 0 10p

* ladder taps, 30 kohm with 1 pF
vref_l vref_l_src 0 {vtl}
vref_h vref_h_src 0 {vth}
rref_l vref_l_src vref_l 30k
rref_h vref_h_src vref_h 30k
cref_l vref_l 0 1p
cref_h vref_h 0 1p

xlo vdd 0 ck vref_l vint_l out_l cmpl
xhi vdd 0 ck vint_h vref_h out_h cmph
xwl_l ck vref_l vint_l out_l 0 wl_cmpl
xwl_h ck vint_h vref_h out_h 0 wl_cmph
xld_l nc_l out_l vdd 0 sg13g2_inv_1
xld_h nc_h out_h vdd 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1
* the step is capped at 1 ns because trap stalled on the clock buffer at an edge in one slow sample
tran 2n 2600n 0 1n
let h = v(half)[0]
let per = 80e-9
let t0 = 20e-9

* first rise of out after the first two clocks have cleared the latch
meas tran t_l when v(out_l)=$&h rise=1 from=180n
meas tran t_h when v(out_h)=$&h rise=1 from=180n

* trip point between the deciding edge and the one before, read at the pins 1 ns ahead of each
let at_l = t0 + floor((t_l - t0)/per)*per - 1e-9
let at_lp = at_l - per
let at_h = t0 + floor((t_h - t0)/per)*per - 1e-9
let at_hp = at_h - per
let diff_l = v(vint_l) - v(vref_l)
let diff_h = v(vint_h) - v(vref_h)
meas tran dl find diff_l at=$&at_l
meas tran dlp find diff_l at=$&at_lp
meas tran dh find diff_h at=$&at_h
meas tran dhp find diff_h at=$&at_hp
let offset_lo_mv = (dl + dlp)*500
let offset_hi_mv = (dh + dhp)*500

echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
.endc
.end

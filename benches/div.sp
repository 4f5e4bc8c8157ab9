Rajtik feedback path: d2s, div2 chain and cnt from a ring phase pair

.include $ROOT/spice/wl_d2s.spice
.include $ROOT/spice/wl_div2.spice
.include $ROOT/spice/wl_cnt.spice

.param fsrc = 600e6
.param swing = 0.4
.param edge = {min(0.45/fsrc, 250p)}
.option method=trap

* supplies, one per block for power
vd2s vdd_d2s 0 {vdd}
vdiv vdd_div 0 {vdd}
vcnt vdd_cnt 0 {vdd}
vload vdd_load 0 {vdd}
vhalf half 0 {vdd/2}

* ring phase pair with its source impedance and node load
vinp srcp 0 pulse({vdd/2-swing} {vdd/2+swing} 0 {edge} {edge} {0.5/fsrc-edge} {1/fsrc})
vinn srcn 0 pulse({vdd/2+swing} {vdd/2-swing} 0 {edge} {edge} {0.5/fsrc-edge} {1/fsrc})
rinp srcp inp 1k
rinn srcn inn 1k
cinp inp 0 15f
cinn inn 0 15f

* modulus /4, /5 and /6 in turn (36 ns, 43 ns, 49 ns)
vdiv1 div1_src 0 pwl(0 0 79n 0 79.1n {vdd} 1u {vdd})
vdiv0 div0_src 0 pwl(0 0 36n 0 36.1n {vdd} 79n {vdd} 79.1n 0 1u 0)
rdiv1 div1_src div1 300
rdiv0 div0_src div0 300

xd2s vdd_d2s 0 inp inn ck d2s
xwl_d2s inp inn ck 0 wl_d2s

xdiv vdd_div 0 ck q qb div2
xwl_div ck q qb 0 wl_div2
xcnt vdd_cnt 0 q div1 div0 fb cnt
xwl_cnt q div1 div0 fb 0 wl_cnt

* tap chain
xtap1 vdd_div 0 q q2 qb2 div2
xwl_tap1 q q2 qb2 0 wl_div2
xtap2 vdd_div 0 q2 tap qb3 div2
xwl_tap2 q2 tap qb3 0 wl_div2

* inv_1 input matches the flip-flop clock pins of pfd and the tap counter
xfbload fb_load fb vdd_load 0 sg13g2_inv_1
xtapload tap_load tap vdd_load 0 sg13g2_inv_1

.control
set num_threads=1

tran 33p 128n 0 33p
meas tran tper_a when v(srcp)=v(half) rise=5
meas tran tper_b when v(srcp)=v(half) rise=70
meas tran fb4_a when v(fb)=v(half) rise=1 td=8n
meas tran fb4_b when v(fb)=v(half) rise=2 td=8n
meas tran fb5_a when v(fb)=v(half) rise=1 td=44n
meas tran fb5_b when v(fb)=v(half) rise=2 td=44n
meas tran fb6_a when v(fb)=v(half) rise=1 td=87n
meas tran fb6_b when v(fb)=v(half) rise=2 td=87n
meas tran tap_a when v(tap)=v(half) rise=1 td=8n
meas tran tap_b when v(tap)=v(half) rise=8 td=8n
meas tran i_d2s avg i(vd2s) from=88n to=128n
meas tran i_div avg i(vdiv) from=88n to=128n
meas tran i_cnt avg i(vcnt) from=88n to=128n
let vsup = v(vdd_load)[0]
let tper = (tper_b - tper_a)/65
let fb_ratio_4 = (fb4_b - fb4_a)/tper
let fb_ratio_5 = (fb5_b - fb5_a)/tper
let fb_ratio_6 = (fb6_b - fb6_a)/tper
let tap_ratio = (tap_b - tap_a)/7/tper
let d2s_power_uw = -1e6*vsup*i_d2s
let power_uw = -1e6*vsup*(i_d2s + i_div + i_cnt)
echo "fb_ratio_4 = $&fb_ratio_4"
echo "fb_ratio_5 = $&fb_ratio_5"
echo "fb_ratio_6 = $&fb_ratio_6"
echo "tap_ratio = $&tap_ratio"
echo "d2s_power_uw = $&d2s_power_uw"
echo "power_uw = $&power_uw"
.endc

.end

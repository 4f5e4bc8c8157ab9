pfd bench: both-on time at zero phase error, pulse widths at 1 ns lead and lag, aligned-cycle charge across the integral window
.include $ROOT/spice/wl_pfd.spice
.include $ROOT/spice/wl_cpi.spice
.include $ROOT/spice/wl_cpp.spice
.include $ROOT/spice/wl_lpf.spice

vdd VDD 0 {vdd}

* ref at 50 MHz, fb aligned for two cycles, then 1 ns late for two, then 1 ns early for two
vref ref0 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb fb0 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 46n 0 46.1n {vdd} 56n {vdd} 56.1n 0
+ 66n 0 66.1n {vdd} 76n {vdd} 76.1n 0
+ 84n 0 84.1n {vdd} 94n {vdd} 94.1n 0
+ 104n 0 104.1n {vdd} 114n {vdd} 114.1n 0)
ven en0 0 pwl(0 0 1n 0 1.1n {vdd})
xbref REF ref0 VDD 0 sg13g2_buf_2
xbfb FB fb0 VDD 0 sg13g2_buf_2
xben EN en0 VDD 0 sg13g2_buf_2

xdut VDD 0 REF FB EN UP UPB DN DNB pfd
xwl REF FB EN UP UPB DN DNB 0 wl_pfd

* both pumps as the load
iref VDD IREF 5u
xmref IREF IREF 0 0 sg13_lv_nmos w=2u l=2u ng=1
vtl VTL 0 {0.34*vdd}
vmid VMID 0 {0.50*vdd}
vth VTH 0 {0.66*vdd}
vint VINT 0 {0.50*vdd}
xcpi VDD 0 UP UPB DN DNB 0 0 0 0 VDD VDD 0 IREF VTL VMID VTH VINT cpi
xwli UP UPB DN DNB 0 0 0 0 VDD VDD 0 IREF VTL VMID VTH VINT 0 wl_cpi
xcpp VDD 0 UP UPB DN DNB 0 0 0 VDD VDD 0 IREF VPROP cpp
xwlp UP UPB DN DNB 0 0 0 VDD VDD 0 IREF VPROP 0 wl_cpp
xlpf VDD 0 VINT VPROP lpf
xwlf VINT VPROP 0 wl_lpf

* the aligned cycle's net charge is a few tens of aC, far below the default charge tolerance
.option method=trap chgtol=1e-16
.control
set num_threads=1
tran 20p 110n
let half = 0.5 * v(vdd)[0]
set h = "$&half"

* aligned cycle at 25 ns
meas tran ur when v(up) = $h rise = 1 td = 24n
meas tran uf when v(up) = $h fall = 1 td = 24n
meas tran dr when v(dn) = $h rise = 1 td = 24n
meas tran df when v(dn) = $h fall = 1 td = 24n
let bothon_ns = (min(uf, df) - max(ur, dr)) * 1e9
echo "bothon_ns = $&bothon_ns"

* net up charge of the aligned cycle, as a phase lead at 3 uA
meas tran qnet integ i(vint) from = 24n to = 44n
let offset_ps = qnet / 3u * 1e12
echo "offset_ps = $&offset_ps"

* second lead cycle at 65 ns, second lag cycle at 105 ns
meas tran lr when v(up) = $h rise = 1 td = 64n
meas tran lf when v(up) = $h fall = 1 td = 64n
meas tran gr when v(dn) = $h rise = 1 td = 103n
meas tran gf when v(dn) = $h fall = 1 td = 103n
let up_lead_ns = (lf - lr) * 1e9
let dn_lag_ns = (gf - gr) * 1e9
echo "up_lead_ns = $&up_lead_ns"
echo "dn_lag_ns = $&dn_lag_ns"

* first aligned cycle with vint at 0.30, 0.34, 0.66 and 0.70 of vdd
let supply = v(vdd)[0]
set supply = "$&supply"

let level = 0.30 * $supply
alter vint dc = $&level
tran 20p 24n
meas tran q30 integ i(vint) from = 4n to = 24n
let offset_030 = q30 / 3u * 1e12
echo "offset_030_ps = $&offset_030"

let level = 0.34 * $supply
alter vint dc = $&level
tran 20p 24n
meas tran q34 integ i(vint) from = 4n to = 24n
let offset_034 = q34 / 3u * 1e12
echo "offset_034_ps = $&offset_034"

let level = 0.66 * $supply
alter vint dc = $&level
tran 20p 24n
meas tran q66 integ i(vint) from = 4n to = 24n
let offset_066 = q66 / 3u * 1e12
echo "offset_066_ps = $&offset_066"

let level = 0.70 * $supply
alter vint dc = $&level
tran 20p 24n
meas tran q70 integ i(vint) from = 4n to = 24n
let offset_070 = q70 / 3u * 1e12
echo "offset_070_ps = $&offset_070"
.endc
.end

* vctl: converter slopes at vmid, proportional against integral, read in one ring footer unit
.include $ROOT/spice/wl_vctl.spice

vdd vdd 0 {vdd}

* bias and controls
ibias vdd nbias 10u
xmbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1
vmid vmid 0 {0.5*vdd}
vint vint 0 {0.5*vdd}
vprop vprop 0 {0.5*vdd}

* device under test, read in one footer unit of the ring
xdut vdd 0 vint vprop vmid nbias vcn vcp vctl
xwl vint vprop vmid nbias vcn vcp 0 wl_vctl
xunit ictl vcn 0 0 sg13_lv_nmos w=3u l=0.26u ng=1
vunit ictl 0 {0.5*vdd}

.option method=trap
.control
set num_threads=1

op
let vsup = v(vdd)
let half = 0.5 * vsup
let step = 0.02 * vsup
let i0 = abs(i(vunit))
set vsup_s = "$&vsup"
set half_s = "$&half"
set step_s = "$&step"
set i0_s = "$&i0"

* integral slope, vint at vmid +/- 2% of vdd
let vhi = $half_s + $step_s
let vlo = $half_s - $step_s
set vhi_s = "$&vhi"
set vlo_s = "$&vlo"
alter vint dc = $vhi_s
op
let ihi = abs(i(vunit))
set ihi_s = "$&ihi"
alter vint dc = $vlo_s
op
let ilo = abs(i(vunit))
let si = ($ihi_s - ilo) / (2 * $step_s)
set si_s = "$&si"
alter vint dc = $half_s

* proportional slope, vprop the same
alter vprop dc = $vhi_s
op
let ihi = abs(i(vunit))
set ihi_s = "$&ihi"
alter vprop dc = $vlo_s
op
let ilo = abs(i(vunit))
let sp = ($ihi_s - ilo) / (2 * $step_s)
alter vprop dc = $half_s

let ki_ua_v = $si_s * 1e6
let kp_ua_v = sp * 1e6
let kp_ki_ratio = sp / $si_s
let ivcn_ua = $i0_s * 1e6
echo "ki_ua_v = $&ki_ua_v"
echo "kp_ua_v = $&kp_ua_v"
echo "kp_ki_ratio = $&kp_ki_ratio"
echo "ivcn_ua = $&ivcn_ua"
.endc

.end

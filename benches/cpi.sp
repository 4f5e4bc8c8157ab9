cpi bench: current over the integral window, trim scale, preset time
.include $ROOT/spice/wl_cpi.spice
.param fr=0.5 hold=0 up=0 dn=0 t3=0 t2=1 t1=1 t0=0

vdd VDD 0 {vdd}

* pump reference
iref VDD IREF 5u
xmref IREF IREF 0 0 sg13_lv_nmos w=2u l=2u ng=1

* ladder
vtl VTL 0 {0.34*vdd}
vmid VMID 0 {0.50*vdd}
vth VTH 0 {0.66*vdd}

* static controls through 300 ohm
vup up0 0 {up*vdd}
vupb upb0 0 {(1-up)*vdd}
vdn dn0 0 {dn*vdd}
vdnb dnb0 0 {(1-dn)*vdd}
vt3 t30 0 {t3*vdd}
vt2 t20 0 {t2*vdd}
vt1 t10 0 {t1*vdd}
vt0 t00 0 {t0*vdd}
rup up0 UP 300
rupb upb0 UPB 300
rdn dn0 DN 300
rdnb dnb0 DNB 300
rt3 t30 TRIM3 300
rt2 t20 TRIM2 300
rt1 t10 TRIM1 300
rt0 t00 TRIM0 300
vhold hold0 0 {hold*vdd}
rhold hold0 HOLD 300
rp1 0 P1 300
rp0 0 P0 300

* pump into a forced vint
xdut VDD 0 UP UPB DN DNB HOLD P1 P0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VTL VMID VTH VINT cpi
xwl UP UPB DN DNB HOLD P1 P0 TRIM3 TRIM2 TRIM1 TRIM0 IREF VTL VMID VTH VINT 0 wl_cpi
vint VINT 0 {fr*vdd}

* preset of 12 pF from 0 V, hold asserted
vhold2 hold20 0 {vdd}
vpre PRE0 0 pulse(0 {vdd} 10n 100p 100p 1 2)
rhold2 hold20 HOLD2 300
rpre PRE0 PRE 300
xpre VDD 0 0 VDD 0 VDD HOLD2 0 PRE 0 VDD VDD 0 IREF VTL VMID VTH VPRE cpi
xwl2 0 VDD 0 VDD HOLD2 0 PRE 0 VDD VDD 0 IREF VTL VMID VTH VPRE 0 wl_cpi
cpre VPRE 0 12p ic=0

.option method=trap
.control
set num_threads=1

* up and down over the window
set worst = 0
foreach f 0.30 0.40 0.50 0.60 0.70
  alterparam fr = $f
  alterparam up = 1
  alterparam dn = 0
  reset
  op
  let iu = i(vint)
  set iu_s = "$&iu"
  alterparam up = 0
  alterparam dn = 1
  reset
  op
  let id = -i(vint)
  let mm = 200 * abs($iu_s - id) / ($iu_s + id)
  echo "window $f up $iu_s down $&id mismatch $&mm"
  if mm > $worst
    set worst = "$&mm"
  end
  if $f = 0.50
    set iup_s = "$iu_s"
    set idn_s = "$&id"
  end
end
let iup_ua = $iup_s * 1e6
let idn_ua = $idn_s * 1e6
let mismatch_pct = $worst
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"

* trim ends at vmid
alterparam fr = 0.5
alterparam up = 1
alterparam dn = 0
alterparam t2 = 0
alterparam t1 = 0
reset
op
let i_trim0_ua = i(vint) * 1e6
let trim0_pct = 100 * i_trim0_ua / $iup_s / 1e6
set trim0_s = "$&trim0_pct"
echo "i_trim0_ua = $&i_trim0_ua"
alterparam t3 = 1
alterparam t2 = 1
alterparam t1 = 1
alterparam t0 = 1
reset
op
let i_trim15_ua = i(vint) * 1e6
let trim15_pct = 100 * i_trim15_ua / $iup_s / 1e6
let trim0_pct = $trim0_s
echo "i_trim15_ua = $&i_trim15_ua"
echo "trim0_pct = $&trim0_pct"
echo "trim15_pct = $&trim15_pct"

* hold
alterparam hold = 1
reset
op
let i_hold_na = abs(i(vint)) * 1e9
echo "i_hold_na = $&i_hold_na"

* preset
alterparam up = 0
reset
tran 1n 1.2u uic
let target = 0.5 * v(vdd)[0] - 5m
set target_s = "$&target"
meas tran tpre when v(vpre) = $target_s cross = 1
let preset_ns = (tpre - 10n) * 1e9
echo "preset_ns = $&preset_ns"
.endc
.end

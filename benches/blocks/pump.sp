pump development bench: charge per comparison, matching, hold, preset, filter
* ==============================================================================
* pump.sp  charge pump into the loop filter at one corner
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pump.spice
.include ../../cells/lpf.spice
.param vdd=1.8
.temp 27
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* PFD output model, one complementary pair from two inverters
* ------------------------------------------------------------------------------
.subckt pfdout in out outb vdd vss
rin  in   gate 100
xp1  outb gate vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn1  outb gate vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2  out  outb vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn2  out  outb vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw1  outb vss 5f
cw2  out  vss 5f
.ends pfdout

* ------------------------------------------------------------------------------
* Supplies, bias and logic levels
* ------------------------------------------------------------------------------
vsup   vdd   0 {vdd}
vhigh  high  0 {vdd}
vcode0 c0    0 {vdd}
vcode1 c1    0 0
vcode2 c2    0 {vdd}
vcode3 c3    0 0

* ------------------------------------------------------------------------------
* Static copies, vctrl forced: up held, dn held, idle with its own supply
* ------------------------------------------------------------------------------
vforce force 0 1.0
vmup   force fu 0
vmdn   force fd 0
vmidle force fi 0
ibu    vdd  ibu 10u
ibd    vdd  ibd 10u
ibi    vdd  ibi 10u
vsupi  vddi 0 {vdd}
xsu  high 0    0    high  c0 c1 c2 c3  high 0 fu ibu vdd  0 pump
xsd  0    high high 0     c0 c1 c2 c3  high 0 fd ibd vdd  0 pump
xsi  0    high 0    high  c0 c1 c2 c3  high 0 fi ibi vddi 0 pump

* ------------------------------------------------------------------------------
* Charge per comparison, code 5, filter precharged to 0.6, 1.0 and 1.3 V
* ------------------------------------------------------------------------------
* comparisons every 20 ns: none, up 200 ps, up 1 ns, dn 200 ps, dn 1 ns, both 200 ps
vupin  upin 0 pwl(0 0 22n 0 22.06n {vdd} 22.2n {vdd} 22.26n 0 42n 0 42.06n {vdd} 43n {vdd} 43.06n 0
+                 102n 0 102.06n {vdd} 102.2n {vdd} 102.26n 0)
vdnin  dnin 0 pwl(0 0 62n 0 62.06n {vdd} 62.2n {vdd} 62.26n 0 82n 0 82.06n {vdd} 83n {vdd} 83.06n 0
+                 102n 0 102.06n {vdd} 102.2n {vdd} 102.26n 0)

.subckt chargecase upin dnin high c0 c2 lo vctrl vdd vss
xu   upin up upb vdd vss pfdout
xd   dnin dn dnb vdd vss pfdout
ib   vdd  ib 10u
xp   up upb dn dnb c0 lo c2 lo high lo out ib vdd vss pump
vm   out  vctrl 0
xf   vctrl vdd vss lpf
.ends chargecase

xq06 upin dnin high high high 0 q06 vdd 0 chargecase
xq10 upin dnin high high high 0 q10 vdd 0 chargecase
xq13 upin dnin high high high 0 q13 vdd 0 chargecase
.ic v(q06)=0.6 v(xq06.xf.zero)=0.6 v(q10)=1.0 v(xq10.xf.zero)=1.0 v(q13)=1.3 v(xq13.xf.zero)=1.3

* ------------------------------------------------------------------------------
* Hold, en low with 1 ns dn pulses every 20 ns
* ------------------------------------------------------------------------------
vhdn  hdnin 0 pulse(0 {vdd} 30n 60p 60p 940p 20n 52)
xhu   0 hup hupb vdd 0 pfdout
xhd   hdnin hdn hdnb vdd 0 pfdout
ibh   vdd ibh 10u
xph   hup hupb hdn hdnb high 0 high 0 0 0 hold ibh vdd 0 pump
xfh   hold vdd 0 lpf
.ic v(hold)=1.0 v(xfh.zero)=1.0

* ------------------------------------------------------------------------------
* Preset from either rail, pre high from 20 ns to 5 us
* ------------------------------------------------------------------------------
vpre   pre 0 pwl(0 0 20n 0 20.06n {vdd} 5u {vdd} 5.00006u 0)
ibp0   vdd ibp0 10u
ibp1   vdd ibp1 10u
xpp0   0 high 0 high high 0 high 0 0 pre from0 ibp0 vdd 0 pump
xpp1   0 high 0 high high 0 high 0 0 pre from1 ibp1 vdd 0 pump
xfp0   from0 vdd 0 lpf
xfp1   from1 vdd 0 lpf
.ic v(from0)=0 v(xfp0.zero)=0 v(from1)={vdd} v(xfp1.zero)={vdd}

* ------------------------------------------------------------------------------
* Filter alone, driven by an ac current
* ------------------------------------------------------------------------------
iac    0 lone dc 0 ac 1
rdc    lone 0 1g
xlone  lone vdd 0 lpf

.control
set num_threads=1
option noinit

* static currents at code 5
op
let iup = i(vmup)
let idn = -i(vmdn)
let icp = (iup + idn) / 2
let power = -i(vsupi) * $&vsupply
let ofs = v(xsi.dummy) - v(fi)
let icp_up_ua = iup * 1e6
let icp_dn_ua = idn * 1e6
let power_mw = power * 1e3
let dummy_offset_mv = ofs * 1e3
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "dummy_offset_mv = $&dummy_offset_mv"
echo "power_mw = $&power_mw"
set icp5 = "$&icp"

* compliance, vctrl 0.5 to 1.3 V
dc vforce 0.5 1.3 0.05
let su = i(vmup)
let sd = -i(vmdn)
let nominal = 30e-6 * $&vsupply / 1.8
let mis = vecmax(abs(sd - su) / nominal) * 100
let devu = vecmax(abs(su - nominal) / nominal) * 100
let devd = vecmax(abs(sd - nominal) / nominal) * 100
let dev = devu
if devd > devu
  let dev = devd
end
echo "mismatch_max_pct = $&mis"
echo "deviation_max_pct = $&dev"

* code 0 and 15
alter vcode0 dc=0
alter vcode2 dc=0
op
let icp0 = (i(vmup) - i(vmdn)) / 2
let icp_code0_ua = icp0 * 1e6
echo "icp_code0_ua = $&icp_code0_ua"
alter vcode0 dc=$&vsupply
alter vcode1 dc=$&vsupply
alter vcode2 dc=$&vsupply
alter vcode3 dc=$&vsupply
op
let icp15 = (i(vmup) - i(vmdn)) / 2
let icp_code15_ua = icp15 * 1e6
echo "icp_code15_ua = $&icp_code15_ua"
alter vcode1 dc=0
alter vcode3 dc=0

* filter values
ac lin 1 100 100
let ylow = 1 / v(lone)
let clow = imag(ylow) / (2 * pi * 100)
set ctotal = "$&clow"
ac lin 1 100meg 100meg
let yhigh = 1 / v(lone)
let r_filter = 1 / real(yhigh)
let c2_filter = imag(yhigh) / (2 * pi * 100e6)
let c1_filter = $ctotal - c2_filter
let r_filter_kohm = r_filter / 1e3
let c1_pf = c1_filter * 1e12
let c2_pf = c2_filter * 1e12
let icp_r_v = $icp5 * r_filter
set c1value = "$&c1_filter"
set c2value = "$&c2_filter"
echo "r_filter_kohm = $&r_filter_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "icp_r_v = $&icp_r_v"

* transients
tran 10p 5.4u 0 1n

* charge per comparison
let half = $&vsupply / 2
meas tran t_up_rise1 when v(xq10.upb)=half fall=1
meas tran t_up_fall1 when v(xq10.upb)=half rise=1
meas tran t_up_rise2 when v(xq10.upb)=half fall=2
meas tran t_up_fall2 when v(xq10.upb)=half rise=2
let width_short_ps = (t_up_fall1 - t_up_rise1) * 1e12
let width_long_ps = (t_up_fall2 - t_up_rise2) * 1e12
echo "width_short_ps = $&width_short_ps"
echo "width_long_ps = $&width_long_ps"
* charge is read from the filter capacitors at each 20 ns boundary
let z06 = v(xq06.xf.zero)
let z10 = v(xq10.xf.zero)
let z13 = v(xq13.xf.zero)
foreach level 06 10 13
  let charge = vector(6)
  foreach k 0 1 2 3 4 5
    let tk = (1 + $k) * 20e-9
    meas tran vk find v(q$level) at=$&tk
    meas tran zk find z$level at=$&tk
    let charge[$k] = $c2value * vk + $c1value * zk
  end
  let dq = (charge[1] - charge[0]) * 1e15
  echo "charge_up_200ps_fc_at_v$level = $&dq"
  let dq = (charge[2] - charge[1]) * 1e15
  echo "charge_up_1ns_fc_at_v$level = $&dq"
  let dq = (charge[3] - charge[2]) * 1e15
  echo "charge_dn_200ps_fc_at_v$level = $&dq"
  let dq = (charge[4] - charge[3]) * 1e15
  echo "charge_dn_1ns_fc_at_v$level = $&dq"
  let dq = (charge[5] - charge[4]) * 1e15
  echo "charge_both_200ps_fc_at_v$level = $&dq"
end

* hold
meas tran hold_start find v(hold) at=25n
meas tran hold_end   find v(hold) at=1.05u
let hold_drift_mv = (hold_end - hold_start) * 1e3
echo "hold_drift_mv = $&hold_drift_mv"

* preset
meas tran preset_final find v(from0) at=4.99u
meas tran preset_top   find v(from1) at=4.99u
meas tran preset_tap   find v(xpp0.tap_preset) at=4.99u
let below = preset_final - 0.02
let above = preset_top + 0.02
meas tran t_from0 when v(from0)=below cross=last
meas tran t_from1 when v(from1)=above cross=last
meas tran t_zero0 when v(xfp0.zero)=below cross=last
meas tran t_zero1 when v(xfp1.zero)=above cross=last
meas tran at1us0 find v(from0) at=1.02u
meas tran at1us1 find v(from1) at=1.02u
meas tran after0 find v(from0) at=5.3u
meas tran after1 find v(from1) at=5.3u
let preset_level_v = preset_final
let preset_offset_mv = (preset_final - preset_tap) * 1e3
let preset_settle_low_ns = (t_from0 - 20n) * 1e9
let preset_settle_high_ns = (t_from1 - 20n) * 1e9
let preset_error_1us_low_mv = (at1us0 - preset_final) * 1e3
let preset_error_1us_high_mv = (at1us1 - preset_top) * 1e3
let preset_c1_low_ns = (t_zero0 - 20n) * 1e9
let preset_c1_high_ns = (t_zero1 - 20n) * 1e9
let preset_kick_low_mv = (after0 - preset_final) * 1e3
let preset_kick_high_mv = (after1 - preset_top) * 1e3
echo "preset_level_v = $&preset_level_v"
echo "preset_offset_mv = $&preset_offset_mv"
echo "preset_settle_low_ns = $&preset_settle_low_ns"
echo "preset_settle_high_ns = $&preset_settle_high_ns"
echo "preset_error_1us_low_mv = $&preset_error_1us_low_mv"
echo "preset_error_1us_high_mv = $&preset_error_1us_high_mv"
echo "preset_c1_low_ns = $&preset_c1_low_ns"
echo "preset_c1_high_ns = $&preset_c1_high_ns"
echo "preset_kick_low_mv = $&preset_kick_low_mv"
echo "preset_kick_high_mv = $&preset_kick_high_mv"
rusage
.endc
.end

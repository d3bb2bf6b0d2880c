refdiv development bench: division, reset, delay and power
* ==============================================================================
* refdiv.sp  reference divide-by-two with reset
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/refdiv.spice
.param vdd=1.8
.temp 27
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The reference rises at 0.5 ns + k x 10 ns. A reset from power-up fixes the
* phase of ref2, the second reset is released while ref is high, and the third
* lies wholly within a low phase of ref.
vsup  vdd   0 {vdd}
vdut  vddut 0 {vdd}
vref  refgen 0 pulse(0 {vdd} 0.46n 80p 80p 4.92n 10n)
rref  refgen ref 100
vrst  rstgen 0 pwl(0 {vdd}  3n {vdd}  3.08n 0  33n 0  33.08n {vdd}  52n {vdd}
+                   52.08n 0  66n 0  66.08n {vdd}  68n {vdd}  68.08n 0)
rrst  rstgen rst 1k

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------
xdut ref rst ref2 vddut 0 refdiv

* pfd and retime input inverters, then the logic
xlp1 l1 ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xln1 l1 ref2 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xlp2 l2 ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xln2 l2 ref2 0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
clogic ref2 0 15f

.control
set num_threads=1
tran 1p 75n 0 50p
let vmid = v(vdd)[0]/2
let fails = 0

* free running, 10 to 31 ns
let tr1 = -1
let tr2 = -1
let tf1 = -1
let tref = -1
let tref2 = -1
meas tran tr1 when v(ref2)=vmid rise=1 td=5n
meas tran tf1 when v(ref2)=vmid fall=1 td=$&tr1
meas tran tr2 when v(ref2)=vmid rise=1 td=$&tf1
meas tran tref when v(ref)=vmid rise=1 td=9n
meas tran tref2 when v(ref)=vmid rise=1 td=$&tr1
if tr1 < 0 | tr2 < 0 | tf1 < 0 | tref < 0 | tref2 < 0
  let fails = fails + 1
end
let fout = 1e-6/(tr2 - tr1)
let duty = 100*(tf1 - tr1)/(tr2 - tr1)
let rise_ps = 1e12*(tr1 - tref)
let fall_ps = 1e12*(tf1 - tref2)
let start_ps = 1e12*(tr1 - 10.5n)
echo "ref2_freq = $&fout MHz"
echo "ref2_duty = $&duty %"
echo "delay_rise = $&rise_ps ps"
echo "delay_fall = $&fall_ps ps"
echo "first_edge_after_power_up_reset = $&start_ps ps"

* reset asserted while ref2 is high
let thigh = -1
let tlow = -1
meas tran thigh find v(ref2) at=32.9n
meas tran tlow when v(ref2)=vmid fall=1 td=32.9n
if thigh < 0 | tlow < 0
  let fails = fails + 1
end
let rst_ps = 1e12*(tlow - 33.04n)
echo "ref2_before_reset = $&thigh V"
echo "reset_delay = $&rst_ps ps"

* held low while rst is high, then first edge after release
let vheld = -1
let trel = -1
meas tran vheld max v(ref2) from=34n to=52n
meas tran trel when v(ref2)=vmid rise=1 td=52n
let trel_ps = 1e12*(trel - 60.5n)
echo "ref2_max_in_reset = $&vheld V"
echo "first_edge_after_release = $&trel_ps ps"

* short reset within a low phase of ref
let vheld2 = -1
let trel2 = -1
meas tran vheld2 max v(ref2) from=66.5n to=70.5n
meas tran trel2 when v(ref2)=vmid rise=1 td=68n
let trel2_ps = 1e12*(trel2 - 70.5n)
echo "ref2_max_in_short_reset = $&vheld2 V"
echo "first_edge_after_short_reset = $&trel2_ps ps"
if vheld < 0 | trel < 0 | vheld2 < 0 | trel2 < 0
  let fails = fails + 1
end

* power over one output period
let icc = 0
let tend = tr1 + 20n
meas tran icc avg i(vdut) from=$&tr1 to=$&tend
let power = -1e3*icc*v(vdd)[0]
echo "power = $&power mW"
echo "meas_failures = $&fails"

rusage time
.endc
.end

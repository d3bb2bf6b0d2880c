bias development bench: output current, supply sensitivity, start-up, power
* ==============================================================================
* bias.sp  bias cell at one corner, three copies
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.param vdd=1.8
.temp 27
.csparam vsupply={vdd}

* ------------------------------------------------------------------------------
* Consumer model
* ------------------------------------------------------------------------------
.subckt consumer ib vss
vsense ib d 0
xdiode d d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends consumer

* ------------------------------------------------------------------------------
* Copy 1, supply ramps 0 to vdd in 1 us, en tied high
* ------------------------------------------------------------------------------
vramp  vdd1 0 pwl(0 0 100n 0 1.1u {vdd})
xbias1 vdd1 r10 r11 r12 r13 r14 r15 r16 vdd1 0 bias
xl10 r10 0 consumer
xl11 r11 0 consumer
xl12 r12 0 consumer
xl13 r13 0 consumer
xl14 r14 0 consumer
xl15 r15 0 consumer
xl16 r16 0 consumer

* ------------------------------------------------------------------------------
* Copy 2, steady supply, en rises at 500 ns
* ------------------------------------------------------------------------------
vsup2  vdd2 0 {vdd}
ven2   enp  0 pulse(0 {vdd} 500n 80p 80p 5u 10u)
ren2   enp  en2 1k
xbias2 en2 e20 e21 e22 e23 e24 e25 e26 vdd2 0 bias
xl20 e20 0 consumer
xl21 e21 0 consumer
xl22 e22 0 consumer
xl23 e23 0 consumer
xl24 e24 0 consumer
xl25 e25 0 consumer
xl26 e26 0 consumer

* ------------------------------------------------------------------------------
* Copy 3, operating point and sweeps, ib6 into a swept source
* ------------------------------------------------------------------------------
vsup3  vdd3 0 {vdd}
xbias3 vdd3 s30 s31 s32 s33 s34 s35 s36 vdd3 0 bias
xl30 s30 0 consumer
xl31 s31 0 consumer
xl32 s32 0 consumer
xl33 s33 0 consumer
xl34 s34 0 consumer
xl35 s35 0 consumer
vout36 s36 0 0.7

* start the operating point from the zero-current state
.nodeset v(xbias3.pb)={vdd} v(xbias3.nb)=0 v(xbias2.pb)={vdd} v(xbias2.nb)=0

.control
set num_threads=1
option noinit

* operating point
op
let iout = i(v.xl30.vsense)
compose iall values i(v.xl30.vsense) i(v.xl31.vsense) i(v.xl32.vsense) i(v.xl33.vsense) i(v.xl34.vsense) i(v.xl35.vsense)
let imin = vecmin(iall)
let imax = vecmax(iall)
let ioff = i(v.xl20.vsense)
let vcons = v(s30)
let power = -i(vsup3) * $&vsupply
let ib_ua = iout * 1e6
let ib_min_ua = imin * 1e6
let ib_max_ua = imax * 1e6
let power_mw = power * 1e3
let ib_en_low_na = ioff * 1e9
echo "ib_ua = $&ib_ua"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "ib_consumer_v = $&vcons"
echo "power_mw = $&power_mw"
echo "ib_en_low_na = $&ib_en_low_na"

* supply sensitivity, +-5 % around vdd
let vlo = $&vsupply * 0.95
let vhi = $&vsupply * 1.05
let vstep = $&vsupply * 0.05
dc vsup3 $&vlo $&vhi $&vstep
let isup = i(v.xl30.vsense)
let vsweep = v(vdd3)
let sens = (isup[2] - isup[0]) / isup[1] / (vsweep[2] - vsweep[0]) * 100
echo "supply_sens_pct_per_v = $&sens"

* output compliance, consumer at 0.4 to 1.0 V
dc vout36 0.4 1.0 0.3
let icomp = i(vout36)
let comp = (icomp[0] - icomp[2]) / icomp[1] * 100
echo "compliance_pct = $&comp"
let ib_at_0v4_ua = icomp[0] * 1e6
let ib_at_1v0_ua = icomp[2] * 1e6
echo "ib_at_0v4_ua = $&ib_at_0v4_ua"
echo "ib_at_1v0_ua = $&ib_at_1v0_ua"

* start-up and enable
tran 1n 2u
let iramp = i(v.xl10.vsense)
let ien = i(v.xl20.vsense)
meas tran ib_final  find iramp at=2.0u
meas tran ib_en     find ien   at=1.4u
let target_ramp = 0.9 * ib_final
let target_en   = 0.9 * ib_en
meas tran t_ramp when iramp=target_ramp rise=1
meas tran t_en   when ien=target_en rise=1
let vhalf = $&vsupply / 2
meas tran t_en0  when v(en2)=$&vhalf rise=1
if (t_ramp > 0) & (t_en > 0) & (t_en0 > 0)
  let startup_ramp_ns = (t_ramp - 100e-9) * 1e9
  let startup_en_ns = (t_en - t_en0) * 1e9
  echo "startup_ramp_ns = $&startup_ramp_ns"
  echo "startup_en_ns = $&startup_en_ns"
else
  echo "startup_failed = 1"
end
rusage
.endc
.end

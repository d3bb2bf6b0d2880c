refbuf development bench
* ==============================================================================
* refbuf.sp  delay, edges, thresholds and power of the reference input
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/refbuf.spice

.param vdd=1.8
.temp 27

* ------------------------------------------------------------------------------
* Sources, one 50 ohm generator a case
* ------------------------------------------------------------------------------

* square with 0.1 ns edges
vsq1   sq1_s  0       pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rsq1   sq1_s  sq1_in  50

* square with 1 ns edges
vsq2   sq2_s  0       pulse(0 {vdd} 2n 1n 1n 4n 10n)
rsq2   sq2_s  sq2_in  50

* sine of 0.6 V peak about mid-supply
vsin   sin_s  0       sin({vdd/2} 0.6 100meg 2n 0 -90)
rsin   sin_s  sin_in  50

* slow triangle for the switching thresholds
vtri   tri_s  0       pwl(0 0 200n {vdd} 400n 0)
rtri   tri_s  tri_in  50

* ------------------------------------------------------------------------------
* Devices under test, each on its own supply, and loads
* ------------------------------------------------------------------------------

vdd1   vdd1   0       {vdd}
vdd2   vdd2   0       {vdd}
vdd3   vdd3   0       {vdd}
vdd4   vdd4   0       {vdd}

xsq1   sq1_in sq1 vdd1 0 refbuf
xsq2   sq2_in sq2 vdd2 0 refbuf
xsin   sin_in sin vdd3 0 refbuf
xtri   tri_in tri vdd4 0 refbuf

* pulse, refdiv, mux and logic inputs plus the ref wire
csq1   sq1    0       35f
csq2   sq2    0       35f
csin   sin    0       35f
ctri   tri    0       35f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
option noinit
let supply = 1.8
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let failures = 0
tran 2p 40n

* third cycle of each periodic case
foreach name sq1 sq2 sin
  let tin_rise = -1
  let tin_fall = -1
  let tout_rise = -1
  let tout_fall = -1
  let next_rise = -1
  let t10 = -1
  let t90 = -1
  let s90 = -1
  let s10 = -1
  meas tran tin_rise when v({$name}_in)=$&half rise=3
  meas tran tin_fall when v({$name}_in)=$&half fall=3
  meas tran tout_rise when v($name)=$&half rise=3
  meas tran tout_fall when v($name)=$&half fall=3
  meas tran next_rise when v($name)=$&half rise=4
  meas tran t10 when v($name)=$&low rise=3
  meas tran t90 when v($name)=$&high rise=3
  meas tran s90 when v($name)=$&high fall=3
  meas tran s10 when v($name)=$&low fall=3
  if tin_rise lt 0 or tin_fall lt 0 or tout_rise lt 0 or tout_fall lt 0 or next_rise lt 0 or t10 lt 0 or t90 lt 0 or s90 lt 0 or s10 lt 0
    echo "measurement failed for $name"
    let failures = failures + 1
    let next_rise = tout_rise + 1
  end
  let value = (tout_rise - tin_rise)*1e12
  echo "delay_rise_ps_$name = $&value"
  let value = (tout_fall - tin_fall)*1e12
  echo "delay_fall_ps_$name = $&value"
  let value = (t90 - t10)*1e12
  echo "edge_rise_ps_$name = $&value"
  let value = (s10 - s90)*1e12
  echo "edge_fall_ps_$name = $&value"
  let value = (tout_fall - tout_rise)/(next_rise - tout_rise)*100
  echo "duty_pct_$name = $&value"
end

* supply power over two reference cycles
let index = 1
foreach name sq1 sq2 sin
  let supply_current = 1
  meas tran supply_current avg i(vdd$&index) from=20n to=40n
  if supply_current gt 0
    echo "measurement failed for the power of $name"
    let failures = failures + 1
  end
  let value = -supply_current*supply*1e3
  echo "power_mw_$name = $&value"
  let index = index + 1
end

* thresholds from the triangle, on a coarser step
tran 20p 400n
let tup = -1
let tdown = -1
meas tran tup when v(tri)=$&half rise=1
meas tran tdown when v(tri)=$&half fall=1
if tup lt 0 or tdown lt 0
  echo "measurement failed for the thresholds"
  let failures = failures + 1
end
let threshold_up = supply*tup/200n
let threshold_down = supply*(400n - tdown)/200n
let value = threshold_up*1e3
echo "threshold_up_mv = $&value"
let value = threshold_down*1e3
echo "threshold_down_mv = $&value"
let value = (threshold_up - threshold_down)*1e3
echo "hysteresis_mv = $&value"
echo "failures = $&failures"
.endc
.end

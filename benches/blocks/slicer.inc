* ==============================================================================
* slicer.inc  stimulus and measurements shared by the two slicer benches
* ==============================================================================
* The deck that includes this file defines xdut inp inn out ib vdd vss.

.param vdd   = 1.8
.param cm    = 1.2
.param swing = 0.4
.param freq  = 750e6
.temp 27

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vss   vss   0  0
ibias vdd   ib 10u

* ------------------------------------------------------------------------------
* Ring stage model
* ------------------------------------------------------------------------------

* swing is peak to peak on each side, 2 kohm is near the ring output resistance
vsp   srcp  0  dc {cm} sin({cm} {swing/2} {freq} 0 0 0)   ac 1
vsn   srcn  0  dc {cm} sin({cm} {swing/2} {freq} 0 0 180)
rsp   srcp  sp 2k
rsn   srcn  sn 2k
vmp   sp    inp 0
vmn   sn    inn 0

* the load of the next stage
cnext out 0 10f

.control
set num_threads=1
option noinit
set failed    = 0
set duty_lo   = 100
set duty_hi   = 0
set delay_hi  = 0
set edge_hi   = 0
set power_hi  = 0
set power_750 = -1

* ------------------------------------------------------------------------------
* Input capacitance at the balanced point
* ------------------------------------------------------------------------------

op
let v_ib   = v(ib)
let cm_top = v(vdd) - 0.22
set cm_top = "$&cm_top"
echo "ib_v = $&v_ib"
foreach cm_ac 0.7 1.2 $cm_top
  alterparam cm = $cm_ac
  reset
  ac lin 1 750meg 750meg
  let cin_ff = imag(i(vmp) / v(inp)) / (2 * pi * 750e6) * 1e15
  echo "cin_small_signal_cm{$cm_ac}_ff = $&cin_ff"
  destroy all
end

* ------------------------------------------------------------------------------
* Duty, delay and power over common mode and swing
* ------------------------------------------------------------------------------

* The top common mode sits 0.22 V below the supply, as the ring does at ff_cold
* (1.67 V at 1.89 V). A 1.5 V common mode cannot carry 1.2 Vpp inside the rails,
* so that case uses 0.6 Vpp.
let cases_cm    = vector(9)
let cases_swing = vector(9)
compose cases_cm    values 0.7 0.7 0.9 0.9 1.2 1.2 1.5 1.5 $cm_top
compose cases_swing values 0.4 1.2 0.4 1.2 0.4 1.2 0.4 0.6 0.5
set names = ( cm0.7_sw0.4 cm0.7_sw1.2 cm0.9_sw0.4 cm0.9_sw1.2 cm1.2_sw0.4 cm1.2_sw1.2 cm1.5_sw0.4 cm1.5_sw0.6 cmtop_sw0.5 )

foreach freq_mhz 550 750 1000
  let k = 0
  foreach case $names
    let cmv = cases_cm[k]
    let swv = cases_swing[k]
    alterparam freq = {$freq_mhz * 1e6}
    alterparam cm = $&cmv
    alterparam swing = $&swv
    reset
    tran 2p 18n 0 2p

    * crossings over four periods after 8 ns
    let vd      = v(inp) - v(inn)
    let iabs    = abs(i(vmp))
    let vsupply = v(vdd)[0]
    let half    = vsupply / 2
    let low     = vsupply * 0.1
    let top     = vsupply * 0.9
    let t_in    = -1
    let t_out_r = -1
    let t_in_f  = -1
    let t_out_f = -1
    let t_end   = -1
    let t_fall4 = -1
    let edge_r  = -1
    let edge_f  = -1
    meas tran t_in    when vd = 0 rise = 1 td = 8n
    meas tran t_out_r when v(out) = half rise = 1 td = t_in
    meas tran t_in_f  when vd = 0 fall = 1 td = t_in
    meas tran t_out_f when v(out) = half fall = 1 td = t_in_f
    meas tran t_end   when v(out) = half rise = 5 td = t_in
    meas tran edge_r  trig v(out) val = low rise = 1 td = t_in targ v(out) val = top rise = 1 td = t_in
    meas tran edge_f  trig v(out) val = top fall = 1 td = t_in targ v(out) val = low fall = 1 td = t_in
    meas tran t_fall4 when v(out) = half fall = 4 td = t_out_r
    meas tran ivdd    avg i(vdd) from = t_out_r to = t_end
    meas tran iin     integ iabs from = t_out_r to = t_end

    if (t_in < 0) | (t_out_r < 0) | (t_in_f < 0) | (t_out_f < 0) | (t_end < 0) | (t_fall4 < 0) | (edge_r < 0) | (edge_f < 0)
      echo "measurement failed at $freq_mhz MHz $case"
      set failed = 1
    else
      let period    = (t_end - t_out_r) / 4
      let duty      = 100 * (t_fall4 - t_out_r - 3 * period) / period
      let rise_ps   = (t_out_r - t_in) * 1e12
      let fall_ps   = (t_out_f - t_in_f) * 1e12
      let edge_r_ps = edge_r * 1e12
      let edge_f_ps = edge_f * 1e12
      let power     = -ivdd * vsupply * 1e3
      let cin_tr    = iin / (8 * swv) * 1e15
      echo "duty_{$freq_mhz}_{$case}_pct = $&duty"
      echo "delay_rise_{$freq_mhz}_{$case}_ps = $&rise_ps"
      echo "delay_fall_{$freq_mhz}_{$case}_ps = $&fall_ps"
      echo "edge_rise_{$freq_mhz}_{$case}_ps = $&edge_r_ps"
      echo "edge_fall_{$freq_mhz}_{$case}_ps = $&edge_f_ps"
      echo "power_{$freq_mhz}_{$case}_mw = $&power"
      echo "cin_large_signal_{$freq_mhz}_{$case}_ff = $&cin_tr"
      if duty < $duty_lo
        set duty_lo = "$&duty"
      end
      if duty > $duty_hi
        set duty_hi = "$&duty"
      end
      if rise_ps > $delay_hi
        set delay_hi = "$&rise_ps"
      end
      if fall_ps > $delay_hi
        set delay_hi = "$&fall_ps"
      end
      if edge_r_ps > $edge_hi
        set edge_hi = "$&edge_r_ps"
      end
      if edge_f_ps > $edge_hi
        set edge_hi = "$&edge_f_ps"
      end
      if ($freq_mhz = 750) & (power > $power_hi)
        set power_hi = "$&power"
      end
      if ($freq_mhz = 750) & (k = 4)
        set power_750 = "$&power"
      end
    end
    destroy all
    let k = k + 1
  end
end

* ------------------------------------------------------------------------------
* Summary
* ------------------------------------------------------------------------------

echo "duty_min_pct = $duty_lo"
echo "duty_max_pct = $duty_hi"
echo "delay_max_ps = $delay_hi"
echo "edge_max_ps = $edge_hi"
echo "power_750_mw = $power_750"
echo "power_750_max_mw = $power_hi"
if $failed = 1
  echo "slicer bench: a measurement failed"
end
rusage time
.endc

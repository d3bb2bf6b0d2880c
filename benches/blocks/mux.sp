* mux development bench: switching, shortest pulse, reset and acknowledge
* ==============================================================================
* mux.sp  clock select switched at several phases and with a dead ring
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/mux.spice
.include ../../cells/outbuf.spice

.param vdd       = 1.8
.param pll_freq  = 750e6
.param pll_delay = 0
.param pll_count = 1000
.param pll_high  = 0
.param sel_on    = 15n
.param sel_off   = 45n
.param rst_again = 200n
.temp 27

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* the mux has its own supply so that vmux carries it alone
vmux  vdd   0  {vdd}
vdrv  vdrv  0  {vdd}
vss   vss   0  0

* ------------------------------------------------------------------------------
* Clock sources through inverter pairs
* ------------------------------------------------------------------------------

.subckt drive a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends drive

* reference, 100 MHz
vref  ref_src 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
rref  ref_src ref_a 200
xref  ref_a clk_ref vdrv vss drive

* ring clock; it stops after pll_count cycles, high when pll_high = 1
vpll  pll_src 0 pulse({pll_high * vdd} {(1 - pll_high) * vdd} {2n + pll_delay} 60p 60p
+     {0.5 / pll_freq - 60p} {1 / pll_freq} {pll_count})
rpll  pll_src pll_a 200
xpll  pll_a clk_pll vdrv vss drive
cw_pll clk_pll 0 5f

* select and reset from the sequencer
vsel  sel_src 0 pwl(0 0 {sel_on} 0 {sel_on + 60p} {vdd} {sel_off} {vdd} {sel_off + 60p} 0)
rsel  sel_src sel 500
vrst  rst_src 0 pwl(0 {vdd} 8n {vdd} 8.06n 0 {rst_again} 0 {rst_again + 60p} {vdd}
+     {rst_again + 10n} {vdd} {rst_again + 10.06n} 0)
rrst  rst_src rst 500

* ------------------------------------------------------------------------------
* Device under test and its neighbours
* ------------------------------------------------------------------------------

xdut  clk_ref clk_pll sel rst clk ack vdd vss mux
xbuf  clk clk_out vdrv vss outbuf
cpad  clk_out 0 1p

.control
set num_threads=1
option noinit
set failed = 0
set pulse_hi_min = 1e6
set pulse_lo_min = 1e6

* ------------------------------------------------------------------------------
* Cases: select toggled at six ring phases, then a ring that dies high or low
* ------------------------------------------------------------------------------

let phases = vector(8)
compose phases values 0 0.222e-9 0.444e-9 0.667e-9 0.889e-9 1.111e-9 0 0
set names = ( phase0 phase1 phase2 phase3 phase4 phase5 dies_high dies_low )
let k = 0
foreach case $names
  let delay = phases[k]
  alterparam pll_delay = $&delay
  if k < 6
    alterparam pll_count = 1000
    alterparam pll_high = 0
    alterparam sel_off = 45n
    alterparam rst_again = 200n
  else
    * ring stops at 33 ns while passed, select drops at 38 ns, reset at 50 ns
    alterparam pll_count = 23
    alterparam sel_off = 38n
    alterparam rst_again = 50n
    if k = 6
      alterparam pll_high = 1
    else
      alterparam pll_high = 0
    end
  end
  reset
  tran 5p 75n 0 20p

  * ngspice can abort a transient without a message, so check that it finished
  let t_last = time[length(time) - 1]
  if t_last < 74.9n
    echo "transient stopped early in case $case"
    set failed = 1
  end

  let vsupply = v(vdd)[0]
  let half    = vsupply / 2

  let t_sel_f = -1
  meas tran t_sel_f when v(sel) = half fall = 1

  * every output crossing after reset release
  let t_ref_first = -1
  let hi_min = 1
  let lo_min = 1
  let count  = 0
  let t_prev = -1
  let n = 1
  while n < 400
    let t_cross = -1
    meas tran t_cross when v(clk) = half cross = $&n td = 9n
    if t_cross < 0
      break
    end
    if t_prev > 0
      let width = t_cross - t_prev
      let slope_probe = t_cross + 20p
      let level_probe = 0
      meas tran level_probe find v(clk) at = $&slope_probe
      * a falling crossing ends a high pulse
      if level_probe < half
        if width < hi_min
          let hi_min = width
        end
        * first reference pulse after select falls
        if (t_ref_first < 0) & (t_sel_f > 0) & (t_prev > t_sel_f) & (width > 2n)
          let t_ref_first = t_prev
        end
      else
        if width < lo_min
          let lo_min = width
        end
      end
    end
    let t_prev = t_cross
    let count = count + 1
    let n = n + 1
  end

  * acknowledge and handover times
  let t_ack_r = -1
  let t_ack_f = -1
  let t_sel_r = -1
  let t_rst   = -1
  let t_back  = -1
  meas tran t_sel_r when v(sel) = half rise = 1
  meas tran t_ack_r when v(ack) = half rise = 1
  meas tran t_ack_f when v(ack) = half fall = 1 td = t_ack_r
  if k > 5
    meas tran t_rst  when v(rst) = half rise = 1 td = 20n
    meas tran t_back when v(clk) = half rise = 1 td = t_rst
  end

  * duty of the passed ring clock and the power while it is passed
  let t_pr  = -1
  let t_pf4 = -1
  let t_pe  = -1
  let t_cr  = -1
  let t_cf4 = -1
  let ivdd  = 0
  if k < 6
    meas tran t_pr  when v(clk_pll) = half rise = 1 td = 32n
    meas tran t_pf4 when v(clk_pll) = half fall = 4 td = t_pr
    meas tran t_pe  when v(clk_pll) = half rise = 4 td = t_pr
    meas tran t_cr  when v(clk) = half rise = 1 td = t_pr
    meas tran t_cf4 when v(clk) = half fall = 4 td = t_cr
    meas tran ivdd  avg i(vmux) from = t_pr to = t_pe
  else
    * the ring has stopped by then
    let t_pr  = 0
    let t_pf4 = 0
    let t_pe  = 0
    let t_cr  = 0
    let t_cf4 = 0
  end

  if (count < 10) | (t_sel_r < 0) | (t_sel_f < 0) | (t_ack_r < 0) | (t_ack_f < 0) | (t_pr < 0) | (t_pf4 < 0) | (t_pe < 0) | (t_cr < 0) | (t_cf4 < 0)
    echo "measurement failed in case $case"
    set failed = 1
  else
    let hi_ps    = hi_min * 1e12
    let lo_ps    = lo_min * 1e12
    let ack_r_ns = (t_ack_r - t_sel_r) * 1e9
    echo "high_min_{$case}_ps = $&hi_ps"
    echo "low_min_{$case}_ps = $&lo_ps"
    echo "edges_{$case} = $&count"
    echo "ack_rise_after_sel_{$case}_ns = $&ack_r_ns"
    if k < 6
      let ack_f_ns = (t_ack_f - t_sel_f) * 1e9
      echo "ack_fall_after_sel_{$case}_ns = $&ack_f_ns"
      * +4.9 ns when ack falls on the edge that enables the reference, -5.1 ns when one period later
      if t_ref_first < 0
        echo "measurement failed in case $case"
        set failed = 1
      else
        let ref_ack_ns = (t_ref_first - t_ack_f) * 1e9
        echo "ref_pulse_after_ack_fall_{$case}_ns = $&ref_ack_ns"
      end
    else
      if (t_rst < 0) | (t_back < 0)
        echo "measurement failed in case $case"
        set failed = 1
      else
        let ack_f_ns = (t_ack_f - t_rst) * 1e9
        let back_ns  = (t_back - t_rst) * 1e9
        echo "ack_fall_after_rst_{$case}_ns = $&ack_f_ns"
        echo "ref_back_after_rst_{$case}_ns = $&back_ns"
      end
    end
    if k = 0
      let period   = (t_pe - t_pr) / 4
      let duty_in  = 100 * (t_pf4 - t_pr - 3 * period) / period
      let duty_out = 100 * (t_cf4 - t_cr - 3 * period) / period
      let power    = -ivdd * vsupply * 1e3
      let skew     = duty_out - duty_in
      echo "duty_pll_in_pct = $&duty_in"
      echo "duty_clk_out_pct = $&duty_out"
      echo "duty_shift_pct = $&skew"
      echo "power_pll_750_mw = $&power"
    end
    if hi_ps < $pulse_hi_min
      set pulse_hi_min = "$&hi_ps"
    end
    if lo_ps < $pulse_lo_min
      set pulse_lo_min = "$&lo_ps"
    end
  end
  destroy all
  let k = k + 1
end

echo "min_pulse_high_ps = $pulse_hi_min"
echo "min_pulse_low_ps = $pulse_lo_min"
if $pulse_hi_min < $pulse_lo_min
  echo "min_pulse_ps = $pulse_hi_min"
else
  echo "min_pulse_ps = $pulse_lo_min"
end
if $failed = 1
  echo "mux bench: a measurement failed"
end
rusage time
.endc

.end

* outbuf development bench: duty, edges, delay and power into 1 pF
* ==============================================================================
* outbuf.sp  output driver at 750 MHz into the pad load
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/outbuf.spice

.param vdd  = 1.8
.param freq = 750e6
.temp 27

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* the driver chain has its own supply so that vdut carries the buffer alone
vdut  vdd   0  {vdd}
vdrv  vdrv  0  {vdd}
vss   vss   0  0

* ------------------------------------------------------------------------------
* Clock source, shaped like the mux output gate
* ------------------------------------------------------------------------------

vclk  src   0  pulse(0 {vdd} 0.2n 60p 60p {0.5 / freq - 60p} {1 / freq})
rclk  src   g0 200
xd1p  g1  g0  vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xd1n  g1  g0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xd2p  in  g1  vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xd2n  in  g1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
cw_in in  0   3f

* ------------------------------------------------------------------------------
* Device under test and pad load
* ------------------------------------------------------------------------------

xdut  in out vdd vss outbuf
cpad  out 0 1p

.control
set num_threads=1
option noinit
set failed = 0

tran 1p 14n 0 1p

* four periods after 6 ns
let vsupply = v(vdd)[0]
let half    = vsupply / 2
let low     = vsupply * 0.1
let top     = vsupply * 0.9
let t_in_r  = -1
let t_in_f4 = -1
let t_in_e  = -1
let t_out_r = -1
let t_out_f = -1
let t_in_f  = -1
let t_out_f4 = -1
let t_out_e = -1
let edge_r  = -1
let edge_f  = -1
meas tran t_in_r   when v(in) = half rise = 1 td = 6n
meas tran t_in_f   when v(in) = half fall = 1 td = t_in_r
meas tran t_in_f4  when v(in) = half fall = 4 td = t_in_r
meas tran t_in_e   when v(in) = half rise = 4 td = t_in_r
meas tran t_out_r  when v(out) = half rise = 1 td = t_in_r
meas tran t_out_f  when v(out) = half fall = 1 td = t_in_f
meas tran t_out_f4 when v(out) = half fall = 4 td = t_out_r
meas tran t_out_e  when v(out) = half rise = 4 td = t_out_r
meas tran edge_r   trig v(out) val = low rise = 1 td = t_in_r targ v(out) val = top rise = 1 td = t_in_r
meas tran edge_f   trig v(out) val = top fall = 1 td = t_in_r targ v(out) val = low fall = 1 td = t_in_r
meas tran ivdd     avg i(vdut) from = t_out_r to = t_out_e

if (t_in_r < 0) | (t_in_f < 0) | (t_in_f4 < 0) | (t_in_e < 0) | (t_out_r < 0) | (t_out_f < 0) | (t_out_f4 < 0) | (t_out_e < 0) | (edge_r < 0) | (edge_f < 0)
  echo "outbuf bench: a measurement failed"
  set failed = 1
else
  let period     = (t_in_e - t_in_r) / 4
  let duty_in    = 100 * (t_in_f4 - t_in_r - 3 * period) / period
  let duty_out   = 100 * (t_out_f4 - t_out_r - 3 * period) / period
  let distortion = duty_out - duty_in
  let delay_r    = (t_out_r - t_in_r) * 1e12
  let delay_f    = (t_out_f - t_in_f) * 1e12
  let edge_r_ps  = edge_r * 1e12
  let edge_f_ps  = edge_f * 1e12
  let power      = -ivdd * vsupply * 1e3
  let power_load = 1e-12 * vsupply * vsupply / period * 1e3
  let fmhz       = 1e-6 / period
  echo "freq_mhz = $&fmhz"
  echo "duty_in_pct = $&duty_in"
  echo "duty_out_pct = $&duty_out"
  echo "duty_distortion_pct = $&distortion"
  echo "delay_rise_ps = $&delay_r"
  echo "delay_fall_ps = $&delay_f"
  echo "edge_rise_ps = $&edge_r_ps"
  echo "edge_fall_ps = $&edge_f_ps"
  echo "power_mw = $&power"
  echo "power_load_mw = $&power_load"
end
rusage time
.endc

.end

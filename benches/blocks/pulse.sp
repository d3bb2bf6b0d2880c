pulse development bench
* ==============================================================================
* pulse.sp  delay, width and window gating of the injection pulse
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pulse.spice

.param vdd=1.8
.temp 27

* ------------------------------------------------------------------------------
* Supplies and register levels
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vddg   vddg   0      {vdd} $ gating copies, kept off the measured supply
vhigh  high_s 0      {vdd}
vlow   low_s  0      0
rhigh  high_s high   1k
rlow   low_s  low    1k

vc0    c0_s   0      0
vc1    c1_s   0      0
vc2    c2_s   0      0
vc3    c3_s   0      0
vc4    c4_s   0      0
vc5    c5_s   0      0
vc6    c6_s   0      0
vc7    c7_s   0      0
rc0    c0_s   code0  1k
rc1    c1_s   code1  1k
rc2    c2_s   code2  1k
rc3    c3_s   code3  1k
rc4    c4_s   code4  1k
rc5    c5_s   code5  1k
rc6    c6_s   code6  1k
rc7    c7_s   code7  1k

* ------------------------------------------------------------------------------
* References with the drive of the refbuf output stage
* ------------------------------------------------------------------------------

* regular edges at 2, 12, 22 and 32 ns
vref   ref_s  0      pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
rref   ref_s  ref    200
cref   ref    0      35f $ refdiv, mux and logic inputs, wire

* the same for the gating copies, two to a net
vrg    rg_s   0      pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
rrg1   rg_s   rg1    200
rrg2   rg_s   rg2    200
rrt    rg_s   rt     200
crg1   rg1    0      35f
crg2   rg2    0      35f
crt    rt     0      35f

* the same with an extra edge at 21 ns, low for 150 ps at half swing before 22 ns
vrex   rex_s  0      pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 12n 0 12.08n {vdd} 17n {vdd} 17.08n 0
+                        21n 0 21.08n {vdd} 21.85n {vdd} 21.93n 0 22n 0 22.08n {vdd} 27n {vdd} 27.08n 0
+                        32n 0 32.08n {vdd} 37n {vdd} 37.08n 0)
rrex   rex_s  rex    200
crex   rex    0      35f

* window from the divider's register, shut at 21 ns and open from 21.5 ns to 25 ns
vwin   wo_s   0      pwl(0 {vdd} 20n {vdd} 20.08n 0 21.5n 0 21.58n {vdd} 25n {vdd} 25.08n 0 30n 0 30.08n {vdd})
rwin   wo_s   wopen  1k
cwin   wopen  0      5f

* ------------------------------------------------------------------------------
* Devices under test and loads
* ------------------------------------------------------------------------------

* code sweep, both windows open, wide window selected
xdut   ref    code0 code1 code2 code3 code4 code5 code6 code7 high high high low  inj  vdd 0 pulse
cinj   inj    0      25f $ injection switch gates and wire

* gating at code 128: en low; wide window shut; narrow window shut with narrow
* high; narrow window open with the wide one shut and narrow high
xen    rg1    low low low low low low low high low  high high low  inj_en  vddg 0 pulse
xwide  rg1    low low low low low low low high high low  high low  inj_wide vddg 0 pulse
xnar   rg2    low low low low low low low high high high low  high inj_nar  vddg 0 pulse
xsel   rg2    low low low low low low low high high low  high high inj_sel  vddg 0 pulse
cen    inj_en   0    25f
cwide  inj_wide 0    25f
cnar   inj_nar  0    25f
csel   inj_sel  0    25f

* extra edge 1 ns early with the selected window shut at it, wide and narrow
* selection, and the same window without the extra edge
xexw   rex    low low low low low low low high high wopen low   low  inj_exw vddg 0 pulse
xexn   rex    low low low low low low low high high low   wopen high inj_exn vddg 0 pulse
xtrue  rt     low low low low low low low high high wopen low   low  inj_true vddg 0 pulse
xtruen rt     low low low low low low low high high low   wopen high inj_truen vddg 0 pulse
cexw   inj_exw  0    25f
cexn   inj_exn  0    25f
ctrue  inj_true 0    25f
ctruen inj_truen 0   25f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
option noinit
let supply = 1.8
let half = supply/2
let failures = 0
let codes = vector(14)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 63
let codes[4] = 64
let codes[5] = 65
let codes[6] = 127
let codes[7] = 128
let codes[8] = 129
let codes[9] = 191
let codes[10] = 192
let codes[11] = 193
let codes[12] = 254
let codes[13] = 255
let count = 14
let delays = vector(14)
let widths = vector(14)
let powers = vector(14)
let peaks = vector(14)

* code sweep, second reference edge
let index = 0
while index lt count
  let code = codes[index]
  let rest = code
  let bit = 0
  while bit lt 8
    let level = supply*(rest - 2*floor(rest/2))
    alter vc$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  tran 2p 24n
  let tref = -1
  let trise = -1
  let tfall = -1
  let supply_current = 1
  let peak = -1
  meas tran tref when v(ref)=$&half rise=2
  meas tran trise when v(inj)=$&half rise=2
  meas tran tfall when v(inj)=$&half fall=2
  meas tran supply_current avg i(vdd) from=12n to=22n
  meas tran peak max v(inj) from=12n to=22n
  if tref lt 0 or trise lt 0 or tfall lt 0 or supply_current gt 0 or peak lt 0
    echo "measurement failed at code $&code"
    let failures = failures + 1
  end
  let delays[index] = (trise + tfall)/2 - tref
  let widths[index] = tfall - trise
  let peaks[index] = peak
  let powers[index] = -supply_current*supply
  let index = index + 1
end

* gating, every copy in one run
tran 2p 34n
let trise = -1
let tfall = -1
let ttrue_rise = -1
let ttrue_fall = -1
let ttruen_rise = -1
let ttruen_fall = -1
let tnar_rise = -1
let tnar_fall = -1
let tsel = -1
let peak_en = 2
let peak_wide = 2
let peak_nar = 2
let peak_early_wide = 2
let peak_early_nar = 2
meas tran peak_en max v(inj_en) from=1n to=34n
meas tran peak_wide max v(inj_wide) from=1n to=34n
meas tran peak_nar max v(inj_nar) from=1n to=34n
meas tran tsel when v(inj_sel)=$&half rise=2
meas tran peak_early_wide max v(inj_exw) from=20.5n to=21.95n
meas tran peak_early_nar max v(inj_exn) from=20.5n to=21.95n
meas tran trise when v(inj_exw)=$&half rise=3
meas tran tfall when v(inj_exw)=$&half fall=3
meas tran tnar_rise when v(inj_exn)=$&half rise=3
meas tran tnar_fall when v(inj_exn)=$&half fall=3
meas tran ttrue_rise when v(inj_true)=$&half rise=3
meas tran ttrue_fall when v(inj_true)=$&half fall=3
meas tran ttruen_rise when v(inj_truen)=$&half rise=3
meas tran ttruen_fall when v(inj_truen)=$&half fall=3
if tsel lt 0 or trise lt 22n or tfall lt 22n or tnar_rise lt 22n or tnar_fall lt 22n or ttrue_rise lt 22n or ttrue_fall lt 22n or ttruen_rise lt 22n or ttruen_fall lt 22n
  echo "measurement failed in the gating run"
  let failures = failures + 1
end
let shift_wide = (trise + tfall - ttrue_rise - ttrue_fall)/2
let shift_nar = (tnar_rise + tnar_fall - ttruen_rise - ttruen_fall)/2

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

let index = 0
let reversals = 0
while index lt count
  let code = codes[index]
  let delay_ps = delays[index]*1e12
  let width_ps = widths[index]*1e12
  echo "delay_ps_code$&code = $&delay_ps"
  echo "width_ps_code$&code = $&width_ps"
  if index gt 0
    if delays[index] le delays[index - 1]
      let reversals = reversals + 1
    end
  end
  let index = index + 1
end

* steps between the probe codes 0, 64, 128, 192 and 255
let steps = vector(4)
let steps[0] = (delays[4] - delays[0])/64
let steps[1] = (delays[7] - delays[4])/64
let steps[2] = (delays[10] - delays[7])/64
let steps[3] = (delays[13] - delays[10])/63
let lsb_ps = vecmax(steps)*1e12
let reach_up_ps = (delays[13] - delays[7])*1e12
let reach_down_ps = (delays[7] - delays[0])*1e12
let carry_steps = vector(5)
let carry_steps[0] = delays[1] - delays[0]
let carry_steps[1] = delays[4] - delays[3]
let carry_steps[2] = delays[7] - delays[6]
let carry_steps[3] = delays[10] - delays[9]
let carry_steps[4] = delays[13] - delays[12]
let step_min_ps = vecmin(carry_steps)*1e12
let step_max_ps = vecmax(carry_steps)*1e12
let width_min_ps = vecmin(widths)*1e12
let width_max_ps = vecmax(widths)*1e12
let peak_min_pct = vecmin(peaks)/supply*100
echo "pulse_lsb_ps = $&lsb_ps"
echo "reach_up_ps = $&reach_up_ps"
echo "reach_down_ps = $&reach_down_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "delay_reversals = $&reversals"
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
echo "inj_peak_min_pct_of_vdd = $&peak_min_pct"

let peak_mv = peak_en*1e3
echo "inj_peak_mv_en_low = $&peak_mv"
let peak_mv = peak_wide*1e3
echo "inj_peak_mv_wide_window_shut = $&peak_mv"
let peak_mv = peak_nar*1e3
echo "inj_peak_mv_narrow_window_shut = $&peak_mv"
let tsel_ps = (tsel - 12.04n)*1e12
echo "narrow_window_open_pulse_rise_ps = $&tsel_ps"
let peak_mv = peak_early_wide*1e3
echo "inj_peak_mv_early_edge_wide = $&peak_mv"
let peak_mv = peak_early_nar*1e3
echo "inj_peak_mv_early_edge_narrow = $&peak_mv"
let shift_ps = shift_wide*1e12
echo "true_pulse_shift_ps_wide = $&shift_ps"
let shift_ps = shift_nar*1e12
echo "true_pulse_shift_ps_narrow = $&shift_ps"
let power_mw = powers[7]*1e3
echo "power_mw_code128 = $&power_mw"
let power_mw = powers[13]*1e3
echo "power_mw_code255 = $&power_mw"
echo "failures = $&failures"
.endc
.end

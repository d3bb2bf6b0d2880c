pulse development bench
* ==============================================================================
* pulse.sp  delay, width and gating of the injection pulse
* ==============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pulse.spice

.param vdd=1.8
.temp 27

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vdd    vdd    0      {vdd}

* reference with the drive of the refbuf output stage
vref   ref_s  0      pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
rref   ref_s  ref    200
cref   ref    0      25f $ refdiv, mux and logic inputs
cw_ref ref    0      10f

* register levels
vc0    c0_s   0      0
vc1    c1_s   0      0
vc2    c2_s   0      0
vc3    c3_s   0      0
vc4    c4_s   0      0
vc5    c5_s   0      0
vc6    c6_s   0      0
ven    en_s   0      {vdd}
rc0    c0_s   code0  1k
rc1    c1_s   code1  1k
rc2    c2_s   code2  1k
rc3    c3_s   code3  1k
rc4    c4_s   code4  1k
rc5    c5_s   code5  1k
rc6    c6_s   code6  1k
ren    en_s   en     1k

* divider window, held high unless a gating case reprograms it
vwin   win_s  0      pulse({vdd} {vdd} 13n 80p 80p 9.92n 100n)
rwin   win_s  win    1k

* narrow window off, its phases held
vnar   narrow 0      0
vpha   phase_a 0     0
vphb   phase_b 0     0

* ------------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------------

xdut   ref code0 code1 code2 code3 code4 code5 code6 en win narrow phase_a phase_b inj vdd 0 pulse
cinj   inj    0      15f $ injection switch gates
cw_inj inj    0      10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
option noinit
let supply = 1.8
let half = supply/2
let failures = 0
let codes = vector(11)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 15
let codes[4] = 16
let codes[5] = 31
let codes[6] = 32
let codes[7] = 63
let codes[8] = 64
let codes[9] = 96
let codes[10] = 127
let delays = vector(11)
let widths = vector(11)
let powers = vector(11)
let peaks = vector(11)
let gating = vector(4)

* code sweep, second reference edge
let index = 0
while index lt 11
  let code = codes[index]
  let rest = code
  let bit = 0
  while bit lt 7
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
  let powers[index] = -supply_current*supply
  let peaks[index] = peak
  let index = index + 1
end

* en low, longest code
alter ven dc = 0
tran 2p 24n
let peak = 1
meas tran peak max v(inj)
let gating[0] = peak
alter ven dc = $&supply

* win low
alter @vwin[pulse] = [ 0 0 13n 80p 80p 9.92n 100n ]
tran 2p 24n
let peak = 1
meas tran peak max v(inj)
let gating[1] = peak

* win falls inside the ramp of edge 2 and rises inside the high phase of edge 3
alter @vwin[pulse] = [ $&supply 0 13n 80p 80p 9.92n 100n ]
tran 2p 44n
let trise = -1
let tfall = -1
let peak = 1
let tlast = -1
meas tran trise when v(inj)=$&half rise=2
meas tran tfall when v(inj)=$&half fall=2
meas tran peak max v(inj) from=21n to=31n
meas tran tlast when v(inj)=$&half rise=3
if trise lt 0 or tfall lt 0 or tlast lt 30n
  echo "measurement failed in the window case"
  let failures = failures + 1
end
let gating[2] = tfall - trise
let gating[3] = peak

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

let index = 0
while index lt 11
  let code = codes[index]
  let delay_ps = delays[index]*1e12
  let width_ps = widths[index]*1e12
  echo "delay_ps_code$&code = $&delay_ps"
  echo "width_ps_code$&code = $&width_ps"
  let index = index + 1
end

* adjacent sampled pairs: 0-1, 1-2, 15-16, 31-32, 63-64
let steps = vector(5)
let steps[0] = delays[1] - delays[0]
let steps[1] = delays[2] - delays[1]
let steps[2] = delays[4] - delays[3]
let steps[3] = delays[6] - delays[5]
let steps[4] = delays[8] - delays[7]
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let lsb_ps = (delays[10] - delays[0])/127*1e12
let range_ps = (delays[10] - delays[0])*1e12
let width_min_ps = vecmin(widths)*1e12
let width_max_ps = vecmax(widths)*1e12
echo "range_ps = $&range_ps"
echo "lsb_ps = $&lsb_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
let peak_min_pct = vecmin(peaks)/supply*100
echo "inj_peak_min_pct_of_vdd = $&peak_min_pct"

let peak_mv = gating[0]*1e3
echo "inj_peak_mv_en_low = $&peak_mv"
let peak_mv = gating[1]*1e3
echo "inj_peak_mv_win_low = $&peak_mv"
let width_ps = gating[2]*1e12
echo "width_ps_win_falls_in_ramp = $&width_ps"
let peak_mv = gating[3]*1e3
echo "inj_peak_mv_win_rises_late = $&peak_mv"

let power_mw = powers[0]*1e3
echo "power_mw_code0 = $&power_mw"
let power_mw = powers[8]*1e3
echo "power_mw_code64 = $&power_mw"
let power_mw = powers[10]*1e3
echo "power_mw_code127 = $&power_mw"
echo "failures = $&failures"
.endc
.end

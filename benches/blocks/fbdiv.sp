fbdiv development bench: ratios 11, 13 and 15, fb, fbq and windows, delay and power
* ==============================================================================
* fbdiv.sp  feedback divider outputs against fb and the reference divider
* ==============================================================================
.lib corners.lib tt
.include ../../cells/fbdiv.spice
.include ../../cells/refdiv.spice
.param f11=550e6 f13=650e6 f15=750e6
.option method=trap

* ------------------------------------------------------------------------------
* Slicer-like clock driver and next-stage loads
* ------------------------------------------------------------------------------
.subckt clkdrv in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends clkdrv

* pfd and retime input inverters and the counter or logic
.subckt fbload fb vdd vss
xp1 n1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xn1 n1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xp2 n2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xn2 n2 fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
ccount fb vss 15f
.ends fbload

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsup   vdd   0 {vdd}
vsup11 vdd11 0 {vdd}
vsup13 vdd13 0 {vdd}
vsup15 vdd15 0 {vdd}
vhigh  hi    0 {vdd}
vlow   rst   0 0
vclk11 ck11  0 pulse(0 {vdd} 0 60p 60p {0.5/f11-60p} {1/f11})
vclk13 ck13  0 pulse(0 {vdd} 0 60p 60p {0.5/f13-60p} {1/f13})
vclk15 ck15  0 pulse(0 {vdd} 0 60p 60p {0.5/f15-60p} {1/f15})
rclk11 ck11  in11 100
rclk13 ck13  in13 100
rclk15 ck15  in15 100
vref   refs  0 pulse(0 {vdd} 2n 80p 80p 4.92n 10n)
rref   refs  ref 100

* ------------------------------------------------------------------------------
* Dividers at 11, 13 and 15, each at its own ring frequency
* ------------------------------------------------------------------------------
xdrv11 in11 c11 vdd 0 clkdrv
xdrv13 in13 c13 vdd 0 clkdrv
xdrv15 in15 c15 vdd 0 clkdrv

xdiv11 c11 hi hi 0  fb11 fbq11 win11 nwin11 vdd11 0 fbdiv
xdiv13 c13 hi 0  hi fb13 fbq13 win13 nwin13 vdd13 0 fbdiv
xdiv15 c15 hi hi hi fb15 fbq15 win15 nwin15 vdd15 0 fbdiv

xload11 fb11 vdd 0 fbload
xload13 fb13 vdd 0 fbload
xload15 fb15 vdd 0 fbload

* pulse cell latch input plus a sequencer synchroniser on each new output
cfbq11  fbq11  0 10f
cfbq13  fbq13  0 10f
cfbq15  fbq15  0 10f
cwin11  win11  0 10f
cwin13  win13  0 10f
cwin15  win15  0 10f
cnwin11 nwin11 0 10f
cnwin13 nwin13 0 10f
cnwin15 nwin15 0 10f

* ------------------------------------------------------------------------------
* Reference divider, for the expected reference edges
* ------------------------------------------------------------------------------
* In lock fb rises with ref2, so the reference edge that the pulse cell's
* latch samples comes one refdiv delay before fb, and the next one half an fb
* period after that.
xrefdiv ref rst ref2 vdd 0 refdiv
xload2  ref2 vdd 0 fbload

.control
set num_threads=1
let fails = 0

* ------------------------------------------------------------------------------
* Windows, fbq, delay and power at 550, 650 and 750 MHz
* ------------------------------------------------------------------------------
tran 1p 75n 0 10p
let vmid = v(vdd)[0]/2

let tref2 = -1
let tref = -1
meas tran tref2 when v(ref2)=vmid rise=2
let tfrom = tref2 - 5e-9
meas tran tref when v(ref)=vmid rise=1 td=$&tfrom
if tref2 < 0 | tref < 0
  let fails = fails + 1
end
let refdiv = tref2 - tref
let refdiv_ps = 1e12*refdiv
echo "refdiv_delay = $&refdiv_ps ps"

foreach ratio 11 13 15
  let ck1 = -1
  let ck2 = -1
  let fb_a = -1
  let fb_b = -1
  meas tran ck1 when v(c{$ratio})=vmid rise=10
  meas tran ck2 when v(c{$ratio})=vmid rise=20
  meas tran fb_a when v(fb{$ratio})=vmid rise=2
  meas tran fb_b when v(fb{$ratio})=vmid rise=3
  if ck1 < 0 | ck2 < 0 | fb_a < 0 | fb_b < 0
    let fails = fails + 1
    echo "windows_r{$ratio} = failed"
  else
    let cycle = (ck2 - ck1)/10
    let period = fb_b - fb_a
    let edge1 = fb_a - refdiv
    let edge2 = edge1 + period/2

    * clock edge that starts fb, then the expected reference edges
    let tck = -1
    let tfrom = fb_a - cycle
    meas tran tck when v(c{$ratio})=vmid rise=1 td=$&tfrom

    * narrow window: one pulse around each edge and none between
    let n1_on = -1
    let n1_off = -1
    let n2_on = -1
    let n2_off = -1
    let n3_on = -1
    let tfrom = edge1 - cycle
    meas tran n1_on when v(nwin{$ratio})=vmid rise=1 td=$&tfrom
    meas tran n1_off when v(nwin{$ratio})=vmid fall=1 td=n1_on
    let tfrom = edge2 - cycle
    meas tran n2_on when v(nwin{$ratio})=vmid rise=1 td=$&tfrom
    meas tran n2_off when v(nwin{$ratio})=vmid fall=1 td=n2_on
    meas tran n3_on when v(nwin{$ratio})=vmid rise=1 td=n1_off

    * wide window
    let w1_on = -1
    let w1_off = -1
    let w2_on = -1
    let w2_off = -1
    let tfrom = edge1 - 1.5*cycle
    meas tran w1_on when v(win{$ratio})=vmid rise=1 td=$&tfrom
    meas tran w1_off when v(win{$ratio})=vmid fall=1 td=w1_on
    let tfrom = edge2 - 1.5*cycle
    meas tran w2_on when v(win{$ratio})=vmid rise=1 td=$&tfrom
    meas tran w2_off when v(win{$ratio})=vmid fall=1 td=w2_on

    * fbq rises about 1.5 ring cycles before fb
    let q_on = -1
    let q_off = -1
    let tfrom = fb_a - 3*cycle
    meas tran q_on when v(fbq{$ratio})=vmid rise=1 td=$&tfrom
    meas tran q_off when v(fbq{$ratio})=vmid fall=1 td=q_on

    if tck < 0 | n1_on < 0 | n1_off < 0 | n2_on < 0 | n2_off < 0 | n3_on < 0
      let fails = fails + 1
    end
    if w1_on < 0 | w1_off < 0 | w2_on < 0 | w2_off < 0 | q_on < 0 | q_off < 0
      let fails = fails + 1
    end
    if abs(n3_on - n2_on) > 1e-12 | n1_on > edge1 | n1_off < edge1 | n2_on > edge2 | n2_off < edge2
      let fails = fails + 1
      echo "nwin_r{$ratio} = misplaced"
    end

    let fb_delay_ps = 1e12*(fb_a - tck)
    let nwin_error1_ps = 1e12*((n1_on + n1_off)/2 - edge1)
    let nwin_error2_ps = 1e12*((n2_on + n2_off)/2 - edge2)
    let nwin_width1 = (n1_off - n1_on)/cycle
    let nwin_width2 = (n2_off - n2_on)/cycle
    let nwin_worst_ps = nwin_error1_ps
    if abs(nwin_error2_ps) > abs(nwin_error1_ps)
      let nwin_worst_ps = nwin_error2_ps
    end
    let win_error1_ps = 1e12*((w1_on + w1_off)/2 - edge1)
    let win_error2_ps = 1e12*((w2_on + w2_off)/2 - edge2)
    let win_width1 = (w1_off - w1_on)/cycle
    let win_width2 = (w2_off - w2_on)/cycle
    let fbq_lead_ps = 1e12*(fb_a - q_on)
    let fbq_lead_cycles = (fb_a - q_on)/cycle
    let fbq_duty_pct = 100*(q_off - q_on)/period

    * window and fbq edges from fb's rise
    let n1_on_ps = 1e12*(n1_on - fb_a)
    let n1_off_ps = 1e12*(n1_off - fb_a)
    let n2_on_ps = 1e12*(n2_on - fb_a)
    let n2_off_ps = 1e12*(n2_off - fb_a)
    let w1_on_ps = 1e12*(w1_on - fb_a)
    let w1_off_ps = 1e12*(w1_off - fb_a)
    let w2_on_ps = 1e12*(w2_on - fb_a)
    let w2_off_ps = 1e12*(w2_off - fb_a)
    let q_off_ps = 1e12*(q_off - fb_a)
    echo "fb_delay_r{$ratio} = $&fb_delay_ps ps"
    echo "nwin_edges_r{$ratio} = $&n1_on_ps $&n1_off_ps $&n2_on_ps $&n2_off_ps ps"
    echo "win_edges_r{$ratio} = $&w1_on_ps $&w1_off_ps $&w2_on_ps $&w2_off_ps ps"
    echo "fbq_edges_r{$ratio} = -$&fbq_lead_ps $&q_off_ps ps"
    echo "nwin_error_r{$ratio} = $&nwin_error1_ps $&nwin_error2_ps ps"
    echo "nwin_worst_r{$ratio} = $&nwin_worst_ps ps"
    echo "nwin_width_r{$ratio} = $&nwin_width1 $&nwin_width2 cycles"
    echo "win_error_r{$ratio} = $&win_error1_ps $&win_error2_ps ps"
    echo "win_width_r{$ratio} = $&win_width1 $&win_width2 cycles"
    echo "fbq_lead_r{$ratio} = $&fbq_lead_cycles cycles"
    echo "fbq_duty_r{$ratio} = $&fbq_duty_pct %"
    if $ratio = 15
      let icc = 0
      meas tran icc avg i(vsup15) from=fb_a to=fb_b
      let power = -1e3*icc*v(vdd)[0]
      echo "power_r15_f750 = $&power mW"
    end
  end
end

* ------------------------------------------------------------------------------
* Division at the ends of the ring's range
* ------------------------------------------------------------------------------
foreach freq 450 900
  alterparam f11={$freq}e6
  alterparam f13={$freq}e6
  alterparam f15={$freq}e6
  reset
  let tmax = 1e-6/$freq/50
  let tstop = 7.2*15e-6/$freq
  tran 1p $&tstop 0 $&tmax
  let tclk = 1e-6/$freq
  let vmid = v(vdd)[0]/2
  foreach ratio 11 13 15
    let t2 = -1
    let t6 = -1
    meas tran t2 when v(fb{$ratio})=vmid rise=2
    meas tran t6 when v(fb{$ratio})=vmid rise=6
    if t2 > 0 & t6 > 0
      let division = (t6 - t2)/(4*tclk)
      echo "div_r{$ratio}_f{$freq} = $&division"
    else
      let fails = fails + 1
      echo "div_r{$ratio}_f{$freq} = failed"
    end
  end
end

echo "meas_failures = $&fails"
rusage time
.endc
.end

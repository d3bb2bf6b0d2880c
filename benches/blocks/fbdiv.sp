fbdiv development bench: ratios 11, 13 and 15 from 450 to 900 MHz
* ==============================================================================
* fbdiv.sp  feedback divider ratio, delay and power
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/fbdiv.spice
.param vdd=1.8 fclk=750e6
.temp 27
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

* pfd and retime input inverters and the counter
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
vsup  vdd   0 {vdd}
vsup11 vdd11 0 {vdd}
vsup13 vdd13 0 {vdd}
vsup15 vdd15 0 {vdd}
vhigh hi    0 {vdd}
vclk  ckgen 0 pulse(0 {vdd} 0 60p 60p {0.5/fclk-60p} {1/fclk})
rclk  ckgen ckin 100

* ------------------------------------------------------------------------------
* Dividers at 11, 13 and 15
* ------------------------------------------------------------------------------
xdrv11 ckin clk11 vdd 0 clkdrv
xdrv13 ckin clk13 vdd 0 clkdrv
xdrv15 ckin clk15 vdd 0 clkdrv

xdiv11 clk11 hi hi 0  fb11 vdd11 0 fbdiv
xdiv13 clk13 hi 0  hi fb13 vdd13 0 fbdiv
xdiv15 clk15 hi hi hi fb15 vdd15 0 fbdiv

xload11 fb11 vdd 0 fbload
xload13 fb13 vdd 0 fbload
xload15 fb15 vdd 0 fbload

.control
set num_threads=1
let fails = 0

foreach freq 450 550 650 750 900
  alterparam fclk={$freq}e6
  reset
  let tclk = 1e-6/$freq
  let tmax = tclk/50
  let tstop = 7.2*15*tclk
  tran 1p $&tstop 0 $&tmax
  let vmid = v(vdd)[0]/2

  let tck = -1
  meas tran tck when v(clk15)=vmid rise=1

  foreach ratio 11 13 15
    let t2 = -1
    let t6 = -1
    let tfall = -1
    meas tran t2 when v(fb{$ratio})=vmid rise=2
    meas tran t6 when v(fb{$ratio})=vmid rise=6
    if t2 > 0 & t6 > 0 & tck > 0
      meas tran tfall when v(fb{$ratio})=vmid fall=1 td=$&t2
      if tfall < 0
        let fails = fails + 1
      end
      let period = (t6 - t2)/4
      let division = period/tclk
      let fout = 1e-6/period
      let high_ps = 1e12*(tfall - t2)
      let delay = t2 - tck
      let delay_ps = 1e12*(delay - floor(delay/tclk)*tclk)
      echo "div_r{$ratio}_f{$freq} = $&division"
      echo "fout_r{$ratio}_f{$freq} = $&fout MHz"
      echo "fb_high_r{$ratio}_f{$freq} = $&high_ps ps"
      echo "delay_r{$ratio}_f{$freq} = $&delay_ps ps"
      if $freq = 750 & $ratio = 15
        meas tran icc avg i(vsup15) from=$&t2 to=$&t6
        let power = -1e3*icc*v(vdd)[0]
        echo "power_r15_f750 = $&power mW"
      end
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

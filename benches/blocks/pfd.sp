pfd development bench: pulse widths against phase offset
* ==============================================================================
* pfd.sp  phase-frequency detector widths, crossings and power
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/pfd.spice
.param vdd=1.8 offset=0
.temp 27
.option method=trap

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------
* Each input is driven like the refdiv and fbdiv outputs and carries the retime
* input inverter, 15 fF of logic and 5 fF of wire.
.subckt driver in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp3 ld  out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xn3 ld  out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
cload out vss 20f
.ends driver

vsup vdd   0 {vdd}
vdut vddut 0 {vdd}

* ref2 at 50 MHz, 50 % duty; fb a 2.5 ns pulse, offset later by "offset"
vref refgen 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
vfb  fbgen  0 pulse(0 {vdd} {2n+offset} 60p 60p 2.44n 20n)
rref refgen refin 100
rfb  fbgen  fbin  100
xdref refin ref2 vdd 0 driver
xdfb  fbin  fb   vdd 0 driver

* ------------------------------------------------------------------------------
* Detector and pump switch gates
* ------------------------------------------------------------------------------
xdut ref2 fb up upb dn dnb vddut 0 pfd
cup  up  0 8f
cupb upb 0 8f
cdn  dn  0 8f
cdnb dnb 0 8f

.control
set num_threads=1
let fails = 0

* a late case has fb rising after ref2
foreach case aligned late200 early200 late2000
  let offset = 0
  strcmp flag $case late200
  if $flag = 0
    let offset = 200p
  end
  strcmp flag $case early200
  if $flag = 0
    let offset = -200p
  end
  strcmp flag $case late2000
  if $flag = 0
    let offset = 2000p
  end
  alterparam offset=$&offset
  reset
  tran 1p 46n 0 20p
  let vmid = v(vdd)[0]/2

* third cycle, ref2 rises at 42 ns
  let tur = -1
  let tuf = -1
  let tdr = -1
  let tdf = -1
  meas tran tur when v(up)=vmid rise=1 td=41n
  meas tran tuf when v(up)=vmid fall=1 td=$&tur
  meas tran tdr when v(dn)=vmid rise=1 td=41n
  meas tran tdf when v(dn)=vmid fall=1 td=$&tdr
  if tur < 0 | tuf < 0 | tdr < 0 | tdf < 0
    let fails = fails + 1
    echo "up_width_{$case} = failed"
  else
    let upw = 1e12*(tuf - tur)
    let dnw = 1e12*(tdf - tdr)
    echo "up_width_{$case} = $&upw ps"
    echo "dn_width_{$case} = $&dnw ps"
  end

  strcmp flag $case aligned
  if $flag = 0
*   skew and crossing level of the complementary pairs
    let tubf = -1
    let tdbf = -1
    let vxu = -1
    let vxd = -1
    meas tran tubf when v(upb)=vmid fall=1 td=41n
    meas tran tdbf when v(dnb)=vmid fall=1 td=41n
    meas tran vxu find v(up) when v(up)=v(upb) cross=1 td=41n
    meas tran vxd find v(dn) when v(dn)=v(dnb) cross=1 td=41n
    if tubf < 0 | tdbf < 0 | vxu < 0 | vxd < 0
      let fails = fails + 1
    end
    let skewu = 1e12*(tubf - tur)
    let skewd = 1e12*(tdbf - tdr)
    echo "up_upb_skew = $&skewu ps"
    echo "dn_dnb_skew = $&skewd ps"
    echo "up_cross_level = $&vxu V"
    echo "dn_cross_level = $&vxd V"

    let icc = 0
    meas tran icc avg i(vdut) from=21n to=41n
    let power = -1e3*icc*v(vdd)[0]
    echo "power = $&power mW"
  end
end

echo "meas_failures = $&fails"
rusage time
.endc
.end

retime development bench: early and late fb, decision offset
* ==============================================================================
* retime.sp  bang-bang flop decision and offset
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/retime.spice
.param vdd=1.8 first=-500p offset=0
.temp 27
.option method=trap

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------
* Each input is driven like the refdiv and fbdiv outputs and carries the pfd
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

* ref2 rises at 2 and 22 ns. The fb pulses, 2.5 ns wide, are shifted by
* "first" in the first cycle and by "offset" in the measured second cycle.
vref refgen 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
vfb  fbgen  0 pwl(0 0 {2n+first} 0 {2.06n+first} {vdd} {4.5n+first} {vdd}
+                 {4.56n+first} 0 {22n+offset} 0 {22.06n+offset} {vdd}
+                 {24.5n+offset} {vdd} {24.56n+offset} 0)
rref refgen refin 100
rfb  fbgen  fbin  100
xdref refin ref2 vdd 0 driver
xdfb  fbin  fb   vdd 0 driver

* ------------------------------------------------------------------------------
* Flop and logic load
* ------------------------------------------------------------------------------
xdut ref2 fb late vddut 0 retime
clate late 0 5f

.control
set num_threads=1
let fails = 0
let wrong = 0

* Fixed cases. A positive offset means fb rises after ref2, and the first
* cycle always gives the opposite answer.
foreach case early30 late30 early2000 late2000
  let first = 500p
  let offset = -30p
  strcmp flag $case late30
  if $flag = 0
    let first = -500p
    let offset = 30p
  end
  strcmp flag $case early2000
  if $flag = 0
    let offset = -2000p
  end
  strcmp flag $case late2000
  if $flag = 0
    let first = -500p
    let offset = 2000p
  end
  alterparam first=$&first
  alterparam offset=$&offset
  reset
  tran 1p 34n 0 20p
  let vmid = v(vdd)[0]/2
  let vlate = -1
  let tref = -1
  let tout = -1
  meas tran vlate find v(late) at=33.9n
  meas tran tref when v(ref2)=vmid rise=1 td=21n
  meas tran tout when v(late)=vmid cross=1 td=19n
  if vlate < -0.5 | tref < 0 | tout < 0
    let fails = fails + 1
    echo "late_{$case} = failed"
  else
    echo "late_{$case} = $&vlate V"
    if (offset > 0 & vlate < vmid) | (offset < 0 & vlate > vmid)
      let wrong = wrong + 1
    end
    if abs(offset) < 100p
      let delay_ps = 1e12*(tout - tref)
      echo "ref2_to_late_{$case} = $&delay_ps ps"
    end
  end
end

echo "wrong_decisions = $&wrong"

* Decision threshold by bisection. The bounds are kept in shell variables
* because each run starts a new plot.
alterparam first=-500p
set lower = -100e-12
set upper = 100e-12
repeat 12
  let offset = ($lower + $upper)/2
  alterparam offset=$&offset
  reset
  tran 1p 34n 0 20p
  let vlate = -1
  meas tran vlate find v(late) at=33.9n
  if vlate < -0.5
    let fails = fails + 1
  end
  if vlate > v(vdd)[0]/2
    set upper = "$&offset"
  else
    set lower = "$&offset"
  end
end
let vmid = v(vdd)[0]/2
let tref = -1
let tfb = -1
meas tran tref when v(ref2)=vmid rise=1 td=21n
meas tran tfb when v(fb)=vmid rise=1 td=21n
if tref < 0 | tfb < 0
  let fails = fails + 1
end
let threshold_ps = 1e12*(tfb - tref)
echo "decision_offset = $&threshold_ps ps"

* decision time with fb 1 ps late of the threshold
let offset = $upper + 1p
alterparam offset=$&offset
reset
tran 1p 34n 0 20p
let vmid = v(vdd)[0]/2
let tref = -1
let tout = -1
meas tran tref when v(ref2)=vmid rise=1 td=21n
meas tran tout when v(late)=vmid rise=1 td=21n
if tref < 0 | tout < 0
  let fails = fails + 1
end
let slow_ps = 1e12*(tout - tref)
echo "ref2_to_late_1ps_over = $&slow_ps ps"

let icc = 0
meas tran icc avg i(vdut) from=14n to=34n
let power = -1e3*icc*v(vdd)[0]
echo "power = $&power mW"

echo "meas_failures = $&fails"
rusage time
.endc
.end

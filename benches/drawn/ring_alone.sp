drawn ring alone: band 0 at the window bottom, loaded like its slicers
* ==============================================================================
* ring_alone.sp  drawn ring alone at its fastest point
* ==============================================================================

* supplies and bench sources
vdd      vdd    0  {vdd}
vctrl_s  vctrl_s 0 0.725
rctrl    vctrl_s vctrl 1k
vbiasn_s biasn_s 0 0.2
rbiasn   biasn_s biasn 1k
ven      en_s   0  pulse(0 {vdd} 1n 60p 60p 1 2)
ren      en_s   en 100
vinj     inj    0  0
rib      vdd    ib 110k

* band 0, every bit off
vband0   band0  0  0
vband1   band1  0  0
vband2   band2  0  0
vband3   band3  0  0
vband4   band4  0  0
vband5   band5  0  0

xring    vctrl biasn band0 band1 band2 band3 band4 band5 inj en ib
+        p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring

* slicer inputs, about 2.6 fF each
xload0p  p0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xload0n  n0 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xload1p  p1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xload1n  n1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xload2p  p2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xload2n  n2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xload3p  p3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xload3n  n3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
set num_threads=1
* 30 crossings come by 45 ns at 700 MHz
tran 10p 60n 0 10p
let diff = v(p0) - v(n0)
meas tran tfirst when diff=0 rise=10
meas tran tlast  when diff=0 rise=30
if tlast gt tfirst
  let f_fast_mhz = 20 / (tlast - tfirst) / 1e6
  echo "f_fast_mhz = $&f_fast_mhz"
else
  echo "ring_alone: fewer than 30 rising crossings of p0 - n0"
end
quit
.endc
.end

* ==============================================================================
* ring.spice  four-stage latch ring with band bank and injection
* ==============================================================================
.subckt ring vctrl biasn band0 band1 band2 band3 band4 inj en ib p0 p1 p2 p3 n0 n1 n2 n3 vdd vss

* tail bias, 10 uA in, about 670 uA a stage
xbias    ib     ib     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ratio 67 to the tails, same L

* stage 0, inputs crossed to close the ring
xin0a    n0     n3     tail0  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xin0b    p0     p3     tail0  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xlat0a   n0     p0     tail0  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xlat0b   p0     n0     tail0  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xtail0   tail0  ib     vss    vss  sky130_fd_pr__nfet_01v8 w=28 l=0.3 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 670 uA, triode at the low swing
xlcp0    p0     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbp0    p0     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfp0    p0     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain
xlcn0    n0     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbn0    n0     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfn0    n0     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain

* stage 1
xin1a    n1     p0     tail1  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xin1b    p1     n0     tail1  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xlat1a   n1     p1     tail1  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xlat1b   p1     n1     tail1  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xtail1   tail1  ib     vss    vss  sky130_fd_pr__nfet_01v8 w=28 l=0.3 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 670 uA, triode at the low swing
xlcp1    p1     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbp1    p1     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfp1    p1     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain
xlcn1    n1     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbn1    n1     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfn1    n1     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain

* stage 2
xin2a    n2     p1     tail2  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xin2b    p2     n1     tail2  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xlat2a   n2     p2     tail2  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xlat2b   p2     n2     tail2  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xtail2   tail2  ib     vss    vss  sky130_fd_pr__nfet_01v8 w=28 l=0.3 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 670 uA, triode at the low swing
xlcp2    p2     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbp2    p2     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfp2    p2     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain
xlcn2    n2     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbn2    n2     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfn2    n2     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain

* stage 3
xin3a    n3     p2     tail3  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xin3b    p3     n2     tail3  vss  sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ pulls the output through the latch
xlat3a   n3     p3     tail3  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xlat3b   p3     n3     tail3  vss  sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ half the input, so the input wins
xtail3   tail3  ib     vss    vss  sky130_fd_pr__nfet_01v8 w=28 l=0.3 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 670 uA, triode at the low swing
xlcp3    p3     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbp3    p3     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfp3    p3     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain
xlcn3    n3     vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ tuning load, lvt for headroom
xlbn3    n3     biasn  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second load, carries the window top
xlfn3    n3     vss    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1.0 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fixed load, lowers the gain

* band bank on p0
xcapp0b0 p0 swp0b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswp0b0  swp0b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapp0b1 p0 swp0b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswp0b1  swp0b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapp0b2 p0 swp0b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswp0b2  swp0b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapp0b3 p0 swp0b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswp0b3  swp0b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapp0b4 p0 swp0b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswp0b4  swp0b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* band bank on n0
xcapn0b0 n0 swn0b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswn0b0  swn0b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapn0b1 n0 swn0b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswn0b1  swn0b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapn0b2 n0 swn0b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswn0b2  swn0b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapn0b3 n0 swn0b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswn0b3  swn0b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapn0b4 n0 swn0b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswn0b4  swn0b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* band bank on p1
xcapp1b0 p1 swp1b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswp1b0  swp1b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapp1b1 p1 swp1b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswp1b1  swp1b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapp1b2 p1 swp1b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswp1b2  swp1b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapp1b3 p1 swp1b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswp1b3  swp1b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapp1b4 p1 swp1b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswp1b4  swp1b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* band bank on n1
xcapn1b0 n1 swn1b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswn1b0  swn1b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapn1b1 n1 swn1b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswn1b1  swn1b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapn1b2 n1 swn1b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswn1b2  swn1b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapn1b3 n1 swn1b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswn1b3  swn1b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapn1b4 n1 swn1b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswn1b4  swn1b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* band bank on p2
xcapp2b0 p2 swp2b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswp2b0  swp2b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapp2b1 p2 swp2b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswp2b1  swp2b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapp2b2 p2 swp2b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswp2b2  swp2b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapp2b3 p2 swp2b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswp2b3  swp2b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapp2b4 p2 swp2b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswp2b4  swp2b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* band bank on n2
xcapn2b0 n2 swn2b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswn2b0  swn2b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapn2b1 n2 swn2b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswn2b1  swn2b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapn2b2 n2 swn2b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswn2b2  swn2b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapn2b3 n2 swn2b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswn2b3  swn2b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapn2b4 n2 swn2b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswn2b4  swn2b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* band bank on p3
xcapp3b0 p3 swp3b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswp3b0  swp3b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapp3b1 p3 swp3b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswp3b1  swp3b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapp3b2 p3 swp3b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswp3b2  swp3b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapp3b3 p3 swp3b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswp3b3  swp3b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapp3b4 p3 swp3b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswp3b4  swp3b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* band bank on n3
xcapn3b0 n3 swn3b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 $ 1 x 9.3 fF
xswn3b0  swn3b0 band0  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um a unit, RC under 30 ps
xcapn3b1 n3 swn3b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 $ 2 x 9.3 fF
xswn3b1  swn3b1 band1  vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.42 um a unit, RC under 30 ps
xcapn3b2 n3 swn3b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 $ 4 x 9.3 fF
xswn3b2  swn3b2 band2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.42 um a unit, RC under 30 ps
xcapn3b3 n3 swn3b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 $ 8 x 9.3 fF
xswn3b3  swn3b3 band3  vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 0.42 um a unit, RC under 30 ps
xcapn3b4 n3 swn3b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 $ 16 x 9.3 fF
xswn3b4  swn3b4 band4  vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 0.42 um a unit, RC under 30 ps

* injection across stage 0
* A native device is used because the outputs cross near 1 V, where a 1.8 V gate
* leaves a standard nfet with too little overdrive at slow and cold.
xinj     p0     inj    n0     vss  sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.6 kohm on at the crossing

* enable, holds p0 low when off so the ring starts from one state
xenn     enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xenp     enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, twice n
xhold    p0     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the loads at either window end

* wire loads
cwp0     p0   vss 4f $ 50 um of met1 and met2 between stages
cwn0     n0   vss 4f $ 50 um of met1 and met2 between stages
cwp1     p1   vss 4f $ 50 um of met1 and met2 between stages
cwn1     n1   vss 4f $ 50 um of met1 and met2 between stages
cwp2     p2   vss 4f $ 50 um of met1 and met2 between stages
cwn2     n2   vss 4f $ 50 um of met1 and met2 between stages
cwp3     p3   vss 4f $ 50 um of met1 and met2 between stages
cwn3     n3   vss 4f $ 50 um of met1 and met2 between stages
cwinj    inj  vss 3f $ pulse input
.ends ring

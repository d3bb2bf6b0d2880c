* ==============================================================================
* mux.spice  glitch-free clock select with reset and acknowledge
* ==============================================================================
.subckt mux clk_ref clk_pll sel rst clk ack vdd vss

* Each enable changes only while its own clock is low, so the gating never
* slices a pulse. rst clears the ring side at once without clk_pll, and this
* can cut a running ring pulse short. Select the reference and wait for ack
* before a reset while the ring clock is passed.

* clock buffers
xpll1p        pll_b      clk_pll  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ small load on the slicer
xpll1n        pll_b      clk_pll  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpll2p        pll_ck     pll_b    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xpll2n        pll_ck     pll_b    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xref1p        ref_b      clk_ref  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xref1n        ref_b      clk_ref  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xref2p        ref_ck     ref_b    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xref2n        ref_ck     ref_b    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* control inputs
xrstp         rstb       rst      vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xrstn         rstb       rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xselp         selb       sel      vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xseln         selb       sel      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* path requests
xpreqpa       preq_i     selb     vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpreqpb       pll_d      en_ref   preq_i     vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpreqna       pll_d      selb     vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpreqnb       pll_d      en_ref   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrreqpa       rreq_i     sel      vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xrreqpb       ref_d      en_pll   rreq_i     vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xrreqna       ref_d      sel      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrreqnb       ref_d      en_pll   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* ring request, rising edge, cleared by rst
xpsync_t1n    psync_m    pll_b    pll_d      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_t1p    psync_m    pll_ck   pll_d      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_i1p    psync_mb   psync_m  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xpsync_i1n    psync_mb   psync_m  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_g1pa   psync_g1_i psync_mb vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpsync_g1pb   psync_mf   rst      psync_g1_i vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpsync_g1na   psync_mf   psync_mb vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_g1nb   psync_mf   rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_t2n    psync_m    pll_ck   psync_mf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_t2p    psync_m    pll_b    psync_mf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_t3n    psync_s    pll_ck   psync_mb   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_t3p    psync_s    pll_b    psync_mb   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_g2pa   psync_g2_i psync_s  vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpsync_g2pb   pll_req    rst      psync_g2_i vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpsync_g2na   pll_req    psync_s  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_g2nb   pll_req    rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_i2p    psync_sf   pll_req  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xpsync_i2n    psync_sf   pll_req  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_t4n    psync_s    pll_b    psync_sf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpsync_t4p    psync_s    pll_ck   psync_sf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* ring enable, falling edge, cleared by rst
xpen_t1n      pen_m      pll_ck   pll_req    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_t1p      pen_m      pll_b    pll_req    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_i1p      pen_mb     pen_m    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xpen_i1n      pen_mb     pen_m    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_g1pa     pen_g1_i   pen_mb   vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpen_g1pb     pen_mf     rst      pen_g1_i   vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpen_g1na     pen_mf     pen_mb   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_g1nb     pen_mf     rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_t2n      pen_m      pll_b    pen_mf     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_t2p      pen_m      pll_ck   pen_mf     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_t3n      pen_s      pll_b    pen_mb     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_t3p      pen_s      pll_ck   pen_mb     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_g2pa     pen_g2_i   pen_s    vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpen_g2pb     en_pll     rst      pen_g2_i   vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xpen_g2na     en_pll     pen_s    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_g2nb     en_pll     rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_i2p      pen_sf     en_pll   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xpen_i2n      pen_sf     en_pll   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_t4n      pen_s      pll_ck   pen_sf     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xpen_t4p      pen_s      pll_b    pen_sf     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* reference request, rising edge, set by rst
xrsync_t1n    rsync_m    ref_b    ref_d      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_t1p    rsync_m    ref_ck   ref_d      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_i1p    rsync_mb   rsync_m  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xrsync_i1n    rsync_mb   rsync_m  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_g1pa   rsync_mf   rsync_mb vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xrsync_g1pb   rsync_mf   rstb     vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xrsync_g1na   rsync_mf   rsync_mb rsync_g1_i vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xrsync_g1nb   rsync_g1_i rstb     vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xrsync_t2n    rsync_m    ref_ck   rsync_mf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_t2p    rsync_m    ref_b    rsync_mf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_t3n    rsync_s    ref_ck   rsync_mb   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_t3p    rsync_s    ref_b    rsync_mb   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_g2pa   ref_req    rsync_s  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xrsync_g2pb   ref_req    rstb     vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xrsync_g2na   ref_req    rsync_s  rsync_g2_i vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xrsync_g2nb   rsync_g2_i rstb     vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xrsync_i2p    rsync_sf   ref_req  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xrsync_i2n    rsync_sf   ref_req  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_t4n    rsync_s    ref_b    rsync_sf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xrsync_t4p    rsync_s    ref_ck   rsync_sf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* reference enable, falling edge
xren_t1n      ren_m      ref_ck   ref_req    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_t1p      ren_m      ref_b    ref_req    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_i1p      ren_mb     ren_m    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xren_i1n      ren_mb     ren_m    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_g1p      ren_mf     ren_mb   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xren_g1n      ren_mf     ren_mb   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_t2n      ren_m      ref_b    ren_mf     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_t2p      ren_m      ref_ck   ren_mf     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_t3n      ren_s      ref_b    ren_mb     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_t3p      ren_s      ref_ck   ren_mb     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_g2p      en_ref     ren_s    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xren_g2n      en_ref     ren_s    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_i2p      ren_sf     en_ref   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xren_i2n      ren_sf     en_ref   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_t4n      ren_s      ref_ck   ren_sf     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xren_t4p      ren_s      ref_b    ren_sf     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* acknowledge synchroniser, cleared by rst
xasync_t1n    async_m    ref_b    en_pll     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_t1p    async_m    ref_ck   en_pll     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_i1p    async_mb   async_m  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xasync_i1n    async_mb   async_m  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_g1pa   async_g1_i async_mb vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xasync_g1pb   async_mf   rst      async_g1_i vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xasync_g1na   async_mf   async_mb vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_g1nb   async_mf   rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_t2n    async_m    ref_ck   async_mf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_t2p    async_m    ref_b    async_mf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_t3n    async_s    ref_ck   async_mb   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_t3p    async_s    ref_b    async_mb   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_g2pa   async_g2_i async_s  vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xasync_g2pb   ack_1      rst      async_g2_i vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xasync_g2na   ack_1      async_s  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_g2nb   ack_1      rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_i2p    async_sf   ack_1    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xasync_i2n    async_sf   ack_1    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_t4n    async_s    ref_b    async_sf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xasync_t4p    async_s    ref_ck   async_sf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* acknowledge second stage, cleared by rst
xahold_t1n    ahold_m    ref_b    ack_1      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_t1p    ahold_m    ref_ck   ack_1      vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_i1p    ahold_mb   ahold_m  vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xahold_i1n    ahold_mb   ahold_m  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_g1pa   ahold_g1_i ahold_mb vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xahold_g1pb   ahold_mf   rst      ahold_g1_i vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xahold_g1na   ahold_mf   ahold_mb vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_g1nb   ahold_mf   rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_t2n    ahold_m    ref_ck   ahold_mf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_t2p    ahold_m    ref_b    ahold_mf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_t3n    ahold_s    ref_ck   ahold_mb   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_t3p    ahold_s    ref_b    ahold_mb   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_g2pa   ahold_g2_i ahold_s  vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xahold_g2pb   ack_2      rst      ahold_g2_i vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xahold_g2na   ack_2      ahold_s  vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_g2nb   ack_2      rst      vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_i2p    ahold_sf   ack_2    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xahold_i2n    ahold_sf   ack_2    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_t4n    ahold_s    ref_b    ahold_sf   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xahold_t4p    ahold_s    ref_ck   ahold_sf   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* acknowledge
xackbp        ack_2b     ack_2    vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xackbn        ack_2b     ack_2    vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xackpa        ack_i      ack_2b   vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xackpb        ack        en_ref   ack_i      vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xackna        ack        ack_2b   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1
xacknb        ack        en_ref   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1

* clock gating
xgpllpa       pll_gated  pll_ck   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xgpllpb       pll_gated  en_pll   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xgpllna       pll_gated  pll_ck   gpll_i     vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xgpllnb       gpll_i     en_pll   vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xgrefpa       ref_gated  ref_ck   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xgrefpb       ref_gated  en_ref   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xgrefna       ref_gated  ref_ck   gref_i     vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xgrefnb       gref_i     en_ref   vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1
xgoutpa       clk        pll_gated vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1 $ drives the outbuf input
xgoutpb       clk        ref_gated vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1
xgoutna       clk        pll_gated gout_i     vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1
xgoutnb       gout_i     ref_gated vss        vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1

* wire loads
cw_clk  clk  vss 5f $ route to outbuf
cw_ack  ack  vss 3f $ route to the sequencer
.ends mux

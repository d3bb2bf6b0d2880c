* ==============================================================================
* mux.spice  glitch-free clock select with reset and acknowledge
* ==============================================================================
.subckt mux clk_ref clk_pll sel rst clk ack vdd vss

* Every flop samples on the falling edge of its own clock, so each enable
* changes only while that clock is low. Masters close a full-strength
* clocked loop, so a marginal sample resolves quickly. Slaves are held by
* weak keepers because either clock can stop.
*
* A chip reset drops sel and raises rst together at any phase of a passed
* ring. Every reset path therefore takes rst_late, which follows rst by
* 1.9 ns (ff_cold) to 4.5 ns (ss_hot) and releases within 0.5 ns. By then a
* running ring has taken the low sel at a clk_pll fall, so only a ring that
* has stopped is cleared asynchronously, and a ring stopped high keeps at
* least the delay less half a ring period. Forcing the ring master by rst
* itself would clear en_pll through the open slave and cut a pulse to 475 ps
* when rst lands just before a clk_pll rise.

* ------------------------------------------------------------------------------
* Reset delay
* ------------------------------------------------------------------------------

xdl1p         rst_slow   rst        vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ short, fast release
xdl1n         rst_slow   rst        vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=3.0  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ 3 um long, sets the delay
xdlc          vss        rst_slow   vss        vss  sky130_fd_pr__nfet_01v8     w=3.0   l=2.0  ad=0.87   as=0.87   pd=6.58   ps=6.58   nf=1 $ gate capacitor on rst_slow, about 50 fF
xdl2p         rst_late   rst_slow   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ restores the slow edge, twice xdl2n
xdl2n         rst_late   rst_slow   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, drives five gates

* ------------------------------------------------------------------------------
* Clock inversion
* ------------------------------------------------------------------------------

xpllbp        pll_b      clk_pll    vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1 $ drives the gating gate and two flop clocks
xpllbn        pll_b      clk_pll    vss        vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ half of xpllbp for equal edges
xrefbp        ref_b      clk_ref    vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1 $ smaller than xpllbp, reference is slower
xrefbn        ref_b      clk_ref    vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ about half of xrefbp for equal edges

* ------------------------------------------------------------------------------
* Ring side
* ------------------------------------------------------------------------------

* request, low when sel is high and the reference is off
xpreqpa       pll_d_b    sel        vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ nand pull-up, twice minimum
xpreqpb       pll_d_b    en_ref_b   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ same as xpreqpa, parallel pull-up
xpreqna       pll_d_b    sel        preq_i     vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ series pair, as wide as the pass gate
xpreqnb       preq_i     en_ref_b   vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xpreqna, series pair

* master, open while clk_pll is high, forced off by rst_late
xpm_tn        pm         clk_pll    pll_d_b    vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ pass gate, widened to 0.64 um
xpm_tp        pm         pll_b      pll_d_b    vdd  sky130_fd_pr__pfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xpm_tn, full transmission gate
xpm_gpa       pm_i       pm         vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1 $ two in series, widened to 1.68 um
xpm_gpb       pm_b       rst_late   pm_i       vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1 $ same as xpm_gpa, series pair
xpm_gna       pm_b       pm         vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, parallel nor pull-down
xpm_gnb       pm_b       rst_late   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, reset pull-down
xpm_fp        pm_f       pm_b       vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ full strength for fast resolution
xpm_fn        pm_f       pm_b       vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xpm_fp, full strength
xpm_ftn       pm         pll_b      pm_f       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, clocked feedback switch
xpm_ftp       pm         clk_pll    pm_f       vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xpm_ftn, clocked feedback

* slave, open while clk_pll is low, cleared by rst_late
xps_tn        en_pll     pll_b      pm_b       vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ pass gate, 0.64 um to beat the keeper
xps_tp        en_pll     clk_pll    pm_b       vdd  sky130_fd_pr__pfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xps_tn, full transmission gate
xps_rn        en_pll     rst_late   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ clears without clk_pll
xps_gp        en_pll_b   en_pll     vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1 $ drives the OAI22 and the ack copy
xps_gn        en_pll_b   en_pll     vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ about half the pMOS for equal edges
xps_kp        en_pll     en_pll_b   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2.0  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ keeper, weak against the gate
xps_kn        en_pll     en_pll_b   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=2.0  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xps_kp, weak keeper

* enable copy for the acknowledge
xpenp         pll_on     en_pll_b   vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ lags ref_d, so ack never falls before the reference is on
xpenn         pll_on     en_pll_b   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ half of xpenp, minimum

* ------------------------------------------------------------------------------
* Reference side
* ------------------------------------------------------------------------------

* request, high when sel is low and the ring is off
xrreqpa       rreq_i     sel        vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1 $ series pull-up, same as xpm_gpa
xrreqpb       ref_d      en_pll     rreq_i     vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1 $ same as xrreqpa, series pair
xrreqna       ref_d      sel        vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, parallel nor pull-down
xrreqnb       ref_d      en_pll     vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, reads the ring slave node

* master, open while clk_ref is high, forced on by rst_late
xrm_tn        rm         clk_ref    ref_d      vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ pass gate, same as xpm_tn
xrm_tp        rm         ref_b      ref_d      vdd  sky130_fd_pr__pfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xrm_tn, full transmission gate
xrm_gpa       rm_i       rm         vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1 $ series pull-up, same as xpm_gpa
xrm_gpb       rm_b       rst_late   rm_i       vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   nf=1 $ same as xrm_gpa, series pair
xrm_gna       rm_b       rm         vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, parallel nor pull-down
xrm_gnb       rm_b       rst_late   vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, reset pull-down
xrm_fp        rm_f       rm_b       vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ full strength for fast resolution
xrm_fn        rm_f       rm_b       vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xrm_fp, full strength
xrm_ftn       rm         ref_b      rm_f       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, clocked feedback switch
xrm_ftp       rm         clk_ref    rm_f       vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xrm_ftn, clocked feedback

* slave, open while clk_ref is low
xrs_tn        rs         ref_b      rm_b       vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ pass gate, 0.64 um to beat the keeper
xrs_tp        rs         clk_ref    rm_b       vdd  sky130_fd_pr__pfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xrs_tn, full transmission gate
xrs_gp        en_ref     rs         vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ twice minimum, drives the enable buffer
xrs_gn        en_ref     rs         vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, half of xrs_gp
xrs_kp        rs         en_ref     vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2.0  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ keeper, weak against the gate
xrs_kn        rs         en_ref     vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=2.0  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xrs_kp, weak keeper

* enable buffer
xrenp         en_ref_b   en_ref     vdd        vdd  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1    ps=3.1    nf=1 $ same as xps_gp, drives the OAI22
xrenn         en_ref_b   en_ref     vss        vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xps_gn, symmetric path

* ------------------------------------------------------------------------------
* Acknowledge, ring enable sampled on the reference edge
* ------------------------------------------------------------------------------

* master, open while clk_ref is high
xam_tn        am         clk_ref    pll_on     vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ pass gate, same as xpm_tn
xam_tp        am         ref_b      pll_on     vdd  sky130_fd_pr__pfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xam_tn, full transmission gate
xam_gp        am_b       am         vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ twice the nMOS for equal edges
xam_gn        am_b       am         vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, inverter pull-down
xam_fp        am_f       am_b       vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ full strength for fast resolution
xam_fn        am_f       am_b       vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xam_fp, full strength
xam_ftn       am         ref_b      am_f       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, clocked feedback switch
xam_ftp       am         clk_ref    am_f       vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xam_ftn, clocked feedback

* slave, open while clk_ref is low
xas_tn        as         ref_b      am_b       vss  sky130_fd_pr__nfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ pass gate, 0.64 um to beat the keeper
xas_tp        as         clk_ref    am_b       vdd  sky130_fd_pr__pfet_01v8     w=0.64  l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86   nf=1 $ same as xas_tn, full transmission gate
xas_gp        ack        as         vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   nf=1 $ drives the sequencer input
xas_gn        ack        as         vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ minimum, half of xas_gp
xas_kp        as         ack        vdd        vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=2.0  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ keeper, weak against the gate
xas_kn        as         ack        vss        vss  sky130_fd_pr__nfet_01v8     w=0.42  l=2.0  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   nf=1 $ same as xas_kp, weak keeper

* ------------------------------------------------------------------------------
* Clock gating, clk = clk_pll & en_pll | clk_ref & en_ref
* ------------------------------------------------------------------------------

xgpa          gate_p     pll_b      vdd        vdd  sky130_fd_pr__pfet_01v8     w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98   ps=8.98   nf=1 $ series pair, sized for equal rise and fall delay
xgpb          clk        en_pll_b   gate_p     vdd  sky130_fd_pr__pfet_01v8     w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98   ps=8.98   nf=1 $ same as xgpa, series pair
xgpc          gate_r     ref_b      vdd        vdd  sky130_fd_pr__pfet_01v8     w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98   ps=8.98   nf=1 $ same as xgpa, symmetric reference path
xgpd          clk        en_ref_b   gate_r     vdd  sky130_fd_pr__pfet_01v8     w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98   ps=8.98   nf=1 $ same as xgpc, series pair
xgna          clk        pll_b      gate_n     vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ 1.5 um, duty shift within 0.3%
xgnb          clk        en_pll_b   gate_n     vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ same as xgna, parallel pair
xgnc          gate_n     ref_b      vss        vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ same as xgna, lower parallel pair
xgnd          gate_n     en_ref_b   vss        vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58   nf=1 $ same as xgnc, parallel pair

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_clk  clk  vss 5f $ route to outbuf
cw_ack  ack  vss 3f $ route to the sequencer
.ends mux

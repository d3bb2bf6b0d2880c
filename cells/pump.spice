* ==============================================================================
* pump.spice  current-steering charge pump with hold and preset
* ==============================================================================
.subckt pump up upb dn dnb code0 code1 code2 code3 en pre vctrl ib vdd vss

* ------------------------------------------------------------------------------
* Control and bias
* ------------------------------------------------------------------------------

* bias input and tails
xib     ib             ib             vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode, 4/2 like the tails
xtailr  ref_tail       ib             vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xib, loop tail
xtailf  follow_tail    ib             vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xib, follower tail
xtailp  preset_foot    ib             vss          vss  sky130_fd_pr__nfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12 $ 120 uA slews the filter from either rail
xpreon  preset_tail    pre            preset_foot  vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long to keep hot leakage off vctrl

* ------------------------------------------------------------------------------
* Unit current, vdd / 360 kOhm
* ------------------------------------------------------------------------------

* divider
xrtop   vdd            tap_preset     vss               sky130_fd_pr__res_high_po   w=0.35 l=79.3 $ 80 kOhm
xrmid   tap_preset     tap_ref        vss               sky130_fd_pr__res_high_po   w=0.35 l=29.1 $ 30 kOhm
xrbot   tap_ref        vss            vss               sky130_fd_pr__res_high_po   w=0.35 l=69.3 $ 70 kOhm, drawn like xrref

* voltage-to-current loop
xra1    ref_mirror     tap_ref        ref_tail     vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ wide lvt pair, headroom at the low tap
xra2    drive          sense          ref_tail     vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as xra1, matched pair
xra3    ref_mirror     ref_mirror     vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long L for loop gain
xra4    drive          ref_mirror     vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xra3, matched load
xrm     ref_p          drive          sense        vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt pass device, headroom under drive
xrref   sense          vss            vss               sky130_fd_pr__res_high_po   w=0.35 l=69.3 $ 70 kOhm, 10 uA at vdd 1.8 V
xcc     drive          vss                              sky130_fd_pr__cap_mim_m3_1  w=15.65 l=15.65 $ 0.5 pF, dominant pole of the loop

* reference mirrors
xpr     ref_p          ref_p          vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode, leaves xrm its headroom
xpc     ref_n          ref_p          vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xpr, 1:1 copy into xnd
xnd     ref_n          ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ two units

* ------------------------------------------------------------------------------
* Current DACs, 5 uA x (code + 1)
* ------------------------------------------------------------------------------

* sink
xsu     sink           ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on unit, 1/4 against DIBL
xs0     sink_b0        ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, bit 0
xs1     sink_b1        ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ two units, bit 1
xs2     sink_b2        ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ four units, bit 2
xs3     sink_b3        ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ eight units, bit 3
xss0    sink           code0          sink_b0      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one switch per unit, short for low drop
xss1    sink           code1          sink_b1      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ one switch per unit, short for low drop
xss2    sink           code2          sink_b2      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ one switch per unit, short for low drop
xss3    sink           code3          sink_b3      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ one switch per unit, short for low drop

* replica of the sink, feeds the source mirror
xru     replica        ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsu, replica tracks the sink
xr0     replica_b0     ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xs0, replica tracks the sink
xr1     replica_b1     ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ same as xs1, replica tracks the sink
xr2     replica_b2     ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ same as xs2, replica tracks the sink
xr3     replica_b3     ref_n          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ same as xs3, replica tracks the sink
xrs0    replica        code0          replica_b0   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xss0, replica tracks the sink
xrs1    replica        code1          replica_b1   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ same as xss1, replica tracks the sink
xrs2    replica        code2          replica_b2   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ same as xss2, replica tracks the sink
xrs3    replica        code3          replica_b3   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ same as xss3, replica tracks the sink

* source
xmr     replica        replica        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10 $ 80/4 in all, against DIBL
xms     source         replica        vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10 $ same as xmr, 1:1 source copy

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------

* steering drive
* up and dn feed the same nand on both sides, so the pfd outputs load alike.
* upb and dnb are left open, because the pfd makes them 15 to 25 ps shorter
* than up and dn. On either side the vctrl switch leads the dummy switch by
* one gate, and en low parks both sides on the dummy.
xgp1a   source_lead    dn             vdd          vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ twice xgp1c, rise as fast as the fall
xgp1b   source_lead    en             vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static enable input, light on source_lead
xgp1c   source_lead    dn             source_nand  vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two in series, drive the wide source switch
xgp1d   source_nand    en             vss          vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as xgp1c, series stack
xgp2p   source_lag     source_lead    vdd          vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ lag inverter, twice its nMOS
xgp2n   source_lag     source_lead    vss          vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half of xgp2p
xgn1a   sink_leadb     up             vdd          vdd  sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 $ same as xgp1a, up and dn load alike
xgn1b   sink_leadb     en             vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as xgp1b, static enable input
xgn1c   sink_leadb     up             sink_nand    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as xgp1c, up and dn load alike
xgn1d   sink_nand      en             vss          vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ same as xgp1d, series stack
xgn3p   sink_lead      sink_leadb     vdd          vdd  sky130_fd_pr__pfet_01v8     w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ 2.5 times xgn3n, sink pulse as wide as the source
xgn3n   sink_lead      sink_leadb     vss          vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the lag inverters, drives the small sink switch
xgn2p   sink_lag       sink_lead      vdd          vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ lag inverter, same as the source side
xgn2n   sink_lag       sink_lead      vss          vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ half of xgn2p

* source side, dn asserted drives vctrl up
xdn     vctrl          source_lead    source       vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, shortest L, low drop at 80 uA
xdnd    dummy          source_lag     source       vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xdn, dummy path matches vctrl path

* sink side, up asserted pulls vctrl down
xup     vctrl          sink_lead      sink         vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum L, low drop at code 15
xupd    dummy          sink_lag       sink         vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xup, dummy path matches vctrl path

* dummy follower
xf1     follow_mirror  vctrl          follow_tail  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same pair as xra1, follows vctrl
xf2     dummy          dummy          follow_tail  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as xf1, matched pair
xf3     follow_mirror  follow_mirror  vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load as xra3
xf4     dummy          follow_mirror  vdd          vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xf3, matched load
xcd     dummy          vss                              sky130_fd_pr__cap_mim_m3_1  w=22.2 l=22.2 m=2 $ 2 pF absorbs the pulse charge

* ------------------------------------------------------------------------------
* Preset buffer
* ------------------------------------------------------------------------------
xp1     preset_mirror  tap_preset     preset_tail  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same pair as xra1
xp2     vctrl          vctrl          preset_tail  vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same as xp1, matched pair
xp3     preset_mirror  preset_mirror  vdd          vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ diode of xp4, same size and threshold
xp4     vctrl          preset_mirror  vdd          vdd  sky130_fd_pr__pfet_01v8     w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ standard threshold, lvt leaks 16 nA into vctrl at 125 C
xpoff   preset_mirror  pre            vdd          vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static switch, turns xp4 off

* wire loads
cw_ref_n   ref_n   vss 15f $ gate line under both DACs
cw_replica replica vss 10f $ OTA input to the replica branch
cw_source  source  vss 5f $ source mirror to its switches
cw_sink    sink    vss 5f $ sink DAC to its switches
cw_dummy   dummy   vss 5f $ dummy switches to the OTA output
cw_vctrl   vctrl   vss 10f $ pump side of the filter node
.ends pump

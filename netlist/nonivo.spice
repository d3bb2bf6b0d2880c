* ==============================================================================
* nonivo.spice  top level, wires the analog blocks
* ==============================================================================
* The sequencer is not part of this netlist. Its outputs are ports here, so a
* testbench drives them as preset codes. fbq and win are outputs to it.
.subckt nonivo ref_in clk_out vctrl
+ band0 band1 band2 band3 band4 band5
+ pcode0 pcode1 pcode2 pcode3
+ dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7
+ ratio0 ratio1 ratio2
+ bias_en ring_en pump_en pre inj_en win narrow refdiv_rst mux_sel mux_rst
+ mux_ack late fbq vdd vss

* bias and reference
xbias    bias_en ib_tune ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 ib_pump ib_ring vdd vss bias
xrefbuf  ref_in ref vdd vss refbuf
xrefdiv  ref refdiv_rst ref2 vdd vss refdiv

* phase detection
xpfd     ref2 fb up upb dn dnb vdd vss pfd
xretime  ref2 fb late vdd vss retime

* pump and filter
xpump    up upb dn dnb pcode0 pcode1 pcode2 pcode3 pump_en pre vctrl ib_pump vdd vss pump
xlpf     vctrl vdd vss lpf

* oscillator
xtune    vctrl biasn ib_tune vdd vss tune
xring    vctrl biasn band0 band1 band2 band3 band4 band5 inj ring_en ib_ring
+        p0 p1 p2 p3 n0 n1 n2 n3 vdd vss ring

* slicers, one on every stage so that each sees the same load
* Stage 0 carries the injection switch, so no used slicer sits on it.
xd2s0    p0 n0 spare0 ib_d2s0 vdd vss d2s
xd2s1    p1 n1 fbclk ib_d2s1 vdd vss d2s
xd2s2    p2 n2 clk2 ib_d2s2 vdd vss d2s
xd2s3    p3 n3 clk_pll ib_d2s3 vdd vss d2s_out

* feedback divider
xfbdiv   fbclk ratio0 ratio1 ratio2 fb fbq win nwin vdd vss fbdiv

* injection pulse
xpulse   ref dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 inj_en win nwin narrow
+        inj vdd vss pulse

* output
xmux     ref clk_pll mux_sel mux_rst clk mux_ack vdd vss mux
xoutbuf  clk clk_out vdd vss outbuf
.ends nonivo

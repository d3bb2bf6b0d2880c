output bench: free-running ring through slicer, mux and outbuf into 1 pF
* ==============================================================================
* output.sp  output duty cycle of the free-running ring
* ==============================================================================

* band 10 runs at 750 MHz at tt with vctrl near the window centre
.param vctrl_set = 1.01

* ------------------------------------------------------------------------------
* Supply, reference and sequencer outputs
* ------------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vref     ref_s    0  pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref     ref_s    ref_in 50
vbiasen  bias_en  0  {vdd}

* The sequencer releases the mux reset, then raises sel on the next
* reference edge and waits for ack, as after a lock.
vringen  ring_en_s 0 pulse(0 {vdd} 1n 60p 60p 1 2)
rringen  ring_en_s ring_en 100
vmuxrst  mux_rst_s 0 pulse({vdd} 0 2n 60p 60p 1 2)
rmuxrst  mux_rst_s mux_rst 1k
vmuxsel  mux_sel_s 0 pulse(0 {vdd} 3n 60p 60p 1 2)
rmuxsel  mux_sel_s mux_sel 1k

* ------------------------------------------------------------------------------
* Oscillator at its 750 MHz point
* ------------------------------------------------------------------------------

* vctrl is held by a source in place of the filter, so the ring runs free
vctrl    vctrl    0  {vctrl_set}
vinj     inj      0  0

* band 10
vband0   band0    0  0
vband1   band1    0  {vdd}
vband2   band2    0  0
vband3   band3    0  {vdd}
vband4   band4    0  0
vband5   band5    0  0

* ratio 15
vratio   ratio    0  {vdd}

xbias    bias_en ib_tune ib_d2s0 ib_d2s1 ib_d2s2 ib_d2s3 ib_pump ib_ring vdd 0 bias
xtune    vctrl biasn ib_tune vdd 0 tune
xring    vctrl biasn band0 band1 band2 band3 band4 band5 inj ring_en ib_ring
+        p0 p1 p2 p3 n0 n1 n2 n3 vdd 0 ring

* slicers on every stage, loaded as in the top level
xd2s0    p0 n0 spare0 ib_d2s0 vdd 0 d2s
xd2s1    p1 n1 fbclk ib_d2s1 vdd 0 d2s
xd2s2    p2 n2 spare2 ib_d2s2 vdd 0 d2s
xd2s3    p3 n3 clk_pll ib_d2s3 vdd 0 d2s_out
xfbdiv   fbclk ratio ratio ratio fb fbq win nwin vdd 0 fbdiv
cfbq     fbq      0  10f
cwin     win      0  10f
cnwin    nwin     0  10f

* the pump's bias input and the other users of the reference
rpump    ib_pump  0  50k
xrefbuf  ref_in ref vdd 0 refbuf
cref     ref      0  20f

* ------------------------------------------------------------------------------
* Output path
* ------------------------------------------------------------------------------

xmux     ref clk_pll mux_sel mux_rst clk mux_ack vdd 0 mux
xoutbuf  clk clk_out vdd 0 outbuf
cload    clk_out  0  1p

.control
set num_threads=1
save v(p3) v(n3) v(clk_pll) v(clk) v(clk_out) v(mux_ack) v(vdd)

* 50 steps a cycle at 1.2 GHz
tran 16p 76n 0 16p

* Each point of the path is read over 30 whole cycles from 3 ns after the
* acknowledge. At 750 MHz that is four reference periods, so the mux's
* pull-down, which is stronger while the reference is low, enters the mean as
* in lock. A missing edge fails its measure and voids the run.
let half   = v(vdd)[0] / 2
let cycles = 30
meas tran ack_at when v(mux_ack)=half rise=1
let start = ack_at + 3e-9

* stage 3 difference, shifted so that its zero crossing lies at half
let ring_out   = v(p3) - v(n3) + half
let slicer_out = v(clk_pll)
let mux_out    = v(clk)
let buffer_out = v(clk_out)
set names = ( ring_duty_pct slicer_duty_pct mux_duty_pct duty_pct )
let slot = 0
foreach node ring_out slicer_out mux_out buffer_out
  let slot     = slot + 1
  let high     = 0
  let shortest = 100
  let longest  = 0
  let count    = 0
  while count < cycles
    let count = count + 1
    let later = count + 1
    meas tran edge_up when $node=half rise=$&count td=start
    meas tran edge_down when $node=half fall=1 td=edge_up
    meas tran edge_next when $node=half rise=$&later td=start
    let cycle_duty = 100 * (edge_down - edge_up) / (edge_next - edge_up)
    let high       = high + edge_down - edge_up
    if cycle_duty < shortest
      let shortest = cycle_duty
    end
    if cycle_duty > longest
      let longest = cycle_duty
    end
  end
  meas tran first_up when $node=half rise=1 td=start
  let span = edge_next - first_up
  let duty = 100 * high / span
  echo "$names[$&slot] = $&duty"
end

* the last point read is the buffer output
let output_mhz = cycles / span / 1e6
let ack_ns     = ack_at * 1e9
echo "duty_min_pct = $&shortest"
echo "duty_max_pct = $&longest"
echo "output_mhz = $&output_mhz"
echo "ack_ns = $&ack_ns"
quit
.endc
.end

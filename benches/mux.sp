mux sign-off bench: shortest output pulse across every switch
* ==============================================================================
* mux.sp  clock select between its real neighbours
* ==============================================================================

.param vdd        = 1.8
.param pll_freq   = 750e6
.param pll_delay  = 0
.param pll_count  = 10000
.param pll_high   = 0
.param sel_on     = 5n
.param sel_off    = 30n
.param rst_off    = 3n
.param rst_on     = 1
.param rst_width  = 5n
.param ring_top   = 0.02
.param ring_swing = 0.55
.param ring_edge  = 300p

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd  0  {vdd}
vss   vss  0  0
vbias bias_en 0 {vdd}

xbias bias_en ib_spare0 ib_spare1 ib_spare2 ib_d2s ib_spare4 ib_spare5 ib_spare6 vdd vss bias
vsink0 ib_spare0 0 0
vsink1 ib_spare1 0 0
vsink2 ib_spare2 0 0
vsink4 ib_spare4 0 0
vsink5 ib_spare5 0 0
vsink6 ib_spare6 0 0

* ------------------------------------------------------------------------------
* Reference through refbuf
* ------------------------------------------------------------------------------

vref  ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref  ref_src ref_in 50
xref  ref_in clk_ref vdd vss refbuf
cref  clk_ref 0 15f $ refdiv, pulse and sequencer on the same net

* ------------------------------------------------------------------------------
* Ring outputs through the stage-3 slicer
* ------------------------------------------------------------------------------

* Trapezoids swinging from vdd - 0.57 V to vdd - 0.02 V with 300 ps edges, as
* the ring's outputs do at 750 MHz. pll_count cycles are passed, then the
* outputs hold p low (pll_high = 0) or p high (pll_high = 1), which stops
* clk_pll in that state. Before pll_delay they hold the same state.
vringp ring_p_src 0 pulse({vdd - ring_top - ring_swing * (1 - pll_high)} {vdd - ring_top - ring_swing * pll_high}
+      {pll_delay} {ring_edge} {ring_edge} {0.5 / pll_freq - ring_edge} {1 / pll_freq} {pll_count})
vringn ring_n_src 0 pulse({vdd - ring_top - ring_swing * pll_high} {vdd - ring_top - ring_swing * (1 - pll_high)}
+      {pll_delay} {ring_edge} {ring_edge} {0.5 / pll_freq - ring_edge} {1 / pll_freq} {pll_count})
rringp ring_p_src ring_p 2k $ near the ring's output resistance
rringn ring_n_src ring_n 2k
xd2s  ring_p ring_n clk_pll ib_d2s vdd vss d2s_out

* ------------------------------------------------------------------------------
* Select and reset from the sequencer
* ------------------------------------------------------------------------------

vsel  sel_src 0 pwl(0 0 {sel_on} 0 {sel_on + 60p} {vdd} {sel_off} {vdd} {sel_off + 60p} 0)
rsel  sel_src sel 500
vrst  rst_src 0 pwl(0 {vdd} {rst_off} {vdd} {rst_off + 60p} 0 {rst_on} 0 {rst_on + 60p} {vdd}
+     {rst_on + rst_width} {vdd} {rst_on + rst_width + 60p} 0)
rrst  rst_src rst 500

* ------------------------------------------------------------------------------
* Mux, output buffer and pad
* ------------------------------------------------------------------------------

xdut  clk_ref clk_pll sel rst clk ack vdd vss mux
xbuf  clk clk_out vdd vss outbuf
cpad  clk_out 0 1p

* Every case powers up with the ring side set and the reference side clear,
* the state that rst must undo without clk_pll.
.ic v(xdut.en_pll)={vdd} v(xdut.en_pll_b)=0 v(xdut.rs)={vdd} v(xdut.en_ref)=0 v(xdut.as)=0 v(ack)={vdd}

.control
option noinit
set failed   = 0
set high_all = 1
set low_all  = 1
let period   = 1 / 750e6
let t_start  = 1n

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* Cases 0 to 39 move sel by 250 ps against the reference per case, and the
* ring by 13/80 of its period, so sel also moves by 1/40 of a ring period
* against clk_pll. sel rises and falls 25 ns apart.
*
* The next eight, one column each:
* powerup      clk_pll stopped until 8 ns, through rst and its release
* dies         ring stops while passed, sel falls at 36 ns
* select_dies  ring stops as en_ref drops on the way to the ring
* release_dies sel falls during the ring's last cycle
* A chip reset (sel low, rst high) ends each stalled case once the ring has
* stopped. A chip reset time of 1 s means none.
set others = ( powerup_high powerup_low dies_high dies_low select_dies_high select_dies_low release_dies_high release_dies_low )
compose other_delay values 8n  8n  0   0   0   0   0     0
compose other_count values 1e4 1e4 24  24  13  13  27    27
compose other_high  values 1   0   1   0   1   0   1     0
compose other_on    values 12n 12n 10n 10n 10n 10n 10n   10n
compose other_off   values 37n 37n 36n 36n 30n 30n 35.3n 35.3n
compose other_rst   values 1   1   45n 45n 30n 30n 45n   45n

* ring pulses, acknowledge and the time after which a reference pulse must start
compose other_ring  values 8   8   8   8   0   0   8     8
compose other_ack   values 1   1   1   1   0   0   1     1
compose other_due   values 37n 37n 45n 45n 30n 30n 45n   45n

* Cases 48 to 63 assert a chip reset (sel low, rst high) with the ring
* passed, at 16 phases 1/16 of a ring period apart, and rst stays high. The
* reset comes 1.8 ns before a falling reference edge, so the mux's delayed
* reset lands in the low half of the reference at every corner. It sets en_ref
* asynchronously, which must not race a rising reference edge.
*
* The last two reset at the first phase and stop the ring after 19 cycles:
* reset_stops_high  clk_pll falls 0.1 ns before the reset, rises once more
*                   and stays high until the delayed reset clears en_pll
* reset_stops_low   clk_pll falls once more 0.1 ns after the reset
let reset_at = 25.5n
set stops = ( reset_stops_high reset_stops_low )
compose stop_delay values 0.96n 0.5n
compose stop_high  values 1     0

let k = 0
while k < 66
  let t_stop    = 60n
  let rst_hold  = 5n
  if k < 40
    let step      = 13 * k - 80 * floor(13 * k / 80)
    let delay     = period * step / 80
    let count     = 1e4
    let high      = 0
    let on        = 5n + k * 250p
    let off       = on + 25n
    let chip_rst  = 1
    let need_ring = 8
    let need_ack  = 1
    let due       = off
    set name = "phase{$&k}"
  end
  if (k >= 40) & (k < 48)
    let i         = k - 40
    let delay     = other_delay[i]
    let count     = other_count[i]
    let high      = other_high[i]
    let on        = other_on[i]
    let off       = other_off[i]
    let chip_rst  = other_rst[i]
    let need_ring = other_ring[i]
    let need_ack  = other_ack[i]
    let due       = other_due[i]
    let j = i + 1
    set name = $others[$&j]
  end
  if (k >= 48) & (k < 64)
    let delay     = 0
    let count     = 1e4
    let high      = 0
    let off       = reset_at + period * (k - 48) / 16
    let p = k - 48
    set name = "reset{$&p}"
  end
  if k >= 64
    let i         = k - 64
    let delay     = stop_delay[i]
    let count     = 19
    let high      = stop_high[i]
    let off       = reset_at
    let j = i + 1
    set name = $stops[$&j]
  end
  if k >= 48
    let on        = 5n
    let chip_rst  = off
    let need_ring = 8
    let need_ack  = 1
    let due       = off
    let t_stop    = 40n
    let rst_hold  = 1
  end
  alterparam pll_delay = $&delay
  alterparam pll_count = $&count
  alterparam pll_high  = $&high
  alterparam sel_on    = $&on
  alterparam sel_off   = $&off
  alterparam rst_on    = $&chip_rst
  alterparam rst_width = $&rst_hold
  reset
  tran 5p $&t_stop 0 20p

  * ngspice can end a transient early without a message
  let t_last = time[length(time) - 1]
  if t_last < t_stop - 1p
    echo "$name: transient stopped at $&t_last s"
    set failed = 1
  end

  let half = v(vdd)[0] / 2

  * output crossings after the supply and reset have settled
  * They are counted before any is measured, because a measure that finds
  * nothing voids the whole run.
  let above = v(clk_out) gt half
  let late  = time gt t_start
  let n_all = length(above)
  let flips = abs(above[1,n_all-1] - above[0,n_all-2])
  let crossings = floor(mean(flips * late[1,n_all-1]) * length(flips) + 0.5)
  let settling  = floor(mean(flips * (1 - late[1,n_all-1])) * length(flips) + 0.5)
  let high_at_start = above[0] + settling - 2 * floor((above[0] + settling) / 2)

  * pulse widths, and the ring and reference pulses among them
  let high_min   = 1
  let low_min    = 1
  let ring_count = 0
  let ref_first  = -1
  let ref_last   = -1
  let rising     = 1 - high_at_start
  let t_prev     = -1
  let n = 1
  while n <= crossings
    meas tran t_cross when v(clk_out) = $&half cross = $&n td = $&t_start
    if t_prev > 0
      let width = t_cross - t_prev
      if rising
        if width < low_min
          let low_min = width
        end
      else
        if width < high_min
          let high_min = width
        end
        if width < 1n
          let ring_count = ring_count + 1
        end
        if (width > 4n) & (width < 6n)
          if ref_first < 0
            let ref_first = t_prev
          end
          let ref_last = t_prev
        end
      end
    end
    let t_prev = t_cross
    let rising = 1 - rising
    let n = n + 1
  end

  * acknowledge
  let ack_high = vecmax(v(ack) * (time gt on) * (time lt off))
  let ack_end = v(ack)[length(time) - 1]

  * every case must carry the reference from power-up and after its last switch
  let bad = 0
  set verdict = "passes"
  if crossings < 4
    let bad = 1
    set verdict = "too few output edges"
  end
  if (ref_first < 0) | (ref_first > 5n)
    let bad = 1
    set verdict = "no reference pulse after power-up"
  end
  if ring_count < need_ring
    let bad = 1
    set verdict = "ring clock not passed"
  end
  if ref_last < due
    let bad = 1
    set verdict = "no reference pulse after the last switch"
  end
  if need_ack & (ack_high < half)
    let bad = 1
    set verdict = "ack never rose"
  end
  if ack_end > half
    let bad = 1
    set verdict = "ack still high at the end"
  end

  let high_ps = high_min * 1e12
  let low_ps  = low_min * 1e12
  echo "$name: shortest high $&high_ps ps, shortest low $&low_ps ps, $&ring_count ring pulses, $verdict"
  if bad
    set failed = 1
  end
  if high_min < $high_all
    set high_all = "$&high_min"
  end
  if low_min < $low_all
    set low_all = "$&low_min"
  end
  destroy all
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let high_all_ps = $high_all * 1e12
let low_all_ps  = $low_all * 1e12
let min_all_ps  = high_all_ps
if low_all_ps < high_all_ps
  let min_all_ps = low_all_ps
end
echo "min_pulse_high_ps = $&high_all_ps"
echo "min_pulse_low_ps = $&low_all_ps"
if $failed = 1
  echo "mux bench: a case did not produce its pulses"
  echo "min_pulse_ps = failed"
else
  echo "min_pulse_ps = $&min_all_ps"
end
rusage time
.endc

.end

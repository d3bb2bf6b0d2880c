* loop_behavioural.sp  integer loop with behavioural stand-ins, development only
* ==============================================================================
* Stand-ins for ring, dividers, pfd and pump around the real lpf cell. The
* oscillator carries the negative gain measured on the ring at tt, band 2.
* Never signed off. Run from the repository root:
*   ngspice -b benches/dev/loop_behavioural.sp
* ==============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/lpf.spice
.param vdd=1.8 kvco=-580e6 f0=750e6 v0=0.95 icp=20u ratio=15

* reference, 50 MHz after the divide-by-two
vref2 ref2a 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)

* oscillator, phase in cycles on a 1 F integrator
bfreq   freq  0    v = {f0} + {kvco}*(v(vctrl) - {v0})
gphase  0     phi  value = {v(freq)}
cphase  phi   0    1
bfb     fba   0    v = {vdd}/2*(1 + tanh(20*sin(2*pi*v(phi)/{ratio} - 2*pi*0.1)))

* tri-state pfd
abridge [ref2a fba] [ref2d fbd] adc
aup     one ref2d nil rst up upb dff
adn     one fbd   nil rst dn dnb dff
aand    [up dn] rst and
aone    one pullup
adac    [up dn] [upa dna] dac
.model adc adc_bridge(in_low=0.9 in_high=0.9)
.model dac dac_bridge(out_low=0 out_high={vdd})
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model and d_and(rise_delay=200p fall_delay=10p)
.model pullup d_pullup

* pump, up sinks from vctrl because the oscillator gain is negative
gpump   vctrl 0    value = {icp}*(v(upa) - v(dna))/{vdd}

* filter, released 50 mV off lock, capacitors on vdd
vsup    vdd   0    {vdd}
xlpf    vctrl vdd 0 lpf
.ic v(vctrl)={v0 + 0.05} v(xlpf.zero)={v0 + 0.05} v(phi)=0 v(vdd)={vdd}

.control
set num_threads=1
tran 1n 4u uic
meas tran vend avg v(vctrl) from=3.5u to=4u
meas tran fend avg v(freq) from=3.5u to=4u
echo "vctrl_end_v = $&vend"
let fendm = fend/1e6
echo "freq_end_mhz = $&fendm"
wrdata loop_behavioural.txt v(vctrl) v(freq)
.endc
.end

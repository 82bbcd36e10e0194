* ==============================================================================
* behavioural.spice        behavioural stand-ins for the loop's blocks
* ==============================================================================
* Each stand-in has the ports of the block it replaces, so a deck swaps one for
* the other by name. They serve the first closed loop and the settling half of
* the split loop run, never the product.

* detector
.subckt beh_pfd vdd vss ref fb en up upb dn dnb params: delay=200p
aadc     [ref fb en]  [dref dfb den]  beh_adc
ahigh    dhigh                        beh_high
aup      dhigh dref dlow drst dup dupn      beh_dff
adn      dhigh dfb  dlow drst ddn ddnn      beh_dff
aboth    [dup ddn]    dboth           beh_and
aenn     den          denn            beh_not
arst     [dboth denn] drst            beh_or
alow     dlow                         beh_low
adac     [dup dupn ddn ddnn] [up upb dn dnb] beh_dac
.model beh_adc  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model beh_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model beh_dff  d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model beh_and  d_and(rise_delay={delay} fall_delay=1p)
.model beh_or   d_or(rise_delay=1p fall_delay=1p)
.model beh_not  d_inverter(rise_delay=1p fall_delay=1p)
.model beh_high d_pullup
.model beh_low  d_pulldown
.ends beh_pfd

* pump
.subckt beh_cp vdd vss up upb dn dnb cpout icp params: current=294u
bup      vdd   cpout  i = {current}*(1+tanh(40*(v(up)-0.9)))/2
bdn      cpout vss    i = {current}*(1+tanh(40*(v(dn)-0.9)))/2
ricp     icp   vss    30k
.ends beh_cp

* oscillator and both dividers
* Phase is integrated in cycles on a 1 F node; the divided clock is the sign of
* the phase over 32, so the run needs no steps at the oscillator's rate.
* The divided clock lags the tank by delay, applied as the phase that the tank
* turns in it at the present frequency. That holds while the frequency moves
* little within one delay, as it does in the loop.
* The divided edges take about 50 ps, near those of div16's output buffer,
* because the detector's static offset follows fb's edge rate. Bench loop's
* settling run at tt, with C1 of 28 plates, settled at -18.9 ps with 190 ps
* edges and at -5.5 ps with these.
.subckt beh_vcodiv vdd vss vctrl fb params: v0=0.4 v1=0.625 v2=0.85 v3=1.075 v4=1.3
+ f0=3.9e9 f1=3.95e9 f2=4.0e9 f3=4.05e9 f4=4.1e9 start=0 delay=0
bfreq    freq  0      v = pwl(v(vctrl), {v0},{f0*1e-9}, {v1},{f1*1e-9}, {v2},{f2*1e-9}, {v3},{f3*1e-9}, {v4},{f4*1e-9})
gphase   0     phase  freq   0   1e9
cphase   phase 0      1
bfb      fbraw 0      v = 0.9*(1+tanh(80*sin(6.283185307*((v(phase)-{delay*1e9}*v(freq))/32+{start}))))
rfb      fbraw fb     1k
cfb      fb    0      20f
.ic v(phase)=0
.ends beh_vcodiv

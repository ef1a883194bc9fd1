startup reference current after supply ramps of 1 us and 1 ms, and its supply rejection

* SUPPLY AND LOADS
.param ramp=1u
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 1
Csupply vdd 0 1n
Vref ref 0 0.5
Rref_tia ref inp_tia 50
Rref_buffer ref inp_buffer 50
Xbias vdd 0 ibias_tia ibias_buffer bias
Xtia vdd 0 inp_tia out_tia out_tia ibias_tia opamp
Xbuf vdd 0 inp_buffer out_buffer out_buffer ibias_buffer opamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) v(xbias.res_top)

* FAST RAMP
alterparam ramp=1u
reset
tran 2n 100u 0 20n
wrdata startup_fast.dat v(supply) v(xbias.res_top)

* SLOW RAMP
* The ramp to 1.98 V crosses 1.62 V at 818 us and still rises for 182 us, so the run goes on
* 100 us past its end.
alterparam ramp=1m
reset
tran 10n 1.1m 0 100n
wrdata startup_slow.dat v(supply) v(xbias.res_top)

* SUPPLY REJECTION
dc Vsupply 1.62 1.98 0.01
wrdata supply_sweep.dat v(xbias.res_top)
.endc
.end

* trim session probe
* held offset is 0.5 mV a code minus 9.1 mV, so the search ends at code 18 (-0.1 mV) against 19 (+0.4 mV)

.param code=16

vsupply vdd 0 {vdd}
vgate gate 0 0.45
xload vdd drain gate 0 probe_load

* outputs read 50 mV until 90 ns so that a wrong hold time shows; the offset rises 10 uV/K from 27 C
vsettle settle 0 pwl(0 0 89n 0 90n 1)
bp voutp 0 v={v(drain) + 50m*(1 - v(settle)) + (0.5m*code - 8.1m + 10u*(temper - 27))*v(settle)}
bn voutn 0 v={v(drain)}

* input reads 1 mV at sampling and -3 mV after 85 ns, so a reading one period later is 4 mV higher
vinp inp 0 pwl(0 0.601 80n 0.601 85n 0.597)
vinn inn 0 0.6

.tran 0.5n 100n

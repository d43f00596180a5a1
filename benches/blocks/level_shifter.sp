level shifter block bench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

.include build/xschem/level_shifter.spice
.include sg13g2_stdcell.spice

.param vdd=1.2 vddio=3.3
.options method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}

* one 20 MHz phase through a kit buffer
vphase phase 0 pulse(0 {vdd} 5n 0.1n 0.1n 22n 50n)
xbuffer in phase vdd 0 sg13g2_buf_4
xdut vdd vddio 0 in out level_shifter
xload out 0 cparasitic C=0.3p

.save v(in) v(out) i(vddio)
.tran 5p 55n

* delays and edges
.meas tran delay_rise trig v(in) val={vdd/2} rise=1 targ v(out) val={vddio/2} rise=1
.meas tran delay_fall trig v(in) val={vdd/2} fall=1 targ v(out) val={vddio/2} fall=1
.meas tran slew_rise trig v(out) val={0.1*vddio} rise=1 targ v(out) val={0.9*vddio} rise=1
.meas tran slew_fall trig v(out) val={0.9*vddio} fall=1 targ v(out) val={0.1*vddio} fall=1
.meas tran delay_rise_ns param='delay_rise*1e9'
.meas tran delay_fall_ns param='delay_fall*1e9'
.meas tran delay_max_ns param='max(delay_rise_ns, delay_fall_ns)'
.meas tran slew_rise_ns param='slew_rise*1e9'
.meas tran slew_fall_ns param='slew_fall*1e9'

* static current in both states, and vddio power over one period
.meas tran idle_high avg i(vddio) from=17n to=27n
.meas tran idle_low avg i(vddio) from=45n to=55n
.meas tran idle_ua param='max(abs(idle_high), abs(idle_low))*1e6'
.meas tran supply avg i(vddio) from=5n to=55n
.meas tran vddio_uw param='-supply*vddio*1e6'

.end

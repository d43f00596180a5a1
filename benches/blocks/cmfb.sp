cmfb charge injection in hold with the outputs at vcm
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2 vddio=3.3
.include build/xschem/cmfb.spice
.options method=gear reltol=1e-4

* vbcm as the bias generator gives it at tt with 10 uA into ibias, from an operating point of its schematic
.param vbcm_level=0.524

vss vss 0 0
vcm vcm 0 0.6
vvbcm vbcm 0 {vbcm_level}

* phases as the level shifters give them, through a 300 ohm output stage. phi1 is already high at the
* start, so the refresh caps have a dc path and the operating point does not fall back to a transient one
vphi1 phi1 0 pulse({vddio} 0 23.1n 0.1n 0.1n 27.8n 50n)
rphi1 phi1 phi1h 300
vphi2 phi2 0 pulse(0 {vddio} 26n 0.1n 0.1n 22n 50n)
rphi2 phi2 phi2h 300

* outputs at vcm through the ota's closed-loop output, 0.4 V apart with the sign changed at every hold
vdrivep drivep 0 pulse(0.8 0.4 26n 1n 1n 49n 100n)
rdrivep drivep outp 100
vdriven driven 0 pulse(0.4 0.8 26n 1n 1n 49n 100n)
rdriven driven outn 100

* load: the ota's common-mode reference pair, drain and source at their tt levels in hold
vcr cr 0 0.58
vct ct 0 0.21
xmr1 cr cmfb ct vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1
xmr2 cr cmfb ct vss sg13_lv_nmos w=6u l=0.5u ng=2 m=1

xdut vss outp outn vcm vbcm cmfb phi1h phi2h cmfb
.ic v(cmfb)={vbcm_level}

.control
save v(cmfb) v(vbcm)
tran 5p 600n

* the last two holds, 1 ns in from each edge
let offset_mv = 1000 * (v(cmfb) - v(vbcm))
meas tran injection_mv avg offset_mv from=577n to=597n
meas tran injection_earlier_mv avg offset_mv from=527n to=547n
.endc
.end

* trim session probe cells

.subckt probe_load vdd drain gate vss
rload vdd drain 10k
xm1 drain gate vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends

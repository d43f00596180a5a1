* trim session probe with a cell that the netlist does not hold

.param code=16

vsupply vdd 0 {vdd}
vgate gate 0 0.45
xload vdd drain gate 0 probe_missing
bp voutp 0 v={v(drain) + 0.5m*code}
bn voutn 0 v={v(drain)}
vinp inp 0 0.6
vinn inn 0 0.6

.tran 0.5n 100n

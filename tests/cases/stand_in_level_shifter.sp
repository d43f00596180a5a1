* level shifter stand-in, rising edge later and slower than the falling one

.subckt level_shifter vdd vddio vss in out

* copy of the input, so that the delay lines do not load it
ecopy copy vss in vss 1

* matched 50 ohm lines delay the copy by exactly 0.4 ns and 0.25 ns
tlate copy vss late vss z0=50 td=0.4n
rlate late vss 50
tearly copy vss early vss z0=50 td=0.25n
rearly early vss 50

* the lower of the two follows the late copy up and the early copy down
* rising edge: late copy in full, 80 ps from 10 % to 90 % of the 100 ps input edge, 50 % at 0.4 ns
* falling edge: middle half of the early copy, 40 ps from 90 % to 10 %, 50 % at 0.25 ns
bout out vss v = v(vddio, vss) * min(min(max(v(late, vss) / v(vdd, vss), 0), 1), min(max(2 * v(early, vss) / v(vdd, vss) - 0.5, 0), 1))

* static vddio current, 4 uA low and 12 uA high
* out is high from 5.45 ns to 27.4 ns of the 50 ns window, 43.9 %, so 7.512 uA or 24.7896 uW at 3.3 V
bidle vddio vss i = 4u + 8u * v(out, vss) / v(vddio, vss)

.ends

* level shifter stand-in, rising edge earlier and faster than the falling one

.subckt level_shifter vdd vddio vss in out

ecopy copy vss in vss 1

* matched 50 ohm lines delay the copy by exactly 0.25 ns and 0.45 ns
tearly copy vss early vss z0=50 td=0.25n
rearly early vss 50
tlate copy vss late vss z0=50 td=0.45n
rlate late vss 50

* the higher of the two follows the early copy up and the late copy down
* rising edge: middle half of the early copy, 40 ps from 10 % to 90 %, 50 % at 0.25 ns
* falling edge: late copy in full, 80 ps from 90 % to 10 %, 50 % at 0.45 ns
bout out vss v = v(vddio, vss) * max(min(max(2 * v(early, vss) / v(vdd, vss) - 0.5, 0), 1), min(max(v(late, vss) / v(vdd, vss), 0), 1))

* static vddio current, 9 uA low and 3 uA high
* out is high from 5.3 ns to 27.6 ns of the 50 ns window, 44.6 %, so 6.324 uA or 20.8692 uW at 3.3 V
bidle vddio vss i = 9u - 6u * v(out, vss) / v(vddio, vss)

.ends

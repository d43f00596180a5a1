* trim DAC stand-in, one planted step at the mid-scale carry

.subckt trim_dac vdd vss trim0 trim1 trim2 trim3 trim4 iref foldp foldn

* 50 kohm from vdd, so the bench's 2.8 uA puts iref at 1.06 V
riref vdd iref 50k

* code bits at half the supply
bbit0 bit0 vss v = v(trim0, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit1 bit1 vss v = v(trim1, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit2 bit2 vss v = v(trim2, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit3 bit3 vss v = v(trim3, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit4 bit4 vss v = v(trim4, vss) > v(vdd, vss) / 2 ? 1 : 0

* bit weights 1.25, 2.5, 5, 10 and 20.25 uA, a set bit to foldp and a clear one to foldn
* full scale 2 x 39 uA over 31 codes, so an lsb of 2.516129 uA
* the 15 to 16 step is 2 x (20.25 - 18.75) = 3 uA, a dnl of 0.192308 lsb and the worst one
* every other step is 2.5 uA, a dnl of -0.006452 lsb
bfoldp vdd foldp i = 1.25u * v(bit0, vss) + 2.5u * v(bit1, vss) + 5u * v(bit2, vss) + 10u * v(bit3, vss) + 20.25u * v(bit4, vss)
bfoldn vdd foldn i = 1.25u * (1 - v(bit0, vss)) + 2.5u * (1 - v(bit1, vss)) + 5u * (1 - v(bit2, vss)) + 10u * (1 - v(bit3, vss)) + 20.25u * (1 - v(bit4, vss))

* fold-node loads 31 fF and 47 fF, and a 1 Mohm leak on foldp that must not read as capacitance
cfoldp foldp vss 31f
cfoldn foldn vss 47f
rleak foldp vss 1meg

.ends

* trim DAC stand-in, worst step at the 7 to 8 carry and below the lsb

.subckt trim_dac vdd vss trim0 trim1 trim2 trim3 trim4 iref foldp foldn

* 40 kohm from vdd, so the bench's 2.8 uA puts iref at 1.088 V
riref vdd iref 40k

bbit0 bit0 vss v = v(trim0, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit1 bit1 vss v = v(trim1, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit2 bit2 vss v = v(trim2, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit3 bit3 vss v = v(trim3, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit4 bit4 vss v = v(trim4, vss) > v(vdd, vss) / 2 ? 1 : 0

* bit weights 1.25, 2.5, 5, 9.5 and 19.5 uA
* full scale 2 x 37.75 uA over 31 codes, so an lsb of 2.435484 uA
* the 7 to 8 step is 2 x (9.5 - 8.75) = 1.5 uA, a dnl of -0.384106 lsb and the worst one
* the 15 to 16 step is 2 x (19.5 - 18.25) = 2.5 uA like every other step, a dnl of 0.026490 lsb
bfoldp vdd foldp i = 1.25u * v(bit0, vss) + 2.5u * v(bit1, vss) + 5u * v(bit2, vss) + 9.5u * v(bit3, vss) + 19.5u * v(bit4, vss)
bfoldn vdd foldn i = 1.25u * (1 - v(bit0, vss)) + 2.5u * (1 - v(bit1, vss)) + 5u * (1 - v(bit2, vss)) + 9.5u * (1 - v(bit3, vss)) + 19.5u * (1 - v(bit4, vss))

* fold-node loads 52 fF and 18 fF, the leak on foldn this time
* 5 fF across the fold nodes counts twice on each under the antiphase drive, so 62 fF and 28 fF
cfoldp foldp vss 52f
cfoldn foldn vss 18f
cacross foldp foldn 5f
rleak foldn vss 1meg

.ends

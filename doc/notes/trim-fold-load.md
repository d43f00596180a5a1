# Load of the drawn trim DAC on the folding nodes

## Failure
On the first extracted trim DAC the block bench read 28.5 fF on foldp and 20.7 fF on foldn at code 15 (tt), against 12.7 and 13.0 fF on the schematic with its estimated wire loads. The wiring of foldp and foldn themselves was 8.2 fF each, but foldp coupled 0.70 fF to vdd and 0.49 fF to vss, and foldn 0.96 fF to vdd and less than 0.3 fF to vss.

## Cause
The steering switches are minimum-length devices at 0.75 uA per unit, so they cascode the unit sources only weakly, and about 7% of a steering node's capacitance appears on the folding node that its bit is steered to. The drawn steering nodes carry far more wiring than the estimates (2 to 6 fF), because every channel track ran across the whole array, next to the tracks of the other bits. At code 15, bits 0 to 3 are on foldp and bit 4 alone is on foldn. Apart from that, the well of the switch bank ended between the bank and the foldp strap, so foldp ran over the substrate and foldn over the well.

## Fix
Each channel track now ends at its leftmost cut, which took s3 from 118 to 83 fF and s2 from 63 to 42 fF, and the bank's well reaches as far above its centre line as below. On commit fc97ea3 the extracted wiring is 8.17 fF on foldp and 8.21 fF on foldn, and each couples 0.9 fF to vdd.

| Steering node | s0 | s1 | s2 | s3 | s4 |
| --- | --- | --- | --- | --- | --- |
| Extracted capacitance, fF | 13 | 22 | 42 | 83 | 106 |

| Block bench, tt | c_foldp_ff | c_foldn_ff |
| --- | --- | --- |
| Schematic, no wire loads | 7.1 | 7.6 |
| Extracted | 25.9 | 19.7 |
| Extracted, steering-node wiring deleted | 12.0 | 12.4 |

The first two lines come from `signoff sim signoff/trim_dac.toml trim_dac --corner tt` with and without `--schematic` on commit fc97ea3, the last from the same deck by hand on that extracted netlist with every capacitor on s0 to s4 deleted.

## What remains
The load depends on the code. The extracted cell reads 13.7 and 22.0 fF at code 0, 25.9 and 19.7 fF at code 15, 20.0 and 26.2 fF at code 16, and 22.0 and 13.8 fF at code 31 (foldp, then foldn), so the two folding nodes differ by up to 8 fF. These come from the block bench by hand on the extracted netlist of commit fc97ea3, with the code of its AC run changed. The folding nodes of the extracted OTA carry 123 fF of wiring alone. The macro's benches simulate this extracted cell, so the code-dependent load is in every macro row.

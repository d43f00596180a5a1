# Level shifter drains left open by a 30 nm gap

## Failure
The first drawing of the level shifter failed DRC on M2.b (Metal2 space or notch, 0.21 um) at every nmos and pmos drain, and on M2.d (Metal2 area) at the drains of M3 and M4. LVS did not finish: Magic's extraction ran past signoff's three-minute limit and wrote an empty netlist.

## Cause
The metal2 wire that joins an nmos drain to the pmos drain above it stopped at the edge of the fingers. The generator's metal2 strips end 30 nm inside that edge, so each wire missed its strips by 30 nm and every drain was left open. The partial extraction gave each drain diffusion an infinite coupling capacitance to its own net, and Magic went no further.

## Fix
The drain wires now run 0.3 um into the strips at both ends. DRC and LVS pass, and the extraction takes about a second (`signoff run signoff/level_shifter.toml --only drc,lvs`).

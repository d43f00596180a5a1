# Output common mode ran away in hold

## Failure
In the first cut the quasi-floating gates of the first-stage PMOS loads were coupled from the FVF output nodes X. In hold the top plates follow the output common mode through Cs, X follows the top plates, and the coupling capacitors carried that common-mode step onto both load gates. A rising output common mode therefore lowered the load currents, lowered the first-stage outputs and raised the output further. The step bench at tt showed the output common mode falling by about 0.2 V within one hold and a held error of 11.5 mV.

## Fix
The load gates are now coupled from the FVF gate nodes Y of the opposite side. Y carries the class-AB current swing of the input quad but not the input common mode, because the FVF feedback device holds its gate-source voltage while the common mode moves. The first stage also gained a common-mode loop of its own (sense pair, reference pair at cmfb, sinks and sources at the folding nodes), so the first-stage outputs follow cmfb in both phases. With both changes the held error at tt fell to 0.33 mV in `signoff sim signoff/hamsa.toml step --corner tt` at that stage of the design.

# Block benches and the corner temperature

The block benches in benches/blocks are plain ngspice decks that also run by hand from the project root. Each carries the typical corner's model sections and the vdd and vddio parameters, and signoff replaces both with the corner's own.

A block bench must not set its own temperature. With `.temp 27` in the sampler bench, `signoff sim` stopped at ss_hot with "the deck ran at 27 C, not 85 C". The line was removed, so a run by hand is at the ngspice default of 27 C and signoff sets the corner's temperature.

A run by hand also needs PDK=ihp-sg13g2 in the environment. The login shell on these machines sets PDK to another kit, and the IHP kit's .spiceinit then looks for its OSDI models under that name, so every MOS instance fails to load.

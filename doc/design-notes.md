# Design notes

Each failure met while building the first cut on transistors, with its cause and the fix.

## OTA

**Load flicker over budget at the planned first-stage current.** With about 7.5 uA a pair side the pair runs in weak inversion, so gm1 is set by its current and the mirror's drain noise over gm1^2 dominated, as the design review expected. The first stage was raised to a 40 uA tail (20 uA a side), and the loads became nfet_01v8_lvt (lower NOIA than nfet_01v8) at L = 6 um. `make size` then gives 1490 nV^2/Hz (38.6 nV/rtHz) at tt, 27 C, against 1250 in the plan, with the load still about twice the pair. A longer load was not taken, because the mirror pole (14 MHz at L = 6 um) would fall toward the phase-2 crossover.

**Load width counted twice in the sizing report.** `make size` summed the widths of both load devices and printed a load of 80/6 beside a computed width for one side, which made the netlist look twice too wide. The report now gives the width of one side for the pair and the load alike.

## Bias and trim DAC

**`.param ln` in a sweep deck.** ngspice reads `ln` as its natural-log function, so a parameter of that name broke the expression parser. The parameter was renamed.

**Vectors lost between operating points.** A `let` vector made in a `.control` loop vanished at the next `op`, because each analysis opens a new plot. Results are now echoed, or collected in a string list, before the next analysis.

**Deck parameters in `.control`.** A `.param` of the deck can't be read inside `.control`. The supply is read back as v(supply) instead.

**No model bin for the planned DAC unit.** pfet_01v8_lvt has no bin at W = 0.5 um, L = 30 um. A single 0.55/20 unit gave a current sigma near 1.8 %, above the 1.5 % aim, so each unit is two 0.55/20 devices in series (0.77 %).

**Trim span too small after the first-stage change.** The step h = Iu/gm1 falls as gm1 rises, and with the pair at 20 uA a side the planned 1.25 uA reference gave a span of only 3.73 mV. The DAC reference was raised to 2.08 uA (IDAC mirror W from 20 to 34 um), which gives 6.33 mV at tt.

**Bias current moving with the supply.** IOTA moved by 3.7 % each way over 1.62 to 1.98 V, from the channel-length modulation of the beta multiplier's NMOS pair. Their length went from 2 to 4 um, which leaves 2.6 %.

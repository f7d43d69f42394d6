# Design notes

Each failure met while building Runhush, with its cause and the fix.

## First cut on transistors

### OTA

**Load flicker over budget at the planned first-stage current.** With about 7.5 uA a pair side the pair runs in weak inversion, so gm1 is set by its current and the mirror's drain noise over gm1^2 dominated, as the design review expected. The first stage was raised to a 40 uA tail (20 uA a side), and the loads became nfet_01v8_lvt (lower NOIA than nfet_01v8) at L = 6 um. `make size` then gives 1490 nV^2/Hz (38.6 nV/rtHz) at tt, 27 C, against 1250 in the plan, with the load still about twice the pair. A longer load was not taken, because the mirror pole (14 MHz at L = 6 um) would fall toward the phase-2 crossover.

**Load width counted twice in the sizing report.** `make size` summed the widths of both load devices and printed a load of 80/6 beside a computed width for one side, which made the netlist look twice too wide. The report now gives the width of one side for the pair and the load alike.

### Bias and trim DAC

**`.param ln` in a sweep deck.** ngspice reads `ln` as its natural-log function, so a parameter of that name broke the expression parser. The parameter was renamed.

**Vectors lost between operating points.** A `let` vector made in a `.control` loop vanished at the next `op`, because each analysis opens a new plot. Results are now echoed, or collected in a string list, before the next analysis.

**Deck parameters in `.control`.** A `.param` of the deck can't be read inside `.control`. The supply is read back as v(supply) instead.

**No model bin for the planned DAC unit.** pfet_01v8_lvt has no bin at W = 0.5 um, L = 30 um. A single 0.55/20 unit gave a current sigma near 1.8 %, above the 1.5 % aim, so each unit is two 0.55/20 devices in series (0.77 %).

**Trim span too small after the first-stage change.** The step h = Iu/gm1 falls as gm1 rises, and with the pair at 20 uA a side the planned 1.25 uA reference gave a span of only 3.73 mV. The DAC reference was raised to 2.08 uA (IDAC mirror W from 20 to 34 um), which gives 6.33 mV at tt.

**Bias current moving with the supply.** IOTA moved by 3.7 % each way over 1.62 to 1.98 V, from the channel-length modulation of the beta multiplier's NMOS pair. Their length went from 2 to 4 um, which leaves 2.6 %.

## OTA revision before drawing

**Reset switch leak at the top of the range.** The PMOS half of S5, its gate at VDD, leaked from VOUT into INN once VOUT neared VDD. The swing bench showed it at ff, 85 C and 1.62 V as a 2.32 % error on the last step into 1.4 V and a hold drift 2025 uV a cycle above the drift at VREF. S5 is now an NMOS switch alone with its NMOS dummy, which gave 0.37 % and 222 uV with the first-cut OTA, and 0.18 % and 131 uV worst with the revised OTA.

**Second-stage headroom at the ends of the range.** At ff, 85 C and 1.62 V the first cut's gain fell to 54.6 dB with VOUT at 1.4 V and to 59.2 dB at 0.2 V, against 78 dB at VREF. At 1.4 V the vdsat of xm6 (0.263 V) exceeded its 0.22 V of headroom. At 0.2 V the vdsat of xm5 was 0.171 V. The bias diode xmb sets the current density of xm6 and the load xm4 sets that of xm5, so both were made wider: xmb from 16 to 96 um, the load from 40 to 120 um and xm5 from 100 to 200 um. This was one recorded attempt at 72 dB at both ends. Other variants were also run: xmb at 48 and 64 um (61.6 and 63.2 dB at 1.4 V), load and xm5 at 80 and 133 um (62.2 and 63.9 dB), xm6 at L = 2 um (1.5 dB worse), and the pair at L = 4 um (68.9 dB, but a reset margin of 52 degrees and a phase-2 crossover of 5.3 MHz). The worst end gain reached is 66.9 dB on the schematic, and 72 dB holds only at ss, -40 C and, for the top end, at 1.98 V. At 85 C a vdsat floor near 0.1 to 0.15 V leaves 0.05 to 0.1 V of the 0.2 V headroom, so the output devices' gds still rises 4 to 15 times. More first-stage gain (a cascode or a third stage) would be needed, which is a change of topology, so the attempt stops here. No row of the specification is set on these figures, and the swing rows, which measure the same effect at the system level, are met.

**xm6 current after the widening.** With xm6 at 4 x 650 um against xmb at 96 um the mirror ratio is 13.5, not 15, because a length of 4 um carries less current at the same gate voltage than the diode's 2 um. At a ratio of 15 the second stage drew 165 uA.

**Noise stretch.** The tail was raised from 40 to 60 uA (six units), with the load at 120/6, Cc at 4.3 pF (46.5 um square), Rz at l = 6 um (2.33 kOhm) and the IDAC mirror at 48.5 um (2.97 uA). The worst noise at 1 kHz went from 43.3 to 33.8 nV/rtHz (noise bench, ff, 85 C, 1.62 V, schematic), so the stretch figure is met. Rz at l = 6 um in place of 4 um gave a reset margin of 67.2 against 59.2 degrees and a settling time at ss of 214 against 246 ns. The supply at tt rose from 206 to 230 uA.

**Trim span after the first-stage change.** An IDAC mirror of 51 um gave a span of 6.66 mV, a half step h of 215 uV and a trimmed offset of 210 uV at tt. Returning to the planned 6.3 mV span (48.5 um) gave 126 uV over eight samples.

**Rz value.** The first cut's comment gave Rz as 1.4 kOhm. The kit's res_high_po at w = 1 um and l = 4 um is 1.68 kOhm at tt.

**End gains not printed.** A one-point `ac dec 1 1 1` sweep can't be read by `meas find at=`, so the first version of the end-gain figures printed nothing. The sweep is now `ac dec 10 1 10`.

**Planted mirror fault lost.** With the 60 uA tail, the mirror load at l = 1 um raised the worst noise only to 54.2 nV/rtHz, so the fault was no longer caught. Once the OTA was drawn, an OTA schematic fault no longer reaches the simulated netlist at all, and the circuit fault moved to the trim DAC's generator (bit k given 2*k units), which the dac bench catches on trim_span.

## Drawn OTA core

**MIM spacing to via2.** The OUT trunk's via2 sat 0.1 um from capm, which only Magic's full rules flagged (capm.8). The capm was moved to 0.6 um from the trunk's centre, with the bottom plate still over the trunk.

**Merged via2 cuts.** After the resize, IBIAS tracks from both wells met the channel trunk at almost the same height, and their two via2 cuts merged into one long cut (KLayout via2.1a_b). Such tracks now share one via and a metal2 patch.

**Device probes on the extraction.** The ota bench printed the pair's vds - vdsat from `@m` device probes. The extracted devices are renumbered, so the deck failed on the drawn core. The bench now prints the pair's source-drain voltage from nets (pair_vsd_mv), which stays above 600 mV at tt against a vdsat near 0.1 V in weak inversion.

**Schematic blocks beside the drawn core.** Listing the bias and the trim DAC as cells with an empty layout in the OTA's own configuration left dc_gain unmeasured. Only runhush_ota is listed there, and the deck's include of the top level brings the other blocks as schematic transistors.

**Settling on the extraction.** The drawn core slows the negative step at ss and 85 C from 214 ns on the schematic to 294 ns (settle bench at ss, extracted OTA), which stays within the 400 ns row. The n-well junction adds about 2.6 pF from VDD to VSS and the IBIAS trunk couples about 0.2 pF to OUT.

## Trim

**Search deck without the configuration's options.** For a corner run the search loaded the kit's `.lib tt_mm` section with a seed of its own and no reltol, so the same die read differently in the typical and the corner decks and the codes of the tt and corner runs differed. The typical deck is now the corner's own header with the typical process, resistor and capacitor files swapped in, at 1.8 V and 27 C, keeping its options, seed and mismatch switch. Over eight samples the codes are then equal at tt, ss and ff (`signoff sim signoff/runhush.toml trim --corner tt,ss,ff --samples 8`, extracted OTA: 14, 16, 14, 15, 16, 16, 15, 13).

**Numerical error of the four-cycle offset.** One die (tt sample 1) was measured with the trim's own deck and the sign-off's header at the configuration's reltol of 1e-4 and at 1e-5. With the extracted OTA the trimmed code 14 read 36.28 and 31.83 uV (4.45 uV apart) and code 16 read 902.18 and 896.10 uV (6.1 uV apart). At the ss corner code 14 read 307.73 and 316.43 uV (8.7 uV apart). On the schematic a reltol of 1e-6 moved the result by 0.1 uV or less from 1e-5, so 1e-5 is taken as converged. The error of 5 to 9 uV a cycle lies well inside the 47 uV that the DAC's half step (203 uV) leaves of the 250 uV row. At ngspice's default reltol of 1e-3, which the former search deck used, the same die read 45 uV off on the schematic, which is nearly all of those 47 uV.

**Load capacitor moved the die.** The kit's MIM capacitor takes random draws of its own. Listed before the macro as the rated load, it shifted the mismatch of every later device, and tt sample 1 read 686.6 uV at code 16 in place of 1099.25 uV. The load is listed after the macro, which leaves the draws of the macro's devices as in the other benches.

**Seeds that ngspice refuses or ignores.** ngspice-45 refuses a seed of 0, a negative seed and one of 2^31 or more with the warning "Cannot convert 'option seed=N' to seed value, skipped!" and then draws a new die in every deck. It warns on a second seed option, and takes `seed=1.5` and `seed=random` without a word. The trim now refuses a seed that is not an integer from 0 to 2^31 - 1 before any deck runs, refuses a deck whose seed option is not an integer from 1 to 2^31 - 1, and fails on any seed warning in a log.

**Two samples with nearly equal first draws.** Seeds 1 and 2 shift the first of two pair devices by 4.02 and 4.04 mV, so a same-die test that compared one device could not tell the two seeds apart. The test compares both devices of the pair.

## Model

**Model above the transistors.** After 64 cycles at VIN - VREF = 9.375 mV the model ended 2.2 to 2.4 mV above the transistors at every corner (error_pct_fs 0.184, 0.197 and 0.189 % at tt, ss and ff, extracted OTA). An earlier version of this note put the 36 uV a cycle down to a charge term that grows with the square of the input. That was wrong. The cause is the OTA's finite gain A, which leaves about (g/A)(VOUT - VREF) on the summing node at each phase 2, so the step shrinks as VOUT moves away from VREF. The gain and offset fitted to the 12-cycle integrate runs absorbed the leak of those runs, so the model matched runs of about that length only. The model now subtracts the leak with A(VOUT) from the corner's ota bench at 0.2 V, VREF and 1.4 V, and g and e are refitted on the model's own path. At tt the error fell from 0.184 to 0.039 % (`signoff sim signoff/runhush.toml model --corner tt`, merged extraction of the OTA, the other blocks as schematics), and the refitted g rose from 0.99891 to 0.99978.

**Trim step from the follower.** The model took its trim step from the dac bench's follower span, which misses the parasitic of node b, since an offset at INN moves node b as well as Cs. The model bench now measures the integrator's own offset at codes 0 and 31 in four-cycle runs, corrected for the leak on their path, and takes the step from them. In the same tt run the integrator's step was 412.6 uV against the follower's 408.0 uV, 1.1 % larger, where the design review had worked out about 4 % from 32-cycle runs at codes 0 and 31. With the four leaves drawn (`make model-comparison`, tt) the model ends 0.106 % of full scale from the transistors after 300 cycles at code 16, and 0.521 % after 32 cycles at codes 0 and 31. At those codes the transistors step about 0.18 mV a cycle further from zero than the model, as if the integrator's offset there were 3 % larger with 9.375 mV at the input than the four-cycle runs at VIN = VREF give. The cause was not traced, and the comparison stays within the 1 % of model_agreement.

**Model bench time.** Run one after another, the model bench's four simulations took 8.5 minutes a corner, and the model fault, which signoff runs with one job, reruns them at the three corners in series (1536 s of faults in a `signoff run` on this tree). The four runs are independent, so the bench now runs up to three at once, and the 64-cycle transient alone sets its time (about 4.5 minutes, with 28,000 accepted time points). The faults then took 606 s. Neither a larger maximum step (10 to 50 ns) nor KLU shortened that transient by more than 10 %. The whole sign-off still takes about 33 minutes against the 30-minute aim, listed in signoff/pending.

**Second circuit fault.** tests/faults/cf_unit_missing.patch leaves Cf with three of its four MIM units. On a patched copy at tt (`signoff sim signoff/runhush.toml rstsync integrate --corner tt`, extracted OTA) the gain g, which the model takes from the integrate run, rose from 0.9989 to 1.3313 (gain error 0.109 % before, 33.13 % after) and the first step after reset missed 0.4 V by 133.6 mV against 0.23 mV before. The model follows the circuit's g, so model_agreement can't see this slip, and first_step on the short rstsync bench catches it.

**Model fault.** tests/faults/model_offset_dropped.patch drops the model's offset term. With the parameters of the three model runs above, the patched model misses the transistors by 1.67 % of full scale at tt, 2.41 % at ss and 0.96 % at ff, so model_agreement fails at tt and ss.

**Reset level at the code ends.** In reset the OTA is a follower, so VOUT rests at VREF + Vos(code). The model took its reset level at code 16, so at codes 0 and 31 it started 16 follower steps from the transistors and kept that difference to the end (0.521 % of full scale after 32 cycles). Its reset level now adds (code - 16) times the follower's step from the dac bench, 410.4 uV at tt. After the OTA's revision the comparison gave 0.004 % at code 0 and 0.011 % at code 31, and 0.162 % after 300 cycles at code 16 (`make model-comparison`, four leaves drawn). The integrator's own step was 417.7 uV, 1.8 % above the follower's.

## Merged extraction

**Extracted fingers as separate devices.** Magic writes each drawn finger as its own device, so the drawn OTA's 42 schematic devices became 278 and every transient of the macro slowed with it. runhush/merge.py (`make merged`) reads Magic's netlist of each drawn leaf and sums parallel fingers of 7 um or more with the same terminals, flavour, width and length, in pieces of at most 1000 um so that each stays in the kit's widest model bin (7 to 1010 um). Narrower fingers stay as drawn, every capacitor is kept, dummies with every terminal on one net are left out, and no device gets m. The sign-off takes the result as each cell's extracted netlist, checks it against the schematic and simulates it. The OTA came to 10 devices, xm6 to three of 880, 860 and 860 um. Before and after, measured on the tree with only the OTA drawn, at tt with `signoff sim signoff/runhush.toml BENCH --corner tt -j 1` (trim with `--samples 8 -j 2`), with the other blocks as schematics and two runs at a time on the machine:

| Figure | Magic's netlist | Merged |
|---|---|---|
| integrate bench, wall time | 95.3 s | 37.2 s |
| 64-cycle transient of the model bench, ngspice alone | 181 s | 81 s |
| model bench, wall time | 216 s | 92 s |
| trim at tt, eight samples, wall time | 485 s | 209 s |
| gain_error_pct | 0.1091 % | 0.1092 % |
| offset_uv (integrate) | -347.9 uV | -344.3 uV |
| idd_ua | 230.5 uA | 230.0 uA |
| gain_db, tt, 27 C, 1.8 V | 77.28 dB | 77.28 dB |
| gain_db, -40 C to 85 C, 1.62 to 1.98 V | 76.68 to 77.68 dB | 76.68 to 77.68 dB |
| vn_1k_nv, tt, 27 C, 1.8 V | 31.223 nV/rtHz | 31.199 nV/rtHz |
| vn_int_uv, tt, 27 C, 1.8 V | 2.8137 uVrms | 2.8115 uVrms |
| VOUT after 64 cycles (model bench) | 1.21983 V | 1.21973 V |
| error_pct_fs | 0.184 % | 0.173 % |

The offset per cycle moved by 3.6 uV, inside the 5 to 9 uV that the four-cycle offset moves between reltol 1e-4 and 1e-5 (Trim, numerical error), and the gain, noise and supply moved by 0.1 % or less. The noise fell by 0.08 %. The cause was not traced further. The kit's threshold carries a width term, (0.008 x 7/w + 0.992), that differs between a finger and a merged device, which is one candidate. The trim figures can't be compared sample by sample, because a merged device takes one mismatch draw where its fingers took one each, so the same seed is another die. The draw of the summed width has the same sigma as its fingers together, since the mismatch term scales as 1/sqrt(l w). Over the eight samples the trimmed offset was 8.9 to 198.3 uV before and 12.7 to 127.9 uV after, and the untrimmed offset 8.9 to 1380.1 uV before and 73.8 to 1215.4 uV after, with every code from 13 to 17.

## Drawn integrator, trim DAC and bias

**Trim inputs shorted to their own buffers.** The trim DAC's schematic named the second inverter of each bit t4 to t0. SPICE and netgen ignore case, so t4 was the port T4, and each trim input was tied to its own second inverter's output, a latch on the pin. The simulated span did not show it, because the latch agreed with the driven level. LVS of the drawn DAC found it. The switch gates are now sl0 to sl4 and sr0 to sr4.

**Switch fingers in another model bin.** The integrator's transmission gates were first drawn as fingers of 2 and 4 um, which fall in other width bins of the kit's models than the schematic's 6 to 20 um devices. At ss, -40 C and 1.62 V the extracted NMOS switches then had up to 17 % more on-resistance near VREF. Each finger is now drawn at the schematic's width (S2's PMOS as two of 10 um, in the same bin). S5 is two fingers of 5 um beside its 5 um dummy, which costs about 6 % of its on-resistance.

**INN shorted to VSS.** When the switch column grew, its lower end passed the wire that ties the dummy ring of the capacitor array to VSS, and that wire crossed the INN trunk. LVS found the short. The switch regions now sit above that wire.

**Plate-to-plate wiring of the MIM units.** Magic puts about 45 fF between the plates of each 22.2 um unit beside the model's own capacitance (181 fF from INN to OUT and 179 fF from b to a over four units), so Cs and Cf each simulate about 4.5 % larger than drawn while their ratio holds. With the four leaves drawn the gain error at tt is 0.192 % against 0.109 % with the OTA alone (`signoff sim signoff/runhush.toml integrate --corner tt`).

**Centroid of the DAC's centre row.** The centre row of the DAC array had fewer track levels on one side, which put its sources 0.95 um off the line that the two halves mirror about, so bit 0 and bit 3 were off centre by that much. Unused track levels were added on the short side, which leaves 0.15 um.

**Coupling between TRIML and TRIMR.** On neighbouring track levels the DAC's two outputs had 144 fF between them. A VDD level between them brought that to 22 fF.

**Bias contacts off the grid.** The IDAC mirror drawn as four fingers of 12.125 um put its contacts off the 0.005 um grid, because the row helpers centre their contacts in the finger. It is five fingers of 9.7 um, the same 48.5 um in the same bin.

**rpm of a narrow resistor.** The resistor helper draws rpm 0.2 um around the poly, only 1.09 um wide around a 0.69 um resistor, against the 1.27 um minimum (KLayout's rpm.1a; Magic's rules do not flag it). The bias draws one rpm over both of its segments.

**Resistor heads in the bias.** The 30 kOhm resistor is two straight segments of 32.25 um joined in metal. The kit's model adds a head resistance and an end length to every resistor instance, about 525 Ohm a segment, so the extracted core runs 2.1 % below the schematic: IOTA is 9.905 against 10.12 uA at tt, 27 C, 1.8 V (startup bench, extraction and schematic). A schematic with the resistor split the same way gives 9.949 uA, so 1.7 % of the difference is the extra head. The rows that depend on IOTA are met, and the trim span at tt is 6.31 mV.

## VIN source

**Sensor capacitance moves the offset.** The plan expected a sensor's own capacitance, or a low source resistance, to leave the trimmed offset alone. At tt, 100 Ohm with 10 pF to 1 nF on VIN moves the offset by +42 to +45 uV a cycle against the trim's 100 Ohm with no capacitor, and 1 kOhm with none by -98 uV (`make source-records`, extracted OTA). The trimmed offset at tt has 51.7 uV of room under its 250 uV row, so the datasheet gives the source for which it holds: up to 300 Ohm with no capacitor, or up to 100 Ohm with 10 pF to 1 nF. A source outside that region must be trimmed through its own impedance. At ss and ff every point stays inside the 481 uV of room. With the integrator, the trim DAC and the bias drawn as well, 10 pF to 1 nF behind 100 Ohm moves the offset at tt by +31 to +33 uV and 1 kOhm by -67 uV, and the trimmed offset at tt leaves 83.9 uV of room, so the region of the record grew to 1 kOhm with no capacitor and 10 kOhm with 10 pF (`make source-records` after the sign-off run with four leaves drawn).

**Slow sources and four cycles.** The macro draws 2 to 4 nA on average at VIN. Behind a large resistance and capacitance VIN drifts for many cycles after reset, so the four-cycle offset misses it. Three points were run again after about five time constants, and 100 kOhm with 100 pF moved from +33 to -130 uV, out of the region.

**Solver tolerance of the source runs.** At the sign-off's reltol of 1e-4 the four-cycle offset of the source deck read up to 33 uV away from its value at 1e-5, while 1e-6 moved it by 0.2 uV or less. The source deck therefore runs at 1e-5. On this deck the trim's 100 Ohm point read 11 uV lower at 1e-4 than at 1e-5 (325.5 against 336.5 uV), more than the 5 to 9 uV measured on tt sample 1 (Trim, numerical error of the four-cycle offset), and still within the 47 uV that the DAC's half step leaves.

**Source dependence after the OTA's revision.** `make source-records` after the sign-off run with the revised OTA gave shifts about twice as large at tt and ff as before (1 kOhm with no capacitor -128 uV against -67 uV at tt, 10 pF to 1 nF behind 100 Ohm +44 to +49 uV against +31 to +33 uV), while the trimmed offset at tt has only 45 uV of room left (205 uV worst of eight samples). The region of the record shrank to 100 Ohm with no capacitor or with 10 pF, and 10 Ohm with 100 pF or 1 nF. The cause of the larger shifts was not traced. The offset at 100 Ohm also moved, from 361 to 428 uV a cycle at tt and from 235 to 411 uV at ff.

## Supply rejection and the settling tail

The figures of this section come from the ripple bench on the schematics of every block at tt unless another run is named. Each gives the largest departure of a step from its ripple-free mean at 10 kHz, 100 kHz, 333 kHz and 500 kHz (`signoff sim signoff/runhush.toml ripple --corner tt --schematic`), with 50 mV of ripple on VDD and VIN = VREF. The row holds the largest of the four to 250 uV.

**Pair's well on VDD.** With the four leaves drawn (merged extraction) the departure was 564, 5252, 15734 and 1339 uV. The loop draws the charge of the pair's gate-to-well capacitance, about 1 pF a side, through Cf at every supply change.

**First attempt, the pair's well on its common source.** The pair moved into a well of its own on `tail`, which left 40, 400, 1816 and 270 uV. Runs with single blocks on a clean supply split the rest: the bias and the clock generator clean gave 729 uV at 333 kHz, and with the integrator clean as well 523 uV. With only the OTA's tail line on a clean supply the departure fell to 24 uV. The tail node followed the supply through the tail's own output conductance and through IOTA, whose AC supply sensitivity was 14 %/V at 10 kHz and 58 %/V at 333 kHz (the output mirror's drain conductance, the uncascoded core and the start-up pull-up's gate capacitance on n1), and the tail node reaches INN through the pair's gate-to-well capacitance, now on `tail`.

**Second attempt, cascodes on the supply paths.** The OTA's tail got a cascode (xtc) with its own cascoded diode (xmb, xmbc and the 16 kOhm xrc), which brought the tail's share at VOUT from about 2.6e-3 to 3e-5 V/V in an AC run. The bias got a cascoded core (xcp1, xcn2 on their own lines nc and pc) and cascoded output mirrors (xco1, xco2). The PMOS halves of S3 and S4 moved into a well on VREF, because their drain-to-well capacitance on INN and node b carried VDD as well. This gave 28, 78, 314 and 52 uV (482 uV at 333 kHz before the S3 and S4 wells moved). With the clock generator on a clean supply it gave 137 uV, so the clock generator held most of the rest. With only the P1E and P2E drivers clean it gave 272 uV, with only P1 and P2 306 uV, and with only RS and RSB 152 uV. The path is the dummy of S5 (xd5n), whose gate sits at RSB, that is at VDD, through the whole integration, with about 6.4 fF of channel on INN.

**Third attempt, RSB's high level from a clamp.** RSB is now pulled up by a weak PMOS (0.42/4) against two diodes to VSS (an lvt and a standard NMOS, 1/1), so its high level sits near 1 V and moves far less than VDD. The dummy stays on at VREF. This gave 15, 57, 217 and 63 uV at tt, 15, 57, 255 and 22 uV at ss and 7, 55, 236 and 90 uV at ff, and the first step after reset missed by 0.89 mV against 2 (rstsync bench, tt). A third diode in the clamp lets RSB follow VDD more and gave 296 uV at tt, and an lvt pull-up gave 226 uV at tt and 264 uV at ss. On the merged extraction of the four drawn leaves the sign-off run gave 26, 78, 281 and 171 uV at tt, 16, 79, 314 and 128 uV at ss and 16, 72, 309 and 226 uV at ff, so the row stays missed after three attempts and is listed in signoff/pending with these figures. On the schematics the clock generator's other phases still held about 80 uV at 333 kHz (137 uV with the whole clock generator clean against 217 uV), and the extraction adds a share that was not traced. On the merged extraction at ss, with one block at a time on a clean supply, the departure at 333 kHz was 241 uV with the clock generator clean, 198 uV with the bias clean, 236 uV with the OTA clean and 318 uV with the integrator clean, against 314 uV (`signoff sim signoff/runhush.toml ripple --corner ss` on copies of the tree). MOS capacitors of 10/10 um from the bias's p1 and pc to VDD and from n1 and nc to VSS, tried on a copy and not kept, left it at 313 to 318 uV, so the bias's share does not come through its gate lines.

**Settling tail.** xm6 took its gate from IBIAS, the 10 uA diode, whose 0.3 mS against about 60 pF of gate made a time constant near 240 ns, and the output step kicked that node through xm6's gate-drain capacitance. The second stage now has its own line (xm7 and xm7c into the NMOS mirror xm8 and xm9, and the diode xmd on pb), and the tail has its own cascoded diode. On the schematics the error 300 ns after the step fell from 0.11 to 0.15 mV to 0.012 to 0.032 mV (settle bench at tt, ss and ff over -40, 27 and 85 C), with xm9 at 37 uA and xmd 640/4.

**Settling tail on the extraction.** The first sign-off run with the redrawn OTA missed the row at 8 of its 9 points, up to 0.155 mV at ss and -40 C. Probing pb in the settle bench showed a kick of 1.8 mV on the extraction against 0.29 mV on the schematic. Magic puts 240 fF between OUT and pb beside the model's own gate-drain capacitance (where along xm6's rows it lies was not traced), and pb recovers with a time constant near 75 ns at ss and -40 C. Raising xm9 to 55 uA (xmd 960/4) gave 0.088 mV and to 75 uA (xmd 1280/4) 0.057 mV, because the larger diode added its own gate to pb. xmd at l=2 (640/2) with xm9 at 75 uA gave 0.042 mV, but the supply current rose to 343.5 uA at tt, since the shorter diode mirrors into xm6 about 12 % above its W/L ratio. The design keeps xmd at 640/2 with xm9 at 70 uA, which gave 0.047 mV at ss and -40 C and 327.8 uA (`signoff sim signoff/runhush.toml settle --corner ss --at temp=-40` and `integrate --corner tt`, merged extraction of the four drawn leaves). At that corner the loop's own settling (about 245 ns to 0.2 mV) is now a share of the error at 300 ns as large as pb's.

**Numerical drift of the settle bench at -40 C.** At ngspice's default abstol and vntol the settle bench's error drifted by about 0.3 mV over 1 us at -40 C, which read as a settling time of 1904 ns. With `abstol=1e-14 vntol=1e-7` (or Gear integration) the drift is gone, so the deck sets those tolerances.

**Trim span after the well move.** The pair's well on its source and the new tail raised the span at tt from 6.33 to 7.01 mV, which would leave a half step of 219 uV against the 250 uV row. The IDAC mirror went from 48.5 to 44.3 um (five fingers of 8.86 um), and the span at tt is 6.36 mV in the sign-off run with the four leaves drawn, with a largest trimmed offset of 205 uV over the eight samples.

**Bias on the extraction.** The revised bias, drawn with its cascodes and lines, gives IOTA 9.68 uA and IDAC 2.67 uA at tt, 27 C, 1.8 V on its extraction against 9.98 and 2.76 uA on the schematic (startup bench, runhush_bias.toml). Magic extracts the 0.69 um resistor as the kit's fixed-width res_high_po_0p69 where the schematic has the generic res_high_po, whose model differs, beside the head resistance of each segment. The start-up's margin on the extraction is a supply of 1.27 to 1.47 V for 90 % of IOTA, against 1.26 V at tt on the schematic.

## Chopped mode

The figures of this section come from schematic runs at one corner (`signoff sim signoff/runhush.toml BENCH --corner C --schematic` on copies of the tree) unless a sign-off run is named.

**Chopper state.** The state is a toggle flip-flop in the clock generator, clocked by the rising edge of P1E (its internal node e1, through the non-overlapping clocks cm and cs) and held in state A by the release flip-flop's output q (RS) or by CHOP low, through a NOR into both latches. The master is cleared and the slave set during the hold, and because phase 1 is held through every reset, the master's feedback keeps it cleared up to the release, so the state can't toggle on the release edge. The chop bench probes CH in the middle of the first two phase 2s after each release (A, then B) and in the last phase 2 of the first run (B after twelve cycles).

**Node clash in the first cut.** The first netlist of the state named its master latch's output m, which is also the master node of the release flip-flop, so the two circuits shared a node. The macro then integrated in phase 2 and fell back in phase 1 (0.651 V, then 0.593 V at tt), and the state never left A. The state's nodes now carry a t prefix (tx, tm, ty, tb, tbn).

**Toggle flip-flop at the crossings.** The chop bench at the crossings (outside CI) found the state in B in the first phase 2 after a release at ff_rc_high, 85 C, 1.98 V and sf, 85 C, 1.98 V, and the chop_state bench failed its probe at ff_rc_high. The flip-flop then clocked its master from r1b and its slave from e1, one inverter apart, and at that crossing the RC delay ahead of r1b makes its rise slow, so the two latches could be open together. The latches are now clocked by cm and cs, a cross-coupled NOR pair on e1 and r1b that is never high in both. The chop bench still failed at the same two crossings, now after the second release, with the master closed: the whole latch flipped within one time step of a few ns, about 4 ns after CLK fell, with no clock moving, and a run of the same deck with a 0.05 ns step kept it. The state's latches had only their devices' capacitance, so the simulator could jump the loop to its other state. The clock generator's estimated wire loads now hold 2 fF on each of them (tx, tm, txf, ty, tbn, tb), the order of a drawn node, and the chop bench then met its probe and its row at ff_rc_high, sf and fs at 85 C and 1.98 V. The drawn clock generator will replace these loads with its extraction.

**Crossing of CH and CHB.** With CH driven from tb and CHB from tbn, CHB moved one small inverter earlier than CH, so the two crossed at 1.01 V from A to B and at 0.69 V from B to A (chop bench at tt). CHB's driver now takes tbn through an always-on pass gate that matches the inverter to tb, and the crossings moved to 0.93 and 0.82 V. The chopped offset at code 16 changed by less than 10 uV, so the skew was not the source of the toggle's offset below. With the non-overlapping clocks of the toggle flip-flop (above) the crossings are 0.95 and 0.77 V at tt (chop_state bench in the clean-clone CI run).

**Toggle rate.** The state toggles at every phase 1, so the chopper runs at fs/2 = 500 kHz. The .noise spectrum of the OTA in state A reaches its white floor of about 15 nV/rtHz near 30 kHz, far below the chopper's frequency. The toggle charge (one pair gate of Cg near 1.5 pF moving from INP to INN with kT Cg of frozen charge, 19.7 uV rms at the input at 27 C) counts as a white density of sqrt(2 sigma^2 / f_toggle), which is 27.9 nV/rtHz at a toggle each cycle. A divided rate would raise it by the square root of the division, 55.8 nV/rtHz at a toggle every fourth cycle, which with the folded floor would leave no room under the 60 nV/rtHz row, so the fastest rate is kept.

**Input switches.** The input switches see the least overdrive of the twelve, since their source sits at VREF. At w=4, l=0.15 their on resistance at VREF is 486 Ohm at ss, -40 C, 1.62 V, 437 Ohm at ff, 85 C, 1.62 V and 314 Ohm at tt (lone device, 1 mV across it). With Cg that is a pole above 200 MHz, far beyond the reset loop's crossover, and 2.6 nV/rtHz of 4kTR a switch at 85 C, well under the folded floor. The toggle also moves the switches' channel charge, whose opening and closing halves cancel only in part, and that leaves a constant offset per cycle that grows with the overdrive. At code 16 the chopped offset was -603, -634 and -897 uV at tt, ss and ff with w=4 (chop bench), -446 and -646 uV at tt and ff with w=2, and -336, -469 and -506 uV at tt, ss and ff with w=1, against -347 uV unchopped at ff. A smaller switch lowers the offset, but the residual after the trim at the other corners depends on how the offset moves against the DAC's step, which follows the thermal voltage (0.78 at ss, 1.19 at ff of its step at tt). Taken with those ratios, the nominal die would keep about -164 and -179 uV at ss and ff with w=4, and -207 and -106 uV with w=1, so w=4 was kept for its lower resistance.

**Fine DAC range.** CHOP high opens xsw3, so IDAC falls to the quarter from xmo2 alone. The step that the integrator sees in chopped mode is about 1.39 times the follower's (141.5 against 102.1 uV a code at tt, model bench), against 1.01 times unchopped. At every toggle the pair gate that leaves INN takes its charge at INN's voltage, which carries the DAC's constant offset d, and the gate that arrives brings its charge at VREF, so two toggles move 2 Cg d onto Cf and the DAC's share grows by about Cg/Cf (0.375). The pair's own state offset alternates and cancels over an even count.

**Chopped trim window.** With the first clocks of the toggle flip-flop the trim's four-cycle window read the chopped offset at code 16 about 225 uV a cycle above the integrate formula of the chop bench at tt (821 against 596 uV). A run of fourteen cycles from the trim's deck on the mismatch sample of seed 7 showed a steady step of 807 uV a cycle over every pair of cycles, so the window holds no start-up transient. The two decks differ in the VIN source (the VREF pin's net through 100 Ohm in the trim, a source of its own at +50 and -25 mV in the chop bench), in the clock's source resistance and edges, and in the input level. With VIN on a source of its own at VREF the trim's deck read 887 uV a cycle, so the source arrangement moves the figure, but the cause of the whole difference was not traced. The trim and the trimmed-offset rows read the same window, so the code nulls what the row measures.

**Settling tail with the choppers.** With the twelve switches in the path the sign-off run on the extracted leaves gave 0.0545 mV at ss, 85 C and 0.0496 mV at ss, -40 C against 0.05 mV (0.048 and 0.047 mV before). The error of the down step at ss, 85 C was 330, 136, 54, 31 and 20 uV at 200, 250, 300, 350 and 490 ns and then fell by about 7.7 uV/us until the final read at 3 us, so about 21 uV of the figure is a drift through the bench's 3 us hold that the schematic shows as well (about 8 uV/us, settle at ss, 85 C on the schematics), and the rest is the loop's settling, slowed from 47.5 uV at 300 ns by the input switches' resistance against the pair's gate. Probing the drawn OTA's nets put the OTA's input 14 uV from its final value at 300 ns. Three attempts on copies of the merged extraction at ss, 85 C: the input switches four times wider gave 0.0513 mV, xm9 at 75 uA (the second stage's line) gave 0.0514 mV, and both, with the input switches at w=8, gave 0.0496 mV. None was kept, because the last leaves no margin for the layout and would cost 16 uA of the supply current's 22 uA of room, twice the input switches' charge at each toggle and twice their gate coupling of VDD into INN, so the row is listed in signoff/pending. The source of the hold drift was not traced.

**Chopped trimmed offset at the corners.** The chopped offset at code 16 is mostly charge that no chopper acts on (the integrator's S3 and S4, the input switches at each toggle), and it does not follow the thermal voltage, while the DAC's step does. A code found at tt therefore corrects about 22 % too little at ss and 19 % too much at ff, on a correction near 1 mV. With the first clocks of the toggle flip-flop and the input switches at w=4 the chop_trim bench on the merged extraction gave trimmed offsets up to 61 uV at tt, 195 uV at ss and 270 uV at ff (eight samples, 250 uV row). Narrower input switches on copies of the extraction moved the miss to ss: at w=2 the worst was 261 uV at ss (218 uV at ff), and at w=1 287 uV at ss (152 uV at ff), because a smaller toggle charge lowers the offset at ff more than at tt and ss. With the non-overlapping clocks cm and cs, which move each toggle two small gates later (Toggle flip-flop at the crossings), the clean-clone CI run gave 19 to 71 uV at tt, 42 to 93 uV at ss and 160 to 220 uV at ff, with untrimmed offsets of 1198 to 1246, 957 to 999 and 1822 to 1900 uV, so the row is met with w=4. Its margin at ff is 30 uV, and it rests on the ratio of the offsets at ff and tt, which the toggle's timing moves.

**Simulation time.** With the chopper switches in the drawn OTA every transient of the macro became slower, although the CHOP-low benches switch nothing in the choppers: summed over each bench's run folders (from the first to the last file a folder holds), trim took 2611 s against 1921 s in the clean-clone run before the choppers, swing 1389 s against 928 s and model 805 s against 523 s (local sign-off run with the chop_trim row at tt alone). The macro's spec check took 1110 s and its faults 502 s, which with the chopped trim at three corners would leave little of the 30 minutes. The trim command now simulates a deck once for every run of one sign-off that holds the same deck, with comment lines left out of the comparison: the search at typical of a sample is the same at every corner, so the runs at ss and ff read the decks of the first run that simulated them, under a lock, and simulate only their two decks at their own corner. The chopped trim at ss and ff over eight samples then took 177 s on 8 cores. The chopped state's row has a short bench of its own (chop_state, 8.6 us), so its planted fault reruns that bench alone.

## Power-down

The figures of this section come from schematic runs (`signoff sim signoff/runhush.toml BENCH --corner C --schematic`, or the same on a copy of the tree) unless a sign-off run is named.

**The circuit.** With EN low the bias holds n1 at VSS and p1 at VDD, holds the start-up's kick low and opens its pull-up with xms6 in series (PD1), and pulls IOTA and IDAC to VDD. The trim DAC holds TRIMR at VSS (PD2). The clock generator's internal reset is RST or not EN and holds phase 1 and chopper state A as RST does, and CLK enters through a NAND with EN. A rising EN reaches the clock buffer two stages before it ends the reset, so a CLK that is already high is not taken as the release's rising edge. Three paths found on the way changed the plan's circuit, each below with its figure.

**S5 and the VREF well.** With S5 closed in power-down, as RST closes it, a VOUT held at 1.4 V pulled INN to 1.24 V through S5, and the drain of S4's PMOS, which sits in a well on VREF for the ripple row, conducted into that well: 2.33 uA through S5 at tt, 85 C, 1.8 V (operating point with EN low, device currents), and vout_off_leak read 1.85 uA at 1.8 V and 12.3 uA at 1.98 V at tt, 85 C on the power-down bench of the first cut. RS is now NOR(qb, enb), so S5 opens in power-down, and with it open the path is gone. Otherwise the internal reset acts exactly as RST.

**The clock generator's held gates.** With EN low about half the clock generator's gates hold their output low, with their PMOS off and the full supply across it. At ff, 85 C, 1.98 V a pfet_01v8 of l=0.15 leaks 52 nA/um off (lone device), and the clock generator drew 1425 nA (operating point with a supply ammeter on each block), so idd_off read 1.92 uA at ff, 85 C, 1.98 V. The plan estimated 0.13 uA for 40 um of off PMOS. The kit's pfet_01v8_hvt of the same length leaks 0.07 nA/um there and gives 68 % of the current at ss, -40 C, 1.62 V, so every short PMOS of the clock generator is now high Vt and 1.45 times wider, as in the kit's standard cells. The clock generator then drew 1.8 nA and idd_off read 0.495 uA at that point.

**The second stage's load.** The rest of those 0.495 uA and the whole of vout_off_leak came from the OTA's second stage. With IBIAS at VDD xm7 and xm7c still leaked 16 nA into xm8's diode, which set nb near 0.17 V, so xm9 carried 143 nA and xmd and xm6 mirrored it up. A unit of xm6 (650/4, low Vt) with its gate at its source also leaks 104 nA at ff, 85 C with 1.78 V across it (lone device), 0.42 uA for the four, which no gate voltage up to VDD can stop. A VOUT held at 0.2 V took 1.16 uA from the OTA at ff, 85 C, 1.98 V, against the 0.1 uA row. The OTA therefore gains EN: xh6 (320/0.25) and xhd (160/0.25), standard-Vt PMOS headers in the sources of xm6 and xmd, sized for equal drops so that xm6 still mirrors xm9, and xpdb, which holds nb at VSS. At l=0.25 a header leaks 4.7 pA/um off at ff, 85 C, and on at ss, -40 C, 1.62 V xh6 is 21 Ohm, 3 mV at 140 uA. With them vout_off_leak read 0.039 uA and idd_off 0.130 uA at ff, 85 C, and at ff, 85 C, 1.62 V the phase margin moved from 75.32 to 75.30 deg and the swing rows by less than 7 uV and 0.003 %. The plan had kept the OTA unchanged and counted xm6's leakage at about 90 nA.

**The supply current's tail.** Before xpdb, nb had only xm8's diode to fall through, and a diode-connected node with no other path discharges as C nVt / t. With nb's 8 pF the supply current fell as 1/t, from 4.9 uA 2 us after EN fell to 1.26 uA 8 us after it at tt, 85 C, 1.98 V, so no short bench could have read the leakage. With nb held the current settles within 2 us, and the powerdown bench averages from 3 to 8 us after EN falls.

**Leakage budget at ff, 85 C, 1.98 V.** The leakage bench (bench/leakage.sp, the macro's wiring with a supply ammeter on each block, EN low, averaged from 3 to 8 us after EN falls, `signoff sim bench/records.toml leakage --corner ff --at temp=85 --at vdd=1.98 --schematic`) gave 129.5 nA in all: the OTA 122.3 nA, the bias 4.9 nA, the clock generator 1.8 nA, the trim DAC 0.6 nA and the integrator 0.01 nA. Inside the OTA (operating point with EN low, device currents) the tail leaks alone as the plan expected: its six units at 15.7 nA each, 94 nA through xtc and the pair into xm3, since S5 no longer closes the loop but the pair's drains still reach the mirror. xm7 and xm7c leak 16 nA into xpdb, and xm6 is cut by its header. The plan's three terms of 0.1 to 0.15 uA each are then the tail (94 nA), the clock generator's held gates (1.8 nA with high-Vt PMOS, 1425 nA without) and the bias's own switches and core (4.9 nA), with xm6 no longer one of them. On the extracted leaves (the same bench through bench/crossings.toml at ff, 85 C, 1.98 V, with the clock generator's final drivers) the total was 171.1 nA: the OTA 161.0 nA, the bias 6.0 nA, the trim DAC 2.3 nA and the clock generator 1.8 nA, and the powerdown bench of the clean-clone CI run read idd_off = 0.171 uA at that point, the worst of its 27. At fs, 85 C, 1.98 V, a crossing outside the sign-off's points, the same bench gave 451.1 nA with 438.4 nA in the OTA. With S5 open INN floats in power-down, and there the fast NMOS junctions on it pulled it to about 0.07 V (operating point with EN low), so one side of the pair conducts and the tail's off sources leak with nearly the whole supply across them. INN is left floating, because the row is met there with half its room, and a hold on INN would be one more switch on the summing node.

**Switches on the bias's lines.** With EN high every switch of the bias that opens in power-down is off on a gate line or an output, and xms6 is on in series with the pull-up. The bias_switches row compares IOTA and IDAC (CHOP low and high) with the same netlist, the extraction when drawn, with the off switches deleted and the series ones shorted (runhush/switches.py): the shift was at most 0.0003 % at tt on the schematic, and 0.0004 % (ss, 85 C, 1.62 V) on the extracted bias in the clean-clone CI run, against the 0.5 % row. The start-up's margin moved little: the supply at which IOTA reaches 90 % was at most 1.49 V (ff, -40 C, 1.98 V) against 1.48 V before the switches, and the pull-up leg keeps 7.6 nA.

**The wake.** t_wake is read with RST high from EN's rise until IOTA (through a replica of the OTA's bias diode held at the line's voltage) stays within 5 % of its value and VOUT within 1 mV of VREF. VOUT starts from 1.4 V, where the wake bench's source left it. In the clean-clone CI run the wake took 1.64 to 4.84 us, longest at ss, -40 C, 1.62 V, with IOTA the later of the two, and the reset level sat within 0.7 mV of VREF at every point.

**VOUT's leakage window.** In the first clean-clone CI run the wake bench read the current into the source holding VOUT 2 to 3 us after each level was set, and read 0.130 uA at tt, 85 C, 1.8 V against the 0.1 uA row. Each step of VOUT moves the floating INN through Cf, and INN returns through the junctions on its node, so Cf carries a current that decayed with a time constant near 1.7 us there. The holding source now stays 9 us at each level and the bench reads its last microsecond, where the decay has ended, and the same run gave at most 0.027 uA.

**Simulation time.** The power cycle of wake_function (EN low 20 us, RST released 10 us after EN rises, twelve steps) took about 55 s a run on one core, 13 us of it integrating at about 2.2 s/us, and runs at 27 points. The power-down bench that idd_off and its planted fault use is 9 us long and takes about 5 s, so the fault's 27 runs in series take about 2.5 minutes. The first clean-clone CI run with the power-down mode took 2107 s against the 30 minutes: the macro's spec check took 1478 s, because its runs summed to 11,751 s of core time against 7,171 s before, of which the wake bench took 1,660 s, and most benches ran 30 to 70 % longer while the leaves' configurations (KLayout, Magic and their own benches) ran beside them at normal priority. Three changes brought it to 1488 s: the leaves now run at the lowest priority, the wake bench limits its step to 50 ns in place of 10 ns (gain error 0.089 against 0.099 % at tt, a fifth less time), and the macro's transients use the KLU solver (Solver, below). The sign-off starts runs in the order of the rows, so the rows of signoff/runhush.toml begin with the longest runs.

**Chopped trimmed offset after the change.** With the clock generator's PMOS high Vt and the OTA's headers, the clean-clone CI run gave a trimmed chopped offset of 252.65 uV at ff (sample 1) against the 250 uV row, with untrimmed offsets of 1012 to 1158 uV at tt and 1528 to 1701 uV at ff. chop_trim at ff on copies of the tree (eight samples, clock generator on its schematic, the rest extracted and merged): the PMOS that are on in power-down returned to pfet_01v8 gave 280.5 uV, every PMOS returned to pfet_01v8 374.6 uV, and the CH and CHB drivers at twice their drive 285.0 uV, while the drivers at half their drive gave 187.7 uV at ff and 205.7 uV at ss (tt and ss, eight samples each), with chop_function, chop_sequence and model_agreement_chop met at every corner. The slower chopper edges lowered the untrimmed chopped offset at ff more than at tt, which is what the residual at ff needs, because the DAC's step overcorrects there. Which part of the switches' charge they move was not traced. The drivers are kept at half their first drive, and the second clean-clone CI run gave trimmed chopped offsets up to 63, 210 and 188 uV at tt, ss and ff, with untrimmed offsets of 964 to 1119, 808 to 951 and 1409 to 1580 uV.

**Solver.** The decks of the macro's transients (and the trim and model commands' transients) ask for ngspice's KLU solver, which ran them about a fifth faster than the default one (swing and wake at ff, 85 C, 1.62 V on a loaded machine: 194 against 224 s and 125 against 160 s) with figures equal to their numerical error (swing_step_high 0.2524 against 0.2528 %, integrate's gain error at tt 0.2026 against 0.1957 %), and the trim codes and residuals move by that error too. ngspice's noise analysis can't use KLU, so the noise deck keeps the default solver.

# Runhush

Runhush is a hard macro for a microcontroller: a low-noise switched-capacitor charge amplifier on SKY130 that reads off-chip capacitive and piezo sensors. A non-inverting, parasitic-insensitive integrator samples VIN on Cs in phase 1 and dumps the charge onto Cf in phase 2, so VOUT steps by (Cs/Cf)(VIN - VREF) on every 1 MHz clock. Its OTA is a two-stage Miller amplifier whose PMOS input pair is sized for flicker noise, with 60 nV/rtHz at 1 kHz at its input as the headline figure. Production trims the offset through a five-bit code on pins. With CHOP high the OTA's first stage is chopped at half the clock rate, so the pair's and the mirror's offset and flicker noise leave the signal band. With EN low the macro is powered down for the MCU's sleep modes and draws leakage only.

```
 VIN --S1(P1)--+-- Cs --+--S4(P2E)--+-- INN --|-\
 VREF -S2(P2)--+        +--S3(P1E)--VREF      |OTA >--+--- VOUT
                                    VREF -- INP |+/   |
                        INN --+-- Cf --+--------------+
                              +-S5(RS)-+
 CLK, RST, CHOP, EN --> clkgen --> P1 P1E P2 P2E RS CH (and complements)
 CHOP, EN --> bias (beta multiplier with start-up) --> IOTA --> OTA, IDAC --> trimdac
 TRIM4..TRIM0 --> trimdac --> TRIML, TRIMR (first-stage nodes of the OTA)
```

Cs = Cf = 4 pF (cap_mim_m3_1). The circuit is five hand-written SPICE blocks in netlist/, wired by netlist/runhush.spice. Every size carries its reason beside the device. The trim DAC's netlist is typed out by netlist/trimdac.py. The OTA, the integrator, the trim DAC and the bias are drawn, each by a short gdstk script in layout/. Every row of the macro is simulated on their extracted netlists, with parallel fingers merged (Merged extraction below), and on the clock generator's schematic.

| Block | Content | Drawn |
|---|---|---|
| runhush_ota | PMOS pair of pfet_01v8_lvt (500 um^2 a side, in an n-well of its own on its common source), nfet_01v8_lvt mirror load of 120/6, cascoded 60 uA tail on its own cascoded diode, 150 uA second stage at low current density for headroom at both ends of the output range, its PMOS load biased from a line of its own that the output can't kick, 4.3 pF Miller MIM capacitor with a 2.3 kOhm res_high_po nulling resistor, twelve nfet_01v8_lvt chopper switches (4/0.15) at the pair's gates, its drains and the mirror's drains, and for power-down two pfet_01v8 headers (320/0.25 and 160/0.25) in the sources of the second stage's load and its diode and a hold on their line | layout/runhush_ota.py: pair in a crossed common-centroid pair of rows in the well on its source, mirror interdigitated, the chopper switches in one row between the mirror and the pair with each group of four symmetric about the nodes it swaps, tail and its bias in a VDD well, the second stage's diode at the centre of its load, the headers in a row between it and the VDD bar |
| runhush_integrator | four low-Vt transmission gates (the PMOS halves of S3 and S4 in a well on VREF), an NMOS reset switch with its half-size dummy, Cs and Cf of four 22.2 um MIM units each | layout/runhush_integrator.py: Cs and Cf in a 2 x 4 common-centroid array inside a ring of 16 dummy units, switches beside it |
| runhush_clkgen | input buffers, non-overlap NAND pair with RC delays, early and late phases, reset release flip-flop, RSB's high level clamped near 1 V, the chopper state (a toggle flip-flop on the rising edge of P1E, held in state A by RS or CHOP low) with CH and CHB drivers, the internal reset RST or not EN with S5 opened in power-down, CLK through a NAND with EN, every short PMOS high Vt for its leakage | not drawn yet |
| runhush_bias | cascoded beta multiplier with res_high_po (2.5 uA core), start-up that turns off, cascoded outputs of 10 uA IOTA and 2.75 uA IDAC, of which CHOP high keeps a quarter for the DAC's fine range, and the power-down switches (n1 and the kick held low, p1, IOTA and IDAC high, the start-up's pull-up opened) | layout/runhush_bias.py: xmn1 and the eight units of xmn2 in a 3 x 3 common-centroid array, PMOS mirror interdigitated with its cascode, resistor in two straight segments, the power-down switches in the rows of the CHOP inverter |
| runhush_trimdac | 31 steered unit sources (each two stacked pfet_01v8_lvt), typed out by netlist/trimdac.py, and the hold of TRIMR at VSS in power-down | layout/runhush_trimdac.py: steered and reference units in one array with dummy rows, each bit's units about the centre |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| CLK | in | 1 MHz CMOS clock, phase 1 while high |
| RST | in | high shorts Cf (VOUT = VREF) and holds phase 1 at once; the release waits for the first CLK rising edge after RST falls, so a full phase 1 and phase 2 follow |
| TRIM4..TRIM0 | in | static offset trim code |
| CHOP | in | static CMOS; high chops the OTA's first stage and selects the trim DAC's fine range, low is the unchopped macro with every chopper straight |
| EN | in | static CMOS; high runs the macro, low powers it down (Power-down below) |
| VREF | in | 0.60 V reference, virtual ground of the integrator |
| VIN | in | sensor voltage, VREF - 0.4 V to VREF + 0.4 V |
| VOUT | out | 0.2 V to 1.4 V, rated load 2 pF |

## Results

Every figure below comes from one `signoff run` of each configuration in signoff/ on this tree, the clean-clone CI run of the CI section (`make merged`, then `signoff run` of each file), from whose build/signoff `make datasheet` wrote doc/datasheet.md. It ran each bench at the corners tt, ss and ff with the sign-off's own temperature and supply sweeps and eight mismatch samples for the offset rows, and the worst value over those runs is given. The macro's rows are simulated with the OTA, the integrator, the trim DAC and the bias from their extracted layouts (Magic, capacitance only, parallel fingers merged) and the clock generator from its schematic. The sign-off's own table calls these figures schematic, because one block is not drawn (signoff/pending, netlist_label). Noise is from .noise on transistors, and the chopped noise rows are estimates from .noise (Chopped mode below). The four leaf configurations ended SIGNOFF PASS. The macro's configuration ended SIGNOFF OPEN, because supply_ripple and settling_tail are missed after three recorded attempts each and the fault that guards supply_ripple can't be judged while it is missed (signoff/pending). Every bench of the unchopped macro ran with CHOP low and the chopper switches in the path, and every bench but the power-down ones with EN high and the power-down switches in place.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_typical (gain error) | 0.5 % | 0.203 % | integrate, tt |
| function | 0.5 % | 0.210 % | integrate, ff |
| supply_current | 350 uA | 327 uA | integrate, tt |
| noise_1k | 60 nV/rtHz | 37.4 nV/rtHz (code 0) | noise, ff, 85 C, 1.62 V |
| noise_1k_stretch | 40 nV/rtHz | 37.4 nV/rtHz | noise, ff, 85 C, 1.62 V |
| noise_integrated | 8 uVrms | 3.39 uVrms (code 0) | noise, ff, 85 C, 1.62 V |
| dc_gain | 72 dB | 76.2 dB | ota, ff, 85 C, 1.62 V |
| phase_margin | 60 deg | 73.4 deg | loop, ff, 85 C, 1.62 V, worse of states A and B |
| phase_margin_reset | 45 deg | 61.4 deg | loop, ff, 85 C, 1.62 V, worse of states A and B |
| settling | 400 ns | 254 ns | settle, ss, -40 C |
| startup | 20 us | 0 us | startup, every point (IOTA is up before VDD reaches 1.62 V) |
| trim_span | 6 mV | 6.34 mV | dac, tt |
| offset_trimmed_typical | 250 uV | 170 uV | trim, tt, eight samples |
| offset_trimmed_corners | 1000 uV | 474 uV | trim, ss, eight samples |
| offset_untrimmed (reported) | none | 1342 uV, largest of eight | trim, tt, eight samples |
| model_agreement | 1 % of FS | 0.059 % | model, ss |
| settling_tail (own row) | 0.05 mV | 0.0552 mV, missed | settle, ss, 85 C |
| first_step (own row) | 2 mV | 0.96 mV | rstsync, ff |
| swing_step_high (own row) | 0.5 % | 0.254 % | swing, ff, 85 C, 1.62 V |
| swing_step_low (own row) | 0.5 % | 0.190 % | swing, ff, 85 C, 1.62 V |
| swing_hold_high (own row) | 250 uV | 147 uV | swing, ff, 85 C, 1.62 V |
| swing_hold_low (own row) | 250 uV | 90 uV | swing, ff, 85 C, 1.98 V |
| supply_ripple (own row) | 250 uV | 443 uV, missed | ripple, ff |
| chop_function (own row) | 0.5 % | 0.293 % | chop, ff |
| chop_sequence (own row) | 1 (state A, then B, after each release) | 1 at every corner | chop_state |
| chop_offset_trimmed (own row) | 250 uV | 210 uV | chop_trim, ss, eight samples (63 uV at tt, 188 uV at ff) |
| chop_offset_untrimmed (own row, reported) | none | 1580 uV, largest of eight | chop_trim, ff, eight samples |
| chop_noise_10 (own row, estimate from .noise) | 60 nV/rtHz | 36.5 nV/rtHz | chop_noise, ff |
| chop_noise_1k (own row, estimate from .noise, reported) | none | 36.5 nV/rtHz | chop_noise, ff |
| model_agreement_chop (own row) | 1 % of FS | 0.055 % | model_chop, ff |
| idd_off (own row) | 1 uA | 0.171 uA | powerdown, ff, 85 C, 1.98 V |
| vout_off_leak (own row) | 0.1 uA | 0.027 uA | wake, ff, 85 C, 1.98 V |
| t_wake (own row) | 10 us | 4.84 us | wake, ss, -40 C, 1.62 V |
| wake_function (own row) | 0.5 % | 0.108 % | wake, ff, -40 C, 1.62 V |
| bias_switches (own row) | 0.5 % | 0.0004 % | bias_switches, ss, 85 C, 1.62 V |

The noise bench runs trim codes 0, 16 and 31 and gives the worst. The trim codes of the eight samples are 17, 13, 15, 12, 16, 17, 16 and 16, the same at tt, ss and ff, and 7 for every sample in chopped mode.

The ripple bench integrates VIN = VREF with 50 mV of ripple on VDD at 10 kHz, 100 kHz, 333 kHz and 500 kHz and gives the largest departure of a step from the ripple-free mean. In the same run it gave 15, 90, 416 and 165 uV at tt, 10, 99, 412 and 104 uV at ss and 11, 107, 435 and 229 uV at ff, against 26, 78, 281 and 171 uV at tt before the chopper switches, whose input switches hold their gates at VDD through CH in state A and couple the ripple into INN. With the pair's well on VDD, as before the OTA's revision for supply rejection, 333 kHz gave 15.7 mV at tt. The steps of that revision and the paths that are left are in doc/design-notes.md (Supply rejection and the settling tail, Chopped mode). The startup bench prints the start-up's margin beside its row: IOTA reached 90 % of its final value at a supply of 1.28 to 1.48 V over the 27 points, and the replica of the start-up's pull-up leg carried 0.005 to 7.6 nA once the core ran (7.6 nA at ff, 85 C, 1.98 V).

The ota bench also prints the gain with VOUT held at each end of the output range. No row judges these figures, and they stay below the 72 dB of dc_gain at 85 C (signoff/pending, ota_gain_ends).

| Figure | Worst | Where | At -40 C, worst |
|---|---|---|---|
| gain_low_db (VOUT = 0.2 V) | 66.0 dB | ff, 85 C, 1.98 V | 72.3 dB |
| gain_high_db (VOUT = 1.4 V) | 63.7 dB | ff, 85 C, 1.62 V | 71.1 dB |
| pair_vsd_mv (pair and its drain switch, source to TRIML) | 461 mV | ff, 85 C, 1.98 V | |

Each drawn block has a configuration of kind analog that lists it alone. Each has no DRC error in KLayout's deck or Magic's full rules, matches its schematic in LVS, and meets its row on Magic's extraction of that block alone, with the other blocks as schematics:

| Block | Area | Wiring capacitance | Row on its own extraction | Picture |
|---|---|---|---|---|
| runhush_ota | 71,275 um^2 | 7,744 fF | dc_gain 76.2 dB (ff, 85 C, 1.62 V) | doc/runhush_ota_layout.png |
| runhush_integrator | 23,601 um^2 | 701 fF | phase_margin 75.1 deg (ff, 85 C, 1.62 V) | doc/runhush_integrator_layout.png |
| runhush_trimdac | 54,949 um^2 | 7,372 fF | trim_span 6.38 mV (tt) | doc/runhush_trimdac_layout.png |
| runhush_bias | 17,921 um^2 | 1,068 fF | startup 0 us (every point) | doc/runhush_bias_layout.png |

The areas are runhush_*.area_um2 and the wiring capacitances runhush_*.wiring_fF of the sign-off. Most of the wiring capacitance is n-well junction between VDD and VSS. The pictures are written by layout/plot.py.

The planted faults of the same run:

| Fault | Kind | Caught by |
|---|---|---|
| the trim DAC generator giving bit k 2*k units, in the netlist and the drawn array alike (tests/faults/dac_unit_count.patch) | circuit | trim_span, 4.09 mV at tt |
| Cf with three of its four MIM units, in the netlist and the drawn array alike, so g rises to 1.33 (tests/faults/cf_unit_missing.patch) | circuit, a figure of the model | first_step, 134.4 mV at ff |
| the model's offset term dropped (tests/faults/model_offset_dropped.patch) | model | model_agreement, 2.67 % at ss, 1.92 % or more at the others |
| the input pair's well back on VDD, in the netlist and the drawn OTA alike (tests/faults/pair_well_on_vdd.patch) | circuit | not judged: supply_ripple fails without it (signoff/pending) |
| the chopper state's master latch fed from tbn in place of tb, so the state never toggles (tests/faults/chop_state_stuck.patch) | circuit | chop_sequence, 0 at every corner on the chop_state bench |
| the start-up left out of the power-down: its kick's hold and the PMOS in series with its pull-up drawn shorted, in the netlist and the drawn bias alike (tests/faults/start_up_free.patch) | circuit | idd_off, 25 to 178 uA at every point on the powerdown bench |
| a pair row of the OTA with its drains crossed (tests/faults/cross_pair_drains.patch) | layout | LVS of runhush_ota |
| a Cs unit's top plate joined to INN in the integrator's array (tests/faults/cs_top_to_inn.patch) | layout | LVS of runhush_integrator |

The macro has no synthesised logic, so there is no logic fault. The circuit faults change the schematic and the layout script together and rebuild the merged extraction (`make merged`), because the macro simulates the drawn blocks from their layouts.

The datasheet (doc/datasheet.md, written by `make datasheet`) gives the electrical characteristics with their runs, the macro's sampled noise terms beside the OTA's noise, the curves, the layouts, and the VIN source for which the trimmed offset holds (from `make source-records` after the sign-off run). The records are in doc/records: the model's linearity and noise, the model against the transistors over 300 cycles and at codes 0 and 31, the VIN source impedance and the OTA's gain over the output range.

`make signoff` writes the macro's table to build/signoff/runhush/spec/table.md.

## Chopped mode

CHOP high chops the OTA's first stage with twelve nfet_01v8_lvt switches of 4/0.15 (input, pair drains and mirror), driven by CH and CHB from the clock generator. The trim DAC stays on TRIML and TRIMR outside the choppers, and CHOP high keeps a quarter of its current, a step of about 141 uV a code (model bench at tt). The chopper state is A in reset and through the first phase 2 after the release, and toggles at the rising edge of P1E in every phase 1 after that, so the chopper runs at 500 kHz. VOUT is read in phase 1 after an even number of cycles from the release. CH and CHB cross at 0.95 V from state A to B and at 0.86 V back at tt (chop_state bench). The chopped mode has its own trim (`make trim SEED=7 CHOP=1`) and its own code.

The chopped noise rows are estimates from .noise: the OTA's spectrum in state A folded by the chopper's odd harmonics, plus the toggle charge of the pair's gates (kT Cg, 19.7 uV rms a toggle at tt) as a white density. They give 30.0 to 36.5 nV/rtHz at 10 Hz, where the unchopped OTA gives 293 to 391 nV/rtHz (runhush/chop.py, datasheet). The trimmed chopped offset is 210 uV at ss and 188 uV at ff, because the DAC's step follows the thermal voltage while the charge that it corrects does not (design notes, Chopped mode). It holds the 250 uV row at the tt, ss and ff corners' own supply and temperature, and fails it at 1.98 V and -40 C and at ss, 1.62 V and 85 C. The loop bench gives the margins in both states, 73.4 and 73.4 deg in phase 2 and 61.4 and 61.4 deg in reset at ff, 85 C, 1.62 V.

## Power-down

EN low powers the macro down for the MCU's sleep modes. The bias holds n1 at VSS and p1 at VDD, holds the start-up's kick low and opens its pull-up with a PMOS in series, and pulls IOTA and IDAC to VDD. The OTA opens two headers in the sources of its second stage's load and diode and holds their line low, and the trim DAC holds TRIMR at VSS, so both devices of the second stage are off. The clock generator's internal reset is RST or not EN and acts as RST does except that S5 opens, so VOUT is not driven, and CLK enters through a NAND with EN. Every short PMOS of the clock generator is pfet_01v8_hvt for its leakage. The firmware's sequence is EN low, then RST high and EN high, RST held for t_wake, and RST released, and the datasheet gives the pins' states in power-down and what an early release does.

In the sign-off run above, idd_off was at most 0.171 uA and vout_off_leak 0.027 uA (ff, 85 C, 1.98 V), t_wake at most 4.84 us (ss, -40 C, 1.62 V) and the gain error of the first twelve steps after a power cycle at most 0.108 %. The powerdown bench (9 us) serves idd_off and its planted fault, and the wake bench (44 us) the other three rows. With EN high the bias's outputs moved by at most 0.0004 % from the same extracted netlist with its power-down switches taken out (runhush/switches.py). The leakage budget at ff, 85 C, 1.98 V, term by term, and the three paths that changed the plan's circuit (S5 and the VREF well, the clock generator's standard-Vt PMOS, xm6's own leakage) are in the design notes (Power-down). At the crossings (doc/crossings.md) every power-down row is met, and fs at 85 C and 1.98 V leaks most, 0.451 uA.

## Noise of the macro

The OTA's .noise density is the headline, but the macro's own input noise is larger, because the integrator sums a sample every cycle. `make size` and the datasheet give the terms, each an estimate from .noise and kT/C. At tt, 27 C on the schematic (`make size`), 2kT/Cs is 45.5 uVrms a sample, whose white equivalent sqrt(2 sigma^2 / fs) at the input is 64.4 nV/rtHz. The OTA's floor of 15.1 nV/rtHz over the phase-2 loop's noise bandwidth of 11.0 MHz is 50.1 uVrms a sample, or 70.9 nV/rtHz. With the OTA's flicker noise the macro's total is about 101 nV/rtHz at 1 kHz and 9.9 uVrms from 10 Hz to 10 kHz, beside the OTA's 34.3 nV/rtHz and 3.08 uVrms. The first-order aliasing expression of "Noise Analysis and Low-Noise Design of MOS Analog Integrated Circuits" (Section 4) gives the sample-and-hold view of the kT/C term, 22.8 nV/rtHz. The datasheet gives the same terms at each corner from the sign-off's loop and noise runs.

## Merged extraction

Magic writes each drawn finger as its own device. `make merged` extracts each drawn leaf (`signoff extract`) and runs runhush/merge.py, which sums parallel fingers of 7 um or more with the same terminals, flavour, width and length in pieces of at most 1000 um, so that each stays in the kit's widest model bin, keeps every capacitor and every narrower finger, leaves out dummies with every terminal on one net, and never uses m. signoff/runhush.toml hands the result to the sign-off as each drawn cell's extracted netlist, and the sign-off checks it against the schematic. The OTA with its choppers and headers goes from 487 devices to 35 (its twelve switches of 4 um stay as drawn) and the DAC from 372 to its 211. On the tree with only the OTA drawn, at tt, the integrate bench took 37 s in place of 95 s and the 64-cycle transient 81 s in place of 181 s, and every figure moved by less than its numerical error (design notes, Merged extraction).

## Use

A fresh machine is set up and the benches are run at the typical corner by

    make setup sim CORNER=tt

and the tests pass with

    make setup test

`make setup` installs the Debian and Python packages that the project uses. The sign-off command `signoff` is a tool that the project needs and does not install. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending.

| Command | Does |
|---|---|
| `make size` | ngspice sweeps of nfet_01v8, pfet_01v8 and their low-Vt flavours into gm/ID, fT, gm/gds and Vgs tables in build/size, then the OTA's sizes, its per-device noise table beside ngspice .noise, the mirror pole beside the crossovers, and the macro's sampled noise terms and total from the loop and noise benches at tt |
| `make sim CORNER=ss TEMP=-40` | the benches at one corner (tt, ss or ff) through `signoff sim`, with an optional TEMP and VDD |
| `make trim SEED=7` | the production trim at tt on one mismatch sample of the schematic blocks, printing the code and the residual offset; `CHOP=1` trims the chopped mode |
| `make test` | the tests of the project's Python (sizing, trim, model, merge, records, datasheet, the chopped noise estimate, the bias's switches) |
| `make merged` | draws the four leaves into build/layout, extracts each (`signoff extract`) and merges its parallel fingers into build/merged |
| `make signoff` | `signoff run` on signoff/runhush.toml |
| `make layout` | draws the OTA, the integrator, the trim DAC and the bias with gdstk into build/layout, then `signoff run signoff/CELL.toml` checks each in KLayout and Magic (DRC), Magic and netgen (LVS) and simulates its row on its extraction |
| `make crossings` | the blocks' shortest benches once at the crossings outside the locked corners, through bench/crossings.toml (outside CI, see doc/crossings.md) |
| `make model` | compiles the real-number model (model/runhush.sv) and its self-checking testbench (model/runhush_tb.sv) in Icarus and runs it, failing on any failed check |
| `make model-records` | the model's linearity over the input and output range and its output with noise over 4096 cycles, from the parameters of the last model bench run at tt (MODEL_RUN sets another), into doc/records/model_linearity.md and model_noise.md |
| `make source-records` | the offset against the VIN source resistance and capacitance at tt, ss and ff (bench/source.sp through bench/records.toml), into doc/records/source_impedance.csv and .md |
| `make model-comparison` | the model bench at tt over 300 cycles ending near 1.2 V and over 32 cycles at codes 0 and 31 (bench/records.toml), into doc/records/model_comparison.md |
| `make ota-range` | the OTA's open-loop gain over the output range at tt, ss and ff (bench/ota_range.sp), into doc/records/ota_gain_range.csv |
| `make datasheet` | doc/datasheet.md and its curves in doc/, from the last `signoff run` of every configuration (build/signoff, SIGNOFF_RUN sets another) and the records |

The benches are plain ngspice decks in bench/: integrate, ota, loop, noise, settle, startup, dac, rstsync, swing, ripple, chop, chop_state and chop_noise (whose post script runhush/chop.py folds the spectrum). Every bench of the unchopped macro drives CHOP low through a pin resistor, or holds the OTA's choppers in state A where it places the blocks alone, and every bench but the power-down ones drives EN high through a pin resistor (the startup bench from its supply ramp). The power-down benches are powerdown (EN falls from a running macro, 9 us) and wake (a power cycle with VOUT held high and low while EN is low, the wake with RST high and twelve steps after it, 44 us). The bias_switches bench is the command `python3 -m runhush.switches --bench`, which compares the bias's outputs with EN high against the same netlist with its power-down switches taken out. The trim bench is the command `python3 -m runhush.trim --bench` and the chopped one `--bench --chop`, and the model bench the command `python3 -m runhush.model --bench` and the chopped one `--bench --chop --cycles 32 --vin-mv 18.75`.

## Model

model/runhush.sv models the macro with its pins (VIN, VREF and VOUT as reals, CLK, RST, TRIM4..TRIM0, CHOP and EN as logic). At each phase 2 it adds g (VIN - VREF) + e(code) - (g/A)(VOUT - VREF) to VOUT, with VIN as sampled at the end of phase 1, and limits VOUT to 0.2 to 1.4 V. The last term is the charge that the OTA's finite gain A leaves on the summing node. A(VOUT) runs straight in ln A between its values at 0.2 V, VREF and 1.4 V. e(code) = e(16) + (code - 16) times the integrator's trim step. In reset the OTA is a follower, so RST sets VOUT at once to VREF plus the reset step plus (code - 16) times the follower's step, and the release waits for the first CLK rise after RST falls. An unknown CLK, RST, trim bit, CHOP or EN makes VOUT NaN. EN low leaves VOUT undriven (NaN) and holds the macro in reset, and a rising EN ends that reset as a falling RST does, so the release waits for the next CLK rise. The testbench checks a power cycle, an EN fall in the middle of an integration and an unknown EN. With CHOP high the model keeps a chopper state, A in reset and through the first phase 2 after the release and toggled at every CLK rise after that: each phase 2 adds g (VIN - VREF) + e(code) + s g Vos with s = +1 in state A and -1 in state B, and VOUT carries the present state's s Vos in both phases, with the chopped mode's own g, e(code), trim step, reset level and Vos. The noise term, one seeded normal draw a phase 2 of rms g sqrt(kT/C^2 + Sn fs/2) from the OTA's .noise density Sn and the sampled kT/C estimate, is an estimate and is off in the comparison with the transistors.

The model bench runs, at its corner, the ota deck for A at the three points, the integrate deck for g, e(16) and the reset step (fitted with the leak on the model's own path), four-cycle runs at codes 0 and 31 for the integrator's own trim step, the dac deck for the follower's step (printed beside it), the noise deck for the density, and the whole macro for 64 cycles from reset at VIN - VREF = 9.375 mV (VOUT ends near 1.2 V). It then runs the model in Icarus with those figures and prints error_pct_fs = 100 |VOUT model - VOUT transistors| / 1.2 V with every parameter that it used. With `--cycles`, `--vin-mv` and `--code` it runs other comparisons. In doc/records/model_comparison.md (`make model-comparison`, the four leaves drawn and the OTA revised for supply rejection) the model ends 0.162 % of full scale from the transistors after 300 cycles at tt, and 0.004 % and 0.011 % at codes 0 and 31 after 32 cycles, where it missed by 0.521 % before its reset level carried the code's offset.

## Production trim

After reset the macro integrates VIN = VREF for four cycles, and the drift of VOUT per cycle is the offset at that code. The search reads the DAC's sign from codes 16 and 15, decides each bit from the MSB down, and keeps the better of the final code and its upper neighbour. It stops with an error on a missing or non-finite measurement, on an offset that moves against the DAC's sign, and on a search that ends on code 0 or 31 with more than half a step left. In the sign-off the code is found for each mismatch sample at 1.8 V and 27 C with a deck whose header is the corner's own, with the typical process, resistor and capacitor files swapped in and its options and seed kept, so the same seed is the same die. The residual is then measured at the run's own corner with that code. `make trim` refuses a seed that is not a non-negative integer, and the trim fails on any seed warning of ngspice. With `--chop` (`make trim CHOP=1`) the same search runs with CHOP high, reads VOUT in phase 1 after an even count as every read of the chopped mode must, and fails unless CH is high in the first phase 2 after the release and low in the second. The chopped mode has a code of its own.

## CI

`.ci/run` runs `make setup test`, checks that signoff, ngspice, Magic, netgen, KLayout and Icarus are installed, runs `make model`, draws and extracts the four drawn leaves (`make merged`), runs `signoff run` whole on every configuration in signoff/ (runhush.toml of kind models, and runhush_ota, runhush_integrator, runhush_trimdac and runhush_bias of kind analog), prints signoff/pending, and fails on SIGNOFF FAIL or ERROR in any of them. The leaves' configurations run one after another beside the macro's at the lowest priority (nice 19), on the cores that the macro's runs leave idle, and their logs are printed after the macro's.

| Measured | Time |
|---|---|
| whole CI run on 8 cores (`.ci/run` on a clean clone, empty HOME, with a copy of shared/ beside it), with the power-down mode | 1488 s, runhush SIGNOFF OPEN (supply_ripple, settling_tail and the pair_well_on_vdd fault on signoff/pending) and the four leaves SIGNOFF PASS. The macro's configuration took 1439 s, its spec check 989 s and its six faults 450 s, of which the model fault's three corners in series set the time. The leaves' times are those of runs that mostly waited for idle cores, each ending before the macro's: runhush_bias 1040 s, runhush_integrator 222 s, runhush_ota 147 s, runhush_trimdac 39 s. The specification's 30 minutes on 8 cores are met with about 5 minutes to spare. The first clean-clone run with the power-down mode, with the leaves beside the macro at normal priority and ngspice's default solver on every deck, took 2107 s, and the macro's spec check alone 1478 s (design notes, Power-down, Simulation time) |
